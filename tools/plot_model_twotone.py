#!/usr/bin/env python3
"""Generator of doc/ds_model_twotone.png: the model's two-tone output spectrum.

Reads the iip3 bench's run folder of one corner (model/model_tt.txt, written by
benches/model_bb.sp through benches/model_params.py: the model with the parameters of the
blocks at that corner, two tones of 30 mV at 1.0 and 1.2 MHz) and plots the spectrum of
ifp - ifn over the bench's window (5.4 to 15.4 us, resampled uniformly; the window holds whole periods of every tone and product, so
each falls on one bin of the DFT without a taper), with
the fundamentals and the third-order products marked and the intercept the bench measures
(livmix_meas.model.two_tone) in the title. Exits non-zero when the folder or a file is missing
or garbled.
Usage: plot_model_twotone.py RUN_FOLDER OUT.png   (RUN_FOLDER: build/signoff/.../spec/iip3/tt)
"""
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from livmix_meas import MeasurementError, fourier, model, table  # noqa: E402

T0, T1, A_TONE = 5.4e-6, 15.4e-6, 30e-3
ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["model", "benches", "livmix_meas", "xschem", "layout", "netlist", "signoff/livmix.toml"]


def commit():
    """The commit the plot is drawn on, marked when its sources have uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--"] + SOURCES, cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or dirty.returncode != 0:
        raise MeasurementError("git cannot name the commit: %s" % (head.stderr or dirty.stderr).strip())
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder, out = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    try:
        rec = table.read_table(folder / "model" / "model_tt.txt")
        t, v = rec.column("time"), rec.column("ifp") - rec.column("ifn")
        res = model.two_tone(t, v, 1.0e6, 1.2e6, A_TONE, T0, T1)
        grid, (vu,) = fourier.resample(t, [v], T0, T1, 3e6)
        label = commit()
    except MeasurementError as exc:
        print("plot_model_twotone: %s" % exc, file=sys.stderr)
        return 1
    n = grid.size
    spec = np.fft.rfft(vu - vu.mean()) * 2 / n
    freq = np.fft.rfftfreq(n, grid[1] - grid[0])
    keep = (freq > 0) & (freq <= 4e6)
    db = 20 * np.log10(np.abs(spec[keep]) + 1e-15)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    floor = db.max() - 140
    ax.vlines(freq[keep] / 1e6, floor, db, lw=1.0, color="k")
    for f, name in ((0.8e6, "IM3"), (1.0e6, "f1"), (1.2e6, "f2"), (1.4e6, "IM3")):
        ax.axvline(f / 1e6, color="tab:red" if name == "IM3" else "tab:blue", lw=0.5, ls=":")
    ax.set_xlim(0, 4)
    ax.set_ylim(floor, db.max() + 10)
    ax.set_xlabel("IF frequency (MHz)")
    ax.set_ylabel("ifp - ifn, peak (dBV)")
    ax.set_title("Model two-tone, narrow, %s: 2 x %.0f mV EMF (%.1f dBm a tone), IIP3 %.2f dBm"
                 % (folder.name, A_TONE * 1e3, res.p_in_dbm, res.iip3_dbm), fontsize=9)
    ax.grid(True, lw=0.3)
    fig.text(0.01, 0.01, "iip3 bench (benches/model_params.py) at %s, commit %s; model, parameters from the "
             "extracted quad and TIA blocks" % (folder.name, label), fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print("%s: fundamentals %.2f / %.2f dBV, IM3 %.2f / %.2f dBV, IIP3 lower %.2f, upper %.2f dBm"
          % (out, 20 * np.log10(res.fund[0]), 20 * np.log10(res.fund[1]), 20 * np.log10(res.im3[0]),
             20 * np.log10(res.im3[1]), res.iip3_lower_dbm, res.iip3_upper_dbm))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
