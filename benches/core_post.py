#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core_post.py   start-up time of the core bench
# ------------------------------------------------------------------------------
"""Reads core.dat written by benches/core.sp and prints the start-up figures."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum      # noqa: E402
import startup_post  # noqa: E402

FINAL_SPAN  = 3e-9
MIN_RECORD  = 8e-9
MIN_PEAK_V  = 0.4


def core_figures(time, drain, enable, supply_current, vdd):
    edges = startup_post.rising_crossings(time, enable, vdd / 2)
    if len(edges) != 1:
        raise spectrum.WaveformError(f"expected one EN edge, found {len(edges)}")
    edge = edges[0]
    if time[-1] < edge + MIN_RECORD:
        raise spectrum.WaveformError("record too short after the EN edge")

    # A tank that never reaches the oscillation level gets the whole record
    # after the edge, a lower bound that fails any shorter limit.
    cycle_time, peaks = startup_post.envelope(time, drain)
    final = float(np.mean(peaks[cycle_time >= time[-1] - FINAL_SPAN]))
    if final < MIN_PEAK_V:
        t90 = time[-1] - edge
    else:
        reached = np.where((cycle_time > edge) & (peaks >= 0.9 * final))[0]
        t90 = cycle_time[reached[0]] - edge
    grid = np.linspace(time[-1] - FINAL_SPAN, time[-1], 3001)
    current = float(np.mean(np.interp(grid, time, supply_current)))
    return {"t90_ns": 1e9 * t90, "final_peak_v": final, "supply_ma": 1e3 * current}


def main(argv=None):
    wave = spectrum.read_bench_record(argv, "core.dat", 5, "Print the start-up figures from core.dat.")
    dp, dn, enable, idd, vdd = wave.values
    figures = core_figures(wave.time, dp - dn, enable, -idd, float(np.median(vdd)))
    for name in ("supply_ma", "final_peak_v", "t90_ns"):
        print("%s = %.4f" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
