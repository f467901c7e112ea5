"""The baseband model's parameters from block runs, and its two-tone intercept.

Definitions: doc/measurements.md, sections 10 (IIP3), 11 (Model gain) and 14 (Model
parameters). The model (model/livmix_bb.va) is

    y = g0 H(f) (x + c3 x^3),   H(f) = 1 / (1 + j f / fp),

with x the RF generator's differential EMF translated to the IF. Its parameters come from
three blocks at one corner and mode:

- quad (benches/model_quad.sp): the quad's IF current into a differential virtual ground, as
  a floating source I = (i_p - i_n) / 2, at two EMF levels a_lo < a_hi; its LO-averaged
  source conductance g_s from a small probe voltage across the sources; its DC current.
- TIA (benches/model_tia.sp): AC transfer v(ifp, ifn) / I of the closed-loop TIA and the
  loaded buffers with the quad stood in for; the output at two IF currents, the quad's own
  currents at a_lo and a_hi.
- The composition: g0 = g_q |Z(f_low)|, fp the -3 dB frequency of |Z(f)| against |Z(f_low)|,
  c3 = c3_quad + c3_tia (both referred to the EMF).

Single-tone compression: a stage y = a1 x (1 + c x^2) gives at a peak amplitude A the
fundamental a1 A (1 + 3/4 c A^2), so from the gains G(A) at two levels

    c = (4/3) (r - 1) / (a_hi^2 - r a_lo^2),   r = G(a_hi) / G(a_lo),   a1 = G(a_lo) / (1 + 3/4 c a_lo^2)

(exact for that law).

The TIA's c in 1/A^2 of its input current becomes c a1_q^2 in 1/V^2 of the EMF.

Two-tone intercept: with equal tones of peak EMF A at f1 < f2, the products at 2 f1 - f2
(lower) and 2 f2 - f1 (upper) give IIP3 = P + (F - M) / 2 on each side, P = A^2 / (8 x 100
ohm) in dBm, F the fundamental next to the product and M the product, both in dB at the
output; the figure is the lower (worse) of the two sides.
"""

import collections
import math

import numpy as np

from . import fourier
from .errors import MeasurementError

R_SOURCE = 100.0

QuadBlock = collections.namedtuple("QuadBlock", "i_if g_s i_dc v_s")
SETTLE_VG = 0.2e-3      # V: VG's mean over the two halves of the quad's window
SETTLE_IDC = 0.005      # the rectified current's mean over the two halves, relative
TwoTone = collections.namedtuple("TwoTone", "iip3_dbm iip3_lower_dbm iip3_upper_dbm p_in_dbm fund im3")


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise MeasurementError("%s must be a positive finite number, got %r" % (name, value))
    return float(value)


