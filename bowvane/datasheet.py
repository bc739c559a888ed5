import argparse
import csv
import io
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from bowvane import measure
from bowvane.measure import MeasureError, require

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bowvane.toml"
RUN = "build/signoff/bowvane"
LINEARITY = "build/linearity/linearity.csv"
OUT = "doc"
TOP = ROOT / "circuits" / "bowvane.spice"
MACRO = ROOT / "circuits" / "bowvane_macro.spice"
LAYOUT_PICTURES = {"bowvane_macro": ROOT / "doc" / "bowvane_macro_layout.png",
                   "bowvane_rf": ROOT / "doc" / "bowvane_rf_layout.png"}
LEF = "build/layout/bowvane_macro.lef"
CORE = "bowvane_rf"
MACRO_CELL = "bowvane_macro"
MODEL_BENCH = "model"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LINEARITY_HEADER = ["corner", "mode", "bench", "figure", "value", "unit", "netlist", "run"]
PARAMETERS_HEADER = ["name", "value", "unit", "block"]

# modes, the benches that judge each, and what the rows of each call it
MODES = {"high": "high gain", "low": "low gain"}
STEP = "step"
STEP_BENCHES = ("gain_step",)
SWEEP_BENCHES = {"high": "sp", "low": "sp_low"}
NOISE_BENCHES = {"high": "noise", "low": "noise_low"}
GAIN_ROWS = {"high": "s21", "low": "s21_low"}
BESIDE_BAND = [("s21_0g9_db", "0.9 GHz"), ("s21_1g8_db", "1.8 GHz"), ("s21_db", "2.44 GHz"),
               ("s21_5g5_db", "5.5 GHz")]

# linearity columns of each mode, as bench, figure and title
LINEARITY_SHOWN = {
    "high": [("twotone", "gain_db", "Gain (dB)"), ("twotone", "iip3_dbm", "IIP3 (dBm)"),
             ("twotone", "im3_slope", "IM3 slope"), ("twotone", "oip3_dbm", "OIP3 (dBm)"),
             ("compression", "p1db_dbm", "Input P1dB (dBm)"), ("compression", "op1db_dbm", "Output P1dB (dBm)"),
             ("compression_0g9", "gain_db", "Gain at 0.9 GHz (dB)"),
             ("compression_0g9", "p1db_dbm", "Input P1dB at 0.9 GHz (dBm)")],
    "low": [("twotone_low", "gain_db", "Gain (dB)"), ("twotone_low", "tone_max_dbm", "Top tone (dBm a tone)"),
            ("twotone_low", "im3_dbc", "IM3 at top tone (dBc)"),
            ("twotone_low", "im3_slope", "IM3 slope"),
            ("twotone_low", "iip3_level_min_dbm", "Intercept per level, least (dBm)"),
            ("twotone_low", "iip3_level_max_dbm", "Intercept per level, greatest (dBm)"),
            ("compression_sweep_low", "tone_max_dbm", "Top input (dBm)"),
            ("compression_sweep_low", "gain_drop_db", "Gain drop at top (dB)"),
            ("compression_sweep_low", "vgd1_peak", "M1 peak VGD at top (V)"),
            ("compression_sweep_low", "vgd1_limit_tone_dbm", "Largest input within VDD + 0.2 V (dBm)")],
}
TWO_TONE = ("twotone", "iip3_dbm")
VGD_LIMIT = ("compression_sweep_low", "vgd1_limit")
VGD_LIMIT_TONE = ("compression_sweep_low", "vgd1_limit_tone_dbm")
VGD_MARGIN_V = 0.2
VGD_TOLERANCE_V = 1e-4

PLOT_SPAN = (2.0e9, 2.9e9)
WAKE_WINDOW_US = (-0.1, 1.5)
GAIN_STEP_WINDOW_US = (-0.1, 1.3)
PLOT_INCHES = (6.0, 4.0)
PLOT_DPI = 100
PLOT_BYTES = 60_000
SOURCE_OHM = 50.0

PORTS = {
    "VDD": ("supply", "1.62 to 1.98 V"),
    "VSS": ("supply", "ground"),
    "PD": ("input", "power-down, CMOS level of VDD, high = off"),
    "GS": ("input", "gain step, CMOS level of VDD, high = low gain, overridden by PD"),
    "RFIN": ("input", "RF input, 50 ohm, on the package side of Lg"),
    "RFOUT": ("output", "RF output from the follower through Co, 50 ohm; in low gain the bypass switch sits on "
                        "RFOUT after Co, so the load must return RFOUT to VSS at dc"),
}

PLOTS = {
    "sparameters": "datasheet_sparameters.png",
    "noise": "datasheet_noise.png",
    "sparameters_low": "datasheet_sparameters_low.png",
    "noise_low": "datasheet_noise_low.png",
    "wake": "datasheet_wake.png",
    "gain_step": "datasheet_gain_step.png",
}


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def number(value):
    return f"{value:.4g}"


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# configuration

def read_toml(path):
    path = Path(path)
    require(path.is_file(), f"{shown(path)}: missing file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{shown(path)}: not readable TOML ({error})") from None


