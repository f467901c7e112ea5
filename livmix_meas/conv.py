"""Conversion gain at the IF (command `conv`).

Definition (doc/measurements.md, section 2 (Conversion gain)): with the RF generator's
open-circuit differential peak V_EMF and the differential IF peak V_IF at the buffer
outputs,

    CG = 20 log10(V_IF / V_EMF)  [dB],

where V_IF is the amplitude at f_if of (ifp - ifn), by a least-squares fit of DC + cos + sin
at f_if over a window [t0, t1] of whole IF periods (fourier.fit_tones). The record must
be settled: fourier.check_settled compares the IF amplitude and the mean output common
mode of the two halves of the window (1 %).
"""

import collections
import math

import numpy as np

from . import fourier
from .errors import MeasurementError

ConvResult = collections.namedtuple("ConvResult", "v_if gain cg_db halves_amp halves_cm")


def if_amplitude(t, ifp, ifn, f_if, t0, t1):
    """Peak amplitude (V) of ifp - ifn at f_if over [t0, t1], whole IF periods."""
    fourier.check_whole_periods(t0, t1, [f_if])
    grid, (p, n) = fourier.resample(t, [ifp, ifn], t0, t1, f_if)
    _, ph = fourier.fit_tones(grid, p - n, [f_if])
    return float(abs(ph[0]))


def conversion_gain(t, ifp, ifn, f_if, v_emf, t0, t1):
    """CG = 20 log10(V_IF / V_EMF) with its settling check; returns a ConvResult."""
    if not (v_emf > 0 and math.isfinite(v_emf)):
        raise MeasurementError("V_EMF must be a positive amplitude, got %g V" % v_emf)
    v_if = if_amplitude(t, ifp, ifn, f_if, t0, t1)
    amps, cms = fourier.check_settled(t, ifp, ifn, t0, t1, [f_if], f_if)
    if not v_if > 0:
        raise MeasurementError("no IF signal at %g Hz" % f_if)
    gain = v_if / v_emf
    return ConvResult(v_if, gain, 20.0 * np.log10(gain), amps, cms)


def from_table(table, f_if, v_emf, t0, t1):
    """conversion_gain on a table with columns time, ifp, ifn."""
    return conversion_gain(table.column("time"), table.column("ifp"), table.column("ifn"), f_if, v_emf, t0, t1)
