"""The quads' LO drive: amplitude, quadrature and DC (command `lo`), and the divider's lock
time (command `lock`).

The LO2 generator (f_LO2, about 4.88 GHz) drives a divide-by-2; its I and Q outputs, through
the LO drivers, drive the drains of quad I (loip, loin) and quad Q (loqp, loqn) at

    f_LO = f_LO2 / 2,   T = 1 / f_LO,

and by design the Q drain LO lags the I drain LO by 90 deg. The driver's reference is vcm.

`lo`: one record per LO2 condition, columns time loip loin loqp loqn vcm.

Window. Of [t0, t1] the measurement takes the largest whole number of LO periods from t0,

    M = floor(f_LO (t1 - t0)),   window [t0, t0 + M T],   M >= 2,

resampled and fitted as conv does (fourier.resample, fourier.fit_tones; at least 50
samples an LO period): DC + cos + sin at f_LO, with x(t) = Re{X exp(j 2 pi f_LO t)}.

Per record:

    A_I = |X(loip - loin)|,  A_Q = |X(loqp - loqn)|       (differential peaks at f_LO)
    phi_I, phi_Q = their angles
    err = wrap(phi_I - phi_Q - 90 deg) into (-180, 180]   (positive: Q lags I by more than
                                                           90 deg; Q's outputs crossed: ~ +-180)
    amplitude error = 20 log10(A_Q / A_I)  [dB]
    DC_k = mean of each drain voltage k (loip, loin, loqp, loqn) over the window
    dc_vcm = max_k |DC_k - mean(vcm)|,   dc_spread = max_k DC_k - min_k DC_k.

Over all records: lo_amp_min_mv and lo_amp_max_mv (smallest and largest of every A_I and
A_Q), lo_phase_err_deg and lo_amp_err_db (the signed error of largest magnitude; of two
equal magnitudes the positive one, so the order of the records does not matter),
lo_dc_mv (largest dc_vcm), lo_dc_iq_mv (largest dc_spread), in mV where so named.

Settling guard. The same quantities on the first and on the last floor(M / 2) LO periods of
the window (whole periods each) must agree: the phase error within HALF_PHASE_DEG
(0.5 deg), A_I and A_Q each within HALF_AMP (1 %) of the halves' mean, and the mean of each
drain voltage and of vcm within HALF_DC (1 mV); otherwise "unsettled", naming which.

`lock`: one record, columns time loip loin loqp loqn; the LO2 generator starts at t_on.
With d_I = loip - loin and d_Q = loqp - loqn, a rising crossing of d is a sample pair
d[k] < 0 <= d[k+1], its time interpolated linearly. Let c_0 < c_1 < ... be the rising
crossings of d_I at or after t_on. The LO period [c_i, c_i+1) is right when

    | (c_i+1 - c_i) - T | <= PERIOD_TOL T                 (2 %: the divider's frequency),
    it holds exactly one rising crossing q of d_Q, with
    | (q - c_i) - T/4 | <= QUARTER_TOL T                  (5 %: Q lags I by 90 deg; either
                                                           180-deg start state of the divider
                                                           gives this),
    max - min of d_I and of d_Q over its samples >= MIN_PP (0.1 V).

The part after the last crossing c_n must also be right so far: shorter than
(1 + PERIOD_TOL) T (a divider that stops is not locked), at most one rising crossing of d_Q
in it, at the quarter period within QUARTER_TOL, and one there if it lasts longer than
(1/4 + QUARTER_TOL) T. The lock time is

    t_lock = c_j - t_on,

c_j the earliest crossing from which every period to the end of the record is right. At
least MIN_PERIODS_AFTER (20) LO periods of record must follow c_j, else "did not lock within
the record". A divider running at another frequency (free-running, or not dividing) fails
the period check; one within 2 % of f_LO with Q in quadrature cannot be told from a locked
one. The record must step at most T / LOCK_POINTS (16 samples an LO period) after t_on.
"""

