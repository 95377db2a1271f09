# ------------------------------------------------------------------------------
# test_spectrum.py   known answers and bad inputs of the spectrum fit
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import spectrum   # noqa: E402
import synthetic  # noqa: E402

F0     = 13.7e9
DC     = 0.3
A1     = 0.05
A2     = 0.2
A3     = 0.02
PHASE1 = 0.4
PHASE2 = 1.1


# ==============================================================================
# Signals
# ==============================================================================
def known_signal(time, a2=A2):
    phase = 2.0 * math.pi * F0 * time
    return (DC + A1 * np.cos(phase + PHASE1) + a2 * np.sin(2.0 * phase + PHASE2)
            + A3 * np.cos(3.0 * phase))


def write_pairs(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# ==============================================================================
# Fit
# ==============================================================================
def test_known_answer(tmp_path):
    time = synthetic.ragged_time(6e-9, seed=7)
    path = tmp_path / "known.txt"
    write_pairs(path, time, np.zeros_like(time), known_signal(time))
    waves = spectrum.read_wrdata(path)

    fit = spectrum.fit_harmonics(waves.time, waves.vector(1), 13.9e9)

    assert fit.f0_hz == pytest.approx(F0, rel=1e-6)
    assert fit.f2_hz == pytest.approx(2.0 * F0, rel=1e-6)
    assert fit.dc_v == pytest.approx(DC, abs=2e-4)
    assert fit.a1_v == pytest.approx(A1, abs=2e-4)
    assert fit.a2_v == pytest.approx(A2, abs=2e-4)
    assert fit.p1_dbm == pytest.approx(10.0 * math.log10(A1 ** 2 / 100.0 / 1e-3), abs=0.03)
    assert fit.p2_dbm == pytest.approx(-3.979, abs=0.01)
    assert fit.rejection_db == pytest.approx(20.0 * math.log10(A2 / A1), abs=0.03)
    assert fit.cycles == math.floor(3e-9 * F0)
    assert fit.t_end == pytest.approx(time[-1], abs=1e-15)

    window = np.linspace(fit.t_start, fit.t_end, 400001)
    expected_peak = known_signal(window).max()
    top = spectrum.peak(waves.time, waves.vector(1), fit.f0_hz)
    assert top == pytest.approx(expected_peak, abs=1e-3)


def test_window_ends_at_given_time():
    time = synthetic.ragged_time(10e-9, seed=7)
    value = np.where(time < 5e-9, known_signal(time, a2=0.1), known_signal(time))

    early = spectrum.fit_harmonics(time, value, F0, t_end=4.5e-9)
    late = spectrum.fit_harmonics(time, value, F0)

    assert early.t_end == 4.5e-9
    assert early.a2_v == pytest.approx(0.1, abs=2e-4)
    assert late.a2_v == pytest.approx(A2, abs=2e-4)


def test_dbm_into_50_ohm():
    assert spectrum.dbm(1.0) == pytest.approx(10.0)
    assert spectrum.dbm(0.1) == pytest.approx(-10.0)


def test_window_longer_than_record():
    time = synthetic.ragged_time(2e-9, seed=7)
    with pytest.raises(spectrum.WaveformError):
        spectrum.fit_harmonics(time, known_signal(time), F0)


# ==============================================================================
# Reading
# ==============================================================================
def test_named_vectors():
    waves = spectrum.read_wrdata(CASES / "two_vectors.txt")
    assert waves.names == ["v(dp)", "v(dn)"]
    difference = waves.vector("v(dp)") - waves.vector(1)
    assert difference.tolist() == pytest.approx([0.0, 0.1, 0.2, 0.1])


def test_missing_file():
    with pytest.raises(OSError):
        spectrum.read_wrdata(CASES / "no_such_file.txt")


def test_empty_file():
    with pytest.raises(spectrum.WaveformError):
        spectrum.read_wrdata(CASES / "empty.txt")


def test_garbled_line():
    with pytest.raises(spectrum.WaveformError, match=":3:"):
        spectrum.read_wrdata(CASES / "garbled.txt")


def test_command_line_fails_on_garbled_file():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "spectrum.py"),
                          str(CASES / "garbled.txt"), "--f0", "14e9"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_command_line_figures(tmp_path):
    time = synthetic.ragged_time(6e-9, seed=7)
    path = tmp_path / "known.txt"
    write_pairs(path, time, known_signal(time))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "spectrum.py"),
                          str(path), "--f0", "13.9e9", "--prefix", "rfout_"],
                         capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["rfout_f2_ghz"]) == pytest.approx(2.0 * F0 / 1e9, rel=1e-5)
    assert float(figures["rfout_a2_v"]) == pytest.approx(A2, abs=2e-4)


# ==============================================================================
# Worst case over codes
# ==============================================================================
@pytest.mark.parametrize("values, mode, expected", [
    ([-7.5, -8.25], "min", (1, -8.25)),
    ([-8.25, -7.5], "min", (0, -8.25)),
    ([31.0, 40.0], "max", (1, 40.0)),
    ([40.0, 31.0], "max", (0, 40.0)),
    ({3: 2.5, 0: 1.5, 7: 4.0}, "min", (0, 1.5)),
    ({3: 2.5, 0: 1.5, 7: 4.0}, "max", (7, 4.0)),
])
def test_pick_worst(values, mode, expected):
    assert spectrum.pick_worst(values, mode) == expected


def test_pick_worst_with_key():
    fits = [{"p2_dbm": -6.0}, {"p2_dbm": -9.5}, {"p2_dbm": -7.0}]
    assert spectrum.pick_worst(fits, "min", key=lambda fit: fit["p2_dbm"]) == (1, -9.5)


def test_pick_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        spectrum.pick_worst([1.0, float("nan")], "min")
    with pytest.raises(ValueError):
        spectrum.pick_worst([], "max")
