#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py   datasheet of the macro from the last sign-off run
# ------------------------------------------------------------------------------
"""Writes doc/datasheet.rst from a sign-off run folder and the model records.

Sign-off's own table calls every figure schematic, so the mark of a bench is
taken from the cells that its run simulated (cells.spice of the run) against
the [[cell]] entries of the configuration that name an extracted netlist.
"""

import argparse
import csv
import datetime
import json
import math
import pathlib
import re
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pnoise_post  # noqa: E402

TABLE_COLUMNS   = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS   = ["row", "where", "value", "unit", "netlist"]
TUNING_COLUMNS  = ["code", "vtune_v", "f2_ghz", "kvco_mhz_per_v", "amplitude_v"]
OFFSET_COLUMNS  = ["code", "e_mv", "amplitude_v", "f2_ghz"]
RECORD_CORNERS  = ("tt", "slow_cold", "fast_hot", "ss_27", "ff_27")
TEST_CORNERS    = ("ss_27", "ff_27")
CODES           = range(8)
TEST_VTUNE_V    = 0.6
DATE            = re.compile(r"\b(\d{4}-\d{2}-\d{2})\b")
FIGURE          = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CSPARAM         = re.compile(r"^\s*\.csparam\s+(\w+)\s*=\s*(\S+)", re.I)
ROW_CONDITIONS  = {"rejection": "codes 0, 3 and 7, VTUNE = 0.6 V"}
UNSETTLED       = ("Each point is taken 1 to 4 ns after VTUNE steps to it, before the varactor bias has "
                   "settled, so its figures are not settled values.")

PINS = [
    ("VDD, VSS", "supply", "1.08 to 1.32 V", "single supply of every block"),
    ("RFOUT", "output", "50 ohm, AC-coupled", "2f0 output"),
    ("VTUNE", "analog input", "0.1 V to VDD - 0.1 V", "fine tuning, from the loop filter"),
    ("IREF", "analog input", "100 uA into the macro", "bias reference from the chip bias generator"),
    ("EN", "digital input", "", "enables the tail and the buffer"),
    ("BAND[2:0]", "digital input", "0 to 7", "band code in normal mode, 7 is the lowest band"),
    ("TEST", "digital input", "", "test mode, biases the detector"),
    ("CLK", "digital input", "50 MHz", "tester clock of the sequencer and the comparator"),
    ("RST_N", "digital input", "", "sequencer reset, active low"),
    ("VTH", "analog input", "0.2 to 1.1 V", "comparator threshold forced by the tester"),
    ("AMPP, AMPN", "analog output", "DC", "detector peak and replica levels, read by the tester. VPK and "
     "VREP behind 50 kohm each; G and A0 were fitted with 100 Mohm on each pin"),
    ("PASS[7:0], DONE", "digital output", "", "pass bit of each code, sequence complete"),
]

BLOCK_DIAGRAM = """\
 IREF --> reference --> RC filter --> tail mirror, segments --+                          VDD
 EN   -->  (cascode gate, filtered bias)                      |                           |
                                                             CS --|cmim|--> buffer --> choke + cmim --> RFOUT (50 ohm)
            +---- pair ----------------------------------------+
  primary   |  DP/DN <-- bank[2:0] <-- CODE <-- sequencer <-- CLK, RST_N, TEST, BAND[2:0]
  (L1, VDD) |                                       ^   |
  secondary |  GP/GN <-- varactors <-- VTUNE        |   +--> PASS[7:0], DONE
  (L2, VDD) |                                      CMP
            +-- DP/DN --> peak detector --> VPK --> StrongARM <-- VTH
                                  +--> AMPP, AMPN (test pins)"""


class SheetError(Exception):
    """An input of the datasheet that is missing or cannot be read."""


