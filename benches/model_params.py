#!/usr/bin/env python3
"""Command bench of the baseband model's rows (benches iip3 and model in signoff/livmix.toml).

Runs once for each corner, in $SIGNOFF_DIR, with the corner's $SIGNOFF_HEADER and the cells of
$SIGNOFF_NETLIST (the drawn quad's and TIA's extractions, rbias and buf schematics):

1. model_quad.sp at a_lo = 20 mV and a_hi = 60 mV EMF (narrow; for `model` also wide), one
   thread each, at most three ngspice runs at once in all: the quad's IF current, source
   conductance and DC current.
2. model_tia.sp with the quad's figures: the closed-loop TIA's and loaded buffers' AC transfer,
   compression and output noise (narrow; for `model` also wide).
3. The parameters (livmix_meas.model): g0, fp, c3, sn a mode, written as the model's .model card
   to model_params.txt and printed.
4. model_bb.sp: the model with those parameters (one tone at 2 mV; two tones of 30 mV).
5. iip3: iip3_narrow_dbm at 30 mV a tone.
   model: the whole-circuit transient of benches/conv_narrow.sp (started first, beside steps 1
   to 4), its conversion gain against the model's, gain_err_db.

Definitions: doc/measurements.md, sections 10, 11 and 14. Exits non-zero when a simulation
fails or a figure can't be measured; a figure is printed only from a measurement that succeeded.
Usage: model_params.py iip3|model
"""
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from livmix_meas import conv, model, table  # noqa: E402  (the project root is on the path above)
from livmix_meas.errors import MeasurementError  # noqa: E402

A_LO, A_HI = 20e-3, 60e-3          # quad EMF levels for the compression (single tone)
F_IF_QUAD, F_PROBE, A_PROBE = 2e6, 6e6, 2e-3
QUAD_WINDOW = (0.8e-6, 1.3e-6)      # after 0.8 us of LO-on settling (VG): one period of 2 MHz
TIA_WINDOW = (1e-6, 2e-6)
F_LOW = 1e5                         # the AC curve's low-frequency reference (above the 1 uF coupling)
A_CG, A_TT = 2e-3, 30e-3            # model runs: CG tone; two-tone level a tone
CONV_WINDOW = (0.8e-6, 1.8e-6)      # doc/measurements.md, section 2
MODES = {"narrow": {"mode_v": "0", "n_rf": "1"}, "wide": {"mode_v": "{vdd}", "n_rf": "2"}}


class BenchError(Exception):
    """A simulation that failed or left no data."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError("$%s is not set: run this through signoff" % name)
    return value


def set_params(text, values):
    """Replace name=value in the deck's .param lines; every name must be there."""
    lines = text.split("\n")
    left = dict(values)
    for k, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        for name in list(left):
            pattern = r"(?<=\s)%s=\S+" % re.escape(name)
            if re.search(pattern, line):
                line = re.sub(pattern, "%s=%s" % (name, left.pop(name)), line)
        lines[k] = line
    if left:
        raise BenchError("no .param for %s in the deck" % ", ".join(sorted(left)))
    return "\n".join(lines)


def write_deck(folder, template, values, card=None, top="livmix.spice"):
    """The template with the corner's header, the cells, the levels above (netlist/TOP) and the values."""
    text = (ROOT / "benches" / template).read_text(encoding="ascii")
    title, body = text.split("\n", 1)
    body = set_params(body, values) if values else body
    includes = [env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), ROOT / "netlist" / top,
                ROOT / "netlist" / "balun.spice", ROOT / "benches" / "harness.spice"]
    body = re.sub(r"(?m)^\.include .*\n", "", body)
    head = [title] + [".include %s" % p for p in includes]
    if card:
        head.append(card)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join(head) + "\n" + body, encoding="ascii")
    return deck


def ngspice(deck, outputs):
    """Run one deck in its folder (one thread, signoff's start-up file); check its outputs."""
    log = deck.with_suffix(".log")
    with open(log, "w", encoding="ascii", errors="replace") as fh:
        rc = subprocess.call(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=fh, stderr=subprocess.STDOUT)
    text = log.read_text(encoding="ascii", errors="replace")
    errors = [ln for ln in text.splitlines() if re.match(r"\s*(error|fatal)", ln, re.I)]
    if rc != 0 or errors:
        raise BenchError("%s: ngspice exit %d; %s" % (deck, rc, "; ".join(errors[:3]) or "see its log"))
    for name in outputs:
        if not (deck.parent / name).is_file():
            raise BenchError("%s wrote no %s" % (deck, name))
    return deck.parent


def quad_figures(folder, a_emf):
    qb = model.quad_block(table.read_table(folder / "quad.txt"), F_IF_QUAD, F_PROBE, A_PROBE, *QUAD_WINDOW)
    return qb, qb.i_if / a_emf


def tia_amplitude(folder, name):
    rec = table.read_table(folder / name)
    return conv.if_amplitude(rec.column("time"), rec.column("ifp"), rec.column("ifn"), 1e6, *TIA_WINDOW)


def quad_runs(work, mode, pool):
    """Start the quad's two runs of one mode; returns their futures by level."""
    runs = {}
    for tag, a in (("lo", A_LO), ("hi", A_HI)):
        values = {"a_rf": "%g" % a, "n_rf": MODES[mode]["n_rf"], "f_if": "%g" % F_IF_QUAD,
                  "f_probe": "%g" % F_PROBE, "a_probe": "%g" % A_PROBE}
        runs[tag] = pool.submit(ngspice, write_deck(work / ("quad_%s_%s" % (mode, tag)), "model_quad.sp", values), ["quad.txt"])
    return runs