def read_config(path):
    data = read_toml(path)
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(ROOT / name).items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def corners_of(config, path):
    corners = config.get("corner", [])
    require(corners, f"{shown(path)}: no [[corner]] entries")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        require(not missing, f"{shown(path)}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
    return corners


def specs_of(config, path):
    specs = config.get("spec", [])
    require(specs, f"{shown(path)}: no [[spec]] rows")
    for spec in specs:
        require("name" in spec and "." in spec.get("figure", ""),
                f"{shown(path)}: a [[spec]] row lacks its name or a BENCH.NAME figure")
        require("min" in spec or "max" in spec, f"{shown(path)}: row {spec['name']} has neither min nor max")
    return specs


def spec_named(specs, name):
    found = [spec for spec in specs if spec["name"] == name]
    require(len(found) == 1, f"{len(found)} [[spec]] rows named {name}, expected 1")
    return found[0]


def row_mode(spec):
    bench = spec["figure"].split(".")[0]
    if bench in STEP_BENCHES:
        return STEP
    if spec["name"].endswith("_low") or bench.endswith("_low"):
        return "low"
    return "high"


def log_of(config, bench):
    # signoff keeps a command's output in command.log and a deck's post script's in post.log
    found = [entry for entry in config.get("bench", []) if entry.get("name") == bench]
    require(len(found) == 1, f"{len(found)} [[bench]] entries named {bench}, expected 1")
    if "command" in found[0]:
        return "command.log"
    require("post" in found[0], f"bench {bench} has neither a command nor a post script that prints its figures")
    return "post.log"


# sign-off run

def read_rows(path, header):
    # the csv's rows after its header, each with its line number, none empty or short
    path = Path(path)
    rows = list(csv.reader(io.StringIO(measure.read_text(path))))
    require(rows[0] == header, f"{shown(path)}: header is {','.join(rows[0])}, expected {','.join(header)}")
    numbered = [(line, row) for line, row in enumerate(rows[1:], start=2) if row]
    for line, row in numbered:
        require(len(row) == len(header), f"{shown(path)}:{line}: {len(row)} fields, expected {len(header)}")
    require(numbered, f"{shown(path)}: header but no rows")
    return path, numbered


def read_values(path):
    path, rows = read_rows(path, VALUES_HEADER)
    values = []
    for line, row in rows:
        name, where, value, unit, _ = row
        require(name and where, f"{shown(path)}:{line}: empty row or where")
        values.append({"row": name, "where": where, "unit": unit,
                       "value": measure.parse_number(value, f"{shown(path)}:{line}")})
    return values


def read_status(path):
    path = Path(path)
    lines = [line.strip() for line in measure.read_text(path).splitlines() if line.strip().startswith("|")]
    require(len(lines) >= 2, f"{shown(path)}: no table")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    header = cells[0]
    require("Row" in header and "Status" in header, f"{shown(path)}: no Row and Status columns")
    about, status = header.index("Row"), header.index("Status")
    table = {}
    for row in cells[2:]:
        require(len(row) == len(header), f"{shown(path)}: a row has {len(row)} cells, header {len(header)}")
        table[row[about]] = row[status]
    return table


def status_words(text):
    # signoff names every row's netlist wrongly here, so keep only its verdict
    words = text.replace("(stretch)", "").strip()
    return words.split(" on the ")[0].strip()


def run_folder(run, bench, where):
    return Path(run) / "spec" / bench / re.sub(r"[ =]", "_", where)


def subcircuit(text, cell):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        return None
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")),
               None)
    require(end is not None, f"subcircuit {cell} has no .ends")
    return [line for line in lines[start + 1:end] if line.strip() and not line.startswith(("*", "+"))]


def is_extraction(body):
    # magic numbers its devices (X0, X1 and on) and adds wiring capacitors, while the schematic names them
    devices = [line.split()[0] for line in body if line[0].lower() == "x"]
    wiring = [line for line in body if line[0].lower() == "c"]
    return bool(devices) and bool(wiring) and all(re.fullmatch(r"[xX]\d+", name) for name in devices)


def netlist_label(folder):
    folder = Path(folder)
    require(folder.is_dir(), f"{shown(folder)}: missing run folder")
    if (folder / "cells_calc.spice").is_file():
        return "extracted + R"
    text = measure.read_text(folder / "cells.spice")
    body = subcircuit(text, MACRO_CELL)
    body = subcircuit(text, CORE) if body is None else body
    # a bench whose netlist lacks the macro and the core reads their schematics from circuits/
    if body is None or not is_extraction(body):
        return "schematic"
    return "extracted"


def worst_index(values, low=None, high=None):
    require(low is not None or high is not None, "no limit to judge the worst against")
    require(values, "no values to pick from")
    margins = []
    for value in values:
        require(math.isfinite(value), f"non-finite value among {values}")
        margins.append(min(value - low if low is not None else math.inf,
                           high - value if high is not None else math.inf))
    return margins.index(min(margins))


def worst_corner(values, spec):
    corners = list(values)
    return corners[worst_index([values[corner] for corner in corners], spec.get("min"), spec.get("max"))]


