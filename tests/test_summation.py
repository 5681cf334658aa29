from types import SimpleNamespace

import pytest

from conftest import CASES, CELLS, check_point, run_fresh
from zinc_pins import corners
from zinc_pins.delay import KINDS, Arc
from zinc_pins.checks.bench import DirectBench, figures as direct_figures, points as check_points
from zinc_pins.flow import FlowError, pin_figures, slowest, timing_groups
from zinc_pins.netlist import Device, read_cell
from zinc_pins.simulator import Simulator
from zinc_pins.summation import OpBench, Point, Summation, moves_output, points
from zinc_pins.tables import DeviceTable

VDD = 1.8
INVERTER = read_cell(CELLS / "zp_inv_1")
NAND = read_cell(CELLS / "zp_nand2_1")
TGATE = read_cell(CASES / "tgate_2f")
SERIES = read_cell(CASES / "series_tgate")
MUX = read_cell(CELLS / "zp_tgmux2_1")


def deck_runs(build):
    """Operating points of the summed cells and two direct measures of every cell, cache off."""
    sim = Simulator(corners.parse("tt"), build, jobs=2, use_cache=False)
    ops = OpBench([INVERTER, TGATE, SERIES, MUX], VDD)
    direct = DirectBench([INVERTER, TGATE, NAND, SERIES], VDD)
    sim.add(ops.lines())
    sim.add(direct.lines())
    for cell in (INVERTER, TGATE, NAND, SERIES, MUX):
        sim.add(cell.spice.read_text())
    sim.load()
    return {"ops": ops.measure(sim), "direct": direct.measure(sim), "again": direct.measure(sim)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return run_fresh(deck_runs, [tmp_path_factory.mktemp("summation")])[0]


@pytest.fixture(scope="module")
def tables(inverter_build):
    out = {}
    for device in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"):
        out[device] = DeviceTable.load(inverter_build.tables / f"{device}.npz")
    return out


def summed(cell, tables, ops):
    summation = Summation(cell, tables, VDD)
    out = {}
    for point in points(cell):
        if not point.held:
            out[point] = summation.pin(ops[point], ops[held(point)], point)
    return out


def held(point):
    return Point(point.cell, point.pin, point.edge, point.side, True)


def free_point(cell, pin, edge, side=()):
    return Point(cell.name, pin, edge, side, False)


def within_direct(summed_value, direct_value):
    return abs(summed_value - direct_value) <= max(0.05 * abs(direct_value), 0.05e-15)


# inverter held capacitance

def test_inverter_held_equals_hand_sum(tables, runs):
    figures = summed(INVERTER, tables, runs["ops"])[free_point(INVERTER, "A", "rise")]
    devices = {device.name: device for device in INVERTER.devices}
    nfet, pfet = devices["XMN"], devices["XMP"]

    def gate(device, vg, vd, vs):
        return tables[device.device].charges(device.w, device.l, vg, vd, vs)[0]

    # Y held high while A rises
    hand = (gate(nfet, 1.8, 1.8, 0) - gate(nfet, 0, 1.8, 0) + gate(pfet, 1.8, 1.8, 1.8) - gate(pfet, 0, 1.8, 1.8)) / 1.8
    assert figures["held"] / 1.8 == pytest.approx(hand, rel=1e-6, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inverter_held_against_direct(tables, runs, edge):
    point = free_point(INVERTER, "A", edge)
    mine = summed(INVERTER, tables, runs["ops"])[point]["held"]
    direct = runs["direct"][check_point(held(point))].charge
    assert abs(mine - direct) <= 0.05 * abs(direct), f"summed {mine * 1e15:.4f} fC, direct {direct * 1e15:.4f} fC"


def test_inverter_held_edges_have_opposite_signs(tables, runs):
    figures = summed(INVERTER, tables, runs["ops"])
    rise, fall = (figures[free_point(INVERTER, "A", edge)]["held"] for edge in ("rise", "fall"))
    assert rise > 0 > fall


# transmission gates: one into 2 fF, two in series into an inverter

@pytest.mark.parametrize("figure", ["switching", "held", "miller"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("cell", [TGATE, SERIES], ids=["one", "two_in_series"])
def test_tgates_against_direct(tables, runs, cell, edge, figure):
    point = free_point(cell, "A", edge)
    mine = summed(cell, tables, runs["ops"])[point][figure] / VDD
    direct = direct_figures(runs["direct"], check_points(cell))[check_point(point)][figure] / VDD
    assert within_direct(mine, direct), f"summed {mine * 1e15:.4f} fF, direct {direct * 1e15:.4f} fF"


def test_tgate_group_holds_input_and_output(tables, runs):
    for edge in ("rise", "fall"):
        assert summed(TGATE, tables, runs["ops"])[free_point(TGATE, "A", edge)]["group"] == ["A", "Y"]


# two transmission gates in series

def test_series_group_reaches_both_nodes(tables, runs):
    for edge in ("rise", "fall"):
        figures = summed(SERIES, tables, runs["ops"])[free_point(SERIES, "A", edge)]
        assert figures["group"] == ["A", "n1", "n2"]


def test_series_charge_beyond_the_first_node(tables, runs):
    # the inverter's gate on n2 is reached only through both gates
    point = free_point(SERIES, "A", "rise")
    volts = runs["ops"][held(point)]
    summation = Summation(SERIES, tables, VDD)
    states = summation.states(runs["ops"][held(point)], held(point))
    beyond = summation.node_charge("n2", states["C"]) - summation.node_charge("n2", states["B"])
    assert volts["C"]["n2"] > 0.95 * VDD
    assert beyond / VDD > 1e-15


# unselected mux data pin

@pytest.mark.parametrize("side, moves", [((("A1", 0), ("S", 0)), True), ((("A1", 0), ("S", 1)), False),
                                         ((("A1", 1), ("S", 1)), False), ((("A1", 1), ("S", 0)), True)])
def test_mux_data_pin_moves_output_only_when_selected(side, moves):
    for edge in ("rise", "fall"):
        assert moves_output(MUX, Point(MUX.name, "A0", edge, side, False)) == moves


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("a1", [0, 1])
def test_mux_data_pin_group_and_miller(tables, runs, edge, a1):
    figures = summed(MUX, tables, runs["ops"])
    selected = figures[free_point(MUX, "A0", edge, (("A1", a1), ("S", 0)))]
    unselected = figures[free_point(MUX, "A0", edge, (("A1", a1), ("S", 1)))]
    assert selected["group"] == ["A0", "mid"]
    assert unselected["group"] == ["A0"]
    assert unselected["miller"] == 0.0
    assert unselected["switching"] == unselected["held"]
    assert abs(selected["switching"]) > 2 * abs(unselected["switching"])


def test_unselected_miller_is_zero_where_the_runs_differ(tables, runs):
    # mid moved 0.1 V in the free run alone, which without the rule would leave a Miller part
    point = free_point(MUX, "A0", "rise", (("A1", 1), ("S", 1)))
    free = {state: dict(volts) for state, volts in runs["ops"][point].items()}
    free["C"]["mid"] -= 0.1
    figures = Summation(MUX, tables, VDD).pin(free, runs["ops"][held(point)], point)
    assert figures["miller"] == 0.0
    assert figures["switching"] == figures["held"]


# repeated direct bench

def test_nand2_direct_repeats_with_b_low(runs):
    chosen = [point for point in points(NAND) if point.pin == "A" and point.side == (("B", 0),)]
    assert len(chosen) == 4
    for point in chosen:
        first, second = runs["direct"][check_point(point)].charge, runs["again"][check_point(point)].charge
        assert abs(first - second) <= 1e-3 * abs(first), point.label


# worst-of picks

def pin_a_figures(rise, fall):
    """Figures of pin A at B low and B high; rise and fall give (capacitance, miller) in fF per B level."""
    out = {}
    for edge, values, swing in (("rise", rise, VDD), ("fall", fall, -VDD)):
        for level in (0, 1):
            capacitance, miller = (value * 1e-15 for value in values[level])
            out[Point("zp_nand2_1", "A", edge, (("B", level),), False)] = {
                "switching": capacitance * swing, "held": (capacitance - miller) * swing,
                "miller": miller * swing, "swing": swing}
    return out


@pytest.mark.parametrize("rise, fall, expected", [
    ({0: (1.6, 0.02), 1: (2.1, 0.31)}, {0: (2.3, 0.04), 1: (1.9, 0.29)},
     {"rise": (2.1, 0.31, "B"), "fall": (2.3, 0.04, "!B"), "capacitance": 2.3}),
    ({0: (2.2, 0.03), 1: (1.7, 0.35)}, {0: (1.5, 0.01), 1: (2.0, 0.33)},
     {"rise": (2.2, 0.03, "!B"), "fall": (2.0, 0.33, "B"), "capacitance": 2.2}),
])
def test_pin_figures_pick_larger_side(rise, fall, expected):
    cell = SimpleNamespace(name="zp_nand2_1", inputs=["A"], pins=["A"])
    entry = pin_figures(cell, pin_a_figures(rise, fall))["A"]
    for edge in ("rise", "fall"):
        capacitance, miller, side = expected[edge]
        assert entry[f"{edge}_capacitance"] == pytest.approx(capacitance * 1e-15, rel=1e-12, abs=0)
        assert entry[f"miller_{edge}"] == pytest.approx(miller * 1e-15, rel=1e-12, abs=0)
        assert entry[f"{edge}_side"] == side
    assert entry["capacitance"] == pytest.approx(expected["capacitance"] * 1e-15, rel=1e-12, abs=0)


def test_pin_figures_without_an_edge_fail():
    cell = SimpleNamespace(name="zp_nand2_1", inputs=["A"], pins=["A"])
    figures = {point: value for point, value in pin_a_figures({0: (1, 0), 1: (2, 0)}, {0: (1, 0), 1: (2, 0)}).items()
               if point.edge == "rise"}
    with pytest.raises(FlowError, match="no fall point"):
        pin_figures(cell, figures)


def side_tables(values, loads=(1e-15, 2e-15)):
    return {"slews": [0.1e-9, 0.2e-9], "loads": list(loads), **{kind: values for kind in KINDS}}


SIDES = [Arc("zp_mux", "A", "Y", (("B", 0),), "negative_unate"), Arc("zp_mux", "A", "Y", (("B", 1),), "negative_unate")]


@pytest.mark.parametrize("order", [SIDES, SIDES[::-1]])
def test_unate_pin_takes_each_larger_entry(order):
    arcs_tables = {SIDES[0]: side_tables([[1.0, 4.0], [5.0, 2.0]]), SIDES[1]: side_tables([[3.0, 2.0], [1.0, 6.0]])}
    groups = timing_groups(arcs_tables, order)
    assert [(pin, output, merged["when"]) for pin, output, merged in groups] == [("A", "Y", None)]
    merged = groups[0][2]
    for kind in KINDS:
        assert merged[kind] == [[3.0, 4.0], [5.0, 6.0]]
    assert merged["sense"] == "negative_unate"


def test_sides_with_different_indexes_fail():
    arcs_tables = {SIDES[0]: side_tables([[1.0, 4.0], [5.0, 2.0]]),
                   SIDES[1]: side_tables([[3.0, 2.0], [1.0, 6.0]], loads=(1e-15, 3e-15))}
    with pytest.raises(FlowError, match="different indexes"):
        timing_groups(arcs_tables, SIDES)


# mux select: non_unate, a when per side state
SELECT = [Arc("zp_tgmux2_1", "S", "Y", (("A0", 0), ("A1", 1)), "non_unate"),
          Arc("zp_tgmux2_1", "S", "Y", (("A0", 1), ("A1", 0)), "non_unate")]
SLOW, FAST = [[4.0, 5.0], [6.0, 9.0]], [[3.0, 2.0], [1.0, 8.0]]


@pytest.mark.parametrize("values", [(SLOW, FAST), (FAST, SLOW)])
@pytest.mark.parametrize("order", [SELECT, SELECT[::-1]])
def test_non_unate_pin_has_a_group_per_side_state(values, order):
    arcs_tables = {arc: side_tables(value) for arc, value in zip(SELECT, values)}
    groups = {merged["when"]: merged for pin, output, merged in timing_groups(arcs_tables, order)}
    assert sorted(groups) == ["!A0&A1", "A0&!A1"]
    for arc, value in zip(SELECT, values):
        assert groups[arc.when]["sense"] == "non_unate"
        for kind in KINDS:
            assert groups[arc.when][kind] == value


@pytest.mark.parametrize("values", [(SLOW, FAST), (FAST, SLOW)])
@pytest.mark.parametrize("order", [SELECT, SELECT[::-1]])
def test_when_takes_the_slowest_side_state_it_allows(values, order):
    arcs_tables = {arc: side_tables(value) for arc, value in zip(SELECT, values)}
    merged = slowest(arcs_tables, order, "A0|A1")
    for kind in KINDS:
        assert merged[kind] == [[4.0, 5.0], [6.0, 9.0]]
    alone = slowest(arcs_tables, order, "A1")
    for kind in KINDS:
        assert alone[kind] == values[0]


def test_when_that_allows_no_side_state_fails():
    arcs_tables = {arc: side_tables(SLOW) for arc in SELECT}
    with pytest.raises(FlowError, match="no side state meets when A0&A1"):
        slowest(arcs_tables, SELECT, "A0&A1")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("high, side", [(2.004, "!B"), (2.005, "B")])
def test_pin_figures_tie_takes_the_first_side(order, high, side):
    # B high has the larger charge; within 0.2 % of it B low still gives the Miller parts
    figures = pin_a_figures({0: (2.0, 0.02), 1: (high, 0.31)}, {0: (1.0, 0.0), 1: (1.0, 0.0)})
    cell = SimpleNamespace(name="zp_nand2_1", inputs=["A"], pins=["A"])
    entry = pin_figures(cell, dict(list(figures.items())[::order]))["A"]
    assert entry["rise_capacitance"] == pytest.approx(high * 1e-15, rel=1e-12, abs=0)
    assert entry["rise_side"] == side
    assert entry["miller_rise"] == pytest.approx((0.02 if side == "!B" else 0.31) * 1e-15, rel=1e-12, abs=0)


# followers

def follower_cell(devices):
    """A node n between the given devices, each (name, type, drain, gate, source)."""
    built = [Device(name, kind, drain, gate, source, "b", 1.0, 0.15) for name, kind, drain, gate, source in devices]
    return SimpleNamespace(name="follower", devices=built, internal=lambda: ["n"])


def follower_sum(devices, thresholds, kept):
    summation = Summation(follower_cell(devices), {}, 1.8)
    summation.threshold = lambda device, volts: thresholds[device.name]
    summation.kept_level = lambda node, volts, target: kept
    summation.node_charge = lambda node, volts: 0.0
    return summation


UP = {"Y": 1.8, "G": 1.8, "H": 0.0, "n": 1.5, "VGND": 0.0, "VPWR": 1.8}


@pytest.mark.parametrize("kept, expected", [(0.2, 1.3), (1.4, 1.4), (1.6, 1.5)])
def test_node_that_an_nfet_lifts_stops_at_its_threshold(kept, expected):
    summation = follower_sum([("X1", "nfet_01v8", "Y", "G", "n"), ("X2", "nfet_01v8", "n", "H", "VGND")],
                             {"X1": 0.5, "X2": 0.5}, kept)
    assert summation.follow(UP, UP)["n"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_higher_of_two_follower_limits(order):
    devices = [("X1", "nfet_01v8", "Y", "G", "n"), ("X3", "nfet_01v8", "Y", "G", "n")][::order]
    summation = follower_sum(devices, {"X1": 0.5, "X3": 0.6}, 0.0)
    assert summation.follow(UP, UP)["n"] == pytest.approx(1.3, abs=1e-9)


def test_pfet_beside_the_follower_lifts_the_node_fully():
    summation = follower_sum([("X1", "nfet_01v8", "Y", "G", "n"), ("X4", "pfet_01v8", "Y", "H", "n")],
                             {"X1": 0.5, "X4": -0.5}, 0.0)
    assert summation.follow(UP, UP)["n"] == 1.5


def test_node_that_a_pfet_lowers_stops_at_its_threshold():
    volts = {"Y": 0.0, "G": 0.0, "H": 1.8, "n": 0.3, "VGND": 0.0, "VPWR": 1.8}
    # left high by the edge, the node comes down to the threshold; left low, it stays at its operating point
    summation = follower_sum([("X1", "pfet_01v8", "Y", "G", "n")], {"X1": -0.6}, 1.8)
    assert summation.follow(volts, volts)["n"] == pytest.approx(0.6, abs=1e-9)
    summation = follower_sum([("X1", "pfet_01v8", "Y", "G", "n")], {"X1": -0.6}, 0.0)
    assert summation.follow(volts, volts)["n"] == pytest.approx(0.3, abs=1e-9)


def test_node_within_the_split_of_its_neighbour_is_left():
    volts = dict(UP, n=1.8 - 0.009)
    summation = follower_sum([("X1", "nfet_01v8", "Y", "G", "n")], {"X1": 0.5}, 0.0)
    assert summation.follow(volts, volts)["n"] == volts["n"]
