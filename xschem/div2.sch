v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {livmix div2: LO2 input buffer and static CML divide-by-2 (master latch = I, slave latch = Q).
LO2 (4.70 to 5.06 GHz) from the LO2 balun's secondary (lo2_p/lo2_n, centre tap = vbi) -> buffer MB1/MB2
-> AC coupling CC1/CC2 onto the clock pairs (bias RK1/RK2 from vbi) -> master (tracks while ck_p is high)
and slave (tracks while ck_n is high) in a loop with one inversion (master D = -slave out).
The slave copies the master half an LO2 period later: Q lags I by 90 deg at f/2 by topology; the
start-up state sets only a common 180 deg. Master and slave are identical and equally loaded.
Sized for the I/Q phase error under the kit's mismatch (row lo_phase_mismatch, +-3 deg at the quads' drains):
the error is made where the clock's zero crossing is decided: clock-pair VT offsets (Vos / clock slope),
the buffer pair's offset and the buffer loads' mismatch. Data and cross pairs add under 0.05 deg.
Figures (the block's own benches, each output loaded with lodrv's input): tt 1.84 mA (3.3 mW; latch tails
2 x 0.45 mA, buffer 0.83 mA); clock 0.50 V peak differential at tt 4.88 GHz (0.35 V at 150 mV EMF);
single-ended swing 0.50 V at ff 85 C 5.06 GHz (lowest) to 0.61 V; I-to-Q 89.92 to 89.98 deg nominal;
divides at every corner 4.70 to 5.06 GHz (to 6.0 GHz at ss 85 C); locks in 0.49 ns (tt, ss -20 C, ff 85 C).
Under mismatch (tt, 4.88 GHz, seeds 1 to 24, div2's outputs): rms 0.71 deg (max 1.34) at 300 mV EMF,
0.87 deg (max 1.80) at 150 mV; the previous cell (1.36 mA): 1.61 deg (max 3.96) and 1.71 deg (max 4.18).} -1400 -1550 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1400 -600 0 0 {name=p1 lab=lo2_p}
C {devices/iopin.sym} -1400 -570 0 0 {name=p2 lab=lo2_n}
C {devices/iopin.sym} -1400 -540 0 0 {name=p3 lab=vbi}
C {devices/iopin.sym} -1400 -510 0 0 {name=p4 lab=oi_p}
C {devices/iopin.sym} -1400 -480 0 0 {name=p5 lab=oi_n}
C {devices/iopin.sym} -1400 -450 0 0 {name=p6 lab=oq_p}
C {devices/iopin.sym} -1400 -420 0 0 {name=p7 lab=oq_n}
C {devices/iopin.sym} -1400 -390 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} -1400 -360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -1400 -330 0 0 {name=p10 lab=vss}
T {BIAS. ibias: 10 uA sourced into div2 by the bias block.
M0 diode, 2/0.5 (the mirror unit; VGS 0.76 V tt, 0.80 V ss -20 C).
RV 35 kohm (res_high_po 0.35 x 36.7) in series: ibias sits at VGS(M0) + 0.35 V =
1.14 V tt, 1.21 V ss -20 C, 1.06 V ff 85 C. That level, through RVB 20 kohm (0.35 x 20.6)
and CVB (MIM 30 x 30, 1.8 pF: 36 ns), is vbi: the balun centre tap (buffer gates)
and, through RK1/RK2, the clock pairs' gates. vbi tracks a VGS, so the buffer's and the
latches' tail nodes sit about 0.2 V above vss at every corner (not at vdd minus a drop).} -1400 450 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -900 -700 0 0 {name=RV W=0.35 L=36.71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 -730 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -900 -670 0 1 {name=l2 lab=ng}
C {devices/lab_pin.sym} -920 -700 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 -500 0 0 {name=M0 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -530 0 1 {name=l4 lab=ng}
C {devices/lab_pin.sym} -920 -500 0 0 {name=l5 lab=ng}
C {devices/lab_pin.sym} -880 -470 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -880 -500 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 -700 0 0 {name=RVB W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -730 0 1 {name=l8 lab=ibias}
C {devices/lab_pin.sym} -700 -670 0 1 {name=l9 lab=vbi}
C {devices/lab_pin.sym} -720 -700 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -500 0 0 {name=CVB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -530 0 1 {name=l11 lab=vbi}
C {devices/lab_pin.sym} -700 -470 0 1 {name=l12 lab=vss}
T {INPUT BUFFER (CML). Its job: a clock as large and steep as the current allows, since the clock pairs' offset
costs phase as Vos / (clock slope).  MTB tail: 90 units (W 180, 90 x 2/0.5) = 0.83 mA tt (0.86 ss -20 C).
RB1/RB2 1.0 kohm: node about 35 fF (CC into a 12/0.2 and a 12/0.2 clock gate, 13 fF each, MB drain, RB, wire):
w R C = 2 pi 4.88 GHz x 1 k x 35 fF = 1.07; square-ish drain current +-I/2 a side ->
bo = (4/pi) I R / sqrt(1 + (wRC)^2) = (4/pi) 0.83 V / 1.46 = 0.72 V peak diff (sim 0.60), 0.92 of it at the gates:
0.50 V peak at tt 4.88 GHz (0.45 ff 85 C, 0.35 at 150 mV EMF; was 0.26 V with 0.25 mA and 1.6 kohm).
A higher R only raises w R C; current is what buys amplitude here (0.5 mA with 1.6 k: 0.49 V but 8/0.15 clock pairs).
RB width 2.85 (L 7.51), not 1.41: RB1 vs RB2 unbalances the single-ended clock amplitudes (a clock common mode
at f2 that the latches' tails turn into a duty error). Kit res_high_po mismatch: body 2.06 %/sqrt(W L),
head 6.3 %/sqrt(W) of 345.8/(W+0.16) ohm: W 1.41 -> 1.4 % a resistor (alone 0.74 deg rms in the samples);
W 2.85 -> 0.58 % (about 0.3 deg rms). Wider (5.73) adds poly capacitance and gave no gain (0.69 vs 0.71 deg).
MB1/MB2 nfet_01v8 16/0.15 (8 fingers): 0.41 mA a side at the same VGS headroom; Cgg 12 fF a side on the balun.
Their offset counts where they clip (300 mV EMF): sim 0.048 deg/mV at 300 mV, 0.017 deg/mV at 150 mV (linear:
the AC coupling removes it). sigma VT = 3.356 mV um / sqrt(W L) x (0.064/L + 0.992) = 3.1 mV, pair 4.4 mV
-> 0.21 deg rms at 300 mV (4/0.15 had 7.5 mV measured -> 0.37 deg).
ss 1.62 V -20 C (kit op, LO off): bo 1.14 V; MB VGS 0.94 (Vth 0.85 with body), VDS 0.88 vs VDSAT 0.11
(0.28 V spare while running); bs 0.26 V: MTB VDS 0.26 vs VDSAT 0.115 (0.16 V spare while running).} -1400 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -200 -700 0 0 {name=RB1 W=2.85 L=7.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -730 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -200 -670 0 1 {name=l14 lab=bo_n}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=RB2 W=2.85 L=7.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l17 lab=bo_p}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -220 -500 0 0 {name=MB1 L=0.15 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -530 0 1 {name=l19 lab=bo_n}
C {devices/lab_pin.sym} -240 -500 0 0 {name=l20 lab=lo2_p}
C {devices/lab_pin.sym} -200 -470 0 1 {name=l21 lab=bs}
C {devices/lab_pin.sym} -200 -500 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 -500 0 0 {name=MB2 L=0.15 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -530 0 1 {name=l23 lab=bo_p}
C {devices/lab_pin.sym} 0 -500 0 0 {name=l24 lab=lo2_n}
C {devices/lab_pin.sym} 40 -470 0 1 {name=l25 lab=bs}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l26 lab=vss}
T {AC COUPLING. CC1/CC2 MIM 10 x 10 (about 0.2 pF) against about 18 fF of clock gates
(two 12/0.2 gates, Cgg 13 fF each with the source following, plus wire): 0.92 of bo reaches the gates.
Keeps the buffer's DC offset off the clock: a DC clock offset costs 0.28 deg/mV.
RK1/RK2 20 kohm (0.35 x 20.6) from vbi: the clock common mode = vbi (1.14 V tt,
1.21 V ss -20 C, 1.06 V ff 85 C), inside 0.8 to 1.25 V, and it tracks a VGS so the
latch tails keep 0.2 V; corner 1/(2 pi RK CC) = 40 MHz, far below 4.7 GHz. RK carry no DC: their mismatch is harmless.} -1400 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -700 0 0 {name=CC1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -730 0 1 {name=l27 lab=bo_p}
C {devices/lab_pin.sym} 200 -670 0 1 {name=l28 lab=ck_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -700 0 0 {name=CC2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -730 0 1 {name=l29 lab=bo_n}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l30 lab=ck_n}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=RK1 W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l31 lab=vbi}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l32 lab=ck_p}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=RK2 W=0.35 L=20.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l34 lab=vbi}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l35 lab=ck_n}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=MTB L=0.5 W=180 nf=90 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l37 lab=bs}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l38 lab=ng}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l40 lab=vss}
T {MASTER LATCH = I (oi_p/oi_n): tracks -oq (MD1 gate oq_n, MD2 gate oq_p) while ck_p is high (MC1),
holds on MX1/MX2 while ck_n is high (MC2).
R_L 1.28 kohm tt (res_high_po 2.85 x 9.97): 1.49 k ss 85 C, 1.42 k ss -20 C, 1.13 k ff 85 C, 1.08 k ff -20 C.
Node about 60 fF: lodrv's input 31 fF + its wire 5 fF, this block's wire 5 fF, the next latch's data gate
and the own cross gate (5 + 4 fF, Miller on the cross gate), MD/MX drains and R_L's poly (about 12 fF).
tau = R_L C = 77 ps tt, 90 ps ss 85 C against a 99 ps LO2 half period at 5.06 GHz: the output does not
settle (20-80 % edge 83 ps tt, 90 ps ss 85 C) and with the clock now steering fully the swing is about I R_L
(0.59 V tt 4.88 GHz, 0.50 V ff 85 C 5.06 GHz; 0.61 to 0.73 of I R_L with the old 0.26 V clock); divides to 6.0 GHz at ss 85 C.
MD (data) pair nfet_01v8_lvt 8/0.15 (4 fingers), MX (cross) pair nfet_01v8_lvt 6/0.15 (3 fingers):
low-Vth devices give the clock pair and the tail their VDS at ss -20 C (standard nfet_01v8 here has Vth 0.85 V
and left the clock pair in triode, VDS 0.14 vs VDSAT 0.15). gm 1.85 mS (MD), 1.6 mS (MX) at 0.12 mA (balanced,
ss -20 C): loop gain of the held pair gm R_L = 2.3. Their offsets cost under 0.005 deg/mV (sim): not resized. The smaller cross pair (6 rather than 8 um) loads the node less:
+40 mV swing at 5.5 GHz, ss 85 C; 4 um held too weakly at ff 85 C (89.5 deg, period slips).
MC (clock) pair nfet_01v8 12/0.2 (6 fingers). MISMATCH: the latch changes state at the clock's zero crossing
shifted by the pair's offset: dt = Vos / (2 pi f2 A), phase at f_LO = 360 f_LO dt = 28.6 deg x Vos / A
(0.057 deg/mV at A 0.50 V; sim 0.080 to 0.092 deg/mV, 0.13 at 150 mV EMF: the pair is not a hard switch).
sigma VT = 3.356 mV um / sqrt(W L) x (0.064/L + 0.992) = 2.2 mV x 1.31 = 2.8 mV, pair 4.0 mV;
master and slave pairs independent: sigma = sqrt(2) x 0.092 x 4.0 = 0.52 deg at 300 mV, 0.74 deg at 150 mV.
8/0.15 had 6.15 mV a pair (kit's L factor 1.42) at 0.153 deg/mV: 1.3 deg. Area is cheap only while the gates
stay small against the clock node's fixed 13 fF: 16/0.3 took the clock to 0.24 V; 12/0.2 (2x area, 26 fF
a node with both gates) is the step the 0.83 mA buffer carries. Longer L: better sigma per fF (L factor).
Total, with the buffer pair and RB: sqrt(0.52^2 + 0.21^2 + 0.3^2) = 0.64 deg (sim 0.71) at 300 mV EMF;
sqrt(0.74^2 + 0.07^2 + 0.3^2) = 0.80 deg (sim 0.87) at 150 mV EMF.
Tail MTM/MTS 50 units (W 100, 50 x 2/0.5) = 0.45 mA tt (0.47 ss -20 C): with the fuller clock the pair steers fully, so
0.45 mA gives more swing than 0.54 mA did (0.50 V at ff 85 C 5.06 GHz against 0.43 V); the 0.09 mA a latch went to the buffer.
HAND BUDGET, ss 1.62 V -20 C (kit op, LO off = balanced):
 R_L drop I/2 R_L = 0.24 mA x 1.42 kohm = 0.34 V -> outputs 1.28 V
 MD/MX (lvt): VGS 0.82 (Vth 0.72 with body), VDS 0.82 vs VDSAT 0.10 -> source (dtm) 0.46 V (0.45 to 0.73 V running)
 MC: gate 1.21 V (vbi), VGS 0.97 (Vth 0.82), VDS 0.22 vs VDSAT 0.13 (0.09 V spare at rest; at the clock's
     peak, 0.25 V above vbi, the on device enters triode by 0.07 V: a switch fully on, as intended)
 MT: VDS 0.24 vs VDSAT 0.115 (0.12 V spare running)
 0.34 + 0.82 + 0.22 + 0.24 = 1.62 V of 1.62 V.} -1400 1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 -750 0 0 {name=RL1 W=2.85 L=9.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -780 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 400 -720 0 1 {name=l42 lab=oi_p}
C {devices/lab_pin.sym} 380 -750 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -750 0 0 {name=RL2 W=2.85 L=9.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -780 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 800 -720 0 1 {name=l45 lab=oi_n}
C {devices/lab_pin.sym} 780 -750 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -550 0 0 {name=MD1 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -580 0 1 {name=l47 lab=oi_n}
C {devices/lab_pin.sym} 360 -550 0 0 {name=l48 lab=oq_n}
C {devices/lab_pin.sym} 400 -520 0 1 {name=l49 lab=dtm}
C {devices/lab_pin.sym} 400 -550 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -550 0 0 {name=MD2 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -580 0 1 {name=l51 lab=oi_p}
C {devices/lab_pin.sym} 520 -550 0 0 {name=l52 lab=oq_p}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l53 lab=dtm}
C {devices/lab_pin.sym} 560 -550 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -550 0 0 {name=MX1 L=0.15 W=6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -580 0 1 {name=l55 lab=oi_n}
C {devices/lab_pin.sym} 640 -550 0 0 {name=l56 lab=oi_p}
C {devices/lab_pin.sym} 680 -520 0 1 {name=l57 lab=xtm}
C {devices/lab_pin.sym} 680 -550 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -550 0 0 {name=MX2 L=0.15 W=6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -580 0 1 {name=l59 lab=oi_p}
C {devices/lab_pin.sym} 800 -550 0 0 {name=l60 lab=oi_n}
C {devices/lab_pin.sym} 840 -520 0 1 {name=l61 lab=xtm}
C {devices/lab_pin.sym} 840 -550 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -350 0 0 {name=MC1 L=0.2 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -380 0 1 {name=l63 lab=dtm}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l64 lab=ck_p}
C {devices/lab_pin.sym} 500 -320 0 1 {name=l65 lab=tm}
C {devices/lab_pin.sym} 500 -350 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -350 0 0 {name=MC2 L=0.2 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -380 0 1 {name=l67 lab=xtm}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l68 lab=ck_n}
C {devices/lab_pin.sym} 760 -320 0 1 {name=l69 lab=tm}
C {devices/lab_pin.sym} 760 -350 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MTM L=0.5 W=100 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l71 lab=tm}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l72 lab=ng}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l74 lab=vss}
T {SLAVE LATCH = Q (oq_p/oq_n): tracks oi (MD3 gate oi_p, MD4 gate oi_n) while ck_n is high (MC3),
holds on MX3/MX4 while ck_p is high (MC4). Same devices, resistors and loads as the master:
Q = I delayed by half an LO2 period = 90 deg at f/2, I and Q equal in amplitude.} -1400 1650 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -750 0 0 {name=RL3 W=2.85 L=9.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -780 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1100 -720 0 1 {name=l76 lab=oq_p}
C {devices/lab_pin.sym} 1080 -750 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -750 0 0 {name=RL4 W=2.85 L=9.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -780 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1500 -720 0 1 {name=l79 lab=oq_n}
C {devices/lab_pin.sym} 1480 -750 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -550 0 0 {name=MD3 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -580 0 1 {name=l81 lab=oq_n}
C {devices/lab_pin.sym} 1060 -550 0 0 {name=l82 lab=oi_p}
C {devices/lab_pin.sym} 1100 -520 0 1 {name=l83 lab=dts}
C {devices/lab_pin.sym} 1100 -550 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -550 0 0 {name=MD4 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -580 0 1 {name=l85 lab=oq_p}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l86 lab=oi_n}
C {devices/lab_pin.sym} 1260 -520 0 1 {name=l87 lab=dts}
C {devices/lab_pin.sym} 1260 -550 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -550 0 0 {name=MX3 L=0.15 W=6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -580 0 1 {name=l89 lab=oq_n}
C {devices/lab_pin.sym} 1340 -550 0 0 {name=l90 lab=oq_p}
C {devices/lab_pin.sym} 1380 -520 0 1 {name=l91 lab=xts}
C {devices/lab_pin.sym} 1380 -550 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -550 0 0 {name=MX4 L=0.15 W=6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 -580 0 1 {name=l93 lab=oq_p}
C {devices/lab_pin.sym} 1500 -550 0 0 {name=l94 lab=oq_n}
C {devices/lab_pin.sym} 1540 -520 0 1 {name=l95 lab=xts}
C {devices/lab_pin.sym} 1540 -550 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -350 0 0 {name=MC3 L=0.2 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -380 0 1 {name=l97 lab=dts}
C {devices/lab_pin.sym} 1160 -350 0 0 {name=l98 lab=ck_n}
C {devices/lab_pin.sym} 1200 -320 0 1 {name=l99 lab=ts}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -350 0 0 {name=MC4 L=0.2 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -380 0 1 {name=l101 lab=xts}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l102 lab=ck_p}
C {devices/lab_pin.sym} 1460 -320 0 1 {name=l103 lab=ts}
C {devices/lab_pin.sym} 1460 -350 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MTS L=0.5 W=100 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l105 lab=ts}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l106 lab=ng}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l108 lab=vss}
T {Estimated wire loads (removed when drawn): latch outputs 5 fF each (to lodrv),
clock gate nets and buffer outputs 5 fF each, LO2 inputs 3 fF each.} -200 120 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 250 0 0 {name=Cw_oi_p value=5f}
C {devices/lab_pin.sym} -200 220 0 0 {name=l109 lab=oi_p}
C {devices/lab_pin.sym} -200 280 0 0 {name=l110 lab=vss}
C {devices/capa.sym} -120 250 0 0 {name=Cw_oi_n value=5f}
C {devices/lab_pin.sym} -120 220 0 0 {name=l111 lab=oi_n}
C {devices/lab_pin.sym} -120 280 0 0 {name=l112 lab=vss}
C {devices/capa.sym} -40 250 0 0 {name=Cw_oq_p value=5f}
C {devices/lab_pin.sym} -40 220 0 0 {name=l113 lab=oq_p}
C {devices/lab_pin.sym} -40 280 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 40 250 0 0 {name=Cw_oq_n value=5f}
C {devices/lab_pin.sym} 40 220 0 0 {name=l115 lab=oq_n}
C {devices/lab_pin.sym} 40 280 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 120 250 0 0 {name=Cw_ck_p value=5f}
C {devices/lab_pin.sym} 120 220 0 0 {name=l117 lab=ck_p}
C {devices/lab_pin.sym} 120 280 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 200 250 0 0 {name=Cw_ck_n value=5f}
C {devices/lab_pin.sym} 200 220 0 0 {name=l119 lab=ck_n}
C {devices/lab_pin.sym} 200 280 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 280 250 0 0 {name=Cw_bo_p value=5f}
C {devices/lab_pin.sym} 280 220 0 0 {name=l121 lab=bo_p}
C {devices/lab_pin.sym} 280 280 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 360 250 0 0 {name=Cw_bo_n value=5f}
C {devices/lab_pin.sym} 360 220 0 0 {name=l123 lab=bo_n}
C {devices/lab_pin.sym} 360 280 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 440 250 0 0 {name=Cw_lo2_p value=3f}
C {devices/lab_pin.sym} 440 220 0 0 {name=l125 lab=lo2_p}
C {devices/lab_pin.sym} 440 280 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 520 250 0 0 {name=Cw_lo2_n value=3f}
C {devices/lab_pin.sym} 520 220 0 0 {name=l127 lab=lo2_n}
C {devices/lab_pin.sym} 520 280 0 0 {name=l128 lab=vss}
