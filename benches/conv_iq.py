#!/usr/bin/env python3
"""Command bench conv_iq: the quadrature pair's conversion gain, image rejection and power.

Runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST (the
drawn quad's and TIA's extractions; rbias, buf, div2 and lodrv schematics). It writes
benches/conv_iq.sp twice, the wanted tone at LO + 1 MHz (wanted/) and the image at LO - 1 MHz
(image/), both at 2 mV EMF with the LO2 generator at 4.880 GHz, and runs the two side by side,
one ngspice thread each. livmix_meas.iq then gives, from the two records (doc/measurements.md,
section 15 (The quadrature pair)):

    cg_i_db, cg_q_db   the I and Q channels' conversion gain, wanted run; cg_iq_db the lower
    irr_db             signed image rejection: the wanted run's |I - jQ| over the image run's
    power_mw           mean supply current times vdd over the window, wanted run

Each record passes conv's settling check or no figure is printed. Exits non-zero when a
simulation fails or a figure can't be measured.
Usage: conv_iq.py
"""
import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from livmix_meas import cli  # noqa: E402  (the project root is on the path above)
from model_params import BenchError, env, ngspice, write_deck  # noqa: E402

F_LO = 2.440e9                     # LO2 4.880 GHz divided by two
F_IF, V_EMF = 1e6, 2e-3
WINDOW = (0.8e-6, 1.8e-6)          # as conv: 0.8 us of settling, one IF period
RUNS = {"wanted": F_LO + F_IF, "image": F_LO - F_IF}


def main(argv):
    if argv:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    work = pathlib.Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(ngspice, write_deck(work / name, "conv_iq.sp", {"f_rf": "%.9g" % f_rf},
                                                      top="livmix_iq.spice"), ["iq.txt"])
                for name, f_rf in RUNS.items()}
        folders = {name: run.result() for name, run in runs.items()}
    # livmix_meas iq prints cg_i_db, cg_q_db, cg_iq_db, irr_db and power_mw, or no figure and 1
    return cli.main(["iq", str(folders["wanted"] / "iq.txt"), str(folders["image"] / "iq.txt"),
                     "--f-if", "%g" % F_IF, "--v-emf", "%g" % V_EMF, "--t0", "%g" % WINDOW[0],
                     "--t1", "%g" % WINDOW[1], "--vdd", "%g" % vdd])


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, OSError) as exc:
        print("conv_iq: %s" % exc, file=sys.stderr)
        sys.exit(1)
