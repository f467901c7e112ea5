"""Quadrature pair: the two channels' conversion gains, image rejection and power (command `iq`).

Two transients of the I/Q pair, the same but for the RF tone: the wanted run with RF at
LO + f_if, the image run with RF at LO - f_if. Each record holds the I and Q IF outputs
(ifip, ifin, ifqp, ifqn) and the current drawn from the supply idd (A, positive).

Phasors. Over a window [t0, t1] of whole IF periods, the least-squares fit of conv
(fourier.resample, fourier.fit_tones: DC + cos + sin at f_if) gives the complex amplitudes

    I = phasor of (ifip - ifin),   Q = phasor of (ifqp - ifqn),   x(t) = Re{X exp(j 2 pi f_if t)},

so |X| is the differential peak and angle(X) the phase. Every record must be settled:
fourier.check_settled on each differential pair (amplitude and common mode of the two
halves of the window within 1 %), else no figure.

Gains, from the wanted run (V_EMF the RF generator's differential peak EMF):

    cg_i_db = 20 log10(|I_w| / V_EMF),   cg_q_db = 20 log10(|Q_w| / V_EMF).

Image rejection. The Q drain LO lags the I drain LO by 90 deg, so the wanted tone's IF on
Q leads I by 90 deg (Q = j I) and the image's lags (Q = -j I). The next stage forms
z(t) = I(t) + j Q(t) and keeps the component where the wanted tone lands, of amplitude
|I - j Q| / 2 (2|I| / 2 for the wanted tone, 0 for the image, with ideal quadrature):

    irr_db = 20 log10( |I_w - j Q_w| / |I_i - j Q_i| ).

It is signed: negative when the image is favoured (Q swapped). With e the Q/I amplitude
ratio and t the phase error (Q leading I by 90 + t deg on the wanted tone, lagging by
90 + t on the image), the same in both runs,

    IRR = (1 + 2 e cos t + e^2) / (1 - 2 e cos t + e^2),

e.g. e = 1.0593 (0.5 dB), t = 2 deg give 29.45 dB.

Resolution. A kept component K = I - jQ of either run must exceed the record's resolution,

    res = max( |K_1 - K_2|,  RESOLUTION (|I| + |Q|) / 2 ),

K_1, K_2 fitted on the two halves of the window: what the rest of the record (LO and RF
feedthrough, spurs, a drift of one channel against the other) moves the component by, and
an arithmetic floor of RESOLUTION = 1e-6 (-120 dB) of the mean channel amplitude for a
record without any. When the image run's component is below it (an image null deeper than
the record can tell), irr_db is the lower bound 20 log10(|K_w| / res_i): the true rejection
is at least that, and the note says that the figure is a bound. The wanted run's component
must exceed its resolution (a bound there would read high); otherwise there is no figure.

Like runs. Each channel alone converts the wanted tone and the image alike (they differ only in
the sign of the IF): each channel's gain in the image run must lie within GAIN_MATCH_DB = 1 dB of
its gain in the wanted run, else there is no figure (a wrong generator level or a run of another
circuit would otherwise read as rejection).

Power, from the wanted run: power_mw = vdd * mean(idd) over [t0, t1] (the mean of the
resampled record, i.e. the time average of its linear interpolation), in mW. A mean
current that is not positive means the column is not the current drawn from the supply
and is a failure.
"""

import collections
import math

import numpy as np

from . import fourier
from .errors import MeasurementError
from .lo import wrap_deg

RESOLUTION = 1e-6
GAIN_MATCH_DB = 1.0

Phasors = collections.namedtuple("Phasors", "i q halves kept_spread")
IqResult = collections.namedtuple("IqResult", "cg_i_db cg_q_db irr_db power_mw wanted image idd_mean irr_bound")


def phasors(t, ifip, ifin, ifqp, ifqn, f_if, t0, t1):
    """The I and Q phasors at f_if over [t0, t1] and the settling check of both pairs.

    Returns Phasors(i, q, halves, kept_spread) with halves = {"I": (amps, cms), "Q": (amps, cms)}
    and kept_spread = |K_1 - K_2|, K = I - jQ fitted on each half of the window (a part of the
    record's resolution, see resolution())."""
    fourier.check_whole_periods(t0, t1, [f_if])
    grid, (ip, in_, qp, qn) = fourier.resample(t, [ifip, ifin, ifqp, ifqn], t0, t1, f_if)
    _, pi = fourier.fit_tones(grid, ip - in_, [f_if])
    _, pq = fourier.fit_tones(grid, qp - qn, [f_if])
    halves = {}
    for name, p, n in (("I", ifip, ifin), ("Q", ifqp, ifqn)):
        try:
            halves[name] = fourier.check_settled(t, p, n, t0, t1, [f_if], f_if)
        except MeasurementError as exc:
            raise MeasurementError("%s channel: %s" % (name, exc)) from None
    tm = 0.5 * (t0 + t1)
    kept = []
    for a, b in ((t0, tm), (tm, t1)):
        grid, (ip, in_, qp, qn) = fourier.resample(t, [ifip, ifin, ifqp, ifqn], a, b, f_if)
        kept.append(fourier.fit_tones(grid, ip - in_, [f_if])[1][0] - 1j * fourier.fit_tones(grid, qp - qn, [f_if])[1][0])
    return Phasors(complex(pi[0]), complex(pq[0]), halves, float(abs(kept[0] - kept[1])))


