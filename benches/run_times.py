#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py   steps, time and step budget of the sign-off runs
# ------------------------------------------------------------------------------
"""Prints the transient steps, peak memory and wall time of every run under
sign-off folders.

A run folder (spec/BENCH/RUN, also inside a planted fault's copy) holds the
deck that the sign-off tool wrote (run.sp, with the cells in cells.spice) and
its log (run.log). The wall time runs from the deck to the last write of the
log. A block run's steps count by its device count against the whole
circuit's, the largest count among the runs. The builds are the project's own
build time plus every sign-off check that is not a simulation, from each
folder's report.json.

A deck's peak memory is ngspice's own figure from `rusage space`. A command
bench prints peak_memory_mb, the largest of the runs that it started. Every
run must print one and stay within 2 GB.
"""

import argparse
import json
import pathlib
import re
import sys

STEPS = re.compile(r"^steps = (\d+)\s*$", re.M)
TRAN = re.compile(r"^\s*tran\s", re.M | re.I)
PEAK_LINE = re.compile(r"^\s*(Maximum ngspice program size|peak_memory_mb)\b(.*)$", re.M)
NGSPICE_PEAK = re.compile(r"\s*=\s*(\d+(?:\.\d*)?)\s*(bytes|kB|MB|GB)\.?\s*$")
COMMAND_PEAK = re.compile(r"\s*=\s*(\d+(?:\.\d*)?)\s*$")

STEP_LIMIT    = 1_800_000
LONGEST_LIMIT = 550_000
MINUTES_LIMIT = 100.0
MEMORY_LIMIT  = 2048.0
RATE          = 190.0
SIMULATIONS   = ("spec", "faults")
MEGABYTES     = {"bytes": 1.0 / 1048576.0, "kB": 1.0 / 1024.0, "MB": 1.0, "GB": 1024.0}


class RunError(ValueError):
    """A run folder that cannot be counted."""


