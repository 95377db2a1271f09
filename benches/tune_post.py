#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tune_post.py   per-point figures of the tune bench
# ------------------------------------------------------------------------------
"""Reads tune.dat written by benches/tune.sp and prints the tune figures."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

# ==============================================================================
# Schedule of benches/tune.sp
# ==============================================================================
FIRST_END   = 8e-9
POINT_STEP  = 4e-9
POINTS      = 16
WINDOW      = 3e-9
F0_GUESS    = 13.75e9
MIN_PEAK_V  = 0.4
F2_RANGE    = (20e9, 36e9)

VECTORS = ["dp", "dn", "gp", "gn", "cs", "rfout", "col", "vtune", "idd", "vg1", "vg2",
           "code0", "code1", "code2", "vdd", "sa2", "sb2", "g2"]


def crossing_frequency(time, value):
    """Mean frequency from rising zero crossings, or 0 with fewer than three."""
    sign = np.sign(value)
    index = np.where((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    if len(index) < 3:
        return 0.0
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    crossings = t0 - v0 * (t1 - t0) / (v1 - v0)
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def window_end(time, t_end, label):
    """The window end, moved onto the last point where the record stops there."""
    if abs(time[-1] - t_end) < 1e-12:
        return float(time[-1])
    if time[-1] < t_end:
        raise spectrum.WaveformError(f"record ends at {time[-1]:.3e} s, before {label}")
    return t_end


def window_of(time, t_end):
    inside = (time >= t_end - WINDOW) & (time <= t_end)
    if np.count_nonzero(inside) < 100:
        raise spectrum.WaveformError(f"window ending at {t_end:.3e} s holds too few points")
    return inside


def measure_point(wave, index):
    time = wave.time
    t_end = window_end(time, FIRST_END + index * POINT_STEP, f"point {index}")
    inside = window_of(time, t_end)
    vec = {name: wave.vector(i) for i, name in enumerate(VECTORS)}
    vdd = float(np.mean(vec["vdd"][inside]))
    code = sum((1 << bit) for bit in range(3) if np.mean(vec["code%d" % bit][inside]) > vdd / 2)
    vtune = float(np.mean(vec["vtune"][inside]))

    # the bench steps code every second point and VTUNE every point
    expected_code = index // 2
    expected_high = index % 2 == 1
    if code != expected_code or (vtune > vdd / 2) != expected_high:
        raise spectrum.WaveformError(
            f"point {index}: code {code} and VTUNE {vtune:.2f} V do not match the schedule")

    drain = vec["dp"] - vec["dn"]
    gate = vec["gp"] - vec["gn"]
    result = {"code": code, "vtune": vtune, "vdd": vdd}
    result["current_ma"] = -1e3 * float(np.mean(vec["idd"][inside]))
    result["power_mw"] = result["current_ma"] * vdd
    f_guess = crossing_frequency(time[inside], drain[inside])
    if not F2_RANGE[0] < 2 * f_guess < F2_RANGE[1]:
        result.update(oscillating=False, f2_ghz=math.nan, peak_v=float(np.max(drain[inside])),
                      pout_dbm=-math.inf, vc_peak_v=float(np.max(vec["col"][inside])))
        return result

    fit = spectrum.fit_harmonics(time, drain, f_guess, window=WINDOW, t_end=t_end)
    f0 = fit.f0_hz
    peak = spectrum.peak(time, drain, f0, window=WINDOW, t_end=t_end)
    gate_fit = spectrum.fit_at(time, gate, f0, window=WINDOW, t_end=t_end)
    output = spectrum.fit_at(time, vec["rfout"], f0, window=WINDOW, t_end=t_end)

    # lower root: each secondary end in phase with the primary end it faces,
    # so GP (on S2) swings against DP
    phase = _phase_at(time, drain, gate, f0, t_end)
    result.update(
        f2_ghz=2e-9 * f0,
        peak_v=peak,
        gate_ratio=gate_fit.a1_v / fit.a1_v,
        lower_root=phase > 90.0,
        phase_deg=phase,
        pout_dbm=output.p2_dbm,
        rejection_db=output.rejection_db,
        vc_peak_v=spectrum.peak(time, vec["col"], f0, window=WINDOW, t_end=t_end),
        vds_peak_v=max(spectrum.peak(time, vec["dp"] - vec["cs"], f0, WINDOW, t_end),
                       spectrum.peak(time, vec["dn"] - vec["cs"], f0, WINDOW, t_end)),
        vgs_peak_v=max(spectrum.peak(time, vec["gp"] - vec["cs"], f0, WINDOW, t_end),
                       spectrum.peak(time, vec["gn"] - vec["cs"], f0, WINDOW, t_end)),
        vdg_peak_v=max(spectrum.peak(time, np.abs(vec["dp"] - vec["gp"]), f0, WINDOW, t_end),
                       spectrum.peak(time, np.abs(vec["dn"] - vec["gn"]), f0, WINDOW, t_end)),
        varactor_oxide_v=max(spectrum.peak(time, np.abs(vec["vg1"] - vec["vtune"]), f0, WINDOW, t_end),
                             spectrum.peak(time, np.abs(vec["vg2"] - vec["vtune"]), f0, WINDOW, t_end)),
        switch_vds_v=spectrum.peak(time, np.abs(vec["sa2"] - vec["sb2"]), f0, WINDOW, t_end),
        switch_vgx_v=max(spectrum.peak(time, np.abs(vec["g2"] - vec["sa2"]), f0, WINDOW, t_end),
                         spectrum.peak(time, np.abs(vec["g2"] - vec["sb2"]), f0, WINDOW, t_end)),
    )
    result["oscillating"] = bool(peak >= MIN_PEAK_V and result["lower_root"])
    return result


def _phase_at(time, drain, gate, f0, t_end):
    """Phase of the gate swing against the drain swing at f0, in degrees (0 to 180)."""
    cycles = int(math.floor(WINDOW * f0 + 1e-9))
    start = t_end - cycles / f0
    grid = np.linspace(start, t_end, cycles * 64, endpoint=False)
    basis = np.exp(-2j * math.pi * f0 * grid)
    a = np.sum(np.interp(grid, time, drain) * basis)
    b = np.sum(np.interp(grid, time, gate) * basis)
    return abs(math.degrees(np.angle(b / a)))


def summarise(points):
    low = {}
    high = {}
    for point in points:
        if point["oscillating"]:
            (high if point["vtune"] > point["vdd"] / 2 else low)[point["code"]] = point["f2_ghz"]
    figures = {
        "points_oscillating": sum(1 for p in points if p["oscillating"]),
        "power_max_mw": max(p["power_mw"] for p in points),
        "vc_peak_v": max(p["vc_peak_v"] for p in points),
    }
    # Pout over every point, a point that does not oscillate gives none
    figures["pout_min_dbm"] = spectrum.pick_worst([p["pout_dbm"] for p in points], "min")[1]
    every = [p["f2_ghz"] for p in points if p["oscillating"]]
    figures["f2_low_ghz"] = min(every) if every else math.nan
    figures["f2_high_ghz"] = max(every) if every else math.nan

    # code k spans low[k] (VTUNE low) to high[k], code k + 1 lies below code k
    overlaps = []
    for code in range(7):
        if code in low and code + 1 in high:
            overlaps.append(1e3 * (high[code + 1] - low[code]))
        else:
            overlaps.append(-math.inf)
    figures["overlap_min_mhz"] = min(overlaps)
    return figures


def main(argv=None):
    wave = spectrum.read_bench_record(argv, "tune.dat", len(VECTORS), "Print the tune figures from tune.dat.")

    points = [measure_point(wave, index) for index in range(POINTS)]
    print("code  vtune_v  f2_ghz  peak_v  gate_ratio  phase_deg  pout_dbm  rejection_db  current_ma"
          "  vc_peak_v  vds_v  vgs_v  vdg_v  varactor_v  switch_vds_v  switch_vgx_v")
    for p in points:
        if "gate_ratio" in p:
            print("%4d  %7.2f  %6.3f  %6.3f  %10.3f  %9.1f  %8.2f  %12.1f  %10.2f  %9.3f  %5.2f  %5.2f  %5.2f"
                  "  %10.2f  %12.2f  %12.2f"
                  % (p["code"], p["vtune"], p["f2_ghz"], p["peak_v"], p["gate_ratio"], p["phase_deg"],
                     p["pout_dbm"], p["rejection_db"], p["current_ma"], p["vc_peak_v"], p["vds_peak_v"],
                     p["vgs_peak_v"], p["vdg_peak_v"], p["varactor_oxide_v"], p["switch_vds_v"],
                     p["switch_vgx_v"]))
        else:
            print("%4d  %7.2f  no oscillation, drain peak %.3f V, %.2f mA"
                  % (p["code"], p["vtune"], p["peak_v"], p["current_ma"]))

    # device peaks for the review of oxide and junction stress
    oscillating = [p for p in points if "vds_peak_v" in p]
    for name in ("vds_peak_v", "vgs_peak_v", "vdg_peak_v", "varactor_oxide_v", "switch_vds_v",
                 "switch_vgx_v"):
        if oscillating:
            print("stress_%s = %.4f" % (name, max(p[name] for p in oscillating)))
    figures = summarise(points)
    for name in ("f2_low_ghz", "f2_high_ghz", "overlap_min_mhz", "points_oscillating",
                 "pout_min_dbm", "vc_peak_v", "power_max_mw"):
        print("%s = %.4f" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
