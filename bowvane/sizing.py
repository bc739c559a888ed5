import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
TOP_NETLIST = CIRCUITS / "bowvane.spice"
TOP_CELL = "bowvane"
RF_CELL = "bowvane_rf"
BIAS_CELL = "bowvane_bias"
LEAF_CELLS = ("bowvane_ref", BIAS_CELL, RF_CELL)
RF_ELEMENTS = ("xc1a", "xc1b", "xc1c", "xc1d", "xm1", "xr1a", "xr1b", "xcc", "xm2", "xm3",
               "xm2off", "xm4", "xm5", "xcoa", "xcob", "xcoc", "xcod")
BIASED = ("xm1", "xm2", "xm3", "xm4", "xm5")
# r2 and rb2 of the bias block
GATE_RESISTORS = ("xr2a", "xr2b", "xr2c", "xrb2a", "xrb2b", "xrb2c")
# m1's diode replica, taken as an ac ground
BIAS_NODES = {"g1r": "bias"}
# the macro's pins in the decks
DECK_PINS = ("vdd", "0", "pd", "rfin", "rfout")

F0 = 2.44e9
SPAN = (0.1e9, 20e9)
SPAN_POINTS = 400
Z0 = 50.0

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po"

# m2 from the current budget
M2_CURRENT = 1.3e-3
M2_DENSITY = 8e-6

# pads of the benches
PAD = 150e-15
# gives the open rfin pin of the gate check a dc path
RFIN_OPEN = 1e6
# below this a biased device counts as off
LEAST_CURRENT = 1e-6

FINGER_WIDTH = 5.0
DIFFUSION_LENGTH = 0.29
TARGET_REZIN = 40.0
M1_FINGERS = range(20, 122, 2)
M3_FINGERS = range(8, 82, 2)

SWEEP_STEP = 1e-3
NGSPICE_TIMEOUT = 300
AC_GROUNDS = {"0", "vss", "vdd", "pd", "vbp", "vbn", "bias"}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


class SimulationError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr)


# netlist reading

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(token):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", token.lower())
    if match is None:
        raise SimulationError(f"'{token}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: float = 0.0
    params: dict = field(default_factory=dict)


def parse_element(line):
    tokens = line.lower().split()
    name = tokens[0]
    words = [token for token in tokens[1:] if "=" not in token]
    params = {key: spice_number(value) for key, value in
              (token.split("=", 1) for token in tokens[1:] if "=" in token)}
    if name[0] == "x":
        return Element(name, words[:-1], model=words[-1], params=params)
    if name[0] in "rcl":
        return Element(name, words[:2], value=spice_number(words[2]))
    raise SimulationError(f"element '{name}' has no place in the nodal model")


def read_subckt(paths, cell):
    paths = [Path(path) for path in (paths if isinstance(paths, (list, tuple)) else [paths])]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"{path}: missing netlist")
        elements = None
        for line in logical_lines(path.read_text()):
            words = line.lower().split()
            if words[0] == ".subckt" and words[1] == cell:
                ports, elements = words[2:], {}
            elif words[0] == ".ends" and elements is not None:
                return ports, elements
            elif elements is not None and not line.startswith("."):
                element = parse_element(line)
                elements[element.name] = element
    raise SimulationError(f"{', '.join(map(str, paths))}: no complete subcircuit {cell}")


def read_cell(paths, cell):
    return read_subckt(paths, cell)[1]


def read_coils(path):
    elements = read_cell(path, TOP_CELL)
    try:
        return {name: elements[name].value for name in ("lg", "rlg", "l2", "rl2")}
    except KeyError as missing:
        raise SimulationError(f"{path}: coil element {missing} not found") from None


