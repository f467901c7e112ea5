* model_quad: the quad's conversion into the TIA's input, LO on (a block of the model's
* parameters; benches/model_params.py prepends the corner's header, the cells and the .param
* lines below, and runs it once per RF level and mode). doc/measurements.md, section 14 (Model
* parameters).
*
* Around the drawn quad: the RF and LO generators and baluns of the whole circuit, and rbias for
* VG and VCM (its VS copy senses the quad's sources, as in the core). The TIA's input is stood in
* for by what it is to the quad:
* - differentially a virtual ground: vprobe across the sources, 0 V at the IF; it carries a small
*   probe at f_probe, whose current gives the quad's LO-averaged source conductance;
* - at DC each source returns through the TIA's narrow-mode feedback resistor (the kit's RF1,
*   n_rf in parallel: 1 narrow, 2 wide) to the TIA's output common mode, which its CMFB holds at
*   rbias's vref (an ideal follower of vref here, so that the stand-in does not load the divider);
* - at the LO's harmonics the TIA's input capacitor CIN (about 1.5 pF a side) to ground.
* Zero-volt sources vlp/vln in the quad's source wires measure its source currents (out of the
* quad, into the TIA).
*
* Hand numbers (tt; doc/kappa.md): a quad device (12 um) has kappa = dgds/dVGS = 14.5 mS/V and
* g0 = 1.27 mS at the bias; the gates swing n A / 2 each (n = 1.75, the RF balun's step-up into
* the gates), the drains V_LO / 2 each (V_LO = 0.27 V peak differential). Each device passes an
* IF current kappa (n A / 2)(V_LO / 2) / 2, and the two at a source add: I = kappa n V_LO A / 4,
* 1.7 mA/V of EMF. A source sees two devices, 2 g0 = 2.5 mS at rest, more averaged over the LO
* swing (the channel law is convex). The sources sit some 40 mV below VCM (the rectified
* current through RF1).
.param a_rf=20m f_lo=2.440e9 f_if=2e6 f_probe=6e6 a_probe=2m n_rf=1

vdd vdd 0 {vdd}
iref vdd iref 10u
xrb iref vg vcm vref s_p s_n s_p s_n ibt ibtq ibb ibbq ibd ibl vcb vcb vsb vsb vdd 0 rbias

xrf rfp rfn gen_diff a={a_rf} f={f_lo+f_if}
xlo lop lon gen_diff a=0.3 f={f_lo}
xbrf rfp rfn g_p g_n vg balun_rf
xblo lop lon d_p d_n vcm balun_lo
xq d_p d_n g_p g_n qs_p qs_n vcm vdd quad
vlp qs_p s_p dc 0
vln qs_n s_n dc 0

* TIA input stand-in
vprobe s_p s_n dc 0 sin(0 {a_probe} {f_probe})
evref vrefb 0 vref 0 1
xrfp s_p vrefb 0 sky130_fd_pr__res_high_po W=1.41 L=14.86 mult={n_rf} m={n_rf}
xrfn s_n vrefb 0 sky130_fd_pr__res_high_po W=1.41 L=14.86 mult={n_rf} m={n_rf}
cinp s_p 0 1.5p
cinn s_n 0 1.5p

.save i(vlp) i(vln) v(s_p) v(s_n) v(vcm) v(vg)
.control
tran 25p 1.3u 0 25p
let ip = i(vlp)
let in = i(vln)
let vsp = v(s_p)
let vsn = v(s_n)
let vcm = v(vcm)
let vg = v(vg)
set wr_singlescale
set wr_vecnames
wrdata quad.txt ip in vsp vsn vcm vg
rusage time
.endc
.end
