import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from bowvane import measure, resistance
from bowvane.post import located
from bowvane.measure import MeasureError, require

ROOT = Path(__file__).resolve().parent.parent
Z0 = measure.Z0
DECKS = {"twotone": "benches/twotone.sp", "compression": "benches/compression.sp"}
FIGURES_FILE = "figures.txt"
NETLIST_LABEL = "extracted + R"

# products of the two tones up to this order are fitted, so none of them leaks into another
FIT_ORDER = 5

# a slope this far from 3 means the levels are off the 3:1 line, and no intercept is drawn
SLOPE_TOLERANCE = 0.3

# the two lowest levels of the sweep must agree this well to count as small-signal
SMALL_SIGNAL_DB = 0.1

UNITS = {
    "twotone": {"iip3_dbm": "dBm", "iip3_lower_dbm": "dBm", "iip3_upper_dbm": "dBm",
                "oip3_dbm": "dBm", "im3_slope": "", "fundamental_slope": "", "gain_db": "dB",
                "tone_min_dbm": "dBm", "tone_max_dbm": "dBm"},
    "compression": {"p1db_dbm": "dBm", "op1db_dbm": "dBm", "gain_db": "dB",
                    "gain_max_db": "dB", "tone_max_dbm": "dBm"},
}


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


def read_run(folder, name, index):
    path = folder / f"{name}_{index}.txt"
    columns = measure.read_table(path, "time")
    return path, [measure.real_column(columns, column, path) for column in ("time", "vout", "vsrc")]


def line_slope(x, y):
    require(len(x) >= 2 and np.ptp(x) > 0, "levels do not spread, no slope")
    return float(np.polyfit(x, y, 1)[0])


def twotone_levels(folder):
    settings, runs = read_settings(folder, "twotone", ("first", "second", "t0", "window", "runs"))
    require(runs >= 3, f"{runs} two-tone levels, need 3")
    first, second = settings["first"], settings["second"]
    require(first != second, "the two tones share one frequency")
    lower, upper = 2 * first - second, 2 * second - first
    basis = products(first, second)
    t0, t1 = settings["t0"], settings["t0"] + settings["window"]
    levels = []
    for index in range(1, runs + 1):
        path, (t, vout, vsrc) = read_run(folder, "twotone", index)
        with located(path):
            source = multitone_phasors(t, vsrc, t0, t1, basis, [first, second])
            out = multitone_phasors(t, vout, t0, t1, basis, [first, second, lower, upper])
            levels.append({
                "in_first": available_dbm(source[first]), "in_second": available_dbm(source[second]),
                "out_first": dbm(out[first], Z0), "out_second": dbm(out[second], Z0),
                "out_lower": dbm(out[lower], Z0), "out_upper": dbm(out[upper], Z0),
            })
    return levels


def intercept(levels, near, far, product):
    # the product 2 near - far grows as near^2 far, so its input is (2 near + far)/3 on the 3:1 line;
    # each level's intercept sits on the 1:1 line of the near tone and the 3:1 line through the product
    drive = np.array([(2 * level[f"in_{near}"] + level[f"in_{far}"]) / 3 for level in levels])
    gain = np.array([level[f"out_{near}"] - level[f"in_{near}"] for level in levels])
    output = np.array([level[f"out_{product}"] for level in levels])
    slope = line_slope(drive, output)
    fundamental = line_slope(np.array([level[f"in_{near}"] for level in levels]),
                             np.array([level[f"out_{near}"] for level in levels]))
    require(abs(slope - 3) <= SLOPE_TOLERANCE,
            f"the {product} third-order product rises {slope:.3g} dB/dB over the levels, not 3")
    return float(np.mean(1.5 * drive - 0.5 * (output - gain))), slope, fundamental


def twotone_figures(levels):
    lower, lower_slope, lower_fundamental = intercept(levels, "first", "second", "lower")
    upper, upper_slope, upper_fundamental = intercept(levels, "second", "first", "upper")
    worst = measure.worst([lower, upper], "min")
    slope, fundamental = (lower_slope, lower_fundamental) if worst == lower else (upper_slope, upper_fundamental)
    # the gain of the two tones at the lowest level
    gain = float(np.mean([levels[0][f"out_{tone}"] - levels[0][f"in_{tone}"] for tone in ("first", "second")]))
    tones = [level[f"in_{tone}"] for level in levels for tone in ("first", "second")]
    return [
        ("iip3_dbm", worst),
        ("iip3_lower_dbm", lower),
        ("iip3_upper_dbm", upper),
        ("oip3_dbm", worst + gain),
        ("im3_slope", slope),
        ("fundamental_slope", fundamental),
        ("gain_db", gain),
        ("tone_min_dbm", min(tones)),
        ("tone_max_dbm", max(tones)),
    ]


