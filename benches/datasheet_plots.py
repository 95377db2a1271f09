#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py   PNG plots of the datasheet
# ------------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spectrum      # noqa: E402
import startup_post  # noqa: E402

SIZE = (6.4, 3.6)
DPI  = 80


class PlotError(Exception):
    """Source data of a plot that is missing or cannot be read."""


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(figure, axes, path):
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    _pyplot().close(figure)


# ==============================================================================
# Source data
# ==============================================================================
def startup_envelope(path):
    """Time after the EN edge and the tank envelope of the startup bench record."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"missing start-up record: {path} (the startup bench writes startup.dat)")
    try:
        wave = spectrum.read_wrdata(path)
    except spectrum.WaveformError as error:
        raise PlotError(str(error)) from None
    if len(wave.values) != 5:
        raise PlotError(f"{path}: {len(wave.values)} vectors, expected 5")
    dp, dn, enable, _, vdd = wave.values
    edges = startup_post.rising_crossings(wave.time, enable, float(np.median(vdd)) / 2)
    if len(edges) != 1:
        raise PlotError(f"{path}: expected one EN edge, found {len(edges)}")
    cycle_time, peaks = startup_post.envelope(wave.time, dp - dn)
    return cycle_time - edges[0], peaks


def detector_errors(folders):
    """Pin amplitude and reading error of every amplitude of every sample."""
    points = []
    for folder in folders:
        log = pathlib.Path(folder) / "run.log"
        if not log.is_file():
            raise PlotError(f"missing detector log: {log}")
        text = log.read_text(errors="replace")
        pins = dict(re.findall(r"^pin_v_(\d+) = (\S+)$", text, re.M))
        errors = dict(re.findall(r"^reading_error_mv_(\d+) = (\S+)$", text, re.M))
        if not pins or set(pins) != set(errors):
            raise PlotError(f"{log}: no matching pin_v and reading_error_mv figures")
        points += [(float(pins[key]), float(errors[key])) for key in sorted(pins)]
    if not points:
        raise PlotError("no detector runs")
    return np.array(points)


# ==============================================================================
# Plots
# ==============================================================================
def tuning(model, transistor, path):
    """model: code -> (vtune, f2) arrays; transistor: (code, vtune, f2) rows."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE)
    for code in sorted(model):
        vtune, f2 = model[code]
        line, = axes.plot(vtune, f2, label=f"code {code}")
        points = [(row[1], row[2]) for row in transistor if row[0] == code]
        if points:
            axes.plot(*zip(*points), "o", color=line.get_color())
    axes.axhspan(26.5, 28.5, color="0.85", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("2f0 (GHz)")
    axes.set_title("2f0 at tt: model (lines), transistors with the core extracted (dots)")
    axes.legend(fontsize=7, ncol=4)
    _save(figure, axes, path)


def pout(corners, path):
    """corners: name -> (f2, pout) arrays."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE)
    for name in corners:
        f2, power = corners[name]
        axes.plot(f2, power, "o", label=name)
    axes.axhline(-10, color="k", linestyle="--", linewidth=1)
    axes.axvspan(26.5, 28.5, color="0.9", zorder=0)
    axes.set_xlabel("2f0 (GHz)")
    axes.set_ylabel("Pout into 50 ohm (dBm)")
    axes.set_title("Output power at each code and VTUNE end")
    axes.legend(fontsize=8)
    _save(figure, axes, path)


def startup(time, envelope, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(1e9 * np.asarray(time), envelope)
    axes.axvline(5, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("time after EN (ns)")
    axes.set_ylabel("differential drain peak (V)")
    axes.set_title("Start-up envelope at slow_cold, code 7, VTUNE 0.1 V")
    _save(figure, axes, path)


def detector(points, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(points[:, 0], points[:, 1], "o", markersize=3)
    for limit in (-30, 30):
        axes.axhline(limit, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("differential peak at the detector pins (V)")
    axes.set_ylabel("reading error (mV)")
    axes.set_title("Detector reading error, 14 GHz through 50 ohm, every sample")
    _save(figure, axes, path)
