"""livmix_meas.settle: start-up settling time against the conversion benches' operating point."""

import math

import numpy as np
import pytest

from livmix_meas import MeasurementError, settle
from livmix_meas.table import read_table, write_table

T_RAMP = 1e-6
TOL = 0.01
TARGETS = {"vg": 1.27, "vcm": 0.60, "ocm": 0.62}


def time_base(t_end=15e-6, seed=3, step=1e-9):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.2, 1.0, int(t_end / (0.6 * step)) + 100))])
    return np.append(t[t < t_end], t_end)


def exponential(t, target, tau, final=None):
    """Zero until the ramp ends, then target (or final) * (1 - exp(-(t - t_ramp)/tau))."""
    final = target if final is None else final
    x = np.clip(t - T_RAMP, 0, None)
    return final * (1 - np.exp(-x / tau))


def test_exponentials_settle_at_tau_ln100():
    t = time_base(step=20e-9)          # coarse steps: the band crossing must be interpolated
    values = {"vg": exponential(t, 1.27, 1e-6), "vcm": exponential(t, 0.60, 0.5e-6),
              "ocm": exponential(t, 0.62, 0.2e-6)}
    res = settle.settle_time(t, values, TARGETS, T_RAMP, TOL)
    assert res.column == "vg"
    assert res.t_settle == pytest.approx(1e-6 * math.log(100), abs=0.2e-9)
    assert res.per_column["vcm"] == pytest.approx(0.5e-6 * math.log(100), abs=0.2e-9)


def test_ringing_node_settles_when_it_last_leaves_the_band():
    t = time_base()
    x = np.clip(t - T_RAMP, 0, None)
    ring = 0.6 * (1 + 0.2 * np.exp(-x / 1.5e-6) * np.cos(2 * np.pi * 2e6 * x))
    res = settle.settle_time(t, {"vcm": ring}, TARGETS, T_RAMP, TOL)
    # reference: the last time on a 5 ps grid that the error exceeds 1 %
    fine = np.arange(0, 14e-6, 5e-12)
    err = np.abs(0.2 * np.exp(-fine / 1.5e-6) * np.cos(2 * np.pi * 2e6 * fine))
    last = fine[np.flatnonzero(err > TOL)[-1]]
    assert res.t_settle == pytest.approx(last, abs=3e-9)
    assert 3.5e-6 < res.t_settle < 4.6e-6


def test_already_settled_at_ramp_end_is_zero():
    t = time_base()
    values = {"vg": np.full_like(t, 1.27 * 1.005)}
    assert settle.settle_time(t, values, TARGETS, T_RAMP, TOL).t_settle == 0.0


def test_wrong_state_fails_and_names_the_node():
    t = time_base()
    values = {"vg": exponential(t, 1.27, 0.5e-6), "vcm": exponential(t, 0.60, 0.5e-6, final=0.58)}
    with pytest.raises(MeasurementError, match=r"settled in a wrong state: vcm ends at 0\.58 V, target 0\.6 V"):
        settle.settle_time(t, values, TARGETS, T_RAMP, TOL)


def test_still_moving_at_the_end_fails():
    t = time_base()
    values = {"vg": exponential(t, 1.27, 8e-6)}          # 17 % short at the end, still rising
    with pytest.raises(MeasurementError, match="wrong state: vg.*still moving"):
        settle.settle_time(t, values, TARGETS, T_RAMP, TOL)


def test_entering_the_band_only_at_the_end_fails():
    t = time_base()
    tau = 13.2e-6 / math.log(100)                         # enters its band at 14.2 us of 15
    with pytest.raises(MeasurementError, match="vg does not settle"):
        settle.settle_time(t, {"vg": exponential(t, 1.27, tau)}, TARGETS, T_RAMP, TOL)


def test_record_ending_at_the_ramp_fails():
    t = np.linspace(0, 1e-6, 200)
    with pytest.raises(MeasurementError, match="after the ramp"):
        settle.settle_time(t, {"vg": np.full_like(t, 1.27)}, TARGETS, T_RAMP, TOL)


def write_pair(tmp_path, tag, tau_vg, tau_vcm, targets_names=("vg", "vcm")):
    t = time_base()
    write_table(tmp_path / ("rec_%s.txt" % tag), ["time", "vg", "vcm"],
                [t, exponential(t, 1.27, tau_vg), exponential(t, 0.60, tau_vcm)])
    # like an .op written by wrdata: a stray scale column first, then the targets
    write_table(tmp_path / ("op_%s.txt" % tag), ["a"] + list(targets_names),
                [[0.7]] + [[TARGETS[n]] for n in targets_names])
    return read_table(str(tmp_path / ("rec_%s.txt" % tag))), read_table(str(tmp_path / ("op_%s.txt" % tag)))


