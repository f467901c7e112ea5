livmix design review
====================

The plan was reviewed before any design work by reviewers who had no part in it and read
only the specification and the plan; a second round read the revised plan. Each row below
is a fault that was shown with a failing case, its severity (high: a locked row fails or a
bench measures the wrong thing; medium: margin gone at some corner; low), the fix, and the
bench, row or test that now covers it. "Not built yet" means the covering part is listed in
signoff/pending. No limit was eased.

First round (R1 to R10)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The quad rectifies the LO: with about 0.25 V differential on the drains a common-mode
       DC current flows from the TIA inputs through the quad into the LO centre tap; a VCM
       divider within the bias budget would rise by 0.1 to over 1 V.
     - high
     - VCM driven by a feedback amplifier whose output stage sinks up to 0.3 mA (twice the
       worst rectified current) and moves less than 10 mV (rbias); the TIA output stage
       supplies the current through Rf.
     - project row vcm_shift (bench conv_wide, every corner); func_wide; power_wide
   * - R2
     - Headroom at ss_cold, 1.62 V: a pfet_01v8 input pair (VT 1.06 V at L = 0.5 um) is cut off
       at VCM 0.70 V; nfet_01v8_lvt or pfet_01v8_lvt followers have no room at VCM +/- 0.3 V.
     - high
     - pfet_01v8_lvt pairs in the OTA and CMFB, VCM = vdd/3 (0.60 V at 1.8 V), native
       nfet_03v3_nvt followers in buf.
     - rows cg_narrow, func_wide and pm_* at ss_cold (benches conv_narrow, conv_wide, loop)
   * - R3
     - The optimum VGS was planned at 0.35 to 0.5 V, but nfet_01v8_lvt at 0.15 um has VT
       0.60 to 0.68 V; the weak-inversion IIP3 law made iip3_narrow fail for any RF step-up.
     - high (budget), medium (row)
     - VGS,opt restated from the kit (0.64 to 0.76 V over corners by the sweep); IIP3 budgeted
       at the real inversion level, with the LO swing and the TIA/buffer swing; RF step-up
       n = 2.
     - make sweep (doc/kappa_sweep_results.md: VGS,opt and a3/a1 at four corners; transistor
       two-tone at tt and ss_cold in doc/two_tone.md); iip3_narrow on the model: not built yet
       (pending)
   * - R4
     - bw_wide's tones stopped at 15 MHz, so at ff_hot no pair of tones straddled -3 dB and
       no figure came out.
     - high
     - Tones at odd MHz from 1 to 31; the measurement fails by name when no pair straddles
       -3 dB.
     - bench bw_wide at ff_hot; tests/unit/test_meas_bw.py (a response with no crossing must
       fail)
   * - R5
     - Start-up with the LO on at 15 ps steps over 11 us exceeded the run limit; the LO-on
       operating point differs from the DC one, so a conversion figure could be taken
       unsettled.
     - medium
     - Start-up with both generators connected at zero amplitude, steps <= 1 ns; each
       conversion bench checks its own settling (two half windows within 1 %) and prints no
       figure otherwise.
     - bench startup (both temperature ends); livmix_meas conv/bw settling check with
       tests/unit/test_meas_conv.py; CPU time of each bench printed by CI
   * - R6
     - Wide bandwidth at ss: Rf Cf is 1.31x typical at ss_hot, so a 12 MHz typical pole gives
       9.1 MHz before loop and wiring losses.
     - medium
     - Wide pole placed at 16 MHz at tt; the loop sized for |T| >= 3 at the -3 dB frequency
       at ss_hot.
     - rows bw_wide and bw_wide_stretch at ss_hot and ss_cold (bench bw_wide)
   * - R7
     - Narrow gain at ff_hot: Rf -1.2 dB, mobility at 85 C -2.5 dB, pole +0.2 dB: a 16 dB
       typical gain becomes about 12.6 dB before wiring.
     - medium
     - Narrow target 17.5 dB at tt.
     - row cg_narrow at ff_hot (bench conv_narrow); extracted netlist: not built yet
   * - R8
     - Noise gain and loop budgets used 2 g0, but with the LO on the quad's mean conductance
       is about twice that.
     - medium
     - Budgets use the LO-on mean conductance; phase margin taken with the LO frozen at the
       phases of least and most quad conductance.
     - rows nf_narrow, pm_* (benches noise_narrow, loop at two frozen LO phases)
   * - R9
     - The replica ran without LO with its source at VCM, while the quad's sources sit about
       40 mV lower with the LO on: the quad ran at about twice the planned conductance.
     - medium
     - The replica's source is held by a feedback amplifier at the quad's sensed source
       common mode (rbias VS copy); the kappa row is measured at the LO-on VS.
     - project row kappa (bench kappa, every corner); project row pm_vs
   * - R10
     - The frozen-LO noise figure counted only the 100 ohm source at RF; the RF balun's
       winding loss adds noise that the 1 MHz .noise cannot see.
     - low
     - F_RF, the RF network's own noise factor from a .noise at 2.441 GHz, enters the NF
       formula.
     - bench noise_narrow; tests/unit/test_meas_nf.py (known answer)

Second round (S1 to S3)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The start-up row compared VG, VCM and the TIA output common mode only with their own
       final values: a supply ramp that left the TIA outputs near vdd (input pair cut off,
       inputs pulled high through Rf) would read about 0 us and pass with a dead receiver.
       The mode that was started was not stated.
     - high
     - Settling is measured against the DC operating point at the full supply, the state the
       conversion benches start from; a record that ends more than 1 % away prints no figure
       ("settled in a wrong state"); both modes are run and the worse is printed.
     - bench startup with livmix_meas settle; tests/unit/test_meas_settle.py (a record that
       settles in a wrong state must fail; worst of two in both orders)
   * - S2
     - The IIP3 row could pass on the quad's cubic term alone, while at about -21 dBm the
       TIA's 0.6 V differential swing limits first; the model's cubic term had no stated
       source.
     - medium
     - The model's cubic term is to be extracted at the same corner from transistor
       simulations of the quad with its LO on, the closed-loop TIA and the loaded buffers.
     - iip3 and model benches: not built yet (pending, with this rule in the pending row)
   * - S3
     - The rbias followers could not work at ss_cold (a PMOS follower at VCM 0.60 V with its
       gate at 0 V has |VGS| below |VT| 0.63 V; an ideal follower moves 20 mV for 0.10 to
       0.25 mA), and the feedback amplifiers that replace them had no stability bench.
     - high
     - The VCM driver and the VS copy are feedback amplifiers with low-voltage sinking output
       stages, each with a loop-break port pair (vcb_o/vcb_i, vsb_o/vsb_i).
     - project rows pm_vcm and pm_vs (>= 50 deg, bench loop, every corner at -20 and 85 C);
       project row vcm_shift

