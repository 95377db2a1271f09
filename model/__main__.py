# ------------------------------------------------------------------------------
# __main__.py   command line of the behavioural model
# ------------------------------------------------------------------------------
import argparse
import datetime
import math
import os
import sys
import tomllib

import numpy as np

from model import blocks
from model import siapush_model as vco
from model.siapush_model import ParameterError

sys.path.insert(0, os.path.join(blocks.ROOT, "benches"))
import detector_replay  # noqa: E402
import model_post       # noqa: E402
import spectrum         # noqa: E402

CORNER_FILES  = ("signoff/siapush.limits.toml", "benches/crossings.toml")
TEST_VTUNE    = 0.6
END_MARGIN    = 0.1
RECORD_STEP   = 0.02
ROW_STEP      = 0.1
SWINGS        = (0.25, 0.1, 4)
OFFSET_SIGMAS = 3
# drain swings of the drive runs, as parts of the last solution's, per round
DRIVE_ROUNDS  = ((0.9, 1.1), (0.95, 1.05))


# ==============================================================================
# Corners and arguments
# ==============================================================================
def corners():
    """Every corner that the project's configurations define, by name."""
    found = {}
    for name in CORNER_FILES:
        path = os.path.join(blocks.ROOT, name)
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ParameterError(f"cannot read the corners of {name}: {error}") from error
        for corner in config.get("corner", []):
            found[corner["name"]] = corner
    return found


def check_point(code, vtune, corner):
    """Stops on a code, VTUNE or corner that the model cannot serve."""
    known = corners()
    if corner not in known:
        raise ParameterError(f"unknown corner '{corner}', known: {', '.join(sorted(known))}")
    try:
        code_number = float(code)
        vtune_value = float(vtune)
    except ValueError as error:
        raise ParameterError(f"CODE and VTUNE must be numbers: {error}") from error
    if not (code_number == int(code_number) and 0 <= code_number <= 7):
        raise ParameterError(f"CODE {code} is not an integer from 0 to 7")
    code_value = int(code_number)
    supply = float(known[corner]["vdd"])
    if not (math.isfinite(vtune_value) and 0.0 <= vtune_value <= supply):
        raise ParameterError(f"VTUNE {vtune} V lies outside 0 to {supply:.2f} V at {corner}")
    return code_value, vtune_value, supply


def signoff_environment():
    """Corner, supply, run folder, header and cells that signoff hands a command bench."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParameterError(f"run through signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise ParameterError(f"{name} names a missing file")
    return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"],
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def parameters(rows, fref=13.75e9):
    """Runs the block benches of this corner and reads back what they wrote."""
    corner, supply, folder, header, netlist = signoff_environment()
    path = blocks.run_blocks(folder, corner, header, netlist, rows, fref)
    params = blocks.read_parameters(path)
    params["fref"] = fref
    params["supply"] = supply
    return corner, params


def pair_offset(netlist):
    """Assumed gate offset of the pair: OFFSET_SIGMAS times the sigma of the
    threshold difference of its two devices, from the kit's mismatch
    coefficient and the pair's gate area in the netlist."""
    return OFFSET_SIGMAS * math.sqrt(2) * blocks.threshold_mismatch() / math.sqrt(blocks.pair_area(netlist))


def predict(params, code, vtune, leakage=True, driven=False):
    """Operating point of one code with the pair's frozen-swing currents and,
    if driven, the core's change from the drive runs."""
    _, _, folder, header, netlist = signoff_environment()
    first = vco.solve(params, code, vtune)
    pair = blocks.run_pair(folder, header, netlist, code, first["gate_ratio"], SWINGS)
    result = vco.solve(params, code, vtune, pair)
    result["drive_steps"] = 0
    if driven:
        result = drive(params, code, vtune, result)
    result["pair"] = pair
    if leakage:
        offset = pair_offset(netlist)
        rows = blocks.run_pair(folder, header, netlist, code, result["gate_ratio"],
                               (result["amplitude_v"] / 2, 0.0, 1), offset=offset,
                               name=f"model_offset{code}")
        result["rejection_db"] = vco.rejection_db(params, rows, result["f0_hz"])
        result["offset_v"] = offset
    return result


