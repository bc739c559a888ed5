import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bowvane import loop
from bowvane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def two_poles(frequencies, dc=1000.0, first=1e3, second=1e6):
    s = 1j * frequencies
    return dc / ((1 + s / first) * (1 + s / second))


def injections(amplifier, driver, load):
    # a driver of open-circuit gain -amplifier and output impedance driver, loading the load
    vb = 1 / (1 + amplifier + driver / load)
    va = vb - 1
    node = 1 / (1 / load + (1 + amplifier) / driver)
    ia = node * (1 + amplifier) / driver
    return va, vb, ia


def test_loop_gain_undoes_the_loading_of_both_sides():
    frequencies = np.geomspace(10, 1e9, 161)
    amplifier = two_poles(frequencies)
    driver = 1e6 / (1 + 1j * 2 * np.pi * frequencies * 1e6 * 0.8e-12)
    load = 1 / (1j * 2 * np.pi * frequencies * 0.2e-12)
    expected = amplifier * load / (load + driver)
    measured = loop.loop_gain(*injections(amplifier, driver, load))
    assert np.allclose(measured, expected, rtol=1e-9)
    # the voltage ratio alone is off where the driver's impedance matters
    va, vb, _ = injections(amplifier, driver, load)
    assert not np.allclose(-va / vb, expected, rtol=0.05)


def test_phase_margin_of_two_poles():
    frequencies = np.geomspace(10, 1e9, 161)
    gain = two_poles(frequencies)
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_poles(np.array([middle]))[0]) > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))
    figures = loop.margins(frequencies, gain)
    assert figures["unity_mhz"] == pytest.approx(low / 1e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["loop_dc_db"] == pytest.approx(60.0, abs=0.01)


def test_positive_feedback_or_no_crossing_fails():
    frequencies = np.geomspace(10, 1e9, 161)
    with pytest.raises(MeasureError, match="not a negative feedback"):
        loop.margins(frequencies, -two_poles(frequencies))
    with pytest.raises(MeasureError, match="stays above 1"):
        loop.margins(frequencies, two_poles(frequencies, dc=1e9, second=1e12))
    with pytest.raises(MeasureError, match="below 1"):
        loop.margins(frequencies, two_poles(frequencies, dc=0.5))


def test_break_moves_only_the_trim_gate():
    netlist = (".subckt bowvane_bias VDD VSS PD IREF G1 G2 VS4 VBP VBN\n"
               "xloadtrim trim mirror VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5\n"
               "xtrim g1r trim VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12\n"
               "+ ad=6.96 as=8.12\n"
               "xtrimcap trim VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
               ".ends\n")
    lines = loop.break_loop(netlist).splitlines()
    assert "xtrim g1r trim_gate VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12" in lines
    assert lines[1].startswith("xloadtrim trim mirror") and lines[3].startswith("xtrimcap trim VDD")
    assert lines[4:7] == ["vtrim_inject trim_gate trim_sense dc 0 ac {loop_vz}", "rtrim_sense trim_sense trim 1",
                          "itrim_inject 0 trim_gate dc 0 ac {loop_iz}"]
    assert lines[7] == ".ends"


def test_break_without_the_trim_device_fails():
    with pytest.raises(MeasureError, match="no sky130_fd_pr__pfet_01v8 gated by trim"):
        loop.break_loop(".subckt bowvane_bias VDD VSS\nxother a trim VSS VSS sky130_fd_pr__nfet_01v8\n.ends\n")
    with pytest.raises(MeasureError, match="not on g1r"):
        loop.break_loop(".subckt bowvane_bias VDD VSS\nxtrim sense trim VDD VDD sky130_fd_pr__pfet_01v8\n.ends\n")
    with pytest.raises(MeasureError, match="neither bowvane_bias nor a flat bowvane_macro"):
        loop.break_loop(".subckt other VDD VSS\nxtrim g1r trim VDD VDD sky130_fd_pr__pfet_01v8\n.ends\n")


def test_break_in_the_flat_macro_by_its_leaf_nets():
    lines = loop.break_loop((CASES / "macro_flat.spice").read_text(), bypass=True).splitlines()
    assert any(line.startswith("X3 xbias_g1r xbias_trim_gate VDD VDD ") for line in lines)
    assert any(line.startswith("X4 VDD xbias_trim_gate xbias_g1r VDD ") for line in lines)
    assert any(line.startswith("X5 xbias_trim xbias_mirror VDD VDD ") for line in lines)
    assert "rtrim_sense xbias_trim_sense xbias_trim 1" in lines
    assert any(line.startswith("X6 xbias_g1r VDD xbias_byp1 VSS ") for line in lines)
    assert any(line.startswith("X9 G2 VDD VS4 VSS ") for line in lines)
    assert any(line.startswith("X11 VS4 VSS VS4 VSS ") for line in lines)
    assert any(line.startswith("X12 xbias_enb xbias_en VSS VSS ") for line in lines)


def test_garbled_run_output_fails(tmp_path):
    path = tmp_path / "loop_v.txt"
    path.write_text("frequency va va vb vb\n1e3 1 0 2\n")
    with pytest.raises(MeasureError):
        loop.read_run(path)
    path.write_text("frequency va va vb vb ia ia\n1e3 1 0 2 0 3 0\n")
    frequencies, (va, vb, ia) = loop.read_run(path)
    assert (frequencies[0], va[0], vb[0], ia[0]) == (1e3, 1, 2, 3)


def test_command_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bowvane.loop"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "is not set" in result.stderr and result.stdout == ""


def test_bypass_holds_the_switches_closed_and_their_dummies_open():
    netlist = (".subckt bowvane_bias VDD VSS G1\n"
               "xtrim g1r trim VDD VDD sky130_fd_pr__pfet_01v8\n"
               "xms1 g1r en byp1 VSS nfet\nxmd1a G1 enb G1 VSS nfet\nxmd1b g1r enb g1r VSS nfet\n"
               "xms2 VS4 en G2 VSS nfet\nxmd2a G2 enb G2 VSS nfet\nxmd2b VS4 enb VS4 VSS nfet\n"
               "xmn9 en x2 VSS VSS nfet\nxmn10 enb en VSS VSS nfet\n.ends\n")
    lines = loop.break_loop(netlist, bypass=True).splitlines()
    assert "xms1 g1r VDD byp1 VSS nfet" in lines and "xms2 VS4 VDD G2 VSS nfet" in lines
    assert "xmd1a G1 VSS G1 VSS nfet" in lines and "xmd2b VS4 VSS VS4 VSS nfet" in lines
    assert "xmn9 en x2 VSS VSS nfet" in lines and "xmn10 enb en VSS VSS nfet" in lines
    assert "xms1 g1r en byp1 VSS nfet" in loop.break_loop(netlist).splitlines()
    with pytest.raises(MeasureError, match="5 bypass switches and dummies held"):
        loop.break_loop(netlist.replace("xmd2b VS4 enb VS4 VSS nfet\n", ""), bypass=True)
    with pytest.raises(MeasureError, match="switches across"):
        loop.break_loop(netlist.replace("xms2 VS4 en G2", "xms2 VS4 en G1"), bypass=True)
