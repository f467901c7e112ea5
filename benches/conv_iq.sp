* conv_iq: the quadrature pair downconverting, narrow mode (func_iq_tt, irr_tt, power_iq)
* A template: benches/conv_iq.py writes it twice, with f_rf at the wanted tone (LO + 1 MHz) and at
* the image (LO - 1 MHz), prepends the corner's header, the cells and the levels above, and runs
* both side by side. The LO2 generator at 4.880 GHz gives LO = 2.440 GHz after div2.
* Steps of at most 12.5 ps: 16 a period of LO2 (as the single channel's 25 ps at 2.44 GHz).
* The record: both IF pairs under the next stage's load and the supply current (doc/measurements.md,
* section 15 (The quadrature pair)).
.param f_rf=2.441e9 mode_v=0

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 {mode_v}
rmode mode0 mode 1k
xrf rfp rfn gen_diff a=2m f={f_rf}
xlo2 lop lon gen_diff a=0.3 f=4.880e9
x1 rfp rfn lop lon ifip ifin ifqp ifqn iref mode vdd 0 livmix_iq
xloadi ifip ifin if_load
xloadq ifqp ifqn if_load

.save v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd)
.tran 12.5p 1.8u 0 12.5p
.control
run
let ifip = v(ifip)
let ifin = v(ifin)
let ifqp = v(ifqp)
let ifqn = v(ifqn)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata iq.txt ifip ifin ifqp ifqn idd
rusage time
.endc
.end
