import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from bowvane import linearity, measure, resistance
from bowvane.measure import MeasureError, require

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "bowvane_core.va"
MACRO = ROOT / "circuits" / "bowvane.spice"
BENCHES = ROOT / "benches"
MODULE = "bowvane_core"

# the block deck's output load: 50 ohm and its pad
LOAD_OHM = 50.0
PAD = 150e-15

# the block deck's runs and the current that each drives into the tank and into g2
RUNS = {"input": (0.0, 0.0), "tank": (1e-3, 0.0), "gain": (0.0, 1e-3)}
NODES = ("v(rfin)", "v(g1)", "vd1", "v(tank)", "v(g2)", "vd2", "v(vs4)", "v(rfout)", "iin", "il2")

# the bypass deck's runs in low gain and the current that each drives into the tank and into rfout
BYPASS_RUNS = {"input": (0.0, 0.0), "tank": (1e-3, 0.0), "output": (0.0, 1e-3)}
BYPASS_NODES = ("v(rfin)", "v(g1)", "vd1", "v(tank)", "v(g2)", "vd2", "v(vs4)", "vba", "vbm", "v(rfout)", "iin",
                "il2")
DECKS = {"blocks": (RUNS, NODES, ("itank", "igain")), "bypass": (BYPASS_RUNS, BYPASS_NODES, ("itank", "iout"))}

# the bypass compression deck's levels at rfin, 0.2 to 1.4 V in steps of 0.15, and its nodes
CHANNEL_LEVELS = 9
CHANNEL_NODES = ("vin", "vg1", "vd1", "vtank", "vg2", "vba", "vbm", "vs4", "vout")
CHANNEL_SETTLE = 2e-9
CHANNEL_PERIODS = 9
# m1's off-state thresholds are searched over this span; the drain current's knee is 2 n kT/q
# with n = 1.3, and the gate charge's is searched
THRESHOLDS = np.arange(0.0, 1.2, 0.005)
CHARGE_KNEES = np.geomspace(0.03, 0.4, 15)
# the series switches' saturation voltage is searched over this span, in steps of 2.3%
SATURATIONS = np.geomspace(0.1, 100, 301)
SLOPE_FACTOR = 1.3
BOLTZMANN_OVER_CHARGE = 8.617333e-5

COMPRESSION_FREQUENCY = 2.44e9
COMPRESSION_SETTLE = 6e-9
COMPRESSION_PERIODS = 10
# the compression deck's levels, 0.1 to 1.5 mA in steps of 1.4
COMPRESSION_LEVELS = 9

WAKE_BAND = 0.02

# the low-gain tones of benches/model_compression_low.sp, against the first of which each gain drop is taken
LOW_TONES_DBM = (-40.0, -10.0, 0.0, 5.0)
LOW_TONE_TOLERANCE_DB = 0.01


def read_coils(path=MACRO):
    # lg, rlg, l2 and rl2 of the macro, which stay outside the model
    lines = resistance.joined(Path(path).read_text())
    start, end = resistance.subckt_span(lines, "bowvane")
    coils = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower() in ("lg", "rlg", "l2", "rl2"):
            require(len(words) >= 4, f"{path}: '{line}' has no value")
            coils[words[0].lower()] = (words[1], words[2], spice_value(words[3]))
    missing = {"lg", "rlg", "l2", "rl2"} - set(coils)
    require(not missing, f"{path}: bowvane has no {', '.join(sorted(missing))}")
    return coils


