import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bowvane import sizing
from bowvane.sizing import Circuit, Device, SimulationError

ROOT = Path(__file__).resolve().parent.parent
W0 = 2 * math.pi * sizing.F0


def test_lossless_drain_load_gives_the_series_formula():
    gm, cgs, cgd, ceff = 40e-3, 0.30e-12, 60e-15, 6e-12
    m1 = Device.hybrid_pi(gm=gm, cgs=cgs, cgd=cgd)
    circuit = Circuit()
    circuit.add_device(m1, "d1", "g1", "vss", "vss")
    circuit.add("c", "d1", "vss", ceff)

    rf = ceff / (gm * cgd)
    qf = W0 * rf * (cgs + cgd)
    expected = rf / (qf ** 2 + 1)
    assert expected == pytest.approx(13.06, abs=0.01)
    assert circuit.impedance("g1", W0).real == pytest.approx(expected, rel=0.01)

    yd = 1j * W0 * ceff
    assert sizing.gate_impedance(m1, yd, W0).real == pytest.approx(expected, rel=0.01)
    figure_qf, figure_ceff, simple = sizing.feedback_figures(m1, yd, W0)
    assert figure_qf == pytest.approx(qf, rel=1e-9)
    assert figure_ceff == pytest.approx(ceff, rel=1e-9)
    assert simple == pytest.approx(expected, rel=1e-9)


def synthetic_macro(r1):
    circuit = Circuit()
    circuit.add("c", "rfpad", "vss", 150e-15)
    circuit.add("l", "rfpad", "lgm", 8e-9)
    circuit.add("r", "lgm", "rfin", 12.27)
    circuit.add("c", "rfin", "g1", 3.2e-12)
    circuit.add("r", "g1", "bias", 20e3)
    m1 = Device.hybrid_pi(gm=43e-3, cgs=0.28e-12, cgd=75e-15, gds=1.8e-3, cdb=85e-15)
    circuit.add_device(m1, "d1", "g1", "vss", "vss")
    tank = "tank" if r1 else "d1"
    if r1:
        circuit.add("r", "d1", tank, r1)
    circuit.add("l", tank, "l2m", 4e-9)
    circuit.add("r", "l2m", "vdd", 6.13)
    circuit.add("c", "d1", "g2", 0.8e-12)
    circuit.add("r", "g2", "bias", 20e3)
    m2 = Device.hybrid_pi(gm=20e-3, cgs=0.15e-12, cgd=40e-15, gds=1.9e-3, cdb=100e-15)
    circuit.add_device(m2, "rfout", "g2", "vss", "vss")
    return circuit


def test_negative_resistance_below_the_tank_resonance():
    # the synthetic tank resonates above 3 GHz
    below = np.geomspace(0.1e9, 2e9, 60)
    span = sizing.span_frequencies()
    assert sizing.re_rfin_min(synthetic_macro(0), below) < -20
    assert sizing.re_rfin_min(synthetic_macro(220), below) > 20
    assert sizing.re_rfin_min(synthetic_macro(220), span) > 0


def test_mu_of_a_matched_attenuator():
    # 6 dB pi pad for 50 ohm
    circuit = Circuit()
    circuit.add("r", "rfpad", "vss", 150.48)
    circuit.add("r", "rfpad", "rfout", 37.35)
    circuit.add("r", "rfout", "vss", 150.48)
    s = sizing.scattering(circuit, 1e9)
    assert abs(s[0, 0]) < 1e-3 and abs(s[1, 1]) < 1e-3
    assert abs(s[1, 0]) == pytest.approx(10 ** (-6 / 20), rel=1e-3)
    assert sizing.mu(s) == pytest.approx(1 / abs(s[1, 0]) ** 2, rel=1e-3)
    assert sizing.mu(s) > 1


def test_mu_of_an_unstable_two_port():
    s = np.array([[0.5, 0.5], [3.0, 0.5]], complex)
    assert sizing.mu(s) == pytest.approx(0.75 / 2.625, rel=1e-9)
    assert sizing.mu(s) < 1


def test_synthetic_macro_without_damping_is_unstable():
    span = sizing.span_frequencies()
    assert sizing.mu_min(synthetic_macro(0), span) < 1
    assert sizing.mu_min(synthetic_macro(220), span) > 1


def test_finger_geometry_of_m1():
    params = sizing.mos_params(60, 0.15)
    assert params["w"] == 300
    for key, value in {"ad": 43.5, "as": 44.95, "pd": 317.4, "ps": 327.98}.items():
        assert params[key] == pytest.approx(value, abs=1e-9)


