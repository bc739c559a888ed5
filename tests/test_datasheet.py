import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from bowvane import datasheet, linearity
from bowvane.measure import BOLTZMANN, T0, MeasureError

CASES = Path(__file__).resolve().parent / "cases"

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss")

# an extracted core as signoff writes it, numbered devices and wiring capacitors, cut to a few
# devices with round values, then a schematic leaf
EXTRACTED = """.subckt bowvane_rf VDD VSS PD RFIN G1 TANK G2 VS4 VBP VBN RFOUT
Cw0 G1 RFIN 150f
Cw1 G1 VSS 50f
Cw2 G1 d1 6f
X0 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 G1 RFIN sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends

.subckt bowvane_ref VDD VSS PD IREF
xmpd IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "sp"
command = "python3 -m bowvane.resistance benches/sp.sp sp"

[[bench]]
name = "sp_low"
command = "python3 -m bowvane.resistance benches/sp_low.sp sp_low"

[[bench]]
name = "noise_low"
command = "python3 -m bowvane.resistance benches/noise_low.sp noise"

[[bench]]
name = "wake"
deck = "benches/wake.sp"
post = "python3 -m bowvane.post wake"

[[bench]]
name = "gain_step"
deck = "benches/gain_step.sp"
post = "python3 -m bowvane.post gain_step"

[[bench]]
name = "model"
command = "python3 -m bowvane.model"

[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 10
unit = "dB"
about = "S21 at 2.44 GHz"

[[spec]]
name = "wake"
figure = "wake.wake_us"
max = 1.0
unit = "us"
about = "wake-up"

[[spec]]
name = "model_iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
stretch = true
about = "model IIP3"

[[spec]]
name = "s21_low"
figure = "sp_low.s21_db"
min = -8
max = 0
unit = "dB"
about = "S21 at 2.44 GHz in low gain"

[[spec]]
name = "nf_low"
figure = "noise_low.nf_db"
max = 8
unit = "dB"
about = "noise figure in low gain"

[[spec]]
name = "isolation"
figure = "sp.s12_db"
max = -40
unit = "dB"
about = "S12 at 2.44 GHz in high gain"

[[spec]]
name = "gain_step"
figure = "gain_step.gain_step_us"
max = 1.0
unit = "us"
about = "gs rising and falling, worse edge"
"""

VALUES = """row,where,value,unit,netlist
s21,tt,21.0,dB,schematic
s21,ss,17.5,dB,schematic
wake,tt,0.25,us,schematic
wake,ss,0.5,us,schematic
model_iip3,tt,-8.0,dBm,schematic
model_iip3,ss,-9.0,dBm,schematic
s21_low,tt,-5.3,dB,schematic
s21_low,ss,-6.6,dB,schematic
nf_low,tt,5.4,dB,schematic
nf_low,ss,5.9,dB,schematic
isolation,tt,-58.8,dB,schematic
isolation,ss,-60.1,dB,schematic
gain_step,tt,0.49,us,schematic
gain_step,ss,0.62,us,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 | 17.5 | dB | ss | 17.5 | 21 | met on the schematic |
| wake-up | at most 1 | 0.5 | us | ss | 0.25 | 0.5 | met on the schematic |
| model IIP3 | at least -10 | -9 | dBm | ss | -9 | -8 | met on the schematic (stretch) |
| S21 at 2.44 GHz in low gain | at least -8, at most 0 | -6.6 | dB | ss | -6.6 | -5.3 | met on the schematic |
| noise figure in low gain | at most 8 | 5.9 | dB | ss | 5.4 | 5.9 | met on the schematic |
| S12 at 2.44 GHz in high gain | at most -40 | -58.8 | dB | tt | -60.1 | -58.8 | met on the schematic |
| gs rising and falling, worse edge | at most 1 | 0.62 | us | ss | 0.49 | 0.62 | met on the schematic |
"""

