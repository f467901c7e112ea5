v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1200 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -600 -1160 0 0 {name=p2 lab=vg}
C {devices/iopin.sym} -600 -1120 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -600 -1100 0 0 {name=p14 lab=vref}
C {devices/iopin.sym} -600 -1080 0 0 {name=p4 lab=vs_p}
C {devices/iopin.sym} -600 -1040 0 0 {name=p5 lab=vs_n}
C {devices/iopin.sym} -600 -1000 0 0 {name=p6 lab=ibias_tia}
C {devices/iopin.sym} -600 -960 0 0 {name=p7 lab=ibias_buf}
C {devices/iopin.sym} -600 -920 0 0 {name=p8 lab=vcb_o}
C {devices/iopin.sym} -600 -880 0 0 {name=p9 lab=vcb_i}
C {devices/iopin.sym} -600 -840 0 0 {name=p10 lab=vsb_o}
C {devices/iopin.sym} -600 -800 0 0 {name=p11 lab=vsb_i}
C {devices/iopin.sym} -600 -760 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 -720 0 0 {name=p13 lab=vss}
T {REFERENCE AND MIRRORS: IREF 10 uA pushed into iref; NMOS unit 5 uA per W=2/L=2 finger, PMOS unit 2.5 uA per W=4/L=1 finger} -40 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=MN0 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l4 lab=vss}
T {MN0 diode 10 uA: W/L=2x2/2, VOV about 0.15 V; L=2 for mirror accuracy; VGS 0.75 V tt} 90 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MN1 L=2 W=4 nf=2 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l5 lab=ibias_tia}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l8 lab=vss}
T {MN1 sinks 40 uA (4 copies of MN0's unit, m = 4: the kit bins an nf device by its total width, so W 16 nf 8 against MN0's W 4 nf 2 gave 50 uA) from the TIA pfet diode: the TIA's bias line recovers 4x faster from a mode change; VDS about 0.8 V, VDSAT 0.12 V} 90 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MN2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l9 lab=pb}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l12 lab=vss}
T {MN2 5 uA into the PMOS reference MP0, half of MN0 to save current} 90 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP0 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l14 lab=pb}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l16 lab=vdd}
T {MP0 PMOS diode 5 uA, 2 fingers W=4 L=1, VSG about 1.1 V at ss_cold} 90 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l18 lab=ibias_buf}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l20 lab=vdd}
T {MP1 sources 10 uA into the buffer nfet diode, 4 fingers} 90 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP2 L=1 W=52 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l22 lab=vg}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 lab=vdd}
T {MP2 replica feed 34 uA = 13 fingers: diode VGS 0.71 V tt = kappa2/gds optimum; VSD 0.33 V at ss_cold vs VDSAT 0.15} 90 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP3 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l26 lab=ts_vs}
C {devices/lab_pin.sym} -20 0 0 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=vdd}
T {MP3 VS amp tail 10 uA, 4 fingers: keeps the mirror pole of the offset-sized MN3 MN4 above the VS loop UGB} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP4 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l30 lab=ts_cm}
C {devices/lab_pin.sym} -20 200 0 0 {name=l31 lab=pb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l32 lab=vdd}
T {MP4 VCM amp tail 5 uA, 2 fingers} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP5 L=0.5 W=36 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l34 lab=vcm}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=pb}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {MP5 standing 80 uA into vcm keeps MN8 on at zero load (gm8 for the output pole); L=0.5 keeps pb gate area small for start-up} 90 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -600 0 0 {name=Cw_pb m=1 value=10f}
C {devices/lab_pin.sym} 700 -630 0 1 {name=l37 lab=pb}
C {devices/lab_pin.sym} 700 -570 0 1 {name=l38 lab=vss}
C {devices/capa.sym} 700 -1200 0 0 {name=Cw_iref m=1 value=5f}
C {devices/lab_pin.sym} 700 -1230 0 1 {name=l39 lab=iref}
C {devices/lab_pin.sym} 700 -1170 0 1 {name=l40 lab=vss}
T {REPLICA: one quad finger, diode-connected, source held at the quad source common mode} 1460 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -1200 0 0 {name=MR L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1230 0 1 {name=l41 lab=vg}
C {devices/lab_pin.sym} 1520 -1170 0 1 {name=l42 lab=vsr}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l43 lab=vg}
C {devices/lab_pin.sym} 1520 -1200 0 1 {name=l44 lab=vcm}
T {MR quad finger W=2 L=0.15, body vcm in own deep n-well; 35 uA gives VGS 0.71 V tt, 0.78 ss_cold, 0.62 ff_hot, within 0.15 dB of the kappa2/gds peak} 1590 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1500 -1000 0 0 {name=DW model=model__parasitic__diode_pw2dn area=25 perim=20 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -970 0 1 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 1500 -1030 0 1 {name=l46 lab=vdd}
T {DW p-well of MR to its deep n-well at vdd, 5 x 5 um (kit units um2, um)} 1590 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -800 0 0 {name=CVG model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -830 0 1 {name=l47 lab=vg}
C {devices/lab_pin.sym} 1500 -770 0 1 {name=l48 lab=vss}
T {CVG 22 pF: RF ground at the balun centre tap, 3 ohm at 2.4 GHz; sets the VS-loop zero gm_MR/CVG = 0.48 mS / 22 pF = 3.5 MHz} 1590 -820 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -1200 0 0 {name=Cw_vg m=1 value=20f}
C {devices/lab_pin.sym} 2200 -1230 0 1 {name=l49 lab=vg}
C {devices/lab_pin.sym} 2200 -1170 0 1 {name=l50 lab=vss}
C {devices/capa.sym} 2200 -1000 0 0 {name=Cw_vsr m=1 value=10f}
C {devices/lab_pin.sym} 2200 -1030 0 1 {name=l51 lab=vsr}
C {devices/lab_pin.sym} 2200 -970 0 1 {name=l52 lab=vss}
T {VS COPY: vsavg = mean of vs_p, vs_n; amp forces vsr = vsavg, MN5 sinks the replica current; loop break vsb_o / vsb_i} 1460 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -500 0 0 {name=RS1 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -530 0 1 {name=l53 lab=vs_p}
C {devices/lab_pin.sym} 1500 -470 0 1 {name=l54 lab=vsavg}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l55 lab=vss}
T {RS1 120 kohm: sense without loading the TIA input, 0.4 mV per uA} 1590 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=RS2 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l56 lab=vs_n}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l57 lab=vsavg}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l58 lab=vss}
T {RS2 matched to RS1} 1590 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=CSA model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l59 lab=vsavg}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l60 lab=vss}
T {CSA 0.5 pF: 60 kohm x 0.5 pF = 31 ns (0.2 pF cost the VS copy loop 8 deg at ff_hot -20 C through MP7's gate), filters LO residue at vsavg (45 dB more at 2.44 GHz, on top of the TIA's input capacitors) while VG follows the quad's source within 31 ns: with 0.11 us the replica lagged the sources' common-mode swing at a mode change and the gain settled with it} 1590 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=MP6 L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l61 lab=ts_vs}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l62 lab=d_vs}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l63 lab=vsr}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l64 lab=ts_vs}
T {MP6 MP7 pfet lvt pair W=16 L=2, 5 uA each, gm 80 uS; 32 um2 for offset about 2 mV sigma; well at the tail for headroom at vs 0.50 V ss_cold} 1590 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MP7 L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l65 lab=ts_vs}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l66 lab=vsb_o}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l67 lab=vsavg}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l68 lab=ts_vs}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MN3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l69 lab=d_vs}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l71 lab=d_vs}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l72 lab=vss}
T {MN3 MN4 mirror load W=4 L=4: 16 um2 against offset, gm 45 uS over 0.3 pF puts the mirror pole near 25 MHz} 1590 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MN4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l73 lab=vsb_o}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l75 lab=d_vs}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MN5 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l77 lab=vsr}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l79 lab=vsb_i}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l80 lab=vss}
T {MN5 sinks 35 uA at VDS 0.5 V, VDSAT about 0.1 V} 1590 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1100 0 0 {name=CCS model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l81 lab=vsb_o}
C {devices/lab_pin.sym} 1500 1130 0 1 {name=l82 lab=vss}
T {CCS 0.46 pF dominant pole: UGB = gm_MP7 gm_MN5 / (CCS gm_MR) = 15 MHz, about 4x the zero gm_MR/CVG} 1590 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -500 0 0 {name=Cw_vsavg m=1 value=10f}
C {devices/lab_pin.sym} 2200 -530 0 1 {name=l83 lab=vsavg}
C {devices/lab_pin.sym} 2200 -470 0 1 {name=l84 lab=vss}
C {devices/capa.sym} 2200 -300 0 0 {name=Cw_vsb_o m=1 value=5f}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l85 lab=vsb_o}
C {devices/lab_pin.sym} 2200 -270 0 1 {name=l86 lab=vss}
T {VCM DRIVER: vref = vdd/3 from three equal res_high_po; amp drives sink MN8; Miller CCM+RZ; loop break vcb_o / vcb_i} 2960 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -1200 0 0 {name=RD1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -1230 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 3000 -1170 0 1 {name=l88 lab=vdiv}
C {devices/lab_pin.sym} 2980 -1200 0 0 {name=l89 lab=vss}
T {RD1 RD2 RD3 150 kohm each: vdd/3, 4 uA at 1.8 V} 3090 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -1000 0 0 {name=RD2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -1030 0 1 {name=l90 lab=vdiv}
C {devices/lab_pin.sym} 3000 -970 0 1 {name=l91 lab=vref}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -800 0 0 {name=RD3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -830 0 1 {name=l93 lab=vref}
C {devices/lab_pin.sym} 3000 -770 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -600 0 0 {name=CREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -630 0 1 {name=l96 lab=vref}
C {devices/lab_pin.sym} 3000 -570 0 1 {name=l97 lab=vss}
T {CREF 1.8 pF: 100 kohm x 1.8 pF filters supply noise at vref. vref is also a port: the TIA CMFB reference (no DC current), so the CMFB does not follow VCM} 3090 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -400 0 0 {name=MP8 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l98 lab=ts_cm}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l99 lab=d_cm}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l100 lab=vcm}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l101 lab=ts_cm}
T {MP8 MP9 pfet lvt pair 2.5 uA each: VSG 0.7 V + tail 0.15 V fits in vdd - vcm = 1.08 V at ss_cold} 3090 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -200 0 0 {name=MP9 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l102 lab=ts_cm}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l103 lab=vcb_o}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l104 lab=vref}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l105 lab=ts_cm}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MN6 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l106 lab=d_cm}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l108 lab=d_cm}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l109 lab=vss}
T {MN6 MN7 mirror load, gain about 200} 3090 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MN7 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l110 lab=vcb_o}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l112 lab=d_cm}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MN8 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l114 lab=vcm}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l116 lab=vcb_i}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l117 lab=vss}
T {MN8 sink 0.1 to 0.4 mA at VDS 0.54 V: near weak inversion, gm 2 to 6 mS; vcm shift = dVG 60 mV / amp gain 200 = 0.3 mV} 3090 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 600 0 0 {name=CCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l118 lab=vcb_i}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l119 lab=zc}
T {CCM Miller 1.8 pF: UGB gm_MP9/CCM about 2.5 MHz, so vcm recovers from a 0.3 mA step within 0.3 us} 3090 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 800 0 0 {name=RZ W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 770 0 1 {name=l120 lab=zc}
C {devices/lab_pin.sym} 3000 830 0 1 {name=l121 lab=vcm}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l122 lab=vss}
T {RZ 8 kohm: zero 1/(RZ CCM) = 11 MHz cancels the output pole gm8/CVCM = 2.2 mS / 29 pF = 12 MHz at zero load} 3090 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1000 0 0 {name=CVCM model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 3000 970 0 1 {name=l123 lab=vcm}
C {devices/lab_pin.sym} 3000 1030 0 1 {name=l124 lab=vss}
T {CVCM about 29 pF: LO centre-tap decoupling} 3090 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 3700 -1200 0 0 {name=Cw_vcm m=1 value=50f}
C {devices/lab_pin.sym} 3700 -1230 0 1 {name=l125 lab=vcm}
C {devices/lab_pin.sym} 3700 -1170 0 1 {name=l126 lab=vss}
C {devices/capa.sym} 3700 -1000 0 0 {name=Cw_vref m=1 value=5f}
C {devices/lab_pin.sym} 3700 -1030 0 1 {name=l127 lab=vref}
C {devices/lab_pin.sym} 3700 -970 0 1 {name=l128 lab=vss}
C {devices/capa.sym} 3700 -800 0 0 {name=Cw_vcb_o m=1 value=5f}
C {devices/lab_pin.sym} 3700 -830 0 1 {name=l129 lab=vcb_o}
C {devices/lab_pin.sym} 3700 -770 0 1 {name=l130 lab=vss}
T {HAND CALCULATION at tt 1.8 V 27 C
Replica: 34 uA in one 2 um finger at VS 0.56 V gives VGS 0.71 V, the kappa2/gds optimum; a fixed current tracks VT and mobility over corners.
Supply: IREF 10 + MN2 5 + replica 34 + VS amp 10 + VCM amp 5 + divider 4 + standing 80 uA = 148 uA, 0.27 mW; mirror outputs 40 uA (TIA) and 10 uA (buffer) belong to those blocks.
VCM: 0.3 mA more into vcm moves the MN8 gate by about 0.1 V; VCM amp gain gm/gds = 35 uS / 0.8 uS = 44: shift about 2.5 mV.
VCM loop: UGB = gm_MP9 / CCM = 35 uS / 1.8 pF = 3 MHz; output pole gm8 / CVCM = 2.2 mS / 29 pF = 12 MHz at zero load, cancelled by the RZ CCM zero; PM about 70 deg.
VS loop: load at vsr is CVG through 1/gm_MR: zero 3.5 MHz; UGB 15 MHz; PM = atan(15 / 3.5) minus the mirror pole = 65 deg.
VS copy error: amp offset only, resistors carry no current; systematic part dV_gate / A under 1.5 mV.} -600 1400 0 0 0.25 0.25 {}
