"""livmix_meas.lo: the quads' LO amplitude, quadrature error and DC (lo), and the divider's lock time (lock)."""

import math

import numpy as np
import pytest

from livmix_meas import MeasurementError, lo
from livmix_meas.table import read_table, write_table
from sampling import uneven_time
from cli_output import FIGURE, figures, run

T0, T1 = 2e-9, 12e-9                 # 24.4 periods at 2.44 GHz: the first 24 are used
NAMES = ["lo_amp_mv", "lo_amp_min_mv", "lo_amp_max_mv", "lo_phase_err_deg", "lo_amp_err_db", "lo_dc_mv", "lo_dc_iq_mv"]


def lo_file(path, f_lo2=4.88e9, a_i=0.30, a_q=0.30, q_deg=-90.0, dc=(0.90, 0.90, 0.90, 0.90), vcm=0.90,
            grow=0.0, drift=0.0, cross_q=False, seed=3, t_end=13e-9):
    """Drain voltages at uneven times (4 ps mean step): a fundamental with a third harmonic,
    Q at q_deg from I; amplitude growing by `grow` and loip drifting by `drift` V over the window."""
    t = uneven_time(t_end, 4e-12, seed)
    w = 2 * np.pi * f_lo2 / 2 * t + 0.4
    x = (t - T0) / (T1 - T0)
    wave = lambda ph: np.cos(ph) + 0.15 * np.cos(3 * ph)
    d_i = a_i * (1 + grow * x) * wave(w)
    d_q = a_q * wave(w + math.radians(q_deg))
    if cross_q:
        d_q = -d_q
    write_table(path, ["time", "loip", "loin", "loqp", "loqn", "vcm"],
                [t, dc[0] + drift * x + d_i / 2, dc[1] - d_i / 2, dc[2] + d_q / 2, dc[3] - d_q / 2,
                 np.full_like(t, vcm)])


def one(tmp_path, **kwargs):
    lo_file(tmp_path / "a.txt", **kwargs)
    return lo.from_tables([read_table(str(tmp_path / "a.txt"))], [kwargs.get("f_lo2", 4.88e9)], T0, T1)


@pytest.mark.parametrize("q_deg, err", [(-91.2, 1.2), (-88.8, -1.2), (-90.0, 0.0)])
def test_known_phase_skew_and_amplitude(tmp_path, q_deg, err):
    res = one(tmp_path, a_i=0.30, a_q=0.315, q_deg=q_deg)
    assert res.phase_err_deg == pytest.approx(err, abs=0.01)
    assert res.amp_err_db == pytest.approx(20 * math.log10(1.05), abs=0.005)
    assert (res.amp_min, res.amp_max) == pytest.approx((0.30, 0.315), rel=2e-3)
    assert res.records[0].periods == 24


def test_crossed_q_outputs_read_180(tmp_path):
    assert abs(one(tmp_path, q_deg=-91.2, cross_q=True).phase_err_deg) == pytest.approx(178.8, abs=0.01)
    assert abs(one(tmp_path, cross_q=True).phase_err_deg) == pytest.approx(180.0, abs=0.01)


def test_dc_offsets(tmp_path):
    res = one(tmp_path, dc=(0.905, 0.897, 0.902, 0.894), vcm=0.90)
    assert res.dc_vcm == pytest.approx(6e-3, abs=1e-5)
    assert res.dc_spread == pytest.approx(11e-3, abs=1e-5)


def test_worst_of_two_records_in_either_order(tmp_path, capsys):
    lo_file(tmp_path / "a.txt", f_lo2=4.70e9, a_i=0.30, a_q=0.31, q_deg=-91.2, dc=(0.905, 0.9, 0.9, 0.9))
    lo_file(tmp_path / "b.txt", f_lo2=5.06e9, a_i=0.28, a_q=0.27, q_deg=-88.5, dc=(0.9, 0.9, 0.893, 0.904),
            seed=4)
    got = []
    for files, freqs in ((["a.txt", "b.txt"], "4.70e9,5.06e9"), (["b.txt", "a.txt"], "5.06e9,4.70e9")):
        rc, out, err = run(capsys, ["lo"] + files + ["--f-lo2", freqs, "--t0", "2e-9", "--t1", "12e-9",
                                                    "--dir", str(tmp_path)])
        assert rc == 0 and list(figures(out)) == NAMES
        assert "a.txt: f_LO 2.35e+09 Hz" in err
        # every drain pair's amplitude is printed under lo_amp_mv (each judged), in the records' order
        amps = sorted(float(FIGURE.match(ln).group(2)) for ln in out.splitlines() if ln.startswith("lo_amp_mv "))
        assert amps == pytest.approx([270.0, 280.0, 300.0, 310.0], abs=0.5)
        got.append({k: v for k, v in figures(out).items() if k != "lo_amp_mv"})
    assert got[0] == got[1]
    f = got[0]
    assert f["lo_phase_err_deg"] == pytest.approx(-1.5, abs=0.01)
    assert (f["lo_amp_min_mv"], f["lo_amp_max_mv"]) == pytest.approx((270, 310), rel=2e-3)
    assert f["lo_amp_err_db"] == pytest.approx(20 * math.log10(0.27 / 0.28), abs=0.005)   # not +0.28 dB of a
    assert f["lo_dc_mv"] == pytest.approx(7.0, abs=0.01)
    assert f["lo_dc_iq_mv"] == pytest.approx(11.0, abs=0.01)