# each corner's sweep as the bench prints it: s21 at 0.9, 1.8, 2.44 and 5.5 GHz
SWEEPS = {
    ("sp", "tt"): (26.4, 24.1, 21.0, -1.52),
    ("sp", "ss"): (25.1, 22.0, 17.5, -2.6),
    ("sp_low", "tt"): (-11.5, -5.87, -5.3, -16.8),
    ("sp_low", "ss"): (-12.2, -6.4, -6.6, -17.9),
}

# the linearity figures that the datasheet shows, keyed by corner, bench and figure; the summary's
# other figures are filled with a constant
LINEARITY_SHOWN = {
    "tt": {"twotone": {"gain_db": 20.85, "iip3_dbm": -24.08, "im3_slope": 2.997, "oip3_dbm": -3.226},
           "compression": {"p1db_dbm": -33.19, "op1db_dbm": -13.35},
           "compression_0g9": {"gain_db": 26.4, "p1db_dbm": -38.2},
           "twotone_low": {"gain_db": -5.3, "tone_max_dbm": -13.0, "im3_dbc": -58.1, "im3_slope": 2.82,
                           "iip3_level_min_dbm": 14.6, "iip3_level_max_dbm": 16.1},
           "compression_sweep_low": {"tone_max_dbm": -4.0, "gain_drop_db": 0.35, "vgd1_peak": 2.31,
                                     "vgd1_limit": 2.0, "vgd1_limit_tone_dbm": -9.2}},
    "ss": {"twotone": {"gain_db": 17.45, "iip3_dbm": -25.07, "im3_slope": 3.009, "oip3_dbm": -7.617},
           "compression": {"p1db_dbm": -33.8, "op1db_dbm": -17.37},
           "compression_0g9": {"gain_db": 23.9, "p1db_dbm": -37.1},
           "twotone_low": {"gain_db": -6.6, "tone_max_dbm": -13.0, "im3_dbc": -60.9, "im3_slope": 2.66,
                           "iip3_level_min_dbm": 15.2, "iip3_level_max_dbm": 17.5},
           "compression_sweep_low": {"tone_max_dbm": -4.0, "gain_drop_db": 0.52, "vgd1_peak": 2.2,
                                     "vgd1_limit": 1.82, "vgd1_limit_tone_dbm": -11.5}},
}
LINEARITY_HEADER = ["corner", "mode", "bench", "figure", "value", "unit", "netlist", "run"]


def linearity_rows():
    # every figure of every bench, as the summary writes them
    rows = []
    for corner, benches in LINEARITY_SHOWN.items():
        for bench, units in linearity.UNITS.items():
            for figure, unit in units.items():
                value = benches[bench].get(figure, 1.0)
                rows.append([corner, linearity.MODES[bench], bench, figure, f"{value:g}", unit, "extracted + R",
                             f"build/linearity/run/spec/{bench}/{corner}"])
    return rows


def linearity_text(rows=None, header=LINEARITY_HEADER):
    lines = [",".join(header)] + [",".join(row) for row in (linearity_rows() if rows is None else rows)]
    return "\n".join(lines) + "\n"


def touchstone(path, s21_db):
    gain = 10 ** (s21_db / 20)
    lines = ["# Hz S RI R 50"]
    for frequency in np.linspace(1.9e9, 3.0e9, 12):
        lines.append(f"{frequency:.6e} 0.2 0.0 {gain:.6e} 0.0 0.001 0.0 0.1 0.0")
    path.write_text("\n".join(lines) + "\n")


def sweep_log(path, bench, sweep):
    names = ("s21_0g9_db", "s21_1g8_db", "s21_db", "s21_5g5_db")
    lines = [f"{bench}: extraction plus calculated resistance of m1 (60 devices, gate 3.18 ohm, source 0.604 ohm)"]
    lines += [f"{name} = {value}" for name, value in zip(names, sweep)]
    lines += ["s11_max_db = -13.5", "mu_min = 1.007", "bench_cpu_s = 2.1"]
    path.write_text("\n".join(lines) + "\n")


