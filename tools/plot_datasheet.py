#!/usr/bin/env python3
"""The generator of the datasheet's curves: doc/ds_cg_vs_if.png, doc/ds_nf_vs_if.png,
doc/ds_cg_vs_lo.png and doc/ds_mode_switch.png (make -C sweep datasheet; recorded, not in CI),
and of the tables of their key numbers in doc/datasheet_curves.md, which it prints as markdown.

It reads the run folders that `make -C sweep datasheet` leaves under build/signoff/ (the whole
circuit at tt through signoff sim: extracted quad and TIA, rbias and buf schematics; each plot's
footer reads that from the run's cells.spice, as tools/plot_if.py does):

  datasheet_cg_if   ds_cg_if at wide = 0 and 1: IF tones 1, 3, ..., 31 MHz, window 0.8 to 1.8 us
  datasheet_cg_low  ds_cg_if at grid = 1, narrow: IF tones 0.25, 0.5, ..., 4 MHz, 0.8 to 4.8 us
  datasheet_nf_if   ds_nf_if: A_LO transient, F_RF, S_k(f) at 8 frozen LO phases, 0.1 to 20 MHz
  datasheet_cg_lo   ds_cg_lo at each LO EMF of LO_LEVELS: conv.txt (RF 2 mV, IF 1 MHz)
  datasheet_mode_switch  the project's mode_switch bench at up = 0 and 1: modesw.txt

and build/signoff/datasheet_commit.txt (the commit the Makefile ran, and any uncommitted change).
Every figure follows doc/measurements.md through livmix_meas:

  CG(f_i) = 20 log10(A_i / 0.25 mV), A_i from one joint fit of DC and all sixteen tones over the
  window (section 3), with the settling check of section 2 on the 1 MHz tone (on the 0.25 MHz
  grid: its output common mode, and its gains at 1 and 3 MHz within 0.05 dB of the odd-MHz run's);
  f_-3dB by livmix_meas.bw.crossing_3db against a reference tone: wide against 1 MHz (section 3,
  the bw_wide figure), narrow against its lowest tone, 0.25 MHz (the passband), and against 1 MHz;
  NF_SSB(f) = 10 log10(F_RF + S(f) / (2 G(f)^2 4 k T0 Rs)) + 3.01 dB (section 4), S(f) the mean
  of the 8 phases, G(f) the narrow conversion gain of the two ds_cg_if runs interpolated in dB
  against log f (held at its 0.25 MHz value below 0.25 MHz), F_RF at the run's temperature;
  CG against LO EMF by livmix_meas.conv (section 2), as the conv_narrow bench's post;
  the mode switch's IF amplitude A(t) and output common mode C(t) over a sliding one-IF-period
  window and recover_us by livmix_meas.modesw (section 12).

Any folder or file that is missing or unreadable, and any figure that cannot be measured, stops
it with a message and exit status 1; nothing is skipped.
Usage: plot_datasheet.py [BUILD_SIGNOFF_DIR [DOC_DIR]] (defaults build/signoff and doc).
"""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from livmix_meas import bw, conv, fourier, modesw, nf, table  # noqa: E402  (root on the path above)
from livmix_meas.errors import MeasurementError  # noqa: E402
from plot_if import cell_sources, describe  # noqa: E402  (tools/, this script's own folder)

A_TONE = 0.25e-3                          # V, peak differential EMF of each tone (ds_cg_if.sp)
ODD_TONES = [1e6 + 2e6 * k for k in range(16)]          # grid = 0, window 0.8 to 1.8 us
LOW_TONES = [0.25e6 * (k + 1) for k in range(16)]       # grid = 1, window 0.8 to 4.8 us
F_REF = 1e6
MAX_OVERLAP_DB = 0.05                     # the two narrow runs at their shared tones (1 and 3 MHz)
LO_LEVELS = (0.1, 0.2, 0.3, 0.45, 0.6)    # V, peak differential EMF (the Makefile's --at list)
LO_NOMINAL = 0.3
N_PHASES = 8
NF_POINTS = (0.1e6, 0.3e6, 1e6, 3e6, 10e6, 20e6)
F_MODESW = 10e6
T_EDGE = 0.8e-6
FIGSIZE, DPI = (6.4, 4.0), 100           # 640 x 400 px


