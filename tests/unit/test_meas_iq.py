"""livmix_meas.iq: the I/Q pair's gains, signed image rejection and power from two IF transients."""

import math
import re

import numpy as np
import pytest

from livmix_meas import MeasurementError, cli, iq
from livmix_meas.table import read_table, write_table
from sampling import uneven_time

F_IF = 1e6
V_EMF = 2e-3
T0, T1 = 0.3e-6, 1.3e-6
WIN = ["--f-if", "1e6", "--v-emf", "2e-3", "--t0", "0.3e-6", "--t1", "1.3e-6", "--vdd", "1.8"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
E, TDEG = 1.0593, 2.0          # Q/I amplitude ratio and phase error: IRR 29.45 dB by the hand formula


def pair(gain_i, e, t_deg, image, phase=0.3):
    """I and Q phasors: Q leads I by 90 + t deg for the wanted tone, lags by 90 + t for the image."""
    i = gain_i * V_EMF * np.exp(1j * phase)
    rot = math.radians(90.0 + t_deg) * (-1.0 if image else 1.0)
    return i, e * i * np.exp(1j * rot)


def record(path, i, q, seed, idd=2e-3, grow_q=0.0, swap_q=False, spur=0.2e-3, t_end=1.4e-6):
    """ifip ifin ifqp ifqn idd at uneven times, with spurs off the IF and a supply ripple."""
    t = uneven_time(t_end, 0.1e-9, seed)
    w = 2 * np.pi * F_IF * t
    di = np.real(i * np.exp(1j * w)) + spur * np.sin(2 * np.pi * 237.3e6 * t)
    dq = np.real(q * np.exp(1j * w)) * (1 + grow_q * (t - T0) / (T1 - T0)) + spur * np.cos(2 * np.pi * 211.9e6 * t)
    cm = 0.9 + 2e-3 * np.cos(2 * np.pi * 191.7e6 * t)
    qp, qn = cm + dq / 2, cm - dq / 2
    if swap_q:
        qp, qn = qn, qp
    write_table(path, ["time", "ifip", "ifin", "ifqp", "ifqn", "idd"],
                [t, cm + di / 2, cm - di / 2, qp, qn, idd * (1 + 0.2 * np.sin(2 * np.pi * 137.1e6 * t))])


def both(tmp_path, e=E, t_deg=TDEG, **kwargs):
    record(tmp_path / "w.txt", *pair(7.5, e, t_deg, False), seed=1, **kwargs)
    record(tmp_path / "i.txt", *pair(7.5, e, t_deg, True, phase=1.1), seed=2, **kwargs)
    return read_table(str(tmp_path / "w.txt")), read_table(str(tmp_path / "i.txt"))


def test_hand_formula():
    assert iq.irr_from_errors_db(E, TDEG) == pytest.approx(29.5, abs=0.05)


def test_known_gains_irr_and_power(tmp_path):
    res = iq.from_tables(*both(tmp_path), F_IF, V_EMF, T0, T1, 1.8)
    assert res.cg_i_db == pytest.approx(20 * math.log10(7.5), abs=0.01)
    assert res.cg_q_db == pytest.approx(20 * math.log10(7.5 * E), abs=0.01)
    assert res.irr_db == pytest.approx(iq.irr_from_errors_db(E, TDEG), abs=0.02)
    assert res.power_mw == pytest.approx(3.6, rel=1e-3)
    assert iq.amplitude_phase_error(res.wanted, "wanted") == pytest.approx((E, TDEG), abs=2e-3)
    assert iq.amplitude_phase_error(res.image, "image") == pytest.approx((E, TDEG), abs=2e-3)


def test_swapped_q_gives_a_negative_irr(tmp_path):
    res = iq.from_tables(*both(tmp_path, swap_q=True), F_IF, V_EMF, T0, T1, 1.8)
    assert res.irr_db == pytest.approx(-iq.irr_from_errors_db(E, TDEG), abs=0.02)
    assert res.cg_q_db == pytest.approx(20 * math.log10(7.5 * E), abs=0.01)


@pytest.mark.parametrize("spur", [0.0, 0.2e-3])
def test_a_perfect_image_null_gives_the_records_bound(tmp_path, spur):
    """Without spurs the arithmetic floor (120 dB), with them their leakage into the fit: irr_db is
    the lower bound |K_w| / resolution, and says so."""
    res = iq.from_tables(*both(tmp_path, e=1.0, t_deg=0.0, spur=spur), F_IF, V_EMF, T0, T1, 1.8)
    assert res.irr_bound
    bound = 20 * math.log10(iq.selected(res.wanted) / iq.resolution(res.image))
    assert res.irr_db == pytest.approx(bound, abs=1e-9)
    assert res.irr_db > 80
    if spur == 0.0:
        assert res.irr_db == pytest.approx(20 * math.log10(2 / iq.RESOLUTION), abs=0.1)


def test_a_wanted_null_is_no_figure(tmp_path):
    """With the image and wanted runs exchanged a perfect null falls in the wanted run: a bound
    there would read high, so there is no figure."""
    w, i = both(tmp_path, e=1.0, t_deg=0.0)
    with pytest.raises(MeasurementError, match="wanted run: the kept component .* below the record's resolution"):
        iq.from_tables(i, w, F_IF, V_EMF, T0, T1, 1.8)


def test_the_image_gain_counts(tmp_path):
    """Unequal I gains of the two runs scale the IRR by their ratio (the hand formula assumes one gain)."""
    record(tmp_path / "w.txt", *pair(7.5, E, TDEG, False), seed=1)
    record(tmp_path / "i.txt", *pair(6.9, E, TDEG, True), seed=2)
    res = iq.from_tables(read_table(str(tmp_path / "w.txt")), read_table(str(tmp_path / "i.txt")),
                         F_IF, V_EMF, T0, T1, 1.8)
    assert res.irr_db == pytest.approx(iq.irr_from_errors_db(E, TDEG) + 20 * math.log10(7.5 / 6.9), abs=0.02)


@pytest.mark.parametrize("image_gain", [0.75, 75.0])
def test_an_image_run_of_another_level_is_no_figure(tmp_path, image_gain):
    """An image run 20 dB weaker (or stronger) than the wanted run would read 20 dB more (or less)
    rejection; a channel alone converts both tones alike, so the measurement refuses it."""
    record(tmp_path / "w.txt", *pair(7.5, E, TDEG, False), seed=1)
    record(tmp_path / "i.txt", *pair(image_gain, E, TDEG, True), seed=2)
    with pytest.raises(MeasurementError, match="converts the image .* apart from the wanted tone"):
        iq.from_tables(read_table(str(tmp_path / "w.txt")), read_table(str(tmp_path / "i.txt")),
                       F_IF, V_EMF, T0, T1, 1.8)


def test_unsettled_channel_and_reversed_supply_current_fail(tmp_path):
    with pytest.raises(MeasurementError, match=r"wanted run \(.*\): Q channel: unsettled: IF amplitude"):
        iq.from_tables(*both(tmp_path, grow_q=0.05), F_IF, V_EMF, T0, T1, 1.8)
    with pytest.raises(MeasurementError, match="mean idd .* positive"):
        iq.from_tables(*both(tmp_path, idd=-2e-3), F_IF, V_EMF, T0, T1, 1.8)


def test_cli_prints_the_five_figures(tmp_path, capsys):
    both(tmp_path)
    rc = cli.main(["iq", "w.txt", "i.txt", "--dir", str(tmp_path)] + WIN)
    out, err = capsys.readouterr()
    assert rc == 0
    lines = out.splitlines()
    assert [FIGURE.match(ln).group(1) for ln in lines] == ["cg_i_db", "cg_q_db", "cg_iq_db", "irr_db", "power_mw"]
    assert float(FIGURE.match(lines[2]).group(2)) == min(float(FIGURE.match(ln).group(2)) for ln in lines[:2])
    assert float(FIGURE.match(lines[3]).group(2)) == pytest.approx(29.454, abs=0.02)
    assert "wanted run: I" in err and "image run: I" in err and "phase error" in err


@pytest.mark.parametrize("spoil, words", [
    (lambda p: p.unlink(), "no such file"),
    (lambda p: p.write_text(p.read_text().replace("idd", "ivdd", 1)), "no column 'idd'"),
    (lambda p: p.write_text(p.read_text()[:-30]), "fields"),                       # truncated
    (lambda p: p.write_text(p.read_text().replace("e-", "x-", 1)), "not all numbers"),
])
def test_cli_failures_print_no_figure(tmp_path, capsys, spoil, words):
    both(tmp_path)
    spoil(tmp_path / "w.txt")
    rc = cli.main(["iq", "w.txt", "i.txt", "--dir", str(tmp_path)] + WIN)
    out, err = capsys.readouterr()
    assert rc == 1 and out == ""
    assert words in err and "no figure" in err
