import ast
import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, CELLS, ROOT
from zinc_pins import liberty
from zinc_pins.checks import standin
from zinc_pins.checks.standin import Item, Side, StandInError
from zinc_pins.netlist import read_cell

IOBUF = read_cell(CELLS / "zp_iobuf_1")
COMMITTED = ROOT / "lib" / "zinc_pins__tt_027C_1v80.lib"
ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run",
               "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


@pytest.fixture(scope="module")
def library():
    return liberty.read_library(COMMITTED)


@pytest.fixture(scope="module")
def thresholds():
    return dict(liberty.read_header(COMMITTED).thresholds)


def item(kind="cell_rise", table=100e-12, name="enable"):
    return Item("OE", "PAD", f"three_state_{name}", kind, "grid", 100e-12, 80e-15, table, ())


def named(library, name):
    found = [entry for entry in standin.items(IOBUF, library) if entry.name == name]
    return [(found[0], side) for side in found[0].sides]


# corner and library

def test_environment_names_what_is_missing(monkeypatch):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(StandInError, match="SIGNOFF_NETLIST not set"):
        standin.environment()


def test_garbled_supply_fails(monkeypatch):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "1v8")
    with pytest.raises(StandInError, match="no number"):
        standin.environment()


@pytest.mark.parametrize("process, vdd, temp, count", [("tt", 1.8, 27, 1), ("tt", 1.62, 27, 0), ("ss", 1.8, 27, 0)])
def test_library_of_the_corner(process, vdd, temp, count):
    if count:
        path, _ = standin.corner_library(ROOT / "lib", process, vdd, temp)
        assert path == COMMITTED
    else:
        with pytest.raises(StandInError, match="0 libraries"):
            standin.corner_library(ROOT / "lib", process, vdd, temp)


def test_rising_kinds():
    assert [standin.rising(kind) for kind in standin.TABLE_KINDS] == [True, True, False, False]
    with pytest.raises(StandInError, match="rise_delay is not one of"):
        standin.rising("rise_delay")


# side states and interpolation

def test_side_states_of_the_iobuf():
    groups = [(pin, output, timing_type, when) for pin, output, timing_type, when, _ in
              standin.timing_groups(liberty.read_library(COMMITTED), IOBUF)]
    assert groups == [("A", "PAD", "combinational", None), ("OE", "PAD", "three_state_enable", None),
                      ("OE", "PAD", "three_state_disable", None), ("PAD", "Y", "combinational", None)]

    # OE high drives PAD to A, and PAD to Y runs only with OE low, at both levels of A
    a_low, a_high = (("A", 0),), (("A", 1),)
    pad_low, pad_high = (("A", 0), ("OE", 0)), (("A", 1), ("OE", 0))
    expected = {
        ("OE", "PAD", "three_state_enable"): [Side(a_low, True, False, 0), Side(a_high, True, True, 1)],
        ("OE", "PAD", "three_state_disable"): [Side(a_low, False, True, 0), Side(a_high, False, False, 1)],
        ("PAD", "Y", "combinational"): [Side(pad_low, True, True, None), Side(pad_low, False, False, None),
                                        Side(pad_high, True, True, None), Side(pad_high, False, False, None)],
        ("A", "PAD", "combinational"): [Side((("OE", 1),), True, True, None), Side((("OE", 1),), False, False, None)],
        ("A", "Y", "combinational"): [],
        ("OE", "Y", "combinational"): [],
    }
    for (pin, output, timing_type), sides in expected.items():
        assert standin.side_states(IOBUF, pin, output, timing_type) == sides, (pin, output, timing_type)


def test_when_picks_its_side_states():
    assert standin.matches(IOBUF, None, (("A", 0),))
    assert standin.matches(IOBUF, "A&!OE", (("A", 1), ("OE", 0)))
    assert not standin.matches(IOBUF, "A&!OE", (("A", 0), ("OE", 0)))
    with pytest.raises(StandInError, match="when"):
        standin.matches(IOBUF, "B", (("A", 0),))


