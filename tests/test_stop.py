import math
import os
import re
from pathlib import Path

import pytest

from conftest import CASES, run_fresh
from zinc_pins import liberty, ngspice
from zinc_pins.corners import parse
from zinc_pins.delay import START, Arc, DelayBench, DelayError, ramp_of
from zinc_pins.netlist import Cell
from zinc_pins.simulator import Simulator

NETLIST = CASES / "stop_cells" / "stop_cells.spice"
LOAD = 1e-15
TAU = 20e3 * (50e-15 + LOAD)    # the bench's load sits beside the cell's own 50 fF
SLEW = 10e-12
VDD = 1.8
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def cell(name, function, inputs=("A",), subckt=None):
    ports = PORTS if inputs == ("A",) else ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    return Cell(subckt or name, ports, [], list(inputs), ["Y"], {"Y": function}, 0.0, NETLIST.parent)


CELLS = [cell("rc_inv", "!A"), cell("glitch_inv", "!A"), cell("stuck_inv", "!A"), cell("rc_buf", "A"),
         cell("rc_xor", "A^B", ("A", "B"))]
WRONG = cell("rc_buf", "!A")     # a buffer read as an inverter


class Capture:
    """The Simulator, keeping the vectors of the last run."""

    def __init__(self, sim):
        self.sim, self.corner, self.found = sim, sim.corner, None

    def run(self, *arguments, **keywords):
        self.found = self.sim.run(*arguments, **keywords)
        return self.found


def thresholds():
    corner = parse("tt")
    return dict(liberty.kit_header(corner.process, corner.vdd, corner.temp).thresholds)


def stop_runs(build):
    """Every case's measures, or its DelayError's text, with the time span of the run."""
    sim = Simulator(parse("tt"), build, jobs=1, use_cache=False)
    bench = DelayBench(CELLS, VDD, thresholds(), [SLEW])
    wrong = DelayBench([WRONG], VDD, thresholds(), [SLEW])
    # the wrong bench's instance names must not clash with the others
    wrong.benches = {arc: f"w{k}" for k, arc in enumerate(wrong.arcs)}
    wrong.hosts = {WRONG.name: "w0"}
    sim.add(bench.lines() + "\n" + wrong.lines())
    sim.add(NETLIST.read_text())
    sim.load()
    capture = Capture(sim)
    out = {}
    for name, runner, output, input_rises in (("rc_inv rise", bench, ("Y", "rc_inv"), True),
                                              ("rc_inv fall", bench, ("Y", "rc_inv"), False),
                                              ("glitch_inv rise", bench, ("Y", "glitch_inv"), True),
                                              ("stuck_inv rise", bench, ("Y", "stuck_inv"), True),
                                              ("rc_buf rise", bench, ("Y", "rc_buf"), True),
                                              ("rc_xor rise", bench, ("Y", "rc_xor"), True),
                                              ("wrong rise", wrong, ("Y", "rc_buf"), True)):
        try:
            found = runner.transient(capture, SLEW, input_rises, {output: LOAD}, 8e-9)
            time = capture.found["time"]
            out[name] = {"measures": found, "span": (float(time[0]), float(time[-1]), len(time))}
        except DelayError as error:
            out[name] = {"error": str(error)}
    return out


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return run_fresh(stop_runs, [tmp_path_factory.mktemp("stop")])[0]


def hand(kind, tau=TAU):
    """An RC of tau behind a ramp of T from START: delay to 50 % and 80 to 20 % time, after the ramp's end."""
    ramp = ramp_of(SLEW, thresholds())
    amplitude = (tau / ramp) * (math.exp(ramp / tau) - 1)
    delay = tau * math.log(2 * amplitude) - ramp / 2
    return {f"cell_{kind}": delay, f"{kind}_transition": tau * math.log(4)}


def measures(runs, name, arc):
    assert "error" not in runs[name], runs[name].get("error")
    return runs[name]["measures"][(arc, LOAD)]


def arc(cell_name, side=(), sense="negative_unate"):
    return Arc(cell_name, "A", "Y", side, sense)


@pytest.mark.parametrize("name, kind", [
    ("rc_inv rise", "fall"),
    ("rc_inv fall", "rise"),
])
def test_crossing_output_against_hand_values(runs, name, kind):
    found = measures(runs, name, arc("rc_inv"))
    for figure, value in hand(kind).items():
        assert found[figure] == pytest.approx(value, rel=2e-4, abs=0), figure


def test_run_ends_at_the_stop(runs):
    start, end, points = runs["rc_inv rise"]["span"]
    assert START + TAU * math.log(5) < end < START + TAU * math.log(5) + 0.1e-9
    assert points < 8e-9 / ramp_of(SLEW, thresholds()) * 10


def test_glitch_across_first_threshold_measures_the_edge(runs):
    # the glitch cell's output is a source, so the bench's load leaves its RC at 1 ns
    found = measures(runs, "glitch_inv rise", arc("glitch_inv"))
    for figure, value in hand("fall", 20e3 * 50e-15).items():
        assert found[figure] == pytest.approx(value, rel=2e-4, abs=0), figure


