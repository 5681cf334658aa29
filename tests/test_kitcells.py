import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, plain_ngspice, run_fresh, zinc_pins
from zinc_pins import corners, delay, grids, kit, kitcells, logic, sides, summation
from zinc_pins.netlist import Device, NetlistError
from zinc_pins.simulator import Simulator
from zinc_pins.tables import DeviceTable

A21OI, MUX2I, EBUFN = "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_4"


@pytest.fixture(scope="module")
def kit_cells():
    return {cell.name: cell for cell in kitcells.read_kit_cells([A21OI, MUX2I, EBUFN])}


# reading the kit

def test_cells_come_from_the_kit_as_they_lie(kit_cells):
    a21oi = kit_cells[A21OI]
    assert a21oi.inputs == ["A1", "A2", "B1"] and a21oi.outputs == ["Y"]
    assert len(a21oi.devices) == 12
    assert a21oi.text.startswith(f".subckt {A21OI} ") and a21oi.text.rstrip().endswith(".ends")
    assert a21oi.text in kit.cell_spice().read_text()
    # 3.22 by 2.72 um in the kit's LEF
    assert a21oi.area == pytest.approx(8.7584, abs=1e-9)
    # the kit's netlists give no junction sizes
    assert all(not any((device.ad, device.as_, device.pd, device.ps)) for device in a21oi.devices)
    assert {device.w for device in a21oi.devices} == {0.65, 1.0}


def test_three_state_output_is_a_bus(kit_cells):
    ebufn = kit_cells[EBUFN]
    assert ebufn.three_state == {"Z": "(TE_B)"} and ebufn.inouts == []
    assert ebufn.buses == ["Z"] and ebufn.pins == ["A", "TE_B"]


def test_absent_cell_fails_with_its_name():
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__a21oi_7"):
        kitcells.read_kit_cells(["sky130_fd_sc_hd__a21oi_7"])


def test_cell_of_another_library_fails():
    with pytest.raises(NetlistError, match="zp_inv_1 is not a sky130_fd_sc_hd cell"):
        kitcells.read_kit_cells(["zp_inv_1"])


def test_nokit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kitcells.read_kit_cells([A21OI], "nokit")


def test_subcircuit_takes_the_whole_name():
    text = ".subckt cell_10 A Y\nX0 a\n.ends\n.subckt cell_1 A Y\nX1 b\n.ends\n"
    assert kitcells.subcircuit(text, "cell_1", "t") == ".subckt cell_1 A Y\nX1 b\n.ends\n"


def test_lef_without_size_fails():
    with pytest.raises(NetlistError, match="has no SIZE"):
        kitcells.lef_area("MACRO c\n  CLASS CORE ;\nEND c\n", "c", "t.lef")


def test_command_names_the_absent_cell(tmp_path):
    done = zinc_pins(["cells", "--kit-cells", "sky130_fd_sc_hd__a21oi_7", "--corner", "tt", "--vdd", "1.80",
                      "--temp", "25", "-o", str(tmp_path), "--build", str(tmp_path / "build")], tmp_path)
    assert done.returncode == 2
    assert "sky130_fd_sc_hd__a21oi_7" in done.stderr


def test_command_takes_a_folder_or_kit_cells(tmp_path):
    done = zinc_pins(["cells", "cells/", "--kit-cells", A21OI, "-o", str(tmp_path), "--build", str(tmp_path / "b")],
                     tmp_path)
    assert done.returncode == 2
    assert "not both or neither" in done.stderr


# side states of a three-state output

def test_disabled_output_is_held_at_either_level(kit_cells):
    ebufn = kit_cells[EBUFN]
    assert sides.pin_sides(ebufn, "A") == [{"TE_B": 0}, {"TE_B": 1, "Z": 0}, {"TE_B": 1, "Z": 1}]
    # the enable pin's edge leaves Z at A's level
    assert sides.pin_sides(ebufn, "TE_B") == [{"A": 0, "Z": 0}, {"A": 1, "Z": 1}]


# junction sizes

