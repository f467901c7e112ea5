# livmix datasheet

livmix is a 2.4 GHz receive downconverter for the radio of a body-worn Bluetooth Low Energy
patch, in SKY130 (sky130A, 1.8 V devices, transistor level). It takes the RF and LO from two
baluns and gives one differential IF channel (I or Q) at 0 to a few MHz, low-noise or wide:

- a double-balanced MOSFET-C quad (four nfet_01v8_lvt, 12 um / 0.15 um, at VDS = 0 in a deep
  n-well): RF on the gates, LO on the drains, the IF current out of the sources;
- a fully differential two-stage Miller transimpedance amplifier with common-mode feedback,
  whose virtual ground takes the quad's sources; RF1 || Cf sets the gain and the IF pole, and the
  mode pin switches a second resistor and the larger capacitor;
- a replica bias that holds the quad's gates at the optimum of kappa^2/gds (kappa = dgds/dVGS),
  tracking the quad's LO-on source voltage, a VCM driver for the LO balun's centre tap, and the
  bias currents, from a 10 uA reference;
- native source followers that drive the next stage.

No logic, no trim. The quad and the TIA are drawn (doc/layout.md); rbias and the buffers are
schematics with estimated wire loads; the baluns are lumped models of parts outside the drawn
core (netlist/balun.spice). The definitions of every figure are in doc/measurements.md.

## Ports

The product is the subcircuit `livmix` (netlist/livmix.spice): the core `livmix_core` and both
baluns. An integrator with baluns of their own uses `livmix_core`, whose extra ports are listed
below the table.

| port | direction | what | level |
|---|---|---|---|
| rf_p, rf_n | in | RF balun primary (1:2, centre tap of the secondary = VG) | the BLE band, 2.400 to 2.4835 GHz; every figure here is at 2.441 GHz with the LO at 2.440 GHz; 100 ohm differential source |
| lo_p, lo_n | in | LO balun primary (1:1.5, centre tap = VCM) | 2.44 GHz, 300 mV peak differential EMF, 100 ohm differential source |
| ifp, ifn | out | IF pair, source-follower outputs | common mode 0.55 V (ss_cold) to 0.88 V (ff_hot), 0.70 V at tt (the model bench's TIA block, vocm of its card); drives 40 kohm across the pair and 1 pF a side |
| iref | in | bias reference current, into the IP | 10 uA, drawn from vdd |
| mode | in | 0 V = narrow (low noise), vdd = wide | static; every bench drives it from a pad through 1 kohm |
| vdd | supply | | 1.62 to 1.98 V |
| vss | supply | ground, substrate | 0 V |

`livmix_core` adds the quad's gates g_p, g_n and drains d_p, d_n (the balun secondaries' ends),
vg and vcm (the two centre taps), the TIA outputs outp, outn, and loop-break pairs (fbp/fbn,
cmo/cmi, vcb_o/vcb_i, vsb_o/vsb_i) that benches open for the phase margins; in the product each
pair is joined.

### livmix_iq (the quadrature pair)

The subcircuit `livmix_iq` (netlist/livmix_iq.spice): two channels (quad, TIA and buffer each) on
one RF balun and one rbias, and the LO path: the LO2 balun, div2 (a static CML divide-by-2) and
lodrv (the drivers into both quads' drains). `livmix_iq_core` is the same without the baluns.

| port | direction | what | level |
|---|---|---|---|
| rf_p, rf_n | in | RF balun primary (1:2, centre tap = VG), one balun for both quads' gates | as livmix; every figure at 2.441 GHz (wanted) or 2.439 GHz (image) with the LO at 2.440 GHz |
| lo2_p, lo2_n | in | LO2 balun primary (1:2 at 4.88 GHz, centre tap = vbi, made by div2) | 4.70 to 5.06 GHz (the BLE band doubled, 2 % margin a side), 300 mV peak differential EMF (150 mV tested at 4.88 GHz), 100 ohm differential source |
| ifi_p, ifi_n | out | I channel's IF pair | as livmix's ifp, ifn |
| ifq_p, ifq_n | out | Q channel's IF pair: for RF above the LO it leads the I channel's by 90 deg | as livmix's ifp, ifn |
| iref | in | bias reference current, into the IP | 10 uA, drawn from vdd (one for both channels, div2 and lodrv) |
| mode | in | 0 V = narrow, vdd = wide, both channels | static |
| vdd, vss | supply | | 1.62 to 1.98 V; 0 V |

`livmix_iq_core` adds the quads' gates g_p, g_n and vg (the RF balun's ends and centre tap) and
div2's inputs lo2_p, lo2_n with vbi (the LO2 balun's ends and centre tap). The next stage forms
I + jQ and keeps the component where the wanted tone lands (doc/measurements.md, section 15).

