* noise_narrow: narrow-mode SSB noise figure estimate (nf_narrow, nf_narrow_mismatch, nf_narrow_stretch)
* After its transient the deck resets and holds the quad drains at frozen LO phases with DC
* sources for .noise (doc/measurements.md, section 13 (Benches)).
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include harness.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 0
rmode mode0 mode 1k
* RF generator at top level so that .noise can name it; vrfp carries the AC unit, so the
* differential EMF (vrfp - vrfn) is 1 in .noise. 50 ohm per side.
vrfp rfp0 0 dc 0 ac 1 sin(0 1m 2.441e9)
vrfn rfn0 0 dc 0 sin(0 -1m 2.441e9)
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50
xlo lop lon gen_diff a=0.3 f=2.440e9
xcore g_p g_n d_p d_n vg vcm ifp ifn outp outn outp outn cm cm vcb vcb vsb vsb
+ iref mode vdd 0 livmix_core
xbrf rfp rfn g_p g_n vg balun_rf
xblo lop lon dl_p dl_n vcm balun_lo
vfzp d_p dl_p dc 0
vfzn d_n dl_n dc 0
xload ifp ifn if_load

.save v(ifp) v(ifn) v(d_p) v(d_n)
.control
tran 25p 1.8u 0 25p
let ifp = v(ifp)
let ifn = v(ifn)
set wr_singlescale
set wr_vecnames
wrdata conv.txt ifp ifn
let vd = v(d_p) - v(d_n)
meas tran lo_pp pp vd from=1.7u to=1.8u
let a_lo = lo_pp / 2
set alo = "$&a_lo"
print a_lo

* reset: every .noise below finds its operating point from a re-parsed circuit, not from the
* transient's last state; `delete all` drops the .save list, which would leave .noise nothing.
reset
delete all
* RF network noise factor at 2.441 GHz (drains at VCM).
noise v(g_p,g_n) vrfp lin 2 2.441e9 2.4411e9
setplot previous
let inoise_sq = inoise_spectrum^2
wrdata rf_noise.txt inoise_sq

* Frozen LO phases.
setplot const
let k = 0
let phase_acc = vector(8)
let s_acc = vector(8)
while k < 8
  let th = 2 * pi * k / 8
  let fz = $alo / 2 * cos(th)
  let mfz = -fz
  alter vfzp dc = $&fz
  alter vfzn dc = $&mfz
  noise v(ifp,ifn) vrfp lin 2 1e6 1.001e6
  setplot previous
  let s_k = onoise_spectrum[0]^2
  set sval = "$&s_k"
  setplot const
  let phase_acc[k] = th
  let s_acc[k] = $sval
  let k = k + 1
end
setplot new
let phase = const.phase_acc
let s = const.s_acc
setscale phase
wrdata if_noise.txt s
rusage time
.endc
.end
