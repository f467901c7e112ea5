# livmix

livmix is a 2.4 GHz receive downconverter IP for the radio of a body-worn BLE medical patch, in
SKY130 (sky130A, transistor level). It comes as one channel, `livmix`, and as a quadrature pair,
`livmix_iq`, which a low-IF receiver needs: one channel converts the image (LO - 1 MHz) with the
wanted signal's gain, the pair rejects it.

A channel is a double-balanced MOSFET-C quad (four nfet_01v8_lvt at VDS = 0 in a deep n-well; RF
on the gates, LO on the drains) into the virtual ground of a fully differential two-stage Miller
transimpedance amplifier with common-mode feedback; a replica bias holds the quad's gates at the
optimum of kappa^2/gds (kappa = dgds/dVGS), tracking the quad's LO-on source voltage; native
source followers drive the next stage. A mode pin selects narrow (low-noise, mode = 0) or wide
(mode = vdd). The pair puts two channels on one RF balun and one bias block, and takes its LO
from a 4.88 GHz LO2 through a static CML divide-by-2 (div2: master = I, slave = Q) and LO drivers
(lodrv) DC-coupled into the quads' drains. No logic, no trim.

The single channel, `livmix` (netlist/livmix.spice), which the specification's locked rows judge:

```
 RF gen, 2 mV pk diff      RF balun 1:2, Q=10        g_p/g_n
 50 ohm/side ----------->  CT = VG  -------------------+
                                                        |      s_p/s_n          outp/outn        ifp/ifn
 LO gen, 300 mV pk diff    LO balun 1:1.5, Q=10   d_p/d_n  +------+     +-------------+     +-----+
 50 ohm/side ----------->  CT = VCM  -------------------->|  quad  |---->| tia         |---->| buf |--> next stage
                                                          +---+----+ Cin | Rf || Cf,   |     +-----+   40 kohm diff,
                                                  body = VCM |           | CMFB, mode  |               1 pF/side
   IREF (10 uA) --> rbias: replica (VG at the kappa^2/gds optimum, source = copy of s_p/s_n),
                           VCM driver (sinks the quad's rectified LO current), vref, bias currents
```

The quadrature pair, `livmix_iq` (netlist/livmix_iq.spice), judged by the project's rows:

```
 RF gen ----> RF balun 1:2, CT = VG --+--> quad I --> tia I --> buf I --> ifi_p/ifi_n
                                      +--> quad Q --> tia Q --> buf Q --> ifq_p/ifq_n
                                            ^ drains       ^ drains
 LO2 gen 4.88 GHz --> LO2 balun 1:2 --> div2 --> lodrv --+ (loi: quad I, loq: quad Q, all at vcm)
   (300 mV pk diff)   (CT = vbi)      I = master, Q = slave: Q lags I by 90 deg
 IREF (10 uA) --> rbias: one VG, one VCM, one vref for both channels; VS sensed on all four
                  sources; bias for both TIAs and buffers, div2 and lodrv
```

Blocks (one xschem leaf each, in xschem/): `quad`, `tia`, `rbias`, `buf`, and for the pair `div2`
and `lodrv`. Above them, SPICE: netlist/livmix.spice (`livmix_core`, `livmix_open`, `livmix`),
netlist/livmix_iq.spice (`livmix_iq_core`, `livmix_iq`) and netlist/balun.spice (lumped
transformers, outside the drawn core). The plan, its review and the design notes are in doc/.

## Results

Every figure below names the run that made it. "Extracted" means the drawn quad and TIA as
Magic extracts them (capacitance only; the TIA's fingers merged back into its devices by
tools/merge_fingers.py), with rbias and buf as xschem schematics with junction areas and
estimated wire loads, all simulated in ngspice with the kit's models (Gear integration).
signoff's table labels such a run "met on the schematic" because rbias and buf are schematics.

