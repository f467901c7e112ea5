# Design failures

Each failure met while designing livmix, with its cause and fix. "Bench" names the deck or run
that showed it; figures are from schematic simulations unless a line says otherwise.

## quad and baluns

- **RF step-up only 1.2x instead of 2x** (quad with ideal virtual grounds, tt transient, first
  balun cut L1 = 6 nH, k = 0.85). Cause: the primary's magnetizing reactance (92 ohm at 2.44 GHz)
  shunted the 100 ohm source. Fix: L1 = 15 nH (230 ohm), k = 0.9: 3.5 mV peak on the gates from
  2 mV EMF; LO balun L1 = 12 nH: 0.27 V peak on the drains.

## rbias

- **VCM collapsed to -0.6 V at a 0.3 mA load** (rbias bench). Cause: the bench pulled current out
  of VCM, which the sink-only driver can supply only up to its standing current; the quad's
  rectified current flows into VCM. Fix: the bench pushes the current in.
- **VS copy loop 53 deg** (rbias Tian bench). Cause: crossover too close to the zero gm_MR/CVG.
  Fix: CVG 22 pF, CCS 0.46 pF: 64 deg or more.
- **VS copy offset sigma 5 mV** (rbias, 12 tt_mm draws). Cause: small pfet_01v8_lvt pair
  (W/L = 8/1) and 2/2 loads. Fix: pair 16/2, loads 4/4: sigma 2.4 mV; that fix lowered the
  mirror pole (PM 56 deg), so the tail went to 10 uA: 64 deg.
- **VCM took 0.8 us to recover from a 0.3 mA step** (rbias step bench). Cause: CCM = 5.5 pF made
  the loop slow (1 MHz). Fix: CCM 1.8 pF with RZ 8 kohm cancelling the output pole: 0.3 us.
- **Replica current 37 uA instead of 34 uA** (rbias op). Cause: the one-finger reference branch
  carried 5.4 uA. Fix: replica feed cut to 13 fingers: 34.5 uA.
- **Deep n-well junction modelled with the wrong diode** (netlist read). Cause: the replica's
  p-well to deep n-well junction was drawn as diode_pw2nd_05v5 (n-diffusion in p-well) with its
  area in m2 instead of the kit's um2. Fix: model__parasitic__diode_pw2dn, area 25 um2,
  perimeter 20 um, as in the quad.

- **VS copy loop 30 deg with the four-finger replica** (dev Tian run, ff_hot -20 C). Cause: four
  times gm_MR moved the loop's zero gm_MR/CVG from 3.5 to 12.8 MHz, onto the 15 MHz crossover.
  Fix: CCS 2 pF in series with RZS 16 kohm, a second zero at 5 MHz: pm_vs 72.5 deg or more at the
  locked corners and 69.6 deg or more over the eight mismatch samples at ff_hot (signoff sim on
  commit 9de6e34).
- **Nominal NF 0.05 dB worse after degenerating the reference mirror** (noise_narrow at tt:
  15.857 against 15.806 dB). Cause: equal degeneration units moved ibias_tia from 40.77 to
  40.13 uA and MN2 from 4.97 to 5.07 uA, which raised VG - VS by 1.3 mV and the TIA's noise gain
  with it. Fix: RM1 2.7 % shorter and MN2 back to its old current: 15.804 dB.
- **A 4 % stronger replica, tried for the TIA's narrow margin, cost 0.05 dB of nominal NF** (dev
  .noise). Cause: 2.75 mV more VG - VS raised the TIA input pair's noise share 5 % for 0.11 dB
  of gain. Not kept; MP0, the replica feed's reference, got four times the area instead (the
  feed's ratio error 3.6 % to 1.8 % sigma).
- **The RC filter alone left a mismatch sample 0.57 dB above the nominal NF** (dev estimate). Cause:
  MN1's own channel noise is not behind the filter, and a linear RC at 1 MHz that the start-up
  can wait for needs a small resistor and a large capacitor (the resistor's own noise is 4kT R /
  (omega tau)^2 at the output). Fix: 0.16 V of source degeneration under MN0, MN1 and MN2
  (RM0 to RM2) with the RC (RFL, CFL) on MN1's gate: every tt sample within 0.42 dB of nominal.

## whole circuit

- **Start-up latched and then relaxed** (bench startup at tt, -20 and 85 C; also wrong operating
  points in loop and noise_narrow). Cause: while vdd ramps, the TIA outputs follow vdd, Rf pulls
  the TIA inputs up with them and the quad is still off (VG lags), so the pfet_01v8_lvt input
  pair is cut off and nothing pulls the outputs down; the outputs then dump current through Rf
  and the quad into VCM, which the sink-only VCM driver takes, and with the CMFB referred to VCM
  the two loops chased each other (outputs 0.01 to 1.79 V, VCM 0.14 to 0.75 V, period about
  1.6 us). Fix, first part: the TIA's common-mode reference is rbias's vref divider, not VCM.
  Second part: the TIA entries below (tail clamp, CMFB rebuilt); start-up now settles in 1.6 to
  2.3 us at every corner (.ci/run of commit a2a0954, bench startup).
