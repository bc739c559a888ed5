import math
from pathlib import Path

import numpy as np
import pytest

from bowvane import measure, model
from bowvane.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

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


def test_low_gain_error_is_taken_at_the_centre():
    first, second = network([30, 20, 20, 20, 30]), network([0, 20.4, 19.9, 20.2, 0])
    assert model.s21_center_error_db(first, second) == pytest.approx(0.1)
    assert model.s21_center_error_db(second, first) == pytest.approx(0.1)
    assert model.s21_error_db(first, second) == pytest.approx(0.4)


def test_coils_and_fingers(tmp_path):
    coils = model.read_coils(CASES / "macro_gain_step.spice")
    assert coils["lg"][2] == pytest.approx(7.2e-9) and coils["rlg"][2] == pytest.approx(11.1)
    assert coils["l2"][2] == pytest.approx(4e-9) and coils["rl2"][2] == pytest.approx(6.13)
    broken = tmp_path / "macro.spice"
    broken.write_text(".subckt bowvane VDD VSS PD RFIN RFOUT\nlg RFIN lgm 6.6n\n.ends bowvane\n")
    with pytest.raises(MeasureError, match="no l2, rl2, rlg"):
        model.read_coils(broken)
    text = ".subckt bowvane_rf VDD VSS PD RFIN G1 TANK G2 VS4 VBP VBN RFOUT\n" \
           "X1 d2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n" \
           "X7 VSS G2 d2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n" \
           "X9 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends\n"
    assert model.gain_fingers(text) == ["xmacro.xrf.x1", "xmacro.xrf.x7"]
    with pytest.raises(MeasureError, match="gate G2"):
        model.gain_fingers(text.replace("G2 d2", "G1 d1").replace("d2 G2", "d1 G1"))
    assert model.gain_fingers((CASES / "macro_flat.spice").read_text()) == ["xmacro.x2"]
    assert model.gain_fingers(text + (CASES / "macro_flat.spice").read_text()) == ["xmacro.x2"]


KNOWN_LOW = {"cb": 0.5e-12, "gbi": -2e-5, "cbi": -50e-15, "ggs_off": 1.9e-4, "cgs_off": 190e-15,
             "cgd_off": 76e-15, "gd1_off": 1e-4, "cd1_off": 68e-15, "gg2_off": 5e-4, "cg2_off": 105e-15,
             "cgd2_off": 47e-15, "cgs4_off": 63e-15, "gs4_off": 1.5e-4, "cs4_off": 160e-15, "gd2_off": 1.5e-3,
             "cd2_off": 280e-15, "gba": 7e-5, "cba": 62e-15, "gsw1": 0.04, "csw1": 18e-15, "gbm": 1.5e-4,
             "cbm": 150e-15, "gsw2": 0.05, "csw2": 47e-15, "gbo": 4e-5, "cbo": 74e-15}
LOW_NODES = ("v(g1)", "vd1", "v(tank)", "v(g2)", "vd2", "v(vs4)", "vba", "vbm", "v(rfout)")


def solve_bypass(p, w, drive):
    # the model's network in low gain, driven as the bypass deck drives the transistors
    index = {name: number for number, name in enumerate(LOW_NODES)}
    y = np.zeros((len(LOW_NODES), len(LOW_NODES)), complex)
    b = np.zeros(len(LOW_NODES), complex)
    jw = 1j * w
    vin = 1.0 if drive == "input" else 0.0

    def branch(a, c, admittance):
        for node in (a, c):
            if node in index:
                y[index[node], index[node]] += admittance
        if a in index and c in index:
            y[index[a], index[c]] -= admittance
            y[index[c], index[a]] -= admittance

    branch("v(g1)", "rfin", jw * p["c1"])
    branch("vba", "rfin", jw * p["cb"])
    b[index["v(g1)"]] += jw * p["c1"] * vin
    b[index["vba"]] += jw * p["cb"] * vin
    branch("v(g1)", "ground", p["ggs_off"] + jw * p["cgs_off"])
    branch("v(g1)", "vd1", jw * p["cgd_off"])
    branch("vd1", "ground", p["gd1_off"] + jw * p["cd1_off"])
    branch("vd1", "v(tank)", p["gr1"] + jw * p["cr1"])
    branch("v(tank)", "ground", p["gt"] + jw * p["ct"] + 1 / (RL2 + jw * L2))
    branch("vd1", "v(g2)", jw * p["cc"])
    branch("v(g2)", "ground", p["gg2_off"] + jw * p["cg2_off"])
    branch("v(g2)", "vd2", jw * p["cgd2_off"])
    branch("vd2", "ground", p["gd2_off"] + jw * p["cd2_off"])
    branch("vd2", "v(vs4)", jw * p["cgs4_off"])
    branch("v(vs4)", "ground", p["gs4_off"] + jw * p["cs4_off"])
    branch("v(vs4)", "v(rfout)", jw * p["co"])
    branch("vba", "ground", p["gba"] + jw * p["cba"])
    branch("vba", "vbm", p["gsw1"] + jw * p["csw1"])
    branch("vbm", "ground", p["gbm"] + jw * p["cbm"])
    branch("vbm", "v(rfout)", p["gsw2"] + jw * p["csw2"])
    branch("v(rfout)", "ground", 1 / model.LOAD_OHM + jw * model.PAD + p["gbo"] + jw * p["cbo"])
    itank, iout = model.BYPASS_RUNS[drive]
    b[index["v(tank)"]] += itank
    b[index["v(rfout)"]] += iout
    voltages = dict(zip(LOW_NODES, np.linalg.solve(y, b)))
    voltages["v(rfin)"] = vin
    voltages["iin"] = (jw * p["c1"] * (vin - voltages["v(g1)"]) + jw * p["cb"] * (vin - voltages["vba"])
                       + (p["gin"] + jw * p["cin"] + p["gbi"] + jw * p["cbi"]) * vin)
    voltages["il2"] = voltages["v(tank)"] / (RL2 + jw * L2)
    return voltages


