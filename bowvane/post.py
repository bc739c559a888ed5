import argparse
import contextlib
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from bowvane import measure
from bowvane.measure import MeasureError, require


# gain-stage headroom, then the reference's tracking
OPERATING_POINT = ("vd2", "vds5", "vrb_mv", "vds_unit", "vds_k", "vpg", "idd_ma")
LOW_GAIN_POINT = ("idd_ma", "vg1")

# s21 beside the band, for the datasheet
BESIDE_BAND = (("s21_0g9_db", 0.9e9), ("s21_1g8_db", 1.8e9), ("s21_5g5_db", 5.5e9))


@contextlib.contextmanager
def located(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def sparameters(folder, operating_names):
    network = measure.read_network(folder / "sp.s2p")
    operating = measure.read_values(folder / "op.txt")
    for name in operating_names:
        require(name in operating, f"{folder / 'op.txt'}: no '{name}'")
    with located(folder / "sp.s2p"):
        figures = [
            ("s21_db", measure.s21_db(network)),
            ("s11_max_db", measure.s11_max_db(network)),
            ("s22_max_db", measure.s22_max_db(network)),
            ("s12_db", measure.s12_db(network)),
            ("mu_min", measure.mu_min(network)),
        ]
        figures += [(name, measure.s21_db(network, frequency)) for name, frequency in BESIDE_BAND]
    return figures + [(name, operating[name]) for name in operating_names]


def post_sp(folder, options):
    return sparameters(folder, OPERATING_POINT)


def post_sp_low(folder, options):
    return sparameters(folder, LOW_GAIN_POINT)


def post_noise(folder, options):
    path = folder / "noise.txt"
    columns = measure.read_table(path, "frequency")
    frequencies = measure.real_column(columns, "frequency", path)
    inoise = measure.real_column(columns, "inoise_spectrum", path)
    with located(path):
        return [("nf_db", measure.noise_figure_db(frequencies, inoise, options.rs))]


def post_nfmin(folder, options):
    path = folder / "nfmin.txt"
    columns = measure.read_table(path)
    rs, xs, inoise = (measure.real_column(columns, name, path) for name in ("rs", "xs", "inoise"))
    require(math.isclose(rs[0], 50.0, rel_tol=1e-9) and abs(xs[0]) < 1e-9,
            f"{path}: first row is {rs[0]:g} + j{xs[0]:g} ohm, expected 50 + j0")
    factor = measure.noise_factor(inoise, rs)
    with located(path):
        fit = measure.lane_fit(rs, xs, factor)
    nf_db = float(measure.db10(factor[0]))
    nfmin_db = float(measure.db10(fit["fmin"]))
    return [
        ("nf_db", nf_db),
        ("nfmin_db", nfmin_db),
        ("nf_gap_db", nf_db - nfmin_db),
        ("rn_ohm", fit["rn"]),
        ("zopt_re", fit["zopt"].real),
        ("zopt_im", fit["zopt"].imag),
    ]


def post_wake(folder, options):
    figures = []
    for number in (1, 2, 3):
        path = folder / f"wake_{number}.txt"
        columns = measure.read_table(path, "time")
        t, idd, g1, pd = (measure.real_column(columns, name, path) for name in ("time", "idd", "g1", "pd"))
        with located(path):
            seconds = measure.settling_time(t, idd, g1, pd)
        figures.append((f"wake_{number}_us", seconds * 1e6))
    figures.append(("wake_us", measure.worst([value for _, value in figures], "max")))
    return figures


def post_gain_step(folder, options):
    # into low gain from gs rising, up to the last sample before gs starts to fall, then back
    # to high gain from gs falling; each settles within 2% of its own final value
    path = folder / "gain_step.txt"
    columns = measure.read_table(path, "time")
    t, idd, g1, gs = (measure.real_column(columns, name, path) for name in ("time", "idd", "g1", "gs"))
    with located(path):
        falling = measure.wake_start(t, gs)
        # the window into low gain ends where gs leaves its level, ahead of the kit inverter's
        # overshoot at the falling edge, which kicks the supply current of a quiet corner by 2%
        high = gs[(t < falling) & (gs >= 0.98 * gs.max())]
        require(high.size > 0, "gs is never high before it falls")
        level = float(np.median(high))
        steady = np.nonzero((t < falling) & (np.abs(gs - level) <= 1e-3 * level))[0]
        require(steady.size > 0, "gs never holds its level before it falls")
        before = t <= t[steady[-1]]
        into_low = measure.settling_time(t[before], idd[before], g1[before], gs.max() - gs[before])
        into_high = measure.settling_time(t, idd, g1, gs)
        figures = [("gain_step_low_us", into_low * 1e6), ("gain_step_high_us", into_high * 1e6)]
        figures.append(("gain_step_us", measure.worst([into_low * 1e6, into_high * 1e6], "max")))
    return figures


def post_function(folder, options):
    path = folder / "function.txt"
    columns = measure.read_table(path, "time")
    t, vout, vsrc, vds1 = (measure.real_column(columns, name, path) for name in ("time", "vout", "vsrc", "vds1"))
    with located(path):
        out = measure.tone_phasor(t, vout, options.t0, options.t1)
        source = measure.tone_phasor(t, vsrc, options.t0, options.t1)
        return [
            ("gain_db", measure.transducer_gain_db(out, source)),
            ("vds1_peak", measure.peak(t, vds1, options.t0, options.t1)),
            ("tone_dbm", measure.available_power_dbm(source)),
        ]


def post_startup(folder, options):
    path = folder / "startup.txt"
    with located(path):
        values = measure.read_values(path)
    require("iref_ratio" in values, f"{path}: no iref_ratio")
    return [("iref_ratio", values["iref_ratio"])]


POSTS = {"sp": post_sp, "sp_low": post_sp_low, "noise": post_noise, "nfmin": post_nfmin, "wake": post_wake, "gain_step": post_gain_step, "function": post_function,
         "startup": post_startup}


def add_kinds(parser):
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind in POSTS:
        sub = kinds.add_parser(kind)
        if kind == "noise":
            sub.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
        if kind == "function":
            sub.add_argument("--t0", type=float, required=True, help="window start, s")
            sub.add_argument("--t1", type=float, required=True, help="window end, s")


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m bowvane.post",
                                     description="reads a bench's output in $SIGNOFF_DIR and prints 'name = number'")
    add_kinds(parser)
    return parser.parse_args(arguments)


def run(options):
    folder = os.environ.get("SIGNOFF_DIR")
    require(folder, "SIGNOFF_DIR is not set")
    folder = Path(folder)
    require(folder.is_dir(), f"SIGNOFF_DIR {folder} is not a folder")
    figures = POSTS[options.kind](folder, options)
    for name, value in figures:
        require(math.isfinite(value), f"{name} is {value}")
    return figures


def main(arguments=None):
    options = parse(arguments)
    try:
        figures = run(options)
    except MeasureError as error:
        print(f"bowvane.post {options.kind}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    print(f"post_cpu_s = {time.process_time():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
