#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reject_post.py   f0 rejection at the 2f0 output
# ------------------------------------------------------------------------------
"""Reads reject.dat written by benches/reject.sp and prints the rejection figures."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
from tune_post import WINDOW, crossing_frequency, window_end, window_of  # noqa: E402

# schedule of benches/reject.sp
CODES       = (0, 3, 7)
FIRST_END   = 4.5e-9
POINT_STEP  = 4e-9


def measure(wave, index):
    time = wave.time
    t_end = window_end(time, FIRST_END + index * POINT_STEP, f"code {CODES[index]}")
    dp, dn, rfout, code0, code1, code2, vdd = wave.values
    inside = window_of(time, t_end)
    level = float(np.mean(vdd[inside]))
    code = sum((1 << bit) for bit, vector in enumerate((code0, code1, code2))
               if np.mean(vector[inside]) > level / 2)
    if code != CODES[index]:
        raise spectrum.WaveformError(f"window {index} holds code {code}, expected {CODES[index]}")
    drain = dp - dn
    guess = crossing_frequency(time[inside], drain[inside])
    if guess <= 0:
        raise spectrum.WaveformError(f"code {code} does not oscillate")
    fit = spectrum.fit_harmonics(time, drain, guess, window=WINDOW, t_end=t_end)
    output = spectrum.fit_at(time, rfout, fit.f0_hz, window=WINDOW, t_end=t_end)
    return code, fit.f2_hz, output


def main(argv=None):
    wave = spectrum.read_bench_record(argv, "reject.dat", 7, "Print the f0 rejection from reject.dat.")

    results = {}
    for index in range(len(CODES)):
        code, f2, output = measure(wave, index)
        results[code] = output.rejection_db
        print("code %d  f2_ghz %.3f  p2f0_dbm %.2f  pf0_dbm %.2f  rejection_db %.2f"
              % (code, 1e-9 * f2, output.p2_dbm, output.p1_dbm, output.rejection_db))
    worst_code, worst = spectrum.pick_worst(results, "min")
    print("worst_code = %d" % worst_code)
    print("f0_rejection_dbc = %.4f" % worst)
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
