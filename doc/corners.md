# Crossed corners

The locked corners of signoff/livmix.limits.toml (tt 1.8 V 27 C; ss 1.62 V -20 C and 85 C with
res/cap high; ff 1.98 V 85 C with res/cap low) tie supply and temperature to the process. The
specification's ranges (supply 1.62 to 1.98 V, temperature -20 to 85 C) also allow the
crossings below. Each block's shortest bench was run once at each of them, outside CI. The
locked corners are not changed.

The first run was on commit c1f8d6b's circuit and the second, after the TIA's first stage was
mended, on commit fdad2af's: in both the TIA, rbias and buf are
schematics (xschem leaves with their estimated wire loads) and the quad is its extracted layout
(build/layout/quad.gds, capacitance only), as signoff/livmix.toml gives it; quad_lo is the
extracted quad alone (signoff/quad.toml). Single runs, no mismatch (`--samples 0`). The third
run (commit 7af951e) and the fourth (commit c8b6f42, the latest: every crossed corner holds) are
on the drawn TIA's merged extraction; their sections are at the end.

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

## First run (commit c1f8d6b): two failures

Phase margins are the least of the bench's two temperatures (-20 and 85 C) at each corner and of
its two frozen LO phases (and, for pm_vcm and pm_vs, both modes); settle_us the greater of the two
temperatures. "none" is a run that printed no figure. **Bold** misses its limit.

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

Units: deg, us, dB. (a) The TIA's differential loop had no gain with the LO frozen at its peak
(`|T| < 1 at the lowest frequency 1000 Hz`). (b) The wide CMFB loop's return ratio at lo90 had a
right-half-plane pole pair (below).

Cause of cg_narrow at fs_hot and ff_lv_hot and of (a), read from DC operating points of the loop
bench's circuit at the lo0 state (one-off ngspice `op` runs of the bench's deck with its .control
replaced, not committed): the TIA's pfet_01v8_lvt input pair fell out of saturation.

| corner, temp | VS (TIA input) | tail | n1 (pair drain) | M1 VSG | M1 VSD | M1 Vdsat | M1 gm / gds |
|---|---|---|---|---|---|---|---|
| fs, 1.8 V, 85 C | 0.527 V | 0.790 V | 0.723 V | 0.263 V | 0.066 V | 0.163 V | 1.15 / 1.49 mS |
| ff, 1.62 V, 85 C | 0.467 V | 0.761 V | 0.675 V | 0.294 V | 0.086 V | 0.139 V | 1.33 / 0.93 mS |
| sf, 1.8 V, 85 C (passes) | 0.531 V | 1.023 V | 0.666 V | 0.491 V | 0.357 V | 0.104 V | 1.85 / 0.11 mS |

The tail sits one VSG above the inputs; the pair's drains (n1) one VGS of the nfet_01v8 driver M5
above ground. A fast, hot lvt PMOS needs only 0.26 to 0.29 V of VSG, so the tail came down below
the drains plus Vdsat; at fs the slow NMOS also raised n1, at ff the 1.62 V supply lowered VS.
The locked ff_hot corner (1.98 V, VS about 0.62 V) and the locked corners' lack of fs skew hid it.

Mend (in the circuit, commit fdad2af; doc/failures.md): the pair's body at vdd (the body effect
lifts VSG, and the tail, by about 0.1 V) and the drivers M5/M6 (M5w/M6w) as nfet_01v8_lvt (n1
about 0.1 V lower). Pair VSD at the DC operating point (LO off), dev `op` runs: 0.31 V at fs
1.8 V 85 C, 0.34 V at ff 1.62 V 85 C; MT1 keeps VSD 0.40 V at ss 1.62 V -20 C. The two failing
cases stay covered as they were found: they are crossed corners, rerun by `make corners`.

## Second run (commit fdad2af): figures against their limits

The same commands (`make corners`, log in build/corners_run.log), on the mended TIA.

