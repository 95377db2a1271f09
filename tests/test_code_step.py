# ------------------------------------------------------------------------------
# test_code_step.py   known answers for the code-step comparison
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import code_step  # noqa: E402
import spectrum   # noqa: E402
import tune_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# f0 of the stepped record at points 14 (VTUNE low) and 15 (VTUNE high)
F0_LOW  = 12.0e9
F0_HIGH = 12.7e9


def tune_record(path, shift_hz=0.0, held=False, held_from=0.13e-9):
    """The last two tune points, code 7 from 60.05 ns on, or from held_from if
    held, each VTUNE end at its own f0, shifted by shift_hz."""
    time = np.concatenate((np.linspace(0.0, 59e-9, 591), np.linspace(59.5e-9, 68e-9, 8501)))
    high = time > 64.05e-9
    f0 = np.where(high, F0_HIGH, F0_LOW) + shift_hz
    phase = 2 * math.pi * np.cumsum(np.concatenate(([0.0], f0[1:] * np.diff(time))))
    code = np.where(time > (held_from if held else 60.05e-9), 7, 6)
    drain = 0.45 * np.sin(phase)
    gate = -0.6 * np.sin(phase)
    vectors = {"dp": 1.2 + drain, "dn": 1.2 - drain, "gp": 0.6 + gate, "gn": 0.6 - gate,
               "cs": np.full_like(time, 0.3), "rfout": 0.2 * np.cos(2 * phase), "col": 1.0 + 0.2 * np.cos(2 * phase),
               "vtune": np.where(high, 1.1, 0.1), "idd": np.full_like(time, -13e-3),
               "vdd": np.full_like(time, 1.2)}
    for bit in range(3):
        vectors["code%d" % bit] = 1.2 * ((code >> bit) & 1)
    columns = []
    for name in tune_post.VECTORS:
        columns += [time, vectors.get(name, np.zeros_like(time))]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return str(path)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


@pytest.mark.parametrize("shift_hz", [1.5e6, -3.0e6])
def test_known_step_at_f0_either_sign(tmp_path, capsys, shift_hz):
    stepped = tune_record(tmp_path / "stepped.dat")
    held = tune_record(tmp_path / "held.dat", shift_hz=shift_hz, held=True)
    assert code_step.main([stepped, held]) == 0
    figures = printed(capsys)
    assert float(figures["f0_step_low_mhz"]) == pytest.approx(-1e-6 * shift_hz, abs=0.02)
    assert float(figures["f0_step_high_mhz"]) == pytest.approx(-1e-6 * shift_hz, abs=0.02)
    assert float(figures["f0_step_max_mhz"]) == pytest.approx(1e-6 * abs(shift_hz), abs=0.02)


def test_same_records_give_no_step(tmp_path, capsys):
    stepped = tune_record(tmp_path / "stepped.dat")
    held = tune_record(tmp_path / "held.dat", held=True)
    assert code_step.main([stepped, held]) == 0
    assert float(printed(capsys)["f0_step_max_mhz"]) < 0.02


def test_held_record_from_the_operating_point(tmp_path, capsys):
    stepped = tune_record(tmp_path / "stepped.dat")
    held = tune_record(tmp_path / "held.dat", held=True, held_from=-1.0)
    assert code_step.main([stepped, held]) == 0
    assert float(printed(capsys)["held_code_from_ns"]) == 0.0


@pytest.mark.parametrize("held_from", [0.5e-9, 30e-9])
def test_held_record_that_steps_late_fails(tmp_path, held_from):
    stepped = tune_record(tmp_path / "stepped.dat")
    held = tune_record(tmp_path / "held.dat", held=True, held_from=held_from)
    with pytest.raises(spectrum.WaveformError):
        code_step.main([stepped, held])


def test_held_record_that_leaves_code_7_fails(tmp_path):
    stepped = tune_record(tmp_path / "stepped.dat")
    held = tune_record(tmp_path / "held.dat", held=True)
    data = np.loadtxt(held)
    data[-5:, 2 * tune_post.VECTORS.index("code1") + 1] = 0.0
    np.savetxt(held, data, fmt="%.12e")
    with pytest.raises(spectrum.WaveformError):
        code_step.main([stepped, held])


def test_records_swapped_fail(tmp_path):
    stepped = tune_record(tmp_path / "stepped.dat")
    held = tune_record(tmp_path / "held.dat", held=True)
    with pytest.raises(spectrum.WaveformError):
        code_step.main([held, stepped])


def test_missing_and_garbled_records_fail(tmp_path):
    held = tune_record(tmp_path / "held.dat", held=True)
    with pytest.raises(OSError):
        code_step.main([str(tmp_path / "absent.dat"), held])
    with pytest.raises(spectrum.WaveformError):
        code_step.main([os.path.join(CASES, "garbled.txt"), held])
    with pytest.raises(spectrum.WaveformError):
        code_step.main([held, os.path.join(CASES, "two_vectors.txt")])


def test_record_cut_short_fails(tmp_path):
    stepped = tune_record(tmp_path / "stepped.dat")
    data = np.loadtxt(stepped)
    np.savetxt(stepped, data[data[:, 0] < 66e-9], fmt="%.12e")
    with pytest.raises(spectrum.WaveformError):
        code_step.main([stepped, tune_record(tmp_path / "held.dat", held=True)])
