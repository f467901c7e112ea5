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
Figures (benches in the div2b run folder, every output loaded with lodrv's real input, netlist/lodrv from
build/xschem): tt 1.36 mA (2.45 mW; latch tails 2 x 0.54 mA, buffer 0.25 mA); single-ended swing at
5.06 GHz 0.50 V tt, 0.43 V ff 85 C (lowest), 0.55 V ss -20 C (highest), 0.46 V at tt with 150 mV EMF;
I-to-Q 89.92 to 89.99 deg, |Q|/|I| within 0.05 %; divides 2 to 6 GHz or wider at every corner.
The swing is steadier than I x R_L alone: where R_L is high (ss, +17 %) the node's RC also is, and the
output is bandwidth-limited (0.61 of I R_L at ss 85 C, 0.73 at tt and ff 85 C).} -1400 -1550 0 0 0.3 0.3 {}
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
T {INPUT BUFFER (CML). MB1/MB2 nfet_01v8 4/0.15 (2 fingers): small gate load on the balun
(3 fF each); 0.47 V peak differential from 300 mV EMF switches them fully (0.24 V at -6 dB).
MTB tail: 27 units (W 54, 27 x 2/0.5) = 0.25 mA tt (0.26 ss -20 C, 0.24 ff 85 C).
RB1/RB2 1.6 kohm (1.41 x 5.74): I R = 0.40 V per side, as before at 2/3 of the current;
node about 30 fF (CC into two 8/0.15 clock gates, MB drain, wire) -> 48 ps;
0.28 V peak differential at bo, 0.25 V at the clock gates at 5.06 GHz (tt; 0.18 V at -6 dB).
A weaker clock costs range: 20 units with 2.1 kohm (0.20 V at the gates) lost 5.5 GHz at ss 85 C.
ss 1.62 V -20 C (kit op, LO off): bo 1.39 V; MB VGS 0.95 (Vth 0.85 with body),
VDS 1.13 vs VDSAT 0.11; bs 0.25 V: MTB VDS 0.25 vs VDSAT 0.115 (0.15 V spare while running).} -1400 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -200 -700 0 0 {name=RB1 W=1.41 L=5.74 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -730 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -200 -670 0 1 {name=l14 lab=bo_n}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=RB2 W=1.41 L=5.74 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l17 lab=bo_p}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -220 -500 0 0 {name=MB1 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -530 0 1 {name=l19 lab=bo_n}
C {devices/lab_pin.sym} -240 -500 0 0 {name=l20 lab=lo2_p}
C {devices/lab_pin.sym} -200 -470 0 1 {name=l21 lab=bs}
C {devices/lab_pin.sym} -200 -500 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 -500 0 0 {name=MB2 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -530 0 1 {name=l23 lab=bo_p}
C {devices/lab_pin.sym} 0 -500 0 0 {name=l24 lab=lo2_n}
C {devices/lab_pin.sym} 40 -470 0 1 {name=l25 lab=bs}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l26 lab=vss}
T {AC COUPLING. CC1/CC2 MIM 10 x 10 (about 0.2 pF) against about 17 fF of clock gates
(two 8/0.15 gates, Cgg 6 fF each, plus wire): 0.92 of bo reaches the gates.
RK1/RK2 20 kohm (0.35 x 20.6) from vbi: the clock common mode = vbi (1.14 V tt,
1.21 V ss -20 C, 1.06 V ff 85 C), inside 0.8 to 1.25 V, and it tracks a VGS so the
latch tails keep 0.19 to 0.20 V; corner 1/(2 pi RK CC) = 40 MHz, far below 4.7 GHz.} -1400 950 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=MTB L=0.5 W=54 nf=27 mult=1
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
settle (20-80 % edge 83 ps tt, 90 ps ss 85 C) and the swing is 0.61 (ss 85 C) to 0.73 of I R_L; the latch still
divides to 6 GHz at ss 85 C. R_L 1.40 k with 0.49 mA tails (1.26 mA) also worked (0.414 V at ff 85 C);
1.28 k with 0.54 mA keeps 8 % swing margin at ff 85 C.
MD (data) pair nfet_01v8_lvt 8/0.15 (4 fingers), MX (cross) pair nfet_01v8_lvt 6/0.15 (3 fingers):
low-Vth devices give the clock pair and the tail their VDS at ss -20 C (standard nfet_01v8 here has Vth 0.85 V
and left the clock pair in triode, VDS 0.14 vs VDSAT 0.15). gm 1.9 mS (MD), 1.7 mS (MX) at 0.14 mA (balanced):
loop gain of the held pair gm R_L = 2.1 tt. The smaller cross pair (6 rather than 8 um) loads the node less:
+40 mV swing at 5.5 GHz, ss 85 C; 4 um held too weakly at ff 85 C (89.5 deg, period slips).
MC (clock) pair nfet_01v8 8/0.15 (4 fingers): steers 0.54 mA with the 0.25 V peak clock; 12 um only lowered
the clock amplitude (more gate load) and did not lift its VDS.
Tail MTM/MTS 60 units (W 120, 60 x 2/0.5) = 0.54 mA tt (0.55 ss -20 C, 0.52 ff 85 C).
HAND BUDGET, ss 1.62 V -20 C (kit op values, LO off = balanced):
 R_L drop I/2 R_L = 0.28 mA x 1.42 kohm = 0.39 V -> outputs 1.23 V
 MD/MX (lvt): VGS 0.83 (Vth 0.72 with body), VDS 0.82 vs VDSAT 0.11 -> source (dtm) 0.40 V (0.47 to 0.56 V running)
 MC: gate 1.21 V (vbi), VGS 1.01 (Vth 0.84), VDS 0.20 vs VDSAT 0.14 (0.07 V spare running, lowest)
 MT: VDS 0.19 vs VDSAT 0.115 (0.07 V spare running)
 0.39 + 0.83 + 0.20 + 0.19 = 1.61 V of 1.62 V.} -1400 1150 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -350 0 0 {name=MC1 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -380 0 1 {name=l63 lab=dtm}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l64 lab=ck_p}
C {devices/lab_pin.sym} 500 -320 0 1 {name=l65 lab=tm}
C {devices/lab_pin.sym} 500 -350 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -350 0 0 {name=MC2 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -380 0 1 {name=l67 lab=xtm}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l68 lab=ck_n}
C {devices/lab_pin.sym} 760 -320 0 1 {name=l69 lab=tm}
C {devices/lab_pin.sym} 760 -350 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MTM L=0.5 W=120 nf=60 mult=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 -350 0 0 {name=MC3 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -380 0 1 {name=l97 lab=dts}
C {devices/lab_pin.sym} 1160 -350 0 0 {name=l98 lab=ck_n}
C {devices/lab_pin.sym} 1200 -320 0 1 {name=l99 lab=ts}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -350 0 0 {name=MC4 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -380 0 1 {name=l101 lab=xts}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l102 lab=ck_p}
C {devices/lab_pin.sym} 1460 -320 0 1 {name=l103 lab=ts}
C {devices/lab_pin.sym} 1460 -350 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MTS L=0.5 W=120 nf=60 mult=1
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