def compression_levels(folder):
    settings, runs = read_settings(folder, "compression", ("frequency", "t0", "periods", "runs"))
    require(runs >= 3, f"{runs} compression levels, need 3")
    frequency, t0 = settings["frequency"], settings["t0"]
    t1 = t0 + settings["periods"] / frequency
    levels = []
    for index in range(1, runs + 1):
        path, (t, vout, vsrc) = read_run(folder, "compression", index)
        with located(path):
            out = measure.tone_phasor(t, vout, t0, t1, frequency)
            source = measure.tone_phasor(t, vsrc, t0, t1, frequency)
            levels.append((available_dbm(source), measure.transducer_gain_db(out, source)))
    return levels


def compression_figures(levels):
    tones = np.array([tone for tone, _ in levels])
    gains = np.array([gain for _, gain in levels])
    require(np.all(np.diff(tones) > 0), "compression levels do not rise")
    require(abs(gains[1] - gains[0]) <= SMALL_SIGNAL_DB,
            f"gain moves {gains[1] - gains[0]:.3g} dB between the two lowest levels, which are not small-signal")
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


def analyse(kind, folder):
    folder = Path(folder)
    if kind == "twotone":
        figures = twotone_figures(twotone_levels(folder))
    else:
        figures = compression_figures(compression_levels(folder))
    for name, value in figures:
        require(math.isfinite(value), f"{name} is {value}")
    return figures


def simulate(kind):
    folder = resistance.environment_path("SIGNOFF_DIR")
    header = resistance.environment_path("SIGNOFF_HEADER")
    netlist = resistance.environment_path("SIGNOFF_NETLIST")
    (folder / FIGURES_FILE).unlink(missing_ok=True)
    cells, fingers, gate_ohm, source_ohm = resistance.calculated_cells(folder, netlist)
    resistance.run_deck(ROOT / DECKS[kind], folder, header, cells)
    figures = analyse(kind, folder)
    print(f"{kind}: extraction plus calculated resistance of m1 "
          f"({fingers} devices, gate {gate_ohm:.3g} ohm, source {source_ohm:.3g} ohm)", file=sys.stderr)
    figures += [("rgate_calc_ohm", gate_ohm), ("rsource_calc_ohm", source_ohm),
                ("bench_cpu_s", resistance.cpu_seconds())]
    lines = [f"{name} = {value:.9g}" for name, value in figures]
    (folder / FIGURES_FILE).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def summary(run, out):
    # one row for each figure of each corner's run, for the datasheet
    run, out = Path(run), Path(out)
    rows = []
    corners = {}
    for bench in UNITS:
        bench_folder = run / "spec" / bench
        require(bench_folder.is_dir(), f"{bench_folder}: missing, the {bench} bench did not run")
        corners[bench] = sorted(path.name for path in bench_folder.iterdir() if path.is_dir())
        require(corners[bench], f"{bench_folder}: no corner ran")
    require(corners["twotone"] == corners["compression"],
            f"corners differ between benches: {corners['twotone']} against {corners['compression']}")
    for corner in corners["twotone"]:
        for bench, units in UNITS.items():
            folder = run / "spec" / bench / corner
            values = measure.read_values(folder / FIGURES_FILE)
            for figure, unit in units.items():
                require(figure in values, f"{folder / FIGURES_FILE}: no '{figure}'")
                rows.append([corner, bench, figure, f"{values[figure]:.6g}", unit, NETLIST_LABEL, str(folder)])
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "bench", "figure", "value", "unit", "netlist", "run"])
        writer.writerows(rows)
    return rows


def parse(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m bowvane.linearity",
        description="two-tone IIP3 and 1 dB compression of the whole circuit on $SIGNOFF_NETLIST with m1's "
                    "calculated gate and source resistance, or the table of a finished run")
    kinds = parser.add_subparsers(dest="kind", required=True)
    kinds.add_parser("twotone")
    kinds.add_parser("compression")
    table = kinds.add_parser("summary")
    table.add_argument("run", help="the --out folder of signoff sim")
    table.add_argument("out", help="the csv to write")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        if options.kind == "summary":
            rows = summary(options.run, options.out)
            print(f"{options.out}: {len(rows)} figures")
        else:
            simulate(options.kind)
    except MeasureError as error:
        print(f"bowvane.linearity {options.kind}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
