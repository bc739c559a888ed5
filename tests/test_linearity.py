import csv
import math
import os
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


def write_run(path, t, vout, vsrc):
    rows = ["time vout vsrc"] + [f"{a:.15e} {b:.15e} {c:.15e}" for a, b, c in zip(t, vout, vsrc)]
    path.write_text("\n".join(rows) + "\n")


def write_twotone(folder, levels=(-60, -56, -52, -48), ratio_db=0.0, extra=None):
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
        write_run(folder / f"twotone_{index}.txt", t, vout, 2 * x)
    (folder / "twotone.txt").write_text(
        f"first = {FIRST:g}\nsecond = {SECOND:g}\nt0 = {t0:g}\nwindow = {t1 - t0:g}\nruns = {len(levels)}\n")


def write_compression(folder, levels=range(-50, -9), gain=cubic):
    t0 = 5e-9
    t1 = t0 + 50 / TONE
    for index, level in enumerate(levels, start=1):
        t = time_grid(t1, 100 + index)
        x = amplitude(level) * np.cos(2 * np.pi * TONE * t)
        write_run(folder / f"compression_{index}.txt", t, gain(x), 2 * x)
    (folder / "compression.txt").write_text(
        f"frequency = {TONE:g}\nt0 = {t0:g}\nperiods = 50\nruns = {len(list(levels))}\n")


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
    for index in range(1, 5):
        path = tmp_path / f"twotone_{index}.txt"
        lines = path.read_text().splitlines()
        rows = [lines[0]]
        for line in lines[1:]:
            t, vout, vsrc = (float(word) for word in line.split())
            rows.append(f"{t:.15e} {vout + 1e-4 * math.cos(2 * math.pi * LOWER * t):.15e} {vsrc:.15e}")
        path.write_text("\n".join(rows) + "\n")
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


def write_figures(folder, bench, corner, skip=None):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    lines = [f"{name} = {index + 0.5}" for index, name in enumerate(linearity.UNITS[bench]) if name != skip]
    (path / linearity.FIGURES_FILE).write_text("\n".join(lines) + "\n")


def test_summary_table(tmp_path):
    run = tmp_path / "run"
    for corner in ("tt", "ff"):
        write_figures(run, "twotone", corner)
        write_figures(run, "compression", corner)
    out = tmp_path / "linearity.csv"
    linearity.summary(run, out)
    with out.open() as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["corner", "bench", "figure", "value", "unit", "netlist", "run"]
    assert len(rows) == 2 * (len(linearity.UNITS["twotone"]) + len(linearity.UNITS["compression"]))
    iip3 = next(row for row in rows if row["corner"] == "tt" and row["figure"] == "iip3_dbm")
    assert (iip3["bench"], iip3["value"], iip3["unit"], iip3["netlist"]) == ("twotone", "0.5", "dBm", "extracted + R")
    assert iip3["run"] == str(run / "spec" / "twotone" / "tt")
    p1db = next(row for row in rows if row["corner"] == "ff" and row["figure"] == "p1db_dbm")
    assert (p1db["bench"], p1db["unit"]) == ("compression", "dBm")


def test_summary_with_a_corner_or_figure_missing_fails(tmp_path):
    run = tmp_path / "run"
    write_figures(run, "twotone", "tt")
    write_figures(run, "twotone", "ff")
    write_figures(run, "compression", "tt")
    with pytest.raises(MeasureError, match="corners differ"):
        linearity.summary(run, tmp_path / "out.csv")
    write_figures(run, "compression", "ff", skip="p1db_dbm")
    with pytest.raises(MeasureError, match="no 'p1db_dbm'"):
        linearity.summary(run, tmp_path / "out.csv")
    (run / "spec" / "compression" / "ff" / linearity.FIGURES_FILE).unlink()
    with pytest.raises(MeasureError, match="missing file"):
        linearity.summary(run, tmp_path / "out.csv")
