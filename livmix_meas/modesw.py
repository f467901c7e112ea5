"""Recovery from a mode change while running (command `modesw`).

Definition (doc/measurements.md, section 12, "Mode switch"): with RF and LO on, the mode
pin steps at t_e from one setting to the other. Over a sliding window of one IF period
T = 1 / f_if ending at t, the IF amplitude A(t) is the least-squares fit of DC and the IF
tone to ifp - ifn (fourier.fit_tones), and the output common mode C(t) is the mean of
(ifp + ifn) / 2. The settled values (A_s, C_s) are those of the last window of the record.
A window is inside when

    |A(t) - A_s| <= tol A_s   and   |C(t) - C_s| <= tol |C_s|,

and the recovery time is the end of the first window from which every later window up to
the settled one is inside, less t_e; it includes up to one IF period of the window (a perfect
step recovers in T less one window step). The measurement fails when fewer than one IF period
of windows inside precede the settled window ("does not recover"); when the window one IF
period before the settled one differs from it by more than STILL_MOVING (a quarter of tol) in
amplitude or common mode ("still moving at the end": the settled window is no steady state);
when the record holds no IF signal at its end; and when the settled common mode lies more than
WRONG_STATE (5 %) from the common mode of the window before the edge ("settled in a wrong
state": the IF outputs' common mode is set by the CMFB to the same reference in both modes,
so a latch shows here). A drift slower than a quarter of tol per IF period at the end of the
record is not seen.
"""

import collections

import numpy as np

from . import fourier
from .errors import MeasurementError

ModeSwitchResult = collections.namedtuple("ModeSwitchResult", "t_recover before settled")

WINDOW_STEP_SHARE = 0.05      # windows every 1/20 of an IF period
WRONG_STATE = 0.05
STILL_MOVING = 0.25          # of tol, between the last two IF periods


def window(t, ifp, ifn, f_if, end):
    """(A, C) of the one-IF-period window ending at `end`."""
    grid, (p, n) = fourier.resample(t, [ifp, ifn], end - 1.0 / f_if, end, f_if)
    _, ph = fourier.fit_tones(grid, p - n, [f_if])
    return float(abs(ph[0])), float(np.mean(0.5 * (p + n)))


def recovery(t, ifp, ifn, f_if, t_edge, tol=0.01):
    """Recovery time (s) after a mode change at t_edge; returns a ModeSwitchResult with the
    time and the (A, C) of the windows before the edge and at the end of the record."""
    t = np.asarray(t, dtype=float)
    if not 0 < tol < 1:
        raise MeasurementError("tolerance %g is not a fraction between 0 and 1" % tol)
    if not f_if > 0:
        raise MeasurementError("IF %g Hz is not positive" % f_if)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("a record needs at least two samples")
    period = 1.0 / f_if
    t_end = float(t[-1])
    if not (t[0] <= t_edge - period and t_edge + 3.0 * period <= t_end):
        raise MeasurementError("edge at %g s: the record %g s to %g s needs one IF period before it and "
                               "three after it" % (t_edge, t[0], t_end))
    before = window(t, ifp, ifn, f_if, t_edge)
    settled = window(t, ifp, ifn, f_if, t_end)
    if not settled[0] > 0:
        raise MeasurementError("no IF signal at %g Hz at the end of the record" % f_if)
    if abs(settled[1] - before[1]) > WRONG_STATE * abs(before[1]):
        raise MeasurementError("settled in a wrong state: output common mode %.6g V at the end, %.6g V "
                               "before the edge (more than %g %% apart)" % (settled[1], before[1], 100 * WRONG_STATE))
    prev = window(t, ifp, ifn, f_if, t_end - period)
    if (abs(prev[0] - settled[0]) > STILL_MOVING * tol * settled[0]
            or abs(prev[1] - settled[1]) > STILL_MOVING * tol * abs(settled[1])):
        raise MeasurementError("still moving at the end: IF amplitude %.6g then %.6g V, common mode %.6g then "
                               "%.6g V over the last two IF periods (more than %g %% apart)"
                               % (prev[0], settled[0], prev[1], settled[1], 100 * STILL_MOVING * tol))
    step = WINDOW_STEP_SHARE * period
    last = t_end - period                      # the last judged window ends where the settled one starts
    ends = t_edge + step * np.arange(1, int(np.floor((last - t_edge) / step + 1e-9)) + 1)
    a_s, c_s = settled
    inside = np.array([abs(a - a_s) <= tol * a_s and abs(c - c_s) <= tol * abs(c_s)
                       for a, c in (window(t, ifp, ifn, f_if, e) for e in ends)])
    out = np.flatnonzero(~inside)
    first_in = 0 if out.size == 0 else int(out[-1]) + 1
    if first_in >= ends.size or ends[-1] - ends[first_in] < period - 0.5 * step:
        raise MeasurementError("does not recover: IF amplitude and output common mode within %g %% of the "
                               "values at the end of the record for less than one IF period before it"
                               % (100 * tol))
    return ModeSwitchResult(float(ends[first_in] - t_edge), before, settled)


def from_table(table, f_if, t_edge, tol=0.01):
    """recovery on a table with columns time, ifp, ifn."""
    return recovery(table.column("time"), table.column("ifp"), table.column("ifn"), f_if, t_edge, tol)
