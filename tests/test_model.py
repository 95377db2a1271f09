# ------------------------------------------------------------------------------
# test_model.py   behavioural model equations and parameter records
# ------------------------------------------------------------------------------
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import blocks                               # noqa: E402
from model import siapush_model as vco                 # noqa: E402
from model.__main__ import check_point, overlaps      # noqa: E402
from model.siapush_model import ParameterError         # noqa: E402
import model_post                                      # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ==============================================================================
# Coupled tank
# ==============================================================================
def test_equal_tanks_fall_by_root_one_plus_k():
    w0 = 2 * math.pi * 17e9
    assert vco.coupled_root(w0, w0, 0.5) == pytest.approx(w0 / math.sqrt(1.5), rel=1e-12)


def test_unequal_tanks_by_hand_in_both_orders():
    # (1 - 0.25) x^2 - 5 x + 4 = 0, lower root x = (5 - sqrt(13)) / 1.5
    expected = math.sqrt((5 - math.sqrt(13)) / 1.5)
    assert vco.coupled_root(1.0, 2.0, 0.5) == pytest.approx(expected, rel=1e-12)
    assert vco.coupled_root(2.0, 1.0, 0.5) == pytest.approx(expected, rel=1e-12)


def test_matrix_root_matches_eigenvalue_with_capacitive_coupling():
    inductance = np.array([[300e-12, 190e-12], [190e-12, 540e-12]])
    for capacitance in (np.array([[0.6e-12, 0.05e-12], [0.02e-12, 0.3e-12]]),
                        np.array([[0.3e-12, 0.02e-12], [0.05e-12, 0.6e-12]])):
        squares, vectors = np.linalg.eig(np.linalg.inv(inductance @ capacitance))
        lower = np.argmin(squares.real)
        w, ratio = vco.tank_root(inductance, capacitance)
        assert w == pytest.approx(math.sqrt(squares[lower].real), rel=1e-9)
        assert ratio == pytest.approx(vectors[1, lower].real / vectors[0, lower].real, rel=1e-6)
        assert ratio > 0


def test_symmetric_matrix_root_is_the_quartic_with_capacitive_coupling():
    inductance = np.array([[300e-12, 190e-12], [190e-12, 540e-12]])
    capacitance = np.array([[0.6e-12, 0.03e-12], [0.03e-12, 0.3e-12]])
    w1 = 1 / math.sqrt(300e-12 * 0.6e-12)
    w2 = 1 / math.sqrt(540e-12 * 0.3e-12)
    k = 190e-12 / math.sqrt(300e-12 * 540e-12)
    kc = 0.03e-12 / math.sqrt(0.6e-12 * 0.3e-12)
    assert vco.tank_root(inductance, capacitance)[0] == pytest.approx(vco.coupled_root(w1, w2, k, kc),
                                                                      rel=1e-9)


def test_coupling_outside_unity_fails():
    with pytest.raises(ParameterError):
        vco.coupled_root(1.0, 1.0, 1.0)


# ==============================================================================
# Large-signal averages
# ==============================================================================
VOLTS = np.linspace(-2, 2, 401)


def test_constant_capacitance_is_kept():
    assert vco.describing_capacitance(VOLTS, np.full_like(VOLTS, 3e-13), 0.2, 0.9) == pytest.approx(3e-13)


def test_linear_capacitance_gives_its_value_at_the_bias():
    capacitance = 2e-13 + 1e-13 * VOLTS
    assert vco.describing_capacitance(VOLTS, capacitance, 0.3, 1.2) == pytest.approx(2.3e-13, rel=1e-9)


def test_quadratic_capacitance_weights_by_sine_squared():
    # C = v^2 under v = A cos gives A^2 / 4; a cosine weight would give 3 A^2 / 4
    assert vco.describing_capacitance(VOLTS, VOLTS ** 2, 0.0, 1.0) == pytest.approx(0.25, rel=1e-3)


def test_swing_outside_the_curve_fails():
    with pytest.raises(ParameterError):
        vco.describing_capacitance(VOLTS, VOLTS, 1.5, 1.0)


def test_harmonic_of_a_known_wave():
    theta = np.pi * (np.arange(12) + 0.5) / 12
    wave = 0.3 + 0.2 * np.cos(2 * theta + 0.4)
    assert vco.phasor(theta, wave, 2) == pytest.approx(0.2 * np.exp(0.4j), rel=1e-9)


def test_balance_swing_of_a_linear_current():
    # -I1 = 8 mA - 10 mS * ad against 2 ad G with G = 5 mS: ad = 0.4 V
    swings = [0.25, 0.35, 0.45, 0.55]
    currents = [-(8e-3 - 10e-3 * ad) for ad in swings]
    assert vco.balance_swing(swings, currents, 5e-3) == pytest.approx(0.4, rel=1e-9)


