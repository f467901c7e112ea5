"""livmix_meas.model: the baseband model's parameters from block records, and its two-tone IIP3."""

import math

import numpy as np
import pytest

from livmix_meas import MeasurementError, model
from livmix_meas.table import Table, read_table, write_table
from sampling import uneven_time

F_IF, F_PROBE, A_PROBE = 2e6, 6e6, 2e-3
T0, T1 = 0.8e-6, 1.3e-6


def quad_record(i_if, g_s, i_dc, v_s=0.55, seed=1, vg_drift=0.0, idc_drift=0.0):
    """A model_quad record: the quad's floating IF current i_if (peak, phase 0.4 rad), its
    response to the probe sin(0 A_PROBE F_PROBE) across the sources (each source +-A_PROBE/2,
    current out of the quad -g_s times that), DC i_dc a side and LO-rate ripple; VG at 1.25 V
    with a linear drift of vg_drift (V) over the window, i_dc with a relative drift idc_drift."""
    t = uneven_time(1.3e-6, 25e-12, seed)
    x = (t - T0) / (T1 - T0)
    i_dc = i_dc * (1 + idc_drift * x)
    probe = A_PROBE * np.sin(2 * np.pi * F_PROBE * t)
    idiff = i_if * np.cos(2 * np.pi * F_IF * t + 0.4) - g_s * probe / 2
    ripple = 5e-6 * np.cos(2 * np.pi * 4.88e9 * t)
    ip = i_dc + idiff + ripple
    i_n = i_dc - idiff + ripple
    vsp = v_s + probe / 2 + 1e-3 * np.cos(2 * np.pi * 4.88e9 * t)
    vsn = v_s - probe / 2 + 1e-3 * np.cos(2 * np.pi * 4.88e9 * t)
    vg = 1.25 + vg_drift * x + 2e-3 * np.cos(2 * np.pi * 4.88e9 * t)
    return Table("quad.txt", ["time", "ip", "in", "vsp", "vsn", "vg"], np.column_stack([t, ip, i_n, vsp, vsn, vg]))


def test_quad_block_known_answer():
    rec = quad_record(32e-6, 3.6e-3, -13.2e-6)
    qb = model.quad_block(rec, F_IF, F_PROBE, A_PROBE, T0, T1)
    assert qb.i_if == pytest.approx(32e-6, rel=2e-3)
    # The probe moves each source by A_PROBE / 2: a factor of 2 there would read 1.8 or 7.2 mS.
    assert qb.g_s == pytest.approx(3.6e-3, rel=2e-3)
    assert qb.i_dc == pytest.approx(-13.2e-6, rel=1e-3)
    assert qb.v_s == pytest.approx(0.55, abs=1e-5)


def test_quad_block_refuses_an_unsettled_bias():
    # A settled record drifts well under the limits (0.04 to 0.08 mV of VG in the runs).
    model.quad_block(quad_record(32e-6, 3.6e-3, -13.2e-6, vg_drift=0.3e-3, idc_drift=0.008), F_IF, F_PROBE, A_PROBE, T0, T1)
    with pytest.raises(MeasurementError, match="unsettled: VG"):
        model.quad_block(quad_record(32e-6, 3.6e-3, -13.2e-6, vg_drift=-0.5e-3), F_IF, F_PROBE, A_PROBE, T0, T1)
    with pytest.raises(MeasurementError, match="unsettled: the quad's DC current"):
        model.quad_block(quad_record(32e-6, 3.6e-3, -13.2e-6, idc_drift=0.012), F_IF, F_PROBE, A_PROBE, T0, T1)


def test_quad_block_refuses_a_negative_conductance():
    # A current that rises with the source voltage is not the quad's conductance (a sign slip).
    with pytest.raises(MeasurementError, match="not a conductance"):
        model.quad_block(quad_record(32e-6, -3.6e-3, -13.2e-6), F_IF, F_PROBE, A_PROBE, T0, T1)