import collections
import math

import numpy as np

from . import fourier
from .errors import MeasurementError

HALF_PHASE_DEG = 0.5
HALF_AMP = 0.01
HALF_DC = 1e-3

PERIOD_TOL = 0.02
QUARTER_TOL = 0.05
MIN_PP = 0.1
MIN_PERIODS_AFTER = 20
LOCK_POINTS = 16

DRAINS = ("loip", "loin", "loqp", "loqn")

LoSpan = collections.namedtuple("LoSpan", "a_i a_q phi_i phi_q err_deg amp_err_db dc vcm")
LoRecord = collections.namedtuple("LoRecord", "f_lo periods span dc_vcm dc_spread halves")
LoResult = collections.namedtuple("LoResult", "records amp_min amp_max phase_err_deg amp_err_db dc_vcm dc_spread")
LockResult = collections.namedtuple("LockResult", "t_lock t_cross periods_after")


def wrap_deg(x):
    """x (deg) wrapped into (-180, 180]."""
    y = math.fmod(x, 360.0)
    if y <= -180.0:
        y += 360.0
    elif y > 180.0:
        y -= 360.0
    return y


def worst_signed(values):
    """The value of largest magnitude, the positive one of two equal magnitudes."""
    return max(values, key=lambda v: (abs(v), v))


def periods_in(f_lo, t0, t1):
    """M = floor(f_LO (t1 - t0)): the whole LO periods from t0 inside [t0, t1]."""
    if not (f_lo > 0 and math.isfinite(f_lo)):
        raise MeasurementError("f_LO must be a positive frequency, got %g Hz" % f_lo)
    if not t1 > t0:
        raise MeasurementError("empty window: t0 = %g s, t1 = %g s" % (t0, t1))
    n = f_lo * (t1 - t0)
    m = int(math.floor(n + 1e-9 * max(1.0, n)))
    if m < 2:
        raise MeasurementError("window %g s to %g s holds %d whole LO periods of %g Hz (at least 2)"
                               % (t0, t1, m, f_lo))
    return m


def span(t, cols, f_lo, a, b):
    """LoSpan over [a, b] (whole LO periods); cols = loip, loin, loqp, loqn, vcm."""
    grid, (ip, in_, qp, qn, vcm) = fourier.resample(t, cols, a, b, f_lo)
    _, pi = fourier.fit_tones(grid, ip - in_, [f_lo])
    _, pq = fourier.fit_tones(grid, qp - qn, [f_lo])
    a_i, a_q = float(abs(pi[0])), float(abs(pq[0]))
    for name, amp in (("I", a_i), ("Q", a_q)):
        if not amp > 0:
            raise MeasurementError("no LO at %g Hz on quad %s's drains" % (f_lo, name))
    phi_i, phi_q = math.degrees(np.angle(pi[0])), math.degrees(np.angle(pq[0]))
    dc = tuple(float(np.mean(x)) for x in (ip, in_, qp, qn))
    return LoSpan(a_i, a_q, phi_i, phi_q, wrap_deg(phi_i - phi_q - 90.0), 20.0 * math.log10(a_q / a_i),
                  dc, float(np.mean(vcm)))


def _check_halves(h1, h2):
    d_err = abs(wrap_deg(h1.err_deg - h2.err_deg))
    if d_err > HALF_PHASE_DEG:
        raise MeasurementError("unsettled: phase error %.4g deg in the first half of the window, %.4g deg in "
                               "the second (more than %g deg apart)" % (h1.err_deg, h2.err_deg, HALF_PHASE_DEG))
    for name, x1, x2 in (("A_I", h1.a_i, h2.a_i), ("A_Q", h1.a_q, h2.a_q)):
        if abs(x1 - x2) > HALF_AMP * 0.5 * (x1 + x2):
            raise MeasurementError("unsettled: LO amplitude %s %.6g V in the first half of the window, %.6g V "
                                   "in the second (more than 1 %% apart)" % (name, x1, x2))
    for name, x1, x2 in list(zip(DRAINS, h1.dc, h2.dc)) + [("vcm", h1.vcm, h2.vcm)]:
        if abs(x1 - x2) > HALF_DC:
            raise MeasurementError("unsettled: mean of %s %.6g V in the first half of the window, %.6g V in "
                                   "the second (more than %g mV apart)" % (name, x1, x2, HALF_DC * 1e3))


