import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from bowvane import post
from bowvane.measure import MeasureError, require

ROOT = Path(__file__).resolve().parent.parent
LAYOUT_SCRIPT = ROOT / "layout" / "bowvane_rf.tcl"
RF_CELL = "bowvane_rf"
MACRO_CELL = "bowvane_macro"
# the leaves and their instances in the macro; each cell of the project is circuits/NAME.spice
LEAVES = {"bowvane_ref": "xref", "bowvane_bias": "xbias", RF_CELL: "xrf"}
PROJECT_CELLS = (MACRO_CELL, *LEAVES)
NFET = "sky130_fd_pr__nfet_01v8"
NGSPICE_TIMEOUT = 1800

# cut widths and pitches of licon, mcon and via1 from the kit's rules, the end enclosure of
# a strip's contacts, and the gap that the layout keeps between source metal and the drain plate
LICON = (0.17, 0.34)
MCON = (0.17, 0.36)
VIA1 = (0.15, 0.32)
ENCLOSURE = 0.06
DRAIN_GAP = 0.32

# m1's nets in the core, and the two nodes that the inserted resistors open
GATE, DRAIN, SOURCE = "G1", "d1", "VSS"
INNER_GATE, INNER_SOURCE = "g1_poly", "s1"


def read_geometry(path=LAYOUT_SCRIPT):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"set (\w+) ([-+0-9.]+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_kit_resistance(path):
    # magic's extraction values: sheets in milliohm a square, contacts in milliohm a cut
    sheets, contacts = {}, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("resist", "contact") and re.fullmatch(r"[0-9.]+", words[2]):
            table = sheets if words[0] == "resist" else contacts
            for name in re.split(r"[,/()]", words[1]):
                if name:
                    table.setdefault(name, float(words[2]) / 1e3)
    return sheets, contacts


def kit_tech():
    root = os.environ.get("PDK_ROOT")
    require(root, "PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    require(path.is_file(), f"{path}: missing")
    return path


def cuts_along(length, width, pitch):
    return math.floor((length - width) / pitch + 1e-9) + 1


def input_device_resistance(geometry, sheets, contacts):
    need = ("finger_width", "finger_count", "gate_length", "finger_pitch", "gate_contact_ends",
            "gate_contacts_per_end", "source_strap_width", "source_strap_length",
            "source_strap_count", "drain_plate_width", "strap")
    missing = [name for name in need if name not in geometry]
    require(not missing, f"layout script sets no {', '.join(missing)}")
    for table, names in ((sheets, ("allpolynonres", "allm1", "allm2")),
                         (contacts, ("pc", "mcon", "ndc", "m2c"))):
        absent = [name for name in names if name not in table]
        require(not absent, f"kit technology gives no resistance for {', '.join(absent)}")
    width, fingers, length = geometry["finger_width"], geometry["finger_count"], geometry["gate_length"]
    ends = geometry["gate_contact_ends"]
    span = fingers * geometry["finger_pitch"]
    bus = sheets["allm1"] * sheets["allm2"] / (sheets["allm1"] + sheets["allm2"])

    # gate: each finger's poly fed at both ends (w/12 l) or one (w/3 l), the poly contacts and
    # their metal 1 contacts at each end, and buses of metal 1 under metal 2 fed from one side
    poly = sheets["allpolynonres"] * width / length / (12 if ends == 2 else 3) / fingers
    cuts = (contacts["pc"] + contacts["mcon"]) / geometry["gate_contacts_per_end"] / ends
    buses = bus * span / geometry["strap"] / 3 / ends
    gate = poly + cuts + buses

    # source: every source strip's diffusion contacts along the finger, its metal 1 contacts
    # on both sides of the drain plate and its vias under the two edge plates, then the plates
    # out to the ring
    strips = fingers / 2 + 1
    run = width / 2 - ENCLOSURE - geometry["drain_plate_width"] / 2 - DRAIN_GAP
    cuts = (contacts["ndc"] / cuts_along(width - 2 * ENCLOSURE, *LICON)
            + contacts["mcon"] / (2 * cuts_along(run, *MCON))
            + contacts["m2c"] / (2 * cuts_along(geometry["source_strap_width"] / 2 - 0.1, *VIA1)))
    cuts /= strips
    sides = geometry["source_strap_count"]
    plate = sheets["allm2"] * span / geometry["source_strap_width"] / (12 if sides == 2 else 3)
    strap = sheets["allm2"] * geometry["source_strap_length"] / geometry["source_strap_width"] / sides
    return gate, cuts + plate + strap


def subckt_span(lines, cell):
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell]), None)
    require(start is not None, f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].lower().startswith(".ends")), None)
    require(end is not None, f"subcircuit {cell} has no .ends")
    return start, end


