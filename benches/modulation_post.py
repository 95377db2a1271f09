#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# modulation_post.py   dynamic pushing from the FM of the drains
# ------------------------------------------------------------------------------
"""Reads modulation.dat written by benches/modulation.sp and prints the pushing
at 100 MHz, demodulated from the zero crossings of the drain voltage."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

# ==============================================================================
# Schedule of benches/modulation.sp
# ==============================================================================
CODE          = 3
MOD_HZ        = 100e6
WINDOW        = (14e-9, 54e-9)
VECTORS       = 7
MIN_CURRENT_A = 1e-6
F0_RANGE      = (10e9, 18e9)
GRID_POINTS   = 4096

# Slow drift of f0 and of the amplitude over the window is fitted away with a
# quadratic, which is near orthogonal to four whole modulation periods.
DRIFT_ORDER   = 2


# ==============================================================================
# Demodulation
# ==============================================================================
def rising_crossings(time, value):
    """Times of the rising zero crossings, by linear interpolation."""
    index = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def tone_fit(time, value, freq):
    """Complex amplitude P of the tone at freq, value ~ drift + Re(P exp(j w t)),
    by least squares with a polynomial drift."""
    span = time[-1] - time[0]
    if span <= 0:
        raise spectrum.WaveformError("no time span to fit")
    scaled = 2.0 * (time - time[0]) / span - 1.0
    phase = 2.0 * math.pi * freq * time
    columns = [scaled ** power for power in range(DRIFT_ORDER + 1)]
    columns += [np.cos(phase), np.sin(phase)]
    coefficients, _, _, _ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    cosine, sine = coefficients[-2:]
    return complex(cosine, -sine), float(coefficients[0])


def uniform(time, value, start, end):
    grid = start + (np.arange(GRID_POINTS) + 0.5) * (end - start) / GRID_POINTS
    keep = np.concatenate((np.diff(time) > 0, [True]))
    return grid, np.interp(grid, time[keep], value[keep])


def code_from(wave):
    """Code at the end of the record and the time from which it holds."""
    _, _, _, code0, code1, code2, vdd = wave.values
    threshold = 0.5 * float(np.mean(vdd))
    code = np.zeros(len(wave.time), dtype=int)
    for bit, vector in enumerate((code0, code1, code2)):
        code |= (vector > threshold).astype(int) << bit
    other = np.nonzero(code != code[-1])[0]
    start = wave.time[other[-1] + 1] if len(other) else wave.time[0]
    return int(code[-1]), float(start)


def demodulate(wave):
    """FM and AM of the drains and the modulating current at MOD_HZ."""
    code, code_start = code_from(wave)
    if code != CODE:
        raise spectrum.WaveformError(f"the record ends at code {code}, expected {CODE}")
    time = wave.time
    if code_start > WINDOW[0]:
        raise spectrum.WaveformError(f"code {CODE} holds only from {code_start:.3e} s, inside the window")
    if time[0] > WINDOW[0] or time[-1] < WINDOW[1] - 1e-12:
        raise spectrum.WaveformError(
            f"record {time[0]:.3e} to {time[-1]:.3e} s does not hold the window {WINDOW[0]:.3e} to {WINDOW[1]:.3e} s")
    dp, dn, current = wave.values[:3]
    drain = dp - dn

    # instantaneous frequency, one point a cycle
    crossings = rising_crossings(time, drain)
    crossings = crossings[(crossings >= WINDOW[0]) & (crossings <= WINDOW[1])]
    expected = (WINDOW[1] - WINDOW[0]) * F0_RANGE[0]
    if len(crossings) < expected:
        raise spectrum.WaveformError(f"{len(crossings)} cycles in the window, the drains do not oscillate")
    middle = 0.5 * (crossings[:-1] + crossings[1:])
    frequency = 1.0 / np.diff(crossings)
    f0 = float(np.mean(frequency))
    if not F0_RANGE[0] < f0 < F0_RANGE[1]:
        raise spectrum.WaveformError(f"f0 of {f0:.4e} Hz is outside the band")
    fm, _ = tone_fit(middle, frequency, MOD_HZ)

    # envelope, one peak a cycle
    starts = np.searchsorted(time, crossings[:-1])
    peaks = np.maximum.reduceat(drain, starts)[:-1]
    am, mean_peak = tone_fit(middle[:-1], peaks, MOD_HZ)

    # modulating current over the same window
    grid, samples = uniform(time, current, WINDOW[0], WINDOW[1])
    drive, _ = tone_fit(grid, samples, MOD_HZ)
    if abs(drive) < MIN_CURRENT_A:
        raise spectrum.WaveformError("no modulation current in the record")

    ratio = fm / drive
    sign = 1.0 if ratio.real >= 0 else -1.0
    return {"code": code, "code_from_ns": 1e9 * code_start, "f0_ghz": 1e-9 * f0, "cycles": len(frequency),
            "modulation_ua": 1e6 * abs(drive), "deviation_mhz": 1e-6 * abs(fm),
            "pushing_dynamic_mhz_per_ma": sign * 1e-9 * abs(ratio),
            "modulation_phase_deg": math.degrees(np.angle(sign * ratio)),
            "am_depth_pct": 100.0 * abs(am) / mean_peak}


# ==============================================================================
# Static pushing of a pnoise run
# ==============================================================================
def static_pushing(path, code=CODE):
    """pushing_code<N>_mhz_per_ma from the post.log of a signoff run of the pnoise bench."""
    name = f"pushing_code{code}_mhz_per_ma"
    found = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            key, sep, value = line.partition(" = ")
            if sep and key.strip() == name:
                found.append(value.strip())
    if len(found) != 1:
        raise spectrum.WaveformError(f"{path}: expected one {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise spectrum.WaveformError(f"{path}: {name} is not a number") from None
    if not math.isfinite(value) or value == 0:
        raise spectrum.WaveformError(f"{path}: {name} is {value}")
    return value


def ratio_db(dynamic, static):
    if dynamic == 0 or static == 0:
        raise ValueError("pushing must be non-zero")
    return 20.0 * math.log10(abs(dynamic) / abs(static))


# ==============================================================================
# Command line
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the pushing at 100 MHz from modulation.dat.")
    parser.add_argument("data", nargs="?", default=None,
                        help="wrdata file (default: modulation.dat in $SIGNOFF_DIR or here)")
    parser.add_argument("--static", default=None,
                        help="post.log of a signoff run of the pnoise bench, for the ratio")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "modulation.dat")
    wave = spectrum.read_wrdata(path)
    if len(wave.values) != VECTORS:
        raise spectrum.WaveformError(f"{path}: {len(wave.values)} vectors, expected {VECTORS}")

    result = demodulate(wave)
    print("estimate: FM from the rising zero crossings of v(dp) - v(dn), %.0f MHz component fitted over"
          " %.0f to %.0f ns" % (1e-6 * MOD_HZ, 1e9 * WINDOW[0], 1e9 * WINDOW[1]))
    for name in ("code", "cycles"):
        print("%s = %d" % (name, result[name]))
    for name in ("code_from_ns", "f0_ghz", "modulation_ua", "deviation_mhz", "pushing_dynamic_mhz_per_ma",
                 "modulation_phase_deg", "am_depth_pct"):
        print("%s = %.4f" % (name, result[name]))

    if args.static:
        static = static_pushing(args.static)
        dynamic = result["pushing_dynamic_mhz_per_ma"]
        print("pushing_static_mhz_per_ma = %.4f" % static)
        print("pushing_ratio_db = %.3f" % ratio_db(dynamic, static))
        if (dynamic > 0) != (static > 0):
            raise spectrum.WaveformError("dynamic and static pushing have opposite signs")
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
