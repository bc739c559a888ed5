import json
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
SCHEMATIC = ROOT / "circuits" / "bowvane_macro.spice"

# the direction that each view gives a port of the macro
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "PD": "input", "GS": "input", "RFIN": "input", "TANK": "inout",
              "RFOUT": "output"}
XSCHEM_DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}


def schematic_ports():
    match = re.search(r"^\.subckt\s+bowvane_macro\s+(.*)$", SCHEMATIC.read_text(), re.M | re.I)
    assert match, "circuits/bowvane_macro.spice has no .subckt bowvane_macro"
    return match.group(1).split()


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def test_schematic_ports_are_the_macros():
    assert schematic_ports() == list(DIRECTIONS)


def test_black_box_ports_in_order_and_direction(tmp_path):
    out = tmp_path / "box.json"
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {VIEWS / 'bowvane_macro.v'}; "
                             f"write_json {out}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    module = json.loads(out.read_text())["modules"]["bowvane_macro"]
    assert module["attributes"].get("blackbox") in ("00000000000000000000000000000001", 1)
    ports = module["ports"]
    assert list(ports) == schematic_ports()
    assert {name: port["direction"] for name, port in ports.items()} == DIRECTIONS
    assert all(len(port["bits"]) == 1 for port in ports.values())


def test_symbol_netlists_as_the_schematic(tmp_path):
    sheet = tmp_path / "top.sch"
    sheet.write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                     f"C {{{VIEWS / 'bowvane_macro.sym'}}} 0 0 0 0 {{name=xmacro}}\n")
    subprocess.run([tool("xschem"), "-n", "-s", "-q", "--no_x", "-o", str(tmp_path), str(sheet)],
                   capture_output=True, text=True, timeout=120, cwd=tmp_path)
    netlist = (tmp_path / "top.spice").read_text()
    instance = re.search(r"^xmacro\s+(.*)\s+bowvane_macro$", netlist, re.M)
    expanded = re.search(r"^\.subckt\s+bowvane_macro\s+(.*)$", netlist, re.M)
    assert instance and expanded, netlist
    assert len(instance.group(1).split()) == len(schematic_ports())
    assert expanded.group(1).split() == schematic_ports()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", (VIEWS / "bowvane_macro.sym").read_text(), re.M)
    assert {name: XSCHEM_DIRECTIONS[direction] for name, direction in pins} == DIRECTIONS
