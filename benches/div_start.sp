* div_start: the divider's start and lock (lock_ns)
* The LO path of livmix_iq (rbias, div2, lodrv, both quads with their sources loaded as in lo_iq)
* from power-up: vdd ramps 0 to vdd in 1 us with IREF on and the LO2 generator silent; the LO2
* generator (300 mV peak differential EMF, 4.88 GHz) starts at t_on = {t_on}, at zero phase. With
* no clock the divider free-runs or sticks; lock_ns is the time from t_on until the quads' drains
* divide (livmix_meas lock; doc/measurements.md, section 15 (The quadrature pair)).
* Steps of at most 10 ps throughout: with steps of 1 ns before t_on the integration damped the
* divider's free-running (2.6 to 3.7 GHz at 5 ps steps) and it sat still until the LO came.
.include ../netlist/balun.spice
.include harness.spice
.param t_on=2u f2=4.88e9 a2=0.3

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref 10u
xrb iref vg vcm vref si_p si_n sq_p sq_n ibt_i ibt_q ibb_i ibb_q ib_div ib_lod vcb vcb vsb vsb vdd 0 rbias
xrf rfp rfn gen_diff a=0 f=2.441e9
xbrf rfp rfn g_p g_n vg balun_rf
vlo2p lo0p 0 dc 0 sin(0 {a2/2} {f2} {t_on})
vlo2n lo0n 0 dc 0 sin(0 {-a2/2} {f2} {t_on})
rlo2p lo0p lop 50
rlo2n lo0n lon 50
xblo2 lop lon l2_p l2_n vbi balun_lo2
xdiv l2_p l2_n vbi oi_p oi_n oq_p oq_n ib_div vdd 0 div2
xlod oi_p oi_n oq_p oq_n loi_p loi_n loq_p loq_n vcm ib_lod vdd 0 lodrv
xqi loi_p loi_n g_p g_n si_p si_n vcm vdd quad
xqq loq_p loq_n g_p g_n sq_p sq_n vcm vdd quad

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

.save v(loi_p) v(loi_n) v(loq_p) v(loq_n)
.control
tran 10p 2.04u
let loip = v(loi_p)
let loin = v(loi_n)
let loqp = v(loq_p)
let loqn = v(loq_n)
set wr_singlescale
set wr_vecnames
wrdata start.txt loip loin loqp loqn
rusage time
.endc
.end