def spice_value(token):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", token.lower())
    require(match, f"'{token}' is not a spice number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def read_run(folder, name, deck="blocks"):
    runs, nodes, drives = DECKS[deck]
    path = folder / f"{deck}_{name}.txt"
    columns = measure.read_table(path, "frequency")
    missing = [node for node in nodes if node not in columns]
    require(not missing, f"{path}: no column {', '.join(missing)}")
    run = {node: np.asarray(columns[node], dtype=complex) for node in nodes}
    run["w"] = 2 * np.pi * np.real(columns["frequency"])
    run.update(zip(drives, runs[name]))
    return run


class Node:
    # one node's current law over every run and frequency, linear in the unknown elements
    def __init__(self, name, runs, alike=True):
        self.name, self.runs, self.alike = name, runs, alike
        self.columns, self.known = {}, [np.zeros_like(run["w"], dtype=complex) for run in runs]

    def unknown(self, element, term):
        self.columns[element] = [term(run) for run in self.runs]

    def given(self, term):
        self.known = [known + term(run) for known, run in zip(self.known, self.runs)]

    def solve(self):
        names = list(self.columns)
        rows, targets = [], []
        for index in range(len(self.runs)):
            block = np.column_stack([self.columns[name][index] for name in names])
            target = -self.known[index]
            # each run counts alike, whatever its drive, or else by its currents at the node
            weight = 1.0 / max(np.linalg.norm(block), 1e-30) if self.alike else 1.0
            rows.append(block * weight)
            targets.append(target * weight)
        matrix, target = np.vstack(rows), np.concatenate(targets)
        real = np.vstack([matrix.real, matrix.imag])
        scale = np.linalg.norm(real, axis=0)
        require(np.all(scale > 0), f"node {self.name}: an element has no current in any run")
        solution, *_ = np.linalg.lstsq(real / scale, np.concatenate([target.real, target.imag]), rcond=None)
        solution /= scale
        residual = np.linalg.norm(matrix @ solution - target) / max(np.linalg.norm(target), 1e-30)
        return dict(zip(names, solution)), float(residual)


def v(node):
    return lambda run: run[node]


def jw(term):
    return lambda run: 1j * run["w"] * term(run)


def minus(a, b):
    return lambda run: a(run) - b(run)


def fit_small_signal(runs, gm2):
    p, residuals = {}, {}

    def solve(node):
        values, residuals[node.name] = node.solve()
        p.update(values)

    rfin, g1, d1, tank, g2, d2, s4, out = (v(name) for name in
                                           ("v(rfin)", "v(g1)", "vd1", "v(tank)", "v(g2)", "vd2", "v(vs4)", "v(rfout)"))

    # rfin: the drive's current enters c1 and the pad-side plate
    node = Node("rfin", runs)
    node.given(lambda run: -run["iin"])
    node.unknown("c1", jw(minus(rfin, g1)))
    node.unknown("gin", rfin)
    node.unknown("cin", jw(rfin))
    solve(node)

    # g1: c1, m1's gate capacitance and its feedback capacitance to the drain
    node = Node("g1", runs)
    node.given(lambda run: p["c1"] * jw(minus(g1, rfin))(run))
    node.unknown("ggs", g1)
    node.unknown("cgs", jw(g1))
    node.unknown("cgd", jw(minus(g1, d1)))
    solve(node)

    # tank: r1, the tank's own plate, the coil's measured current and the tank run's drive
    node = Node("tank", runs)
    node.given(lambda run: run["il2"] - run["itank"])
    node.unknown("gr1", minus(tank, d1))
    node.unknown("cr1", jw(minus(tank, d1)))
    node.unknown("gt", tank)
    node.unknown("ct", jw(tank))
    solve(node)

    # d1: m1's drain current, cgd, r1 and cc to the gain stage
    node = Node("d1", runs)
    node.given(lambda run: p["cgd"] * jw(minus(d1, g1))(run)
               + p["gr1"] * (run["vd1"] - run["v(tank)"]) + p["cr1"] * jw(minus(d1, tank))(run))
    node.unknown("gm1", g1)
    node.unknown("cm1", jw(g1))
    node.unknown("gd1", d1)
    node.unknown("cd1", jw(d1))
    node.unknown("cc", jw(minus(d1, g2)))
    solve(node)

    # rfout: co carries the bench's load current
    node = Node("rfout", runs)
    node.given(lambda run: run["v(rfout)"] * (1 / LOAD_OHM + 1j * run["w"] * PAD))
    node.unknown("co", jw(minus(out, s4)))
    solve(node)

    # g2: cc, m2's gate and its feedback capacitance, and the gain run's drive
    node = Node("g2", runs)
    node.given(lambda run: p["cc"] * jw(minus(g2, d1))(run) - run["igain"])
    node.unknown("gg2", g2)
    node.unknown("cg2", jw(g2))
    node.unknown("cgd2", jw(minus(g2, d2)))
    solve(node)

    # s4: the follower's current and its gate current, its sink and co
    follower = minus(d2, s4)
    node = Node("s4", runs)
    node.given(lambda run: p["co"] * jw(minus(s4, out))(run))
    node.unknown("gm4", lambda run: -follower(run))
    node.unknown("cm4", jw(lambda run: -follower(run)))
    node.unknown("gs4", s4)
    node.unknown("cs4", jw(s4))
    solve(node)

    # d2: m2's current into its load and the follower's gate; only ratios are seen at d2,
    # so m2's own gm from the operating point sets the scale
    p["gm2"] = gm2
    node = Node("d2", runs)
    node.given(lambda run: gm2 * run["v(g2)"] + p["cgd2"] * jw(minus(d2, g2))(run))
    node.unknown("cm2", jw(g2))
    node.unknown("gd2", d2)
    node.unknown("cd2", jw(d2))
    solve(node)
    return p, residuals


def fit_low_gain(runs, p):
    # gs high: the off amplifier's elements, then the bypass, with the high-gain fit's passive
    # elements given. each run counts by its currents at the node, since where a run hardly moves
    # a node, couplings too small to matter at the ports set it
    low, residuals = {}, {}

    def solve(node):
        values, residuals[node.name] = node.solve()
        low.update(values)

    rfin, g1, d1, tank, g2, d2, s4, ba, bm, out = (v(name) for name in
                                                   ("v(rfin)", "v(g1)", "vd1", "v(tank)", "v(g2)", "vd2", "v(vs4)",
                                                    "vba", "vbm", "v(rfout)"))

    # rfin: c1 and the pad-side plate as in high gain, cb and the change of the port's shunt
    node = Node("rfin_low", runs, alike=False)
    node.given(lambda run: p["c1"] * jw(minus(rfin, g1))(run) + p["gin"] * run["v(rfin)"]
               + p["cin"] * jw(rfin)(run) - run["iin"])
    node.unknown("cb", jw(minus(rfin, ba)))
    node.unknown("gbi", rfin)
    node.unknown("cbi", jw(rfin))
    solve(node)

    # g1: m1 off, its gate held through r2
    node = Node("g1_low", runs, alike=False)
    node.given(lambda run: p["c1"] * jw(minus(g1, rfin))(run))
    node.unknown("ggs_off", g1)
    node.unknown("cgs_off", jw(g1))
    node.unknown("cgd_off", jw(minus(g1, d1)))
    solve(node)

    # d1: m1 off, r1 and cc as in high gain
    node = Node("d1_low", runs, alike=False)
    node.given(lambda run: low["cgd_off"] * jw(minus(d1, g1))(run) + p["gr1"] * (run["vd1"] - run["v(tank)"])
               + p["cr1"] * jw(minus(d1, tank))(run) + p["cc"] * jw(minus(d1, g2))(run))
    node.unknown("gd1_off", d1)
    node.unknown("cd1_off", jw(d1))
    solve(node)

    # g2: m2 off, its gate pulled to VSS
    node = Node("g2_low", runs, alike=False)
    node.given(lambda run: p["cc"] * jw(minus(g2, d1))(run))
    node.unknown("gg2_off", g2)
    node.unknown("cg2_off", jw(g2))
    node.unknown("cgd2_off", jw(minus(g2, d2)))
    solve(node)

    # s4: the follower and its sink off, co as in high gain
    node = Node("s4_low", runs, alike=False)
    node.given(lambda run: p["co"] * jw(minus(s4, out))(run))
    node.unknown("cgs4_off", jw(minus(s4, d2)))
    node.unknown("gs4_off", s4)
    node.unknown("cs4_off", jw(s4))
    solve(node)

    # d2: m2 and m3 off, d2 held low
    node = Node("d2_low", runs, alike=False)
    node.given(lambda run: low["cgd2_off"] * jw(minus(d2, g2))(run) + low["cgs4_off"] * jw(minus(d2, s4))(run))
    node.unknown("gd2_off", d2)
    node.unknown("cd2_off", jw(d2))
    solve(node)

    # ba: cb, the first series switch and the diffusion to VSS
    node = Node("ba", runs, alike=False)
    node.given(lambda run: low["cb"] * jw(minus(ba, rfin))(run))
    node.unknown("gba", ba)
    node.unknown("cba", jw(ba))
    node.unknown("gsw1", minus(ba, bm))
    node.unknown("csw1", jw(minus(ba, bm)))
    solve(node)

    # bm: the first series switch, the off shunt switch and the second series switch
    node = Node("bm", runs, alike=False)
    node.given(lambda run: low["gsw1"] * (run["vbm"] - run["vba"]) + low["csw1"] * jw(minus(bm, ba))(run))
    node.unknown("gbm", bm)
    node.unknown("cbm", jw(bm))
    node.unknown("gsw2", minus(bm, out))
    node.unknown("csw2", jw(minus(bm, out)))
    solve(node)

    # rfout: the bench's load and drive, co, the second series switch and the change of the port's shunt
    node = Node("rfout_low", runs, alike=False)
    node.given(lambda run: run["v(rfout)"] * (1 / LOAD_OHM + 1j * run["w"] * PAD) - run["iout"]
               + p["co"] * jw(minus(out, s4))(run)
               + low["gsw2"] * (run["v(rfout)"] - run["vbm"]) + low["csw2"] * jw(minus(out, bm))(run))
    node.unknown("gbo", out)
    node.unknown("cbo", jw(out))
    solve(node)
    return low, residuals


def softplus(x):
    return np.logaddexp(0.0, x)


def drain_law(gate, drain, threshold, knee):
    # m1's off-state drain current per unit beta, as the model writes it
    forward = softplus((gate - threshold) / knee)
    reverse = softplus((gate - threshold - SLOPE_FACTOR * drain) / knee)
    return 0.5 * knee ** 2 * (forward ** 2 - reverse ** 2)


def charge_law(gate, threshold, knee):
    # m1's off-state gate charge per unit capacitance
    return knee * softplus((gate - threshold) / knee)


def read_channel_levels(folder, levels=CHANNEL_LEVELS):
    # each level's waveforms and their fundamentals in a window of whole periods
    names = CHANNEL_NODES
    read = []
    for number in range(levels):
        path = folder / f"bypass_compression_{number}"
        columns = measure.read_table(path, "time")
        level = {name: measure.real_column(columns, name, path) for name in ("time",) + names}
        level["phasors"] = {name: tone(level, level[name]) for name in names}
        read.append(level)
    swing = [abs(level["phasors"]["vin"]) for level in read]
    require(np.all(np.diff(swing) > 0), "rfin's swing does not grow with the drive")
    return read


def tone(level, x):
    # the fundamental of x, or of each row of x, by measure.tone_phasor's least squares, whose
    # solution is taken once for each level's time points
    if "projector" not in level:
        t0 = CHANNEL_SETTLE
        inside = measure.check_window(level["time"], t0, t0 + CHANNEL_PERIODS / COMPRESSION_FREQUENCY,
                                      COMPRESSION_FREQUENCY)
        time = level["time"][inside]
        phase = 2 * np.pi * COMPRESSION_FREQUENCY * time
        basis = np.column_stack([np.ones_like(time)] + [function(order * phase) for order in (1, 2, 3)
                                                        for function in (np.cos, np.sin)])
        weight = np.sqrt(np.gradient(time))
        require(len(time) > 4 * basis.shape[1], f"{len(time)} points in the window are too few for the fit")
        inverse = np.linalg.pinv(basis * weight[:, None])
        level["projector"] = (inside, (inverse[1] - 1j * inverse[2]) * weight)
    inside, row = level["projector"]
    return np.asarray(x)[..., inside] @ row


def strength(shape, target, weight):
    # the least-squares scale of one law against its node's leftover current, and the relative miss
    shape, target = shape * weight, target * weight
    require(np.linalg.norm(shape) > 0, "a law of the off input stage gives no fundamental")
    scale = float(np.real(np.vdot(shape, target) / np.vdot(shape, shape)))
    return scale, float(np.linalg.norm(scale * shape - target) / np.linalg.norm(target))


def fit_channel(levels, p, low, knee):
    # the off m1's drain current at d1 and gate charge at g1, each against what the linear elements
    # leave of its node's fundamental, with the model's law taken on the transistors' waveforms.
    # each level counts by its error over the gate's swing, an error of admittance
    w = 2 * np.pi * COMPRESSION_FREQUENCY
    rfin, g1, d1, tank, g2 = (np.array([level["phasors"][name] for level in levels])
                              for name in ("vin", "vg1", "vd1", "vtank", "vg2"))
    drain = -(1j * w * low["cgd_off"] * (d1 - g1) + (low["gd1_off"] + 1j * w * low["cd1_off"]) * d1
              + (p["gr1"] + 1j * w * p["cr1"]) * (d1 - tank) + 1j * w * p["cc"] * (d1 - g2))
    charge = -(1j * w * p["c1"] * (g1 - rfin) + (low["ggs_off"] + 1j * w * low["cgs_off"]) * g1
               + 1j * w * low["cgd_off"] * (g1 - d1)) / (1j * w)
    require(np.linalg.norm(drain) > 0 and np.linalg.norm(charge) > 0, "the off input stage draws nothing")
    weight = 1 / np.abs(g1)

    thresholds = THRESHOLDS[:, None]
    shapes = np.array([tone(level, drain_law(level["vg1"], level["vd1"], thresholds, knee)) for level in levels]).T
    current = [strength(shape, drain, weight) + (threshold,) for shape, threshold in zip(shapes, THRESHOLDS)
               if np.linalg.norm(shape) > 0]
    stored = []
    for charge_knee in CHARGE_KNEES:
        shapes = np.array([tone(level, charge_law(level["vg1"], thresholds, charge_knee)) for level in levels]).T
        stored += [strength(shape, charge, weight) + (threshold, charge_knee)
                   for shape, threshold in zip(shapes, THRESHOLDS) if np.linalg.norm(shape) > 0]
    require(current and stored, "no threshold in the search gives the off input stage a current")
    beta, current_miss, threshold = min(current, key=lambda fit: fit[1])
    capacitance, charge_miss, charge_threshold, charge_knee = min(stored, key=lambda fit: fit[1])
    require(beta > 0 and capacitance > 0,
            f"the off input stage fits a negative strength (beta {beta:.3g}, charge {capacitance:.3g})")
    for value, span, name in ((threshold, THRESHOLDS, "threshold"),
                              (charge_threshold, THRESHOLDS, "charge threshold"),
                              (charge_knee, CHARGE_KNEES, "charge knee")):
        require(span[0] < value < span[-1], f"m1's off {name} {value:.3g} V is at the end of the search")
    return ({"beta_off": beta, "vth_off": float(threshold), "vk_off": knee, "n_off": SLOPE_FACTOR,
             "cch_off": capacitance, "vq_off": float(charge_threshold), "vkq_off": float(charge_knee)},
            max(current_miss, charge_miss))


def switch_law(conductance, drop, saturation):
    # the part of a series switch's current that the model's law adds to its conductance
    return conductance * drop * (1 / (1 + np.abs(drop) / saturation) - 1)


def fit_switches(levels, p):
    # the series switches' saturation voltage, against what the linear elements leave of the
    # fundamental currents at ba, bm and rfout, with the law taken on the transistors' drops.
    # each level counts by its error over the first switch's drop, an error of admittance
    w = 2 * np.pi * COMPRESSION_FREQUENCY
    rfin, ba, bm, s4, out = (np.array([level["phasors"][name] for level in levels])
                             for name in ("vin", "vba", "vbm", "vs4", "vout"))
    first = p["gsw1"] + 1j * w * p["csw1"]
    second = p["gsw2"] + 1j * w * p["csw2"]
    left = np.concatenate([
        -(1j * w * p["cb"] * (ba - rfin) + (p["gba"] + 1j * w * p["cba"]) * ba + first * (ba - bm)),
        -((p["gbm"] + 1j * w * p["cbm"]) * bm + first * (bm - ba) + second * (bm - out)),
        -(out * (1 / LOAD_OHM + 1j * w * PAD) + 1j * w * p["co"] * (out - s4)
          + (p["gbo"] + 1j * w * p["cbo"]) * out + second * (out - bm))])
    weight = np.tile(1 / np.abs(ba - bm), 3)
    require(np.linalg.norm(left * weight) > 0, "the bypass draws nothing beyond its linear elements")

    saturations = SATURATIONS[:, None]
    first_law = np.array([tone(level, switch_law(p["gsw1"], level["vba"] - level["vbm"], saturations))
                          for level in levels]).T
    second_law = np.array([tone(level, switch_law(p["gsw2"], level["vbm"] - level["vout"], saturations))
                           for level in levels]).T
    laws = np.concatenate([first_law, second_law - first_law, -second_law], axis=1)
    misses = np.linalg.norm((laws - left) * weight, axis=1) / np.linalg.norm(left * weight)
    best = int(np.argmin(misses))
    require(0 < best < len(SATURATIONS) - 1,
            f"the series switches' saturation {SATURATIONS[best]:.3g} V is at the end of the search")
    return float(SATURATIONS[best]), float(misses[best])


def macro_wrapper(parameters, path=MACRO):
    # the top's own netlist with its drawn macro replaced by the fitted model
    lines = resistance.joined(Path(path).read_text())
    start, end = resistance.subckt_span(lines, "bowvane")
    body, macro = [], None
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].lower() == "x":
            macro = words if words[-1].lower() == resistance.MACRO_CELL else macro
            continue
        body.append(line)
    require(macro is not None and len(macro) == 9,
            f"{path}: bowvane has no instance of {resistance.MACRO_CELL} with seven nodes")
    vdd, vss, pd, gs, rfin, tank, rfout = macro[1:8]
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return "\n".join([f".model bowvane_fit {MODULE} {card}",
                      lines[start],
                      f"ncore {vdd} {vss} {pd} {gs} {rfin} {tank} {rfout} bowvane_fit",
                      *body, lines[end]]) + "\n"


