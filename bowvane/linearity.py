import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from bowvane import measure, resistance
from bowvane.post import located
from bowvane.measure import MeasureError, require

ROOT = Path(__file__).resolve().parent.parent
Z0 = measure.Z0
DECKS = {
    "twotone": "benches/twotone.sp",
    "compression": "benches/compression.sp",
    "compression_0g9": "benches/compression_0g9.sp",
    "twotone_low": "benches/twotone_low.sp",
    "compression_sweep_low": "benches/compression_sweep_low.sp",
    "compression_low": "benches/compression_low.sp",
}
MODES = {"twotone": "high", "compression": "high", "compression_0g9": "high",
         "twotone_low": "low", "compression_sweep_low": "low", "compression_low": "low"}
FIGURES_FILE = "figures.txt"
CALCULATED_CELLS = "cells_calc.spice"

# products of the two tones up to this order are fitted, so none of them leaks into another
FIT_ORDER = 5

# a slope this far from 3 means the levels are off the 3:1 line, and no intercept is drawn
SLOPE_TOLERANCE = 0.3

# in low gain the tones must pass at 1 dB/dB within this, and the products rise at least this fast
# to stand clear of the simulator's floor
FUNDAMENTAL_TOLERANCE = 0.05
PRODUCT_SLOPE_MIN = 2.0

# the two lowest levels of the sweep must agree this well to count as small-signal
SMALL_SIGNAL_DB = 0.1

# the compression_low row's two tones, and how near the deck must set them
ROW_TONES_DBM = (-40.0, -10.0)
ROW_TONE_TOLERANCE_DB = 0.05

# m1's gate-drain voltage that the datasheet's largest low-gain input keeps to, above vdd
VGD1_MARGIN_V = 0.2

TWOTONE_UNITS = {"iip3_dbm": "dBm", "iip3_lower_dbm": "dBm", "iip3_upper_dbm": "dBm",
                 "oip3_dbm": "dBm", "im3_slope": "", "fundamental_slope": "", "gain_db": "dB",
                 "tone_min_dbm": "dBm", "tone_max_dbm": "dBm"}
COMPRESSION_UNITS = {"p1db_dbm": "dBm", "op1db_dbm": "dBm", "gain_db": "dB",
                     "gain_max_db": "dB", "tone_max_dbm": "dBm"}
UNITS = {
    "twotone": TWOTONE_UNITS,
    "compression": COMPRESSION_UNITS,
    "compression_0g9": COMPRESSION_UNITS,
    "twotone_low": {"im3_dbc": "dBc", "im3_slope": "", "iip3_level_min_dbm": "dBm",
                    "iip3_level_max_dbm": "dBm", "fundamental_slope": "", "gain_db": "dB",
                    "tone_min_dbm": "dBm", "tone_max_dbm": "dBm"},
    "compression_sweep_low": {"gain_db": "dB", "gain_drop_db": "dB", "tone_max_dbm": "dBm",
                              "vg1_peak": "V", "vgd1_peak": "V", "vgd1_limit": "V",
                              "vgd1_limit_tone_dbm": "dBm"},
}
SUMMARY_HEADER = ["corner", "mode", "bench", "figure", "value", "unit", "netlist", "run"]
LEVELS_HEADER = ["corner", "mode", "bench", "tone_dbm", "gain_db", "vg1_peak", "vgd1_peak", "netlist", "run"]


def dbm(amplitude, resistance_ohm):
    require(abs(amplitude) > 0, "a tone's amplitude is zero")
    return float(10 * math.log10(abs(amplitude) ** 2 / (2 * resistance_ohm) / 1e-3))


def available_dbm(open_circuit):
    return dbm(open_circuit, 4 * Z0)


def common_frequency(frequencies):
    hertz = [int(round(frequency)) for frequency in frequencies]
    require(all(value > 0 for value in hertz), f"tone frequencies {frequencies} are not positive")
    require(all(abs(value - frequency) < 1e-3 for value, frequency in zip(hertz, frequencies)),
            f"tone frequencies {frequencies} are not whole hertz")
    return float(math.gcd(*hertz))


def products(first, second, order=FIT_ORDER):
    found = set()
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if abs(m) + abs(n) <= order:
                frequency = abs(m * first + n * second)
                if frequency > 0:
                    found.add(round(frequency))
    return sorted(found)


