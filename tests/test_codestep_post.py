# ------------------------------------------------------------------------------
# test_codestep_post.py   known answers for the code-step comparison
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codestep_post  # noqa: E402
import spectrum       # noqa: E402

F0 = 13.0e9


def write(folder, name, start_code, f0=F0, end=24e-9, dead=False):
    name = codestep_post.RECORDS[name]
    time = np.arange(0, end + 0.5e-12, 1e-12)
    drain = np.zeros_like(time) if dead else 0.9 * np.sin(2 * math.pi * f0 * time)
    code = np.where(time < 4e-9, start_code, 7)
    bits = [1.2 * ((code >> bit) & 1) for bit in range(3)]
    np.savetxt(folder / name,
               np.column_stack((time, 0.6 + drain / 2, 0.6 - drain / 2, *bits, np.full_like(time, 1.2))))


def write_all(folder, shifts=(0.0, 0.0)):
    write(folder, "held", 7)
    write(folder, "from0", 0, F0 + shifts[0])
    write(folder, "from6", 6, F0 + shifts[1])


def test_shift_known_answer_both_signs(tmp_path, capsys):
    write_all(tmp_path, shifts=(3e6, -1.5e6))
    codestep_post.main([str(tmp_path)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(values["step_from0_w2_mhz"]) == pytest.approx(3.0, abs=0.01)
    assert float(values["step_from6_w1_mhz"]) == pytest.approx(-1.5, abs=0.01)
    assert float(values["step_max_mhz"]) == pytest.approx(3.0, abs=0.01)
    assert float(values["held_drift_mhz"]) == pytest.approx(0.0, abs=0.01)


def test_largest_shift_in_either_order(tmp_path, capsys):
    write_all(tmp_path, shifts=(-0.5e6, 2.5e6))
    codestep_post.main([str(tmp_path)])
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["step_max_mhz"]) == pytest.approx(2.5, abs=0.01)


def test_wrong_start_code_fails(tmp_path):
    write_all(tmp_path)
    write(tmp_path, "from6", 3)
    with pytest.raises(spectrum.WaveformError, match="expected 6"):
        codestep_post.measure(str(tmp_path))


def test_short_dead_and_missing_records_fail(tmp_path):
    write_all(tmp_path)
    write(tmp_path, "from0", 0, end=20e-9)
    with pytest.raises(spectrum.WaveformError, match="ends"):
        codestep_post.measure(str(tmp_path))
    write(tmp_path, "from0", 0, dead=True)
    with pytest.raises(spectrum.WaveformError, match="no oscillation"):
        codestep_post.measure(str(tmp_path))
    (tmp_path / "codestep_7").unlink()
    with pytest.raises(OSError):
        codestep_post.measure(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "codestep_6").write_text("0 1 2 3 4 5 6\n1e-12 lots 2 3 4 5 6\n")
    with pytest.raises(spectrum.WaveformError):
        codestep_post.measure(str(tmp_path))