def compile_model(folder):
    require(shutil.which("openvaf"), "openvaf is not installed")
    target = folder / f"{MODULE}.osdi"
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True,
                                timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"openvaf did not run: {error}") from None
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    require(result.returncode == 0 and target.is_file(), f"openvaf failed on {SOURCE.name}: see openvaf.log")
    return target


def model_netlist(folder, cells, osdi, parameters):
    path = folder / "model.spice"
    path.write_text(Path(cells).read_text() + f"\n.control\npre_osdi {osdi}\n.endc\n" + macro_wrapper(parameters))
    return path


def gain_stage_output(p, w, vg2, ilim):
    # fundamental of rfout for a tone at g2, with the follower's tanh as its describing function
    load = 1 / LOAD_OHM + 1j * w * PAD
    d2 = -(p["gm2"] + 1j * w * (p["cm2"] - p["cgd2"])) * vg2 / (p["gd2"] + 1j * w * (p["cd2"] + p["cgd2"]))
    beyond = p["gs4"] + 1j * w * p["cs4"] + 1j * w * p["co"] * load / (1j * w * p["co"] + load)
    swing = abs(d2)
    for _ in range(200):
        follower = p["gm4"] * describing(p["gm4"] * swing / ilim) + 1j * w * p["cm4"]
        u = d2 * beyond / (follower + beyond)
        if abs(abs(u) - swing) < 1e-12:
            break
        swing = 0.5 * (swing + abs(u))
    s4 = d2 - u
    return s4 * 1j * w * p["co"] / (1j * w * p["co"] + load)


