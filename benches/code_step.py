#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# code_step.py   f0 after a band-code step against code held
# ------------------------------------------------------------------------------
"""Compares the code-7 points of two tune records: the tune bench as it runs,
which steps through the codes, and the same bench with band_held = 1, which
holds code 7 from the operating point."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum   # noqa: E402
import tune_post  # noqa: E402

CODE    = 7
POINTS  = (14, 15)

# The sequencer's outputs sit at code 0 at the operating point and follow
# BAND about 0.13 ns later, so the held record may reach code 7 up to the EN
# edge of the tune deck.
HELD_BY = 0.2e-9


def read_record(path):
    wave = spectrum.read_wrdata(path)
    if len(wave.values) != len(tune_post.VECTORS):
        raise spectrum.WaveformError(f"{path}: {len(wave.values)} vectors, expected {len(tune_post.VECTORS)}")
    return wave


def codes(wave):
    """Code at every point of the record."""
    vdd = wave.vector(tune_post.VECTORS.index("vdd"))
    code = np.zeros(len(wave.time), dtype=int)
    for bit in range(3):
        code |= (wave.vector(tune_post.VECTORS.index("code%d" % bit)) > vdd / 2).astype(int) << bit
    return code


def code_from(wave):
    """Time from which the record holds code 7 to its end."""
    other = np.nonzero(codes(wave) != CODE)[0]
    if len(other) == 0:
        return float(wave.time[0])
    if other[-1] == len(wave.time) - 1:
        raise spectrum.WaveformError(f"the record ends at code {codes(wave)[-1]}, not {CODE}")
    return float(wave.time[other[-1] + 1])


def compare(stepped, held):
    """f0 of both records at each code-7 point and their difference."""
    held_from = code_from(held)
    if held_from > HELD_BY:
        raise spectrum.WaveformError(f"the held record reaches code {CODE} only at {held_from:.3e} s")
    if code_from(stepped) <= HELD_BY:
        raise spectrum.WaveformError(f"the stepped record holds code {CODE} from its start, so no code step precedes it")
    rows = []
    for index in POINTS:
        step = tune_post.measure_point(stepped, index)
        hold = tune_post.measure_point(held, index)
        for label, point in (("stepped", step), ("held", hold)):
            if not np.isfinite(point["f2_ghz"]):
                raise spectrum.WaveformError(f"point {index} of the {label} record does not oscillate")
        rows.append({"point": index, "vtune": step["vtune"],
                     "stepped_f2_ghz": step["f2_ghz"], "held_f2_ghz": hold["f2_ghz"],
                     "f0_step_mhz": 1e3 * (step["f2_ghz"] - hold["f2_ghz"]) / 2.0})
    return rows, held_from


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the f0 moved by the code step at the code-7 points.")
    parser.add_argument("stepped", help="tune.dat of the tune bench as it runs")
    parser.add_argument("held", help="tune.dat of the tune bench with band_held = 1")
    args = parser.parse_args(argv)
    rows, held_from = compare(read_record(args.stepped), read_record(args.held))

    print("point  vtune_v  stepped_f2_ghz  held_f2_ghz  stepped_f0_ghz  held_f0_ghz  f0_step_mhz")
    for row in rows:
        print("%5d  %7.2f  %14.6f  %11.6f  %14.6f  %11.6f  %11.3f"
              % (row["point"], row["vtune"], row["stepped_f2_ghz"], row["held_f2_ghz"],
                 row["stepped_f2_ghz"] / 2.0, row["held_f2_ghz"] / 2.0, row["f0_step_mhz"]))
    for row, end in zip(rows, ("low", "high")):
        print("f0_step_%s_mhz = %.4f" % (end, row["f0_step_mhz"]))
    print("f0_step_max_mhz = %.4f" % max(abs(row["f0_step_mhz"]) for row in rows))
    print("held_code_from_ns = %.4f" % (1e9 * held_from))
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
