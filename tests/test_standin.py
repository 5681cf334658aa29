import pytest

from conftest import CELLS, ROOT
from zinc_pins import delay, liberty, standin
from zinc_pins.netlist import read_cell
from zinc_pins.standin import Item, StandInError

IOBUF = read_cell(CELLS / "zp_iobuf_1")
COMMITTED = ROOT / "lib" / "zinc_pins__tt_027C_1v80.lib"
ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run",
               "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


@pytest.fixture(scope="module")
def library():
    return liberty.read_library(COMMITTED)


@pytest.fixture(scope="module")
def bench():
    return delay.DelayBench([IOBUF], 1.8, liberty.read_header(COMMITTED).delay_thresholds(), [])


def item(kind="cell_rise", table=100e-12, name="enable"):
    return Item("OE", "PAD", f"three_state_{name}", kind, "grid", 100e-12, 80e-15, table, ())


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


# items and deck

def test_items_cover_every_written_table(library, bench):
    found = standin.items(IOBUF, library, bench)
    names = {entry.name for entry in found}
    assert len(names) == len(found) == 20
    assert "oe_pad_disable_cell_fall_between" in names and "pad_y_combinational_rise_transition_grid" in names
    assert not any(name.startswith("a_pad") for name in names)

    # an enable rise is driven from A high only, and a PAD rise to Y from both levels of A
    by_name = {entry.name: entry for entry in found}
    assert [dict(arc.side) for arc in by_name["oe_pad_enable_cell_rise_grid"].sides] == [{"A": 1}]
    assert len(by_name["pad_y_combinational_cell_rise_grid"].sides) == 2


def test_deck_pulls_to_the_opposite_rail_and_leaves_out_pad(library, bench):
    found = [entry for entry in standin.items(IOBUF, library, bench) if entry.name == "oe_pad_enable_cell_rise_grid"]
    runs = [(found[0], arc) for arc in found[0].sides]
    text = standin.deck(IOBUF, runs, bench, "header.spice", "cells.spice", 1.8, {"PAD": 50e-15})
    drive = 1e4 * (found[0].load - 50e-15 + 100e-15) / 0.1e-9
    assert f"vp0_pulled p0_pulled 0 dc 0 pwl(0 0 2e-10 0 2.01e-10 {drive:.6g} 1.7e-09 {drive:.6g} 1.701e-09 0)" in text
    assert "bp0_pull n0_pad 0 i = v(p0_pulled) * (v(n0_pad) - 0) / 10000" in text
    assert f"c0_load n0_pad 0 {found[0].load - 50e-15:.6g}" in text
    assert ".meas tran d0 trig v(n0_oe) val=0.9 rise=1 targ v(n0_pad) val=0.9 rise=1" in text


def test_disable_measures_its_move(library, bench):
    found = [entry for entry in standin.items(IOBUF, library, bench) if entry.name == "oe_pad_disable_cell_fall_grid"]
    runs = [(found[0], arc) for arc in found[0].sides]
    text = standin.deck(IOBUF, runs, bench, "header.spice", "cells.spice", 1.8, {"PAD": 50e-15})
    # the pull is on throughout, and the move is taken from PAD's level at the operating point
    assert "vp0_pulled p0_pulled 0 dc 0 pwl(0 1 1 1)" in text
    assert "bn0_move n0_move 0 v = v(n0_pad) - v(n0_hold)" in text
    assert ".meas tran d0 trig v(n0_oe) val=0.9 fall=1 targ v(n0_move) val=-0.18 fall=1" in text


def test_index_under_the_pins_own_capacitance_fails(library, bench):
    found = [entry for entry in standin.items(IOBUF, library, bench) if entry.name == "oe_pad_enable_cell_rise_grid"]
    runs = [(found[0], arc) for arc in found[0].sides]
    with pytest.raises(StandInError, match="under the pin's own capacitance"):
        standin.deck(IOBUF, runs, bench, "header.spice", "cells.spice", 1.8, {"PAD": found[0].load})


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
    assert value == pytest.approx(103e-12) and error == pytest.approx(3.0)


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
