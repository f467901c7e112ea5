# Datasheet curves

The main curves of the livmix datasheet: conversion gain against IF frequency in both modes,
the narrow-mode noise figure against IF frequency, the narrow-mode conversion gain against LO
amplitude, and the recovery from a mode switch.

**Run.** `make -C sweep datasheet` (recorded, not in CI) on commit c8b6f42 (a clean tree for
every file that defines the circuit and these runs: the four-finger replica, the TIA with RCF,
its diode and cross-coupled common-mode load and RDE 16 kohm), 8.0 min wall time on 8 cores with
three ngspice runs at once, one thread each, while `make corners` ran its three beside them (the
run times below are each run's wall time, tools/bench_times.py). It runs the decks
of sweep/datasheet.toml (which includes signoff/livmix.toml) and the project's mode_switch bench
through `signoff sim` at tt (1.8 V, 27 C), without mismatch, into build/signoff/datasheet_*; then
tools/plot_datasheet.py (the generator of the four PNGs) reads the run folders, draws the plots
and prints the tables below. **Circuit:** the whole circuit with the extracted quad and TIA
(capacitance only; the TIA's fingers merged back into its devices), rbias and buf as xschem
schematics with their estimated wire loads, the lumped baluns, Gear integration, steps of at most
25 ps: what signoff sim runs with signoff/livmix.toml. Not the model. Every figure follows
doc/measurements.md through livmix_meas; each plot names its run in its footer.

## 1. Conversion gain against IF frequency

Deck sweep/ds_cg_if.sp: sixteen RF tones at LO + f_i, 0.25 mV peak differential EMF each, in
series on each side behind 50 ohm (as bw_wide, doc/measurements.md section 3), and one joint fit
of DC and all sixteen IF tones over the window; CG_i = 20 log10(A_i / 0.25 mV). Three runs:

| run | mode | IF tones | window | run length |
|---|---|---|---|---|
| `--at wide=0,1` | narrow and wide | 1, 3, 5, ..., 31 MHz | 0.8 to 1.8 us | 1.8 us (1.5 min each) |
| `--at grid=1` | narrow | 0.25, 0.5, ..., 4 MHz | 0.8 to 4.8 us | 4.8 us (3.5 min) |

The odd-MHz grid is the CI bench's: a 1 us window holds whole periods of every tone. Narrow mode's
pole (hand estimate from the TIA's feedback, 3.7 kohm || 17.1 pF, 2.5 MHz) falls between 1 and
3 MHz, where that grid has no point, so narrow mode has a second run on a 0.25 MHz grid, which
needs a 4 us window (a 0.2 MHz grid would need 5 us). The narrow curve takes that run up to
4 MHz and the odd-MHz run above. Settling: the odd-MHz runs pass section 2's check on the 1 MHz
tone and the output common mode. The 4 us window's halves (2 us) cannot resolve tones 0.25 MHz
apart, and a fit that takes the other fifteen tones off first cannot see a drift of the 1 MHz
tone either (a linear drift's sidebands fall on the grid's neighbouring tones, which absorb it;
tests/unit/test_plot_datasheet.py shows it). So on that run the halves are checked on the output
common mode alone, and its gains at 1 and 3 MHz, the tones the two narrow runs share, must lie
within 0.05 dB of the odd-MHz run's, which passes the whole check: they agree within 0.001 dB.
(A first version of tools/plot_datasheet.py fitted the 1 MHz tone in each half after taking the
others off; the plots and tables here are unchanged by the fix.)

The -3 dB frequency is section 3's interpolation against a reference tone: wide mode against
1 MHz, as the bw_wide bench; narrow mode against its
lowest tone, 0.25 MHz (a 2.5 MHz single pole is 0.04 dB down there), and, for comparison with
the wide figure, against 1 MHz.

| mode | CG at the reference | -3 dB frequency | CG at 1 MHz | CG at 10 MHz |
|---|---|---|---|---|
| narrow | 19.06 dB at 0.25 MHz | 2.12 MHz | 18.21 dB | 7.30 dB |
| narrow, against 1 MHz | 18.21 dB at 1 MHz | 2.55 MHz | | |
| wide, against 1 MHz (as bw_wide) | 13.64 dB at 1 MHz | 15.08 MHz | 13.64 dB | 12.04 dB |

Against the hand estimates: narrow 2.12 MHz for 2.5 MHz; wide 15.08 MHz for the ideal
1.85 kohm || 4.62 pF pole at 18.6 MHz, the rest from the TIA's finite loop gain at 15 MHz and the
buffers under the next-stage load. The narrow pole moved from 2.35 MHz (commit 64ae075) to
2.12 MHz and the gain at 10 MHz rose 1 dB: RCF, 1 kohm in series with Cf2 (the narrow
differential loop's compensation), makes the Cf2 branch 1 kohm + 1/(j w Cf2), which adds a zero at
12.7 MHz to the feedback network and lowers the pole (a second-order response, not one pole).
The narrow gain at 1 MHz, 18.21 dB, is conv_narrow's at tt with one 2 mV tone within a few
hundredths of a dB (README): sixteen tones of 0.25 mV are as small-signal as the bench's one
(15 mV peak-to-peak at the narrow output, 27 mV at the wide).

![conversion gain against IF](ds_cg_vs_if.png)

## 2. Noise figure against IF frequency, narrow mode

Deck sweep/ds_nf_if.sp: the estimate of doc/measurements.md section 4 (as benches/noise_narrow.sp),
with the IF .noise swept from 0.1 to 20 MHz, 10 points a decade, at each of the 8 frozen LO
phases (1.2 min in all): a 1.8 us transient as conv_narrow gives A_LO (0.286 V
differential peak on the drains); after `reset`, the RF network's .noise at 2.441 GHz gives
F_RF = 1.413 (1.50 dB) at 27 C; S(f) is the mean over the 8 phases of the differential output
density, and

    NF_SSB(f) = 10 log10(F_RF + S(f) / (2 G(f)^2 4 k T0 Rs)) + 3.01 dB,  Rs = 100 ohm, T0 = 290 K.

**G(f)** is the narrow conversion gain of section 1's two runs, interpolated linearly in dB against
log f between their tones and held at its 0.25 MHz value below 0.25 MHz (0.1 to 0.25 MHz, where a
2.5 MHz pole moves the gain by less than 0.05 dB). At 1 MHz it is 18.21 dB, the same as the deck's
own 2 mV transient, and the NF there is 16.00 dB (15.81 dB on commit 64ae075's circuit: the TIA's
new common-mode load, diodes and cross-coupled pairs on n1, adds its channel noise).

| IF (MHz) | 0.1 | 0.3 | 1 | 3 | 10 | 20 |
|---|---|---|---|---|---|---|
| NF_SSB (dB) | 19.32 | 17.11 | 16.00 | 15.85 | 16.80 | 17.60 |
| G(f) used (dB) | 19.06 | 19.01 | 18.21 | 14.34 | 7.30 | 4.46 |

Reading: the minimum, 15.85 dB, lies near 3 MHz. Below 1 MHz the flicker noise rises (the TIA
pair's corner is near 130 kHz by its schematic note; the quad's flicker noise enters each frozen
LO state as at DC, so this end is conservative). Above the narrow pole the signal gain falls as
1/(f Cf) while the TIA's input noise voltage still reaches the output through the noise gain
1 + Cin/Cf, so the input-referred noise rises with f. The noise figure stays below the 28 dB
limit (and the 23 dB stretch) over 0.1 to 20 MHz; the limit itself is stated at 1 MHz only.

![noise figure against IF](ds_nf_vs_if.png)

## 3. Conversion gain against LO amplitude, narrow mode

Deck sweep/ds_cg_lo.sp: conv_narrow (RF 2 mV at LO + 1 MHz) with the LO generator's peak
differential EMF at 0.1, 0.2, 0.3 (the test condition), 0.45 and 0.6 V, one run a level
(`--at a_lo=...`, three at once, 1.1 to 1.2 min each); the post step `livmix_meas conv`, as the
conv_narrow bench's, gives each gain with its settling check (all five settled).

| LO EMF (mV pk diff) | 100 | 200 | 300 | 450 | 600 |
|---|---|---|---|---|---|
| CG (dB) | 10.64 | 15.99 | 18.21 | 19.69 | 20.52 |

Reading: from 100 to 200 mV the gain rises 5.35 dB, close to the 6.02 dB of a conversion
proportional to the LO amplitude (small LO: the quad's conductance follows the drain swing
linearly through kappa); above the 300 mV test condition it rises 1.5 dB for the next 3.5 dB of
LO and 0.8 dB for the 2.5 dB after, as the LO swing on the drains becomes large against the
quad's overdrive and the switching saturates. The nominal sits on the knee: 3 dB less LO (to
212 mV) costs about 2 dB of gain, 3.5 dB more gains 1.5 dB.

![conversion gain against LO amplitude](ds_cg_vs_lo.png)

## 4. Mode switch

The project's mode_switch bench (benches/mode_switch.sp, doc/measurements.md section 12) through
`signoff sim signoff/livmix.toml mode_switch --corner tt --samples 0 -j 2 --out
build/signoff/datasheet_mode_switch`: RF 2 mV at LO + 10 MHz, the mode pad stepping at 0.8 us
in 2 ns, each direction its own run (1.3 min each). The plot shows ifp - ifn, the IF
amplitude A(t) and the output common mode C(t), each over the window of one IF period (0.1 us)
ending at t, and `livmix_meas modesw`'s recovery time (dotted).

| direction | recover_us | IF amplitude before / settled (mV) | output CM before / settled (mV) |
|---|---|---|---|
| narrow to wide | 0.375 | 4.628 / 8.020 | 703.2 / 703.9 |
| wide to narrow | 0.395 | 8.021 / 4.628 | 703.7 / 703.2 |

Reading: both directions meet the project row's 0.75 us. The IF amplitude reaches its new value
within about 0.2 us; the recovery is set by the output common mode, which swings about 30 mV
down then 25 mV up from narrow to wide, and 55 mV up then 25 mV down from wide to narrow, as the
TIA's mode switches change its feedback network and output-stage current at once, and the CMFB
pulls it back within 1 % in about 0.4 us (0.5 us on commit 64ae075's circuit: the smaller RDE
gives the CMFB's fast path more than twice the gain).
The IF amplitude at 10 MHz doubles from narrow to wide (the narrow pole is below 10 MHz).

![mode switch](ds_mode_switch.png)