def noise_record(path, factor):
    density = math.sqrt(factor * 4 * BOLTZMANN * T0 * 50.0)
    rows = [" frequency inoise_spectrum onoise_spectrum"]
    rows += [f" {frequency:.6e} {density:.6e} {10 * density:.6e}" for frequency in np.linspace(2.0e9, 2.9e9, 10)]
    path.write_text("\n".join(rows) + "\n")


def wake_record(path, tau):
    t = np.linspace(0, 2e-6, 401)
    pd = np.where(t < 0.1e-6, 1.8, 0.0)
    rise = np.where(t < 0.1e-6, 0.0, 1 - np.exp(-(t - 0.1e-6) / tau))
    rows = [" time idd g1 pd"] + [f" {a:.6e} {6.5e-3 * b:.6e} {0.75 * b:.6e} {c:.6e}"
                                   for a, b, c in zip(t, rise, pd)]
    path.write_text("\n".join(rows) + "\n")


def gain_step_record(path, tau, rising=1.5e-6, falling=3.0e-6):
    # gs high between the two edges, the current and g1 falling to their low-gain levels then back
    t = np.linspace(0, 4.5e-6, 901)
    gs = np.where((t >= rising) & (t < falling), 1.8, 0.0)
    low = np.where(t < rising, 1.0, np.exp(-(t - rising) / tau))
    share = np.where(t < falling, low, 1 - (1 - np.exp(-(falling - rising) / tau)) * np.exp(-(t - falling) / tau))
    idd = 0.36e-3 + (6.5e-3 - 0.36e-3) * share
    g1 = 0.014 + (0.75 - 0.014) * share
    rows = [" time idd g1 gs"] + [f" {a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, idd, g1, gs)]
    path.write_text("\n".join(rows) + "\n")


def small_run(base):
    config = base / "bowvane.toml"
    config.write_text(CONFIG)
    run = base / "run"
    spec = run / "spec"
    spec.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"name": "bowvane", "verdict": "OPEN"}))
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    for corner, factor, tau, step in (("tt", 1.8, 0.05e-6, 0.49), ("ss", 1.9, 0.1e-6, 0.62)):
        for bench in ("sp", "sp_low", "noise", "noise_low", "wake", "gain_step", "model"):
            (spec / bench / corner).mkdir(parents=True)
        for bench in ("sp", "sp_low", "noise_low"):
            (spec / bench / corner / "cells.spice").write_text(EXTRACTED)
            (spec / bench / corner / "cells_calc.spice").write_text("* core with calculated resistance\n")
        for bench in ("sp", "sp_low"):
            sweep = SWEEPS[(bench, corner)]
            touchstone(spec / bench / corner / "sp.s2p", sweep[2])
            sweep_log(spec / bench / corner / "command.log", bench, sweep)
        noise_record(spec / "noise" / corner / "noise_wide.txt", factor)
        noise_record(spec / "noise_low" / corner / "noise_wide.txt", 2 * factor)
        (spec / "wake" / corner / "cells.spice").write_text(EXTRACTED)
        for number in (1, 2, 3):
            wake_record(spec / "wake" / corner / f"wake_{number}.txt", tau * (1.2 if number == 2 else 1.0))
        (spec / "wake" / corner / "post.log").write_text(
            f"wake_1_us = {8 * tau * 1e6:.6g}\nwake_2_us = {9.6 * tau * 1e6:.6g}\n"
            f"wake_3_us = {8 * tau * 1e6:.6g}\nwake_us = {9.6 * tau * 1e6:.6g}\n")
        (spec / "gain_step" / corner / "cells.spice").write_text(EXTRACTED)
        gain_step_record(spec / "gain_step" / corner / "gain_step.txt", step * 1e-6 / 4)
        (spec / "gain_step" / corner / "post.log").write_text(
            f"gain_step_low_us = {step}\ngain_step_high_us = {step / 2}\ngain_step_us = {step}\n"
            "post_cpu_s = 0.26\n")
        (spec / "model" / corner / "model_parameters.csv").write_text(
            f"name,value,unit,block\ngain_db,{SWEEPS[('sp', corner)][2]},dB,bowvane\niip3_dbm,-8,dBm,bowvane\n")
    (base / "linearity.csv").write_text(linearity_text())
    return ["--config", str(config), "--run", str(run), "--linearity", str(base / "linearity.csv"),
            "--lef", str(CASES / "macro_lef.txt"), "--out", str(base / "out")]