def printed(config, run, bench, corner, names):
    # the figures that a bench printed at a corner; other lines of its log are notes
    path = run_folder(run, bench, corner) / log_of(config, bench)
    figures = {}
    for number, line in enumerate(measure.read_text(path).splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        require(name not in figures, f"{shown(path)}:{number}: '{name}' printed twice")
        figures[name] = measure.parse_number(value, f"{shown(path)}:{number}")
    missing = [name for name in names if name not in figures]
    require(not missing, f"{shown(path)}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def nominal_values(values, row, corners):
    found = {entry["where"]: entry["value"] for entry in values if entry["row"] == row and entry["where"] in corners}
    require(found, f"values.csv has no row '{row}' at a corner")
    return found


# tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}{unit}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}{unit}")
    return ", ".join(parts)


def ports_section():
    text = measure.read_text(TOP)
    match = re.search(r"^\.subckt\s+bowvane\s+([^\n]*)$", text, re.I | re.M)
    require(match, f"{shown(TOP)}: no .subckt bowvane")
    ports = match.group(1).split()
    require(sorted(ports) == sorted(PORTS),
            f"{shown(TOP)}: ports {' '.join(ports)}, the datasheet describes {' '.join(PORTS)}")
    coils = {}
    for name in ("lg", "l2"):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)$", text, re.I | re.M)
        require(found, f"{shown(TOP)}: no coil {name}")
        value = re.fullmatch(r"([0-9.]+)n", found.group(1), re.I)
        require(value, f"{shown(TOP)}: coil {name} is {found.group(1)}, not in nH")
        coils[name] = f"{value.group(1)} nH"
    lines = ["## Ports", "",
             f"The ports are those of the subcircuit bowvane in {shown(TOP)}, in this order.", ""]
    lines += table(["Port", "Direction", "Description"], [(port, *PORTS[port]) for port in ports])
    lines += ["", "PD and GS select the mode as below. PD overrides GS, so the power-down current holds with GS "
              "at either level.", ""]
    lines += table(["PD", "GS", "Mode", "Amplifier", "Bias"],
                   [("low", "low", "high gain", "on, bypass open", "on"),
                    ("low", "high", "low gain", "off, bypassed from RFINC to RFOUT", "on"),
                    ("high", "low or high", "power-down", "off", "off")])
    return lines, coils


def read_lef(path):
    # the macro's size and each pin's direction, use and shapes
    text = measure.read_text(path)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    require(size, f"{shown(path)}: no SIZE")
    pins = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", body)
        use = re.search(r"USE\s+(\w+)\s*;", body)
        shapes = [(layer, *map(float, rect)) for layer, *rect in
                  re.findall(r"LAYER\s+(\S+)\s*;\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;", body)]
        require(direction and use and shapes, f"{shown(path)}: pin {name} lacks a direction, a use or a shape")
        pins[name] = (direction.group(1).lower(), use.group(1).lower(), shapes)
    require(pins, f"{shown(path)}: no pins")
    return (float(size.group(1)), float(size.group(2))), pins


def pin_side(size, shape):
    # the edge of the macro that the shape reaches, with its span along it; a shape in a corner
    # belongs to the edge that it runs along
    width, height = size
    _, x1, y1, x2, y2 = shape
    found = [(side, low, high) for side, on, low, high in
             (("left", x1 <= 1e-6, y1, y2), ("right", x2 >= width - 1e-6, y1, y2),
              ("bottom", y1 <= 1e-6, x1, x2), ("top", y2 >= height - 1e-6, x1, x2)) if on]
    require(found, f"a pin shape at ({number(x1)}, {number(y1)}) to ({number(x2)}, {number(y2)}) reaches no edge")
    return max(found, key=lambda edge: edge[2] - edge[1])


def macro_ports(path=MACRO):
    match = re.search(r"^\.subckt\s+bowvane_macro\s+([^\n]*)$", measure.read_text(path), re.I | re.M)
    require(match, f"{shown(path)}: no .subckt bowvane_macro")
    return match.group(1).split()


def macro_section(lef, order):
    size, pins = read_lef(lef)
    require(list(pins) == order, f"{shown(lef)}: pins {' '.join(pins)}, the macro's ports are {' '.join(order)}")
    rows = []
    for name, (direction, use, shapes) in pins.items():
        for shape in shapes:
            side, low, high = pin_side(size, shape)
            rows.append((name, direction, use, shape[0], side, f"{number(low)} to {number(high)}"))
    width, height = size
    return ["## Macro", "",
            f"The drawn macro bowvane_macro is {number(width)} by {number(height)} um "
            f"({number(width * height / 1e6)} mm2). Its pins below are read from {shown(lef)}, which "
            "`make layout` writes with Magic. Each pin reaches the edge named, over the span given from the "
            "macro's lower left corner (along x on the bottom and top, along y on the left and right).", "",
            *table(["Pin", "Direction", "Use", "Layer", "Edge", "Span (um)"], rows)]


def conditions_section(corners):
    vdd = [corner["vdd"] for corner in corners]
    temp = [corner["temp"] for corner in corners]
    lines = ["## Operating conditions", "",
             f"The macro runs from {number(min(vdd))} to {number(max(vdd))} V over {number(min(temp))} to "
             f"{number(max(temp))} C. Every row is judged at the corners below, which set the kit's MOS "
             "process, the supply, the temperature and the resistor and capacitor corners.", ""]
    rows = [(corner["name"], corner["process"], f"{number(corner['vdd'])} V", f"{number(corner['temp'])} C",
             corner.get("res", "typical"), corner.get("cap", "typical")) for corner in corners]
    return lines + table(["Corner", "Process", "Supply", "Temperature", "Resistors", "Capacitors"], rows)


def result_row(run, spec, names, values, status, labels):
    bench = spec["figure"].split(".")[0]
    entries = [entry for entry in values if entry["row"] == spec["name"]]
    low, high = spec.get("min"), spec.get("max")
    cells = []
    for corner in names:
        here = [entry["value"] for entry in entries if entry["where"].split()[0] == corner]
        cells.append(number(here[worst_index(here, low, high)]) if here else "")
    strays = {entry["where"] for entry in entries if entry["where"].split()[0] not in names}
    require(not strays, f"values.csv: row {spec['name']} at {', '.join(sorted(strays))}, not a corner")
    worst = entries[worst_index([entry["value"] for entry in entries], low, high)]
    found = set()
    for entry in entries:
        if bench == MODEL_BENCH:
            found.add("model")
            continue
        folder = run_folder(run, bench, entry["where"])
        if folder not in labels:
            labels[folder] = netlist_label(folder)
        found.add(labels[folder])
    about = spec.get("about", "")
    require(about in status, f"{shown(Path(run) / 'spec' / 'table.md')}: no row '{about}'")
    name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
    row = [name, limit_text(spec), *cells, f"{number(worst['value'])} ({worst['where']})",
           ", ".join(sorted(found)), status_words(status[about])]
    return row, [name, bench, about]


def results_section(run, specs, corners, values, status):
    names = [corner["name"] for corner in corners]
    missing = [spec["name"] for spec in specs if not any(entry["row"] == spec["name"] for entry in values)]
    require(not missing, f"{shown(Path(run) / 'spec' / 'values.csv')}: no values for {', '.join(missing)}")
    labels = {}
    groups = {mode: [] for mode in (*MODES, STEP)}
    descriptions = []
    for mode in groups:
        for spec in specs:
            if row_mode(spec) == mode:
                row, about = result_row(run, spec, names, values, status, labels)
                groups[mode].append(row)
                descriptions.append(about)
    empty = [mode for mode, rows in groups.items() if not rows]
    require(not empty, f"no [[spec]] row judges {', '.join(empty)}")
    header = ["Row", "Limit", *names, "Worst", "Netlist", "Status"]
    lines = ["## Results", "",
             "Each figure comes from the folder spec/BENCH/WHERE of the sign-off run named in the first line. "
             "A row with mismatch samples shows its worst sample at each corner, and the worst column names "
             "the corner, sample or condition that gave the worst figure. The netlist is read from each run "
             "folder. In \"extracted\" the whole macro is signoff's capacitance-only extraction of its drawn "
             "layout, the three leaves and the wiring between them, and \"extracted + R\" adds M1's calculated "
             "gate and source resistance to it. Every RF row is taken with 150 fF from RFIN (the package side "
             "of Lg) and from RFOUT to VSS for the pads, and with the 50 ohm load returned to VSS. The input "
             "match counts on that capacitance: without it S11 is worse in both gains, and low gain's S11 "
             "misses its -10 dB row at sf_cold. The status is signoff's verdict on the row, and stretch rows "
             "gate nothing.", "",
             "### High gain", "",
             "Every bench of these rows holds GS low, so the bypass is present and open. The power-down "
             "row holds PD high as well.", ""]
    lines += table(header, groups["high"])
    lines += ["", "### Low gain", "",
              "These rows run with GS high. The power-down row of low gain holds PD high as well.", ""]
    lines += table(header, groups["low"])
    lines += ["", "### Gain step", "",
              "The gain step is timed on GS rising into low gain and on GS falling back to high gain. Both "
              "edges are judged, and the worse one is shown.", ""]
    lines += table(header, groups[STEP])
    lines += ["", "### Rows", "", "Each row is made by the bench named below.", ""]
    lines += table(["Row", "Bench", "Description"], descriptions)
    return lines


def beside_band_section(config, run, corners):
    names = [corner["name"] for corner in corners]
    rows = []
    sweeps = []
    for mode, bench in SWEEP_BENCHES.items():
        found = {corner: printed(config, run, bench, corner, [name for name, _ in BESIDE_BAND])
                 for corner in names}
        labels = sorted({netlist_label(run_folder(run, bench, corner)) for corner in names})
        for name, frequency in BESIDE_BAND:
            rows.append((MODES[mode], frequency, *(number(found[corner][name]) for corner in names),
                         ", ".join(labels)))
        sweeps.append(f"spec/{bench}/CORNER")
    lines = ["### S21 beside the band", "",
             "S21 in dB below and above the band comes from the same 0.1 to 20 GHz sweeps as the rows at "
             f"2.44 GHz, as the benches print it in {listed(sweeps)} of the sign-off run. The figure at 2.44 GHz "
             "is repeated for reference. These figures are not judged against a limit.", ""]
    return lines + table(["Mode", "Frequency", *names, "Netlist"], rows)


def read_linearity(path):
    # columns are found by name, and every column must be one that is read
    path = Path(path)
    rows = list(csv.reader(io.StringIO(measure.read_text(path))))
    header = rows[0]
    require(sorted(header) == sorted(LINEARITY_HEADER) and len(set(header)) == len(header),
            f"{shown(path)}: columns are {','.join(header)}, expected {','.join(LINEARITY_HEADER)} in any order")
    entries = []
    seen = {}
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        require(len(row) == len(header), f"{shown(path)}:{line}: {len(row)} fields, expected {len(header)}")
        entry = dict(zip(header, row))
        require(all(entry[key] for key in LINEARITY_HEADER if key != "unit"), f"{shown(path)}:{line}: an empty field")
        require(entry["mode"] in MODES,
                f"{shown(path)}:{line}: mode '{entry['mode']}' is none of {', '.join(MODES)}")
        require(seen.setdefault(entry["bench"], entry["mode"]) == entry["mode"],
                f"{shown(path)}:{line}: bench {entry['bench']} in mode {entry['mode']} and in {seen[entry['bench']]}")
        entry["value"] = measure.parse_number(entry["value"], f"{shown(path)}:{line}")
        entries.append(entry)
    require(entries, f"{shown(path)}: header but no rows")
    return entries


def linearity_runs(path, entries):
    # summary names each corner's run folder as RUN/spec/BENCH/CORNER
    roots = set()
    for entry in entries:
        folder = Path(entry["run"])
        require(folder.parts[-3:] == ("spec", entry["bench"], entry["corner"]),
                f"{shown(path)}: run {entry['run']} of {entry['bench']} at {entry['corner']} "
                "is not a folder spec/BENCH/CORNER")
        roots.add(str(folder.parents[2]))
    return sorted(roots)


def linearity_table(path, entries, mode, names):
    # one row for each corner, each figure found exactly once
    found = {}
    for entry in entries:
        if entry["mode"] == mode:
            key = (entry["corner"], entry["bench"], entry["figure"])
            require(key not in found, f"{shown(path)}: {entry['figure']} of {entry['bench']} at "
                                      f"{entry['corner']} given twice")
            found[key] = entry
    corners = [corner for corner in names if any(key[0] == corner for key in found)]
    require(corners, f"{shown(path)}: no figures in {MODES[mode]}")
    rows = []
    for corner in corners:
        cells, labels = [], set()
        for bench, figure, _ in LINEARITY_SHOWN[mode]:
            require((corner, bench, figure) in found, f"{shown(path)}: no {figure} of {bench} at {corner}")
            entry = found[(corner, bench, figure)]
            cells.append(number(entry["value"]))
            labels.add(entry["netlist"])
        rows.append((corner, *cells, ", ".join(sorted(labels))))
    lines = table(["Corner", *(title for _, _, title in LINEARITY_SHOWN[mode]), "Netlist"], rows)
    return lines, found, corners


def linearity_section(path, run, values, corners):
    entries = read_linearity(path)
    names = [corner["name"] for corner in corners]
    strays = sorted({entry["corner"] for entry in entries} - set(names))
    require(not strays, f"{shown(path)}: {', '.join(strays)} not among the configuration's corners")
    roots = linearity_runs(path, entries)
    model = [entry for entry in values if entry["row"] == "model_iip3" and entry["where"] == "tt"]
    require(model, f"{shown(Path(run) / 'spec' / 'values.csv')}: no model_iip3 at tt")

    high, found_high, _ = linearity_table(path, entries, "high", names)
    transistors = found_high.get(("tt", *TWO_TONE))
    require(transistors, f"{shown(path)}: no {TWO_TONE[1]} of {TWO_TONE[0]} at tt")
    low, found_low, low_corners = linearity_table(path, entries, "low", names)

    # the low-gain ceiling is stated against vdd + 0.2 v, so the sweep's limit must be that
    supply = {corner["name"]: corner["vdd"] for corner in corners}
    ceilings = {}
    for corner in low_corners:
        limit = found_low.get((corner, *VGD_LIMIT))
        require(limit, f"{shown(path)}: no {VGD_LIMIT[1]} of {VGD_LIMIT[0]} at {corner}")
        require(abs(limit["value"] - supply[corner] - VGD_MARGIN_V) <= VGD_TOLERANCE_V,
                f"{shown(path)}: {VGD_LIMIT[1]} at {corner} is {number(limit['value'])} V, "
                f"not VDD + {number(VGD_MARGIN_V)} V = {number(supply[corner] + VGD_MARGIN_V)} V")
        ceilings[corner] = found_low[(corner, *VGD_LIMIT_TONE)]["value"]
    lowest = min(ceilings, key=ceilings.get)

    lines = ["## Linearity", "",
             f"Two-tone IIP3 and compression on the transistors come from {shown(path)}, which gathers the "
             f"folders spec/BENCH/CORNER of the linearity run in {listed(roots)}. The gain is that of the "
             "two tones at their lowest level. Each bench runs at 2.44 GHz unless its column names another "
             "frequency.", "",
             "### High gain", ""]
    lines += high
    lines += ["", "### Low gain", "",
              "The low-gain compression sweep gives the gain drop at its top input in place of a 1 dB "
              "compression point. In low gain M1 is held off at VSS with its drain at VDD, so its gate-drain "
              "voltage is the supply plus the gate swing that C1 couples from RFINC. The last column gives the "
              "largest input at which M1's peak gate-drain voltage stays within "
              f"VDD + {number(VGD_MARGIN_V)} V. It is {number(ceilings[lowest])} dBm at {lowest}, the least "
              "over the corners.", ""]
    lines += low
    lines += ["", "The model's IIP3 in high gain at tt stands beside the transistors' below.", ""]
    rows = [("transistors", number(transistors["value"]), transistors["unit"], transistors["netlist"],
             transistors["run"]),
            ("model", number(model[0]["value"]), model[0]["unit"], "model",
             shown(run_folder(run, MODEL_BENCH, "tt")))]
    return lines + table(["Source", "IIP3", "Unit", "Netlist", "Run"], rows)


def read_parameters(path):
    path, rows = read_rows(path, PARAMETERS_HEADER)
    parameters = {}
    for line, row in rows:
        name, value, unit, block = row
        require(name and name not in parameters, f"{shown(path)}:{line}: name empty or repeated")
        parameters[name] = (measure.parse_number(value, f"{shown(path)}:{line}"), unit, block)
    return parameters


def model_section(run, corners):
    names = [corner["name"] for corner in corners]
    fitted = {corner: read_parameters(run_folder(run, MODEL_BENCH, corner) / "model_parameters.csv")
              for corner in names}
    typical = fitted["tt"] if "tt" in fitted else fitted[names[0]]
    for corner, parameters in fitted.items():
        require(set(parameters) == set(typical),
                f"{shown(run_folder(run, MODEL_BENCH, corner) / 'model_parameters.csv')}: "
                "its parameters differ from those at the other corners")
    rows = [(name, block, unit, *(number(fitted[corner][name][0]) for corner in names))
            for name, (_, unit, block) in typical.items()]
    lines = ["## Model parameters", "",
             "The Verilog-A model takes these parameters, fitted from block runs at each corner, from "
             "spec/model/CORNER/model_parameters.csv of the sign-off run.", ""]
    return lines + table(["Parameter", "Block", "Unit", *names], rows)


# plots

def plot_bytes(pyplot, figure):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI, metadata={"Software": None})
    data = buffer.getvalue()
    require(len(data) < PLOT_BYTES, f"plot of {len(data)} bytes exceeds {PLOT_BYTES}")
    pyplot.close(figure)
    return data


