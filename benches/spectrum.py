#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spectrum.py   f0 and 2f0 least-squares fit of ngspice waveforms
# ------------------------------------------------------------------------------
"""Least-squares fit of DC, f0 and 2f0 over whole cycles of a transient record.

The record is resampled onto a uniform grid by linear interpolation before the
fit. ngspice crowds its points around edges and breakpoints, and a plain fit on
the raw points would weight those stretches more than the rest of the window.
The uniform grid also holds a whole number of samples per cycle, so the basis
is orthogonal. The basis carries 3f0 and 4f0 as well, because a harmonic left
out of it pulls the frequency search off by a few parts per million.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

WINDOW           = 3e-9
LOAD_OHM         = 50.0
SEARCH_SPAN      = 0.05
POINTS_PER_CYCLE = 128
GOLDEN_STEPS     = 60
HARMONICS        = 4


class WaveformError(ValueError):
    """A waveform file or record that cannot be measured."""


@dataclass
class Waveforms:
    time: np.ndarray
    values: list
    names: list

    def vector(self, key):
        if isinstance(key, int):
            if not 0 <= key < len(self.values):
                raise WaveformError(f"no vector {key}, the file holds {len(self.values)}")
            return self.values[key]
        if key not in self.names:
            raise WaveformError(f"no vector named {key}, the file holds {self.names}")
        return self.values[self.names.index(key)]


@dataclass
class Fit:
    f0_hz: float
    f2_hz: float
    dc_v: float
    a1_v: float
    a2_v: float
    p1_dbm: float
    p2_dbm: float
    rejection_db: float
    cycles: int
    t_start: float
    t_end: float
    residual_v: float


# ==============================================================================
# Reading
# ==============================================================================
def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a wrdata file, with or without wr_vecnames and wr_singlescale.

    Without a header line, the layout is time/value pairs when every even
    column repeats the first one, and a single time column otherwise.
    """
    with open(path, encoding="ascii", errors="strict") as handle:
        lines = handle.readlines()

    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        if header is None and not rows and not any(_is_number(t) for t in tokens):
            header = tokens
            continue
        try:
            row = [float(t) for t in tokens]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if rows and len(row) != len(rows[0]):
            raise WaveformError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
        if not all(math.isfinite(x) for x in row):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(row)

    if not rows:
        raise WaveformError(f"{path}: no data")
    data = np.array(rows)
    columns = data.shape[1]
    if columns < 2:
        raise WaveformError(f"{path}: one column, no vector")
    if header is not None and len(header) != columns:
        raise WaveformError(f"{path}: header has {len(header)} names for {columns} columns")

    if header is not None:
        scales = [i for i, name in enumerate(header) if name.lower() == "time"]
        paired = len(scales) > 1
    else:
        paired = columns % 2 == 0 and all(
            np.array_equal(data[:, i], data[:, 0]) for i in range(2, columns, 2))

    if paired:
        if columns % 2:
            raise WaveformError(f"{path}: odd column count in a paired layout")
        for i in range(2, columns, 2):
            if not np.array_equal(data[:, i], data[:, 0]):
                raise WaveformError(f"{path}: vectors have different time scales")
        value_columns = list(range(1, columns, 2))
    else:
        value_columns = list(range(1, columns))

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    names = [header[i] for i in value_columns] if header else [f"v{i}" for i in range(len(value_columns))]
    return Waveforms(time=time, values=[data[:, i] for i in value_columns], names=names)


# ==============================================================================
# Fit
# ==============================================================================
def _window(time, cycles, f0, t_end):
    end = time[-1] if t_end is None else t_end
    start = end - cycles / f0
    if start < time[0] or end > time[-1]:
        raise WaveformError(
            f"window {start:.4e} to {end:.4e} s is outside the record {time[0]:.4e} to {time[-1]:.4e} s")
    return start, end


def _resample(time, value, start, end, cycles):
    count = cycles * POINTS_PER_CYCLE
    grid = start + (np.arange(count) + 0.5) * (end - start) / count
    keep = np.concatenate((np.diff(time) > 0, [True]))
    return grid, np.interp(grid, time[keep], value[keep])


