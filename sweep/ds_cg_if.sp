* ds_cg_if: conversion gain against IF frequency, one multi-tone transient (make -C sweep datasheet)
* Sixteen small RF tones at LO + f1 + k df (k = 0..15), 0.25 mV peak differential EMF each, in
* series on each side behind 50 ohm, as benches/bw_wide.sp (doc/measurements.md, section 3); each
* tone's IF amplitude over the window after 0.8 us of settling gives CG = 20 log10(A / 0.25 mV).
* Tone sets, chosen so that the window holds whole periods of every tone and each run stays short:
*   grid = 0: f1 = 1 MHz, df = 2 MHz (1, 3, ..., 31 MHz), window 0.8 to 1.8 us (1 us = whole
*             periods of every odd MHz), 1.8 us run as the CI benches; run in both modes.
*   grid = 1: f1 = df = 0.25 MHz (0.25, 0.5, ..., 4 MHz), window 0.8 to 4.8 us (4 us = one period
*             of 0.25 MHz), 4.8 us run; narrow mode only: its pole (hand estimate 3.7 kohm ||
*             17.1 pF, 2.5 MHz) lies between 1 and 3 MHz, where the odd-MHz grid has no point, and
*             the grid reaches down to 0.25 MHz. A 0.2 MHz grid needs a 5 us window (5.8 us run).
* Worst-case sum of the sixteen tones 4 mV EMF, twice the conv benches' 2 mV: small-signal.
* Writes cg_if.txt (time, ifp, ifn); tools/plot_datasheet.py fits every tone at once. Prints the
* window's mean output common mode and differential peak-to-peak (a check that the run is sane).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include ../benches/harness.spice
.param wide=0 grid=0 a_tone=0.25m f_lo=2.440e9
.param f1={grid ? 0.25e6 : 1e6} df={grid ? 0.25e6 : 2e6} tstop={grid ? 4.8u : 1.8u}
.csparam t_end={tstop}

* RF generator: 50 ohm per side, sixteen tones in series on each side (antiphase).
vp0 rfp0 p0 dc 0 sin(0 {a_tone/2} {f_lo+f1})
vp1 p0 p1 dc 0 sin(0 {a_tone/2} {f_lo+f1+1*df})
vp2 p1 p2 dc 0 sin(0 {a_tone/2} {f_lo+f1+2*df})
vp3 p2 p3 dc 0 sin(0 {a_tone/2} {f_lo+f1+3*df})
vp4 p3 p4 dc 0 sin(0 {a_tone/2} {f_lo+f1+4*df})
vp5 p4 p5 dc 0 sin(0 {a_tone/2} {f_lo+f1+5*df})
vp6 p5 p6 dc 0 sin(0 {a_tone/2} {f_lo+f1+6*df})
vp7 p6 p7 dc 0 sin(0 {a_tone/2} {f_lo+f1+7*df})
vp8 p7 p8 dc 0 sin(0 {a_tone/2} {f_lo+f1+8*df})
vp9 p8 p9 dc 0 sin(0 {a_tone/2} {f_lo+f1+9*df})
vp10 p9 p10 dc 0 sin(0 {a_tone/2} {f_lo+f1+10*df})
vp11 p10 p11 dc 0 sin(0 {a_tone/2} {f_lo+f1+11*df})
vp12 p11 p12 dc 0 sin(0 {a_tone/2} {f_lo+f1+12*df})
vp13 p12 p13 dc 0 sin(0 {a_tone/2} {f_lo+f1+13*df})
vp14 p13 p14 dc 0 sin(0 {a_tone/2} {f_lo+f1+14*df})
vp15 p14 0 dc 0 sin(0 {a_tone/2} {f_lo+f1+15*df})
vn0 rfn0 n0 dc 0 sin(0 {-a_tone/2} {f_lo+f1})
vn1 n0 n1 dc 0 sin(0 {-a_tone/2} {f_lo+f1+1*df})
vn2 n1 n2 dc 0 sin(0 {-a_tone/2} {f_lo+f1+2*df})
vn3 n2 n3 dc 0 sin(0 {-a_tone/2} {f_lo+f1+3*df})
vn4 n3 n4 dc 0 sin(0 {-a_tone/2} {f_lo+f1+4*df})
vn5 n4 n5 dc 0 sin(0 {-a_tone/2} {f_lo+f1+5*df})
vn6 n5 n6 dc 0 sin(0 {-a_tone/2} {f_lo+f1+6*df})
vn7 n6 n7 dc 0 sin(0 {-a_tone/2} {f_lo+f1+7*df})
vn8 n7 n8 dc 0 sin(0 {-a_tone/2} {f_lo+f1+8*df})
vn9 n8 n9 dc 0 sin(0 {-a_tone/2} {f_lo+f1+9*df})
vn10 n9 n10 dc 0 sin(0 {-a_tone/2} {f_lo+f1+10*df})
vn11 n10 n11 dc 0 sin(0 {-a_tone/2} {f_lo+f1+11*df})
vn12 n11 n12 dc 0 sin(0 {-a_tone/2} {f_lo+f1+12*df})
vn13 n12 n13 dc 0 sin(0 {-a_tone/2} {f_lo+f1+13*df})
vn14 n13 n14 dc 0 sin(0 {-a_tone/2} {f_lo+f1+14*df})
vn15 n14 0 dc 0 sin(0 {-a_tone/2} {f_lo+f1+15*df})
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 {wide*vdd}
rmode mode0 mode 1k
xlo lop lon gen_diff a=0.3 f={f_lo}
x1 rfp rfn lop lon ifp ifn iref mode vdd 0 livmix
xload ifp ifn if_load

.save v(ifp) v(ifn)
.tran 25p {tstop} 0 25p
.control
run
let ifp = v(ifp)
let ifn = v(ifn)
set wr_singlescale
set wr_vecnames
wrdata cg_if.txt ifp ifn
let vif = ifp - ifn
let cm = (ifp + ifn) / 2
meas tran cm_v avg cm from=0.8u to=$&t_end
meas tran vif_pp pp vif from=0.8u to=$&t_end
rusage time
.endc
.end
