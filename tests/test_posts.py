# ------------------------------------------------------------------------------
# test_posts.py   known answers for the bench post-processing scripts
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import reject_post   # noqa: E402
import spectrum      # noqa: E402
import startup_post  # noqa: E402
import tune_post     # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def uneven_time(t_stop, step=0.4e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(1.2 * t_stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]
    return np.append(time, t_stop)


def write_wrdata(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# ==============================================================================
# Start-up
# ==============================================================================
def startup_record(tau=1.0e-9, ripple=0.02, edge=2e-9):
    time = uneven_time(30e-9, step=1e-12)
    after = np.clip(time - edge, 0.0, None)
    amplitude = 1.0 - np.exp(-after / tau)
    amplitude *= 1.0 + ripple * np.sin(2 * math.pi * 0.2e9 * time)
    drain = amplitude * np.sin(2 * math.pi * 12.5e9 * time)
    enable = np.where(time > edge, 1.2, 0.0)
    current = 2e-3 + 8e-3 * (1.0 - np.exp(-after / 0.3e-9)) * (time > edge)
    return time, drain, enable, current


def test_startup_known_answer():
    figures = startup_post.startup_figures(*startup_record(ripple=0.0), 1.2)
    assert figures["t90_ns"] == pytest.approx(1.0 * math.log(10.0), abs=0.1)
    assert figures["envelope_ripple_pct"] < 0.5
    assert figures["bias90_ns"] == pytest.approx(0.3 * math.log(10.0), abs=0.15)
    assert figures["final_peak_v"] == pytest.approx(1.0, abs=0.01)


def test_startup_scales_with_time_constant():
    slow = startup_post.startup_figures(*startup_record(tau=2.0e-9, ripple=0.0), 1.2)
    assert slow["t90_ns"] == pytest.approx(2.0 * math.log(10.0), abs=0.15)


def test_startup_ripple_known_answer():
    figures = startup_post.startup_figures(*startup_record(tau=0.3e-9, ripple=0.02), 1.2)
    assert figures["envelope_ripple_pct"] == pytest.approx(4.0, abs=0.4)


def test_startup_that_never_oscillates_takes_the_whole_record():
    time, drain, enable, current = startup_record()
    quiet = 1e-3 * np.sin(2 * math.pi * 12.5e9 * time)
    figures = startup_post.startup_figures(time, quiet, enable, current, 1.2)
    assert figures["t90_ns"] == pytest.approx(28.0, abs=0.01)


def test_startup_without_enable_edge_fails():
    time, drain, enable, current = startup_record()
    with pytest.raises(spectrum.WaveformError):
        startup_post.startup_figures(time, drain, np.zeros_like(enable), current, 1.2)


def test_startup_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        startup_post.main([str(tmp_path / "absent.dat")])
    with pytest.raises(spectrum.WaveformError):
        startup_post.main([os.path.join(CASES, "garbled.txt")])


# ==============================================================================
# Tune summary
# ==============================================================================
def point(code, high, f2, pout, power=10.0, vc=1.2):
    return {"code": code, "vtune": 1.1 if high else 0.1, "vdd": 1.2, "oscillating": True,
            "f2_ghz": f2, "pout_dbm": pout, "power_mw": power, "vc_peak_v": vc}


def tune_points():
    points = []
    for code in range(8):
        low = 30.0 - 0.6 * code
        points.append(point(code, False, low, -8.0 - 0.1 * code, power=10.0 + code))
        points.append(point(code, True, low + 0.8, -7.0, vc=1.20 + 0.01 * code))
    return points


def test_tune_summary_known_answer():
    figures = tune_post.summarise(tune_points())
    assert figures["points_oscillating"] == 16
    assert figures["f2_low_ghz"] == pytest.approx(30.0 - 4.2)
    assert figures["f2_high_ghz"] == pytest.approx(30.8)
    # code k + 1 reaches 0.2 GHz above the bottom of code k
    assert figures["overlap_min_mhz"] == pytest.approx(200.0)
    assert figures["pout_min_dbm"] == pytest.approx(-8.7)
    assert figures["power_max_mw"] == pytest.approx(17.0)
    assert figures["vc_peak_v"] == pytest.approx(1.27)


def test_tune_summary_worst_in_either_order():
    points = tune_points()
    points[2]["pout_dbm"] = -12.5
    points[2]["f2_ghz"] -= 0.5
    forward = tune_post.summarise(points)
    backward = tune_post.summarise(list(reversed(points)))
    assert forward == backward
    assert forward["pout_min_dbm"] == pytest.approx(-12.5)
    assert forward["overlap_min_mhz"] == pytest.approx(200.0)


def test_tune_gap_between_codes_is_negative():
    points = tune_points()
    points[5]["f2_ghz"] -= 1.5
    assert tune_post.summarise(points)["overlap_min_mhz"] == pytest.approx(-1300.0)


def test_tune_point_that_does_not_oscillate_counts():
    points = tune_points()
    points[4].update(oscillating=False, f2_ghz=math.nan, pout_dbm=-math.inf)
    figures = tune_post.summarise(points)
    assert figures["points_oscillating"] == 15
    assert figures["pout_min_dbm"] == -math.inf
    assert figures["overlap_min_mhz"] == -math.inf


def test_tune_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        tune_post.main([str(tmp_path / "absent.dat")])
    with pytest.raises(spectrum.WaveformError):
        tune_post.main([os.path.join(CASES, "garbled.txt")])
    with pytest.raises(spectrum.WaveformError):
        tune_post.main([os.path.join(CASES, "two_vectors.txt")])


# ==============================================================================
# Rejection
# ==============================================================================
def reject_record(path, amplitudes):
    """Codes 0, 3 and 7 on the reject schedule, with (f0, 2f0) amplitudes at RFOUT."""
    first, step = reject_post.FIRST_END, reject_post.POINT_STEP
    time = uneven_time(first + 2 * step)
    f0 = 13.2e9
    dp = 0.5 * np.sin(2 * math.pi * f0 * time)
    bounds = [time < first, time < first + step]
    code = np.select(bounds, [0, 3], 7)
    a1 = np.select(bounds, [amplitudes[0][0], amplitudes[1][0]], amplitudes[2][0])
    a2 = np.select(bounds, [amplitudes[0][1], amplitudes[1][1]], amplitudes[2][1])
    rfout = a1 * np.sin(2 * math.pi * f0 * time + 0.3) + a2 * np.cos(4 * math.pi * f0 * time)
    bits = [1.2 * ((code >> bit) & 1) for bit in range(3)]
    write_wrdata(path, time, [dp, -dp, rfout] + bits + [np.full_like(time, 1.2)])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_reject_known_answer_either_order(tmp_path, capsys, order):
    levels = [(0.002, 0.2), (0.010, 0.2), (0.001, 0.2)]
    amplitudes = [levels[i] for i in order]
    path = tmp_path / "reject.dat"
    reject_record(path, amplitudes)
    assert reject_post.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    worst = min(range(3), key=lambda i: 20 * math.log10(amplitudes[i][1] / amplitudes[i][0]))
    assert float(printed["f0_rejection_dbc"]) == pytest.approx(20 * math.log10(0.2 / 0.010), abs=0.05)
    assert int(printed["worst_code"]) == (0, 3, 7)[worst]


def test_reject_wrong_code_schedule_fails(tmp_path):
    path = tmp_path / "reject.dat"
    reject_record(path, [(0.01, 0.2)] * 3)
    data = np.loadtxt(path)
    data[:, 7] = 0.0
    np.savetxt(path, data, fmt="%.12e")
    with pytest.raises(spectrum.WaveformError):
        reject_post.main([str(path)])
