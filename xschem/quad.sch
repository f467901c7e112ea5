v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {livmix quad: double-balanced MOSFET-C mixing quad at VDS = 0 (passive, no DC bias current).
RF on the gates (g_p/g_n, centre tap at VG), LO on the drains (d_p/d_n, centre tap at VCM),
sources into the TIA virtual ground (s_p/s_n).
s_p collects M1 (d_p,g_p) + M2 (d_n,g_n); s_n collects M3 (d_n,g_p) + M4 (d_p,g_n):
i(s_p) - i(s_n) = kappa * v_rf * v_lo, with kappa = dgds/dVGS at VDS = 0.

Hand calculation (tt, VS = 0.56 V, body 0.60 V; kit sweep of one 2 um finger):
 kappa^2/gds peaks at VGS = 0.71 V: g0 = 0.115 mS/um, kappa = 1.3 mS/V/um.
 W = 12 um: g0 = 1.4 mS, kappa = 15.5 mS/V per device.
 LO: each drain sees two devices, about 4 g0 = 5.5 mS with the LO on (180 ohm/side);
 a 1:1.5 LO balun from 100 ohm gives about 0.28 V peak differential on the drains.
 RF: about 30 fF per gate side; a 1:2 RF balun gives about 4 mV peak on the gates.
 IF current per TIA side = kappa * Vrf * Vlo / 4 = about 4 uA peak.
 Smaller W raises Rf (smaller Cf for the same pole) but raises the quad's noise term
 16 g0 / (kappa^2 n^2 Vlo^2 Rs); 12 um balances the two (about 7 dB DSB from the quad alone).} -620 -760 0 0 0.25 0.25 {}
T {M1..M4: nfet_01v8_lvt, L = 0.15 um (shortest: largest kappa per gate capacitance),
W = 12 um as 6 fingers of 2 um (kappa^2/gds sweep; fingers keep the gate resistance low at RF).
Body = p-well at vcm in a deep n-well tied to vdd.} -620 -300 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -160 0 0 {name=p1 lab=d_p}
C {devices/iopin.sym} -600 -130 0 0 {name=p2 lab=d_n}
C {devices/iopin.sym} -600 -100 0 0 {name=p3 lab=g_p}
C {devices/iopin.sym} -600 -70 0 0 {name=p4 lab=g_n}
C {devices/iopin.sym} -600 -40 0 0 {name=p5 lab=s_p}
C {devices/iopin.sym} -600 -10 0 0 {name=p6 lab=s_n}
C {devices/iopin.sym} -600 20 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -600 50 0 0 {name=p8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=M1 L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l1 lab=d_p}
C {devices/lab_pin.sym} -320 0 0 0 {name=l2 lab=g_p}
C {devices/lab_pin.sym} -280 30 0 1 {name=l3 lab=s_p}
C {devices/lab_pin.sym} -280 0 0 1 {name=l4 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=M2 L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l5 lab=d_n}
C {devices/lab_pin.sym} -120 0 0 0 {name=l6 lab=g_n}
C {devices/lab_pin.sym} -80 30 0 1 {name=l7 lab=s_p}
C {devices/lab_pin.sym} -80 0 0 1 {name=l8 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M3 L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l9 lab=d_n}
C {devices/lab_pin.sym} 80 0 0 0 {name=l10 lab=g_p}
C {devices/lab_pin.sym} 120 30 0 1 {name=l11 lab=s_n}
C {devices/lab_pin.sym} 120 0 0 1 {name=l12 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M4 L=0.15 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=d_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=g_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=s_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vcm}
T {Body: the p-well (vcm) inside a deep n-well (vdd), drawn in layout/quad.tcl with a p-tap ring
to vcm and an n-well ring to vdd. Its junction (about 300 um2, reverse biased by vdd - vcm) is
not a device that Magic extracts, so it is not drawn here either: LVS compares devices, and a
diode in only one netlist would not match. It loads vcm, a DC node held by rbias's VCM driver,
with a few hundred fF, and leaks picoamperes. vdd is kept as the port of the deep n-well.
Wire loads: none drawn here; the drawn cell's wires come from extraction (parasitics "c").} -620 120 0 0 0.25 0.25 {}