def bypass_runs(p):
    frequencies = np.linspace(2.30e9, 2.58e9, 15)
    runs = []
    for drive in model.BYPASS_RUNS:
        solved = [solve_bypass(p, 2 * np.pi * frequency, drive) for frequency in frequencies]
        run = {name: np.array([point[name] for point in solved], complex) for name in model.BYPASS_NODES}
        run["w"] = 2 * np.pi * frequencies
        run["itank"], run["iout"] = model.BYPASS_RUNS[drive]
        runs.append(run)
    return runs


def test_low_gain_fit_recovers_a_known_network():
    high = dict(KNOWN, gin=1e-5, cin=30e-15)
    fitted, residuals = model.fit_low_gain(bypass_runs(dict(high, **KNOWN_LOW)), high)
    for name, value in KNOWN_LOW.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=1e-18), name
    assert max(residuals.values()) < 1e-6


def test_low_gain_fit_sees_the_switch_and_cb():
    high = dict(KNOWN, gin=1e-5, cin=30e-15)
    changed = dict(KNOWN_LOW, gsw1=KNOWN_LOW["gsw1"] / 2, cb=2 * KNOWN_LOW["cb"])
    fitted, _ = model.fit_low_gain(bypass_runs(dict(high, **changed)), high)
    assert fitted["gsw1"] == pytest.approx(KNOWN_LOW["gsw1"] / 2, rel=1e-4)
    assert fitted["gsw2"] == pytest.approx(KNOWN_LOW["gsw2"], rel=1e-4)
    assert fitted["cb"] == pytest.approx(2 * KNOWN_LOW["cb"], rel=1e-4)


