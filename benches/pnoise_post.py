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
from tune_post import crossing_frequency, window_end  # noqa: E402

BOLTZMANN      = 1.380649e-23
OFFSET_HZ      = 1e6
DOUBLING_DB    = 20.0 * math.log10(2.0)

# schedule of benches/pnoise.sp: one transient a code, the second window with
# 0.3 mA more tail current
CODES          = tuple(range(8))
PUSH_A         = 0.3e-3
BASE_WINDOW    = (1.2e-9, 3.2e-9)
PUSHED_WINDOW  = (4.2e-9, 6.2e-9)
VTUNE_V        = 0.6

# Thermal noise of a poly resistor must reach the noise analysis, or the
# estimate would leave out the bias resistors at the tank.
RESISTORS      = ("rppd", "rsil", "rhigh")
RESISTOR_RATIO = (0.8, 1.25)

# CS noise: white floor and the point that gives the flicker corner
WHITE_BAND_HZ  = (0.5e9, 2e9)
FLICKER_AT_HZ  = 100e3

# The tail's noise sources, and the share of each at 2f0, 1 MHz, tt that the
# phase-noise budget allows (dBc/Hz).
SOURCES        = ("reference", "filter", "feed", "mirror", "pair", "other")
SOURCE_TITLES  = {"reference": "reference diode and IREF, through the filter",
                  "filter":    "filter resistor",
                  "feed":      "cascode bias feed",
                  "mirror":    "mirror, segments and cascode",
                  "pair":      "pair",
                  "other":     "other devices"}
BUDGET_DBC_HZ  = {"reference": -110.0, "filter": -108.0, "feed": -108.0, "mirror": -101.5,
                  "pair": -102.0, "tail": -97.6}
SHARE_SUM_TOL  = 0.02
DEGRADE_DB     = 1.0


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
def code_of(wave, window):
    """The band code that the bit levels hold over a window."""
    _, _, b0, b1, b2, vdd, _ = wave.values
    inside = (wave.time >= window[0]) & (wave.time <= window[1])
    level = float(np.mean(vdd[inside]))
    return sum((1 << bit) for bit, vector in enumerate((b0, b1, b2)) if np.mean(vector[inside]) > level / 2)


def transient(path, code):
    """f0 fits of the base and pushed windows, and the mean supply power of the base window."""
    wave = spectrum.read_wrdata(path)
    if len(wave.values) != 7:
        raise spectrum.WaveformError(f"{path}: {len(wave.values)} vectors, expected 7")
    dp, dn, _, _, _, vdd, idd = wave.values
    drain = dp - dn
    fits = []
    for window in (BASE_WINDOW, PUSHED_WINDOW):
        held = code_of(wave, window)
        if held != code:
            raise spectrum.WaveformError(f"{path}: window holds code {held}, expected {code}")
        t_end = window_end(wave.time, window[1], f"the window of code {code}")
        inside = (wave.time >= window[0]) & (wave.time <= t_end)
        guess = crossing_frequency(wave.time[inside], drain[inside])
        if guess <= 0:
            raise spectrum.WaveformError(f"code {code} does not oscillate in {path}")
        fits.append(spectrum.fit_harmonics(wave.time, drain, guess, window=window[1] - window[0], t_end=t_end))
    inside = (wave.time >= BASE_WINDOW[0]) & (wave.time <= BASE_WINDOW[1])
    power = -float(np.mean(vdd[inside] * idd[inside]))
    if not power > 0:
        raise spectrum.WaveformError(f"{path}: the supply delivers no power")
    return fits, power


def pushing(fits):
    """df0/dI of the tail, in Hz/A, from the pushed window."""
    return (fits[1].f0_hz - fits[0].f0_hz) / PUSH_A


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


def read_noise_list(path):
    """Every 'name = value' line of an ngspice 'print all' listing."""
    values = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if " = " not in line:
                continue
            name, _, value = line.strip().rpartition(" = ")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise spectrum.WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    return values


