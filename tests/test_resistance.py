import os
import subprocess
import sys
from pathlib import Path

import pytest

from bowvane import resistance
from bowvane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

GEOMETRY = {"finger_width": 5.0, "finger_count": 60, "gate_length": 0.15, "finger_pitch": 0.48,
            "gate_contact_ends": 2, "gate_contacts_per_end": 30, "source_strap_width": 2.4,
            "source_strap_length": 1.0, "source_strap_count": 2, "drain_plate_width": 0.7,
            "strap": 1.3}


def kit():
    return resistance.read_kit_resistance(CASES / "tech_extract.txt")


def test_kit_values_in_ohm():
    sheets, contacts = kit()
    assert sheets["allpolynonres"] == pytest.approx(48.2)
    assert sheets["allm2"] == pytest.approx(0.125)
    assert contacts["pc"] == pytest.approx(152.0) and contacts["xpc"] == pytest.approx(152.0)
    assert "mimcc" not in contacts


def test_gate_and_source_by_hand():
    gate, source = resistance.input_device_resistance(GEOMETRY, *kit())
    # poly 48.2 (5/0.15)/12/60, contacts (152 + 9.3)/30/2, buses 0.0625 (28.8/1.3)/3/2
    assert gate == pytest.approx(2.23148 + 2.68833 + 0.23077, rel=1e-4)
    # in each of 31 strips 14 diffusion contacts, 2 x 5 metal 1 contacts beside the drain plate
    # and 2 x 3 vias, then the plate fed from both sides and two straps
    assert source == pytest.approx((185 / 14 + 9.3 / 10 + 4.5 / 6) / 31
                                   + 0.125 * 28.8 / 2.4 / 12 + 0.125 / 2.4 / 2, rel=1e-4)


def test_one_ended_gate_is_higher():
    both, _ = resistance.input_device_resistance(GEOMETRY, *kit())
    one, _ = resistance.input_device_resistance({**GEOMETRY, "gate_contact_ends": 1}, *kit())
    # the poly goes from w/12l to w/3l and the contacts and buses double
    assert one == pytest.approx(4 * 2.23148 + 2 * 2.68833 + 2 * 0.23077, rel=1e-4)
    assert one > 2 * both


def test_missing_geometry_fails():
    partial = dict(GEOMETRY)
    del partial["gate_contacts_per_end"]
    with pytest.raises(MeasureError, match="gate_contacts_per_end"):
        resistance.input_device_resistance(partial, *kit())


def test_fingers_rewired_in_either_order():
    text, fingers = resistance.insert_resistors((CASES / "core_fingers.spice").read_text(), 5.0, 0.6)
    lines = text.splitlines()
    assert fingers == 3
    assert any(line.startswith("X1 d1 g1_poly s1 VSS ") for line in lines)
    assert any(line.startswith("X2 s1 g1_poly d1 VSS ") for line in lines)
    assert any(line.startswith("X3 d1 g1_poly s1 VSS ") and "w=5" in line for line in lines)
    assert any(line.startswith("X0 VSS VSS VSS VSS ") for line in lines)
    assert any(line.startswith("X4 d2 G2 VSS VSS ") for line in lines)
    assert "rgate_calc G1 g1_poly 5" in lines and "rsource_calc s1 VSS 0.6" in lines
    assert lines.index("rsource_calc s1 VSS 0.6") < lines.index(".ends")


def test_netlist_without_the_core_or_its_fingers_fails():
    with pytest.raises(MeasureError, match="neither bowvane_rf nor a flat bowvane_macro"):
        resistance.insert_resistors(".subckt other a b\nr1 a b 1\n.ends\n", 5.0, 0.6)
    with pytest.raises(MeasureError, match="has no"):
        resistance.insert_resistors(".subckt bowvane_rf VDD VSS G1\nr1 G1 VSS 1\n.ends\n", 5.0, 0.6)


