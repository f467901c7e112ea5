* tia_loop: differential loop phase margin of the TIA alone, both modes (row pm_dm in
* signoff/tia.toml), by Tian's method at the break outp -> fbp, outn -> fbn as in benches/loop.sp.
*
* Source: the LO-on quad seen from a TIA input, a resistance to the quad's source level with its
* capacitance. Hand calculation (tt): each quad device has g0 = 1.4 mS at VGS 0.69 V, VDS = 0
* (benches/quad_lo_balance.sp); with the LO on a TIA input sees about 4 g0 = 5.6 mS
* (doc/kappa_sweep_results.md), i.e. 180 ohm, to VS = VCM - 40 mV. The quad adds about 30 fF a side
* (its extracted source wiring, 16 to 19 fF, and the source junctions of two 12 um devices).
* The DM loop crossover depends on this resistance: T ~ gm1/(s Cc) x Rq/(Rq + 1/gm5 + Zf)
* (xschem/tia.sch), so the bench fixes it at the LO-on value.
*
* Bias: vcm (the CMFB reference) at vdd/3, ibias pulled by a 40 uA sink (rbias MN1, 4 x IREF),
* cmi tied to cmo (CMFB closed), mode through 1 kohm from 0 (narrow) or vdd (wide).
* Every AC run starts from a re-parsed circuit (alterparam, reset), so that it finds its operating
* point from scratch (doc/measurements.md, section 13 (Benches)).
*
* Figures (post step, livmix_meas loop): pm_dm_deg, the worst of the two modes' margins.
.title tia differential loop

.param mode_v=0 a_dm=0 i_dm=0
.param vcm_v = {vdd / 3}
.param vs_v = {vdd / 3 - 0.04}

vdd vdd 0 {vdd}
vvcm vcm 0 {vcm_v}
vvs vs 0 {vs_v}
iref ibias 0 40u
vmode mode0 0 dc {mode_v}
rmode mode0 mode 1k

* the LO-on quad a side
rqp vs inp 180
rqn vs inn 180
cqp inp 0 30f
cqn inn 0 30f

xtia inp inn outp outn fbp fbn cmo cmo vcm ibias mode vdd 0 tia

* loop break (0 V, so the loop is closed at DC and in the other run)
vbdp outp fbp dc 0 ac {a_dm}
vbdn outn fbn dc 0 ac {a_dm} 180
ibdp 0 outp dc 0 ac {i_dm}
ibdn 0 outn dc 0 ac {i_dm} 180

.save v(vdd) v(inp) v(inn) v(outp) v(outn) v(cmo) i(vbdp) i(vbdn)
.control
set wr_singlescale
set wr_vecnames
op
print v(inp) v(inn) v(outp) v(outn) v(cmo)
let vddv = v(vdd)
setplot const
let m = 0
while m < 2
  if m = 0
    set mname = narrow
    let mv = 0
  else
    set mname = wide
    let mv = op1.vddv
  end
  alterparam mode_v = $&mv
  * run 1 (voltage)
  alterparam a_dm = 1
  alterparam i_dm = 0
  reset
  op
  print v(outp) v(outn) v(cmo)
  ac dec 50 1k 10g
  let v1 = (v(outp) - v(outn)) / 2
  let i1 = (i(vbdp) - i(vbdn)) / 2
  set p1 = $curplot
  * run 2 (current)
  alterparam a_dm = 0
  alterparam i_dm = 1
  reset
  ac dec 50 1k 10g
  let v2 = (v(outp) - v(outn)) / 2
  let i2 = (i(vbdp) - i(vbdn)) / 2
  alterparam i_dm = 0
  let v1_re = real({$p1}.v1)
  let v1_im = imag({$p1}.v1)
  let i1_re = real({$p1}.i1)
  let i1_im = imag({$p1}.i1)
  let v2_re = real(v2)
  let v2_im = imag(v2)
  let i2_re = real(i2)
  let i2_im = imag(i2)
  wrdata loop_dm_{$mname}.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
  setplot const
  let m = m + 1
end
rusage time
.endc
.end