Third round: architecture changes of the first circuit (T1 to T4)
------------------------------------------------------------------

Three changes made while the first circuit was brought up were reviewed the same way, by
reading and hand arithmetic only (no simulation), by a reviewer who had no part in them and got
the specification, the plan, the first review and the changed netlists: (1) the TIA's CMFB
refers to rbias's vref divider instead of the driven VCM node; (2) a clamp pair on the TIA's
input-pair tail (gate at vdd/2) carries the tail current into the first stage when the inputs
rise; (3) the TIA's CMFB is a degenerated error pair into a diode, mirrored into small
first-stage actuators, with a slow bounded integrator trimming the main loads. The review
found no latch left in change 1, the VCM driver's loop gain and headroom at ss 1.62 V -20 C
positive though thin, and the clamp off in normal use. Its faults, with the reviewer's
assumptions (first-order device constants, res_high_po +/-15 %):

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - At ss 1.62 V the clamp pair (gate 0.81 V) needs |VGS| of about 0.81 to 0.87 V to carry
       the whole tail, which puts the tail node at or above vdd: the input pair drops out
       (inputs above about 0.79 V) before the clamp takes over, so the clamp may not act at
       ss_cold.
     - medium
     - None needed, shown by a run: sweep/forced_start.sp pulls VCM and both TIA inputs to
       1.2 V through 1 ohm for 1 us at ss_cold (VCM 1.19 V, inputs 1.20 V, TIA outputs 1.53 V
       while forced); after release the bias nodes return to the same operating point, inside
       the startup bench's absolute windows, in 0.63 us (narrow) and 0.67 us (wide)
       (`signoff sim sweep/forced.toml forced_start --corner ss_cold --at wide=0,1`, schematic
       with the extracted quad, commit acfe3ea; the TIA's first stage has not changed since).
     - startup at every corner; sweep/forced_start.sp at ss_cold (recorded, not in CI)
   * - T2
     - The slow CMFB integrator balances two half-size copies; a 2 % current error is about
       30 mV (sigma) of output common mode against vref. In wide mode at ff, with the LO off,
       about 61 mV of offset would exhaust the VCM driver's standing current.
     - medium
     - No change to the integrator's input; shown by runs. The systematic part was real and
       larger than estimated once matched devices were drawn as nf fingers (W2 below: 171 mV);
       with them as separate unit instances the DC error is the copy mismatch alone. Loop and
       startup at ff_hot, 8 mismatch samples, -20 and 85 C (`signoff sim
       sweep/mismatch_ff.toml loop startup --corner ff_hot --samples 8`, commit fdad2af's
       circuit, schematic TIA and extracted quad): differential margin 61.0 deg or more, wide
       CMFB margin 56.6 deg or more, start-up 0.57 us or less with every absolute window met.
     - mismatch rows at tt (cg_narrow_mismatch, nf_narrow_mismatch); startup's absolute window
       |TCM - vref| <= 100 mV at every corner
   * - T3
     - The startup bench compares the transient only with the same circuit's operating point;
       if that operating point were itself the latched state, the row would pass.
     - low
     - Fixed: the operating point and the end of each start-up record are held to
       |VCM - vref| <= 50 mV, |TCM - vref| <= 100 mV and 0.55 <= VG - VS <= 0.90 V
       (doc/measurements.md, section 8).
     - bench startup (livmix_meas settle --near/--within); tests/unit/test_meas_settle.py (a
       record settled on a latched operating point fails; both sides of each window)
   * - T4
     - The plan still states VCM = 0.60 V; with VCM = vdd/3 it is 0.54 V at 1.62 V, which takes
       60 mV from the margins that R2 set (TIA output stage, buffer).
     - low
     - The budget line is restated here: VCM = vdd/3 (0.54, 0.60, 0.66 V at 1.62, 1.8,
       1.98 V).
     - cg_narrow, func_wide and the TIA's own swing bench at ss_cold

Fourth round: review of the first circuit (V1, V2)
--------------------------------------------------

One reviewer with the specification, the netlists and the design notes, by reading, hand
arithmetic and two tt transients of its own, once the first circuit had landed and before
anything was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A mode change while running collapses the TIA bias: on narrow to wide the mode switch
       tied the wide devices' gates (about 15 pF) to ibias (about 26 pF); at tt with the LO on
       the input pair's VSG fell from 0.437 to 0.33 V within 30 ns, VCM went to 0.22 V and then
       0.80 V, and the CMFB integrator was still recovering 1.4 us later.
     - medium
     - No gate is switched: the first stage runs at one current in both modes, and the wide
       increment is the output stage alone, M7w/M8w sourced and M5w/M6w sunk together through
       source switches, their gates on ibias and n1 in both modes; the TIA's reference is 40 uA
       (ibias recovers from the switches' kicks with tau 0.1 us); the replica's source filter is
       31 ns (doc/failures.md, tia).
     - project row mode_switch (both directions, every corner, bench mode_switch)
   * - V2
     - Mismatch samples 5 and 7 print no conversion figure: the differential output drifts
       0.37 and -0.32 mV/us after 0.8 us; the reviewer traced it to VG - VS still moving.
     - high
     - The drift was found to be numerical: with the trapezoidal rule VCM stepped 4 to 7 mV
       within 6 ns at isolated times (about 20 mA into 29 pF), and with Gear integration the
       steps are gone and sample 7 settles; every bench now runs with Gear (the narrow gain at tt
       moves 0.02 dB). The circuit settles faster too: CMFB integrator 0.83 pF, VS filter 31 ns.
     - cg_narrow_mismatch and nf_narrow_mismatch at all eight samples

Fifth round: the changes that close V1 and V2 (W1 to W6)
--------------------------------------------------------

One reviewer who had no part in them, with the specification, the locked limits and the
project at commit acfe3ea (the changes since b03211b: drain-switched wide devices, matched
devices as nf fingers, the 0.83 pF integrator, the 40 uA reference, the 12 ns VS filter, Gear
integration, the mode_switch bench, the startup windows, the drawn quad), by reading, hand
arithmetic and short simulations of its own (operating points, one 0.4 us transient).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - rbias MN1 as W 16 nf 8 against MN0's W 4 nf 2 sinks 49.9 uA, not 40 uA: the kit bins an
       nf device by its total width. Every TIA mirror ran 22 % high; power_wide 3.09 mW at tt.
     - high
     - MN1 is four m copies of MN0's unit.
     - power_wide (conv_wide at tt)
   * - W2
     - MXI (W 4 nf 2) against MD2 (W 8 nf 4) copies 0.436, not 0.5: the slow integrator drove
       the TIA output common mode 171 mV below vref at tt (253 mV at ss_cold); VCM left vref.
     - high
     - M3c/M4c, MD1/MD2, M3d/M4d and MXI are separate instances of the 2 um unit (each its own
       mismatch draw, as in silicon; m copies share one draw).
     - startup's absolute windows at every corner; mismatch rows
   * - W3
     - MSW7/MSW8, nfet drain switches at the outputs with gate at vdd, pass 37 uA of M7w's 150 uA
       with the output at 0.84 V at ss_cold (body effect): the wide pull-up collapses at the top
       of the swing.
     - medium
     - The output-stage switches sit in the sources (pfet MSW7/MSW8 to vdd, nfet MSW5/MSW6 to
       vss), where VGS is the whole supply.
     - func_wide, bw_wide at ss_cold and ss_hot; mode_switch
   * - W4
     - mode_switch ran only narrow to wide, and no row held it.
     - high
     - Project row mode_switch at up = 0 and up = 1 (signoff/livmix.toml).
     - the row
   * - W5
     - The settled reference is the last IF period of the record, 0.9 us after the edge; a
       slow drift would pass, and a perfect step reads 0.095 us, not the 0.1 us documented.
     - medium
     - The window one IF period before the settled one must agree with it within 0.25 %
       ("still moving at the end"); doc/measurements.md section 12 states the floor and that
       slower drifts are not seen by this bench.
     - tests/unit/test_meas_modesw.py (drift above and below the limit; late recovery)
   * - W6
     - signoff/pending still said the startup's absolute checks were not added.
     - low
     - Row removed.
     - signoff/pending

The same reviewer found sound: the drain and source switches' headroom once biased correctly;
the off-state nodes (no start-up hazard); the pfet reference as nf fingers (same current as m
copies); the integrator's 0.83 pF against the CM loop (about 4 to 5 deg); the 12 ns VS filter
(45 dB at 2.44 GHz, outside the VS loop; it then proved to cost the VS loop 8 deg at ff_hot
-20 C through MP7's gate, and is 31 ns now); Gear's numerical damping at 15 ps (Q 183 at 2.44 GHz
against the baluns' 10); and the quad's substrate node, which signoff ties to ground through
1 milliohm in every extracted netlist.

Sixth round: the changes after W1 to W6 (X1 to X4)
--------------------------------------------------

One reviewer who had no part in them, with the specification, the locked limits and the project
at commit fea2784 (the first stage no longer switched with the mode, the output-stage source
switches, separate unit instances, the input pair's body at vdd and lvt drivers, the 40 uA
reference, the 31 ns VS filter, CF2's plates swapped, RBT and the doubled CM-only loads), by
reading, hand arithmetic and short runs of its own (operating points at five corners in both
modes, the loop bench at three corners, startup, the forced start, a frozen-LO noise sweep).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - No sign-off run measured the drawn TIA: signoff/livmix.toml had no layout key for it, the
       schematic had lost its estimated wire loads, the drawn cell did not yet have RBT or the
       extra M3d/M4d units (LVS failed at fea2784), and `make check` did not run
       signoff/tia.toml.
     - high
     - RBT and the extra units drawn; the TIA's layout key (its merged extraction) in
       signoff/livmix.toml; tia in the configurations `make check` runs; signoff/pending
       restated.
     - every row of signoff/livmix.toml on the extracted TIA; signoff/tia.toml in CI
   * - X2
     - The clamp MK1/MK2 kept its body at the tail while the pair's went to vdd: in use it now
       sits 0.09 to 0.2 V below threshold and takes 0.3 to 2 uA a side (up to 1.7 % of the
       tail at fs 85 C); its note still said 0.01 to 0.06 uA.
     - low
     - Note restated; vk not moved (the 1.7 % costs under 0.1 dB of noise, and raising vk
       would delay the clamp in the forced start that T1 checks).
     - sweep/forced_start.sp at ss_cold (0.67 / 0.69 us on fea2784, the reviewer's run)
   * - X3
     - The TIA-alone row pm_dm (signoff/tia.toml) ran only at each corner's own temperature;
       the whole circuit's worst differential margin is at ff_hot -20 C.
     - low
     - The row runs at -20 and 85 C at every corner, as the locked loop rows do.
     - signoff/tia.toml
   * - X4
     - Stale notes: M7w/M5w add about 130 uA a side, not 150; M3d carries 1.45 uA (27 uS), not
       7 uA; in narrow at fs 85 C the off lvt pfet MSW7 leaks 4.1 uA into each output.
     - low
     - Notes restated. The leak is common mode and is absorbed by the CMFB (under 3 % of
       M7's 150 uA); MSW7/MSW8 stay lvt (a regular pfet has no VT margin at ss_cold).
     - loop and conv benches at every corner

The reviewer found sound: the pair's saturation margin (0.22 V at fs 85 C, 0.26 V at ff 1.62 V
85 C), MT1's headroom (0.38 V against 0.16 V at ss_cold), the loads' (0.50 V against 0.25 V), the
output drivers and switches at the swing's ends, the first stage's balance (M3c 18 to 21 uA of its
0 to 39 uA), start-up with RBT (1.63 us at ss_cold), noise (RBT adds nothing to the narrow NF,
the extra loads 0.03 dB), power and the bias mirrors.

Seventh round: pbt's bypass MCB and the run-time changes (Y1 to Y6)
-------------------------------------------------------------------

One reviewer who had no part in them, with the project at commits f753664 (MCB, its drawing)
and 7af951e (idle dummies left out of the merged TIA extraction, whole-circuit transients at
steps of at most 25 ps, kappa's sweep at 5 mV), by reading, hand arithmetic and runs of its own:
small-signal C-V decks of MCB alone at five corner and temperature points, whole-circuit
operating points at four corners, the ss -20 C wide start-up with supply steps of +/-100 mV on
the extracted TIA, the LO amplitude at the quad at 5, 15 and 25 ps, a 0.5 mV kappa sweep, and
xschem's save of a copy of the TIA's schematic. It did not rerun the loop, conversion, DRC or
LVS runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - MCB is not in accumulation at its bias, as its note said: its VGB is MT1's VSG, 0.52 V
       (ff 85 C) to 0.82 V (ss -20 C), and the kit models its p+ gate on the n-well with the flat
       band near 1 V; it gives 16.4 pF (ff 85 C), 23.9 (tt), 37.2 pF (ss -20 C), not 53 pF
       (49 pF in strong accumulation). The figures were measured with that model, so they stand;
       the reasoning and the numbers derived from 53 pF did not.
     - medium
     - The notes (xschem/tia.sch, doc/failures.md, doc/layout.md) restated with the model's
       figures. The device kept: the other connection (gate on pbt) gives 33 pF at ss -20 C,
       where the margin is thinnest; the kit's varactor cap_var_lvt would hold about 50 pF but
       is not in the model set that the benches load.
     - loop bench at every corner, -20 and 85 C (pm_cm_wide 68.9 deg worst)
   * - Y2
     - Derived numbers: RBT's note said 32 + 53 pF and 0.09 MHz; MT1's gate is about 21 pF in
       saturation, and pbt settles with 1.3 us at ss -20 C (about 65 pF behind 20 kohm).
     - low
     - Notes restated.
     - startup bench
   * - Y3
     - The MCB text in xschem/tia.sch ended in two closing braces: xschem dropped the text on
       a load and save (the netlist kept the device).
     - low
     - Brace removed.
     - (reading)
   * - Y4
     - Start-up slowed from 1.78 to 6.83 us worst (ss -20 C): pbt reaches 1 % in 5.2 us; a
       100 mV supply step moves MT1's VSG by 1.9 mV and the output common mode recovers within
       1 mV in 2.4 us. No wrong state. Not a hazard against the 10 us limit.
     - low
     - None now; a clamp across RBT during the ramp would take the margin back if needed.
     - startup bench at every corner, -20 and 85 C
   * - Y5
     - The floating dummies' capacitors were dropped as if they coupled only in series; each
       floating node is held near vss by its dummy's 7 to 10 fF, so they loaded real nets
       (vb3 5.1 fF, n1p/n1n 3.6/3.5, s4/s3 2.4/2.1, n1c 2.2, cmi 1.2 fF).
     - low
     - tools/merge_fingers.py moves those capacitors onto the dummy's bulk net instead; its
       test checks it.
     - tests/unit/test_merge_fingers.py; every whole-circuit bench
   * - Y6
     - Stale text: README's results and run times, signoff/pending's pm_cm_wide and startup
       rows, doc/layout.md's loop table and LVS count, and its note that build/extracted/tia.spice
       is the drawing before MCB.
     - low
     - pending rows removed; the rest restated after the clean-clone run.
     - README, doc/layout.md

The reviewer found sound: Gear at 25 ps (16 points an LO period: numerical Q of a free
oscillation at 2.44 GHz 183 at 15 ps, 46 at 25 ps, 15 at 40 ps; the baluns are coupled
inductors and resistors with no capacitor to detune; the LO amplitude at the quad 192.58 mV rms
at 5 ps, 192.84 at 15 ps, 193.17 at 25 ps, 0.027 dB; 40 ps would not do, so 25 ps stays the
largest step); the kappa sweep at 5 mV (the penalty within 0.002 dB of a 0.5 mV sweep from VGS
0.66 to 0.75 V, the optimum 0.7039 V at either step); MCB's series resistance at the 6 to
10 MHz crossover (the model's own about 25 ohm, the n-well about 14 ohm by hand, pbt's metal-1
feed about 60 ohm a half: a zero at 70 MHz or above); the couplings into pbt balanced between
the sides (fbp/fbn 1.067/1.060 fF, inp/inn 25.19/25.06 fF); and the four tail dummies with all
four terminals on one net, which are truly null.

Eighth round: the baseband model and its block benches (Z1 to Z7)
-----------------------------------------------------------------

One reviewer who had no part in them, with the project at commit c21262e (model/livmix_bb.va,
benches/model_quad.sp, model_tia.sp, model_bb.sp and model_params.py, livmix_meas/model.py and
its tests, the fault buf_sink_ratio_slip, the transistor two-tone of make sweep), by reading,
the algebra of the compression law and the cascade, and runs of its own on the same extracted
cells and corner headers: quad runs at 10, 20, 30 and 60 mV over 1.3 us, TIA runs at both level
pairs and over a later window, the model with the tt card and c3 varied, the transistor two-tone
at tt and ss_cold over 7.4 us, and the TIA block with the fault applied.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - The project row iip3_level (the model's intercept at 30 against 15 mV, at most 0.5 dB)
       could not fail before iip3_narrow: the model's cubic term is exact, so only the
       fundamental's own compression moves it, and 0.5 dB needs c3 near -69 /V^2 (an intercept
       near -16.5 dBm). It read 0.048 dB at tt while the blocks' c3 from 10/30 mV moves the
       intercept 0.69 dB (tt) and 0.97 dB (ss_cold).
     - medium
     - Row dropped. The level is shown on the transistors: the two-tone of make sweep moves
       0.46 dB (tt) and 0.34 dB (ss_cold) for 6 dB (doc/two_tone.md); doc/measurements.md,
       sections 10 and 14, say so and give the blocks' c3 at both pairs (with the settled quad,
       -6.19 against -7.20 /V^2 at tt, -7.51 against -9.45 at ss_cold).
     - doc/two_tone.md; make sweep
   * - Z2
     - The model's intercept is optimistic against the transistors' worse side (0.71 dB at tt,
       0.39 dB at ss_cold at that commit), and no file compared them: the circuit's two sides
       differ by 1 to 2 dB, the model's only through its pole.
     - medium
     - Recorded side by side in doc/two_tone.md (after Z5 the model reads 0.85 and 0.68 dB
       above the worse side) and stated in the datasheet. Not modelled: the TIA block alone,
       driven by two tones of the quad's currents, gives sides 0.25 to 0.33 dB apart, so the
       memory lies in the quad, its bias loops or their coupling to the TIA. The row keeps 4.2 dB
       on the model and 3.5 dB on the transistors at ss_cold.
     - doc/two_tone.md; iip3 bench at every corner
   * - Z3
     - The transistor two-tone was fitted over 0.4 to 5.4 us, before the record had settled:
       bins with no product read -66 to -69 dBV at ss_cold (-100 to -102 dBV over 2.4 to
       7.4 us), so the 15 mV products were residue and the upper product moved 2.6 dB.
     - medium
     - The deck runs 7.4 us and is fitted over 2.4 to 7.4 us; sweep/twotone.py fails a record
       whose products stand less than 20 dB above its bins at 0.4 and 1.8 MHz (the first run's
       ss_cold 15 mV record fails it).
     - make sweep (doc/two_tone.md)
   * - Z4
     - The model bench took 199 to 263 s a corner (wall), over the 3 min budget, with five
       ngspice runs at once; signoff/pending's run_budget did not count it.
     - medium
     - At most three ngspice runs at once in a command; its time is listed in run_budget with
       the whole-circuit runs. The wide parameter set stays in CI (the model's two modes from
       blocks at each corner; about 80 s of CPU a corner). The time is set by the whole-circuit
       transient it compares with.
     - .ci/run's bench times; signoff/pending
   * - Z5
     - The quad block was fitted over 0.3 to 0.8 us while VG still moved (1.6 to 2.9 mV between
       the window's halves); the quad's cubic term read 7 % (tt) to 23 % (ss_cold) high, c3 at
       ss_cold -10.09 against -9.45 /V^2 after the fix.
     - low
     - The quad runs 1.3 us, fitted over 0.8 to 1.3 us, and livmix_meas.model.quad_block fails
       a record whose VG moves more than 0.2 mV, or whose DC current more than 0.5 %, between
       the window's halves (the runs: 0.04 to 0.08 mV, 0.02 to 0.04 %); tested.
     - tests/unit/test_meas_model.py; iip3 and model benches
   * - Z6
     - The fault's text said the small-signal gain barely moves; the blocks' gain falls 2.0 dB
       (tt) and 1.95 dB (ss_cold) (the followers' 1/gm at 6 uA against the 20 kohm half-load).
       It is still caught for the stated reason: c3 grows to -125 (tt) and -178 /V^2 (ss_cold).
     - low
     - Patch text and the [[fault]] comment restated.
     - signoff faults (buf_sink_ratio_slip)
   * - Z7
     - Wording: doc/measurements.md, section 10, described sweep/twotone.py's old mean of the
       two sides; signoff/pending and README still called the model's rows not built; the model's
       cubic turns back above x = 1 / sqrt(3 |c3|) (0.21 V at tt), so a curve of output against
       input from it would fold back.
     - low
     - Section 10 restated; pending rows removed and README restated after the clean-clone
       run; the model holds u at the cubic's peak beyond x_m, and its header gives its range
       (up to about 60 mV, the fitted levels).
     - (reading); model/livmix_bb.va

The reviewer found sound: the compression law and its exact inversion, and the cascade c3 = c_q
+ c_t g_q^2 to third order (the 20/60 mV pair approximates a 30 mV two-tone's IM3 to within a
tenth of the fifth-order term); the floating-source current (ip - in)/2, the probe's a_probe/2
and its sign (g_s 3.0 to 4.0 mS, two devices a source); P = V^2/800 and the worse-side choice;
the one-pole fit (within 0.01 dB of the TIA's |Z| at 0.8 to 3 MHz at all four corners); the
Verilog-A model's AC gain, .noise density and two-tone against its card; the stand-ins (the
blocks' gain within 0.005 to 0.075 dB of the whole circuit at every corner, CIN as drawn, RF1
the kit's device, i_dc and g_s in the right directions: the TIA bench's input at 0.547 V against
the quad bench's 0.551 V); the TIA bench's settling; the noise parameter (0.35 dB below
noise_narrow's frozen-LO density at tt, which includes the quad's flicker noise; no row reads
it); no silent pass (exit codes, error lines, output files, record coverage, non-finite values,
emptied run folders); the parameters taken from the bench's own corner; the fault a plausible
slip with no schematic changed for it; the iip3 bench's 33 to 62 s a corner.

Ninth round: loop margins under mismatch (AA1 to AA6)
-----------------------------------------------------

One reviewer with the landed single channel at commit 3382681, by reading, hand arithmetic and
runs of its own: the loop bench at ff_hot under signoff's eight fixed-seed mismatch samples at
-20 and 85 C (a configuration that includes signoff/livmix.toml and adds one mismatch row), the
narrow conversion's operating points over CI's eight tt samples, the loop bench with a DC source
in series with the replica's gate at ff_hot -20 C, a .noise of tt sample 1 at the LO's zero
crossing, and conv_wide at the crossed corner ss 1.62 V, res/cap low, -20 C. The fixes were
then made and run as the last column says; AA3's cause was found while fixing it (doc/failures.md,
section tia).

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - AA1
     - The specification's loop limit is crossed under mismatch: at lo90 the quad's conductance
       sets the TIA's feedback factor and follows VG - VS, and VG came from a replica of one
       2 um x 0.15 um finger. Over CI's eight tt samples VG - VS read 691.1 to 723.9 mV
       against 709.7 mV nominal (sigma about 13 mV); a DC source in series with the replica's
       gate at ff_hot -20 C gave 46.6 / 54.5 deg (narrow / wide) at -19 mV and 40.8 / 49.5 at
       -37 mV, about 0.35 deg a mV. The narrow differential margin read 45.5 to 60.0 deg over
       the samples at ff_hot -20 C (53.6 nominal; samples 3 and 6 under 50) and 49.95 to 60.1 at
       85 C. The narrow gain's spread over the tt samples (17.34 to 18.84 dB) has the same cause.
     - medium
     - The replica as four of the quad's 2 um fingers (W 8 nf 4, one mismatch draw a device,
       not m copies) at the same current density (129 uA), its feed's reference MP0 at four
       times the area, the VS copy loop's zero (gm_MR/CVG, now 12.8 MHz) met by a second zero
       (CCS 2 pF with RZS 16 kohm); in the TIA, RCF (1 kohm in series with Cf2), which takes the
       narrow feedback factor near the crossover toward wide mode's: +6 to 7 deg nominal at
       every corner. Clean-clone `.ci/run` of 6fe0107: narrow differential margin 61.8 deg nominal at
       ff_hot -20 C (53.6 before) and 58.0 to 67.6 deg over the sixteen mismatch runs; VS copy
       loop 72.7 deg nominal, 71.7 deg or more under mismatch; the narrow gain over the tt
       samples 17.70 to 18.59 dB (a 0.88 dB span against 1.50). VG - VS over the tt samples
       700.1 to 717.1 mV (rms 7.4 mV, against 12.6), a dev deck with signoff's seeds on the
       rbias of commit 9de6e34.
     - rows pm_narrow_mm, pm_wide_mm, pm_vs_mm (ff_hot, eight samples, -20 and 85 C),
       cg_narrow_mismatch, pm_narrow, pm_vs
   * - AA2
     - Noise on the bias lines becomes differential under mismatch: every tt sample read a worse
       NF than nominal (16.07 to 17.82 dB against 15.81), sample 1 with 0.49 dB more gain and
       1.20 dB more NF. In a .noise of sample 1 at the LO's zero crossing rbias's reference
       diode MN0 gave 1.70e-15 of 5.45e-15 V^2/Hz (31 %) and MN1 0.42e-15, against 1.2e-21 and
       3.2e-22 nominal: the reference's noise reaches the TIA on ibias_tia.
     - low
     - 0.16 V of source degeneration under MN0, MN1 and MN2 (RM0 to RM2, gm R = 1.5: the
       devices' noise about 8 dB down) and a 140 kHz RC (RFL 200 kohm, CFL a 5 pF MOS capacitor)
       on MN1's gate. What stays under mismatch is the VS copy amplifier's and the TIA's own
       bias devices' (each about 5 % of the density). Same run: the tt samples' NF 15.94 to 16.41 dB against 16.00 dB nominal (within
       0.41 dB). The nominal NF is 0.19 dB above the earlier 15.81 dB: the TIA's new
       common-mode load (AA3) adds its channel noise.
     - rows nf_narrow_mismatch, nf_narrow (the spread is read from the same runs; no row
       judges it)
   * - AA3
     - The wide CMFB margin could not be read under mismatch: at ff_hot -20 C samples 4 and 5
       printed no pm_cm_wide ("the unwrapped phase rose above +180 deg"), as at the crossed
       corner ss 1.62 V, res/cap low, -20 C, where conv_wide settles (12.91 dB, the output
       common mode flat to 0.17 mV) and the closed loop is stable: the loop-cut circuit had a
       right-half-plane pole pair near 1 MHz. Its cause: with the CMFB cut the TIA's input
       common mode reached its output common mode with a gain of 1.5 to 2.4 (up to 3.2 near
       0.4 MHz), so the TIA's common-mode input, through the quad, was a negative conductance
       on VCM; in samples 4 and 5 the output common mode sat 50 mV below vref (the slow path's
       mirror mismatch through the 16 uS error pair), which drew about 50 uA out of VCM and
       starved the sink-only VCM driver. The crossed corner's narrow CMFB margin read 47.3 deg.
     - medium
     - The TIA's common-mode-only load as two lvt 2/2 diodes and two cross-coupled lvt 2/2
       devices a side on n1 (0.15 mS common mode, none differential, no averaging resistor):
       that gain 0.96 to 1.14; RDE 51 to 16 kohm: the common-mode offset over the ff -20 C
       samples -25 to +11 mV (-53 to +3 before). Drawn (layout/tia.tcl), DRC 0, LVS match.
       The sink-only VCM driver stays the limit: dev runs that moved the TIA's common-mode
       reference read the loop-cut margin down to -65 mV of offset at tt, ss and ff -20 C and
       to -48 mV in all at ss 1.62 V, res/cap low, -20 C; beyond that the driver is starved.
       Same run: pm_cm_wide 84.9 to 89.9 deg and pm_cm_narrow 98.0 to 107.7 deg over the
       sixteen mismatch runs, every one read; crossed corners (`make corners`, commit c8b6f42):
       ss 1.62 V, res/cap low, -20 C reads 84.2 deg wide and 98.3 deg narrow, and every crossed
       corner holds.
     - rows pm_cm_wide_mm, pm_cm_narrow_mm (ff_hot, eight samples, -20 and 85 C),
       pm_cm_wide, pm_cm_narrow; make corners (doc/corners.md, fourth run)
   * - AA4
     - tools/merge_fingers.py's docstring said that a merged group matching no schematic device
       fails, while the code keeps such a group as its separate fingers (as it must for the
       matched mirror devices, drawn as separate 2 um instances).
     - low
     - The docstring says what the code does; LVS, not the merge, judges the drawing's devices.
     - tests/unit/test_merge_fingers.py (single-finger instances stay apart)
   * - AA5
     - `make demo`'s plot (tools/plot_if.py) titled a run on the extracted quad and TIA
       "(schematic)", and the committed doc/demo_if.png was of an older schematic run.
     - low
     - The title reads what each cell was from the run's cells.spice (signoff's header before
       each cell) and names the run's commit (`git describe --always --dirty`); doc/demo_if.png
       redrawn from `make demo` on the new circuit. The picture now reads "conv_narrow, run of daca8a4; extracted quad and TIA, rbias
       and buf schematics", CG 18.21 dB.
     - tests/unit/test_plot_if.py
   * - AA6
     - signoff/pending's run_budget quoted one machine's minutes (27.1 min for CI), while a
       clean-clone `.ci/run` of 3382681 took 11.5 min on another machine of eight cores (longest
       run 2.23 min).
     - low
     - run_budget restated with the figures of both machines, and kept only for what misses on
       the machine that runs CI (its whole run and its longest transients, estimated at twice
       the 13.2 min and 77 to 119 s of the faster machine's run of 6fe0107).
     - signoff/pending; .ci/run's bench times

The reviewer also found sound, by hand: the IF amplitude, the common mode and the power; merge_fingers
(every device group keeps its W, AD + AS and PD + PS; only floating and all-terminals-tied
dummies drop); and the model's Norton split.

Tenth round: the quadrature pair's plan (Q1 to Q5)
--------------------------------------------------

One reviewer with the specification, the whole plan of the quadrature pair (livmix_iq: two
channels, a CML divide-by-2 from a 4.88 GHz LO and LO drivers into the quads' drains), the
earlier findings and the landed single channel's netlists and results, by reading and hand
arithmetic, before the pair was built. The pair was then built as the fix column says; the
last column names what covers each finding and its first figures (development runs through
`signoff sim`, schematic rbias, buf, div2 and lodrv with the extracted quad and TIA, named by
commit; the clean-clone `.ci/run` figures are in the README).

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - Two full channels with their VG lines joined: VG sits at the mean of the two replicas'
       sources, so the channels' VG - VS differ by their sources' difference, which follows
       their drains' (dVS/dVD = 0.92), and each channel had its own VCM driver (offset sigma
       about 5 mV). At the gain's slope of 0.05 dB a mV of VG - VS, vcm_Q - vcm_I of 7.1 mV
       sigma is 0.3 dB sigma of I/Q imbalance: a 2 sigma sample reads 28.5 dB of image
       rejection, two drivers at +10 and -10 mV 25.5 dB, under the 30 dB row.
     - high
     - One rbias for both channels (xschem/rbias.sch): one replica and VG, one VCM driver, one
       vref; the VS sense averages all four sources (RS1 to RS4, 240 kohm each, 60 kohm in
       parallel as before); the second channel's TIA and buffer bias and 10 uA each for div2
       and lodrv from the same reference. lodrv holds all four drains at the one vcm with a
       CMFB a channel. In livmix the second senses take the first channel's sources.
     - lo_iq's lo_dc_iq (spread of the four drains' DC <= 2 mV) and lo_dc (<= 10 mV from vcm),
       tt, ss_cold and ff_hot at -20 and 85 C: 0.08 to 0.17 mV and 0.12 to 1.22 mV (the
       clean-clone `.ci/run` of 9a15071); irr_tt; make iq_mismatch (doc/iq_mismatch.md: 34.6 to
       54.5 dB over the eight samples at tt, commit eb5df1b); under mismatch, round eleven (IQ2)
   * - Q2
     - The LO path's power: 0.75 mA peak on each of four drain sides as class-A followers or
       switched pairs (4.25 mW) and a div2 able to switch that driver's input (2.5 mW) take
       the pair to 10 to 10.5 mW against the 9 mW row.
     - high
     - The budget restated from the loads (power_iq <= 11 mW). The quads' LO-on drain load is
       about 425 ohm a side, not 180 ohm, so a side carries about 0.36 mA peak; lodrv is a
       complementary current-steering bridge a channel (about 1.2 mW for both), so the row is
       set 3 mW lower, 8 mW; div2 1.36 mA at tt with R_L 1.28 kohm (lodrv's inputs are 31 fF).
     - power_iq in conv_iq at tt (<= 8 mW): 7.68 mW with div2 at 1.84 mA after round eleven's
       IQ1 (the clean-clone `.ci/run` of 9a15071)
   * - Q3
     - A start-up bench of the whole pair at every corner and temperature would take 1 M steps
       for a free-running divider (about 97 min a run), and conv_iq itself about 17.5 min alone,
       up to 31 min under load, past signoff's 30 minute run limit.
     - high
     - The divider's start and lock on the LO path alone (div_start: rbias, div2, lodrv, both
       quads; 2.04 us at steps of at most 10 ps); the pair's LO-on settling once, inside
       conv_iq's settling check; conv_iq's two runs side by side at steps of at most 12.5 ps with
       a stated 40 minutes; every run's time printed by CI.
     - div_start's lock row (<= 2 ns, every corner at -20 and 85 C); conv_iq's settling check;
       CI's run-time table: in the clean-clone `.ci/run` of 9a15071 conv_iq took 12.6 min (both
       runs side by side), div_start 3.3 to 4.0 min a run, lo_iq 5.5 to 6.7 min.
   * - Q4
     - Image rejection from one tone is unsigned and mixes the phase errors: with loq_p and
       loq_n crossed the unsigned figure still reads 38.8 dB while the next stage receives the
       image; an LO error of 1.5 deg with an IF mismatch of 0.5 deg reads 36.8 dB on the wanted
       tone while the image really gets 33.6 dB.
     - medium
     - irr_db signed, the wanted tone (LO + 1 MHz) and the image (LO - 1 MHz) run on their own
       and combined as I + jQ, the wanted run's kept component over the image run's
       (doc/measurements.md, section 15); where the image null is below what the record can
       tell, the figure is that lower bound and says so.
     - conv_iq's irr_tt (>= 30 dB): 94.6 dB or more at tt (a lower bound: the image null is
       below what the record resolves; the clean-clone `.ci/run` of 9a15071);
       tests/unit/test_meas_iq.py (the known answer 29.45 dB for e = 1.0593 and 2 deg, Q
       swapped negative); the fault lodrv_q_swap (Q drivers crossed), caught by lo_phase at
       180 deg in the same run
   * - Q5
     - lo_iq with the quads' sources pinned at the drains' DC makes the drivers carry the
       quads' short-circuit rectified current (0.35 mA at tt, 0.42 mA at ss_cold), two to three
       times the pair's own: lo_dc fails or lodrv is sized for a case the product never sees.
     - medium
     - lo_iq loads each quad's sources as the TIA does (the model's quad block): RF1 from each
       source to a follower of vref, CIN 1.5 pF a side, 0 V across the pair.
     - lo_iq (benches/lo_iq.sp); lo_dc as above

Eleventh round: review of the built pair (IQ1 to IQ7)
-----------------------------------------------------

One reviewer who had no part in the pair's circuits, with the pair as first built (commits
230f373 and earlier: div2 at 1.36 mA, lodrv with one CMFB a channel), by reading, hand
arithmetic and runs of his own: the LO path (lo_iq's deck at LO2 4.88 GHz, 300 mV) at tt under
the kit's mismatch with signoff's seeds 1 to 8, the same with one block's devices enlarged at a
time, and the measurement code on the unit tests' records. The fixes were then made by the
designers as the fix column says; the last column names what covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - IQ1
     - lo_phase_mismatch fails: over the eight samples at tt the drains' I/Q phase error read
       +4.67, +2.06, -0.28, +1.95, -2.07, +2.54, +0.64, +0.59 deg at 4.88 GHz (rms 2.27), +5.50
       deg at 150 mV, against 3 deg; 4.67 deg alone caps the image rejection at 27.8 dB. div2's
       outputs carried 3.63 deg of sample 1's: its latches, with 8/0.15 clock pairs and a 0.25 V
       peak clock that never fully steered the tails.
     - high
     - div2: a fuller clock (input buffer 0.83 mA, 0.50 V peak), its load resistors RB at
       2.85 um width (their mismatch made unequal single-ended clock amplitudes, 0.74 deg rms
       alone), buffer pair 16/0.15, clock pairs 12/0.2, latch tails 0.45 mA; 1.84 mA in all.
       div2's own error 0.71 deg rms over 24 samples (1.34 deg worst); the drains' worst of the
       eight +2.22 deg at 300 mV and +2.86 deg at 150 mV (dev decks, the earlier lodrv).
     - lo_phase_mismatch (eight samples at tt, all four LO2 conditions): -1.09 to +1.57 deg in
       the clean-clone `.ci/run` of 9a15071, with lodrv's IQ2 fix; make iq_mismatch (the image
       rejection 34.6 to 54.5 dB over the same samples)
   * - IQ2
     - Q1's I-to-Q drain DC imbalance came back inside lodrv, and the rows meant to guard it ran
       without mismatch: each channel's CMFB error pair (pfet_01v8_lvt 4/2, sigma VT 3.85 mV)
       and mirror set its drains' common mode; over the eight samples the Q-minus-I drain common
       mode read 6.8 mV rms, up to 12.9 mV; the four drains' spread up to 18.7 mV; a drain up to
       14.1 mV from vcm; the I/Q LO amplitude error 0.38 dB rms, up to 0.55 dB (0.06 dB a mV of
       common-mode difference).
     - high
     - lodrv's error pair at 16 times the area (16/8 um) and its mirror 4/8 um, CC 1.8 pF with a
       4 kohm zero (loop margin 68 deg or more at tt, ss -20 C and ff 85 C): common-mode
       difference 1.5 mV rms, 3.1 mV worst; each drain within 5.3 mV of vcm; amplitude error
       0.17 dB rms, 0.26 dB worst; the spread of the four 9.8 mV worst, set by the p-to-n
       difference inside a channel (the switches' and the quads' mismatch), which a common-mode
       loop cannot correct. The rows lo_dc_mismatch, lo_dc_iq_mismatch and lo_amp_iq_mismatch
       judge the same eight samples as lo_phase_mismatch (no further runs).
     - rows lo_dc_mismatch (2.90 to 6.99 mV, met), lo_dc_iq_mismatch (3.8 to 12.6 mV) and
       lo_amp_iq_mismatch (-0.18 to +0.27 dB), eight samples at tt in the clean-clone `.ci/run`
       of 9a15071; the two not met stand in signoff/pending with their figures
   * - IQ3
     - lo_amp fails at both ends of its window: 384.7 mV at ff 1.98 V -20 C, 4.70 GHz, and
       242.0 mV at ss 1.62 V 85 C with 150 mV: a 4.0 dB spread against a 2.9 dB window, so no
       tail current fits every case (the bridge drives a current into an impedance that moves
       with process and temperature).
     - high
     - Not fixed: an amplitude loop (a detector on the drains against a replica) was tried and
       did not close in time (doc/failures.md); the tails are centred on tt (270.4 to 332.0 mV
       over its two temperatures and four LO2 conditions; ff -20 C 354.1 to 373.5 mV, ss 85 C
       245.3 to 263.2 mV, the clean-clone `.ci/run` of 9a15071). lo_amp stands in
       signoff/pending with its figures.
     - lo_amp (every corner at -20 and 85 C)
   * - IQ4
     - irr_db passed an image run of another level: with the image run's channels 20 dB weaker
       the unit tests' records (true rejection 29.45 dB) read 49.44 dB.
     - low
     - Each channel's gain in the image run must lie within 1 dB of its gain in the wanted run
       (a channel alone converts both tones alike), or no figure.
     - tests/unit/test_meas_iq.py (an image run 20 dB weaker or stronger gives no figure)
   * - IQ5
     - lodrv's two common-mode loops had no stability bench or row; the margin in its schematic
       came from a scratch run.
     - low
     - Not built yet: lodrv has no loop-break ports. The designers' loop runs (Tian's method cut
       at the error pair's gate, its gate capacitance modelled) read 68.9, 72.9 and 68.3 deg at
       tt, ss 1.62 V -20 C and ff 1.98 V 85 C.
     - signoff/pending (lodrv_cmfb_pm)
   * - IQ6
     - With the LO rows at -20 and 85 C, ss_cold and ss_hot give the same runs: two of eight
       runs of lo_iq, div_start and the fault's reruns were doubled.
     - low
     - The LO rows and lock run tt, ss_cold and ff_hot at both temperatures, with that reason.
     - signoff/livmix.toml; CI's run-time table
   * - IQ7
     - rbias's note on MP10 gave its VSD as 0.6 V or more at ss_cold; it is about 0.41 V (div2's
       ibias pin sits at its diode's VGS plus 10 uA through 35 kohm), still saturated.
     - low
     - The note corrected.
     - xschem/rbias.sch

Found sound by the same review: the I/Q order and sign (Q lags I by 90 deg through div2 and
lodrv), the signed image rejection, its tests and the hand formula; the fault lodrv_q_swap (it
crosses only the Q bridge's drains, and lo_phase reads 180 deg); the rbias change in livmix (port
order, 120 kohm of sense a source as before, no current in the open outputs, negligible gate
load); div2's division at ff 85 C with 150 mV; the kit's mismatch for m-copied tails; lo.py's lock
rule and settling guard; the drains' DC without mismatch (within 1.04 mV of vcm).
