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
LAYOUT_PICTURE = ROOT / "doc" / "bowvane_rf_layout.png"
CORE = "bowvane_rf"
MODEL_BENCH = "model"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LINEARITY_HEADER = ["corner", "bench", "figure", "value", "unit", "netlist", "run"]
PARAMETERS_HEADER = ["name", "value", "unit", "block"]
IIP3 = "iip3_dbm"
LINEARITY_SHOWN = [("gain_db", "Gain (dB)"), ("iip3_dbm", "IIP3 (dBm)"), ("im3_slope", "IM3 slope"),
                   ("oip3_dbm", "OIP3 (dBm)"), ("p1db_dbm", "Input P1dB (dBm)"), ("op1db_dbm", "Output P1dB (dBm)")]

PLOT_SPAN = (2.0e9, 2.9e9)
WAKE_WINDOW_US = (-0.1, 1.5)
PLOT_INCHES = (6.0, 4.0)
PLOT_DPI = 100
PLOT_BYTES = 60_000
SOURCE_OHM = 50.0

PORTS = {
    "VDD": ("supply", "1.62 to 1.98 V"),
    "VSS": ("supply", "ground"),
    "PD": ("input", "power-down, CMOS level of VDD, high = off"),
    "RFIN": ("input", "RF input, 50 ohm, on the package side of Lg"),
    "RFOUT": ("output", "source-follower output into 50 ohm, DC blocked"),
}

PLOTS = {
    "sparameters": "datasheet_sparameters.png",
    "noise": "datasheet_noise.png",
    "wake": "datasheet_wake.png",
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
    cells = folder / "cells.spice"
    body = subcircuit(measure.read_text(cells), CORE)
    # a bench whose netlist lacks the core reads the core's schematic from circuits/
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


def worst_corner(values, sense):
    corners = list(values)
    picked = measure.worst([values[corner] for corner in corners], sense)
    return corners[[values[corner] for corner in corners].index(picked)]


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
    return lines, coils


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


def results_section(run, specs, corners, values, status):
    names = [corner["name"] for corner in corners]
    missing = [spec["name"] for spec in specs if not any(entry["row"] == spec["name"] for entry in values)]
    require(not missing, f"{shown(Path(run) / 'spec' / 'values.csv')}: no values for {', '.join(missing)}")
    labels = {}
    rows, descriptions = [], []
    for spec in specs:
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
        rows.append([name, limit_text(spec), *cells, f"{number(worst['value'])} ({worst['where']})",
                     ", ".join(sorted(found)), status_words(status[about])])
        descriptions.append([name, bench, about])
    lines = ["## Results", "",
             "Each figure comes from the folder spec/BENCH/WHERE of the sign-off run named in the first line. "
             "A row with mismatch samples shows its worst sample at each corner, and the worst column names "
             "the corner, sample or condition that gave the worst figure. The netlist is read from each run "
             "folder. In \"extracted\" the core is signoff's capacitance-only extraction of the drawn layout, "
             "and \"extracted + R\" adds M1's calculated gate and source resistance to it. The reference and "
             "the bias are schematics in every run. The status is signoff's verdict on the row, and stretch "
             "rows gate nothing.", ""]
    lines += table(["Row", "Limit", *names, "Worst", "Netlist", "Status"], rows)
    lines += ["", *table(["Row", "Bench", "Description"], descriptions)]
    return lines


def read_linearity(path):
    path, rows = read_rows(path, LINEARITY_HEADER)
    entries = []
    for line, row in rows:
        entry = dict(zip(LINEARITY_HEADER, row))
        require(all(entry[key] for key in ("corner", "bench", "figure", "netlist", "run")),
                f"{shown(path)}:{line}: an empty field")
        entry["value"] = measure.parse_number(entry["value"], f"{shown(path)}:{line}")
        entries.append(entry)
    return entries


def linearity_section(path, run, values):
    entries = read_linearity(path)
    transistors = [entry for entry in entries if entry["corner"] == "tt" and entry["figure"] == IIP3]
    require(transistors, f"{shown(path)}: no {IIP3} at tt")
    model = [entry for entry in values if entry["row"] == "model_iip3" and entry["where"] == "tt"]
    require(model, f"{shown(Path(run) / 'spec' / 'values.csv')}: no model_iip3 at tt")
    lines = ["## Linearity", "",
             f"IIP3 and input 1 dB compression on the transistors come from {shown(path)}. Each corner's "
             "figures name the runs that made them, and a figure that the file lacks is left blank.", ""]
    corners = list(dict.fromkeys(entry["corner"] for entry in entries))
    rows = []
    for corner in corners:
        # the first entry of a figure wins, so the two-tone bench's gain is shown
        found = {}
        for entry in entries:
            if entry["corner"] == corner:
                found.setdefault(entry["figure"], entry)
        runs = sorted({entry["run"] for entry in found.values()})
        rows.append((corner, *(number(found[name]["value"]) if name in found else "" for name, _ in LINEARITY_SHOWN),
                     found[next(iter(found))]["netlist"], ", ".join(runs)))
    lines += table(["Corner", *(title for _, title in LINEARITY_SHOWN), "Netlist", "Runs"], rows)
    lines += ["", "The model's IIP3 at tt stands beside the transistors' below.", ""]
    rows = [("transistors", number(entry["value"]), entry["unit"], entry["netlist"], entry["run"])
            for entry in transistors]
    rows.append(("model", number(model[0]["value"]), model[0]["unit"], "model",
                 shown(run_folder(run, MODEL_BENCH, "tt"))))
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


def sparameter_plot(pyplot, run, corners):
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=PLOT_INCHES)
    for corner, style in zip(corners, ("-", "--")):
        path = run_folder(run, "sp", corner) / "sp.s2p"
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
    data = plot_bytes(pyplot, figure)
    return data


