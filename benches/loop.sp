* loop: phase margins by Tian's method, both modes, two frozen LO phases (pm_narrow, pm_wide, pm_cm_narrow, pm_cm_wide; project rows pm_vcm, pm_vs)
* Every AC run starts from a re-parsed circuit (alterparam, reset), so that it finds its operating
* point from scratch (doc/measurements.md, section 13 (Benches)).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include harness.spice
.param mode_v=0 fz=0
.param a_dm=0 i_dm=0 a_cm=0 i_cm=0 a_vcm=0 i_vcm=0 a_vs=0 i_vs=0

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 dc {mode_v}
rmode mode0 mode 1k
xrf rfp rfn gen_diff a=0 f=2.441e9
xlo lop lon gen_diff a=0.3 f=2.440e9
xcore g_p g_n d_p d_n vg vcm ifp ifn outp outn fbp fbn cmo cmi vcb_o vcb_i vsb_o vsb_i
+ iref mode vdd 0 livmix_core
xbrf rfp rfn g_p g_n vg balun_rf
xblo lop lon dl_p dl_n vcm balun_lo
vfzp d_p dl_p dc {fz}
vfzn d_n dl_n dc {-fz}
xload ifp ifn if_load

* loop breaks (0 V, so every loop is closed at DC and in every run but its own)
vbdp outp fbp dc 0 ac {a_dm}
vbdn outn fbn dc 0 ac {a_dm} 180
ibdp 0 outp dc 0 ac {i_dm}
ibdn 0 outn dc 0 ac {i_dm} 180
vbc cmo cmi dc 0 ac {a_cm}
ibc 0 cmo dc 0 ac {i_cm}
vbv vcb_o vcb_i dc 0 ac {a_vcm}
ibv 0 vcb_o dc 0 ac {i_vcm}
vbs vsb_o vsb_i dc 0 ac {a_vs}
ibs 0 vsb_o dc 0 ac {i_vs}

.save v(vdd) v(d_p) v(d_n) v(outp) v(outn) v(cmo) v(vcb_o) v(vsb_o)
.save i(vbdp) i(vbdn) i(vbc) i(vbv) i(vbs)
.control
set wr_singlescale
set wr_vecnames
op
let vdd_op = v(vdd)
tran 15p 60n 0 15p
let vd = v(d_p) - v(d_n)
meas tran lo_pp pp vd from=50n to=60n
let a_lo = lo_pp / 2
print a_lo
set alo = "$&a_lo"
setplot const
let vddv = op1.vdd_op
let m = 0
while m < 2
  if m = 0
    set mname = narrow
    let mv = 0
  else
    set mname = wide
    let mv = vddv
  end
  let ph = 0
  while ph < 2
    if ph = 0
      set pname = lo0
      let fzv = $alo / 2
    else
      set pname = lo90
      let fzv = 0
    end
    * mode and frozen LO of this configuration; alterparam holds across every reset below
    alterparam mode_v = $&mv
    alterparam fz = $&fzv
    * dm loop: run 1 (voltage), run 2 (current)
    alterparam a_dm = 1
    alterparam i_dm = 0
    reset
    ac dec 50 1k 10g
    let v1 = (v(outp) - v(outn)) / 2
    let i1 = (i(vbdp) - i(vbdn)) / 2
    set p1 = $curplot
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
    wrdata loop_dm_{$mname}_{$pname}.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
    * cm loop: run 1 (voltage), run 2 (current)
    alterparam a_cm = 1
    alterparam i_cm = 0
    reset
    ac dec 50 1k 10g
    let v1 = v(cmo)
    let i1 = i(vbc)
    set p1 = $curplot
    alterparam a_cm = 0
    alterparam i_cm = 1
    reset
    ac dec 50 1k 10g
    let v2 = v(cmo)
    let i2 = i(vbc)
    alterparam i_cm = 0
    let v1_re = real({$p1}.v1)
    let v1_im = imag({$p1}.v1)
    let i1_re = real({$p1}.i1)
    let i1_im = imag({$p1}.i1)
    let v2_re = real(v2)
    let v2_im = imag(v2)
    let i2_re = real(i2)
    let i2_im = imag(i2)
    wrdata loop_cm_{$mname}_{$pname}.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
    * vcm loop: run 1 (voltage), run 2 (current)
    alterparam a_vcm = 1
    alterparam i_vcm = 0
    reset
    ac dec 50 1k 10g
    let v1 = v(vcb_o)
    let i1 = i(vbv)
    set p1 = $curplot
    alterparam a_vcm = 0
    alterparam i_vcm = 1
    reset
    ac dec 50 1k 10g
    let v2 = v(vcb_o)
    let i2 = i(vbv)
    alterparam i_vcm = 0
    let v1_re = real({$p1}.v1)
    let v1_im = imag({$p1}.v1)
    let i1_re = real({$p1}.i1)
    let i1_im = imag({$p1}.i1)
    let v2_re = real(v2)
    let v2_im = imag(v2)
    let i2_re = real(i2)
    let i2_im = imag(i2)
    wrdata loop_vcm_{$mname}_{$pname}.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
    * vs loop: run 1 (voltage), run 2 (current)
    alterparam a_vs = 1
    alterparam i_vs = 0
    reset
    ac dec 50 1k 10g
    let v1 = v(vsb_o)
    let i1 = i(vbs)
    set p1 = $curplot
    alterparam a_vs = 0
    alterparam i_vs = 1
    reset
    ac dec 50 1k 10g
    let v2 = v(vsb_o)
    let i2 = i(vbs)
    alterparam i_vs = 0
    let v1_re = real({$p1}.v1)
    let v1_im = imag({$p1}.v1)
    let i1_re = real({$p1}.i1)
    let i1_im = imag({$p1}.i1)
    let v2_re = real(v2)
    let v2_im = imag(v2)
    let i2_re = real(i2)
    let i2_im = imag(i2)
    wrdata loop_vs_{$mname}_{$pname}.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
    setplot const
    let ph = ph + 1
  end
  setplot const
  let m = m + 1
end
rusage time
.endc
.end