def read_gate_resistors(paths):
    # as nodes of the rf block, the inner ones renamed
    ports, elements = read_subckt(paths, BIAS_CELL)
    chosen = {}
    for name in GATE_RESISTORS:
        if name not in elements:
            raise SimulationError(f"{BIAS_CELL} has no {name}")
        element = elements[name]
        nodes = [BIAS_NODES.get(node, node if node in ports else f"xbias.{node}")
                 for node in element.nodes]
        chosen[f"xbias.{name}"] = replace(element, name=f"xbias.{name}", nodes=nodes)
    return chosen


# ngspice

def run_ngspice(deck, name, folder, ngspice="ngspice"):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice run {name} did not run: {error}") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or " ".join(output.strip().splitlines()[-1:])
        raise SimulationError(f"ngspice run {name} failed (exit {result.returncode}): {detail}")
    if transient_fallback(output):
        log(f"note: run {name} reached its operating point only by ngspice's transient fallback")
    return output


def transient_fallback(output):
    # a failed op goes on as a transient without an error
    return re.search(r"^\s*transient op started", output, re.I | re.M) is not None


def printed_values(output, names, run):
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    result = {}
    for name in names:
        if name.lower() not in values:
            raise SimulationError(f"ngspice run {run} printed no {name}")
        result[name] = finite(values[name.lower()], f"{name} of run {run}")
    return result


def finite(value, what):
    try:
        value = float(value)
    except ValueError:
        raise SimulationError(f"{what} is '{value}', not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{what} is {value}")
    return value


def read_columns(path, count, run):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice run {run} wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != count:
        raise SimulationError(f"{path.name}: {data.shape} values, expected rows of {count}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: values that are not finite")
    return data


def control(*lines):
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end", ""])


def corner_lines(header):
    # a mismatch sample would give each copy of a device its own draw
    return [f".include {header}", ".param MC_MM_SWITCH=0"]


def instance(name, nodes, model, params):
    words = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    return f"{name} {' '.join(nodes)} {model} {words}"


# devices

@dataclass
class Probe:
    # terminal voltages from the source
    name: str
    model: str
    params: dict
    vds: float
    vbs: float
    vgs: float = None
    current: float = None

    @property
    def sign(self):
        return -1.0 if self.model == PFET else 1.0


@dataclass
class Device:
    # matrices over (d, g, s) with the bulk as reference, taken at F0
    conductance: np.ndarray
    capacitance: np.ndarray
    current: float = 0.0
    vdsat: float = 0.0

    def admittance(self, w):
        # the gate's loss grows as w squared and would be overstated below F0
        conductance = self.conductance.copy()
        conductance[1] *= (w / (2 * math.pi * F0)) ** 2
        return conductance + 1j * w * self.capacitance

    @property
    def gm(self):
        return self.conductance[0, 1]

    @property
    def cgd(self):
        return -self.capacitance[1, 0]

    @property
    def cdb(self):
        return self.capacitance[0, 0] - self.cgd

    @property
    def ct(self):
        # source and bulk share the ac ground, so cgb counts as part of cgs
        return self.capacitance[1, 1]

    @classmethod
    def hybrid_pi(cls, gm, cgs, cgd, gds=0.0, cdb=0.0, gmb=0.0, csb=0.0):
        conductance = np.array([[gds, gm, -gm - gds - gmb],
                                [0.0, 0.0, 0.0],
                                [-gds, -gm, gm + gds + gmb]])
        capacitance = np.array([[cgd + cdb, -cgd, 0.0],
                                [-cgd, cgd + cgs, -cgs],
                                [0.0, -cgs, cgs + csb]])
        return cls(conductance, capacitance)


def finger_geometry(fingers, width=FINGER_WIDTH):
    drains = fingers // 2
    sources = fingers - drains + 1 if fingers % 2 == 0 else fingers - drains
    strip = 2 * (width + DIFFUSION_LENGTH)
    return {"ad": drains * width * DIFFUSION_LENGTH, "as": sources * width * DIFFUSION_LENGTH,
            "pd": drains * strip, "ps": sources * strip}