def describing(x):
    # fundamental of tanh(x sin) over that of x sin
    if x < 1e-9:
        return 1.0
    angle = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    return float(np.mean(np.tanh(x * np.sin(angle)) * np.sin(angle)) * 2 / x)


def compression_point(amplitudes, gains_db):
    # the drive where the gain has fallen 1 dB from that of the least drive
    drop = gains_db[0] - np.asarray(gains_db)
    beyond = np.nonzero(drop >= 1.0)[0]
    require(beyond.size > 0, f"gain falls only {drop.max():.3g} dB over the sweep, not 1 dB")
    index = beyond[0]
    require(index > 0, "the least drive is already 1 dB compressed")
    return float(np.exp(np.interp(1.0, drop[index - 1:index + 1], np.log(amplitudes[index - 1:index + 1]))))


def fit_compression(folder, p, levels=COMPRESSION_LEVELS):
    t0 = COMPRESSION_SETTLE
    t1 = t0 + COMPRESSION_PERIODS / COMPRESSION_FREQUENCY
    drive, gain = [], []
    for number in range(levels):
        path = folder / f"compression_{number}"
        columns = measure.read_table(path, "time")
        t, vg2, vout = (measure.real_column(columns, name, path) for name in ("time", "vg2", "vout"))
        g2 = measure.tone_phasor(t, vg2, t0, t1, COMPRESSION_FREQUENCY)
        out = measure.tone_phasor(t, vout, t0, t1, COMPRESSION_FREQUENCY)
        drive.append(abs(g2))
        gain.append(float(measure.db20(out / g2)))
    drive = np.array(drive)
    require(np.all(np.diff(drive) > 0), "g2's swing does not grow with the drive")
    measured = compression_point(drive, gain)

    # the tanh's 1 dB point scales with ilim, since the rest of the model is linear
    w = 2 * np.pi * COMPRESSION_FREQUENCY
    trial = 1e-3
    sweep = np.geomspace(1e-4, 10, 161)
    modelled = [float(measure.db20(gain_stage_output(p, w, amplitude, trial) / amplitude)) for amplitude in sweep]
    reference = compression_point(sweep, modelled)
    return trial * measured / reference, measured, drive, gain


