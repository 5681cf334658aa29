import argparse
import re

import numpy as np
import pytest

from conftest import ROOT, product_members
from zinc_pins import corners
from zinc_pins.checks.bench import GAP, OPPOSITE, DirectBench
from zinc_pins.flow import read_tables
from zinc_pins.netlist import read_cells
from zinc_pins.simulator import Simulator
from zinc_pins.summation import OpBench, Summation

VDD = 1.8
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture(scope="module")
def nand2(inverter_build):
    # the tables that the inverter build measured, and a deck of the direct benches alone
    corner = corners.parse("tt")
    args = argparse.Namespace(build=str(inverter_build.folder / "build"), jobs=2, no_cache=False, pdk="sky130A")
    cells = read_cells(ROOT / "cells", ["zp_nand2_1"])
    measured = read_tables(corner, args)
    bench = DirectBench(cells, VDD)
    sim = Simulator(corner, args.build, args.jobs, True, args.pdk)
    sim.add(bench.lines())
    sim.add(cells[0].spice.read_text())
    sim.load()
    volts = OpBench(cells, VDD, product_members(bench)).measure(sim)
    summation = Summation(cells[0], measured, VDD)

    # B falls with A low: the stack node loses its path to ground while B passes threshold
    point = next(point for point in volts if point.pin == "B" and point.edge == "fall"
                 and point.side == (("A", 0),) and not point.held)
    return sim, bench, summation, point, volts[point], summation.states(volts[point], point), volts


def transient_mid(sim, bench, point, after):
    """The stack node's voltage `after` seconds past the start of the measured edge."""
    name = next(name for name, _, member in product_members(bench) if member == point)
    end = OPPOSITE + GAP + after + 0.1e-9
    found = sim.run("stack node", [f"tran 5p {end:.6g} 0 5p"], ["time", f"v(x{name}.mid)"])
    return float(np.interp(OPPOSITE + GAP + after, found["time"], found[f"v(x{name}.mid)"]))


def test_stack_node_turns_off_below_ground(nand2):
    sim, bench, summation, point, volts, states, _ = nand2
    assert states["B"]["mid"] == pytest.approx(0.0, abs=0.01)
    assert states["C"]["mid"] < -0.02


def test_stack_node_after_turn_off(nand2):
    sim, bench, summation, point, volts, states, _ = nand2
    settled = transient_mid(sim, bench, point, 0.9e-9)
    assert abs(states["C"]["mid"] - settled) < 0.05, (states["C"]["mid"], settled)


def test_all_charge_kept_has_no_root(nand2):
    # keeping all the charge from before the edge pushes the node below the tables
    sim, bench, summation, point, volts, states, _ = nand2
    after = dict(volts["C"]) | summation.rails
    with pytest.raises(Exception, match="no voltage inside the tables"):
        summation.solve("mid", after, summation.node_charge("mid", states["B"]))


@pytest.fixture(scope="module")
def behind_pass_device(nand2):
    """B falls with A high: the stack node charges through the A nFET. (summed, transient 1 ns after the edge)."""
    sim, bench, summation, _, _, _, every = nand2
    point = next(point for point in every if point.pin == "B" and point.edge == "fall"
                 and point.side == (("A", 1),) and not point.held)
    return summation.states(every[point], point)["C"]["mid"], transient_mid(sim, bench, point, 1.0e-9)


def listed_figure(key, pattern):
    """The measured figure that a miss row of signoff/pending states."""
    rows = [line for line in PENDING.read_text().splitlines() if line.split() and line.split()[0] == key]
    assert len(rows) == 1, f"{key}: {len(rows)} rows on signoff/pending"
    found = re.search(pattern, rows[0])
    assert found, f"{key}: no figure matching {pattern!r}"
    return float(found[1])


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: miss:summation:threshold_limited_node on signoff/pending")
def test_stack_node_behind_a_pass_device(behind_pass_device):
    summed, settled = behind_pass_device
    assert abs(summed - settled) < 0.05, (summed, settled)


def test_stack_node_behind_a_pass_device_stays_as_listed(behind_pass_device):
    summed, settled = behind_pass_device
    listed = listed_figure("miss:summation:threshold_limited_node", r"(\d+\.\d+) V apart")
    assert abs(summed - settled) <= 1.1 * listed, (summed, settled, listed)