def mos_params(fingers, length, width=FINGER_WIDTH):
    return {"w": fingers * width, "l": length, "nf": fingers, **finger_geometry(fingers, width)}


def gate_voltages(probes, corner):
    # vgs for each probe's current, left unset where out of reach
    lines = ["* gate sweep", *corner_lines(corner.header), "vsweep sweep 0 0"]
    body = ["run"]
    for index, probe in enumerate(probes):
        lines.append(instance(f"xq{index}", [f"d{index}", f"g{index}", "0", f"b{index}"],
                              probe.model, probe.params))
        lines += [f"vd{index} d{index} 0 dc {probe.vds:.9g}",
                  f"vb{index} b{index} 0 dc {probe.vbs:.9g}",
                  f"eg{index} g{index} 0 sweep 0 {probe.sign:g}"]
        body.append(f"wrdata sweep{index}.txt i(vd{index})")
    lines.append(f".dc vsweep 0 {corner.vdd + 0.2:.4g} {SWEEP_STEP:g}")
    run_ngspice("\n".join(lines) + "\n" + control(*body), "sweep", corner.folder)
    for index, probe in enumerate(probes):
        data = read_columns(corner.folder / f"sweep{index}.txt", 2, "sweep")
        sweep, current = data[:, 0], np.abs(data[:, 1])
        if not current.max() > probe.current > current[0]:
            continue
        upper = int(np.argmax(current > probe.current))
        fraction = (np.log(probe.current / current[upper - 1])
                    / np.log(current[upper] / current[upper - 1]))
        probe.vgs = probe.sign * (sweep[upper - 1] + fraction * (sweep[upper] - sweep[upper - 1]))


def characterise(probes, corner, name="devices"):
    lines = ["* small signal", *corner_lines(corner.header)]
    body = ["op"]
    for index, probe in enumerate(probes):
        levels = {"d": probe.vds, "g": probe.vgs, "s": 0.0, "b": probe.vbs}
        for terminal in "dgs":
            tag = f"{index}{terminal}"
            lines.append(instance(f"xq{tag}", [f"d{tag}", f"g{tag}", f"s{tag}", f"b{tag}"],
                                  probe.model, probe.params))
            lines += [f"v{node}{tag} {node}{tag} 0 dc {level:.9g}"
                      + (" ac 1" if node == terminal else "") for node, level in levels.items()]
        body += [f"print i(vd{index}g)", f"print @m.xq{index}g.m{probe.model}[vdsat]"]
    body.append(f"ac lin 1 {F0:g} {F0:g}")
    for index in range(len(probes)):
        vectors = [f"i(v{terminal}{index}{drive})" for drive in "dgs" for terminal in "dgs"]
        body.append(f"wrdata ac{index}.txt {' '.join(vectors)}")
    output = run_ngspice("\n".join(lines) + "\n" + control(*body), name, corner.folder)
    names = [f"i(vd{index}g)" for index in range(len(probes))]
    names += [f"@m.xq{index}g.m{probe.model}[vdsat]" for index, probe in enumerate(probes)]
    values = printed_values(output, names, name)
    w = 2 * math.pi * F0
    devices = {}
    for index, probe in enumerate(probes):
        data = read_columns(corner.folder / f"ac{index}.txt", 27, name)[0]
        currents = data[1::3] + 1j * data[2::3]
        # source currents flow out of the device terminals
        y = -currents.reshape(3, 3).T
        device = Device(y.real.copy(), y.imag / w, current=abs(values[f"i(vd{index}g)"]),
                        vdsat=abs(values[f"@m.xq{index}g.m{probe.model}[vdsat]"]))
        if probe.current is not None and abs(device.current - probe.current) > (
                0.01 * probe.current + 1e-9):
            raise SimulationError(f"{probe.name}: {device.current:.4g} A at its terminal "
                                  f"voltages, expected {probe.current:.4g} A")
        devices[probe.name] = device
    return devices


# passives

@dataclass
class Passive:
    resistance: float = 0.0
    capacitance: float = 0.0
    shunt: float = 0.0