class DatasheetError(Exception):
    """A run folder, file or figure that the datasheet needs and cannot have."""


def need_dir(path):
    if not path.is_dir():
        raise DatasheetError("%s: no such run folder (run make -C sweep datasheet)" % path)
    return path


def read(path):
    try:
        return table.read_table(path)
    except MeasurementError as exc:
        raise DatasheetError(str(exc)) from None


def run_temp_c(folder):
    """The simulation temperature from the first line of signoff's run.sp ('* run at tt, 1.8 V, 27 C')."""
    path = folder / "run.sp"
    try:
        first = path.read_text(encoding="ascii", errors="replace").splitlines()[0]
    except (OSError, IndexError):
        raise DatasheetError("%s: missing or empty" % path) from None
    m = re.match(r"\* run at .*?,\s*([-0-9.]+)\s*C\s*$", first)
    if not m:
        raise DatasheetError("%s: no temperature in its first line %r" % (path, first))
    return float(m.group(1))


def stamp(base):
    """'commit X' of the sweep's run, and the files that differed from it (git status lines that
    the Makefile wrote after the hash, for the files that define the circuit and the runs)."""
    path = base / "datasheet_commit.txt"
    try:
        lines = [ln for ln in path.read_text(encoding="ascii").splitlines() if ln.strip()]
    except OSError:
        raise DatasheetError("%s: missing (the Makefile writes it before the runs)" % path) from None
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0].strip()):
        raise DatasheetError("%s: its first line is no commit hash" % path)
    changed = [ln[3:].strip() for ln in lines[1:]]
    return "commit %s%s" % (lines[0].strip(), " with uncommitted changes to %s" % ", ".join(changed) if changed else "")


# ---- conversion gain against IF --------------------------------------------------------------

def check_settled_low(t, p, n, t0, t1):
    """The part of section 2's settling check that the 0.25 MHz grid allows: the mean output
    common mode of the window's two halves agrees within 1 % (fourier.SETTLE_TOL). Its halves
    (2 us) cannot resolve tones 0.25 MHz apart, and a fit that takes the other tones off first
    cannot see a drift of the 1 MHz tone either (a linear drift's sidebands fall on the
    neighbouring tones of the grid, which absorb it); the IF amplitude is checked instead
    against the odd-MHz run, which passes section 2's whole check (MAX_OVERLAP_DB, in cg_if)."""
    tm = 0.5 * (t0 + t1)
    cms = []
    for a, b in ((t0, tm), (tm, t1)):
        grid, (gp, gn) = fourier.resample(t, [p, n], a, b, F_REF)
        cms.append(float(np.mean(0.5 * (gp + gn))))
    x, y = cms
    if abs(x - y) > fourier.SETTLE_TOL * abs(0.5 * (x + y)):
        raise MeasurementError("unsettled: output common mode %.6g V in the first half of the window, %.6g V "
                               "in the second (more than 1 %% apart)" % (x, y))


def tone_gains(path, tones, t0, t1):
    """CG (dB) of each tone from one joint fit, after the settling check on the 1 MHz tone:
    section 2's on the odd-MHz grid, check_settled_low (the output common mode) on the 0.25 MHz grid."""
    data = read(path)
    t, p, n = data.column("time"), data.column("ifp"), data.column("ifn")
    try:
        fourier.check_whole_periods(t0, t1, tones)
        grid, (gp, gn) = fourier.resample(t, [p, n], t0, t1, max(tones))
        _, ph = fourier.fit_tones(grid, gp - gn, tones)
        if tones == LOW_TONES:
            check_settled_low(t, p, n, t0, t1)
        else:
            fourier.check_settled(t, p, n, t0, t1, tones, F_REF)
    except MeasurementError as exc:
        raise DatasheetError("%s: %s" % (path, exc)) from None
    return 20 * np.log10(np.abs(ph) / A_TONE)