def fit_noise(folder):
    # fmin, rn and yopt at rfin, then the correlated pair of sources that gives them
    path = folder / "model_noise.txt"
    columns = measure.read_table(path)
    rs, xs, inoise = (measure.real_column(columns, name, path) for name in ("rs", "xs", "inoise"))
    fit = measure.lane_fit(rs, xs, measure.noise_factor(inoise, rs))
    yopt = 1 / fit["zopt"]
    gcor = (fit["fmin"] - 1) / (2 * fit["rn"]) - yopt.real
    gu = fit["rn"] * (yopt.real ** 2 - gcor ** 2)
    require(gu >= 0, f"noise fit needs a negative uncorrelated current ({gu:.3g} S)")
    w = 2 * np.pi * measure.CENTER_FREQUENCY
    return {"rn": fit["rn"], "gu": gu, "gcor": gcor, "ccor": -yopt.imag / w}, fit


def fit_wake(folder):
    path = folder / "model_wake.txt"
    columns = measure.read_table(path, "time")
    t, idd, g1, pd = (measure.real_column(columns, name, path) for name in ("time", "idd", "g1", "pd"))
    settle = measure.settling_time(t, idd, g1, pd, WAKE_BAND)
    asleep = float(idd[0])
    awake = measure.final_value(t, idd)
    require(awake > asleep, "the supply current does not rise after pd falls")
    # a first-order wake enters the band after tau ln((awake - asleep) / (band awake))
    return {"ipd": asleep, "tau_wake": settle / math.log((awake - asleep) / (WAKE_BAND * awake))}, settle