def selected(ph):
    """|I - j Q|: twice the amplitude of the component of I + j Q that is kept."""
    return abs(ph.i - 1j * ph.q)


def resolution(ph):
    """The record's resolution of the kept component: max(|K_1 - K_2|, RESOLUTION (|I| + |Q|) / 2)."""
    return max(ph.kept_spread, RESOLUTION * 0.5 * (abs(ph.i) + abs(ph.q)))


def _component(ph, what):
    c = selected(ph)
    if not (abs(ph.i) > 0 or abs(ph.q) > 0):
        raise MeasurementError("%s: no IF signal at all on either channel" % what)
    res = resolution(ph)
    if not c > res:
        raise MeasurementError("%s: the kept component |I - jQ| = %.3g V is below the record's resolution, "
                               "%.3g V (its change between the window's halves %.3g V, floor %.3g V): the image "
                               "rejection cannot be told" % (what, c, res, ph.kept_spread,
                                                             RESOLUTION * 0.5 * (abs(ph.i) + abs(ph.q))))
    return c


def amplitude_phase_error(ph, run):
    """(e, t_deg) of one run: e = |Q| / |I|; t = angle(Q / I) - 90 for the wanted run,
    -90 - angle(Q / I) for the image run (the excess of the 90 deg lead or lag)."""
    if not (abs(ph.i) > 0 and abs(ph.q) > 0):
        return float("nan"), float("nan")
    rel = math.degrees(np.angle(ph.q / ph.i))
    t = rel - 90.0 if run == "wanted" else -90.0 - rel
    return abs(ph.q) / abs(ph.i), wrap_deg(t)


def irr_from_errors_db(e, t_deg):
    """The hand formula: IRR = (1 + 2 e cos t + e^2) / (1 - 2 e cos t + e^2), in dB."""
    c = 2.0 * e * math.cos(math.radians(t_deg))
    den = 1.0 - c + e * e
    return 10.0 * math.log10((1.0 + c + e * e) / den) if den > 0 else float("inf")


def image_rejection(wanted, image, v_emf, vdd, t0, t1, f_if, idd_t, idd):
    """Figures from the two runs' Phasors and the wanted run's idd record; an IqResult."""
    if not (v_emf > 0 and math.isfinite(v_emf)):
        raise MeasurementError("V_EMF must be a positive amplitude, got %g V" % v_emf)
    if not (vdd > 0 and math.isfinite(vdd)):
        raise MeasurementError("vdd must be a positive voltage, got %g V" % vdd)
    for name, x in (("I", wanted.i), ("Q", wanted.q)):
        if not abs(x) > 0:
            raise MeasurementError("wanted run: no IF signal at %g Hz on the %s channel" % (f_if, name))
    for name, w, i in (("I", wanted.i, image.i), ("Q", wanted.q, image.q)):
        if not abs(i) > 0:
            raise MeasurementError("image run: no IF signal at %g Hz on the %s channel" % (f_if, name))
        step = 20.0 * math.log10(abs(i) / abs(w))
        if abs(step) > GAIN_MATCH_DB:
            raise MeasurementError("the %s channel converts the image %.3f dB apart from the wanted tone (more "
                                   "than %g dB): a channel alone cannot tell the two tones apart, so the runs "
                                   "differ in more than the RF frequency" % (name, step, GAIN_MATCH_DB))
    c_w = _component(wanted, "wanted run")
    # the image run's component, or the lower bound of the rejection where it is below its resolution
    c_i, res_i = selected(image), resolution(image)
    irr_bound = not c_i > res_i
    c_i = max(c_i, res_i)
    _, (i_dd,) = fourier.resample(idd_t, [idd], t0, t1, f_if)
    idd_mean = float(np.mean(i_dd))
    if not idd_mean > 0:
        raise MeasurementError("wanted run: mean idd over the window is %.6g A; the column must be the "
                               "current drawn from the supply, positive" % idd_mean)
    return IqResult(20.0 * math.log10(abs(wanted.i) / v_emf), 20.0 * math.log10(abs(wanted.q) / v_emf),
                    20.0 * math.log10(c_w / c_i), vdd * idd_mean * 1e3, wanted, image, idd_mean, irr_bound)


def from_tables(wanted, image, f_if, v_emf, t0, t1, vdd):
    """The iq figures from the wanted and the image run's tables (columns time ifip ifin
    ifqp ifqn, and idd in the wanted run)."""
    runs = []
    for table, what in ((wanted, "wanted run"), (image, "image run")):
        cols = [table.column(c) for c in ("time", "ifip", "ifin", "ifqp", "ifqn")]
        try:
            runs.append(phasors(*cols, f_if, t0, t1))
        except MeasurementError as exc:
            raise MeasurementError("%s (%s): %s" % (what, table.path, exc)) from None
    return image_rejection(runs[0], runs[1], v_emf, vdd, t0, t1, f_if,
                           wanted.column("time"), wanted.column("idd"))