def device(**sizes):
    return Device("X0", "nfet_01v8", "d", "g", "s", "b", 0.65, 0.15, **sizes)


def test_junction_style():
    rule = grids.diffusion(0.65)
    assert summation.bare(device()) is True
    assert summation.bare(device(ad=rule["ad"], as_=rule["as"], pd=rule["pd"], ps=rule["ps"])) is False
    assert summation.bare(device(ad=rule["ad"] + 0.5e-6, as_=rule["as"], pd=rule["pd"], ps=rule["ps"])) is False
    with pytest.raises(summation.SummationError, match="neither"):
        summation.bare(device(ad=rule["ad"] + 2e-6, as_=rule["as"], pd=rule["pd"], ps=rule["ps"]))
    with pytest.raises(summation.SummationError, match="neither"):
        summation.bare(device(ad=rule["ad"]))


def table(bare):
    volts = np.array([0.0, 1.0])
    shape = (2, 2, 2, 2, 2, 3)
    charge = np.arange(np.prod(shape), dtype=float).reshape(shape) * 1e-16
    return DeviceTable("nfet_01v8", "tt_nom_25", volts, volts, volts, np.array([0.5, 1.0]), np.array([0.15, 0.3]),
                       charge, [(0.4, 2.0, 0.15, 1.0)], None, bare)


def test_bare_charges_come_from_their_own_table(tmp_path):
    plain = table(None)
    bare = table(plain.charge + 1e-15)
    point = (1.0, 0.15, 1.0, 0.0, 1.0)
    assert bare.charges(*point, bare=True) == pytest.approx(bare.charges(*point) + 1e-15, rel=1e-12, abs=0)
    with pytest.raises(ValueError, match="no bare junctions"):
        plain.charges(*point, bare=True)
    path = tmp_path / "table.npz"
    bare.save(path)
    assert np.array_equal(DeviceTable.load(path).charges(*point, bare=True), bare.charges(*point, bare=True))


def test_bare_table_of_another_shape_fails():
    with pytest.raises(ValueError, match="bare charge has shape"):
        table(np.zeros((2, 2, 2, 2, 3)))


# the pull of a three-state bench

def test_pull_drives_before_an_enabling_edge_and_holds_through_a_disabling_one():
    # 10 kohm over ten while it drives an unloaded output, 110 with 1 pF on it (100 fF of the cell's own assumed)
    assert delay.pull_wave("three_state_enable") == "0 0 2e-10 0 2.01e-10 10 1.7e-09 10 1.701e-09 0"
    assert delay.pull_wave("three_state_enable", 1e-12) == "0 0 2e-10 0 2.01e-10 110 1.7e-09 110 1.701e-09 0"
    assert delay.PULL_OFF + 1e-12 < delay.THREE_STATE_START
    assert delay.pull_wave("three_state_disable") == "0 1 1 1"
    assert delay.pull_wave("combinational") == delay.pull_wave(None) == "0 0 1 0"
    lines = delay.pull_lines("t3", "t3_z", "vpwr", "0 0 1 0")
    assert lines == ["vt3_pulled t3_pulled 0 dc 0 pwl(0 0 1 0)",
                     "bt3_pull t3_z 0 i = v(t3_pulled) * (v(t3_z) - v(vpwr)) / 10000"]


# bare junctions against a plain run

JUNCTION_DECK = """* nfet_01v8 0.65 by 0.15 um, drain junction drawn to the rule and with no sizes
.lib {models} tt
.temp 27
vd d 0 dc 0
vg g 0 dc 0
xrule d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={ad} as={ad} pd={pd} ps={pd}
xbare d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.control
save @m.xrule.msky130_fd_pr__nfet_01v8[capbd] @m.xbare.msky130_fd_pr__nfet_01v8[capbd]
dc vd 0 1.8 0.01
let rule = integ(@m.xrule.msky130_fd_pr__nfet_01v8[capbd])
let bare = integ(@m.xbare.msky130_fd_pr__nfet_01v8[capbd])
let rule_q = rule[180]
let bare_q = bare[180]
print rule_q bare_q
.endc
.end
"""


