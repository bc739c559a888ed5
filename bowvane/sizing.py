import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bowvane import measure, resistance
from bowvane.measure import MeasureError, require

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LEAF_CELLS = ("bowvane_ref", "bowvane_bias", "bowvane_rf")
RF_CELL = "bowvane_rf"
RESULTS = "sizing.json"

F = measure.CENTER_FREQUENCY
W = 2 * math.pi * F
Z0 = measure.Z0
SPAN = measure.SPAN
FINGER_WIDTH = 5.0

# budgets at tt
M1_CURRENT = 3.0e-3
M2_CURRENT = 1.3e-3
# current densities in A/um: m1's is the one that the bias block's replica finger carries,
# m2's keeps vgs2 low for the follower's headroom
M1_DENSITY = 10e-6
M2_DENSITY = 8e-6

# m1's gate and drain currents, and the current into cc, each through a zero-volt source
SENSES = (("xm1", "G1", "vsense_gate"), ("xm1", "d1", "vsense_drain"),
          ("xcc", "d1", "vsense_out"))

NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
OPERATING_POINT = {
    "m1_id": f"@m.xdut.xmacro.xrf.xm1.{NFET}[id]",
    "m1_nf": f"@m.xdut.xmacro.xrf.xm1.{NFET}[nf]",
    "m2_id": f"@m.xdut.xmacro.xrf.xm2.{NFET}[id]",
    "m2_w": f"@m.xdut.xmacro.xrf.xm2.{NFET}[w]",
    "m3_id": f"@m.xdut.xmacro.xrf.xm3.{PFET}[id]",
    "m3_w": f"@m.xdut.xmacro.xrf.xm3.{PFET}[w]",
    "m3_vdsat": f"@m.xdut.xmacro.xrf.xm3.{PFET}[vdsat]",
    "m3_vsd": "v(vdd) - v(xdut.xmacro.xrf.d2)",
    "rlg": "@r.xdut.rlg[resistance]",
}

DECK = """\
bowvane sizing: m1's two-port and drain load in the macro, typed out by bowvane/sizing.py
.include circuits/bowvane.spice

.param gate_drive=1 drain_drive=0 rfin_drive=0

vdd vdd 0 {{vdd}}
vpd pd 0 0
vgs gs 0 0

* rfin left open, so that g1 sees m1 with its load and r2
rrfin rfin 0 1meg
xdut vdd 0 pd gs rfin rfout bowvane
cpadout rfout 0 150f
rload rfout 0 50

igate 0 xdut.xmacro.g1 dc 0 ac {{gate_drive}}
idrain 0 xdut.xmacro.xrf.d1 dc 0 ac {{drain_drive}}
irfin 0 rfin dc 0 ac {{rfin_drive}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{operating_point}
{two_port}
alterparam gate_drive=0
alterparam drain_drive=1
reset
{two_port_drain}
alterparam drain_drive=0
alterparam rfin_drive=1
reset
ac dec 40 {start:g} {stop:g}
let zrfin = v(rfin)
wrdata rfin.txt zrfin
.endc
.end
"""

TWO_PORT = """\
ac lin 1 {frequency:g} {frequency:g}
let vg = v(xdut.xmacro.g1)
let vd = v(xdut.xmacro.xrf.d1)
let ig = i(v.xdut.xmacro.xrf.vsense_gate)
let id = i(v.xdut.xmacro.xrf.vsense_drain)
let iout = i(v.xdut.xmacro.xrf.vsense_out)
wrdata {name} vg vd ig id iout"""


def deck_text():
    lines = []
    for name, vector in OPERATING_POINT.items():
        lines += [f"let {name} = {vector}", f'echo "{name} = $&{name}" >> op.txt']
    return DECK.format(operating_point="\n".join(lines),
                       two_port=TWO_PORT.format(frequency=F, name="gate.txt"),
                       two_port_drain=TWO_PORT.format(frequency=F, name="drain.txt"),
                       start=SPAN[0], stop=SPAN[1])


# device data