def test_interpolation_inside_the_last_grid_cell():
    # corners of the last cell are 6, 9, 8 and 14; at u = 0.75 and v = 1/3,
    # 0.25 * 2/3 * 6 + 0.75 * 2/3 * 8 + 0.25 * 1/3 * 9 + 0.75 * 1/3 * 14 = 1 + 4 + 0.75 + 3.5
    table = liberty.Table([1.0, 2.0, 4.0], [10.0, 20.0, 50.0], [[1.0, 2.0, 3.0], [4.0, 6.0, 9.0], [5.0, 8.0, 14.0]])
    assert standin.interpolate(table, 3.5, 30.0) == pytest.approx(9.25, abs=1e-12)
    assert standin.interpolate(table, 2.0, 50.0) == 9.0


def test_items_cover_every_written_table(library):
    found = standin.items(IOBUF, library)
    names = {entry.name for entry in found}
    assert len(names) == len(found) == 28
    assert "oe_pad_disable_cell_fall_between" in names and "pad_y_combinational_rise_transition_grid" in names
    assert len([name for name in names if name.startswith("a_pad_combinational")]) == 8

    # an enable rise is driven from A high only, and a PAD rise to Y from both levels of A
    by_name = {entry.name: entry for entry in found}
    assert [dict(side.levels) for side in by_name["oe_pad_enable_cell_rise_grid"].sides] == [{"A": 1}]
    assert len(by_name["pad_y_combinational_cell_rise_grid"].sides) == 2
    assert [dict(side.levels) for side in by_name["a_pad_combinational_cell_fall_grid"].sides] == [{"OE": 1}]


# deck

def test_deck_pulls_to_the_opposite_rail_and_leaves_out_pad(library, thresholds):
    runs = named(library, "oe_pad_enable_cell_rise_grid")
    entry = runs[0][0]
    text = standin.deck(IOBUF, runs, thresholds, "header.spice", "cells.spice", 1.8, {"PAD": 50e-15})
    drive = 1e4 * (entry.load - 50e-15 + 100e-15) / 0.1e-9
    assert f"vp0_pulled p0_pulled 0 dc 0 pwl(0 0 2e-10 0 2.01e-10 {drive:.6g} 1.7e-09 {drive:.6g} 1.701e-09 0)" in text
    assert "bp0_pull n0_pad 0 i = v(p0_pulled) * (v(n0_pad) - 0) / 10000" in text
    assert f"c0_load n0_pad 0 {entry.load - 50e-15:.6g}" in text
    assert ".meas tran d0 trig v(n0_oe) val=0.9 rise=1 targ v(n0_pad) val=0.9 rise=1" in text


def test_disable_measures_its_move(library, thresholds):
    runs = named(library, "oe_pad_disable_cell_fall_grid")
    text = standin.deck(IOBUF, runs, thresholds, "header.spice", "cells.spice", 1.8, {"PAD": 50e-15})
    # the pull is on throughout, and the move is taken from PAD's level at the operating point
    assert "vp0_pulled p0_pulled 0 dc 0 pwl(0 1 1 1)" in text
    assert "bn0_move n0_move 0 v = v(n0_pad) - v(n0_hold)" in text
    assert ".meas tran d0 trig v(n0_oe) val=0.9 fall=1 targ v(n0_move) val=-0.18 fall=1" in text


