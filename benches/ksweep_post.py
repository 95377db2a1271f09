#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ksweep_post.py   2f0 match and output figures of the k sweep
# ------------------------------------------------------------------------------
"""Reads the records written by benches/ksweep.sp and prints the sweep figures.

Every 2f0 phasor is taken against the square of the differential drain
fundamental of its own record, so the loaded and the open run of a point share
one phase reference although they start at different instants. A drain common
mode of phase 0 peaks with the differential drain peaks.
"""

import argparse
import cmath
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

POINTS    = ("c7_low", "c7_high", "c0_low", "c0_high")
VECTORS   = ("dp", "dn", "gp", "gn", "cs", "rfout", "col", "iprobe")
WINDOW    = 3e-9
HARMONICS = 4
LOAD_OHM  = 50.0


# ==============================================================================
# Phasors
# ==============================================================================
def phasors(time, value, f0, window=WINDOW, t_end=None):
    """DC and harmonic phasors (a - jb for a cos + b sin) over whole f0 cycles."""
    coefficients = spectrum.harmonic_fit(time, value, f0, window=window, t_end=t_end,
                                         harmonics=HARMONICS)
    result = [complex(coefficients[0])]
    for harmonic in range(1, HARMONICS + 1):
        result.append(complex(coefficients[2 * harmonic - 1], -coefficients[2 * harmonic]))
    return result


def rising_frequency(time, value):
    """Mean frequency from the rising zero crossings of the last window."""
    inside = time >= time[-1] - WINDOW
    t, v = time[inside], value[inside]
    index = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(index) < 3:
        raise spectrum.WaveformError("fewer than three zero crossings, no oscillation")
    crossings = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


# ==============================================================================
# Match
# ==============================================================================
def thevenin(v_loaded, i_loaded, v_open):
    """Source impedance from a loaded and an open run, V = Voc - Zs I."""
    if i_loaded == 0:
        raise ValueError("no current in the loaded run")
    return (v_open - v_loaded) / i_loaded


def mismatch_db(z_source, z_load):
    """Power delivered to z_load over the available power of z_source, in dB."""
    if z_source.real <= 0 or z_load.real <= 0:
        raise ValueError("source and load need a positive resistance")
    reflection = (z_load - z_source.conjugate()) / (z_load + z_source)
    return 10.0 * math.log10(1.0 - abs(reflection) ** 2)


# ==============================================================================
# One point
# ==============================================================================
def record_phasors(wave):
    """2f0 phasors of a record against its own drain reference, and its f0."""
    vec = {name: wave.vector(i) for i, name in enumerate(VECTORS)}
    drain = vec["dp"] - vec["dn"]
    f_guess = rising_frequency(wave.time, drain)
    f0 = spectrum.fit_harmonics(wave.time, drain, f_guess, window=WINDOW, span=0.03).f0_hz
    drain_1 = phasors(wave.time, drain, f0)[1]
    gate_1 = phasors(wave.time, vec["gp"] - vec["gn"], f0)[1]
    if abs(drain_1) == 0.0:
        raise spectrum.WaveformError("no drain fundamental")
    reference = (drain_1 / abs(drain_1)) ** 2
    second = {name: phasors(wave.time, vec[name], f0)[2] / reference
              for name in ("dp", "dn", "cs", "rfout", "iprobe")}
    inside = wave.time >= wave.time[-1] - WINDOW
    return {"f0": f0, "drain": abs(drain_1), "gate": abs(gate_1), "second": second,
            "vc_peak": float(np.max(vec["col"][inside]))}


def impedance_at(path, frequency):
    """Impedance of an AC record (1 A probe) at a frequency inside its sweep."""
    data = read_ac(path)
    if not data[0, 0] <= frequency <= data[-1, 0]:
        raise spectrum.WaveformError(f"{path}: {frequency:.4e} Hz outside the sweep")
    real = np.interp(frequency, data[:, 0], data[:, 1])
    imag = np.interp(frequency, data[:, 0], data[:, 2])
    return complex(real, imag)


