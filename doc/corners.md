# Crossed corners

The locked corners of signoff/livmix.limits.toml (tt 1.8 V 27 C; ss 1.62 V -20 C and 85 C with
res/cap high; ff 1.98 V 85 C with res/cap low) tie supply and temperature to the process. The
specification's ranges (supply 1.62 to 1.98 V, temperature -20 to 85 C) also allow the
crossings below. Each block's shortest bench was run once at each of them, outside CI. The
locked corners are not changed.

All figures are from `signoff sim` on commit c1f8d6b's circuit: the TIA, rbias and buf are
schematics (xschem leaves with their estimated wire loads) and the quad is its extracted layout
(build/layout/quad.gds, capacitance only), as signoff/livmix.toml gives it; quad_lo is the
extracted quad alone (signoff/quad.toml). Single runs, no mismatch (`--samples 0`).

## The eight corners

sweep/corners.toml includes signoff/livmix.toml and adds them; sweep/corners_quad.toml does the
same for signoff/quad.toml. sky130 sets res and cap both low or both high, so a typical res/cap
cannot be written. For sf and fs they are left unset, and the runs then include the kit's
typical resistors and capacitors (parameters_res_nom.spice, parameters_cap_nom.spice and
rescap/res_typical__cap_typical.spice, as each run.sp shows).

| name | process | vdd | temp | res/cap | why |
|---|---|---|---|---|---|
| ss_hv_cold | ss | 1.98 V | -20 C | high | slow devices with the most supply |
| ff_lv_hot | ff | 1.62 V | 85 C | low | fast devices with the least supply (least headroom above VS) |
| ss_rclow_hot | ss | 1.62 V | 85 C | low | Rf and Cf low against slow transistors |
| ff_rchigh_cold | ff | 1.98 V | -20 C | high | Rf and Cf high against fast transistors |
| sf_cold | sf | 1.8 V | -20 C | unset | skewed NMOS/PMOS |
| sf_hot | sf | 1.8 V | 85 C | unset | |
| fs_cold | fs | 1.8 V | -20 C | unset | |
| fs_hot | fs | 1.8 V | 85 C | unset | |

In this kit's models, fs slows nfet_01v8 (vth0 +27 mV, u0 -5 %) and speeds up pfet_01v8_lvt
(vth0 +0.155 V on a negative threshold, so |Vth| 155 mV lower, u0 +10 %); sf does the opposite
(parameters_fet_fs.spice, parameters_fet_sf.spice under libs.tech/combined/continuous).

The loop and startup rows carry `at = {temp = [-20, 85]}`, so their benches run at both -20 and
85 C at every corner, whatever the corner's own temperature: sf_cold and sf_hot (and fs_cold and
fs_hot) give the same loop and startup runs, figure for figure. The corner's temperature counts
for kappa, conv_narrow and quad_lo.

## Commands

From the project's root, after `make netlists layout`; `make corners` reruns all five (about
25 min at -j 3; it is not part of CI):

    signoff sim sweep/corners.toml loop --corner ss_hv_cold,ff_lv_hot,ss_rclow_hot,ff_rchigh_cold,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 3 --out build/signoff/corners_loop
    signoff sim sweep/corners.toml startup --corner (the same eight) --samples 0 -j 3 --out build/signoff/corners_startup
    signoff sim sweep/corners.toml kappa --corner (the same eight) --samples 0 -j 3 --out build/signoff/corners_kappa
    signoff sim sweep/corners.toml conv_narrow --corner (the same eight) --samples 0 -j 3 --out build/signoff/corners_conv_narrow
    signoff sim sweep/corners_quad.toml quad_lo --corner (the same eight) --samples 0 -j 3 --out build/signoff/corners_quad_lo

The locked corners, rerun on the same commit for the comparison:

    signoff sim signoff/livmix.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/signoff/locked_BENCH
        (BENCH = loop, startup, kappa, conv_narrow, one run each)
    signoff sim signoff/quad.toml quad_lo --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/signoff/locked_quad_lo

## Figures against their limits

Phase margins are the least of the bench's two temperatures (-20 and 85 C) at each corner, and of
its two frozen LO phases (and, for pm_vcm and pm_vs, both modes); settle_us is the greater of the
two temperatures. "none" is a run that printed no figure; the reason follows the table.
**Bold** misses its limit.