def lo_record(t, loip, loin, loqp, loqn, vcm, f_lo, t0, t1):
    """One record's LoRecord over the largest whole number of LO periods in [t0, t1]."""
    m = periods_in(f_lo, t0, t1)
    period = 1.0 / f_lo
    tw = t0 + m * period
    cols = [loip, loin, loqp, loqn, vcm]
    full = span(t, cols, f_lo, t0, tw)
    h = m // 2
    halves = (span(t, cols, f_lo, t0, t0 + h * period), span(t, cols, f_lo, tw - h * period, tw))
    _check_halves(*halves)
    dc_vcm = max(abs(x - full.vcm) for x in full.dc)
    return LoRecord(f_lo, m, full, dc_vcm, max(full.dc) - min(full.dc), halves)


def lo_figures(records):
    """LoResult: the worst figures over a list of LoRecord."""
    if not records:
        raise MeasurementError("no record")
    amps = [r.span.a_i for r in records] + [r.span.a_q for r in records]
    return LoResult(records, min(amps), max(amps),
                    worst_signed([r.span.err_deg for r in records]),
                    worst_signed([r.span.amp_err_db for r in records]),
                    max(r.dc_vcm for r in records), max(r.dc_spread for r in records))


def from_tables(tables, f_lo2s, t0, t1):
    """The lo figures from one table per LO2 frequency (columns time loip loin loqp loqn vcm)."""
    if len(tables) != len(f_lo2s):
        raise MeasurementError("%d records and %d LO2 frequencies: give one frequency a record"
                               % (len(tables), len(f_lo2s)))
    records = []
    for table, f_lo2 in zip(tables, f_lo2s):
        cols = [table.column(c) for c in ("time",) + DRAINS + ("vcm",)]
        try:
            records.append(lo_record(*cols, 0.5 * f_lo2, t0, t1))
        except MeasurementError as exc:
            raise MeasurementError("%s (f_LO2 %g Hz): %s" % (table.path, f_lo2, exc)) from None
    return lo_figures(records)


def rising_crossings(t, d):
    """Times where d rises through zero (d[k] < 0 <= d[k+1]), interpolated linearly."""
    k = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    frac = -d[k] / (d[k + 1] - d[k])
    return t[k] + frac * (t[k + 1] - t[k])


def _period_fault(t, d_i, d_q, c0, c1, qs, period):
    """Why the LO period [c0, c1) holding the d_Q crossings qs is wrong, or None."""
    if abs((c1 - c0) - period) > PERIOD_TOL * period:
        return "an interval of %.4g ps between rising crossings of d_I, 1/f_LO = %.4g ps" \
            % ((c1 - c0) * 1e12, period * 1e12)
    if qs.size != 1:
        return "%d rising crossings of d_Q in one LO period" % qs.size
    off = qs[0] - c0
    if abs(off - 0.25 * period) > QUARTER_TOL * period:
        return "d_Q rises %.4g ps after d_I, a quarter period is %.4g ps" % (off * 1e12, 0.25 * period * 1e12)
    lo, hi = np.searchsorted(t, c0, side="left"), np.searchsorted(t, c1, side="right")
    for name, d in (("d_I", d_i), ("d_Q", d_q)):
        seg = d[lo:hi]
        if seg.size < 2 or np.ptp(seg) < MIN_PP:
            return "%s swings %.4g V peak to peak in one LO period (at least %g V)" \
                % (name, float(np.ptp(seg)) if seg.size else 0.0, MIN_PP)
    return None


