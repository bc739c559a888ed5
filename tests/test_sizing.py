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
