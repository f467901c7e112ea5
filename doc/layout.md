# Layout

Each drawn cell is a Magic script in layout/ (the kit's device generator, explicit placement
and explicit wires; shared helpers in layout/common.tcl). `make layout` writes
build/layout/CELL.gds; `signoff run signoff/CELL.toml` checks it (DRC in KLayout and Magic, LVS
with netgen against the xschem netlist, capacitance extraction, the cell's row on the extracted
netlist). The pictures come from `$PYTHON_EXE tools/plot_layout.py build/layout/CELL.gds
doc/layout_CELL.png`.

## quad

![quad layout](layout_quad.png)

Cell: 21.3 um x 16.2 um (345.06 um2, figure quad.area_um2), the deep n-well 20.3 um x 15.2 um.

Floorplan (layout/quad.tcl). A = M1 (d_p, g_p, s_p), B = M2 (d_n, g_n, s_p), C = M3 (d_n, g_p,
s_n), D = M4 (d_p, g_n, s_n).

- Fingers: 24 single-finger nfet_01v8_lvt, W = 2 um, L = 0.15 um, each on its own diffusion
  island (so every finger has the same diffusion length on both sides), at a 1.1 um pitch in two
  rows: `A B C D D C B A A B C D` over `D C B A A B C D D C B A`. Each device has three fingers
  in each row and its centroid at the array's centre; LVS merges each device's six fingers into
  the schematic's W = 12 um, nf = 6.
- Dummies: one finger at each end of each row, gate, source and drain joined by metal 1 and tied
  to the p-well tap (vcm); LVS drops them as shorted dummies. Every active finger has a finger
  on both sides.
- Wells and taps: the fingers sit in a p-well (the body, vcm) inside a deep n-well. A p-tap ring
  0.5 um wide (tap, local interconnect and metal 1, contacts all round) ties the p-well to vcm;
  an n-well ring on the deep n-well's edge (1.6 um wide: 0.5 um outside, 1.1 um inside) carries
  the vdd n-tap ring that biases the deep n-well.
- Routing: gates contact above row 1 and below row 2; sources and drains are metal-1 strips into
  the channel between the rows, which holds six metal-2 tracks, top to bottom s_p, s_n, d_p,
  d_n, s_n, s_p. The two fingers of a column share a drain net (A over D, B over C), so each
  drain strip runs from row to row and has a via on its drain track: d_p and d_n have six strips
  each, the same length, crossing the same source tracks. Each source net has one track on each
  side; s_n lies next to d_p on one side and next to d_n on the other, s_p two tracks from each,
  so neither source sees more of one drain than of the other. The two tracks of a source net are
  joined by metal-1 straps at both ends of the channel; the gate tracks (g_p inner and g_n outer
  above, mirrored below) are joined by metal-3 straps at both ends.
- Ports are labelled on metal at the left end: d_p, d_n, s_p, s_n, g_p, g_n on metal 2, vcm on
  the p-tap ring's metal 1, vdd on the n-tap ring's metal 1.

The schematic (xschem/quad.sch) no longer has the estimated wire loads (Cw_*), which the drawn
cell's extraction replaces, nor the p-well to deep n-well diode, which Magic does not extract
as a device (LVS would not match a diode drawn in one netlist only).

Extraction (capacitance only, build/extracted/quad.spice): 136.4 fF of wiring in all
(quad.wiring_fF). Source to drain coupling: s_p-d_p 4.26, s_p-d_n 4.46, s_n-d_p 6.33, s_n-d_n
6.42 fF, so the imbalance that turns the LO into a differential output,
C(s_p,d_p) - C(s_p,d_n) - C(s_n,d_p) + C(s_n,d_n), is -0.12 fF. The sources' totals differ
(s_p 16.4, s_n 19.0 fF: the s_n strips reach the farther track); that is a common load at the
TIA's input, not an LO path.

### Results

`signoff run signoff/quad.toml` (13 s on this machine), on the extracted layout:

