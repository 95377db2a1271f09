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
# Tail noise sources
# ==============================================================================
CELLS = """* cells of a run
.subckt vco_core VDD VSS DP DN GP GN CS VTUNE IREF VBV NC
X1 DP GP CS VSS sg13_lv_nmos w=2u l=0.13u m=32
X2 CS GN DN VSS sg13_lv_nmos w=2u l=0.13u m=32
X3 IREF IREF VSS VSS sg13_lv_nmos w=8u l=1.04u m=1
X4 IREF NF VSS rhigh w=0.5u l=200u m=1 b=0
X5 tx NF VSS VSS sg13_lv_nmos w=8u l=1.04u m=64
X6 CS NC tx VSS sg13_lv_nmos w=2u l=0.13u m=64
X7 tx g2 td2 VSS sg13_lv_nmos w=2u l=0.13u m=21
X8 NF VSS cap_cmim w=35u l=35u m=8
X9 VG1 VBV VSS rppd w=1u l=7.5u m=1 b=0
.ends
.subckt core_control VDD VSS VTUNE IREF EN
XMBN PB IREF VSS VSS sg13_lv_nmos w=24u l=1.04u ng=3 m=1
.ends
"""

# output noise power of each device, and the source it belongs to
DEVICES = {"n.xcore.x1.nsg13_lv_nmos": ("pair", 4.0), "n.xcore.x2.nsg13_lv_nmos": ("pair", 4.0),
           "n.xcore.x3.nsg13_lv_nmos": ("reference", 0.25), "n.xcore.x4.nr1": ("filter", 1.0),
           "n.xcore.x5.nsg13_lv_nmos": ("mirror", 0.5), "n.xcore.x6.nsg13_lv_nmos": ("mirror", 0.25),
           "n.xcore.x7.nsg13_lv_nmos": ("mirror", 0.25), "n.xctl.xmbn.nsg13_lv_nmos": ("feed", 0.5),
           "n.xcore.x9.nr1": ("other", 0.125), "riref": ("reference", 0.125)}
SOURCE_TOTAL = sum(power for _, power in DEVICES.values())


def write_sources(path, scale=1e-20, tail_power=1e-20, drop=None):
    lines = ["frequency = 1.000000e+06", f"inoise_spectrum = {tail_power:e}",
             f"onoise_spectrum = {SOURCE_TOTAL * scale:e}"]
    for device, (_, power) in DEVICES.items():
        if device == drop:
            continue
        lines.append(f"onoise_{device} = {power * scale:e}")
        lines.append(f"onoise_{device}_flicker = 0.000000e+00")
        lines.append(f"onoise_{device}_flicker = {0.75 * power * scale:e}")
        lines.append(f"onoise_{device}_body thermal noise = {0.25 * power * scale:e}")
    path.write_text("\n".join(lines) + "\n")


def test_sources_known_answer(tmp_path):
    write_sources(tmp_path / "s")
    tail, fractions = pnoise_post.source_shares(str(tmp_path / "s"), CELLS)
    assert tail == pytest.approx(1e-20)
    expected = {}
    for source, power in DEVICES.values():
        expected[source] = expected.get(source, 0.0) + power / SOURCE_TOTAL
    for source in pnoise_post.SOURCES:
        assert fractions[source] == pytest.approx(expected.get(source, 0.0), rel=1e-6)
    assert fractions["pair"] == pytest.approx(8.0 / 7.0 / SOURCE_TOTAL * 7.0, rel=1e-6)


def test_filter_resistor_in_segments(tmp_path):
    cells = CELLS.replace("X4 IREF NF VSS rhigh w=0.5u l=200u m=1 b=0",
                          "X4 IREF n1 VSS rhigh w=0.5u l=100u m=1 b=0\n"
                          "X10 n1 NF VSS rhigh w=0.5u l=100u m=1 b=0\n"
                          "X11 n1 n2 VSS rhigh w=0.5u l=10u m=1 b=0")
    core = pnoise_post.subcircuit_instances(cells, "vco_core")
    assert pnoise_post.filter_resistors(core) == {"x4", "x10", "x11"}
    assert pnoise_post.filter_resistors(pnoise_post.subcircuit_instances(CELLS, "vco_core")) == {"x4", "x9"} - {"x9"}
    lone = pnoise_post.subcircuit_instances(CELLS.replace("X4 IREF NF", "X4 IREF n3"), "vco_core")
    assert pnoise_post.filter_resistors(lone) == set()


