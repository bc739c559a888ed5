import math
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
CENTER_FREQUENCY = 2.44e9
BAND = (2.40e9, 2.48e9)
SPAN = (0.1e9, 20e9)
Z0 = 50.0
RELATIVE_TOLERANCE = 1e-9


class MeasureError(Exception):
    pass


def require(condition, message):
    if not condition:
        raise MeasureError(message)


def read_text(path):
    path = Path(path)
    require(path.is_file(), f"{path}: missing file")
    text = path.read_text(errors="replace")
    require(text.strip(), f"{path}: empty file")
    return text


def parse_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: '{token}' is not a number") from None
    require(math.isfinite(value), f"{where}: value is {token}")
    return value


def read_table(path, scale=None):
    lines = read_text(path).splitlines()
    names = lines[0].split()
    try:
        [float(name) for name in names]
        numeric_header = True
    except ValueError:
        numeric_header = False
    require(not numeric_header, f"{path}: first line is not a header of vector names (set wr_vecnames)")
    if scale is not None:
        require(names[0] == scale, f"{path}: first column is '{names[0]}', expected scale '{scale}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        require(len(tokens) == len(names),
                f"{path}:{number}: {len(tokens)} values, header names {len(names)}")
        rows.append([parse_number(token, f"{path}:{number}") for token in tokens])
    require(rows, f"{path}: header but no data rows")
    data = np.array(rows)
    return columns_by_name(path, names, data)


def columns_by_name(path, names, data):
    # complex vectors come out of wrdata as two columns (real, imaginary) under one name
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        require(name not in columns,
                f"{path}: vector '{name}' appears twice (a repeated scale means wr_singlescale is not set)")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def real_column(columns, name, path):
    require(name in columns, f"{path}: no column '{name}' (has {', '.join(columns)})")
    column = columns[name]
    require(not np.iscomplexobj(column), f"{path}: column '{name}' is complex, expected real")
    return column


def read_values(path):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        require(equals and name and len(name.split()) == 1,
                f"{path}:{number}: expected 'name = value', got '{line.strip()}'")
        require(name not in values, f"{path}:{number}: '{name}' given twice")
        values[name] = parse_number(value.strip(), f"{path}:{number}")
    return values


