* conv_wide: whole-circuit downconversion, wide mode (func_wide, power_wide; project row vcm_shift)
* An .op before the transient gives VCM with the LO off, and the deck itself prints power_mw and
* vcm_shift_mv (doc/measurements.md, section 13 (Benches)).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include harness.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 {vdd}
rmode mode0 mode 1k
xrf rfp rfn gen_diff a=2m f=2.441e9
xlo lop lon gen_diff a=0.3 f=2.440e9
x1 rfp rfn lop lon ifp ifn iref mode vdd 0 livmix
xload ifp ifn if_load

.save v(ifp) v(ifn) v(x1.xopen.vcm) v(vdd) i(vdd)
.control
op
let vcm_off = v(x1.xopen.vcm)
tran 25p 1.8u 0 25p
meas tran ivdd avg i(vdd) from=0.8u to=1.8u
meas tran vcm_on avg v(x1.xopen.vcm) from=0.8u to=1.8u
let power_mw = -ivdd * v(vdd)[0] * 1e3
let vcm_shift_mv = abs(vcm_on - op1.vcm_off) * 1e3
print power_mw vcm_shift_mv
let ifp = v(ifp)
let ifn = v(ifn)
set wr_singlescale
set wr_vecnames
wrdata conv.txt ifp ifn
rusage time
.endc
.end