def test_balance_swing_without_loss_limit_fails():
    with pytest.raises(ParameterError):
        vco.balance_swing([0.2, 0.3], [-1e-3, -2e-3], 0.0)


def test_current_limited_peak():
    assert vco.current_limited_peak(6e-3, 200.0) == pytest.approx(2 / math.pi * 1.2)


# ==============================================================================
# Comparison with the transistors
# ==============================================================================
def test_worst_frequency_error_in_both_orders():
    model = {0: 28.0, 1: 27.0}
    for transistor in ({0: 28.28, 1: 27.1}, {0: 28.1, 1: 27.27}):
        errors, worst, code = model_post.frequency_errors(model, transistor)
        assert worst == pytest.approx(max(abs(e) for e in errors.values()))
        assert worst == pytest.approx(abs(100 * (model[code] - transistor[code]) / transistor[code]))
    errors, _, _ = model_post.frequency_errors({0: 27.5}, {0: 27.0})
    assert errors[0] == pytest.approx(100 * 0.5 / 27.0)


def test_worst_offset_error_in_both_orders():
    for model, transistor, code in (({0: 5.0, 1: -20.0}, {0: 1.0, 1: 2.0}, 1),
                                    ({0: -20.0, 1: 5.0}, {0: 2.0, 1: 1.0}, 0)):
        errors, worst, worst_code = model_post.offset_errors(model, transistor)
        assert (worst, worst_code) == (22.0, code)
        assert errors[code] == -22.0


def test_comparison_of_different_codes_fails():
    with pytest.raises(ValueError):
        model_post.frequency_errors({0: 28.0}, {1: 28.0})


def test_overlap_of_adjacent_codes():
    low = {code: 28.0 - 0.5 * code for code in range(8)}
    high = {code: 29.0 - 0.5 * code for code in range(8)}
    assert overlaps(low, high) == pytest.approx([500.0] * 7)


# ==============================================================================
# Points and parameter records
# ==============================================================================
def test_point_outside_range_stops():
    for code, vtune, corner in (("8", "0.4", "tt"), ("2.5", "0.4", "tt"), ("3", "-0.1", "tt"),
                                ("3", "1.25", "tt"), ("3", "0.4", "nokit"), ("x", "0.4", "tt")):
        with pytest.raises(ParameterError):
            check_point(code, vtune, corner)
    assert check_point("7", "1.08", "slow_cold")[:2] == (7, 1.08)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        blocks.read_parameters(str(tmp_path / "params.json"))


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError):
        blocks.read_parameters(os.path.join(CASES, "garbled.txt"))


def test_parameter_file_without_core_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corner": "tt", "sources": [], "tank": {}}))
    with pytest.raises(ParameterError):
        blocks.read_parameters(str(path))


def test_garbled_bench_rows_fail():
    with pytest.raises(ParameterError):
        blocks.parse_core("bias 0.9 0.9 -0.006\nvaractor 0.6 x 1 2 3\n")
    with pytest.raises(ParameterError):
        blocks.parse_tank("zprimary | 5E+08 | 1.9 | 0.9\n")
    with pytest.raises(ParameterError):
        blocks.parse_pair("phase 0.3 0.4 0.13 1e-3\n")


def fake_ngspice(folder, output):
    """An ngspice on PATH that prints output and exits 0."""
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + output + "EOF\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_deck_run_records_its_peak_memory(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "bias 0.9\nMaximum ngspice program size =  412.250 MB.\n"))
    monkeypatch.setattr(blocks, "peaks", [])
    assert blocks.run_deck("title\n.end\n", str(tmp_path), "model_tank").startswith("bias 0.9")
    assert blocks.peaks == [("model_tank", pytest.approx(412.25))]


@pytest.mark.parametrize("output", ["bias 0.9\n", "bias 0.9\nMaximum ngspice program size = many MB.\n"])
def test_deck_run_without_a_peak_memory_fails(tmp_path, monkeypatch, output):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, output))
    monkeypatch.setattr(blocks, "peaks", [])
    with pytest.raises(ParameterError, match="model_core"):
        blocks.run_deck("title\n.end\n", str(tmp_path), "model_core")


def test_pair_area_from_a_netlist():
    assert blocks.pair_area(os.path.join(CASES, "model_core.spice")) == pytest.approx(8.32)


def test_fitted_peak_of_known_drains():
    # DP = 0.4 cos + 0.05 cos 3, DN its negative: the difference peaks at 0.9 V at theta = 0
    positive = np.array([1.2, 0.4, 0.0, 0.0, 0.0, 0.05, 0.0, 0.0, 0.0])
    negative = np.array([1.2, -0.4, 0.0, 0.0, 0.0, -0.05, 0.0, 0.0, 0.0])
    assert model_post.fitted_peak(positive, negative) == pytest.approx(0.9, rel=1e-6)
    assert model_post.fitted_peak(negative, positive) == pytest.approx(0.9, rel=1e-6)
    common = positive.copy()
    common[3] = 0.1
    assert model_post.fitted_peak(common, negative + common - positive) == pytest.approx(0.9, rel=1e-6)


