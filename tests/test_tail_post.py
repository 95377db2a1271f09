# ------------------------------------------------------------------------------
# test_tail_post.py   known answers for the tail bench's settling times
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum   # noqa: E402
import tail_post  # noqa: E402

TAU = 12e-6


def record(tau=TAU, first=6e-3, ratio=1.1, overshoot=False):
    time = np.linspace(0, 400e-6, 40001)
    current = first * (1 - np.exp(-time / tau))
    late = time >= 200e-6
    step = first * (ratio - 1) * (1 - np.exp(-(time - 200e-6) / tau))
    if overshoot:
        step = first * (ratio - 1) * (1 + np.exp(-(time - 200e-6) / tau))
    current[late] += step[late]
    return time, current


def test_powerup_and_step_known_answer():
    time, current = record()
    powerup, first = tail_post.settling(time, current, 0.0, 200e-6)
    step, second = tail_post.settling(time, current, 200e-6, 400e-6)
    assert first == pytest.approx(6e-3, rel=1e-4)
    assert powerup == pytest.approx(TAU * math.log(100), rel=2e-3)
    assert second == pytest.approx(6.6e-3, rel=1e-4)
    assert step == pytest.approx(TAU * math.log(0.6e-3 / (0.01 * 6.6e-3)), rel=2e-3)


def test_settling_scales_with_the_time_constant():
    slow, _ = tail_post.settling(*record(tau=2 * TAU), 0.0, 200e-6)
    fast, _ = tail_post.settling(*record(tau=TAU), 0.0, 200e-6)
    assert slow / fast == pytest.approx(2.0, rel=2e-2)


def test_settling_from_above():
    time, current = record(overshoot=True)
    step, _ = tail_post.settling(time, current, 200e-6, 400e-6)
    assert step == pytest.approx(TAU * math.log(0.6e-3 / (0.01 * 6.6e-3)), rel=2e-3)


def test_unsettled_record_fails():
    time, current = record(tau=100e-6)
    with pytest.raises(spectrum.WaveformError, match="still drifts"):
        tail_post.settling(time, current, 0.0, 200e-6)


def test_dead_tail_fails():
    time = np.linspace(0, 400e-6, 4001)
    with pytest.raises(spectrum.WaveformError, match="no current"):
        tail_post.settling(time, np.zeros_like(time), 0.0, 200e-6)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(OSError):
        tail_post.main([str(tmp_path)])
    (tmp_path / "tail_settle.dat").write_text("0 1e-3\n1e-6 lots\n")
    with pytest.raises(spectrum.WaveformError):
        tail_post.main([str(tmp_path)])


def test_short_record_fails(tmp_path):
    time, current = record()
    keep = time < 300e-6
    np.savetxt(tmp_path / "tail_settle.dat", np.column_stack((time[keep], current[keep])))
    with pytest.raises(spectrum.WaveformError, match="ends"):
        tail_post.main([str(tmp_path)])
