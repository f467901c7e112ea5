# livmix measurements

The definitions behind every figure of livmix, each stated once. The benches (benches/*.sp),
their post steps (signoff/livmix.toml) and the measurement package (livmix_meas/) follow them;
where a text and the code could differ, this file says what the code does. Code and decks cite
a definition as "doc/measurements.md, section N (Title)". The limits are the specification's
(signoff/livmix.limits.toml) and the project rows' (signoff/livmix.toml); none is restated here.

Sections:

1. Generators, source impedances and test conditions
2. Conversion gain
3. IF bandwidth
4. Noise figure
5. Power
6. VCM shift
7. Phase margin
8. Start-up settling
9. Kappa penalty
10. IIP3
11. Model gain
12. Mode switch
13. Benches
14. Model parameters
15. The quadrature pair

## 1. Generators, source impedances and test conditions

- **Generators.** Every RF and LO generator is differential, 50 ohm a side (R_s = 100 ohm
  differential). Its amplitude is the differential peak of its open-circuit voltage (EMF): a
  generator of amplitude A is a sinusoid of A/2 on one side and -A/2 on the other, each behind
  50 ohm (`gen_diff` in benches/harness.spice). The sinusoids have DC 0 and start at zero phase
  (smooth edges), so at a DC operating point every generator is at rest: the LO is off.
- **Test conditions.** RF at 2.441 GHz, 2 mV peak differential EMF; LO at 2.440 GHz, 300 mV
  peak differential EMF; IF at 1 MHz (RF - LO).
- **Baluns.** Lumped transformers outside the drawn core (netlist/balun.spice): a primary and a
  centre-tapped secondary, Q = 10 at 2.44 GHz on every winding as a constant series
  R = 2 pi f0 L / 10 (so the winding loss also makes its thermal noise in .noise). RF balun 1:2,
  centre tap VG; LO balun 1:1.5, centre tap VCM.
- **Reference current.** IREF is the bench's 10 uA, drawn from the same vdd supply as the
  circuit, so it counts in the power.
- **Mode pin.** Driven from its pad through 1 kohm; the pad is at 0 V for narrow mode and at
  vdd for wide mode.
- **Next-stage load.** 40 kohm across ifp/ifn and 1 pF from each of them to ground
  (`if_load` in benches/harness.spice).
- **Supply and temperature.** Each deck uses {vdd}; signoff sets vdd and the temperature of
  each corner.
- **Every deck** saves only the nodes it measures and starts its analyses from the DC
  operating point of the circuit (start-up, section 8, is the one transient that starts from
  the supply at 0 V).

## 2. Conversion gain

    CG = 20 log10(V_IF / V_EMF)  [dB]

V_EMF is the RF generator's differential peak EMF (2 mV); V_IF is the differential peak at the
IF (1 MHz) of ifp - ifn, the buffer outputs under the next-stage load (section 1).

**Tone fit** (livmix_meas/fourier.py). ngspice writes samples at uneven times, so the record is
first interpolated linearly onto a uniform midpoint grid over the window [t0, t1],
t_k = t0 + (k + 1/2)(t1 - t0)/N, with N twice the raw samples in the window (2048 to 2^19
points). A least-squares fit of a DC term and one cosine and one sine for each frequency f_i
gives the peak amplitude A_i = sqrt(a_i^2 + b_i^2); over whole periods of every f_i this is the
Fourier projection. The window must span a whole number (at least 1) of periods of every fitted
frequency; the record must cover the window, hold at least 32 samples in it, and have no step
in it longer than 1/(50 f_max) (linear interpolation then attenuates a tone by less than
0.005 dB). The fit fails when the window does not resolve the tones.

**Window.** 0.8 to 1.8 us of the transient: one IF period after 0.8 us for the LO-on operating
point to settle.

**Settling check** (fourier.check_settled). Each half of the window is fitted on its own (DC and
every tone). The IF amplitude at the reference tone (here the 1 MHz IF) and the mean output
common mode (ifp + ifn)/2 of the two halves must each agree within 1 % of their mean; otherwise
the measurement fails as "unsettled" with both values, and no figure is printed. Each half
must resolve the fitted tones on its own: tones closer than 2 / (t1 - t0) fail there as "the
window does not resolve the tones". A finer tone grid needs another check: taking the other
tones off and fitting one in each half does not see a drift of that tone, whose sidebands fall on
its neighbours on the grid; tools/plot_datasheet.py checks sweep/ds_cg_if.sp's 0.25 MHz grid on
its output common mode and against the odd-MHz run at the tones both hold (within 0.05 dB).

No IF signal (a zero amplitude) is also a failure. Figure `cg_db` (livmix_meas conv), from
conv_narrow (narrow mode) and conv_wide (wide mode).

## 3. IF bandwidth

Conversion gain against IF frequency with the LO fixed, in wide mode, from one transient. The
RF generator carries sixteen tones at LO + f_i, f_i = 1, 3, 5, ..., 31 MHz, each 0.25 mV peak
differential EMF (4 mV peak in all at worst: small-signal), in series on each side behind
50 ohm. One joint fit of DC and all sixteen IF tones over the window 0.8 to 1.8 us (a whole
number of periods of every tone; section 2, Tone fit) gives their amplitudes A_i, and the gain
of each tone against the 1 MHz reference tone

    g_i = 20 log10(A_i / A_ref)  [dB].

Walking up in frequency from the reference, the first pair (f_k, f_k+1) with
g_k >= -3 dB > g_k+1 straddles the -3 dB point, interpolated linearly in dB against frequency:

    f_-3dB = f_k + (-3 - g_k) / (g_k+1 - g_k) (f_k+1 - f_k).

When no pair straddles -3 dB the measurement fails by name ("no -3 dB crossing between 1 and
31 MHz", with every gain). The settling check of section 2 applies to the 1 MHz tone and the
output common mode, with all sixteen tones fitted on each half. Figure `bw_mhz` in MHz
(livmix_meas bw).

## 4. Noise figure

An estimate from .noise: ngspice has no periodic noise analysis and its devices are silent in
transient, so the LO is frozen.

1. A transient of the whole circuit in narrow mode (as conv_narrow) gives the linear conversion
   gain G = V_IF / V_EMF (section 2, with its settling check) and A_LO, the differential peak LO
   amplitude on the quad drains (half the peak-to-peak of d_p - d_n over 1.7 to 1.8 us).
2. At N = 8 frozen LO phases theta_k = 2 pi k / 8 the LO generator is at rest and the quad drains
   are held at VCM +/- (A_LO/2) cos theta_k by DC sources in series with the LO balun's
   secondary (a transformer passes no DC, so the frozen LO is applied at the drains). .noise gives
   the differential output density S_k at 1 MHz (V^2/Hz). The quad's flicker noise enters each
   frozen state as it would at DC (conservative).
3. F_RF, the RF input network's own noise factor: .noise at 2.441 GHz from the RF generator to
   the quad gates, drains at VCM; its equivalent input noise inoise^2 (V^2/Hz, referred to the
   generator's differential EMF) against the source's own,

       F_RF = inoise^2 / (4 k T R_s),

   T the simulation temperature, R_s = 100 ohm: source plus balun losses against the source alone.

With S = (1/N) sum_k S_k, T0 = 290 K and R_s = 100 ohm (50 ohm a side):

    F_DSB  = F_RF + S / (2 G^2 4 k T0 R_s)
    NF_SSB = 10 log10(F_RF + S / (2 G^2 4 k T0 R_s)) + 3.01 dB

The factor 2 in 2 G^2: the signal and the image sideband both bring source noise to the IF;
3.01 dB takes the double-sideband figure to single sideband. The measurement fails with fewer
than 8 distinct phases (or a phase given twice), a density S_k that is not positive, or
F_RF below 0.999 (an input noise less than the source's own). Figure `nf_ssb_db`
(livmix_meas nf, with the corner's temperature).

## 5. Power

The mean supply current over the conversion window (0.8 to 1.8 us) of the wide-mode
downconversion transient (conv_wide, RF and LO on) times vdd; IREF is drawn from the same
supply, so it is included. The generators' power is not. Figure `power_mw` in mW, computed and
printed by the deck.

## 6. VCM shift

With the LO on, each quad device conducts more with its drain below its source than above (the
convex channel law), so a common-mode DC current flows from the TIA inputs through the quad into
the LO balun's centre tap, which the VCM driver sinks; the quad's sources settle below the
drains. The VCM shift is how far VCM (the LO balun's centre tap) moves for it:

    vcm_shift = |VCM(LO on) - VCM(LO off)|,

VCM(LO off) from the DC operating point (generators at rest), VCM(LO on) the mean over the
conversion window (0.8 to 1.8 us) of the wide-mode transient (conv_wide). Figure `vcm_shift_mv`
in mV, computed and printed by the deck.

## 7. Phase margin

**Method.** Tian's method (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
small-signal stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1, pp. 31-41, 2001).
The loop is cut at one wire with ends a and x and closed again by two sources:

    Vbrk x a DC 0 AC {vinj}     + terminal at x, - at a
    Ibrk 0 x DC 0 AC {iinj}     injects into x
    v = V(x),  i = i(Vbrk)      (ngspice's sign: into Vbrk's + terminal x)
    run 1: vinj = 1, iinj = 0 -> v1, i1;   run 2: vinj = 0, iinj = 1 -> v2, i2
    Q = 2 (i1 v2 - v1 i2) + v1 + i2,   T = Q / (1 - Q)

T is the return ratio, T = (Y12 + Y21)/(Y11 + Y22) of the network seen at the break; it does not
depend on which end is called x. angle(T) is unwrapped from the lowest frequency, where it must
lie within +/-90 degrees (negative feedback). At the first frequency where |T| falls through 1
(log|T| and the phase interpolated linearly in log f between the two samples around it)

    PM = 180 + angle(T)  [degrees].

Failures by name: |T| < 1 at the lowest frequency; no unity crossing in the sweep; angle(T) at the
lowest frequency beyond +/-90 degrees; a step of angle(T) of more than 120 degrees between two
samples up to the crossing (too coarse a sweep to unwrap); a margin outside (-180, 180]. Further
downward crossings are noted, not used.

**The break pairs.** In each, x is the driving side (outp and outn, cmo, vcb_o, vsb_o); the 0 V
sources keep every loop closed at DC and in every run but its own:

| loop | break | quantities | figures |
|---|---|---|---|
| dm: TIA differential loop | outp -> fbp and outn -> fbn, sources in antiphase | (p - n)/2 of v and i | pm_dm_narrow_deg, pm_dm_wide_deg |
| cm: TIA CMFB loop | cmo -> cmi | v(cmo), i of the break | pm_cm_narrow_deg, pm_cm_wide_deg |
| vcm: rbias VCM driver loop | vcb_o -> vcb_i | v(vcb_o), i of the break | pm_vcm_deg |
| vs: rbias VS copy loop | vsb_o -> vsb_i | v(vsb_o), i of the break | pm_vs_deg |

**Operating points.** The whole circuit with both baluns at its DC operating point, the RF
generator at zero amplitude, and the LO frozen, as in section 4, at two phases: drains at
VCM +/- A_LO/2 (cos 0, most quad conductance) and at VCM (cos 90 deg, least). A_LO is the
differential peak drain amplitude of a 60 ns transient of the same circuit (half the
peak-to-peak of d_p - d_n over 50 to 60 ns). Both modes: the mode pad at 0 (narrow) and at vdd
(wide). Each AC run (1 kHz to 10 GHz, 50 points a decade) starts from a re-parsed circuit, so
its operating point is found from scratch.

**Figures.** pm_dm_narrow_deg, pm_dm_wide_deg, pm_cm_narrow_deg and pm_cm_wide_deg are the
least margin over the two LO phases in their mode; pm_vcm_deg and pm_vs_deg the least over both
modes and both phases (livmix_meas loop).

**Under mismatch.** The rows pm_narrow_mm, pm_wide_mm, pm_cm_narrow_mm, pm_cm_wide_mm and
pm_vs_mm judge the same figures at each of signoff's eight fixed-seed mismatch samples at ff_hot,
at -20 and 85 C: every sample must read and meet its limit. A sample whose return ratio cannot be
read (one of the failures by name above) prints no figure, and its row fails.

## 8. Start-up settling

VDD ramps linearly from 0 to vdd in 1 us with IREF on, both generators connected at zero
amplitude and the mode pad's high level ramping with vdd; the transient runs 15 us at time steps
of at most 1 ns, and is run in both modes. The targets are the DC operating point of the same
circuit at the full supply (as the conversion benches start from it): VG, VCM, the TIA
output common mode tcm = (outp + outn)/2, rbias's reference vref and VG - VS (vgs, VS the mean
of the quad's sources s_p, s_n). A node c is within tolerance when

    |v_c(t) - target_c| <= 1 % |target_c|,

t_c is the moment it last enters that band (interpolated linearly between the last sample
outside and the next), and

    settle_us = max_c t_c - t_ramp,   t_ramp = 1 us,

in us, the larger of the two modes (livmix_meas settle). Failures: a node whose last value is
outside its band "settled in a wrong state" (named with both values); a node that enters its
band only in the last 10 % of the record after the ramp (not shown to stay); fewer than 10
samples after the ramp; a target within 1 uV of zero.

Settling against the circuit's own operating point would pass if that operating point were a
latched state, so the operating point and the last sample of each record are also held to
absolute windows: |VCM - vref| <= 50 mV (the VCM driver holds VCM at vref within its pair's
offset, a few mV; the first circuit's latch had VCM at 0.14 V), |tcm - vref| <= 100 mV (the
CMFB holds the TIA outputs at vref within its integrator's copy error; 100 mV is a third of
their 0.3 V swing) and 0.55 V <= VG - VS <= 0.90 V (the kappa^2/gds optimum lies at 0.62 to
0.78 V over the corners, section 9; outside this window the quad is far from any corner's
optimum). A state outside one is "a wrong absolute state", a failure.

## 9. Kappa penalty

The mixer's figure of merit at VDS = 0 is conversion transconductance squared over noise
conductance,

    M(VGS) = kappa^2 / gds,   kappa = dgds/dVGS at VDS = 0.

With the LO on, the quad's sources sit below VCM (section 6), so the replica biases the gates
against the LO-on source voltage. The measurement:

1. A 0.6 us transient of the whole circuit in narrow mode with the LO on gives, as means over
   0.5 to 0.6 us, the quad's LO-on source voltage VS (the mean of s_p and s_n), its body VCM,
   and the replica's VG.
2. A copy of one quad device (nfet_01v8_lvt, W = 12 um in 6 fingers of 2 um, L = 0.15 um, the
   junction areas of xschem's formulas), source at that VS and body at that VCM, is swept in VGS
   from 0.3 to 1.1 V in 5 mV steps; gds is the difference of its drain currents at VDS = +1 mV
   and -1 mV over 2 mV. The quad's own device and not one 2 um finger: the kit corrects an nf
   device's threshold by its total width at the ss and ff corners, which moves the optimum by
   about 6 mV between 2 and 12 um.
3. kappa is the numerical derivative of gds (second-order central differences, one-sided at the
   ends). M_max is the largest M of the sweep, refined by the vertex of the parabola through it
   and its two neighbours; M at the replica's VG - VS is interpolated linearly:

       penalty = 10 log10(max kappa^2/gds / kappa^2/gds at the replica's VG - VS)  [dB].

Failures: fewer than 5 points, a repeated VGS, a gds that is not positive, VG - VS outside the
sweep, the largest M at an end of the sweep. Figure `penalty_db` (livmix_meas kappa).

## 10. IIP3

The input power is the RF generator's available power,

    P = V_EMF,pk^2 / (8 x 100 ohm)

(2 mV EMF is -53 dBm; -12 dBm is 224 mV EMF). IIP3 (dBm) is P at the extrapolated intercept of
the fundamental and the third-order product of a two-tone test on the model (section 14) in
narrow mode: two equal tones of peak EMF A at f1 = 1.0 MHz and f2 = 1.2 MHz IF, the products
at 2 f1 - f2 = 0.8 MHz (lower) and 2 f2 - f1 = 1.4 MHz (upper). Each side gives

    IIP3 = P + (F - M) / 2,

with F the output amplitude (dB) of the tone next to the product (f1 for the lower, f2 for
the upper) and M that of the product; the figure is the lower (worse) of the two sides
(livmix_meas.model.two_tone). The record is the model's transient over 15.4 us at steps of at
most 2 ns; the four frequencies are fitted (section 2, "Tone fit") over 5.4 to 15.4 us, two
periods of the 0.2 MHz spacing after about 70 time constants of the narrow pole.

Level: A = 30 mV a tone (P = -29.5 dBm, a peak of 60 mV for the pair, the peak of the 60 mV
single tone that fits the cubic term, section 14). Figure `iip3_narrow_dbm`, with the two sides
`iip3_lower_dbm` and `iip3_upper_dbm`; `iip3_c3_dbm` is the intercept of the cubic term alone,
P at A_IP3 = sqrt(4 / (3 |c3|)), printed beside it.

The model's intercept does not depend on the level: its cubic term is exact, so only the
fundamental's own compression moves it (0.05 to 0.07 dB between 30 and 15 mV a tone at tt and
ss_cold). Whether 30 mV lies inside the circuit's weakly nonlinear range is shown on the
transistors instead, by the two-tone of `make sweep` (sweep/twotone.sp, sweep/twotone.py,
recorded in doc/two_tone.md, not in CI): the whole circuit at 30 and 15 mV a tone at tt and
ss_cold, fitted over 2.4 to 7.4 us and analysed as the model's record (livmix_meas.model.two_tone:
both sides, the lower as the figure). sweep/twotone.py fails a record whose products stand less
than 20 dB above the bins at 0.4 and 1.8 MHz, which hold no product (the record's own floor). It
is the check of the model's cubic term, not the iip3 row.

## 11. Model gain

    gain_err_db = |CG_model - CG_circuit|

CG_model is the model's narrow-mode conversion gain (section 2's definition, fit and window,
on the model's transient of one 2 mV tone at 1 MHz over 1.8 us, steps of at most 2 ns);
CG_circuit is the whole-circuit transient of conv_narrow (section 13.1) run by the same
command at the same corner. The model's gain comes from the blocks (section 14), never from
that transient, so the row tests how the blocks compose. Figures `cg_model_db`,
`cg_circuit_db`, `gain_err_db`.

## 12. Mode switch

With RF and LO on (the RF tone 10 MHz above the LO, 2 mV EMF, so that one IF period is
0.1 us), the mode pad steps at t_e = 0.8 us with a 2 ns edge: narrow to wide (up = 1) or wide
to narrow (up = 0), each direction its own run starting from the DC operating point of the
mode it leaves; the record runs to 1.8 us at steps of at most 25 ps. Over a sliding window of
one IF period T ending at t (every T/20), the IF amplitude A(t) is the fit of DC and the IF
tone to ifp - ifn, and the output common mode C(t) the mean of (ifp + ifn)/2. The settled
values (A_s, C_s) are those of the last window of the record; a window is inside when

    |A(t) - A_s| <= 1 % A_s   and   |C(t) - C_s| <= 1 % |C_s|,

and recover_us is the end of the first window from which every later window up to the settled
one is inside, less t_e, in us (livmix_meas modesw). It includes up to one IF period of the
window (a perfect step recovers in 0.095 to 0.1 us). Failures: less than one IF period of
windows inside before the settled window ("does not recover"; the longest time the record can
show is 1.8 - 0.8 - 2 x 0.1 = 0.8 us); the window one IF period before the settled one more than
0.25 % from it in amplitude or common mode ("still moving at the end": the settled window is no
steady state); no IF signal at the end (a latch); a settled common mode more than 5 % from the
window before the edge ("settled in a wrong state": the IF outputs' common mode is set by the
CMFB to the same vref in both modes). A drift slower than 0.25 % an IF period at the end of the
record is not seen by this bench. The row holds the worse direction.

## 13. Benches

What each deck runs, in order, and what it prints. Every deck includes netlist/livmix.spice,
netlist/balun.spice and benches/harness.spice (section 1), writes its vectors with `wrdata`
(`set wr_singlescale`, `set wr_vecnames`) into the run folder, and ends with `rusage time`.
signoff then runs the bench's post command (signoff/livmix.toml), which prints the figures as
`name = number`.

The whole-circuit transients step at most 25 ps (16 points in an LO period; Gear integration,
[spice] options in signoff/livmix.toml). Its local-error control takes steps of 25 to 40 ps
there anyway: at tt, on the extracted TIA, the narrow conversion gain read 18.315 dB at 15 ps,
18.352 dB at 25 ps and 18.638 dB at 40 ps, in 334, 226 and 216 s (three decks run at once,
from the run folder of a `signoff sim` of conv_narrow at tt).

### 13.1 conv_narrow

Rows cg_narrow, cg_narrow_mismatch, func_narrow_tt.

1. The whole circuit (`livmix`), narrow mode, RF 2.441 GHz at 2 mV and LO 2.440 GHz at 300 mV
   (section 1), next-stage load.
2. Transient, 1.8 us at steps of at most 25 ps, from the DC operating point; writes conv.txt (time, ifp,
   ifn).
3. Post: `livmix_meas conv conv.txt --f-if 1e6 --v-emf 2e-3 --t0 0.8e-6 --t1 1.8e-6` prints
   `cg_db` (section 2): one IF period after 0.8 us of settling, nothing unless both halves of the
   window agree within 1 % (amplitude and output common mode).

### 13.2 conv_wide

Rows func_wide, power_wide; project row vcm_shift.

1. As conv_narrow, in wide mode (mode pad at vdd).
2. .op: VCM with the generators at rest (LO off).
3. Transient, 1.8 us at steps of at most 25 ps; the mean supply current and the mean VCM over 0.8 to
   1.8 us.
4. Prints `power_mw` (section 5) and `vcm_shift_mv` (section 6); writes conv.txt.
5. Post: livmix_meas conv as in conv_narrow prints `cg_db`.

### 13.3 bw_wide

Rows bw_wide, bw_wide_stretch.

1. The whole circuit in wide mode; LO 2.440 GHz at 300 mV; sixteen RF tones at
   LO + {1, 3, 5, ..., 31} MHz, 0.25 mV peak differential EMF each, in series on each side
   (antiphase) behind 50 ohm.
2. Transient, 1.8 us at steps of at most 25 ps; writes bw.txt (time, ifp, ifn).
3. Post: `livmix_meas bw bw.txt --tones 1e6,3e6,...,31e6 --t0 0.8e-6 --t1 1.8e-6` fits every tone
   at once, takes each gain against the 1 MHz tone, interpolates the -3 dB frequency and prints
   `bw_mhz` (section 3); it fails by name when no pair of tones straddles -3 dB, and prints
   nothing unless both halves of the window agree within 1 %.

### 13.4 noise_narrow

Rows nf_narrow, nf_narrow_mismatch, nf_narrow_stretch.

1. `livmix_core` with both baluns and DC sources vfzp/vfzn between the LO balun's secondary and
   the quad drains (at 0 V for the transient; the balun's windings pass DC from the VCM centre
   tap and are a short at 1 MHz); the RF generator at top level, so that .noise can name it: vrfp
   carries AC 1, so the differential EMF is 1 in .noise; narrow mode.
2. Transient, 1.8 us at steps of at most 25 ps (as conv_narrow); writes conv.txt; A_LO from d_p - d_n over
   1.7 to 1.8 us.
3. `reset` and `delete all`: every .noise below finds its operating point from a re-parsed
   circuit, as the conversion benches do (the transient's last state, with LO currents in the
   balun windings, is no DC solution of the frozen circuit), and without the transient's .save
   list.
4. .noise from vrfp to the quad gates v(g_p, g_n) at 2.441 GHz, drains at VCM; writes
   rf_noise.txt (inoise^2).
5. For k = 0 to 7: drains at VCM +/- (A_LO/2) cos(2 pi k / 8) (vfzp, vfzn), .noise from vrfp to
   v(ifp, ifn) at 1 MHz; writes if_noise.txt (phase, S_k).
6. Post: `livmix_meas nf --tran conv.txt --if-noise if_noise.txt --rf-noise rf_noise.txt
   --f-if 1e6 --v-emf 2e-3 --t0 0.8e-6 --t1 1.8e-6 --temp $SIGNOFF_TEMP` prints `nf_ssb_db`
   (section 4).

### 13.5 loop

Rows pm_narrow, pm_wide, pm_cm_narrow, pm_cm_wide; project rows pm_vcm, pm_vs, and the same figures
under mismatch at ff_hot: pm_narrow_mm, pm_wide_mm, pm_cm_narrow_mm, pm_cm_wide_mm, pm_vs_mm.

1. `livmix_core` with both baluns, the RF generator at zero amplitude, DC sources vfzp/vfzn
   between the LO balun's secondary and the drains, and the four break pairs of section 7 as
   0 V sources with their current sources.
2. .op, then a 60 ns transient: A_LO from d_p - d_n over 50 to 60 ns (the drain amplitude
   settles within a few ns).
3. For each mode (narrow, wide) and each frozen LO phase (lo0: drains at VCM +/- A_LO/2; lo90:
   at VCM), set once with alterparam; then for each loop (dm, cm, vcm, vs): run 1 (1 V AC in the
   series source) and run 2 (1 A AC into x), each an AC sweep from 1 kHz to 10 GHz after
   `reset`; writes loop_{dm,cm,vcm,vs}_{narrow,wide}_{lo0,lo90}.txt (frequency, v1, i1, v2, i2
   as real and imaginary parts).
4. Post: benches/loop_post.sh runs livmix_meas loop for each figure: pm_dm_narrow_deg,
   pm_dm_wide_deg, pm_cm_narrow_deg and pm_cm_wide_deg over the two phases of their mode,
   pm_vcm_deg and pm_vs_deg over both modes and phases (section 7). Every figure is attempted
   and printed on its own; one that cannot be measured is left out with its reason, and signoff
   fails its row for the missing value. The step fails if no figure could be measured.

### 13.6 startup

Row startup.

1. The whole circuit, vdd a ramp from 0 to vdd in 1 us (DC value vdd), IREF 10 uA, both
   generators at zero amplitude, the mode pad's level ramping with vdd (0 for narrow).
2. Narrow mode: .op (the full-supply operating point) writes op_narrow.txt (vg, vcm, tcm, vref, vgs); a
   transient of 15 us at steps of at most 1 ns from the supply at 0 V writes start_narrow.txt.
3. Wide mode (alterparam mode_on = 1, reset): the same, op_wide.txt and start_wide.txt.
4. Post: `livmix_meas settle start_narrow.txt start_wide.txt --targets op_narrow.txt op_wide.txt
   --t-ramp 1e-6 --tol 0.01 --near vcm=vref:0.05 --near tcm=vref:0.1 --within vgs=0.55:0.9`
   prints `settle_us`, the worse of the two modes, or no figure if a record settled in a wrong
   state or an operating point or record end lies outside an absolute window (section 8).

### 13.7 kappa

Project row kappa.

1. The whole circuit in narrow mode, RF and LO on, and beside it two lone copies of one quad
   device (W = 12 um in 6 fingers, L = 0.15 um) with a common gate, source and body, each drain
   on a DC source of its own.
2. Transient, 0.6 us at steps of at most 25 ps: VS (mean of s_p and s_n), VCM and VG as means over 0.5 to
   0.6 us; prints VG - VS.
3. `reset` (the DC sweep must start from a fresh operating point, not from the transient's last
   state), then the copies' source at VS, body at VCM, drains at VS +/- 1 mV; DC sweep of the
   gate from VS + 0.3 V to VS + 1.1 V in 5 mV steps (every step solves the whole circuit again,
   so the step sets the deck's time: 2 mV took 125 s at tt); writes kappa.txt (vgs, gds) and
   vgs_rep.txt (VG - VS).
4. Post: benches/kappa_post.sh passes VG - VS to `livmix_meas kappa kappa.txt --vgs VALUE`,
   which prints `penalty_db` (section 9).

### 13.8 mode_switch

Project row mode_switch, at up = 0 and up = 1.

1. The whole circuit (livmix) with both baluns, RF 2 mV EMF at 2.450 GHz, LO 300 mV at
   2.440 GHz, the next-stage load; the mode pad at (1 - up) vdd, stepping to up x vdd at 0.8 us
   in 2 ns, through 1 kohm.
2. From the DC operating point, a transient of 1.8 us at steps of at most 25 ps writes
   modesw.txt (ifp, ifn).
3. Post: `livmix_meas modesw modesw.txt --f-if 10e6 --t-edge 0.8e-6 --tol 0.01` prints
   `recover_us` (section 12).

### 13.9 iip3 (command)

Row iip3_narrow. `python3 benches/model_params.py iip3` (a command
bench: signoff gives it the corner's header and the cells quad, tia, rbias and buf, the drawn
quad's and TIA's extractions).

1. benches/model_quad.sp at 20 mV and at 60 mV EMF, narrow (two ngspice runs at once, 1.3 us
   each at steps of at most 25 ps), then benches/model_tia.sp, narrow (section 14).
2. The parameters g0, fp, c3 and sn of narrow mode, written as the model's card to
   model_params.txt in the run folder and printed (`g0_narrow`, `fp_narrow`, `c3_narrow`,
   `sn_narrow`, with the blocks' figures `gq_narrow`, `g_s_narrow`, `c3_quad_narrow`,
   `c3_tia_narrow`, `cg_blocks_db_narrow`).
3. benches/model_bb.sp with that card: one tone at 2 mV, then two tones of 30 mV (section 10);
   prints `iip3_c3_dbm`, `iip3_lower_dbm`, `iip3_upper_dbm` and `iip3_narrow_dbm`.

### 13.10 model (command)

Row model_gain. `python3 benches/model_params.py model`.

1. The whole-circuit transient of benches/conv_narrow.sp (section 13.1), started first and run
   beside the rest.
2. As iip3 steps 1 and 2, for narrow and for wide mode (the four quad runs and the two TIA runs,
   at most three ngspice runs at once with step 1's); the wide quad runs return through both
   feedback resistors (the kit's RF1 twice). No row reads the wide parameters; the datasheet
   sets them against conv_wide and bw_wide.
3. benches/model_bb.sp with the card; prints the parameters of both modes, `cg_model_db`,
   `cg_circuit_db` and `gain_err_db` (section 11).

## 14. Model parameters

The baseband model (model/livmix_bb.va, compiled by OpenVAF) is

    u = x + c3 x^3,      tau dy/dt = g0 u - y - e(t),      tau = 1 / (2 pi fp),
    V(outp) = vocm + y/2,      V(outn) = vocm - y/2,

with x the RF generator's differential EMF translated to the IF, one parameter set a mode
(the mode pin below or above vdd/2), and e(t) white noise whose output density at 1 MHz is
sn. Its parameters come from two blocks at the corner, never from a whole-circuit run
(livmix_meas.model, benches/model_params.py):

**Quad** (benches/model_quad.sp). The drawn quad with both baluns and generators as in the
whole circuit (RF at LO + 2 MHz, LO 300 mV), rbias for VG and VCM (its VS copy senses the
quad's sources). The TIA's input is stood in for by what it is to the quad: a 0 V source
across the sources (the differential virtual ground), each source returning at DC through the
kit's feedback resistor RF1 (two in wide mode) to an ideal follower of vref (the TIA's output
common mode, which its CMFB holds at vref), and 1.5 pF a side to ground (the TIA's CIN, for the
LO's harmonics). The 0 V source carries a probe of 2 mV at 6 MHz. Over 0.8 to 1.3 us (one
period of 2 MHz, three of 6 MHz, after 0.8 us of LO-on settling; a record whose VG moves more
than 0.2 mV, or whose DC current moves more than 0.5 %, between the two halves of the window
fails as unsettled: the runs move 0.04 to 0.08 mV and 0.02 to 0.04 %, while over 0.3 to 0.8 us
VG still moved 1.6 to 2.9 mV and the quad's cubic term read up to 20 % high):

- I = (i_p - i_n)/2, the quad's IF current as a floating source, its peak at 2 MHz;
- g_s = -Re(I(6 MHz) / (v_probe / 2)), the LO-averaged conductance of one source;
- i_dc, the mean of (i_p + i_n)/2 (the rectified DC current, out of the quad).

At 20 mV and 60 mV EMF the conversion G_q(A) = I/A gives the quad's compression c_q and its
small-signal g_q = a1 by the single-tone law G(A) = a1 (1 + 3/4 c A^2):

    c = (4/3) (r - 1) / (a_hi^2 - r a_lo^2),   r = G(a_hi)/G(a_lo),   a1 = G(a_lo) / (1 + 3/4 c a_lo^2).

The quad's conversion is flat in the IF (its RF balun and gates are broadband about 2.44 GHz),
so the 2 MHz IF lets one period fit in 0.5 us. The 20/60 mV pair matches the two-tone test's
peak (60 mV). A pair 6 dB lower (10/30 mV; the runs of this section repeated once at those
levels on the extracted quad and TIA, the circuit of commit 4afc229, not kept as a bench) gives a cubic term 14 % (tt) and 21 % (ss_cold) smaller: c3 = -6.19
against -7.20 /V^2 at tt, -7.51 against -9.45 at ss_cold, the higher-order compression of the
TIA and buffers at the larger pair; of the two, the 20/60 mV pair gives the lower intercept.

**TIA** (benches/model_tia.sp). The drawn TIA with rbias, the buffers and the next-stage
load; the quad stood in for at the IF by i_dc drawn from each input into VCM, g_s from each
input to VCM through 1 uF (AC only), and a floating current source between the inputs.
- Operating point, started at the quad block's source voltage v_s on both inputs (.nodeset):
  the stand-in leaves the inputs no DC path to VCM, so a latched state (inputs and outputs near
  vdd, the input pair off) is a DC solution too. The run fails if either input ends more than
  0.1 V from v_s (livmix_meas.model.tia_operating_point).
- AC, 1 kHz to 100 MHz (40 points a decade) and at 1 MHz: Z(f) = v(ifp, ifn) / I.
- Transients of 2 us at steps of at most 5 ns with I a 1 MHz sine of the quad's own peak
  currents at 20 mV and at 60 mV; the output amplitudes over 1 to 2 us give the TIA's and
  buffers' compression c_t (in 1/A^2 of I), by the same law.
- .noise at 1 MHz: the output density at ifp - ifn (rbias, TIA, buffers and the stand-in's
  4kT g_s, the quad's LO-averaged channel noise; not the RF source or the balun windings).

**Composition.**

    g0 = g_q |Z(100 kHz)|,    fp = the -3 dB frequency of |Z(f)| against |Z(100 kHz)|
    (interpolated linearly in dB against log f),
    c3 = c_q + c_t g_q^2,     sn = the TIA run's density,    vocm = the TIA run's output
    common mode (narrow).

`cg_blocks_db` = 20 log10(g_q |Z(1 MHz)|) is the blocks' conversion gain at 1 MHz; the model
with one pole reads it within the pole's misfit (hundredths of a dB at tt).

What the composition leaves out, and the model_gain row and the transistor two-tone
(doc/two_tone.md) therefore test: the TIA's finite input impedance seen by the quad (a virtual
ground here), the LO-rate currents at the TIA's input (here into CIN alone), the quad's IF
voltage on its own sources, and any interaction between the quad's and the TIA's
nonlinearities beyond the sum of their cubic terms. The model has no mode-change transient,
no output impedance, and noise that is white before the pole.

## 15. The quadrature pair

livmix_iq (netlist/livmix_iq.spice) has two channels, I and Q, on one RF balun and one rbias, and
an LO path: the LO2 generator (4.88 GHz, section 1's generator, 300 mV peak differential EMF)
into the LO2 balun (1:ratio as netlist/balun.spice states, Q = 10 at 4.88 GHz, centre tap vbi),
div2 and lodrv into the quads' drains. f_LO = f_LO2 / 2. By the divider's topology (master = I,
slave = Q) the Q drains' LO lags the I drains' by 90 deg; so for RF above the LO the Q channel's
IF leads the I channel's by 90 deg, and for RF below it lags.

**Phasors.** For a record x(t) and a frequency f, the phasor X is the complex amplitude of the
tone fit of section 2 over whole periods in the window, with x(t) = Re{X e^{j 2 pi f t}}
(livmix_meas/fourier.py). I and Q are the phasors at the IF of ifi_p - ifi_n and ifq_p - ifq_n.

**Conversion gain of each channel.** cg_i_db = 20 log10(|I| / V_EMF) and cg_q_db likewise,
from the wanted run (below); cg_iq_db is the lower of the two. Each record passes section 2's
settling check on both IF pairs, or no figure is printed.

**Image rejection (irr_db), signed.** Two transients of livmix_iq, each with one RF tone of
2 mV EMF: the wanted tone at f_LO + 1 MHz and the image at f_LO - 1 MHz. The next stage combines
the channels as z(t) = I(t) + j Q(t) and keeps the component where the wanted tone lands; with
Q leading I that component has amplitude |I - jQ| / 2. Then

    irr_db = 20 log10( |I_w - j Q_w| / |I_i - j Q_i| )   (w: wanted run, i: image run),

negative when the image is favoured (the Q drains' LO crossed, for one). One tone cannot give
this figure: the image sees the sum of the LO's and the IF paths' phase errors, the wanted tone
their difference. Hand check: with e the Q/I amplitude ratio and t the phase error, the same in
both runs, IRR = (1 + 2 e cos t + e^2) / (1 - 2 e cos t + e^2); e = 1.0593 (0.5 dB) and
t = 2 deg give 29.5 dB. The kept component of each run must exceed the record's resolution:
the larger of its change between the two halves of the window and 1e-6 of the channel
amplitude. Where the image run's component is below it (a null deeper than the record can
tell, as in a circuit without mismatch), irr_db is the lower bound 20 log10(|I_w - j Q_w| /
resolution) and the measurement's note says so; where the wanted run's is below it, no
figure (a bound there would read high). Each channel alone converts both tones alike: its gain
in the image run must lie within 1 dB of its gain in the wanted run, or there is no figure (a
wrong generator level would otherwise read as rejection).

**Power of the pair (power_mw).** Mean supply current times vdd over the window of the wanted
run (narrow mode), IREF included (section 5).

**LO at the drains** (livmix_meas/lo.py). From the drain voltages of quad I (loi_p, loi_n) and
quad Q (loq_p, loq_n) over the largest whole number of LO periods in the window:
- lo_amp_mv: the differential peak at f_LO of loi_p - loi_n and of loq_p - loq_n, printed for
  each drain pair and record (every value is judged), with the least and greatest as
  lo_amp_min_mv and lo_amp_max_mv;
- lo_phase_err_deg: wrap(phi_I - phi_Q - 90 deg) into (-180, 180], positive when Q lags I by
  more than 90 deg; with loq_p and loq_n crossed it reads about 180;
- lo_amp_err_db: 20 log10(A_Q / A_I);
- lo_dc_mv: the largest distance of a drain's mean voltage from vcm's mean; lo_dc_iq_mv: the
  spread (largest less smallest) of the four drains' mean voltages.
Over several records (LO2 frequencies and levels) the worst is taken: the signed phase and
amplitude errors of largest magnitude (the positive one where two are equal and opposite), the
largest DC figures. The window holds M = floor(f_LO (t1 - t0)) whole periods from t0; the
halves of the settling check are its first and last floor(M/2) periods; the record needs at
least 50 samples an LO period. The record
is settled when the phase error and amplitudes over the two halves of the window agree within
0.5 deg and 1 % and the DCs within 1 mV; otherwise no figure.

**Lock time (lock_ns).** The LO path from power-up with LO2 silent; the LO2 generator starts at
t_on. lock_ns is the time from t_on to the earliest rising zero crossing of d_I = loi_p - loi_n
after which, to the end of the record, every interval between rising crossings of d_I is within
2 % of 1/f_LO, every rising crossing of d_Q = loq_p - loq_n follows the one of d_I before it by a
quarter period within 5 % of the period (Q 90 deg behind I, in either of the two start states),
d_Q has exactly one rising crossing in each period, and d_I and d_Q swing at least 0.1 V peak
to peak in each period; at least 20 LO periods must follow, or the divider did not lock within
the record. A divider that free-runs within 2 % of f_LO with Q in quadrature cannot be told
from a locked one by this rule.

### 15.1 conv_iq (command)

Rows func_iq_tt (cg_iq_db), irr_tt (irr_db), power_iq (power_mw), at tt. benches/conv_iq.py
writes benches/conv_iq.sp twice (wanted and image RF frequency) and runs both side by side, one
ngspice thread each: livmix_iq in narrow mode with its baluns, both IF pairs under the
next-stage load, a transient of 1.8 us at steps of at most 12.5 ps (16 a period of LO2); the
window is 0.8 to 1.8 us as in section 2.

### 15.2 lo_iq

Rows lo_amp, lo_amp_iq, lo_phase, lo_dc, lo_dc_iq at tt, ss_cold and ff_hot, each at -20 and
85 C (ss_cold and ss_hot differ only in the temperature that these rows set), and
lo_phase_mismatch, lo_dc_mismatch, lo_dc_iq_mismatch and lo_amp_iq_mismatch (the same eight
samples at tt). rbias, div2, lodrv and both quads, the RF generator off;
each quad's sources loaded as the TIA loads them (the kit's RF1 from each source to a follower of
vref, CIN 1.5 pF a side, 0 V across the pair). Four transients of 480 ns from the operating point
at steps of at most 7.5 ps: LO2 at 4.70, 4.88 and 5.06 GHz with 300 mV EMF and at 4.88 GHz with
150 mV; the window is 400 to 480 ns (VG follows the LO-on sources through rbias's VS copy loop
with a time constant of about 100 ns).

### 15.3 div_start

Row lock (tt, ss_cold and ff_hot at -20 and 85 C). The lo_iq circuit from power-up: vdd ramps 0 to vdd in 1 us, LO2 starts at
t_on = 2 us; the record ends at 2.04 us; steps of at most 10 ps throughout (with longer steps
the integration damps the divider's free-running before the LO comes).

