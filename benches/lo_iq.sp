* lo_iq: the LO path alone (lo_amp, lo_phase, lo_dc, lo_dc_iq, lo_phase_mismatch)
* div2 and lodrv driving both quads' drains, biased by rbias as in livmix_iq; each quad's sources
* loaded as the TIA loads them (the model's quad block, benches/model_quad.sp): the kit's RF1 from
* each source to a follower of vref, CIN 1.5 pF a side to ground, 0 V across the pair (the TIA's
* virtual ground). Pinned at the drains' DC instead, the sources would make lodrv sink the quads'
* short-circuit rectified current, two to three times what the product asks of it.
* The RF generator is off (the RF balun still ties both quads' gates to VG).
* Four runs: LO2 at 4.70, 4.88 and 5.06 GHz with 300 mV EMF, and 4.88 GHz with 150 mV (6 dB less),
* each 480 ns from the operating point; the figures come from the last 80 ns (195 LO periods at
* 2.44 GHz) by livmix_meas lo (doc/measurements.md, section 15 (The quadrature pair)). The LO
* moves the quads' sources (about 64 mV down at tt, rectified through RF1) and VG follows through
* rbias's VS copy loop with a time constant of about 100 ns: at tt the drains' LO amplitude rose
* from 0.31 to 0.36 V between 100 and 380 ns, and a 160 ns record did not pass the settling check.
* Steps of at most 7.5 ps (54 an LO period at 2.44 GHz, the measurement's floor being 50).
.include ../netlist/balun.spice
.include harness.spice
.param f2=4.88e9 a2=0.3

vdd vdd 0 {vdd}
iref vdd iref 10u
xrb iref vg vcm vref si_p si_n sq_p sq_n ibt_i ibt_q ibb_i ibb_q ib_div ib_lod vcb vcb vsb vsb vdd 0 rbias
xrf rfp rfn gen_diff a=0 f=2.441e9
xbrf rfp rfn g_p g_n vg balun_rf
xlo2 lop lon gen_diff a={a2} f={f2}
xblo2 lop lon l2_p l2_n vbi balun_lo2
xdiv l2_p l2_n vbi oi_p oi_n oq_p oq_n ib_div vdd 0 div2
xlod oi_p oi_n oq_p oq_n loi_p loi_n loq_p loq_n vcm ib_lod vdd 0 lodrv
xqi loi_p loi_n g_p g_n si_p si_n vcm vdd quad
xqq loq_p loq_n g_p g_n sq_p sq_n vcm vdd quad

* each quad's sources: the TIA's input as the quad sees it
evref vrefb 0 vref 0 1
xrfip si_p vrefb 0 sky130_fd_pr__res_high_po W=1.41 L=14.86 mult=1 m=1
xrfin si_n vrefb 0 sky130_fd_pr__res_high_po W=1.41 L=14.86 mult=1 m=1
cinip si_p 0 1.5p
cinin si_n 0 1.5p
vsi si_p si_n dc 0
xrfqp sq_p vrefb 0 sky130_fd_pr__res_high_po W=1.41 L=14.86 mult=1 m=1
xrfqn sq_n vrefb 0 sky130_fd_pr__res_high_po W=1.41 L=14.86 mult=1 m=1
cinqp sq_p 0 1.5p
cinqn sq_n 0 1.5p
vsq sq_p sq_n dc 0

.save v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(vcm)
.control
set wr_singlescale
set wr_vecnames
alterparam f2=4.70e9
alterparam a2=0.3
reset
tran 7.5p 480n 0 7.5p
let loip = v(loi_p)
let loin = v(loi_n)
let loqp = v(loq_p)
let loqn = v(loq_n)
let vcm = v(vcm)
wrdata lo_470.txt loip loin loqp loqn vcm
rusage time
alterparam f2=4.88e9
alterparam a2=0.3
reset
tran 7.5p 480n 0 7.5p
let loip = v(loi_p)
let loin = v(loi_n)
let loqp = v(loq_p)
let loqn = v(loq_n)
let vcm = v(vcm)
wrdata lo_488.txt loip loin loqp loqn vcm
rusage time
alterparam f2=5.06e9
alterparam a2=0.3
reset
tran 7.5p 480n 0 7.5p
let loip = v(loi_p)
let loin = v(loi_n)
let loqp = v(loq_p)
let loqn = v(loq_n)
let vcm = v(vcm)
wrdata lo_506.txt loip loin loqp loqn vcm
rusage time
alterparam f2=4.88e9
alterparam a2=0.15
reset
tran 7.5p 480n 0 7.5p
let loip = v(loi_p)
let loin = v(loi_n)
let loqp = v(loq_p)
let loqn = v(loq_n)
let vcm = v(vcm)
wrdata lo_488low.txt loip loin loqp loqn vcm
rusage time
.endc
.end