def test_ramp_takes_the_edges_own_thresholds(library, thresholds):
    runs = named(library, "pad_y_combinational_cell_fall_grid")
    slew = runs[0][0].slew
    skewed = thresholds | {"slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0}
    text = standin.deck(IOBUF, runs, skewed, "header.spice", "cells.spice", 1.8, {"PAD": 50e-15})
    assert f"v0_pad n0_pad 0 pwl(0 1.8 2.2e-09 1.8 {2.2e-9 + slew / 0.8:.6g} 0)" in text


def test_index_under_the_pins_own_capacitance_fails(library, thresholds):
    runs = named(library, "oe_pad_enable_cell_rise_grid")
    with pytest.raises(StandInError, match="under the pin's own capacitance"):
        standin.deck(IOBUF, runs, thresholds, "header.spice", "cells.spice", 1.8, {"PAD": runs[0][0].load})


# the deck does not follow the benches it judges

def copy_package(folder):
    shutil.copytree(ROOT / "zinc_pins", folder / "zinc_pins", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def bench_deck(folder, run):
    """The deck that `zinc-pins arcs-bench zp_iobuf_1` writes at tt_nom_27 with the package in folder, and the
    product's ramp for a 100 ps slew there.

    An ngspice that fails at once stands in on PATH, so the bench stops after writing its deck.
    """
    tools = folder / "tools"
    tools.mkdir(exist_ok=True)
    (tools / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    # the package is installed editable from elsewhere, so PYTHONPATH puts the copy first
    environment = dict(os.environ, PYTHONPATH=str(folder), PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    environment |= ENVIRONMENT | {"SIGNOFF_DIR": str(folder / run)}
    done = subprocess.run([sys.executable, "-m", "zinc_pins.cli", "arcs-bench", "zp_iobuf_1", "--lib-folder",
                           str(ROOT / "lib"), "--cell-folder", str(CELLS), "--build", str(folder / "build")],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    assert "ngspice failed" in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]

    thresholds = dict(liberty.read_header(COMMITTED).thresholds)
    code = f"from zinc_pins import delay; print(delay.ramp_of(1e-10, {thresholds}))"
    ramp = subprocess.run([sys.executable, "-c", code], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert ramp.returncode == 0, ramp.stderr[-2000:]
    return (folder / run / "arcs.sp").read_text(), float(ramp.stdout)


def test_bench_imports_none_of_the_modules_it_judges():
    tree = ast.parse((ROOT / "zinc_pins" / "checks" / "standin.py").read_text())
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            imported |= {node.module or ""} | {f"{node.module or ''}.{alias.name}" for alias in node.names}
        elif isinstance(node, ast.Import):
            imported |= {alias.name for alias in node.names}
    judged = ("delay", "flow", "summation", "tables", "devices", "grids")
    assert not [name for name in imported if name.strip(".").split(".")[-1] in judged]
    assert "logic" in {name.strip(".").split(".")[-1] for name in imported}


def test_product_ramp_leaves_the_deck_unchanged(tmp_path):
    folder = copy_package(tmp_path)
    deck, ramp = bench_deck(folder, "unpatched")

    # fuzz 0, so a patch whose context has moved fails here
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i",
                              str(CASES / "standin" / "ramp_full_swing.patch")],
                             cwd=folder, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, f"ramp_full_swing.patch no longer applies: {applied.stdout}{applied.stderr}"

    patched_deck, patched_ramp = bench_deck(folder, "patched")
    assert patched_ramp != pytest.approx(ramp, rel=1e-3, abs=0)
    assert patched_deck == deck


# measures and picks

def test_missing_or_failed_measure_fails():
    runs = [(item("rise_transition"), None)]
    with pytest.raises(StandInError, match="no s0"):
        standin.read_measures("d0 = 1.0e-10\n", runs)
    with pytest.raises(StandInError, match="s0 = failed"):
        standin.read_measures("d0 = 1.0e-10\ns0 = failed\n", runs)
    assert standin.read_measures("d0 = 1.0e-10 targ= 2e-10\ns0 = 5e-11\n", runs) == {0: (1e-10, 5e-11)}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_is_taken(order):
    entry = item(table=100e-12)
    runs = [(entry, "side a"), (entry, "side b")]
    measured = dict(enumerate([(99e-12, None), (103e-12, None)][::order]))
    value, error = standin.errors(runs, measured, 1.0)[entry]
    assert value == pytest.approx(103e-12, rel=1e-9, abs=0) and error == pytest.approx(3.0, rel=1e-9)


def test_transition_is_derated():
    entry = item("rise_transition", table=50e-12)
    value, error = standin.errors([(entry, "side")], {0: (1e-10, 60e-12)}, 1.2)[entry]
    assert value == pytest.approx(50e-12) and error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_either_way(order):
    low, high = item("cell_rise"), item("cell_fall")
    found = dict([(low, (0.0, -4.0)), (high, (0.0, 3.0))][::order])
    assert standin.worst(found) == low


def test_no_item_fails():
    with pytest.raises(StandInError, match="no item"):
        standin.worst({})
