# ------------------------------------------------------------------------------
# test_pnoise_post.py   known answers for the Leeson estimate
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pnoise_post  # noqa: E402
import spectrum     # noqa: E402

BOLTZMANN = 1.380649e-23


def parallel_rlc(freq, resistance, inductance, capacitance, negative=0.0):
    omega = 2 * math.pi * freq
    admittance = 1 / resistance - negative + 1j * (omega * capacitance - 1 / (omega * inductance))
    return 1 / admittance


# ==============================================================================
# Leeson
# ==============================================================================
def test_leeson_known_answer():
    # 2kT/Ps = 8.0e-18 at 290 K and 1 mW, (f0/(2 Q df))^2 = 2.5e5
    value = pnoise_post.leeson_dbc_hz(1.0, 290.0, 1e-3, 10e9, 10.0, 1e6, 0.0)
    assert value == pytest.approx(10 * math.log10(2 * BOLTZMANN * 290 / 1e-3 * (1 + 500.0 ** 2)), abs=1e-9)
    assert value == pytest.approx(-116.99, abs=0.01)


def test_leeson_scales_with_noise_factor_q_and_flicker():
    base = pnoise_post.leeson_dbc_hz(1.0, 300.0, 1e-3, 14e9, 12.0, 1e6, 0.0)
    assert pnoise_post.leeson_dbc_hz(2.0, 300.0, 1e-3, 14e9, 12.0, 1e6, 0.0) - base == pytest.approx(3.01, abs=0.01)
    assert pnoise_post.leeson_dbc_hz(1.0, 300.0, 1e-3, 14e9, 24.0, 1e6, 0.0) - base == pytest.approx(-6.02, abs=0.01)
    assert pnoise_post.leeson_dbc_hz(1.0, 300.0, 1e-3, 14e9, 12.0, 1e6, 1e6) - base == pytest.approx(3.01, abs=0.01)


def test_leeson_refuses_a_negative_term():
    with pytest.raises(ValueError):
        pnoise_post.leeson_dbc_hz(1.0, 300.0, -1e-3, 14e9, 12.0, 1e6, 0.0)


def test_estimate_of_an_ideal_tank():
    # Noise at exactly 4kT/R gives F = 1, and Q = omega0 C R.
    resistance, inductance, capacitance, temp = 300.0, 0.25e-9, 0.5e-12, 300.0
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    noise = math.sqrt(4 * BOLTZMANN * temp / resistance)
    result = pnoise_post.estimate(3, f0, 2 * capacitance, 1 / resistance, noise, 1.0, -math.inf, temp)
    assert result["noise_factor"] == pytest.approx(1.0, rel=1e-9)
    assert result["l1m_dbc_hz"] == pytest.approx(result["l1m_white_dbc_hz"], abs=1e-9)
    assert result["loaded_q"] == pytest.approx(2 * math.pi * f0 * capacitance * resistance, rel=1e-9)
    assert result["signal_dbm"] == pytest.approx(10 * math.log10(1 / (2 * resistance) / 1e-3), abs=1e-9)
    assert result["l1m_dbc_hz"] - result["l1m_f0_dbc_hz"] == pytest.approx(6.02, abs=0.01)


# ==============================================================================
# Tank records
# ==============================================================================
def test_lower_root_of_a_pair_on_tank():
    freq = np.linspace(11e9, 17e9, 801)
    capacitance = 0.5e-12
    inductance = 1 / ((2 * math.pi * 14e9) ** 2 * capacitance)
    impedance = parallel_rlc(freq, 300.0, inductance, capacitance, negative=0.01)
    f0, slope = pnoise_post.lower_root(freq, impedance)
    assert f0 == pytest.approx(14e9, rel=1e-4)
    assert slope == pytest.approx(2 * capacitance, rel=1e-3)


def test_lower_root_takes_the_lower_of_two_modes():
    freq = np.linspace(9e9, 41e9, 3201)
    capacitance = 0.5e-12
    low = parallel_rlc(freq, 300.0, 1 / ((2 * math.pi * 13e9) ** 2 * capacitance), capacitance)
    high = parallel_rlc(freq, 300.0, 1 / ((2 * math.pi * 30e9) ** 2 * capacitance), capacitance)
    f0, _ = pnoise_post.lower_root(freq, low + high)
    assert f0 == pytest.approx(13e9, rel=2e-3)


def test_impedance_sign_of_the_probe(tmp_path):
    # Iprobe draws current out of dp, so v(dp) - v(dn) is the negative impedance.
    freq = np.linspace(11e9, 17e9, 201)
    capacitance = 0.5e-12
    impedance = parallel_rlc(freq, 300.0, 1 / ((2 * math.pi * 14e9) ** 2 * capacitance), capacitance)
    path = tmp_path / "ac"
    np.savetxt(path, np.column_stack((freq, -impedance.real, -impedance.imag)))
    read_freq, read = pnoise_post.read_impedance(str(path))
    assert np.allclose(read, impedance)
    f0, _ = pnoise_post.lower_root(read_freq, read)
    assert pnoise_post.loss_conductance(read_freq, read, f0) == pytest.approx(1 / 300.0, rel=1e-3)


