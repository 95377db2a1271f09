#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py   steps and time of every bench run
# ------------------------------------------------------------------------------
"""Prints the transient steps and elapsed time of each run under a sign-off folder."""

import argparse
import pathlib
import re
import sys

STEPS   = re.compile(r"^steps = (\d+)", re.M)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="sign-off output folder, e.g. build/signoff/siapush")
    args = parser.parse_args(argv)
    logs = sorted(pathlib.Path(args.folder).glob("spec/*/*/run.log"))
    if not logs:
        print(f"error: no run.log under {args.folder}/spec", file=sys.stderr)
        return 1
    print("%-12s %-24s %10s %10s %12s" % ("bench", "run", "steps", "seconds", "steps/s"))
    for log in logs:
        text = log.read_text(errors="replace")
        steps = STEPS.findall(text)
        elapsed = ELAPSED.findall(text)
        bench, run = log.parent.parent.name, log.parent.name
        if steps and elapsed:
            count, seconds = int(steps[-1]), float(elapsed[-1])
            print("%-12s %-24s %10d %10.1f %12.0f" % (bench, run, count, seconds, count / max(seconds, 1e-9)))
        else:
            print("%-12s %-24s %10s %10s" % (bench, run, "-", "-"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