def fails_with(options, base, capsys, message):
    assert datasheet.main(options) == 1
    error = capsys.readouterr().err
    assert message in error, error
    assert not (base / "out").exists()


def test_label_with_and_without_calculated_resistance(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert datasheet.netlist_label(tmp_path) == "extracted"
    (tmp_path / "cells_calc.spice").write_text("* core with calculated resistance\n")
    assert datasheet.netlist_label(tmp_path) == "extracted + R"


def test_label_needs_wiring_capacitors(tmp_path):
    text = EXTRACTED
    (tmp_path / "cells.spice").write_text("".join(line for line in text.splitlines(keepends=True)
                                                 if not line.startswith("Cw")))
    assert datasheet.netlist_label(tmp_path) == "schematic"


def test_label_of_the_schematic_core(tmp_path):
    shutil.copy(ROOT / "circuits" / "bowvane_rf.spice", tmp_path / "cells.spice")
    assert datasheet.netlist_label(tmp_path) == "schematic"
    # a netlist without the core, as the sizing bench's, runs the core's schematic
    text = EXTRACTED
    (tmp_path / "cells.spice").write_text(text[text.index(".subckt bowvane_ref"):])
    assert datasheet.netlist_label(tmp_path) == "schematic"


def test_label_of_the_flat_macro(tmp_path):
    flat = (CASES / "macro_flat.spice").read_text()
    (tmp_path / "cells.spice").write_text(flat)
    assert datasheet.netlist_label(tmp_path) == "extracted"
    # the macro decides over a core beside it, in either order
    (tmp_path / "cells.spice").write_text(flat + ROOT.joinpath("circuits", "bowvane_rf.spice").read_text())
    assert datasheet.netlist_label(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text(ROOT.joinpath("circuits", "bowvane_macro.spice").read_text() + EXTRACTED)
    assert datasheet.netlist_label(tmp_path) == "schematic"


def test_label_needs_folder_and_netlist(tmp_path):
    with pytest.raises(MeasureError, match="missing run folder"):
        datasheet.netlist_label(tmp_path / "absent")
    with pytest.raises(MeasureError, match="cells.spice: missing file"):
        datasheet.netlist_label(tmp_path)


def test_worst_corner_in_both_orders():
    assert datasheet.worst_corner({"tt": 21.1, "ss": 17.7}, {"min": 10}) == "ss"
    assert datasheet.worst_corner({"ss": 17.7, "tt": 21.1}, {"min": 10}) == "ss"
    assert datasheet.worst_corner({"tt": 0.25, "ss": 0.51}, {"max": 1}) == "ss"
    assert datasheet.worst_corner({"ss": 0.51, "tt": 0.25}, {"max": 1}) == "ss"
    # a row with two limits is nearest the one that it comes closer to
    assert datasheet.worst_corner({"tt": -1.2, "ss": -6.1}, {"min": -8, "max": 0}) == "tt"
    assert datasheet.worst_corner({"ss": -6.1, "tt": -1.2}, {"min": -8, "max": 0}) == "tt"
    assert datasheet.worst_corner({"tt": -5.3, "ss": -6.6}, {"min": -8, "max": 0}) == "ss"
    assert datasheet.worst_index([1.0, 1.015], low=0.98, high=1.02) == 1
    assert datasheet.worst_index([0.985, 1.0], low=0.98, high=1.02) == 0


@pytest.mark.parametrize("name, figure, mode", [
    ("s21", "sp.s21_db", "high"),
    ("isolation", "sp.s12_db", "high"),
    ("wake", "wake.wake_us", "high"),
    ("s21_low", "sp_low.s21_db", "low"),
    ("model_s21_low", "model.model_s21_low_db", "low"),
    ("compression_low", "compression_low.gain_drop_db", "low"),
    ("gain_step", "gain_step.gain_step_us", "step"),
])
def test_row_modes(name, figure, mode):
    assert datasheet.row_mode({"name": name, "figure": figure}) == mode


@pytest.mark.parametrize("text, message", [
    (None, "missing file"),
    ("", "empty file"),
    ("row,where,value,unit\ns21,tt,21.0,dB\n", "expected row,where,value,unit,netlist"),
    ("row,where,value,unit,netlist\n", "no rows"),
    ("row,where,value,unit,netlist\ns21,tt,abc,dB,schematic\n", "'abc' is not a number"),
    ("row,where,value,unit,netlist\ns21,tt,21.0,dB\n", "4 fields"),
])
def test_missing_or_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_values(path)


def section(text, heading):
    # the lines from a heading up to the next heading of any level
    lines = text.splitlines()
    start = lines.index(heading)
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("#")), len(lines))
    return lines[start:end]


