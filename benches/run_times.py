#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py   steps and time of every bench run
# ------------------------------------------------------------------------------
"""Prints the transient steps and wall time of each run under a sign-off folder.

The wall time runs from the deck that the sign-off tool writes into the run
folder to the last write of the run's log.
"""

import argparse
import pathlib
import re
import sys

STEPS = re.compile(r"^steps = (\d+)", re.M)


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
        deck = log.parent / "run.sp"
        bench, run = log.parent.parent.name, log.parent.name
        seconds = log.stat().st_mtime - deck.stat().st_mtime if deck.exists() else None
        if steps and seconds:
            count = int(steps[-1])
            print("%-12s %-24s %10d %10.1f %12.0f" % (bench, run, count, seconds, count / seconds))
        else:
            print("%-12s %-24s %10s %10s" % (bench, run, steps[-1] if steps else "-",
                                              "%.1f" % seconds if seconds else "-"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