@dataclass
class Device:
    gm: float
    cgs: float
    cgd: float
    gds: float
    cdb: float

    @classmethod
    def from_two_port(cls, y, w=W):
        cgd = -y[0, 1].imag / w
        return cls(gm=y[1, 0].real, cgs=y[0, 0].imag / w - cgd, cgd=cgd, gds=y[1, 1].real,
                   cdb=y[1, 1].imag / w - cgd)

    def scaled(self, factor):
        return Device(*(factor * value for value in vars(self).values()))

    @property
    def ct(self):
        return self.cgs + self.cgd


def two_port(gate_run, drain_run):
    # [ig, id] = y [vg, vd] for both drives, the source on ground
    voltages = np.array([[gate_run["vg"], drain_run["vg"]], [gate_run["vd"], drain_run["vd"]]])
    currents = np.array([[gate_run["ig"], drain_run["ig"]], [gate_run["id"], drain_run["id"]]])
    require(np.linalg.cond(voltages) < 1e9, "the two drives give dependent terminal voltages")
    return currents @ np.linalg.inv(voltages)


# the input match

def effective_capacitance(cout, f0, f=F):
    return cout * (1 - (f0 / f) ** 2)


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def feedback_resistance(ceff, gm, cgd):
    return ceff / (gm * cgd)


def feedback_q(rf, ct, w=W):
    return w * rf * ct


def series_impedance(rf, qf, ct, w=W):
    return rf / (qf ** 2 + 1) + 1 / (1j * w * ct * (1 / qf ** 2 + 1))


def gate_impedance(m1, load, w=W):
    # the same feedback with the drain load's conductance kept
    drain = load + m1.gds + 1j * w * (m1.cdb + m1.cgd)
    return 1 / (1j * w * m1.ct + 1j * w * m1.cgd * (m1.gm - 1j * w * m1.cgd) / drain)


@dataclass
class Tank:
    cout: float
    coil: float
    conductance: float

    @property
    def f0(self):
        return resonance(self.coil, self.cout)

    @property
    def ceff(self):
        return effective_capacitance(self.cout, self.f0)


def drain_tank(m1, load, out, w=W):
    # cc with m2 and m1's own drain capacitance form cout, r1 and l2 act as one inductance at f
    coil = load - out
    require(coil.imag < 0, f"the drain load without cc is not inductive ({coil:.4g} S)")
    return Tank(cout=out.imag / w + m1.cdb, coil=-1 / (w * coil.imag),
                conductance=load.real + m1.gds)


# sizing steps

def even_fingers(width):
    return 2 * math.ceil(width / FINGER_WIDTH / 2 - 1e-9)


def m1_fingers(current=M1_CURRENT, density=M1_DENSITY):
    return even_fingers(current / density)


def fingers_for_rezin(target, m1, fingers, load):
    # at one current density every element of m1's two-port scales with its finger count
    counts = np.arange(2, 4 * fingers + 1, 2)
    rezin = np.array([gate_impedance(m1.scaled(count / fingers), load).real for count in counts])
    return int(counts[np.argmin(np.abs(rezin - target))])


def m2_width(current=M2_CURRENT, density=M2_DENSITY):
    return FINGER_WIDTH * 2 * round(current / density / FINGER_WIDTH / 2)


def m3_width(width, vdsat, vsd):
    # vsd,sat goes as the square root of length over width at one current
    require(vsd > 0, f"M3 has {vsd:.3g} V across it")
    return FINGER_WIDTH * even_fingers(width * (vdsat / vsd) ** 2)


# the run

def read_run(folder):
    figures = measure.read_values(folder / "op.txt")
    missing = [name for name in OPERATING_POINT if name not in figures]
    require(not missing, f"{folder / 'op.txt'}: no {', '.join(missing)}")
    runs = []
    for name in ("gate.txt", "drain.txt"):
        columns = measure.read_table(folder / name, "frequency")
        run = {}
        for vector in ("vg", "vd", "ig", "id", "iout"):
            require(vector in columns and np.iscomplexobj(columns[vector]),
                    f"{folder / name}: no complex vector {vector}")
            run[vector] = complex(columns[vector][0])
        runs.append(run)
    columns = measure.read_table(folder / "rfin.txt", "frequency")
    require("zrfin" in columns and np.iscomplexobj(columns["zrfin"]),
            f"{folder / 'rfin.txt'}: no complex vector zrfin")
    return figures, runs, columns["zrfin"]


