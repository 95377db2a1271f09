#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# peak_memory.py   peak memory of a command bench that runs no ngspice
# ------------------------------------------------------------------------------
"""Runs a command and prints peak_memory_mb, the resident peak of its largest
process, for the run-time report.

The command gets PEAK_MEMORY_WATCHED in its environment, so that a script
which starts itself through this one, and the scripts that it calls, are
watched once.
"""

import os
import resource
import subprocess
import sys


def main(argv=None):
    command = sys.argv[1:] if argv is None else argv
    if not command:
        print("usage: peak_memory.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    environment = dict(os.environ, PEAK_MEMORY_WATCHED="1")
    status = subprocess.run(command, env=environment).returncode

    # Linux gives ru_maxrss in kB, over every child and grandchild waited for
    kilobytes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    print(f"peak_memory_mb = {kilobytes / 1024.0:.1f}", flush=True)
    return status if status >= 0 else 128 - status


if __name__ == "__main__":
    sys.exit(main())