def noise_plot(pyplot, run, corners):
    figure, axes = pyplot.subplots(figsize=PLOT_INCHES)
    for corner, style in zip(corners, ("-", "--")):
        path = run_folder(run, "noise", corner) / "noise_wide.txt"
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
    data = plot_bytes(pyplot, figure)
    return data


def worst_sequence(folder):
    path = folder / "post.log"
    text = measure.read_text(path)
    times = {int(number): measure.parse_number(value, shown(path)) for number, value in
             re.findall(r"^wake_(\d)_us = (\S+)$", text, re.M)}
    require(sorted(times) == [1, 2, 3], f"{shown(path)}: no wake_1_us to wake_3_us")
    return max(times, key=times.get), times


def wake_plot(pyplot, run, corners):
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=PLOT_INCHES)
    sequences = {}
    for corner, style in zip(corners, ("-", "--")):
        folder = run_folder(run, "wake", corner)
        sequence, times = worst_sequence(folder)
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
    data = plot_bytes(pyplot, figure)
    return data, sequences


def at_corners(worst):
    return "at tt" if worst == "tt" else f"at tt and at {worst}"


def plots_section(run, values, corners, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = [corner["name"] for corner in corners]
    s21_corner = worst_corner(nominal_values(values, "s21", names), "min")
    wake_corner = worst_corner(nominal_values(values, "wake", names), "max")
    rf_corners = ["tt"] + ([s21_corner] if s21_corner != "tt" else [])
    wake_corners = ["tt"] + ([wake_corner] if wake_corner != "tt" else [])
    pictures = {
        "sparameters": sparameter_plot(pyplot, run, rf_corners),
        "noise": noise_plot(pyplot, run, rf_corners),
    }
    pictures["wake"], sequences = wake_plot(pyplot, run, wake_corners)
    require(LAYOUT_PICTURE.is_file(), f"{shown(LAYOUT_PICTURE)}: missing file")
    layout = os.path.relpath(LAYOUT_PICTURE, out)
    sweeps = [f"spec/sp/{corner}/sp.s2p" for corner in rf_corners]
    sweeps += [f"spec/noise/{corner}/noise_wide.txt" for corner in rf_corners]
    records = [f"spec/wake/{corner}/wake_{sequences[corner]}.txt" for corner in wake_corners]
    lines = ["## Plots", "",
             f"The S-parameters and the noise figure are shown {at_corners(s21_corner)}, the corner with "
             f"the least S21, with the band 2.40 to 2.48 GHz shaded. They come from {listed(sweeps)} of the "
             "sign-off run, and the noise figure is that of a 50 ohm source at 290 K.", "",
             f"![S21 and S11 against frequency]({PLOTS['sparameters']})", "",
             f"![NF against frequency]({PLOTS['noise']})", "",
             f"The wake-up is shown {at_corners(wake_corner)}, the corner with the longest wake, each "
             f"in the worst of its three PD sequences, from {listed(records)} of the sign-off run. The dotted "
             "lines mark each run's wake figure.", "",
             f"![supply current and G1 after PD falls]({PLOTS['wake']})", "",
             "The drawn core, bowvane_rf, is shown below.", "",
             f"![bowvane_rf layout]({layout})"]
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
            "amplifier with its own constant-gm bias and a power-down pin. Its input is matched by capacitive "
            "feedback through the gate-drain capacitance of the input device, with no source-degeneration "
            f"inductor. The gate coil Lg ({coils['lg']}) and the tank coil L2 ({coils['l2']}) sit outside "
            "the drawn core and are simulated as lumped inductors with a Q of 10 at 2.44 GHz. The RF core is "
            "drawn, and the reference and the bias distribution are schematics."]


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
    if "configuration" in sections:
        section("corners", corners_of, sections["configuration"], config_path)
        section("rows", specs_of, sections["configuration"], config_path)
    if "corners" in sections:
        section("operating conditions", conditions_section, sections["corners"])
        section("model parameters", model_section, run, sections["corners"])
    if "values" in sections:
        section("linearity", linearity_section, options.linearity, run, sections["values"])
    if {"values", "corners"} <= set(sections):
        section("plots", plots_section, run, sections["values"], sections["corners"], Path(options.out))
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
             "# Bowvane", "", *description(coils), "", *ports, "", *sections["operating conditions"], "",
             *sections["results"], "", *sections["linearity"], "", *sections["model parameters"], "", *plots]
    return "\n".join(lines) + "\n", pictures


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m bowvane.datasheet",
                                     description="writes the datasheet and its plots from the last sign-off run")
    parser.add_argument("--config", default=CONFIG, help="the sign-off configuration")
    parser.add_argument("--run", default=RUN, help="its run folder")
    parser.add_argument("--linearity", default=LINEARITY, help="the linearity figures")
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
