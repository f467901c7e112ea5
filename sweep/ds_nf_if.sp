* ds_nf_if: narrow-mode SSB noise figure against IF frequency, 0.1 to 20 MHz (make -C sweep datasheet)
* The estimate of benches/noise_narrow.sp (doc/measurements.md, section 4), its .noise at the IF
* swept in place of one point: a transient as conv_narrow gives A_LO (and the 1 MHz gain, a check
* against noise_narrow); after `reset`, the RF network's .noise at 2.441 GHz gives F_RF, and at
* each of 8 frozen LO phases (drains at VCM +/- (A_LO/2) cos(2 pi k / 8) through vfzp/vfzn) a
* .noise from vrfp to v(ifp, ifn) over 0.1 to 20 MHz, 10 points a decade, gives S_k(f).
* tools/plot_datasheet.py takes G(f) from the multi-tone runs of ds_cg_if.sp (narrow mode),
* S(f) = mean of S_k(f), and NF_SSB(f) = 10 log10(F_RF + S(f) / (2 G(f)^2 4 k T0 Rs)) + 3.01 dB.
* Writes conv.txt (time, ifp, ifn), rf_noise.txt (inoise_sq), if_noise_K.txt (frequency, s) for
* K = 0..7, and prints a_lo.
.include ../netlist/livmix.spice
.include ../netlist/balun.spice
.include ../benches/harness.spice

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
set wr_singlescale
set wr_vecnames
tran 25p 1.8u 0 25p
let ifp = v(ifp)
let ifn = v(ifn)
wrdata conv.txt ifp ifn
let vd = v(d_p) - v(d_n)
meas tran lo_pp pp vd from=1.7u to=1.8u
let a_lo = lo_pp / 2
set alo = "$&a_lo"
print a_lo

* A re-parsed circuit for every .noise (its own operating point), without the .save list.
reset
delete all
noise v(g_p,g_n) vrfp lin 2 2.441e9 2.4411e9
setplot previous
let inoise_sq = inoise_spectrum^2
wrdata rf_noise.txt inoise_sq

* Frozen LO phases: one file of S_k(f) each.
setplot const
let k = 0
while k < 8
  let fz = $alo / 2 * cos(2 * pi * k / 8)
  let mfz = -fz
  alter vfzp dc = $&fz
  alter vfzn dc = $&mfz
  noise v(ifp,ifn) vrfp dec 10 1e5 2e7
  setplot previous
  let s = onoise_spectrum^2
  set kk = "$&const.k"
  wrdata if_noise_{$kk}.txt s
  setplot const
  let k = k + 1
end
rusage time
.endc
.end
