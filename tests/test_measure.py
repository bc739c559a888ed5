import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bowvane import measure
from bowvane.measure import BOLTZMANN, T0, MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(kind, folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "bowvane.post", kind, *options], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    return result


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    assert "post_cpu_s" in figures
    return figures


def write_table(path, names, *columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture(scope="module")
def pad_run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("pad")
    result = subprocess.run([ngspice, "-b", str(CASES / "pad6db.cir")], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_pad_noise_figure_is_its_loss(pad_run):
    columns = measure.read_table(pad_run / "noise.txt", "frequency")
    nf = measure.noise_figure_db(columns["frequency"], columns["inoise_spectrum"], 50.0)
    assert nf == pytest.approx(6.0, abs=0.05)
    assert figures_of(run_post("noise", pad_run))["nf_db"] == pytest.approx(6.0, abs=0.05)


def test_pad_loss_and_stability(pad_run):
    network = measure.read_network(pad_run / "sp.s2p")
    assert measure.s21_db(network) == pytest.approx(-6.0, abs=0.05)
    assert measure.mu_min(network) == pytest.approx(10 ** 0.6, rel=1e-3)


def test_noise_figure_source_resistance():
    frequencies = np.array([2.4e9, 2.5e9])
    # the amplifier's own noise equal to that of a 200 ohm source at 290 K
    inoise = np.full(2, math.sqrt(4 * BOLTZMANN * T0 * 200.0))
    assert measure.noise_figure_db(frequencies, inoise, 200.0) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert measure.noise_figure_db(frequencies, inoise, 100.0) == pytest.approx(10 * math.log10(3), abs=1e-6)
    with pytest.raises(MeasureError, match="not positive"):
        measure.noise_figure_db(frequencies, np.zeros(2), 200.0)


def test_asymmetric_two_port_and_its_flip():
    network = measure.read_network(CASES / "asymmetric.s2p")
    assert measure.s21_db(network) == pytest.approx(12.0, abs=1e-9)
    assert measure.s11_max_db(network) == pytest.approx(-20.0, abs=1e-9)
    assert measure.s22_max_db(network) == pytest.approx(-6.0, abs=1e-9)
    assert measure.mu_min(network) == pytest.approx(1.1245918, rel=1e-6)
    flipped = network.flipped()
    assert measure.s21_db(flipped) == pytest.approx(-30.0, abs=1e-9)
    assert measure.s11_max_db(flipped) == pytest.approx(-6.0, abs=1e-9)
    assert measure.s22_max_db(flipped) == pytest.approx(-20.0, abs=1e-9)
    assert measure.mu_min(flipped) == pytest.approx(1.2053150, rel=1e-6)


OPERATING_POINT = ("vd2 = 1.23\nvds5 = 6.5e-01\nvrb_mv = 77.4\nvds_unit = 0.31\nvds_k = 0.29\n"
                   "vpg = 0.68\nidd_ma = 6.5\n")


def test_sp_post(tmp_path):
    shutil.copy(CASES / "asymmetric.s2p", tmp_path / "sp.s2p")
    (tmp_path / "op.txt").write_text(OPERATING_POINT)
    figures = figures_of(run_post("sp", tmp_path))
    assert figures["s21_db"] == pytest.approx(12.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(-6.0, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(1.1245918, rel=1e-6)
    assert (figures["vd2"], figures["vds5"]) == (1.23, 0.65)
    assert (figures["vrb_mv"], figures["vds_unit"], figures["idd_ma"]) == (77.4, 0.31, 6.5)
    (tmp_path / "op.txt").write_text(OPERATING_POINT.replace("vds5 = 6.5e-01\n", ""))
    result = run_post("sp", tmp_path)
    assert result.returncode != 0 and "vds5" in result.stderr


def test_sp_needs_points_in_band(tmp_path):
    lines = (CASES / "asymmetric.s2p").read_text().splitlines()
    sparse = [line for line in lines if not line.startswith(("2.4", "2.42", "2.46", "2.48"))]
    (tmp_path / "sparse.s2p").write_text("\n".join(sparse) + "\n")
    network = measure.read_network(tmp_path / "sparse.s2p")
    with pytest.raises(MeasureError, match="points in"):
        measure.s11_max_db(network)


def test_garbled_touchstone_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a readable Touchstone"):
        measure.read_network(CASES / "garbled.s2p")
    shutil.copy(CASES / "garbled.s2p", tmp_path / "sp.s2p")
    (tmp_path / "op.txt").write_text(OPERATING_POINT)
    result = run_post("sp", tmp_path)
    assert result.returncode != 0
    assert "not a readable Touchstone" in result.stderr and result.stdout == ""


def test_empty_noise_output_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_table(tmp_path / "noise.txt", "frequency")
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("text, message", [
    (None, "missing file"),
    (" frequency inoise_spectrum onoise_spectrum\n", "no data rows"),
    (" frequency onoise_spectrum\n 2.44e9 1e-9\n", "no column 'inoise_spectrum'"),
    (" frequency inoise_spectrum\n 2.44e9 nan\n", "value is nan"),
    (" frequency inoise_spectrum\n 2.40e9 1e-9\n 2.44e9\n", "1 values"),
    (" 2.40e9 1e-9\n 2.44e9 1e-9\n", "header"),
    (" time inoise_spectrum\n 2.40e9 1e-9\n", "expected scale 'frequency'"),
    (" frequency inoise_spectrum\n 2.30e9 1e-9\n 2.40e9 1e-9\n", "outside the sweep"),
    (" frequency inoise_spectrum frequency onoise_spectrum\n 2.44e9 1e-9 2.44e9 1e-10\n", "wr_singlescale"),
    (" frequency inoise_spectrum inoise_spectrum\n 2.44e9 1e-9 0\n", "complex"),
])
def test_bad_noise_output_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "noise.txt").write_text(text)
    result = run_post("noise", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


def test_worst_pick():
    assert measure.worst([0.3, 0.7, 0.5], "max") == 0.7
    assert measure.worst([0.7, 0.3, 0.5], "max") == 0.7
    assert measure.worst([0.3, 0.7, 0.5], "min") == 0.3
    assert measure.worst([0.7, 0.5, 0.3], "min") == 0.3
    for values in ([], [0.1, float("nan")]):
        with pytest.raises(MeasureError):
            measure.worst(values, "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0], "largest")


def wake_record(tau_idd, tau_g1, edges=((50e-9, 0.0),), stop=4e-6):
    generator = np.random.default_rng(7)
    t = np.sort(np.concatenate([np.linspace(0, stop, 4001), generator.uniform(0, stop, 3000)]))
    times, levels = [0.0], [1.8]
    for time, level in edges:
        times += [time - 0.5e-9, time + 0.5e-9]
        levels += [levels[-1], level]
    pd = np.interp(t, times, levels)
    awake = np.clip(t - edges[-1][0], 0, None)
    idd = 5e-3 * (1 - np.exp(-awake / tau_idd))
    g1 = 0.55 * (1 - np.exp(-awake / tau_g1))
    return t, idd, g1, pd


def test_wake_exponential():
    tau = 100e-9
    t, idd, g1, pd = wake_record(tau, tau)
    assert measure.settling_time(t, idd, g1, pd) == pytest.approx(tau * math.log(50), rel=0.01)


def test_wake_late_g1_and_late_idd():
    t, idd, g1, pd = wake_record(100e-9, 300e-9)
    assert measure.settling_time(t, idd, g1, pd) == pytest.approx(300e-9 * math.log(50), rel=0.01)
    t, idd, g1, pd = wake_record(300e-9, 100e-9)
    assert measure.settling_time(t, idd, g1, pd) == pytest.approx(300e-9 * math.log(50), rel=0.01)


def test_wake_starts_at_last_falling_edge():
    tau = 100e-9
    t, idd, g1, pd = wake_record(tau, tau, edges=((30e-9, 0.0), (100e-9, 1.8), (150e-9, 0.0)))
    assert measure.wake_start(t, pd) == pytest.approx(150e-9, abs=1e-11)
    assert measure.settling_time(t, idd, g1, pd) == pytest.approx(tau * math.log(50), rel=0.01)


def test_wake_failures():
    t, idd, g1, pd = wake_record(100e-9, 100e-9)
    with pytest.raises(MeasureError, match="no falling edge"):
        measure.settling_time(t, idd, g1, np.where(t > 50e-9, 1.8, 0.0))
    with pytest.raises(MeasureError, match="final window"):
        measure.settling_time(t, idd, 0.55 * (1 + 0.05 * np.sin(2 * np.pi * t / 20e-9)), pd)


def test_wake_post(tmp_path):
    for number, tau in ((1, 100e-9), (2, 150e-9), (3, 120e-9)):
        t, idd, g1, pd = wake_record(tau, tau)
        write_table(tmp_path / f"wake_{number}.txt", ["time", "idd", "g1", "pd"], t, idd, g1, pd)
    figures = figures_of(run_post("wake", tmp_path))
    assert figures["wake_1_us"] == pytest.approx(0.1 * math.log(50), rel=0.01)
    assert figures["wake_2_us"] == pytest.approx(0.15 * math.log(50), rel=0.01)
    assert figures["wake_us"] == figures["wake_2_us"]
    (tmp_path / "wake_3.txt").unlink()
    result = run_post("wake", tmp_path)
    assert result.returncode != 0 and "wake_3.txt: missing file" in result.stderr


def gain_step_record(tau_low, tau_high, rise=1.5e-6, fall=3.0e-6, stop=4.5e-6, extra=()):
    generator = np.random.default_rng(11)
    t = np.sort(np.concatenate([np.linspace(0, stop, 4501), generator.uniform(0, stop, 3000), extra]))
    gs = np.interp(t, [0, rise - 0.5e-9, rise + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9, stop],
                   [0, 0, 1.8, 1.8, 0, 0])
    low = np.clip(t - rise, 0, None)
    high = np.clip(t - fall, 0, None)
    idd = np.where(t < fall, 0.4e-3 + 6e-3 * np.exp(-low / tau_low), 6.4e-3 - 6e-3 * np.exp(-high / tau_high))
    g1 = np.where(t < fall, 0.01 + 0.74 * np.exp(-low / tau_low), 0.75 - 0.74 * np.exp(-high / tau_high))
    return t, idd, g1, gs


def test_gain_step_post(tmp_path):
    # g1 falls to 10 mV, so into low gain needs ln(0.74 / 0.0002) time constants
    t, idd, g1, gs = gain_step_record(60e-9, 100e-9)
    write_table(tmp_path / "gain_step.txt", ["time", "idd", "g1", "gs"], t, idd, g1, gs)
    figures = figures_of(run_post("gain_step", tmp_path))
    assert figures["gain_step_low_us"] == pytest.approx(0.06 * math.log(0.74 / 0.0002), rel=0.01)
    assert figures["gain_step_high_us"] == pytest.approx(0.1 * math.log(0.74 / 0.015), rel=0.01)
    assert figures["gain_step_us"] == figures["gain_step_low_us"]
    t, idd, g1, gs = gain_step_record(20e-9, 150e-9)
    write_table(tmp_path / "gain_step.txt", ["time", "idd", "g1", "gs"], t, idd, g1, gs)
    figures = figures_of(run_post("gain_step", tmp_path))
    assert figures["gain_step_us"] == figures["gain_step_high_us"]
    assert figures["gain_step_high_us"] == pytest.approx(0.15 * math.log(0.74 / 0.015), rel=0.01)
    write_table(tmp_path / "gain_step.txt", ["time", "idd", "g1", "gs"], t, idd, g1, np.zeros_like(t))
    result = run_post("gain_step", tmp_path)
    assert result.returncode != 0 and "gain_step.txt" in result.stderr


def test_gain_step_window_ends_before_the_falling_edge(tmp_path):
    # the inverter lifts gs 0.4% over its level just ahead of the edge while the supply current
    # already climbs 3%; that edge belongs to the way back into high gain
    kick = np.linspace(3.0e-6 - 1.1e-9, 3.0e-6 - 0.5e-9, 13)
    t, idd, g1, gs = gain_step_record(60e-9, 100e-9, extra=kick)
    bump = (t >= kick[0]) & (t <= kick[-1])
    gs[bump] *= 1.004
    idd[bump] *= 1 + 0.03 * (t[bump] - kick[0]) / (kick[-1] - kick[0])
    write_table(tmp_path / "gain_step.txt", ["time", "idd", "g1", "gs"], t, idd, g1, gs)
    figures = figures_of(run_post("gain_step", tmp_path))
    assert figures["gain_step_low_us"] == pytest.approx(0.06 * math.log(0.74 / 0.0002), rel=0.01)
    assert figures["gain_step_high_us"] == pytest.approx(0.1 * math.log(0.74 / 0.015), rel=0.01)


def tone_record(frequency=2.44e9, stop=25e-9):
    generator = np.random.default_rng(3)
    period = 1 / frequency
    steps = generator.uniform(period / 80, period / 40, int(stop / period * 80))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= stop]
    phase = 2 * np.pi * frequency * t
    vsrc = 0.2 * np.sin(phase + 0.3)
    vout = 0.5 + 0.37 * np.cos(phase - 1.1) + 0.1 * np.cos(2 * phase)
    vds1 = 1.1 + 0.4 * np.sin(phase) + np.where(t < 5e-9, 0.5, 0.0)
    return t, vout, vsrc, vds1


def test_tone_amplitude_on_uneven_grid():
    t, vout, vsrc, vds1 = tone_record()
    t0, t1 = 8e-9, 8e-9 + 30 / 2.44e9
    assert abs(measure.tone_phasor(t, vout, t0, t1)) == pytest.approx(0.37, rel=2e-3)
    assert abs(measure.tone_phasor(t, vsrc, t0, t1)) == pytest.approx(0.2, rel=2e-3)
    assert measure.peak(t, vds1, t0, t1) == pytest.approx(1.5, abs=2e-3)
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone_phasor(t, vout, t0, t1 + 0.25 / 2.44e9)


def test_function_post(tmp_path):
    t, vout, vsrc, vds1 = tone_record()
    write_table(tmp_path / "function.txt", ["time", "vout", "vsrc", "vds1"], t, vout, vsrc, vds1)
    window = ["--t0", "8e-9", "--t1", repr(8e-9 + 30 / 2.44e9)]
    figures = figures_of(run_post("function", tmp_path, *window))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * 0.37 / 0.2), abs=0.02)
    assert figures["tone_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert figures["vds1_peak"] == pytest.approx(1.5, abs=2e-3)
    coarse = t[::24]
    write_table(tmp_path / "function.txt", ["time", "vout", "vsrc", "vds1"],
                coarse, vout[::24], vsrc[::24], vds1[::24])
    result = run_post("function", tmp_path, *window)
    assert result.returncode != 0 and "time step" in result.stderr


def noise_grid(fmin_db=1.5, rn=20.0, zopt=30 + 20j):
    impedances = [50 + 0j] + [r + 1j * x for r in (10, 25, 50, 100, 200) for x in (-60, -20, 0, 20, 60)][1:]
    impedances = np.array(impedances)
    admittance, optimum = 1 / impedances, 1 / zopt
    factor = 10 ** (fmin_db / 10) + rn / admittance.real * np.abs(admittance - optimum) ** 2
    inoise = np.sqrt((factor - 1) * 4 * BOLTZMANN * T0 * impedances.real)
    return impedances.real, impedances.imag, inoise, factor


def test_lane_fit_recovers_noise_parameters():
    rs, xs, _, factor = noise_grid()
    fit = measure.lane_fit(rs, xs, factor)
    assert 10 * math.log10(fit["fmin"]) == pytest.approx(1.5, abs=1e-6)
    assert fit["rn"] == pytest.approx(20.0, rel=1e-6)
    assert fit["zopt"].real == pytest.approx(30.0, rel=1e-6)
    assert fit["zopt"].imag == pytest.approx(20.0, rel=1e-6)


def test_lane_fit_refuses_bad_data():
    rs, xs, _, factor = noise_grid()
    with pytest.raises(MeasureError, match="distinct"):
        measure.lane_fit(np.tile(rs[:3], 3), np.tile(xs[:3], 3), np.tile(factor[:3], 3))
    real_axis = xs == 0
    with pytest.raises(MeasureError, match="ill-conditioned"):
        measure.lane_fit(rs[real_axis], xs[real_axis], factor[real_axis])
    with pytest.raises(MeasureError, match="residual"):
        measure.lane_fit(rs, xs, factor * (1 + 0.05 * np.sin(np.arange(rs.size))))


def test_nfmin_post(tmp_path):
    rs, xs, inoise, factor = noise_grid()
    write_table(tmp_path / "nfmin.txt", ["rs", "xs", "inoise"], rs, xs, inoise)
    figures = figures_of(run_post("nfmin", tmp_path))
    assert figures["nf_db"] == pytest.approx(10 * math.log10(factor[0]), abs=1e-6)
    assert figures["nfmin_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["nf_gap_db"] == pytest.approx(figures["nf_db"] - 1.5, abs=1e-6)
    assert figures["rn_ohm"] == pytest.approx(20.0, rel=1e-6)
    assert (figures["zopt_re"], figures["zopt_im"]) == pytest.approx((30.0, 20.0), rel=1e-6)
    write_table(tmp_path / "nfmin.txt", ["rs", "xs", "inoise"], rs[1:], xs[1:], inoise[1:])
    result = run_post("nfmin", tmp_path)
    assert result.returncode != 0 and "first row" in result.stderr


def test_startup_post_reads_the_ratio_and_fails_without_it(tmp_path):
    (tmp_path / "startup.txt").write_text("iref_ratio = 0.9731\n")
    assert figures_of(run_post("startup", tmp_path))["iref_ratio"] == pytest.approx(0.9731)
    (tmp_path / "startup.txt").write_text("vramp = 0.07\n")
    result = run_post("startup", tmp_path)
    assert result.returncode != 0 and "no iref_ratio" in result.stderr
    (tmp_path / "startup.txt").write_text("iref_ratio = n/a\n")
    assert run_post("startup", tmp_path).returncode != 0
    (tmp_path / "startup.txt").unlink()
    result = run_post("startup", tmp_path)
    assert result.returncode != 0 and "startup.txt" in result.stderr