def read_network(path):
    path = Path(path)
    read_text(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None
    require(network.nports == 2, f"{path}: {network.nports} ports, expected 2")
    require(len(network.f) > 0, f"{path}: no frequency points")
    require(np.all(np.isfinite(network.s)), f"{path}: S-parameters hold NaN or inf")
    require(np.all(np.diff(network.f) > 0), f"{path}: frequencies not strictly increasing")
    require(np.allclose(network.z0, Z0), f"{path}: reference impedance is not {Z0:g} ohm")
    return network


def db20(value):
    return 20.0 * np.log10(np.abs(value))


def db10(value):
    return 10.0 * np.log10(value)


def covers(frequencies, start, stop):
    return frequencies[0] <= start * (1 + RELATIVE_TOLERANCE) and frequencies[-1] >= stop * (1 - RELATIVE_TOLERANCE)


def value_at(frequencies, values, frequency):
    require(covers(frequencies, frequency, frequency),
            f"{frequency:g} Hz lies outside the sweep {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return float(np.interp(frequency, frequencies, values))


def s21_db(network, frequency=CENTER_FREQUENCY):
    return value_at(network.f, db20(network.s[:, 1, 0]), frequency)


def s12_db(network, frequency=CENTER_FREQUENCY):
    return value_at(network.f, db20(network.s[:, 0, 1]), frequency)


def band_max_db(network, row, column, band=BAND, min_points=2):
    start, stop = band
    frequencies = network.f
    values = db20(network.s[:, row, column])
    require(covers(frequencies, start, stop),
            f"sweep {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover {start:g} to {stop:g} Hz")
    inside = (frequencies >= start * (1 - RELATIVE_TOLERANCE)) & (frequencies <= stop * (1 + RELATIVE_TOLERANCE))
    require(np.count_nonzero(inside) >= min_points,
            f"{np.count_nonzero(inside)} points in {start:g} to {stop:g} Hz, need {min_points}")
    edges = [value_at(frequencies, values, start), value_at(frequencies, values, stop)]
    return float(max(values[inside].max(), *edges))


def s11_max_db(network, band=BAND):
    return band_max_db(network, 0, 0, band)


def s22_max_db(network, band=BAND):
    return band_max_db(network, 1, 1, band)


def mu(network):
    s11, s12, s21, s22 = network.s[:, 0, 0], network.s[:, 0, 1], network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mu_min(network, span=SPAN):
    start, stop = span
    frequencies = network.f
    require(covers(frequencies, start, stop),
            f"sweep {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover {start:g} to {stop:g} Hz")
    inside = (frequencies >= start * (1 - RELATIVE_TOLERANCE)) & (frequencies <= stop * (1 + RELATIVE_TOLERANCE))
    return float(mu(network)[inside].min())


def noise_factor(inoise, rs):
    # inoise is the amplifier's own noise referred to a noiseless source
    inoise = np.asarray(inoise)
    require(np.all(inoise > 0), "input noise density not positive: the source must be noiseless, the circuit not")
    return 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * np.asarray(rs))


def noise_figure_db(frequencies, inoise, rs=Z0, frequency=CENTER_FREQUENCY):
    require(rs > 0, f"source resistance {rs:g} ohm is not positive")
    require(np.all(np.diff(frequencies) > 0), "noise frequencies not strictly increasing")
    factor = noise_factor(value_at(frequencies, np.asarray(inoise) ** 2, frequency) ** 0.5, rs)
    return float(db10(factor))


def lane_fit(rs, xs, factor, tolerance=1e-3):
    rs, xs, factor = (np.asarray(value, dtype=float) for value in (rs, xs, factor))
    require(np.all(rs > 0), "source resistance not positive")
    distinct = {(round(r, 9), round(x, 9)) for r, x in zip(rs, xs)}
    require(len(distinct) >= 4, f"{len(distinct)} distinct source impedances, need 4")
    admittance = 1 / (rs + 1j * xs)
    gs, bs = admittance.real, admittance.imag
    design = np.column_stack([np.ones_like(gs), gs + bs ** 2 / gs, 1 / gs, bs / gs])
    scale = np.linalg.norm(design, axis=0)
    require(np.all(scale > 0) and np.linalg.cond(design / scale) < 1e8, "noise parameter fit is ill-conditioned")
    (a, b, c, d), *_ = np.linalg.lstsq(design, factor, rcond=None)
    discriminant = 4 * b * c - d ** 2
    require(b > 0 and discriminant > 0, f"noise parameters unphysical (B = {b:.4g}, 4BC - D^2 = {discriminant:.4g})")
    residual = np.max(np.abs(design @ [a, b, c, d] - factor) / factor)
    require(residual < tolerance, f"noise parameter fit residual {residual:.3g} exceeds {tolerance:g}")
    fmin = a + math.sqrt(discriminant)
    require(fmin >= 1 - 1e-6, f"fitted Fmin {fmin:.6g} is below 1")
    bopt = -d / (2 * b)
    gopt = math.sqrt(discriminant) / (2 * b)
    return {"fmin": fmin, "rn": b, "zopt": 1 / complex(gopt, bopt), "residual": residual}


def worst(values, sense="max"):
    values = [float(value) for value in values]
    require(values, "no values to pick from")
    require(all(math.isfinite(value) for value in values), f"non-finite value among {values}")
    require(sense in ("max", "min"), f"sense '{sense}' is neither 'max' nor 'min'")
    return max(values) if sense == "max" else min(values)


def crossing_time(t, x, level, index):
    return t[index] + (t[index + 1] - t[index]) * (x[index] - level) / (x[index] - x[index + 1])


def wake_start(t, pd):
    high = pd.max()
    require(high > 0, "pd never goes high")
    level = high / 2
    falling = np.nonzero((pd[:-1] >= level) & (pd[1:] < level))[0]
    require(falling.size > 0, "pd has no falling edge")
    return float(crossing_time(t, pd, level, falling[-1]))


def final_window(t, fraction=0.02):
    return t >= t[-1] - fraction * (t[-1] - t[0])


def final_value(t, x, fraction=0.02):
    window = final_window(t, fraction)
    require(np.count_nonzero(window) >= 2, "fewer than 2 samples in the final window")
    duration = t[window][-1] - t[window][0]
    require(duration > 0, "final window has no duration")
    return float(np.trapezoid(x[window], t[window]) / duration)


def settle_instant(t, x, start, band=0.02, fraction=0.02):
    final = final_value(t, x, fraction)
    require(final != 0, "final value is zero, a relative band has no width")
    excess = np.abs(x - final) - band * abs(final)
    require(not np.any(excess[final_window(t, fraction)] > 0),
            f"still outside +-{band:.0%} of the final value {final:.6g} in the final window")
    outside = np.nonzero((t >= start) & (excess > 0))[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    return max(start, float(crossing_time(t, excess, 0.0, last)))


def settling_time(t, idd, g1, pd, band=0.02, fraction=0.02):
    require(t.size >= 3 and np.all(np.diff(t) >= 0), "time not increasing")
    start = wake_start(t, pd)
    instants = [settle_instant(t, signal, start, band, fraction) for signal in (idd, g1)]
    return worst(instants, "max") - start


def check_window(t, t0, t1, frequency=CENTER_FREQUENCY, steps_per_period=4):
    periods = (t1 - t0) * frequency
    require(t1 > t0, f"window {t0:g} to {t1:g} s is empty")
    require(round(periods) >= 1 and abs(periods - round(periods)) < 1e-3,
            f"window holds {periods:.6f} periods of {frequency:g} Hz, not a whole number")
    require(np.all(np.diff(t) >= 0), "time not increasing")
    require(t[0] <= t0 and t1 <= t[-1], f"window {t0:g} to {t1:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    inside = np.nonzero((t >= t0) & (t <= t1))[0]
    steps = np.diff(t[max(inside[0] - 1, 0):inside[-1] + 2]) if inside.size else np.array([t1 - t0])
    limit = 1 / (frequency * steps_per_period)
    require(steps.max() <= limit * (1 + 1e-6),
            f"time step {steps.max():.3g} s in the window exceeds {limit:.3g} s (1/{steps_per_period} period)")
    return inside


def tone_phasor(t, x, t0, t1, frequency=CENTER_FREQUENCY, harmonics=3):
    # least squares on the simulator's own time points: no resampling, so no step limit
    inside = check_window(t, t0, t1, frequency)
    time, value = t[inside], x[inside]
    phase = 2 * np.pi * frequency * time
    basis = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        basis += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.array(basis).T
    weight = np.sqrt(np.gradient(time))
    require(len(time) > 4 * basis.shape[1], f"{len(time)} points in the window are too few for the fit")
    fit, *_ = np.linalg.lstsq(basis * weight[:, None], value * weight, rcond=None)
    return complex(fit[1] - 1j * fit[2])


def peak(t, x, t0, t1):
    inside = (t >= t0) & (t <= t1)
    edges = np.interp([t0, t1], t, x)
    return float(max(x[inside].max(initial=-np.inf), *edges))


def transducer_gain_db(vout, vsrc):
    require(abs(vsrc) > 0, "source tone amplitude is zero")
    return float(db20(2 * abs(vout) / abs(vsrc)))


def available_power_dbm(vsrc, rs=Z0):
    require(abs(vsrc) > 0, "source tone amplitude is zero")
    return float(db10(abs(vsrc) ** 2 / (8 * rs) / 1e-3))
