#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pnoise_post.py   Leeson phase-noise estimate from the pnoise bench
# ------------------------------------------------------------------------------
"""Reads the records of benches/pnoise.sp and prints the Leeson estimate.

ngspice has no periodic noise analysis, so the figure is an estimate from
small-signal runs at the operating point, and says so in its output.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
from tune_post import WINDOW, crossing_frequency, window_end, window_of  # noqa: E402

BOLTZMANN      = 1.380649e-23
OFFSET_HZ      = 1e6
DOUBLING_DB    = 20.0 * math.log10(2.0)

# schedule of benches/pnoise.sp: the second window repeats code 3 with more tail
CODES          = (0, 3, 7)
WINDOWS        = (3, 3, 0, 7)
PUSHED         = 1
PUSH_A         = 0.3e-3
FIRST_END      = 4.5e-9
POINT_STEP     = 4e-9
VTUNE_V        = 0.6

# Thermal noise of a poly resistor must reach the noise analysis, or the
# estimate would leave out the bias resistors at the tank.
RESISTORS      = ("rppd", "rsil", "rhigh")
RESISTOR_RATIO = (0.8, 1.25)

# CS noise: white floor and the point that gives the flicker corner
WHITE_BAND_HZ  = (0.5e9, 2e9)
FLICKER_AT_HZ  = 100e3


# ==============================================================================
# Small-signal records
# ==============================================================================
def read_impedance(path):
    """Impedance across the drains. Iprobe draws its unit current out of dp and
    into dn, so the impedance is the negative of v(dp) - v(dn)."""
    freq, (real, imag) = read_columns(path, 2)
    return freq, -(real + 1j * imag)


def read_columns(path, count):
    """Columns of a single-scale wrdata file: the scale and count vectors."""
    wave = spectrum.read_wrdata(path)
    if len(wave.values) != count:
        raise spectrum.WaveformError(f"{path}: {len(wave.values)} vectors, expected {count}")
    if np.any(np.diff(wave.time) <= 0):
        raise spectrum.WaveformError(f"{path}: frequency does not rise")
    return wave.time, wave.values


def lower_root(freq, impedance):
    """Lowest frequency where the susceptance across the drains rises through zero,
    and the slope dB/domega there."""
    admittance = 1.0 / impedance
    susceptance = admittance.imag
    rising = np.where((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) == 0:
        raise spectrum.WaveformError("no parallel resonance in the sweep")
    i = rising[0]
    f0 = freq[i] - susceptance[i] * (freq[i + 1] - freq[i]) / (susceptance[i + 1] - susceptance[i])
    slope = (susceptance[i + 1] - susceptance[i]) / (2.0 * math.pi * (freq[i + 1] - freq[i]))
    return f0, slope


def loss_conductance(freq, impedance, f0):
    if not freq[0] <= f0 <= freq[-1]:
        raise spectrum.WaveformError(f"{f0:.4e} Hz lies outside the tail-off sweep")
    conductance = np.interp(f0, freq, (1.0 / impedance).real)
    if conductance <= 0:
        raise spectrum.WaveformError("tank with the tail off shows no loss")
    return float(conductance)


def flicker_corner(freq, density):
    """Corner where the 1/f part of the CS noise power equals its white floor."""
    band = (freq >= WHITE_BAND_HZ[0]) & (freq <= WHITE_BAND_HZ[1])
    if np.count_nonzero(band) < 2 or not freq[0] <= FLICKER_AT_HZ:
        raise spectrum.WaveformError("CS noise sweep misses the white band or the flicker point")
    white = float(np.median(density[band] ** 2))
    low = float(np.interp(math.log10(FLICKER_AT_HZ), np.log10(freq), density ** 2))
    if white <= 0:
        raise spectrum.WaveformError("CS noise has no white floor")
    return max(FLICKER_AT_HZ * (low / white - 1.0), 0.0)


def read_resistors(path):
    """Real part and noise density of each poly resistor, by name and quantity."""
    values = {}
    with open(path, encoding="ascii") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["resistor", "quantity", "value"]:
        raise spectrum.WaveformError(f"{path}: no header line")
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != 3:
            raise spectrum.WaveformError(f"{path}:{number}: expected three fields")
        try:
            values[(tokens[0], tokens[1])] = float(tokens[2])
        except ValueError:
            raise spectrum.WaveformError(f"{path}:{number}: not a number") from None
    return values


def noise_ratios(values, temp_k):
    """Noise power of each poly resistor against 4kT Re(Z)."""
    ratios = {}
    for name in RESISTORS:
        if (name, "re_ohm") not in values or (name, "noise_v_rthz") not in values:
            raise spectrum.WaveformError(f"no noise record of {name}")
        ratio = values[(name, "noise_v_rthz")] ** 2 / (4.0 * BOLTZMANN * temp_k * values[(name, "re_ohm")])
        if not RESISTOR_RATIO[0] <= ratio <= RESISTOR_RATIO[1]:
            raise spectrum.WaveformError(
                f"{name} gives {ratio:.3f} of its thermal noise in .noise, so the estimate would be wrong")
        ratios[name] = ratio
    return ratios


# ==============================================================================
# Leeson
# ==============================================================================
def leeson_dbc_hz(noise_factor, temp_k, signal_w, f0_hz, loaded_q, offset_hz, corner_hz):
    """L(offset) = 2FkT/Ps (1 + (f0/(2 Q offset))^2) (1 + fc/offset), in dBc/Hz."""
    if min(noise_factor, temp_k, signal_w, f0_hz, loaded_q, offset_hz) <= 0 or corner_hz < 0:
        raise ValueError("Leeson terms must be positive")
    floor = 2.0 * noise_factor * BOLTZMANN * temp_k / signal_w
    resonator = 1.0 + (f0_hz / (2.0 * loaded_q * offset_hz)) ** 2
    flicker = 1.0 + corner_hz / offset_hz
    return 10.0 * math.log10(floor * resonator * flicker)


def estimate(code, f0_hz, slope, conductance, noise_a_rthz, amplitude_v, flicker_db, temp_k):
    """Leeson terms of one code, with the tail's flicker noise added through
    the measured pushing, both carried to 2f0."""
    loaded_q = 2.0 * math.pi * f0_hz * slope / (2.0 * conductance)
    noise_factor = noise_a_rthz ** 2 / (4.0 * BOLTZMANN * temp_k * conductance)
    signal_w = 0.5 * amplitude_v ** 2 * conductance
    white = leeson_dbc_hz(noise_factor, temp_k, signal_w, f0_hz, loaded_q, OFFSET_HZ, 0.0)
    total = power_sum_db(white, flicker_db)
    return {"code": code, "f0_ghz": 1e-9 * f0_hz, "loaded_q": loaded_q,
            "loss_ohm": 1.0 / conductance, "noise_pa_rthz": 1e12 * noise_a_rthz,
            "noise_factor": noise_factor, "amplitude_v": amplitude_v,
            "signal_dbm": 10.0 * math.log10(signal_w / 1e-3),
            "l1m_white_dbc_hz": white + DOUBLING_DB, "l1m_flicker_dbc_hz": flicker_db + DOUBLING_DB,
            "l1m_f0_dbc_hz": total, "l1m_dbc_hz": total + DOUBLING_DB}


# ==============================================================================
# Records of one run
# ==============================================================================
def windows(path):
    """The f0 fit of the drains in each window of the transient."""
    wave = spectrum.read_wrdata(path)
    if len(wave.values) != 6:
        raise spectrum.WaveformError(f"{path}: {len(wave.values)} vectors, expected 6")
    dp, dn, b0, b1, b2, vdd = wave.values
    time = wave.time
    fits = []
    for index, expected in enumerate(WINDOWS):
        t_end = window_end(time, FIRST_END + index * POINT_STEP, f"window {index}")
        inside = window_of(time, t_end)
        level = float(np.mean(vdd[inside]))
        code = sum((1 << bit) for bit, vector in enumerate((b0, b1, b2))
                   if np.mean(vector[inside]) > level / 2)
        if code != expected:
            raise spectrum.WaveformError(f"window {index} holds code {code}, expected {expected}")
        drain = dp - dn
        guess = crossing_frequency(time[inside], drain[inside])
        if guess <= 0:
            raise spectrum.WaveformError(f"code {code} does not oscillate in window {index}")
        fits.append(spectrum.fit_harmonics(time, drain, guess, window=WINDOW, t_end=t_end))
    return fits


def pushing(fits):
    """df0/dI of the tail at code 3, in Hz/A, from the pushed window."""
    return (fits[PUSHED].f0_hz - fits[0].f0_hz) / PUSH_A


def flicker_dbc_hz(push_hz_per_a, current_a_rthz, offset_hz):
    """Phase noise of the frequency modulation by a low-frequency tail noise current."""
    if current_a_rthz <= 0 or offset_hz <= 0:
        raise ValueError("tail noise and offset must be positive")
    deviation = (push_hz_per_a * current_a_rthz) ** 2
    if deviation == 0:
        return -math.inf
    return 10.0 * math.log10(deviation / (2.0 * offset_hz ** 2))


def power_sum_db(*levels):
    return 10.0 * math.log10(sum(10.0 ** (level / 10.0) for level in levels if level > -math.inf))


def worst_of(results):
    """The code with the highest phase noise; the first code wins a tie."""
    if not results:
        raise ValueError("no code to pick from")
    return max(results, key=lambda result: result["l1m_dbc_hz"])


def measure(folder, temp_c):
    temp_k = temp_c + 273.15
    path = lambda name: os.path.join(folder, name)  # noqa: E731

    ratios = noise_ratios(read_resistors(path("pnoise_resistors.txt")), temp_k)

    fits = windows(path("pnoise_tran.dat"))
    amplitude = {code: fits[WINDOWS.index(code)].a1_v for code in CODES}
    push = pushing(fits)
    results = []
    for code in CODES:
        freq, impedance = read_impedance(path(f"pnoise_ac_on_{code}"))
        f0, slope = lower_root(freq, impedance)
        freq_off, impedance_off = read_impedance(path(f"pnoise_ac_off_{code}"))
        conductance = loss_conductance(freq_off, impedance_off, f0)
        f_off, slope_off = lower_root(freq_off, impedance_off)
        q_off = 2.0 * math.pi * f_off * slope_off / (2.0 * loss_conductance(freq_off, impedance_off, f_off))
        freq_noise, (inoise, _) = read_columns(path(f"pnoise_noise_{code}"), 2)
        if not freq_noise[0] <= f0 <= freq_noise[-1]:
            raise spectrum.WaveformError(f"code {code}: root outside the noise sweep")
        noise = float(np.interp(f0, freq_noise, inoise))
        freq_cs, (tail_noise, cs_noise) = read_columns(path(f"pnoise_flicker_{code}"), 2)
        if not freq_cs[0] <= OFFSET_HZ <= freq_cs[-1]:
            raise spectrum.WaveformError(f"code {code}: CS noise sweep misses the offset")
        tail = float(np.exp(np.interp(math.log(OFFSET_HZ), np.log(freq_cs), np.log(tail_noise))))
        flicker = flicker_dbc_hz(push, tail, OFFSET_HZ)
        result = estimate(code, f0, slope, conductance, noise, amplitude[code], flicker, temp_k)
        result["q_tail_off"] = q_off
        result["tail_noise_pa_rthz"] = 1e12 * tail
        result["flicker_corner_mhz"] = 1e-6 * flicker_corner(freq_cs, cs_noise)
        result["pushing_mhz_per_ma"] = 1e-9 * push
        results.append(result)
    return results, ratios


COLUMNS = (("code", "%4d"), ("f0_ghz", "%7.3f"), ("loaded_q", "%6.2f"), ("q_tail_off", "%6.2f"),
           ("loss_ohm", "%7.1f"), ("noise_pa_rthz", "%8.2f"), ("noise_factor", "%6.2f"),
           ("amplitude_v", "%6.3f"), ("signal_dbm", "%6.2f"), ("flicker_corner_mhz", "%7.1f"),
           ("tail_noise_pa_rthz", "%8.1f"), ("l1m_white_dbc_hz", "%8.2f"), ("l1m_flicker_dbc_hz", "%8.2f"),
           ("l1m_f0_dbc_hz", "%8.2f"), ("l1m_dbc_hz", "%8.2f"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the Leeson estimate of the pnoise bench.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: $SIGNOFF_DIR or here)")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    temp = args.temp
    if temp is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise ValueError("no temperature: give --temp or set SIGNOFF_TEMP")
        temp = float(os.environ["SIGNOFF_TEMP"])

    results, ratios = measure(args.folder, temp)
    print("estimate: Leeson, from .noise and AC at the operating point and the transient amplitude,"
          f" VTUNE = {VTUNE_V} V, offset 1 MHz")
    print("estimate: 2f0 figure = f0 figure + %.2f dB for the frequency doubling" % DOUBLING_DB)
    print("estimate: the tail's noise current at 1 MHz, referred from CS, times the pushing of code 3"
          " gives the flicker part, which adds to the white part")
    print("  ".join(name for name, _ in COLUMNS))
    for result in results:
        print("  ".join(form % result[name] for name, form in COLUMNS))

    worst = worst_of(results)
    for name in RESISTORS:
        print("%s_noise_ratio = %.4f" % (name, ratios[name]))
    print("pushing_mhz_per_ma = %.4f" % worst["pushing_mhz_per_ma"])
    print("worst_code = %d" % worst["code"])
    for name in ("loaded_q", "noise_factor", "amplitude_v", "signal_dbm", "flicker_corner_mhz",
                 "tail_noise_pa_rthz", "l1m_white_dbc_hz", "l1m_flicker_dbc_hz", "l1m_f0_dbc_hz",
                 "l1m_dbc_hz"):
        print("%s = %.4f" % (name, worst[name]))
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
