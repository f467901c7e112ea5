* startup: the replica bias and the TIA common mode settle from power-up, both modes (startup)
* Its transients start from the supply at 0 V, and the .op before each gives the targets
* (doc/measurements.md, section 13 (Benches)).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include harness.spice
.param mode_on=0

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref vdd iref 10u
vmode mode0 0 dc {mode_on*vdd} pwl(0 0 1u {mode_on*vdd})
rmode mode0 mode 1k
xrf rfp rfn gen_diff a=0 f=2.441e9
xlo lop lon gen_diff a=0 f=2.440e9
x1 rfp rfn lop lon ifp ifn iref mode vdd 0 livmix
xload ifp ifn if_load

.save v(x1.xopen.vg) v(x1.xopen.vcm) v(x1.outp) v(x1.outn) v(x1.xopen.xcore.vref) v(x1.xopen.xcore.s_p) v(x1.xopen.xcore.s_n)
.control
set wr_singlescale
set wr_vecnames
op
let vg = v(x1.xopen.vg)
let vcm = v(x1.xopen.vcm)
let tcm = (v(x1.outp) + v(x1.outn)) / 2
let vref = v(x1.xopen.xcore.vref)
let vgs = v(x1.xopen.vg) - (v(x1.xopen.xcore.s_p) + v(x1.xopen.xcore.s_n)) / 2
wrdata op_narrow.txt vg vcm tcm vref vgs
tran 1n 15u 0 1n
let vg = v(x1.xopen.vg)
let vcm = v(x1.xopen.vcm)
let tcm = (v(x1.outp) + v(x1.outn)) / 2
let vref = v(x1.xopen.xcore.vref)
let vgs = v(x1.xopen.vg) - (v(x1.xopen.xcore.s_p) + v(x1.xopen.xcore.s_n)) / 2
wrdata start_narrow.txt vg vcm tcm vref vgs
alterparam mode_on=1
reset
op
let vg = v(x1.xopen.vg)
let vcm = v(x1.xopen.vcm)
let tcm = (v(x1.outp) + v(x1.outn)) / 2
let vref = v(x1.xopen.xcore.vref)
let vgs = v(x1.xopen.vg) - (v(x1.xopen.xcore.s_p) + v(x1.xopen.xcore.s_n)) / 2
wrdata op_wide.txt vg vcm tcm vref vgs
tran 1n 15u 0 1n
let vg = v(x1.xopen.vg)
let vcm = v(x1.xopen.vcm)
let tcm = (v(x1.outp) + v(x1.outn)) / 2
let vref = v(x1.xopen.xcore.vref)
let vgs = v(x1.xopen.vg) - (v(x1.xopen.xcore.s_p) + v(x1.xopen.xcore.s_n)) / 2
wrdata start_wide.txt vg vcm tcm vref vgs
rusage time
.endc
.end