def characterise_passives(elements, corner):
    chosen = [element for element in elements.values() if element.model in (MIM, POLY)]
    lines = ["* passives", *corner_lines(corner.header)]
    body = [f"ac lin 1 {F0:g} {F0:g}"]
    for index, element in enumerate(chosen):
        nodes = [f"a{index}", f"b{index}"] + (["0"] if element.model == POLY else [])
        lines.append(instance(f"xp{index}", nodes, element.model, element.params))
        lines += [f"va{index} a{index} 0 dc 0 ac 1", f"vb{index} b{index} 0 dc 0"]
        body.append(f"wrdata passive{index}.txt i(va{index}) i(vb{index})")
    run_ngspice("\n".join(lines) + "\n" + control(*body), "passives", corner.folder)
    w = 2 * math.pi * F0
    passives = {}
    for index, element in enumerate(chosen):
        data = read_columns(corner.folder / f"passive{index}.txt", 6, "passives")[0]
        y_aa = -(data[1] + 1j * data[2])
        y_ba = -(data[4] + 1j * data[5])
        if element.model == MIM:
            passives[element.name] = Passive(capacitance=-y_ba.imag / w)
        else:
            passives[element.name] = Passive(resistance=-1 / y_ba.real,
                                             shunt=(y_aa + y_ba).imag / w)
    return passives


# nodal model

def admittance(kind, value, w):
    if kind == "r":
        return 1 / value
    if kind == "c":
        return 1j * w * value
    if kind == "l":
        return 1 / (1j * w * value)
    raise ValueError(kind)


@dataclass
class Circuit:
    branches: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def add(self, kind, a, b, value):
        self.branches.append((kind, a, b, value))

    def add_device(self, device, d, g, s, b):
        self.devices.append((device, [d, g, s, b]))

    def nodes(self):
        names = set()
        for _, a, b, _ in self.branches:
            names.update((a, b))
        for _, terminals in self.devices:
            names.update(terminals)
        return sorted(names - AC_GROUNDS)

    def matrix(self, w):
        nodes = self.nodes()
        position = {node: index for index, node in enumerate(nodes)}
        y = np.zeros((len(nodes), len(nodes)), complex)

        def stamp(terminals, block):
            for row, a in enumerate(terminals):
                for column, b in enumerate(terminals):
                    if a in position and b in position:
                        y[position[a], position[b]] += block[row, column]

        for kind, a, b, value in self.branches:
            g = admittance(kind, value, w)
            stamp([a, b], np.array([[g, -g], [-g, g]]))
        for device, terminals in self.devices:
            inner = device.admittance(w)
            block = np.zeros((4, 4), complex)
            block[:3, :3] = inner
            block[:3, 3] = -inner.sum(axis=1)
            block[3, :3] = -inner.sum(axis=0)
            block[3, 3] = inner.sum()
            stamp(terminals, block)
        return y, position

    def impedance(self, node, w):
        y, position = self.matrix(w)
        drive = np.zeros(len(position), complex)
        drive[position[node]] = 1.0
        return np.linalg.solve(y, drive)[position[node]]

    def port_admittance(self, ports, w):
        y, position = self.matrix(w)
        outer = [position[port] for port in ports]
        inner = [index for index in range(len(position)) if index not in outer]
        reduced = y[np.ix_(outer, outer)]
        if inner:
            reduced = reduced - y[np.ix_(outer, inner)] @ np.linalg.solve(
                y[np.ix_(inner, inner)], y[np.ix_(inner, outer)])
        return reduced


def s_from_y(y, z0=Z0):
    identity = np.eye(len(y))
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def mu(s):
    # edwards-sinsky, source side
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    return (1 - abs(s[0, 0]) ** 2) / (abs(s[1, 1] - delta * np.conj(s[0, 0]))
                                      + abs(s[0, 1] * s[1, 0]))


