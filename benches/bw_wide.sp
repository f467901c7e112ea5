* bw_wide: wide-mode IF -3 dB bandwidth (bw_wide, bw_wide_stretch)
* Sixteen small RF tones in series on each side give the gain at every odd MHz from one transient
* (doc/measurements.md, section 13 (Benches)).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include harness.spice
.param a_tone=0.25m f_lo=2.440e9

* RF generator: 50 ohm per side, sixteen tones in series on each side (antiphase).
vp1 rfp0 p1 dc 0 sin(0 {a_tone/2} {f_lo+1e6})
vp3 p1 p3 dc 0 sin(0 {a_tone/2} {f_lo+3e6})
vp5 p3 p5 dc 0 sin(0 {a_tone/2} {f_lo+5e6})
vp7 p5 p7 dc 0 sin(0 {a_tone/2} {f_lo+7e6})
vp9 p7 p9 dc 0 sin(0 {a_tone/2} {f_lo+9e6})
vp11 p9 p11 dc 0 sin(0 {a_tone/2} {f_lo+11e6})
vp13 p11 p13 dc 0 sin(0 {a_tone/2} {f_lo+13e6})
vp15 p13 p15 dc 0 sin(0 {a_tone/2} {f_lo+15e6})
vp17 p15 p17 dc 0 sin(0 {a_tone/2} {f_lo+17e6})
vp19 p17 p19 dc 0 sin(0 {a_tone/2} {f_lo+19e6})
vp21 p19 p21 dc 0 sin(0 {a_tone/2} {f_lo+21e6})
vp23 p21 p23 dc 0 sin(0 {a_tone/2} {f_lo+23e6})
vp25 p23 p25 dc 0 sin(0 {a_tone/2} {f_lo+25e6})
vp27 p25 p27 dc 0 sin(0 {a_tone/2} {f_lo+27e6})
vp29 p27 p29 dc 0 sin(0 {a_tone/2} {f_lo+29e6})
vp31 p29 0 dc 0 sin(0 {a_tone/2} {f_lo+31e6})
vn1 rfn0 n1 dc 0 sin(0 {-a_tone/2} {f_lo+1e6})
vn3 n1 n3 dc 0 sin(0 {-a_tone/2} {f_lo+3e6})
vn5 n3 n5 dc 0 sin(0 {-a_tone/2} {f_lo+5e6})
vn7 n5 n7 dc 0 sin(0 {-a_tone/2} {f_lo+7e6})
vn9 n7 n9 dc 0 sin(0 {-a_tone/2} {f_lo+9e6})
vn11 n9 n11 dc 0 sin(0 {-a_tone/2} {f_lo+11e6})
vn13 n11 n13 dc 0 sin(0 {-a_tone/2} {f_lo+13e6})
vn15 n13 n15 dc 0 sin(0 {-a_tone/2} {f_lo+15e6})
vn17 n15 n17 dc 0 sin(0 {-a_tone/2} {f_lo+17e6})
vn19 n17 n19 dc 0 sin(0 {-a_tone/2} {f_lo+19e6})
vn21 n19 n21 dc 0 sin(0 {-a_tone/2} {f_lo+21e6})
vn23 n21 n23 dc 0 sin(0 {-a_tone/2} {f_lo+23e6})
vn25 n23 n25 dc 0 sin(0 {-a_tone/2} {f_lo+25e6})
vn27 n25 n27 dc 0 sin(0 {-a_tone/2} {f_lo+27e6})
vn29 n27 n29 dc 0 sin(0 {-a_tone/2} {f_lo+29e6})
vn31 n29 0 dc 0 sin(0 {-a_tone/2} {f_lo+31e6})
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 {vdd}
rmode mode0 mode 1k
xlo lop lon gen_diff a=0.3 f={f_lo}
x1 rfp rfn lop lon ifp ifn iref mode vdd 0 livmix
xload ifp ifn if_load

.save v(ifp) v(ifn)
.tran 25p 1.8u 0 25p
.control
run
let ifp = v(ifp)
let ifn = v(ifn)
set wr_singlescale
set wr_vecnames
wrdata bw.txt ifp ifn
rusage time
.endc
.end