def test_small_run(tmp_path, capsys):
    assert datasheet.main(small_run(tmp_path)) == 0
    out = tmp_path / "out"
    text = (out / "datasheet.md").read_text()
    assert text.startswith("Generated by bowvane/datasheet.py")

    macro = section(text, "## Macro")
    assert "The drawn macro bowvane_macro is 200 by 100 um (0.02 mm2)." in " ".join(macro)
    assert "| VDD | inout | power | met5 | left | 0 to 100 |" in macro
    assert "| VSS | inout | ground | met3 | left | 40 to 43.5 |" in macro
    assert "| VSS | inout | ground | met2 | right | 0 to 30 |" in macro
    assert "| PD | input | signal | met4 | bottom | 120 to 120.8 |" in macro
    assert "| TANK | inout | signal | met3 | top | 90 to 96.6 |" in macro
    assert "| RFOUT | output | signal | met3 | right | 45 to 53 |" in macro

    ports = [line.split("|")[1].strip() for line in section(text, "## Ports") if line.startswith("| ")]
    assert ports[:7] == ["Port", "VDD", "VSS", "PD", "GS", "RFIN", "RFOUT"]
    assert "| GS | input | gain step, CMOS level of VDD, high = low gain, overridden by PD |" in text
    assert "| low | high | low gain | off, bypassed from RFINC to RFOUT | on |" in text

    high = section(text, "### High gain")
    assert "| s21 | at least 10 dB | 21 | 17.5 | 17.5 (ss) | extracted + R | met |" in high
    assert "| isolation | at most -40 dB | -58.8 | -60.1 | -58.8 (tt) | extracted + R | met |" in high
    assert "| wake | at most 1 us | 0.25 | 0.5 | 0.5 (ss) | extracted | met |" in high
    assert "| model_iip3 (stretch) | at least -10 dBm | -8 | -9 | -9 (ss) | model | met |" in high
    low = section(text, "### Low gain")
    assert "| s21_low | at least -8 dB, at most 0 dB | -5.3 | -6.6 | -6.6 (ss) | extracted + R | met |" in low
    assert "| nf_low | at most 8 dB | 5.4 | 5.9 | 5.9 (ss) | extracted + R | met |" in low
    assert not any(line.startswith("| s21 |") for line in low)
    step = section(text, "### Gain step")
    assert "| gain_step | at most 1 us | 0.49 | 0.62 | 0.62 (ss) | extracted | met |" in step

    beside = section(text, "### S21 beside the band")
    assert "| high gain | 0.9 GHz | 26.4 | 25.1 | extracted + R |" in beside
    assert "| high gain | 2.44 GHz | 21 | 17.5 | extracted + R |" in beside
    assert "| low gain | 1.8 GHz | -5.87 | -6.4 | extracted + R |" in beside
    assert "| low gain | 5.5 GHz | -16.8 | -17.9 | extracted + R |" in beside

    linear = text[text.index("## Linearity"):text.index("## Model parameters")]
    assert "| tt | 20.85 | -24.08 | 2.997 | -3.226 | -33.19 | -13.35 | 26.4 | -38.2 | extracted + R |" in linear
    assert "| ss | -6.6 | -13 | -60.9 | 2.66 | 15.2 | 17.5 | -4 | 0.52 | 2.2 | -11.5 | extracted + R |" in linear
    assert "It is -11.5 dBm at ss, the least over the corners." in linear
    assert "linearity run in build/linearity/run." in linear
    assert "| transistors | -24.08 | dBm | extracted + R | build/linearity/run/spec/twotone/tt |" in linear
    assert "| model | -8 | dBm | model |" in linear

    assert "spec/wake/ss/wake_2.txt" in text
    assert "In high gain the S-parameters and the noise figure are shown at tt and at ss, the corner with " \
           "the least S21" in text
    assert "In low gain the S-parameters and the noise figure are shown at tt and at ss, the corner with " \
           "S21 nearest its limits" in text and "spec/noise_low/ss/noise_wide.txt" in text
    assert "spec/gain_step/tt/gain_step.txt and spec/gain_step/ss/gain_step.txt" in text
    for name in datasheet.PLOTS.values():
        assert 0 < (out / name).stat().st_size < datasheet.PLOT_BYTES
        assert f"]({name})" in text