@dataclass
class Design:
    elements: dict
    resistors: dict
    passives: dict
    devices: dict
    coils: dict


def stamp(circuit, elements, design, without=()):
    for element in elements.values():
        if element.name in without:
            continue
        nodes = element.nodes
        if element.model in (NFET, PFET):
            circuit.add_device(design.devices[element.name], *nodes)
        elif element.model == MIM:
            circuit.add("c", nodes[0], nodes[1], design.passives[element.name].capacitance)
        elif element.model == POLY:
            passive = design.passives[element.name]
            circuit.add("r", nodes[0], nodes[1], passive.resistance)
            circuit.add("c", nodes[0], nodes[2], passive.shunt)
            circuit.add("c", nodes[1], nodes[2], passive.shunt)
        elif element.name[0] in "rcl":
            circuit.add(element.name[0], nodes[0], nodes[1], element.value)
        else:
            raise SimulationError(f"{element.name}: {element.model} has no place in the model")
    return circuit


def rf_block(design, circuit=None, without=()):
    return stamp(circuit or Circuit(), design.elements, design, without)


def block_fixture(design, circuit):
    # l2, r2 and rb2 as in the macro, rfin through lg to the pin rfpad
    coils = design.coils
    circuit.add("l", "tank", "l2m", coils["l2"])
    circuit.add("r", "l2m", "vdd", coils["rl2"])
    circuit.add("l", "rfpad", "lgm", coils["lg"])
    circuit.add("r", "lgm", "rfin", coils["rlg"])
    stamp(circuit, design.resistors, design)
    circuit.add("c", "rfout", "vss", PAD)
    return circuit


def gate_circuit(design, without=()):
    circuit = block_fixture(design, rf_block(design, without=without))
    circuit.add("r", "rfpad", "vss", RFIN_OPEN)
    circuit.add("r", "rfout", "vss", Z0)
    return circuit


def macro_circuit(design):
    circuit = block_fixture(design, rf_block(design))
    circuit.add("c", "rfpad", "vss", PAD)
    return circuit


def drain_admittance(design, w):
    return 1 / gate_circuit(design, without=("xm1",)).impedance("d1", w)


def gate_impedance(m1, yd, w):
    y = m1.admittance(w)
    y_gg, y_gd, y_dg, y_dd = y[1, 1], y[1, 0], y[0, 1], y[0, 0]
    return 1 / (y_gg - y_gd * y_dg / (y_dd + yd))


def feedback_figures(m1, yd, w=2 * math.pi * F0):
    ceff = yd.imag / w + m1.cdb
    rf = ceff / (m1.gm * m1.cgd)
    qf = w * rf * m1.ct
    return qf, ceff, rf / (qf ** 2 + 1)


def rezin_peak(m1, yd, w=2 * math.pi * F0):
    # drain load scaled through the peak
    scales = np.geomspace(0.05, 20, 400)
    return max(gate_impedance(m1, scale * yd, w).real for scale in scales)


def span_frequencies():
    return np.geomspace(*SPAN, SPAN_POINTS)


def scattering(circuit, frequency, ports=("rfpad", "rfout")):
    return s_from_y(circuit.port_admittance(list(ports), 2 * math.pi * frequency))


def re_rfin_min(circuit, frequencies=None):
    frequencies = span_frequencies() if frequencies is None else frequencies
    s11 = np.array([scattering(circuit, f)[0, 0] for f in frequencies])
    return float(np.min((Z0 * (1 + s11) / (1 - s11)).real))


def mu_min(circuit, frequencies=None):
    frequencies = span_frequencies() if frequencies is None else frequencies
    return float(min(mu(scattering(circuit, f)) for f in frequencies))


def s21_db(circuit, frequency=F0):
    return 20 * math.log10(abs(scattering(circuit, frequency)[1, 0]))


def model_rezin(design, w=2 * math.pi * F0):
    return gate_circuit(design).impedance("g1", w).real


