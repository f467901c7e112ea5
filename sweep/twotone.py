#!/usr/bin/env python3
"""Two-tone analysis of sweep/twotone.sp runs (make sweep; recorded, not in CI).

For each record given (one tone level at one corner): the differential IF output is fitted at
0.8, 1.0, 1.2 and 1.4 MHz over 2.4 to 7.4 us (whole periods of 0.2 MHz), and the intercept is
taken as the iip3 bench takes it on the model (livmix_meas.model.two_tone, doc/measurements.md,
section 10): on each side IIP3 = P_in + (F - M) / 2, with P_in the available power of one RF
tone, P = V_EMF^2 / (8 x 100 ohm), F the tone next to the product and M the product, and the
lower of the two sides as the figure. The record's own floor is read at 0.4 and 1.8 MHz, bins
that hold no product: a record whose products stand less than FLOOR_DB above the higher of the
two fails (an unsettled record leaves such a floor; doc/two_tone.md). Prints one table line per
record and writes nothing; exits 1 on the first record that fails.
Usage: twotone.py A_TONE_VOLTS FILE [A_TONE_VOLTS FILE ...] (FILE: a twotone_*.txt of a run)
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from livmix_meas import MeasurementError, fourier, model, table  # noqa: E402  (the project root is on the path above)

T0, T1 = 2.4e-6, 7.4e-6
FLOOR_BINS = (0.4e6, 1.8e6)
FLOOR_DB = 20.0


def analyse(a_tone, path):
    data = table.read_table(pathlib.Path(path))
    t, v = data.column("time"), data.column("ifp") - data.column("ifn")
    res = model.two_tone(t, v, 1.0e6, 1.2e6, a_tone, T0, T1)
    freqs = [FLOOR_BINS[0], 0.8e6, 1.0e6, 1.2e6, 1.4e6, FLOOR_BINS[1]]
    grid, (vd,) = fourier.resample(t, [v], T0, T1, max(freqs))
    _, ph = fourier.fit_tones(grid, vd, freqs)
    floor = max(abs(ph[0]), abs(ph[-1]))
    if min(res.im3) < floor * 10 ** (FLOOR_DB / 20):
        raise MeasurementError("%s: a product (%.1f dBV) stands less than %g dB above the record's floor "
                               "(%.1f dBV at 0.4 or 1.8 MHz)" % (path, 20 * np.log10(min(res.im3)), FLOOR_DB,
                                                                 20 * np.log10(floor)))
    return res, floor


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    print("| tone EMF (mV) | P_in per tone (dBm) | fundamentals (dBV) | IM3 lower, upper (dBV) "
          "| floor (dBV) | IIP3 lower, upper (dBm) | IIP3 (dBm) | run |")
    print("|---|---|---|---|---|---|---|---|")
    for a, path in zip(argv[0::2], argv[1::2]):
        try:
            r, floor = analyse(float(a), path)
        except MeasurementError as exc:
            print("twotone: %s" % exc, file=sys.stderr)
            return 1
        f_db, m_db = 20 * np.log10(r.fund), 20 * np.log10(r.im3)
        print(f"| {float(a) * 1e3:.0f} | {r.p_in_dbm:.1f} | {f_db[0]:.2f}, {f_db[1]:.2f} | {m_db[0]:.2f}, "
              f"{m_db[1]:.2f} | {20 * np.log10(floor):.1f} | {r.iip3_lower_dbm:.2f}, {r.iip3_upper_dbm:.2f} "
              f"| {r.iip3_dbm:.2f} | {path} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
