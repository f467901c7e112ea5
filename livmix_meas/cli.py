"""Command line: python3 -m livmix_meas <command> [options] FILE ...

signoff runs it after a deck, from the project's root, with $SIGNOFF_DIR the run folder.
Relative file paths are taken from --dir (default $SIGNOFF_DIR). On success it prints
each figure as `name = number` on stdout and exits 0; otherwise it prints no figure,
writes the reason to stderr and exits 1 (2 for a malformed command line). Notes on a
measurement (values behind the figure) go to stderr.

    conv   FILE --f-if 1e6 --v-emf 2e-3 --t0 0.8e-6 --t1 1.8e-6 [--name cg_db]
    bw     FILE --tones 1e6,3e6,...,31e6 --t0 T --t1 T [--ref 1e6] [--name bw_mhz]
    nf     --tran FILE --if-noise FILE --rf-noise FILE --f-if 1e6 --v-emf 2e-3
           --t0 T --t1 T --temp C [--f-rf 2.441e9] [--name nf_ssb_db]
    loop   --name NAME FILE [FILE ...]
    settle FILE [FILE ...] --targets FILE [FILE ...] --t-ramp 1e-6 --tol 0.01
           [--near NAME=REF:DIST ...] [--within NAME=LO:HI ...] [--name settle_us]
    kappa  FILE --vgs VALUE [--name penalty_db]
    modesw FILE --f-if 10e6 --t-edge 0.8e-6 [--tol 0.01] [--name recover_us]
    iq     WANTED IMAGE --f-if 1e6 --v-emf 2e-3 --t0 0.8e-6 --t1 1.8e-6 --vdd 1.8
    lo     FILE [FILE ...] --f-lo2 4.70e9,4.88e9,5.06e9,4.88e9 --t0 T --t1 T
    lock   FILE --f-lo2 4.88e9 --t-on T [--name lock_ns]
"""

import argparse
import cmath
import math
import os
import re
import sys

from . import bw, conv, iq, kappa, lo, loop, modesw, nf, settle
from .errors import MeasurementError
from .table import read_table, resolve

NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def _name(text):
    if not NAME_RE.match(text):
        raise argparse.ArgumentTypeError("figure name %r is not an identifier" % text)
    return text


def _finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError("%r is not a number" % text) from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError("%r is not a finite number" % text)
    return value


def parse_tones(text):
    """'1e6,3e6,5e6' or the progression '1e6,3e6,...,31e6' (first, second, ..., last)."""
    parts = [p.strip() for p in text.split(",") if p.strip()]
    try:
        if "..." in parts:
            if len(parts) != 4 or parts[2] != "...":
                raise ValueError
            first, second, last = float(parts[0]), float(parts[1]), float(parts[3])
            step = second - first
            count = (last - first) / step
            if not step > 0 or count < 1 or abs(count - round(count)) > 1e-9 * count:
                raise ValueError
            return [first + k * step for k in range(int(round(count)) + 1)]
        tones = [float(p) for p in parts]
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError("tones %r: give f1,f2,... or f1,f2,...,fN" % text) from None
    if not tones or not all(math.isfinite(f) and f > 0 for f in tones):
        raise argparse.ArgumentTypeError("tones %r: positive frequencies" % text)
    return tones