def evaluate(design):
    w = 2 * math.pi * F0
    m1 = design.devices["xm1"]
    yd = drain_admittance(design, w)
    qf, ceff, simple = feedback_figures(m1, yd, w)
    macro = macro_circuit(design)
    drain = yd + m1.admittance(w)[0, 0] - 1j * w * m1.cgd
    return {"qf": qf, "ceff_ff": ceff * 1e15, "rezin_ohm": model_rezin(design, w),
            "rezin_simple_ohm": simple, "rezin_peak_ohm": rezin_peak(m1, yd, w),
            "drain_loss_ratio": drain.real / drain.imag, "re_rfin_min_ohm": re_rfin_min(macro),
            "mu_min_model": mu_min(macro), "s21_model_db": s21_db(macro)}


# operating point of the macro

@dataclass
class Corner:
    header: Path
    folder: Path
    vdd: float
    netlists: list


def device_path(element):
    return f"@m.xdut.xrf.{element.name}.m{element.model}"


def deck_nodes(corner):
    # rf block node to node of the macro deck
    rf_ports, _ = read_subckt(corner.netlists, RF_CELL)
    top_ports, top = read_subckt(TOP_NETLIST, TOP_CELL)
    rf = next((element for element in top.values() if element.model == RF_CELL), None)
    if rf is None:
        raise SimulationError(f"{TOP_NETLIST}: {TOP_CELL} has no {RF_CELL}")
    pins = dict(zip(top_ports, DECK_PINS))

    def node(name):
        if name not in rf_ports:
            return f"xdut.xrf.{name}"
        net = rf.nodes[rf_ports.index(name)]
        return pins.get(net, f"xdut.{net}")

    return node


def macro_deck(corner, title, rfin):
    # the top with the benches' supply, pd low and rfout into its pad and 50 ohm
    lines = [f"* {title}", *corner_lines(corner.header),
             *(f".include {path}" for path in corner.netlists), f".include {TOP_NETLIST}",
             f"vsupply vdd 0 dc {corner.vdd:.6g}",
             "vpd pd 0 dc 0",
             *rfin,
             f"xdut {' '.join(DECK_PINS)} {TOP_CELL}",
             f"cpadout rfout 0 {PAD:g}",
             f"rload rfout 0 {Z0:g}"]
    return "\n".join(lines) + "\n"


def operating_point(elements, corner):
    # node voltages, since the model's own vgs is taken inside its series resistances
    devices = [element for element in elements.values() if element.model in (NFET, PFET)]
    node = deck_nodes(corner)
    terminals = {element.name: [node(name) for name in element.nodes] for element in devices}
    nodes = sorted({name for names in terminals.values() for name in names} - {"0"})
    currents = {element.name: f"{device_path(element)}[id]" for element in devices}
    # one vector a print line
    body = ["op", *(f"print v({name})" for name in nodes),
            *(f"print {path}" for path in currents.values())]
    source = ["vsource source 0 dc 0", f"rsource source rfin {Z0:g}", f"cpadin rfin 0 {PAD:g}"]
    deck = macro_deck(corner, "operating point of the macro", source) + control(*body)
    names = [f"v({name})" for name in nodes] + list(currents.values())
    values = printed_values(run_ngspice(deck, "op", corner.folder), names, "op")
    voltage = {name: values[f"v({name})"] for name in nodes} | {"0": 0.0}
    probes = {}
    for element in devices:
        d, g, s, b = (voltage[name] for name in terminals[element.name])
        probes[element.name] = Probe(element.name, element.model, element.params, vds=d - s,
                                     vbs=b - s, vgs=g - s,
                                     current=abs(values[currents[element.name]]))
    off = [name for name in BIASED if probes[name].current < LEAST_CURRENT]
    if off:
        raise SimulationError(f"the macro's operating point leaves {', '.join(off)} off")
    log("operating point: " + ", ".join(
        f"{name} {1e3 * probes[name].current:.3f} mA at VDS {probes[name].vds:.3f} V"
        for name in BIASED))
    return probes