| corner | pm_narrow | pm_wide | pm_cm_narrow | pm_cm_wide | pm_vcm | pm_vs | startup | kappa | cg_narrow | quad_lo_rej |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | <= 10 us | <= 0.5 dB | >= 12 dB | >= 60 dB |
| ss_hv_cold | 73.8 | 75.4 | 68.6 | 65.8 | 79.8 | 64.3 | 0.83 | 0.100 | 20.18 | 89.71 |
| ff_lv_hot | 62.5 | 71.9 | 62.9 | 61.1 | 81.2 | 59.2 | 0.53 | 0.119 | 15.53 | 91.48 |
| ss_rclow_hot | 66.0 (85 C; -20 C see (b)) | 74.6 (85 C) | 60.3 (85 C) | 59.2 (85 C); **none at -20 C** (b) | 81.2 (85 C) | 61.1 | 1.23 | 0.025 | 15.64 | 90.19 |
| ff_rchigh_cold | 69.5 | 68.1 | 68.4 | 68.3 | 82.2 | 62.4 | 0.91 | 0.131 | 19.84 | 91.02 |
| sf_cold | 69.9 | 76.5 | 60.7 | 57.7 | 79.6 | 62.6 | 0.65 | 0.024 | 19.59 | 91.36 |
| sf_hot | 69.9 | 76.5 | 60.7 | 57.7 | 79.6 | 62.6 | 0.65 | 0.004 | 17.24 | 91.56 |
| fs_cold | 70.4 | 75.8 | 65.8 | 65.7 | 81.8 | 61.5 | 0.83 | 0.007 | 18.93 | 89.57 |
| fs_hot | 70.4 | 75.8 | 65.8 | 65.7 | 81.8 | 61.5 | 0.83 | 0.017 | 16.61 | 90.07 |

At ss_rclow_hot -20 C the loop bench's post failed on pm_cm_wide alone and so printed no figure
for that temperature's other loops either (its log shows pm_dm_narrow 69.5, pm_dm_wide 77.9,
pm_cm_narrow 54.7, pm_vcm 80.2 and pm_vs 61.2 deg there).

(b) build/signoff/corners_loop/spec/loop/ss_rclow_hot_temp_-20/post.log: `loop_cm_wide_lo90.txt:
phase margin 412.5 deg at 8.23147e+06 Hz lies outside (-180, 180]`. As in the first run, the wide
CMFB loop's return ratio with the LO frozen at its zero crossing has a sharp peak near 2 MHz
through which its phase turns +180 degrees: a right-half-plane pole pair of T, i.e. the circuit
with the CMFB cut is unstable there; read modulo 360 the margin is 52.5 degrees. The closed loop
was then run at that corner and temperature: `signoff sim sweep/corners.toml conv_wide --corner
ss_rclow_hot --at temp=-20 --samples 0` settles (both halves of the window agree) with 12.85 dB
of wide conversion gain and a VCM shift of 1.2 mV. That is evidence of a stable closed loop, not
a margin: the row stays open at this crossed corner (signoff/pending, crossed_ss_rclow_cold).

## What holds

Every other figure at every crossed corner meets its limit on the mended circuit: narrow gain
15.53 dB or more (ff_lv_hot), phase margins 57.7 deg or more where they can be read (sf,
-20 C, wide CMFB), start-up 1.23 us or less, kappa penalty 0.131 dB or less, and LO rejection
89.57 dB or more. The locked corners' figures on the same circuit are those of the CI run that
README names.

## Third run (commit 7af951e): the drawn TIA with MCB

The same commands at -j 8 (`make corners` runs them at -j 3), on commit 7af951e: the TIA is now
its merged extraction (signoff/livmix.toml's layout key, which sweep/corners.toml includes), with
MCB, pbt's bypass; the quad is extracted, rbias and buf are schematics. Each figure as in the
tables above: the least of -20 and 85 C (the greatest for start-up).

| corner | pm_narrow | pm_wide | pm_cm_narrow | pm_cm_wide | pm_vcm | pm_vs | startup | kappa | cg_narrow | quad_lo_rej |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | <= 10 us | <= 0.5 dB | >= 12 dB | >= 60 dB |
| ss_hv_cold | 65.9 | 69.4 | 85.0 | 77.6 | 85.3 | 64.3 | 6.55 | 0.102 | 20.16 | 89.71 |
| ff_lv_hot | 53.6 | 61.0 | 63.6 | 66.4 | 86.2 | 59.2 | 3.09 | 0.119 | 15.54 | 91.48 |
| ss_rclow_hot | 61.1 | 67.1 | **47.3** (-20 C) | 59.7 (85 C); **none at -20 C** (c) | 85.3 | 61.1 | 4.64 | 0.027 | 15.65 | 90.19 |
| ff_rchigh_cold | 58.4 | 60.5 | 85.2 | 79.5 | 87.4 | 62.4 | 4.45 | 0.132 | 19.83 | 91.02 |
| sf_cold | 62.9 | 68.2 | 68.8 | 67.7 | 85.5 | 62.6 | 6.74 | 0.025 | 19.58 | 91.36 |
| sf_hot | 62.9 | 68.2 | 68.8 | 67.7 | 85.5 | 62.6 | 6.74 | 0.005 | 17.22 | 91.56 |
| fs_cold | 61.3 | 66.6 | 81.2 | 76.3 | 86.6 | 61.4 | 3.02 | 0.008 | 18.93 | 89.57 |
| fs_hot | 61.3 | 66.6 | 81.2 | 76.3 | 86.6 | 61.4 | 3.02 | 0.017 | 16.61 | 90.07 |

Against the second run (schematic TIA), the drawn TIA costs the differential loops up to 9 deg
(ff_lv_hot narrow 53.6), start-up is slower (6.74 us at worst: pbt settles through RBT with
MCB on it) and the common-mode loops gain where MCB holds pbt.

(c) ss_rclow_hot at -20 C: the narrow common-mode loop reads 47.3 deg at lo90 (73.9 at lo0; its
crossover 13.7 MHz, against 6 to 8 MHz at the locked corners, since the CMFB's gain goes with
1/RDE and its integrator with the Miller capacitors, both low here), and the wide one has no
readable margin at lo90 (416.7 deg, a right-half-plane pole pair in the loop-cut circuit; 78.4
deg at lo0). Plain-ngspice reruns of that run's deck (its run.sp and cells.spice, netlist edits
only): RDE 1.5 times longer reads narrow 57.5 deg but wide still none; 20 pF more on pbt (ideal)
reads neither (48.4 deg narrow); both together 59.2 deg narrow, wide none. The wide case is thus
not the pbt return that MCB closed at the locked corners. It stays in signoff/pending
(crossed_ss_rclow_cold) with these figures.