def test_quad_block_missing_and_garbled_input(tmp_path):
    rec = quad_record(32e-6, 3.6e-3, -13.2e-6)
    short = Table("quad.txt", ["time", "ip", "vsp", "vsn", "vg"], rec.data[:, [0, 1, 3, 4, 5]])
    with pytest.raises(MeasurementError, match="no column 'in'"):
        model.quad_block(short, F_IF, F_PROBE, A_PROBE, T0, T1)
    path = tmp_path / "quad.txt"
    write_table(path, rec.names, [rec.data[:, k] for k in range(6)])
    text = path.read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match="not all numbers"):
        model.quad_block(read_table(path), F_IF, F_PROBE, A_PROBE, T0, T1)
    with pytest.raises(MeasurementError):
        model.quad_block(read_table(tmp_path / "absent.txt"), F_IF, F_PROBE, A_PROBE, T0, T1)
    with pytest.raises(MeasurementError, match="another frequency"):
        model.quad_block(rec, F_IF, F_IF, A_PROBE, T0, T1)


def test_compression_known_answer():
    a1, c = 9.0, -7.4
    g = lambda a: a1 * (1 + 0.75 * c * a * a)  # noqa: E731  (single-tone gain of y = a1 x (1 + c x^2))
    c_fit, a1_fit = model.compression(g(20e-3), g(60e-3), 20e-3, 60e-3)
    assert c_fit == pytest.approx(c, rel=1e-9)
    assert a1_fit == pytest.approx(a1, rel=1e-9)
    # Expansion keeps its sign.
    c_fit, _ = model.compression(g(20e-3), 2 * a1 - g(60e-3) + 0 * a1, 20e-3, 60e-3)
    assert c_fit > 0


def test_compression_levels_in_either_order():
    # The levels must come low then high: swapped, the same gains would read the opposite sign.
    with pytest.raises(MeasurementError, match="low then high"):
        model.compression(8.9, 9.0, 60e-3, 20e-3)
    with pytest.raises(MeasurementError):
        model.compression(float("nan"), 9.0, 20e-3, 60e-3)
    with pytest.raises(MeasurementError):
        model.compression(9.0, 8.9, 0.0, 60e-3)


def test_pole_known_answer():
    f = np.logspace(3, 8, 201)
    for g0, fp in ((5600.0, 2.33e6), (3000.0, 15e6)):
        z = g0 / np.abs(1 + 1j * f / fp)
        g, p = model.pole(f, z, 1e5)
        assert g == pytest.approx(g0 / abs(1 + 1j * 1e5 / fp), rel=1e-4)
        assert p == pytest.approx(fp, rel=0.01)


def test_pole_failures():
    f = np.logspace(3, 8, 201)
    with pytest.raises(MeasurementError, match="does not fall 3 dB"):
        model.pole(f, np.full_like(f, 10.0), 1e5)
    with pytest.raises(MeasurementError, match="outside"):
        model.pole(f, 10.0 / np.abs(1 + 1j * f / 2e6), 1e2)
    z = 10.0 / np.abs(1 + 1j * f / 2e6)
    z[50] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        model.pole(f, z, 1e5)
    z = 10.0 / np.abs(1 + 1j * f / 2e6)
    with pytest.raises(MeasurementError, match="rise"):
        model.pole(f[::-1], z[::-1], 1e5)


def test_available_power():
    assert model.p_dbm(2e-3) == pytest.approx(-53.01, abs=0.01)
    assert model.p_dbm(224e-3) == pytest.approx(-12.03, abs=0.01)
    assert model.iip3_from_c3(-4.0 / (3 * 0.224 ** 2)) == pytest.approx(-12.03, abs=0.01)
    with pytest.raises(MeasurementError):
        model.p_dbm(-1e-3)


def two_tone_record(a, c3, g=9.0, seed=3, t_end=15.4e-6):
    t = uneven_time(t_end, 2e-9, seed)
    x = a * (np.cos(2 * np.pi * 1.0e6 * t) + np.cos(2 * np.pi * 1.2e6 * t + 0.3))
    return t, g * (x + c3 * x ** 3)


def test_two_tone_known_intercept():
    # y = g (x + c3 x^3): IM3 = (3/4) |c3| A^3 g, so IIP3 = P(sqrt(4 / (3 |c3|))) for small A.
    c3 = -7.4
    t, y = two_tone_record(5e-3, c3)
    res = model.two_tone(t, y, 1.0e6, 1.2e6, 5e-3, 5.4e-6, 15.4e-6)
    assert res.iip3_dbm == pytest.approx(model.iip3_from_c3(c3), abs=0.05)
    assert res.iip3_lower_dbm == pytest.approx(res.iip3_upper_dbm, abs=0.05)
    assert res.p_in_dbm == pytest.approx(model.p_dbm(5e-3))