def test_missing_filter_resistor_fails(tmp_path):
    write_sources(tmp_path / "s")
    with pytest.raises(spectrum.WaveformError, match="filter resistor"):
        pnoise_post.source_shares(str(tmp_path / "s"), CELLS.replace("X4 IREF NF", "X4 IREF n3"))


def test_pair_found_with_drain_and_source_swapped():
    core = pnoise_post.subcircuit_instances(CELLS, "vco_core")
    assert pnoise_post.core_source(core["x1"]) == "pair"
    assert pnoise_post.core_source(core["x2"]) == "pair"
    assert pnoise_post.core_source(core["x6"]) == "mirror"
    assert pnoise_post.core_source(core["x9"]) == "other"


def test_sources_that_do_not_add_up_fail(tmp_path):
    write_sources(tmp_path / "s", drop="n.xcore.x1.nsg13_lv_nmos")
    with pytest.raises(spectrum.WaveformError, match="add up"):
        pnoise_post.source_shares(str(tmp_path / "s"), CELLS)


def test_missing_pair_fails(tmp_path):
    write_sources(tmp_path / "s")
    cells = CELLS.replace("X1 DP GP CS", "X1 DP GP CSX").replace("X2 CS GN DN", "X2 CSX GN DN")
    with pytest.raises(spectrum.WaveformError, match="pair"):
        pnoise_post.source_shares(str(tmp_path / "s"), cells)


def test_unknown_core_instance_fails(tmp_path):
    write_sources(tmp_path / "s")
    with pytest.raises(spectrum.WaveformError, match="not an instance"):
        pnoise_post.source_shares(str(tmp_path / "s"), CELLS.replace("X5 tx NF", "X15 tx NF"))


def test_garbled_source_listing_fails(tmp_path):
    (tmp_path / "s").write_text("onoise_spectrum = lots\n")
    with pytest.raises(spectrum.WaveformError):
        pnoise_post.source_shares(str(tmp_path / "s"), CELLS)


def test_iref_tolerance_known_answer():
    # -100 dBc/Hz at 2f0 rises by 1 dB with 10^-10 * 0.2589 more, which is a
    # quarter of that at f0, and (K i)^2 / (2 fm^2) of it is tail noise
    added_f0 = 1e-10 * (10 ** 0.1 - 1) / 10 ** (pnoise_post.DOUBLING_DB / 10)
    tail = math.sqrt(added_f0 * 2e12) / 1e10
    assert pnoise_post.iref_tolerance(-100.0, 1e10, 1.0, 1e6) == pytest.approx(tail, rel=1e-9)
    assert pnoise_post.iref_tolerance(-100.0, -1e10, 0.5, 1e6) == pytest.approx(2 * tail, rel=1e-9)
    assert pnoise_post.iref_tolerance(-103.0, 1e10, 1.0, 1e6) == pytest.approx(tail / 10 ** (3 / 20), rel=1e-9)


def test_figure_of_merit_known_answer():
    assert pnoise_post.figure_of_merit(-100.0, 28e9, 10e-3) == pytest.approx(
        -100.0 - 20 * math.log10(28e3) + 10.0, abs=1e-9)
    with pytest.raises(ValueError):
        pnoise_post.figure_of_merit(-100.0, 28e9, 0.0)


def test_gains_known_answer_and_garbled(tmp_path):
    (tmp_path / "g").write_text("push 20\niref 15\n")
    assert pnoise_post.read_gains(str(tmp_path / "g")) == pytest.approx(0.75)
    (tmp_path / "g").write_text("push 20\n")
    with pytest.raises(spectrum.WaveformError, match="both"):
        pnoise_post.read_gains(str(tmp_path / "g"))
    (tmp_path / "g").write_text("push twenty\niref 15\n")
    with pytest.raises(spectrum.WaveformError):
        pnoise_post.read_gains(str(tmp_path / "g"))


# ==============================================================================
# Whole run folder
# ==============================================================================
def push_of(code):
    """Pushing of each code in the synthetic run, Hz/A: unequal, both signs."""
    return (3.2e6 - 1e6 * code) / 0.3e-3


