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
RF_NETLIST = ROOT / "circuits" / "bowvane_rf.spice"
TOP_NETLIST = ROOT / "circuits" / "bowvane.spice"
RF_CELL = "bowvane_rf"
RF_ELEMENTS = ("xc1", "rg1", "xm1", "rs1", "xr1a", "xr1b", "xcc", "xm2", "xm3", "xm2off", "xm4",
               "xm5", "xco")

F0 = 2.44e9
SPAN = (0.1e9, 20e9)
SPAN_POINTS = 400
Z0 = 50.0

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po"

# bias targets
M1_DENSITY = 10e-6
M2_CURRENT = 1.3e-3
M2_DENSITY = 8e-6
BUFFER_CURRENT = 2.0e-3
M3_HEADROOM = 0.3

# fixture of the rf block
PAD = 150e-15
R2 = 20e3
RB2 = 20e3
# gives the open rfin node of the gate check a dc path
RFIN_OPEN = 1e6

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


def read_cell(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing netlist")
    elements = None
    for line in logical_lines(path.read_text()):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell:
            elements = {}
        elif words[0] == ".ends" and elements is not None:
            return elements
        elif elements is not None and not line.startswith("."):
            element = parse_element(line)
            elements[element.name] = element
    raise SimulationError(f"{path}: no complete subcircuit {cell}")


def read_coils(path):
    elements = read_cell(path, "bowvane")
    try:
        return {name: elements[name].value for name in ("lg", "rlg", "l2", "rl2")}
    except KeyError as missing:
        raise SimulationError(f"{path}: coil element {missing} not found") from None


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
    return output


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
    name: str
    model: str
    params: dict
    vd: float
    vs: float
    vb: float
    current: float = None
    vg: float = None

    @property
    def pmos(self):
        return self.model == PFET


@dataclass
class Device:
    # matrices over (d, g, s) with the bulk as reference
    conductance: np.ndarray
    capacitance: np.ndarray
    vgs: float = 0.0
    current: float = 0.0
    vdsat: float = 0.0

    def admittance(self, w):
        return self.conductance + 1j * w * self.capacitance

    @property
    def gm(self):
        return self.conductance[0, 1]

    @property
    def gds(self):
        return self.conductance[0, 0]

    @property
    def gmb(self):
        return -self.conductance[0].sum()

    @property
    def cgd(self):
        return -self.capacitance[1, 0]

    @property
    def cgs(self):
        return -self.capacitance[1, 2]

    @property
    def cgb(self):
        return self.capacitance[1].sum()

    @property
    def cdb(self):
        return self.capacitance[0, 0] - self.cgd

    @property
    def csb(self):
        return self.capacitance[2, 2] - self.cgs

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


def terminal_sources(tag, probe, vg=None):
    sources = [f"vd{tag} d{tag} 0 dc {probe.vd:.6g}",
               f"vs{tag} s{tag} 0 dc {probe.vs:.6g}",
               f"vb{tag} b{tag} 0 dc {probe.vb:.6g}"]
    if vg is not None:
        sources.append(f"vg{tag} g{tag} 0 dc {vg:.6g}")
    return sources


def gate_voltages(probes, header, folder, vmax, required=True):
    lines = ["* gate sweep", *corner_lines(header), "vsweep sweep 0 0"]
    body = ["run"]
    for index, probe in enumerate(probes):
        lines.append(instance(f"xq{index}", [f"d{index}", f"g{index}", f"s{index}", f"b{index}"],
                              probe.model, probe.params))
        lines += terminal_sources(index, probe)
        across = f"s{index} g{index}" if probe.pmos else f"g{index} s{index}"
        lines.append(f"eg{index} {across} sweep 0 1")
        body.append(f"wrdata sweep{index}.txt i(vd{index})")
    lines.append(f".dc vsweep 0 {vmax:.4g} {SWEEP_STEP:g}")
    run_ngspice("\n".join(lines) + "\n" + control(*body), "sweep", folder)
    voltages = []
    for index, probe in enumerate(probes):
        data = read_columns(Path(folder) / f"sweep{index}.txt", 2, "sweep")
        vgs, current = data[:, 0], np.abs(data[:, 1])
        if not current.max() > probe.current > current[0]:
            if required:
                raise SimulationError(f"{probe.name} can't carry {probe.current:.4g} A at "
                                      f"|VDS| = {abs(probe.vd - probe.vs):.3f} V")
            voltages.append(None)
            continue
        upper = int(np.argmax(current > probe.current))
        fraction = (np.log(probe.current / current[upper - 1])
                    / np.log(current[upper] / current[upper - 1]))
        voltages.append(vgs[upper - 1] + fraction * (vgs[upper] - vgs[upper - 1]))
    return voltages


def small_signal(probes, header, folder, name="devices"):
    lines = ["* small signal", *corner_lines(header)]
    body = ["op"]
    for index, probe in enumerate(probes):
        vg = probe.vs - probe.vg if probe.pmos else probe.vs + probe.vg
        for terminal in "dgs":
            tag = f"{index}{terminal}"
            lines.append(instance(f"xq{tag}", [f"d{tag}", f"g{tag}", f"s{tag}", f"b{tag}"],
                                  probe.model, probe.params))
            sources = terminal_sources(tag, probe, vg)
            driven = "dsbg".index(terminal)
            sources[driven] += " ac 1"
            lines += sources
        body += [f"print i(vd{index}g)", f"print @m.xq{index}g.m{probe.model}[vdsat]"]
    body.append(f"ac lin 1 {F0:g} {F0:g}")
    for index in range(len(probes)):
        vectors = [f"i(v{terminal}{index}{drive})" for drive in "dgs" for terminal in "dgs"]
        body.append(f"wrdata ac{index}.txt {' '.join(vectors)}")
    output = run_ngspice("\n".join(lines) + "\n" + control(*body), name, folder)
    names = [f"i(vd{index}g)" for index in range(len(probes))]
    names += [f"@m.xq{index}g.m{probe.model}[vdsat]" for index, probe in enumerate(probes)]
    values = printed_values(output, names, name)
    w = 2 * math.pi * F0
    devices = {}
    for index, probe in enumerate(probes):
        data = read_columns(Path(folder) / f"ac{index}.txt", 27, name)[0]
        currents = data[1::3] + 1j * data[2::3]
        # source currents flow out of the device terminals
        y = -currents.reshape(3, 3).T
        device = Device(y.real.copy(), y.imag / w, vgs=probe.vg,
                        current=abs(values[f"i(vd{index}g)"]),
                        vdsat=abs(values[f"@m.xq{index}g.m{probe.model}[vdsat]"]))
        if probe.current and abs(device.current / probe.current - 1) > 0.01:
            raise SimulationError(f"{probe.name}: {device.current:.4g} A at the found gate "
                                  f"voltage, target {probe.current:.4g} A")
        devices[probe.name] = device
    return devices


def characterise(probes, header, folder, vdd, name="devices", required=True):
    targeted = [probe for probe in probes if probe.vg is None]
    if targeted:
        voltages = gate_voltages(targeted, header, folder, vdd + 0.2, required)
        for probe, vgs in zip(targeted, voltages):
            probe.vg = vgs
    probes = [probe for probe in probes if probe.vg is not None]
    return small_signal(probes, header, folder, name) if probes else {}


# passives

@dataclass
class Passive:
    resistance: float = 0.0
    capacitance: float = 0.0
    shunt: float = 0.0


def characterise_passives(elements, header, folder):
    chosen = [element for element in elements.values() if element.model in (MIM, POLY)]
    lines = ["* passives", *corner_lines(header)]
    body = [f"ac lin 1 {F0:g} {F0:g}"]
    for index, element in enumerate(chosen):
        nodes = [f"a{index}", f"b{index}"] + (["0"] if element.model == POLY else [])
        lines.append(instance(f"xp{index}", nodes, element.model, element.params))
        lines += [f"va{index} a{index} 0 dc 0 ac 1", f"vb{index} b{index} 0 dc 0"]
        body.append(f"wrdata passive{index}.txt i(va{index}) i(vb{index})")
    run_ngspice("\n".join(lines) + "\n" + control(*body), "passives", folder)
    w = 2 * math.pi * F0
    passives = {}
    for index, element in enumerate(chosen):
        data = read_columns(Path(folder) / f"passive{index}.txt", 6, "passives")[0]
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
    passives: dict
    devices: dict
    coils: dict
    vbias: dict = field(default_factory=dict)


def rf_block(design, circuit=None, without=()):
    circuit = circuit or Circuit()
    for element in design.elements.values():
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


def block_fixture(design, circuit):
    coils = design.coils
    circuit.add("l", "tank", "l2m", coils["l2"])
    circuit.add("r", "l2m", "vdd", coils["rl2"])
    circuit.add("r", "g1", "bias", R2)
    circuit.add("r", "vs4", "g2", RB2)
    circuit.add("c", "rfout", "vss", PAD)
    return circuit


def gate_circuit(design, without=()):
    circuit = block_fixture(design, rf_block(design, without=without))
    circuit.add("r", "rfin", "vss", RFIN_OPEN)
    circuit.add("r", "rfout", "vss", Z0)
    return circuit


def macro_circuit(design):
    coils = design.coils
    circuit = block_fixture(design, rf_block(design))
    circuit.add("c", "rfpad", "vss", PAD)
    circuit.add("l", "rfpad", "lgm", coils["lg"])
    circuit.add("r", "lgm", "rfin", coils["rlg"])
    return circuit


def drain_admittance(design, w):
    return 1 / gate_circuit(design, without=("xm1",)).impedance("d1", w)


def gate_impedance(m1, yd, w):
    y = m1.admittance(w)
    y_gg, y_gd, y_dg, y_dd = y[1, 1], y[1, 0], y[0, 1], y[0, 0]
    return 1 / (y_gg - y_gd * y_dg / (y_dd + yd))


@dataclass
class Figures:
    qf: float
    ceff: float
    rezin: float
    rezin_simple: float
    rezin_peak: float
    drain_loss_ratio: float
    re_rfin_min: float
    mu_min: float
    s21_db: float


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
    return Figures(qf=qf, ceff=ceff, rezin=model_rezin(design, w), rezin_simple=simple,
                   rezin_peak=rezin_peak(m1, yd, w),
                   drain_loss_ratio=drain.real / drain.imag, re_rfin_min=re_rfin_min(macro),
                   mu_min=mu_min(macro), s21_db=s21_db(macro))


# dc operating point

@dataclass
class Corner:
    header: Path
    folder: Path
    vdd: float


def r1_value(passives):
    return 1 / sum(1 / passives[name].resistance for name in ("xr1a", "xr1b"))


def m1_probe(elements, passives, coils, vdd, fingers=None):
    element = elements["xm1"]
    params = element.params
    if fingers:
        params = {**params, **mos_params(fingers, params["l"])}
    current = M1_DENSITY * params["w"]
    return Probe(f"m1_{fingers}" if fingers else "xm1", element.model, params,
                 vd=vdd - current * (r1_value(passives) + coils["rl2"]),
                 vs=current * elements["rs1"].value, vb=0.0, current=current)


def bias_probes(elements, passives, coils, vdd, vd2, vs4):
    return {
        "xm1": m1_probe(elements, passives, coils, vdd),
        "xm2": Probe("xm2", NFET, elements["xm2"].params, vd=vd2, vs=0, vb=0, current=M2_CURRENT),
        "xm3": Probe("xm3", PFET, elements["xm3"].params, vd=vd2, vs=vdd, vb=vdd,
                     current=M2_CURRENT),
        "xm4": Probe("xm4", NFET, elements["xm4"].params, vd=vdd, vs=vs4, vb=0,
                     current=BUFFER_CURRENT),
        "xm5": Probe("xm5", NFET, elements["xm5"].params, vd=vs4, vs=0, vb=0,
                     current=BUFFER_CURRENT),
        "xm2off": Probe("xm2off", NFET, elements["xm2off"].params, vd=vd2, vs=0, vb=0, vg=0.0),
    }


def operating_point(elements, passives, coils, corner, iterations=6):
    # rb2 closes a dc loop that puts d2 at vgs2 + vgs4
    vd2, vs4 = 1.2, 0.6
    for _ in range(iterations):
        probes = bias_probes(elements, passives, coils, corner.vdd, vd2, vs4)
        vgs2, vgs4 = gate_voltages([probes["xm2"], probes["xm4"]], corner.header, corner.folder,
                                   corner.vdd + 0.2)
        change = abs(vgs2 - vs4) + abs(vgs2 + vgs4 - vd2)
        vs4, vd2 = vgs2, vgs2 + vgs4
        if change < 1e-4:
            break
    else:
        raise SimulationError(f"the M2 and M4 loop did not settle: VD2 moved {change:.3g} V")
    if vd2 >= corner.vdd:
        raise SimulationError(f"no headroom for M3: VD2 = VGS2 + VGS4 = {vgs2:.3f} + "
                              f"{vgs4:.3f} V is above VDD = {corner.vdd} V")
    return bias_probes(elements, passives, coils, corner.vdd, vd2, vs4)


def bias_voltages(probes, vdd):
    m1, m3, m5 = probes["xm1"], probes["xm3"], probes["xm5"]
    return {"g1": m1.vs + m1.vg, "vbp": vdd - m3.vg, "vbn": m5.vg, "d2": m3.vd, "vs4": m5.vd,
            "d1": m1.vd}


def design_at(elements, passives, coils, corner, name="devices"):
    probes = operating_point(elements, passives, coils, corner)
    devices = characterise(list(probes.values()), corner.header, corner.folder, corner.vdd, name)
    return Design(elements, passives, devices, coils, bias_voltages(probes, corner.vdd)), probes


# sizing

def resized(elements, name, fingers):
    element = elements[name]
    params = {**element.params, **mos_params(fingers, element.params["l"])}
    return {**elements, name: replace(element, params=params)}


def size_m2():
    return 2 * round(M2_CURRENT / M2_DENSITY / FINGER_WIDTH / 2)


def size_m3(elements, corner):
    length = elements["xm3"].params["l"]
    vdd = corner.vdd
    candidates = [Probe(f"m3_{fingers}", PFET, mos_params(fingers, length), vd=vdd - M3_HEADROOM,
                        vs=vdd, vb=vdd, current=M2_CURRENT) for fingers in M3_FINGERS]
    devices = characterise(candidates, corner.header, corner.folder, vdd, "m3_scan",
                           required=False)
    for fingers, probe in zip(M3_FINGERS, candidates):
        if probe.name in devices and devices[probe.name].vdsat <= M3_HEADROOM:
            return fingers
    raise SimulationError(f"no M3 of up to {M3_FINGERS[-1]} fingers saturates within "
                          f"{M3_HEADROOM} V")


def size_m1(design, corner):
    candidates = [m1_probe(design.elements, design.passives, design.coils, corner.vdd, fingers)
                  for fingers in M1_FINGERS]
    devices = characterise(candidates, corner.header, corner.folder, corner.vdd, "m1_scan")
    w = 2 * math.pi * F0
    yd = drain_admittance(design, w)
    peaks = [rezin_peak(devices[probe.name], yd, w) for probe in candidates]
    best = int(np.argmin([abs(peak - TARGET_REZIN) for peak in peaks]))
    return M1_FINGERS[best], devices[candidates[best].name]


def size(elements, passives, coils, corner):
    sizes = {"m2": size_m2()}
    elements = resized(elements, "xm2", sizes["m2"])
    sizes["m3"] = size_m3(elements, corner)
    elements = resized(elements, "xm3", sizes["m3"])
    staged, _ = design_at(elements, passives, coils, corner, "staged")
    sizes["m1"], m1 = size_m1(staged, corner)
    sized = replace(staged, elements=resized(staged.elements, "xm1", sizes["m1"]),
                    devices={**staged.devices, "xm1": m1})
    return sized, sizes


# ngspice check of Re[Zin]

def device_path(element):
    return f"@m.xrf.{element.name}.m{element.model}"


def check_deck(corner, netlist, coils, voltages):
    # the script's own gate voltages stand in for the bias block, through the same 20 kohm
    lines = [
        "* rezin check of the rf block",
        f".include {corner.header}",
        f".include {netlist}",
        "xrf vdd 0 0 rfin g1 tank g2 vs4 vbp vbn rfout bowvane_rf",
        f"vsupply vdd 0 dc {corner.vdd:.6g}",
        f"rrfin rfin 0 {RFIN_OPEN:g}",
        f"r2 g1 bias {R2:g}",
        f"vbias bias 0 dc {voltages['g1']:.6g}",
        f"rb2 vs4 g2 {RB2:g}",
        f"l2 tank l2m {coils['l2']:g}",
        f"rl2 l2m vdd {coils['rl2']:g}",
        f"vbp vbp 0 dc {voltages['vbp']:.6g}",
        f"vbn vbn 0 dc {voltages['vbn']:.6g}",
        f"cpad rfout 0 {PAD:g}",
        f"rload rfout 0 {Z0:g}",
        "iprobe 0 g1 dc 0 ac 1",
    ]
    return "\n".join(lines) + "\n"


def rezin_check(design, corner, netlist, attempts=3, tolerance=0.005):
    voltages = dict(design.vbias)
    targets = {"xm1": design.devices["xm1"].current, "xm2": M2_CURRENT, "xm3": M2_CURRENT,
               "xm4": BUFFER_CURRENT, "xm5": BUFFER_CURRENT}
    # m2 and m4 follow m3 and m5 through the loop
    knobs = {"xm1": ("g1", 1), "xm3": ("vbp", -1), "xm5": ("vbn", 1)}
    paths = {name: f"{device_path(design.elements[name])}[id]" for name in targets}
    body = ["op", *(f"print {path}" for path in paths.values()),
            f"ac lin 1 {F0:g} {F0:g}", "let rezin = real(v(g1))", "print rezin"]
    for attempt in range(attempts):
        deck = check_deck(corner, netlist, design.coils, voltages) + control(*body)
        values = printed_values(run_ngspice(deck, f"check{attempt}", corner.folder),
                                [*paths.values(), "rezin"], f"check{attempt}")
        errors = {name: abs(values[paths[name]]) / target - 1 for name, target in targets.items()}
        log("check currents: " + ", ".join(f"{name} {100 * error:+.2f}%"
                                          for name, error in errors.items()))
        if max(abs(error) for error in errors.values()) < tolerance:
            return values["rezin"]
        for name, (node, sign) in knobs.items():
            voltages[node] -= sign * errors[name] * targets[name] / design.devices[name].gm
    raise SimulationError(f"the check's bias currents are off target after {attempts} runs")


# command line

def header_vdd(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text(), re.I | re.M)
    if match is None:
        raise SimulationError(f"{header}: no vdd parameter")
    return spice_number(match.group(1))


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m bowvane.sizing",
                                     description="Size M1, M2 and M3 from the kit's devices at a "
                                                 "corner; rezin also checks Re[Zin] in ngspice.")
    parser.add_argument("mode", nargs="?", choices=["size", "rezin"], default="size")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and vdd of the corner (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cell subcircuits (SIGNOFF_NETLIST, else circuits/bowvane_rf.spice)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (SIGNOFF_DIR, else a new temporary folder)")
    return parser.parse_args(arguments)


def run(options):
    if not options.header:
        raise SimulationError("no corner header: set SIGNOFF_HEADER or give --header")
    header = Path(options.header).resolve()
    if not header.is_file():
        raise SimulationError(f"{header}: missing corner header")
    netlist = Path(options.netlist or RF_NETLIST).resolve()
    folder = Path(options.folder or tempfile.mkdtemp(prefix="sizing")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else header_vdd(header)
    corner = Corner(header, folder, vdd)
    log(f"sizing at {header.name}, vdd {vdd} V, in {folder}")

    elements = read_cell(netlist, RF_CELL)
    missing = [name for name in RF_ELEMENTS if name not in elements]
    if missing:
        raise SimulationError(f"{netlist}: {RF_CELL} has no {', '.join(missing)}")
    coils = read_coils(TOP_NETLIST)
    passives = characterise_passives(elements, header, folder)
    sized, sizes = size(elements, passives, coils, corner)
    figures = evaluate(sized)
    results = {
        "qf": figures.qf,
        "ceff_ff": figures.ceff * 1e15,
        "rezin_ohm": figures.rezin,
        "rezin_simple_ohm": figures.rezin_simple,
        "rezin_peak_ohm": figures.rezin_peak,
        "drain_loss_ratio": figures.drain_loss_ratio,
        "re_rfin_min_ohm": figures.re_rfin_min,
        "mu_min_model": figures.mu_min,
        "s21_model_db": figures.s21_db,
        "m1_fingers": sizes["m1"],
        "m2_width_um": sizes["m2"] * FINGER_WIDTH,
        "m3_width_um": sizes["m3"] * FINGER_WIDTH,
        "m3_vsd_v": vdd - sized.vbias["d2"],
    }
    if options.mode == "rezin":
        design, _ = design_at(elements, passives, coils, corner, "netlist_devices")
        model = model_rezin(design)
        measured = rezin_check(design, corner, netlist)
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
