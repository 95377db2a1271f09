# ------------------------------------------------------------------------------
# test_core_post.py   known answers for the core bench's start-up script
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import core_post  # noqa: E402
import spectrum   # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def core_record(tau=0.5e-9, edge=1e-9, stop=13e-9, peak=0.9, current_ma=12.0):
    rng = np.random.default_rng(5)
    steps = 1e-12 * (0.5 + rng.random(int(1.2 * stop / 1e-12)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    after = np.clip(time - edge, 0.0, None)
    drain = peak * (1.0 - np.exp(-after / tau)) * np.sin(2 * math.pi * 13.5e9 * time)
    enable = np.where(time > edge, 1.2, 0.0)
    current = 1e-3 * current_ma * (time > edge)
    return time, drain, enable, current


def test_core_known_answer():
    figures = core_post.core_figures(*core_record(), 1.2)
    assert figures["t90_ns"] == pytest.approx(0.5 * math.log(10.0), abs=0.08)
    assert figures["final_peak_v"] == pytest.approx(0.9, abs=0.01)
    assert figures["supply_ma"] == pytest.approx(12.0, rel=1e-3)


def test_core_scales_with_time_constant():
    fast = core_post.core_figures(*core_record(tau=0.4e-9), 1.2)
    slow = core_post.core_figures(*core_record(tau=0.8e-9), 1.2)
    assert slow["t90_ns"] == pytest.approx(2.0 * fast["t90_ns"], rel=0.1)


def test_core_that_never_oscillates_takes_the_whole_record():
    time, drain, enable, current = core_record(peak=1e-3)
    figures = core_post.core_figures(time, drain, enable, current, 1.2)
    assert figures["t90_ns"] == pytest.approx(12.0, abs=0.01)


def test_core_short_record_and_missing_edge_fail():
    time, drain, enable, current = core_record(stop=6e-9)
    with pytest.raises(spectrum.WaveformError):
        core_post.core_figures(time, drain, enable, current, 1.2)
    time, drain, enable, current = core_record()
    with pytest.raises(spectrum.WaveformError):
        core_post.core_figures(time, drain, np.zeros_like(enable), current, 1.2)


def test_core_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        core_post.main([str(tmp_path / "absent.dat")])
    with pytest.raises(spectrum.WaveformError):
        core_post.main([os.path.join(CASES, "garbled.txt")])
    with pytest.raises(spectrum.WaveformError):
        core_post.main([os.path.join(CASES, "two_vectors.txt")])
