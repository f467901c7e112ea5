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
C {devices/iopin.sym} -800 -1080 0 0 {name=p15 lab=vsq_p}
C {devices/iopin.sym} -800 -1040 0 0 {name=p16 lab=vsq_n}
C {devices/iopin.sym} -600 -1000 0 0 {name=p6 lab=ibias_tia}
C {devices/iopin.sym} -800 -1000 0 0 {name=p17 lab=ibias_tia_q}
C {devices/iopin.sym} -600 -960 0 0 {name=p7 lab=ibias_buf}
C {devices/iopin.sym} -800 -960 0 0 {name=p18 lab=ibias_buf_q}
C {devices/iopin.sym} -800 -920 0 0 {name=p19 lab=ibias_div}
C {devices/iopin.sym} -800 -880 0 0 {name=p20 lab=ibias_lod}
C {devices/iopin.sym} -600 -920 0 0 {name=p8 lab=vcb_o}
C {devices/iopin.sym} -600 -880 0 0 {name=p9 lab=vcb_i}
C {devices/iopin.sym} -600 -840 0 0 {name=p10 lab=vsb_o}
C {devices/iopin.sym} -600 -800 0 0 {name=p11 lab=vsb_i}
C {devices/iopin.sym} -600 -760 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 -720 0 0 {name=p13 lab=vss}
T {REFERENCE AND MIRRORS: IREF 10 uA pushed into iref; NMOS unit 5 uA per W=2/L=2 finger over 32 kohm of source degeneration, PMOS unit 2.5 uA per W=4/L=1 finger} -40 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=MN0 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l2 lab=sn0}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l4 lab=vss}
T {MN0 diode 10 uA: W/L=2x2/2, VOV about 0.2 V; L=2 for mirror accuracy; VGS 0.80 V tt over RM0 (0.16 V), iref 0.96 V tt, 1.01 V ss_cold} 90 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MN1 L=2 W=4 nf=2 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l5 lab=ibias_tia}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l6 lab=sn1}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l7 lab=nbg}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l8 lab=vss}
T {MN1 sinks 40 uA (4 copies of MN0's unit, m = 4: the kit bins an nf device by its total width, so W 16 nf 8 against MN0's W 4 nf 2 gave 50 uA) from the TIA pfet diode: the TIA's bias line recovers 4x faster from a mode change; VDS about 0.8 V, VDSAT 0.12 V} 90 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MN2 L=2 W=4 nf=2 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l9 lab=pb}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l10 lab=sn2}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l12 lab=vss}
T {MN2 20 uA into the PMOS reference MP0: two copies of MN0 (m = 2, as MN1); VDS 0.26 V at ss_cold (pb 0.43 V less RM2 0.16 V) against VDSAT 0.17 V} 90 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP0 L=1 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l14 lab=pb}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l16 lab=vdd}
T {MP0 PMOS diode 20 uA, 8 fingers W=4 L=1 at the unit density (pb as with 5 uA in 2 fingers), VSG about 1.1 V at ss_cold. Four times the area of the old 5 uA diode: its VT mismatch set the replica feed MP2 to within 3.6 % sigma (VG - VS 2.6 mV, the largest part after the replica itself), now 1.8 %. +15 uA} 90 -620 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP2 L=1 W=208 nf=52 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l22 lab=vg}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 lab=vdd}
T {MP2 replica feed 4 x 31.6 uA = 52 fingers (13 a replica finger, 126 uA at tt): the four-finger replica at the density of the quad finger, VGS 0.71 V tt = kappa2/gds optimum; VSD 0.30 V at ss_cold vs VDSAT 0.13} 90 -220 0 0 0.2 0.2 {}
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
T {REPLICA: four quad fingers, diode-connected, source held at the quad source common mode} 1460 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -1200 0 0 {name=MR L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1230 0 1 {name=l41 lab=vg}
C {devices/lab_pin.sym} 1520 -1170 0 1 {name=l42 lab=vsr}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l43 lab=vg}
C {devices/lab_pin.sym} 1520 -1200 0 1 {name=l44 lab=vcm}
T {MR four quad fingers, W=8 nf=4 (2 um) L=0.15, body vcm in own deep n-well; 126 uA gives VGS 0.71 V tt, 0.78 ss_cold, 0.63 ff_hot, within 0.15 dB of the kappa2/gds peak. Four fingers, not one: VT sigma 5.456 mV / sqrt(0.15 x 8) = 5.0 mV against 10.0 mV, so VG - VS spreads half as much over mismatch. One nf device and not m copies (m shares one mismatch draw); W 8 nf 4 lands in the 2 um finger bin like the quad (W 12 nf 6), VT corrected by total width 8 um as the quad by 12 um} 1590 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1500 -1000 0 0 {name=DW model=model__parasitic__diode_pw2dn area=25 perim=20 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -970 0 1 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 1500 -1030 0 1 {name=l46 lab=vdd}
T {DW p-well of MR to its deep n-well at vdd, 5 x 5 um (kit units um2, um)} 1590 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -800 0 0 {name=CVG model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -830 0 1 {name=l47 lab=vg}
C {devices/lab_pin.sym} 1500 -770 0 1 {name=l48 lab=vss}
T {CVG 22 pF: RF ground at the balun centre tap, 3 ohm at 2.4 GHz; sets the VS-loop zero gm_MR/CVG = 1.77 mS / 22 pF = 12.8 MHz} 1590 -820 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -1200 0 0 {name=Cw_vg m=1 value=20f}
C {devices/lab_pin.sym} 2200 -1230 0 1 {name=l49 lab=vg}
C {devices/lab_pin.sym} 2200 -1170 0 1 {name=l50 lab=vss}
C {devices/capa.sym} 2200 -1000 0 0 {name=Cw_vsr m=1 value=10f}
C {devices/lab_pin.sym} 2200 -1030 0 1 {name=l51 lab=vsr}
C {devices/lab_pin.sym} 2200 -970 0 1 {name=l52 lab=vss}
T {VS COPY: vsavg = mean of vs_p, vs_n; amp forces vsr = vsavg, MN5 sinks the replica current; loop break vsb_o / vsb_i} 1460 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -500 0 0 {name=RS1 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -530 0 1 {name=l53 lab=vs_p}
C {devices/lab_pin.sym} 1500 -470 0 1 {name=l54 lab=vsavg}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l55 lab=vss}
T {RS1 240 kohm, one of four (RS1 to RS4 on the I and Q channels' sources, 60 kohm in parallel as the two 120 kohm before): sense without loading the TIA input, 0.24 mV per uA; the replica follows the mean of all four sources, so both channels see one VG - VS} 1590 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=RS2 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MN5 L=0.5 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l77 lab=vsr}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l79 lab=vsb_i}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l80 lab=vss}
T {MN5 sinks the replica 126 uA at VDS 0.54 V (ss_cold) to 0.66 V (ff_hot), VDSAT 0.10 to 0.14 V; four times the old 8/0.5 at the same density, gm 1.7 mS} 1590 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1100 0 0 {name=CCS model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l81 lab=zcs}
C {devices/lab_pin.sym} 1500 1130 0 1 {name=l82 lab=vss}
T {CCS 2 pF with RZS 16 kohm: the amp output is an integrator with a zero at 1/(2 pi RZS CCS) = 5 MHz. The four-finger replica moved the zero gm_MR/CVG from 3.5 to 12.8 MHz, onto the old 15 MHz crossover (PM 30 deg at ff_hot -20 C). Now two zeros, 5 and 12.8 MHz, lift the phase of the two integrators (CCS, CVG) before the crossover; above both the loop is flat at gm_MP7 RZS gm_MN5 / gm_MR = 50 uS x 16 k x 1.7 mS / 1.77 mS = 0.77, halved again above the mirror pole, so it crosses at 9 to 14 MHz with 72 deg (ff_hot 85 C) to 100 deg (ss -20 C)} 1590 1080 0 0 0.2 0.2 {}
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
T {MIRROR DEGENERATION AND FILTER} 4360 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -1200 0 0 {name=RM0 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4400 -1230 0 1 {name=l131 lab=sn0}
C {devices/lab_pin.sym} 4400 -1170 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 4380 -1200 0 0 {name=l133 lab=vss}
T {RM0 16 kohm under MN0: 0.16 V at 10 uA, gm0 RM0 = 94 uS x 16 k = 1.5, so the channel noise of MN0 (thermal and 1/f, alike at 1 MHz) reaches the mirror outputs 1 / 2.5^2 = -8 dB, the resistor adding 4kT/RM0 x 0.36; mirror offset from VT falls 2.5 times} 4490 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -1000 0 0 {name=RM1 W=0.35 L=14.6 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 4400 -1030 0 1 {name=l134 lab=sn1}
C {devices/lab_pin.sym} 4400 -970 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 4380 -1000 0 0 {name=l136 lab=vss}
T {RM1 four copies (m = 4, as MN1) of a unit 2.7 % shorter than RM0: 3.9 kohm, 0.16 V at 40.8 uA. MN1 sits at VDS 0.97 V against MN0 0.80 V; with RM0 length the mirror gave 40.1 uA, and the TIA (sized and measured at the 40.8 uA of the undegenerated mirror) lost 0.05 dB of nominal NF. MN1 VDS 0.63 V at ss_cold} 4490 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -800 0 0 {name=RM2 W=0.35 L=15 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 4400 -830 0 1 {name=l137 lab=sn2}
C {devices/lab_pin.sym} 4400 -770 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 4380 -800 0 0 {name=l139 lab=vss}
T {RM2 two copies of RM0 (m = 2, as MN2): 8 kohm, 0.16 V at 19.9 uA} 4490 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -600 0 0 {name=RFL W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4400 -630 0 1 {name=l140 lab=iref}
C {devices/lab_pin.sym} 4400 -570 0 1 {name=l141 lab=nbg}
C {devices/lab_pin.sym} 4380 -600 0 0 {name=l142 lab=vss}
T {RFL 200 kohm, no DC current: with CFL a low-pass 1 / (2 pi (200 k + 26 k) 5 pF) = 140 kHz on MN1's gate only. Under mismatch the TIA turns noise on ibias_tia into differential output noise: without it, MN0 gave 31 % of the output noise of a tt sample at the LO zero crossing. At 1 MHz the reference side (MN0, RM0, and any IREF noise) is 17 dB down; RFL's own noise is 4kT 200 k x 0.019 = 4kT 3.9 k, below the 4kT 26 k of the reference. MN2 keeps the unfiltered line: pb and the replica start as before, and their noise reaches the output far less} 4490 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -400 0 0 {name=CFL L=10 W=60 nf=6 mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l145 lab=nbg}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l146 lab=vss}
T {CFL MOS capacitor, gate on nbg at 0.96 V (inverted), source, drain and body at vss: 600 um2 x 8.4 fF/um2 = 5 pF; tau 1.1 us, which the start-up does not see (the TIA output common mode, 5.8 us at ss_cold -20 C in the .ci/run of 6fe0107, is the slowest node)} 4490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -200 0 0 {name=RZS W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4400 -230 0 1 {name=l147 lab=vsb_o}
C {devices/lab_pin.sym} 4400 -170 0 1 {name=l148 lab=zcs}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l149 lab=vss}
T {RZS 16 kohm in series with CCS: the VS copy loop's zero, see CCS} 4490 -220 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 0 0 0 {name=Cw_nbg m=1 value=5f}
C {devices/lab_pin.sym} 4400 -30 0 1 {name=l150 lab=nbg}
C {devices/lab_pin.sym} 4400 30 0 1 {name=l151 lab=vss}
T {HAND CALCULATION at tt 1.8 V 27 C
Replica: 31.6 uA a 2 um finger at VS 0.60 V gives VGS 0.71 V, the kappa2/gds optimum; four fingers take 126 uA. A fixed current tracks VT and mobility over corners.
Replica mismatch: VT sigma of four fingers 5.0 mV (one finger 10.0 mV); with the VS copy offset (about 3 mV) and the replica feed (MP0 against MP2, 1.8 % or 1.3 mV) VG - VS spreads about 6.5 mV rms against 12.5 mV with one finger.
Supply: IREF 10 + MN2 20 + replica 126 + VS amp 10 + VCM amp 5 + divider 4 + standing 80 uA = 255 uA, 0.46 mW; mirror outputs 40 uA (each TIA), 10 uA (each buffer), 10 uA (div2) and 10 uA (lodrv) belong to those blocks.
Bias noise: the TIA turns common-mode noise of ibias_tia into output noise under mismatch. Output noise current of the 40 uA, thermal: (4^2 + 4) x 4kT gamma gm_unit = 20 x 4kT x 0.8 x 94 uS; RM0 to RM2 take it about 8 dB down (gm R = 1.5), RFL with CFL the 16 of those 20 parts that come from the reference another 17 dB.
VCM: 0.3 mA more into vcm moves the MN8 gate by about 0.1 V; VCM amp gain gm/gds = 35 uS / 0.8 uS = 44: shift about 2.5 mV.
VCM loop: UGB = gm_MP9 / CCM = 35 uS / 1.8 pF = 3 MHz; output pole gm8 / CVCM = 2.2 mS / 29 pF = 12 MHz at zero load, cancelled by the RZ CCM zero; PM about 70 deg.
VS loop: load at vsr is CVG through 1/gm_MR: zero gm_MR/CVG = 12.8 MHz; the amp output CCS with RZS: zero 5 MHz; flat above both at 0.77, crossover about 13 MHz; PM = 180 - 90 - 90 + atan(13/5) + atan(13/12.8) minus the mirror pole (25 MHz and its zero at 50 MHz), about 80 deg; 72 to 100 deg simulated.
VS copy error: amp offset only, resistors carry no current; systematic part dV_gate / A under 1.5 mV.} -600 1400 0 0 0.25 0.25 {}
T {THE QUADRATURE PAIR'S OUTPUTS: one reference for both channels, the divider and the LO drivers; in livmix (one channel) vsq_p and vsq_n take the I channel's sources and these outputs are left open (no current)} 5160 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -1200 0 0 {name=MN1Q L=2 W=4 nf=2 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -1230 0 1 {name=lq_MN1Q_d lab=ibias_tia_q}
C {devices/lab_pin.sym} 5220 -1170 0 1 {name=lq_MN1Q_s lab=sn1q}
C {devices/lab_pin.sym} 5180 -1200 0 0 {name=lq_MN1Q_g lab=nbg}
C {devices/lab_pin.sym} 5220 -1200 0 1 {name=lq_MN1Q_b lab=vss}
T {MN1Q the Q channel's TIA bias, a copy of MN1 (40 uA) on the filtered line nbg, with RM1Q} 5290 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 -1000 0 0 {name=RM1Q W=0.35 L=14.6 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 5200 -1030 0 1 {name=lq_rm1q_a lab=sn1q}
C {devices/lab_pin.sym} 5200 -970 0 1 {name=lq_rm1q_b lab=vss}
C {devices/lab_pin.sym} 5180 -1000 0 0 {name=lq_rm1q_s lab=vss}
T {RM1Q as RM1} 5290 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -800 0 0 {name=MP1Q L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -830 0 1 {name=lq_MP1Q_d lab=vdd}
C {devices/lab_pin.sym} 5220 -770 0 1 {name=lq_MP1Q_s lab=ibias_buf_q}
C {devices/lab_pin.sym} 5180 -800 0 0 {name=lq_MP1Q_g lab=pb}
C {devices/lab_pin.sym} 5220 -800 0 1 {name=lq_MP1Q_b lab=vdd}
T {MP1Q the Q channel's buffer bias, 10 uA, as MP1} 5290 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -600 0 0 {name=MP10 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -630 0 1 {name=lq_MP10_d lab=vdd}
C {devices/lab_pin.sym} 5220 -570 0 1 {name=lq_MP10_s lab=ibias_div}
C {devices/lab_pin.sym} 5180 -600 0 0 {name=lq_MP10_g lab=pb}
C {devices/lab_pin.sym} 5220 -600 0 1 {name=lq_MP10_b lab=vdd}
T {MP10 sources 10 uA into div2's reference diode, as MP1: VSD about 0.41 V at ss 1.62 V -20 C (div2's ibias pin is its diode's VGS plus 10 uA through 35 kohm, about 1.21 V), above its VDSAT of about 0.15 V} 5290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -400 0 0 {name=MP11 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -430 0 1 {name=lq_MP11_d lab=vdd}
C {devices/lab_pin.sym} 5220 -370 0 1 {name=lq_MP11_s lab=ibias_lod}
C {devices/lab_pin.sym} 5180 -400 0 0 {name=lq_MP11_g lab=pb}
C {devices/lab_pin.sym} 5220 -400 0 1 {name=lq_MP11_b lab=vdd}
T {MP11 sources 10 uA into lodrv's reference diode, as MP1} 5290 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 -200 0 0 {name=RS3 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5200 -230 0 1 {name=lq_rs3_a lab=vsq_p}
C {devices/lab_pin.sym} 5200 -170 0 1 {name=lq_rs3_b lab=vsavg}
C {devices/lab_pin.sym} 5180 -200 0 0 {name=lq_rs3_s lab=vss}
T {RS3, RS4 the Q channel's source senses, matched to RS1 and RS2} 5290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 0 0 0 {name=RS4 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5200 -30 0 1 {name=lq_rs4_a lab=vsq_n}
C {devices/lab_pin.sym} 5200 30 0 1 {name=lq_rs4_b lab=vsavg}
C {devices/lab_pin.sym} 5180 0 0 0 {name=lq_rs4_s lab=vss}
