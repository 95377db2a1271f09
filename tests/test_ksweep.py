# ------------------------------------------------------------------------------
# test_ksweep.py   known answers for the k sweep post script
# ------------------------------------------------------------------------------
import cmath
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ksweep_post  # noqa: E402
import spectrum     # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F0    = 13.3e9


def uneven_time(t_stop, step=0.4e-12, seed=5):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(1.2 * t_stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]
    return np.append(time, t_stop)


def tone(time, phasor, harmonic, start):
    """Waveform of a phasor (a - jb) at harmonic h with the fundamental phase start."""
    angle = harmonic * (2 * math.pi * F0 * time + start)
    return phasor.real * np.cos(angle) - phasor.imag * np.sin(angle)


def record(start, cs_2f0, current_2f0, cm_2f0=0.05, rfout_2f0=0.2, seed=5):
    """Vectors of benches/ksweep.sp with 2f0 phasors given against the drain reference."""
    time = uneven_time(7e-9, seed=seed)
    drain = tone(time, 0.9 + 0j, 1, start)
    gate = tone(time, -1.3 + 0j, 1, start)
    common = tone(time, cm_2f0, 2, start)
    vectors = [0.6 + 0.5 * drain + common, 0.6 - 0.5 * drain + common,
               1.2 + 0.5 * gate, 1.2 - 0.5 * gate,
               0.5 + tone(time, cs_2f0, 2, start),
               tone(time, rfout_2f0, 2, start),
               1.0 + tone(time, -0.25 + 0j, 2, start),
               tone(time, current_2f0, 2, start)]
    return spectrum.Waveforms(time=time, values=vectors, names=list(ksweep_post.VECTORS))