def test_tank_without_loss_fails():
    freq = np.linspace(11e9, 17e9, 201)
    impedance = parallel_rlc(freq, 300.0, 0.25e-9, 0.5e-12, negative=0.01)
    with pytest.raises(spectrum.WaveformError):
        pnoise_post.loss_conductance(freq, impedance, 14e9)


def test_no_resonance_fails():
    freq = np.linspace(11e9, 17e9, 201)
    with pytest.raises(spectrum.WaveformError):
        pnoise_post.lower_root(freq, 1 / (1 / 300.0 + 1j * 2 * math.pi * freq * 1e-12))


def test_flicker_part_known_answer():
    # 1 Hz/sqrt(Hz) of frequency noise at 1 MHz is 1/(2e12) of phase noise
    assert pnoise_post.flicker_dbc_hz(1e10, 1e-10, 1e6) == pytest.approx(-123.01, abs=0.01)
    assert pnoise_post.flicker_dbc_hz(-2e10, 1e-10, 1e6) == pytest.approx(-123.01 + 6.02, abs=0.01)
    with pytest.raises(ValueError):
        pnoise_post.flicker_dbc_hz(1e10, 0.0, 1e6)


def test_flicker_part_adds_as_power():
    white_only = pnoise_post.estimate(3, 14e9, 1e-12, 1 / 300.0, 30e-12, 0.9, -math.inf, 300.0)
    equal = pnoise_post.estimate(3, 14e9, 1e-12, 1 / 300.0, 30e-12, 0.9, white_only["l1m_f0_dbc_hz"], 300.0)
    assert equal["l1m_dbc_hz"] - white_only["l1m_dbc_hz"] == pytest.approx(3.01, abs=0.01)


def test_flicker_corner_known_answer():
    freq = np.logspace(3, 10, 71)
    white = (0.8e-9) ** 2
    density = np.sqrt(white * (1 + 2e6 / freq))
    assert pnoise_post.flicker_corner(freq, density) == pytest.approx(2e6, rel=0.01)


# ==============================================================================
# Worst code and resistors
# ==============================================================================
def test_worst_code_in_both_orders():
    first = {"code": 0, "l1m_dbc_hz": -101.0}
    second = {"code": 7, "l1m_dbc_hz": -99.5}
    assert pnoise_post.worst_of([first, second])["code"] == 7
    assert pnoise_post.worst_of([second, first])["code"] == 7


def write_resistors(path, lines):
    path.write_text("resistor quantity value\n" + "".join(line + "\n" for line in lines))
    return str(path)


def resistor_lines(scale=1.0, temp=300.15):
    lines = []
    for name, ohm in (("rppd", 19427.0), ("rsil", 1929.5), ("rhigh", 32697.0)):
        lines.append(f"{name} re_ohm {ohm}")
        lines.append(f"{name} noise_v_rthz {scale * math.sqrt(4 * BOLTZMANN * temp * ohm)}")
    return lines


def test_resistor_ratios_known_answer(tmp_path):
    values = pnoise_post.read_resistors(write_resistors(tmp_path / "r.txt", resistor_lines()))
    ratios = pnoise_post.noise_ratios(values, 300.15)
    assert ratios == pytest.approx({"rppd": 1.0, "rsil": 1.0, "rhigh": 1.0}, rel=1e-6)


def test_silent_resistor_fails(tmp_path):
    values = pnoise_post.read_resistors(write_resistors(tmp_path / "r.txt", resistor_lines(scale=1e-3)))
    with pytest.raises(spectrum.WaveformError, match="thermal noise"):
        pnoise_post.noise_ratios(values, 300.15)


def test_missing_resistor_fails(tmp_path):
    values = pnoise_post.read_resistors(write_resistors(tmp_path / "r.txt", resistor_lines()[:4]))
    with pytest.raises(spectrum.WaveformError, match="rhigh"):
        pnoise_post.noise_ratios(values, 300.15)


def test_garbled_resistor_record_fails(tmp_path):
    with pytest.raises(spectrum.WaveformError):
        pnoise_post.read_resistors(write_resistors(tmp_path / "r.txt", ["rppd re_ohm twelve"]))
    headless = tmp_path / "headless.txt"
    headless.write_text("rppd re_ohm 1\n")
    with pytest.raises(spectrum.WaveformError):
        pnoise_post.read_resistors(str(headless))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(OSError):
        pnoise_post.measure(str(tmp_path), 27.0)