# ==============================================================================
# Device count
# ==============================================================================
def _logical_lines(text):
    """SPICE lines with continuations joined, comments and control blocks dropped."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _subckt_of(tokens):
    """The subcircuit name of an X line: the last token that is not a parameter."""
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise RunError(f"instance line without a subcircuit: {' '.join(tokens)}")
    return names[-1].lower()


def count_devices(texts):
    """Kit devices (instances of subcircuits not defined here) and M, Q, D elements."""
    bodies = {}
    top = []
    current = None
    for text in texts:
        for line in _logical_lines(text):
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                if len(tokens) < 2:
                    raise RunError("a .subckt line without a name")
                current = tokens[1].lower()
                bodies[current] = []
            elif head == ".ends":
                current = None
            elif not head.startswith("."):
                (bodies[current] if current else top).append(tokens)

    memo = {}

    def devices_in(elements, stack):
        total = 0
        for tokens in elements:
            kind = tokens[0][0].lower()
            if kind == "x":
                name = _subckt_of(tokens)
                if name in bodies:
                    if name in stack:
                        raise RunError(f"subcircuit {name} instantiates itself")
                    if name not in memo:
                        memo[name] = devices_in(bodies[name], stack | {name})
                    total += memo[name]
                else:
                    total += 1
            elif kind in "mqd":
                total += 1
        return total

    return devices_in(top, frozenset())


# ==============================================================================
# Peak memory
# ==============================================================================
def peak_memory(text):
    """Largest peak memory in MB that a log prints.

    ngspice's MB, like its kB, are binary units. Every peak line must read as
    a positive number, so that a garbled one cannot pass as a small peak.
    """
    peaks = []
    for match in PEAK_LINE.finditer(text):
        kind, rest = match.groups()
        if kind == "peak_memory_mb":
            found = COMMAND_PEAK.match(rest)
            value = float(found.group(1)) if found else 0.0
        else:
            found = NGSPICE_PEAK.match(rest)
            value = float(found.group(1)) * MEGABYTES[found.group(2)] if found else 0.0
        if not value > 0.0:
            raise RunError(f"unreadable peak memory line '{match.group(0).strip()}'")
        peaks.append(value)
    if not peaks:
        raise RunError("its log prints no peak memory (rusage space or peak_memory_mb)")
    return max(peaks)


def read_peak(log):
    """Peak memory of one run, or the reason that it cannot be read."""
    try:
        return peak_memory(log.read_text(errors="replace")), None
    except RunError as error:
        return None, str(error)


# ==============================================================================
# Runs
# ==============================================================================
def read_run(folder):
    """Steps, devices and seconds of one run folder; steps is None for no transient."""
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.exists():
        raise RunError(f"{folder}: run.log without its deck run.sp")
    deck_text = deck.read_text(errors="replace")
    texts = [deck_text]
    cells = folder / "cells.spice"
    if cells.exists():
        texts.append(cells.read_text(errors="replace"))
    steps = [int(value) for value in STEPS.findall(log.read_text(errors="replace"))]
    if TRAN.search(deck_text) and not steps:
        raise RunError(f"{folder}: the deck runs a transient but its log prints no steps")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    peak, problem = read_peak(log)
    return {"steps": sum(steps) if steps else None,
            "devices": count_devices(texts),
            "seconds": seconds,
            "peak_mb": peak,
            "memory_problem": problem,
            "command": False}


def read_command(folder):
    """A command bench's printed steps, counted at the whole circuit's weight.

    A command runs decks of its own, whose sizes the folder does not keep, so
    every step it prints counts as a whole-circuit step.
    """
    log = folder / "command.log"
    started = folder / "command.log.cmd"
    if not started.exists():
        raise RunError(f"{folder}: command.log without its command line command.log.cmd")
    steps = [int(value) for value in STEPS.findall(log.read_text(errors="replace"))]
    peak, problem = read_peak(log)
    return {"steps": sum(steps) if steps else None,
            "devices": 0,
            "seconds": log.stat().st_mtime - started.stat().st_mtime,
            "peak_mb": peak,
            "memory_problem": problem,
            "command": True}


def collect(folders):
    runs = []
    for top in folders:
        top = pathlib.Path(top)
        if not top.is_dir():
            raise RunError(f"no sign-off folder {top}")
        logs = sorted(list(top.glob("**/spec/*/*/run.log")) + list(top.glob("**/spec/*/*/command.log")))
        for log in logs:
            run = read_run(log.parent) if log.name == "run.log" else read_command(log.parent)
            run["name"] = str(log.parent.relative_to(top.parent))
            runs.append(run)
    if not runs:
        raise RunError("no run.log under " + ", ".join(str(f) for f in folders))
    return runs


def check_seconds(folders):
    """Seconds of the sign-off checks that are not simulations, summed over the folders."""
    total = 0.0
    for top in folders:
        path = pathlib.Path(top) / "report.json"
        if not path.exists():
            raise RunError(f"no report.json in {top}")
        try:
            checks = json.loads(path.read_text())["checks"]
            total += sum(float(check["seconds"]) for name, check in checks.items()
                         if name not in SIMULATIONS)
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise RunError(f"{path}: unreadable check times ({error})") from error
    return total


def budget(runs, builds_seconds, rate=RATE):
    """Weighted steps of each run, their sum, the longest and the 2-core minutes."""
    counted = [run for run in runs if run["steps"] is not None]
    if not counted:
        raise RunError("no run printed any steps")
    whole = max(run["devices"] for run in counted)
    if whole <= 0:
        raise RunError("no deck run holds a device")
    for run in counted:
        if run["command"]:
            run["devices"] = whole
        run["weight"] = run["devices"] / whole
        run["weighted"] = run["steps"] * run["weight"]
    total = sum(run["weighted"] for run in counted)
    longest = max(counted, key=lambda run: run["weighted"])
    minutes = (max(longest["weighted"], total / 2.0) / rate + builds_seconds) / 60.0
    return {"whole_devices": whole, "total_steps": total, "longest": longest,
            "two_core_minutes": minutes}


def memory(runs, limit=MEMORY_LIMIT):
    """The run of the largest peak, and a line for each run that fails the limit."""
    failures = []
    for run in runs:
        if run["memory_problem"]:
            failures.append(f"{run['name']}: {run['memory_problem']}")
        elif run["peak_mb"] > limit:
            failures.append(f"{run['name']}: peak memory {run['peak_mb']:.0f} MB is over "
                            f"the {limit:.0f} MB limit")
    read = [run for run in runs if run["peak_mb"] is not None]
    largest = max(read, key=lambda run: run["peak_mb"]) if read else None
    return largest, failures


# ==============================================================================
# Report
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders, e.g. build/signoff/siapush")
    parser.add_argument("--builds", type=float, required=True,
                        help="wall seconds of the project's builds (netlists, sequencer, layout)")
    parser.add_argument("--rate", type=float, default=RATE, help="whole-circuit steps a second on one core")
    args = parser.parse_args(argv)
    try:
        runs = collect(args.folders)
        checks = check_seconds(args.folders)
        figures = budget(runs, args.builds + checks, args.rate)
    except (RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("%-44s %8s %7s %10s %10s %8s %9s %9s" % ("run", "devices", "weight", "steps", "counted",
                                                     "peak_mb", "seconds", "steps/s"))
    for run in runs:
        peak = "-" if run["peak_mb"] is None else "%.0f" % run["peak_mb"]
        if run["steps"] is None:
            devices = "-" if run["command"] else str(run["devices"])
            print("%-44s %8s %7s %10s %10s %8s %9.1f %9s" % (run["name"], devices, "-", "-", "-", peak,
                                                             run["seconds"], "-"))
            continue
        rate = run["steps"] / run["seconds"] if run["seconds"] > 0 else float("nan")
        print("%-44s %8d %7.3f %10d %10.0f %8s %9.1f %9.0f" % (run["name"], run["devices"],
                                                               run["weight"], run["steps"],
                                                               run["weighted"], peak,
                                                               run["seconds"], rate))

    whole = [run for run in runs if run["steps"] is not None and run["weight"] == 1.0]
    measured = sum(run["steps"] for run in whole) / max(sum(run["seconds"] for run in whole), 1e-9)
    print("whole circuit: %d devices, %.0f steps a second measured here" % (figures["whole_devices"], measured))
    print("steps_total = %.0f (limit %d)" % (figures["total_steps"], STEP_LIMIT))
    print("steps_longest = %.0f, %s (limit %d)" % (figures["longest"]["weighted"], figures["longest"]["name"],
                                                   LONGEST_LIMIT))
    print("builds_s = %.0f (project builds %.0f, sign-off checks that are not simulations %.0f)"
          % (args.builds + checks, args.builds, checks))
    print("two_core_minutes = %.1f at %.0f steps a second (limit %.0f)" % (figures["two_core_minutes"],
                                                                            args.rate, MINUTES_LIMIT))
    largest, failures = memory(runs)
    if largest:
        print("peak_memory_mb = %.0f, %s (limit %.0f)" % (largest["peak_mb"], largest["name"],
                                                           MEMORY_LIMIT))
    over = []
    if figures["total_steps"] > STEP_LIMIT:
        over.append("step total")
    if figures["longest"]["weighted"] > LONGEST_LIMIT:
        over.append("longest run")
    if figures["two_core_minutes"] > MINUTES_LIMIT:
        over.append("2-core time")
    for line in failures:
        print("memory: " + line)
    if failures:
        over.append("memory")
    if over:
        print("over budget: " + ", ".join(over))
        return 1
    print("within budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