def drive(params, code, vtune, quasi_static):
    """The core driven in the mode of the last solution, twice a round, and
    the operating point solved again with its change (design notes 7.11)."""
    _, _, folder, header, netlist = signoff_environment()
    result, lead, steps = quasi_static, 0.0, 0
    for number, parts in enumerate(DRIVE_ROUNDS):
        swing = result["amplitude_v"] / 2
        runs = [blocks.run_drive(folder, header, netlist, code, vtune, result["f0_hz"], part * swing,
                                 result["gate_ratio"], lead, name=f"model_drive{code}_{number}{k}")
                for k, part in enumerate(parts)]
        steps += sum(run["steps"] for run in runs)
        result = vco.solve_driven(params, code, vtune, runs, quasi_static)
        lead = result["gate_lead_deg"]
    result["drive_steps"] = steps
    return result


def model_offsets(params, results, deck_text, folder):
    """Detector offset E of the model's drains, through the detector's own circuit."""
    points = []
    for result in results:
        positive, negative, second, fourth, peak = vco.model_drains(params, result, result["pair"])
        result["cm2_v"], result["cm4_v"], result["peak_v"] = second, fourth, peak
        points.append({"code": result["code"], "end": "model", "f0": result["f0_hz"],
                       "peak": peak, "dp": positive, "dn": negative})
    return replay(points, deck_text, folder, "model_detector")


# ==============================================================================
# Commands
# ==============================================================================
def command_check(args):
    check_point(args.code, args.vtune, args.corner)
    return 0