| check | result |
|---|---|
| drc | 0 errors (KLayout deck and Magic's full rules) |
| lvs | match (4 devices after merging, 4 shorted dummies dropped, 8 nets) |
| pex | capacitance extracted, 136.4 fF of wiring |
| fault quad_finger_swap | caught by lvs: M2 W = 14 um and M3 W = 10 um in the layout |
| verdict | SIGNOFF PASS |

Row quad_lo_rej (benches/quad_lo_balance.sp): LO rejection at the sources, the drains driven
with a 1 V differential EMF at 2.44 GHz through 50 ohm a side, the sources loaded by 1.5 pF and
100 ohm a side; limit at least 60 dB.

| corner | LO rejection, extracted layout |
|---|---|
| tt (1.8 V, 27 C) | 90.50 dB |
| ss_cold (1.62 V, -20 C) | 89.71 dB |
| ss_hot (1.62 V, 85 C) | 90.19 dB |
| ff_hot (1.98 V, 85 C) | 91.48 dB |

The schematic is exactly balanced (the bench prints its 200 dB floor). The bench's hand
calculation gives 72 dB for 1 fF of imbalance; the drawn -0.12 fF predicts 90 dB, as
simulated. With the planted finger swap (tests/faults/quad_finger_swap.patch) the row also
fails: 44.3 dB at tt (`signoff sim signoff/quad.toml quad_lo --corner tt` on a patched copy).

Whole circuit with the drawn quad: `signoff sim build/try/livmix.toml conv_narrow --corner tt
--samples 0`, where build/try/livmix.toml is signoff/livmix.toml with a `[[cell]]` entry giving
the quad its layout (build/layout/quad.gds, parasitics "c"), gives a narrow conversion gain of
17.95 dB at tt (limit 12 dB; 2 min 37 s), the quad extracted and the other blocks schematic.

## tia

![tia layout](layout_tia.png)

Cell: 159.8 um x 408.1 um (65,214 um2; figure tia.area_um2 in signoff/tia.toml's report), drawn
by layout/tia.tcl (91 devices as 194 generator cells). The capacitors take 19,317 um2 of MIM and
MCB 6,336 um2 of gate. The cell's width is set by CF2 (7 units of 30 x 29.5 um a side), CF1
(4 units of 30 x 19 um a side) and CIN, its height by those columns and MCB above them.

Latest changes (the cell's outline did not move):

- The CM-only load: the two rows that held M3d/M4d (regular nfet 2/4 on the RA-averaged gate
  n1c) now hold the diodes M3d/M4d (row `D`: left unit drain and gate n1n, right unit n1p) and,
  below them, the cross-coupled M3x/M4x (row `X`: left unit drain n1n and gate n1p, right unit
  the mirror), units of two nfet_01v8_lvt fingers of 2/2 as in M3c's rows, their drains on the
  shared middle strip and their sources (vss) on the outer ones. In these rows the gate track is
  split at the centre: each unit's gate bar goes by metal 2 to its own side's strap of its gate
  net (n1n at -30.4 or 29.6, n1p at -29.6 or 30.4). The n1c straps (x -34.4 and 34.4) and their
  metal-3 risers are gone, and so are RA1 and RA2 (the bank's segments 0 to 7 and 30 to 37);
  the other segments keep their places.
- MPB's fingers are 17.6 um wide instead of 19.7 (the same seven fingers, rails and gate bar).
- RDE (16 kohm instead of 51): the bank's two RDE segments (18 and 19) are 8 um long instead of
  25, centred with the others; te1/te2 leave their bottom pads on metal 2 at y -17.5 um to the
  trunks at x -8.8 and 8.8 um.
- RCFp/RCFn (res_high_po 1.41 x 3.2 um, 1 kohm, in series with CF2): upright at x -77.0 and
  77.0 um, y 94 to 100 um, on the substrate beside the cell's outer edge, between the switch
  MSC's metal-2 rail at 92.4 um (now swp/swn, ending at the resistor's bottom pad) and the
  metal-3 line at x -/+79.3 um from CF2's top plates (csp/csn), which now starts at the
  resistor's top pad.

Extraction after these changes (`signoff extract signoff/tia.toml tia`): 8.02 pF of wiring in
all (tia.wiring_fF 8019.9); n1p 323 fF and n1n 330 fF (321 and 319 before; n1p-n1n 105 fF, 101 before), swp/swn 16 fF
each (11 fF of it to inp/inn beside MSC's rail), csp-inp down from 13 to 2 fF.

Earlier change: MCB, pbt's bypass to vdd (xschem/tia.sch; 36 fingers of 22/8 um, a pfet_01v8_lvt
with its gate on vdd and its strips and its own n-well on pbt: 16 to 37 pF over the corners at
its bias, 49 pF of oxide). The cell grew
by 86 um at the top; nothing below y 266 um moved but pbt's new wire.

- Two mirror halves, x 18.5 to 71.5 um a side, y 270 to 352 um: above CF2's top row, clear of
  every capacitor plate. Each half is three devices of 6 fingers (W 22, L 8) in an n-well of its
  own (pbt), tapped by n-tap strips below, between and above the devices and a column at each
  end, so that no point of a channel is more than 13 um from a tap (the
  channel's charge comes from the well). A metal-1 bar across each device's middle joins its
  strips to the end columns; the gate contacts' bars (top and bottom of each device) reach a
  metal-2 line down the middle of the half and, at y 268 um, a metal-2 strip on vdd.
- pbt leaves MT1's gate bar on metal 2 at x 57.3 um, passes the well ring, and runs up the
  cell's outer edge (x 74.5 um) on metal 1 to the lower device's bar, under a metal-2 shield
  (2.6 um wide) on vdd with metal-1 guards on vdd on both sides, all tapped from the well ring
  at 170 um; the shield also carries vdd to MCB's gates.
- The first placement, under CF2's top two rows, put 64 fF from each output (CF2's bottom
  plates, fbp/fbn) into pbt and lost every common-mode margin; above CF2 with a bare metal-2
  wire it was 4.8 fF, with the shield 1.1 fF (doc/failures.md).

Extraction of the new cell (`signoff extract signoff/tia.toml tia`): 8.08 pF of wiring in all;
pbt 1.65 pF: 0.99 pF to vss (MCB's n-well on the substrate), 0.49 pF to vdd, 0.11 pF to tail
(MT1's drain strips, as before), 25 fF to each of inp/inn, 1.1 fF to each of fbp/fbn.

Earlier change (RBT and the doubled M3d/M4d; the cell's outline did not move):

- RBT (res_high_po 0.35 x 20 um, ibias to pbt) stands upright just above MT1, at x -18 um,
  y 141 to 165 um, under CIN's bottom plate (vss, metal 3), which shields it from CIN's top plate
  (inp) and from CF2. A res_high_po's body is the substrate under it, so the bias well has a
  notch there (4.4 x 25.2 um) and the resistor sits on p-substrate, as the schematic's vss body
  says. MT1's gate line pbt is the metal-1 bar along the tops of its five units, as before, now
  cut from ibias: RBT's bottom pad drops 2 um straight onto it, and its top pad reaches the
  ibias trunk (metal 3, x -9.6 um) by 8.6 um of metal 2. pbt did not then leave the bias well's
  area: no wire of it runs near outp/outn, n1p/n1n or the pair's inp/inn straps; the bar itself
  still lies under CF1's bottom plates (inp and inn, 23 fF to each, balanced), as MT1's gates
  always have.
- M3d/M4d: the two rows of single fingers became two rows of two-finger units (W 2 L 4 a
  finger, the drain on the shared middle strip, the sources on the outer ones), `A B` / `B A`
  as before, so each side has four fingers of each; they fit in the rows' old span, inside the
  loads' ring.

Floorplan (y up; the p side, inp, n1p, outp and fbp, on the left, the n side its mirror image
about x = 0 on the right):

- y 270 to 352: MCB (above).
- y 101 to 266: the feedback and input capacitors, two columns a side (rows 1-2 CF1, row 3 CF2
  and CIN, rows 4-6 CF2), the n side's units flipped so that their bottom-plate contacts face
  the centre as on the p side. Under them, with metal 1 and 2 only, the bias mirror in one
  n-well (vdd): MT1 (25 fingers as five units of 5) under CF1; MPref (four 8/1 fingers) and MPB
  under CF2's row 4; in the 25 um channel between the two capacitor halves, MTEa, MTI, MIp,
  MTEb and above them MIn. Fingers 37.2 um long need an n-tap within 15 um, hence the units with
  a tap column between them. Under CIN and CF2's row 3 the well is empty (the switched tail
  increment that sat there is gone from the circuit) but for RBT in its notch under the p-side
  CIN.
- y 66 to 100: the input pair in a vdd well (its body) and, below it, the clamps MK1/MK2 in a
  well of their own (tail), with the mode switches (MSC, MSR) and the feedback resistors (RF1,
  RF2) beside them on each side, under the edge of CF1 and CIN; RCF at the outer edge.
- y 25 to 64: the first-stage loads; beside them on each side the output stage: M7 over M7w in
  a vdd well with MSW7 (pfet, vdd to s7w) at the well's outer end; M5w over M5 with MSW5 (s5w to
  vss) beside them on the outer side; RZ below M5; CC and CS stacked, RS at the outer edge.
- y -56 to 24: RLB and RL3/RL4, the resistor bank (22 segments of res_high_po 0.35 um at a
  1.6 um pitch: RK1, RQ, RDE (two shorter segments), RQ, RK2), the CMFB (ME1 and ME2 in their own wells,
  MD1, MD2, MXI, MQ) and CIa/CIb.

Symmetry and matching:

- Input pair: M1 (A) and M2 (B) as 12 units of 8 fingers each (4/0.5 um), four rows
  `A B B A A B` / `B A A B B A` / `A B B A A B` / `B A A B B A`: one centroid for both devices,
  and the mirror about x = 0 maps every A unit on a B unit. MK1/MK2 in a fifth row (units of 4
  fingers, `A B B A A B`). Two-finger dummies tied to tail end every row. The pair's rows sit
  in a vdd well (n-tap sides, top and centre column, fed from MT1's lowest vdd rail by a metal-3
  drop at x = 0); the clamp row in a tail well 1.3 um below it (an n-tap U and centre column).
  The tail tracks reach MT1's drain through metal-3 straps over the ring's sides and a metal-2
  bus above the top row. In each row the two drain tracks lie between the two tail tracks,
  and the two gate tracks above the row; alternate rows swap n1p/n1n and inp/inn on their
  tracks, so each net sits as often on either.
- Loads: M3 (A) and M4 (B) as six rows of two 5-finger units, `A B` over `B A` (a checkerboard);
  M3c/M4c (units of 2 lvt fingers) in two rows, `A B` / `B A`, and the CM-only load, M3d/M4d
  over M3x/M4x (units of 2 lvt fingers, `A B` in each row, the mirror mapping A on B), in the
  same array; MB3 (two 5-finger units, the loads' finger and length) in the
  last row. One-finger dummies (vss) end every row; a p-tap ring and a centre tap column.
- Mirror pairs: CF1, CF2, CIN; MSC, MSR, RF1, RF2; M7, M7w, MSW7, M5, M5w, MSW5, RZ, CC, CS,
  RS, RL, RCF; RK1/RK2 in the bank; ME1/ME2 and MD1/MD2. Not mirrored: the bias mirror's
  third row (MPref and MPB on the left), MT1's odd finger count, MXI and MQ, CIa/CIb.
- Unit devices: M3c/M4c and MD1/MD2 (four W = 2 instances each), M3d/M4d, M3x/M4x and MXI
  (two each) are drawn as two-finger units (M3c/M4c, M3d/M4d, M3x/M4x) and four- and
  two-finger devices (MD1/MD2, MXI); LVS merges them to the schematic's totals (8, 8, 4, 4 and
  4 um).
- Virtual ground: CF1's bottom plate sits on the pair's inp strap (inn on the right), CIN's top
  plate reaches CF1's bottom-plate contact across the 1.2 um gap between them, and one 29 um
  metal-2 rail takes inp to MSC, MSR and RF1.

Wiring: metal 1 and 2 in the devices (strips, rails and tracks), metal-3 straps at the ends of
the two arrays, metal-3 trunks down the centre channel (vb3, vdd, ibias, te1, cmi2, cmi, vss, vk,
modeb, mode, te2), metal-4 tracks out to the flanks (ibias, mode, vdd; mode at 65.3 um to
MSW5/MSW6 and at 99.2 um to MSR, modeb at 66.7 um to MSW7/MSW8 and at 99.9 um to MSC; cms).
The capacitors' top plates are joined on metal 4 through the gaps between rows: CF1's (fbp) to
the spine at the outer edge (metal 4, up to y 151), CF2's (csp) among themselves and, by the
bar above row 3, past the spine's end to a metal-3 line at the outer edge down to MSC; CF2's
bottom plates (fbp, metal 3, bridged) reach the spine by a metal-3 stub and a via at y 150.
Ports are labelled on metal: inp, inn (pair straps), outp, outn, fbp, fbn (feedback spines at
the outer edges), cmo, cmi, vcm, ibias, mode, vdd, vss.

Extraction of the drawing before MCB (capacitance only, as `signoff extract signoff/tia.toml
tia` wrote it then): 6.61 pF in all (tia.wiring_fF), of which 1.98 pF is vdd to vss (the vdd wells), 0.57 pF
a side csp-fbp and 0.22 pF a side inp-fbp (Magic's metal-3 to metal-4 overlap inside the MIM
units, in parallel with CF2 and CF1). Signal nodes: tail 0.60 pF (0.13 pF to vdd, 0.11 pF to
pbt from MT1's drain strips beside its gates, 0.15 pF to inp/inn and 0.14 pF to n1p/n1n from
the pair's tracks, 0.04 pF to vss from the clamp well); pbt 0.32 pF (0.14 pF to vdd, 0.11 pF to
tail, 23 fF to each of inp/inn: CF1's bottom plates over MT1's gate bar; 19 fF to vss; under
1 fF to fbp/fbn, 0.01 fF to n1p/n1n and none to outp/outn); ibias 0.24 pF, 0.55 pF before RBT
(0.10 pF to vdd, 1.2 fF to tail and 0.3 fF to each of inp/inn, 0.11 pF and 24 fF before; 19 fF
to fbp: CF2's bottom plate over MPB's gates; 15 fF to each of outp/outn from M7's and M7w's
drain strips; 0.7 fF to pbt across RBT); csp/csn 14 fF to vss each; inp/inn 0.56 pF each
(77 fF of it to vss); n1p/n1n 0.32 pF each (0.10 pF between them); outp/outn 81 fF each.

### Results

With the CM-only load of diodes and cross-coupled pairs, RCF and RDE at 16 kohm: `signoff run
signoff/tia.toml` on commit 96be2d6, on the extracted layout:

| check | result |
|---|---|
| drc | 0 errors (KLayout deck and Magic's full rules) |
| lvs | match (91 devices and 13 ports) |
| pex | capacitance extracted, 8.02 pF (tia.wiring_fF 8019.9) |
| area | 65,214 um2 (tia.area_um2) |
| verdict | SIGNOFF PASS |

Row pm_dm, narrow / wide, deg, at -20 C and 85 C: tt 97.5 / 96.1 and 101.4 / 102.3, ss_cold and
ss_hot 99.3 / 96.0 and 103.7 / 102.9, ff_hot 95.3 / 95.9 and 98.7 / 101.5 (95.3 deg at worst,
86.3 before). The whole circuit on this drawing (`signoff sim signoff/livmix.toml loop --corner
tt,ss_cold,ff_hot --samples 0`; ss_hot runs the same loop decks as ss_cold), narrow / wide, deg,
least of the two LO phases, at -20 C and 85 C:

| corner | pm_dm | pm_cm |
|---|---|---|
| tt | 69.8 / 67.0, 69.4 / 67.3 | 107.1 / 95.8, 103.7 / 91.9 |
| ss_cold, ss_hot | 75.0 / 70.2, 73.3 / 69.8 | 105.3 / 95.8, 103.5 / 94.5 |
| ff_hot | 59.6 / 59.7, 62.0 / 61.8 | 106.1 / 89.3, 101.5 / 85.7 |

Before (the drawing with MCB, below): narrow differential 53.6 deg at worst (ff_hot -20 C),
common mode 67.6 / 69.0 deg, and the wide common-mode loop unreadable at lo90 in two of eight
mismatch samples at ff_hot -20 C and at ss 1.62 V with res/cap low, -20 C.

With MCB: `.ci/run` on a clean clone of commit a41ddbe (signoff run signoff/tia.toml), on the
extracted layout:

| check | result |
|---|---|
| drc | 0 errors (KLayout deck and Magic's full rules) |
| lvs | match (85 devices after netgen merges parallel ones; 40 nets, 13 ports) |
| pex | capacitance extracted, 8.08 pF (tia.wiring_fF 8075.9) |
| area | 65,214 um2 (tia.area_um2) |
| verdict | SIGNOFF PASS |

Row pm_dm (as below), worst of the two modes, deg, at -20 / 85 C: tt 87.5 / 92.7, ss_cold and
ss_hot 88.8 / 93.8, ff_hot 86.3 / 91.5. The whole circuit's loop margins on this drawing are in
README's results table (the same run): every differential and common-mode margin reads, 53.6
deg at worst (narrow differential, ff_hot -20 C); the common-mode margins 67.3 (narrow) and 68.9
deg (wide) at worst.

Earlier drawing (before MCB):

`signoff run signoff/tia.toml -j 3` (55 s on this machine), on the extracted layout:

| check | result |
|---|---|
| drc | 0 errors (KLayout deck and Magic's full rules) |
| lvs | match (90 devices in the schematic, 84 after netgen merges parallel ones; 40 nets, 13 ports) |
| pex | capacitance extracted, 6.61 pF |
| verdict | SIGNOFF PASS |

Row pm_dm (benches/tia_loop.sp, whose ibias sink is now 40 uA, rbias's MN1 at 4 x IREF, as in
the whole circuit; the earlier drawing's 115.0 to 119.5 deg were taken with a 10 uA sink, a
quarter of the output stage's and the tail's current, and are not comparable): the TIA's differential loop phase margin with its own feedback network, each input
fed from the LO-on quad (180 ohm and 30 fF to VS = vdd/3 - 40 mV), the loop broken at outp ->
fbp, outn -> fbn by Tian's method, worst of the two modes; limit at least 50 deg. Extracted
layout, `signoff run signoff/tia.toml -j 3`, narrow / wide with the crossover of the worse:

| corner | pm_dm, deg | narrow / wide, deg | crossover (narrow) |
|---|---|---|---|
| tt (1.8 V, 27 C) | 90.0 | 90.0 / 99.6 | 84.8 MHz |
| ss_cold (1.62 V, -20 C) | 89.0 | 89.0 / 96.2 | 98.1 MHz |
| ss_hot (1.62 V, 85 C) | 93.9 | 93.9 / 103.5 | 67.2 MHz |
| ff_hot (1.98 V, 85 C) | 91.6 | 91.6 / 102.0 | 74.5 MHz |

The worst case is now narrow mode at every corner; every corner passes with 39 deg to spare.

Whole circuit with the drawn TIA and the drawn quad: `signoff sim build/try/livmix.toml loop
--corner tt,ss_cold,ff_hot -j 3 --out build/signoff/try_loop2` (6 runs, 8.7 min on this
machine), where build/try/livmix.toml is signoff/livmix.toml with a second `[[cell]]` entry
giving the tia its layout (parasitics "c"); the schematic column is the same command with
`--schematic`. Each figure is the least of the two LO phases (pm_vcm and pm_vs: and of both
modes), in deg, extracted / schematic:

| run | pm_narrow | pm_wide | pm_cm_narrow | pm_cm_wide | pm_vcm | pm_vs |
|---|---|---|---|---|---|---|
| tt, -20 C | 62.9 / 72.2 | 67.8 / 76.5 | 62.8 / 69.8 | **none** (a) / 66.5 | 91.1 / 81.7 | 62.1 / 62.1 |
| tt, 85 C | 62.6 / 69.9 | 68.2 / 76.9 | 68.5 / 72.3 | 67.4 / 69.6 | 90.5 / 83.1 | 62.4 / 62.4 |
| ss_cold, -20 C | 67.7 / 79.2 | 70.4 / 79.3 | 55.2 / 63.9 | **none** (a) / 61.7 | 89.1 / 82.5 | 64.8 / 64.8 |
| ss_cold, 85 C | 66.2 / 75.7 | 70.4 / 79.9 | 67.1 / 71.8 | **none** (b) / 69.1 | 91.3 / 83.2 | 64.8 / 64.8 |
| ff_hot, -20 C | 53.8 / 61.6 | 61.0 / 70.3 | 58.4 / 68.5 | **none** (a) / 65.8 | 89.4 / 81.7 | 58.8 / 58.7 |
| ff_hot, 85 C | 56.0 / 61.5 | 62.9 / 71.0 | 63.4 / 70.2 | 63.1 / 67.8 | 89.3 / 83.2 | 59.3 / 59.3 |

(a) At lo0 the wide common-mode loop reads 77.2 (tt -20 C), 74.4 (ss_cold -20 C) and 76.3 deg
(ff_hot -20 C); at lo90 the loop gain's phase rises by about 250 deg around 1.2 MHz, well
below its crossover (6 to 10 MHz), and livmix_meas reads no margin (the unwrapped phase ends
above +180 deg). (b) lo0 77.1 deg; at lo90 the phase steps by 177 deg between two sweep points
near 1.2 MHz. **none**: no margin readable; doc/failures.md.

RBT and the doubled M3d/M4d take back what the drawing cost the common-mode loops in narrow
mode (tt -20 C: 44.8 deg in the earlier drawing, 62.8 now; ss_cold -20 C: 39.7, now 55.2): the
tail's coupling through MT1's drain strips (0.11 pF) now lands on pbt, behind 20 kohm, and no
longer on the output stage's gates. Every differential and every readable common-mode figure
meets 50 deg. In wide mode at lo90 and -20 C (and at ss_cold 85 C), though, the circuit with
the CMFB loop cut shows a right-half-plane pole pair near 1.2 MHz, which the bench's reading of
Tian's loop gain cannot turn into a margin; the schematic does not show it. pm_vcm and pm_vs,
whose breaks leave the CMFB loop closed, read cleanly at every run (89 to 91 and 59 to 65 deg),
so the closed circuit itself shows no sign of instability there, but pm_cm_wide is not
demonstrated at four of the six runs. The pole pair comes with pbt's wiring: the tt -20 C deck
rerun with pbt's extracted capacitors removed reads 80.6 / 87.5 deg (wide / narrow), with
tail's removed 75.6 / 81.0, with all of the TIA's removed 67.5 / 75.0; the part common to the
first two is pbt to tail, 0.11 pF from MT1's drain strips beside its gates (doc/failures.md).

Magic extracts the metal-3 to metal-4 overlap inside every MIM capacitor as wiring (0.093 fF/um2,
about 4.6 % of the MIM's capacitance: fbp-csp 0.57 pF, fbp-inp 0.22 pF a side), on top of the
capacitor device itself.