def _solve(grid, samples, f0, start, harmonics=HARMONICS):
    phase = 2.0 * math.pi * f0 * (grid - start)
    columns = [np.ones_like(grid)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    basis = np.column_stack(columns)
    coefficients, _, _, _ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coefficients
    return coefficients, residual


def _unexplained(time, value, f0, cycles, t_end):
    start, end = _window(time, cycles, f0, t_end)
    grid, samples = _resample(time, value, start, end, cycles)
    _, residual = _solve(grid, samples, f0, start)
    spread = np.sum((samples - samples.mean()) ** 2)
    if spread == 0.0:
        raise WaveformError("flat waveform in the window")
    return np.sum(residual ** 2) / spread


def dbm(v_peak, load=LOAD_OHM):
    """Power of a sine of peak amplitude v_peak into the load, in dBm."""
    if v_peak <= 0.0:
        return -math.inf
    return 10.0 * math.log10(v_peak ** 2 / (2.0 * load) / 1e-3)


def _fit_window(time, value, f0, window, t_end, harmonics):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 4:
        raise WaveformError("time and value must be equal arrays of four points or more")
    cycles = int(math.floor(window * f0 + 1e-9))
    if cycles < 2:
        raise WaveformError(f"window of {window:.3e} s holds fewer than two cycles of {f0:.4e} Hz")
    start, end = _window(time, cycles, f0, t_end)
    grid, samples = _resample(time, value, start, end, cycles)
    coefficients, residual = _solve(grid, samples, f0, start, harmonics)
    return coefficients, residual, cycles, start, end


def harmonic_fit(time, value, f0, window=WINDOW, t_end=None, harmonics=HARMONICS):
    """DC and cosine, sine pairs of the first harmonics over whole f0 cycles.

    Returns [dc, c1, s1, c2, s2, ...] with the phase counted from the window
    start, so that value(t) = dc + sum(ck cos(k w t') + sk sin(k w t')).
    """
    return _fit_window(time, value, f0, window, t_end, harmonics)[0]


def fit_at(time, value, f0, window=WINDOW, t_end=None):
    """Fit DC, f0 and 2f0 at a fixed f0 over whole f0 cycles of the window."""
    coefficients, residual, cycles, start, end = _fit_window(time, value, f0, window, t_end,
                                                             HARMONICS)
    a1 = math.hypot(coefficients[1], coefficients[2])
    a2 = math.hypot(coefficients[3], coefficients[4])
    if a1 == 0.0:
        rejection = math.inf
    elif a2 == 0.0:
        rejection = -math.inf
    else:
        rejection = 20.0 * math.log10(a2 / a1)
    return Fit(f0_hz=f0, f2_hz=2.0 * f0, dc_v=float(coefficients[0]), a1_v=a1, a2_v=a2,
               p1_dbm=dbm(a1), p2_dbm=dbm(a2), rejection_db=rejection, cycles=cycles,
               t_start=start, t_end=end, residual_v=float(np.sqrt(np.mean(residual ** 2))))


def fit_harmonics(time, value, f0_guess, window=WINDOW, t_end=None, span=SEARCH_SPAN):
    """Fit with f0 refined by a 1-D search within span (relative) of f0_guess."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not f0_guess > 0.0:
        raise WaveformError("approximate f0 must be positive")

    # A wider span would let a pure 2f0 signal fit as f0 at twice the guess.
    if not 0.0 < span < 0.3:
        raise WaveformError("search span must lie between 0 and 0.3")

    # The cycle count is fixed during the search, at the lowest frequency
    # searched, so the window never grows past its length or the record.
    low, high = f0_guess * (1.0 - span), f0_guess * (1.0 + span)
    cycles = int(math.floor(window * low + 1e-9))
    if cycles < 2:
        raise WaveformError(f"window of {window:.3e} s holds fewer than two cycles of {low:.4e} Hz")

    # coarse scan, an eighth of the 2f0 lobe
    step = f0_guess / (16.0 * cycles)
    trials = np.arange(low, high + step / 2.0, step)
    scores = [_unexplained(time, value, f, cycles, t_end) for f in trials]
    best = int(np.argmin(scores))
    left = trials[max(best - 1, 0)]
    right = trials[min(best + 1, len(trials) - 1)]

    # golden-section refinement
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    inner_left = right - ratio * (right - left)
    inner_right = left + ratio * (right - left)
    score_left = _unexplained(time, value, inner_left, cycles, t_end)
    score_right = _unexplained(time, value, inner_right, cycles, t_end)
    for _ in range(GOLDEN_STEPS):
        if score_left < score_right:
            right, inner_right, score_right = inner_right, inner_left, score_left
            inner_left = right - ratio * (right - left)
            score_left = _unexplained(time, value, inner_left, cycles, t_end)
        else:
            left, inner_left, score_left = inner_left, inner_right, score_right
            inner_right = left + ratio * (right - left)
            score_right = _unexplained(time, value, inner_right, cycles, t_end)
    f0 = 0.5 * (left + right)
    if f0 <= low * (1.0 + 1e-6) or f0 >= high * (1.0 - 1e-6):
        raise WaveformError(f"fitted f0 {f0:.6e} Hz is at the edge of the search range")
    return fit_at(time, value, f0, window=window, t_end=t_end)


def peak(time, value, f0, window=WINDOW, t_end=None):
    """Largest value over whole f0 cycles of the window, from the raw points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    cycles = int(math.floor(window * f0 + 1e-9))
    if cycles < 1:
        raise WaveformError(f"window of {window:.3e} s holds no cycle of {f0:.4e} Hz")
    start, end = _window(time, cycles, f0, t_end)
    inside = (time >= start) & (time <= end)
    edges = np.interp([start, end], time, value)
    return float(max(np.max(value[inside], initial=-math.inf), edges.max()))


# ==============================================================================
# Worst case over codes
# ==============================================================================
def pick_worst(results, mode="min", key=None):
    """Return (code, value) of the smallest or largest result.

    results is a mapping of code to result, or a sequence indexed by code, and
    key takes the value from a result (a Fit, for example). The first code wins
    a tie.
    """
    if mode not in ("min", "max"):
        raise ValueError(f"mode must be min or max, not {mode}")
    items = sorted(results.items()) if isinstance(results, dict) else list(enumerate(results))
    if key is not None:
        items = [(code, key(result)) for code, result in items]
    if not items:
        raise ValueError("no results to pick from")
    for code, value in items:
        if value is None or math.isnan(float(value)):
            raise ValueError(f"code {code} has no valid result ({value})")
    sign = 1.0 if mode == "min" else -1.0
    code, value = min(items, key=lambda item: sign * float(item[1]))
    return code, value


# ==============================================================================
# Bench post scripts
# ==============================================================================
def read_bench_record(argv, name, vectors, description):
    """Read the wrdata record of a bench post script, named on its command line
    or found as name in $SIGNOFF_DIR (the run folder) or here."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("data", nargs="?", default=None,
                        help=f"wrdata file (default: {name} in $SIGNOFF_DIR or here)")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    wave = read_wrdata(path)
    if len(wave.values) != vectors:
        raise WaveformError(f"{path}: {len(wave.values)} vectors, expected {vectors}")
    return wave


def run_script(main):
    """Run a post script's main, turning a measurement error into exit code 1."""
    try:
        return main()
    except (WaveformError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


# ==============================================================================
# Command line
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit DC, f0 and 2f0 to a vector of an ngspice wrdata file and print "
                    "the figures as 'name = number' lines.")
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("--f0", type=float, required=True, help="approximate f0 in Hz")
    parser.add_argument("--vector", default="0",
                        help="vector index (from 0) or name from the wr_vecnames header")
    parser.add_argument("--minus", default=None,
                        help="vector subtracted from --vector, for a differential signal")
    parser.add_argument("--window", type=float, default=WINDOW, help="window length in s")
    parser.add_argument("--end", type=float, default=None,
                        help="window end in s (default: end of the record)")
    parser.add_argument("--span", type=float, default=SEARCH_SPAN,
                        help="relative search range around --f0")
    parser.add_argument("--fixed", action="store_true", help="fit at --f0 with no search")
    parser.add_argument("--prefix", default="", help="prefix of every figure name")
    args = parser.parse_args(argv)

    def key(text):
        return int(text) if text.lstrip("-").isdigit() else text

    try:
        waves = read_wrdata(args.file)
        value = waves.vector(key(args.vector))
        if args.minus is not None:
            value = value - waves.vector(key(args.minus))
        if args.fixed:
            fit = fit_at(waves.time, value, args.f0, window=args.window, t_end=args.end)
        else:
            fit = fit_harmonics(waves.time, value, args.f0, window=args.window,
                                t_end=args.end, span=args.span)
        top = peak(waves.time, value, fit.f0_hz, window=args.window, t_end=args.end)
    except (OSError, WaveformError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    figures = [("f0_ghz",       fit.f0_hz / 1e9),
               ("f2_ghz",       fit.f2_hz / 1e9),
               ("dc_v",         fit.dc_v),
               ("a1_v",         fit.a1_v),
               ("a2_v",         fit.a2_v),
               ("p1_dbm",       fit.p1_dbm),
               ("p2_dbm",       fit.p2_dbm),
               ("rejection_db", fit.rejection_db),
               ("peak_v",       top)]
    for name, number in figures:
        print(f"{args.prefix}{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
