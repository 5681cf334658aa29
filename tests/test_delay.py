import os
import re
import subprocess

import numpy as np
import pytest

from conftest import CELLS, ROOT
from zinc_pins import liberty
from zinc_pins.delay import KINDS, Arc, bilinear, crossing, halfway, least_loads, refine

COMMITTED = ROOT / "lib" / "zinc_pins__tt_027C_1v80.lib"
SPECIFY_SLEW = 0.122474
SPECIFY_LOAD = 3


def timing_tables(path, cell_name):
    """{(related pin, output): {kind: Table}} of one cell in a Liberty file."""
    cells = [group for group in liberty.find_groups(liberty.read_library(path), "cell") if group["names"] == [cell_name]]
    assert len(cells) == 1, f"{path.name} has {len(cells)} cells named {cell_name}"
    out = {}
    for pin in liberty.find_groups(cells[0], "pin"):
        for timing in liberty.find_groups(pin, "timing"):
            key = (timing["attributes"]["related_pin"], pin["names"][0])
            out[key] = {group["kind"]: liberty.read_table(group) for group in timing["groups"]}
    return out


def slew_row(table, slew):
    rows = [k for k, value in enumerate(table.index_1) if abs(value - slew) < 1e-6]
    assert rows, f"no input slew {slew} ns in {table.index_1}"
    return rows[0]


# one entry against a plain deck

def plain_deck(slew, load, second=3e-9, extra=()):
    ramp = slew / 0.6
    first, end = 0.2e-9, 2 * second
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return f"""* zp_inv_1 at {slew * 1e9:g} ns input slew into {load * 1e15:g} fF
.lib {models} tt
.include {CELLS / "zp_inv_1" / "zp_inv_1.spice"}
.temp 27
vpwr vpwr 0 dc 1.8
va a 0 pwl(0 0 {first:.6g} 0 {first + ramp:.6g} 1.8 {second:.6g} 1.8 {second + ramp:.6g} 0)
x1 a 0 0 vpwr vpwr y zp_inv_1
cload y 0 {load:.6g}
.tran 1p {end:.6g} 0 1p
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
""" + "".join(line + "\n" for line in extra) + ".end\n"