def write_record(path, wave):
    columns = []
    for vector in wave.values:
        columns += [wave.time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def write_ac(path, impedance):
    frequency = np.linspace(24e9, 32e9, 33)
    np.savetxt(path, np.column_stack([frequency, np.full(33, impedance.real),
                                      np.full(33, impedance.imag)]), fmt="%.12e")


# ==============================================================================
# Phasors and match
# ==============================================================================
def test_phasors_known_answer():
    time = uneven_time(4e-9)
    value = 0.3 + tone(time, 0.4 * cmath.exp(0.7j), 1, 0.0) + tone(time, 0.1j, 2, 0.0)
    result = ksweep_post.phasors(time, value, F0)
    assert result[0].real == pytest.approx(0.3, abs=1e-4)
    assert abs(result[1]) == pytest.approx(0.4, rel=1e-3)
    assert abs(result[2]) == pytest.approx(0.1, rel=1e-3)

    # the window start sets the absolute phase, the harmonics keep their relation
    relative = result[2] / (result[1] / abs(result[1])) ** 2
    assert relative == pytest.approx(0.1j * cmath.exp(-1.4j), abs=1e-4)


def test_thevenin_known_answer_and_swapped_runs():
    source, load, emf = complex(21, -4), complex(20, -55), 0.1 + 0.02j
    current = emf / (source + load)
    assert ksweep_post.thevenin(current * load, current, emf) == pytest.approx(source)
    assert ksweep_post.thevenin(emf, current, current * load) == pytest.approx(-source)


def test_mismatch_known_answers():
    assert ksweep_post.mismatch_db(complex(20, -10), complex(20, 10)) == pytest.approx(0.0, abs=1e-12)
    assert ksweep_post.mismatch_db(complex(50, 0), complex(100, 0)) == pytest.approx(
        10 * math.log10(8 / 9))
    assert ksweep_post.mismatch_db(complex(20, -10), complex(20, -10)) == pytest.approx(
        10 * math.log10(0.8))
    with pytest.raises(ValueError):
        ksweep_post.mismatch_db(complex(-5, 0), complex(20, 0))


# ==============================================================================
# One point
# ==============================================================================
def test_point_known_answer():
    source, load, emf = complex(21, -4), complex(19, -60), 0.09 - 0.05j
    current = emf / (source + load)
    common = 0.06 * cmath.exp(-2.2j)
    loaded = record(0.3, current * load, current, cm_2f0=common)
    opened = record(1.9, emf, 0j, seed=8)
    figures = ksweep_post.measure_point(loaded, opened)
    assert figures["f2_ghz"] == pytest.approx(2 * F0 / 1e9, rel=1e-5)
    assert figures["gate_ratio"] == pytest.approx(1.3 / 0.9, rel=1e-3)
    assert figures["zcs_re_ohm"] == pytest.approx(21, abs=0.2)
    assert figures["zcs_im_ohm"] == pytest.approx(-4, abs=0.2)
    assert figures["zin_re_ohm"] == pytest.approx(19, abs=0.2)
    assert figures["zin_im_ohm"] == pytest.approx(-60, abs=0.2)
    assert figures["voc_mv"] == pytest.approx(1e3 * abs(emf), rel=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(0.2 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["drain_cm_mv"] == pytest.approx(60, rel=1e-3)
    assert figures["drain_cm_deg"] == pytest.approx(math.degrees(-2.2), abs=0.1)
    assert figures["mismatch_db"] == pytest.approx(
        ksweep_post.mismatch_db(source, load), abs=0.02)


def test_ac_impedance_read_at_the_fitted_frequency(tmp_path):
    write_ac(tmp_path / "zcs.dat", complex(16, 3))
    write_ac(tmp_path / "zin.dat", complex(22, -70))
    loaded = record(0.3, 0.05 + 0j, 0.001 + 0j)
    opened = record(1.1, 0.09 + 0j, 0j, seed=8)
    figures = ksweep_post.measure_point(loaded, opened, tmp_path / "zcs.dat", tmp_path / "zin.dat")
    assert figures["zcs_ac_re_ohm"] == pytest.approx(16)
    assert figures["zin_ac_im_ohm"] == pytest.approx(-70)
    assert figures["mismatch_ac_db"] == pytest.approx(
        ksweep_post.mismatch_db(complex(16, 3), complex(22, -70)))


def test_summary_picks_the_worst_in_both_orders():
    low = {"pout_dbm": -6.0, "f2_ghz": 25.1, "gate_ratio": 1.4, "drain_cm_mv": 80,
           "mismatch_db": -3.0, "vc_peak_v": 1.1}
    high = {"pout_dbm": -2.0, "f2_ghz": 30.4, "gate_ratio": 1.7, "drain_cm_mv": 40,
            "mismatch_db": -1.0, "vc_peak_v": 1.2}
    for results in ({"c7_low": low, "c0_high": high}, {"c7_low": high, "c0_high": low}):
        summary = ksweep_post.summarise(results)
        assert summary["pout_min_dbm"] == -6.0
        assert summary["f2_low_ghz"] == 25.1
        assert summary["f2_high_ghz"] == 30.4
        assert summary["drain_cm_max_mv"] == 80
        assert summary["mismatch_min_db"] == -3.0


# ==============================================================================
# Inputs that must fail
# ==============================================================================
def test_missing_records_fail(tmp_path):
    assert spectrum.run_script(lambda: ksweep_post.main([str(tmp_path)])) == 1


def test_garbled_records_fail(tmp_path):
    for point in ksweep_post.POINTS:
        for kind in ("loaded", "open"):
            shutil.copy(os.path.join(CASES, "garbled.txt"), tmp_path / f"ksweep_{point}_{kind}.dat")
    assert spectrum.run_script(lambda: ksweep_post.main([str(tmp_path)])) == 1


def test_garbled_ac_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled.txt"), tmp_path / "zcs.dat")
    with pytest.raises(spectrum.WaveformError):
        ksweep_post.read_ac(tmp_path / "zcs.dat")


def test_record_without_oscillation_fails():
    wave = record(0.3, 0.05 + 0j, 0.001 + 0j)
    wave.values[0] = np.full_like(wave.time, 0.6)
    wave.values[1] = np.full_like(wave.time, 0.6)
    with pytest.raises(spectrum.WaveformError):
        ksweep_post.record_phasors(wave)
