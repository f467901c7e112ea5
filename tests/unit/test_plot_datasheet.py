"""tools/plot_datasheet.py: the datasheet curves' own measurements (the multi-tone gains with the
fine grid's settling check, the run's temperature and commit stamp)."""

import os
import sys

import numpy as np
import pytest

from livmix_meas import MeasurementError, fourier
from livmix_meas.table import write_table
from sampling import uneven_time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir, os.pardir))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_datasheet as pd  # noqa: E402

T0, T1 = 0.8e-6, 4.8e-6


def low_grid_record(tmp_path, gains_db, grow=0.0, seed=5):
    """ifp, ifn of the 0.25 MHz grid: tone i of peak A_TONE x 10^(gains_db[i]/20), phases spread,
    the 1 MHz tone's amplitude growing by `grow` (relative) across the window, on a 0.6 V common
    mode, written as a wrdata table."""
    t = uneven_time(T1 + 0.1e-6, 2e-9, seed)
    x = np.clip((t - T0) / (T1 - T0), 0, 1)
    diff = np.zeros_like(t)
    for k, (f, g) in enumerate(zip(pd.LOW_TONES, gains_db)):
        amp = pd.A_TONE * 10 ** (g / 20) * ((1 + grow * x) if f == pd.F_REF else 1)
        diff += amp * np.cos(2 * np.pi * f * t + 0.37 * k)
    path = tmp_path / "cg_if.txt"
    write_table(path, ["time", "ifp", "ifn"], [t, 0.6 + diff / 2, 0.6 - diff / 2])
    return path


def test_tone_gains_known_answer_on_the_fine_grid(tmp_path):
    gains = 19.0 - 10 * np.log10(1 + (np.array(pd.LOW_TONES) / 2.35e6) ** 2)
    got = pd.tone_gains(low_grid_record(tmp_path, gains), pd.LOW_TONES, T0, T1)
    assert got == pytest.approx(gains, abs=0.01)
    # A factor of 2 in the tone's EMF would read 6 dB off.
    f3, g_ref = pd.f3db(np.array(pd.LOW_TONES), got, pd.LOW_TONES[0])
    assert f3 == pytest.approx(2.35e6 * np.sqrt((10 ** 0.3 * (1 + (0.25 / 2.35) ** 2)) - 1), rel=0.03)


def test_fine_grid_cannot_see_a_drifting_tone_in_its_halves(tmp_path):
    # Why the fine grid's amplitude is checked against the odd-MHz run: a 1 MHz tone growing 4 %
    # across the window reads within 0.2 % in the two halves once the other tones, fitted over
    # the whole window, are taken off (the drift's sidebands fall on 0.75 and 1.25 MHz).
    path = low_grid_record(tmp_path, np.full(16, 18.0), grow=0.04)
    rec = pd.read(path)
    t, p, n = rec.column("time"), rec.column("ifp"), rec.column("ifn")
    grid, (gp, gn) = fourier.resample(t, [p, n], T0, T1, max(pd.LOW_TONES))
    _, ph = fourier.fit_tones(grid, gp - gn, pd.LOW_TONES)
    k = pd.LOW_TONES.index(pd.F_REF)
    amps = []
    for a, b in ((T0, (T0 + T1) / 2), ((T0 + T1) / 2, T1)):
        g, (x, y) = fourier.resample(t, [p, n], a, b, max(pd.LOW_TONES))
        others = sum((ph[i] * np.exp(2j * np.pi * f * g)).real for i, f in enumerate(pd.LOW_TONES) if i != k)
        _, ref = fourier.fit_tones(g, x - y - others, [pd.F_REF])
        amps.append(abs(ref[0]))
    assert abs(amps[1] / amps[0] - 1) < 0.002
    # The common-mode part of the check still runs on that record, and passes.
    pd.check_settled_low(t, p, n, T0, T1)


def test_fine_grid_common_mode_check(tmp_path):
    t = np.linspace(T0, T1, 20001)
    drift = 0.6 * (1 + 0.04 * (t - T0) / (T1 - T0))
    with pytest.raises(MeasurementError, match="unsettled: output common mode"):
        pd.check_settled_low(t, drift, drift, T0, T1)
    flat = np.full_like(t, 0.6)
    pd.check_settled_low(t, flat, flat, T0, T1)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(pd.DatasheetError, match="no such file"):
        pd.tone_gains(tmp_path / "absent.txt", pd.LOW_TONES, T0, T1)
    path = low_grid_record(tmp_path, np.full(16, 18.0))
    lines = path.read_text().splitlines()
    lines[9] = lines[9] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pd.DatasheetError, match="fields"):
        pd.tone_gains(path, pd.LOW_TONES, T0, T1)
    with pytest.raises(pd.DatasheetError, match="no such run folder"):
        pd.need_dir(tmp_path / "datasheet_cg_if")


def test_run_temperature_and_commit_stamp(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss_cold, 1.62 V, -20 C\n.end\n")
    assert pd.run_temp_c(tmp_path) == -20.0
    (tmp_path / "run.sp").write_text("* a deck with no corner line\n")
    with pytest.raises(pd.DatasheetError, match="no temperature"):
        pd.run_temp_c(tmp_path)
    (tmp_path / "datasheet_commit.txt").write_text("64ae075\n M xschem/tia.sch\n")
    assert pd.stamp(tmp_path) == "commit 64ae075 with uncommitted changes to xschem/tia.sch"
    (tmp_path / "datasheet_commit.txt").write_text("not a hash\n")
    with pytest.raises(pd.DatasheetError, match="no commit hash"):
        pd.stamp(tmp_path)


def odd_grid_record(path, gains_db, seed=6):
    t = uneven_time(1.9e-6, 0.25e-9, seed)
    diff = sum(pd.A_TONE * 10 ** (g / 20) * np.cos(2 * np.pi * f * t + 0.21 * k)
               for k, (f, g) in enumerate(zip(pd.ODD_TONES, gains_db)))
    path.parent.mkdir(parents=True)
    write_table(path, ["time", "ifp", "ifn"], [t, 0.6 + diff / 2, 0.6 - diff / 2])


def sweep_folders(tmp_path, low_offset_db):
    pole = lambda f, fp: 19.0 - 10 * np.log10(1 + (np.asarray(f) / fp) ** 2)  # noqa: E731
    base = tmp_path / "signoff"
    runs = base / "datasheet_cg_if" / "spec" / "ds_cg_if"
    odd_grid_record(runs / "tt_wide_0.0" / "cg_if.txt", pole(pd.ODD_TONES, 2.35e6))
    odd_grid_record(runs / "tt_wide_1.0" / "cg_if.txt", pole(pd.ODD_TONES, 15e6) - 5.4)
    low = base / "datasheet_cg_low" / "spec" / "ds_cg_if" / "tt_grid_1.0"
    low.mkdir(parents=True)
    gains = pole(pd.LOW_TONES, 2.35e6) + np.where(np.isclose(pd.LOW_TONES, 1e6), low_offset_db, 0.0)
    (low / "cg_if.txt").write_bytes(low_grid_record(tmp_path, gains).read_bytes())
    return base


def test_cg_if_joins_the_grids_and_checks_their_overlap(tmp_path):
    res = pd.cg_if(sweep_folders(tmp_path / "a", 0.0))
    assert res["wide_3db"][0] == pytest.approx(15e6, rel=0.05)
    assert all(abs(d) < 0.01 for _, d in res["overlap"])
    with pytest.raises(pd.DatasheetError, match="from the odd-MHz run"):
        pd.cg_if(sweep_folders(tmp_path / "b", 0.2))
