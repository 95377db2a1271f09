# ------------------------------------------------------------------------------
# test_detector_replay.py   known answers of the tune-point drain replay
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import detector_replay  # noqa: E402
import spectrum         # noqa: E402
import synthetic        # noqa: E402

F0 = 13.7e9


def drain(time, dc=1.2, a1=0.4, a2=0.08, phase2=0.7, a3=-0.03):
    phase = 2.0 * math.pi * F0 * time
    return dc + a1 * np.sin(phase) + a2 * np.cos(2.0 * phase + phase2) + a3 * np.sin(3.0 * phase)


def evaluate_stack(lines, time):
    """Sum of the DC and SIN sources written by harmonic_sources at the given times."""
    total = np.zeros_like(time)
    for line in lines:
        words = line.split()
        if "sin(" in line:
            numbers = [float(w) for w in re.search(r"sin\((.*)\)", line).group(1).split()]
            _, amplitude, frequency, _, _, phase = numbers
            total += amplitude * np.sin(2.0 * math.pi * frequency * time + math.radians(phase))
        else:
            total += float(words[3])
    return total


# ==============================================================================
# Drain fit and its sources
# ==============================================================================
def test_fit_known_answer():
    time = synthetic.ragged_time(4e-9, seed=5)
    value = drain(time)
    t_end = 3.9e-9
    coefficients = detector_replay.fit_drain(time, value, F0, t_end, window=3e-9)
    cycles = int(math.floor(3e-9 * F0 + 1e-9))
    start = t_end - cycles / F0
    grid = np.linspace(start, t_end, 2000)
    phase = 2.0 * math.pi * F0 * (grid - start)
    rebuilt = coefficients[0] + sum(
        coefficients[2 * k - 1] * np.cos(k * phase) + coefficients[2 * k] * np.sin(k * phase)
        for k in range(1, detector_replay.HARMONICS + 1))
    assert coefficients[0] == pytest.approx(1.2, abs=1e-4)
    assert math.hypot(coefficients[1], coefficients[2]) == pytest.approx(0.4, abs=1e-4)
    assert math.hypot(coefficients[3], coefficients[4]) == pytest.approx(0.08, abs=1e-4)
    assert np.max(np.abs(rebuilt - drain(grid))) < 1e-3


def test_sources_rebuild_the_drain_with_its_sign_and_phase():
    time = synthetic.ragged_time(4e-9, seed=5)
    value = drain(time)
    t_end = 3.9e-9
    coefficients = detector_replay.fit_drain(time, value, F0, t_end, window=3e-9)
    lines = detector_replay.harmonic_sources("p0", "sp0", coefficients, F0)
    assert len(lines) == 1 + detector_replay.HARMONICS
    cycles = int(math.floor(3e-9 * F0 + 1e-9))
    start = t_end - cycles / F0
    replay_time = np.linspace(0.0, 2e-9, 1000)
    expected = drain(replay_time + start)
    assert np.max(np.abs(evaluate_stack(lines, replay_time) - expected)) < 1e-3

    inverted = detector_replay.fit_drain(time, 2.4 - value, F0, t_end, window=3e-9)
    flipped = evaluate_stack(detector_replay.harmonic_sources("n0", "sn0", inverted, F0), replay_time)
    assert np.max(np.abs(flipped - (2.4 - expected))) < 1e-3


def test_fit_outside_the_record_fails():
    time = synthetic.ragged_time(2e-9, seed=5)
    with pytest.raises(spectrum.WaveformError):
        detector_replay.fit_drain(time, drain(time), F0, 3.5e-9, window=3e-9)


# ==============================================================================
# Deck header and constants
# ==============================================================================
DECK = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd=1.2
.include cells.spice
.subckt transformer P1 P2
.ends transformer
Vdd vdd 0 {vdd}
"""


def test_header_stops_at_the_first_circuit_line():
    header = detector_replay.deck_header(DECK)
    assert header[0].startswith(".lib") and header[-1] == ".include cells.spice"
    assert len(header) == 6


@pytest.mark.parametrize("missing", [".lib", ".param vdd", ".include cells.spice"])
def test_header_without_models_supply_or_cells_fails(missing):
    text = "\n".join(line for line in DECK.splitlines() if not line.startswith(missing))
    with pytest.raises(ValueError):
        detector_replay.deck_header(text)


def test_constants_known_answer():
    text = ".csparam det_gain   = 3.596\n.csparam det_offset = 0.1596\n"
    assert detector_replay.read_constants(text) == (3.596, 0.1596)


@pytest.mark.parametrize("text", [
    ".csparam det_gain = 3.6\n",
    ".csparam det_gain = 3.6\n.csparam det_gain = 3.7\n.csparam det_offset = 0.1\n",
    ".csparam det_gain = -3.6\n.csparam det_offset = 0.1\n",
    ".csparam det_gain = 3.6x\n.csparam det_offset = 0.1\n",
])
def test_missing_doubled_or_garbled_constants_fail(text):
    with pytest.raises(ValueError):
        detector_replay.read_constants(text)


# ==============================================================================
# Replay circuit
# ==============================================================================
def point(code, end, peak):
    coefficients = np.zeros(1 + 2 * detector_replay.HARMONICS)
    coefficients[0], coefficients[2] = 1.2, peak / 2.0
    return {"code": code, "end": end, "f0": F0, "peak": peak, "dp": coefficients,
            "dn": -coefficients + np.r_[2.4, np.zeros(2 * detector_replay.HARMONICS)]}


def test_deck_presets_each_hold_node_from_gain_and_offset():
    points = [point(0, "low", 0.8), point(0, "high", 1.0)]
    text = detector_replay.replay_deck(points, detector_replay.deck_header(DECK), 3.6, 0.16)
    rises = [float(x) for x in re.findall(r"let level = v\(vrep\d+\) \+ (\S+)", text)]
    assert rises == pytest.approx([(0.8 - 0.16) / 3.6 + detector_replay.PRESET_HIGH,
                                   (1.0 - 0.16) / 3.6 + detector_replay.PRESET_HIGH], abs=1e-6)
    assert "e_mv_code0_low = " in text and "e_mv_code0_high = " in text
    assert re.search(r"3\.6 \* reading \+ 0\.16 - 0\.800000", text)
    assert text.count("peak_detector") == 2


def test_deck_with_no_gain_fails():
    with pytest.raises(ValueError):
        detector_replay.replay_deck([point(0, "low", 0.8)], detector_replay.deck_header(DECK), 0.0, 0.16)


def test_missing_and_garbled_records_fail(tmp_path):
    constants = tmp_path / "constants.spice"
    constants.write_text(".csparam det_gain = 3.6\n.csparam det_offset = 0.16\n")
    for case in ("empty.txt", "garbled.txt", "two_vectors.txt"):
        with pytest.raises((spectrum.WaveformError, ValueError)):
            detector_replay.main([str(CASES / case), str(tmp_path / "replay.sp"), str(constants)])
    with pytest.raises(OSError):
        detector_replay.main([str(tmp_path / "absent.dat"), str(tmp_path / "replay.sp"), str(constants)])