- **Loop and noise figures taken at operating points that were no DC solution** (bench loop:
  |T| of 1e-6 to 1e-11 in some runs, lo0 and lo90 identical; noise_narrow: 44 dB at ff_hot, with
  phases cos 0 and cos 90 deg giving the same density). Cause: each AC or .noise run found its
  operating point starting from the state that the previous analysis left, the LO transient's
  last time point with currents in the balun windings (0.12 to 5.8 V across them), and converged
  to a state that is not a DC solution of the frozen circuit. Fix: the loop deck re-parses the
  circuit (alterparam, reset) before every AC run; the noise and kappa decks reset after their
  transient. NF at ff_hot then reads 19.0 dB (signoff sim noise_narrow --corner ff_hot).
- **Conversion figures unsettled at one mismatch sample and at ss_cold** (full run: conv_narrow
  tt sample 5, amplitude 2.4 % apart between the halves; bw_wide ss_cold, 1.0 %). Cause: the
  output common mode and the replica still drift after 0.4 us (the CMFB's slow integrator,
  tau about 0.4 us). Fix: the window starts after 0.8 us of settling (0.8 to 1.8 us).

- **Mismatch samples 5 and 7 unsettled in conv_narrow** (.ci/run of commit b03211b: the IF
  amplitude of the two halves of the window 1.1 % and 1.5 % apart). Cause, read from the
  records (dev runs of conv_narrow at tt, samples 5 and 7, with VCM, the quad's sources, VG and
  the CMFB integrator saved): VCM stepped by 4 to 7 mV within 6 ns at isolated times (0.7 us in
  sample 5, 1.38 us in sample 7) and then stayed put; 4.5 mV on VCM's 29 pF in 6 ns is about
  20 mA, which nothing in the circuit can supply. With reltol 1e-4 the steps moved to other
  times (0.9 and 1.5 us); with `method=gear` they were gone and sample 7 settled (halves 0.5 %
  apart, 16.65 dB). The trapezoidal rule rang on the LO balun's centre tap (tightly coupled
  halves, k = 0.999). Fix: every bench runs with Gear integration (signoff/livmix.toml
  [spice] options); at tt the narrow gain is 17.38 dB with Gear and 17.36 dB with the
  trapezoidal rule.

## tia

- **Model check rejected some finger splits** (TIA bench): nfet_01v8 at L = 1 um with 4 um or 6 um
  in 2 or 3 fingers gives negative Pclm/Dsub in the kit's bins. Fix: 2 um fingers, ratios made
  with mult of one unit device (mirrors of unequal total width were off by up to 50 %).
- **pfet_01v8_lvt at L = 0.15 um has no model.** Fix: bias switches at L = 0.35 um.
- **Output common mode 26 mV low** (TIA bench). Cause: mirror mismatch in the error amplifier
  from unequal drain voltages and finger widths. Fix: L = 1 bias devices, equal fingers.
- **CMFB on the whole first-stage load: 40 deg** (narrow, 90 ohm source). Cause: the output sees
  Cf in series with the source resistance as a common-mode load, a pole at 9 to 16 MHz inside the
  CM crossover. Fix: small CM actuators beside replica-biased loads.
- **Input-referred noise 7.9 nV/rtHz** (TIA .noise). Cause: L = 2 NMOS loads (flicker, thermal).
  Fix: L = 4, W = 60 um with 1.2 kohm degeneration: 5.1 nV/rtHz.
- **Outputs latched at vdd at power-up** (whole circuit, startup). Cause: with the quad still off,
  Rf pulled the inputs up with the outputs and cut the input pair off. Fix: clamp pair MK1/MK2 on
  the tail, gate at vdd/2, which carries the tail current into both first-stage outputs when the
  inputs rise; off in normal use (0.01 to 0.06 uA).
- **CMFB conditionally stable** (phase -250 deg near 30 kHz at 40 dB of loop gain; relaxation at
  power-up). Cause: the PI capacitor and the Miller capacitor made two integrators. Fix: a
  degenerated error pair into a diode (cmo) mirrored 1:1 into the actuators, the Miller capacitor
  the only integrator; a slow bounded integrator (2.5 pF, -30 to +8 uA a side) nulls the DC error.
- **Relaxation at -20 C with a lag-type slow path** (whole circuit). Cause: the slow path carried
  45 uA and wound down during start-up. Fix: bounded integrator with at most 10 uA of authority.
- **Unstable common-mode pole pair through Rf at ss -20 C, wide, CMFB cut** (TIA bench). Cause:
  the input common mode reached the first-stage outputs through the tail's output resistance.
  Fix: tail at L = 4 and a weak common-mode-only load M3d/M4d.
- **Differential loop 54.6 deg at ff_hot -20 C.** Fix: nulling resistor 1.5 kohm.
- **Narrow gain 15.75 dB at tt** (signoff sim conv_narrow --corner tt, target 17.5 dB). Fix: Rf
  3.7 kohm, Cf 17.1 pF: 17.36 dB (.ci/run of commit a2a0954).