def write_run(folder, amplitude=0.9, noise_factor=4.0, temp=300.15, tail=1e-10, power=12e-3, dead=None):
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
        time = np.arange(0, 6.2e-9 + 0.5e-12, 1e-12)
        pushed = time > 3.2e-9
        drain = amplitude * np.sin(2 * math.pi * (f0 + push_of(code) * 0.3e-3 * pushed) * time)
        if code == dead:
            drain = np.zeros_like(time)
        bits = [np.full_like(time, 1.2 * ((code >> bit) & 1)) for bit in range(3)]
        np.savetxt(folder / f"pnoise_tran_{code}",
                   np.column_stack((time, 0.6 + drain / 2, 0.6 - drain / 2, *bits,
                                    np.full_like(time, 1.2), np.full_like(time, -power / 1.2))))
        write_sources(folder / f"pnoise_sources_{code}", tail_power=tail ** 2)
        (folder / f"pnoise_iref_{code}").write_text("push 20\niref 10\n")
    (folder / "cells.spice").write_text(CELLS)
    write_resistors(folder / "pnoise_resistors.txt", resistor_lines(temp=temp))
    return resistance, capacitance, f0


def test_run_folder_known_answer(tmp_path):
    resistance, capacitance, f0 = write_run(tmp_path)
    results, ratios = pnoise_post.measure(str(tmp_path), 27.0)
    assert [result["code"] for result in results] == list(pnoise_post.CODES)
    quality = 2 * math.pi * f0 * capacitance * resistance
    signal = 0.5 * 0.9 ** 2 / resistance
    white = 10 * math.log10(2 * 4.0 * BOLTZMANN * 300.15 / signal * (1 + (f0 / (2 * quality * 1e6)) ** 2))
    for result in results:
        push = push_of(result["code"])
        flicker = 10 * math.log10((push * 1e-10) ** 2 / 2e12)
        assert result["loaded_q"] == pytest.approx(quality, rel=2e-3)
        assert result["noise_factor"] == pytest.approx(4.0, rel=1e-3)
        assert result["amplitude_v"] == pytest.approx(0.9, rel=1e-3)
        assert result["pushing_mhz_per_ma"] == pytest.approx(1e-9 * push, rel=1e-3)
        assert result["tail_noise_pa_rthz"] == pytest.approx(100.0, rel=1e-3)
        assert result["power_mw"] == pytest.approx(12.0, rel=1e-6)
        assert result["iref_gain"] == pytest.approx(0.5)
        total = 10 * math.log10(10 ** (white / 10) + 10 ** (flicker / 10))
        assert result["l1m_dbc_hz"] == pytest.approx(total + 6.02, abs=0.05)
        assert result["fom_dbc_hz"] == pytest.approx(
            total + 6.02 - 20 * math.log10(2 * f0 / 1e6) + 10 * math.log10(12.0), abs=0.05)
    assert ratios["rppd"] == pytest.approx(1.0, rel=1e-6)


def test_worst_code_has_the_largest_pushing(tmp_path):
    write_run(tmp_path)
    results, _ = pnoise_post.measure(str(tmp_path), 27.0)
    # pushing runs from +10.7 to -12.7 MHz/mA, so code 7 is the worst and code 3 the best
    assert pnoise_post.worst_of(results)["code"] == 7
    assert min(results, key=lambda r: r["l1m_dbc_hz"])["code"] == 3


def test_source_table_adds_up_to_the_tail_part(tmp_path):
    write_run(tmp_path)
    results, _ = pnoise_post.measure(str(tmp_path), 27.0)
    worst = pnoise_post.worst_of(results)
    rows = pnoise_post.source_table(worst)
    total = 10 * math.log10(sum(10 ** (level / 10) for _, _, _, level in rows))
    assert total == pytest.approx(worst["l1m_flicker_dbc_hz"], abs=0.01)


def test_run_folder_with_a_record_missing_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "pnoise_noise_3").unlink()
    with pytest.raises(OSError):
        pnoise_post.measure(str(tmp_path), 27.0)


def test_run_folder_without_cells_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(OSError):
        pnoise_post.measure(str(tmp_path), 27.0)


def test_run_folder_with_a_dead_code_fails(tmp_path):
    write_run(tmp_path, dead=5)
    with pytest.raises(spectrum.WaveformError, match="code 5"):
        pnoise_post.measure(str(tmp_path), 27.0)


def test_window_with_the_wrong_code_fails(tmp_path):
    write_run(tmp_path)
    data = np.loadtxt(tmp_path / "pnoise_tran_6")
    data[:, 3] = 1.2
    np.savetxt(tmp_path / "pnoise_tran_6", data)
    with pytest.raises(spectrum.WaveformError, match="expected 6"):
        pnoise_post.measure(str(tmp_path), 27.0)