# ==============================================================================
# Sign-off run
# ==============================================================================
def _need(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SheetError(f"missing {what}: {path}")
    return path


def file_date(path):
    stamp = pathlib.Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


def read_table(path):
    """Rows of spec/table.md, keyed by the row's description."""
    path = _need(path, "specification table")
    lines = [line.strip() for line in path.read_text(encoding="utf-8").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SheetError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise SheetError(f"{path}: header {header}, expected {TABLE_COLUMNS}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]):
        raise SheetError(f"{path}: no rule under the header")
    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        if not (line.startswith("|") and line.endswith("|")):
            raise SheetError(f"{path}:{number}: not a table row")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise SheetError(f"{path}:{number}: {len(cells)} cells, expected {len(TABLE_COLUMNS)}")
        row = dict(zip(TABLE_COLUMNS, cells))
        if row["Worst"]:
            _number(row["Worst"], f"{path}:{number}")
        rows[row["Row"]] = row
    return rows


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SheetError(f"{where}: '{text}' is not finite")
    return value


def read_values(path):
    """Rows of spec/values.csv, each with its value as a float."""
    path = _need(path, "value list")
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise SheetError(f"{path}: header {header}, expected {VALUE_COLUMNS}")
        values = []
        for number, cells in enumerate(reader, start=2):
            if not cells:
                continue
            if len(cells) != len(VALUE_COLUMNS):
                raise SheetError(f"{path}:{number}: {len(cells)} fields, expected {len(VALUE_COLUMNS)}")
            entry = dict(zip(VALUE_COLUMNS, cells))
            entry["value"] = _number(entry["value"], f"{path}:{number}")
            values.append(entry)
    if not values:
        raise SheetError(f"{path}: no values")
    return values


def read_report(path):
    path = _need(path, "sign-off report")
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
        verdict = report["verdict"]
        checks = report["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise SheetError(f"{path}: unreadable report ({error})") from None
    if not isinstance(verdict, str) or not isinstance(checks, dict):
        raise SheetError(f"{path}: no verdict or checks")
    report["date"] = file_date(path)
    return report


def check_items(report, check, path="report.json"):
    try:
        items = report["checks"][check]["items"]
    except (KeyError, TypeError):
        raise SheetError(f"{path}: no {check} check") from None
    return {item["name"]: item for item in items}


# ==============================================================================
# Configuration
# ==============================================================================
def read_config(path, root=ROOT):
    """A configuration with its included files merged: lists add up."""
    path = _need(path, "configuration")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    merged = {}
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(pathlib.Path(root) / include, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def extracted_cells(config):
    return {cell["name"] for cell in config.get("cell", []) if cell.get("extracted")}


def bench_entry(config, name):
    for bench in config.get("bench", []):
        if bench.get("name") == name:
            return bench
    raise SheetError(f"no [[bench]] named {name} in the configuration")


def bench_cells(run, bench):
    """Cells that a bench's first run simulated, and those it ran extracted,
    from the cells.spice that sign-off wrote for the run."""
    folders = sorted((pathlib.Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        return None, None
    text = folders[0].read_text(encoding="utf-8", errors="replace")
    cells = {match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    extracted = {match.group(1).lower() for match in re.finditer(r"^\*\s*(\S+), extracted\b", text, re.M)}
    return cells, extracted


def mark(config, run, bench):
    """model, schematic, extracted (cells) or logic for one bench of a run."""
    entry = bench_entry(config, bench)
    if "command" in entry:
        return "model" if entry.get("cell") else "logic"
    cells, extracted = bench_cells(run, bench)
    if cells is None:
        raise SheetError(f"{run}: no run of bench {bench} with its cells.spice")
    if not cells:
        raise SheetError(f"{run}: bench {bench} simulated no cell")
    drawn = sorted(cells & extracted_cells(config))
    for name in drawn:
        if name not in extracted:
            raise SheetError(f"{run}: the configuration runs {name} extracted, "
                             f"but bench {bench} simulated its schematic")
    if drawn:
        return "extracted (%s)" % ", ".join(name.replace("vco_", "") for name in drawn)
    return "schematic"


# ==============================================================================
# Bench logs
# ==============================================================================
def run_folders(run, bench):
    folders = sorted(path for path in (pathlib.Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise SheetError(f"{run}: no run of bench {bench}")
    return folders


def log_figures(path):
    """name = number lines of a log."""
    path = _need(path, "bench log")
    figures = {}
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def log_table(path, first):
    """The whitespace table of a post log whose header starts with first."""
    path = _need(path, "bench log")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    for index, line in enumerate(lines):
        names = line.split()
        if names and names[0] == first:
            rows = []
            for row_line in lines[index + 1:]:
                cells = row_line.split()
                if len(cells) != len(names):
                    break
                try:
                    rows.append(dict(zip(names, (float(cell) for cell in cells))))
                except ValueError:
                    break
            if not rows:
                raise SheetError(f"{path}: table under '{first}' has no rows")
            return rows
    raise SheetError(f"{path}: no table headed '{first}'")


def read_constants(path):
    path = _need(path, "detector constants")
    constants = {}
    for line in path.read_text(encoding="utf-8").splitlines():
        match = CSPARAM.match(line)
        if match:
            constants[match.group(1)] = _number(match.group(2), str(path))
    for name in ("det_gain", "det_offset"):
        if name not in constants:
            raise SheetError(f"{path}: no {name}")
    return constants


def read_self_heating(path):
    """Each HBT's name, selft and dtemp from the buffer schematic."""
    path = _need(path, "buffer schematic")
    found = re.findall(r"name=(\w+)[^}]*\bmodel=npn13G2\b[^}]*\bselft=(\d)\s+dtemp=([0-9.]+)",
                       path.read_text(encoding="utf-8"))
    if not found:
        raise SheetError(f"{path}: no npn13G2 with selft and dtemp")
    return [(name, int(selft), float(dtemp)) for name, selft, dtemp in found]


def read_pending(path):
    path = _need(path, "open items")
    rows = []
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SheetError(f"{path}:{number}: a key without its reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


# ==============================================================================
# Model records
# ==============================================================================
def read_record(path, columns, corner):
    """Rows of one model record, and the date of its first-line comment."""
    path = _need(path, f"model record of {corner}")
    lines = path.read_text(encoding="utf-8").splitlines()
    if not lines or not lines[0].startswith("#"):
        raise SheetError(f"{path}: no comment line naming generator, corner and date")
    comment = lines[0]
    if not re.search(r"\b%s\b" % re.escape(corner), comment):
        raise SheetError(f"{path}: comment does not name corner {corner}")
    date = DATE.search(comment)
    if not date:
        raise SheetError(f"{path}: comment gives no date")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != columns:
        raise SheetError(f"{path}: header {header}, expected {columns}")
    rows = []
    for number, cells in enumerate(reader, start=3):
        if not cells:
            continue
        if len(cells) != len(columns):
            raise SheetError(f"{path}:{number}: {len(cells)} fields, expected {len(columns)}")
        row = {name: _number(cell, f"{path}:{number}") for name, cell in zip(columns, cells)}
        if row["code"] not in CODES:
            raise SheetError(f"{path}:{number}: code {row['code']} is not 0 to 7")
        row["code"] = int(row["code"])
        rows.append(row)
    missing = sorted(set(CODES) - {row["code"] for row in rows})
    if missing:
        raise SheetError(f"{path}: no rows for codes {missing}")
    return {"rows": rows, "date": date.group(1), "comment": comment.lstrip("# ").strip()}


def read_records(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise SheetError(f"missing model records: {folder} (make model-records writes them)")
    records = {}
    for corner in RECORD_CORNERS:
        tuning = read_record(folder / corner / "tuning.csv", TUNING_COLUMNS, corner)
        for code in CODES:
            if sum(1 for row in tuning["rows"] if row["code"] == code) < 2:
                raise SheetError(f"{folder / corner / 'tuning.csv'}: code {code} has fewer than two VTUNE points")
        offset = read_record(folder / corner / "offset.csv", OFFSET_COLUMNS, corner)
        codes = [row["code"] for row in offset["rows"]]
        if len(codes) != len(set(codes)):
            raise SheetError(f"{folder / corner / 'offset.csv'}: a code is given twice")
        records[corner] = {"tuning": tuning, "offset": offset}
    return records


def offsets(records):
    """E at tt for each code, with its move at each test-temperature corner."""
    table = []
    by_corner = {corner: {row["code"]: row for row in records[corner]["offset"]["rows"]}
                 for corner in ("tt",) + TEST_CORNERS}
    for code in CODES:
        typical = by_corner["tt"][code]["e_mv"]
        moves = [by_corner[corner][code]["e_mv"] - typical for corner in TEST_CORNERS]
        table.append({"code": code, "e_mv": typical, "low_mv": min(moves), "high_mv": max(moves),
                      **{corner: by_corner[corner][code]["e_mv"] for corner in TEST_CORNERS}})
    return table


def tuning_summary(records, corner):
    rows = records[corner]["tuning"]["rows"]
    summary = []
    for code in CODES:
        points = sorted((row for row in rows if row["code"] == code), key=lambda row: row["vtune_v"])
        summary.append({"code": code,
                        "f2_low": min(row["f2_ghz"] for row in points),
                        "f2_high": max(row["f2_ghz"] for row in points),
                        "kvco_low": min(row["kvco_mhz_per_v"] for row in points),
                        "kvco_high": max(row["kvco_mhz_per_v"] for row in points),
                        "amp_low": min(row["amplitude_v"] for row in points),
                        "amp_high": max(row["amplitude_v"] for row in points)})
    return summary


def model_at(records, corner, code, vtune):
    points = sorted((row for row in records[corner]["tuning"]["rows"] if row["code"] == code),
                    key=lambda row: row["vtune_v"])
    if not points[0]["vtune_v"] - 1e-6 <= vtune <= points[-1]["vtune_v"] + 1e-6:
        raise SheetError(f"model records of {corner} do not reach VTUNE = {vtune} V at code {code}")
    for left, right in zip(points, points[1:]):
        if left["vtune_v"] - 1e-6 <= vtune <= right["vtune_v"] + 1e-6:
            span = right["vtune_v"] - left["vtune_v"]
            share = 0.0 if span == 0 else (vtune - left["vtune_v"]) / span
            return left["f2_ghz"] + share * (right["f2_ghz"] - left["f2_ghz"])
    return points[-1]["f2_ghz"]


# ==============================================================================
# reStructuredText
# ==============================================================================
def rst_table(header, rows):
    text = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[column]) for row in text) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(text[0], widths)).rstrip(), rule]
    for row in text[1:]:
        cells = [row[0] or ".."] + row[1:]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def paragraphs(parts):
    """Parts joined by blank lines, with plain paragraphs wrapped at 100 columns."""
    blocks = []
    for part in parts:
        plain = not part.startswith(("::", "..", "#.", "=")) and "\n" not in part
        blocks.append(textwrap.fill(part, 100, break_on_hyphens=False) if plain else part)
    return "\n\n".join(blocks)


def heading(text, underline):
    return f"{text}\n{underline * len(text)}"


def fmt(value, digits=4):
    if abs(value) >= 10 ** digits:
        return f"{value:,.0f}"
    return f"{value:.{digits}g}"


# ==============================================================================
# Datasheet
# ==============================================================================
class Sheet:
    def __init__(self, run, config_path, records_folder, root=ROOT, plot_folder=None, pnoise_corners=None):
        self.root = pathlib.Path(root)
        self.run = pathlib.Path(run)
        if not self.run.is_dir():
            raise SheetError(f"missing sign-off run folder: {self.run}")
        self.config = read_config(config_path, self.root)
        self.table = read_table(self.run / "spec" / "table.md")
        self.values = read_values(self.run / "spec" / "values.csv")
        self.report = read_report(self.run / "report.json")
        self.spec_items = check_items(self.report, "spec", self.run / "report.json")
        core_folder = self.run.parent / "vco_core"
        self.core_report = read_report(core_folder / "report.json")
        self.core_config = read_config(self.root / "signoff" / "vco_core.toml", self.root)
        self.records = read_records(records_folder)
        self.constants = read_constants(self.root / "benches" / "detector_constants.spice")
        self.pending = read_pending(self.root / "signoff" / "pending")
        self.self_heating = read_self_heating(self.root / "xschem" / "buffer.sch")
        self.run_name = f"sign-off run of {self.report['date']} with the verdict {self.report['verdict']}"
        self.specs = {spec["name"]: spec for spec in self.config.get("spec", [])}
        self.pnoise_corners = pnoise_corners
        self.pnoise_corners_name = None
        if pnoise_corners is not None:
            logs = sorted((pathlib.Path(pnoise_corners) / "spec").glob("*/*/post.log"))
            if not logs:
                raise SheetError(f"{pnoise_corners}: no run of the corner phase-noise bench")
            day = datetime.date.fromtimestamp(max(log.stat().st_mtime for log in logs))
            self.pnoise_corners_name = f"signoff sim of {day.isoformat()}"
        for row in {entry["row"] for entry in self.values}:
            if row not in self.specs:
                raise SheetError(f"values.csv names row {row}, which the configuration does not hold")
        self.plots = self.make_plots(pathlib.Path(plot_folder)) if plot_folder else {}

    # ---------------------------------------------------------------------------
    # plots
    # ---------------------------------------------------------------------------
    def make_plots(self, folder):
        """Each plot written as a PNG beside the datasheet, with its sentence."""
        import datasheet_plots as plots

        snippets = {}
        try:
            rows = self.records["tt"]["tuning"]["rows"]
            model = {}
            for code in CODES:
                points = sorted((row["vtune_v"], row["f2_ghz"]) for row in rows if row["code"] == code)
                model[code] = tuple(zip(*points))
            tune = log_table(self.run / "spec" / "tune" / "tt" / "post.log", "code")
            transistor = [(int(row["code"]), row["vtune_v"], row["f2_ghz"]) for row in tune]
            plots.tuning(model, transistor, folder / "plot_tuning.png")
            snippets["tuning"] = self._figure(
                "plot_tuning.png", "2f0 against VTUNE for the eight codes is shown below. The curves "
                f"are the model's (marked model, record of {self.records['tt']['tuning']['date']}) and "
                f"the points the tune bench's at tt (marked {mark(self.config, self.run, 'tune')}, "
                f"{self.run_name}).")

            corners = {}
            for corner in [corner["name"] for corner in self.config.get("corner", [])]:
                path = self.run / "spec" / "tune" / corner / "post.log"
                table = log_table(path, "code")
                corners[corner] = ([row["f2_ghz"] for row in table], [row["pout_dbm"] for row in table])
            plots.pout(corners, folder / "plot_pout.png")
            snippets["pout"] = self._figure(
                "plot_pout.png", "The output power against 2f0 at each corner is shown below, from "
                f"the tune bench (marked {mark(self.config, self.run, 'tune')}, {self.run_name}).")

            time, envelope = plots.startup_envelope(self.run / "spec" / "startup" / "slow_cold" / "startup.dat")
            plots.startup(time, envelope, folder / "plot_startup.png")
            snippets["startup"] = self._figure(
                "plot_startup.png", "The start-up envelope at slow_cold is shown below, from the startup "
                f"bench (marked {mark(self.config, self.run, 'startup')}, {self.run_name}).")

            points = plots.detector_errors(run_folders(self.run, "detector"))
            plots.detector(points, folder / "plot_detector.png")
            snippets["detector"] = self._figure(
                "plot_detector.png", "The detector's reading error against the amplitude at its pins, "
                "over every mismatch sample, is shown below, from the detector bench "
                f"(marked {mark(self.config, self.run, 'detector')}, {self.run_name}).")
        except plots.PlotError as error:
            raise SheetError(str(error)) from None
        return snippets

    @staticmethod
    def _figure(name, sentence):
        return textwrap.fill(sentence, 100, break_on_hyphens=False) + f"\n\n.. image:: {name}\n   :width: 90%"

    # ---------------------------------------------------------------------------
    # rows
    # ---------------------------------------------------------------------------
    def row_mark(self, name):
        spec = self.specs[name]
        bench = spec["figure"].split(".")[0]
        if not any(entry["row"] == name for entry in self.values):
            return "", bench
        base = mark(self.config, self.run, bench)
        post = [folder / "post.log" for folder in run_folders(self.run, bench)]
        if any(path.is_file() and "estimate:" in path.read_text(errors="replace") for path in post):
            base += ", estimate"
        return base, bench

    def row_values(self, name):
        return [entry for entry in self.values if entry["row"] == name]

    def status(self, name):
        spec = self.specs[name]
        item = self.spec_items.get(name)
        table_row = self.table.get(spec.get("about", ""))
        if table_row is None:
            raise SheetError(f"table.md has no row for {name} ('{spec.get('about', '')}')")
        if item is None:
            if spec.get("stretch"):
                return ("not measured, stretch" if not table_row["Worst"] else
                        "met, stretch" if table_row["Status"].startswith("met") else "missed, stretch")
            raise SheetError(f"report.json has no spec item {name}")
        if item["status"] == "pass":
            return "met"
        return "open" if item.get("pending") else "failed"

    def characteristics(self):
        corners = [corner["name"] for corner in self.config.get("corner", [])]
        header = ["Row", "Limit", "Unit"] + corners + ["Worst", "View", "Bench", "Status"]
        rows = []
        for name, spec in self.specs.items():
            about = spec.get("about", "")
            table_row = self.table.get(about)
            if table_row is None:
                raise SheetError(f"table.md has no row for {name} ('{about}')")
            entries = self.row_values(name)
            by_corner = {}
            for entry in entries:
                corner = entry["where"].split()[0].rstrip(",")
                if entry["unit"] != spec.get("unit", entry["unit"]):
                    raise SheetError(f"values.csv gives {name} in {entry['unit']}, the row is in {spec['unit']}")
                by_corner.setdefault(corner, []).append(entry["value"])
            cells = []
            for corner in corners:
                found = by_corner.get(corner)
                if not found:
                    cells.append("")
                elif len(found) == 1:
                    cells.append(fmt(found[0], 4))
                else:
                    cells.append(f"{fmt(min(found), 4)} to {fmt(max(found), 4)}")
            view, bench = self.row_mark(name)
            worst = table_row["Worst"]
            where = table_row["Where"]
            worst_text = f"{fmt(float(worst), 4)} ({where})" if worst else "not measured"
            if worst and name in ROW_CONDITIONS:
                worst_text += f", {ROW_CONDITIONS[name]}"
            rows.append([name, table_row["Limit"], spec.get("unit", "")] + cells +
                        [worst_text, view or "none", bench, self.status(name)])
        return header, rows

    # ---------------------------------------------------------------------------
    # sections
    # ---------------------------------------------------------------------------
    def description(self):
        return paragraphs([
            heading("1. Description", "="),
            "siapush is a push-push LC VCO hard macro on IHP SG13G2 for the clock synthesizer of an "
            "optical-link transceiver. A cross-coupled sg13_lv NMOS pair oscillates at f0 = 13.25 to "
            "14.25 GHz in a transformer-coupled tank, with the drains on the primary and the gates on "
            "the secondary. The second harmonic (26.5 to 28.5 GHz) is taken from the common-source node "
            "CS and AC-coupled into an npn13G2 common-emitter buffer that drives RFOUT into 50 ohm. A "
            "3-bit cap_cmim bank on the drains selects one of eight bands, and MOS varactors on the gates "
            "tune within a band from VTUNE. A cascoded NMOS mirror sets the tail current from IREF.",
            "In test mode a replica-compensated peak detector reports the tank amplitude as a DC level "
            "on AMPP and AMPN. A StrongARM comparator clocked by the tester compares it with the forced "
            "threshold VTH, and a sequencer steps the band code and latches one pass bit per code.",
            "The blocks and their signals are shown below.",
            "::\n\n" + "\n".join("    " + line for line in BLOCK_DIAGRAM.splitlines()),
        ])

    def pins(self):
        return paragraphs([
            heading("2. Pins", "="),
            "The macro has the pins in the following table. Digital inputs are 1.2 V CMOS levels.",
            rst_table(["Pin", "Direction", "Range", "Function"], [list(pin) for pin in PINS]),
        ])

    def conditions(self):
        rows = []
        for corner in self.config.get("corner", []):
            passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
            rows.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:.2f}",
                         f"{corner['temp']:g}", passives or "typical"])
        return paragraphs([
            heading("3. Operating conditions", "="),
            "The macro works from a single supply of 1.08 to 1.32 V over a temperature range of -40 to "
            "105 C, with 100 uA into IREF and VTUNE between 0.1 V and VDD - 0.1 V. The sign-off corners "
            "are given in the following table.",
            rst_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives and HBT"], rows),
            "The HBTs of the buffer are simulated without the kit's self-heating network, which stalls "
            "at zero current and when cold. Each runs at a fixed rise above the ambient temperature "
            "instead, given in the following table (xschem/buffer.sch).",
            rst_table(["Device", "selft", "Temperature rise (K)"],
                      [[name, selft, f"{dtemp:.1f}"] for name, selft, dtemp in self.self_heating]),
        ])

    def electrical(self):
        header, rows = self.characteristics()
        parts = [
            heading("4. Electrical characteristics", "="),
            f"Every figure in this section comes from the {self.run_name}, of configuration "
            f"{self.report.get('name', 'siapush')}. The view names what was simulated: extracted (core) "
            "for a bench whose drawn core ran from its extracted netlist, schematic for a bench of "
            "schematic leaves alone, model for the Python model and logic for the sequencer. The "
            "figures over the corners and the limits of the specification are given in the following "
            "table. A row over mismatch samples gives the range of its samples at tt.",
            rst_table(header, rows),
        ]
        parts += self.tune_points()
        parts += self.stress()
        parts += self.phase_noise()
        parts += self.tail_bias()
        for name in ("pout", "startup"):
            if name in self.plots:
                parts.append(self.plots[name])
        return paragraphs(parts)

    def tune_points(self):
        folder = self.run / "spec" / "tune" / "tt"
        table = log_table(folder / "post.log", "code")
        view = mark(self.config, self.run, "tune")
        rows = [[int(row["code"]), f"{row['vtune_v']:.2f}", f"{row['f2_ghz']:.3f}", f"{row['peak_v']:.3f}",
                 f"{row['pout_dbm']:.2f}", f"{row['rejection_db']:.1f}", f"{row['current_ma']:.2f}"]
                for row in table]
        return [heading("4.1 Figures at each code", "-"),
                "The tune bench at tt gives the following figures at each code and VTUNE end, marked "
                f"{view}, from the {self.run_name}. {UNSETTLED} The current is the whole macro's supply "
                "current in normal mode.",
                rst_table(["Code", "VTUNE (V)", "2f0 (GHz)", "Drain peak (V)", "Pout (dBm)",
                           "f0 rejection (dB)", "Current (mA)"], rows)]

    def stress(self):
        names = [("stress_vgs_peak_v", "Pair gate to source"), ("stress_vdg_peak_v", "Pair drain to gate"),
                 ("stress_vds_peak_v", "Pair drain to source"), ("stress_varactor_oxide_v", "Varactor oxide"),
                 ("stress_switch_vds_v", "Bank switch drain to source"),
                 ("stress_switch_vgx_v", "Bank switch gate to channel")]
        corners = [corner["name"] for corner in self.config.get("corner", [])]
        figures = {corner: log_figures(self.run / "spec" / "tune" / corner / "post.log") for corner in corners}
        rows = []
        for name, label in names:
            for corner in corners:
                if name not in figures[corner]:
                    raise SheetError(f"the tune log at {corner} prints no {name}")
            rows.append([label] + [f"{figures[corner][name]:.2f}" for corner in corners])
        return [heading("4.2 Device stress", "-"),
                "The thin-oxide devices are rated at 1.5 V. The largest voltage across each device class "
                "over the codes and VTUNE ends is given in the following table, from the tune bench, marked "
                f"{mark(self.config, self.run, 'tune')}, in the {self.run_name}. {UNSETTLED}",
                rst_table(["Device", *[f"{corner} (V)" for corner in corners]], rows)]

    def phase_noise(self):
        spec = self.specs.get("phase_noise")
        parts = [heading("4.3 Phase noise (estimate)", "-")]
        if spec is None:
            raise SheetError("the configuration has no phase_noise row")
        bench = spec["figure"].split(".")[0]
        entries = self.row_values("phase_noise")
        if not entries:
            notes = self.report["checks"]["spec"].get("notes", [])
            reasons = [note.split(": ", 1)[-1] for note in notes if note.startswith("stretch row phase_noise")]
            reason = reasons[0] if reasons else self.table[spec["about"]]["Status"]
            parts.append("The phase noise at 2f0 is a Leeson estimate from .noise parameters. The "
                         f"{self.run_name} holds no figure for it, because {reason}.")
            return parts
        post = run_folders(self.run, bench)[0] / "post.log"
        figures = log_figures(post)
        names = [("worst_code", "Worst code", ""),
                 ("loaded_q", "Loaded Q of the tank", ""), ("noise_factor", "Effective noise factor", ""),
                 ("amplitude_v", "Differential drain amplitude", "V"),
                 ("signal_dbm", "Signal power in the tank", "dBm"),
                 ("pushing_mhz_per_ma", "Pushing of f0 by the tail current", "MHz/mA"),
                 ("tail_noise_pa_rthz", "Tail noise current at 1 MHz", "pA/rtHz"),
                 ("l1m_white_dbc_hz", "White part at 2f0, 1 MHz offset", "dBc/Hz"),
                 ("l1m_flicker_dbc_hz", "Tail part at 2f0, 1 MHz offset", "dBc/Hz"),
                 ("l1m_dbc_hz", "Estimate at 2f0, 1 MHz offset", "dBc/Hz"),
                 ("power_mw", "Supply power of the macro", "mW"),
                 ("fom_dbc_hz", "Figure of merit at 2f0", "dBc/Hz"),
                 ("iref_noise_1db_pa_rthz", "IREF noise at 1 MHz that costs 1 dB", "pA/rtHz")]
        for name, _, _ in names:
            if name not in figures:
                raise SheetError(f"the {bench} log prints no {name}")
        view, _ = self.row_mark("phase_noise")
        parts.append(
            "ngspice has no periodic noise analysis, so the phase noise is a Leeson estimate and not a "
            f"simulation. The {bench} bench (marked {view}, {self.run_name}) takes the loaded Q from AC "
            "runs of the core, tank, detector and buffer with the pair biased, the noise factor from "
            ".noise of the current across the drains against the thermal noise of the tank loss, and "
            "the signal power from the amplitude of a short transient. The low-frequency noise of the "
            "tail current, from .noise, is turned into phase noise through each code's own pushing, "
            "which the same transient measures with a 0.3 mA step of the tail, and adds to the white "
            "part. The figures are carried to 2f0 with 6.02 dB for the frequency doubling, and the "
            "figure of merit is the estimate less 20 log(2f0/1 MHz), plus 10 log of the macro's supply "
            "power in mW. The figures of the worst of the eight codes at VTUNE = 0.6 V are given in the "
            "following table.")
        parts.append(rst_table(["Figure", "Value", "Unit"],
                               [[label, fmt(figures[name], 4), unit] for name, label, unit in names]))
        table = log_table(post, "code")
        if len(table) != 8:
            raise SheetError(f"the {bench} log gives {len(table)} codes, expected 8")
        parts.append("The estimate and the pushing of each code are given in the following table.")
        parts.append(rst_table(
            ["Code", "f0 (GHz)", "Pushing (MHz/mA)", "Tail noise (pA/rtHz)", "White part (dBc/Hz)",
             "Tail part (dBc/Hz)", "Estimate (dBc/Hz)"],
            [[int(row["code"]), f"{row['f0_ghz']:.3f}", f"{row['pushing_mhz_per_ma']:.1f}",
              f"{row['tail_noise_pa_rthz']:.1f}", f"{row['l1m_white_dbc_hz']:.2f}",
              f"{row['l1m_flicker_dbc_hz']:.2f}", f"{row['l1m_dbc_hz']:.2f}"] for row in table]))
        rows = []
        for source in pnoise_post.SOURCES:
            current = figures.get(f"source_{source}_pa_rthz")
            if current is None:
                raise SheetError(f"the {bench} log prints no share of the {pnoise_post.SOURCE_TITLES[source]}")
            level = figures.get(f"source_{source}_dbc_hz")
            budget = pnoise_post.BUDGET_DBC_HZ.get(source)
            rows.append([pnoise_post.SOURCE_TITLES[source], f"{current:.1f}",
                         "" if level is None else f"{level:.1f}", "" if budget is None else f"{budget:.1f}"])
        rows.append(["tail part in all", fmt(figures["tail_noise_pa_rthz"], 4),
                     f"{figures['l1m_flicker_dbc_hz']:.1f}", f"{pnoise_post.BUDGET_DBC_HZ['tail']:.1f}"])
        parts.append(f"The tail part of code {int(figures['worst_code'])} is split among its sources in the "
                     "following table, each source's noise current at 1 MHz turned into phase noise at 2f0 "
                     "through that code's pushing, beside the budget of each source.")
        parts.append(rst_table(["Source", "Noise (pA/rtHz)", "At 2f0 (dBc/Hz)", "Budget (dBc/Hz)"], rows))
        if self.pnoise_corners is not None:
            parts += self.phase_noise_corners(bench)
        return parts

    def phase_noise_corners(self, bench):
        rows = []
        for corner in ("slow_cold", "fast_hot"):
            folder = pathlib.Path(self.pnoise_corners) / "spec" / bench / corner
            figures = log_figures(folder / "post.log")
            for name in ("worst_code", "l1m_dbc_hz", "pushing_mhz_per_ma", "l1m_white_dbc_hz",
                         "l1m_flicker_dbc_hz", "fom_dbc_hz"):
                if name not in figures:
                    raise SheetError(f"the {bench} log at {corner} prints no {name}")
            rows.append([corner, int(figures["worst_code"]), f"{figures['l1m_dbc_hz']:.2f}",
                         f"{figures['pushing_mhz_per_ma']:.1f}", f"{figures['l1m_white_dbc_hz']:.2f}",
                         f"{figures['l1m_flicker_dbc_hz']:.2f}", f"{figures['fom_dbc_hz']:.2f}"])
        return ["The same bench run once outside CI at the extreme corners (make pnoise-corners, "
                f"{self.pnoise_corners_name}) gives the following figures of the worst code.",
                rst_table(["Corner", "Code", "Estimate (dBc/Hz)", "Pushing (MHz/mA)", "White part (dBc/Hz)",
                           "Tail part (dBc/Hz)", "Figure of merit (dBc/Hz)"], rows)]

    def tail_bias(self):
        if not any(entry.get("name") == "tail" for entry in self.config.get("bench", [])):
            return []
        view = mark(self.config, self.run, "tail")
        names = [("tail_ma", "Tail current at code 7", "mA"),
                 ("leak_shift_pct", "Tail moved by the gates' leakage through RF", "%"),
                 ("switch_drop_mv", "Largest drop across a segment switch", "mV"),
                 ("settle_powerup_us", "Settling to 1% after IREF starts", "us"),
                 ("settle_iref_step_us", "Settling to 1% after a 10% IREF step", "us")]
        rows = {name: [] for name, _, _ in names}
        corners = []
        for folder in run_folders(self.run, "tail"):
            figures = log_figures(folder / "run.log")
            figures.update(log_figures(folder / "post.log"))
            corners.append(folder.name)
            for name, _, _ in names:
                if name not in figures:
                    raise SheetError(f"the tail log at {folder.name} prints no {name}")
                rows[name].append(fmt(figures[name], 4))
        return [heading("4.4 Tail bias", "-"),
                "The mirror gate sits behind an RC filter of about 13 kHz, so the tail follows IREF with "
                "a settling time of tens of microseconds, and the gates' leakage through the filter "
                "resistor moves it a little. The tail bench (core and control leaf at DC, code 7, marked "
                f"{view}, {self.run_name}) gives the following figures.",
                rst_table(["Figure", *[f"{corner}" for corner in corners], "Unit"],
                          [[label, *rows[name], unit] for name, label, unit in names])]

    def test_mode(self):
        gain = self.constants["det_gain"]
        offset = self.constants["det_offset"]
        table = offsets(self.records)
        dates = sorted({self.records[corner]["offset"]["date"] for corner in ("tt",) + TEST_CORNERS})
        rows = [[entry["code"], f"{entry['e_mv']:+.1f}", f"{entry['ss_27']:+.1f}", f"{entry['ff_27']:+.1f}",
                 f"{entry['low_mv']:+.1f} to {entry['high_mv']:+.1f}"] for entry in table]
        parts = [
            heading("5. Test mode", "="),
            "A production tester reads the tank amplitude of each band code as a DC level and gets one "
            "pass bit for each code. The reading is A = G (V(AMPP) - V(AMPN)) + A0 - E(code), in volts of "
            "differential drain peak. G and A0 are design constants fitted at tt against the peak at the "
            "detector pins and never trimmed. E(code) is the in-circuit offset of the detector at each "
            "code, which comes from the common mode that the drains carry at 2f0 and 4f0.",
            "The constants of the reading are given in the following table (benches/detector_constants.spice, "
            "schematic detector bench at tt).",
            rst_table(["Constant", "Value", "Unit"], [["G", f"{gain:.3f}", ""], ["A0", f"{offset:.4f}", "V"]]),
            "E moves with VTUNE, so VTUNE must be held at 0.6 V (at 1.2 V) during test mode. The host "
            "parks its loop filter there. The tester then runs the following flow.",
            "\n".join([
                "#. Raise TEST with RST_N low. This biases the detector and holds CODE at 0.",
                "#. Read V(AMPN) once the replica has settled.",
                "#. Force VTH = V(AMPN) + (Ath + E(0) - A0)/G for code 0 and release RST_N.",
                "#. Each code is held for six CLK cycles. On the CLK edge that steps the code, change VTH "
                "to V(AMPN) + (Ath + E(code) - A0)/G for the new code.",
                "#. After code 7 DONE rises and PASS[7:0] holds one bit per code. A new sweep needs "
                "RST_N again."]),
            f"E(code) at VTUNE = {TEST_VTUNE_V} V is given in the following table, marked model, from the "
            f"model records of {', '.join(dates)}. The spread is the move of E from tt at ss_27 and "
            "ff_27, the process corners at the test temperature.",
            rst_table(["Code", "E at tt (mV)", "E at ss_27 (mV)", "E at ff_27 (mV)", "Spread (mV)"], rows),
        ]
        parts += self.selftest()
        if "detector" in self.plots:
            parts.append(self.plots["detector"])
        return paragraphs(parts)

    def selftest(self):
        folder = self.run / "spec" / "selftest" / "tt"
        figures = log_figures(folder / "run.log")
        names = ["ampn_read_v", "decision_budget_mv", "margin_min_mv", "bits_correct"]
        names += [f"{kind}_code{code}" for code in CODES for kind in ("amplitude_v", "e_mv", "margin_mv")]
        for name in names:
            if name not in figures:
                raise SheetError(f"the selftest log at tt prints no {name}")
        rows = [[code, f"{figures[f'amplitude_v_code{code}']:.3f}", f"{figures[f'e_mv_code{code}']:+.1f}",
                 f"{figures[f'margin_mv_code{code}']:.1f}"] for code in CODES]
        return [
            heading("5.1 Selftest", "-"),
            "The selftest bench runs this flow on the whole circuit at tt, marked "
            f"{mark(self.config, self.run, 'selftest')}, in the {self.run_name}. The tester read "
            f"V(AMPN) = {figures['ampn_read_v']:.4f} V, {int(figures['bits_correct'])} of 8 pass bits "
            f"were correct, and the smallest margin at the comparator was {figures['margin_min_mv']:.1f} "
            f"mV against a decision budget of {figures['decision_budget_mv']:.1f} mV, in reading units. "
            "The figures of each code are given in the following table, where E is the reading less "
            "the drain peak of the same run.",
            rst_table(["Code", "Drain amplitude (V)", "E (mV)", "Margin (mV)"], rows)]

    def model(self):
        summary = tuning_summary(self.records, "tt")
        tune = log_table(self.run / "spec" / "tune" / "tt" / "post.log", "code")
        view = mark(self.config, self.run, "tune")
        compare = []
        for row in tune:
            code = int(row["code"])
            predicted = model_at(self.records, "tt", code, row["vtune_v"])
            error = 100.0 * (predicted - row["f2_ghz"]) / row["f2_ghz"]
            compare.append([code, f"{row['vtune_v']:.2f}", f"{predicted:.3f}", f"{row['f2_ghz']:.3f}",
                            f"{error:+.2f}"])
        rows = [[entry["code"], f"{entry['f2_low']:.3f} to {entry['f2_high']:.3f}",
                 f"{entry['kvco_low']:.0f} to {entry['kvco_high']:.0f}",
                 f"{entry['amp_low']:.3f} to {entry['amp_high']:.3f}"] for entry in summary]
        corner_rows = []
        for corner in RECORD_CORNERS:
            points = self.records[corner]["tuning"]["rows"]
            corner_rows.append([corner, f"{min(p['f2_ghz'] for p in points):.3f}",
                                f"{max(p['f2_ghz'] for p in points):.3f}",
                                f"{min(p['amplitude_v'] for p in points):.3f}",
                                self.records[corner]["tuning"]["date"]])
        tt = self.records["tt"]["tuning"]
        parts = [
            heading("6. Model", "="),
            "The Python model (make model CODE=3 VTUNE=0.4) takes tank and varactor parameters from "
            "block benches at the same corner and predicts frequency, amplitude, fundamental leakage "
            "and detector error. Its records cover every code over a fine VTUNE grid at each corner, "
            "from its quasi-static solution. Its bench against the transistors (the model_frequency "
            "and model_offset rows) also drives the core in the mode that it solved and solves again "
            "with the core's large-signal change (design notes 7.11).",
            f"The model gives the following tuning at tt, marked model, from its record ({tt['comment']}).",
            rst_table(["Code", "2f0 (GHz)", "Kvco (MHz/V)", "Drain amplitude (V)"], rows),
            "The model's band at each corner is given in the following table, marked model.",
            rst_table(["Corner", "Lowest 2f0 (GHz)", "Highest 2f0 (GHz)", "Least amplitude (V)",
                       "Record date"], corner_rows),
            "The model is compared with the tune bench at tt at each code and VTUNE end in the "
            f"following table. The transistor figures are marked {view}, from the {self.run_name}.",
            rst_table(["Code", "VTUNE (V)", "Model 2f0 (GHz)", "Transistor 2f0 (GHz)", "Error (%)"], compare),
        ]
        if "tuning" in self.plots:
            parts.append(self.plots["tuning"])
        return paragraphs(parts)

    def layout(self):
        report = self.core_report
        figures = report.get("figures", {})
        if "vco_core.area_um2" not in figures:
            raise SheetError("the vco_core report gives no vco_core.area_um2")
        drc = check_items(report, "drc", "vco_core report.json")
        lvs = check_items(report, "lvs", "vco_core report.json")
        rows = [["Area", f"{figures['vco_core.area_um2']:,.0f} um2"]]
        rows += [[f"DRC of {name}", item["text"]] for name, item in drc.items()]
        rows += [[f"LVS of {name}", item["text"]] for name, item in lvs.items()]
        if "vco_core.wiring_fF" in figures:
            rows.append(["Extracted wiring capacitance", f"{figures['vco_core.wiring_fF']:.1f} fF"])
        return paragraphs([
            heading("7. Layout", "="),
            "The core (pair, varactors, bank and tail mirror) is drawn in Magic with the kit's device "
            "generators. The transformer and the choke are lumped models outside the drawn core. "
            "The drawn core gives the figures in the following table, from the sign-off run of "
            f"{report['date']} of configuration {report.get('name', 'vco_core')} with the verdict "
            f"{report['verdict']}.",
            rst_table(["Figure", "Value"], rows),
            "The drawn core is shown below.",
            ".. image:: vco_core_layout.png\n   :width: 100%",
        ])

    def faults(self):
        rows = []
        for label, config, report in (("siapush", self.config, self.report),
                                      ("vco_core", self.core_config, self.core_report)):
            results = check_items(report, "faults", f"{label} report.json")
            for entry in config.get("fault", []):
                name = entry.get("name") or pathlib.Path(entry["patch"]).stem
                if name not in results:
                    raise SheetError(f"the {label} report has no result for fault {name}")
                result = results[name]
                outcome = result["text"] if result["status"] == "pass" else "not caught: " + result["text"]
                rows.append([name, label, entry.get("patch", entry.get("build", "")), entry.get("fails", ""),
                             outcome])
        return paragraphs([
            heading("8. Planted faults", "="),
            "Each planted fault is a slip that a designer could make, applied by sign-off to a copy of "
            "the project, and must turn a passing check into a failing one. The faults and the results "
            "of the last runs are given in the following table.",
            rst_table(["Fault", "Configuration", "Patch", "Check", "Result"], rows),
        ])

    def open_items(self):
        return paragraphs([
            heading("9. Open items", "="),
            "The items that are not met or not built stand in signoff/pending, each with its reason, "
            "and are listed below.",
            "\n\n".join(key + "\n" + textwrap.fill(reason, 100, initial_indent="    ",
                                                    subsequent_indent="    ", break_on_hyphens=False)
                         for key, reason in self.pending),
        ])

    def text(self):
        title = "siapush datasheet"
        banner = [
            ".. " + "-" * 78,
            ".. datasheet.rst   generated by benches/datasheet.py, do not edit",
            ".. " + "-" * 78,
        ]
        body = [
            "\n".join(banner),
            "=" * len(title) + "\n" + title + "\n" + "=" * len(title),
            "26.5 to 28.5 GHz push-push LC VCO macro on IHP SG13G2, 1.2 V, -40 to 105 C.",
            self.description(), self.pins(), self.conditions(), self.electrical(), self.test_mode(),
            self.model(), self.layout(), self.faults(), self.open_items(),
        ]
        return paragraphs(body) + "\n"


# ==============================================================================
# Command line
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/siapush",
                        help="sign-off run folder (default: build/signoff/siapush)")
    parser.add_argument("--root", default=str(ROOT), help="project root (default: this project)")
    parser.add_argument("--config", default="signoff/siapush.toml", help="configuration, from the root")
    parser.add_argument("--records", default="build/model/records",
                        help="model records folder (default: build/model/records)")
    parser.add_argument("--pnoise-corners", default=None,
                        help="signoff sim folder of the pnoise bench at slow_cold and fast_hot")
    parser.add_argument("--out", default="doc/datasheet.rst", help="the plots are written beside it")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root)
    try:
        sheet = Sheet(root / args.run, root / args.config, root / args.records, root=root,
                      plot_folder=(root / args.out).parent,
                      pnoise_corners=None if args.pnoise_corners is None else root / args.pnoise_corners)
        text = sheet.text()
    except (SheetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (root / args.out).write_text(text, encoding="utf-8")
    print(f"wrote {root / args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