| corner | pm_narrow | pm_wide | pm_cm_narrow | pm_cm_wide | pm_vcm | pm_vs | startup | kappa | cg_narrow | quad_lo_rej |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | <= 10 us | <= 0.5 dB | >= 12 dB | >= 60 dB |
| ss_hv_cold | 74.5 | 64.3 | 77.9 | 73.1 | 81.7 | 65.7 | 1.32 | 0.156 | 20.12 | 89.71 |
| ff_lv_hot | 64.3 (-20 C); **none at 85 C** (a) | 66.0 (-20 C); **none at 85 C** (a) | 63.2 | 69.1 | 83.0 | 61.3 | 0.81 | 0.108 | **9.89** | 91.48 |
| ss_rclow_hot | 69.4 | 67.7 | 69.3 | 64.3 (85 C); **none at -20 C** (b) | 81.0 | 63.0 | 1.17 | 0.030 | 14.78 | 90.19 |
| ff_rchigh_cold | 70.9 | 61.0 | 77.2 | 78.7 | 84.6 | 63.9 | 1.01 | 0.069 | 19.72 | 91.02 |
| sf_cold | 69.9 | 65.2 | 75.7 | 65.6 | 81.7 | 64.2 | 1.30 | 0.042 | 19.54 | 91.36 |
| sf_hot | 69.9 | 65.2 | 75.7 | 65.6 | 81.7 | 64.2 | 1.30 | 0.008 | 17.08 | 91.56 |
| fs_cold | 75.5 (-20 C); **none at 85 C** (a) | 76.0 (-20 C); **none at 85 C** (a) | 60.8 | 70.8 | 83.3 | 63.4 | 0.90 | 0.001 | 17.46 | 89.57 |
| fs_hot | 75.5 (-20 C); **none at 85 C** (a) | 76.0 (-20 C); **none at 85 C** (a) | 60.8 | 70.8 | 83.3 | 63.4 | 0.90 | 0.009 | **7.67** | 90.07 |

Units: deg, us, dB. Every figure at each temperature is in build/signoff/corners_BENCH/spec/
(run folders CORNER_temp_T for loop and startup), and in the lines each command prints.

(a) build/signoff/corners_loop/spec/loop/{ff_lv_hot,fs_cold,fs_hot}_temp_85/post.log:
`loop_dm_narrow_lo0.txt: |T| = 0.7027 < 1 at the lowest frequency 1000 Hz: no loop gain to
cross` (ff_lv_hot; wide 0.9309; fs at 85 C 0.3911 narrow, 0.5355 wide). The TIA's differential
loop has no gain with the LO frozen at its peak (lo0). The cause is the one that takes the
narrow gain at ff_lv_hot and fs_hot, below.

(b) build/signoff/corners_loop/spec/loop/ss_rclow_hot_temp_-20/post.log: `loop_cm_wide_lo90.txt:
phase margin 416.0 deg at 9.77535e+06 Hz lies outside (-180, 180]: the unwrapped phase rose
above +180 deg (a resonance in the loop)`. The wide CMFB loop with the LO frozen at its zero
crossing (lo90) has a sharp peak of |T| at 2.29 MHz (|T| = 275 against about 20 beside it).
Through that peak the phase of T turns by +180 degrees, not -180. The loop gain then falls
through 1 at 9.8 MHz at 236 degrees, which is 56 degrees of margin if read modulo 360. In the
Nyquist plot T circles -1 twice counter-clockwise, which can only come with a pair of
right-half-plane poles of T: the circuit with the CMFB cut is unstable there, and the closed
loop is stable only if T has exactly those two. livmix_meas loop does not read margins in that
case, so the row has no figure at this corner. The
same corner at lo0 gives 73.4 degrees. At 85 C the same loop (lo90) shows only a mild hump near
1.6 MHz (64.3 degrees). The startup transient at ss_rclow_hot settles in 1.17 us at -20 C in
both modes, with no sign of oscillation. That is not a margin, and this row stays unmeasured
here.

## Worst crossed corner against worst locked corner

Locked figures: the rerun above (same commit, same netlists). Note that the README's table is
from an older commit (a2a0954) with the schematic quad.

| row | limit | worst locked (corner, temp) | worst crossed (corner, temp) | runs with no figure |
|---|---|---|---|---|
| pm_narrow | >= 50 deg | 62.8 (ff_hot, -20 C) | 64.3 (ff_lv_hot, -20 C) | ff_lv_hot, fs_cold, fs_hot at 85 C (a) |
| pm_wide | >= 50 deg | 62.5 (ff_hot, -20 C) | 61.0 (ff_rchigh_cold, -20 C) | ff_lv_hot, fs_cold, fs_hot at 85 C (a) |
| pm_cm_narrow | >= 50 deg | 70.4 (ff_hot, 85 C) | 60.8 (fs_cold and fs_hot, 85 C) | |
| pm_cm_wide | >= 50 deg | 64.5 (ss_cold and ss_hot, -20 C) | 64.3 (ss_rclow_hot, 85 C) | ss_rclow_hot at -20 C (b) |
| pm_vcm | >= 50 deg | 81.8 (ss_cold and ss_hot, -20 C) | 81.0 (ss_rclow_hot, -20 C) | |
| pm_vs | >= 50 deg | 61.0 (ff_hot, -20 C) | 61.3 (ff_lv_hot, -20 C) | |
| startup | <= 10 us | 1.43 (ss_cold and ss_hot, 85 C) | 1.32 (ss_hv_cold, 85 C) | |
| kappa | <= 0.5 dB | 0.129 (ss_cold) | 0.156 (ss_hv_cold) | |
| cg_narrow | >= 12 dB | 14.90 (ff_hot) | **7.67 (fs_hot)**; **9.89 (ff_lv_hot)** | |
| quad_lo_rej | >= 60 dB | 89.71 (ss_cold) | 89.57 (fs_cold) | |

The locked runs at this commit, in the same form as the crossed table:

