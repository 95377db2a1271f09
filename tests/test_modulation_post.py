# ------------------------------------------------------------------------------
# test_modulation_post.py   known answers for the FM demodulation
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import modulation_post  # noqa: E402
import spectrum         # noqa: E402
from synthetic import ragged_time  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

F0        = 13.52e9
PEAK_A    = 0.15e-3
START     = 4e-9
MOD_OMEGA = 2 * math.pi * modulation_post.MOD_HZ


def fm_record(path, pushing_hz_per_a, am_depth=0.0, code=3, current_scale=1.0, code_from=0.13e-9):
    """Drains whose frequency follows f0 + K I(t), with I the sine drawn from CS."""
    time = ragged_time(modulation_post.WINDOW[1], seed=5, smallest=0.5e-12, largest=1.5e-12)
    time = np.append(time, modulation_post.WINDOW[1])
    after = np.clip(time - START, 0.0, None)
    current = current_scale * PEAK_A * np.sin(MOD_OMEGA * after)
    phase = 2 * math.pi * F0 * time + 2 * math.pi * pushing_hz_per_a * PEAK_A * (1 - np.cos(MOD_OMEGA * after)) / MOD_OMEGA
    amplitude = 0.45 * (1 + am_depth * np.sin(MOD_OMEGA * after + 0.9))
    dp = 0.9 + amplitude * np.sin(phase) + 0.02 * np.sin(3 * phase)
    dn = 0.9 - amplitude * np.sin(phase) - 0.02 * np.sin(3 * phase)
    held = np.where(time >= code_from, code, 0)
    bits = [1.2 * ((held >> bit) & 1) for bit in range(3)]
    columns = []
    for vector in [dp, dn, current] + bits + [np.full_like(time, 1.2)]:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


@pytest.mark.parametrize("pushing", [-60e9, 45e9])
@pytest.mark.parametrize("am_depth", [0.0, 0.3])
def test_known_deviation_either_sign_with_and_without_am(tmp_path, capsys, pushing, am_depth):
    path = fm_record(tmp_path / "modulation.dat", pushing, am_depth)
    assert modulation_post.main([str(path)]) == 0
    figures = printed(capsys)
    assert float(figures["pushing_dynamic_mhz_per_ma"]) == pytest.approx(1e-9 * pushing, rel=0.01)
    assert float(figures["deviation_mhz"]) == pytest.approx(1e-6 * abs(pushing) * PEAK_A, rel=0.01)
    assert float(figures["modulation_ua"]) == pytest.approx(150.0, rel=0.001)
    assert abs(float(figures["modulation_phase_deg"])) < 2.0
    # the unmodulated third harmonic takes 0.04 V off every peak
    assert float(figures["am_depth_pct"]) == pytest.approx(100 * am_depth * 0.9 / 0.86, abs=0.5)
    assert float(figures["f0_ghz"]) == pytest.approx(13.52, abs=1e-3)
    assert float(figures["code_from_ns"]) == pytest.approx(0.13, abs=0.002)


def test_ratio_against_static_pushing(tmp_path, capsys):
    path = fm_record(tmp_path / "modulation.dat", -60e9)
    log = tmp_path / "post.log"
    log.write_text("pushing_code2_mhz_per_ma = -50.000\npushing_code3_mhz_per_ma = -30.000\n")
    assert modulation_post.main([str(path), "--static", str(log)]) == 0
    figures = printed(capsys)
    assert float(figures["pushing_static_mhz_per_ma"]) == pytest.approx(-30.0)
    assert float(figures["pushing_ratio_db"]) == pytest.approx(6.02, abs=0.1)


def test_static_pushing_of_opposite_sign_fails(tmp_path):
    path = fm_record(tmp_path / "modulation.dat", 60e9)
    log = tmp_path / "post.log"
    log.write_text("pushing_code3_mhz_per_ma = -60.000\n")
    with pytest.raises(spectrum.WaveformError):
        modulation_post.main([str(path), "--static", str(log)])


@pytest.mark.parametrize("text", ["", "pushing_code3_mhz_per_ma = nan\n", "pushing_code3_mhz_per_ma = x\n",
                                  "pushing_code3_mhz_per_ma = 1\npushing_code3_mhz_per_ma = 2\n"])
def test_static_pushing_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(spectrum.WaveformError):
        modulation_post.static_pushing(str(log))


def test_wrong_code_fails(tmp_path):
    path = fm_record(tmp_path / "modulation.dat", -60e9, code=7)
    with pytest.raises(spectrum.WaveformError):
        modulation_post.main([str(path)])


def test_code_reached_inside_the_window_fails(tmp_path):
    path = fm_record(tmp_path / "modulation.dat", -60e9, code_from=20e-9)
    with pytest.raises(spectrum.WaveformError):
        modulation_post.main([str(path)])


def test_record_without_modulation_fails(tmp_path):
    path = fm_record(tmp_path / "modulation.dat", -60e9, current_scale=0.0)
    with pytest.raises(spectrum.WaveformError):
        modulation_post.main([str(path)])


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(OSError):
        modulation_post.main([str(tmp_path / "absent.dat")])
    with pytest.raises(spectrum.WaveformError):
        modulation_post.main([os.path.join(CASES, "garbled.txt")])
    with pytest.raises(spectrum.WaveformError):
        modulation_post.main([os.path.join(CASES, "two_vectors.txt")])


def test_record_cut_short_fails(tmp_path):
    path = fm_record(tmp_path / "modulation.dat", -60e9)
    data = np.loadtxt(path)
    np.savetxt(path, data[data[:, 0] < 40e-9], fmt="%.12e")
    with pytest.raises(spectrum.WaveformError):
        modulation_post.main([str(path)])