## Operating conditions

| | min | typical | max |
|---|---|---|---|
| vdd | 1.62 V | 1.8 V | 1.98 V |
| temperature | -20 C | 27 C | 85 C |
| process | ss | tt | ff (kit corners; res and cap high at ss, low at ff) |
| LO amplitude (peak differential EMF, 50 ohm a side) | | 300 mV | |
| RF level for the gain and noise rows | | 2 mV (-53 dBm) | |
| IREF | | 10 uA | |
| next-stage load | | 40 kohm across ifp/ifn, 1 pF a side | |

## Results

Whole circuit on the extracted quad and TIA (Magic, capacitance only; rbias and the buffers as
schematics), ngspice with the kit's models, worst over the corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). "extracted" marks those;
"model" marks a figure of the baseband model (below), whose parameters come from the extracted
blocks at the same corner.

Run: `.ci/run` on a clean clone of commit 6fe0107 (exit 0; SIGNOFF PASS for signoff/quad.toml,
signoff/tia.toml and signoff/livmix.toml; 13.2 min on a machine of 8 cores). "Extracted": the whole circuit
on the extracted quad and TIA. "Model": the baseband model with its parameters from the
extracted blocks at the same corner.

| figure | condition | limit | worst (corner) | typical (tt) | from |
|---|---|---|---|---|---|
| conversion gain, narrow | 1 MHz IF, 2 mV RF | >= 12 dB | 16.19 dB (ff_hot) | 18.21 dB | extracted |
| same, 8 mismatch samples | tt | >= 12 dB | 17.70 dB | 17.70 to 18.59 dB | extracted |
| conversion gain, wide | 1 MHz IF | >= 6 dB (function) | 11.29 dB (ff_hot) | 13.64 dB | extracted |
| IF -3 dB bandwidth, wide | against 1 MHz | >= 8 MHz (12 stretch) | 11.68 MHz (ss_hot; the stretch missed there) | 15.08 MHz | extracted |
| SSB noise figure, narrow | 1 MHz IF, 100 ohm source, frozen-LO .noise estimate | <= 28 dB (23 stretch) | 17.68 dB (ss_hot) | 16.00 dB | extracted |
| same, 8 mismatch samples | tt | <= 28 dB | 16.41 dB | 15.94 to 16.41 dB | extracted |
| IIP3, narrow | two tones of 30 mV at 1.0 and 1.2 MHz IF | >= -12 dBm | -6.96 dBm (ss_hot) | -6.40 dBm | model |
| model gain against the transistors | narrow CG at 1 MHz | <= 1 dB | 0.040 dB (ss_cold) | 0.026 dB | model and extracted |
| power, wide mode | tt | <= 3.0 mW | 2.37 mW | 2.37 mW | extracted |
| TIA loop phase margin, differential, narrow / wide | LO frozen at least and most conductance, -20 and 85 C | >= 50 deg | 61.8 / 61.6 deg (ff_hot, -20 C) | 69.3 / 67.0 deg | extracted |
| same, 8 mismatch samples (project) | ff_hot, -20 and 85 C | >= 50 deg | 58.0 / 58.6 deg (-20 C) | | extracted |
| TIA CMFB loop phase margin, narrow / wide | as above | >= 50 deg | 101.3 / 85.7 deg (ff_hot, 85 C) | 103.6 / 91.9 deg | extracted |
| same, 8 mismatch samples (project) | ff_hot, -20 and 85 C | >= 50 deg | 98.0 / 84.9 deg (85 C) | | extracted |
| start-up, both modes | vdd ramp 0 to vdd in 1 us, IREF at 10 uA from t = 0, before vdd rises (a reference that rises with vdd settles later; no bench runs that case) | <= 10 us | 5.84 us (ss_cold, -20 C) | 3.67 us (-20 C) | extracted |
| mode switch recovery | RF and LO on, to 1 % | <= 0.75 us (project) | 0.51 us (ss_cold, wide to narrow) | 0.395 us | extracted |
| replica bias against the kappa^2/gds optimum | gain penalty | <= 0.5 dB (project) | 0.115 dB (ff_hot) | 0.0006 dB | extracted |
| VCM shift, LO on against off | wide | <= 10 mV (project) | 1.22 mV (ff_hot) | 0.84 mV | extracted |
| LO rejection at the quad's sources | drawn quad alone, 1 V LO | >= 60 dB (project) | 89.7 dB (ss_cold) | 90.5 dB | extracted |

