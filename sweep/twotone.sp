* twotone: transistor two-tone of the whole circuit, narrow mode (make sweep; recorded, not in CI).
* Two equal RF tones at LO + 1.0 MHz and LO + 1.2 MHz, a_tone peak differential EMF each (30 mV,
* the level of the iip3 bench on the model, then 15 mV, 6 dB lower, after alterparam and reset),
* at the whole-circuit benches' step of 25 ps; the IF
* tones at 1.0 and 1.2 MHz and the third-order products at 0.8 and 1.4 MHz are fitted over
* 5 us (whole periods of 0.2 MHz) after 2.4 us of settling, by sweep/twotone.py. (After 0.4 us,
* as first run, the record's slow settling left a floor of about -70 dBV at ss_cold in every bin
* from 0.2 to 2 MHz, within 4 dB of the lower product at 15 mV.)
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include ../benches/harness.spice
.param a_tone=30m f_lo=2.440e9

vp1 rfp0 pm dc 0 sin(0 {a_tone/2} {f_lo+1.0e6})
vp2 pm 0 dc 0 sin(0 {a_tone/2} {f_lo+1.2e6})
vn1 rfn0 nm dc 0 sin(0 {-a_tone/2} {f_lo+1.0e6})
vn2 nm 0 dc 0 sin(0 {-a_tone/2} {f_lo+1.2e6})
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 0
rmode mode0 mode 1k
xlo lop lon gen_diff a=0.3 f={f_lo}
x1 rfp rfn lop lon ifp ifn iref mode vdd 0 livmix
xload ifp ifn if_load

.save v(ifp) v(ifn)
.control
set wr_singlescale
set wr_vecnames
tran 25p 7.4u 0 25p
let ifp = v(ifp)
let ifn = v(ifn)
wrdata twotone_30m.txt ifp ifn
alterparam a_tone = 15m
reset
tran 25p 7.4u 0 25p
let ifp = v(ifp)
let ifn = v(ifn)
wrdata twotone_15m.txt ifp ifn
rusage time
.endc
.end