- **A mode change collapsed the TIA's bias** (design review V1; dev transient at tt, LO on,
  mode stepped narrow to wide: the input pair's VSG fell from 0.437 to 0.33 V). Cause: the
  mode switch tied the wide-mode devices' gates (about 15 pF) to ibias (about 26 pF), fed by
  10 uA. First fix: the wide devices keep their gates on ibias and are switched in their drains;
  ibias then moved 13 mV instead of 0.24 V.
- **Outputs fell to 0.09 V at a mode change** (same transient with the drain switches; 0.04 V at
  ss_cold). Cause: the tail increment (MT1w, 147 uA) arrived at once, the load increment only
  through vb3 (MB3 with 5 pF of load gates, about 36 ns): 73 uA a side of imbalance, twice the
  CMFB's fast authority. Tried and dropped (TIA-alone mode-change bench, 2 s a run): RC-slowed
  switch gates (150 kohm, 0.8 pF: slower recovery, 0.44 / 0.75 us against 0.32 / 0.49 us), a
  bleed across the Cf2 switch (no change), a separate drain-switched load increment M3w/M4w
  (worse: its drain node charged from 0 V out of n1). Fix: the first stage is not switched
  (245 uA in both modes); the wide increment is the output stage only, M7w/M8w sourced and
  M5w/M6w sunk together (source switches): output common mode within 15 mV and back in 50 ns
  (TIA-alone, tt and ss_cold).
- **A drain switch at the output passed 37 uA of 150 at ss_cold** (design review W3: MSW7/MSW8,
  nfet with gate at vdd and source at the output, 0.84 V at the top of the swing, body effect).
  Fix: the output-stage switches sit in the sources (pfet MSW7/MSW8 to vdd, nfet MSW5/MSW6 to
  vss), where their VGS is the whole supply.
- **IF gain still 8 % off 0.4 us after a mode change** (signoff sim mode_switch at tt). Causes:
  the switches kick ibias through their gate-drain capacitance, and ibias (41 pF of gates on an
  8/1 diode at 10 uA, gm 0.1 mS) recovered with tau 0.4 us; and the replica followed the quad's
  sources through a 0.11 us filter (RS1/RS2 with CSA 1.8 pF), so VG - VS, which sets the quad's
  kappa (about 1 % of gain per mV), carried the sources' common-mode swing. Fixes: the reference
  diode MPref is four 8/1 fingers at 40 uA (ibias within 1 mV 0.26 us after the edge, not
  1.0 us); CSA 0.5 pF (31 ns; 0.2 pF, 12 ns, cost the VS copy loop 8 deg at ff_hot -20 C
  through MP7's gate).
- **Mirror ratios off by 13 to 25 % after drawing matched devices as nf fingers** (design
  review W1, W2: MXI against MD2 0.436 instead of 0.5, rbias MN1 50 uA instead of 40 uA; the
  TIA output common mode 171 mV below vref at tt, power_wide 3.09 mW). Cause: the kit's models
  bin an nf device, and correct its VT, by its total width, so W = 8 nf = 4 is not four W = 2
  units. Fix: the matched mirror devices (M3c/M4c, MD1/MD2, M3d/M4d, MXI) are separate
  instances of the 2 um unit, each with its own mismatch draw; MN1 is four m copies of MN0's
  unit. Read again later: under signoff's start-up file (`ngbehavior=hsa`) the kit bins an nf
  device by its finger width (at tt, W 8 nf 4, W 2 nf 1 and W 12 nf 6 nfet_01v8_lvt at one bias
  carry 33.73 uA a finger each, and a W 16 nf 8 nfet_01v8 within 0.01 % of four W 4 nf 2); plain
  ngspice without it bins by total width (a W 8 nf 4 finger 25 % above W 2 nf 1), which is what
  this entry saw. The threshold's corner correction uses the total width under both.

- **Narrow gain 7.67 dB at fs 1.8 V 85 C and 9.89 dB at ff 1.62 V 85 C** (crossed corners,
  `make corners`, conv_narrow, on the circuit before the first stage stopped switching;
  doc/corners.md). The differential loop had no gain at lo0 at the same corners. Cause: the input
  pair M1/M2 was in triode (VSD 66 to 86 mV against Vdsat 140 to 160 mV): a fast, hot
  pfet_01v8_lvt needs only 0.26 to 0.29 V of VSG, so the tail sat below the pair's drains plus
  Vdsat, and those drains were held one VGS of M5 (0.67 to 0.72 V) above ground, with the inputs
  at VS (0.47 to 0.53 V). Fix: the pair's body at vdd (the body effect lifts VSG, and the tail,
  by about 0.1 V) and the drivers M5/M6 (and M5w/M6w) nfet_01v8_lvt (n1 0.1 V lower): pair VSD
  0.31 V at fs 85 C and 0.34 V at ff 1.62 V 85 C (operating points, LO off); MT1 keeps 0.40 V at
  ss 1.62 V -20 C.
- **Wide CMFB margin unreadable at ss 1.62 V, res/cap low, -20 C** (crossed corners, loop, lo90,
  same earlier circuit). Cause: a right-half-plane pole pair of T near 2.3 MHz with the CMFB cut
  (the phase turns +180 degrees through the peak); 56 degrees if read modulo 360.