Not in CI (recorded runs, tt unless stated): the transistor two-tone's intercept -7.39 dBm (tt)
and -8.48 dBm (ss_cold) on its worse side at 30 mV a tone (`make sweep`, doc/two_tone.md,
extracted, on the earlier circuit of commit 071d01b; not rerun on the present one); the curves below (`make -C sweep datasheet`, extracted and model). The crossed
corners (ss and ff with supply and res/cap crossed, sf and fs; `make corners`, doc/corners.md)
hold every figure (fourth run, commit c8b6f42, the present circuit).

### The quadrature pair (livmix_iq)

Run: the clean-clone `.ci/run` of commit 9a15071 (44.7 min on a machine of 8 cores; SIGNOFF OPEN for
signoff/livmix.toml, every failed row one of the pair's and listed in signoff/pending). "Schematic
LO path": rbias, div2 and lodrv as schematics, the quads extracted; conv_iq adds the extracted
TIAs and the buffers' schematics. Definitions: doc/measurements.md, section 15.

| figure | condition | limit (project) | worst (where) | typical (tt) | from |
|---|---|---|---|---|---|
| conversion gain, I and Q | narrow, 1 MHz IF, 2 mV RF | >= 12 dB | | 18.87 / 18.88 dB | extracted quads and TIAs |
| image rejection, signed, I + jQ | wanted at LO + 1 MHz, image at LO - 1 MHz | >= 30 dB | | 94.6 dB or more (a bound) | same |
| power of the pair | narrow | <= 8 mW | | 7.68 mW | same |
| LO at the drains, peak differential | LO2 4.70 to 5.06 GHz, 300 mV; 4.88 GHz, 150 mV; -20 and 85 C | 0.25 to 0.35 V | 373.5 mV (ff, -20 C), 245.3 mV (ss, 85 C): not met | 270.4 to 332.0 mV | schematic LO path |
| I/Q phase error at the drains | as above | within 1.5 deg | 0.003 deg | 0.000 deg | same |
| same, 8 mismatch samples | tt | within 3 deg | +1.57 deg | -1.09 to +1.57 deg | same |
| I/Q amplitude error at the drains | as above | within 0.2 dB | 0.0001 dB | 0.0000 dB | same |
| same, 8 mismatch samples | tt | within 0.2 dB | +0.272 dB: not met | -0.178 to +0.272 dB | same |
| drains' DC from vcm | LO on | <= 10 mV | 1.22 mV (ss, -20 C) | 0.24 to 0.68 mV | same |
| same, 8 mismatch samples | tt | <= 10 mV | 6.99 mV | 2.90 to 6.99 mV | same |
| spread of the four drains' DC | LO on | <= 2 mV | 0.17 mV (ff, -20 C) | 0.10 to 0.16 mV | same |
| same, 8 mismatch samples | tt | <= 2 mV | 12.6 mV: not met | 3.8 to 12.6 mV | same |
| divider lock after LO2 starts | power-up with LO2 silent | <= 2 ns (stated) | 0.74 ns (ss, 85 C) | 0.11 to 0.32 ns | same |

Supply currents at tt by block (the blocks' own benches): div2 1.84 mA, lodrv about 0.66 mA.
Not in CI: the pair's image rejection over eight mismatch samples at tt, 34.6 to 54.5 dB
(`make iq_mismatch` on commit eb5df1b, the same circuit; doc/iq_mismatch.md).

## The baseband model

model/livmix_bb.va (Verilog-A, compiled by OpenVAF: `make model`) is one IF channel:

    u = x + c3 x^3,     tau dy/dt = g0 u - y - e(t),     tau = 1 / (2 pi fp),     ifp - ifn = y,

x the RF generator's EMF translated to the IF, one parameter set a mode, e(t) white noise whose
output density at 1 MHz is sn. The iip3 and model benches (`benches/model_params.py`, every
corner in CI) take the parameters from the quad with its LO on and the closed-loop TIA with the
loaded buffers (doc/measurements.md, section 14) and write the card to model_params.txt in each
run folder.

Parameters at each corner (the model and iip3 commands of the `.ci/run` of commit 6fe0107, as
each run folder's model_params.txt and log give them; model, from the extracted quad and TIA
blocks):

| corner | g0 narrow (V/V) | fp narrow (MHz) | c3 narrow (1/V^2) | sn narrow (nV/sqrt(Hz)) | g0 wide (V/V) | fp wide (MHz) | c3 wide (1/V^2) | sn wide (nV/sqrt(Hz)) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.04 | 2.09 | -6.93 | 60.3 | 4.83 | 14.98 | -4.26 | 38.7 |
| ss_cold | 10.85 | 1.70 | -6.94 | 58.1 | 5.82 | 12.16 | -3.31 | 38.3 |
| ss_hot | 8.40 | 1.62 | -7.73 | 64.4 | 4.49 | 11.58 | -5.54 | 43.8 |
| ff_hot | 6.91 | 2.65 | -5.98 | 58.6 | 3.68 | 19.22 | -4.34 | 37.4 |

The model against the transistors (whole circuit, extracted quad and TIA):

| corner | narrow CG at 1 MHz, model / transistors (dB) | wide CG at 1 MHz, blocks / transistors (dB) | wide -3 dB, model fp / transistors (MHz) | narrow IIP3, model (dBm): worse (lower, upper side) |
|---|---|---|---|---|
| tt | 18.23 / 18.21 | 13.66 / 13.64 | 14.98 / 15.08 | -6.40 (-6.40, -6.07) |
| ss_cold | 19.42 / 19.38 | 15.27 / 15.22 | 12.16 / 12.25 | -6.47 (-6.47, -6.01) |
| ss_hot | 17.09 / 17.06 | 13.02 / 13.00 | 11.58 / 11.68 | -6.96 (-6.96, -6.47) |
| ff_hot | 16.21 / 16.19 | 11.30 / 11.29 | 19.22 / 19.34 | -5.70 (-5.70, -5.47) |

The narrow transistor CG is the model bench's own whole-circuit transient; the wide transistor
figures are conv_wide's and bw_wide's (the same `.ci/run`). The wide
columns test the wide parameter set, which no row judges. The model's two-tone intercept
against a transistor two-tone at tt and ss_cold is in doc/two_tone.md (the earlier circuit of
commit 071d01b): the model read 0.85 dB (tt) and 0.68 dB (ss_cold) above the transistors' worse
side. What the model leaves out: the mode change's
transient, output impedance, noise other than white before the pole, and the circuit's memory
(its two-tone sides differ by 1 to 2 dB, the model's by 0.3 to 0.4 dB).

## Curves

Whole circuit at tt, extracted quad and TIA (`make -C sweep datasheet`, commit c8b6f42, the
present circuit;
doc/datasheet_curves.md gives each run and its table), and the model's two-tone spectrum (the
iip3 bench at tt, the model with the blocks' parameters).

Conversion gain against IF frequency, both modes: narrow -3 dB at 2.12 MHz (against 0.25 MHz),
wide at 15.08 MHz (against 1 MHz).

![conversion gain against IF](ds_cg_vs_if.png)

Narrow-mode SSB noise figure against IF frequency (frozen-LO .noise estimate; ngspice has no
periodic noise analysis): 19.3 dB at 0.1 MHz, 16.0 dB at 1 MHz, 15.85 dB at 3 MHz, 17.6 dB
at 20 MHz.

![noise figure against IF](ds_nf_vs_if.png)

Narrow-mode conversion gain against LO amplitude (peak differential EMF): 10.6, 16.0, 18.2,
19.7 and 20.5 dB at 0.1, 0.2, 0.3, 0.45 and 0.6 V; the 300 mV test condition sits on the knee.

![conversion gain against LO amplitude](ds_cg_vs_lo.png)

Mode switch, RF and LO on: the IF amplitude and the output common mode recover to 1 % in
0.375 us (narrow to wide) and 0.395 us (wide to narrow) at tt; the output common mode sets the
time.

![mode switch](ds_mode_switch.png)

Model two-tone output spectrum, narrow, tt, two tones of 30 mV EMF at 1.0 and 1.2 MHz: the
third-order products at 0.8 and 1.4 MHz and, further up, those at 3.0 to 3.6 MHz.

![model two-tone](ds_model_twotone.png)

## Layout

| cell | size | area | picture |
|---|---|---|---|
| quad | 21.3 x 16.2 um | 345 um2 | doc/layout_quad.png |
| tia | 159.8 x 408.1 um | 65,214 um2 | doc/layout_tia.png |

![quad](layout_quad.png)
![tia](layout_tia.png)

## Open items

Every limit not met and every part not built stands in signoff/pending, which CI prints.
