"""livmix_meas command line: figure lines only on success, none and a reason on failure,
the worst over several inputs in either order, paths from --dir or $SIGNOFF_DIR."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from livmix_meas import cli
from livmix_meas.table import write_table
from cli_output import FIGURE, figures, run

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir, os.pardir))


def if_file(path, gain, grow=0.0, freqs=(1e6,), pole=None, step=0.5e-9):
    rng = np.random.default_rng(11)
    t = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.2, 1.8, int(3e-6 / step)))])
    t = np.append(t[t < 1.4e-6], 1.4e-6)
    d = np.zeros_like(t)
    for f in freqs:
        h = gain if pole is None else gain / abs(1 + 1j * f / pole)
        d += h * 2e-3 * (1 + grow * (t - 0.3e-6) / 1e-6) * np.cos(2 * np.pi * f * t + f / 1e6)
    write_table(path, ["time", "ifp", "ifn"], [t, 0.6 + d / 2, 0.6 - d / 2])


CONV = ["--f-if", "1e6", "--v-emf", "2e-3", "--t0", "0.3e-6", "--t1", "1.3e-6"]


def test_conv_prints_one_figure_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if_file(tmp_path / "conv.txt", 7.5)
    rc, out, err = run(capsys, ["conv", "conv.txt"] + CONV)
    assert rc == 0
    assert figures(out)["cg_db"] == pytest.approx(20 * math.log10(7.5), abs=0.01)
    assert "V_IF" in err
    rc, out, _ = run(capsys, ["conv", "conv.txt", "--name", "cg_wide_db"] + CONV)
    assert list(figures(out)) == ["cg_wide_db"]


@pytest.mark.parametrize("make, words", [
    (lambda p: None, "no such file"),
    (lambda p: p.write_text("time ifp ifn\n0 0.6 0.6\n1e-9 0.6\n"), "fields"),
    (lambda p: p.write_text("time ifp ifn\n0 0.6 x\n"), "not all numbers"),
    (lambda p: if_file(p, 7.5, grow=0.05), "unsettled"),
])
def test_conv_failures_print_no_figure(tmp_path, capsys, monkeypatch, make, words):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    make(tmp_path / "conv.txt")
    rc, out, err = run(capsys, ["conv", "conv.txt"] + CONV)
    assert rc == 1
    assert out == ""
    assert words in err and "no figure" in err


def test_dir_option_and_absolute_paths(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if_file(tmp_path / "conv.txt", 2.0)
    assert run(capsys, ["conv", "conv.txt", "--dir", str(tmp_path)] + CONV)[0] == 0
    assert run(capsys, ["conv", str(tmp_path / "conv.txt")] + CONV)[0] == 0
    rc, out, err = run(capsys, ["conv", "conv.txt"] + CONV)
    assert rc == 1 and out == "" and "SIGNOFF_DIR" in err
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert run(capsys, ["conv", "conv.txt", "--dir", str(tmp_path)] + CONV)[0] == 0


def test_tone_lists():
    assert cli.parse_tones("1e6,3e6,...,31e6") == pytest.approx([1e6 + 2e6 * k for k in range(16)])
    assert cli.parse_tones("1e6, 3e6,7e6") == [1e6, 3e6, 7e6]
    for bad in ("1e6,3e6,...,30e6", "1e6,...,31e6", "a,b", "-1e6,1e6", ""):
        with pytest.raises(Exception):
            cli.parse_tones(bad)


def test_bw_figure_and_named_failure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tones = [1e6 + 2e6 * k for k in range(16)]
    if_file(tmp_path / "bw.txt", 5.0, freqs=tones, pole=12e6, step=0.2e-9)
    argv = ["bw", "bw.txt", "--tones", "1e6,3e6,...,31e6", "--t0", "0.3e-6", "--t1", "1.3e-6"]
    rc, out, _ = run(capsys, argv)
    assert rc == 0
    exact = 12 * math.sqrt(10 ** 0.3 * (1 + (1 / 12) ** 2) - 1)
    assert figures(out)["bw_mhz"] == pytest.approx(exact, rel=0.01)
    if_file(tmp_path / "bw.txt", 5.0, freqs=tones, pole=60e6, step=0.2e-9)
    rc, out, err = run(capsys, argv)
    assert rc == 1 and out == "" and "no -3 dB crossing between 1 and 31 MHz" in err


def loop_file(path, a0, p2):
    """A break file for T = a0 / ((1 + jf/1 kHz)(1 + jf/p2)), unilateral, ga = 1e-4, gx = 3e-4."""
    f = np.logspace(0, 10, 801)
    t = a0 / ((1 + 1j * f / 1e3) * (1 + 1j * f / p2))
    g = 4e-4
    gm = t * g
    # the two injection runs, solved by hand for Y = [[1e-4, gm], [0, 3e-4]]:
    # run 1: v1 = Y11 / S, i1 = (Y11 + Y12) v1 - Y11; run 2: v2 = 1 / S, i2 = (Y11 + Y12) / S
    S = g + gm
    v1 = 1e-4 / S
    i1 = (1e-4 + gm) * v1 - 1e-4
    v2 = 1 / S
    i2 = (1e-4 + gm) / S
    cols = [f]
    for z in (v1, i1, v2, i2):
        cols += [z.real, z.imag]
    write_table(path, ["frequency", "v1_re", "v1_im", "i1_re", "i1_im", "v2_re", "v2_im", "i2_re", "i2_im"], cols)


def two_pole_pm(a0, p2, p1=1e3):
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def test_loop_prints_the_worst_margin_in_either_order(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop_file(tmp_path / "good.txt", 1000.0, 3e6)        # about 72 deg
    loop_file(tmp_path / "poor.txt", 1000.0, 0.7e6)      # about 45 deg
    worst = two_pole_pm(1000.0, 0.7e6)
    assert 40 < worst < 50 and two_pole_pm(1000.0, 3e6) > 65
    for files in (["good.txt", "poor.txt"], ["poor.txt", "good.txt"]):
        rc, out, _ = run(capsys, ["loop", "--name", "pm_dm_narrow_deg"] + files)
        assert rc == 0
        assert figures(out) == {"pm_dm_narrow_deg": pytest.approx(worst, abs=0.05)}


def test_loop_with_one_bad_file_prints_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop_file(tmp_path / "good.txt", 1000.0, 3e6)
    loop_file(tmp_path / "flat.txt", 0.5, 3e6)           # |T| < 1 everywhere
    rc, out, err = run(capsys, ["loop", "--name", "pm_cm_wide_deg", "good.txt", "flat.txt"])
    assert rc == 1 and out == "" and "flat.txt" in err and "lowest frequency" in err
    rc, out, err = run(capsys, ["loop", "--name", "pm_cm_wide_deg", "good.txt", "absent.txt"])
    assert rc == 1 and out == "" and "no such file" in err


def settle_pair(tmp_path, tag, tau):
    t = np.concatenate([[0.0], np.cumsum(np.full(15000, 1e-9))])
    x = np.clip(t - 1e-6, 0, None)
    write_table(tmp_path / ("su_%s.txt" % tag), ["time", "vg", "vcm"],
                [t, 1.27 * (1 - np.exp(-x / tau)), 0.6 * (1 - np.exp(-x / 0.3e-6))])
    write_table(tmp_path / ("op_%s.txt" % tag), ["vg", "vcm"], [[1.27], [0.6]])


def test_settle_prints_the_worst_pair_in_either_order(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle_pair(tmp_path, "narrow", 1e-6)
    settle_pair(tmp_path, "wide", 2e-6)
    common = ["--t-ramp", "1e-6", "--tol", "0.01"]
    for order in (("narrow", "wide"), ("wide", "narrow")):
        argv = ["settle"] + ["su_%s.txt" % o for o in order] + ["--targets"] + ["op_%s.txt" % o for o in order]
        rc, out, _ = run(capsys, argv + common)
        assert rc == 0
        assert figures(out) == {"settle_us": pytest.approx(2 * math.log(100), abs=0.005)}
    rc, out, err = run(capsys, ["settle", "su_narrow.txt", "su_wide.txt", "--targets", "op_narrow.txt"] + common)
    assert rc == 1 and out == "" and "one targets file a record" in err


def test_settle_wrong_state_prints_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle_pair(tmp_path, "narrow", 1e-6)
    write_table(tmp_path / "op_narrow.txt", ["vg", "vcm"], [[1.20], [0.6]])
    rc, out, err = run(capsys, ["settle", "su_narrow.txt", "--targets", "op_narrow.txt",
                                "--t-ramp", "1e-6", "--tol", "0.01"])
    assert rc == 1 and out == "" and "settled in a wrong state: vg" in err


def test_nf_and_kappa_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    k = 1.380649e-23
    if_file(tmp_path / "tran.txt", 10.0)
    write_table(tmp_path / "ifn.txt", ["phase", "s"], [np.arange(8) * 45.0, np.full(8, 9 * 2 * 100 * 4 * k * 290 * 100)])
    write_table(tmp_path / "rfn.txt", ["inoise_sq"], [[4 * k * 358.15 * 100]])
    rc, out, err = run(capsys, ["nf", "--tran", "tran.txt", "--if-noise", "ifn.txt", "--rf-noise", "rfn.txt",
                                "--temp", "85", "--f-if", "1e6", "--v-emf", "2e-3", "--t0", "0.3e-6", "--t1", "1.3e-6"])
    assert rc == 0, err
    assert figures(out)["nf_ssb_db"] == pytest.approx(10 * math.log10(10) + 3.01, abs=0.01)
    v = np.arange(0.3, 1.2, 1e-3)
    write_table(tmp_path / "kappa.txt", ["vgs", "gds"], [v, 1e-3 * np.logaddexp(0, (v - 0.62) / 0.075)])
    rc, out, _ = run(capsys, ["kappa", "kappa.txt", "--vgs", "0.71"])
    assert rc == 0 and 0 <= figures(out)["penalty_db"] < 0.5
    rc, out, err = run(capsys, ["kappa", "kappa.txt", "--vgs", "1.5"])
    assert rc == 1 and out == "" and "outside the sweep" in err


def test_module_entry_point_exit_codes(tmp_path):
    if_file(tmp_path / "conv.txt", 7.5)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    ok = subprocess.run([sys.executable, "-m", "livmix_meas", "conv", "conv.txt"] + CONV,
                        cwd=ROOT, env=env, capture_output=True, text=True)
    assert ok.returncode == 0 and FIGURE.match(ok.stdout.strip())
    bad = subprocess.run([sys.executable, "-m", "livmix_meas", "conv", "absent.txt"] + CONV,
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout == "" and "no such file" in bad.stderr
    usage = subprocess.run([sys.executable, "-m", "livmix_meas", "conv", "conv.txt"],
                           cwd=ROOT, env=env, capture_output=True, text=True)
    assert usage.returncode == 2 and usage.stdout == ""