- **Narrow differential loop 53.6 deg at ff_hot -20 C, 45.5 deg in a mismatch sample** (loop bench;
  sweep/mismatch_ff.toml at ff_hot). Cause: in narrow mode the feedback factor near the 160 to
  180 MHz crossover is Cf/(Cf + Cin) = 0.85 against wide mode's 0.6, so narrow had 7 deg less
  margin; the quad's conductance, which follows VG - VS, moved it 0.35 deg a mV under mismatch.
  Tried and dropped (dev runs, extracted): a smaller Cf2 switch (+0.7 to 1.5 deg), Rz 2 kohm
  (+1.7 deg, wide -3.3 deg), Cc 0.49, 0.55 and 0.6 pF (+4.4, +6.5 and +8.2 deg, but bw_wide at
  ss_hot 11.25, 11.05 and 10.86 MHz against 11.61). Fix: RCF, 1 kohm in series with Cf2, which
  takes the narrow feedback factor toward wide mode's above 12.7 MHz: +6.0 to 7.3 deg at every
  corner, wide mode unchanged (and with the four-finger replica, 61.8 deg nominal and 58.0 deg
  or more over the mismatch samples at ff_hot).
- **Wide CMFB margin unreadable at lo90 in two of eight mismatch samples at ff_hot -20 C and at
  ss 1.62 V, res/cap low, -20 C** (loop bench; the return ratio's phase rose above +180 deg near
  1 MHz). Cause, from plain-ngspice reruns of sample 4 (signoff's start-up file): holding VCM
  still made the wide CMFB loop read (84.7 deg), holding pbt, n1c, ibias, vb3 or cmi2 did not.
  With the CMFB cut, the TIA's input common mode reaches its output common mode with a gain A of
  1.5 to 2.4 (2.5 to 3.2 near 0.4 MHz, where the tail's coupling into pbt adds to its output
  conductance), so the TIA's common-mode input is Rf/(1 - A), a negative conductance (-0.73 mS
  at DC, -2.7 mS at 0.3 to 0.5 MHz at VCM through the quad). In samples 4 and 5 the TIA's
  output common mode sat 53 and 50 mV below vref (the slow CMFB path's mirror mismatch referred
  through the 16 uS error pair), which pulled about 50 uA out of VCM through Rf and the quad;
  the sink-only VCM driver's MN8 fell from 60 to 10 to 32 uA and its admittance from 48.9 to
  10.7 mS at DC and to 0.27 mS above 1.5 MHz, below the TIA side's: the loop-cut circuit had a
  right-half-plane pole pair. The old CM-only load (regular nfet 2/4 on the RA-averaged n1c,
  1.5 uA a side) was nearly off at ss -20 C, where A was largest; six times more of it put the
  RA-n1c pole's peak in A (2.0 at 2 MHz) and the pair on the jw axis. Fix: the CM-only load as
  two lvt 2/2 diodes and two cross-coupled lvt 2/2 devices a side (0.15 mS of common-mode
  conductance, none differential, no averaging resistor): A 0.96 to 1.14; and RDE 51 to
  16 kohm, so that the slow path's mirror mismatch leaves less common-mode offset (-53 to +3 mV
  over the ff -20 C samples before, -25 to +11 mV after). Every sample and the crossed corner
  read (84.6 deg or more over the samples, 84.3 deg at the crossed corner, -20 C).
- **The first diode and cross-coupled load raised cmi2 to 1.07 to 1.21 V and the common-mode
  error to +26 to +49 mV** (operating points). Cause: MXI's and MTI's output conductance; the
  load's 13 uA a side came out of M3's share. Fix: MPB 36 to 32 uA: cmi2 0.83 to 0.97 V.
