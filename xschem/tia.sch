v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -600 -1160 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -600 -1120 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -600 -1080 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -600 -1040 0 0 {name=p5 lab=fbp}
C {devices/iopin.sym} -600 -1000 0 0 {name=p6 lab=fbn}
C {devices/iopin.sym} -600 -960 0 0 {name=p7 lab=cmo}
C {devices/iopin.sym} -600 -920 0 0 {name=p8 lab=cmi}
C {devices/iopin.sym} -600 -880 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -600 -840 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -600 -800 0 0 {name=p11 lab=mode}
C {devices/iopin.sym} -600 -760 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 -720 0 0 {name=p13 lab=vss}
T {tia: fully differential two-stage Miller OTA, CT CMFB, Rf||Cf feedback, mode switch} -400 -1300 0 0 0.3 0.3 {}
T {Hand calculation (tt, 1.8 V, 27 C; narrow / wide):} -400 -1250 0 0 0.18 0.18 {}
T {Currents (uA): tail 245 / 392; stage 2 150 / 300 a side; a first-stage side: M3 100 / 171 + M3c 19 + M3d 3.5 / 5.6 = M1 123 / 196; CMFB pair 39, integrator 10, MB3 feed 36 / 60 less 2.8 (MQ); clamp divider 4.5; total 0.64 / 1.11 mA} -400 -1228 0 0 0.18 0.18 {}
T {gm1 1.75 / 2.53 mS; gm5 2.3 / 3.7 mS; tail output conductance gT 7 uS (L = 4); CM-only load M3d/M4d 39 / 50 uS} -400 -1206 0 0 0.18 0.18 {}
T {DM loop with the quad (Rq): T ~ gm1/(s Cc) x Rq/(Rq + 1/gm5 + Zf); Cc 0.42 pF, Rz 1.5 kohm; crossover 30..420 MHz (Rq 90..360)} -400 -1184 0 0 0.18 0.18 {}
T {Feedback: narrow 3.7 kohm || 17.1 pF -> 2.5 MHz, 2 Rf = 77.4 dBohm (+1.8 dB on 3 kohm); wide 1.85 kohm || 4.62 pF -> 18.6 MHz ideal} -400 -1162 0 0 0.18 0.18 {}
T {Start-up, quad off (VG lags): Rf ties the inputs to the outputs; outputs high -> pair VSG collapses; MK1/MK2 (gate vdd/2, off by 0.34 V in use) then carry the tail into n1p/n1n, so n1 stays fed and the CMFB pulls the outputs down: no DC state at a rail} -400 -1140 0 0 0.18 0.18 {}
T {CM fast path: G = 1/(2/gm_E + RDE) = 1/(10 k + 51 k) = 16 uS per side, M3c/MD2 = 1; crossover ~ G/(2 pi Cc) x Rq/(Rq + 1/gm5) = 3..7 MHz} -400 -1118 0 0 0.18 0.18 {}
T {  one integrator (the Miller Cc); cmo is a diode node (pole ~80 MHz), no PI cap: phase stays above -90 deg up to crossover, PM 93..108 deg} -400 -1096 0 0 0.18 0.18 {}
T {  authority: M3c 0..39 uA around 19 uA (the error pair's whole tail), so a saturated CMFB can still move n1 either way} -400 -1074 0 0 0.18 0.18 {}
T {CM slow path: CI integrates MTI - MXI = (MTEb - ME2)/2, zero only when cms = vref; MQ + RQ (7.7 uS) trims MB3, x3 into M3/M4;} -400 -1052 0 0 0.18 0.18 {}
T {  equals the fast path near 2 MHz, below the 3..7 MHz crossover: DC error nulled (<= 17 mV over corners), trim bounded -30..+8 uA a side} -400 -1030 0 0 0.18 0.18 {}
T {CM with the CMFB held: input-CM to output-CM gain A = 1.3..2.0 (2.9..4.3 with an L = 2 tail and one M3d finger): the TIA's CM input resistance Rf/(1 - A) stays large next to the VCM driver, so the CMFB-cut circuit has no RHP pole (checked at ss -20 C, wide)} -400 -1008 0 0 0.18 0.18 {}
T {Noise (narrow, 1 MHz): pair 4.0 nV; loads (degenerated) 2.2; CM actuators 1.9; total 5.5 nV/rtHz} -400 -986 0 0 0.18 0.18 {}
T {Headroom ss 1.62 V -20 C: vin 0.54 + VSG 0.69 (body at vdd) = tail 1.22 V: MT1 VSD 0.40 V > VDSAT 0.2 + 0.05; fs 1.8 V 85 C: vin 0.60 + VSG 0.34 = tail 0.94 V, n1 0.63 V: pair VSD 0.31 V (operating points, LO off)} -400 -964 0 0 0.18 0.18 {}
T {Output 0.54 +/- 0.3 V: sink VDS 0.24 V > VDSAT 0.1 + 0.05; source VSD 0.78 V > 0.2 + 0.05} -400 -942 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -834 0 0 {name=MPref L=1.0 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -864 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -420 -834 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -380 -804 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} -380 -834 0 1 {name=l4 lab=vdd}
T {MPref: diode reference for the 40 uA ibias sink, 4 fingers of 8/1 um (10 uA a finger), VDSAT 0.2 V; 40 uA, not 10, so that ibias (about 41 pF of gates) recovers from a mode change's drain-switch kicks in 0.26 us, not 1 us (gm 0.4 mS); the second-stage sources copy this finger; tail and MPB use L = 4 fingers, the error-amp sources L = 2 (lower output conductance)} -460 -789 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -834 0 0 {name=MIp L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -864 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 480 -834 0 0 {name=l14 lab=mode}
C {devices/lab_pin.sym} 520 -804 0 0 {name=l15 lab=modeb}
C {devices/lab_pin.sym} 520 -834 0 1 {name=l16 lab=vdd}
T {MIp/MIn: mode inverter -> modeb; minimum-ish size, drives only switch gates} 440 -789 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -834 0 0 {name=MIn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -864 0 0 {name=l17 lab=modeb}
C {devices/lab_pin.sym} 680 -834 0 0 {name=l18 lab=mode}
C {devices/lab_pin.sym} 720 -804 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 -834 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -834 0 0 {name=RK1 W=0.35 L=198 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -864 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 900 -804 0 0 {name=l22 lab=vk}
C {devices/lab_pin.sym} 880 -834 0 0 {name=l23 lab=vss}
T {RK1/RK2: 2 x 200 kohm, vk = vdd/2 (0.9 V at 1.8 V), 4.5 uA; ratiometric with vref = vdd/3} 840 -789 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -834 0 0 {name=RK2 W=0.35 L=198 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -864 0 0 {name=l24 lab=vk}
C {devices/lab_pin.sym} 1100 -804 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1080 -834 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -584 0 0 {name=MT1 L=4.0 W=930 nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -614 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -420 -584 0 0 {name=l28 lab=ibias}
C {devices/lab_pin.sym} -380 -554 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} -380 -584 0 1 {name=l30 lab=vdd}
T {MT1: 25 fingers of 37.2/4 = 245 uA tail in both modes (the first stage is not switched: a switched tail outran its load step at a mode change); L = 4: output conductance 7 uS (31 uS at L = 1), so the input common mode barely moves the n1 current (see hand calculation)} -460 -539 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -584 0 0 {name=M1 L=0.5 W=384 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -614 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 180 -584 0 0 {name=l36 lab=inp}
C {devices/lab_pin.sym} 220 -554 0 0 {name=l37 lab=n1n}
C {devices/lab_pin.sym} 220 -584 0 1 {name=l38 lab=vdd}
T {M1/M2: W 384 L 0.5: 0.32 uA/um, near weak inversion, gm 1.75 mS at 123 uA; 190 um2 each against flicker (corner ~130 kHz); body = vdd: the body effect adds about 0.1 V to VSG and lifts the tail, so the pair stays saturated at fs 85 C, where the fast pfet has VSG 0.2 V (tail 0.94 V against n1 0.63 V, VSD 0.31 V; with the body at the tail 0.09 V and the narrow gain 7.7 dB)} 140 -539 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -584 0 0 {name=M2 L=0.5 W=384 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -614 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 480 -584 0 0 {name=l40 lab=inn}
C {devices/lab_pin.sym} 520 -554 0 0 {name=l41 lab=n1p}
C {devices/lab_pin.sym} 520 -584 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -584 0 0 {name=MK1 L=0.5 W=48 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -614 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 780 -584 0 0 {name=l44 lab=vk}
C {devices/lab_pin.sym} 820 -554 0 0 {name=l45 lab=n1n}
C {devices/lab_pin.sym} 820 -584 0 1 {name=l46 lab=tail}
T {MK1/MK2: out-of-range clamp, gate vk, one per side so the stolen tail current splits equally into n1p/n1n (CM only); 0.34 V below the pair's VSG in use (0.01..0.06 uA); W 48 L 0.5, 1/8 of M1} 740 -539 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -584 0 0 {name=MK2 L=0.5 W=48 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -614 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1080 -584 0 0 {name=l48 lab=vk}
C {devices/lab_pin.sym} 1120 -554 0 0 {name=l49 lab=n1p}
C {devices/lab_pin.sym} 1120 -584 0 1 {name=l50 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 200 -384 0 0 {name=M3 L=4.0 W=60 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -414 0 0 {name=l51 lab=n1n}
C {devices/lab_pin.sym} 180 -384 0 0 {name=l52 lab=vb3}
C {devices/lab_pin.sym} 220 -354 0 0 {name=l53 lab=s3}
C {devices/lab_pin.sym} 220 -384 0 1 {name=l54 lab=vss}
T {M3/M4: fixed loads, 3 x MB3 = 100 uA in both modes; W 60 L 4.0: VOV 0.25 V, 240 um2 against flicker; same 2 um finger and L as MB3} 140 -339 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -384 0 0 {name=M4 L=4.0 W=60 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -414 0 0 {name=l55 lab=n1p}
C {devices/lab_pin.sym} 480 -384 0 0 {name=l56 lab=vb3}
C {devices/lab_pin.sym} 520 -354 0 0 {name=l57 lab=s4}
C {devices/lab_pin.sym} 520 -384 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -184 0 0 {name=M3ca L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -214 0 0 {name=l59a lab=n1n}
C {devices/lab_pin.sym} 180 -184 0 0 {name=l60a lab=cmi}
C {devices/lab_pin.sym} 220 -154 0 0 {name=l61a lab=vss}
C {devices/lab_pin.sym} 220 -184 0 1 {name=l62a lab=vss}
T {M3c/M4c: CM actuators, gate cmi = MD2's gate: 4 instances of 2/2 lvt = MD2, 19 uA nominal, 0..39 uA range (full authority); 16 um2 against flicker} 140 -139 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 -1500 0 0 {name=M3cb L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 -1530 0 0 {name=l59b lab=n1n}
C {devices/lab_pin.sym} 4280 -1500 0 0 {name=l60b lab=cmi}
C {devices/lab_pin.sym} 4320 -1470 0 0 {name=l61b lab=vss}
C {devices/lab_pin.sym} 4320 -1500 0 1 {name=l62b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 -1500 0 0 {name=M3cc L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 -1530 0 0 {name=l59c lab=n1n}
C {devices/lab_pin.sym} 4580 -1500 0 0 {name=l60c lab=cmi}
C {devices/lab_pin.sym} 4620 -1470 0 0 {name=l61c lab=vss}
C {devices/lab_pin.sym} 4620 -1500 0 1 {name=l62c lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 -1500 0 0 {name=M3cd L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 -1530 0 0 {name=l59d lab=n1n}
C {devices/lab_pin.sym} 4880 -1500 0 0 {name=l60d lab=cmi}
C {devices/lab_pin.sym} 4920 -1470 0 0 {name=l61d lab=vss}
C {devices/lab_pin.sym} 4920 -1500 0 1 {name=l62d lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -184 0 0 {name=M4ca L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -214 0 0 {name=l63a lab=n1p}
C {devices/lab_pin.sym} 480 -184 0 0 {name=l64a lab=cmi}
C {devices/lab_pin.sym} 520 -154 0 0 {name=l65a lab=vss}
C {devices/lab_pin.sym} 520 -184 0 1 {name=l66a lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 -1500 0 0 {name=M4cb L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5220 -1530 0 0 {name=l63b lab=n1p}
C {devices/lab_pin.sym} 5180 -1500 0 0 {name=l64b lab=cmi}
C {devices/lab_pin.sym} 5220 -1470 0 0 {name=l65b lab=vss}
C {devices/lab_pin.sym} 5220 -1500 0 1 {name=l66b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 -1500 0 0 {name=M4cc L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5520 -1530 0 0 {name=l63c lab=n1p}
C {devices/lab_pin.sym} 5480 -1500 0 0 {name=l64c lab=cmi}
C {devices/lab_pin.sym} 5520 -1470 0 0 {name=l65c lab=vss}
C {devices/lab_pin.sym} 5520 -1500 0 1 {name=l66c lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 -1500 0 0 {name=M4cd L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5820 -1530 0 0 {name=l63d lab=n1p}
C {devices/lab_pin.sym} 5780 -1500 0 0 {name=l64d lab=cmi}
C {devices/lab_pin.sym} 5820 -1470 0 0 {name=l65d lab=vss}
C {devices/lab_pin.sym} 5820 -1500 0 1 {name=l66d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 16 0 0 {name=M3da L=4.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -14 0 0 {name=l67a lab=n1n}
C {devices/lab_pin.sym} 180 16 0 0 {name=l68a lab=n1c}
C {devices/lab_pin.sym} 220 46 0 0 {name=l69a lab=vss}
C {devices/lab_pin.sym} 220 16 0 1 {name=l70a lab=vss}
T {M3d/M4d: CM-only load, 2 instances of 2/4 each, gates at the n1 average: 3.5 / 5.6 uA, gm 39 / 50 uS; DM sees only RA; with the L = 4 tail it keeps the TIA from looking like a negative CM resistance to the VCM driver when the CMFB is held} 140 61 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -1300 0 0 {name=M3db L=4.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -1330 0 0 {name=l67b lab=n1n}
C {devices/lab_pin.sym} 4880 -1300 0 0 {name=l68b lab=n1c}
C {devices/lab_pin.sym} 4920 -1270 0 0 {name=l69b lab=vss}
C {devices/lab_pin.sym} 4920 -1300 0 1 {name=l70b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 16 0 0 {name=M4da L=4.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -14 0 0 {name=l71a lab=n1p}
C {devices/lab_pin.sym} 480 16 0 0 {name=l72a lab=n1c}
C {devices/lab_pin.sym} 520 46 0 0 {name=l73a lab=vss}
C {devices/lab_pin.sym} 520 16 0 1 {name=l74a lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -1300 0 0 {name=M4db L=4.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -1330 0 0 {name=l71b lab=n1p}
C {devices/lab_pin.sym} 5180 -1300 0 0 {name=l72b lab=n1c}
C {devices/lab_pin.sym} 5220 -1270 0 0 {name=l73b lab=vss}
C {devices/lab_pin.sym} 5220 -1300 0 1 {name=l74b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 16 0 0 {name=RA1 W=0.35 L=198 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -14 0 0 {name=l75 lab=n1n}
C {devices/lab_pin.sym} 800 46 0 0 {name=l76 lab=n1c}
C {devices/lab_pin.sym} 780 16 0 0 {name=l77 lab=vss}
T {RA1/RA2: 200 kohm each, n1 average for M3d/M4d; in DM a 200 kohm load beside the pair's ~8 kohm output resistance (negligible)} 740 61 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 16 0 0 {name=RA2 W=0.35 L=198 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -14 0 0 {name=l78 lab=n1p}
C {devices/lab_pin.sym} 1000 46 0 0 {name=l79 lab=n1c}
C {devices/lab_pin.sym} 980 16 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -384 0 0 {name=MPB L=4.0 W=137.9 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -414 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 -384 0 0 {name=l82 lab=ibias}
C {devices/lab_pin.sym} 820 -354 0 0 {name=l83 lab=vb3}
C {devices/lab_pin.sym} 820 -384 0 1 {name=l84 lab=vdd}
T {MPB: 7 fingers of 19.7/4 = 36 uA into vb3 in both modes; L = 4 like the tail, so tail and load track} 740 -339 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -184 0 0 {name=MB3 L=4.0 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -214 0 0 {name=l89 lab=vb3}
C {devices/lab_pin.sym} 780 -184 0 0 {name=l90 lab=vb3}
C {devices/lab_pin.sym} 820 -154 0 0 {name=l91 lab=sb3}
C {devices/lab_pin.sym} 820 -184 0 1 {name=l92 lab=vss}
T {MB3: replica diode of M3/M4 (same 2 um finger and L, 1/3 of their width): sets vb3; MQ trims its current} 740 -139 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -184 0 0 {name=RL3 W=1.41 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -214 0 0 {name=l93 lab=s3}
C {devices/lab_pin.sym} 1300 -154 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1280 -184 0 0 {name=l95 lab=vss}
T {RL3/RL4: 1.2 kohm source degeneration: gm3 R = 1.1, load noise current / 2 (flicker and thermal); 0.13 V drop} 1240 -139 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -184 0 0 {name=RL4 W=1.41 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -214 0 0 {name=l96 lab=s4}
C {devices/lab_pin.sym} 1500 -154 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1480 -184 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 -184 0 0 {name=RLB W=1.41 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -214 0 0 {name=l99 lab=sb3}
C {devices/lab_pin.sym} 1700 -154 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1680 -184 0 0 {name=l101 lab=vss}
T {RLB: 3.6 kohm under MB3: 3 x RL3, the device ratio} 1640 -139 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -584 0 0 {name=M7 L=1.0 W=112 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -614 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1880 -584 0 0 {name=l103 lab=ibias}
C {devices/lab_pin.sym} 1920 -554 0 0 {name=l104 lab=outp}
C {devices/lab_pin.sym} 1920 -584 0 1 {name=l105 lab=vdd}
T {M7/M8: 14 fingers = 150 uA a side (narrow): 14 not 15, as VSD 1.2 V vs the reference 0.67 V adds 6 %; VSD >= 0.78 V at ss 1.62 V} 1840 -539 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 -584 0 0 {name=M7w L=1.0 W=112 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2170 -614 0 0 {name=l106 lab=s7w}
C {devices/lab_pin.sym} 2130 -584 0 0 {name=l107 lab=ibias}
C {devices/lab_pin.sym} 2170 -554 0 0 {name=l108 lab=outp}
C {devices/lab_pin.sym} 2170 -584 0 1 {name=l109 lab=vdd}
T {M7w/M8w: 14 fingers, +150 uA a side in wide, their sources through MSW7/MSW8} 2090 -539 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -584 0 0 {name=M8 L=1.0 W=112 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -614 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2380 -584 0 0 {name=l111 lab=ibias}
C {devices/lab_pin.sym} 2420 -554 0 0 {name=l112 lab=outn}
C {devices/lab_pin.sym} 2420 -584 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2650 -584 0 0 {name=M8w L=1.0 W=112 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2670 -614 0 0 {name=l114 lab=s8w}
C {devices/lab_pin.sym} 2630 -584 0 0 {name=l115 lab=ibias}
C {devices/lab_pin.sym} 2670 -554 0 0 {name=l116 lab=outn}
C {devices/lab_pin.sym} 2670 -584 0 1 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -384 0 0 {name=M5 L=0.3 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -414 0 0 {name=l118 lab=outp}
C {devices/lab_pin.sym} 1880 -384 0 0 {name=l119 lab=n1p}
C {devices/lab_pin.sym} 1920 -354 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1920 -384 0 1 {name=l121 lab=vss}
T {M5/M6: drivers, W 40 L 0.3: 3.6 / 7.2 uA/um, VDSAT 0.09 / 0.11 V; nfet_01v8_lvt holds n1 at 0.56 to 0.67 V, low enough under the pair's tail at fs 85 C and ff 1.62 V 85 C, high enough for M3 (0.13 V degeneration + VDSAT)} 1840 -339 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -384 0 0 {name=M6 L=0.3 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -414 0 0 {name=l122 lab=outn}
C {devices/lab_pin.sym} 2380 -384 0 0 {name=l123 lab=n1n}
C {devices/lab_pin.sym} 2420 -354 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2420 -384 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -584 0 0 {name=RZp W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -614 0 0 {name=l126 lab=n1p}
C {devices/lab_pin.sym} 2900 -554 0 0 {name=l127 lab=zp}
C {devices/lab_pin.sym} 2880 -584 0 0 {name=l128 lab=vss}
T {RZp/RZn: nulling R 1.5 kohm > 1/gm5 (430 / 270 ohm): LHP zero near 350 MHz, adds lead at the DM crossover (PM +5 deg at ff_hot -20 C)} 2840 -539 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -434 0 0 {name=CCp model=cap_mim_m3_1 W=14.2 L=14.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -464 0 0 {name=l129 lab=outp}
C {devices/lab_pin.sym} 2900 -404 0 0 {name=l130 lab=zp}
T {CCp/CCn: Miller C 0.42 pF: gm1/(2 pi Cc) = 660 MHz; the one integrator of both the DM and the CM loop} 2840 -389 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3150 -584 0 0 {name=RZn W=1.41 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3150 -614 0 0 {name=l131 lab=n1n}
C {devices/lab_pin.sym} 3150 -554 0 0 {name=l132 lab=zn}
C {devices/lab_pin.sym} 3130 -584 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -434 0 0 {name=CCn model=cap_mim_m3_1 W=14.2 L=14.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3150 -464 0 0 {name=l134 lab=outn}
C {devices/lab_pin.sym} 3150 -404 0 0 {name=l135 lab=zn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 66 0 0 {name=MTEa L=2.0 W=36 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 36 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} -420 66 0 0 {name=l137 lab=ibias}
C {devices/lab_pin.sym} -380 96 0 0 {name=l138 lab=te1}
C {devices/lab_pin.sym} -380 66 0 1 {name=l139 lab=vdd}
T {MTEa/MTEb: split tails, 2 fingers of 18/2 = 19.3 uA a side; at balance each ME carries its own tail, so RDE carries no DC} -460 111 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 66 0 0 {name=MTEb L=2.0 W=36 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 36 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} -120 66 0 0 {name=l141 lab=ibias}
C {devices/lab_pin.sym} -80 96 0 0 {name=l142 lab=te2}
C {devices/lab_pin.sym} -80 66 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 50 66 0 0 {name=RDE W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 50 36 0 0 {name=l144 lab=te1}
C {devices/lab_pin.sym} 50 96 0 0 {name=l145 lab=te2}
C {devices/lab_pin.sym} 30 66 0 0 {name=l146 lab=vss}
T {RDE: 51 kohm between the sources: G = 1/(2/gm_E + RDE) = 16 uS per side, so the CM crossover stays near 5 MHz with 39 uA of authority} -10 111 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 66 0 0 {name=ME1 L=1.0 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 36 0 0 {name=l147 lab=te1}
C {devices/lab_pin.sym} 180 66 0 0 {name=l148 lab=vcm}
C {devices/lab_pin.sym} 220 96 0 0 {name=l149 lab=dm}
C {devices/lab_pin.sym} 220 66 0 1 {name=l150 lab=te1}
T {ME1/ME2: error pair W 24 L 1 (6 fingers), gm 0.2 mS; cms up -> ME2 less -> cmo down -> M3c/M4c sink less -> n1 up -> out down} 140 111 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 66 0 0 {name=ME2 L=1.0 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 36 0 0 {name=l151 lab=te2}
C {devices/lab_pin.sym} 480 66 0 0 {name=l152 lab=cms}
C {devices/lab_pin.sym} 520 96 0 0 {name=l153 lab=cmo}
C {devices/lab_pin.sym} 520 66 0 1 {name=l154 lab=te2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 266 0 0 {name=MD1a L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 236 0 0 {name=l155a lab=dm}
C {devices/lab_pin.sym} 180 266 0 0 {name=l156a lab=dm}
C {devices/lab_pin.sym} 220 296 0 0 {name=l157a lab=vss}
C {devices/lab_pin.sym} 220 266 0 1 {name=l158a lab=vss}
T {MD1/MD2: diode loads 4 instances of 2/2 lvt; MD2 (cmo) is the mirror input of M3c/M4c and MXI: no high-impedance node, no PI cap} 140 311 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6100 -1500 0 0 {name=MD1b L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6120 -1530 0 0 {name=l155b lab=dm}
C {devices/lab_pin.sym} 6080 -1500 0 0 {name=l156b lab=dm}
C {devices/lab_pin.sym} 6120 -1470 0 0 {name=l157b lab=vss}
C {devices/lab_pin.sym} 6120 -1500 0 1 {name=l158b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 -1500 0 0 {name=MD1c L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 -1530 0 0 {name=l155c lab=dm}
C {devices/lab_pin.sym} 6380 -1500 0 0 {name=l156c lab=dm}
C {devices/lab_pin.sym} 6420 -1470 0 0 {name=l157c lab=vss}
C {devices/lab_pin.sym} 6420 -1500 0 1 {name=l158c lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6700 -1500 0 0 {name=MD1d L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6720 -1530 0 0 {name=l155d lab=dm}
C {devices/lab_pin.sym} 6680 -1500 0 0 {name=l156d lab=dm}
C {devices/lab_pin.sym} 6720 -1470 0 0 {name=l157d lab=vss}
C {devices/lab_pin.sym} 6720 -1500 0 1 {name=l158d lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 266 0 0 {name=MD2a L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 236 0 0 {name=l159a lab=cmo}
C {devices/lab_pin.sym} 480 266 0 0 {name=l160a lab=cmo}
C {devices/lab_pin.sym} 520 296 0 0 {name=l161a lab=vss}
C {devices/lab_pin.sym} 520 266 0 1 {name=l162a lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 -1300 0 0 {name=MD2b L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -1330 0 0 {name=l159b lab=cmo}
C {devices/lab_pin.sym} 3980 -1300 0 0 {name=l160b lab=cmo}
C {devices/lab_pin.sym} 4020 -1270 0 0 {name=l161b lab=vss}
C {devices/lab_pin.sym} 4020 -1300 0 1 {name=l162b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 -1300 0 0 {name=MD2c L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 -1330 0 0 {name=l159c lab=cmo}
C {devices/lab_pin.sym} 4280 -1300 0 0 {name=l160c lab=cmo}
C {devices/lab_pin.sym} 4320 -1270 0 0 {name=l161c lab=vss}
C {devices/lab_pin.sym} 4320 -1300 0 1 {name=l162c lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 -1300 0 0 {name=MD2d L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 -1330 0 0 {name=l159d lab=cmo}
C {devices/lab_pin.sym} 4580 -1300 0 0 {name=l160d lab=cmo}
C {devices/lab_pin.sym} 4620 -1270 0 0 {name=l161d lab=vss}
C {devices/lab_pin.sym} 4620 -1300 0 1 {name=l162d lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 266 0 0 {name=MXIa L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 236 0 0 {name=l163a lab=cmi2}
C {devices/lab_pin.sym} 780 266 0 0 {name=l164a lab=cmi}
C {devices/lab_pin.sym} 820 296 0 0 {name=l165a lab=vss}
C {devices/lab_pin.sym} 820 266 0 1 {name=l166a lab=vss}
T {MXI: 2 instances of 2/2 lvt = MD2/2: copies ME2/2 (9.8 uA) out of cmi2} 740 311 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 -1300 0 0 {name=MXIb L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5520 -1330 0 0 {name=l163b lab=cmi2}
C {devices/lab_pin.sym} 5480 -1300 0 0 {name=l164b lab=cmi}
C {devices/lab_pin.sym} 5520 -1270 0 0 {name=l165b lab=vss}
C {devices/lab_pin.sym} 5520 -1300 0 1 {name=l166b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 66 0 0 {name=MTI L=2.0 W=18 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 36 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 780 66 0 0 {name=l168 lab=ibias}
C {devices/lab_pin.sym} 820 96 0 0 {name=l169 lab=cmi2}
C {devices/lab_pin.sym} 820 66 0 1 {name=l170 lab=vdd}
T {MTI: one 18/2 finger = MTEb/2 (9.8 uA) into cmi2: CI charges only while ME2 differs from its tail, i.e. while cms differs from vref} 740 111 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 66 0 0 {name=CIa model=cap_mim_m3_1 W=17 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 36 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1100 96 0 0 {name=l172 lab=cmi2}
T {CIa/CIb: 0.41 pF to vdd + 0.41 pF to vss = 0.83 pF integrator (cmi2 0.92..0.95 V), a third of the first cut's 2.5 pF: the slow path settles the LO-on common mode and recovers from a mode change three times faster (mode change at tt, TIA alone: 0.32 / 0.49 us against 0.53 / 0.64 us); the split starts cmi2 at vdd/2, near its working point, at power-up} 1040 111 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 266 0 0 {name=CIb model=cap_mim_m3_1 W=17 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 236 0 0 {name=l173 lab=cmi2}
C {devices/lab_pin.sym} 1100 296 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 266 0 0 {name=MQ L=2.0 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 236 0 0 {name=l175 lab=vb3}
C {devices/lab_pin.sym} 1280 266 0 0 {name=l176 lab=cmi2}
C {devices/lab_pin.sym} 1320 296 0 0 {name=l177 lab=sq}
C {devices/lab_pin.sym} 1320 266 0 1 {name=l178 lab=vss}
T {MQ: 2/2 lvt, steals 2.8 uA from vb3 (x3 at M3/M4); cmi2 up (outputs high) -> more steal -> M3 less -> n1 up -> outputs down} 1240 311 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 466 0 0 {name=RQ W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 436 0 0 {name=l179 lab=sq}
C {devices/lab_pin.sym} 1300 496 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1280 466 0 0 {name=l181 lab=vss}
T {RQ: 100 kohm: gm of the trim 7.7 uS and its range 0..10 uA, below the fast path's 19 uA, so the integrator cannot wind past it} 1240 511 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 66 0 0 {name=RSp W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 36 0 0 {name=l182 lab=outp}
C {devices/lab_pin.sym} 1500 96 0 0 {name=l183 lab=cms}
C {devices/lab_pin.sym} 1480 66 0 0 {name=l184 lab=vss}
T {RSp/RSn: CM sense 65 kohm, 17x Rf: loads the output little} 1440 111 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 66 0 0 {name=RSn W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 36 0 0 {name=l185 lab=outn}
C {devices/lab_pin.sym} 1700 96 0 0 {name=l186 lab=cms}
C {devices/lab_pin.sym} 1680 66 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 66 0 0 {name=CSp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 36 0 0 {name=l188 lab=outp}
C {devices/lab_pin.sym} 1900 96 0 0 {name=l189 lab=cms}
T {CSp/CSn: ~100 fF bypass: no sense pole with the pair's gate} 1840 111 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 66 0 0 {name=CSn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 36 0 0 {name=l190 lab=outn}
C {devices/lab_pin.sym} 2100 96 0 0 {name=l191 lab=cms}
C {sky130_fd_pr/res_high_po.sym} -400 516 0 0 {name=RF1p W=1.41 L=14.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 486 0 0 {name=l192 lab=fbp}
C {devices/lab_pin.sym} -400 546 0 0 {name=l193 lab=inp}
C {devices/lab_pin.sym} -420 516 0 0 {name=l194 lab=vss}
T {RF1p/RF1n: Rf 3.7 kohm (narrow): CG +1.8 dB on 3 kohm} -460 561 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -200 516 0 0 {name=RF1n W=1.41 L=14.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 486 0 0 {name=l195 lab=fbn}
C {devices/lab_pin.sym} -200 546 0 0 {name=l196 lab=inn}
C {devices/lab_pin.sym} -220 516 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 516 0 0 {name=RF2p W=1.41 L=14.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 486 0 0 {name=l198 lab=fbp}
C {devices/lab_pin.sym} 0 546 0 0 {name=l199 lab=rsp}
C {devices/lab_pin.sym} -20 516 0 0 {name=l200 lab=vss}
T {RF2p/RF2n: second 3.7 kohm, in parallel in wide (1.85 kohm)} -60 561 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 516 0 0 {name=RF2n W=1.41 L=14.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 486 0 0 {name=l201 lab=fbn}
C {devices/lab_pin.sym} 200 546 0 0 {name=l202 lab=rsn}
C {devices/lab_pin.sym} 180 516 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 516 0 0 {name=MSRp L=0.15 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 486 0 0 {name=l204 lab=rsp}
C {devices/lab_pin.sym} 380 516 0 0 {name=l205 lab=mode}
C {devices/lab_pin.sym} 420 546 0 0 {name=l206 lab=inp}
C {devices/lab_pin.sym} 420 516 0 1 {name=l207 lab=vss}
T {MSRp/MSRn: Rf2 switch at the virtual ground, on in wide; Ron ~60 ohm << 1.85 kohm} 340 561 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 516 0 0 {name=MSRn L=0.15 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 486 0 0 {name=l208 lab=rsn}
C {devices/lab_pin.sym} 580 516 0 0 {name=l209 lab=mode}
C {devices/lab_pin.sym} 620 546 0 0 {name=l210 lab=inn}
C {devices/lab_pin.sym} 620 516 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 516 0 0 {name=CF1p model=cap_mim_m3_1 W=30 L=19.0 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 486 0 0 {name=l212 lab=fbp}
C {devices/lab_pin.sym} 800 546 0 0 {name=l213 lab=inp}
T {CF1p/CF1n: Cf 4.62 pF: 1.85 kohm -> 18.6 MHz ideal (wide)} 740 561 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 516 0 0 {name=CF1n model=cap_mim_m3_1 W=30 L=19.0 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 486 0 0 {name=l214 lab=fbn}
C {devices/lab_pin.sym} 1000 546 0 0 {name=l215 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 516 0 0 {name=CF2p model=cap_mim_m3_1 W=30 L=29.5 MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 1200 486 0 0 {name=l216 lab=csp}
C {devices/lab_pin.sym} 1200 546 0 0 {name=l217 lab=fbp}
T {CF2p/CF2n: +12.5 pF in narrow: 17.1 pF x 3.7 kohm -> 2.5 MHz; top plate (first pin) on csp, bottom plate (metal 3, about 0.2 pF to the substrate) on the output fbp: in wide, with MSC open, a bottom plate on csp hung that 0.2 pF from the output through CF2 and cost the whole circuit's wide CMFB loop about 12 deg (extracted layout)} 1140 561 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 516 0 0 {name=CF2n model=cap_mim_m3_1 W=30 L=29.5 MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 1400 486 0 0 {name=l218 lab=csn}
C {devices/lab_pin.sym} 1400 546 0 0 {name=l219 lab=fbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 516 0 0 {name=MSCp L=0.15 W=60 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 486 0 0 {name=l220 lab=csp}
C {devices/lab_pin.sym} 1580 516 0 0 {name=l221 lab=modeb}
C {devices/lab_pin.sym} 1620 546 0 0 {name=l222 lab=inp}
C {devices/lab_pin.sym} 1620 516 0 1 {name=l223 lab=vss}
T {MSCp/MSCn: Cf2 switch, on in narrow; Ron ~20 ohm: Ron Cf2 zero > 500 MHz} 1540 561 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 516 0 0 {name=MSCn L=0.15 W=60 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 486 0 0 {name=l224 lab=csn}
C {devices/lab_pin.sym} 1780 516 0 0 {name=l225 lab=modeb}
C {devices/lab_pin.sym} 1820 546 0 0 {name=l226 lab=inn}
C {devices/lab_pin.sym} 1820 516 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 516 0 0 {name=CINp model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 486 0 0 {name=l228 lab=inp}
C {devices/lab_pin.sym} 2000 546 0 0 {name=l229 lab=vss}
T {CINp/CINn: 1.5 pF to vss: shunts RF and LO residue; counted in Cf/(Cf + Cin + Cq)} 1940 561 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 516 0 0 {name=CINn model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 486 0 0 {name=l230 lab=inn}
C {devices/lab_pin.sym} 2200 546 0 0 {name=l231 lab=vss}
T {Wire loads: from the extracted layout (layout/tia.tcl), not drawn here} -400 916 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -1234 0 0 {name=M5w L=0.3 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1264 0 0 {name=l361 lab=outp}
C {devices/lab_pin.sym} 1880 -1234 0 0 {name=l362 lab=n1p}
C {devices/lab_pin.sym} 1920 -1204 0 0 {name=l363 lab=s5w}
C {devices/lab_pin.sym} 1920 -1234 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2150 -1234 0 0 {name=M6w L=0.3 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2170 -1264 0 0 {name=l365 lab=outn}
C {devices/lab_pin.sym} 2130 -1234 0 0 {name=l366 lab=n1n}
C {devices/lab_pin.sym} 2170 -1204 0 0 {name=l367 lab=s6w}
C {devices/lab_pin.sym} 2170 -1234 0 1 {name=l368 lab=vss}
T {M5w/M6w: wide-mode driver increment, a copy of M5/M6 on the same gate, source through MSW5/MSW6: with M7w/M8w it adds 150 uA a side sourced and sunk together, so a mode change leaves the output stage balanced} 1840 -1189 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -1434 0 0 {name=MSW7 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1464 0 0 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 1880 -1434 0 0 {name=l402 lab=modeb}
C {devices/lab_pin.sym} 1920 -1404 0 0 {name=l403 lab=s7w}
C {devices/lab_pin.sym} 1920 -1434 0 1 {name=l404 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 -1434 0 0 {name=MSW8 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2170 -1464 0 0 {name=l405 lab=vdd}
C {devices/lab_pin.sym} 2130 -1434 0 0 {name=l406 lab=modeb}
C {devices/lab_pin.sym} 2170 -1404 0 0 {name=l407 lab=s8w}
C {devices/lab_pin.sym} 2170 -1434 0 1 {name=l408 lab=vdd}
T {MSW7/MSW8: M7w/M8w's source switches, on in wide (gate modeb = 0, VSG = vdd): pfet_01v8_lvt W 40 L 0.35, about 0.15 kohm, 25 mV at 150 uA at ss_cold; in the source, not the drain, so that their drive does not fall with the output level (a drain switch at the output passed only 37 uA at 0.84 V at ss_cold)} 1840 -1389 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -1434 0 0 {name=MSW5 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1464 0 0 {name=l409 lab=s5w}
C {devices/lab_pin.sym} 2380 -1434 0 0 {name=l410 lab=mode}
C {devices/lab_pin.sym} 2420 -1404 0 0 {name=l411 lab=vss}
C {devices/lab_pin.sym} 2420 -1434 0 1 {name=l412 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2650 -1434 0 0 {name=MSW6 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2670 -1464 0 0 {name=l413 lab=s6w}
C {devices/lab_pin.sym} 2630 -1434 0 0 {name=l414 lab=mode}
C {devices/lab_pin.sym} 2670 -1404 0 0 {name=l415 lab=vss}
C {devices/lab_pin.sym} 2670 -1434 0 1 {name=l416 lab=vss}
T {MSW5/MSW6: M5w/M6w's source switches, on in wide (gate mode, VGS = vdd): nfet_01v8_lvt W 10 L 0.15, about 60 ohm, 9 mV at 150 uA} 2340 -1389 0 0 0.15 0.15 {}
