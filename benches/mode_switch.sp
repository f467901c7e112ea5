* mode_switch: a mode change while running, RF and LO on (project row mode_switch)
* The mode pad steps at 0.8 us (narrow to wide for up = 1, wide to narrow for up = 0) with a 2 ns edge; the RF tone sits 10 MHz above the LO so one IF period (0.1 us) resolves the recovery (doc/measurements.md, section 12).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include harness.spice
.param up=1

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 pwl(0 {(1-up)*vdd} 0.8u {(1-up)*vdd} 0.802u {up*vdd})
rmode mode0 mode 1k
xrf rfp rfn gen_diff a=2m f=2.450e9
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
wrdata modesw.txt ifp ifn
rusage time
.endc
.end
