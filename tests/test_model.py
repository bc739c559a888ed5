import math

import numpy as np
import pytest

from bowvane import measure, model
from bowvane.measure import MeasureError

KNOWN = {"c1": 3.4e-12, "gin": 1e-5, "cin": 30e-15, "ggs": 2e-4, "cgs": 330e-15, "cgd": 80e-15,
         "gm1": 41e-3, "cm1": -110e-15, "gd1": 1.7e-3, "cd1": 140e-15, "gr1": 1 / 220, "cr1": 5e-15,
         "gt": 2e-5, "ct": 15e-15, "cc": 850e-15, "co": 3.4e-12, "gg2": 4e-4, "cg2": 180e-15,
         "cgd2": 35e-15, "gm2": 20e-3, "cm2": -70e-15, "gd2": 1.4e-3, "cd2": 340e-15,
         "gm4": 30e-3, "cm4": 140e-15, "gs4": 6.8e-3, "cs4": 280e-15}
L2, RL2 = 4e-9, 6.13
NODES = ("v(rfin)", "v(g1)", "vd1", "v(tank)", "v(g2)", "vd2", "v(vs4)", "v(rfout)")


def solve_blocks(p, w, drive):
    # the model's own network, driven as the block deck drives the transistors
    names = NODES[1:]
    index = {name: number for number, name in enumerate(names)}
    y = np.zeros((len(names), len(names)), complex)
    b = np.zeros(len(names), complex)
    jw = 1j * w
    vin = 1.0 if drive == "input" else 0.0

    def branch(a, c, admittance):
        for node in (a, c):
            if node in index:
                y[index[node], index[node]] += admittance
        if a in index and c in index:
            y[index[a], index[c]] -= admittance
            y[index[c], index[a]] -= admittance

    def current(out, plus, minus, g):
        for node, sign in ((plus, 1), (minus, -1)):
            if node in index:
                y[index[out], index[node]] += sign * g

    branch("v(g1)", "ground", jw * p["c1"])
    b[index["v(g1)"]] += jw * p["c1"] * vin
    branch("v(g1)", "ground", p["ggs"] + jw * p["cgs"])
    branch("v(g1)", "vd1", jw * p["cgd"])
    current("vd1", "v(g1)", "ground", p["gm1"] + jw * p["cm1"])
    branch("vd1", "ground", p["gd1"] + jw * p["cd1"])
    branch("vd1", "v(tank)", p["gr1"] + jw * p["cr1"])
    branch("v(tank)", "ground", p["gt"] + jw * p["ct"] + 1 / (RL2 + jw * L2))
    branch("vd1", "v(g2)", jw * p["cc"])
    branch("v(g2)", "ground", p["gg2"] + jw * p["cg2"])
    branch("v(g2)", "vd2", jw * p["cgd2"])
    current("vd2", "v(g2)", "ground", p["gm2"] + jw * p["cm2"])
    branch("vd2", "ground", p["gd2"] + jw * p["cd2"])
    current("v(vs4)", "vd2", "v(vs4)", -(p["gm4"] + jw * p["cm4"]))
    branch("v(vs4)", "ground", p["gs4"] + jw * p["cs4"])
    branch("v(vs4)", "v(rfout)", jw * p["co"])
    branch("v(rfout)", "ground", 1 / model.LOAD_OHM + jw * model.PAD)
    itank, igain = model.RUNS[drive]
    b[index["v(tank)"]] += itank
    b[index["v(g2)"]] += igain
    voltages = dict(zip(names, np.linalg.solve(y, b)))
    voltages["v(rfin)"] = vin
    voltages["iin"] = jw * p["c1"] * (vin - voltages["v(g1)"]) + (p["gin"] + jw * p["cin"]) * vin
    voltages["il2"] = voltages["v(tank)"] / (RL2 + jw * L2)
    return voltages


def synthetic_runs(p):
    frequencies = np.linspace(2.30e9, 2.58e9, 15)
    runs = []
    for drive in model.RUNS:
        solved = [solve_blocks(p, 2 * np.pi * frequency, drive) for frequency in frequencies]
        run = {name: np.array([point[name] for point in solved], complex) for name in model.NODES}
        run["w"] = 2 * np.pi * frequencies
        run["itank"], run["igain"] = model.RUNS[drive]
        runs.append(run)
    return runs


def test_fit_recovers_a_known_network():
    fitted, residuals = model.fit_small_signal(synthetic_runs(KNOWN), KNOWN["gm2"])
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=1e-18), name
    assert max(residuals.values()) < 1e-6