def multitone_phasors(t, x, t0, t1, basis, measured):
    # least squares on the simulator's own points over whole periods of every basis tone
    require(np.all(np.diff(t) >= 0), "time not increasing")
    require(t[0] <= t0 < t1 <= t[-1], f"window {t0:g} to {t1:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    common = common_frequency(basis)
    periods = (t1 - t0) * common
    require(round(periods) >= 1 and abs(periods - round(periods)) < 1e-3,
            f"window holds {periods:.6f} periods of the tones' common {common:g} Hz, not a whole number")
    inside = np.nonzero((t >= t0) & (t <= t1))[0]
    steps = np.diff(t[max(inside[0] - 1, 0):inside[-1] + 2])
    limit = min(1 / (4 * max(measured)), 1 / (2 * max(basis)))
    require(steps.max() <= limit * (1 + 1e-6),
            f"time step {steps.max():.3g} s in the window exceeds {limit:.3g} s")
    time, value = t[inside], x[inside]
    columns = [np.ones_like(time)]
    for frequency in basis:
        phase = 2 * np.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.array(columns).T
    require(len(time) > 4 * matrix.shape[1], f"{len(time)} points in the window are too few for the fit")
    # normal equations through einsum, which stays on one thread; the basis is near orthogonal
    # over whole periods, so they are well conditioned
    weight = np.gradient(time)
    normal = np.einsum("ij,ik,i->jk", matrix, matrix, weight)
    scale = np.sqrt(np.diag(normal))
    normal /= np.outer(scale, scale)
    require(np.linalg.cond(normal) < 1e3, "tone fit is ill-conditioned")
    fit = np.linalg.solve(normal, np.einsum("ij,i->j", matrix, value * weight) / scale) / scale
    phasors = {}
    for frequency in measured:
        index = basis.index(round(frequency))
        phasors[frequency] = complex(fit[1 + 2 * index] - 1j * fit[2 + 2 * index])
    return phasors


def read_settings(folder, name, keys):
    path = folder / f"{name}.txt"
    values = measure.read_values(path)
    missing = [key for key in keys if key not in values]
    require(not missing, f"{path}: no {', '.join(missing)}")
    runs = values["runs"]
    require(runs == int(runs) and runs >= 1, f"{path}: runs = {runs:g} is not a count")
    return values, int(runs)


def read_run(folder, name, index, names=("time", "vout", "vsrc")):
    path = folder / f"{name}_{index}.txt"
    columns = measure.read_table(path, "time")
    return path, [measure.real_column(columns, column, path) for column in names]


def line_slope(x, y):
    require(len(x) >= 2 and np.ptp(x) > 0, "levels do not spread, no slope")
    return float(np.polyfit(x, y, 1)[0])


def twotone_levels(folder, name="twotone"):
    settings, runs = read_settings(folder, name, ("first", "second", "t0", "window", "runs"))
    require(runs >= 3, f"{runs} two-tone levels, need 3")
    first, second = settings["first"], settings["second"]
    require(first != second, "the two tones share one frequency")
    lower, upper = 2 * first - second, 2 * second - first
    basis = products(first, second)
    t0, t1 = settings["t0"], settings["t0"] + settings["window"]
    levels = []
    for index in range(1, runs + 1):
        path, (t, vout, vsrc) = read_run(folder, name, index)
        with located(path):
            source = multitone_phasors(t, vsrc, t0, t1, basis, [first, second])
            out = multitone_phasors(t, vout, t0, t1, basis, [first, second, lower, upper])
            levels.append({
                "in_first": available_dbm(source[first]), "in_second": available_dbm(source[second]),
                "out_first": dbm(out[first], Z0), "out_second": dbm(out[second], Z0),
                "out_lower": dbm(out[lower], Z0), "out_upper": dbm(out[upper], Z0),
            })
    return levels


def sideband(levels, near, far, product):
    # the product 2 near - far grows as near^2 far, so its input is (2 near + far)/3 on the 3:1 line;
    # each level's intercept sits on the 1:1 line of the near tone and the 3:1 line through the product
    drive = np.array([(2 * level[f"in_{near}"] + level[f"in_{far}"]) / 3 for level in levels])
    gain = np.array([level[f"out_{near}"] - level[f"in_{near}"] for level in levels])
    output = np.array([level[f"out_{product}"] for level in levels])
    fundamental = line_slope(np.array([level[f"in_{near}"] for level in levels]),
                             np.array([level[f"out_{near}"] for level in levels]))
    return {"slope": line_slope(drive, output), "fundamental": fundamental,
            "intercepts": 1.5 * drive - 0.5 * (output - gain),
            "dbc": np.array([level[f"out_{product}"] - level[f"out_{near}"] for level in levels])}


def intercept(levels, near, far, product):
    side = sideband(levels, near, far, product)
    slope = side["slope"]
    require(abs(slope - 3) <= SLOPE_TOLERANCE,
            f"the {product} third-order product rises {slope:.3g} dB/dB over the levels, not 3")
    return float(np.mean(side["intercepts"])), slope, side["fundamental"]


def lowest_gain(levels):
    return float(np.mean([levels[0][f"out_{tone}"] - levels[0][f"in_{tone}"] for tone in ("first", "second")]))


def tone_span(levels):
    tones = [level[f"in_{tone}"] for level in levels for tone in ("first", "second")]
    return [("tone_min_dbm", min(tones)), ("tone_max_dbm", max(tones))]


def twotone_figures(levels):
    lower, lower_slope, lower_fundamental = intercept(levels, "first", "second", "lower")
    upper, upper_slope, upper_fundamental = intercept(levels, "second", "first", "upper")
    worst = measure.worst([lower, upper], "min")
    slope, fundamental = (lower_slope, lower_fundamental) if worst == lower else (upper_slope, upper_fundamental)
    gain = lowest_gain(levels)
    return [
        ("iip3_dbm", worst),
        ("iip3_lower_dbm", lower),
        ("iip3_upper_dbm", upper),
        ("oip3_dbm", worst + gain),
        ("im3_slope", slope),
        ("fundamental_slope", fundamental),
        ("gain_db", gain),
        *tone_span(levels),
    ]


def low_twotone_figures(levels):
    # the bypass's products rise off the 3:1 line, so no intercept is drawn through the levels.
    # the products at the top level and the intercept that each level reads alone stand instead
    sides = [sideband(levels, "first", "second", "lower"), sideband(levels, "second", "first", "upper")]
    for side, product in zip(sides, ("lower", "upper")):
        require(abs(side["fundamental"] - 1) <= FUNDAMENTAL_TOLERANCE,
                f"the tones pass at {side['fundamental']:.3g} dB/dB beside the {product} product, not 1")
        require(side["slope"] >= PRODUCT_SLOPE_MIN,
                f"the {product} third-order product rises {side['slope']:.3g} dB/dB, under "
                f"{PRODUCT_SLOPE_MIN:g}, and lies at the simulator's floor")
    worse = max(sides, key=lambda side: side["dbc"][-1])
    intercepts = np.minimum(sides[0]["intercepts"], sides[1]["intercepts"])
    return [
        ("im3_dbc", float(worse["dbc"][-1])),
        ("im3_slope", worse["slope"]),
        ("iip3_level_min_dbm", float(intercepts.min())),
        ("iip3_level_max_dbm", float(intercepts.max())),
        ("fundamental_slope", worse["fundamental"]),
        ("gain_db", lowest_gain(levels)),
        *tone_span(levels),
    ]


def tone_levels(folder, name, peaks=False, keys=()):
    # one tone's available power and transducer gain at each level, and with peaks m1's peak gate
    # voltage and the largest magnitude of its gate-drain voltage, all over the window
    settings, runs = read_settings(folder, name, ("frequency", "t0", "periods", "runs", *keys))
    frequency, t0 = settings["frequency"], settings["t0"]
    t1 = t0 + settings["periods"] / frequency
    names = ("time", "vout", "vsrc", "vg1", "vd1") if peaks else ("time", "vout", "vsrc")
    levels = []
    for index in range(1, runs + 1):
        path, (t, vout, vsrc, *gate) = read_run(folder, name, index, names)
        with located(path):
            out = measure.tone_phasor(t, vout, t0, t1, frequency)
            source = measure.tone_phasor(t, vsrc, t0, t1, frequency)
            level = {"tone_dbm": available_dbm(source), "gain_db": measure.transducer_gain_db(out, source)}
            if peaks:
                vg1, vd1 = gate
                level["vg1_peak"] = measure.peak(t, vg1, t0, t1)
                level["vgd1_peak"] = measure.peak(t, np.abs(vg1 - vd1), t0, t1)
        levels.append(level)
    return settings, levels


def compression_levels(folder, name="compression"):
    _, levels = tone_levels(folder, name)
    require(len(levels) >= 3, f"{len(levels)} compression levels, need 3")
    return [(level["tone_dbm"], level["gain_db"]) for level in levels]


def sweep_gains(levels):
    tones = np.array([tone for tone, _ in levels])
    gains = np.array([gain for _, gain in levels])
    require(np.all(np.diff(tones) > 0), "compression levels do not rise")
    require(abs(gains[1] - gains[0]) <= SMALL_SIGNAL_DB,
            f"gain moves {gains[1] - gains[0]:.3g} dB between the two lowest levels, which are not small-signal")
    return tones, gains


def compression_figures(levels):
    tones, gains = sweep_gains(levels)
    small = gains[0]
    below = np.nonzero(gains <= small - 1)[0]
    require(below.size > 0,
            f"gain falls at most {small - gains.min():.3g} dB up to {tones[-1]:.3g} dBm, short of 1 dB")
    index = below[0]
    fraction = (gains[index - 1] - (small - 1)) / (gains[index - 1] - gains[index])
    point = float(tones[index - 1] + fraction * (tones[index] - tones[index - 1]))
    return [
        ("p1db_dbm", point),
        ("op1db_dbm", point + small - 1),
        ("gain_db", float(small)),
        ("gain_max_db", float(gains.max())),
        ("tone_max_dbm", float(tones[-1])),
    ]


def limit_crossing(tones, peaks, limit):
    # the input where the peak first passes the limit, between the two levels around it
    over = np.nonzero(peaks > limit)[0]
    require(over.size > 0,
            f"m1's gate-drain voltage stays within {limit:.4g} V up to {tones[-1]:.3g} dBm, the sweep ends short of it")
    index = over[0]
    require(index > 0, f"m1's gate-drain voltage is {peaks[0]:.4g} V at the lowest level {tones[0]:.3g} dBm, "
                       f"above {limit:.4g} V")
    fraction = (limit - peaks[index - 1]) / (peaks[index] - peaks[index - 1])
    return float(tones[index - 1] + fraction * (tones[index] - tones[index - 1]))


def low_sweep_levels(folder):
    settings, levels = tone_levels(folder, "compression_sweep_low", peaks=True, keys=("vdd",))
    require(len(levels) >= 3, f"{len(levels)} compression levels, need 3")
    require(settings["vdd"] > 0, f"supply {settings['vdd']:g} V is not positive")
    return settings["vdd"], levels


def low_sweep_figures(vdd, levels):
    tones, gains = sweep_gains([(level["tone_dbm"], level["gain_db"]) for level in levels])
    limit = vdd + VGD1_MARGIN_V
    vgd1 = np.array([level["vgd1_peak"] for level in levels])
    return [
        ("gain_db", float(gains[0])),
        ("gain_drop_db", float(gains[0] - gains[-1])),
        ("tone_max_dbm", float(tones[-1])),
        ("vg1_peak", levels[-1]["vg1_peak"]),
        ("vgd1_peak", levels[-1]["vgd1_peak"]),
        ("vgd1_limit", limit),
        ("vgd1_limit_tone_dbm", limit_crossing(tones, vgd1, limit)),
    ]


def row_figures(levels):
    # the compression_low row: the gain at the second tone below that at the first
    require(len(levels) == len(ROW_TONES_DBM), f"{len(levels)} levels, the row has {len(ROW_TONES_DBM)}")
    for index, (level, tone) in enumerate(zip(levels, ROW_TONES_DBM), start=1):
        require(abs(level["tone_dbm"] - tone) <= ROW_TONE_TOLERANCE_DB,
                f"run {index} drives {level['tone_dbm']:.4g} dBm, the row's tone is {tone:g} dBm")
    small, large = levels
    return [
        ("gain_drop_db", small["gain_db"] - large["gain_db"]),
        ("gain_small_db", small["gain_db"]),
        ("gain_large_db", large["gain_db"]),
        ("tone_small_dbm", small["tone_dbm"]),
        ("tone_large_dbm", large["tone_dbm"]),
        ("vg1_peak", large["vg1_peak"]),
        ("vgd1_peak", large["vgd1_peak"]),
    ]


def analyse(kind, folder):
    folder = Path(folder)
    if kind == "twotone":
        figures = twotone_figures(twotone_levels(folder, kind))
    elif kind == "twotone_low":
        figures = low_twotone_figures(twotone_levels(folder, kind))
    elif kind in ("compression", "compression_0g9"):
        figures = compression_figures(compression_levels(folder, kind))
    elif kind == "compression_sweep_low":
        figures = low_sweep_figures(*low_sweep_levels(folder))
    elif kind == "compression_low":
        figures = row_figures(tone_levels(folder, "compression_low", peaks=True)[1])
    else:
        raise MeasureError(f"no analysis of kind '{kind}'")
    for name, value in figures:
        require(math.isfinite(value), f"{name} is {value}")
    return figures


def report(kind, folder, extra=()):
    # figures.txt is written only once every figure is read, so a failed run leaves none
    figures = [*analyse(kind, folder), *extra]
    lines = [f"{name} = {value:.9g}" for name, value in figures]
    (Path(folder) / FIGURES_FILE).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return figures


def simulate(kind):
    folder = resistance.environment_path("SIGNOFF_DIR")
    header = resistance.environment_path("SIGNOFF_HEADER")
    netlist = resistance.environment_path("SIGNOFF_NETLIST")
    (folder / FIGURES_FILE).unlink(missing_ok=True)
    cells, fingers, gate_ohm, source_ohm = resistance.calculated_cells(folder, netlist)
    resistance.run_deck(ROOT / DECKS[kind], folder, header, cells)
    print(f"{kind}: {netlist.name} plus calculated resistance of m1 "
          f"({fingers} devices, gate {gate_ohm:.3g} ohm, source {source_ohm:.3g} ohm)", file=sys.stderr)
    return report(kind, folder, [("rgate_calc_ohm", gate_ohm), ("rsource_calc_ohm", source_ohm),
                                 ("bench_cpu_s", resistance.cpu_seconds())])


def netlist_label(folder):
    # the core as the run simulated it: magic's extraction numbers its devices x0, x1 and on,
    # the schematic names them
    path = Path(folder) / "cells.spice"
    lines = resistance.joined(measure.read_text(path))
    with located(path):
        cell, _ = resistance.in_use(lines, resistance.RF_CELL)
        start, end = resistance.subckt_span(lines, cell)
    devices = [line.split()[0] for line in lines[start + 1:end] if line[:1].lower() == "x"]
    require(devices, f"{path}: {cell} has no devices")
    label = "extracted" if all(re.fullmatch(r"x\d+", name, re.I) for name in devices) else "schematic"
    return f"{label} + R" if (Path(folder) / CALCULATED_CELLS).is_file() else label


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def summary(run, out, levels_out):
    # one row for each figure of each corner's run, and one for each level of the low-gain sweep
    run, out, levels_out = Path(run), Path(out), Path(levels_out)
    rows, level_rows = [], []
    corners = {}
    for bench in UNITS:
        bench_folder = run / "spec" / bench
        require(bench_folder.is_dir(), f"{bench_folder}: missing, the {bench} bench did not run")
        corners[bench] = sorted(path.name for path in bench_folder.iterdir() if path.is_dir())
        require(corners[bench], f"{bench_folder}: no corner ran")
    first = next(iter(UNITS))
    for bench in UNITS:
        require(corners[bench] == corners[first],
                f"corners differ between benches: {bench} ran {corners[bench]}, {first} ran {corners[first]}")
    for corner in corners[first]:
        for bench, units in UNITS.items():
            folder = run / "spec" / bench / corner
            values = measure.read_values(folder / FIGURES_FILE)
            netlist = netlist_label(folder)
            for figure, unit in units.items():
                require(figure in values, f"{folder / FIGURES_FILE}: no '{figure}'")
                rows.append([corner, MODES[bench], bench, figure, f"{values[figure]:.6g}", unit, netlist, str(folder)])
            if bench == "compression_sweep_low":
                for level in low_sweep_levels(folder)[1]:
                    level_rows.append([corner, MODES[bench], bench,
                                       *(f"{level[name]:.6g}" for name in ("tone_dbm", "gain_db", "vg1_peak", "vgd1_peak")),
                                       netlist, str(folder)])
    write_csv(out, SUMMARY_HEADER, rows)
    write_csv(levels_out, LEVELS_HEADER, level_rows)
    return rows, level_rows


def parse(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m bowvane.linearity",
        description="two-tone IIP3 and 1 dB compression of the whole circuit on $SIGNOFF_NETLIST with m1's "
                    "calculated gate and source resistance, in either gain, or the tables of a finished run")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind in DECKS:
        kinds.add_parser(kind)
    table = kinds.add_parser("summary")
    table.add_argument("run", help="the --out folder of signoff sim")
    table.add_argument("out", help="the csv of figures to write")
    table.add_argument("levels", help="the csv of the low-gain sweep's levels to write")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        if options.kind == "summary":
            rows, level_rows = summary(options.run, options.out, options.levels)
            print(f"{options.out}: {len(rows)} figures; {options.levels}: {len(level_rows)} levels")
        else:
            simulate(options.kind)
    except MeasureError as error:
        print(f"bowvane.linearity {options.kind}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