# sizing

def r1_value(passives):
    return 1 / sum(1 / passives[name].resistance for name in ("xr1a", "xr1b"))


def resized(params, fingers):
    return {**params, **mos_params(fingers, params["l"])}


def size_m2():
    return 2 * round(M2_CURRENT / M2_DENSITY / FINGER_WIDTH / 2)


def m1_candidates(elements, passives, coils, m1):
    # same gate node, current in proportion to the width
    series = r1_value(passives) + coils["rl2"]
    candidates = []
    for fingers in M1_FINGERS:
        params = resized(m1.params, fingers)
        shift = m1.current * (1 - params["w"] / m1.params["w"])
        candidates.append(Probe(f"m1_{fingers}", m1.model, params, vds=m1.vds + shift * series,
                                vbs=m1.vbs, vgs=m1.vgs))
    return candidates


def scan(elements, passives, coils, probes, corner):
    # m2 and the m3 candidates at their real current and vds
    m2, m3 = probes["xm2"], probes["xm3"]
    targeted = [Probe("m2_sized", m2.model, resized(m2.params, size_m2()), vds=m2.vds,
                      vbs=m2.vbs, current=m2.current)]
    targeted += [Probe(f"m3_{fingers}", m3.model, resized(m3.params, fingers), vds=m3.vds,
                       vbs=m3.vbs, current=m3.current) for fingers in M3_FINGERS]
    gate_voltages(targeted, corner)
    if targeted[0].vgs is None:
        raise SimulationError(f"an M2 of {size_m2()} fingers can't carry {m2.current:.4g} A "
                              f"at VDS = {m2.vds:.3f} V")
    reached = [probe for probe in targeted if probe.vgs is not None]
    candidates = m1_candidates(elements, passives, coils, probes["xm1"])
    return characterise([*probes.values(), *reached, *candidates], corner)


def size_m3(devices, vsd):
    for fingers in M3_FINGERS:
        device = devices.get(f"m3_{fingers}")
        if device is not None and device.vdsat <= vsd:
            return fingers
    raise SimulationError(f"no M3 of up to {M3_FINGERS[-1]} fingers saturates at its VSD of "
                          f"{vsd:.3f} V")


def size(design, devices, vsd3):
    sizes = {"m2": size_m2(), "m3": size_m3(devices, vsd3)}
    elements = dict(design.elements)
    for name, fingers in (("xm2", sizes["m2"]), ("xm3", sizes["m3"])):
        elements[name] = replace(elements[name], params=resized(elements[name].params, fingers))
    staged = replace(design, elements=elements,
                     devices={**design.devices, "xm2": devices["m2_sized"],
                              "xm3": devices[f"m3_{sizes['m3']}"]})
    w = 2 * math.pi * F0
    yd = drain_admittance(staged, w)
    peaks = [rezin_peak(devices[f"m1_{fingers}"], yd, w) for fingers in M1_FINGERS]
    sizes["m1"] = M1_FINGERS[int(np.argmin([abs(peak - TARGET_REZIN) for peak in peaks]))]
    m1 = replace(elements["xm1"], params=resized(elements["xm1"].params, sizes["m1"]))
    sized = replace(staged, elements={**elements, "xm1": m1},
                    devices={**staged.devices, "xm1": devices[f"m1_{sizes['m1']}"]})
    return sized, sizes


def characterised_design(corner):
    # the netlist's devices at the macro's operating point, and the scans
    elements = read_cell(corner.netlists, RF_CELL)
    missing = [name for name in RF_ELEMENTS if name not in elements]
    if missing:
        raise SimulationError(f"{RF_CELL} has no {', '.join(missing)}")
    resistors = read_gate_resistors(corner.netlists)
    coils = read_coils(TOP_NETLIST)
    passives = characterise_passives({**elements, **resistors}, corner)
    probes = operating_point(elements, corner)
    devices = scan(elements, passives, coils, probes, corner)
    design = Design(elements, resistors, passives, {name: devices[name] for name in probes},
                    coils)
    return design, devices, probes