def test_fingers_rewired_in_the_flat_macro_and_the_core_alike():
    core = (CASES / "core_fingers.spice").read_text()
    text, fingers = resistance.insert_resistors(core + (CASES / "macro_flat.spice").read_text(), 5.0, 0.6)
    lines = text.splitlines()
    assert fingers == 5
    assert any(line.startswith("X0 xrf_d1 xrf_g1_poly xrf_s1 VSS ") for line in lines)
    assert any(line.startswith("X1 xrf_s1 xrf_g1_poly xrf_d1 VSS ") for line in lines)
    assert any(line.startswith("X2 xrf_d2 G2 VSS VSS ") for line in lines)
    assert "rgate_calc G1 xrf_g1_poly 5" in lines and "rsource_calc xrf_s1 VSS 0.6" in lines
    assert "rgate_calc G1 g1_poly 5" in lines
    assert lines.index("rsource_calc xrf_s1 VSS 0.6") == len(lines) - 2 and lines[-1] == ".ends"


def test_deck_cells_as_signoff_treats_them(tmp_path):
    body = [f".include {ROOT}/circuits/bowvane.spice", f".include {ROOT}/circuits/bowvane_macro.spice",
            "let vd1 = v(xdut.xmacro.xrf.d1)", "let g1 = v(xdut.xmacro.g1)"]
    flat = resistance.joined((CASES / "macro_flat.spice").read_text())
    kept = resistance.own_cells(body, flat)
    assert f".include {ROOT}/circuits/bowvane_macro.spice" not in kept
    assert kept[-2:] == ["let vd1 = v(xdut.xmacro.xrf_d1)", "let g1 = v(xdut.xmacro.g1)"]
    assert [line for line in kept if "circuits" in line] == [f".include {ROOT}/circuits/bowvane.spice"]
    leaves = resistance.joined((CASES / "core_fingers.spice").read_text())
    kept = resistance.own_cells(body, leaves)
    assert kept[-2:] == body[-2:] and kept[-4:-2] == body[:2]
    assert kept[:2] == [f".include {ROOT}/circuits/bowvane_ref.spice", f".include {ROOT}/circuits/bowvane_bias.spice"]


def test_layout_script_sets_the_geometry():
    geometry = resistance.read_geometry()
    gate, source = resistance.input_device_resistance(geometry, *kit())
    assert 0.5 < gate < 20 and 0.05 < source < 5


def test_deck_includes_resolved_from_the_project(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include circuits/bowvane.spice\nv1 a 0 1\n.end\n")
    title, body = resistance.deck_body(deck)
    assert title == "title"
    assert body[0] == f".include {ROOT / 'circuits' / 'bowvane.spice'}"
    deck.write_text("\n.include circuits/bowvane.spice\n")
    with pytest.raises(MeasureError, match="title"):
        resistance.deck_body(deck)


def test_command_without_a_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bowvane.resistance", "benches/sp.sp", "sp"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr and result.stdout == ""


def test_sensed_terminals_move_to_nodes_of_their_own():
    text = (ROOT / "circuits" / "bowvane_rf.spice").read_text()
    senses = (("xm1", "G1", "vgate"), ("xm1", "d1", "vdrain"), ("xcc", "d1", "vout"))
    lines = resistance.joined(resistance.sense_terminals(text, resistance.RF_CELL, senses))
    devices = {line.split()[0]: line.split() for line in lines if line.strip() and line[0] in "xv"}
    assert devices["xm1"][1:5] == ["d1_vdrain", "G1_vgate", "VSS", "VSS"]
    assert devices["xcc"][1:3] == ["G2", "d1_vout"]
    assert devices["vgate"] == ["vgate", "G1", "G1_vgate", "0"]
    assert devices["vdrain"] == ["vdrain", "d1", "d1_vdrain", "0"]
    assert devices["xr1a"][1:3] == ["d1", "TANK"]
    assert lines.index("vout d1 d1_vout 0") < next(index for index, line in enumerate(lines)
                                                    if line.startswith(".ends"))
    with pytest.raises(MeasureError, match="has no xm9"):
        resistance.sense_terminals(text, resistance.RF_CELL, [("xm9", "d1", "vdrain")])
    with pytest.raises(MeasureError, match="no terminal on d2"):
        resistance.sense_terminals(text, resistance.RF_CELL, [("xm1", "d2", "vdrain")])