## Fourth run (commit c8b6f42): every crossed corner holds

`make corners` (the commands above, -j 3 each) on commit c8b6f42, 10.0 min wall time on 8 cores
with the datasheet's curves running beside it: the four-finger replica with its VS copy loop's
second zero and the degenerated, filtered reference mirror (rbias); the TIA with RCF in series
with Cf2, the common-mode load of lvt diodes and cross-coupled pairs on n1 and RDE 16 kohm,
drawn and extracted; the kappa bench on a copy of the quad's own W 12 nf 6 device. Quad and TIA
extracted, rbias and buf schematics. Each figure as in the tables above: the least of -20 and
85 C (the greatest for start-up).

| corner | pm_narrow | pm_wide | pm_cm_narrow | pm_cm_wide | pm_vcm | pm_vs | startup | kappa | cg_narrow | quad_lo_rej |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | >= 50 deg | <= 10 us | <= 0.5 dB | >= 12 dB | >= 60 dB |
| ss_hv_cold | 71.0 | 67.0 | 104.8 | 95.3 | 84.6 | 93.9 | 5.38 | 0.109 | 19.71 | 89.71 |
| ff_lv_hot | 62.0 | 61.8 | 101.5 | 86.9 | 85.6 | 71.1 | 2.44 | 0.136 | 15.63 | 91.48 |
| ss_rclow_hot | 66.3 | 65.1 | 96.3 (98.3 at -20 C) | 81.4 (84.2 at -20 C) | 84.5 | 73.6 | 3.88 | 0.032 | 15.46 | 90.19 |
| ff_rchigh_cold | 66.9 | 62.3 | 104.6 | 97.7 | 86.5 | 91.5 | 3.43 | 0.167 | 19.88 | 91.02 |
| sf_cold | 71.6 | 69.2 | 100.1 | 88.6 | 83.7 | 87.3 | 5.71 | 0.010 | 19.74 | 91.36 |
| sf_hot | 71.6 | 69.2 | 100.1 | 88.6 | 83.7 | 87.3 | 5.71 | 0.001 | 17.20 | 91.56 |
| fs_cold | 65.8 | 64.0 | 100.5 | 95.8 | 86.5 | 76.1 | 2.43 | 0.002 | 18.48 | 89.57 |
| fs_hot | 65.8 | 64.0 | 100.5 | 95.8 | 86.5 | 76.1 | 2.43 | 0.011 | 16.19 | 90.07 |

Every loop reads at both LO phases at every crossed corner. At ss 1.62 V, res/cap low, -20 C,
the case that stayed open after the third run, the narrow common-mode loop reads 98.3 deg (47.3
before) and the wide one 84.2 deg (none before). The cause of the wide case was the loop-cut
circuit's right-half-plane pole pair: with the CMFB cut, the TIA's input common mode reached its
output common mode with a gain above one (through the tail's output conductance and its coupling
into pbt), so the TIA's common-mode input was a negative conductance that the quad put on VCM,
against the sink-only VCM driver (doc/failures.md, section tia). The diode and cross-coupled
common-mode load (0.15 mS a side, none differential) brings that gain to about one, and RDE
16 kohm halves the common-mode offset that the CMFB's slow path leaves under mismatch (which had
starved the VCM driver in two mismatch samples at ff_hot -20 C). The narrow common-mode margin
rose with the same two changes; which of them moved it was not split. The narrow differential
loop is 62.0 deg or more (53.6 in the third run) with RCF. No row is open at a crossed corner:
signoff/pending's crossed_ss_rclow_cold is closed by this run.