def in_span(frequencies, path):
    require(measure.covers(frequencies, *PLOT_SPAN),
            f"{shown(path)}: sweep {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover "
            f"{PLOT_SPAN[0]:g} to {PLOT_SPAN[1]:g} Hz")
    return (frequencies >= PLOT_SPAN[0]) & (frequencies <= PLOT_SPAN[1])


def band(axes):
    axes.axvspan(measure.BAND[0] / 1e9, measure.BAND[1] / 1e9, color="0.88", zorder=0)
    axes.grid(True, color="0.8", linewidth=0.5)


def sparameter_plot(pyplot, run, bench, corners):
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=PLOT_INCHES)
    for corner, style in zip(corners, ("-", "--")):
        path = run_folder(run, bench, corner) / "sp.s2p"
        network = measure.read_network(path)
        inside = in_span(network.f, path)
        gigahertz = network.f[inside] / 1e9
        top.plot(gigahertz, measure.db20(network.s[inside, 1, 0]), style, color="k", label=corner)
        bottom.plot(gigahertz, measure.db20(network.s[inside, 0, 0]), style, color="k", label=corner)
    for axes, name in ((top, "S21 (dB)"), (bottom, "S11 (dB)")):
        band(axes)
        axes.set_ylabel(name)
    top.legend(fontsize=8)
    bottom.set_xlabel("frequency (GHz)")
    return plot_bytes(pyplot, figure)


