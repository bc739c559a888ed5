import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bowvane import datasheet
from bowvane.measure import BOLTZMANN, T0, MeasureError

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
"""

VALUES = """row,where,value,unit,netlist
s21,tt,21.0,dB,schematic
s21,ss,17.5,dB,schematic
wake,tt,0.25,us,schematic
wake,ss,0.5,us,schematic
model_iip3,tt,-8.0,dBm,schematic
model_iip3,ss,-9.0,dBm,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 | 17.5 | dB | ss | 17.5 | 21 | met on the schematic |
| wake-up | at most 1 | 0.5 | us | ss | 0.25 | 0.5 | met on the schematic |
| model IIP3 | at least -10 | -9 | dBm | ss | -9 | -8 | met on the schematic (stretch) |
"""

LINEARITY = """corner,bench,figure,value,unit,netlist,run
tt,two_tone,iip3_dbm,-7.5,dBm,extracted + R,two_tone/tt
tt,compression,p1db_in_dbm,-17.5,dBm,extracted + R,compression/tt
"""


def touchstone(path, s21_db):
    gain = 10 ** (s21_db / 20)
    lines = ["# Hz S RI R 50"]
    for frequency in np.linspace(1.9e9, 3.0e9, 12):
        lines.append(f"{frequency:.6e} 0.2 0.0 {gain:.6e} 0.0 0.001 0.0 0.1 0.0")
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


def small_run(base):
    config = base / "bowvane.toml"
    config.write_text(CONFIG)
    run = base / "run"
    spec = run / "spec"
    spec.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"name": "bowvane", "verdict": "OPEN"}))
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    for corner, s21_db, factor, tau in (("tt", 21.0, 1.8, 0.05e-6), ("ss", 17.5, 1.9, 0.1e-6)):
        for bench in ("sp", "wake", "model"):
            (spec / bench / corner).mkdir(parents=True)
        noise = spec / "noise" / corner
        noise.mkdir(parents=True)
        (spec / "sp" / corner / "cells.spice").write_text(EXTRACTED)
        (spec / "sp" / corner / "cells_calc.spice").write_text("* core with calculated resistance\n")
        (spec / "wake" / corner / "cells.spice").write_text(EXTRACTED)
        touchstone(spec / "sp" / corner / "sp.s2p", s21_db)
        noise_record(noise / "noise_wide.txt", factor)
        for number in (1, 2, 3):
            wake_record(spec / "wake" / corner / f"wake_{number}.txt", tau * (1.2 if number == 2 else 1.0))
        (spec / "wake" / corner / "post.log").write_text(
            f"wake_1_us = {8 * tau * 1e6:.6g}\nwake_2_us = {9.6 * tau * 1e6:.6g}\n"
            f"wake_3_us = {8 * tau * 1e6:.6g}\nwake_us = {9.6 * tau * 1e6:.6g}\n")
        (spec / "model" / corner / "model_parameters.csv").write_text(
            f"name,value,unit,block\ngain_db,{s21_db},dB,bowvane\niip3_dbm,-8,dBm,bowvane\n")
    linearity = base / "linearity.csv"
    linearity.write_text(LINEARITY)
    return ["--config", str(config), "--run", str(run), "--linearity", str(linearity),
            "--out", str(base / "out")]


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


def test_label_needs_folder_and_netlist(tmp_path):
    with pytest.raises(MeasureError, match="missing run folder"):
        datasheet.netlist_label(tmp_path / "absent")
    with pytest.raises(MeasureError, match="cells.spice: missing file"):
        datasheet.netlist_label(tmp_path)


def test_worst_corner_in_both_orders():
    assert datasheet.worst_corner({"tt": 21.1, "ss": 17.7}, "min") == "ss"
    assert datasheet.worst_corner({"ss": 17.7, "tt": 21.1}, "min") == "ss"
    assert datasheet.worst_corner({"tt": 0.25, "ss": 0.51}, "max") == "ss"
    assert datasheet.worst_corner({"ss": 0.51, "tt": 0.25}, "max") == "ss"
    assert datasheet.worst_index([1.0, 1.015], low=0.98, high=1.02) == 1
    assert datasheet.worst_index([0.985, 1.0], low=0.98, high=1.02) == 0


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


def test_small_run(tmp_path, capsys):
    assert datasheet.main(small_run(tmp_path)) == 0
    out = tmp_path / "out"
    text = (out / "datasheet.md").read_text()
    assert text.startswith("Generated by bowvane/datasheet.py")
    assert "| s21 | at least 10 dB | 21 | 17.5 | 17.5 (ss) | extracted + R | met |" in text
    assert "| wake | at most 1 us | 0.25 | 0.5 | 0.5 (ss) | extracted | met |" in text
    assert "| model_iip3 (stretch) | at least -10 dBm | -8 | -9 | -9 (ss) | model | met |" in text
    assert "| model | -8 | dBm | model |" in text and "| transistors | -7.5 | dBm | extracted + R |" in text
    assert "spec/wake/ss/wake_2.txt" in text and "at ss, the corner with the least S21" in text
    for name in datasheet.PLOTS.values():
        assert 0 < (out / name).stat().st_size < datasheet.PLOT_BYTES


@pytest.mark.parametrize("missing", [
    "run/spec/values.csv",
    "linearity.csv",
    "run/spec/model/ss/model_parameters.csv",
    "run/spec/noise/tt/noise_wide.txt",
    "run/spec/wake/ss/wake_2.txt",
    "run/spec/table.md",
])
def test_missing_input_fails(tmp_path, capsys, missing):
    options = small_run(tmp_path)
    (tmp_path / missing).unlink()
    assert datasheet.main(options) == 1
    error = capsys.readouterr().err
    assert f"{missing}: missing file" in error
    assert not (tmp_path / "out").exists()


def test_garbled_values_fail_the_command(tmp_path, capsys):
    options = small_run(tmp_path)
    (tmp_path / "run/spec/values.csv").write_text(VALUES.replace("17.5", "seventeen"))
    assert datasheet.main(options) == 1
    assert "'seventeen' is not a number" in capsys.readouterr().err


def test_row_without_values_fails(tmp_path, capsys):
    options = small_run(tmp_path)
    (tmp_path / "run/spec/values.csv").write_text(
        "\n".join(line for line in VALUES.splitlines() if not line.startswith("model_iip3")) + "\n")
    assert datasheet.main(options) == 1
    assert "values.csv: no values for model_iip3" in capsys.readouterr().err


def test_linearity_without_tt_iip3_fails(tmp_path, capsys):
    options = small_run(tmp_path)
    (tmp_path / "linearity.csv").write_text(LINEARITY.replace("tt,two_tone", "ss,two_tone"))
    assert datasheet.main(options) == 1
    assert "no iip3_dbm at tt" in capsys.readouterr().err