@pytest.mark.parametrize("missing", [
    "run/spec/values.csv",
    "linearity.csv",
    "run/spec/model/ss/model_parameters.csv",
    "run/spec/noise/tt/noise_wide.txt",
    "run/spec/noise_low/ss/noise_wide.txt",
    "run/spec/wake/ss/wake_2.txt",
    "run/spec/table.md",
    "run/spec/sp_low/tt/command.log",
    "run/spec/sp_low/ss/sp.s2p",
    "run/spec/gain_step/ss/gain_step.txt",
    "run/spec/gain_step/tt/post.log",
])
def test_missing_input_fails(tmp_path, capsys, missing):
    options = small_run(tmp_path)
    (tmp_path / missing).unlink()
    fails_with(options, tmp_path, capsys, f"{missing}: missing file")


def test_garbled_values_fail_the_command(tmp_path, capsys):
    options = small_run(tmp_path)
    (tmp_path / "run/spec/values.csv").write_text(VALUES.replace("17.5", "seventeen"))
    fails_with(options, tmp_path, capsys, "'seventeen' is not a number")


def test_row_without_values_fails(tmp_path, capsys):
    options = small_run(tmp_path)
    (tmp_path / "run/spec/values.csv").write_text(
        "\n".join(line for line in VALUES.splitlines() if not line.startswith("model_iip3")) + "\n")
    fails_with(options, tmp_path, capsys, "values.csv: no values for model_iip3")


def test_configuration_without_a_mode_fails(tmp_path, capsys):
    options = small_run(tmp_path)
    config = tmp_path / "bowvane.toml"
    config.write_text(config.read_text().replace('name = "gain_step"\nfigure = "gain_step.gain_step_us"',
                                                 'name = "gain_step"\nfigure = "wake.wake_us"'))
    fails_with(options, tmp_path, capsys, "no [[spec]] row judges step")


@pytest.mark.parametrize("line, message", [
    ("s21_5g5_db = high", "'high' is not a number"),
    ("s21_5g5_db = nan", "value is nan"),
    ("", "no s21_5g5_db"),
])
def test_garbled_sweep_log_fails(tmp_path, capsys, line, message):
    options = small_run(tmp_path)
    path = tmp_path / "run/spec/sp/ss/command.log"
    path.write_text(path.read_text().replace("s21_5g5_db = -2.6", line))
    fails_with(options, tmp_path, capsys, f"run/spec/sp/ss/command.log{':5' if line else ''}: {message}")


