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
| `modesw FILE --f-if 10e6 --t-edge 0.8e-6 [--tol 0.01] [--name recover_us]` | `time ifp ifn` | `recover_us`, recovery after the mode edge |
| `iq WANTED IMAGE --f-if 1e6 --v-emf 2e-3 --t0 0.8e-6 --t1 1.8e-6 --vdd 1.8` | `time ifip ifin ifqp ifqn idd` (idd: A drawn from the supply, positive; needed in WANTED) | `cg_i_db`, `cg_q_db`, `cg_iq_db` (the lower), `irr_db` (signed), `power_mw` |
| `lo FILE [FILE ...] --f-lo2 4.70e9,4.88e9,5.06e9,4.88e9 --t0 T --t1 T` | `time loip loin loqp loqn vcm`, one file per `--f-lo2` value | `lo_amp_mv` (each drain pair and file), `lo_amp_min_mv`, `lo_amp_max_mv`, `lo_phase_err_deg`, `lo_amp_err_db`, `lo_dc_mv`, `lo_dc_iq_mv` (worst over the files) |
| `lock FILE --f-lo2 4.88e9 --t-on T [--name lock_ns]` | `time loip loin loqp loqn` | `lock_ns` |

`--tones` takes a list, or a progression written first,second,...,last.

Transient windows must span whole periods of every fitted frequency and be sampled at
least 50 times a period of the highest one. conv, bw and nf's transient check their
settling: the IF amplitude (at the reference tone) and the mean output common mode of the
two halves of the window agree within 1 %.

## The quadrature pair (iq, lo, lock)

Definitions in livmix_meas/iq.py and lo.py. In short:

- `iq`: phasors X = complex amplitude at f_if of ifip - ifin (I) and ifqp - ifqn (Q), by
  conv's fit over whole IF periods, x(t) = Re{X exp(j 2 pi f t)}; both pairs of both runs pass
  conv's settling check. cg_i_db = 20 log10(|I_w| / V_EMF), likewise Q;
  irr_db = 20 log10(|I_w - jQ_w| / |I_i - jQ_i|) (the component of I + jQ where the wanted
  tone lands when Q leads I); negative when Q is swapped. Hand check: Q/I amplitude ratio e and
  phase error t in both runs give IRR = (1 + 2e cos t + e^2) / (1 - 2e cos t + e^2); e = 1.0593,
  t = 2 deg give 29.45 dB. An image component below the record's resolution (its change
  between the halves of the window, at least 1e-6 of the channel amplitude) gives no figure.
  power_mw = vdd mean(idd) over the window of the wanted run.
- `lo`: f_LO = f_LO2 / 2; the largest whole number of LO periods from t0 inside [t0, t1]
  (at least 2), at least 50 samples an LO period (about 8 ps at 2.5 GHz, finer than the
  whole-circuit decks' 25 ps). Phase error wrap(phi_I - phi_Q - 90) in (-180, 180] (positive:
  Q lags by more than 90 deg; crossed Q outputs read about +-180), amplitude error
  20 log10(A_Q / A_I); of equal magnitudes of opposite sign the positive one is printed.
  Settled when the first and last half of the window agree within 0.5 deg, 1 % and 1 mV.
- `lock`: from t_on, the earliest rising crossing of loip - loin after which every LO period
  to the end has the right length (2 %), one rising crossing of loqp - loqn a quarter period
  later (5 % of the period) and 0.1 V peak to peak on both; at least 20 LO periods must
  follow, and the record must step at most 1/16 of an LO period after t_on.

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