def f3db(freqs, cg_db, f_ref):
    """The -3 dB frequency against the tone f_ref (livmix_meas.bw, section 3)."""
    k = int(np.flatnonzero(np.isclose(freqs, f_ref))[0])
    try:
        return bw.crossing_3db(freqs, cg_db - cg_db[k], freqs[k]), float(cg_db[k])
    except MeasurementError as exc:
        raise DatasheetError(str(exc)) from None


def cg_if(base):
    runs = need_dir(base / "datasheet_cg_if" / "spec" / "ds_cg_if")
    low = need_dir(base / "datasheet_cg_low" / "spec" / "ds_cg_if" / "tt_grid_1.0")
    odd = np.array(ODD_TONES)
    narrow_odd = tone_gains(need_dir(runs / "tt_wide_0.0") / "cg_if.txt", ODD_TONES, 0.8e-6, 1.8e-6)
    wide = tone_gains(need_dir(runs / "tt_wide_1.0") / "cg_if.txt", ODD_TONES, 0.8e-6, 1.8e-6)
    narrow_low = tone_gains(low / "cg_if.txt", LOW_TONES, 0.8e-6, 4.8e-6)
    # Narrow: the 0.25 MHz grid up to 4 MHz, the odd-MHz run above; 1 and 3 MHz are in both.
    above = odd > LOW_TONES[-1]
    f_n = np.r_[LOW_TONES, odd[above]]
    g_n = np.r_[narrow_low, narrow_odd[above]]
    overlap = [(f, float(narrow_low[LOW_TONES.index(f)] - narrow_odd[ODD_TONES.index(f)])) for f in (1e6, 3e6)]
    for f, d in overlap:
        if abs(d) > MAX_OVERLAP_DB:
            raise DatasheetError("the 0.25 MHz grid's gain at %g MHz is %.3f dB from the odd-MHz run's (more than "
                                 "%g dB): a drift the fine grid's own check cannot see" % (f / 1e6, d, MAX_OVERLAP_DB))
    return {"odd": odd, "wide": wide, "f_n": f_n, "g_n": g_n, "overlap": overlap,
            "wide_3db": f3db(odd, wide, F_REF), "narrow_3db": f3db(f_n, g_n, LOW_TONES[0]),
            "narrow_3db_1m": f3db(f_n, g_n, F_REF)}