def gain_fingers(netlist_text):
    # m2's devices in the core, gate G2 and drain d2, by their paths from the macro's instance
    lines = resistance.joined(netlist_text)
    cell, prefix = resistance.in_use(lines, resistance.RF_CELL)
    path = "xmacro." if cell == resistance.MACRO_CELL else "xmacro.xrf."
    start, end = resistance.subckt_span(lines, cell)
    names = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) >= 6 and words[0][0].lower() == "x" and words[5] == resistance.NFET \
                and words[2].lower() == "g2" and prefix + "d2" in (words[1].lower(), words[3].lower()):
            names.append(path + words[0].lower())
    require(names, f"{cell} has no {resistance.NFET} with gate G2 and drain {prefix}d2")
    return names


def operating_deck(folder, names):
    # the block deck's circuit with an operating point that sums m2's gm
    text = (BENCHES / "model_blocks.sp").read_text()
    circuit = text[:text.index(".control")]
    terms = " + ".join(f"@m.{name}.m{resistance.NFET}[gm]" for name in names)
    control = ["* generated by bowvane/model.py from benches/model_blocks.sp", ".control", "set num_threads=1", "op",
               f"let gm2 = {terms}", 'echo "gm2 = $&gm2" > blocks_gm.txt', ".endc", ".end"]
    path = folder / "model_operating.sp"
    path.write_text(circuit + "\n".join(control) + "\n")
    return path


def transistor_s21(folder, header, cells, deck="sp.sp"):
    resistance.run_deck(BENCHES / deck, folder, header, cells)
    return measure.read_network(folder / "sp.s2p")


