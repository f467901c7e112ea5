* ds_cg_lo: narrow-mode conversion gain against LO amplitude (make -C sweep datasheet)
* conv_narrow (doc/measurements.md, section 13.1) with the LO generator's peak differential EMF
* a parameter, a_lo, set by `signoff sim ... --at a_lo=0.1,0.2,0.3,0.45,0.6` (0.3 V is the
* test condition), one run a level, three at once; RF 2 mV at LO + 1 MHz. The post step
* (livmix_meas conv, as the bench's) prints cg_db of each run from conv.txt (time, ifp, ifn).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include ../benches/harness.spice
.param a_lo=0.3

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 0
rmode mode0 mode 1k
xrf rfp rfn gen_diff a=2m f=2.441e9
xlo lop lon gen_diff a={a_lo} f=2.440e9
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
