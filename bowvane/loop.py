import argparse
import math
import sys
from pathlib import Path

import numpy as np

from bowvane import measure, resistance
from bowvane.measure import MeasureError, require

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"

# the trim loop of m1's bias, broken between the amplifier's output and the trim device's gate;
# the injected voltage source's current is read across a 1 ohm resistor in series, since a flat
# macro gives a source of the bias no name that a probe can reach
CELL, NODE, DRAIN = "bowvane_bias", "trim", "g1r"
PFET = "sky130_fd_pr__pfet_01v8"
SOURCES = ["vtrim_inject {prefix}trim_gate {prefix}trim_sense dc 0 ac {{loop_vz}}",
           "rtrim_sense {prefix}trim_sense {prefix}trim 1",
           "itrim_inject 0 {prefix}trim_gate dc 0 ac {{loop_iz}}"]

# the wake's state: the bypass switches held closed and their dummies open, the gates of both
# taken off the one-shot's outputs; the one-shot's own inverter keeps its input
BYPASS = {"en": "VDD", "enb": "VSS"}


def break_loop(text, bypass=False):
    # every finger of the trim device, found by its nets, moves its gate to a node of its own,
    # joined to the loop by the injection sources
    lines = resistance.joined(text)
    cell, prefix = resistance.in_use(lines, CELL)
    start, end = resistance.subckt_span(lines, cell)
    # spice nets know no case, and a flat macro may name a joining net in either
    switches = [{prefix + "g1r", prefix + "byp1"}, {"vs4", "g2"}]
    fingers, held, closed = 0, 0, []
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or words[0][0].lower() not in "xm":
            continue
        ends = {words[1].lower(), words[3].lower()}
        gate = words[2].lower()
        if words[5] == PFET and gate == prefix + NODE:
            require(prefix + DRAIN in ends, f"{cell}: a device gated by {prefix}{NODE} is not on {prefix}{DRAIN}")
            words[2] = prefix + "trim_gate"
            fingers += 1
        gate = gate[len(prefix):] if gate.startswith(prefix) else None
        if bypass and gate in BYPASS and prefix + "enb" not in ends:
            words[2] = BYPASS[gate]
            held += 1
            closed += [ends] if gate == "en" else []
        lines[index] = " ".join(words)
    require(fingers > 0, f"{cell} has no {PFET} gated by {prefix}{NODE}")
    require(not bypass or (held >= 6 and all(pair in closed for pair in switches)),
            f"{cell}: {held} bypass switches and dummies held, switches across {closed}")
    sources = [line.format(prefix=prefix) for line in SOURCES]
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def loop_gain(va, vb, ia, iz=1.0):
    # middlebrook: the voltage ratio and the current ratio at one break, each of which alone
    # is loaded by the other side, combined into the loop gain
    tv = -va / vb
    ti = ia / (iz - ia)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequencies, gain):
    magnitude = np.abs(gain)
    require(magnitude[0] > 1, f"loop gain {magnitude[0]:.3g} at {frequencies[0]:g} Hz is below 1")
    require(np.real(gain[0]) > 0, "loop gain at the lowest frequency is not positive: the loop "
                                  "is not a negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    require(below.size > 0, f"loop gain stays above 1 up to {frequencies[-1]:g} Hz")
    index = below[0]
    # log-linear interpolation of the crossing
    x = np.log(frequencies[index - 1:index + 1])
    y = np.log(magnitude[index - 1:index + 1])
    fraction = -y[0] / (y[1] - y[0])
    unity = float(np.exp(x[0] + fraction * (x[1] - x[0])))
    phase = np.unwrap(np.angle(gain))
    phase_at = float(phase[index - 1] + fraction * (phase[index] - phase[index - 1]))
    return {"loop_dc_db": float(measure.db20(gain[0])), "unity_mhz": unity / 1e6,
            "phase_margin_deg": 180.0 + math.degrees(phase_at)}


def read_run(path):
    columns = measure.read_table(path, "frequency")
    frequencies = measure.real_column(columns, "frequency", path)
    values = []
    for name in ("va", "vb", "ia"):
        require(name in columns, f"{path}: no column '{name}'")
        values.append(np.asarray(columns[name], dtype=complex))
    return frequencies, values


def run(folder, bypass=False):
    header = resistance.environment_path("SIGNOFF_HEADER")
    netlist = resistance.environment_path("SIGNOFF_NETLIST")
    (folder / "cells_loop.spice").write_text(break_loop(netlist.read_text(), bypass))
    resistance.run_deck(DECK, folder, header, folder / "cells_loop.spice")
    frequencies, (va, vb, _) = read_run(folder / "loop_v.txt")
    same, (_, _, ia) = read_run(folder / "loop_i.txt")
    require(np.allclose(frequencies, same), "the two injection runs have different frequencies")
    return margins(frequencies, loop_gain(va, vb, ia))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bowvane.loop",
                                     description="loop gain and phase margin of m1's bias trim "
                                                 "loop, by voltage and current injection at one break")
    parser.add_argument("--bypass", action="store_true",
                        help="with the gate resistors' bypass switches held closed, as in the wake")
    options = parser.parse_args(arguments)
    try:
        figures = run(resistance.environment_path("SIGNOFF_DIR"), options.bypass)
    except MeasureError as error:
        print(f"bowvane.loop: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {resistance.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