def test_bypass_table_needs_the_bypass_nodes(tmp_path):
    columns = [name for name in model.BYPASS_NODES if name != "vbm"]
    rows = [" frequency frequency " + " ".join(f"{name} {name}" for name in columns)]
    rows.append(" ".join(["2.44e9", "0"] + ["1", "0"] * len(columns)))
    (tmp_path / "bypass_output.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="vbm"):
        model.read_run(tmp_path, "output", "bypass")


CHANNEL = {"beta_off": 0.2, "vth_off": 0.55, "cch_off": 200e-15, "vq_off": 0.6, "vkq_off": model.CHARGE_KNEES[7]}


def channel_levels(known, knee, amplitudes=np.linspace(0.2, 1.4, 9)):
    # the gate swings about VSS and the drain about the supply; the tank and rfin carry what the
    # laws draw, through gr1 alone at d1 and c1 alone at g1
    time = np.arange(0, 6.2e-9, 5e-12)
    phase = 2 * np.pi * model.COMPRESSION_FREQUENCY * time
    levels = []
    for amplitude in amplitudes:
        gate = 0.02 + amplitude * np.sin(phase)
        drain = 1.8 - 0.6 * amplitude * np.sin(phase) ** 2
        current = known["beta_off"] * model.drain_law(gate, drain, known["vth_off"], knee)
        charge = known["cch_off"] * model.charge_law(gate, known["vq_off"], known["vkq_off"])
        level = {"time": time, "vg1": gate, "vd1": drain, "vtank": drain + current / KNOWN["gr1"],
                 "vin": gate + charge / KNOWN["c1"], "vg2": 0 * time}
        level["phasors"] = {name: model.tone(level, level[name]) for name in ("vin", "vg1", "vd1", "vtank", "vg2")}
        levels.append(level)
    return levels


def test_channel_fit_recovers_known_laws():
    knee = 0.0672
    p = {"c1": KNOWN["c1"], "gr1": KNOWN["gr1"], "cr1": 0.0, "cc": 0.0}
    low = {name: 0.0 for name in ("cgd_off", "gd1_off", "cd1_off", "ggs_off", "cgs_off")}
    fitted, miss = model.fit_channel(channel_levels(CHANNEL, knee), p, low, knee)
    assert fitted["vth_off"] == pytest.approx(CHANNEL["vth_off"], abs=1e-6)
    assert fitted["vq_off"] == pytest.approx(CHANNEL["vq_off"], abs=1e-6)
    assert fitted["vkq_off"] == pytest.approx(CHANNEL["vkq_off"], rel=1e-6)
    assert fitted["beta_off"] == pytest.approx(CHANNEL["beta_off"], rel=1e-3)
    assert fitted["cch_off"] == pytest.approx(CHANNEL["cch_off"], rel=1e-3)
    assert fitted["vk_off"] == knee and miss < 1e-3
    # the drain current's sign is the law's: a drive that returns current fails
    reversed_levels = channel_levels(dict(CHANNEL, beta_off=-0.2), knee)
    with pytest.raises(MeasureError, match="negative"):
        model.fit_channel(reversed_levels, p, low, knee)


def test_channel_levels_must_grow(tmp_path):
    time = np.arange(0, 6.2e-9, 5e-12)
    phase = 2 * np.pi * model.COMPRESSION_FREQUENCY * time
    for number in range(model.CHANNEL_LEVELS):
        amplitude = 0.2 + 0.15 * number if number != 4 else 0.1
        table = np.column_stack([time] + [amplitude * np.sin(phase)] * len(model.CHANNEL_NODES))
        np.savetxt(tmp_path / f"bypass_compression_{number}", table, header=" ".join(("time",) + model.CHANNEL_NODES),
                   comments=" ")
    with pytest.raises(MeasureError, match="does not grow"):
        model.read_channel_levels(tmp_path)
    names = [name for name in model.CHANNEL_NODES if name != "vout"]
    (tmp_path / "bypass_compression_8").write_text(" time " + " ".join(names) + "\n 0" + " 0" * len(names) + "\n")
    with pytest.raises(MeasureError, match="vout"):
        model.read_channel_levels(tmp_path)


def test_knee_follows_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.corner_knee() == pytest.approx(2 * 1.3 * 300.15 / 11604.5, rel=1e-4)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert model.corner_knee() == pytest.approx(2 * 1.3 * 233.15 / 11604.5, rel=1e-4)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(MeasureError, match="not a number"):
        model.corner_knee()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasureError, match="not set"):
        model.corner_knee()


def test_wrapper_joins_the_model_at_the_macros_seven_nodes(tmp_path):
    text = model.macro_wrapper({"cb": 4e-13}, CASES / "macro_gain_step.spice")
    lines = text.splitlines()
    assert lines[0] == ".model bowvane_fit bowvane_core cb=4e-13"
    assert "ncore VDD VSS PD GS RFINC TANK RFOUT bowvane_fit" in lines
    assert not any(line.split()[:1] and line.split()[0].lower().startswith("x") for line in lines)
    assert any(line.startswith("lg RFIN lgm 7.2n") for line in lines)
    eleven = tmp_path / "eleven.spice"
    eleven.write_text((CASES / "macro_gain_step.spice").read_text().replace(" PD GS RFINC", " PD RFINC"))
    with pytest.raises(MeasureError, match="seven nodes"):
        model.macro_wrapper({}, eleven)
    other = tmp_path / "other.spice"
    other.write_text((CASES / "macro_gain_step.spice").read_text().replace("RFOUT bowvane_macro", "RFOUT bowvane_rf"))
    with pytest.raises(MeasureError, match="seven nodes"):
        model.macro_wrapper({}, other)


