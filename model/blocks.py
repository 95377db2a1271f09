# ------------------------------------------------------------------------------
# blocks.py   block benches that feed the model
# ------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from model.siapush_model import ParameterError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TANK_DECK = os.path.join(ROOT, "benches", "blocks", "model_tank.sp")
CORE_DECK = os.path.join(ROOT, "benches", "blocks", "model_core.sp")

sys.path.insert(0, os.path.join(ROOT, "benches"))
import run_times  # noqa: E402

# deck name and peak memory in MB of each ngspice run in this process
peaks = []


# ==============================================================================
# Decks
# ==============================================================================
def compose(deck_path, header, netlist, csparams=None, params=None):
    """Deck text with the corner header and cells after its title line.

    The header is copied in line by line, so that a deck written from this one
    (the detector replay) finds the corner in it. Project includes are made
    absolute, and .csparam or .param lines named in csparams or params take
    the given values.
    """
    with open(deck_path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ParameterError(f"{deck_path} is empty")
    with open(header, encoding="utf-8") as handle:
        corner_lines = [line for line in handle.read().splitlines()
                        if line.strip() and not line.startswith("*")]
    csparams = dict(csparams or {})
    params = dict(params or {})
    # the title goes in as a comment, which ngspice takes as the title line and
    # detector_replay skips when it reads the corner lines that follow
    out = ["* " + lines[0], *corner_lines, f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(spice/\S+)\s*$", line, re.I)
        csparam = re.match(r"\s*\.csparam\s+(\w+)\s*=", line, re.I)
        param = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I)
        if include:
            line = f".include {os.path.join(ROOT, include.group(1))}"
        elif csparam and csparam.group(1) in csparams:
            line = f".csparam {csparam.group(1)} = {csparams.pop(csparam.group(1))}"
        elif param and param.group(1) in params:
            line = f".param {param.group(1)} = {params.pop(param.group(1))}"
        out.append(line)
    if csparams or params:
        raise ParameterError(f"{os.path.basename(deck_path)} has no line for "
                             f"{', '.join(sorted(list(csparams) + list(params)))}")
    return "\n".join(out) + "\n"


def spiceinit(folder):
    source = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "ngspice", ".spiceinit")
    if not os.path.isfile(source):
        raise ParameterError(f"the kit's .spiceinit is missing ({source})")
    shutil.copy(source, os.path.join(folder, ".spiceinit"))