def test_figure_printed_twice_fails(tmp_path, capsys):
    options = small_run(tmp_path)
    path = tmp_path / "run/spec/sp_low/tt/command.log"
    path.write_text(path.read_text() + "s21_db = -4.0\n")
    fails_with(options, tmp_path, capsys, "'s21_db' printed twice")


def test_bench_that_prints_nothing_fails(tmp_path, capsys):
    options = small_run(tmp_path)
    config = tmp_path / "bowvane.toml"
    config.write_text(config.read_text().replace('post = "python3 -m bowvane.post gain_step"\n', ""))
    fails_with(options, tmp_path, capsys, "bench gain_step has neither a command nor a post script")


def test_gain_step_edges():
    t = np.linspace(0, 4.5e-6, 901)
    path = Path("gain_step.txt")
    gs = np.where((t >= 1.5e-6) & (t < 3.0e-6), 1.8, 0.0)
    rising, falling = datasheet.gs_edges(t, gs, path)
    assert abs(rising - 1.4975e-6) < 1e-12 and abs(falling - 2.9975e-6) < 1e-12
    with pytest.raises(MeasureError, match="rises 1 and falls 0 times"):
        datasheet.gs_edges(t, np.where(t >= 1.5e-6, 1.8, 0.0), path)
    with pytest.raises(MeasureError, match="rises 1 and falls 1 times, expected once each, rising first"):
        datasheet.gs_edges(t, 1.8 - gs, path)
    with pytest.raises(MeasureError, match="rises 2 and falls 2 times"):
        datasheet.gs_edges(t, np.where(((t >= 1e-6) & (t < 2e-6)) | ((t >= 3e-6) & (t < 4e-6)), 1.8, 0.0), path)
    with pytest.raises(MeasureError, match="gs never goes high"):
        datasheet.gs_edges(t, np.zeros_like(t), path)


def test_gain_step_record_without_a_falling_edge_fails(tmp_path, capsys):
    options = small_run(tmp_path)
    gain_step_record(tmp_path / "run/spec/gain_step/ss/gain_step.txt", 0.1e-6, falling=5e-6)
    fails_with(options, tmp_path, capsys, "gain_step.txt: gs rises 1 and falls 0 times")


# linearity

def linearity_section(base):
    config = datasheet.read_config(base / "bowvane.toml")
    return datasheet.linearity_section(base / "linearity.csv", base / "run",
                                       datasheet.read_values(base / "run/spec/values.csv"),
                                       datasheet.corners_of(config, base / "bowvane.toml"))


def test_linearity_reads_what_the_summary_writes():
    assert datasheet.LINEARITY_HEADER == linearity.SUMMARY_HEADER
    assert datasheet.VGD_MARGIN_V == linearity.VGD1_MARGIN_V
    for mode, shown in datasheet.LINEARITY_SHOWN.items():
        for bench, figure, _ in shown:
            assert linearity.MODES[bench] == mode and figure in linearity.UNITS[bench]


def test_linearity_columns_in_another_order(tmp_path):
    small_run(tmp_path)
    order = [4, 0, 3, 2, 1, 7, 6, 5]
    rows = [[row[index] for index in order] for row in linearity_rows()]
    (tmp_path / "linearity.csv").write_text(linearity_text(rows, [LINEARITY_HEADER[index] for index in order]))
    assert "| tt | 20.85 | -24.08 | 2.997 | -3.226 | -33.19 | -13.35 | 26.4 | -38.2 | extracted + R |" \
        in linearity_section(tmp_path)


@pytest.mark.parametrize("header, message", [
    ([name for name in LINEARITY_HEADER if name != "mode"], "columns are corner,bench"),
    (LINEARITY_HEADER + ["sample"], "columns are corner,mode,bench,figure,value,unit,netlist,run,sample"),
    (["corner", "corner", *LINEARITY_HEADER[2:]], "columns are corner,corner"),
])
def test_linearity_with_a_column_missing_or_unread_fails(tmp_path, header, message):
    small_run(tmp_path)
    rows = [[dict(zip(LINEARITY_HEADER, row)).get(name, "0") for name in header] for row in linearity_rows()]
    (tmp_path / "linearity.csv").write_text(linearity_text(rows, header))
    with pytest.raises(MeasureError, match=re.escape(message)):
        linearity_section(tmp_path)