def corner_knee():
    # 2 n kT/q at the corner's temperature
    value = os.environ.get("SIGNOFF_TEMP")
    require(value, "SIGNOFF_TEMP is not set")
    try:
        celsius = float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP '{value}' is not a number") from None
    require(-273.15 < celsius < 500, f"SIGNOFF_TEMP {celsius} C is out of range")
    return 2 * SLOPE_FACTOR * BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def s21_error_db(model, transistors, band=measure.BAND):
    frequencies = [frequency for frequency in model.f if band[0] * (1 - 1e-9) <= frequency <= band[1] * (1 + 1e-9)]
    require(len(frequencies) >= 2, "the model's sweep has fewer than 2 points in the band")
    errors = [abs(measure.value_at(model.f, measure.db20(model.s[:, 1, 0]), frequency)
                  - measure.value_at(transistors.f, measure.db20(transistors.s[:, 1, 0]), frequency))
              for frequency in frequencies]
    return measure.worst(errors, "max")


def low_tone_gains(folder, name="model_compression_low"):
    _, levels = linearity.tone_levels(folder, name)
    require(len(levels) == len(LOW_TONES_DBM), f"{len(levels)} tones, the deck has {len(LOW_TONES_DBM)}")
    for level, tone_dbm in zip(levels, LOW_TONES_DBM):
        require(abs(level["tone_dbm"] - tone_dbm) <= LOW_TONE_TOLERANCE_DB,
                f"a tone of {level['tone_dbm']:.4g} dBm, the deck's is {tone_dbm:g} dBm")
    return [level["gain_db"] for level in levels]


def write_low_tones(folder, model_gains, transistor_gains):
    lines = ["tone_dbm,model_gain_db,transistor_gain_db"]
    lines += [f"{tone:g},{model:.6f},{transistor:.6f}"
              for tone, model, transistor in zip(LOW_TONES_DBM, model_gains, transistor_gains)]
    (folder / "model_compression_low.csv").write_text("\n".join(lines) + "\n")


def s21_center_error_db(model, transistors, frequency=measure.CENTER_FREQUENCY):
    return abs(measure.s21_db(model, frequency) - measure.s21_db(transistors, frequency))


UNITS = {"c": "F", "g": "S", "i": "A", "r": "ohm", "v": "V", "t": "s"}
OWN_UNITS = {"rn": "ohm", "beta_off": "A/V^2", "n_off": ""}
BLOCKS = {"input": ("c1", "gin", "cin", "ggs", "cgs", "cgd", "gm1", "cm1", "gd1", "cd1", "gr1", "cr1", "gt", "ct",
                    "cc", "vd1"),
          "gain": ("gg2", "cg2", "cgd2", "gm2", "cm2", "gd2", "cd2"),
          "follower": ("gm4", "cm4", "gs4", "cs4", "co", "ilim"),
          "noise": ("rn", "gu", "gcor", "ccor"),
          "wake": ("idd", "id1", "ilow", "ipd", "tau_wake"),
          "off": ("ggs_off", "cgs_off", "cgd_off", "gd1_off", "cd1_off", "gg2_off", "cg2_off", "cgd2_off", "gd2_off",
                  "cd2_off", "cgs4_off", "gs4_off", "cs4_off"),
          "channel": ("beta_off", "vth_off", "vk_off", "n_off", "cch_off", "vq_off", "vkq_off"),
          "bypass": ("cb", "gba", "cba", "gsw1", "csw1", "gbm", "cbm", "gsw2", "csw2", "vsat_sw", "gbi", "cbi", "gbo",
                     "cbo")}


def write_parameters(folder, parameters):
    lines = ["name,value,unit,block"]
    for block, names in BLOCKS.items():
        for name in names:
            unit = OWN_UNITS[name] if name in OWN_UNITS else UNITS[name[0]]
            lines.append(f"{name},{parameters[name]:.9g},{unit},{block}")
    (folder / "model_parameters.csv").write_text("\n".join(lines) + "\n")