def noise_plot(pyplot, run, bench, corners):
    figure, axes = pyplot.subplots(figsize=PLOT_INCHES)
    for corner, style in zip(corners, ("-", "--")):
        path = run_folder(run, bench, corner) / "noise_wide.txt"
        columns = measure.read_table(path, "frequency")
        frequencies = measure.real_column(columns, "frequency", path)
        inoise = measure.real_column(columns, "inoise_spectrum", path)
        inside = in_span(frequencies, path)
        factor = measure.noise_factor(inoise[inside], SOURCE_OHM)
        axes.plot(frequencies[inside] / 1e9, measure.db10(factor), style, color="k", label=corner)
    band(axes)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB), 50 ohm source")
    axes.legend(fontsize=8)
    return plot_bytes(pyplot, figure)


def worst_sequence(config, run, corner):
    times = printed(config, run, "wake", corner, [f"wake_{number}_us" for number in (1, 2, 3)])
    times = {number: times[f"wake_{number}_us"] for number in (1, 2, 3)}
    return max(times, key=times.get), times


def wake_plot(pyplot, config, run, corners):
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=PLOT_INCHES)
    sequences = {}
    for corner, style in zip(corners, ("-", "--")):
        folder = run_folder(run, "wake", corner)
        sequence, times = worst_sequence(config, run, corner)
        sequences[corner] = sequence
        path = folder / f"wake_{sequence}.txt"
        columns = measure.read_table(path, "time")
        t, idd, g1, pd = (measure.real_column(columns, name, path) for name in ("time", "idd", "g1", "pd"))
        try:
            start = measure.wake_start(t, pd)
        except MeasureError as error:
            raise MeasureError(f"{shown(path)}: {error}") from None
        after = (t - start) * 1e6
        window = (after >= WAKE_WINDOW_US[0]) & (after <= WAKE_WINDOW_US[1])
        label = f"{corner}, sequence {sequence}"
        top.plot(after[window], idd[window] * 1e3, style, color="k", label=label)
        bottom.plot(after[window], g1[window], style, color="k", label=label)
        for axes in (top, bottom):
            axes.axvline(times[sequence], linestyle=":", color="0.4")
    for axes, name in ((top, "supply current (mA)"), (bottom, "G1 (V)")):
        axes.grid(True, color="0.8", linewidth=0.5)
        axes.set_ylabel(name)
    top.legend(fontsize=8)
    bottom.set_xlabel("time after PD falls (us)")
    return plot_bytes(pyplot, figure), sequences


