"""Tone amplitudes from a transient record, and the settling check of the conversion benches.

Definition: doc/measurements.md, section 2 (Conversion gain), "Tone fit" and "Settling check".

ngspice writes transient samples at uneven times. Every projection here first
interpolates the record linearly onto a uniform midpoint grid over the window,

    t_k = t0 + (k + 1/2) (t1 - t0) / N,   k = 0 .. N-1,

with N at least twice the number of raw samples in the window, and then fits, by least
squares, a DC term and one cosine and one sine for each frequency f_i:

    y(t_k) ~ c0 + sum_i [ a_i cos(2 pi f_i t_k) + b_i sin(2 pi f_i t_k) ],
    peak amplitude A_i = sqrt(a_i^2 + b_i^2).

Over whole periods of every f_i this is the Fourier projection
A_i = |(2/T) integral y(t) exp(-j 2 pi f_i t) dt|; over half a window (the settling
check) the joint fit keeps the terms apart where a plain projection would not.

Linear interpolation attenuates a tone by about (pi f h)^2 / 3 at a sample spacing h,
so the record must hold at least POINTS_PER_PERIOD samples a period of the highest
fitted frequency (50: below 0.005 dB).
"""

import numpy as np

from .errors import MeasurementError

POINTS_PER_PERIOD = 50
MIN_SAMPLES = 32
MIN_GRID = 2048
MAX_GRID = 1 << 19
SETTLE_TOL = 0.01


def check_whole_periods(t0, t1, freqs, rel=1e-6):
    """Fail unless the window [t0, t1] spans a whole number (>= 1) of periods of each f."""
    if not t1 > t0:
        raise MeasurementError("empty window: t0 = %g s, t1 = %g s" % (t0, t1))
    for f in freqs:
        if not f > 0:
            raise MeasurementError("frequency %g Hz is not positive" % f)
        n = f * (t1 - t0)
        if round(n) < 1 or abs(n - round(n)) > rel * max(1.0, n):
            raise MeasurementError("window %g s to %g s is %.6g periods of %g Hz, not a whole number"
                                   % (t0, t1, n, f))


def resample(t, ys, t0, t1, f_max):
    """Interpolate each record in ys (sampled at times t) onto the uniform midpoint grid
    over [t0, t1]; return (grid, [resampled records]).

    Fails when time runs backwards, the record does not cover the window, fewer than
    MIN_SAMPLES samples fall in it, or a step in it exceeds 1 / (POINTS_PER_PERIOD f_max)."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("a record needs at least two samples")
    if not t1 > t0:
        raise MeasurementError("empty window: t0 = %g s, t1 = %g s" % (t0, t1))
    step = np.diff(t)
    if np.any(step < 0):
        k = int(np.flatnonzero(step < 0)[0])
        raise MeasurementError("time runs backwards at sample %d (%g s after %g s)" % (k + 1, t[k + 1], t[k]))
    eps = 1e-9 * (t1 - t0)
    if t[0] > t0 + eps or t[-1] < t1 - eps:
        raise MeasurementError("record %g s to %g s does not cover the window %g s to %g s"
                               % (t[0], t[-1], t0, t1))
    keep = np.r_[step > 0, True]           # of repeated time points keep the last
    t = t[keep]
    ys = [np.asarray(y, dtype=float)[keep] for y in ys]
    inside = (t >= t0) & (t <= t1)
    count = int(np.count_nonzero(inside))
    if count < MIN_SAMPLES:
        raise MeasurementError("only %d samples in the window %g s to %g s (at least %d)"
                               % (count, t0, t1, MIN_SAMPLES))
    lo = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    hi = min(int(np.searchsorted(t, t1, side="left")), t.size - 1)
    worst = float(np.max(np.diff(t[lo:hi + 1])))
    limit = 1.0 / (POINTS_PER_PERIOD * f_max)
    if worst > limit:
        raise MeasurementError("too few samples: a step of %g s in the window, at most %g s for %g Hz"
                               % (worst, limit, f_max))
    n = int(min(max(2 * count, MIN_GRID), MAX_GRID))
    grid = t0 + (np.arange(n) + 0.5) * ((t1 - t0) / n)
    return grid, [np.interp(grid, t, y) for y in ys]


def fit_tones(grid, y, freqs):
    """Least-squares fit of DC plus a cosine and a sine at each frequency.

    Returns (dc, phasors) with y ~ dc + sum Re(P_i exp(j 2 pi f_i t)), so |P_i| is the
    peak amplitude of tone i."""
    grid = np.asarray(grid, dtype=float)
    cols = [np.ones_like(grid)]
    for f in freqs:
        w = 2.0 * np.pi * f * grid
        cols += [np.cos(w), np.sin(w)]
    design = np.column_stack(cols)
    coef, _, rank, _ = np.linalg.lstsq(design, np.asarray(y, dtype=float), rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the window does not resolve the tones %s Hz" % ", ".join("%g" % f for f in freqs))
    if not np.all(np.isfinite(coef)):
        raise MeasurementError("tone fit gave non-finite values")
    phasors = coef[1::2] - 1j * coef[2::2]
    return float(coef[0]), phasors


def check_settled(t, ifp, ifn, t0, t1, freqs, f_ref):
    """The conversion benches' settling check: fit the differential output ifp - ifn with
    DC and every tone on each half of the window, and take the mean output common mode
    (ifp + ifn)/2 on each half. The amplitude at f_ref and the common mode of the two
    halves must agree within SETTLE_TOL (1 %) of their mean, else MeasurementError
    "unsettled" with the two values. Returns ((A1, A2), (CM1, CM2))."""
    f_max = max(freqs)
    k_ref = list(freqs).index(f_ref)
    tm = 0.5 * (t0 + t1)
    amps, cms = [], []
    for a, b in ((t0, tm), (tm, t1)):
        grid, (p, n) = resample(t, [ifp, ifn], a, b, f_max)
        _, ph = fit_tones(grid, p - n, freqs)
        amps.append(abs(ph[k_ref]))
        cms.append(float(np.mean(0.5 * (p + n))))
    if abs(amps[0] - amps[1]) > SETTLE_TOL * 0.5 * (amps[0] + amps[1]):
        raise MeasurementError("unsettled: IF amplitude at %g Hz is %.6g V in the first half of the window, "
                               "%.6g V in the second (more than 1 %% apart)" % (f_ref, amps[0], amps[1]))
    if abs(cms[0] - cms[1]) > SETTLE_TOL * abs(0.5 * (cms[0] + cms[1])):
        raise MeasurementError("unsettled: output common mode is %.6g V in the first half of the window, "
                               "%.6g V in the second (more than 1 %% apart)" % (cms[0], cms[1]))
    return tuple(amps), tuple(cms)
