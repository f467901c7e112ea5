"""SSB noise figure estimated from .noise at frozen LO phases (command `nf`).

Definition (doc/measurements.md, section 4 (Noise figure)). ngspice has no periodic noise
analysis, so the quad's drains are held at N >= 8 frozen LO phases theta_k and a .noise
at the IF (1 MHz) gives each phase's differential output noise density S_k (V^2/Hz).
With

    S     = (1/N) sum_k S_k                     mean over the LO phases,
    G     = V_IF / V_EMF                        linear conversion gain, same run's transient,
    R_s   = 100 ohm                             differential RF source,
    T0    = 290 K,
    F_RF  = inoise_sq / (4 k T R_s)             the RF input network's own noise factor:
                                                its equivalent input noise at the RF
                                                source (.noise at 2.441 GHz, V^2/Hz) against
                                                the source alone at the simulation
                                                temperature T,

the double-sideband noise factor and the SSB noise figure are

    F_DSB  = F_RF + S / (2 G^2 4 k T0 R_s),
    NF_SSB = 10 log10(F_DSB) + 3.01 dB.

The factor 2 in 2 G^2: both the signal and the image sideband bring source noise to the
IF. The phases should be spread evenly over an LO period; S is their plain mean.
"""

import collections
import math

import numpy as np

from . import conv
from .errors import MeasurementError

K_BOLTZMANN = 1.380649e-23     # J/K
T0 = 290.0                     # K, noise-figure reference temperature
R_SOURCE = 100.0               # ohm, differential RF source (50 ohm a side)
SSB_DB = 3.01                  # dB, DSB to SSB
MIN_PHASES = 8
F_RF_DEFAULT = 2.441e9         # Hz, where F_RF is taken

NfResult = collections.namedtuple("NfResult", "nf_ssb_db f_dsb f_rf s_mean gain n_phases")


def rf_noise_factor(inoise_sq, temp_c, r_s=R_SOURCE):
    """F_RF = inoise_sq / (4 k T R_s), T = temp_c + 273.15 K; at least 1 for a physical
    network whose input noise includes the source's own."""
    if not (inoise_sq > 0 and math.isfinite(inoise_sq)):
        raise MeasurementError("RF input noise density must be positive, got %g V^2/Hz" % inoise_sq)
    t_kelvin = temp_c + 273.15
    if not t_kelvin > 0:
        raise MeasurementError("temperature %g C is below absolute zero" % temp_c)
    f_rf = inoise_sq / (4.0 * K_BOLTZMANN * t_kelvin * r_s)
    if f_rf < 0.999:
        raise MeasurementError("F_RF = %.4g is below 1: the RF input noise %g V^2/Hz is less than the %g ohm "
                               "source's own at %g C; check what the .noise is referred to"
                               % (f_rf, inoise_sq, r_s, temp_c))
    return f_rf


def mean_output_noise(phases, densities):
    """S = mean S_k over at least MIN_PHASES distinct LO phases, every S_k > 0."""
    phases = np.asarray(phases, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if phases.shape != densities.shape or densities.ndim != 1:
        raise MeasurementError("one noise density a phase")
    n = np.unique(phases).size
    if n < MIN_PHASES or n != phases.size:
        raise MeasurementError("%d distinct LO phases in %d rows, at least %d needed, each once"
                               % (n, phases.size, MIN_PHASES))
    if np.any(~(densities > 0)):
        k = int(np.flatnonzero(~(densities > 0))[0])
        raise MeasurementError("output noise density %g V^2/Hz at phase %g is not positive"
                               % (densities[k], phases[k]))
    return float(np.mean(densities))


def noise_figure(s_mean, gain, f_rf, r_s=R_SOURCE):
    """NF_SSB = 10 log10(F_RF + S / (2 G^2 4 k T0 R_s)) + 3.01 dB; returns (NF_SSB, F_DSB)."""
    if not (gain > 0 and math.isfinite(gain)):
        raise MeasurementError("conversion gain must be positive, got %g" % gain)
    f_dsb = f_rf + s_mean / (2.0 * gain ** 2 * 4.0 * K_BOLTZMANN * T0 * r_s)
    return 10.0 * math.log10(f_dsb) + SSB_DB, f_dsb


def rf_input_noise(table, f_rf=F_RF_DEFAULT):
    """inoise_sq from the RF .noise table: its one row, or, when it holds a sweep, the
    value interpolated at f_rf from its frequency column."""
    values = table.column("inoise_sq")
    if values.size == 1:
        return float(values[0])
    freq = table.column("frequency")
    order = np.argsort(freq)
    freq, values = freq[order], values[order]
    if np.any(np.diff(freq) <= 0) or not freq[0] <= f_rf <= freq[-1]:
        raise MeasurementError("%s: %g Hz is not inside a sweep of distinct frequencies %g to %g Hz"
                               % (table.path, f_rf, freq[0], freq[-1]))
    return float(np.interp(f_rf, freq, values))


def from_tables(tran, if_noise, rf_noise, f_if, v_emf, t0, t1, temp_c, f_rf=F_RF_DEFAULT):
    """NF_SSB from the transient (time, ifp, ifn), the frozen-LO noise (phase, s) and the
    RF network's noise (inoise_sq) tables; returns an NfResult."""
    cg = conv.from_table(tran, f_if, v_emf, t0, t1)
    s_mean = mean_output_noise(if_noise.column("phase"), if_noise.column("s"))
    factor_rf = rf_noise_factor(rf_input_noise(rf_noise, f_rf), temp_c)
    nf_db, f_dsb = noise_figure(s_mean, cg.gain, factor_rf)
    return NfResult(nf_db, f_dsb, factor_rf, s_mean, cg.gain, if_noise.column("phase").size)