# ==============================================================================
# Whole run folder
# ==============================================================================
def write_run(folder, amplitude=0.9, noise_factor=4.0, temp=300.15, push_hz=3e6, tail=1e-10):
    resistance, capacitance, f0 = 300.0, 0.5e-12, 14e9
    inductance = 1 / ((2 * math.pi * f0) ** 2 * capacitance)
    freq = np.linspace(11e9, 17e9, 801)
    for code in pnoise_post.CODES:
        on = parallel_rlc(freq, resistance, inductance, capacitance, negative=0.01)
        off = parallel_rlc(freq, resistance, inductance, capacitance)
        for name, impedance in (("on", on), ("off", off)):
            np.savetxt(folder / f"pnoise_ac_{name}_{code}",
                       np.column_stack((freq, -impedance.real, -impedance.imag)))
        noise_freq = np.linspace(11e9, 17e9, 121)
        density = math.sqrt(noise_factor * 4 * BOLTZMANN * temp / resistance)
        np.savetxt(folder / f"pnoise_noise_{code}",
                   np.column_stack((noise_freq, np.full(121, density), np.full(121, 1e-9))))
        flicker_freq = np.logspace(3, 10, 71)
        np.savetxt(folder / f"pnoise_flicker_{code}",
                   np.column_stack((flicker_freq, tail * np.sqrt(1e6 / flicker_freq),
                                    0.8e-9 * np.sqrt(1 + 2e6 / flicker_freq))))
    time = np.arange(0, 16.5e-9 + 0.5e-12, 1e-12)
    pushed = (time > 4.5e-9) & (time <= 8.5e-9)
    drain = amplitude * np.sin(2 * math.pi * (f0 + push_hz * pushed) * time)
    bit01 = np.where((time <= 8.5e-9) | (time > 12.5e-9), 1.2, 0.0)
    bit2 = np.where(time > 12.5e-9, 1.2, 0.0)
    np.savetxt(folder / "pnoise_tran.dat",
               np.column_stack((time, 0.6 + drain / 2, 0.6 - drain / 2, bit01, bit01, bit2,
                                np.full_like(time, 1.2))))
    write_resistors(folder / "pnoise_resistors.txt", resistor_lines(temp=temp))
    return resistance, capacitance, f0


def test_run_folder_known_answer(tmp_path):
    resistance, capacitance, f0 = write_run(tmp_path)
    results, ratios = pnoise_post.measure(str(tmp_path), 27.0)
    assert [result["code"] for result in results] == list(pnoise_post.CODES)
    quality = 2 * math.pi * f0 * capacitance * resistance
    signal = 0.5 * 0.9 ** 2 / resistance
    white = 10 * math.log10(2 * 4.0 * BOLTZMANN * 300.15 / signal * (1 + (f0 / (2 * quality * 1e6)) ** 2))
    flicker = 10 * math.log10((3e6 / 0.3e-3 * 1e-10) ** 2 / 2e12)
    for result in results:
        assert result["loaded_q"] == pytest.approx(quality, rel=2e-3)
        assert result["noise_factor"] == pytest.approx(4.0, rel=1e-3)
        assert result["amplitude_v"] == pytest.approx(0.9, rel=1e-3)
        assert result["pushing_mhz_per_ma"] == pytest.approx(10.0, rel=1e-3)
        assert result["tail_noise_pa_rthz"] == pytest.approx(100.0, rel=1e-3)
        assert result["flicker_corner_mhz"] == pytest.approx(2.0, rel=0.02)
        assert result["l1m_white_dbc_hz"] == pytest.approx(white + 6.02, abs=0.05)
        assert result["l1m_flicker_dbc_hz"] == pytest.approx(flicker + 6.02, abs=0.05)
        total = 10 * math.log10(10 ** (white / 10) + 10 ** (flicker / 10))
        assert result["l1m_f0_dbc_hz"] == pytest.approx(total, abs=0.05)
        assert result["l1m_dbc_hz"] == pytest.approx(total + 6.02, abs=0.05)
    assert ratios["rppd"] == pytest.approx(1.0, rel=1e-6)


def test_pushing_sign_does_not_matter(tmp_path):
    write_run(tmp_path, push_hz=-3e6)
    results, _ = pnoise_post.measure(str(tmp_path), 27.0)
    assert results[1]["pushing_mhz_per_ma"] == pytest.approx(-10.0, rel=1e-3)
    assert results[1]["l1m_flicker_dbc_hz"] == pytest.approx(
        10 * math.log10((1e10 * 1e-10) ** 2 / 2e12) + 6.02, abs=0.05)


def test_run_folder_with_a_record_missing_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "pnoise_noise_3").unlink()
    with pytest.raises(OSError):
        pnoise_post.measure(str(tmp_path), 27.0)


def test_run_folder_with_a_dead_code_fails(tmp_path):
    write_run(tmp_path)
    data = np.loadtxt(tmp_path / "pnoise_tran.dat")
    late = data[:, 0] > 12.5e-9
    data[late, 1] = data[late, 2] = 0.6
    np.savetxt(tmp_path / "pnoise_tran.dat", data)
    with pytest.raises(spectrum.WaveformError, match="code 7"):
        pnoise_post.measure(str(tmp_path), 27.0)
