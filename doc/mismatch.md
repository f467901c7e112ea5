# Mismatch

The circuit under the kit's mismatch: signoff's eight fixed-seed samples (the kit's own mismatch
parameters, one draw a device instance; copies made with m share one draw, so matched devices
are separate instances or nf fingers of one). Every run below is the whole circuit with the
extracted quad and TIA and the rbias and buf schematics, on the present circuit (the four-finger
replica, the TIA with RCF, its diode and cross-coupled common-mode load and RDE 16 kohm). A
sample number names the same draws only on the same netlist: a circuit change that adds devices
before others moves their draws (doc/failures.md, section simulation and benches).

## In CI

The clean-clone `.ci/run` of commit 6fe0107 (SIGNOFF PASS). The loop rows pm_narrow_mm,
pm_wide_mm, pm_cm_narrow_mm, pm_cm_wide_mm and pm_vs_mm judge each sample at ff_hot (1.98 V, ff,
res/cap low), where the TIA's margins are least, at -20 and 85 C; cg_narrow_mismatch and
nf_narrow_mismatch judge them at tt.

Phase margins (deg; limit 50), ff_hot, samples 1 to 8:

| figure | temp | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | nominal |
|---|---|---|---|---|---|---|---|---|---|---|
| pm_dm_narrow | -20 C | 58.0 | 59.9 | 60.2 | 64.4 | 61.2 | 63.0 | 58.5 | 67.6 | 61.8 |
| | 85 C | 60.6 | 62.2 | 62.3 | 65.4 | 62.9 | 64.3 | 61.1 | 67.6 | 63.5 |
| pm_dm_wide | -20 C | 58.6 | 59.9 | 60.5 | 64.1 | 61.4 | 62.8 | 59.1 | 67.0 | 61.6 |
| | 85 C | 60.7 | 61.8 | 62.1 | 64.9 | 62.7 | 63.9 | 61.2 | 66.9 | 63.1 |
| pm_cm_narrow | -20 C | 102.4 | 105.4 | 104.2 | 103.8 | 101.4 | 103.8 | 107.7 | 103.5 | 106.0 |
| | 85 C | 98.7 | 100.8 | 100.1 | 99.7 | 98.0 | 99.6 | 102.6 | 99.6 | 101.3 |
| pm_cm_wide | -20 C | 89.3 | 88.2 | 89.9 | 88.6 | 88.8 | 88.4 | 89.4 | 88.7 | 89.4 |
| | 85 C | 85.4 | 84.9 | 85.9 | 85.0 | 85.1 | 84.9 | 85.9 | 85.2 | 85.7 |
| pm_vs | -20 C | 78.4 | 77.2 | 77.7 | 78.3 | 78.3 | 79.4 | 76.6 | 78.6 | 78.1 |
| | 85 C | 73.0 | 72.1 | 72.3 | 72.9 | 72.7 | 73.8 | 71.7 | 73.2 | 72.7 |

Narrow mode at tt, samples 1 to 8:

| figure | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | nominal |
|---|---|---|---|---|---|---|---|---|---|
| conversion gain (dB; limit >= 12) | 17.70 | 18.03 | 17.97 | 18.31 | 18.09 | 18.25 | 17.88 | 18.59 | 18.21 |
| SSB noise figure (dB; limit <= 28) | 16.07 | 15.96 | 16.41 | 16.15 | 16.13 | 16.34 | 15.94 | 16.27 | 16.00 |

The gain spans 0.88 dB and the noise figure lies within 0.41 dB of nominal. With the one-finger
replica and the undegenerated reference mirror (the `.ci/run` of 4afc229) the gain spanned
17.34 to 18.84 dB and the noise figure read 16.07 to 17.82 dB against 15.81 dB: the replica's
threshold mismatch moved VG - VS (sigma about 13 mV, now about 7 mV), and the reference mirror's
noise on the TIA's bias line reached the output through the TIA's own mismatch (design review,
round AA).

## Recorded, not in CI

`signoff sim` on commit 11341ba (the same circuit and benches as 6fe0107), on a machine of eight
cores.

- **The loop bench at ss_cold** (`signoff sim sweep/mismatch_ff.toml loop --corner ss_cold -j 4`,
  the loop rows' samples at ss 1.62 V, res/cap high, -20 and 85 C; pm_vcm's least nominal margin
  is there): pm_dm_narrow 68.1 to 78.2, pm_dm_wide 63.6 to 73.5, pm_cm_narrow 100.2 to 106.7,
  pm_cm_wide 92.8 to 96.7, pm_vs 91.9 to 101.0, pm_vcm 83.3 to 85.6 deg over the sixteen runs;
  every margin read.
- **The kappa bench at ff_hot** (`signoff sim sweep/mismatch_ff.toml kappa --corner ff_hot`,
  row kappa_mm_ff, recorded): the replica's penalty against the quad device's optimum 0.049 to
  0.221 dB over the eight samples (0.115 dB nominal; limit of the project row kappa 0.5 dB);
  VG - VS 614.9 to 627.9 mV (sigma 4.6 mV; nominal 621.9 mV).
- **Start-up at ff_hot** (`signoff sim sweep/mismatch_ff.toml startup --corner ff_hot -j 8`, row
  startup_mm_ff, -20 and 85 C, on the same circuit at commit c8b6f42): every sample settles, 1.31 to 2.22 us (limit
  10 us).