def netlist(folder):
    # leaves that the run's netlist lacks, the drawn core among them, come from their schematics
    given = os.environ.get("SIGNOFF_NETLIST")
    text = resistance.environment_path("SIGNOFF_NETLIST").read_text() if given else ""
    present = {line.split()[1].lower() for line in resistance.joined(text)
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    for cell in LEAF_CELLS:
        if cell not in present:
            text += "\n" + (CIRCUITS / f"{cell}.spice").read_text()
    path = folder / "cells_sized.spice"
    path.write_text(resistance.sense_terminals(text, RF_CELL, SENSES))
    return path


def size(figures, runs, zrfin):
    gate_run, drain_run = runs
    m1 = Device.from_two_port(two_port(gate_run, drain_run))
    load = -gate_run["id"] / gate_run["vd"]
    out = gate_run["iout"] / gate_run["vd"]
    tank = drain_tank(m1, load, out)
    rf = feedback_resistance(tank.ceff, m1.gm, m1.cgd)
    qf = feedback_q(rf, m1.ct)
    lossless = series_impedance(rf, qf, m1.ct)
    zin = gate_impedance(m1, load)
    measured = gate_run["vg"]
    require(measured.real > 0, f"ngspice gives Re[Zin] = {measured.real:.4g} ohm at G1")
    drawn = round(figures["m1_nf"])
    target = Z0 - figures["rlg"]
    return {
        "m1_current_ma": 1e3 * abs(figures["m1_id"]),
        "m1_density_ua_um": 1e6 * abs(figures["m1_id"]) / (drawn * FINGER_WIDTH),
        "gm_ms": 1e3 * m1.gm, "cgs_ff": 1e15 * m1.cgs, "cgd_ff": 1e15 * m1.cgd,
        "gds_ms": 1e3 * m1.gds, "cdb_ff": 1e15 * m1.cdb,
        "cout_ff": 1e15 * tank.cout, "coil_nh": 1e9 * tank.coil, "f0_ghz": 1e-9 * tank.f0,
        "ceff_ff": 1e15 * tank.ceff, "drain_conductance_ms": 1e3 * tank.conductance,
        "rf_ohm": rf, "qf": qf,
        "rezin_lossless_ohm": lossless.real, "imzin_lossless_ohm": lossless.imag,
        "rezin_model_ohm": zin.real, "imzin_model_ohm": zin.imag,
        "rezin_ngspice_ohm": measured.real, "imzin_ngspice_ohm": measured.imag,
        "rezin_error_pct": 100 * abs(zin.real - measured.real) / measured.real,
        "rezin_target_ohm": target,
        "re_rfin_min_ohm": float(np.min(zrfin.real)),
        "m1_fingers": m1_fingers(), "m1_fingers_drawn": drawn,
        "m1_fingers_for_target": fingers_for_rezin(target, m1, drawn, load),
        "m2_current_ma": 1e3 * abs(figures["m2_id"]),
        "m2_width_um": m2_width(), "m2_width_drawn_um": 1e6 * figures["m2_w"],
        "m3_vsd_v": figures["m3_vsd"], "m3_vdsat_v": abs(figures["m3_vdsat"]),
        "m3_width_um": m3_width(1e6 * figures["m3_w"], abs(figures["m3_vdsat"]),
                                figures["m3_vsd"]),
        "m3_width_drawn_um": 1e6 * figures["m3_w"],
    }


def run():
    folder = resistance.environment_path("SIGNOFF_DIR")
    header = resistance.environment_path("SIGNOFF_HEADER")
    deck = folder / "sizing.sp"
    deck.write_text(deck_text())
    for name in ("op.txt", "gate.txt", "drain.txt", "rfin.txt"):
        (folder / name).unlink(missing_ok=True)
    resistance.run_deck(deck, folder, header, netlist(folder))
    results = size(*read_run(folder))
    corner = os.environ.get("SIGNOFF_CORNER", header.stem)
    (folder / RESULTS).write_text(json.dumps({"corner": corner, "figures": results}, indent=1))
    return results


# the table of make size

ROWS = [
    ("M1 current", "m1_current_ma", "mA"),
    ("M1 current density", "m1_density_ua_um", "uA/um"),
    ("gm", "gm_ms", "mS"),
    ("Cgs", "cgs_ff", "fF"),
    ("Cgd", "cgd_ff", "fF"),
    ("gds", "gds_ms", "mS"),
    ("Cdb", "cdb_ff", "fF"),
    ("Cout", "cout_ff", "fF"),
    ("L2 and R1 as an inductance", "coil_nh", "nH"),
    ("f0", "f0_ghz", "GHz"),
    ("Ceff", "ceff_ff", "fF"),
    ("drain conductance", "drain_conductance_ms", "mS"),
    ("Rf", "rf_ohm", "ohm"),
    ("Qf", "qf", ""),
    ("Re[Zin], lossless load", "rezin_lossless_ohm", "ohm"),
    ("Im[Zin], lossless load", "imzin_lossless_ohm", "ohm"),
    ("Re[Zin]", "rezin_model_ohm", "ohm"),
    ("Im[Zin]", "imzin_model_ohm", "ohm"),
    ("Re[Zin] in ngspice", "rezin_ngspice_ohm", "ohm"),
    ("Im[Zin] in ngspice", "imzin_ngspice_ohm", "ohm"),
    ("Re[Zin] target", "rezin_target_ohm", "ohm"),
    ("least Re[Z] at RFIN", "re_rfin_min_ohm", "ohm"),
    ("M1 fingers for the target", "m1_fingers_for_target", ""),
    ("M2 current", "m2_current_ma", "mA"),
    ("M3 VSD", "m3_vsd_v", "V"),
    ("M3 vsd,sat", "m3_vdsat_v", "V"),
    ("M3 width for headroom", "m3_width_um", "um"),
]

# each size from the corner that sets it, beside the drawn one
SIZES = [
    ("M1 fingers, budget", "m1_fingers", "m1_fingers_drawn", "", "tt"),
    ("M2 width, budget", "m2_width_um", "m2_width_drawn_um", "um", "tt"),
    ("M3 width, headroom", "m3_width_um", "m3_width_drawn_um", "um", "ss"),
]


def read_results(folders):
    require(folders, "table needs the folders of the runs")
    results = {}
    for folder in folders:
        paths = sorted(Path(folder).rglob(RESULTS))
        require(paths, f"{folder}: no {RESULTS}")
        for path in paths:
            try:
                data = json.loads(measure.read_text(path))
                corner, figures = data["corner"], data["figures"]
            except (ValueError, KeyError, TypeError) as error:
                raise MeasureError(f"{path}: not a sizing result ({error})") from None
            require(corner not in results, f"{path}: a second result for {corner}")
            results[corner] = figures
    return results


def table(results):
    corners = sorted(results, key=lambda corner: (corner != "tt", corner))
    lines = [f"{'':<30}{'unit':<7}" + "".join(f"{corner:>10}" for corner in corners)]
    for label, key, unit in ROWS:
        values = [results[corner].get(key) for corner in corners]
        require(all(value is not None for value in values), f"a result has no {key}")
        lines.append(f"{label:<30}{unit:<7}" + "".join(f"{value:>10.4g}" for value in values))
    lines.append("")
    lines.append(f"{'':<30}{'unit':<7}{'corner':>10}{'sized':>10}{'drawn':>10}")
    for label, key, drawn, unit, corner in SIZES:
        require(corner in results, f"no result at {corner}, which sets the {label.split(',')[0]}")
        figures = results[corner]
        lines.append(f"{label:<30}{unit:<7}{corner:>10}{figures[key]:>10.4g}"
                     f"{figures[drawn]:>10.4g}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bowvane.sizing",
                                     description="rezin: M1's feedback match and the sizes of M1, "
                                                 "M2 and M3 at the corner of $SIGNOFF_HEADER; "
                                                 "table: the results of such runs")
    parser.add_argument("mode", choices=["rezin", "table"])
    parser.add_argument("folders", nargs="*", help="table: folders that hold the runs")
    options = parser.parse_args(arguments)
    try:
        if options.mode == "rezin":
            resistance.print_figures(run().items())
        else:
            print(table(read_results(options.folders)))
    except MeasureError as error:
        print(f"bowvane.sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
