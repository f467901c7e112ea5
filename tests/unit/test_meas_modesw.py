"""livmix_meas.modesw: recovery of the IF amplitude and output common mode from a mode change."""

import math

import numpy as np
import pytest

from livmix_meas import MeasurementError, cli, modesw
from livmix_meas.table import write_table

F_IF = 10e6
T_EDGE = 0.8e-6
PERIOD = 1.0 / F_IF


def record(amp, cm, t_end=1.8e-6, step=1e-9, seed=5):
    """ifp, ifn at uneven times: differential amplitude amp(t) at F_IF around common mode cm(t)."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.3, 1.0, int(t_end / (0.6 * step)) + 100))])
    t = np.append(t[t < t_end], t_end)
    d = amp(t) * np.cos(2 * np.pi * F_IF * t + 0.4)
    return t, cm(t) + d / 2, cm(t) - d / 2


def test_a_clean_step_recovers_in_one_period():
    t, p, n = record(lambda t: np.where(t < T_EDGE, 4e-3, 9e-3), lambda t: np.full_like(t, 0.71))
    res = modesw.recovery(t, p, n, F_IF, T_EDGE)
    assert PERIOD - 0.05 * PERIOD - 1e-12 <= res.t_recover <= PERIOD + 1e-12
    assert res.before[0] == pytest.approx(4e-3, rel=1e-3)
    assert res.settled[0] == pytest.approx(9e-3, rel=1e-3)


@pytest.mark.parametrize("tau", [0.05e-6, 0.1e-6])
def test_exponential_common_mode_recovers_when_the_window_mean_enters_the_band(tau):
    c2, dc = 0.71, -0.2                       # the outputs fall 0.2 V at the edge and recover
    cm = lambda t: c2 + dc * np.exp(-np.clip(t - T_EDGE, 0, None) / tau) * (t >= T_EDGE)
    t, p, n = record(lambda t: np.full_like(t, 5e-3), cm)
    res = modesw.recovery(t, p, n, F_IF, T_EDGE)
    # reference: window mean over [e - T, e] of the exponential, equal to 1 % of c2, solved here
    def err(e):
        a, b = e - PERIOD - T_EDGE, e - T_EDGE
        return abs(dc) * tau / PERIOD * (math.exp(-max(a, 0) / tau) - math.exp(-b / tau)) \
            + (abs(dc) * (-min(a, 0)) / PERIOD if a < 0 else 0) - 0.01 * c2
    lo, hi = T_EDGE + PERIOD, T_EDGE + 20 * tau + PERIOD
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if err(mid) > 0 else (lo, mid)
    expect = hi - T_EDGE
    assert res.t_recover == pytest.approx(expect, abs=0.06 * PERIOD)     # windows every 5 % of T
    assert res.t_recover > 1.5 * PERIOD


def test_slower_recovery_gives_the_longer_time():
    times = []
    for tau in (0.1e-6, 0.05e-6):
        cm = lambda t, tau=tau: 0.71 - 0.2 * np.exp(-np.clip(t - T_EDGE, 0, None) / tau) * (t >= T_EDGE)
        times.append(modesw.recovery(*record(lambda t: np.full_like(t, 5e-3), cm), F_IF, T_EDGE).t_recover)
    assert times[0] > times[1] * 1.5


def test_still_moving_at_the_end_fails():
    amp = lambda t: 5e-3 * (1 + 0.5 * np.clip(t - T_EDGE, 0, None) / 1e-6)      # 5 % an IF period
    t, p, n = record(amp, lambda t: np.full_like(t, 0.71))
    with pytest.raises(MeasurementError, match="still moving at the end"):
        modesw.recovery(t, p, n, F_IF, T_EDGE)


def test_slow_drift_just_above_the_limit_fails_and_below_is_timed():
    # common mode drifting linearly after the edge: 0.3 % and 0.2 % of 0.71 V an IF period
    for per_period, fails in ((0.003, True), (0.002, False)):
        cm = lambda t, k=per_period: 0.71 * (1 + k * np.clip(t - T_EDGE, 0, None) / PERIOD)
        t, p, n = record(lambda t: np.full_like(t, 5e-3), cm)
        if fails:
            with pytest.raises(MeasurementError, match="still moving"):
                modesw.recovery(t, p, n, F_IF, T_EDGE)
        else:
            # within 1 % of the last window from five periods before it: 1.8 - 0.5 - 0.8 us
            res = modesw.recovery(t, p, n, F_IF, T_EDGE)
            assert res.t_recover == pytest.approx(0.5e-6, abs=0.06e-6)


def test_late_recovery_does_not_recover():
    # recovers only 0.1 us before the end: less than one IF period inside before the settled window
    amp = lambda t: np.where(t < 1.65e-6, 3e-3, 5e-3)
    t, p, n = record(amp, lambda t: np.full_like(t, 0.71))
    with pytest.raises(MeasurementError, match="does not recover|still moving"):
        modesw.recovery(t, p, n, F_IF, T_EDGE)


def test_latched_outputs_fail():
    t, p, n = record(lambda t: np.where(t < T_EDGE, 5e-3, 0.0), lambda t: np.full_like(t, 0.71))
    with pytest.raises(MeasurementError, match="no IF signal"):
        modesw.recovery(t, p, n, F_IF, T_EDGE)
    t, p, n = record(lambda t: np.full_like(t, 5e-3), lambda t: np.where(t < T_EDGE, 0.71, 0.05))
    with pytest.raises(MeasurementError, match="settled in a wrong state"):
        modesw.recovery(t, p, n, F_IF, T_EDGE)


def test_edge_too_late_for_the_record_fails():
    t, p, n = record(lambda t: np.full_like(t, 5e-3), lambda t: np.full_like(t, 0.71))
    with pytest.raises(MeasurementError, match="three after it"):
        modesw.recovery(t, p, n, F_IF, 1.6e-6)


def test_command_line(tmp_path, capsys):
    t, p, n = record(lambda t: np.where(t < T_EDGE, 4e-3, 9e-3), lambda t: np.full_like(t, 0.71))
    write_table(tmp_path / "m.txt", ["time", "ifp", "ifn"], [t, p, n])
    rc = cli.main(["modesw", "m.txt", "--dir", str(tmp_path), "--f-if", "10e6", "--t-edge", "0.8e-6"])
    out, err = capsys.readouterr()
    assert rc == 0
    assert out.startswith("recover_us = ")
    assert float(out.split("=")[1]) == pytest.approx(0.1, abs=0.006)
    (tmp_path / "bad.txt").write_text("time ifp ifn\n0 0.7 x\n")
    assert cli.main(["modesw", "bad.txt", "--dir", str(tmp_path), "--f-if", "10e6", "--t-edge", "0.8e-6"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no figure" in err
    assert cli.main(["modesw", "none.txt", "--dir", str(tmp_path), "--f-if", "10e6", "--t-edge", "0.8e-6"]) == 1