def gs_edges(t, gs, path):
    # the bench raises gs once and lowers it once, so any other count means another record
    high = gs.max()
    require(high > 0, f"{shown(path)}: gs never goes high")
    above = gs >= high / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    require(rising.size == 1 and falling.size == 1 and rising[0] < falling[0],
            f"{shown(path)}: gs rises {rising.size} and falls {falling.size} times, expected once each, "
            "rising first")
    return [float(measure.crossing_time(t, gs, high / 2, index[0])) for index in (rising, falling)]


def gain_step_plot(pyplot, config, run, corners):
    figure, axes = pyplot.subplots(2, 2, sharex="col", sharey="row", figsize=PLOT_INCHES)
    for corner, style in zip(corners, ("-", "--")):
        path = run_folder(run, "gain_step", corner) / "gain_step.txt"
        settled = printed(config, run, "gain_step", corner, ["gain_step_low_us", "gain_step_high_us"])
        columns = measure.read_table(path, "time")
        t, idd, g1, gs = (measure.real_column(columns, name, path) for name in ("time", "idd", "g1", "gs"))
        edges = gs_edges(t, gs, path)
        settles = (settled["gain_step_low_us"], settled["gain_step_high_us"])
        for column, (edge, settle) in enumerate(zip(edges, settles)):
            after = (t - edge) * 1e6
            window = (after >= GAIN_STEP_WINDOW_US[0]) & (after <= GAIN_STEP_WINDOW_US[1])
            axes[0, column].plot(after[window], idd[window] * 1e3, style, color="k", label=corner)
            axes[1, column].plot(after[window], g1[window], style, color="k", label=corner)
            for row in (0, 1):
                axes[row, column].axvline(settle, linestyle=":", color="0.4")
    for column, (title, edge) in enumerate((("GS rises, into low gain", "rises"),
                                            ("GS falls, into high gain", "falls"))):
        axes[0, column].set_title(title, fontsize=9)
        axes[1, column].set_xlabel(f"time after GS {edge} (us)")
    for row, name in enumerate(("supply current (mA)", "G1 (V)")):
        axes[row, 0].set_ylabel(name)
    for item in axes.flat:
        item.grid(True, color="0.8", linewidth=0.5)
    axes[0, 1].legend(fontsize=8)
    return plot_bytes(pyplot, figure)


