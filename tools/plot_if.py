#!/usr/bin/env python3
"""Plot the IF output of the demo run (make demo): the differential buffer output of conv_narrow
at tt, from the run's conv.txt, with the conversion gain that livmix_meas gives for it.

The title says what the run simulated and names the run: each cell of the run's cells.spice is
"extracted" where signoff's header line for it says so (the drawn quad and TIA) and "schematic"
otherwise, and RUN names the commit (make demo passes `git describe --always --dirty`).
Usage: plot_if.py RUN_FOLDER PNG RUN (RUN_FOLDER holds conv.txt and cells.spice)."""
import pathlib
import re
import sys


sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from livmix_meas import conv, table  # noqa: E402  (the project root is on the path above)

CELLS = ("quad", "tia", "rbias", "buf")


def cell_sources(cells_spice):
    """{cell: 'extracted' or 'schematic'} from signoff's header lines in a run's cells.spice."""
    text = pathlib.Path(cells_spice).read_text()
    found = {}
    for cell in CELLS:
        if not re.search(r"^\.subckt\s+%s\s" % cell, text, re.M | re.I):
            raise SystemExit("plot_if: %s holds no subcircuit %s" % (cells_spice, cell))
        found[cell] = "extracted" if re.search(r"^\*\s*%s,\s*extracted\b" % cell, text, re.M) else "schematic"
    return found


def describe(sources):
    """'extracted quad and TIA, rbias and buf schematics' and the like."""
    ext = [c for c in CELLS if sources[c] == "extracted"]
    sch = [c for c in CELLS if sources[c] == "schematic"]
    parts = []
    if ext:
        parts.append("extracted " + join(ext))
    if sch:
        parts.append(join(sch) + (" schematics" if len(sch) > 1 else " schematic"))
    return ", ".join(parts)


def join(cells):
    """quad; quad and TIA; quad, TIA and rbias."""
    names = ["TIA" if c == "tia" else c for c in cells]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def main(folder, png, run):
    folder = pathlib.Path(folder)
    made_from = describe(cell_sources(folder / "cells.spice"))
    data = table.read_table(folder / "conv.txt")
    result = conv.from_table(data, f_if=1e6, v_emf=2e-3, t0=0.8e-6, t1=1.8e-6)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = data.column("time")
    vif = data.column("ifp") - data.column("ifn")
    fig, ax = plt.subplots(figsize=(6, 3.0), dpi=90)
    ax.plot(t * 1e6, vif * 1e3, lw=0.6)
    ax.axvspan(0.8, 1.8, color="0.9", zorder=0)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("ifp - ifn (mV)")
    ax.set_title(f"livmix IF output, narrow mode, tt: CG = {result.cg_db:.2f} dB\n"
                 f"conv_narrow, run of {run}; {made_from}", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    print(f"cg_db = {result.cg_db:.4f}")
    print(f"made from: {made_from}")
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.split("Usage:")[1].strip())
    main(*sys.argv[1:])