def run(folder, header, netlist):
    cells, _, _, _ = resistance.calculated_cells(folder, netlist)
    edited = cells.read_text()
    coils = read_coils()
    blocks = folder / "blocks.spice"
    blocks.write_text(edited + f"\n.param l2={coils['l2'][2]:.9g} rl2={coils['rl2'][2]:.9g}\n")

    # the blocks on transistors
    resistance.run_deck(operating_deck(folder, gain_fingers(edited)), folder, header, blocks)
    gm2 = measure.read_values(folder / "blocks_gm.txt")["gm2"]
    for deck in ("model_blocks.sp", "model_noise.sp", "model_compression.sp", "model_wake.sp", "model_bypass.sp",
                 "model_bypass_compression.sp"):
        resistance.run_deck(BENCHES / deck, folder, header, blocks)

    # the fit
    parameters, residuals = fit_small_signal([read_run(folder, name) for name in RUNS], gm2)
    operating = measure.read_values(folder / "blocks_op.txt")
    parameters.update(vd1=operating["vd1"], id1=-operating["id1"], idd=operating["idd"])
    noise, noise_fit = fit_noise(folder)
    parameters.update(noise)
    parameters["ilim"], compression_g2, _, _ = fit_compression(folder, parameters)
    wake, settle = fit_wake(folder)
    parameters.update(wake)
    low, residuals_low = fit_low_gain([read_run(folder, name, "bypass") for name in BYPASS_RUNS], parameters)
    parameters.update(low)
    parameters["ilow"] = measure.read_values(folder / "bypass_op.txt")["ilow"]
    channel_levels = read_channel_levels(folder)
    off_channel, channel_residual = fit_channel(channel_levels, parameters, low, corner_knee())
    parameters.update(off_channel)
    parameters["vsat_sw"], switch_residual = fit_switches(channel_levels, parameters)
    write_parameters(folder, parameters)

    # the model against the whole circuit on transistors
    macro = model_netlist(folder, cells, compile_model(folder), parameters)
    resistance.run_deck(BENCHES / "model_sp.sp", folder, header, macro)
    resistance.run_deck(BENCHES / "model_sp_low.sp", folder, header, macro)
    resistance.run_deck(BENCHES / "twotone.sp", folder, header, macro)
    resistance.run_deck(BENCHES / "noise.sp", folder, header, macro)
    resistance.run_deck(BENCHES / "model_compression_low.sp", folder, header, macro)
    model_tones = low_tone_gains(folder)
    model_network = measure.read_network(folder / "model_sp.s2p")
    model_low = measure.read_network(folder / "model_sp_low.s2p")
    transistors = transistor_s21(folder, header, cells)
    transistors_low = transistor_s21(folder, header, cells, "sp_low.sp")
    resistance.run_deck(BENCHES / "model_compression_low.sp", folder, header, cells)
    transistor_tones = low_tone_gains(folder)
    write_low_tones(folder, model_tones, transistor_tones)
    model_drop, transistor_drop = (gains[0] - gains[1] for gains in (model_tones, transistor_tones))
    two_tone = dict(linearity.twotone_figures(linearity.twotone_levels(folder)))
    noise_path = folder / "noise.txt"
    noise_columns = measure.read_table(noise_path, "frequency")
    model_nf = measure.noise_figure_db(measure.real_column(noise_columns, "frequency", noise_path),
                                       measure.real_column(noise_columns, "inoise_spectrum", noise_path))
    figures = [("s21_error_db", s21_error_db(model_network, transistors)),
               ("s21_low_error_db", s21_center_error_db(model_low, transistors_low)),
               ("s21_low_band_error_db", s21_error_db(model_low, transistors_low)),
               ("compression_low_error_db", abs(model_drop - transistor_drop)),
               ("iip3_dbm", two_tone["iip3_dbm"]),
               ("im3_slope", two_tone["im3_slope"]),
               ("model_s21_db", measure.s21_db(model_network)),
               ("transistor_s21_db", measure.s21_db(transistors)),
               ("model_s21_low_db", measure.s21_db(model_low)),
               ("transistor_s21_low_db", measure.s21_db(transistors_low)),
               ("model_drop_low_db", model_drop),
               ("transistor_drop_low_db", transistor_drop),
               ("model_s11_max_db", measure.s11_max_db(model_network)),
               ("model_nf_db", model_nf),
               ("blocks_nfmin_db", float(measure.db10(noise_fit["fmin"]))),
               ("compression_g2_mv", compression_g2 * 1e3),
               ("wake_blocks_us", settle * 1e6),
               ("worst_residual", measure.worst(residuals.values(), "max")),
               ("worst_residual_low", measure.worst(residuals_low.values(), "max")),
               ("channel_residual", channel_residual),
               ("switch_residual", switch_residual),
               ("vth_off_v", off_channel["vth_off"]),
               ("vsat_sw_v", parameters["vsat_sw"])]
    for name, value in figures:
        require(math.isfinite(value), f"{name} is {value}")
    return figures


def parse(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m bowvane.model",
        description="fits the Verilog-A model from block runs in $SIGNOFF_DIR, runs it, and prints its error "
                    "against the whole circuit on transistors and its two-tone IIP3")
    return parser.parse_args(arguments)


def main(arguments=None):
    parse(arguments)
    try:
        folder = resistance.environment_path("SIGNOFF_DIR")
        header = resistance.environment_path("SIGNOFF_HEADER")
        netlist = resistance.environment_path("SIGNOFF_NETLIST")
        figures = run(folder, header, netlist)
    except MeasureError as error:
        print(f"bowvane.model: error: {error}", file=sys.stderr)
        return 1
    print("model: fitted from block runs on the extraction plus m1's calculated resistance", file=sys.stderr)
    resistance.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