def parse_freqs(text):
    """'4.70e9,4.88e9,5.06e9': positive frequencies, in any order, repeats allowed."""
    try:
        freqs = [float(p) for p in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError("frequencies %r: give f1,f2,..." % text) from None
    if not all(math.isfinite(f) and f > 0 for f in freqs):
        raise argparse.ArgumentTypeError("frequencies %r: positive frequencies" % text)
    return freqs


def parse_near(text):
    """NAME=REF:DIST, e.g. vcm=vref:0.05"""
    try:
        name, rest = text.split("=")
        ref, dist = rest.split(":")
        c = settle.Near(_name(name), _name(ref), _finite(dist))
    except (ValueError, argparse.ArgumentTypeError):
        raise argparse.ArgumentTypeError("--near %r: give NAME=REF:DIST" % text) from None
    if not c.dist > 0:
        raise argparse.ArgumentTypeError("--near %r: the distance must be positive" % text)
    return c


def parse_within(text):
    """NAME=LO:HI, e.g. vgs=0.55:0.9"""
    try:
        name, rest = text.split("=")
        lo, hi = rest.split(":")
        c = settle.Within(_name(name), _finite(lo), _finite(hi))
    except (ValueError, argparse.ArgumentTypeError):
        raise argparse.ArgumentTypeError("--within %r: give NAME=LO:HI" % text) from None
    if not c.lo < c.hi:
        raise argparse.ArgumentTypeError("--within %r: LO must be below HI" % text)
    return c


def _note(command, text):
    print("livmix_meas %s: %s" % (command, text), file=sys.stderr)


def _table(args, path):
    return read_table(resolve(path, args.dir))


def run_conv(args):
    res = conv.from_table(_table(args, args.file), args.f_if, args.v_emf, args.t0, args.t1)
    _note("conv", "V_IF = %.6g V, gain %.6g V/V; halves: amplitude %.6g / %.6g V, common mode %.6g / %.6g V"
          % ((res.v_if, res.gain) + res.halves_amp + res.halves_cm))
    return [(args.name, res.cg_db)]


def run_bw(args):
    res = bw.from_table(_table(args, args.file), args.tones, args.t0, args.t1, args.ref)
    _note("bw", "gains: " + ", ".join("%g MHz %.3f dB" % (f / 1e6, g) for f, g in zip(res.freqs, res.gains_db)))
    return [(args.name, res.f3db / 1e6)]


def run_nf(args):
    res = nf.from_tables(_table(args, args.tran), _table(args, args.if_noise), _table(args, args.rf_noise),
                         args.f_if, args.v_emf, args.t0, args.t1, args.temp, args.f_rf)
    _note("nf", "%d phases, S = %.6g V^2/Hz, G = %.6g V/V, F_RF = %.6g, F_DSB = %.6g"
          % (res.n_phases, res.s_mean, res.gain, res.f_rf, res.f_dsb))
    return [(args.name, res.nf_ssb_db)]


def run_loop(args):
    results = []
    for path in args.files:
        res = loop.from_table(_table(args, path))
        _note("loop", "%s: PM %.3f deg at %.6g Hz%s" % (path, res.pm_deg, res.f_unity, "".join(
            "; further crossing at %.6g Hz, PM %.3f deg" % c for c in res.later)))
        results.append(res.pm_deg)
    return [(args.name, min(results))]


def run_settle(args):
    if len(args.files) != len(args.targets):
        raise MeasurementError("%d records and %d target files: give one targets file a record"
                               % (len(args.files), len(args.targets)))
    times = []
    for path, tpath in zip(args.files, args.targets):
        res = settle.from_tables(_table(args, path), _table(args, tpath), args.t_ramp, args.tol,
                                 list(args.near) + list(args.within))
        _note("settle", "%s: %.6g us (slowest %s)" % (path, res.t_settle * 1e6, res.column))
        if res.t_settle == 0:
            _note("settle", "%s: every node is within tolerance at the end of the ramp" % path)
        times.append(res.t_settle)
    return [(args.name, max(times) * 1e6)]


def run_kappa(args):
    res = kappa.from_table(_table(args, args.file), args.vgs)
    _note("kappa", "optimum at VGS = %.4g V, kappa^2/gds %.6g there, %.6g at %.4g V"
          % (res.vgs_opt, res.figure_max, res.figure_at, args.vgs))
    return [(args.name, res.penalty_db)]


def run_modesw(args):
    res = modesw.from_table(_table(args, args.file), args.f_if, args.t_edge, args.tol)
    _note("modesw", "before the edge A = %.6g V, C = %.6g V; settled A = %.6g V, C = %.6g V"
          % (res.before + res.settled))
    return [(args.name, res.t_recover * 1e6)]


def run_iq(args):
    res = iq.from_tables(_table(args, args.wanted), _table(args, args.image), args.f_if, args.v_emf,
                         args.t0, args.t1, args.vdd)
    for run, ph in (("wanted", res.wanted), ("image", res.image)):
        e, t = iq.amplitude_phase_error(ph, run)
        a_i, a_q = math.degrees(cmath.phase(ph.i)), math.degrees(cmath.phase(ph.q))
        _note("iq", "%s run: I %.6g V at %.3f deg, Q %.6g V at %.3f deg, Q - I %.3f deg; e = |Q|/|I| = %.5g, "
              "phase error %.3f deg; kept component |I - jQ|/2 = %.6g V (its halves differ by %.3g V)"
              % (run, abs(ph.i), a_i, abs(ph.q), a_q, iq.wrap_deg(a_q - a_i), e, t, iq.selected(ph) / 2,
                 ph.kept_spread / 2))
    if res.irr_bound:
        _note("iq", "the image run's kept component is below its record's resolution: irr_db is the lower "
              "bound |I_w - jQ_w| / resolution; the true rejection is at least that")
    e, t = iq.amplitude_phase_error(res.wanted, "wanted")
    _note("iq", "IRR from the wanted run's e and phase error alone: %.3f dB; mean idd %.6g A"
          % (iq.irr_from_errors_db(e, t), res.idd_mean))
    return [("cg_i_db", res.cg_i_db), ("cg_q_db", res.cg_q_db), ("cg_iq_db", min(res.cg_i_db, res.cg_q_db)),
            ("irr_db", res.irr_db), ("power_mw", res.power_mw)]


def run_lo(args):
    res = lo.from_tables([_table(args, p) for p in args.files], args.f_lo2, args.t0, args.t1)
    for path, r in zip(args.files, res.records):
        s, (h1, h2) = r.span, r.halves
        _note("lo", "%s: f_LO %.6g Hz, %d periods; A_I %.6g V, A_Q %.6g V (%.4f dB); I %.3f deg, Q %.3f deg, "
              "phase error %.3f deg (halves %.3f / %.3f); DC %s V, vcm %.6g V: dc_vcm %.4g mV, spread %.4g mV"
              % (path, r.f_lo, r.periods, s.a_i, s.a_q, s.amp_err_db, s.phi_i, s.phi_q, s.err_deg,
                 h1.err_deg, h2.err_deg, " ".join("%.6g" % x for x in s.dc), s.vcm, r.dc_vcm * 1e3,
                 r.dc_spread * 1e3))
    # lo_amp_mv once for each drain pair and record (signoff judges every value printed under a name)
    amps = [("lo_amp_mv", a * 1e3) for r in res.records for a in (r.span.a_i, r.span.a_q)]
    return amps + [("lo_amp_min_mv", res.amp_min * 1e3), ("lo_amp_max_mv", res.amp_max * 1e3),
            ("lo_phase_err_deg", res.phase_err_deg), ("lo_amp_err_db", res.amp_err_db),
            ("lo_dc_mv", res.dc_vcm * 1e3), ("lo_dc_iq_mv", res.dc_spread * 1e3)]


def run_lock(args):
    res = lo.lock_from_table(_table(args, args.file), args.f_lo2, args.t_on)
    _note("lock", "divides from the rising crossing of d_I at %.6g ns; %.1f LO periods follow"
          % (res.t_cross * 1e9, res.periods_after))
    return [(args.name, res.t_lock * 1e9)]


def build_parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of relative file paths (default $SIGNOFF_DIR)")
    window = argparse.ArgumentParser(add_help=False)
    window.add_argument("--t0", type=_finite, required=True, help="window start, s")
    window.add_argument("--t1", type=_finite, required=True, help="window end, s")

    parser = argparse.ArgumentParser(prog="python3 -m livmix_meas", description=__doc__.split("\n\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("conv", parents=[common, window], help="conversion gain, dB")
    p.add_argument("file")
    p.add_argument("--f-if", type=_finite, required=True, help="IF, Hz")
    p.add_argument("--v-emf", type=_finite, required=True, help="RF generator EMF, differential peak, V")
    p.add_argument("--name", type=_name, default="cg_db")
    p.set_defaults(run=run_conv)

    p = sub.add_parser("bw", parents=[common, window], help="IF -3 dB bandwidth, MHz")
    p.add_argument("file")
    p.add_argument("--tones", type=parse_tones, required=True, help="IF tone frequencies, Hz")
    p.add_argument("--ref", type=_finite, default=None, help="reference tone, Hz (default the lowest)")
    p.add_argument("--name", type=_name, default="bw_mhz")
    p.set_defaults(run=run_bw)

    p = sub.add_parser("nf", parents=[common, window], help="SSB noise figure, dB")
    p.add_argument("--tran", required=True, help="transient: time ifp ifn")
    p.add_argument("--if-noise", required=True, help="frozen-LO output noise: phase s (V^2/Hz)")
    p.add_argument("--rf-noise", required=True, help="RF network input noise: inoise_sq (V^2/Hz)")
    p.add_argument("--f-if", type=_finite, required=True)
    p.add_argument("--v-emf", type=_finite, required=True)
    p.add_argument("--temp", type=_finite, required=True, help="simulation temperature, C")
    p.add_argument("--f-rf", type=_finite, default=nf.F_RF_DEFAULT, help="RF frequency of F_RF, Hz")
    p.add_argument("--name", type=_name, default="nf_ssb_db")
    p.set_defaults(run=run_nf)

    p = sub.add_parser("loop", parents=[common], help="worst phase margin by Tian's method, deg")
    p.add_argument("files", nargs="+")
    p.add_argument("--name", type=_name, required=True)
    p.set_defaults(run=run_loop)

    p = sub.add_parser("settle", parents=[common], help="worst start-up settling time, us")
    p.add_argument("files", nargs="+")
    p.add_argument("--targets", nargs="+", action="extend", required=True)
    p.add_argument("--t-ramp", type=_finite, required=True, help="end of the supply ramp, s")
    p.add_argument("--tol", type=_finite, required=True, help="relative tolerance")
    p.add_argument("--near", type=parse_near, action="append", default=[],
                   help="absolute check NAME=REF:DIST: |NAME - REF| <= DIST V")
    p.add_argument("--within", type=parse_within, action="append", default=[],
                   help="absolute check NAME=LO:HI: LO <= NAME <= HI V")
    p.add_argument("--name", type=_name, default="settle_us")
    p.set_defaults(run=run_settle)

    p = sub.add_parser("kappa", parents=[common], help="penalty against the kappa^2/gds optimum, dB")
    p.add_argument("file")
    p.add_argument("--vgs", type=_finite, required=True, help="the replica's VG - VS, V")
    p.add_argument("--name", type=_name, default="penalty_db")
    p.set_defaults(run=run_kappa)

    p = sub.add_parser("modesw", parents=[common], help="recovery from a mode change, us")
    p.add_argument("file")
    p.add_argument("--f-if", type=_finite, required=True, help="IF, Hz")
    p.add_argument("--t-edge", type=_finite, required=True, help="time of the mode pad's edge, s")
    p.add_argument("--tol", type=_finite, default=0.01, help="relative tolerance")
    p.add_argument("--name", type=_name, default="recover_us")
    p.set_defaults(run=run_modesw)

    p = sub.add_parser("iq", parents=[common, window], help="I/Q gains, image rejection (dB), power (mW)")
    p.add_argument("wanted", help="RF at LO + f_if: time ifip ifin ifqp ifqn idd")
    p.add_argument("image", help="RF at LO - f_if: time ifip ifin ifqp ifqn")
    p.add_argument("--f-if", type=_finite, required=True, help="IF, Hz")
    p.add_argument("--v-emf", type=_finite, required=True, help="RF generator EMF, differential peak, V")
    p.add_argument("--vdd", type=_finite, required=True, help="supply of idd, V")
    p.set_defaults(run=run_iq)

    p = sub.add_parser("lo", parents=[common, window], help="LO drive: amplitude, quadrature, DC")
    p.add_argument("files", nargs="+", help="one record per LO2 frequency: time loip loin loqp loqn vcm")
    p.add_argument("--f-lo2", type=parse_freqs, required=True, help="LO2 frequency of each record, Hz")
    p.set_defaults(run=run_lo)

    p = sub.add_parser("lock", parents=[common], help="divider lock time, ns")
    p.add_argument("file", help="time loip loin loqp loqn")
    p.add_argument("--f-lo2", type=_finite, required=True, help="LO2 frequency, Hz")
    p.add_argument("--t-on", type=_finite, required=True, help="start of the LO2 generator, s")
    p.add_argument("--name", type=_name, default="lock_ns")
    p.set_defaults(run=run_lock)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = args.run(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError("%s came out as %s" % (name, value))
    except MeasurementError as exc:
        _note(args.command, "no figure: %s" % exc)
        return 1
    for name, value in figures:
        print("%s = %.6g" % (name, value))
    return 0