def edited(rows, corner, bench, figure, column, value):
    index = LINEARITY_HEADER.index(column)
    for row in rows:
        if row[0] == corner and row[2] == bench and row[3] == figure:
            row[index] = value
    return rows


@pytest.mark.parametrize("edit, message", [
    (lambda rows: edited(rows, "ss", "twotone", "oip3_dbm", "value", "n/a"), "'n/a' is not a number"),
    (lambda rows: edited(rows, "ss", "twotone", "oip3_dbm", "netlist", ""), "an empty field"),
    (lambda rows: edited(rows, "tt", "twotone_low", "gain_db", "mode", "both"), "mode 'both' is none of high, low"),
    (lambda rows: edited(rows, "tt", "twotone_low", "gain_db", "mode", "high"),
     "bench twotone_low in mode high and in low"),
    (lambda rows: [row for row in rows if not (row[0] == "ss" and row[3] == "vgd1_limit_tone_dbm")],
     "no vgd1_limit_tone_dbm of compression_sweep_low at ss"),
    (lambda rows: [row for row in rows if not (row[0] == "tt" and row[2] == "twotone" and row[3] == "iip3_dbm")],
     "no iip3_dbm of twotone at tt"),
    (lambda rows: [row for row in rows if row[1] == "high"], "no figures in low gain"),
    (lambda rows: rows + [rows[0]], "iip3_dbm of twotone at tt given twice"),
    (lambda rows: edited(rows, "ss", "compression_sweep_low", "vgd1_limit", "value", "2.0"),
     "vgd1_limit at ss is 2 V, not VDD + 0.2 V = 1.82 V"),
    (lambda rows: edited(rows, "tt", "compression", "p1db_dbm", "run", "build/linearity/run/spec/compression/ss"),
     "is not a folder spec/BENCH/CORNER"),
    (lambda rows: [[("ff" if cell == "ss" else cell) for cell in row] for row in rows],
     "ff not among the configuration's corners"),
])
def test_garbled_linearity_fails(tmp_path, edit, message):
    small_run(tmp_path)
    (tmp_path / "linearity.csv").write_text(linearity_text(edit(linearity_rows())))
    with pytest.raises(MeasureError, match=re.escape(message)):
        linearity_section(tmp_path)


def test_lef_pins_in_another_order_or_off_the_edge_fail(tmp_path):
    text = (CASES / "macro_lef.txt").read_text()
    order = ["VDD", "VSS", "PD", "GS", "RFIN", "TANK", "RFOUT"]
    assert datasheet.macro_section(CASES / "macro_lef.txt", order)[0] == "## Macro"
    with pytest.raises(MeasureError, match="the macro's ports are"):
        datasheet.macro_section(CASES / "macro_lef.txt", order[1:] + order[:1])
    inside = tmp_path / "inside.lef"
    inside.write_text(text.replace("RECT 122.000 0.000 122.800 6.000", "RECT 122.000 1.000 122.800 6.000"))
    with pytest.raises(MeasureError, match="reaches no edge"):
        datasheet.macro_section(inside, order)
    sizeless = tmp_path / "sizeless.lef"
    sizeless.write_text(text.replace("SIZE 200.000 BY 100.000 ;", ""))
    with pytest.raises(MeasureError, match="no SIZE"):
        datasheet.read_lef(sizeless)
    bare = tmp_path / "bare.lef"
    bare.write_text(text.replace("    USE SIGNAL ;\n    PORT\n      LAYER met3 ;\n        RECT 0.000 45.000", "    PORT\n      LAYER met3 ;\n        RECT 0.000 45.000"))
    with pytest.raises(MeasureError, match="pin RFIN lacks"):
        datasheet.read_lef(bare)
    with pytest.raises(MeasureError, match="missing"):
        datasheet.read_lef(tmp_path / "absent.lef")
