import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bowvane import sizing
from bowvane.measure import MeasureError
from bowvane.sizing import Device

ROOT = Path(__file__).resolve().parent.parent
W = sizing.W


def nodal_gate_impedance(gm, cgs, cgd, gds, cdb, load):
    # gate and drain nodes, 1 A into the gate
    y = np.array([[1j * W * (cgs + cgd), -1j * W * cgd],
                  [gm - 1j * W * cgd, gds + 1j * W * (cgd + cdb) + load]])
    return np.linalg.solve(y, [1.0, 0.0])[0]


def test_series_formula_against_a_nodal_solution():
    gm, cgs, cgd, load = 40e-3, 0.30e-12, 60e-15, 1j * W * 6e-12
    nodal = nodal_gate_impedance(gm, cgs, cgd, 0.0, 0.0, load)
    rf = sizing.feedback_resistance(6e-12, gm, cgd)
    qf = sizing.feedback_q(rf, cgs + cgd)
    assert rf == pytest.approx(2500.0)
    formula = sizing.series_impedance(rf, qf, cgs + cgd)
    assert formula.real == pytest.approx(nodal.real, rel=0.01)
    assert formula.imag == pytest.approx(nodal.imag, rel=0.01)
    assert formula.real == pytest.approx(12.98, abs=0.1)


def test_lossy_formula_is_the_nodal_solution():
    m1 = Device(gm=43e-3, cgs=0.285e-12, cgd=74e-15, gds=1.8e-3, cdb=85e-15)
    load = 5.5e-3 + 1j * W * 123e-15
    nodal = nodal_gate_impedance(m1.gm, m1.cgs, m1.cgd, m1.gds, m1.cdb, load)
    assert sizing.gate_impedance(m1, load) == pytest.approx(nodal, rel=1e-12)
    # the drain load's loss halves re[zin] against the lossless formula
    ceff = load.imag / W + m1.cdb
    rf = sizing.feedback_resistance(ceff, m1.gm, m1.cgd)
    lossless = sizing.series_impedance(rf, sizing.feedback_q(rf, m1.ct), m1.ct)
    assert nodal.real == pytest.approx(26.1, abs=0.5)
    assert lossless.real > 2 * nodal.real


def test_effective_capacitance_and_q_by_hand():
    assert sizing.effective_capacitance(1e-12, sizing.F / 2) == pytest.approx(0.75e-12)
    assert sizing.effective_capacitance(1e-12, 2 * sizing.F) == pytest.approx(-3e-12)
    rf = sizing.feedback_resistance(0.75e-12, 40e-3, 60e-15)
    assert rf == pytest.approx(312.5)
    assert sizing.feedback_q(rf, 0.36e-12) == pytest.approx(1.72473, rel=1e-5)
    assert sizing.resonance(4e-9, 1e-12) == pytest.approx(2.51646e9, rel=1e-5)


def test_tank_from_the_drain_load():
    m1 = Device(gm=43e-3, cgs=0.285e-12, cgd=74e-15, gds=1.8e-3, cdb=80e-15)
    out = 0.4e-3 + 1j * W * 200e-15
    load = out + 1 / (226.0 + 1j * W * 4e-9)
    tank = sizing.drain_tank(m1, load, out)
    assert tank.cout == pytest.approx(280e-15)
    assert tank.coil == pytest.approx((226.0 ** 2 + (W * 4e-9) ** 2) / (W ** 2 * 4e-9))
    assert tank.ceff == pytest.approx(load.imag / W + m1.cdb, rel=1e-9)
    assert tank.f0 < sizing.F
    assert tank.conductance == pytest.approx(load.real + m1.gds)
    with pytest.raises(MeasureError, match="not inductive"):
        sizing.drain_tank(m1, out + 1j * 1e-3, out)


def test_two_port_from_two_drives():
    y = np.array([[2e-5 + 5.5e-3j, 1e-5 - 1.1e-3j], [43e-3 - 2e-3j, 1.8e-3 + 2.4e-3j]])
    voltages = np.array([[26 - 88j, 11.7 - 2.7j], [132 + 447j, 58 - 15j]])
    currents = y @ voltages
    runs = [{"vg": voltages[0, k], "vd": voltages[1, k], "ig": currents[0, k],
             "id": currents[1, k]} for k in range(2)]
    assert sizing.two_port(*runs) == pytest.approx(y, rel=1e-9)
    m1 = Device.from_two_port(y)
    assert m1.gm == pytest.approx(43e-3)
    assert m1.cgd == pytest.approx(1.1e-3 / W)
    assert m1.ct == pytest.approx(5.5e-3 / W)
    assert m1.gds == pytest.approx(1.8e-3)
    assert m1.cdb == pytest.approx((2.4e-3 - 1.1e-3) / W)
    with pytest.raises(MeasureError, match="dependent"):
        sizing.two_port(runs[0], runs[0])


def test_sizing_steps_by_hand():
    assert sizing.m1_fingers(3e-3, 10e-6) == 60
    assert sizing.m1_fingers(2.95e-3, 10e-6) == 60
    assert sizing.m2_width(1.3e-3, 8e-6) == 160
    assert sizing.m3_width(160, 0.2, 0.4) == 40
    assert sizing.m3_width(160, 0.1687, 0.243) == 80
    with pytest.raises(MeasureError):
        sizing.m3_width(160, 0.2, -0.1)


