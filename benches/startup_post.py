#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_post.py   start-up time and envelope ripple
# ------------------------------------------------------------------------------
"""Reads startup.dat written by benches/startup.sp and prints the start-up figures."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

FINAL_SPAN    = 5e-9
SETTLED_AFTER = 10e-9
AVERAGE_SPAN  = 0.5e-9
MIN_PEAK_V    = 0.4


def rising_crossings(time, value, level):
    above = value >= level
    index = np.where(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def envelope(time, value):
    """Peak of each cycle between rising zero crossings, at the cycle's midpoint."""
    crossings = rising_crossings(time, value, 0.0)
    if len(crossings) < 10:
        raise spectrum.WaveformError("fewer than ten zero crossings in the record")
    times, peaks = [], []
    for start, end in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time <= end)
        if np.any(inside):
            times.append(0.5 * (start + end))
            peaks.append(float(np.max(value[inside])))
    return np.array(times), np.array(peaks)


def startup_figures(time, drain, enable, supply_current, vdd):
    edges = rising_crossings(time, enable, vdd / 2)
    if len(edges) != 1:
        raise spectrum.WaveformError(f"expected one EN edge, found {len(edges)}")
    edge = edges[0]
    if time[-1] < edge + SETTLED_AFTER + FINAL_SPAN:
        raise spectrum.WaveformError("record too short after the EN edge")

    # A tank that has not reached the oscillation level by the end of the record
    # gets the whole record after the edge as its start-up time, a lower bound
    # that fails any limit shorter than the record.
    cycle_time, peaks = envelope(time, drain)
    final = float(np.mean(peaks[cycle_time >= time[-1] - FINAL_SPAN]))
    settled = cycle_time >= edge + SETTLED_AFTER
    if final < MIN_PEAK_V:
        t90 = time[-1] - edge
    else:
        reached = np.where((cycle_time > edge) & (peaks >= 0.9 * final))[0]
        t90 = cycle_time[reached[0]] - edge
    ripple = 100.0 * (np.max(peaks[settled]) - np.min(peaks[settled])) / np.mean(peaks[settled])

    # supply current smoothed over the 2f0 ripple
    grid = np.arange(time[0], time[-1], 1e-12)
    current = np.interp(grid, time, supply_current)
    width = int(AVERAGE_SPAN / 1e-12)
    smooth = np.convolve(current, np.ones(width) / width, mode="same")
    before = float(np.mean(current[(grid > edge - 1.0e-9) & (grid < edge - 0.1e-9)]))
    after = float(np.mean(current[grid >= grid[-1] - FINAL_SPAN]))
    target = before + 0.9 * (after - before)
    rise = np.where((grid > edge) & (grid < grid[-1] - width * 1e-12) & (smooth >= target))[0]
    if len(rise) == 0:
        raise spectrum.WaveformError("supply current never reaches 90% of its step")
    bias90 = grid[rise[0]] - edge
    return {"t90_ns": 1e9 * t90, "envelope_ripple_pct": ripple, "final_peak_v": final,
            "bias90_ns": 1e9 * bias90, "supply_ma": 1e3 * after}


def main(argv=None):
    wave = spectrum.read_bench_record(argv, "startup.dat", 5, "Print the start-up figures from startup.dat.")
    dp, dn, enable, idd, vdd = wave.values
    figures = startup_figures(wave.time, dp - dn, enable, -idd, float(np.median(vdd)))
    for name in ("bias90_ns", "supply_ma", "final_peak_v", "t90_ns", "envelope_ripple_pct"):
        print("%s = %.4f" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