def mode_parameters(work, mode, runs, pool):
    """The four model parameters of one mode from its quad runs and its TIA run (run in the pool,
    so that the command never holds more ngspice runs at once than the pool's workers)."""
    q_lo, g_lo = quad_figures(runs["lo"].result(), A_LO)
    q_hi, g_hi = quad_figures(runs["hi"].result(), A_HI)
    c_quad, a1_quad = model.compression(g_lo, g_hi, A_LO, A_HI)

    values = {"mode_v": MODES[mode]["mode_v"], "i_dc": "%.6e" % q_lo.i_dc, "g_s": "%.6e" % q_lo.g_s,
              "i_lo": "%.6e" % q_lo.i_if, "i_hi": "%.6e" % q_hi.i_if, "v_s": "%.6f" % q_lo.v_s}
    tia = pool.submit(ngspice, write_deck(work / ("tia_%s" % mode), "model_tia.sp", values),
                      ["tia_op.txt", "tia_ac.txt", "tia_ac1.txt", "tia_lo.txt", "tia_hi.txt", "tia_noise.txt"]).result()
    op = table.read_table(tia / "tia_op.txt")
    model.tia_operating_point((float(op.column("vinp")[0]), float(op.column("vinn")[0])), q_lo.v_s)
    ac = table.read_table(tia / "tia_ac.txt")
    z = abs(ac.column("zb_re") + 1j * ac.column("zb_im"))
    g0_z, fp = model.pole(ac.column("frequency"), z, F_LOW)
    ac1 = table.read_table(tia / "tia_ac1.txt")
    z1 = abs(complex(ac1.column("zb1_re")[0], ac1.column("zb1_im")[0]))
    c_tia, _ = model.compression(tia_amplitude(tia, "tia_lo.txt") / q_lo.i_if,
                                 tia_amplitude(tia, "tia_hi.txt") / q_hi.i_if, q_lo.i_if, q_hi.i_if)
    sn = float(table.read_table(tia / "tia_noise.txt").column("sn")[0])
    vocm = float((op.column("vifp")[0] + op.column("vifn")[0]) / 2)
    if not (sn > 0 and math.isfinite(sn)):
        raise MeasurementError("the TIA's output noise reads %r" % sn)
    p = {"g0": a1_quad * g0_z, "fp": fp, "c3": c_quad + c_tia * a1_quad ** 2, "sn": sn,
         "cg_blocks_db": 20 * math.log10(a1_quad * z1), "gq": a1_quad, "g_s": q_lo.g_s,
         "c3_quad": c_quad, "c3_tia": c_tia * a1_quad ** 2, "vocm": vocm}
    return p


def model_card(params, vdd):
    parts = []
    for mode, p in params.items():
        parts += ["%s_%s=%.6e" % (k, mode, p[k]) for k in ("g0", "fp", "c3", "sn")]
    vocm = params["narrow"]["vocm"]
    return ".model livmix_bb_m livmix_bb %s vocm=%.6f vth=%.4f" % (" ".join(parts), vocm, vdd / 2)


def cg_db(path):
    """The conversion gain of one 2 mV tone at 1 MHz (doc/measurements.md, section 2)."""
    return conv.from_table(table.read_table(path), 1e6, A_CG, *CONV_WINDOW).cg_db


def main(argv):
    if len(argv) != 1 or argv[0] not in ("iip3", "model"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    bench = argv[0]
    work = pathlib.Path(env("SIGNOFF_DIR"))
    modes = ["narrow"] if bench == "iip3" else ["narrow", "wide"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        circuit = None
        if bench == "model":
            circuit = pool.submit(ngspice, write_deck(work / "circuit", "conv_narrow.sp", None), ["conv.txt"])
        runs = {mode: quad_runs(work, mode, pool) for mode in modes}
        params = {mode: mode_parameters(work, mode, runs[mode], pool) for mode in modes}
        card = model_card(params, float(env("SIGNOFF_VDD")))
        (work / "model_params.txt").write_text("* the model's card at this corner (benches/model_params.py)\n" + card + "\n", encoding="ascii")
        bb = pool.submit(ngspice, write_deck(work / "model", "model_bb.sp", {"a_cg": "%g" % A_CG, "a_tt": "%g" % A_TT}, card),
                         ["model_cg.txt", "model_tt.txt"]).result()
        for mode, p in params.items():
            for k in ("g0", "fp", "c3", "sn", "cg_blocks_db", "gq", "g_s", "c3_quad", "c3_tia"):
                print("%s_%s = %.6g" % (k, mode, p[k]))
        if bench == "iip3":
            rec = table.read_table(bb / "model_tt.txt")
            res = model.two_tone(rec.column("time"), rec.column("ifp") - rec.column("ifn"),
                                 1.0e6, 1.2e6, A_TT, 5.4e-6, 15.4e-6)
            print("iip3_c3_dbm = %.4f" % model.iip3_from_c3(params["narrow"]["c3"]))
            print("iip3_lower_dbm = %.4f" % res.iip3_lower_dbm)
            print("iip3_upper_dbm = %.4f" % res.iip3_upper_dbm)
            print("iip3_narrow_dbm = %.4f" % res.iip3_dbm)
        else:
            cg_model = cg_db(bb / "model_cg.txt")
            cg_circuit = cg_db(circuit.result() / "conv.txt")
            print("cg_model_db = %.4f" % cg_model)
            print("cg_circuit_db = %.4f" % cg_circuit)
            print("gain_err_db = %.4f" % model.gain_error(cg_model, cg_circuit))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, MeasurementError, OSError) as exc:
        print("model_params: %s" % exc, file=sys.stderr)
        sys.exit(1)
