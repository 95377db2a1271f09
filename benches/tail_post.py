#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tail_post.py   settling times of the tail bench
# ------------------------------------------------------------------------------
"""Reads tail_settle.dat written by benches/tail.sp and prints the settling times."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

# schedule of benches/tail.sp
STEP_AT   = 200e-6
STOP      = 400e-6
FINAL     = 10e-6
BAND      = 0.01
DRIFT     = 0.1


def settling(time, current, start, stop, band=BAND, final_span=FINAL):
    """Time from start until the current stays within band of its value over the last final_span."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise spectrum.WaveformError(f"too few points between {start:.3e} and {stop:.3e} s")
    tail = (time >= stop - final_span) & (time <= stop)
    final = float(np.mean(current[tail]))
    if not final > 0:
        raise spectrum.WaveformError("the tail carries no current at the end of the segment")

    # A tail still creeping over the final span has no final value yet.
    halves = np.array_split(current[tail], 2)
    if abs(float(np.mean(halves[1]) - np.mean(halves[0]))) > DRIFT * band * final:
        raise spectrum.WaveformError(f"the tail still drifts at {stop:.3e} s")
    outside = inside & (np.abs(current - final) > band * final)
    if not np.any(outside):
        return 0.0, final
    last = int(np.nonzero(outside)[0][-1])
    if time[last] >= stop - final_span:
        raise spectrum.WaveformError(f"the tail is still outside {100 * band:.0f}% of its final value at "
                                     f"{time[last]:.3e} s")
    # the crossing between the last point outside the band and the next
    after = last + 1
    edge = final * (1 + band) if current[last] > final else final * (1 - band)
    fraction = (edge - current[last]) / (current[after] - current[last])
    return float(time[last] + fraction * (time[after] - time[last]) - start), final


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the settling times of the tail bench.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: $SIGNOFF_DIR or here)")
    args = parser.parse_args(argv)
    wave = spectrum.read_wrdata(os.path.join(args.folder, "tail_settle.dat"))
    if len(wave.values) != 1:
        raise spectrum.WaveformError(f"tail_settle.dat: {len(wave.values)} vectors, expected 1")
    current = wave.values[0]
    if wave.time[-1] < STOP * (1 - 1e-6):
        raise spectrum.WaveformError(f"the record ends at {wave.time[-1]:.3e} s, before {STOP:.3e} s")
    powerup, first = settling(wave.time, current, 0.0, STEP_AT)
    step, second = settling(wave.time, current, STEP_AT, STOP)
    print("settle_powerup_us = %.3f" % (1e6 * powerup))
    print("settle_iref_step_us = %.3f" % (1e6 * step))
    print("tail_settled_ma = %.4f" % (1e3 * first))
    print("tail_step_ratio = %.4f" % (second / first))
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
