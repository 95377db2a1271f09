#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py   parallel MOS fingers of an extracted netlist into one
# ------------------------------------------------------------------------------
"""Merges the parallel MOS fingers of a flat extracted netlist into m-devices.

Magic extracts every gate stripe of a multi-finger device as a transistor of
its own, which multiplies the device evaluations of a transient by about
eight in the core. Fingers of one model with the same gate, bulk, size and
source/drain pair become one instance with m set to their count, which the
simulator evaluates once and scales. Source and drain may be swapped between
fingers. Junction areas and perimeters are summed per terminal and divided by
m, so the totals of the extraction are kept exactly.

The fingers stay single-finger devices. Written as one device of summed width
with ng fingers, the kit's model scales the outer fringe capacitance by 1/ng
and gave a 48-finger pair device 38% less gate capacitance than its 48
extracted fingers, which would move the tank far from the netlist that the
extraction describes. Copies made with m share one mismatch draw, as the
schematic's multi-finger devices do, and the threshold spread still scales
with the total area. Every other element passes unchanged.
"""

import argparse
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION   = ("ad", "as", "pd", "ps")
SUFFIX     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(ValueError):
    """A netlist line that cannot be merged safely."""


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line at the start of the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Name, nodes (d g s b), model and parameters of a kit MOS instance, or None."""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() != "x":
        return None
    positional = [token for token in tokens[1:] if "=" not in token]
    if not positional or positional[-1].lower() not in MOS_MODELS:
        return None
    if len(positional) != 5:
        raise NetlistError(f"MOS instance without four nodes: {line}")
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not value:
                raise NetlistError(f"empty parameter {key} in: {line}")
            params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"MOS instance without {key}: {line}")
        spice_number(params[key])
    return tokens[0], positional[:4], positional[4], params


def merge(text):
    """The netlist with parallel fingers merged, and the counts before and after."""
    out = []
    groups = {}
    order = []
    before = 0
    for line in join_lines(text):
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, params = mos
        copies = spice_number(params.get("m", "1"))
        rest = tuple(sorted((key, value) for key, value in params.items()
                            if key not in JUNCTION and key != "m"))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), rest)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "gate": gate, "source": source,
                           "bulk": bulk, "model": model, "rest": rest, "count": 0.0,
                           "sums": dict.fromkeys(JUNCTION, 0.0), "slot": len(out)}
            order.append(key)
            out.append(None)
        group = groups[key]
        swapped = drain != group["drain"]
        for junction in JUNCTION:
            if junction in params:
                target = junction
                if swapped:
                    target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[junction]
                # the figure of an instance stands for each of its m copies
                group["sums"][target] += copies * spice_number(params[junction])
        group["count"] += copies

    for key in order:
        group = groups[key]
        count = group["count"]
        fields = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                  group["model"]]
        fields += ["%s=%s" % item for item in group["rest"]]
        fields += ["%s=%.9g" % (junction, group["sums"][junction] / count) for junction in JUNCTION]
        fields.append("m=%.9g" % count)
        out[group["slot"]] = " ".join(fields)
    return "\n".join(out) + "\n", before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("output", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"error: no MOS instance in {args.netlist}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(merged)
    print(f"{args.netlist}: {before} MOS fingers merged into {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
