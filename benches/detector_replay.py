#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# detector_replay.py   tune-point drains replayed into biased detector copies
# ------------------------------------------------------------------------------
"""Writes a second circuit that replays the drains of every tune point.

The tune bench runs in normal mode, where the detector is unbiased, so its
in-circuit offset E cannot be read from that transient. Each point's drains
are fitted over the point's window as DC and four harmonics of f0, and the
circuit written here drives one biased peak_detector copy per point with
them. Each copy carries the comparator's input filter and the top-level wire
loads, with the comparator idle, because sixteen clocked comparators would
cost more than the tune transient itself. The control block presets every
hold node from the operating point, settles the copies, averages
V(VPK) - V(VREP) and prints E = G * reading + A0 - drain peak in mV.
"""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum   # noqa: E402
import tune_post  # noqa: E402

HARMONICS   = 4
SOURCE_OHM  = 5.0
PRESET_HIGH = 0.005
SETTLE      = 14e-9
AVERAGE     = 2e-9
MAX_STEP    = 3e-12
HEADER_KEYS = (".lib", ".include", ".option", ".temp", ".param")


# ==============================================================================
# Drain fit
# ==============================================================================
def fit_drain(time, value, f0, t_end, window=tune_post.WINDOW, harmonics=HARMONICS):
    """[dc, c1, s1, ...] of one drain over whole f0 cycles ending at t_end."""
    return spectrum.harmonic_fit(time, value, f0, window=window, t_end=t_end, harmonics=harmonics)


