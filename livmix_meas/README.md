# livmix_meas

The measurements behind livmix's bench figures. A deck writes its vectors with ngspice's
`wrdata` (after `set wr_singlescale` and `set wr_vecnames`) into its run folder; signoff
then runs the bench's post command from the project's root:

    python3 -m livmix_meas <command> ... [--dir FOLDER]

Relative paths are taken from `--dir`, by default `$SIGNOFF_DIR`. On success the command
prints `name = number` lines on stdout and exits 0. When a figure can't be measured
(missing or garbled file or column, NaN, too few samples, no crossing, unsettled) it
prints no figure, writes the reason to stderr and exits 1 (2 for a malformed command
line). Columns are found by name, in any order and case; other columns are ignored.
Complex AC values are two real vectors, `NAME_re` and `NAME_im`.

| command | columns | figure |
|---|---|---|
| `conv FILE --f-if 1e6 --v-emf 2e-3 --t0 0.8e-6 --t1 1.8e-6 [--name cg_db]` | `time ifp ifn` | `cg_db` = 20 log10(V_IF / V_EMF) |
| `bw FILE --tones 1e6,3e6,...,31e6 --t0 0.8e-6 --t1 1.8e-6 [--ref 1e6] [--name bw_mhz]` | `time ifp ifn` | `bw_mhz`, -3 dB against the ref tone |
| `nf --tran FILE --if-noise FILE --rf-noise FILE --f-if 1e6 --v-emf 2e-3 --t0 0.8e-6 --t1 1.8e-6 --temp C [--f-rf 2.441e9] [--name nf_ssb_db]` | tran: `time ifp ifn`; if-noise: `phase s` (V^2/Hz, one row a phase, >= 8); rf-noise: `inoise_sq` (V^2/Hz; one row, or a sweep with `frequency`) | `nf_ssb_db` |
| `loop --name NAME FILE [FILE ...]` | `frequency v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im` | `NAME`, least phase margin over the files, deg |
| `settle FILE [FILE ...] --targets FILE [FILE ...] --t-ramp 1e-6 --tol 0.01 [--name settle_us]` | record: `time` and node columns; targets: one row, a target for every node column | `settle_us`, largest over the pairs |
| `kappa FILE --vgs VALUE [--name penalty_db]` | `vgs gds` | `penalty_db` |

`--tones` takes a list, or a progression written first,second,...,last.

Transient windows must span whole periods of every fitted frequency and be sampled at
least 50 times a period of the highest one. conv, bw and nf's transient check their
settling: the IF amplitude (at the reference tone) and the mean output common mode of the
two halves of the window agree within 1 %.

## The loop break (Tian's method)

    Vbrk x a DC 0 AC {vinj}     + at x, - at a
    Ibrk 0 x DC 0 AC {iinj}     injects into x
    v = V(x),  i = i(Vbrk)      (ngspice's sign: into Vbrk's + terminal x)
    run 1: vinj=1 iinj=0 -> v1 i1;   run 2: vinj=0 iinj=1 -> v2 i2
    T = Q / (1 - Q),  Q = 2 (i1 v2 - v1 i2) + v1 + i2,   PM = 180 + angle(T)

T > 0 at low frequency for negative feedback (angle within +/-90 degrees at the first
frequency, else the command fails); which end of the cut wire is x does not change T.
For the differential loop, inject in antiphase on the two sides and write (p - n)/2;
for the common-mode loop, in phase and write (p + n)/2. loop.py has the derivation.

## Writing the files (ngspice-45, as seen here)

- wrdata writes the plot's scale first (`time`, `frequency`, `v-sweep` for a DC sweep,
  some vector after an .op). A DC sweep of the source vgs is not a column named vgs:
  write `let vgs = ...` as a vector of its own.
- With `wr_singlescale`, wrdata writes nothing ("Option 'singlescale' not possible") when
  the vectors are not as long as the current plot's scale, e.g. 8 phase values after an
  .op. Make them in a plot of their own (`setplot new`, then `let phase = ...`,
  `let s = ...`, `wrdata FILE s`): phase becomes that plot's scale and the first column.

Tests: `python3 -m pytest -q tests/unit` (test_meas_*.py; inputs in tests/cases/meas_*).
