#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py   routing and slack figures from the flow's reports
# ------------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

ROUTE_KEYS = ("detailedroute__route__drc_errors",
              "detailedroute__antenna__violating__nets")

# The worst endpoint must agree with OpenSTA's own worst slack.
AGREEMENT_NS = 0.001


class ReportError(Exception):
    pass


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        total += value
    return total


def _slack(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}, line {line_number}: slack '{text}' is not a number")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{path}, line {line_number}: endpoint without a constraint ({text})")
    return value


def corner_slacks(path, corner):
    """Worst setup and hold slack in ns over every endpoint of one corner."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}")

    seen_corner = None
    setup = []
    hold = []
    worst = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "corner" and len(fields) == 2:
            seen_corner = fields[1]
        elif fields[0] == "endpoint":
            if len(fields) != 6 or fields[2] != "setup" or fields[4] != "hold":
                raise ReportError(f"{path}, line {number}: unparsed endpoint line")
            setup.append(_slack(fields[3], path, number))
            hold.append(_slack(fields[5], path, number))
        elif fields[0] == "worst":
            if len(fields) != 3 or fields[1] not in ("setup", "hold"):
                raise ReportError(f"{path}, line {number}: unparsed worst line")
            worst[fields[1]] = _slack(fields[2], path, number)
        elif fields[0] not in ("liberty", "parasitics", "derate"):
            raise ReportError(f"{path}, line {number}: unparsed line")

    if seen_corner != corner:
        raise ReportError(f"{path}: report is for corner {seen_corner}, not {corner}")
    if not setup:
        raise ReportError(f"{path}: no endpoint")
    if set(worst) != {"setup", "hold"}:
        raise ReportError(f"{path}: worst setup or hold line missing")

    figures = {"setup": min(setup), "hold": min(hold)}
    for check, value in figures.items():
        if abs(value - worst[check]) > AGREEMENT_NS:
            raise ReportError(f"{path}: worst {check} endpoint {value:.4f} ns against "
                              f"{worst[check]:.4f} ns from the timer")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True, help="metrics of the detailed-route step")
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.route)
        corners = {corner: corner_slacks(getattr(args, corner), corner)
                   for corner in ("slow", "fast")}
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
