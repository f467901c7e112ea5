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