def test_varactor_rows_take_a_point_at_the_printed_end():
    w = 2 * math.pi * 13.75e9
    rows = []
    for vtune in (0.1, 1.2198):
        for u in (-0.5, 0.0, 0.5):
            # coupling 0.8 pF seen from GP, varactor 0.3 pF + 0.1 pF/V from VG1
            rows.append([vtune, u, 1e-3, w * (0.8e-12 + 0.3e-12 + 0.1e-12 * u), -w * 0.8e-12])
    params = {"varactor": np.array(rows), "fref": 13.75e9}
    coupling, volts, capacitance, _ = vco.varactor_curve(params, 1.22)
    assert coupling == pytest.approx(0.8e-12)
    assert capacitance == pytest.approx([0.25e-12, 0.3e-12, 0.35e-12])
    with pytest.raises(ParameterError):
        vco.varactor_curve(params, 1.25)


# ==============================================================================
# Driven correction
# ==============================================================================
def synthetic_params():
    """A coupled tank, a constant core and a linear varactor, all by hand."""
    freq = np.linspace(10e9, 20e9, 11)
    z_band = []
    for f in freq:
        w = 2 * math.pi * f
        own = 2e-3 + 1j * (w * 0.6e-12 - 1 / (w * 0.25e-9))
        mutual = 1j / (w * 1.0e-9)
        z_band.append(np.linalg.inv(np.array([[own, mutual], [mutual, own]])))
    core = np.array([[0.5e-3 + 1j * 1e-3, -4e-3 + 1j * 0.2e-3], [0.1e-3j, 0.1e-3 + 2e-3j]])
    rows = []
    w_ref = 2 * math.pi * 13.75e9
    for vtune in (0.1, 1.2198):
        for u in np.linspace(-1.5, 1.5, 13):
            rows.append([vtune, u, 1e-3, w_ref * (0.8e-12 + 0.3e-12 + 0.05e-12 * u), -w_ref * 0.8e-12])
    return {"band_hz": freq, "z_band": np.array(z_band), "vbv": 0.6, "fref": 13.75e9,
            "varactor": np.array(rows),
            "admittance": {(3, True): {"freq": freq, "y": np.array([core] * len(freq))}}}


def test_drive_that_the_model_predicts_leaves_no_change():
    params = synthetic_params()
    f, vd, ratio, lead = 13.2e9, 0.1, 1.2, -5.0
    volts = np.array([2 * vd, 2 * vd * ratio * np.exp(1j * math.radians(lead))])
    admittance = (np.linalg.inv(vco.interpolate_matrix(params["band_hz"], params["z_band"], f))
                  + vco.small_signal_core(params, 3, 0.6, f, vd * ratio))
    currents = admittance @ volts
    drive = {"f": f, "vd": vd, "ratio": ratio, "lead": lead, "i_drain": currents[0], "i_gate": currents[1]}
    assert np.abs(vco.drive_correction(params, 3, 0.6, drive)) == pytest.approx([0, 0], abs=1e-12)
    # one more milliampere into the drains reads as 1 mA over 2 vd on the drain port alone
    drive["i_drain"] += 1e-3
    change = vco.drive_correction(params, 3, 0.6, drive)
    assert change[0] == pytest.approx(1e-3 / (2 * vd))
    assert abs(change[1]) == pytest.approx(0, abs=1e-12)


def test_driven_solve_needs_two_runs_and_a_limited_swing():
    params = synthetic_params()
    first = {"f0_hz": 13.2e9, "amplitude_v": 0.2, "gate_ratio": 1.2}
    drive = {"f": 13.2e9, "vd": 0.1, "ratio": 1.2, "lead": 0.0, "i_drain": 0j, "i_gate": 0j}
    with pytest.raises(ParameterError, match="two drive runs"):
        vco.solve_driven(params, 3, 0.6, [drive], first)


def test_garbled_drive_rows_fail():
    good = "drive 3 1.3e10 0.42 1.3 -5 1e-4 -2e-4 3e-5 4e-5\nsteps = 2465\n"
    assert blocks.parse_drive(good)["i_drain"] == pytest.approx(1e-4 - 2e-4j)
    for output in ("drive 3 1.3e10 0.42 1.3 -5 1e-4 -2e-4 3e-5\nsteps = 2465\n",
                   "drive 3 1.3e10 0.42 1.3 -5 1e-4 -2e-4 3e-5 x\nsteps = 2465\n",
                   "drive 3 1.3e10 0.42 1.3 -5 1e-4 -2e-4 3e-5 4e-5\n", ""):
        with pytest.raises(ParameterError):
            blocks.parse_drive(output)