Whole circuit: `.ci/run` on a clean clone of commit 9a15071 (signoff run of
signoff/livmix.toml, extracted quad and TIA; exit 0, 44.7 min on a machine of eight cores; the
verdict SIGNOFF OPEN: every single-channel row met, and the three rows that failed are the
quadrature pair's, each listed in signoff/pending; the single channel alone was SIGNOFF PASS in
the clean-clone run of 6fe0107, whose figures these match within 0.01 dB, 0.01 us and 0.15 deg:
rbias's outputs for the pair moved them that little); worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C)
and ff_hot (1.98 V, 85 C), and for the loop and startup rows at -20 and 85 C at each. The
circuit: the replica as four fingers of the quad's 2 um unit with its VS copy loop's second zero
and a degenerated, filtered reference mirror (rbias); the TIA with RCF in series with Cf2, a
common-mode load of diodes and cross-coupled pairs on its first stage, and RDE 16 kohm (drawn).
The two model rows are the baseband model's (model/livmix_bb.va), with its parameters from the
extracted quad and TIA blocks at each corner (doc/measurements.md, section 14).

| row | limit | worst (corner) | range | bench |
|---|---|---|---|---|
| narrow conversion gain, 1 MHz IF | >= 12 dB | 16.19 dB (ff_hot) | 16.19 to 19.38 dB; 18.21 dB at tt | conv_narrow |
| same, 8 mismatch samples at tt | >= 12 dB | 17.70 dB (sample 1) | 17.70 to 18.58 dB (a 0.88 dB span; 1.50 dB with the one-finger replica), all eight settled | conv_narrow |
| wide IF -3 dB bandwidth | >= 8 MHz (12 stretch) | 11.68 MHz (ss_hot) | 11.68 to 19.34 MHz; the stretch is missed at ss_hot | bw_wide |
| narrow SSB noise figure, frozen-LO .noise estimate | <= 28 dB (23 stretch) | 17.68 dB (ss_hot) | 14.65 to 17.68 dB; 16.00 dB at tt | noise_narrow |
| same, 8 mismatch samples at tt | <= 28 dB | 16.41 dB (sample 3) | 15.94 to 16.41 dB, within 0.41 dB of the nominal 16.00 dB | noise_narrow |
| TIA differential loop PM, narrow / wide | >= 50 deg | 61.8 / 61.6 deg (ff_hot, -20 C) | 61.8 to 72.6 / 61.6 to 68.1 deg | loop |
| same, 8 mismatch samples at ff_hot, -20 and 85 C (project) | >= 50 deg | 58.0 / 58.6 deg (-20 C, sample 1) | 58.0 to 67.6 / 58.6 to 67.0 deg | loop |
| TIA CMFB loop PM, narrow / wide | >= 50 deg | 101.3 / 85.7 deg (ff_hot, 85 C) | 101.3 to 107.0 / 85.7 to 95.9 deg | loop |
| same, 8 mismatch samples at ff_hot, -20 and 85 C (project) | >= 50 deg | 98.0 / 84.9 deg (85 C, samples 5 and 2) | 98.0 to 107.7 / 84.9 to 89.9 deg, every sample read | loop |
| power, wide mode, tt | <= 3.0 mW | 2.37 mW | 2.06 to 2.69 mW over corners (not a row) | conv_wide |
| whole-circuit downconversion, narrow, tt | >= 12 dB | 18.21 dB | | conv_narrow |
| whole-circuit downconversion, wide | >= 6 dB | 11.29 dB (ff_hot) | 11.29 to 15.22 dB | conv_wide |
| start-up settling (both modes), vdd ramp 0 to vdd in 1 us, IREF at 10 uA from t = 0, before vdd rises (a reference that rises with vdd settles later) | <= 10 us | 5.83 us (ss 1.62 V, -20 C) | 1.40 to 5.83 us | startup |
| project: replica's kappa^2/gds penalty | <= 0.5 dB | 0.115 dB (ff_hot) | 0.0006 to 0.115 dB | kappa |
| project: VCM shift, LO on against off | <= 10 mV | 1.22 mV (ff_hot) | 0.72 to 1.22 mV | conv_wide |
| project: VCM driver / VS copy loop PM | >= 50 deg | 84.8 deg (ss_cold, -20 C) / 72.8 deg (ff_hot, 85 C) | 84.8 to 86.0 / 72.8 to 100.0 deg | loop |
| project: VS copy loop PM, 8 mismatch samples at ff_hot, -20 and 85 C | >= 50 deg | 71.8 deg (85 C, sample 7) | 71.8 to 79.5 deg | loop |
| project: mode-switch recovery (both directions) | <= 0.75 us | 0.51 us (ss_cold, wide to narrow) | 0.34 to 0.51 us | mode_switch |
| narrow IIP3, model, two tones of 30 mV | >= -12 dBm | -6.96 dBm (ss_hot) | -6.96 to -5.70 dBm; -6.40 dBm at tt | iip3 |
| model's narrow CG against the whole-circuit transient | <= 1 dB | 0.040 dB (ss_cold) | 0.018 to 0.040 dB | model |

The loop rows under mismatch are the project's (pm_narrow_mm, pm_wide_mm, pm_cm_narrow_mm,
pm_cm_wide_mm, pm_vs_mm: signoff's eight fixed-seed samples at ff_hot, where the TIA's margins
are least). Before this circuit the narrow differential margin read 45.5 deg in one of those
samples and the wide CMFB margin could not be read in two (design review, round AA;
doc/failures.md). doc/mismatch.md gives every sample's figures and the recorded runs beyond CI's
rows.

