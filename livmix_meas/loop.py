"""Loop gain by Tian's method and its phase margin (command `loop`).

Definition: doc/measurements.md, section 7 (Phase margin).

Reference: M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1, pp. 31-41, 2001.

The break (the decks follow this exactly)
-----------------------------------------
The loop is cut at one wire; call its two ends a and x. Two sources close it again:

    Vbrk x a DC 0 AC {vinj}     voltage source in series: + terminal at x, - at a,
                                so V(x) - V(a) = vinj
    Ibrk 0 x DC 0 AC {iinj}     current source injecting iinj INTO node x
                                (SPICE: the current flows from node 0 through Ibrk to x)

    v = V(x)                    the break node: the + terminal of Vbrk, where the current
                                is injected
    i = i(Vbrk)                 as ngspice reports it: the current entering Vbrk at its +
                                terminal x, through the source, and out at a

    run 1: vinj = 1, iinj = 0   gives v1, i1     (voltage injection, AC 1 V)
    run 2: vinj = 0, iinj = 1   gives v2, i2     (current injection, AC 1 A)

Each file holds one break at one operating point: a column `frequency` and the real
and imaginary parts v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im. For a differential
loop the decks inject in antiphase on both sides (a Vbrk/Ibrk pair a side, the n side's
sources of opposite sign) and write the half-differential quantities (p - n)/2; a
common-mode loop broken on two wires would take in-phase sources and (p + n)/2 (livmix's
CMFB loop is broken on one wire, cmo -> cmi). One formula serves all.

The loop gain
-------------
    Q = 2 (i1 v2 - v1 i2) + v1 + i2,     T = Q / (1 - Q).

For the network seen at the break, with admittance matrix Y (port 1 = a, port 2 = x,
currents flowing into the network), this is

    T = (Y12 + Y21) / (Y11 + Y22),

the forward and the reverse transmission around the loop over the loading at the break;
1 + T vanishes at the closed loop's natural frequencies (Y11 + Y12 + Y21 + Y22 = 0), and T
does not depend on which end of the cut wire is called x. T is the return ratio: a
negative-feedback loop has T > 0 at low frequency and is unstable near T = -1.

Phase margin
------------
angle(T) is unwrapped from the lowest frequency, where it must lie within +/-90 degrees
(negative feedback; otherwise the break is wired against this convention). At the first
frequency where |T| falls through 1, found by interpolating log|T| linearly in log f
between the two samples around it (the phase interpolated the same way),

    PM = 180 + angle(T)  [degrees].

|T| < 1 at the lowest frequency, or no crossing in the sweep, is a failure by name. So is a
step of angle(T) of more than 120 degrees between two samples up to the crossing (a resonance
that the sweep is too coarse to unwrap), and a margin outside (-180, 180] (the unwrapped phase
rose above +180 degrees). The command prints the worst (least) margin over all the files given.
"""

import collections

import numpy as np

from .errors import MeasurementError

LoopResult = collections.namedtuple("LoopResult", "pm_deg f_unity later")

MAX_START_ANGLE_DEG = 90.0
# Largest change of angle(T) between two sweep points that np.unwrap can be trusted with.
MAX_PHASE_STEP_DEG = 120.0


def tian_loop_gain(v1, i1, v2, i2):
    """T = Q / (1 - Q), Q = 2 (i1 v2 - v1 i2) + v1 + i2 (the break as in the module text)."""
    v1, i1, v2, i2 = (np.asarray(z, dtype=complex) for z in (v1, i1, v2, i2))
    q = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        return q / (1.0 - q)


def phase_margin(freq, T):
    """PM = 180 + angle(T) in degrees at the first |T| = 1 crossing (log f interpolation).

    Returns a LoopResult (pm_deg, f_unity, later), later listing (f, PM) of any further
    downward crossings in the sweep."""
    freq = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or T.shape != freq.shape:
        raise MeasurementError("a loop sweep needs at least three frequencies")
    if np.any(~(freq > 0)) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    mag = np.abs(T)
    if np.any(~np.isfinite(T)) or np.any(mag == 0):
        k = int(np.flatnonzero(~np.isfinite(T) | (mag == 0))[0])
        raise MeasurementError("loop gain is %s at %g Hz" % (T[k], freq[k]))
    if mag[0] < 1.0:
        raise MeasurementError("|T| = %.4g < 1 at the lowest frequency %g Hz: no loop gain to cross"
                               % (mag[0], freq[0]))
    start = np.degrees(np.angle(T[0]))
    if abs(start) > MAX_START_ANGLE_DEG:
        raise MeasurementError("angle(T) = %.1f deg at the lowest frequency %g Hz: not negative feedback there "
                               "(break wired against the convention, or the sweep starts too high)"
                               % (start, freq[0]))
    phase = np.degrees(np.unwrap(np.angle(T)))
    lf, lm = np.log(freq), np.log(mag)
    down = np.flatnonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))
    if down.size == 0:
        raise MeasurementError("no unity crossing: |T| stays above 1 from %g to %g Hz (|T| = %.4g at the end)"
                               % (freq[0], freq[-1], mag[-1]))
    # Up to the first crossing the unwrapped phase must be trustworthy: no step np.unwrap could misread.
    steps = np.abs(np.diff(phase[:down[0] + 2]))
    if np.any(steps > MAX_PHASE_STEP_DEG):
        k = int(np.argmax(steps))
        raise MeasurementError("angle(T) steps by %.0f deg between %g and %g Hz: too coarse a sweep to unwrap "
                               "the phase (a resonance); sweep with more points" % (steps[k], freq[k], freq[k + 1]))
    found = []
    for k in down:
        frac = (0.0 - lm[k]) / (lm[k + 1] - lm[k])
        f_c = float(np.exp(lf[k] + frac * (lf[k + 1] - lf[k])))
        found.append((f_c, float(180.0 + phase[k] + frac * (phase[k + 1] - phase[k]))))
    if not -180.0 < found[0][1] <= 180.0:
        raise MeasurementError("phase margin %.1f deg at %g Hz lies outside (-180, 180]: the unwrapped phase "
                               "rose above +180 deg (a resonance in the loop); no margin can be read"
                               % (found[0][1], found[0][0]))
    return LoopResult(found[0][1], found[0][0], found[1:])


def from_table(table):
    """Phase margin of one break file (frequency, v1/i1/v2/i2 as _re/_im)."""
    freq = table.column("frequency")
    T = tian_loop_gain(*(table.complex_column(n) for n in ("v1", "i1", "v2", "i2")))
    try:
        return phase_margin(freq, T)
    except MeasurementError as exc:
        raise MeasurementError("%s: %s" % (table.path, exc)) from None