def at_corners(worst):
    return "at tt" if worst == "tt" else f"at tt and at {worst}"


def extreme(spec, what):
    if "min" in spec and "max" in spec:
        return f"{what} nearest its limits"
    return f"the least {what}" if "min" in spec else f"the greatest {what}"


def plots_section(config, run, specs, values, corners, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = [corner["name"] for corner in corners]

    def shown_corners(row):
        spec = spec_named(specs, row)
        worst = worst_corner(nominal_values(values, row, names), spec)
        return spec, worst, ["tt"] + ([worst] if worst != "tt" else [])

    pictures = {}
    lines = ["## Plots", ""]
    for mode, suffix in (("high", ""), ("low", "_low")):
        spec, worst, shown_at = shown_corners(GAIN_ROWS[mode])
        sweep, noise = SWEEP_BENCHES[mode], NOISE_BENCHES[mode]
        pictures["sparameters" + suffix] = sparameter_plot(pyplot, run, sweep, shown_at)
        pictures["noise" + suffix] = noise_plot(pyplot, run, noise, shown_at)
        records = [f"spec/{sweep}/{corner}/sp.s2p" for corner in shown_at]
        records += [f"spec/{noise}/{corner}/noise_wide.txt" for corner in shown_at]
        lines += [f"In {MODES[mode]} the S-parameters and the noise figure are shown {at_corners(worst)}, the "
                  f"corner with {extreme(spec, 'S21')}, with the band 2.40 to 2.48 GHz shaded. They come from "
                  f"{listed(records)} of the sign-off run, and the noise figure is that of a 50 ohm source at "
                  "290 K.", "",
                  f"![S21 and S11 in {MODES[mode]} against frequency]({PLOTS['sparameters' + suffix]})", "",
                  f"![NF in {MODES[mode]} against frequency]({PLOTS['noise' + suffix]})", ""]

    _, worst, shown_at = shown_corners("wake")
    pictures["wake"], sequences = wake_plot(pyplot, config, run, shown_at)
    records = [f"spec/wake/{corner}/wake_{sequences[corner]}.txt" for corner in shown_at]
    lines += [f"The wake-up is shown {at_corners(worst)}, the corner with the longest wake, each in the worst "
              f"of its three PD sequences, from {listed(records)} of the sign-off run. The dotted lines mark "
              "each run's wake figure.", "",
              f"![supply current and G1 after PD falls]({PLOTS['wake']})", ""]

    _, worst, shown_at = shown_corners("gain_step")
    pictures["gain_step"] = gain_step_plot(pyplot, config, run, shown_at)
    records = [f"spec/gain_step/{corner}/gain_step.txt" for corner in shown_at]
    lines += [f"The gain step is shown {at_corners(worst)}, the corner with the longest gain step, from "
              f"{listed(records)} of the sign-off run. Each edge of GS has its own time axis, and the dotted "
              "lines mark each run's figure for that edge.", "",
              f"![supply current and G1 after GS rises and falls]({PLOTS['gain_step']})", ""]

    for cell, picture in LAYOUT_PICTURES.items():
        require(picture.is_file(), f"{shown(picture)}: missing file")
    macro, core = (os.path.relpath(picture, out) for picture in LAYOUT_PICTURES.values())
    lines += ["The drawn macro, bowvane_macro, is shown below with the rf core at the top, the bias under its "
              "left part and the reference to the right of the bias, inside the ring of VSS on metal 2 and VDD "
              "on metal 5. The rf core, bowvane_rf, follows on its own.", "",
              f"![bowvane_macro layout]({macro})", "", f"![bowvane_rf layout]({core})"]
    return lines, pictures


# document

def report_verdict(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(measure.read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{shown(path)}: not readable JSON ({error})") from None
    require(isinstance(report, dict) and report.get("name") and report.get("verdict"),
            f"{shown(path)}: no name or verdict")
    return report["name"], report["verdict"]


def description(coils):
    return ["Bowvane is a SKY130 hard macro for the receiver of a 2.4 GHz ISM radio: a 2.44 GHz low-noise "
            "amplifier with its own constant-gm bias, a power-down pin and a gain step. Its input is matched by "
            "capacitive feedback through the gate-drain capacitance of the input device, with no "
            f"source-degeneration inductor. The gate coil Lg ({coils['lg']}) and the tank coil L2 "
            f"({coils['l2']}) sit outside the drawn core and are simulated as lumped inductors with a Q of 10 "
            "at 2.44 GHz. The whole macro is drawn: the reference, the bias distribution and the RF core are "
            "placed and wired in one cell, bowvane_macro, which a chip places as a hard macro.", "",
            "The gain step takes strong signals. With GS high the amplifier is turned off as in power-down, "
            "while the reference and the bias keep running, and a series path in the core joins RFINC (the "
            "node between Lg and C1) to RFOUT through Cb, a series switch, a shunt switch to VSS and a second "
            "series switch. Cb resonates with Lg, which keeps the input matched in low gain. In high gain "
            "both series switches are open and the shunt switch grounds the node between them, to keep the "
            "path's coupling from RFOUT back to RFINC below the amplifier's own reverse isolation."]


def build(options):
    run = Path(options.run)
    errors = []
    sections = {}

    def section(name, make, *arguments):
        try:
            sections[name] = make(*arguments)
        except MeasureError as error:
            errors.append(f"{name}: {error}")

    config_path = Path(options.config)
    section("configuration", lambda: read_config(config_path))
    section("sign-off run", report_verdict, run)
    section("values", read_values, run / "spec" / "values.csv")
    section("status", read_status, run / "spec" / "table.md")
    section("ports", ports_section)
    section("macro", lambda: macro_section(options.lef, macro_ports()))
    if "configuration" in sections:
        section("corners", corners_of, sections["configuration"], config_path)
        section("rows", specs_of, sections["configuration"], config_path)
    if "corners" in sections:
        section("operating conditions", conditions_section, sections["corners"])
        section("model parameters", model_section, run, sections["corners"])
    if {"configuration", "corners"} <= set(sections):
        section("S21 beside the band", beside_band_section, sections["configuration"], run, sections["corners"])
    if {"values", "corners"} <= set(sections):
        section("linearity", linearity_section, options.linearity, run, sections["values"], sections["corners"])
    if {"configuration", "rows", "values", "corners"} <= set(sections):
        section("plots", plots_section, sections["configuration"], run, sections["rows"], sections["values"],
                sections["corners"], Path(options.out))
    if {"values", "corners", "rows", "status"} <= set(sections):
        section("results", results_section, run, sections["rows"], sections["corners"], sections["values"],
                sections["status"])
    if errors:
        raise MeasureError("\n".join(errors))

    name, verdict = sections["sign-off run"]
    require(name == Path(config_path).stem,
            f"{shown(run / 'report.json')}: run of configuration {name}, not {Path(config_path).stem}")
    ports, coils = sections["ports"]
    plots, pictures = sections["plots"]
    lines = [f"Generated by bowvane/datasheet.py from the sign-off run of {shown(config_path)} in {shown(run)} "
             f"(verdict SIGNOFF {verdict}) and from {shown(options.linearity)}. Do not edit.", "",
             "# Bowvane", "", *description(coils), "", *ports, "", *sections["macro"], "",
             *sections["operating conditions"], "",
             *sections["results"], "", *sections["S21 beside the band"], "", *sections["linearity"], "",
             *sections["model parameters"], "", *plots]
    return "\n".join(lines) + "\n", pictures


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m bowvane.datasheet",
                                     description="writes the datasheet and its plots from the last sign-off run")
    parser.add_argument("--config", default=CONFIG, help="the sign-off configuration")
    parser.add_argument("--run", default=RUN, help="its run folder")
    parser.add_argument("--linearity", default=LINEARITY, help="the linearity figures")
    parser.add_argument("--lef", default=LEF, help="the macro's lef")
    parser.add_argument("--out", default=OUT, help="folder for datasheet.md and its plots")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        text, pictures = build(options)
    except MeasureError as error:
        print(f"bowvane.datasheet: error: {error}".replace("\n", "\nbowvane.datasheet: error: "), file=sys.stderr)
        return 1
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for kind, data in pictures.items():
        (out / PLOTS[kind]).write_bytes(data)
    (out / "datasheet.md").write_text(text)
    print(f"wrote {shown(out / 'datasheet.md')} and {len(pictures)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