def lock_time(t, loip, loin, loqp, loqn, f_lo, t_on):
    """The divider's LockResult (see the module docstring)."""
    t = np.asarray(t, dtype=float)
    if not (f_lo > 0 and math.isfinite(f_lo)):
        raise MeasurementError("f_LO must be a positive frequency, got %g Hz" % f_lo)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("a record needs at least two samples")
    step = np.diff(t)
    if np.any(step < 0):
        k = int(np.flatnonzero(step < 0)[0])
        raise MeasurementError("time runs backwards at sample %d (%g s after %g s)" % (k + 1, t[k + 1], t[k]))
    if not t[0] <= t_on < t[-1]:
        raise MeasurementError("t_on = %g s is outside the record %g s to %g s" % (t_on, t[0], t[-1]))
    period = 1.0 / f_lo
    lo = max(int(np.searchsorted(t, t_on, side="right")) - 1, 0)
    worst = float(np.max(step[lo:]))
    if worst > period / LOCK_POINTS:
        raise MeasurementError("too few samples: a step of %g s after t_on, at most %g s (%d an LO period)"
                               % (worst, period / LOCK_POINTS, LOCK_POINTS))
    d_i = np.asarray(loip, dtype=float) - np.asarray(loin, dtype=float)
    d_q = np.asarray(loqp, dtype=float) - np.asarray(loqn, dtype=float)
    c = rising_crossings(t, d_i)
    c = c[c >= t_on]
    q = rising_crossings(t, d_q)
    if c.size == 0:
        raise MeasurementError("did not lock within the record: d_I never rises through zero after t_on")
    t_end = float(t[-1])

    # the part after the last crossing of d_I
    tail = t_end - c[-1]
    q_tail = q[q >= c[-1]]
    fault = None
    if tail > (1.0 + PERIOD_TOL) * period:
        fault = "d_I does not rise through zero in the last %.4g ps of the record" % (tail * 1e12)
    elif q_tail.size > 1:
        fault = "%d rising crossings of d_Q after the last one of d_I" % q_tail.size
    elif q_tail.size == 1 and abs(q_tail[0] - c[-1] - 0.25 * period) > QUARTER_TOL * period:
        fault = "d_Q rises %.4g ps after d_I, a quarter period is %.4g ps" \
            % ((q_tail[0] - c[-1]) * 1e12, 0.25 * period * 1e12)
    elif q_tail.size == 0 and tail > (0.25 + QUARTER_TOL) * period:
        fault = "d_Q does not rise in the last %.4g ps of the record" % (tail * 1e12)
    if fault is not None:
        raise MeasurementError("did not lock within the record: at its end, %s" % fault)

    # walk back from the end to the last wrong period
    j = c.size - 1
    bounds = np.searchsorted(q, c, side="left")
    while j > 0:
        fault = _period_fault(t, d_i, d_q, c[j - 1], c[j], q[bounds[j - 1]:bounds[j]], period)
        if fault is not None:
            break
        j -= 1
    after = (t_end - c[j]) / period
    if after < MIN_PERIODS_AFTER:
        if j > 0:
            raise MeasurementError("did not lock within the record: the last wrong LO period starts at %.6g ns "
                                   "(%s); %.1f LO periods of record follow its end (at least %d)"
                                   % (c[j - 1] * 1e9, fault, after, MIN_PERIODS_AFTER))
        raise MeasurementError("did not lock within the record: it divides from the first rising crossing of d_I "
                               "after t_on, at %.6g ns, but only %.1f LO periods of record follow (at least %d)"
                               % (c[j] * 1e9, after, MIN_PERIODS_AFTER))
    return LockResult(float(c[j] - t_on), float(c[j]), after)


def lock_from_table(table, f_lo2, t_on):
    """lock_time on a table with columns time loip loin loqp loqn; f_LO = f_LO2 / 2."""
    return lock_time(table.column("time"), *[table.column(c) for c in DRAINS], 0.5 * f_lo2, t_on)