def test_fit_follows_a_doubled_transconductance():
    changed = dict(KNOWN, gm1=2 * KNOWN["gm1"], gm4=KNOWN["gm4"] / 2)
    fitted, _ = model.fit_small_signal(synthetic_runs(changed), KNOWN["gm2"])
    assert fitted["gm1"] == pytest.approx(2 * KNOWN["gm1"], rel=1e-4)
    assert fitted["gm4"] == pytest.approx(KNOWN["gm4"] / 2, rel=1e-4)


def test_block_table_needs_every_node(tmp_path):
    columns = [name for name in model.NODES if name != "vd2"]
    rows = [" frequency frequency " + " ".join(f"{name} {name}" for name in columns)]
    rows.append(" ".join(["2.44e9", "0"] + ["1", "0"] * len(columns)))
    (tmp_path / "blocks_input.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="vd2"):
        model.read_run(tmp_path, "input")
    with pytest.raises(MeasureError, match="missing"):
        model.read_run(tmp_path, "tank")


def test_describing_function_limits():
    assert model.describing(1e-3) == pytest.approx(1.0, abs=1e-6)
    # a hard limiter's fundamental, 4 / pi of its limit
    assert model.describing(1e3) == pytest.approx(4 / (math.pi * 1e3), rel=1e-2)


def test_compression_point():
    amplitudes = np.geomspace(1e-3, 1, 31)
    gains = 10 - 20 * np.log10(1 + (amplitudes / 0.1) ** 2)
    expected = 0.1 * math.sqrt(10 ** (1 / 20) - 1)
    assert model.compression_point(amplitudes, gains) == pytest.approx(expected, rel=2e-2)
    with pytest.raises(MeasureError, match="not 1 dB"):
        model.compression_point(amplitudes[:5], gains[:5])


def test_wake_time_constant_of_an_exponential(tmp_path):
    t = np.linspace(0, 2e-6, 2001)
    start, tau, asleep, awake = 100e-9, 120e-9, 0.3e-6, 6.8e-3
    pd = np.where(t < start, 1.8, 0.0)
    idd = np.where(t < start, asleep, awake - (awake - asleep) * np.exp(-(t - start) / tau))
    g1 = np.where(t < start, 0.0, 0.55 * (1 - np.exp(-(t - start) / (tau / 2))))
    lines = [" time idd g1 pd"] + [f"{a:.12e} {b:.12e} {c:.12e} {d:.12e}" for a, b, c, d in zip(t, idd, g1, pd)]
    (tmp_path / "model_wake.txt").write_text("\n".join(lines) + "\n")
    fitted, settle = model.fit_wake(tmp_path)
    assert fitted["tau_wake"] == pytest.approx(tau, rel=2e-2)
    assert fitted["ipd"] == pytest.approx(asleep)
    assert settle == pytest.approx(tau * math.log((awake - asleep) / (0.02 * awake)), rel=2e-2)


def network(s21_db):
    frequencies = np.array([2.38e9, 2.40e9, 2.44e9, 2.48e9, 2.50e9])
    s = np.zeros((5, 2, 2), complex)
    s[:, 1, 0] = 10 ** (np.array(s21_db) / 20)
    return measure.skrf.Network(frequency=measure.skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=50)


def test_s21_error_is_the_worst_in_band_in_either_order():
    first, second = network([30, 20, 20, 20, 30]), network([0, 20.1, 19.7, 20.2, 0])
    assert model.s21_error_db(first, second) == pytest.approx(0.3)
    assert model.s21_error_db(second, first) == pytest.approx(0.3)


def test_coils_and_fingers(tmp_path):
    coils = model.read_coils()
    assert coils["lg"][2] == pytest.approx(7.6e-9) and coils["l2"][2] == pytest.approx(4e-9)
    broken = tmp_path / "macro.spice"
    broken.write_text(".subckt bowvane VDD VSS PD RFIN RFOUT\nlg RFIN lgm 6.6n\n.ends bowvane\n")
    with pytest.raises(MeasureError, match="no l2, rl2, rlg"):
        model.read_coils(broken)
    text = ".subckt bowvane_rf VDD VSS PD RFIN G1 TANK G2 VS4 VBP VBN RFOUT\n" \
           "X1 d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n" \
           "X7 VSS G2 d2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n" \
           "X9 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends\n"
    assert model.gain_fingers(text) == ["x1", "x7"]
    with pytest.raises(MeasureError, match="gate G2"):
        model.gain_fingers(text.replace("G2 d2", "G1 d1").replace("d2 G2", "d1 G1"))