| corner | pm_narrow | pm_wide | pm_cm_narrow | pm_cm_wide | pm_vcm | pm_vs | startup | kappa | cg_narrow | quad_lo_rej |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 72.2 | 66.4 | 75.1 | 71.8 | 82.5 | 63.8 | 1.07 | 0.003 | 17.99 | 90.50 |
| ss_cold | 77.5 | 66.2 | 75.8 | 64.5 | 81.8 | 66.0 | 1.43 | 0.129 | 19.67 | 89.71 |
| ss_hot | 77.5 | 66.2 | 75.8 | 64.5 | 81.8 | 66.0 | 1.43 | 0.046 | 16.62 | 90.19 |
| ff_hot | 62.8 | 62.5 | 70.4 | 70.4 | 82.8 | 61.0 | 0.70 | 0.084 | 14.90 | 91.48 |

quad_lo's bias follows the supply (VCM = vdd/3, with VGS and VSB fixed), and the quad's only
junction to vdd sits between two ideal sources. The extracted quad has no kit resistors or
capacitors. So its figure depends only on process and temperature: ss_hv_cold repeats ss_cold,
ss_rclow_hot repeats ss_hot and ff_lv_hot repeats ff_hot, to every printed digit.

## What failed

- **cg_narrow misses its 12 dB at two crossed corners: 7.67 dB at fs_hot (fs, 1.8 V, 85 C) and
  9.89 dB at ff_lv_hot (ff, 1.62 V, 85 C).** The other six give 14.78 to 20.12 dB. Both halves
  of the IF agree (fs_hot 4.835/4.834 mV, ff_lv_hot 6.242/6.241 mV; output common mode 0.751 and
  0.775 V), so the result is settled and the circuit is downconverting, but the TIA has too
  little gain. The differential loop's lo0 runs at 85 C (note a) show the same thing.

  Cause, read from DC operating points of the loop bench's circuit at the lo0 state (drains at
  VCM +/- A_LO/2, narrow mode, the TIA input at the LO-on VS). These were one-off ngspice `op`
  runs of the bench's own deck with its .control replaced; they are not committed. The first
  stage's pfet_01v8_lvt input pair (M1/M2) falls out of saturation:

  | corner, temp | VS (TIA input) | tail | n1 (pair drain) | M1 VSG | M1 VSD | M1 Vdsat | M1 gm / gds |
  |---|---|---|---|---|---|---|---|
  | fs, 1.8 V, 85 C | 0.527 V | 0.790 V | 0.723 V | 0.263 V | 0.066 V | 0.163 V | 1.15 / 1.49 mS |
  | ff, 1.62 V, 85 C | 0.467 V | 0.761 V | 0.675 V | 0.294 V | 0.086 V | 0.139 V | 1.33 / 0.93 mS |
  | sf, 1.8 V, 85 C (passes) | 0.531 V | 1.023 V | 0.666 V | 0.491 V | 0.357 V | 0.104 V | 1.85 / 0.11 mS |

  The tail sits one VSG above the inputs, and the inputs sit at VS (about 70 mV below VCM = vdd/3
  with the LO on). The pair's drains (n1) sit one VGS of the nfet_01v8 output device M5 above ground
  (0.67 to 0.72 V). The pair keeps its headroom only if VS + VSG(M1) > VGS(M5) + Vdsat(M1).

  When the lvt PMOS is fast and hot, its |Vth| falls to 0.14 to 0.21 V (0.47 V at sf), so VSG
  falls to 0.26 to 0.29 V, and the tail comes down below the pair's drains plus Vdsat. At fs the
  slow NMOS also raises n1 (M5's Vth 0.63 V against 0.56 V at sf). At ff the 1.62 V supply
  lowers VS (0.47 V). The pair's gds then matches or exceeds its gm, the first stage's gain
  collapses, and the closed-loop transimpedance falls short of Rf.

  The locked ff_hot corner has 1.98 V, which lifts VS to about 0.6 V (vs_on 0.620 V in its kappa
  run), and the locked corners have no fs skew, so none of them shows this. Its 14.90 dB is still
  the lowest locked figure.

  Not mended here (no circuit was changed). The reading points at the TIA's input headroom: the
  input common mode (VS) against the NMOS output device's VGS.
- **pm_cm_wide has no figure at ss_rclow_hot, -20 C** (note b). This is a reading failure, not a
  margin below 50 degrees: the loop gain has a right-half-plane pole pair near 2.3 MHz with the
  CMFB cut. Read modulo 360, the margin is 56 degrees. Whether the closed loop has enough margin
  there is open.
- **pm_narrow and pm_wide have no figure at ff_lv_hot, fs_cold and fs_hot at 85 C** (note a),
  from the same lost first-stage gain as the narrow-gain failure.
- Everything else holds at every crossed corner: phase margins 60.8 deg or more where measured,
  start-up 1.32 us or less, kappa penalty 0.156 dB or less, and LO rejection of the drawn quad
  89.57 dB or more.

signoff sim also printed row func_narrow_tt as missed at fs_hot. That row holds only at tt
(`corners = ["tt"]`), so the crossed corners do not bear on it; its figure is cg_narrow's.