def test_from_tables(tmp_path):
    rec, tgt = write_pair(tmp_path, "n", 1e-6, 2e-6)
    res = settle.from_tables(rec, tgt, T_RAMP, TOL)
    assert res.column == "vcm"
    assert res.t_settle == pytest.approx(2e-6 * math.log(100), abs=4e-9)


def test_node_without_target_fails(tmp_path):
    rec, tgt = write_pair(tmp_path, "n", 1e-6, 2e-6, targets_names=("vg",))
    with pytest.raises(MeasurementError, match="no target for vcm"):
        settle.from_tables(rec, tgt, T_RAMP, TOL)


def test_targets_of_two_rows_fail(tmp_path):
    rec, _ = write_pair(tmp_path, "n", 1e-6, 2e-6)
    write_table(tmp_path / "two.txt", ["vg", "vcm"], [[1.27, 1.27], [0.6, 0.6]])
    with pytest.raises(MeasurementError, match="2 rows"):
        settle.from_tables(rec, read_table(str(tmp_path / "two.txt")), T_RAMP, TOL)


def test_zero_target_fails():
    t = time_base()
    with pytest.raises(MeasurementError, match="too close to zero"):
        settle.settle_time(t, {"vss": np.zeros_like(t)}, {"vss": 0.0}, T_RAMP, TOL)


# ---- absolute windows (a record settled on a latched operating point must fail) -------------

def write_latch(tmp_path, vcm_final, vref=0.60, vgs=0.71):
    """A record that settles exactly on its own operating point, with vref and VG - VS beside it."""
    t = time_base()
    names = ["time", "vg", "vcm", "vref", "vgs"]
    cols = [t, exponential(t, 1.27, 1e-6), exponential(t, vcm_final, 1e-6),
            exponential(t, vref, 0.2e-6), exponential(t, vgs, 1e-6)]
    write_table(tmp_path / "rec.txt", names, cols)
    write_table(tmp_path / "op.txt", names[1:], [[1.27], [vcm_final], [vref], [vgs]])
    return read_table(str(tmp_path / "rec.txt")), read_table(str(tmp_path / "op.txt"))


CHECKS = [settle.Near("vcm", "vref", 0.05), settle.Within("vgs", 0.55, 0.9)]


def test_settled_on_a_latched_point_fails(tmp_path):
    # the first circuit's latch: VCM near 0.14 V; the record settles on that operating point
    rec, tgt = write_latch(tmp_path, 0.14)
    assert settle.from_tables(rec, tgt, T_RAMP, TOL).t_settle > 0          # relative settling passes
    with pytest.raises(MeasurementError, match=r"operating point\): a wrong absolute state: vcm = 0\.14 V "
                                               r"is -0\.46 V from vref"):
        settle.from_tables(rec, tgt, T_RAMP, TOL, CHECKS)


def test_near_window_edges(tmp_path):
    rec, tgt = write_latch(tmp_path, 0.60 + 0.049)
    settle.from_tables(rec, tgt, T_RAMP, TOL, CHECKS)
    rec, tgt = write_latch(tmp_path, 0.60 - 0.051)
    with pytest.raises(MeasurementError, match="vcm = 0.549 V is -0.051 V from vref"):
        settle.from_tables(rec, tgt, T_RAMP, TOL, CHECKS)


@pytest.mark.parametrize("vgs, ok", [(0.56, True), (0.89, True), (0.54, False), (0.91, False)])
def test_within_window_both_sides(tmp_path, vgs, ok):
    rec, tgt = write_latch(tmp_path, 0.60, vgs=vgs)
    if ok:
        settle.from_tables(rec, tgt, T_RAMP, TOL, CHECKS)
    else:
        with pytest.raises(MeasurementError, match="vgs = %g V, outside 0.55 to 0.9 V" % vgs):
            settle.from_tables(rec, tgt, T_RAMP, TOL, CHECKS)


def test_end_of_record_checked_apart_from_the_operating_point():
    state_ok = {"vcm": 0.60, "vref": 0.60, "vgs": 0.7}
    settle.check_absolute(state_ok, CHECKS, "here")
    with pytest.raises(MeasurementError, match="there: a wrong absolute state: vgs = 1.2 V"):
        settle.check_absolute(dict(state_ok, vgs=1.2), CHECKS, "there")


def test_absolute_check_of_a_missing_column_fails():
    with pytest.raises(MeasurementError, match="no column vref for an absolute check"):
        settle.check_absolute({"vcm": 0.6, "vgs": 0.7}, CHECKS, "op")
