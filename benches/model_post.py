#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_post.py   transistor figures of the eight held-VTUNE points
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector_replay  # noqa: E402
import spectrum         # noqa: E402
import tune_post        # noqa: E402

POINTS = 8


def fitted_peak(dp, dn, steps=2048):
    """Largest DP - DN of the two harmonic fits, the drains that the replay drives."""
    theta = 2.0 * math.pi * np.arange(steps) / steps
    def wave(c):
        return c[0] + sum(c[2 * k - 1] * np.cos(k * theta) + c[2 * k] * np.sin(k * theta)
                          for k in range(1, (len(c) - 1) // 2 + 1))
    return float(np.max(wave(dp) - wave(dn)))


def point_end(time, index):
    return tune_post.window_end(time, tune_post.FIRST_END + index * tune_post.POINT_STEP,
                                f"point {index}")


def measure_points(wave):
    """Code, 2f0, drain peaks and drain fits of every point of benches/model.sp.

    The envelope still rises by up to 4% over a window after a code step, so
    the largest drain difference in the window (window_peak) lies above the
    steady waveform that the fit describes. E is taken against the peak of
    the fitted drains (peak), which are the drains that the replay drives.
    """
    time = wave.time
    vec = {name: wave.vector(i) for i, name in enumerate(tune_post.VECTORS)}
    drain = vec["dp"] - vec["dn"]
    points = []
    for index in range(POINTS):
        t_end = point_end(time, index)
        inside = tune_post.window_of(time, t_end)
        vdd = float(np.mean(vec["vdd"][inside]))
        code = sum(1 << bit for bit in range(3) if np.mean(vec[f"code{bit}"][inside]) > vdd / 2)
        if code != index:
            raise spectrum.WaveformError(f"point {index} runs at code {code}")
        f_guess = tune_post.crossing_frequency(time[inside], drain[inside])
        if not tune_post.F2_RANGE[0] < 2 * f_guess < tune_post.F2_RANGE[1]:
            raise spectrum.WaveformError(f"point {index} does not oscillate")
        f0 = spectrum.fit_harmonics(time, drain, f_guess, window=tune_post.WINDOW,
                                    t_end=t_end).f0_hz
        dp, dn = detector_replay.start_at_crossing(
            detector_replay.fit_drain(time, vec["dp"], f0, t_end),
            detector_replay.fit_drain(time, vec["dn"], f0, t_end))
        points.append({
            "code": code,
            "end": "held",
            "f0": f0,
            "f2_ghz": 2e-9 * f0,
            "vtune_v": float(np.mean(vec["vtune"][inside])),
            "window_peak": spectrum.peak(time, drain, f0, window=tune_post.WINDOW, t_end=t_end),
            "peak": fitted_peak(dp, dn),
            "dp": dp,
            "dn": dn,
        })
    return points


def frequency_errors(model, transistor):
    """Model-to-transistor 2f0 error of each code in percent, and the largest magnitude."""
    if sorted(model) != sorted(transistor) or not model:
        raise ValueError("model and transistor figures cover different codes")
    errors = {}
    for code in sorted(model):
        if not (model[code] > 0 and transistor[code] > 0):
            raise ValueError(f"code {code}: 2f0 must be positive")
        errors[code] = 100.0 * (model[code] - transistor[code]) / transistor[code]
    worst = max(errors, key=lambda code: abs(errors[code]))
    return errors, abs(errors[worst]), worst


def offset_errors(model, transistor):
    """Model-to-transistor E difference of each code in mV, and the largest magnitude."""
    if sorted(model) != sorted(transistor) or not model:
        raise ValueError("model and transistor offsets cover different codes")
    errors = {code: model[code] - transistor[code] for code in sorted(model)}
    if not all(math.isfinite(value) for value in errors.values()):
        raise ValueError("an offset is not a number")
    worst = max(errors, key=lambda code: abs(errors[code]))
    return errors, abs(errors[worst]), worst