def test_equal_magnitudes_pick_the_positive_one():
    assert lo.worst_signed([1.2, -1.2]) == lo.worst_signed([-1.2, 1.2]) == 1.2


@pytest.mark.parametrize("kwargs, words", [
    (dict(grow=0.04), "unsettled: LO amplitude A_I"),
    (dict(drift=3e-3), "unsettled: mean of loip"),
])
def test_unsettled_records_fail(tmp_path, kwargs, words):
    with pytest.raises(MeasurementError, match=words):
        one(tmp_path, **kwargs)


@pytest.mark.parametrize("spoil, words", [
    (lambda p: p.unlink(), "no such file"),
    (lambda p: p.write_text(p.read_text().replace("vcm", "vref", 1)), "no column 'vcm'"),
    (lambda p: p.write_text(p.read_text()[:-30]), "fields"),                       # truncated
    (lambda p: p.write_text(p.read_text().replace("e-", "x-", 1)), "not all numbers"),
    (lambda p: None, "2 records and 1 LO2 frequencies"),
])
def test_lo_failures_print_no_figure(tmp_path, capsys, spoil, words):
    lo_file(tmp_path / "a.txt")
    lo_file(tmp_path / "b.txt")
    spoil(tmp_path / "a.txt")
    freqs = "4.88e9" if "LO2" in words else "4.88e9,4.88e9"
    rc, out, err = run(capsys, ["lo", "a.txt", "b.txt", "--f-lo2", freqs, "--t0", "2e-9", "--t1", "12e-9",
                                "--dir", str(tmp_path)])
    assert rc == 1 and out == ""
    assert words in err and "no figure" in err


# lock: LO2 4.88 GHz, so f_LO 2.44 GHz; the generator starts at T_ON, the divider first runs
# at F_WRONG for N_WRONG periods and divides from T_LOCK on.
F_LO = 2.44e9
T_ON = 1e-9
F_WRONG = 1.9e9
N_WRONG = 4
T_LOCK = T_ON + N_WRONG / F_WRONG


def lock_file(path, periods_after=30, f_wrong=F_WRONG, f_right=F_LO, q_lead=False, invert=False, seed=6):
    t_end = T_LOCK + periods_after / F_LO
    t = uneven_time(t_end, 4e-12, seed)
    ph = np.where(t < T_LOCK, 2 * np.pi * f_wrong * (t - T_ON), 2 * np.pi * (N_WRONG + f_right * (t - T_LOCK)))
    on = t >= T_ON
    sign = -1.0 if invert else 1.0
    d_i = np.where(on, sign * 0.4 * np.sin(ph), 0.0)
    d_q = np.where(on, sign * 0.4 * np.sin(ph + (np.pi / 2 if q_lead else -np.pi / 2)), 0.0)
    write_table(path, ["time", "loip", "loin", "loqp", "loqn"], [t, 0.9 + d_i / 2, 0.9 - d_i / 2,
                                                                 0.9 + d_q / 2, 0.9 - d_q / 2])
    return read_table(str(path))


@pytest.mark.parametrize("invert, expect", [(False, T_LOCK - T_ON), (True, T_LOCK - T_ON + 0.5 / F_LO)])
def test_lock_from_a_known_crossing_in_either_start_state(tmp_path, invert, expect):
    res = lo.lock_from_table(lock_file(tmp_path / "k.txt", invert=invert), 2 * F_LO, T_ON)
    assert res.t_lock == pytest.approx(expect, abs=1e-12)     # the frequency steps between two samples


@pytest.mark.parametrize("kwargs", [
    dict(f_right=F_WRONG),                 # free-running at another frequency to the end
    dict(f_right=2 * F_LO),                # at the LO2 frequency: not divided
    dict(q_lead=True),                     # Q leads I
    dict(periods_after=10),                # too short after the lock
])
def test_lock_failures(tmp_path, kwargs):
    with pytest.raises(MeasurementError, match="did not lock within the record"):
        lo.lock_from_table(lock_file(tmp_path / "k.txt", **kwargs), 2 * F_LO, T_ON)


def test_lock_cli(tmp_path, capsys):
    lock_file(tmp_path / "k.txt")
    rc, out, err = run(capsys, ["lock", "k.txt", "--f-lo2", "4.88e9", "--t-on", "1e-9", "--dir", str(tmp_path)])
    assert rc == 0 and list(figures(out)) == ["lock_ns"]
    assert figures(out)["lock_ns"] == pytest.approx((T_LOCK - T_ON) * 1e9, abs=1e-3)
    rc, out, err = run(capsys, ["lock", "nothing.txt", "--f-lo2", "4.88e9", "--t-on", "1e-9",
                                "--dir", str(tmp_path)])
    assert rc == 1 and out == "" and "no such file" in err