def plot_cg_if(res, png, source):
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    for key, f, g, label, col in (("narrow_3db", res["f_n"], res["g_n"], "narrow (mode = 0)", "C0"),
                                  ("wide_3db", res["odd"], res["wide"], "wide (mode = vdd)", "C1")):
        fx, g_ref = res[key]
        ax.semilogx(f / 1e6, g, "o-", ms=3, lw=1, color=col,
                    label="%s: -3 dB at %.2f MHz (against %g MHz)" % (label, fx / 1e6, f[0] / 1e6))
        ax.plot([fx / 1e6], [g_ref - 3], "v", ms=8, color=col)
        ax.axhline(g_ref - 3, color=col, lw=0.6, ls=":")
    ax.set_xlabel("IF frequency (MHz)")
    ax.set_ylabel("conversion gain (dB)")
    ax.set_title("Conversion gain against IF, tt, 16 tones of 0.25 mV EMF a run", fontsize=9)
    ax.grid(which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    footer(fig, source)
    save(fig, png)


# ---- noise figure against IF -----------------------------------------------------------------

def nf_if(base, cg):
    folder = need_dir(base / "datasheet_nf_if" / "spec" / "ds_nf_if" / "tt")
    temp_c = run_temp_c(folder)
    tabs = [read(folder / ("if_noise_%d.txt" % k)) for k in range(N_PHASES)]
    freq = tabs[0].column("frequency")
    for k, tab in enumerate(tabs[1:], 1):
        if tab.column("frequency").shape != freq.shape or not np.allclose(tab.column("frequency"), freq, rtol=1e-9):
            raise DatasheetError("%s: its frequencies differ from if_noise_0.txt's" % tab.path)
    phases = 2 * np.pi * np.arange(N_PHASES) / N_PHASES
    dens = np.array([tab.column("s") for tab in tabs])            # phases x frequencies
    try:
        s_mean = np.array([nf.mean_output_noise(phases, dens[:, j]) for j in range(freq.size)])
        f_rf = nf.rf_noise_factor(nf.rf_input_noise(read(folder / "rf_noise.txt")), temp_c)
        own = conv.from_table(read(folder / "conv.txt"), F_REF, 2e-3, 0.8e-6, 1.8e-6)
    except MeasurementError as exc:
        raise DatasheetError("%s: %s" % (folder, exc)) from None
    # G(f): the narrow multi-tone gain, interpolated in dB against log f; below its lowest tone
    # (0.25 MHz) held at that tone's value (a 2.5 MHz pole is 0.04 dB down there).
    if freq.max() > cg["f_n"].max():
        raise DatasheetError("the noise sweep reaches %g Hz, above the highest tone %g Hz" % (freq.max(), cg["f_n"].max()))
    g_db = np.interp(np.log10(freq), np.log10(cg["f_n"]), cg["g_n"])
    gain = 10 ** (g_db / 20)
    nf_db = np.array([nf.noise_figure(s, g, f_rf)[0] for s, g in zip(s_mean, gain)])
    nf_1m_own = nf.noise_figure(float(np.interp(6.0, np.log10(freq), s_mean)), own.gain, f_rf)[0]
    return {"freq": freq, "nf": nf_db, "s": s_mean, "g_db": g_db, "f_rf": f_rf, "temp": temp_c,
            "own_cg": own.cg_db, "nf_1m_own": nf_1m_own}


def plot_nf(res, png, source):
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    ax.semilogx(res["freq"] / 1e6, res["nf"], "o-", ms=3, lw=1, color="C0", label="NF$_{SSB}$ (left)")
    ax.set_xlabel("IF frequency (MHz)")
    ax.set_ylabel("SSB noise figure (dB)")
    ax.grid(which="both", alpha=0.3)
    ax2 = ax.twinx()
    ax2.semilogx(res["freq"] / 1e6, np.sqrt(res["s"]) * 1e9, "--", lw=1, color="C2",
                 label="output noise, mean of 8 LO phases (right)")
    ax2.set_ylabel("output noise (nV/$\\sqrt{Hz}$), differential")
    lines = ax.get_lines()[:1] + ax2.get_lines()
    ax.legend(lines, [ln.get_label() for ln in lines], fontsize=8, loc="upper center")
    ax.set_title("Narrow-mode noise figure against IF, tt (frozen-LO .noise estimate)", fontsize=9)
    footer(fig, source)
    save(fig, png)


# ---- conversion gain against LO amplitude ----------------------------------------------------

def cg_lo(base):
    runs = need_dir(base / "datasheet_cg_lo" / "spec" / "ds_cg_lo")
    out = []
    for a in LO_LEVELS:
        path = need_dir(runs / ("tt_a_lo_%r" % float(a))) / "conv.txt"
        try:
            out.append(conv.from_table(read(path), F_REF, 2e-3, 0.8e-6, 1.8e-6).cg_db)
        except MeasurementError as exc:
            raise DatasheetError("%s: %s" % (path, exc)) from None
    return np.array(LO_LEVELS), np.array(out)


def plot_cg_lo(levels, cg, png, source):
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    ax.plot(levels * 1e3, cg, "o-", ms=4, lw=1)
    k = LO_LEVELS.index(LO_NOMINAL)
    ax.plot([levels[k] * 1e3], [cg[k]], "s", ms=9, mfc="none", color="C3", label="test condition, 300 mV")
    ax.set_xlabel("LO generator EMF (mV peak differential)")
    ax.set_ylabel("conversion gain (dB)")
    ax.set_title("Narrow-mode conversion gain against LO amplitude, tt, RF 2 mV, IF 1 MHz", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    footer(fig, source)
    save(fig, png)


# ---- mode switch -----------------------------------------------------------------------------

def mode_switch(base):
    runs = need_dir(base / "datasheet_mode_switch" / "spec" / "mode_switch")
    out = {}
    for up in (1, 0):
        path = need_dir(runs / ("tt_up_%d" % up)) / "modesw.txt"
        data = read(path)
        t, p, n = data.column("time"), data.column("ifp"), data.column("ifn")
        period = 1 / F_MODESW
        ends = np.arange(period, t[-1] + 1e-15, period / 20)
        try:
            rec = modesw.recovery(t, p, n, F_MODESW, T_EDGE)
            env = np.array([modesw.window(t, p, n, F_MODESW, e) for e in ends])
        except MeasurementError as exc:
            raise DatasheetError("%s: %s" % (path, exc)) from None
        out[up] = {"t": t, "vif": p - n, "ends": ends, "amp": env[:, 0], "cm": env[:, 1], "rec": rec}
    return out


def plot_mode_switch(res, png, source):
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(2, 2, figsize=FIGSIZE, dpi=DPI, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for col, (up, title) in enumerate(((1, "narrow to wide (up = 1)"), (0, "wide to narrow (up = 0)"))):
        r = res[up]
        tr = (T_EDGE + r["rec"].t_recover) * 1e6
        step = max(1, r["t"].size // 6000)      # the drawn waveform, thinned (the fits use all)
        ax = axs[0, col]
        ax.plot(r["t"][::step] * 1e6, r["vif"][::step] * 1e3, lw=0.4, color="0.6", label="ifp - ifn")
        ax.plot(r["ends"] * 1e6, r["amp"] * 1e3, lw=1.2, color="C0", label="IF amplitude, window of 0.1 us ending at t")
        ax.set_title("%s: recovers in %.3f us" % (title, r["rec"].t_recover * 1e6), fontsize=8)
        ax.set_ylabel("mV" if col == 0 else "")
        ax = axs[1, col]
        ax.plot(r["ends"] * 1e6, r["cm"] * 1e3, lw=1.2, color="C1")
        ax.set_ylabel("output CM (mV)" if col == 0 else "")
        ax.set_xlabel("time (us)")
        for a in axs[:, col]:
            a.axvline(T_EDGE * 1e6, color="k", lw=0.6, ls="--")
            a.axvline(tr, color="C3", lw=0.8, ls=":")
            a.grid(alpha=0.3)
            a.tick_params(labelsize=7)
    axs[0, 0].legend(fontsize=6, loc="lower right", framealpha=0.9)
    fig.suptitle("Mode switch at 0.8 us (dashed), tt, RF at LO + 10 MHz; dotted: recovered to 1 %", fontsize=9)
    footer(fig, source)
    save(fig, png)


# ---- output ----------------------------------------------------------------------------------

def footer(fig, source):
    fig.text(0.01, 0.005, source, fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))


def save(fig, png):
    import matplotlib.pyplot as plt
    fig.savefig(png, dpi=DPI)
    plt.close(fig)
    print("wrote %s (%d bytes)" % (png, png.stat().st_size), file=sys.stderr)


def tables(cg, noise, levels, cg_levels, msw):
    fw, gw = cg["wide_3db"]
    fn, gn = cg["narrow_3db"]
    fn1, gn1 = cg["narrow_3db_1m"]
    k1 = int(np.flatnonzero(np.isclose(cg["f_n"], F_REF))[0])
    print("**Conversion gain against IF** (doc/ds_cg_vs_if.png)\n")
    print("| mode | CG at the reference | -3 dB frequency | CG at 1 MHz | CG at 10 MHz |")
    print("|---|---|---|---|---|")
    g10n = float(np.interp(7.0, np.log10(cg["f_n"]), cg["g_n"]))
    g10w = float(np.interp(7.0, np.log10(cg["odd"]), cg["wide"]))
    print("| narrow | %.2f dB at 0.25 MHz | %.2f MHz | %.2f dB | %.2f dB |" % (gn, fn / 1e6, cg["g_n"][k1], g10n))
    print("| narrow, against 1 MHz | %.2f dB at 1 MHz | %.2f MHz | | |" % (gn1, fn1 / 1e6))
    print("| wide, against 1 MHz (as bw_wide) | %.2f dB at 1 MHz | %.2f MHz | %.2f dB | %.2f dB |"
          % (gw, fw / 1e6, cg["wide"][0], g10w))
    print("\nNarrow mode, the two runs at their common tones (0.25 MHz grid less odd-MHz grid): %s\n"
          % ", ".join("%.3f dB at %g MHz" % (d, f / 1e6) for f, d in cg["overlap"]))
    print("**Noise figure against IF, narrow** (doc/ds_nf_vs_if.png)\n")
    print("| IF (MHz) | %s |" % " | ".join("%g" % (f / 1e6) for f in NF_POINTS))
    print("|---|%s" % ("---|" * len(NF_POINTS)))
    lf = np.log10(noise["freq"])
    print("| NF_SSB (dB) | %s |" % " | ".join("%.2f" % np.interp(np.log10(f), lf, noise["nf"]) for f in NF_POINTS))
    print("| G(f) used (dB) | %s |" % " | ".join("%.2f" % np.interp(np.log10(f), lf, noise["g_db"]) for f in NF_POINTS))
    print("\nF_RF = %.4f at %g C; at 1 MHz with the run's own 2 mV transient gain (%.2f dB): NF_SSB %.2f dB\n"
          % (noise["f_rf"], noise["temp"], noise["own_cg"], noise["nf_1m_own"]))
    print("**Conversion gain against LO amplitude, narrow, IF 1 MHz** (doc/ds_cg_vs_lo.png)\n")
    print("| LO EMF (mV pk diff) | %s |" % " | ".join("%.0f" % (a * 1e3) for a in levels))
    print("|---|%s" % ("---|" * len(levels)))
    print("| CG (dB) | %s |" % " | ".join("%.2f" % g for g in cg_levels))
    print("\n**Mode switch** (doc/ds_mode_switch.png)\n")
    print("| direction | recover_us | IF amplitude before / settled (mV) | output CM before / settled (mV) |")
    print("|---|---|---|---|")
    for up, name in ((1, "narrow to wide"), (0, "wide to narrow")):
        r = msw[up]["rec"]
        print("| %s | %.3f | %.3f / %.3f | %.1f / %.1f |" % (name, r.t_recover * 1e6, r.before[0] * 1e3,
                                                           r.settled[0] * 1e3, r.before[1] * 1e3, r.settled[1] * 1e3))


def main(argv):
    base = pathlib.Path(argv[0]) if argv else ROOT / "build" / "signoff"
    doc = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "doc"
    import matplotlib
    matplotlib.use("Agg")
    run = stamp(base)
    cells = need_dir(base / "datasheet_cg_if" / "spec" / "ds_cg_if" / "tt_wide_0.0") / "cells.spice"
    try:
        made_from = describe(cell_sources(cells))
    except OSError:
        raise DatasheetError("%s: missing" % cells) from None
    source = "make -C sweep datasheet, %s; tt (1.8 V, 27 C); %s" % (run, made_from)
    cg = cg_if(base)
    noise = nf_if(base, cg)
    levels, cg_levels = cg_lo(base)
    msw = mode_switch(base)
    plot_cg_if(cg, doc / "ds_cg_vs_if.png", source)
    plot_nf(noise, doc / "ds_nf_vs_if.png", source)
    plot_cg_lo(levels, cg_levels, doc / "ds_cg_vs_lo.png", source)
    plot_mode_switch(msw, doc / "ds_mode_switch.png", source)
    print("Source: %s.\n" % source)
    tables(cg, noise, levels, cg_levels, msw)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as exc:
        sys.exit("plot_datasheet: %s" % exc)