def run_deck(text, folder, name):
    """Runs one deck with ngspice in folder and returns its output."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    errors = os.path.join(folder, name + ".err")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(text)
    env = dict(os.environ, ROOT=ROOT, PDK="ihp-sg13g2")
    # stderr apart, so that warnings cannot land inside a printed row
    with open(log, "w", encoding="utf-8") as out, open(errors, "w", encoding="utf-8") as err:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err,
                                env=env).returncode
    with open(log, encoding="utf-8", errors="replace") as handle:
        output = handle.read()
    with open(errors, encoding="utf-8", errors="replace") as handle:
        messages = handle.read()
    if status != 0:
        raise ParameterError(f"{name}: ngspice exited with {status}, see {log}")
    for line in (output + messages).splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise ParameterError(f"{name}: {line.strip()} (see {log})")
    try:
        peaks.append((name, run_times.peak_memory(output)))
    except run_times.RunError as error:
        raise ParameterError(f"{name}: {error} (see {log})") from error
    return output


# ==============================================================================
# Parsing
# ==============================================================================
def _rows(output, key):
    return [line.strip().strip('"').split() for line in output.splitlines()
            if line.strip().strip('"').startswith(key + " ")]


def _groups(row, count):
    """Fields of a row split on '|' into count groups of floats."""
    text = " ".join(row)
    parts = [part.split() for part in text.split("|")]
    if len(parts) != count + 1:
        raise ParameterError(f"row '{text[:60]}' has {len(parts) - 1} groups, expected {count}")
    try:
        return parts[0], [np.array([float(v) for v in part]) for part in parts[1:]]
    except ValueError as error:
        raise ParameterError(f"row '{text[:60]}' holds a value that is not a number") from error


def parse_tank(output):
    """Impedance matrix of the transformer at 0.5 GHz and over the band."""
    primary = _rows(output, "zprimary")
    secondary = _rows(output, "zsecondary")
    if len(primary) != 2 or len(secondary) != 2:
        raise ParameterError("the tank bench printed no impedance rows")
    bands = []
    for first, second in zip(primary, secondary):
        _, (freq, r11, i11, r21, i21) = _groups(first, 5)
        _, (freq2, r12, i12, r22, i22) = _groups(second, 5)
        if len(freq) != len(freq2) or np.any(freq != freq2):
            raise ParameterError("the tank rows use different frequencies")
        z = np.empty((len(freq), 2, 2), dtype=complex)
        z[:, 0, 0] = r11 + 1j * i11
        z[:, 1, 0] = r21 + 1j * i21
        z[:, 0, 1] = r12 + 1j * i12
        z[:, 1, 1] = r22 + 1j * i22
        bands.append((freq, z))
    (low_f, low_z), (band_f, band_z) = bands
    if len(low_f) != 1 or len(band_f) < 3:
        raise ParameterError("the tank bench printed the wrong frequency counts")
    common = _rows(output, "zcommon")
    if len(common) != 1:
        raise ParameterError("the tank bench printed no common-mode row")
    _, (cm_f, cm_r, cm_i) = _groups(common[0], 3)
    return {"low_hz": float(low_f[0]), "z_low": low_z[0], "band_hz": band_f, "z_band": band_z,
            "cm_hz": cm_f, "z_cm": cm_r + 1j * cm_i}


def parse_core(output):
    """Bias, varactor C-V rows and the core admittances at every code."""
    bias = _rows(output, "bias")
    if len(bias) != 1 or len(bias[0]) != 4:
        raise ParameterError("the core bench printed no bias row")
    try:
        vbv, _, tail = (float(v) for v in bias[0][1:])
    except ValueError as error:
        raise ParameterError("the bias row holds a value that is not a number") from error
    varactor = []
    for row in _rows(output, "varactor"):
        if len(row) != 6:
            raise ParameterError(f"varactor row '{' '.join(row)}' has {len(row) - 1} fields")
        try:
            varactor.append([float(v) for v in row[1:]])
        except ValueError as error:
            raise ParameterError("a varactor row holds a value that is not a number") from error
    if len(varactor) < 10:
        raise ParameterError("the core bench printed too few varactor rows")
    admittance = {}
    for key, column in (("ydrain", 0), ("ygate", 1)):
        for row in _rows(output, key):
            head, (freq, r1, i1, r2, i2) = _groups(row, 5)
            code, enable = int(float(head[1])), float(head[2]) > 0
            entry = admittance.setdefault((code, enable), {"freq": freq,
                                                            "y": np.zeros((len(freq), 2, 2), complex)})
            if len(entry["freq"]) != len(freq) or np.any(entry["freq"] != freq):
                raise ParameterError(f"code {code}: admittance rows use different frequencies")
            entry["y"][:, 0, column] = r1 + 1j * i1
            entry["y"][:, 1, column] = r2 + 1j * i2
    for code in range(8):
        for enable in (True, False):
            if (code, enable) not in admittance:
                raise ParameterError(f"the core bench printed no admittance for code {code}, "
                                     f"tail {'on' if enable else 'off'}")
    common = _rows(output, "ycommon")
    if len(common) != 1:
        raise ParameterError("the core bench printed no common-mode row")
    _, (cm_f, cm_r, cm_i) = _groups(common[0], 3)
    source = {}
    for row in _rows(output, "ysource"):
        head, (cs_f, cs_r, cs_i, out_r, out_i) = _groups(row, 5)
        source[float(head[1]) > 0] = (cs_f, cs_r + 1j * cs_i, out_r + 1j * out_i)
    if set(source) != {True, False}:
        raise ParameterError("the core bench printed no CS load rows")
    # the drains were driven with 0.5 V each, so the total current is doubled
    return {"vbv": vbv, "tail_a": -tail, "varactor": np.array(varactor), "admittance": admittance,
            "cm_hz": cm_f, "y_cm": 2 * (cm_r + 1j * cm_i), "cs_hz": source[True][0],
            "y_cs_on": source[True][1], "y_cs_off": source[False][1], "to_output": source[True][2]}


def parse_pair(output):
    """Rows of drain swing, gate swing, phase, drain currents and CS level."""
    rows = []
    for row in _rows(output, "phase"):
        if len(row) != 7:
            raise ParameterError(f"pair row '{' '.join(row)}' has {len(row) - 1} fields")
        try:
            rows.append([float(v) for v in row[1:]])
        except ValueError as error:
            raise ParameterError("a pair row holds a value that is not a number") from error
    if not rows:
        raise ParameterError("the pair bench printed no rows")
    return np.array(rows)


def pair_area(netlist):
    """Gate area in um^2 of the pair device on DP and GP in the core netlist."""
    with open(netlist, encoding="utf-8") as handle:
        text = handle.read()
    body = re.search(r"^\.subckt\s+vco_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ParameterError(f"{netlist} holds no vco_core")
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sg13_lv_nmos" and {"DP", "GP"} <= set(fields[1:5]):
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            scale = {"u": 1.0, "n": 1e-3}
            try:
                width = float(values["w"][:-1]) * scale[values["w"][-1]]
                length = float(values["l"][:-1]) * scale[values["l"][-1]]
            except (KeyError, ValueError) as error:
                raise ParameterError(f"pair device '{line.strip()}' has no readable w and l") from error
            return width * length * float(values.get("m", 1))
    raise ParameterError(f"{netlist}: no sg13_lv_nmos on DP and GP in vco_core")


def threshold_mismatch():
    """The kit's threshold mismatch coefficient of sg13_lv_nmos in V um."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                        "models", "sg13g2_moslv_mismatch.lib")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"the kit's mismatch file is missing ({path})") from error
    found = re.findall(r"^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise ParameterError(f"{path}: expected one sg13g2_lv_nmos_delvto_mm")
    return float(found[0])


# ==============================================================================
# Parameter record
# ==============================================================================
def _plain(value):
    if isinstance(value, np.ndarray):
        if np.iscomplexobj(value):
            return {"re": value.real.tolist(), "im": value.imag.tolist()}
        return value.tolist()
    if isinstance(value, complex):
        return {"re": value.real, "im": value.imag}
    if isinstance(value, dict):
        return {str(k) if not isinstance(k, tuple) else f"{k[0]}:{int(k[1])}": _plain(v)
                for k, v in value.items()}
    return value


def _array(value):
    if isinstance(value, dict) and set(value) == {"re", "im"}:
        return np.array(value["re"]) + 1j * np.array(value["im"])
    return np.array(value, dtype=float)


def write_parameters(path, corner, tank, core, sources):
    record = {"corner": corner, "sources": sources, "tank": _plain(tank), "core": _plain(core)}
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(record, handle)


def read_parameters(path):
    """Parameters written by this run's block benches, checked for shape."""
    try:
        with open(path, encoding="utf-8") as handle:
            record = json.load(handle)
    except FileNotFoundError as error:
        raise ParameterError(f"parameter file {path} is missing") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameter file {path} is garbled: {error}") from error
    try:
        tank = record["tank"]
        core = record["core"]
        params = {
            "corner": str(record["corner"]),
            "sources": list(record["sources"]),
            "low_hz": float(tank["low_hz"]),
            "z_low": _array(tank["z_low"]).reshape(2, 2),
            "band_hz": _array(tank["band_hz"]),
            "z_band": _array(tank["z_band"]).reshape(-1, 2, 2),
            "vbv": float(core["vbv"]),
            "tail_a": float(core["tail_a"]),
            "varactor": _array(core["varactor"]).reshape(-1, 5),
            "admittance": {},
            "cm_hz": _array(tank["cm_hz"]),
            "z_cm": _array(tank["z_cm"]),
            "core_cm_hz": _array(core["cm_hz"]),
            "y_cm": _array(core["y_cm"]),
            "cs_hz": _array(core["cs_hz"]),
            "y_cs_on": _array(core["y_cs_on"]),
            "y_cs_off": _array(core["y_cs_off"]),
            "to_output": _array(core["to_output"]),
        }
        for code in range(8):
            for enable in (True, False):
                entry = core["admittance"][f"{code}:{int(enable)}"]
                freq = _array(entry["freq"])
                params["admittance"][(code, enable)] = {
                    "freq": freq, "y": _array(entry["y"]).reshape(len(freq), 2, 2)}
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"parameter file {path} lacks or garbles {error}") from error
    for freq, *values in (("band_hz", "z_band"), ("cm_hz", "z_cm"), ("core_cm_hz", "y_cm"),
                          ("cs_hz", "y_cs_on", "y_cs_off", "to_output")):
        for name in values:
            if len(params[freq]) != len(params[name]) or len(params[freq]) < 2:
                raise ParameterError(f"parameter file {path}: {name} and {freq} lengths differ")
    for name in ("low_hz", "vbv", "tail_a"):
        if not np.isfinite(params[name]) or params[name] <= 0:
            raise ParameterError(f"parameter file {path}: {name} must be positive")
    return params