def joined(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_input_device(line, drain_net=DRAIN):
    # x<name> d g s b model params, drain and source in either order; spice nets know no case
    words = line.split()
    if len(words) < 6 or words[0][0].lower() not in "xm" or words[5] != NFET:
        return None
    drain, gate, source = (word.lower() for word in words[1:4])
    if gate != GATE.lower() or {drain, source} != {drain_net.lower(), SOURCE.lower()}:
        return None
    return words


def defined_cells(lines):
    return {line.split()[1].lower() for line in lines
            if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}


def flat_macro(lines):
    # signoff's extraction of the drawn macro is flat, with a leaf's inner nets named INSTANCE_NET
    if MACRO_CELL not in defined_cells(lines):
        return False
    start, end = subckt_span(lines, MACRO_CELL)
    return not any(line.split() and line.split()[0][0].lower() == "x" and line.split()[-1].lower() in LEAVES
                   for line in lines[start + 1:end])


def placements(lines, leaf):
    # (cell, prefix of the leaf's inner nets) for each place where the leaf's devices are written out
    found = [(leaf, "")] if leaf in defined_cells(lines) else []
    if flat_macro(lines):
        found.append((MACRO_CELL, f"{LEAVES[leaf]}_"))
    return found


def in_use(lines, leaf):
    # the placement that the macro simulates: the flat macro where there is one
    found = placements(lines, leaf)
    require(found, f"the netlist has neither {leaf} nor a flat {MACRO_CELL}")
    return found[-1]


def insert_resistors(text, gate_ohm, source_ohm):
    # m1's fingers get their gate through one resistor and their source through another, in the
    # core's own subcircuit and in a flat macro alike
    lines = joined(text)
    targets = placements(lines, RF_CELL)
    require(targets, f"the netlist has neither {RF_CELL} nor a flat {MACRO_CELL}")
    require(gate_ohm > 0 and source_ohm > 0, "calculated resistances must be positive")
    total = 0
    for cell, prefix in targets:
        start, end = subckt_span(lines, cell)
        drain, inner_gate, inner_source = (prefix + name for name in (DRAIN, INNER_GATE, INNER_SOURCE))
        fingers = 0
        for index in range(start + 1, end):
            words = split_input_device(lines[index], drain)
            if words is None:
                continue
            words[2] = inner_gate
            words[1:4:2] = [inner_source if node.lower() == SOURCE.lower() else node for node in words[1:4:2]]
            lines[index] = " ".join(words)
            fingers += 1
        require(fingers > 0, f"{cell} has no {NFET} with gate {GATE} between {drain} and {SOURCE}")
        lines[end:end] = [f"rgate_calc {GATE} {inner_gate} {gate_ohm:.6g}",
                          f"rsource_calc {inner_source} {SOURCE} {source_ohm:.6g}"]
        total += fingers
    return "\n".join(lines) + "\n", total


def sense_terminals(text, cell, senses):
    # each (element, net, source) moves the element's terminal on net to a node of its own,
    # joined back by a zero-volt source whose current flows into that terminal
    lines = joined(text)
    start, end = subckt_span(lines, cell)
    added = []
    for element, net, source in senses:
        index = next((index for index in range(start + 1, end)
                      if lines[index].lower().split()[:1] == [element.lower()]), None)
        require(index is not None, f"{cell} has no {element}")
        words = lines[index].split()
        nodes = [position for position, word in enumerate(words[1:], 1) if "=" not in word][:-1]
        terminal = next((position for position in nodes if words[position].lower() == net.lower()),
                        None)
        require(terminal is not None, f"{cell}: {element} has no terminal on {net}")
        words[terminal] = f"{net}_{source}"
        lines[index] = " ".join(words)
        added.append(f"{source} {net} {net}_{source} 0")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def calculated_cells(folder, netlist):
    # signoff's netlist with m1's calculated gate and source resistance, as cells_calc.spice
    gate_ohm, source_ohm = input_device_resistance(read_geometry(), *read_kit_resistance(kit_tech()))
    edited, fingers = insert_resistors(Path(netlist).read_text(), gate_ohm, source_ohm)
    path = Path(folder) / "cells_calc.spice"
    path.write_text(edited)
    return path, fingers, gate_ohm, source_ohm


def deck_body(deck):
    # the deck as signoff would run it: its title first, its own includes from the project
    lines = Path(deck).read_text().splitlines()
    require(lines and lines[0].strip(), f"{deck}: no title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return lines[0], body


def own_cells(body, lines):
    # as signoff treats a deck: a cell that the netlist holds drops the deck's copy, a cell of the
    # project that it lacks comes from circuits/, and probes of a flat macro's leaves take its net names
    defined = defined_cells(lines)
    kept, included = [], set()
    for line in body:
        match = re.match(r"\s*\.include\s+\S*circuits/(\w+)\.spice\s*$", line, re.I)
        if match and match.group(1).lower() in defined:
            continue
        if match:
            included.add(match.group(1).lower())
        kept.append(line)
    flat = flat_macro(lines)
    if flat:
        kept = [re.sub(r"\bxmacro\.(xref|xbias|xrf)\.", r"xmacro.\1_", line, flags=re.I) for line in kept]
    missing = [name for name in PROJECT_CELLS if name not in defined | included and not (flat and name in LEAVES)]
    return [f".include {ROOT / 'circuits' / name}.spice" for name in missing] + kept


def run_deck(deck, folder, header, netlist):
    title, body = deck_body(deck)
    body = own_cells(body, joined(Path(netlist).read_text()))
    text = "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"
    path = folder / "run.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"ngspice did not run {deck}: {error}") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    require(result.returncode == 0 and not errors,
            f"ngspice failed on {deck} (exit {result.returncode}): "
            + ("; ".join(errors[:3]) or "see run.log"))


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    print(f"bench_cpu_s = {cpu_seconds():.6g}")


def environment_path(name):
    value = os.environ.get(name)
    require(value, f"{name} is not set")
    path = Path(value)
    require(path.exists(), f"{name} {path} does not exist")
    return path


def parse(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m bowvane.resistance",
        description="runs a bench deck on $SIGNOFF_NETLIST with m1's calculated gate and source "
                    "resistance inserted, then prints its figures")
    parser.add_argument("deck", help="the bench's plain deck")
    parser.add_argument("--as-extracted", action="store_true",
                        help="runs the deck on $SIGNOFF_NETLIST as signoff gave it, without the resistance")
    post.add_kinds(parser)
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        folder = environment_path("SIGNOFF_DIR")
        header = environment_path("SIGNOFF_HEADER")
        netlist = environment_path("SIGNOFF_NETLIST")
        if options.as_extracted:
            cells, added, said = netlist, [], f"{netlist.name} as signoff gave it"
        else:
            cells, fingers, gate_ohm, source_ohm = calculated_cells(folder, netlist)
            added = [("rgate_calc_ohm", gate_ohm), ("rsource_calc_ohm", source_ohm)]
            said = (f"extraction plus calculated resistance of m1 ({fingers} devices, gate {gate_ohm:.3g} ohm, "
                    f"source {source_ohm:.3g} ohm)")
        run_deck(ROOT / options.deck, folder, header, cells)
        figures = post.run(options)
    except MeasureError as error:
        print(f"bowvane.resistance {options.kind}: error: {error}", file=sys.stderr)
        return 1
    print(f"{options.kind}: {said}", file=sys.stderr)
    print_figures([*figures, *added])
    return 0


if __name__ == "__main__":
    sys.exit(main())
