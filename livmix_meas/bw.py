"""IF -3 dB bandwidth from one multi-tone transient (command `bw`).

Definition (doc/measurements.md, section 3 (IF bandwidth)): equal-amplitude RF tones at
LO + f_i (f_i = 1, 3, ..., 31 MHz) give IF tones at f_i. One least-squares fit of DC and
every tone over the window [t0, t1] (whole periods of every tone) gives the amplitudes
A_i of (ifp - ifn), and the gain of tone i relative to the reference tone is

    g_i = 20 log10(A_i / A_ref)  [dB].

Walking up in frequency from the reference tone, the first pair (f_k, f_k+1) with
g_k >= -3 dB > g_k+1 straddles the -3 dB point, which is interpolated linearly in dB
against frequency:

    f_-3dB = f_k + (-3 - g_k) / (g_k+1 - g_k) (f_k+1 - f_k).

No such pair is a failure by name. The settling check is the conversion benches' one,
on the reference tone and the common mode, fitting all tones in each half window.
"""

import collections

import numpy as np

from . import fourier
from .errors import MeasurementError

BwResult = collections.namedtuple("BwResult", "f3db freqs gains_db halves_amp halves_cm")

DROP_DB = -3.0


def relative_gains_db(t, ifp, ifn, freqs, f_ref, t0, t1):
    """g_i = 20 log10(A_i / A_ref) of every tone, from one joint fit over [t0, t1]."""
    fourier.check_whole_periods(t0, t1, freqs)
    grid, (p, n) = fourier.resample(t, [ifp, ifn], t0, t1, max(freqs))
    _, ph = fourier.fit_tones(grid, p - n, freqs)
    amps = np.abs(ph)
    a_ref = amps[list(freqs).index(f_ref)]
    if not a_ref > 0:
        raise MeasurementError("no IF signal at the reference tone %g Hz" % f_ref)
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(amps / a_ref)


def crossing_3db(freqs, gains_db, f_ref):
    """The -3 dB frequency by linear interpolation in dB against frequency between the
    first pair of tones above f_ref that straddles -3 dB; fails by name when none does."""
    freqs = np.asarray(freqs, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    start = int(np.flatnonzero(freqs == f_ref)[0])
    for k in range(start, freqs.size - 1):
        g0, g1 = gains_db[k], gains_db[k + 1]
        if g0 >= DROP_DB > g1:
            return float(freqs[k] + (DROP_DB - g0) / (g1 - g0) * (freqs[k + 1] - freqs[k]))
    raise MeasurementError("no -3 dB crossing between %g and %g MHz (gains %s dB)"
                           % (freqs[start] / 1e6, freqs[-1] / 1e6,
                              ", ".join("%.2f" % g for g in gains_db[start:])))


def bandwidth(t, ifp, ifn, freqs, t0, t1, f_ref=None):
    """The IF -3 dB bandwidth (Hz) with its settling check; returns a BwResult."""
    freqs = sorted(float(f) for f in freqs)
    if len(freqs) < 2 or len(set(freqs)) != len(freqs):
        raise MeasurementError("need at least two distinct tones, got %s" % freqs)
    if f_ref is not None:
        match = [f for f in freqs if abs(f - f_ref) <= 1e-9 * f]
        if not match:
            raise MeasurementError("reference %g Hz is not one of the tones" % f_ref)
        f_ref = match[0]
    else:
        f_ref = freqs[0]
    gains = relative_gains_db(t, ifp, ifn, freqs, f_ref, t0, t1)
    amps, cms = fourier.check_settled(t, ifp, ifn, t0, t1, freqs, f_ref)
    return BwResult(crossing_3db(freqs, gains, f_ref), np.array(freqs), gains, amps, cms)


def from_table(table, freqs, t0, t1, f_ref=None):
    """bandwidth on a table with columns time, ifp, ifn."""
    return bandwidth(table.column("time"), table.column("ifp"), table.column("ifn"), freqs, t0, t1, f_ref)