def switch_levels(p, saturation, amplitudes=np.linspace(0.2, 1.4, 9)):
    # sinusoids at ba and rfout; bm, rfin and vs4 are chosen so that every node's fundamental
    # current balances with the series switches' law in place
    w = 2 * np.pi * model.COMPRESSION_FREQUENCY
    time = np.arange(0, 6.2e-9, 5e-12)
    phase = w * time
    first = p["gsw1"] + 1j * w * p["csw1"]
    second = p["gsw2"] + 1j * w * p["csw2"]
    levels = []
    for amplitude in amplitudes:
        level = {"time": time}
        ba, out = 0.43 * amplitude * np.exp(0.3j), 0.24 * amplitude * np.exp(-0.2j)
        bm = 0.5 * (ba + out)
        for _ in range(200):
            level["vba"], level["vbm"], level["vout"] = (np.real(x * np.exp(1j * phase)) for x in (ba, bm, out))
            law1 = model.tone(level, model.switch_law(p["gsw1"], level["vba"] - level["vbm"], saturation))
            law2 = model.tone(level, model.switch_law(p["gsw2"], level["vbm"] - level["vout"], saturation))
            bm = (first * ba + second * out + law1 - law2) / (p["gbm"] + 1j * w * p["cbm"] + first + second)
        rfin = ba + ((p["gba"] + 1j * w * p["cba"]) * ba + first * (ba - bm) + law1) / (1j * w * p["cb"])
        s4 = out + (out * (1 / model.LOAD_OHM + 1j * w * model.PAD + p["gbo"] + 1j * w * p["cbo"])
                    + second * (out - bm) - law2) / (1j * w * p["co"])
        level["vin"], level["vs4"] = (np.real(x * np.exp(1j * phase)) for x in (rfin, s4))
        level["phasors"] = {name: model.tone(level, level[name]) for name in ("vin", "vba", "vbm", "vs4", "vout")}
        levels.append(level)
    return levels


def test_switch_fit_recovers_the_saturation():
    p = dict(KNOWN_LOW, co=KNOWN["co"])
    saturation = model.SATURATIONS[140]
    fitted, miss = model.fit_switches(switch_levels(p, saturation), p)
    assert fitted == pytest.approx(saturation, rel=1e-9)
    assert miss < 1e-3
    # a switch that does not compress has no saturation in the search
    with pytest.raises(MeasureError, match="end of the search"):
        model.fit_switches(switch_levels(p, 1e6), p)


def test_switch_law_keeps_the_small_signal_conductance():
    drops = np.array([-1e-6, 1e-6])
    assert model.switch_law(0.05, drops, 2.0) == pytest.approx(-0.05 * drops * np.abs(drops) / 2.0, rel=1e-5)
    # at a drop equal to the saturation voltage the channel carries half its linear current
    assert model.switch_law(0.05, 2.0, 2.0) == pytest.approx(-0.05)


def write_tones(folder, tones_dbm, gains_db):
    time = np.arange(0, 12.3e-9, 10e-12)
    phase = 2 * np.pi * 2.44e9 * time
    for index, (tone_dbm, gain_db) in enumerate(zip(tones_dbm, gains_db), start=1):
        source = math.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10)) * np.sin(phase)
        out = 0.5 * 10 ** (gain_db / 20) * math.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10)) * np.sin(phase - 0.4)
        table = np.column_stack([time, out, source])
        np.savetxt(folder / f"model_compression_low_{index}.txt", table, header="time vout vsrc", comments=" ")
    (folder / "model_compression_low.txt").write_text(
        f"frequency = 2.44e9\nt0 = 4e-9\nperiods = 20\nruns = {len(tones_dbm)}\n")


def test_low_tone_gains_and_their_table(tmp_path):
    write_tones(tmp_path, model.LOW_TONES_DBM, [-5.26, -5.28, -5.44, -6.55])
    gains = model.low_tone_gains(tmp_path)
    assert gains == pytest.approx([-5.26, -5.28, -5.44, -6.55], abs=1e-6)
    model.write_low_tones(tmp_path, gains, [-5.25, -5.27, -5.39, -6.15])
    lines = (tmp_path / "model_compression_low.csv").read_text().splitlines()
    assert lines[0] == "tone_dbm,model_gain_db,transistor_gain_db"
    assert lines[4].startswith("5,-6.55") and lines[4].endswith(",-6.150000")


def test_low_tones_must_be_the_decks(tmp_path):
    write_tones(tmp_path, (-40.0, -10.0, 0.0, 4.0), [-5.26] * 4)
    with pytest.raises(MeasureError, match="4 dBm, the deck's is 5 dBm"):
        model.low_tone_gains(tmp_path)
    write_tones(tmp_path, (-40.0, -10.0, 0.0), [-5.26] * 3)
    with pytest.raises(MeasureError, match="3 tones"):
        model.low_tone_gains(tmp_path)
