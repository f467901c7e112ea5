* forced_start: recovery from a forced high start at ss_cold (design review T1; recorded, not in CI)
* From the DC operating point (LO and RF generators at zero), a 1 ohm probe pulls VCM and both TIA inputs to 1.2 V from 0.5 to 1.5 us, the state in which the TIA's input pair is cut off and only its tail clamp MK1/MK2 keeps the first stage fed; after release the bias nodes must return to the same operating point (livmix_meas settle from the release, with the absolute windows of the startup bench).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include ../benches/harness.spice
.param wide=0

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 {wide*vdd}
rmode mode0 mode 1k
xrf rfp rfn gen_diff a=0 f=2.441e9
xlo lop lon gen_diff a=0 f=2.440e9
x1 rfp rfn lop lon ifp ifn iref mode vdd 0 livmix
xload ifp ifn if_load

* the probe (bench only): 1.2 V through ideal switches of 1 ohm, closed from 0.5 to 1.5 us
vf force 0 1.2
vctl ctl 0 pwl(0 0 0.5u 0 0.51u 1 1.5u 1 1.51u 0)
.model probe sw vt=0.5 vh=0.01 ron=1 roff=1e12
sfv force x1.xopen.vcm ctl 0 probe
sfp force x1.xopen.xcore.s_p ctl 0 probe
sfn force x1.xopen.xcore.s_n ctl 0 probe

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
wrdata op_forced.txt vg vcm tcm vref vgs
tran 1n 10u 0 1n
let vg = v(x1.xopen.vg)
let vcm = v(x1.xopen.vcm)
let tcm = (v(x1.outp) + v(x1.outn)) / 2
let vref = v(x1.xopen.xcore.vref)
let vgs = v(x1.xopen.vg) - (v(x1.xopen.xcore.s_p) + v(x1.xopen.xcore.s_n)) / 2
meas tran vcm_forced_v find vcm at=1.45u
meas tran tcm_forced_v find tcm at=1.45u
meas tran vin_forced_v find v(x1.xopen.xcore.s_p) at=1.45u
wrdata forced.txt vg vcm tcm vref vgs
rusage time
.endc
.end
