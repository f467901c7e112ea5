* model_tia: the closed-loop TIA with rbias and the loaded buffers, driven as the quad drives it
* (a block of the model's parameters; benches/model_params.py prepends the corner's header, the
* cells and the .param values from the quad's run). doc/measurements.md, section 14 (Model
* parameters).
*
* The quad is stood in for by what it is to the TIA at the IF, from model_quad's run at the same
* corner and mode:
* - its rectified DC current, i_dc out of each source pin (negative: into the quad), drawn from
*   VCM as the LO balun's centre tap draws it (iqp, iqn);
* - its LO-averaged source conductance g_s from each source to VCM, AC-coupled through 1 uF so
*   that the DC stays the rectified current alone (rqp, rqn; their 4kT g_s is the averaged
*   channel noise of the quad's two devices at that source);
* - its IF current as a floating source iif (AC 1 for the transimpedance and .noise; a sine of
*   i_amp at f_tone in the transients).
* rbias senses the TIA inputs as the quad's sources (VS copy), as in the core.
*
* Hand numbers (tt): RF1 is 10.5 squares of res_high_po, about 3.4 kohm; narrow, Cf = CF1 + CF2 =
* 4.6 + 12.4 pF; the buffers pass 0.85. Z = 2 RF1 x 0.85 = 5.7 kohm below the pole, the pole
* 1 / (2 pi RF1 Cf) = 2.8 MHz (lower in the run: the loop gain is finite and the quad loads the
* input). Wide: RF1 / 2 and CF1 alone, 2.9 kohm and 21 MHz.
*
* Runs: operating point; AC 1 kHz to 100 MHz (transimpedance Zt = v(outp,outn)/I and buffer
* gain v(ifp,ifn)/v(outp,outn)); 
* transients at two IF currents (i_lo, then i_hi after alterparam and reset) for the TIA's and
* buffers' compression; .noise at 1 MHz (output density at ifp - ifn, the quad stand-in's
* thermal noise included, the RF source's not).
.param mode_v=0 i_dc=-13u g_s=3.6m i_lo=32u i_hi=96u f_tone=1e6 v_s=0.55
* The stand-in gives the inputs no DC path to VCM, so the DC solution is not unique: besides the
* circuit's own, a latched state (inputs and outputs near vdd, the input pair off, the CMFB
* integrator at its rail) is one too, and at ss -20 C the operating point found it. The inputs start
* the solution at the quad block's source voltage v_s (a nodeset only starts the iteration), and
* model_params.py fails a run whose inputs end more than 0.1 V from v_s.
.nodeset v(inp)={v_s} v(inn)={v_s}
.param i_amp={i_lo}
.csparam i_hi_cs={i_hi}

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode0 0 {mode_v}
rmode mode0 mode 1k
xrb iref vg vcm vref inp inn inp inn ibt ibtq ibb ibbq ibd ibl vcb vcb vsb vsb vdd 0 rbias
xtia inp inn outp outn outp outn cm cm vref ibt mode vdd 0 tia
xbuf outp outn ifp ifn ibb vdd 0 buf
xload ifp ifn if_load

* quad stand-in
iqp vcm inp dc {i_dc}
iqn vcm inn dc {i_dc}
rqp inp cqp {1/g_s}
rqn inn cqn {1/g_s}
cqp cqp vcm 1u
cqn cqn vcm 1u
iif inn inp dc 0 ac 1 sin(0 {i_amp} {f_tone})

.save v(outp) v(outn) v(ifp) v(ifn) v(inp) v(inn) v(vcm)
.control
set wr_singlescale
set wr_vecnames
op
let vinp = v(inp)
let vinn = v(inn)
let vcm = v(vcm)
let voutp = v(outp)
let voutn = v(outn)
let vifp = v(ifp)
let vifn = v(ifn)
wrdata tia_op.txt vinp vinn vcm voutp voutn vifp vifn
ac dec 40 1e3 1e8
let zt = v(outp) - v(outn)
let zb = v(ifp) - v(ifn)
let zt_re = real(zt)
let zt_im = imag(zt)
let zb_re = real(zb)
let zb_im = imag(zb)
wrdata tia_ac.txt zt_re zt_im zb_re zb_im
ac lin 1 1e6 1e6
let zt1 = v(outp) - v(outn)
let zb1 = v(ifp) - v(ifn)
let zt1_re = real(zt1)
let zt1_im = imag(zt1)
let zb1_re = real(zb1)
let zb1_im = imag(zb1)
wrdata tia_ac1.txt zt1_re zt1_im zb1_re zb1_im
tran 5n 2u 0 5n
let ifp = v(ifp)
let ifn = v(ifn)
wrdata tia_lo.txt ifp ifn
alterparam i_amp = $&i_hi_cs
reset
tran 5n 2u 0 5n
let ifp = v(ifp)
let ifn = v(ifn)
wrdata tia_hi.txt ifp ifn
* .noise needs every node kept: `delete all` drops the .save list.
reset
delete all
noise v(ifp,ifn) iif lin 2 1e6 1.001e6
setplot previous
let sn = onoise_spectrum
wrdata tia_noise.txt sn
rusage time
.endc
.end