def device_powers(values):
    """Output noise power of each device: the onoise names that no other name extends."""
    names = [name for name in values
             if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")]
    totals = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        totals[name[len("onoise_"):]] = values[name]
    return totals


def subcircuit_instances(text, name):
    """Instance name to terminal nets of one .subckt in a SPICE text, lower case."""
    instances = {}
    inside = False
    logical = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            logical.append(line)
    for line in logical:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == name
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if inside and tokens[0][0] in "xmrc":
            nodes = [token for token in tokens[1:] if "=" not in token]
            instances[tokens[0]] = {"model": nodes[-1], "nets": nodes[:-1]}
    if not instances:
        raise spectrum.WaveformError(f"no instances of {name} in the cells of the run")
    return instances


RESISTOR_MODELS = ("rhigh", "rppd", "rsil")


def filter_resistors(core):
    """The resistors of the core that form the path from IREF to NF, in one piece or in
    segments joined end to end."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    resistors = {name: inst["nets"][:2] for name, inst in core.items()
                 if inst["model"] in RESISTOR_MODELS and len(inst["nets"]) >= 2}
    for first, second in resistors.values():
        parent[find(first)] = find(second)
    if "iref" not in parent or "nf" not in parent or find("iref") != find("nf"):
        return set()
    return {name for name, (first, _) in resistors.items() if find(first) == find("iref")}


def core_source(instance, filter_names=frozenset(), name=None):
    """Which tail noise source a device of the core is, from its model and nets."""
    model, nets = instance["model"], instance["nets"]
    if model.startswith("sg13_") and len(nets) >= 3:
        drain, gate, source = nets[:3]
        ends = {drain, source}
        if ends in ({"cs", "dp"}, {"cs", "dn"}):
            return "pair"
        if gate == "iref" and "iref" in ends:
            return "reference"
        if gate == "nf" or (gate == "nc" and "cs" in ends) or ("tx" in ends and any(n.startswith("td") for n in ends)):
            return "mirror"
    if name in filter_names:
        return "filter"
    return "other"


def source_of(device, core, filter_names=frozenset()):
    """Tail noise source of a device named as in the noise listing (n.xcore.x3.nsg13_lv_nmos)."""
    path = device.split(".")
    if len(path) == 1:
        return "reference" if path[0] == "riref" else "other"
    top = path[1]
    if top == "xcore":
        if len(path) < 3 or path[2] not in core:
            raise spectrum.WaveformError(f"noise source {device} is not an instance of the core")
        return core_source(core[path[2]], filter_names, path[2])
    if top == "xctl":
        return "feed"
    return "other"


def source_shares(path, cells_text):
    """Tail noise power at 1 MHz and the fraction of it from each source."""
    values = read_noise_list(path)
    if "onoise_spectrum" not in values or "inoise_spectrum" not in values:
        raise spectrum.WaveformError(f"{path}: no noise totals")
    total = values["onoise_spectrum"]
    devices = device_powers(values)
    if total <= 0 or not devices:
        raise spectrum.WaveformError(f"{path}: no device noise listed")
    if abs(sum(devices.values()) / total - 1.0) > SHARE_SUM_TOL:
        raise spectrum.WaveformError(f"{path}: the devices' noise does not add up to the total")
    core = subcircuit_instances(cells_text, "vco_core")
    filter_names = filter_resistors(core)
    fractions = dict.fromkeys(SOURCES, 0.0)
    for device, power in devices.items():
        fractions[source_of(device, core, filter_names)] += power / total
    for source in ("reference", "filter", "mirror", "pair"):
        if fractions[source] <= 0:
            raise spectrum.WaveformError(f"{path}: no noise from the {SOURCE_TITLES[source]}")
    return values["inoise_spectrum"], fractions


def read_gains(path):
    """|v(cs)| at 1 MHz for a unit current into the tail (push) and into IREF (iref)."""
    gains = {}
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if len(tokens) != 2 or tokens[0] not in ("push", "iref"):
                raise spectrum.WaveformError(f"{path}:{number}: expected 'push' or 'iref' and a value")
            try:
                gains[tokens[0]] = float(tokens[1])
            except ValueError:
                raise spectrum.WaveformError(f"{path}:{number}: not a number") from None
    if set(gains) != {"push", "iref"} or gains["push"] <= 0:
        raise spectrum.WaveformError(f"{path}: needs both gains")
    return gains["iref"] / gains["push"]


def iref_tolerance(total_dbc_hz, push_hz_per_a, current_gain, offset_hz, degrade_db=DEGRADE_DB):
    """IREF noise density (A/rtHz) that raises the 2f0 estimate by degrade_db."""
    if current_gain <= 0 or push_hz_per_a == 0:
        raise ValueError("IREF gain and pushing must be non-zero")
    added = 10.0 ** (total_dbc_hz / 10.0) * (10.0 ** (degrade_db / 10.0) - 1.0)
    added_f0 = added / 10.0 ** (DOUBLING_DB / 10.0)
    tail = math.sqrt(added_f0 * 2.0 * offset_hz ** 2) / abs(push_hz_per_a)
    return tail / current_gain


def figure_of_merit(l1m_dbc_hz, f2_hz, power_w, offset_hz=OFFSET_HZ):
    """PN - 20 log(f/offset) + 10 log(P/1 mW), at the output frequency."""
    if f2_hz <= 0 or power_w <= 0:
        raise ValueError("frequency and power must be positive")
    return l1m_dbc_hz - 20.0 * math.log10(f2_hz / offset_hz) + 10.0 * math.log10(power_w / 1e-3)


def measure(folder, temp_c):
    temp_k = temp_c + 273.15
    path = lambda name: os.path.join(folder, name)  # noqa: E731

    ratios = noise_ratios(read_resistors(path("pnoise_resistors.txt")), temp_k)
    with open(path("cells.spice"), encoding="ascii", errors="replace") as handle:
        cells_text = handle.read()

    results = []
    for code in CODES:
        fits, power = transient(path(f"pnoise_tran_{code}"), code)
        push = pushing(fits)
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
        result = estimate(code, f0, slope, conductance, noise, fits[0].a1_v, flicker, temp_k)
        tail_power, fractions = source_shares(path(f"pnoise_sources_{code}"), cells_text)
        result.update(q_tail_off=q_off, tail_noise_pa_rthz=1e12 * tail,
                      flicker_corner_mhz=1e-6 * flicker_corner(freq_cs, cs_noise),
                      pushing_mhz_per_ma=1e-9 * push, power_mw=1e3 * power,
                      fom_dbc_hz=figure_of_merit(result["l1m_dbc_hz"], 2.0 * fits[0].f0_hz, power),
                      shares=fractions, share_tail_pa_rthz=1e12 * math.sqrt(tail_power),
                      iref_gain=read_gains(path(f"pnoise_iref_{code}")))
        result["iref_noise_1db_pa_rthz"] = 1e12 * iref_tolerance(
            result["l1m_dbc_hz"], push, result["iref_gain"], OFFSET_HZ)
        results.append(result)
    return results, ratios


def source_table(result):
    """Each source's noise current at 1 MHz and its phase noise at 2f0 through the code's pushing."""
    push = result["pushing_mhz_per_ma"] * 1e9
    tail = result["share_tail_pa_rthz"] * 1e-12
    rows = []
    for source in SOURCES:
        current = tail * math.sqrt(result["shares"][source])
        level = flicker_dbc_hz(push, current, OFFSET_HZ) + DOUBLING_DB if current > 0 else -math.inf
        rows.append((source, result["shares"][source], current, level))
    return rows


COLUMNS = (("code", "%4d"), ("f0_ghz", "%7.3f"), ("loaded_q", "%6.2f"), ("q_tail_off", "%6.2f"),
           ("loss_ohm", "%7.1f"), ("noise_pa_rthz", "%8.2f"), ("noise_factor", "%6.2f"),
           ("amplitude_v", "%6.3f"), ("signal_dbm", "%6.2f"), ("pushing_mhz_per_ma", "%7.1f"),
           ("tail_noise_pa_rthz", "%8.1f"), ("l1m_white_dbc_hz", "%8.2f"), ("l1m_flicker_dbc_hz", "%8.2f"),
           ("l1m_dbc_hz", "%8.2f"), ("power_mw", "%6.2f"), ("fom_dbc_hz", "%8.2f"))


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
    print("estimate: each code's tail noise current at 1 MHz, referred from CS, times its own pushing"
          " gives the flicker part, which adds to the white part")
    print("  ".join(name for name, _ in COLUMNS))
    for result in results:
        print("  ".join(form % result[name] for name, form in COLUMNS))

    worst = worst_of(results)
    print("tail noise sources at code %d, 1 MHz, through its pushing of %.1f MHz/mA:"
          % (worst["code"], worst["pushing_mhz_per_ma"]))
    print("%-46s  %6s  %9s  %9s  %9s" % ("source", "share", "pA/rtHz", "dBc/Hz", "budget"))
    for source, share, current, level in source_table(worst):
        budget = "%9.1f" % BUDGET_DBC_HZ[source] if source in BUDGET_DBC_HZ else "%9s" % "-"
        print("%-46s  %6.3f  %9.1f  %9.2f  %s" % (SOURCE_TITLES[source], share, 1e12 * current, level, budget))
    print("%-46s  %6.3f  %9.1f  %9.2f  %9.1f" % ("tail part in all", 1.0, worst["share_tail_pa_rthz"],
                                                  worst["l1m_flicker_dbc_hz"], BUDGET_DBC_HZ["tail"]))

    for name in RESISTORS:
        print("%s_noise_ratio = %.4f" % (name, ratios[name]))
    for result in results:
        print("pushing_code%d_mhz_per_ma = %.3f" % (result["code"], result["pushing_mhz_per_ma"]))
    print("pushing_max_mhz_per_ma = %.3f" % max(abs(r["pushing_mhz_per_ma"]) for r in results))
    print("worst_code = %d" % worst["code"])
    for name in ("pushing_mhz_per_ma", "loaded_q", "noise_factor", "amplitude_v", "signal_dbm",
                 "flicker_corner_mhz", "tail_noise_pa_rthz", "l1m_white_dbc_hz", "l1m_flicker_dbc_hz",
                 "l1m_f0_dbc_hz", "l1m_dbc_hz", "power_mw", "fom_dbc_hz", "iref_gain", "iref_noise_1db_pa_rthz"):
        print("%s = %.4f" % (name, worst[name]))
    for source, share, current, level in source_table(worst):
        print("source_%s_pa_rthz = %.3f" % (source, 1e12 * current))
        if level > -math.inf:
            print("source_%s_dbc_hz = %.3f" % (source, level))
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