def test_spice_numbers():
    assert sizing.spice_number("20k") == 20e3
    assert sizing.spice_number("1meg") == 1e6
    assert sizing.spice_number("150f") == pytest.approx(150e-15)
    assert sizing.spice_number("8n") == pytest.approx(8e-9)
    with pytest.raises(SimulationError):
        sizing.spice_number("twenty")


def test_failing_ngspice_run_raises(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "* failing\n.include /nonexistent/corner.spice\nr1 a 0 1\nv1 a 0 1\n" + sizing.control(
        "op", "print v(a)")
    with pytest.raises(SimulationError, match="failed"):
        sizing.run_ngspice(deck, "failing", tmp_path)


def test_missing_ngspice_raises(tmp_path):
    with pytest.raises(SimulationError, match="did not run"):
        sizing.run_ngspice("* empty\n.end\n", "missing", tmp_path, ngspice=str(tmp_path / "none"))


def test_missing_or_nan_value_raises(tmp_path):
    assert sizing.printed_values("rezin = 28.5\n", ["rezin"], "check") == {"rezin": 28.5}
    with pytest.raises(SimulationError, match="printed no"):
        sizing.printed_values("other = 1\n", ["rezin"], "check")
    with pytest.raises(SimulationError):
        sizing.printed_values("rezin = nan\n", ["rezin"], "check")
    with pytest.raises(SimulationError, match="wrote no"):
        sizing.read_columns(tmp_path / "ac0.txt", 27, "devices")


def test_missing_cell_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1\n.ends other\n")
    with pytest.raises(SimulationError, match="no complete subcircuit"):
        sizing.read_cell(netlist, sizing.RF_CELL)


def test_command_without_a_header_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "missing.spice"))
    result = subprocess.run([sys.executable, "-m", "bowvane.sizing", "rezin"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "missing corner header" in result.stderr
    assert result.stdout == ""


def test_garbled_output_raises(tmp_path):
    with pytest.raises(SimulationError, match="not a number"):
        sizing.printed_values("rezin = 1.0,2.0\n", ["rezin"], "check")
    garbled = tmp_path / "ac0.txt"
    garbled.write_text("2.44e9 0.1 oops\n")
    with pytest.raises(SimulationError):
        sizing.read_columns(garbled, 3, "devices")


def kit_header(path, process, res_cap, temperature, vdd):
    # a corner of the kit's continuous models
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    files = [f"parameters_fet_{process}", f"parameters_res_{res_cap}", f"parameters_cap_{res_cap}",
             "models_global", "models_fet", "models_resistors", "models_capacitors"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {kit / 'continuous' / name}.spice" for name in files]
    lines += [".option reltol=1e-4 method=gear", f".temp {temperature}", f".param vdd={vdd}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_sizing(tmp_path, mode, *corner):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = kit_header(tmp_path / "header.spice", *corner)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "runs"), SIGNOFF_HEADER=str(header))
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_VDD", "SPICE_USERINIT_DIR"):
        environment.pop(name, None)
    result = subprocess.run([sys.executable, "-m", "bowvane.sizing", mode], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier(), line
        figures[name] = float(value)
    assert "sizing_cpu_s" in figures
    return figures


def test_rezin_at_the_real_operating_point(tmp_path):
    figures = run_sizing(tmp_path, "rezin", "tt", "nom", 27, 1.8)
    assert figures["rezin_error_pct"] < 20
    assert figures["rezin_ngspice_ohm"] > 0
    # d2 near 1.19 V from the bias block's offset current
    assert 0.5 < figures["m3_vsd_v"] < 0.7
    assert figures["m2_width_um"] == 160


def test_sizing_at_the_cold_slow_corner(tmp_path):
    figures = run_sizing(tmp_path, "size", "ss", "high", -40, 1.62)
    # d2 near 1.37 V
    assert 0.15 < figures["m3_vsd_v"] < 0.35
    assert figures["m3_width_um"] >= 40


def test_plate_order_of_a_mim_does_not_matter():
    m1 = Device.hybrid_pi(gm=40e-3, cgs=0.3e-12, cgd=70e-15, gds=1.5e-3, cdb=80e-15)
    passives = {"xc1": sizing.Passive(capacitance=3.2e-12),
                "xcc": sizing.Passive(capacitance=0.8e-12)}
    impedances = []
    for c1, cc in ((("g1", "rfin"), ("g2", "d1")), (("rfin", "g1"), ("d1", "g2"))):
        elements = {
            "xc1": sizing.Element("xc1", list(c1), model=sizing.MIM),
            "xm1": sizing.Element("xm1", ["d1", "g1", "vss", "vss"], model=sizing.NFET),
            "r1": sizing.Element("r1", ["d1", "vdd"], value=200.0),
            "xcc": sizing.Element("xcc", list(cc), model=sizing.MIM),
            "r3": sizing.Element("r3", ["g2", "vss"], value=1e3),
            "r4": sizing.Element("r4", ["rfin", "vss"], value=50.0),
        }
        design = sizing.Design(elements, {}, passives, {"xm1": m1}, {})
        impedances.append(sizing.rf_block(design).impedance("g1", W0))
    assert impedances[0] == pytest.approx(impedances[1], rel=1e-12)


def test_capacitors_of_the_rf_block_by_their_nodes():
    elements = sizing.read_cell(ROOT / "circuits" / "bowvane_rf.spice", sizing.RF_CELL)
    units = {name: elements[name].nodes for name in elements if elements[name].model == sizing.MIM}
    # top plate first: c1 and cc on the gate side, co on vs4
    assert units == {**{f"xc1{unit}": ["g1", "rfin"] for unit in "abcd"}, "xcc": ["g2", "d1"],
                     **{f"xco{unit}": ["vs4", "rfout"] for unit in "abcd"}}


def test_gate_resistors_join_the_rf_nodes():
    resistors = sizing.read_gate_resistors([ROOT / "circuits" / "bowvane_bias.spice"])
    assert len(resistors) == 6

    def ends(prefix):
        chain = [element.nodes[:2] for name, element in resistors.items()
                 if name.startswith(f"xbias.{prefix}")]
        counts = {}
        for node in (node for pair in chain for node in pair):
            counts[node] = counts.get(node, 0) + 1
        return {node for node, count in counts.items() if count == 1}

    assert ends("xr2") == {"bias", "g1"}
    assert ends("xrb2") == {"vs4", "g2"}
    assert all(element.nodes[2] == "vss" for element in resistors.values())


def test_rf_nodes_in_the_macro_deck(tmp_path):
    netlists = [ROOT / "circuits" / f"{cell}.spice" for cell in sizing.LEAF_CELLS]
    corner = sizing.Corner(tmp_path / "header.spice", tmp_path, 1.8, netlists)
    node = sizing.deck_nodes(corner)
    assert node("d1") == "xdut.xrf.d1"
    assert node("g1") == "xdut.g1"
    assert node("rfin") == "xdut.rfinc"
    assert node("vdd") == "vdd"
    assert node("vss") == "0"
    deck = sizing.macro_deck(corner, "title", ["rrfin rfin 0 1e6"])
    assert "xdut vdd 0 pd rfin rfout bowvane" in deck.splitlines()


def test_transient_fallback_is_noticed():
    assert sizing.transient_fallback("Warning: ...\nTransient op started\n")
    assert not sizing.transient_fallback("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n")


def test_gate_loss_scales_below_the_band():
    conductance = np.array([[1e-3, 40e-3, -41e-3], [20e-6, 30e-6, 40e-6], [-1e-3, -40e-3, 41e-3]])
    device = Device(conductance, np.zeros((3, 3)))
    assert device.admittance(W0).real == pytest.approx(conductance, rel=1e-12)
    low = device.admittance(W0 / 10).real
    assert low[1] == pytest.approx(conductance[1] / 100, rel=1e-12)
    assert low[0] == pytest.approx(conductance[0], rel=1e-12)


def test_m1_candidates_keep_the_gate_node():
    elements = {}
    passives = {"xr1a": sizing.Passive(resistance=440.0), "xr1b": sizing.Passive(resistance=440.0)}
    coils = {"rl2": 6.13}
    m1 = sizing.Probe("xm1", sizing.NFET, sizing.mos_params(60, 0.15), vds=1.12, vbs=-1.5e-3,
                      vgs=0.745, current=3e-3)
    candidates = {probe.name: probe for probe in sizing.m1_candidates(elements, passives,
                                                                      coils, m1)}
    same = candidates["m1_60"]
    assert (same.vds, same.vgs, same.vbs) == pytest.approx((m1.vds, m1.vgs, m1.vbs), abs=1e-12)
    wider = candidates["m1_120"]
    # the drain drops by the added current in r1 and l2's loss; gate and source stay
    assert wider.vds == pytest.approx(1.12 - 3e-3 * (220.0 + 6.13), rel=1e-9)
    assert (wider.vgs, wider.vbs) == pytest.approx((0.745, -1.5e-3), abs=1e-12)
    assert wider.params["nf"] == 120


def test_m3_is_the_smallest_that_saturates():
    devices = {f"m3_{fingers}": Device(np.zeros((3, 3)), np.zeros((3, 3)),
                                       vdsat=0.04 * 40 / fingers)
               for fingers in sizing.M3_FINGERS}
    assert sizing.size_m3(devices, 0.25) == 8
    assert sizing.size_m3(devices, 0.1) == 16
    with pytest.raises(SimulationError, match="saturates"):
        sizing.size_m3(devices, 0.01)
