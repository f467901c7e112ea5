v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -1400 0 0 {name=p1 lab=oi_p}
C {devices/iopin.sym} -900 -1360 0 0 {name=p2 lab=oi_n}
C {devices/iopin.sym} -900 -1320 0 0 {name=p3 lab=oq_p}
C {devices/iopin.sym} -900 -1280 0 0 {name=p4 lab=oq_n}
C {devices/iopin.sym} -900 -1240 0 0 {name=p5 lab=loi_p}
C {devices/iopin.sym} -900 -1200 0 0 {name=p6 lab=loi_n}
C {devices/iopin.sym} -900 -1160 0 0 {name=p7 lab=loq_p}
C {devices/iopin.sym} -900 -1120 0 0 {name=p8 lab=loq_n}
C {devices/iopin.sym} -900 -1080 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -900 -1040 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -900 -1000 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -900 -960 0 0 {name=p12 lab=vss}
T {livmix lodrv: LO drivers of the quadrature pair (livmix_iq). Two identical channels (I, Q), each a complementary
current-steering bridge (NMOS pair MN and PMOS pair MP between the tails MNT+MNC and MPT), AC-coupled from div2, DC-coupled into
its quad's drains; one CMFB a channel (RS sense, ME pair into MNC) holds both outputs at vcm. No path differs between I and Q.} -700 -2300 0 0 0.3 0.3 {}
T {Load (bench lodrv/quad, VG 1.26 V, tt): a quad drain side with the LO on is |Z| = 425 ohm (421 - 58j, two 12 um devices of
g0 = 1.27 mS a side), 850 ohm differential, not 180 ohm: 0.30 V peak differential takes 0.36 mA peak a side. Z falls to 337 ohm at
ss 85 C and to 244 ohm at ss -20 C if VG rises to 1.316 V: the bridge is a current drive, so its amplitude follows Z (see datasheet).
Drive: each output is an inverter of the opposite input (loi_p: MNIp and MPIp gates from oi_n). Balanced switches carry I_T/2;
with 0.35 V p-p a side from div2 (0.31 V peak differential at the gates after the coupling caps) the bridge steers about I_T peak
a side (full switching would give 4/pi I_T): I_T = 0.35 mA gives 0.305 V at tt. In the LO path div2 gives 0.455 V peak
differential, so I_T is 0.30 mA (see TAILS). Power (first bench, I_T 0.35 mA): 2 x 0.35 mA bridges + 2 x 90 uA CMFB-side
share of the NMOS tail + 2 x 10 uA error amps + 4 x 10 uA bias + ibias = 0.77 mA, 1.38 mW at tt.} -700 -2120 0 0 0.2 0.2 {}
T {Headroom (operating points, bench): tn 0.33..0.37 V against MNT VDSAT 0.11..0.16 V; MPT VSD 0.33 V at ss -20 C (VDSAT 0.24),
0.38 V at ff 85 C (VDSAT 0.38, edge); outputs 0.54 V +/- 0.11 V at ss: switch in triode at the peak, tails stay saturated.} -700 -1900 0 0 0.2 0.2 {}
T {BIAS. MB0: the ibias diode (10 uA in, nfet W 2 L 0.5,
VGS 0.76 V tt); MNT, MB1, MB3 copy its unit (m).
MB1 -> MPB: the PMOS unit (10 uA, lvt W 2 L 0.5, VSG 0.69 V tt)
for MPT, ME3 and MB2.
MB2 -> MRN (lvt W 1 L 0.15 diode, 10 uA) over RBN0 (41 kohm):
vbn = 0.41 V + VGS = 1.16 V tt, so the NMOS pair's common
source tn sits near 0.35 V (MNT saturated at ss -20 C).
MB3 <- MRP (pfet W 1 L 0.15 diode) under RBP0 (46 kohm):
vbp = vdd - 0.46 V - VSG = 0.42 V tt, 0.13 V at ss -20 C;
tp then sits 0.33..0.37 V below vdd.
CDN, CDP (0.8 pF): RF ground for the four gate-bias resistors.} -700 -700 0 0 0.18 0.18 {}
T {AC COUPLING. CN, CP: MIM 10 x 10 um (0.2 pF) against the
switch gates (about 15 fF MN, 25 fF MP): 0.88 of div2's swing
reaches the gates. RN, RP: 51 kohm (0.35 x 50 um) to vbn, vbp:
corner 1/(2 pi 51k 0.22p) = 14 MHz. Input seen by div2: 31..32 fF
at 2.44 GHz with Cw 5 fF (limit 40 fF), 40..48 uS.} 450 -1600 0 0 0.18 0.18 {}
T {SWITCHES. MN: nfet_01v8_lvt 8 um / 0.15 (4 fingers),
175 uA each balanced; MP: pfet_01v8 14 um / 0.15 (4 fingers).
Widths: the largest the 40 fF input limit allows at this
current; wider only moves the drive toward full switching.
TAILS. MPT: 33 PMOS units, 0.30 mA tt. MNT: 24 NMOS units,
0.22 mA; sized in the LO path with div2 and rbias's VG (0.455 V
peak differential from div2): 39 and 28 units gave 0.358 V at
tt 27 C, above the 0.35 V window; 33 and 24 give 0.328, 0.306 and
0.281 V at tt -20, 27 and 85 C (LO2 4.88 GHz, 440 ns); MNC (CMFB) carries the rest, 57..112 uA over the
corners, plus the 19..48 uA the TIA sends into the drains.} 1600 -1600 0 0 0.18 0.18 {}
T {CMFB. RS: 2 x 21 kohm (0.35 x 20 um) sense, 50x a quad side.
ME1/ME2: pfet_01v8_lvt 16 / 8 um (2 fingers) at 5 uA (ME3 10 uA);
ME4/ME5: nfet 4 / 8 um mirror; MNC = 30 units of 1 / 2 um, so
cmo sits near ME4's VGS (same W/L) when MNC carries 150 uA.
MISMATCH. Each channel's loop holds its drains at vcm plus its own
input offset, 1:1 (unit sense gain); the two loops' offsets differ,
and the I/Q LO amplitude follows that CM difference at 0.06 dB/mV.
sigma VT = A/sqrt(W L), A 10.89 mV um (pfet lvt), 3.36 (nfet).
ME1/2 at 4 / 2 had 3.85 mV each, ME4/5 at 1 / 2 2.4 mV (x0.67 to
the input): 5.9 mV a loop, 8.4 mV between I and Q (measured 6.8
rms, up to 12.9). Now ME1/2 0.96 mV each (16x area), ME4/5 0.59
mV (0.4 at the input): 1.5 mV a loop, 2.1 mV between the loops.
ME1/2 keep W/L 2 (same gm and VSG). Their area is set by the sense
node: cgg 0.64 pF on RS||RS (10.5 kohm) is a pole at 24 MHz.
At 24 / 12 um (cgg 1.44 pF, 10.5 MHz) the AC margin read 74 deg but
the gain margin was 10 dB, and with the LO on the CM rang at 10 MHz
past 400 ns. pfet_01v8 (A 5.86) has VSG 1.15 V at tt: ME3 leaves
saturation. RS mismatch (1 %) on <= 10 mV p-n DC gives <= 0.05 mV;
the tails and MNC through T(0) <= 0.15 mV (runs with the error
amplifier's mismatch removed).
Loop T = gm_e/(s CC) x gm_MNC x (RF1/2 || r_o) with the
quad's CM path (90 ohm, CIN 3 pF, RF1/2 1.85 kohm):
CC 30 x 30 um (1.8 pF) dominant, RZ 0.35 x 3.4 um (about 4 kohm)
in series; T(0) 45..46 dB, unity 2.4..3.1 MHz, PM 68..73 deg,
gain margin 16..19 dB (tt, ss -20 C, ff 85 C; loop cut at ME1's
gate).} 2000 -1000 0 0 0.18 0.18 {}
T {Channel Q (right) is a copy of channel I (left).} 2400 -300 0 0 0.25 0.25 {}
T {Estimated wire loads (removed when drawn): outputs 20 fF each (to the quads), inputs 5 fF each (from div2).} -700 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -300 0 0 {name=MB0 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=MB1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l5 lab=vpb}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -500 0 0 {name=MPB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l10 lab=vpb}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l11 lab=vpb}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -500 0 0 {name=MB2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l14 lab=vpb}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l15 lab=vbn}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -300 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l19 lab=rbn}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -180 -150 0 0 {name=RBN0 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l21 lab=rbn}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -200 -150 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 -650 0 0 {name=RBP0 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l25 lab=rbp}
C {devices/lab_pin.sym} 0 -650 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l27 lab=rbp}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l31 lab=vbp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l32 lab=ibias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=CDN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=CDP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -180 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1200 0 0 {name=CNIp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1230 0 1 {name=l39 lab=oi_n}
C {devices/lab_pin.sym} 600 -1170 0 1 {name=l40 lab=gnip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -1200 0 0 {name=CNIn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -1230 0 1 {name=l41 lab=oi_p}
C {devices/lab_pin.sym} 700 -1170 0 1 {name=l42 lab=gnin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1200 0 0 {name=CPIp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1230 0 1 {name=l43 lab=oi_n}
C {devices/lab_pin.sym} 800 -1170 0 1 {name=l44 lab=gpip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1200 0 0 {name=CPIn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1230 0 1 {name=l45 lab=oi_p}
C {devices/lab_pin.sym} 900 -1170 0 1 {name=l46 lab=gpin}
C {sky130_fd_pr/res_high_po.sym} 1100 -1200 0 0 {name=RNIp W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -1230 0 1 {name=l47 lab=gnip}
C {devices/lab_pin.sym} 1100 -1170 0 1 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 1080 -1200 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -1200 0 0 {name=RNIn W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -1230 0 1 {name=l50 lab=gnin}
C {devices/lab_pin.sym} 1200 -1170 0 1 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -1200 0 0 {name=RPIp W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -1230 0 1 {name=l53 lab=gpip}
C {devices/lab_pin.sym} 1300 -1170 0 1 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 1280 -1200 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -1200 0 0 {name=RPIn W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -1230 0 1 {name=l56 lab=gpin}
C {devices/lab_pin.sym} 1400 -1170 0 1 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=MPTI L=0.5 W=2 nf=1 mult=33
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l60 lab=vpb}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l61 lab=tpi}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MPIp L=0.15 W=14 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l63 lab=tpi}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l64 lab=gpip}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l65 lab=loi_p}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 -700 0 0 {name=MPIn L=0.15 W=14 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -730 0 1 {name=l67 lab=tpi}
C {devices/lab_pin.sym} 730 -700 0 0 {name=l68 lab=gpin}
C {devices/lab_pin.sym} 770 -670 0 1 {name=l69 lab=loi_n}
C {devices/lab_pin.sym} 770 -700 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -500 0 0 {name=MNIp L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l71 lab=loi_p}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l72 lab=gnip}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l73 lab=tni}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -500 0 0 {name=MNIn L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 -530 0 1 {name=l75 lab=loi_n}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l76 lab=gnin}
C {devices/lab_pin.sym} 770 -470 0 1 {name=l77 lab=tni}
C {devices/lab_pin.sym} 770 -500 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MNTI L=0.5 W=2 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l79 lab=tni}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l80 lab=ibias}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MNCI L=2 W=1 nf=1 mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l83 lab=tni}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l84 lab=cmoi}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -700 0 0 {name=RSIp W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l87 lab=loi_p}
C {devices/lab_pin.sym} 1100 -670 0 1 {name=l88 lab=cmsi}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -700 0 0 {name=RSIn W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -730 0 1 {name=l90 lab=loi_n}
C {devices/lab_pin.sym} 1200 -670 0 1 {name=l91 lab=cmsi}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -900 0 0 {name=MEI3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -930 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l94 lab=vpb}
C {devices/lab_pin.sym} 1420 -870 0 1 {name=l95 lab=eti}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -700 0 0 {name=MEI1 L=8 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l97 lab=eti}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l98 lab=cmsi}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l99 lab=edi}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=MEI2 L=8 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l101 lab=eti}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l102 lab=vcm}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l103 lab=cmoi}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=MEI4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l105 lab=edi}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l106 lab=edi}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=MEI5 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l109 lab=cmoi}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l110 lab=edi}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=CCI model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l113 lab=czi}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=RZI W=0.35 L=3.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=lzi1 lab=cmoi}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=lzi2 lab=czi}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=lzi3 lab=vss}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l114 lab=vss}
C {devices/capa.sym} 1900 -1200 0 0 {name=Cw_loi_p value=20f}
C {devices/lab_pin.sym} 1900 -1230 0 0 {name=l115 lab=loi_p}
C {devices/lab_pin.sym} 1900 -1170 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 2000 -1200 0 0 {name=Cw_loi_n value=20f}
C {devices/lab_pin.sym} 2000 -1230 0 0 {name=l117 lab=loi_n}
C {devices/lab_pin.sym} 2000 -1170 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 2100 -1200 0 0 {name=Cw_oi_p value=5f}
C {devices/lab_pin.sym} 2100 -1230 0 0 {name=l119 lab=oi_p}
C {devices/lab_pin.sym} 2100 -1170 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 2200 -1200 0 0 {name=Cw_oi_n value=5f}
C {devices/lab_pin.sym} 2200 -1230 0 0 {name=l121 lab=oi_n}
C {devices/lab_pin.sym} 2200 -1170 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -1200 0 0 {name=CNQp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -1230 0 1 {name=l123 lab=oq_n}
C {devices/lab_pin.sym} 2400 -1170 0 1 {name=l124 lab=gnqp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -1200 0 0 {name=CNQn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -1230 0 1 {name=l125 lab=oq_p}
C {devices/lab_pin.sym} 2500 -1170 0 1 {name=l126 lab=gnqn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -1200 0 0 {name=CPQp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -1230 0 1 {name=l127 lab=oq_n}
C {devices/lab_pin.sym} 2600 -1170 0 1 {name=l128 lab=gpqp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -1200 0 0 {name=CPQn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -1230 0 1 {name=l129 lab=oq_p}
C {devices/lab_pin.sym} 2700 -1170 0 1 {name=l130 lab=gpqn}
C {sky130_fd_pr/res_high_po.sym} 2900 -1200 0 0 {name=RNQp W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -1230 0 1 {name=l131 lab=gnqp}
C {devices/lab_pin.sym} 2900 -1170 0 1 {name=l132 lab=vbn}
C {devices/lab_pin.sym} 2880 -1200 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -1200 0 0 {name=RNQn W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -1230 0 1 {name=l134 lab=gnqn}
C {devices/lab_pin.sym} 3000 -1170 0 1 {name=l135 lab=vbn}
C {devices/lab_pin.sym} 2980 -1200 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -1200 0 0 {name=RPQp W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -1230 0 1 {name=l137 lab=gpqp}
C {devices/lab_pin.sym} 3100 -1170 0 1 {name=l138 lab=vbp}
C {devices/lab_pin.sym} 3080 -1200 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 -1200 0 0 {name=RPQn W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -1230 0 1 {name=l140 lab=gpqn}
C {devices/lab_pin.sym} 3200 -1170 0 1 {name=l141 lab=vbp}
C {devices/lab_pin.sym} 3180 -1200 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -900 0 0 {name=MPTQ L=0.5 W=2 nf=1 mult=33
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l144 lab=vpb}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l145 lab=tpq}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -700 0 0 {name=MPQp L=0.15 W=14 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -730 0 1 {name=l147 lab=tpq}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=l148 lab=gpqp}
C {devices/lab_pin.sym} 2320 -670 0 1 {name=l149 lab=loq_p}
C {devices/lab_pin.sym} 2320 -700 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -700 0 0 {name=MPQn L=0.15 W=14 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 -730 0 1 {name=l151 lab=tpq}
C {devices/lab_pin.sym} 2530 -700 0 0 {name=l152 lab=gpqn}
C {devices/lab_pin.sym} 2570 -670 0 1 {name=l153 lab=loq_n}
C {devices/lab_pin.sym} 2570 -700 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -500 0 0 {name=MNQp L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l155 lab=loq_p}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l156 lab=gnqp}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=l157 lab=tnq}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 -500 0 0 {name=MNQn L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2570 -530 0 1 {name=l159 lab=loq_n}
C {devices/lab_pin.sym} 2530 -500 0 0 {name=l160 lab=gnqn}
C {devices/lab_pin.sym} 2570 -470 0 1 {name=l161 lab=tnq}
C {devices/lab_pin.sym} 2570 -500 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MNTQ L=0.5 W=2 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l163 lab=tnq}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l164 lab=ibias}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=MNCQ L=2 W=1 nf=1 mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l167 lab=tnq}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l168 lab=cmoq}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -700 0 0 {name=RSQp W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -730 0 1 {name=l171 lab=loq_p}
C {devices/lab_pin.sym} 2900 -670 0 1 {name=l172 lab=cmsq}
C {devices/lab_pin.sym} 2880 -700 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -700 0 0 {name=RSQn W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -730 0 1 {name=l174 lab=loq_n}
C {devices/lab_pin.sym} 3000 -670 0 1 {name=l175 lab=cmsq}
C {devices/lab_pin.sym} 2980 -700 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -900 0 0 {name=MEQ3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -930 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 3180 -900 0 0 {name=l178 lab=vpb}
C {devices/lab_pin.sym} 3220 -870 0 1 {name=l179 lab=etq}
C {devices/lab_pin.sym} 3220 -900 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -700 0 0 {name=MEQ1 L=8 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -730 0 1 {name=l181 lab=etq}
C {devices/lab_pin.sym} 3080 -700 0 0 {name=l182 lab=cmsq}
C {devices/lab_pin.sym} 3120 -670 0 1 {name=l183 lab=edq}
C {devices/lab_pin.sym} 3120 -700 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -700 0 0 {name=MEQ2 L=8 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -730 0 1 {name=l185 lab=etq}
C {devices/lab_pin.sym} 3280 -700 0 0 {name=l186 lab=vcm}
C {devices/lab_pin.sym} 3320 -670 0 1 {name=l187 lab=cmoq}
C {devices/lab_pin.sym} 3320 -700 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -500 0 0 {name=MEQ4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -530 0 1 {name=l189 lab=edq}
C {devices/lab_pin.sym} 3080 -500 0 0 {name=l190 lab=edq}
C {devices/lab_pin.sym} 3120 -470 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 3120 -500 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -500 0 0 {name=MEQ5 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -530 0 1 {name=l193 lab=cmoq}
C {devices/lab_pin.sym} 3280 -500 0 0 {name=l194 lab=edq}
C {devices/lab_pin.sym} 3320 -470 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 3320 -500 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -300 0 0 {name=CCQ model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -330 0 1 {name=l197 lab=czq}
C {sky130_fd_pr/res_high_po.sym} 3600 -300 0 0 {name=RZQ W=0.35 L=3.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -330 0 1 {name=lzq1 lab=cmoq}
C {devices/lab_pin.sym} 3600 -270 0 1 {name=lzq2 lab=czq}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=lzq3 lab=vss}
C {devices/lab_pin.sym} 3500 -270 0 1 {name=l198 lab=vss}
C {devices/capa.sym} 3700 -1200 0 0 {name=Cw_loq_p value=20f}
C {devices/lab_pin.sym} 3700 -1230 0 0 {name=l199 lab=loq_p}
C {devices/lab_pin.sym} 3700 -1170 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 3800 -1200 0 0 {name=Cw_loq_n value=20f}
C {devices/lab_pin.sym} 3800 -1230 0 0 {name=l201 lab=loq_n}
C {devices/lab_pin.sym} 3800 -1170 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 3900 -1200 0 0 {name=Cw_oq_p value=5f}
C {devices/lab_pin.sym} 3900 -1230 0 0 {name=l203 lab=oq_p}
C {devices/lab_pin.sym} 3900 -1170 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 4000 -1200 0 0 {name=Cw_oq_n value=5f}
C {devices/lab_pin.sym} 4000 -1230 0 0 {name=l205 lab=oq_n}
C {devices/lab_pin.sym} 4000 -1170 0 0 {name=l206 lab=vss}