# ==============================================================================
# Runs
# ==============================================================================
def run_blocks(folder, corner, header, netlist, vtune_rows, fref=13.75e9):
    """Runs the tank and core benches and writes params.json in folder."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    path = os.path.join(folder, "params.json")
    if os.path.exists(path):
        os.remove(path)
    first, last, step = vtune_rows
    tank = parse_tank(run_deck(compose(TANK_DECK, header, netlist), folder, "model_tank"))
    core = parse_core(run_deck(compose(CORE_DECK, header, netlist, csparams={
        "vt_first": f"{first:.9f}", "vt_last": f"{last:.9f}", "vt_step": f"{step:.9f}",
        "fref": f"{fref:.6g}"}), folder, "model_core"))
    write_parameters(path, corner, tank, core, ["model_tank", "model_core"])
    return path


PAIR_DECK = os.path.join(ROOT, "benches", "blocks", "model_pair.sp")
DRIVE_DECK = os.path.join(ROOT, "benches", "blocks", "model_drive.sp")


def run_pair(folder, header, netlist, code, ratio, swings, offset=0.0, name=None):
    """Frozen-swing operating points of the pair at one code.

    swings is (first drain swing, step, count); with an offset on GP the
    phases cover the whole period.
    """
    first, step, count = swings
    phases = 24 if offset else 12
    text = compose(PAIR_DECK, header, netlist, csparams={
        "code": str(code), "ratio": f"{ratio:.6f}", "ad_first": f"{first:.6f}",
        "ad_step": f"{step:.6f}", "swings": str(count), "offset": f"{offset:.6g}",
        "phases": str(phases)})
    rows = parse_pair(run_deck(text, folder, name or f"model_pair{code}"))
    if len(rows) != phases * count:
        raise ParameterError(f"pair bench at code {code} printed {len(rows)} rows, "
                             f"expected {phases * count}")
    return rows


def parse_drive(output):
    """Fundamental currents into drains and gates of one drive run."""
    rows = _rows(output, "drive")
    if len(rows) != 1 or len(rows[0]) != 10:
        raise ParameterError("the drive bench printed no drive row, or a row with the wrong field count")
    try:
        code, f, vd, ratio, lead, dr, di, gr, gi = (float(v) for v in rows[0][1:])
    except ValueError as error:
        raise ParameterError("the drive row holds a value that is not a number") from error
    steps = [row for row in _rows(output, "steps") if len(row) == 3 and row[1] == "="]
    if len(steps) != 1:
        raise ParameterError("the drive bench printed no step count")
    return {"code": int(code), "f": f, "vd": vd, "ratio": ratio, "lead": lead,
            "i_drain": complex(dr, di), "i_gate": complex(gr, gi), "steps": int(float(steps[0][2]))}


def run_drive(folder, header, netlist, code, vtune, f, vd, ratio, lead=0.0, name=None):
    """One run of the drive bench: the core in its mode at VTUNE, f, drain
    swing vd, gate-to-drain ratio and gate lead in degrees."""
    text = compose(DRIVE_DECK, header, netlist, csparams={
        "code": str(code), "vtune": f"{vtune:.6f}", "fd": f"{f:.9g}", "vd": f"{vd:.6f}", "ratio": f"{ratio:.6f}",
        "lead": f"{lead:.4f}"})
    drive = parse_drive(run_deck(text, folder, name or f"model_drive{code}"))
    if drive["code"] != code:
        raise ParameterError(f"the drive bench ran code {drive['code']} for code {code}")
    return drive