The model against a transistor two-tone at tt and ss_cold (`make sweep`, doc/two_tone.md, on
the earlier circuit of commit 071d01b; not rerun on this one): the transistors' worse side read
-7.39 and -8.48 dBm, the model 0.85 and 0.68 dB higher; the transistors' intercept moved 0.46 and
0.34 dB for 6 dB less input. The datasheet (doc/datasheet.md) gives the ports, the operating
conditions, these results, the model's parameters at each corner and the main curves.

Planted faults, same run: replica_length_slip (rbias) caught by the kappa row (3.78 to 4.51 dB),
buf_sink_ratio_slip (the buffers' bias mirror) by iip3_narrow (-21.2 to -16.4 dBm), lodrv_q_swap
(lodrv's Q outputs crossed) by lo_phase (180 deg at every corner and temperature), and in
signoff/quad.toml quad_finger_swap (the quad's layout) and quad_length_slip (its schematic) by
LVS.

Each drawn block alone, same run (9a15071): signoff/quad.toml SIGNOFF PASS (DRC 0, LVS match, LO
rejection of the extracted quad 89.7 dB or more against 60 dB, the layout fault
quad_finger_swap and the schematic fault quad_length_slip both caught by LVS); signoff/tia.toml
SIGNOFF PASS (DRC 0, LVS match, the TIA-alone differential margin 95.3 deg or more against 50;
65,214 um2). The layouts are shown in doc/layout_quad.png and doc/layout_tia.png and described
in doc/layout.md. The drawn TIA has MCB, a MOS capacitor from the tail's gate line pbt to vdd:
without it the tail's and the outputs' coupling into that line left the wide CMFB margin
unreadable at -20 C and the ss -20 C wide start-up in a wrong state (doc/failures.md; the review
of that change is round Y in doc/design_review.rst). The crossed corners (make corners, on the
drawn TIA; fourth run on commit c8b6f42, the present circuit) are in doc/corners.md: every
crossed corner holds; the kappa analysis of the quad device is in doc/kappa.md.

Run time, same run (tools/bench_times.py, wall time of each ngspice run with eight or more at
once on 8 cores): whole-circuit transients 70 to 149 s (noise_narrow the longest, 2.48 min),
kappa 37 to 61 s, startup 22 to 27 s, loop 14 to 21 s, mode_switch 82 to 91 s; the model command
124 to 146 s a corner, iip3 47 to 51 s; for the pair, conv_iq 12.6 min (its wanted and image
runs 12.4 and 12.6 min side by side), lo_iq 5.5 to 6.7 min a run, div_start 3.3 to 4.0 min; the
whole .ci/run 44.7 min (sum of runs 208.6 min). The budgets of the single channel are 3 min a run
and 20 min for CI: its runs are within 3 min here; CI as a whole is not, with the pair's 29
runs of the LO path and conv_iq (signoff/pending, run_budget). On the machine that runs CI,
about twice as slow, the earlier circuit's clean-clone runs took 25.5 to 27.1 min. A later
clean-clone `.ci/run` of commit a29e602 (documents, the mismatch record and signoff/pending only
since 9a15071) gave the same verdicts and figures (exit 0) in 44.7 min, conv_iq 11.4 min.

### The quadrature pair (livmix_iq)

Same clean-clone `.ci/run`, commit 9a15071 (project rows in signoff/livmix.toml; the drawn quad
and TIA extracted, rbias, buf, div2 and lodrv as xschem schematics with estimated wire loads).
conv_iq is the pair in narrow mode at tt (wanted tone and image as two transients, 1.8 us at
steps of at most 12.5 ps); lo_iq is the LO path alone (rbias, div2, lodrv and both quads with
their sources loaded as the TIA loads them) at LO2 4.70, 4.88 and 5.06 GHz (300 mV EMF) and at
4.88 GHz with 150 mV, at tt, ss 1.62 V and ff 1.98 V, each at -20 and 85 C, and at eight mismatch
samples at tt; div_start starts the LO path from power-up with LO2 silent (doc/measurements.md,
section 15).

| row | limit | worst (where) | range | bench |
|---|---|---|---|---|
| func_iq_tt: the lower channel gain, narrow, tt | >= 12 dB | 18.87 dB | I 18.873, Q 18.875 dB | conv_iq |
| irr_tt: signed image rejection, tt | >= 30 dB | 94.6 dB, a lower bound | the image null (1.6e-7 V) is below what the record resolves; the circuit without mismatch is symmetric | conv_iq |
| power_iq: the pair, narrow, tt | <= 8 mW (the plan's 11 mW less what the complementary lodrv saves) | 7.68 mW | | conv_iq |
| lo_amp: LO at the drains, peak differential | 0.25 to 0.35 V | 373.5 mV (ff, -20 C) and 245.3 mV (ss, 85 C): not met | tt 270.4 to 332.0 mV; ss 245.3 to 292.4; ff 290.1 to 373.5 | lo_iq |
| lo_phase: signed I/Q phase error | within 1.5 deg | 0.0026 deg | | lo_iq |
| lo_amp_iq: I/Q amplitude error | within 0.2 dB | 0.0001 dB | | lo_iq |
| lo_dc: a drain's DC from vcm | <= 10 mV | 1.22 mV (ss, -20 C) | 0.12 to 1.22 mV | lo_iq |
| lo_dc_iq: spread of the four drains' DC | <= 2 mV | 0.17 mV (ff, -20 C) | 0.08 to 0.17 mV | lo_iq |
| lo_phase_mismatch: 8 samples at tt | within 3 deg | +1.57 deg (sample 1) | -1.09 to +1.57 deg | lo_iq |
| lo_dc_mismatch: 8 samples at tt | <= 10 mV | 6.99 mV (sample 5) | 2.90 to 6.99 mV | lo_iq |
| lo_dc_iq_mismatch: 8 samples at tt | <= 2 mV | 12.6 mV (sample 5): not met | 3.8 to 12.6 mV | lo_iq |
| lo_amp_iq_mismatch: 8 samples at tt | within 0.2 dB | +0.272 dB (sample 4): not met | -0.178 to +0.272 dB | lo_iq |
| lock: the divider divides after LO2 starts | <= 2 ns (stated) | 0.74 ns (ss, 85 C) | 0.11 to 0.74 ns | div_start |

The rows not met stand in signoff/pending with their figures and attempts: lo_amp (lodrv drives a
current into the quads' LO-on impedance, which moves with process and temperature; an amplitude
loop was tried and did not close), lo_dc_iq_mismatch (the p-to-n DC inside a channel, which a
common-mode loop cannot correct) and lo_amp_iq_mismatch. The fault lodrv_q_swap (lodrv's Q
outputs crossed) is caught by lo_phase. The pair's image rejection over eight mismatch samples
is recorded by `make iq_mismatch` in doc/iq_mismatch.md: 34.6 to 54.5 dB (the channels' gains 18.13
to 18.94 dB, power 7.26 to 7.79 mW) at signoff's eight samples at tt, on commit eb5df1b (the
circuit of 9a15071), about 35 min with four commands at once on the same machine. The pair's review, before and after it
was built, is rounds ten and eleven of doc/design_review.rst.

Limits not yet met, and every part not yet built, are listed in signoff/pending (CI prints it).

## Sign-off

The project needs `signoff` (the sign-off command of this workplace; `signoff help`), with
ngspice, xschem, OpenVAF and the sky130A kit under $PDK_ROOT. `signoff run signoff/livmix.toml` runs
every bench at every corner (tt; ss 1.62 V at -20 and 85 C; ff 1.98 V 85 C), the mismatch
samples, the planted faults and the lock check, and ends with one verdict line;
`signoff run signoff/quad.toml` and `signoff run signoff/tia.toml` judge each drawn block alone
(zero DRC errors, an LVS match, one row on its extracted netlist, and the layout fault). `make
check` runs all three, the whole circuit last. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine with the tools above:

    make demo    # whole-circuit transient at tt, narrow mode: prints the conversion gain,
                 # writes build/demo/demo_if.png (the IF output)
    make check   # what CI runs (.ci/run): netlists, layouts, the TIA's merged extraction,
                 # the measurement tests, signoff run of quad, tia and livmix

doc/demo_if.png is the committed picture of the IF output: `make demo` on commit daca8a4 (the
present circuit), conv_narrow at tt on the extracted quad and TIA with rbias and buf schematics,
CG 18.21 dB, as its title says (tools/plot_if.py reads what each cell was from the run's
cells.spice and names the commit).
`make demo` writes its own plot to build/demo/demo_if.png and leaves the committed one alone.

Other targets: `make netlists` (xschem netlists of the leaves into build/xschem/), `make layout`
(build/layout/quad.gds and tia.gds from layout/*.tcl, Magic in batch), `make extract` (the
TIA's extraction with its fingers merged back into its devices, tools/merge_fingers.py), `make model`
(the baseband model, build/model/livmix_bb.osdi), `make test` (pytest of livmix_meas), `make sweep`
(the kappa sweep, recorded in doc/kappa_sweep_results.md and doc/kappa_sweep.png, and the
transistor two-tone, doc/two_tone.md; not in CI), `make -C sweep datasheet` (the datasheet's
curves; not in CI), `make iq_mismatch` (the pair's conv_iq at eight mismatch samples at tt,
doc/iq_mismatch.md; not in CI), `make corners` (each block's shortest bench at eight crossed
corners, doc/corners.md; not in CI). One bench at one corner while designing:
`signoff sim signoff/livmix.toml conv_narrow --corner tt --samples 0`.

## Layout of the repository

| path | what |
|---|---|
| xschem/*.sch | the six leaf schematics (quad, tia, rbias, buf; div2 and lodrv for the pair), sizes with their reasons beside the devices |
| layout/ | the quad's and the TIA's layout scripts (Magic, the kit's device generators, explicit placement and wires); doc/layout.md describes them, doc/layout_quad.png and doc/layout_tia.png show them (tools/plot_layout.py) |
| netlist/ | the levels above the leaves (the single channel, livmix.spice; the pair, livmix_iq.spice) and the baluns |
| benches/ | plain ngspice decks, one a bench, and their harness; the model's block decks (model_quad.sp, model_tia.sp, model_bb.sp) and the command that runs them per corner (model_params.py) |
| model/ | the baseband model, livmix_bb.va (Verilog-A; `make model` compiles it with OpenVAF into build/model/) |
| livmix_meas/ | the measurement code (Fourier projection, -3 dB interpolation, NF formula, Tian's loop gain, settling with absolute windows, kappa penalty, mode-switch recovery, the model's parameters and two-tone intercept; the pair's gains and signed image rejection, the LO at the drains and the divider's lock time), with tests in tests/unit |
| tools/ | bench CPU times, the IF plot, the layout plot, the datasheet's plots (plot_datasheet.py, plot_model_twotone.py), the finger merge of the TIA's extraction (the finger merge, the IF plot's title and the datasheet script's measurements tested in tests/unit) |
| doc/measurements.md | the definition of every figure, and what each bench runs and prints |
| doc/mismatch.md | the circuit under the kit's mismatch samples: the loop, gain and noise rows of CI sample by sample, and the recorded runs (loops at ss_cold, kappa and start-up at ff_hot) |
| doc/corners.md | the crossed corners: each block's shortest bench, figures against the limits |
| signoff/ | livmix.limits.toml (locked copy), livmix.toml (benches, project rows, faults), quad.toml and tia.toml (the drawn blocks alone), pending |
| tests/faults/ | planted faults (patches applied by signoff to a copy): lodrv_q_swap (lodrv's Q outputs crossed, caught by lo_phase), replica_length_slip (rbias), buf_sink_ratio_slip (the buffers' bias mirror, caught by the model's iip3_narrow), quad_length_slip (the quad's schematic), quad_finger_swap (the quad's layout script) |
| sweep/ | the pair's image rejection under mismatch (make iq_mismatch, sweep/iq_mismatch.toml, written to doc/iq_mismatch.md by tools/iq_mismatch_doc.py), the kappa sweep and two-tone (make sweep), the crossed corners (make corners), the forced high start (sweep/forced.toml) and start-up under mismatch at ff_hot (sweep/mismatch_ff.toml; the loops under mismatch are rows of signoff/livmix.toml) |
| doc/ | the datasheet (doc/datasheet.md), design review, failures, kappa note, two-tone record, plots |
