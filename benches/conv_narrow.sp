* conv_narrow: whole-circuit downconversion, narrow mode (cg_narrow, cg_narrow_mismatch, func_narrow_tt)
* The figure comes from livmix_meas conv on conv.txt after the run (doc/measurements.md,
* section 13 (Benches)).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include harness.spice
.param mode_v=0

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 {mode_v}
rmode mode0 mode 1k
xrf rfp rfn gen_diff a=2m f=2.441e9
xlo lop lon gen_diff a=0.3 f=2.440e9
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
wrdata conv.txt ifp ifn
rusage time
.endc
.end