def run_plain(deck, folder, names=("fall_delay", "rise_delay")):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "inverter.sp").write_text(deck)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    done = subprocess.run(["ngspice", "-b", "inverter.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-1000:]
    found = dict(re.findall(rf"^({'|'.join(names)})\s*=\s*(\S+)", done.stdout, re.M))
    assert set(found) == set(names), done.stdout[-1000:]
    return {name: float(value) for name, value in found.items()}


def test_cell_fall_against_plain_deck(inverter_build, tmp_path):
    table = timing_tables(inverter_build.library, "zp_inv_1")[("A", "Y")]["cell_fall"]
    row, column = slew_row(table, SPECIFY_SLEW), 4
    slew, load = table.index_1[row] * 1e-9, table.index_2[column] * 1e-12
    expected = table.values[row][column] * 1e-9

    measured = run_plain(plain_deck(slew, load), tmp_path)
    error = abs(measured["fall_delay"] - expected)
    assert error <= 0.02 * expected and error <= 1e-12, \
        f"deck {measured['fall_delay'] * 1e12:.3f} ps, table {expected * 1e12:.3f} ps"
    assert abs(measured["rise_delay"] - expected) > max(0.02 * expected, 1e-12)


def max_capacitance(path, cell_name):
    cells = [group for group in liberty.find_groups(liberty.read_library(path), "cell") if group["names"] == [cell_name]]
    outputs = [pin for pin in liberty.find_groups(cells[0], "pin") if pin["attributes"].get("direction") == "output"]
    return float(outputs[0]["attributes"]["max_capacitance"]) * 1e-12


def test_max_capacitance_against_plain_deck(inverter_build, tmp_path):
    # at the slowest input and the written max_capacitance, the slower output edge takes the header's 1.5 ns
    load = max_capacitance(inverter_build.library, "zp_inv_1")
    measures = [".meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1",
                ".meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1"]
    found = run_plain(plain_deck(1.5e-9, load, 8e-9, measures), tmp_path, ("fall_slew", "rise_slew"))
    slowest = max(found.values())
    assert abs(slowest - 1.5e-9) < 0.02 * 1.5e-9, f"{slowest * 1e9:.4f} ns at {load * 1e15:.2f} fF"


# interpolation and crossings

XS, YS = [0.0, 1.0, 3.0], [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [6.0, 11.0, 13.0]]


@pytest.mark.parametrize("x, y, expected", [
    (0.5, 15.0, 3.25),       # first interval: (1 + 3 + 2 + 7) / 4
    (0.25, 30.0, 3.75),      # 0.375 * 2 + 0.125 * 7 + 0.375 * 4 + 0.125 * 5
    (2.5, 35.0, 10.75),      # last interval: 0.0625 * 7 + 0.1875 * 11 + 0.1875 * 5 + 0.5625 * 13
    (3.0, 40.0, 13.0),
    (1.0, 20.0, 7.0),
])
def test_bilinear_against_hand_values(x, y, expected):
    assert bilinear(XS, YS, VALUES, x, y) == pytest.approx(expected, rel=1e-12, abs=0)


RAMP_TIME = np.linspace(0.0, 1e-9, 11)


@pytest.mark.parametrize("volts, level, rising, expected", [
    (1.8 * RAMP_TIME / 1e-9, 0.9, True, 0.5e-9),
    (1.8 * RAMP_TIME / 1e-9, 0.63, True, 0.35e-9),
    (1.8 - 1.8 * RAMP_TIME / 1e-9, 0.63, False, 0.65e-9),
    (1.8 * RAMP_TIME / 1e-9, 0.63, False, None),
    (1.8 * RAMP_TIME / 1e-9, 1.9, True, None),
])
def test_crossing_on_a_sampled_ramp(volts, level, rising, expected):
    found = crossing(RAMP_TIME, volts, level, rising)
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected, rel=1e-9, abs=0)


ARC = Arc("zp_inv_1", "A", "Y", (), "negative_unate")
SLEWS = [0.1e-9, 0.3e-9]
LOADS = [1e-15, 5e-15]


def planar_results(base, moved):
    """Results that bilinear meets exactly, except cell_rise at the centre, set by moved(table value)."""
    results = {}
    for slew in SLEWS + halfway(SLEWS):
        for load in LOADS + halfway(LOADS):
            value = base + 0.02 * slew + 1e3 * load
            results[(slew, ARC, load)] = {kind: value for kind in KINDS}
    centre = (halfway(SLEWS)[0], ARC, halfway(LOADS)[0])
    results[centre] = dict(results[centre], cell_rise=moved(results[centre]["cell_rise"]))
    return results


@pytest.mark.parametrize("base, moved, missed", [
    (60e-12, lambda value: value / (1 - 0.0401), True),
    (60e-12, lambda value: value / (1 - 0.0399), False),
    (2e-12, lambda value: value + 1.61e-12, True),
    (2e-12, lambda value: value + 1.59e-12, False),
])
def test_refine_limits(base, moved, missed):
    misses = refine(planar_results(base, moved), SLEWS, {("Y", "zp_inv_1"): LOADS}, [ARC])
    key = ("Y", "zp_inv_1")
    expected = [(key, "slew", halfway(SLEWS)[0]), (key, "load", halfway(LOADS)[0])] if missed else []
    assert misses == expected


# Verilog specify blocks

SPECIFY = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-+\d.eE]+)\s*,\s*([-+\d.eE]+)\s*\)\s*;")


@pytest.mark.parametrize("cell_name", sorted(path.name for path in CELLS.iterdir() if (path / "cell.toml").exists()))
def test_specify_delays_match_committed_library(cell_name):
    text = (CELLS / cell_name / f"{cell_name}.v").read_text()
    delays = SPECIFY.findall(re.search(r"specify(.*?)endspecify", text, re.S)[1])
    tables = timing_tables(COMMITTED, cell_name)
    assert sorted((pin, output) for pin, output, _, _ in delays) == sorted(tables)
    for pin, output, rise, fall in delays:
        for kind, written in (("cell_rise", float(rise)), ("cell_fall", float(fall))):
            table = tables[(pin, output)][kind]
            entry = table.values[slew_row(table, SPECIFY_SLEW)][SPECIFY_LOAD]
            assert abs(written - entry) <= 0.01 * entry, f"{pin}->{output} {kind}: Verilog {written}, library {entry:.6g}"


@pytest.mark.parametrize("order", [1, -1])
def test_least_load_over_arcs(order):
    # two arcs' brackets (low, high load; transitions there); the rise arc reaches 1.5 ns at 160 fF, the fall at 180 fF
    rise, fall = (150e-15, 170e-15, 1.4e-9, 1.6e-9), (170e-15, 190e-15, 1.4e-9, 1.6e-9)
    found = least_loads({("Y", "cell"): [rise, fall][::order]}, 1.5e-9)
    assert found[("Y", "cell")] == pytest.approx(160e-15, rel=1e-9, abs=0)