# ngspice check of Re[Zin]

def rezin_check(design, probes, corner, tolerance=0.005):
    # the real bias and reference blocks, rfin open as in the model
    paths = {name: f"{device_path(design.elements[name])}[id]" for name in BIASED}
    body = [f"ac lin 1 {F0:g} {F0:g}", "let rezin = real(v(xdut.g1))", "print rezin",
            *(f"print {path}" for path in paths.values())]
    rfin = [f"rrfin rfin 0 {RFIN_OPEN:g}", "iprobe 0 xdut.g1 dc 0 ac 1"]
    deck = macro_deck(corner, "re[zin] at the gate of m1", rfin) + control(*body)
    values = printed_values(run_ngspice(deck, "check", corner.folder),
                            ["rezin", *paths.values()], "check")
    errors = {name: abs(values[path]) / probes[name].current - 1 for name, path in paths.items()}
    log("check currents against the operating point: "
        + ", ".join(f"{name} {100 * error:+.3f}%" for name, error in errors.items()))
    if max(abs(error) for error in errors.values()) > tolerance:
        raise SimulationError("the check's operating point is not the one characterised")
    return values["rezin"]


# command line

def header_vdd(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text(), re.I | re.M)
    if match is None:
        raise SimulationError(f"{header}: no vdd parameter")
    return spice_number(match.group(1))


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m bowvane.sizing",
                                     description="Size M1, M2 and M3 at the macro's operating "
                                                 "point at a corner; rezin also checks Re[Zin] "
                                                 "in ngspice.")
    parser.add_argument("mode", nargs="?", choices=["size", "rezin"], default="size")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and vdd of the corner (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the leaf subcircuits (SIGNOFF_NETLIST, else their files in "
                             "circuits/)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (SIGNOFF_DIR, else a new temporary folder)")
    return parser.parse_args(arguments)


def run(options):
    if not options.header:
        raise SimulationError("no corner header: set SIGNOFF_HEADER or give --header")
    header = Path(options.header).resolve()
    if not header.is_file():
        raise SimulationError(f"{header}: missing corner header")
    # leaves that the given netlist lacks, the drawn core among them, come from their schematics
    netlists = [Path(options.netlist).resolve()] if options.netlist else []
    given = "\n".join(path.read_text().lower() for path in netlists if path.is_file())
    netlists += [CIRCUITS / f"{cell}.spice" for cell in LEAF_CELLS
                 if not re.search(rf"^\.subckt\s+{cell}\s", given, re.M)]
    folder = Path(options.folder or tempfile.mkdtemp(prefix="sizing")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else header_vdd(header)
    corner = Corner(header, folder, vdd, netlists)
    log(f"sizing at {header.name}, vdd {vdd} V, in {folder}")

    design, devices, probes = characterised_design(corner)
    vsd3 = -probes["xm3"].vds
    sized, sizes = size(design, devices, vsd3)
    results = {**evaluate(sized), "m1_fingers": sizes["m1"],
               "m2_width_um": sizes["m2"] * FINGER_WIDTH,
               "m3_width_um": sizes["m3"] * FINGER_WIDTH, "m3_vsd_v": vsd3}
    if options.mode == "rezin":
        model = model_rezin(design)
        measured = rezin_check(design, probes, corner)
        if not measured > 0:
            raise SimulationError(f"ngspice gives Re[Zin] = {measured} ohm at G1")
        results.update(rezin_ngspice_ohm=measured, rezin_model_ohm=model,
                       rezin_error_pct=100 * abs(model - measured) / measured)
    for name, value in results.items():
        finite(value, name)
    return results


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(arguments=None):
    options = parse(arguments)
    try:
        results = run(options)
    except SimulationError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"sizing_cpu_s = {cpu_seconds():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