def test_output_that_never_crosses_raises(runs):
    assert "error" in runs["stuck_inv rise"]
    assert "never makes its fall past 0.36 V" in runs["stuck_inv rise"]["error"]


def test_non_inverting_arc(runs):
    found = measures(runs, "rc_buf rise", arc("rc_buf", sense="positive_unate"))
    assert found["cell_rise"] == pytest.approx(hand("rise")["cell_rise"], rel=2e-4, abs=0)


@pytest.mark.parametrize("side, kind", [((("B", 0),), "rise"), ((("B", 1),), "fall")])
def test_non_unate_arc_follows_its_side_state(runs, side, kind):
    found = measures(runs, "rc_xor rise", arc("rc_xor", side, "non_unate"))
    assert set(found) == {f"cell_{kind}", f"{kind}_transition"}
    assert found[f"cell_{kind}"] == pytest.approx(hand(kind)[f"cell_{kind}"], rel=2e-4, abs=0)


def test_output_past_its_threshold_before_the_edge_raises(runs):
    # read as an inverter, the buffer's output sits below 20 % before the input moves, so the stop fires at once
    assert "error" in runs["wrong rise"]
    assert "never makes its fall" in runs["wrong rise"]["error"]


# kit devices: transients in one worker against a fork each, and a hazard past the last threshold

KIT_CELLS = ["zp_inv_1", "zp_nand2_1"]
SEQUENCE = [(10e-12, True, {("Y", "zp_inv_1"): 2e-15, ("Y", "zp_nand2_1"): 2e-15}),
            (1.5e-9, False, {("Y", "zp_inv_1"): 80e-15, ("Y", "zp_nand2_1"): 80e-15}),
            (10e-12, True, {("Y", "zp_nand2_1"): 2e-15}),
            (0.1e-9, False, {("Y", "zp_inv_1"): 5e-15})]


def kit_runs(build):
    """The sequence run once in one worker, one after another, and once with a child forked for each; the hazard."""
    from conftest import CELLS as CELL_FOLDER
    from zinc_pins.netlist import read_cell

    cells = [read_cell(CELL_FOLDER / name) for name in KIT_CELLS] + [read_cell(CASES / "hazard_buf")]
    sim = Simulator(parse("tt"), build, jobs=1, use_cache=False)
    bench = DelayBench(cells, VDD, thresholds(), [SLEW])
    sim.add(bench.lines())
    for found in cells:
        sim.add(found.spice.read_text())
    sim.load()
    out = {"forked": [bench.transient(sim, *task, 8e-9) for task in SEQUENCE],
           "in turn": sim.map(lambda task: bench.transient(sim, *task, 8e-9), SEQUENCE)}
    try:
        out["hazard"] = bench.transient(sim, 50e-12, True, {("Y", "hazard_buf"): 0.5e-15}, 8e-9)
    except DelayError as error:
        out["hazard"] = str(error)
    return out


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    return run_fresh(kit_runs, [tmp_path_factory.mktemp("stop_kit")])[0]


def test_transients_in_one_worker_equal_a_fork_each(kit):
    assert kit["in turn"] == kit["forked"]
    assert [len(found) for found in kit["forked"]] == [3, 3, 2, 1]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: miss:delay:hazard_past_last_threshold on signoff/pending")
def test_hazard_past_the_last_threshold_raises(kit):
    assert isinstance(kit["hazard"], str), kit["hazard"]


def test_hazard_past_the_last_threshold_stays_as_listed(kit):
    found = next(iter(kit["hazard"].values()))["cell_rise"]
    listed = listed_figure("miss:delay:hazard_past_last_threshold", r"gives (\d+\.\d+) ps")
    assert found * 1e12 == pytest.approx(listed, rel=0.05), found


def listed_figure(key, pattern):
    rows = [line for line in (Path(__file__).resolve().parent.parent / "signoff" / "pending").read_text().split("\n")
            if line.startswith(key + " ")]
    assert len(rows) == 1, f"{key} is not listed once"
    return float(re.search(pattern, rows[0])[1])


# the stop command itself

def long_stop(build):
    os.environ["ZINC_PINS_BUILD"] = str(build)
    session = ngspice.Session()
    session.load("long stop", "* long stop\nva a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.end", "none")
    out = {}
    for clauses in (10, 80):
        stop = "stop " + " ".join(["when v(a) > 0.5"] * clauses)
        try:
            found = ngspice.isolated(session.analysis, [stop, "tran 10p 2n"], ["time", "v(a)"])
            out[clauses] = float(found["time"][-1])
        except ngspice.SimulationError as error:
            out[clauses] = str(error)
    return out


def test_stop_line_ngspice_drops_raises(tmp_path):
    found = run_fresh(long_stop, [tmp_path])[0]
    assert found[10] == pytest.approx(0.5e-9, rel=0.05, abs=0)
    assert isinstance(found[80], str) and "ngspice did not take the stop of 1284 characters" in found[80]