def tones(amps, seed=4):
    t = uneven_time(15.4e-6, 2e-9, seed)
    freqs = (0.8e6, 1.0e6, 1.2e6, 1.4e6)
    return t, sum(a * np.cos(2 * np.pi * f * t + 0.1 * k) for k, (a, f) in enumerate(zip(amps, freqs)))


def test_two_tone_takes_the_worse_side_in_either_order():
    a = 30e-3
    p = model.p_dbm(a)
    # Lower product 4x the upper one: the lower side is 6 dB worse, and is the figure.
    t, y = tones((4e-4, 0.27, 0.27, 1e-4))
    res = model.two_tone(t, y, 1.0e6, 1.2e6, a, 5.4e-6, 15.4e-6)
    assert res.iip3_lower_dbm == pytest.approx(p + 20 * math.log10(0.27 / 4e-4) / 2, abs=0.01)
    assert res.iip3_dbm == pytest.approx(res.iip3_lower_dbm)
    assert res.iip3_upper_dbm - res.iip3_lower_dbm == pytest.approx(6.02, abs=0.02)
    t, y = tones((1e-4, 0.27, 0.27, 4e-4))
    res = model.two_tone(t, y, 1.0e6, 1.2e6, a, 5.4e-6, 15.4e-6)
    assert res.iip3_dbm == pytest.approx(res.iip3_upper_dbm)
    assert res.iip3_lower_dbm - res.iip3_upper_dbm == pytest.approx(6.02, abs=0.02)


def test_two_tone_failures():
    t, y = tones((1e-4, 0.27, 0.27, 1e-4))
    with pytest.raises(MeasurementError, match="low then high"):
        model.two_tone(t, y, 1.2e6, 1.0e6, 30e-3, 5.4e-6, 15.4e-6)
    with pytest.raises(MeasurementError):
        model.two_tone(t, y, 1.0e6, 1.2e6, 30e-3, 5.4e-6, 12.9e-6)  # not whole periods of 0.2 MHz
    with pytest.raises(MeasurementError):
        model.two_tone(t, y, 1.0e6, 1.2e6, 30e-3, 5.4e-6, 25.4e-6)  # beyond the record
    y_bad = y.copy()
    y_bad[len(y) // 2] = np.nan
    with pytest.raises(MeasurementError):
        model.two_tone(t, y_bad, 1.0e6, 1.2e6, 30e-3, 5.4e-6, 15.4e-6)


def test_gain_error_either_order():
    assert model.gain_error(18.38, 18.35) == pytest.approx(0.03)
    assert model.gain_error(18.35, 18.38) == pytest.approx(0.03)
    with pytest.raises(MeasurementError):
        model.gain_error(float("nan"), 18.35)


def test_tia_operating_point_at_the_quads_source_voltage_passes():
    model.tia_operating_point((0.4754, 0.4756), 0.4912)          # 16 mV apart: the circuit's own


def test_tia_operating_point_latched_near_the_supply_fails():
    # ss -20 C, the block's latched state: inputs 1.48 V against the quad's 0.49 V
    with pytest.raises(MeasurementError):
        model.tia_operating_point((1.4801, 1.4801), 0.4912)


def test_tia_operating_point_one_side_off_fails_in_either_order():
    for v_in in ((0.49, 0.62), (0.62, 0.49)):
        with pytest.raises(MeasurementError):
            model.tia_operating_point(v_in, 0.49)


def test_tia_operating_point_below_by_more_than_the_tolerance_fails():
    with pytest.raises(MeasurementError):
        model.tia_operating_point((0.38, 0.38), 0.49)             # 0.11 V under
    model.tia_operating_point((0.40, 0.40), 0.49)                 # 0.09 V under


def test_tia_operating_point_garbled_input_fails():
    for v_in, v_s in (((float("nan"), 0.49), 0.49), ((0.49, 0.49), None), (("0.49", 0.49), 0.49)):
        with pytest.raises(MeasurementError):
            model.tia_operating_point(v_in, v_s)
