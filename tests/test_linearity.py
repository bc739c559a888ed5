import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bowvane import linearity
from bowvane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

FIRST, SECOND = 2.435e9, 2.445e9
LOWER, UPPER = 2 * FIRST - SECOND, 2 * SECOND - FIRST
TONE = 2.44e9

# m1's gate in low gain: a dc level and a swing in proportion to the port's, its drain at vdd
# with a small swing in phase
GATE_DC = 0.015
GATE_RATIO = 2.5
DRAIN_RATIO = 0.2
VDD = 1.8

# a memoryless cubic with 20 dB of gain and an input intercept of 20 mV
A1 = 10.0
INTERCEPT = 0.02
A3 = -4 / 3 * A1 / INTERCEPT ** 2


def amplitude(power_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def power_dbm(peak):
    return 10 * math.log10(peak ** 2 / (2 * 50) / 1e-3)


def cubic(x):
    return A1 * x + A3 * x ** 3


def time_grid(stop, seed):
    # uneven steps of 15 to 35 ps, as the simulator takes them
    steps = np.random.default_rng(seed).uniform(15e-12, 35e-12, int(stop / 15e-12) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop + 35e-12]


def write_run(path, t, vout, vsrc, **more):
    columns = {"time": t, "vout": vout, "vsrc": vsrc, **more}
    rows = [" ".join(columns)] + [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


def write_twotone(folder, levels=(-60, -56, -52, -48), ratio_db=0.0, extra=None, name="twotone"):
    # each tone's input is half its open-circuit source; extra adds a product at one sideband
    # that grows as that sideband's own third-order product does
    t0, t1 = 20e-9, 220e-9
    for index, level in enumerate(levels, start=1):
        t = time_grid(t1, index)
        first, second = amplitude(level + ratio_db / 2), amplitude(level - ratio_db / 2)
        x = first * np.cos(2 * np.pi * FIRST * t) + second * np.cos(2 * np.pi * SECOND * t)
        vout = cubic(x)
        if extra == "lower":
            vout += 0.75 * A3 * first ** 2 * second * np.cos(2 * np.pi * LOWER * t)
        if extra == "upper":
            vout += 0.75 * A3 * first * second ** 2 * np.cos(2 * np.pi * UPPER * t)
        write_run(folder / f"{name}_{index}.txt", t, vout, 2 * x)
    (folder / f"{name}.txt").write_text(
        f"first = {FIRST:g}\nsecond = {SECOND:g}\nt0 = {t0:g}\nwindow = {t1 - t0:g}\nruns = {len(levels)}\n")


def write_compression(folder, levels=range(-50, -9), gain=cubic, name="compression", frequency=TONE, gate=False,
                      vdd=None):
    # with gate, m1's gate and drain as in low gain; the open-circuit source is twice the port's tone
    t0 = 5e-9
    t1 = t0 + 50 / frequency
    for index, level in enumerate(levels, start=1):
        t = time_grid(t1, 100 + index)
        x = amplitude(level) * np.cos(2 * np.pi * frequency * t)
        more = {"vg1": GATE_DC + GATE_RATIO * x, "vd1": VDD + DRAIN_RATIO * x} if gate else {}
        write_run(folder / f"{name}_{index}.txt", t, gain(x), 2 * x, **more)
    settings = f"frequency = {frequency:g}\nt0 = {t0:g}\nperiods = 50\nruns = {len(list(levels))}\n"
    if vdd is not None:
        settings += f"vdd = {vdd:g}\n"
    (folder / f"{name}.txt").write_text(settings)


def figures(kind, folder):
    return dict(linearity.analyse(kind, folder))


def test_cubic_intercept_and_slope(tmp_path):
    write_twotone(tmp_path)
    result = figures("twotone", tmp_path)
    expected = power_dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
    assert expected == pytest.approx(power_dbm(INTERCEPT))
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["iip3_lower_dbm"] == pytest.approx(result["iip3_upper_dbm"], abs=0.02)
    assert result["im3_slope"] == pytest.approx(3, abs=0.02)
    assert result["fundamental_slope"] == pytest.approx(1, abs=0.02)
    assert result["gain_db"] == pytest.approx(20, abs=0.02)
    assert result["oip3_dbm"] == pytest.approx(expected + 20, abs=0.1)
    assert (result["tone_min_dbm"], result["tone_max_dbm"]) == (pytest.approx(-60), pytest.approx(-48))


@pytest.mark.parametrize("ratio_db", [6.0, -6.0])
def test_unequal_tones_give_one_intercept(tmp_path, ratio_db):
    write_twotone(tmp_path, ratio_db=ratio_db)
    result = figures("twotone", tmp_path)
    expected = power_dbm(INTERCEPT)
    assert result["iip3_lower_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["iip3_upper_dbm"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("ratio_db", [4.0, -4.0])
@pytest.mark.parametrize("side", ["lower", "upper"])
def test_worst_sideband_is_picked(tmp_path, ratio_db, side):
    # a doubled product lowers that side's intercept by 3 dB
    write_twotone(tmp_path, ratio_db=ratio_db, extra=side)
    result = figures("twotone", tmp_path)
    other = "upper" if side == "lower" else "lower"
    expected = power_dbm(INTERCEPT)
    assert result[f"iip3_{side}_dbm"] == pytest.approx(expected - 20 * math.log10(2) / 2, abs=0.1)
    assert result[f"iip3_{other}_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["iip3_dbm"] == result[f"iip3_{side}_dbm"]


def test_levels_off_the_third_order_line_fail(tmp_path):
    # a fixed product at the lower sideband rises 0 dB/dB and swamps the cubic's
    write_twotone(tmp_path)
    add_product(tmp_path, "twotone", [1e-4] * 4)
    with pytest.raises(MeasureError, match="not 3"):
        linearity.analyse("twotone", tmp_path)


def test_cubic_compression_point(tmp_path):
    write_compression(tmp_path)
    result = figures("compression", tmp_path)
    expected = power_dbm(math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(A1 / A3)))
    assert expected == pytest.approx(power_dbm(INTERCEPT) - 9.64, abs=0.01)
    assert result["p1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["op1db_dbm"] == pytest.approx(expected + 19, abs=0.1)
    assert result["gain_db"] == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("kind, frequency", [("compression", TONE), ("compression_0g9", 0.9e9)])
def test_compression_point_at_either_frequency(tmp_path, kind, frequency):
    write_compression(tmp_path, name=kind, frequency=frequency)
    result = figures(kind, tmp_path)
    expected = power_dbm(math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(A1 / A3)))
    assert result["p1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["gain_db"] == pytest.approx(20, abs=0.05)


def test_compression_at_the_wrong_frequency_fails(tmp_path):
    # a 2.44 GHz record read as the 0.9 GHz bench's holds no whole number of its periods
    write_compression(tmp_path, name="compression_0g9")
    settings = tmp_path / "compression_0g9.txt"
    settings.write_text(settings.read_text().replace(f"frequency = {TONE:g}", "frequency = 9e+08"))
    with pytest.raises(MeasureError):
        linearity.analyse("compression_0g9", tmp_path)


def test_low_gain_twotone_reads_its_own_runs(tmp_path):
    write_twotone(tmp_path, name="twotone_low")
    result = figures("twotone_low", tmp_path)
    # on a 3:1 line every level reads the same intercept, and the top level's products lie
    # twice the distance to it below the tones
    assert result["iip3_level_min_dbm"] == pytest.approx(power_dbm(INTERCEPT), abs=0.1)
    assert result["iip3_level_max_dbm"] == pytest.approx(power_dbm(INTERCEPT), abs=0.1)
    assert result["im3_dbc"] == pytest.approx(-2 * (power_dbm(INTERCEPT) + 48), abs=0.2)
    assert result["im3_slope"] == pytest.approx(3, abs=0.02)
    assert result["gain_db"] == pytest.approx(20, abs=0.02)
    assert "iip3_dbm" not in result
    (tmp_path / "twotone_low_1.txt").rename(tmp_path / "twotone_1.txt")
    with pytest.raises(MeasureError, match="missing file"):
        linearity.analyse("twotone_low", tmp_path)


def add_product(folder, name, amplitudes_v, frequency=LOWER):
    # one product of its own size at each level, a floor of the simulator's if all are equal
    for index, amplitude_v in enumerate(amplitudes_v, start=1):
        path = folder / f"{name}_{index}.txt"
        lines = path.read_text().splitlines()
        rows = [lines[0]]
        for line in lines[1:]:
            t, vout, vsrc = (float(word) for word in line.split())
            rows.append(f"{t:.15e} {vout + amplitude_v * math.cos(2 * math.pi * frequency * t):.15e} {vsrc:.15e}")
        path.write_text("\n".join(rows) + "\n")


def test_low_gain_twotone_off_the_line_reads_each_level(tmp_path):
    # a second product at the lower sideband that rises at 2 dB/dB, in phase with the cubic's and
    # as large at the second level, spreads the intercepts read at each level and is still given
    levels = (-60, -56, -52, -48)
    write_twotone(tmp_path, name="twotone_low", levels=levels)
    line = figures("twotone_low", tmp_path)
    cubic_product = 0.75 * A3 * amplitude(levels[1]) ** 3
    add_product(tmp_path, "twotone_low", [cubic_product * (amplitude(level) / amplitude(levels[1])) ** 2
                                          for level in levels])
    result = figures("twotone_low", tmp_path)
    assert 2 < result["im3_slope"] < 2.9
    assert result["im3_dbc"] > line["im3_dbc"]
    assert result["iip3_level_max_dbm"] - result["iip3_level_min_dbm"] > 1
    assert result["iip3_level_min_dbm"] < line["iip3_level_min_dbm"] - 3


def test_low_gain_twotone_at_the_floor_fails(tmp_path):
    write_twotone(tmp_path, name="twotone_low", levels=(-80, -76, -72, -68))
    add_product(tmp_path, "twotone_low", [1e-5] * 4)
    with pytest.raises(MeasureError, match="simulator's floor"):
        linearity.analyse("twotone_low", tmp_path)


def test_low_gain_twotone_in_compression_fails(tmp_path):
    # up to the intercept itself the tones compress and pass at well under 1 dB/dB
    write_twotone(tmp_path, name="twotone_low", levels=(-36, -32, -28, -24))
    with pytest.raises(MeasureError, match="not 1"):
        linearity.analyse("twotone_low", tmp_path)


def test_sweep_short_of_compression_fails(tmp_path):
    write_compression(tmp_path, levels=range(-50, -40))
    with pytest.raises(MeasureError, match="short of 1 dB"):
        linearity.analyse("compression", tmp_path)


def test_sweep_starting_compressed_fails(tmp_path):
    write_compression(tmp_path, levels=range(-36, -20))
    with pytest.raises(MeasureError, match="not small-signal"):
        linearity.analyse("compression", tmp_path)


@pytest.mark.parametrize("kind, writer", [("twotone", write_twotone), ("compression", write_compression)])
def test_missing_run_fails(tmp_path, kind, writer):
    writer(tmp_path)
    (tmp_path / f"{kind}_2.txt").unlink()
    with pytest.raises(MeasureError, match="missing file"):
        linearity.analyse(kind, tmp_path)


@pytest.mark.parametrize("kind, writer", [("twotone", write_twotone), ("compression", write_compression)])
def test_garbled_run_fails(tmp_path, kind, writer):
    writer(tmp_path)
    path = tmp_path / f"{kind}_3.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        linearity.analyse(kind, tmp_path)


def test_cut_window_fails(tmp_path):
    # a record that ends before its window does
    write_twotone(tmp_path)
    path = tmp_path / "twotone_1.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="outside the record"):
        linearity.analyse("twotone", tmp_path)


def test_missing_or_garbled_settings_fail(tmp_path):
    write_twotone(tmp_path)
    settings = tmp_path / "twotone.txt"
    text = settings.read_text()
    settings.write_text(text.replace("runs = 4", "runs = four"))
    with pytest.raises(MeasureError, match="not a number"):
        linearity.analyse("twotone", tmp_path)
    settings.write_text(text.replace("runs = 4\n", ""))
    with pytest.raises(MeasureError, match="no runs"):
        linearity.analyse("twotone", tmp_path)
    settings.unlink()
    with pytest.raises(MeasureError, match="missing file"):
        linearity.analyse("twotone", tmp_path)


def test_command_without_a_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bowvane.linearity", "twotone"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def linear(gain_db):
    return lambda x: 10 ** (gain_db / 20) * x


def write_row(folder, levels=(-40, -10), gains=(-4.25, -4.75), source=2.0):
    # the compression_low deck's output: each level at its own gain, the source at source times the port's tone
    t0 = 4e-9
    t1 = t0 + 20 / TONE
    for index, (level, gain) in enumerate(zip(levels, gains), start=1):
        t = time_grid(t1, 200 + index)
        x = amplitude(level) * np.cos(2 * np.pi * TONE * t)
        write_run(folder / f"compression_low_{index}.txt", t, linear(gain)(x), source * x,
                  vg1=GATE_DC + GATE_RATIO * x, vd1=VDD + DRAIN_RATIO * x)
    (folder / "compression_low.txt").write_text(
        f"frequency = {TONE:g}\nt0 = {t0:g}\nperiods = 20\nruns = {len(levels)}\n")


def test_row_gains_and_gate_peaks(tmp_path):
    write_row(tmp_path)
    result = figures("compression_low", tmp_path)
    assert result["gain_small_db"] == pytest.approx(-4.25, abs=0.005)
    assert result["gain_large_db"] == pytest.approx(-4.75, abs=0.005)
    assert result["gain_drop_db"] == pytest.approx(0.5, abs=0.005)
    assert (result["tone_small_dbm"], result["tone_large_dbm"]) == (pytest.approx(-40, abs=0.01),
                                                                   pytest.approx(-10, abs=0.01))
    # 0.1 V at the port at -10 dBm: the gate peaks 0.25 V above its dc, the drain stands 1.785 V
    # above the gate's dc and swings against it by 0.23 V
    assert result["vg1_peak"] == pytest.approx(GATE_DC + GATE_RATIO * 0.1, abs=0.002)
    assert result["vgd1_peak"] == pytest.approx(VDD - GATE_DC + (GATE_RATIO - DRAIN_RATIO) * 0.1, abs=0.002)


def test_row_expansion_gives_a_negative_drop(tmp_path):
    write_row(tmp_path, gains=(-4.25, -4.0))
    assert figures("compression_low", tmp_path)["gain_drop_db"] == pytest.approx(-0.25, abs=0.005)


def test_row_in_swapped_order_fails(tmp_path):
    write_row(tmp_path, levels=(-10, -40), gains=(-4.75, -4.25))
    with pytest.raises(MeasureError, match="the row's tone is -40 dBm"):
        linearity.analyse("compression_low", tmp_path)


def test_row_with_the_source_at_the_port_fails(tmp_path):
    # the port's tone read as the open-circuit source is 6 dB short of the row's level
    write_row(tmp_path, source=1.0)
    with pytest.raises(MeasureError, match="the row's tone"):
        linearity.analyse("compression_low", tmp_path)


def test_row_with_a_level_missing_fails(tmp_path):
    write_row(tmp_path, levels=(-40,), gains=(-4.25,))
    with pytest.raises(MeasureError, match="the row has 2"):
        linearity.analyse("compression_low", tmp_path)


def test_row_garbled_or_without_the_gate_fails(tmp_path):
    write_row(tmp_path)
    path = tmp_path / "compression_low_2.txt"
    text = path.read_text()
    lines = text.splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        linearity.analyse("compression_low", tmp_path)
    path.write_text(text.replace(" vg1 ", " vg ", 1))
    with pytest.raises(MeasureError, match="no column 'vg1'"):
        linearity.analyse("compression_low", tmp_path)


def test_row_report_writes_its_figures(tmp_path, capsys):
    write_row(tmp_path)
    linearity.report("compression_low", tmp_path, [("bench_cpu_s", 1.5)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    written = dict(line.split(" = ") for line in (tmp_path / linearity.FIGURES_FILE).read_text().splitlines())
    assert printed == written
    assert float(written["gain_drop_db"]) == pytest.approx(0.5, abs=0.005)
    assert float(written["bench_cpu_s"]) == 1.5
    (tmp_path / linearity.FIGURES_FILE).unlink()
    (tmp_path / "compression_low_1.txt").unlink()
    with pytest.raises(MeasureError, match="missing file"):
        linearity.report("compression_low", tmp_path)
    assert not (tmp_path / linearity.FIGURES_FILE).exists()
    assert "gain_drop_db" not in capsys.readouterr().out


def test_row_command_needs_the_simulation(tmp_path):
    # the row's figures come from its own run, never from records left in the folder
    write_row(tmp_path)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bowvane.linearity", "compression_low"], cwd=ROOT,
                            env={**environment, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "gain_drop_db" not in result.stdout


def largest_tone(limit_above_gate_dc):
    # the port's tone at which the drain-to-gate peak reaches the limit
    swing = limit_above_gate_dc / (GATE_RATIO - DRAIN_RATIO)
    return power_dbm(swing)


def test_low_sweep_gate_limit(tmp_path):
    write_compression(tmp_path, levels=range(-40, -3), gain=linear(-4.25), name="compression_sweep_low",
                      gate=True, vdd=VDD)
    result = figures("compression_sweep_low", tmp_path)
    assert result["gain_db"] == pytest.approx(-4.25, abs=0.005)
    assert result["gain_drop_db"] == pytest.approx(0, abs=0.005)
    assert result["tone_max_dbm"] == pytest.approx(-4, abs=0.01)
    assert result["vg1_peak"] == pytest.approx(GATE_DC + GATE_RATIO * amplitude(-4), abs=0.003)
    assert result["vgd1_limit"] == pytest.approx(VDD + 0.2)
    expected = largest_tone(VDD + 0.2 - (VDD - GATE_DC))
    assert expected == pytest.approx(-10.6, abs=0.1)
    assert result["vgd1_limit_tone_dbm"] == pytest.approx(expected, abs=0.02)


def test_low_sweep_judges_at_its_own_supply(tmp_path):
    # the drain at 1.8 V against a run at 1.62 V: the limit falls to 1.82 V, 0.035 V above the gate's dc
    write_compression(tmp_path, levels=range(-40, -3), gain=linear(-4.25), name="compression_sweep_low",
                      gate=True, vdd=1.62)
    result = figures("compression_sweep_low", tmp_path)
    assert result["vgd1_limit"] == pytest.approx(1.82)
    assert result["vgd1_limit_tone_dbm"] == pytest.approx(largest_tone(1.82 - (VDD - GATE_DC)), abs=0.05)


@pytest.mark.parametrize("levels, vdd, message", [
    (range(-40, -20), VDD, "ends short"),
    (range(-40, -3), 1.5, "at the lowest level"),
])
def test_low_sweep_without_a_crossing_fails(tmp_path, levels, vdd, message):
    write_compression(tmp_path, levels=levels, gain=linear(-4.25), name="compression_sweep_low", gate=True, vdd=vdd)
    with pytest.raises(MeasureError, match=message):
        linearity.analyse("compression_sweep_low", tmp_path)


def test_low_sweep_without_its_supply_fails(tmp_path):
    write_compression(tmp_path, levels=range(-40, -3), gain=linear(-4.25), name="compression_sweep_low", gate=True)
    with pytest.raises(MeasureError, match="no vdd"):
        linearity.analyse("compression_sweep_low", tmp_path)


SCHEMATIC_CORE = """.subckt bowvane_rf VDD VSS PD GS RFIN G1 TANK G2 VS4 VBP VBN RFOUT
xm1 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98
xc1a G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bowvane_rf
"""

EXTRACTED_CORE = """.subckt bowvane_rf VDD VSS PD GS RFIN G1 TANK G2 VS4 VBP VBN RFOUT
X0 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 G1 RFIN sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 G1 VSS 50f
.ends
"""


def write_figures(folder, bench, corner, skip=None, core=EXTRACTED_CORE, calculated=True):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    lines = [f"{name} = {index + 0.5}" for index, name in enumerate(linearity.UNITS[bench]) if name != skip]
    (path / linearity.FIGURES_FILE).write_text("\n".join(lines) + "\n")
    (path / "cells.spice").write_text(core)
    if calculated:
        (path / linearity.CALCULATED_CELLS).write_text(core)
    if bench == "compression_sweep_low":
        write_compression(path, levels=range(-40, -3), gain=linear(-4.25), name=bench, gate=True, vdd=VDD)
    return path


def write_all(run, corners=("tt", "ff"), **options):
    for corner in corners:
        for bench in linearity.UNITS:
            write_figures(run, bench, corner, **options)


def read_csv(path):
    with path.open() as handle:
        return list(csv.DictReader(handle))


def test_summary_table(tmp_path):
    run = tmp_path / "run"
    write_all(run)
    out, levels = tmp_path / "linearity.csv", tmp_path / "levels.csv"
    linearity.summary(run, out, levels)
    rows = read_csv(out)
    assert list(rows[0]) == ["corner", "mode", "bench", "figure", "value", "unit", "netlist", "run"]
    assert len(rows) == 2 * sum(len(units) for units in linearity.UNITS.values())
    iip3 = next(row for row in rows if row["corner"] == "tt" and row["bench"] == "twotone" and row["figure"] == "iip3_dbm")
    assert (iip3["mode"], iip3["value"], iip3["unit"], iip3["netlist"]) == ("high", "0.5", "dBm", "extracted + R")
    assert iip3["run"] == str(run / "spec" / "twotone" / "tt")
    below = next(row for row in rows if row["corner"] == "ff" and row["bench"] == "compression_0g9"
                 and row["figure"] == "p1db_dbm")
    assert (below["mode"], below["unit"]) == ("high", "dBm")
    low = {row["figure"]: row for row in rows if row["corner"] == "tt" and row["bench"] == "twotone_low"}
    assert (low["im3_dbc"]["mode"], low["im3_dbc"]["unit"]) == ("low", "dBc")
    assert "iip3_dbm" not in low
    largest = next(row for row in rows if row["corner"] == "ff" and row["figure"] == "vgd1_limit_tone_dbm")
    assert (largest["mode"], largest["bench"], largest["unit"]) == ("low", "compression_sweep_low", "dBm")

    steps = read_csv(levels)
    assert list(steps[0]) == ["corner", "mode", "bench", "tone_dbm", "gain_db", "vg1_peak", "vgd1_peak", "netlist", "run"]
    assert len(steps) == 2 * 37
    step = next(row for row in steps if row["corner"] == "tt" and abs(float(row["tone_dbm"]) + 10) < 0.01)
    assert float(step["gain_db"]) == pytest.approx(-4.25, abs=0.005)
    assert float(step["vg1_peak"]) == pytest.approx(GATE_DC + GATE_RATIO * 0.1, abs=0.002)
    assert float(step["vgd1_peak"]) == pytest.approx(VDD - GATE_DC + (GATE_RATIO - DRAIN_RATIO) * 0.1, abs=0.002)
    assert (step["mode"], step["netlist"]) == ("low", "extracted + R")


def test_summary_names_the_schematic(tmp_path):
    run = tmp_path / "run"
    write_all(run, corners=("tt",), core=SCHEMATIC_CORE)
    out = tmp_path / "linearity.csv"
    linearity.summary(run, out, tmp_path / "levels.csv")
    assert {row["netlist"] for row in read_csv(out)} == {"schematic + R"}
    for bench in linearity.UNITS:
        (run / "spec" / bench / "tt" / linearity.CALCULATED_CELLS).unlink()
    linearity.summary(run, out, tmp_path / "levels.csv")
    assert {row["netlist"] for row in read_csv(out)} == {"schematic"}


def test_summary_with_a_corner_or_figure_missing_fails(tmp_path):
    run = tmp_path / "run"
    write_all(run, corners=("tt",))
    for bench in linearity.UNITS:
        if bench != "compression":
            write_figures(run, bench, "ff")
    out, levels = tmp_path / "out.csv", tmp_path / "levels.csv"
    with pytest.raises(MeasureError, match="corners differ"):
        linearity.summary(run, out, levels)
    write_figures(run, "compression", "ff", skip="p1db_dbm")
    with pytest.raises(MeasureError, match="no 'p1db_dbm'"):
        linearity.summary(run, out, levels)
    (run / "spec" / "compression" / "ff" / linearity.FIGURES_FILE).unlink()
    with pytest.raises(MeasureError, match="missing file"):
        linearity.summary(run, out, levels)


def test_summary_without_a_bench_or_its_netlist_fails(tmp_path):
    run = tmp_path / "run"
    write_all(run, corners=("tt",))
    (run / "spec" / "twotone_low" / "tt" / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice: missing file"):
        linearity.summary(run, tmp_path / "out.csv", tmp_path / "levels.csv")
    shutil.rmtree(run / "spec" / "compression_0g9")
    with pytest.raises(MeasureError, match="the compression_0g9 bench did not run"):
        linearity.summary(run, tmp_path / "out.csv", tmp_path / "levels.csv")


@pytest.mark.parametrize("kind", sorted(linearity.DECKS))
def test_deck_writes_what_its_analysis_reads(kind):
    text = (ROOT / linearity.DECKS[kind]).read_text()
    assert f"wrdata {kind}_{{$index}}.txt vout vsrc" in text
    assert f"> {kind}.txt" in text


@pytest.mark.parametrize("kind", sorted(linearity.DECKS))
def test_deck_holds_its_gain(kind):
    # gs is the kit inverter's output, so a grounded input selects low gain
    text = (ROOT / linearity.DECKS[kind]).read_text()
    mode = linearity.MODES[kind]
    drive = "vgsin gsin 0 0\n" if mode == "low" else "vgsin gsin 0 {vdd}\n"
    assert drive in text
    assert "xgs gsin 0 0 vdd vdd gs sky130_fd_sc_hd__inv_1" in text
    assert "xdut vdd 0 pd gs rfin rfout bowvane" in text
