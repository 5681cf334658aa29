import pytest

from conftest import CELLS, run_fresh
from zinc_pins import corners
from zinc_pins.checks.bench import DirectBench
from zinc_pins.netlist import read_cell
from zinc_pins.simulator import Simulator

MUX = read_cell(CELLS / "zp_tgmux2_1")
CORNER = corners.parse("ss", "low", 125)


def data_pin_runs(build):
    """Direct benches of A0 and A1 at ss_low_125, every side state, edge and held or free output."""
    sim = Simulator(CORNER, build, jobs=2, use_cache=False)
    bench = DirectBench([MUX], CORNER.vdd)
    bench.members = [member for member in bench.members if member[2].pin in ("A0", "A1")]
    sim.add(bench.lines())
    sim.add(MUX.spice.read_text())
    sim.load()
    return {point: (result.doublings, result.charge, result.i_start, result.i_end)
            for point, result in bench.measure(sim).items()}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return run_fresh(data_pin_runs, [tmp_path_factory.mktemp("tgmux")])[0]


def test_every_data_pin_point_is_run(runs):
    assert len(runs) == 2 * 4 * 2 * 2
    selected = {(point.pin, dict(point.side)["S"]) for point in runs}
    assert selected == {("A0", 0), ("A0", 1), ("A1", 0), ("A1", 1)}


def test_data_pins_settle_in_the_first_window(runs):
    late = [f"{point.label}: {doublings} doublings" for point, (doublings, _, _, _) in runs.items() if doublings]
    assert not late, late


def test_leakage_steps_at_the_edge(runs):
    # the DC current of the start and end states differs, so one level over the whole window would not settle
    steps = [abs(i_end - i_start) for _, _, i_start, i_end in runs.values()]
    assert max(steps) > 1e-9
