#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# codestep_post.py   f0 after a band-code step against a held code
# ------------------------------------------------------------------------------
"""Reads the records of benches/codestep.sp and prints how far a code step moves f0."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
from tune_post import crossing_frequency  # noqa: E402

# schedule of benches/codestep.sp
RUNS     = {"held": 7, "from0": 0, "from6": 6}
RECORDS  = {"held": "codestep_7", "from0": "codestep_0", "from6": "codestep_6"}
STEP_AT  = 4e-9
WINDOWS  = ((18e-9, 21e-9), (21e-9, 24e-9))
TARGET   = 7


def code_at(wave, start, end):
    """The band code that the bit levels hold over a span."""
    _, _, b0, b1, b2, vdd = wave.values
    inside = (wave.time >= start) & (wave.time <= end)
    if np.count_nonzero(inside) < 2:
        raise spectrum.WaveformError(f"no points between {start:.3e} and {end:.3e} s")
    level = float(np.mean(vdd[inside]))
    return sum((1 << bit) for bit, vector in enumerate((b0, b1, b2)) if np.mean(vector[inside]) > level / 2)


def f0_fits(path, start_code):
    """f0 in each window of one run, after checking its codes before and after the step."""
    wave = spectrum.read_wrdata(path)
    if len(wave.values) != 6:
        raise spectrum.WaveformError(f"{path}: {len(wave.values)} vectors, expected 6")
    if wave.time[-1] < WINDOWS[-1][1] * (1 - 1e-6):
        raise spectrum.WaveformError(f"{path}: the record ends at {wave.time[-1]:.3e} s")
    before = code_at(wave, 0.0, 0.9 * STEP_AT)
    if before != start_code:
        raise spectrum.WaveformError(f"{path}: code {before} before the step, expected {start_code}")
    drain = wave.values[0] - wave.values[1]
    fits = []
    for start, end in WINDOWS:
        held = code_at(wave, start, end)
        if held != TARGET:
            raise spectrum.WaveformError(f"{path}: code {held} in the window, expected {TARGET}")
        inside = (wave.time >= start) & (wave.time <= end)
        guess = crossing_frequency(wave.time[inside], drain[inside])
        if guess <= 0:
            raise spectrum.WaveformError(f"{path}: no oscillation in the window ending at {end:.3e} s")
        fits.append(spectrum.fit_harmonics(wave.time, drain, guess, window=end - start, t_end=end).f0_hz)
    return fits


def measure(folder):
    """f0 of every run and window, in Hz."""
    return {name: f0_fits(os.path.join(folder, RECORDS[name]), code) for name, code in RUNS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print how far a code step moves f0 against a held code.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: $SIGNOFF_DIR or here)")
    args = parser.parse_args(argv)
    fits = measure(args.folder)
    held = fits["held"]
    for name in RUNS:
        for index, f0 in enumerate(fits[name]):
            print("f0_%s_w%d_ghz = %.6f" % (name, index + 1, 1e-9 * f0))
    print("held_drift_mhz = %.4f" % (1e-6 * (held[1] - held[0])))
    steps = []
    for name in ("from0", "from6"):
        for index in range(len(WINDOWS)):
            shift = 1e-6 * (fits[name][index] - held[index])
            steps.append(abs(shift))
            print("step_%s_w%d_mhz = %.4f" % (name, index + 1, shift))
    print("step_max_mhz = %.4f" % max(steps))
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