def start_at_crossing(dp, dn, steps=512):
    """Both drain fits shifted to start where the drains cross.

    The operating point takes the sources at t = 0, so the coupling capacitors
    start charged to that instant's drain voltage and take several ns to
    recover. Starting at a crossing of the two drains, the one with the least
    common mode, leaves only a small common-mode error, which the detector
    rejects. Returns the shifted [dc, c1, s1, ...] of both drains.
    """
    dp = np.asarray(dp, dtype=float)
    dn = np.asarray(dn, dtype=float)
    harmonics = (len(dp) - 1) // 2
    phase = 2.0 * math.pi * np.arange(steps) / steps
    def wave(c):
        return c[0] + sum(c[2 * k - 1] * np.cos(k * phase) + c[2 * k] * np.sin(k * phase)
                          for k in range(1, harmonics + 1))
    vp, vn = wave(dp), wave(dn)
    difference = vp - vn
    common = 0.5 * (vp + vn) - 0.5 * (dp[0] + dn[0])
    crossings = np.where((difference[:-1] < 0) & (difference[1:] >= 0)
                         | (difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if len(crossings) == 0:
        raise spectrum.WaveformError("the drains never cross")
    best = crossings[np.argmin(np.abs(common[crossings]))]
    fraction = difference[best] / (difference[best] - difference[best + 1])
    shift = phase[best] + fraction * (phase[1] - phase[0])
    shifted = []
    for c in (dp, dn):
        out = c.copy()
        for k in range(1, harmonics + 1):
            rotated = (c[2 * k - 1] - 1j * c[2 * k]) * np.exp(1j * k * shift)
            out[2 * k - 1], out[2 * k] = rotated.real, -rotated.imag
        shifted.append(out)
    return shifted


def point_drives(wave):
    """Code, VTUNE end, f0, drain peak and drain fits of every tune point."""
    time = wave.time
    vec = {name: wave.vector(i) for i, name in enumerate(tune_post.VECTORS)}
    drain = vec["dp"] - vec["dn"]
    points = []
    for index in range(tune_post.POINTS):
        t_end = tune_post.window_end(time, tune_post.FIRST_END + index * tune_post.POINT_STEP,
                                     f"point {index}")
        inside = tune_post.window_of(time, t_end)
        f_guess = tune_post.crossing_frequency(time[inside], drain[inside])
        if not tune_post.F2_RANGE[0] < 2 * f_guess < tune_post.F2_RANGE[1]:
            raise spectrum.WaveformError(f"point {index} does not oscillate, no drain to replay")
        f0 = spectrum.fit_harmonics(time, drain, f_guess, window=tune_post.WINDOW, t_end=t_end).f0_hz
        dp, dn = start_at_crossing(fit_drain(time, vec["dp"], f0, t_end),
                                   fit_drain(time, vec["dn"], f0, t_end))
        points.append({
            "code": index // 2,
            "end": "high" if index % 2 else "low",
            "f0": f0,
            "peak": spectrum.peak(time, drain, f0, window=tune_post.WINDOW, t_end=t_end),
            "dp": dp,
            "dn": dn,
        })
    return points


# ==============================================================================
# Replay circuit
# ==============================================================================
def deck_header(text):
    """Model, option, temperature and cell lines at the top of the bench deck.

    These lines make the replay run at the same corner as the deck that calls
    it. The header ends at the first line that is neither a comment nor one of
    HEADER_KEYS.
    """
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not stripped.lower().startswith(HEADER_KEYS):
            break
        lines.append(stripped)
    if not any(line.lower().startswith(".lib") for line in lines):
        raise ValueError("the deck header loads no device models")
    if not any(line.lower().startswith(".param vdd") for line in lines):
        raise ValueError("the deck header sets no vdd")
    if not any("cells.spice" in line for line in lines):
        raise ValueError("the deck header includes no cell netlists")
    return lines


def read_constants(text):
    """Detector gain G and offset A0 from the .csparam lines of the constants file."""
    values = {}
    for name in ("det_gain", "det_offset"):
        found = re.findall(rf"^\s*\.csparam\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise ValueError(f"expected one .csparam {name}, found {len(found)}")
        values[name] = float(found[0])
    if not values["det_gain"] > 0.0:
        raise ValueError("detector gain must be positive")
    return values["det_gain"], values["det_offset"]


def find_deck(folder, exclude):
    """The one deck in the run folder that carries the corner header."""
    found = []
    for path in sorted(glob.glob(os.path.join(folder, "*.sp"))):
        if os.path.abspath(path) == os.path.abspath(exclude):
            continue
        with open(path, encoding="utf-8", errors="replace") as handle:
            try:
                deck_header(handle.read())
            except ValueError:
                continue
        found.append(path)
    if len(found) != 1:
        raise ValueError(f"expected one deck with a corner header in {folder}, found {len(found)}")
    return found[0]


def harmonic_sources(name, node, coefficients, f0):
    """A DC source and one SIN source for each harmonic, stacked in series."""
    lines = [f"V{name}_dc {name}_0 0 {coefficients[0]:.9g}"]
    previous = f"{name}_0"
    harmonics = (len(coefficients) - 1) // 2
    for harmonic in range(1, harmonics + 1):
        cosine, sine = coefficients[2 * harmonic - 1], coefficients[2 * harmonic]
        amplitude = math.hypot(cosine, sine)
        phase = math.degrees(math.atan2(cosine, sine))
        top = node if harmonic == harmonics else f"{name}_{harmonic}"
        lines.append(f"V{name}_h{harmonic} {top} {previous} "
                     f"sin(0 {amplitude:.9g} {harmonic * f0:.9g} 0 0 {phase:.9g})")
        previous = top
    return lines


def replay_deck(points, header, gain, offset):
    """Text of the replay circuit with its control block."""
    if not gain > 0.0:
        raise ValueError("detector gain must be positive")
    lines = ["replay  tune-point drains into biased detector copies", *header,
             ".option method=gear reltol=1e-4", "Vdd vdd 0 {vdd}", "Vtest test_s 0 {vdd}",
             "Rtest test_s test 1k"]
    for index, point in enumerate(points):
        lines.append(f"* point {index}, code {point['code']}, VTUNE {point['end']}")
        lines += harmonic_sources(f"p{index}", f"sp{index}", point["dp"], point["f0"])
        lines += harmonic_sources(f"n{index}", f"sn{index}", point["dn"], point["f0"])
        lines += [
            f"Rp{index} sp{index} dp{index} {SOURCE_OHM:g}",
            f"Rn{index} sn{index} dn{index} {SOURCE_OHM:g}",
            f"Xdet{index} vdd 0 dp{index} dn{index} test vpk{index} vrep{index} "
            f"ampp{index} ampn{index} peak_detector",
            # comparator input filter and the top-level wire loads
            f"XRin{index} vpk{index} vin{index} 0 rppd w=0.5u l=4u m=1 b=0",
            f"XCin{index} vin{index} 0 cap_cmim w=14u l=14u m=1",
            f"Cvpk{index} vpk{index} 0 8f",
            f"Cvrep{index} vrep{index} 0 3f",
            f"Rampp{index} ampp{index} 0 10meg",
            f"Rampn{index} ampn{index} 0 10meg",
            f".param preset{index} = 0",
            f".ic v(vpk{index}) = {{preset{index}}}",
        ]

    # The hold node is preset a little above its expected level, so that it
    # settles downwards on the sink current. An upward settle of the last
    # millivolts takes 5 to 8 ns.
    control = [".control", "set num_threads=1",
               f"save {' '.join(f'v(vrep{i})' for i in range(len(points)))}", "op"]
    for index, point in enumerate(points):
        rise = (point["peak"] - offset) / gain + PRESET_HIGH
        control += [f"let level = v(vrep{index}) + {rise:.6f}",
                    f"alterparam preset{index} = $&level"]
    control += ["destroy", "reset",
                f"save {' '.join(f'v(vpk{i}) v(vrep{i})' for i in range(len(points)))}",
                f"tran {MAX_STEP:.3g} {SETTLE:.3g} 0 {MAX_STEP:.3g}",
                "let replay_steps = length(time)",
                "echo \"replay_steps = $&replay_steps\""]
    for index, point in enumerate(points):
        name = f"e_mv_code{point['code']}_{point['end']}"
        control += [
            f"let reading = -1",
            f"let held{index} = v(vpk{index}) - v(vrep{index})",
            f"meas tran reading avg held{index} from={SETTLE - AVERAGE:.4g} to={SETTLE:.4g}",
            "if reading le 0",
            f"  echo \"error: replay point {index} gave no reading\"",
            "  quit 1",
            "end",
            f"let e = 1e3 * ({gain:.6g} * reading + {offset:.6g} - {point['peak']:.6f})",
            f"echo \"{name} = $&e\"",
        ]

    # The transient's plot stays, because the tune deck sources this circuit
    # and reads replay_steps from it afterwards.
    control += ["rusage space", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ==============================================================================
# Command line
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata record of the tune bench (tune.dat)")
    parser.add_argument("out", help="replay deck to write")
    parser.add_argument("constants", help="file with the published detector constants "
                                          "(.csparam det_gain and det_offset)")
    parser.add_argument("--deck", help="deck whose header sets the corner (default: the one in the "
                                       "record's folder)")
    args = parser.parse_args(argv)

    wave = spectrum.read_wrdata(args.record)
    if len(wave.values) != len(tune_post.VECTORS):
        raise spectrum.WaveformError(f"{args.record}: {len(wave.values)} vectors, "
                                     f"expected {len(tune_post.VECTORS)}")
    deck = args.deck or find_deck(os.path.dirname(os.path.abspath(args.record)), args.out)
    with open(deck, encoding="utf-8", errors="replace") as handle:
        header = deck_header(handle.read())
    with open(args.constants, encoding="utf-8") as handle:
        gain, offset = read_constants(handle.read())
    points = point_drives(wave)
    with open(args.out, "w", encoding="ascii") as handle:
        handle.write(replay_deck(points, header, gain, offset))
    return 0


if __name__ == "__main__":
    sys.exit(spectrum.run_script(main))