def test_fingers_for_a_rezin_target():
    m1 = Device(gm=43e-3, cgs=0.285e-12, cgd=74e-15, gds=1.8e-3, cdb=85e-15)
    load = 5.5e-3 + 1j * W * 123e-15
    half = sizing.gate_impedance(m1.scaled(0.5), load).real
    assert half > sizing.gate_impedance(m1, load).real
    assert sizing.fingers_for_rezin(half, m1, 60, load) == 30
    assert sizing.fingers_for_rezin(sizing.gate_impedance(m1, load).real, m1, 60, load) == 60


def write_run(folder, op=None, complex_vectors=True):
    values = {name: 1.0 for name in sizing.OPERATING_POINT} if op is None else op
    (folder / "op.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    for name in ("gate.txt", "drain.txt"):
        vectors = ("vg", "vd", "ig", "id", "iout")
        if complex_vectors:
            header = "frequency " + " ".join(f"{vector} {vector}" for vector in vectors)
            row = "2.44e9 " + " ".join("1.0 0.5" for _ in vectors)
        else:
            header = "frequency " + " ".join(vectors)
            row = "2.44e9 " + " ".join("1.0" for _ in vectors)
        (folder / name).write_text(f"{header}\n{row}\n")
    (folder / "rfin.txt").write_text("frequency zrfin zrfin\n1e8 10 -5\n2e10 3 1\n")


def test_run_output_is_read(tmp_path):
    write_run(tmp_path)
    figures, runs, zrfin = sizing.read_run(tmp_path)
    assert figures["rlg"] == 1.0
    assert runs[0]["vg"] == 1.0 + 0.5j
    assert zrfin.real.min() == 3


def test_missing_or_garbled_run_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        sizing.read_run(tmp_path)
    write_run(tmp_path, op={"m1_id": 1.0})
    with pytest.raises(MeasureError, match="no m1_nf"):
        sizing.read_run(tmp_path)
    write_run(tmp_path)
    (tmp_path / "op.txt").write_text("m1_id = 3e-3,oops\n")
    with pytest.raises(MeasureError, match="not a number"):
        sizing.read_run(tmp_path)
    write_run(tmp_path, complex_vectors=False)
    with pytest.raises(MeasureError, match="no complex vector"):
        sizing.read_run(tmp_path)
    write_run(tmp_path)
    (tmp_path / "drain.txt").write_text("frequency vg vg\n2.44e9 1\n")
    with pytest.raises(MeasureError):
        sizing.read_run(tmp_path)


def test_table_needs_both_corners_and_whole_results(tmp_path):
    figures = {key: 1.0 for _, key, _ in sizing.ROWS}
    figures.update({key: 2.0 for _, key, drawn, _, _ in sizing.SIZES})
    figures.update({drawn: 3.0 for _, _, drawn, _, _ in sizing.SIZES})
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / sizing.RESULTS).write_text(
            json.dumps({"corner": corner, "figures": figures}))
    text = sizing.table(sizing.read_results([tmp_path]))
    assert "M3 width, headroom" in text and "ohm" in text
    assert len(text.splitlines()) == len(sizing.ROWS) + len(sizing.SIZES) + 3
    (tmp_path / "ss" / sizing.RESULTS).unlink()
    with pytest.raises(MeasureError, match="no result at ss"):
        sizing.table(sizing.read_results([tmp_path]))
    (tmp_path / "tt" / sizing.RESULTS).write_text("{\"corner\": \"tt\"")
    with pytest.raises(MeasureError, match="not a sizing result"):
        sizing.read_results([tmp_path])
    with pytest.raises(MeasureError, match="no sizing.json"):
        sizing.read_results([tmp_path / "ss"])


def test_command_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bowvane.sizing", "rezin"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr and result.stdout == ""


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


def run_sizing(tmp_path, *corner):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path / "run"
    folder.mkdir()
    # the kit's devices with nf need ngspice's hsa compatibility, as in signoff's runs
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n"
                                         "set ng_nomodcheck\n")
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(kit_header(tmp_path / "header.spice", *corner)))
    result = subprocess.run([sys.executable, "-m", "bowvane.sizing", "rezin"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier(), line
        figures[name] = float(value)
    assert "bench_cpu_s" in figures
    return figures


def test_rezin_at_typical(tmp_path):
    figures = run_sizing(tmp_path, "tt", "nom", 27, 1.8)
    assert figures["rezin_error_pct"] < 20
    assert 15 < figures["rezin_ngspice_ohm"] < 40
    assert figures["rezin_lossless_ohm"] > 1.5 * figures["rezin_ngspice_ohm"]
    assert figures["m1_fingers"] == figures["m1_fingers_drawn"] == 60
    assert figures["m2_width_um"] == figures["m2_width_drawn_um"] == 160
    assert figures["f0_ghz"] < 2.44 and figures["ceff_ff"] > 0
    assert 0.5 < figures["m3_vsd_v"] < 0.8