def command_point(args):
    corner, supply, folder, header, netlist = signoff_environment()
    code, vtune, _ = check_point(os.environ.get("SIGNOFF_CODE", args.code),
                                 os.environ.get("SIGNOFF_VTUNE", args.vtune), corner)
    _, params = parameters((vtune, vtune, 1.0))
    result = predict(params, code, vtune, driven=True)
    text = blocks.compose(os.path.join(blocks.ROOT, "benches", "model.sp"), header, netlist)
    offsets, steps = model_offsets(params, [result], text, folder)
    benches = ", ".join(params["sources"] + [f"model_pair{code}", f"model_offset{code}", "model_detector"])
    lines = [f"corner {corner}, code {code}, VTUNE {vtune:.3f} V",
             f"block benches {benches}",
             f"model  2f0              {result['f2_ghz']:9.3f} GHz",
             f"model  amplitude        {result['amplitude_v']:9.3f} V differential drain peak",
             f"model  f0 rejection     {result['rejection_db']:9.1f} dBc at RFOUT, pair offset "
             f"{1e3 * result['offset_v']:.2f} mV ({OFFSET_SIGMAS} sigma)",
             f"model  detector error E {offsets[code]:9.1f} mV"]
    with open(os.path.join(folder, "model_point.txt"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"f2_ghz = {result['f2_ghz']:.4f}")
    print(f"amplitude_v = {result['amplitude_v']:.4f}")
    print(f"rejection_db = {result['rejection_db']:.2f}")
    print(f"e_mv = {offsets[code]:.2f}")
    print(f"steps = {steps + result['drive_steps']}")
    return 0


def printed_figures(output, prefix):
    """Figures 'name = value' whose name starts with prefix."""
    found = {}
    for line in output.splitlines():
        parts = line.strip().strip('"').split("=")
        if len(parts) == 2 and parts[0].strip().startswith(prefix):
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError as error:
                raise ParameterError(f"unreadable figure line '{line.strip()}'") from error
    return found


def replay(points, deck_text, folder, name):
    """Detector offset E in mV of each point, and the replay's steps."""
    header = detector_replay.deck_header(deck_text)
    with open(os.path.join(blocks.ROOT, "benches", "detector_constants.spice"), encoding="utf-8") as handle:
        gain, offset = detector_replay.read_constants(handle.read())
    output = blocks.run_deck(detector_replay.replay_deck(points, header, gain, offset), folder, name)
    steps = printed_figures(output, "replay_steps")
    offsets = printed_figures(output, "e_mv_code")
    if "replay_steps" not in steps:
        raise ParameterError(f"{name} printed no step count")
    result = {}
    for point in points:
        key = f"e_mv_code{point['code']}_{point['end']}"
        if key not in offsets:
            raise ParameterError(f"{name} printed no {key}")
        result[point["code"]] = offsets[key]
    return result, int(steps["replay_steps"])


def tuning_rows(supply, step=ROW_STEP):
    """C-V rows from END_MARGIN to supply - END_MARGIN in equal steps near step."""
    first, last = END_MARGIN, supply - END_MARGIN
    count = max(1, round((last - first) / step))
    return first, last, (last - first) / count


def overlaps(low, high):
    """Overlap in MHz of each code's band with the next code's, which lies below it."""
    return [1e3 * (high[code + 1] - low[code]) for code in range(7)]


def command_blocks(args):
    corner, supply, folder, _, _ = signoff_environment()
    first, last, _ = tuning_rows(supply)
    _, params = parameters((first, last, last - first))
    low, high = {}, {}
    print("code  f2_low_ghz  f2_high_ghz  amplitude_low_v  amplitude_high_v")
    for code in range(8):
        bottom = predict(params, code, first, leakage=False)
        top = predict(params, code, last, leakage=False)
        low[code], high[code] = bottom["f2_ghz"], top["f2_ghz"]
        print(f"{code:4d}  {low[code]:10.4f}  {high[code]:11.4f}  {bottom['amplitude_v']:15.3f}"
              f"  {top['amplitude_v']:16.3f}")
    print(f"f2_low_ghz = {min(low.values()):.4f}")
    print(f"f2_high_ghz = {max(high.values()):.4f}")
    print(f"overlap_min_mhz = {min(overlaps(low, high)):.2f}")
    return 0


def command_records(args):
    corner, supply, folder, header, netlist = signoff_environment()
    rows = tuning_rows(supply)
    _, params = parameters(rows)
    first, last, step = rows
    coarse = [first + i * step for i in range(round((last - first) / step) + 1)]
    fine = [round(first + i * RECORD_STEP, 4) for i in range(round((last - first) / RECORD_STEP) + 1)]
    stamp = (f"# generated by python3 -m model records, corner {corner}, "
             f"{datetime.date.today().isoformat()}, every figure from the model")

    # the pair's frozen swing moves little with VTUNE, so it is taken at every
    # second C-V row and the nearest one serves each point
    tuning = []
    pair_rows = coarse[::2] if len(coarse) % 2 else coarse[::2] + [coarse[-1]]
    for code in range(8):
        pairs = {}
        for vtune in pair_rows:
            first_pass = vco.solve(params, code, vtune)
            pairs[vtune] = blocks.run_pair(folder, header, netlist, code, first_pass["gate_ratio"],
                                           SWINGS, name=f"model_pair{code}_{vtune:.3f}")
        curve = []
        for vtune in fine:
            nearest = min(pairs, key=lambda row: abs(row - vtune))
            curve.append(vco.solve(params, code, vtune, pairs[nearest]))
        frequency = np.array([point["f2_ghz"] for point in curve])
        slope = np.gradient(frequency, np.array(fine)) * 1e3
        for point, kvco in zip(curve, slope):
            tuning.append(f"{code},{point['vtune_v']:.2f},{point['f2_ghz']:.5f},{kvco:.1f},"
                          f"{point['amplitude_v']:.4f}")
    with open(os.path.join(folder, "tuning.csv"), "w", encoding="utf-8") as handle:
        handle.write(stamp + "\n" + "code,vtune_v,f2_ghz,kvco_mhz_per_v,amplitude_v\n"
                     + "\n".join(tuning) + "\n")

    test = [predict(params, code, TEST_VTUNE, leakage=False) for code in range(8)]
    text = blocks.compose(os.path.join(blocks.ROOT, "benches", "model.sp"), header, netlist)
    offsets, steps = model_offsets(params, test, text, folder)
    with open(os.path.join(folder, "offset.csv"), "w", encoding="utf-8") as handle:
        handle.write(stamp + f", VTUNE {TEST_VTUNE} V\n" + "code,e_mv,amplitude_v,f2_ghz\n")
        for result in test:
            handle.write(f"{result['code']},{offsets[result['code']]:.2f},{result['amplitude_v']:.4f},"
                         f"{result['f2_ghz']:.5f}\n")
    print(f"e_mv_min = {min(offsets.values()):.2f}")
    print(f"e_mv_max = {max(offsets.values()):.2f}")
    print(f"steps = {steps}")
    return 0


def command_bench(args):
    corner, supply, folder, header, netlist = signoff_environment()
    vtune = float(os.environ.get("SIGNOFF_VTUNE", args.vtune))
    _, params = parameters((vtune, vtune, 1.0))
    model = {code: predict(params, code, vtune, leakage=False, driven=True) for code in range(8)}

    # whole VCO, core as signoff hands it (extracted)
    text = blocks.compose(os.path.join(blocks.ROOT, "benches", "model.sp"), header, netlist,
                          params={"vtune_held": f"{vtune:.4f}"})
    output = blocks.run_deck(text, folder, "model_whole")
    steps = printed_figures(output, "steps")
    if "steps" not in steps:
        raise ParameterError("the whole-circuit run printed no step count")
    wave = spectrum.read_wrdata(os.path.join(folder, "model.dat"))
    points = model_post.measure_points(wave)
    transistor_e, replay_steps = replay(points, text, folder, "model_replay")
    model_e, model_steps = model_offsets(params, [model[code] for code in range(8)], text, folder)
    e_errors, e_worst, e_code = model_post.offset_errors(model_e, transistor_e)

    errors, worst, worst_code = model_post.frequency_errors(
        {code: model[code]["f2_ghz"] for code in model},
        {point["code"]: point["f2_ghz"] for point in points})
    print("code  model_f2_ghz  transistor_f2_ghz  error_pct  model_peak_v  transistor_peak_v"
          "  transistor_window_peak_v  model_e_mv  transistor_e_mv  e_error_mv  model_cm2_mv"
          "  model_cm4_mv")
    for point in points:
        code = point["code"]
        print(f"{code:4d}  {model[code]['f2_ghz']:12.4f}  {point['f2_ghz']:17.4f}  {errors[code]:9.3f}"
              f"  {model[code]['peak_v']:12.3f}  {point['peak']:17.3f}  {point['window_peak']:24.3f}"
              f"  {model_e[code]:10.1f}"
              f"  {transistor_e[code]:15.1f}  {e_errors[code]:10.1f}  {1e3 * model[code]['cm2_v']:12.1f}"
              f"  {1e3 * model[code]['cm4_v']:12.1f}")
    print(f"freq_error_max_pct = {worst:.4f}")
    print(f"freq_error_worst_code = {worst_code}")
    print(f"offset_error_max_mv = {e_worst:.2f}")
    print(f"offset_error_worst_code = {e_code}")
    drive_steps = sum(model[code]["drive_steps"] for code in model)
    print(f"steps = {int(steps['steps']) + replay_steps + model_steps + drive_steps}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    sub = parser.add_subparsers(dest="command", required=True)
    check = sub.add_parser("check", help="check a code, VTUNE and corner before any run")
    check.add_argument("--code", required=True)
    check.add_argument("--vtune", required=True)
    check.add_argument("--corner", required=True)
    check.set_defaults(run=command_check)
    point = sub.add_parser("point", help="model at one code and VTUNE (command bench)")
    point.add_argument("--code", default="3")
    point.add_argument("--vtune", default=str(TEST_VTUNE))
    point.set_defaults(run=command_point)
    bench = sub.add_parser("bench", help="model against the whole VCO at the eight codes (command bench)")
    bench.add_argument("--vtune", default=str(TEST_VTUNE))
    bench.set_defaults(run=command_bench)
    block = sub.add_parser("blocks", help="model band and overlap from block benches alone (command bench)")
    block.set_defaults(run=command_blocks)
    records = sub.add_parser("records", help="tuning curves and offsets of one corner (command bench)")
    records.set_defaults(run=command_records)
    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # largest ngspice run, for the run-time report
    if blocks.peaks:
        print(f"peak_memory_mb = {max(peak for _, peak in blocks.peaks):.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