def test_bare_junction_against_plain_run(inverter_build, tmp_path):
    rule = grids.diffusion(0.65)
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = JUNCTION_DECK.format(models=models, ad=rule["ad"], pd=rule["pd"])
    found = plain_ngspice(deck, tmp_path, ("rule_q", "bare_q"), "junction.sp")
    table = DeviceTable.load(inverter_build.tables / "nfet_01v8.npz")

    # the two tables differ in the junctions alone, so their drain charge steps differ by the junction charges'
    def step(bare):
        return table.charges(0.65, 0.15, 0.0, 1.8, 0.0, bare)[1] - table.charges(0.65, 0.15, 0.0, 0.0, 0.0, bare)[1]

    assert found["bare_q"] > 0.2 * found["rule_q"]
    assert step(False) - step(True) == pytest.approx(found["rule_q"] - found["bare_q"], rel=0.02, abs=0)


# the bare-junction fault, applied to a copy

BARE_FAULT = ROOT / "tests" / "faults" / "bare_junction_dropped.patch"

SUMMED = """
import json, sys
from pathlib import Path
from zinc_pins import kitcells
from zinc_pins.summation import Summation, points
from zinc_pins.tables import DeviceTable

cell = kitcells.read_kit_cells([sys.argv[1]])[0]
tables = {path.stem: DeviceTable.load(path) for path in Path(sys.argv[2]).glob("*.npz")}
ops = {(pin, edge, side, held): volts for pin, edge, side, held, volts in json.loads(Path(sys.argv[3]).read_text())}
sums = Summation(cell, tables, 1.8)
out = {}
for point in points(cell):
    if not point.held:
        key = (point.pin, point.edge, point.side_text)
        value = sums.pin(ops[key + (False,)], ops[key + (True,)], point)
        out[" ".join(key)] = value["switching"] / value["swing"]
print(json.dumps(out))
"""


def mux_ops(build):
    """Operating points of every mux2i_1 point at tt_nom_27, cache off."""
    cell = kitcells.read_kit_cells([MUX2I])[0]
    sim = Simulator(corners.parse("tt"), build, jobs=2, use_cache=False)
    ops = summation.OpBench([cell], 1.8)
    sim.add(ops.lines())
    sim.add(cell.netlist_text())
    sim.load()
    return [[point.pin, point.edge, point.side_text, point.held, volts] for point, volts in ops.measure(sim).items()]


def summed_by(package, tables, ops, folder):
    """{pin edge side: switching charge over the swing} of every mux2i_1 point, summed by the zinc_pins in package."""
    environment = dict(os.environ, PYTHONPATH=str(package))
    done = subprocess.run([sys.executable, "-c", SUMMED, MUX2I, str(tables), str(ops)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-3000:]
    return json.loads(done.stdout)


def test_bare_junction_fault_moves_stranded_points_alone(inverter_build, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "zinc_pins", copy / "zinc_pins", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(BARE_FAULT)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, f"{BARE_FAULT.name} no longer applies: {applied.stdout}{applied.stderr}"

    ops = tmp_path / "ops.json"
    ops.write_text(json.dumps(run_fresh(mux_ops, [tmp_path / "build"])[0]))
    plain = summed_by(ROOT, inverter_build.tables, ops, tmp_path)
    faulty = summed_by(copy, inverter_build.tables, ops, tmp_path)

    # With S high A0's edge leaves Y where it is and its stack node floats, so the junctions set its level.
    # The sized ones put 0.0228 fF on the point at tt_nom_27, against 0.0227 fF at tt_nom_25 in the cells command.
    assert faulty["A0 rise A1&S"] - plain["A0 rise A1&S"] == pytest.approx(0.0228e-15, rel=0.02, abs=0)

    # the largest figure over side states, which the library writes, stays
    for pin in ("A0", "A1", "S"):
        for edge in ("rise", "fall"):
            keys = [key for key in plain if key.startswith(f"{pin} {edge} ")]
            assert max(faulty[key] for key in keys) == max(plain[key] for key in keys)
