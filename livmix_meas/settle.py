"""Start-up settling time (command `settle`).

Definition (doc/measurements.md, section 8 (Start-up settling)): VDD ramps from 0 to
vdd, ending at t_ramp; the record holds the bias nodes (VG, VCM, the TIA output common
mode, ...), and a targets table holds, under the same names, the operating point that the
conversion benches use. A column c is within tolerance at time t when

    |v_c(t) - target_c| <= tol |target_c|,

and the settling time is the time after t_ramp from which every column stays within
tolerance to the end of the record:

    t_settle = max_c t_c - t_ramp,

t_c being the moment column c last enters its band (interpolated linearly between the
last sample outside it and the next). A column whose final value is outside its band has
"settled in a wrong state" (it names the column and both values), and a column that only
enters its band in the last SETTLED_SHARE (10 %) of the record after the ramp is not
shown to stay there: both are failures. With several records (both modes) the worst
(largest) settling time is the figure.

Settling against the circuit's own operating point would pass if that operating point were
itself a latched state, so the operating point and the last sample of each record are also
held to absolute windows (check_absolute): a column near another (VCM and the TIA output
common mode near vref, |v_a - v_b| <= d) and a column inside a range (VG - VS inside the
kappa window, lo <= v <= hi). A state outside one is "a wrong absolute state", a failure.
"""

import collections

import numpy as np

from .errors import MeasurementError

SettleResult = collections.namedtuple("SettleResult", "t_settle column per_column")

SETTLED_SHARE = 0.10
MIN_SAMPLES_AFTER_RAMP = 10


def settle_time(t, values, targets, t_ramp, tol):
    """Settling time (s) after t_ramp of every record in values (name -> samples at t)
    to its target (name -> value) within the relative tolerance tol; returns a
    SettleResult (time, the slowest column, {column: its time})."""
    t = np.asarray(t, dtype=float)
    if not 0 < tol < 1:
        raise MeasurementError("tolerance %g is not a fraction between 0 and 1" % tol)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasurementError("time must be a non-decreasing record of at least two samples")
    if not values:
        raise MeasurementError("no node to check")
    after = t > t_ramp
    if not (t[0] <= t_ramp and np.count_nonzero(after) >= MIN_SAMPLES_AFTER_RAMP):
        raise MeasurementError("record %g s to %g s holds fewer than %d samples after the ramp end %g s"
                               % (t[0], t[-1], MIN_SAMPLES_AFTER_RAMP, t_ramp))
    first = int(np.flatnonzero(after)[0]) - 1        # the last sample at or before t_ramp
    span = t[-1] - t_ramp
    per_column = {}
    for name, v in values.items():
        v = np.asarray(v, dtype=float)
        target = float(targets[name])
        if not abs(target) > 1e-6:
            raise MeasurementError("target of %s is %g V: too close to zero for a relative tolerance"
                                   % (name, target))
        band = tol * abs(target)
        err = np.abs(v - target)
        if err[-1] > band:
            tail = v[t >= t[-1] - SETTLED_SHARE * span]
            moving = np.ptp(tail) > band
            raise MeasurementError("settled in a wrong state: %s ends at %.6g V, target %.6g V (tolerance %.3g V)%s"
                                   % (name, v[-1], target, band,
                                      "; still moving over the last 10 % of the record" if moving else ""))
        outside = np.flatnonzero(err[first:] > band) + first
        if outside.size == 0:
            t_c = t_ramp                              # within tolerance from the ramp's end on
        else:
            k = int(outside[-1])                      # last sample outside; k + 1 is inside
            e0, e1 = err[k] - band, err[k + 1] - band         # e0 > 0 >= e1
            t_c = max(t[k] + e0 / (e0 - e1) * (t[k + 1] - t[k]), t_ramp)
        if t_c > t[-1] - SETTLED_SHARE * span:
            raise MeasurementError("%s does not settle: within tolerance only from %.6g s, in the last 10 %% "
                                   "of the record (to %.6g s)" % (name, t_c, t[-1]))
        per_column[name] = t_c - t_ramp
    worst = max(per_column, key=per_column.get)
    return SettleResult(per_column[worst], worst, per_column)


Near = collections.namedtuple("Near", "name ref dist")
Within = collections.namedtuple("Within", "name lo hi")


def check_absolute(state, checks, where):
    """Hold one state (column name -> value) to absolute windows: Near(name, ref, dist) asks
    |state[name] - state[ref]| <= dist, Within(name, lo, hi) asks lo <= state[name] <= hi.
    Raises MeasurementError naming the first window missed and `where` the state comes from."""
    for c in checks:
        names = (c.name, c.ref) if isinstance(c, Near) else (c.name,)
        missing = [n for n in names if n not in state]
        if missing:
            raise MeasurementError("%s: no column %s for an absolute check" % (where, ", ".join(missing)))
        v = float(state[c.name])
        if isinstance(c, Near):
            r = float(state[c.ref])
            if not abs(v - r) <= c.dist:
                raise MeasurementError("%s: a wrong absolute state: %s = %.6g V is %.4g V from %s = %.6g V "
                                       "(at most %g V)" % (where, c.name, v, v - r, c.ref, r, c.dist))
        elif not c.lo <= v <= c.hi:
            raise MeasurementError("%s: a wrong absolute state: %s = %.6g V, outside %g to %g V"
                                   % (where, c.name, v, c.lo, c.hi))


def from_tables(record, targets, t_ramp, tol, checks=()):
    """settle_time on a record table (time and node columns) and a targets table (one
    row under the same names), after check_absolute on the operating point and on the
    record's last sample. Every node column of the record needs a target; columns of the
    targets table that the record lacks (e.g. the scale of an .op plot) are ignored."""
    if len(targets) != 1:
        raise MeasurementError("%s: %d rows, the operating point is one row" % (targets.path, len(targets)))
    names = [n for n in record.names if n.lower() != "time"]
    if not names:
        raise MeasurementError("%s: no node columns besides time" % record.path)
    missing = [n for n in names if not targets.has(n)]
    if missing:
        raise MeasurementError("%s: no target for %s" % (targets.path, ", ".join(missing)))
    values = {n: record.column(n) for n in names}
    goal = {n: float(targets.column(n)[0]) for n in names}
    check_absolute(goal, checks, "%s (operating point)" % targets.path)
    check_absolute({n: v[-1] for n, v in values.items()}, checks, "%s (end of the record)" % record.path)
    try:
        return settle_time(record.column("time"), values, goal, t_ramp, tol)
    except MeasurementError as exc:
        raise MeasurementError("%s: %s" % (record.path, exc)) from None
