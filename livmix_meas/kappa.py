"""Gain penalty of the quad's gate bias against the kappa^2/gds optimum (command `kappa`).

Definition (doc/measurements.md, section 9 (Kappa penalty)): one quad device at
VDS = 0, swept in VGS at the LO-on source voltage, gives its channel conductance
gds(VGS) (from +/-1 mV across it). With the LO on the drains, the RF on the
gate converts to IF current in proportion to kappa = dgds/dVGS, while the channel's
thermal noise goes with gds; the mixer's figure of merit, conversion transconductance
squared over noise conductance, is

    M(VGS) = kappa^2 / gds.

kappa is the numerical derivative (second-order central differences, one-sided at the
ends). The optimum M_max is the sweep's largest M, refined by the vertex of the parabola
through it and its two neighbours; M at the replica's VG - VS is interpolated linearly;

    penalty = 10 log10(M_max / M(VALUE))  [dB],

the loss in kappa^2/gds from biasing at VALUE rather than at the optimum.

VALUE outside the sweep, or the maximum at an end of it, is a failure.
"""

import collections
import math

import numpy as np

from .errors import MeasurementError

KappaResult = collections.namedtuple("KappaResult", "penalty_db vgs_opt figure_max figure_at")

MIN_POINTS = 5


def kappa_figure(vgs, gds):
    """(kappa, kappa^2/gds) along the sweep; vgs strictly increasing, gds > 0."""
    vgs = np.asarray(vgs, dtype=float)
    gds = np.asarray(gds, dtype=float)
    kappa = np.gradient(gds, vgs, edge_order=2)
    return kappa, kappa ** 2 / gds


def _vertex(x, y):
    """Vertex (x, y) of the parabola through three points, or None when it opens upward."""
    a, b, c = np.polyfit(x - x[1], y, 2)
    if not a < 0:
        return None
    xv = -b / (2.0 * a)
    return x[1] + xv, c - b * b / (4.0 * a)


def penalty(vgs, gds, value):
    """penalty = 10 log10(max kappa^2/gds / kappa^2/gds at VGS = value); a KappaResult."""
    vgs = np.asarray(vgs, dtype=float)
    gds = np.asarray(gds, dtype=float)
    if vgs.ndim != 1 or vgs.shape != gds.shape or vgs.size < MIN_POINTS:
        raise MeasurementError("a kappa sweep needs at least %d points of vgs and gds" % MIN_POINTS)
    order = np.argsort(vgs)
    vgs, gds = vgs[order], gds[order]
    if np.any(np.diff(vgs) <= 0):
        raise MeasurementError("vgs repeats a value")
    if np.any(~(gds > 0)):
        k = int(np.flatnonzero(~(gds > 0))[0])
        raise MeasurementError("gds = %g S at VGS = %g V is not positive" % (gds[k], vgs[k]))
    if not math.isfinite(value) or not vgs[0] <= value <= vgs[-1]:
        raise MeasurementError("VGS = %g V lies outside the sweep %g to %g V" % (value, vgs[0], vgs[-1]))
    _, fig = kappa_figure(vgs, gds)
    m = int(np.argmax(fig))
    if m == 0 or m == vgs.size - 1:
        raise MeasurementError("kappa^2/gds is largest at the %s of the sweep (VGS = %g V): no optimum inside it"
                               % ("start" if m == 0 else "end", vgs[m]))
    v_opt, f_max = vgs[m], fig[m]
    vertex = _vertex(vgs[m - 1:m + 2], fig[m - 1:m + 2])
    if vertex is not None and vgs[m - 1] <= vertex[0] <= vgs[m + 1] and vertex[1] >= f_max:
        v_opt, f_max = vertex
    f_at = float(np.interp(value, vgs, fig))
    if not f_at > 0:
        raise MeasurementError("kappa^2/gds is %g at VGS = %g V" % (f_at, value))
    return KappaResult(10.0 * math.log10(f_max / f_at), float(v_opt), float(f_max), f_at)


def from_table(table, value):
    """penalty on a table with columns vgs, gds."""
    return penalty(table.column("vgs"), table.column("gds"), value)