def read_ac(path):
    with open(path, encoding="ascii") as handle:
        rows = [line.split() for line in handle if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise spectrum.WaveformError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 2:
        raise spectrum.WaveformError(f"{path}: expected frequency, real and imaginary columns")
    if np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise spectrum.WaveformError(f"{path}: frequency not rising or value not finite")
    return data


def measure_point(loaded, opened, zcs_path=None, zin_path=None):
    """Figures of one point from its loaded and open records."""
    run = record_phasors(loaded)
    free = record_phasors(opened)
    v_cs = run["second"]["cs"]
    i_in = run["second"]["iprobe"]
    v_open = free["second"]["cs"]
    z_source = thevenin(v_cs, i_in, v_open)
    z_input = v_cs / i_in
    common = 0.5 * (run["second"]["dp"] + run["second"]["dn"])
    f2 = 2.0 * run["f0"]
    result = {
        "f2_ghz":          f2 / 1e9,
        "drain_peak_v":    run["drain"],
        "gate_ratio":      run["gate"] / run["drain"],
        "pout_dbm":        spectrum.dbm(abs(run["second"]["rfout"]), LOAD_OHM),
        "voc_mv":          1e3 * abs(v_open),
        "zcs_re_ohm":      z_source.real,
        "zcs_im_ohm":      z_source.imag,
        "zin_re_ohm":      z_input.real,
        "zin_im_ohm":      z_input.imag,
        "mismatch_db":     mismatch_db(z_source, z_input),
        "drain_cm_mv":     1e3 * abs(common),
        "drain_cm_deg":    math.degrees(cmath.phase(common)),
        "vc_peak_v":       run["vc_peak"],
    }
    if zcs_path and zin_path:
        z_source_ac = impedance_at(zcs_path, f2)
        z_input_ac = impedance_at(zin_path, f2)
        result.update(zcs_ac_re_ohm=z_source_ac.real, zcs_ac_im_ohm=z_source_ac.imag,
                      zin_ac_re_ohm=z_input_ac.real, zin_ac_im_ohm=z_input_ac.imag,
                      mismatch_ac_db=mismatch_db(z_source_ac, z_input_ac))
    return result


def summarise(results):
    """Worst figures over the points of one k."""
    pouts = {name: figures["pout_dbm"] for name, figures in results.items()}
    return {
        "pout_min_dbm":     spectrum.pick_worst(pouts, "min")[1],
        "f2_low_ghz":       min(figures["f2_ghz"] for figures in results.values()),
        "f2_high_ghz":      max(figures["f2_ghz"] for figures in results.values()),
        "gate_ratio_min":   min(figures["gate_ratio"] for figures in results.values()),
        "drain_cm_max_mv":  max(figures["drain_cm_mv"] for figures in results.values()),
        "mismatch_min_db":  min(figures["mismatch_db"] for figures in results.values()),
        "vc_peak_v":        max(figures["vc_peak_v"] for figures in results.values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the k sweep figures.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder with the ksweep_*.dat records")
    args = parser.parse_args(argv)

    def path(point, kind):
        return os.path.join(args.folder, f"ksweep_{point}_{kind}.dat")

    results = {}
    for point in POINTS:
        loaded = spectrum.read_wrdata(path(point, "loaded"))
        opened = spectrum.read_wrdata(path(point, "open"))
        for wave in (loaded, opened):
            if len(wave.values) != len(VECTORS):
                raise spectrum.WaveformError(
                    f"{point}: {len(wave.values)} vectors, expected {len(VECTORS)}")
        results[point] = measure_point(loaded, opened, path(point, "zcs"), path(point, "zin"))
        for name, value in results[point].items():
            print(f"{point}_{name} = {value:.4f}")
    for name, value in summarise(results).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
