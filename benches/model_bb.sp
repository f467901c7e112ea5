* model_bb: the baseband model (model/livmix_bb.va, compiled to build/model/livmix_bb.osdi and
* loaded through spice.osdi) alone, narrow mode. benches/model_params.py appends its .model
* card, with the parameters of the blocks at the corner. doc/measurements.md, sections 10 (IIP3),
* 11 (Model gain) and 14 (Model parameters).
*
* The input is the RF generator's EMF translated to the IF (a tone at LO + f is a tone at f of
* the same peak), applied to the model's high-impedance input; the model's output is the IF pair
* as the buffers drive the next-stage load (its gain was measured with that load).
* Runs: (1) one tone of a_cg = 2 mV at 1 MHz over 1.8 us, as the conversion benches;
* (2) two equal tones of a_tt peak each at 1.0 and 1.2 MHz over 15.4 us (a 10 us window after
* 5.4 us: two periods of the 0.2 MHz spacing, about 70 time constants of the narrow pole).
.param a_cg=2m a_tt=30m f1=1e6 f2=1.2e6
.param a1={a_cg} a2=0
.csparam a_tt_cs={a_tt}

vin1 inp mid dc 0 sin(0 {a1} {f1})
vin2 mid 0 dc 0 sin(0 {a2} {f2})
vinn inn 0 dc 0
vmode mode 0 0
n1 inp inn ifp ifn mode livmix_bb_m

.save v(ifp) v(ifn)
.control
set wr_singlescale
set wr_vecnames
tran 2n 1.8u 0 2n
let ifp = v(ifp)
let ifn = v(ifn)
wrdata model_cg.txt ifp ifn
alterparam a1 = $&a_tt_cs
alterparam a2 = $&a_tt_cs
reset
tran 2n 15.4u 0 2n
let ifp = v(ifp)
let ifn = v(ifn)
wrdata model_tt.txt ifp ifn
rusage time
.endc
.end