def _finite(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
        raise MeasurementError("%s must be a finite number, got %r" % (name, value))
    return float(value)


def _halves(t, y, t0, t1):
    """Means of y over [t0, tm] and [tm, t1], tm the middle (linear interpolation, 4001 points)."""
    tm = (t0 + t1) / 2.0
    return [float(np.mean(np.interp(np.linspace(a, b, 4001), t, y))) for a, b in ((t0, tm), (tm, t1))]


def quad_block(table, f_if, f_probe, a_probe, t0, t1):
    """The quad's block figures from a model_quad record (columns time, ip, in, vsp, vsn, vg).

    The bias must have settled: VG's means over the two halves of the window agree within
    SETTLE_VG, and the rectified current's within SETTLE_IDC of its mean; else the record fails
    as unsettled.

    i_if: peak of I = (ip - in) / 2 at f_if (A); g_s: the LO-averaged conductance of one
    source, from the current at f_probe against the probe's a_probe across the sources
    (each source moves by a_probe / 2; a rising source takes current into the quad, so g_s is
    minus the in-phase ratio); i_dc: the mean of (ip + in) / 2 (A, out of the quad);
    v_s: the mean source voltage (V)."""
    _positive("f_if", f_if)
    _positive("f_probe", f_probe)
    _positive("a_probe", a_probe)
    if f_probe == f_if:
        raise MeasurementError("the probe must be at another frequency than the IF")
    fourier.check_whole_periods(t0, t1, [f_if, f_probe])
    t = table.column("time")
    ip, i_n = table.column("ip"), table.column("in")
    i_cm = (ip + i_n) / 2.0
    vs = (table.column("vsp") + table.column("vsn")) / 2.0
    grid, (idf, icm, vsm) = fourier.resample(t, [(ip - i_n) / 2.0, i_cm, vs], t0, t1, f_probe)
    vg_h = _halves(t, table.column("vg"), t0, t1)
    idc_h = _halves(t, i_cm, t0, t1)
    if abs(vg_h[1] - vg_h[0]) > SETTLE_VG:
        raise MeasurementError("unsettled: VG %.6g V in the first half of the window, %.6g V in the second"
                               % tuple(vg_h))
    if abs(idc_h[1] - idc_h[0]) > SETTLE_IDC * abs(np.mean(idc_h)):
        raise MeasurementError("unsettled: the quad's DC current %.6g A in the first half of the window, "
                               "%.6g A in the second" % tuple(idc_h))
    _, ph = fourier.fit_tones(grid, idf, [f_if, f_probe])
    # The probe is sin(0 a_probe f_probe): phasor -j a_probe across the pair, -j a_probe/2 a source.
    y = ph[1] / (-1j * a_probe / 2.0)
    g_s = -float(np.real(y))
    if not g_s > 0:
        raise MeasurementError("the quad's source conductance reads %g S: not a conductance" % g_s)
    i_if = float(abs(ph[0]))
    if not i_if > 0:
        raise MeasurementError("no IF current from the quad at %g Hz" % f_if)
    return QuadBlock(i_if, g_s, float(np.mean(icm)), float(np.mean(vsm)))


# V: how far the TIA block's inputs may sit from the quad block's source voltage at the operating
# point (a common-mode shift of i_dc RF1 and the stand-in's tolerance are a few mV; the latched
# state that the block's floating inputs allow sits near the supply).
TIA_OP_TOL = 0.1


def tia_operating_point(v_in, v_s, tol=TIA_OP_TOL):
    """Fails unless the TIA block's inputs (v_in, each side) sit within tol of the quad block's
    source voltage v_s: the TIA block's stand-in has no DC path from the inputs to VCM, so its
    operating point could be a latched state (inputs and outputs near the supply, the input pair
    off) that the circuit with its quad never holds."""
    v_s = _finite("the quad's source voltage", v_s)
    for v in v_in:
        v = _finite("the TIA's input voltage", v)
        if abs(v - v_s) > tol:
            raise MeasurementError("the TIA block's inputs sit at %.4f V against the quad's source voltage "
                                   "%.4f V: not the circuit's operating point" % (v, v_s))


def compression(g_lo, g_hi, a_lo, a_hi):
    """(c, a1) of y = a1 x (1 + c x^2) from single-tone gains G at peak levels a_lo < a_hi."""
    g_lo, g_hi = _positive("G(a_lo)", g_lo), _positive("G(a_hi)", g_hi)
    a_lo, a_hi = _positive("a_lo", a_lo), _positive("a_hi", a_hi)
    if not a_hi > a_lo:
        raise MeasurementError("the levels must be given low then high, got %g and %g" % (a_lo, a_hi))
    r = g_hi / g_lo
    c = (4.0 / 3.0) * (r - 1.0) / (a_hi ** 2 - r * a_lo ** 2)
    a1 = g_lo / (1.0 + 0.75 * c * a_lo ** 2)
    return c, a1


def pole(freqs, mags, f_low):
    """(g0, fp): |Z| at f_low (interpolated on log f) and the -3 dB frequency against it."""
    f = np.asarray(freqs, dtype=float)
    m = np.asarray(mags, dtype=float)
    if f.ndim != 1 or f.size != m.size or f.size < 3:
        raise MeasurementError("an AC curve needs matching frequency and magnitude columns")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(m)) and np.all(f > 0) and np.all(m > 0)):
        raise MeasurementError("the AC curve holds non-finite or non-positive values")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("the AC frequencies must rise")
    if not f[0] <= f_low <= f[-1]:
        raise MeasurementError("f_low %g Hz is outside the curve (%g to %g Hz)" % (f_low, f[0], f[-1]))
    lf = np.log10(f)
    g0 = float(10 ** np.interp(math.log10(f_low), lf, np.log10(m)))
    level = g0 / math.sqrt(2.0)
    above = f >= f_low
    idx = np.nonzero(above & (m < level))[0]
    if idx.size == 0:
        raise MeasurementError("the AC curve does not fall 3 dB below its value at %g Hz" % f_low)
    k = int(idx[0])
    if f[k - 1] < f_low:
        raise MeasurementError("the curve is already 3 dB down next to f_low")
    # Interpolate 20 log10 |Z| linearly in log f between the two points that straddle -3 dB.
    y0, y1 = 20 * math.log10(m[k - 1]), 20 * math.log10(m[k])
    yt = 20 * math.log10(level)
    x = lf[k - 1] + (yt - y0) * (lf[k] - lf[k - 1]) / (y1 - y0)
    return g0, float(10 ** x)


def p_dbm(a_emf):
    """Available power (dBm) of a generator of peak differential EMF a_emf behind 100 ohm."""
    a_emf = _positive("EMF", a_emf)
    return 10.0 * math.log10(a_emf ** 2 / (8.0 * R_SOURCE) / 1e-3)


def iip3_from_c3(c3):
    """IIP3 (dBm) of the model's cubic term alone: A_IP3 = sqrt(4 / (3 |c3|))."""
    c3 = _finite("c3", c3)
    if c3 == 0:
        raise MeasurementError("a zero cubic term has no intercept")
    return p_dbm(math.sqrt(4.0 / (3.0 * abs(c3))))


def two_tone(t, vout, f1, f2, a_tone, t0, t1):
    """IIP3 from a two-tone record of the differential output (see the module's text)."""
    f1, f2 = _positive("f1", f1), _positive("f2", f2)
    if not f2 > f1:
        raise MeasurementError("the tones must be given low then high, got %g and %g Hz" % (f1, f2))
    lo, up = 2 * f1 - f2, 2 * f2 - f1
    if not lo > 0:
        raise MeasurementError("the lower product 2 f1 - f2 is not above 0 Hz")
    freqs = [lo, f1, f2, up]
    fourier.check_whole_periods(t0, t1, freqs)
    grid, (v,) = fourier.resample(np.asarray(t, dtype=float), [np.asarray(vout, dtype=float)], t0, t1, up)
    _, ph = fourier.fit_tones(grid, v, freqs)
    amp = np.abs(ph)
    if not np.all(amp > 0):
        raise MeasurementError("a tone or product has zero amplitude: %s" % amp)
    p_in = p_dbm(a_tone)
    db = 20.0 * np.log10(amp)
    lower = p_in + (db[1] - db[0]) / 2.0
    upper = p_in + (db[2] - db[3]) / 2.0
    return TwoTone(min(lower, upper), lower, upper, p_in, (amp[1], amp[2]), (amp[0], amp[3]))


def gain_error(cg_model_db, cg_circuit_db):
    """|CG_model - CG_circuit| in dB."""
    return abs(_finite("model CG", cg_model_db) - _finite("circuit CG", cg_circuit_db))