- **One 2/2 unit of each type a side failed an offset stress at ss 1.62 V, res/cap low, -20 C**
  (the TIA's common-mode reference moved -50 mV in a dev run). Fix: two units of each.
- **An offset stress overstated the tolerance** (dev runs with the first diode load, which still
  had the +26 to +49 mV systematic error). Rerun on the drawn circuit, the crossed corner failed
  at -50 mV more; this led to RDE 16 kohm.

## layout

- **Via enclosure errors in the first quad drawing** (`signoff run signoff/quad.toml`, drc: 56
  via.5a and 4 m2.5 in KLayout, 416 via.5a/via.4a and 16 met2.4/met2.5 in Magic). Cause: metal-1
  strips ended at the via's edge and were narrower (0.23 um) than the via's 0.26 um pad, and the
  source-join vias sat 0.15 um from the metal-2 tracks' ends; a 0.15 um via needs 0.085 um of
  metal on two opposite sides. Fix: strips 0.26 um wide, running 0.165 um past each via's centre;
  tracks 0.3 um longer at each end. DRC then 0.
- **tia: every resistor extracted as res_generic_po** (`signoff extract signoff/tia.toml tia`:
  res_generic_po 16, res_high_po 0). Cause: the drawing script ran Magic's DRC (`drc style
  drc(full)`, `drc check`) before `gds write`; the GDS then lacked the resistor cells' rpm layer
  (86/20), without which a high-resistance poly reads back as generic poly. Fix: write the GDS
  first, run Magic's DRC after it (layout/tia.tcl).
- **tia: inp shorted to the n-side switches** (extraction: inp with two extra switch terminals and
  an extra RF end, inn without them). Cause: both flanks continued the pair's row-3 gate track,
  which is inp from strap to strap. Fix: each flank's input rail at 93.1 um, between two rows'
  gate tracks, fed from its own side's strap by a via.
- **tia: Miller capacitor shorted (outp = zp)** (extraction: CC with both plates on outp). Cause:
  the outp metal-3 vertical ran down across the zp metal-3 line from RZ to CC. Fix: the vertical
  starts at 33.9 um, above that line.
- **tia: sq shorted to vb3 at MQ.** Cause: MQ's drain jog to the vb3 trunk (metal 2) crossed its
  own source's metal-2 vertical. Fix: drain and source strips exchanged, the two wires on
  opposite sides.
- **tia: loads' sources, n1 ends of RA and n1c open** (LVS: s3, s4, n1c unmatched). Cause: the
  metal-3 feeds from RL, RA and the bank ended at y = 25.0 um, the straps began at 25.4 um. Fix:
  feeds to 25.7 um. LVS then matched (70 devices, 13 ports).
- **tia drawn: whole-circuit common-mode loop 42.1 deg, wide, tt -20 C** (`signoff sim` of the
  loop bench on a copy of signoff/livmix.toml giving quad and tia their layouts; 72.1 deg on the
  schematic, 72.2 deg with the quad alone drawn; limit 50). Cause, from plain-ngspice reruns of
  that deck (cm wide, lo90 only: 44.4 deg with every extracted capacitor, 73.4 deg with none) with
  groups of them removed: the tail node's 0.79 pF (its well 0.19 pF, MT1's strips beside its gates
  and vdd 0.22 pF, the pair's tracks 0.34 pF) is worth 13 deg, csp's and csn's 0.2 pF to ground
  (CF2's bottom plates over the bias mirror and the substrate; in wide mode CF2 hangs on the
  output through the open MSC) 12 deg, the CMFB's own nodes 6 deg, inp/inn 2 deg. The TIA-alone
  loop bench (180 ohm to a fixed VS) does not see it: the input common mode is pinned there. Fix:
  not made in the layout (open); the schematic lacks the tail well's diode and the MIM bottom-
  plate parasitics that set this margin.
- **tia redrawn for the final circuit: 54 errors in Magic's DRC** (layout/tia.tcl with
  LAYOUT_DRC=1): capm.11 (the metal-3 stub from CF2's bottom plate to the fbp spine 0.6 um high
  against its via pad's 0.7 um, a notch beside the MIM; fix: the stub as high as the pad);
  nwell.2a and hvi.5 (the generator's pfet cells carry their own n-well 0.25 um past the drawn
  one, so the clamps' tail well and the pair's new vdd well were 1.05 um apart; fix: the tail
  well drawn to 72.5 um, the vdd well from 73.85 um); met1.6 (MSW7's bottom gate contacts left
  unjoined; fix: a gate bar on both rows); met2.2 and met2.5 (the s5w rail stopped 0.02 um past
  its via on one side; fix: 0.25 um past on both). DRC then 0, and LVS matched at the first run
  (85 devices, 13 ports).
- **tia redrawn: whole-circuit common-mode loops 39.7 to 53.0 deg** (`signoff sim
  build/try/livmix.toml loop --corner tt,ss_cold`, quad and tia extracted; schematic 60.0 to 67.4
  deg; at ss_cold -20 C, wide, lo90, no margin readable). The pair's body at vdd and CF2's bottom
  plate on the output took off what cost the earlier drawing (tail 0.79 to 0.60 pF, csp to vss
  0.2 pF to 14 fF). Cause, from plain-ngspice reruns of the tt -20 C deck (common-mode loop,
  lo90, narrow / wide: 47.5 / 49.6 deg with every extracted capacitor, 70.8 / 63.7 with none of
  the TIA's) with groups removed: the capacitance into ibias is worth 17.2 / 10.8 deg (ibias to
  tail alone, 0.11 pF from MT1's drain strips beside its gates, 8.5 / 5.5; to outp, fbp, s7w and
  their mirrors 6.5 / 4.3; to inp/inn, CF1's bottom plates over MT1's gates, 3.1 / 1.9), into vb3
  6.6 / 5.7; tail's other capacitance 3.6 / 2.7, csp's 1.0 / 0.3, and the CMFB nodes' own -2.3 /
  -2.5 (it helps). ibias (about 41 pF of gates behind the 40 uA diode MPref) carries what the
  loop's nodes couple into it to M7/M8 and MT1. Fix: not made (open). The layout could take off
  perhaps 5 deg (MT1 and MPB out from under CF1's and CF2's bottom plates, into the empty well
  under CIN, whose bottom plate is vss; the vb3 and cmi jogs apart); the rest is in the devices
  and needs the circuit: e.g. MT1's gate fed from ibias through its own RC, or the output stage's
  gates (M7/M8, M7w/M8w) on a bias line of their own, so that the tail's and the outputs'
  coupling does not reach one shared high-impedance gate line.
- **tia drawn with RBT and four M3d/M4d a side: whole-circuit pm_cm_wide unreadable at four of
  six runs** (`signoff sim build/try/livmix.toml loop --corner tt,ss_cold,ff_hot`, quad and tia
  extracted: tt -20 C, ss_cold -20 C and 85 C, ff_hot -20 C; the schematic reads 61.7 to 69.6
  deg). At lo90 in wide mode the CMFB loop's gain (break cmo -> cmi) climbs about 250 deg in
  phase around 1.2 MHz, below its 6 to 10 MHz crossover, with no dip in magnitude: the circuit
  with the CMFB cut has a right-half-plane pole pair there (the VCM driver's loop against the
  TIA's input common mode with cmi held), as the schematic's note on M3d/M4d describes for the
  first cut; the drawn cell's parasitics still put it there with the doubled M3d/M4d. Reruns of
  the tt -20 C deck in plain ngspice with groups of the TIA's extracted capacitors removed
  (common-mode margin wide / narrow): pbt's (0.32 pF) removed 80.6 / 87.5 deg, tail's removed
  75.6 / 81.0, all of the TIA's removed 67.5 / 75.0; all three read cleanly. The cause is thus
  the capacitance on MT1's gate line behind RBT, most likely the 0.11 pF to tail (MT1's drain
  strips beside its gates, common to both groups): with the gate now behind 20 kohm, that
  drain-to-gate coupling is no longer held by the diode MPref. The
  readable figures all meet 50 deg (narrow common mode 55.2 to 68.5 deg, up from 39.7 to 51.6
  in the earlier drawing; wide at lo0 74 to 77 deg), and pm_vcm and pm_vs, broken elsewhere with
  the CMFB closed, read 89 to 91 and 59 to 65 deg. Fix: not made (open). The tail-to-pbt
  coupling is inside MT1's drawing (its metal-1 and li drain strips run the length of every
  gate, its metal-2 drain rails cross them); the remedies are to draw MT1 with less of it (drain
  rails off the gates, narrower strips) or, in the circuit, a capacitor from pbt to vdd that
  holds the gate line against it; which capacitor of pbt matters was not split further, and a
  closed-loop check (a step at cmi, the startup bench) was not run.
- **A bypass on pbt, tried on the extraction only** (dev runs of the loop deck on the merged
  extraction of the drawn TIA, with an element added to its netlist; not built): an ideal 10 pF
  from pbt to vdd reads tt -20 C (69.6 deg wide) but not ss_cold -20 C; 30 pF reads both (wide
  74.5 / 69.0 deg, narrow 76.7 / 70.9 at tt / ss_cold -20 C). A pfet_01v8_lvt capacitor of
  3600 um2 (W 600 L 6, S, D and body at vdd) in its place reads tt (72.6 deg) but not ss_cold
  -20 C wide, and ff_hot -20 C narrow differential falls to 51.1 deg. Open: the wide CMFB row stays
  in signoff/pending with these three attempts.
- **The drawn TIA's wide common-mode loop and ss -20 C wide start-up: closed by MCB, a bypass
  on pbt.** After the three attempts above, a MOS capacitor with its gate on vdd (pfet_01v8_lvt, its
  strips and its own n-well on pbt) in place of the one with its gate on pbt: in dev runs
  of the loop deck on the merged extraction (element added to the netlist, ss_cold -20 C, not
  signoff's start-up file), 3584 um2 read the wide common-mode loop at 70.3 deg where the
  pbt-gated one of the same area had not (at ss -20 C the kit's model gives that
  connection about 40 % of its oxide capacitance at a VSG of 0.7 V); an nfet to vss of the same area read 69.9 deg.
  Then drawn, in three tries (`signoff sim signoff/livmix.toml loop --samples 0`, every corner
  at -20 and 85 C, each after `make extract`):
  1. 24 fingers of 20/8 under CF2's top two rows, pbt up the cell's edge on bare metal 2:
     every common-mode margin unreadable (pm_cm_narrow at 6 of 8 runs, pm_cm_wide at 8 of 8).
     Cause: the n-well (pbt) under CF2's bottom plates (fbp/fbn, the outputs) and the metal-2
     wire under them put 64 fF from each output into pbt, a direct return from the output common
     mode to the tail current. Fix: MCB moved above CF2, clear of every plate.
  2. Above CF2, bare metal-2 wire: fbp/fbn to pbt 4.8 fF each; every run read but ss -20 C wide
     at lo90. A metal-2 shield on vdd over the wire (now metal 1) and metal-1 guards beside it:
     1.1 fF each, still unreadable there. Plain-ngspice reruns of that deck with the two
     capacitors set to 0.48 fF (the drawing before MCB) read 69.1 deg, at 9.6 fF none: the
     loop-cut circuit is that close to its right-half-plane pair; 10 pF more on pbt (ideal) or
     the tail's 0.11 pF halved also read it (70.7, 71.2 deg).
  3. Three rows a half (36 fingers of 22/8, 49 pF of oxide; at MT1's VSG the kit's model gives
     it 16 pF at ff 85 C to 37 pF at ss -20 C, between depletion and accumulation, since its
     p+ gate's flat band on the n-well is near 1 V; the tries before had two thirds of that):
     every run reads; pm_cm_wide 68.9 deg worst
     (ff_hot -20 C), pm_cm_narrow 67.4, the differential and rbias loops as before. Start-up
     (`signoff sim signoff/livmix.toml startup --samples 0`): every run settles, 6.83 us worst
     (ss -20 C; pbt settles through RBT with 1.3 us there), against 10 us; mode switch
     0.57 us worst. The cell grew from 322.1 to 408.1 um in height.

- **tia: 8 met2.5 errors at RCF's bottom via** (Magic's DRC, layout/tia.tcl with LAYOUT_DRC=1).
  Cause: the metal-2 rail ended at the via's centre. Fix: 0.2 um longer. DRC then 0.

## simulation and benches

- **A plain-ngspice rerun of a mismatch sample read 75.5 deg where signoff's run had no
  figure** (the wide CMFB loop, ff_hot -20 C, sample 4). Cause: signoff's start-up file sets
  `ngbehavior=hsa`, under which the kit's mismatch draws and its nf binning differ from plain
  ngspice's. Fix: dev reruns of a run folder's deck use a start-up file with `set
  ngbehavior=hsa` and `set num_threads=1`, which reproduces signoff's figures exactly.
- **"Sample k" is not the same circuit after a netlist change.** Devices added before others, or
  a new extraction, shift every later device's draw: comparisons of one sample across a circuit
  change are statistical only. Parts added at the end of a schematic keep the draws before them
  (rbias's new devices moved only the buffer's draws).
- **The kappa bench swept one 2 um finger, not the quad's device** (read against the four-finger
  replica). The kit corrects an nf device's threshold by its total width at ss and ff, so the
  optimum of a 2 um finger sits about 6 mV from the quad's W 12 nf 6 device (ss_cold 0.754
  against 0.760 V, ff_hot 0.650 against 0.644 V). Fix: the bench sweeps a copy of the quad's
  device; the penalty at ff_hot reads 0.115 dB where the finger gave 0.070 dB.

## baseband model and its benches

- **The model's TIA block latched at ss_cold** (`.ci/run` of commit 54b128e: iip3 and model
  failed at ss_cold, "the AC curve does not fall 3 dB below its value at 100000 Hz"; |Z| read
  134 ohm). Cause: the block's quad stand-in gives the TIA's inputs no DC path to VCM (its
  conductance is AC-coupled), so besides the circuit's own DC solution a latched one exists
  (inputs 1.48 V, outputs 1.54 V, the input pair off, the CMFB integrator at vdd; a 10 us
  transient from it stays there), and with the four-finger replica's rbias the operating point
  found it; with the former rbias it found the right one. The circuit with its quad never holds
  it (the quad ties the inputs to VCM): start-up settles at every corner, and the whole circuit
  pulled to that state (sweep/forced_start.sp: VCM and both inputs held at 1.2 V for 1 us at
  ss_cold, `signoff sim sweep/forced.toml forced_start --corner ss_cold --at wide=0,1` on commit
  e5fb386) returns to its operating point in 0.53 us (narrow) and 0.47 us (wide). Fix: model_tia.sp
  starts the operating point at the quad block's source voltage (.nodeset), and model_params.py
  fails a run whose TIA inputs end more than 0.1 V from it (livmix_meas.model.tia_operating_point,
  tested): iip3 at ss_cold -6.47 dBm, model gain error 0.040 dB.
- **The quad block fitted before its bias settled.** The first model_quad deck ran 0.8 us and
  was fitted over 0.3 to 0.8 us: VG, which follows the quad's LO-on source voltage through
  rbias's VS copy and its filter, still moved 1.6 mV (tt) to 2.9 mV (ss_cold) between the
  window's halves, and the quad's cubic term, a 0.7 % gain difference between two runs, read
  7 % (tt) to 23 % (ss_cold) high (design review Z5). Fix: 1.3 us, fitted over 0.8 to 1.3 us
  (0.04 to 0.08 mV), and a settling check on VG and the rectified current that fails an
  unsettled record.
- **The transistor two-tone fitted over an unsettled window.** Fitted over 0.4 to 5.4 us, the
  record's slow settling left about -70 dBV at ss_cold in every bin from 0.2 to 2 MHz, within 4 dB
  of the lower product at 15 mV, and that product fell only 14 dB for 6 dB less input (design
  review Z3). Fix: a 7.4 us record fitted over 2.4 to 7.4 us (floor -100 dBV or lower), and
  sweep/twotone.py fails a record whose products stand less than 20 dB above the bins at 0.4
  and 1.8 MHz.
- **A level row that could not fail.** iip3_level compared the model's intercept at 30 and
  15 mV, but the model's cubic term is exact, so the row moved only with the fundamental's own
  compression (0.05 dB) and could not fail before iip3_narrow had (design review Z1). Removed;
  the level is shown on the transistors (doc/two_tone.md).

## quadrature pair (livmix_iq)

- **The first divider never divided.** div2's first cut (latch tails of 0.56 mA, data and
  cross-coupled pairs of 4 um / 0.15 um) stayed balanced: the held pair's loop gain was 0.8,
  below 1. Fix: pairs of 16 um.
- **The clock's common mode from vdd.** A clock common mode set from vdd (the input buffer's load
  with a shared level-shift resistor) left the latch tails at 0.08 V at ss 1.62 V -20 C and the
  clock pairs in triode at ff 1.98 V. Fix: the clock AC-coupled (0.3 pF) and biased from vbi,
  which follows a VGS of the reference diode, so every tail node sits near 0.2 V at every corner.
- **Too little swing at ff 85 C.** With 0.8 mA tails and a 0.2 V peak clock div2's outputs swung
  0.26 V at ff 1.98 V 85 C (res low). Fix: wider pairs and about 1 mA tails (2.48 mA in all at
  tt, above the plan's 1.39 mA).
- **The drains' LO above its window.** lodrv sized against a fixed VG (1.26 V) and an ideal
  input of 0.35 V peak to peak gave 0.358 V peak differential at tt in the LO path, where div2
  swings 0.455 V and rbias's VG settles at 1.24 V (a lower quad conductance, a higher load):
  above the 0.25 to 0.35 V window. Fix: the bridge tails from 39 and 28 units to 33 and 24
  (0.306 V at tt). The bridge is a current drive, so its amplitude follows the quads' LO-on
  impedance (425 ohm a side at VG 1.26 V at tt, not the 180 ohm the plan assumed) over corners
  and temperature.
- **An LO record that had not settled.** lo_iq first ran 160 ns and measured over 120 to
  160 ns: the drains' amplitude moved 3 % between the window's halves (the settling check
  refused it). The LO moves the quads' sources down (about 64 mV at tt, the rectified current
  through RF1), and VG follows through rbias's VS copy loop with a time constant of about
  100 ns. Fix: 480 ns at steps of at most 7.5 ps, measured over 400 to 480 ns (0.3 % between
  400 and 440 ns at tt), in the CPU time the 160 ns run at 2.5 ps took.
- **A divider start that the integration hid.** div_start first ran with no step limit (1 ns
  before the LO came): the divider sat still until LO2 started, while at steps of 5 ps it
  free-runs at 2.6 to 3.7 GHz; the first steps after the LO's start were 0.2 to 0.4 ns, too
  coarse for the lock measurement. Fix: steps of at most 10 ps throughout.
- **An image null deeper than the record.** The first conv_iq at tt gave no figure: the image
  run's kept component (1.3e-7 V) was below what the record resolves (its change between the
  window's halves, 1.0e-6 V), because the pair without mismatch is symmetric. Fix: where the
  image run's component is below the resolution, irr_db is the lower bound against the
  resolution, and the note says so (91.4 dB at tt); a wanted run below it still gives no figure.
- **div2 at 2.48 mA.** The first divider's swing floor (0.35 V at every corner into 40 fF, with
  R_L at most 530 ohm) set latch tails of 1.03 mA, 4.47 mW against the plan's 2.5 mW. lodrv's
  inputs are 31 fF, so R_L rose to 1.28 kohm and the tails fell to 0.54 mA (1.36 mA in all).
  On the way: standard data and cross pairs left the clock pair in triode at ss 1.62 V -20 C
  once I R_L rose (0.14 V across it against 0.15 V needed; wider was worse), fixed with lvt data
  and cross pairs; a 4 um cross pair held too weakly at ff 85 C (the phase slipped); a weaker
  input buffer (0.19 mA) lost division at 5.5 GHz at ss 85 C.
- **The LO's quadrature under mismatch.** Over eight samples at tt the drains' I/Q phase error
  read up to +4.67 deg (+5.50 deg with 6 dB less LO2), against 3 deg: div2's latches made 3.6 deg
  of it. Offsets put on one gate at a time showed the clock pairs dominant (0.15 deg a mV), the
  data and cross pairs negligible, and the input buffer's load resistors RB1/RB2 a hidden part
  (0.74 deg rms alone: unequal single-ended clock amplitudes become a duty-cycle error in the
  latches). More buffer current alone (RB still 1.41 um wide) gave 1.0 deg rms; larger clock
  pairs with the old buffer lost clock amplitude (16/0.15: 0.33 V; 16/0.3: 0.24 V). Fix: a fuller
  clock (buffer 0.83 mA, 0.50 V peak), RB 2.85 um wide, buffer pair 16/0.15, clock pairs 12/0.2,
  latch tails 0.45 mA: div2's own error 0.71 deg rms (1.34 deg worst) over 24 samples at 300 mV,
  the drains' worst of eight samples +2.22 deg at 300 mV and +2.86 deg at 150 mV (dev decks with
  signoff's seeds), for 1.84 mA.
- **An amplitude loop for lodrv that did not close.** lo_amp spans 242 to 385 mV over the
  corners and temperatures (0.25 to 0.35 V asked): the bridge is a current drive, its current
  follows its switches' gm and the load follows the quads' LO-on conductance. A loop with a
  PMOS detector on the four drains against a replica at vcm - Va was tried: the drains' waveform
  is asymmetric (+0.25 V, -0.18 V about vcm: the quads clamp the low side), the detector's devices
  went into strong inversion at the peak (0.15 to 0.3 V a V of amplitude against 0.45 estimated),
  and the control node crept with a 125 ns time constant, longer than the bench's settling.
  Not fixed: lo_amp stands in signoff/pending.
