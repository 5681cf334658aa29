import dataclasses
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import CELLS
from zinc_pins import liberty, logic, sides
from zinc_pins.delay import KINDS, MOVE, THREE_STATE_START, Arc, DelayBench, DelayError, arcs, bench_key
from zinc_pins.flow import liberty_cell, slowest, timing_groups
from zinc_pins.liberty import LibertyError, Library, Pin, Table, find_groups, read_library, write_library
from zinc_pins.netlist import Cell, NetlistError, read_cell
from zinc_pins.summation import points

VDD = 1.8
IOBUF = read_cell(CELLS / "zp_iobuf_1")
THRESHOLDS = {f"{name}_{kind}": value for kind in ("rise", "fall")
              for name, value in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                  ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))}
SLEWS, LOADS = [0.1e-9, 0.5e-9], [1e-15, 100e-15, 1e-12]


def made_up_cell(function, inputs=("OE",), outputs=("PAD",)):
    """A cell with no devices whose inout PAD is driven while OE is high."""
    return Cell("zp_tri_test", [*inputs, *outputs], [], list(inputs), list(outputs), {"PAD": function}, 0.0,
                Path("."), three_state={"PAD": "!OE"}, inouts=["PAD"])


def iobuf_arc(pin, output, side, timing_type="combinational"):
    found = [arc for arc in arcs(IOBUF)
             if (arc.pin, arc.output, dict(arc.side), arc.timing_type) == (pin, output, side, timing_type)]
    assert len(found) == 1, f"{len(found)} arcs {pin}->{output} {timing_type} when {side}"
    return found[0]


ENABLE_LOW = iobuf_arc("OE", "PAD", {"A": 0}, "three_state_enable")
ENABLE_HIGH = iobuf_arc("OE", "PAD", {"A": 1}, "three_state_enable")
DISABLE_LOW = iobuf_arc("OE", "PAD", {"A": 0}, "three_state_disable")
DISABLE_HIGH = iobuf_arc("OE", "PAD", {"A": 1}, "three_state_disable")
DRIVE = iobuf_arc("A", "PAD", {"OE": 1})


def iobuf_bench():
    return DelayBench([IOBUF], VDD, THRESHOLDS, [0.02e-9, 0.1e-9, 0.5e-9])


# side states of each pin

def test_input_sides_leave_an_enabled_pad_out():
    assert sides.pin_sides(IOBUF, "A") == [{"OE": 0, "PAD": 0}, {"OE": 0, "PAD": 1}, {"OE": 1}]


def test_enable_sides_hold_pad_at_a():
    found = sides.pin_sides(IOBUF, "OE")
    assert found == [{"A": 0, "PAD": 0}, {"A": 1, "PAD": 1}]
    for side in found:
        driven = logic.evaluate(IOBUF.functions["PAD"], side | {"OE": 1})
        assert side["PAD"] == driven


def test_pad_sides_only_where_disabled():
    assert sides.pin_sides(IOBUF, "PAD") == [{"A": 0, "OE": 0}, {"A": 1, "OE": 0}]


def test_inout_enabled_by_the_pin_is_held_at_its_driven_level():
    # PAD = OE is driven only with OE high, where it is 1
    assert sides.pin_sides(made_up_cell("OE"), "OE") == [{"PAD": 1}]


def test_inout_function_where_disabled_does_not_matter():
    cell = made_up_cell("A&OE", inputs=("A", "OE"))
    assert sides.pin_sides(cell, "OE") == [{"A": 0, "PAD": 0}, {"A": 1, "PAD": 1}]


# driven outputs

@pytest.mark.parametrize("a", [0, 1])
def test_driven_resolves_pad_then_y(a):
    assert sides.driven(IOBUF, {"A": a, "OE": 1}) == {"PAD": a, "Y": a}


@pytest.mark.parametrize("a, pad", [(0, 1), (1, 0)])
def test_driven_takes_y_from_a_given_pad(a, pad):
    assert sides.driven(IOBUF, {"A": a, "OE": 0, "PAD": pad}) == {"Y": pad}


def test_floating_output_fails():
    with pytest.raises(logic.FunctionError, match="PAD is neither driven nor given a level"):
        sides.driven(made_up_cell("A", inputs=("A", "OE")), {"A": 1, "OE": 0})


def test_floating_pad_is_named():
    with pytest.raises(logic.FunctionError, match="PAD"):
        sides.driven(IOBUF, {"A": 1, "OE": 0})


# arcs

def test_iobuf_arcs():
    # Y follows PAD, not A, so A reaches Y only through the PAD net and has no arc of its own
    expected = {
        ("A", "PAD", (("OE", 1),), "positive_unate", "combinational"),
        ("PAD", "Y", (("A", 0), ("OE", 0)), "positive_unate", "combinational"),
        ("PAD", "Y", (("A", 1), ("OE", 0)), "positive_unate", "combinational"),
        ("OE", "PAD", (("A", 0),), "positive_unate", "three_state_enable"),
        ("OE", "PAD", (("A", 1),), "positive_unate", "three_state_enable"),
        ("OE", "PAD", (("A", 0),), "negative_unate", "three_state_disable"),
        ("OE", "PAD", (("A", 1),), "negative_unate", "three_state_disable"),
    }
    found = [(arc.pin, arc.output, arc.side, arc.sense, arc.timing_type) for arc in arcs(IOBUF)]
    assert len(found) == len(expected)
    assert set(found) == expected


def test_enable_and_disable_share_a_bench():
    assert bench_key(ENABLE_LOW) == bench_key(DISABLE_LOW)
    assert bench_key(ENABLE_HIGH) == bench_key(DISABLE_HIGH)
    assert bench_key(ENABLE_LOW) != bench_key(ENABLE_HIGH)
    assert bench_key(DRIVE) == DRIVE

    bench = iobuf_bench()
    assert bench.benches[ENABLE_LOW] == bench.benches[DISABLE_LOW]
    assert bench.benches[ENABLE_HIGH] == bench.benches[DISABLE_HIGH]
    assert bench.benches[ENABLE_LOW] != bench.benches[ENABLE_HIGH]
    assert len(set(bench.benches.values())) == 5
    assert bench.hosts == {"zp_iobuf_1": bench.benches[DRIVE]}


# edges each arc is measured on

@pytest.mark.parametrize("arc", [ENABLE_LOW, ENABLE_HIGH, DISABLE_LOW, DISABLE_HIGH])
@pytest.mark.parametrize("input_rises", [True, False])
def test_three_state_arc_measured_on_one_edge(arc, input_rises):
    enabling = arc.timing_type == "three_state_enable"
    assert iobuf_bench().measures(arc, input_rises) == (input_rises == enabling)


@pytest.mark.parametrize("input_rises", [True, False])
def test_combinational_arc_measured_on_both_edges(input_rises):
    assert iobuf_bench().measures(DRIVE, input_rises)


@pytest.mark.parametrize("arc, input_rises, rises", [
    (ENABLE_HIGH, True, True), (ENABLE_LOW, True, False),
    (DISABLE_HIGH, False, False), (DISABLE_LOW, False, True),
])
def test_three_state_output_direction(arc, input_rises, rises):
    assert iobuf_bench().output_rises(arc, input_rises) is rises


@pytest.mark.parametrize("arc, input_rises, edge", [
    (ENABLE_HIGH, False, "falling"), (ENABLE_LOW, False, "falling"),
    (DISABLE_HIGH, True, "rising"), (DISABLE_LOW, True, "rising"),
])
def test_output_direction_on_an_unmeasured_edge_fails(arc, input_rises, edge):
    with pytest.raises(DelayError, match=f"{arc.timing_type} when .*not measured on a {edge} input"):
        iobuf_bench().output_rises(arc, input_rises)


# measures of one waveform

def leaving(driven, share, drop=0.0):
    """PAD still at its start level until 1 ns past the ramp's start, then a share of the supply away 1 ns later; the
    start level is the driven rail less drop (V) toward the other."""
    time = np.array([0.0, THREE_STATE_START, THREE_STATE_START + 1e-9, THREE_STATE_START + 2e-9])
    start = driven * VDD + (-drop if driven else drop)
    end = start - share * VDD if driven else start + share * VDD
    return time, np.array([start, start, start, end])


@pytest.mark.parametrize("arc, kind", [(DISABLE_HIGH, "cell_fall"), (DISABLE_LOW, "cell_rise")])
@pytest.mark.parametrize("drop", [0.0, 0.3])
@pytest.mark.parametrize("share, after", [(MOVE, 2e-9), (2 * MOVE, 1.5e-9), (0.101, 1e-9 + 1e-9 / 1.01)])
def test_disable_delay_to_its_move(arc, kind, drop, share, after):
    crossing = THREE_STATE_START + after
    time, volts = leaving(dict(arc.side)["A"], share, drop)
    found = iobuf_bench().measure(arc, time, volts, False, 0.5e-9, "disable", float(volts[0]))
    assert list(found) == [kind]
    assert found[kind] == pytest.approx(crossing - 0.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("arc, kind, drop", [(DISABLE_HIGH, "fall past 1.62 V", 0.0),
                                             (DISABLE_LOW, "rise past 0.18 V", 0.0),
                                             (DISABLE_HIGH, "fall past 1.32 V", 0.3),
                                             (DISABLE_LOW, "rise past 0.48 V", 0.3)])
def test_disable_short_of_its_move_fails(arc, kind, drop):
    time, volts = leaving(dict(arc.side)["A"], 0.099, drop)
    with pytest.raises(DelayError, match=f"disable: the output never makes its {kind}"):
        iobuf_bench().measure(arc, time, volts, False, 0.5e-9, "disable", float(volts[0]))


def test_disable_without_its_start_level_fails():
    time, volts = leaving(1, MOVE)
    with pytest.raises(DelayError, match="no start level"):
        iobuf_bench().measure(DISABLE_HIGH, time, volts, False, 0.5e-9, "disable")


class Stopped(Exception):
    pass


class StartSim:
    """Records each analysis: the one-step run gives PAD at start then 0.1 V on, and the next run stops the test."""

    def __init__(self, start):
        self.start, self.calls = start, []

    def run(self, label, commands, saves, complete=False, reltol=None):
        self.calls.append(list(commands))
        if len(self.calls) > 1:
            raise Stopped
        return {name: np.array([self.start, self.start + 0.1]) for name in saves}


@pytest.mark.parametrize("arc, start, stop", [(DISABLE_HIGH, 1.4251, "< 1.2451"), (DISABLE_LOW, 0.3125, "> 0.4925")])
def test_disable_start_level_from_a_one_step_transient(arc, start, stop):
    sim = StartSim(start)
    bench = iobuf_bench()
    input_rises = bench.measures(arc, True)
    with pytest.raises(Stopped):
        bench.transient(sim, 0.1e-9, input_rises, {("PAD", IOBUF.name): 10e-15}, 2e-9)
    first, second = sim.calls
    altered = [command for command in second if command.startswith("alter")]
    assert first == altered + ["tran 1p 1p 0 1p"]
    assert f"alter @v{bench.benches[arc]}_pulled[pwl] = [ 0 1 1 1 ]" in first
    # the stop waits for a 0.18 V move from the level of the run's first point
    node = f"v({bench.benches[arc]}_pad)"
    assert f"when {node} {stop}" in next(command for command in second if command.startswith("stop"))


@pytest.mark.parametrize("arc, input_rises", [(DRIVE, True), (ENABLE_HIGH, True)])
def test_driving_arc_has_delay_and_transition(arc, input_rises):
    start = THREE_STATE_START
    time = np.array([0.0, start, start + 1.0e-9, start + 2.0e-9, start + 3.0e-9])
    volts = np.array([0.0, 0.0, 0.0, VDD, VDD])
    found = iobuf_bench().measure(arc, time, volts, input_rises, start + 0.5e-9, "rise")
    assert sorted(found) == ["cell_rise", "rise_transition"]
    assert found["cell_rise"] == pytest.approx(1.0e-9, rel=1e-9, abs=0)
    assert found["rise_transition"] == pytest.approx(0.6e-9, rel=1e-9, abs=0)


# netlist checks

IOBUF_TOML = (CELLS / "zp_iobuf_1" / "cell.toml").read_text()


def edited(tmp_path, old, new, pattern=False):
    """A copy of zp_iobuf_1 with one edit to its cell.toml; an edit that finds nothing fails."""
    folder = tmp_path / "zp_iobuf_1"
    folder.mkdir()
    shutil.copy(CELLS / "zp_iobuf_1" / "zp_iobuf_1.spice", folder)
    text = old.sub(lambda found: new, IOBUF_TOML) if pattern else IOBUF_TOML.replace(old, new)
    assert text != IOBUF_TOML, f"the edit {old} found nothing"
    (folder / "cell.toml").write_text(text)
    return folder


def test_iobuf_reads():
    assert IOBUF.pins == ["A", "OE", "PAD"]
    assert IOBUF.inouts == ["PAD"] and IOBUF.outputs == ["PAD", "Y"]
    assert IOBUF.deck == "zp_iobuf_1"
    assert IOBUF.left_out == {}
    assert IOBUF.three_state == {"PAD": "!OE"}


@pytest.mark.parametrize("old, new, match", [
    ('inouts = ["PAD"]', 'inouts = ["A", "PAD"]', "inout A is not among the outputs"),
    ('[three_state]\nPAD = "!OE"\n', "", "inout PAD has no three_state"),
    ('[three_state]\nPAD = "!OE"\n', '[three_state]\nPAD = "!OE"\nY = "!OE"\n', "three_state Y is not an inout"),
    ('Y = "PAD"\n', "", "output Y has no function"),
])
def test_bad_inout_fails(tmp_path, old, new, match):
    with pytest.raises(NetlistError, match=match):
        read_cell(edited(tmp_path, old, new))


@pytest.mark.parametrize("key, reason", [
    ("A-Q", "a reason"), ("Q-PAD", "a reason"), ("Y-PAD", "a reason"), ("APAD", "a reason"),
    ("A-PAD-Y", "a reason"), ("A-PAD", ""), ("A-PAD", " \\n "),
])
def test_bad_left_out_fails(tmp_path, key, reason):
    folder = edited(tmp_path, "[function]\n", f'[left_out]\n"{key}" = "{reason}"\n\n[function]\n')
    with pytest.raises(NetlistError, match=f"left_out {re.escape(key)} is not PIN-OUTPUT of zp_iobuf_1"):
        read_cell(folder)


def test_left_out_of_a_pin_to_itself_fails(tmp_path):
    folder = edited(tmp_path, "[function]\n", '[left_out]\n"PAD-PAD" = "a reason"\n\n[function]\n')
    with pytest.raises(NetlistError, match="left_out PAD-PAD"):
        read_cell(folder)


def test_left_out_with_a_reason_reads(tmp_path):
    folder = edited(tmp_path, "[function]\n", '[left_out]\n"PAD-Y" = "a reason"\n\n[function]\n')
    assert read_cell(folder).left_out == {"PAD-Y": "a reason"}


# Liberty writer

RISE = Table([0.1, 0.5], [0.001, 0.1], [[0.11, 0.32], [0.15, 0.37]])
FALL = Table([0.1, 0.5], [0.001, 0.1], [[0.09, 0.28], [0.13, 0.33]])


def three_state_library(*timing):
    cell = liberty.Cell("zinc_tri_test", 10.0, [
        Pin("A", "input", capacitance=0.002), Pin("OE", "input", capacitance=0.003),
        Pin("PAD", "inout", capacitance=0.05, function="A", three_state="!OE", max_capacitance=0.9,
            timing=list(timing)),
    ])
    return Library("zinc_pins_test", "tt", VDD, 27, liberty.kit_header("tt", VDD, 27), [cell],
                   ["generated by zinc-pins tests, do not edit"])


def pad_timing(path):
    cell = find_groups(read_library(path), "cell")[0]
    pad = [pin for pin in find_groups(cell, "pin") if pin["names"] == ["PAD"]][0]
    return find_groups(pad, "timing")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_arc_with_a_transition_fails(tmp_path, edge):
    arc = liberty.Arc("OE", "negative_unate", "three_state_disable", cell_rise=RISE, cell_fall=FALL,
                      **{f"{edge}_transition": RISE})
    with pytest.raises(LibertyError, match=f"disable arc OE to PAD has a {edge}_transition"):
        write_library(three_state_library(arc), tmp_path / "test.lib")


@pytest.mark.parametrize("tables", [{"cell_rise": RISE}, {"cell_fall": FALL}, {"cell_rise": RISE, "cell_fall": FALL}])
def test_disable_arc_written_with_scalar_transitions(tmp_path, tables):
    arc = liberty.Arc("OE", "negative_unate", "three_state_disable", **tables)
    path = write_library(three_state_library(arc), tmp_path / "test.lib")
    assert '    timing_type : "three_state_disable";\n' in path.read_text()

    timing = pad_timing(path)
    assert len(timing) == 1
    assert timing[0]["attributes"]["timing_type"] == "three_state_disable"
    groups = {group["kind"]: group for group in timing[0]["groups"]}
    expected = {f"{edge}_transition" for edge in ("rise", "fall") if f"cell_{edge}" in tables}
    assert set(groups) == set(tables) | expected
    for kind in expected:
        assert groups[kind]["names"] == ["scalar"]
        assert groups[kind]["complex"] == {"values": [["0"]]}


def test_enable_arc_keeps_its_transition(tmp_path):
    arc = liberty.Arc("OE", "positive_unate", "three_state_enable", cell_rise=RISE, rise_transition=FALL)
    path = write_library(three_state_library(arc), tmp_path / "test.lib")
    groups = {group["kind"]: group for group in pad_timing(path)[0]["groups"]}
    assert sorted(groups) == ["cell_rise", "rise_transition"]
    assert liberty.read_table(groups["rise_transition"]) == FALL


@pytest.mark.parametrize("timing_type", ["three_state", "tristate_disable", ""])
def test_unknown_timing_type_fails(tmp_path, timing_type):
    arc = liberty.Arc("OE", "negative_unate", timing_type, cell_rise=RISE)
    with pytest.raises(LibertyError, match=f"timing_type '{timing_type}' is not one of combinational"):
        write_library(three_state_library(arc), tmp_path / "test.lib")


# timing groups

SLOW, FAST = [[4.0, 5.0], [6.0, 9.0]], [[3.0, 2.0], [1.0, 8.0]]
CROSSED = [[1.0, 4.0], [5.0, 2.0]], [[3.0, 2.0], [1.0, 6.0]]


def disable_arc(a, b):
    return Arc("zp_tri_test", "OE", "PAD", (("A", a), ("B", b)), "negative_unate", "three_state_disable")


def disable_tables(**kinds):
    return {"slews": [0.1e-9, 0.2e-9], "loads": [1e-15, 2e-15], **kinds}


@pytest.mark.parametrize("values", [CROSSED, CROSSED[::-1], (SLOW, FAST), (FAST, SLOW)])
@pytest.mark.parametrize("reverse", [False, True])
def test_disable_sides_merge_each_edge_over_the_arcs_having_it(values, reverse):
    rising, falling, other = disable_arc(0, 0), disable_arc(1, 0), disable_arc(1, 1)
    arcs_tables = {rising: disable_tables(cell_rise=SLOW), falling: disable_tables(cell_fall=values[0]),
                   other: disable_tables(cell_fall=values[1])}
    order = [rising, falling, other]
    groups = timing_groups(arcs_tables, order[::-1] if reverse else order)
    assert len(groups) == 1
    pin, output, merged = groups[0]
    assert (pin, output, merged["timing_type"], merged["when"]) == ("OE", "PAD", "three_state_disable", None)
    assert [kind for kind in KINDS if kind in merged] == ["cell_rise", "cell_fall"]
    assert merged["cell_rise"] == SLOW
    assert merged["cell_fall"] == np.maximum(*values).tolist()


def test_enable_and_disable_stay_apart():
    tables = {ENABLE_HIGH: disable_tables(cell_rise=SLOW, rise_transition=FAST),
              ENABLE_LOW: disable_tables(cell_fall=FAST, fall_transition=SLOW),
              DISABLE_LOW: disable_tables(cell_rise=FAST), DISABLE_HIGH: disable_tables(cell_fall=SLOW)}
    groups = {merged["timing_type"]: (pin, output, merged) for pin, output, merged in timing_groups(tables, list(tables))}
    assert sorted(groups) == ["three_state_disable", "three_state_enable"]

    pin, output, enable = groups["three_state_enable"]
    assert (pin, output, enable["sense"]) == ("OE", "PAD", "positive_unate")
    assert {kind: enable[kind] for kind in KINDS} == {"cell_rise": SLOW, "rise_transition": FAST,
                                                       "cell_fall": FAST, "fall_transition": SLOW}
    pin, output, disable = groups["three_state_disable"]
    assert (pin, output, disable["sense"]) == ("OE", "PAD", "negative_unate")
    assert {kind: disable[kind] for kind in KINDS if kind in disable} == {"cell_rise": FAST, "cell_fall": SLOW}


def test_slowest_of_disable_sides_in_either_order():
    arcs_tables = {DISABLE_LOW: disable_tables(cell_rise=FAST), DISABLE_HIGH: disable_tables(cell_fall=SLOW)}
    for order in ([DISABLE_LOW, DISABLE_HIGH], [DISABLE_HIGH, DISABLE_LOW]):
        merged = slowest(arcs_tables, order)
        assert (merged["cell_rise"], merged["cell_fall"]) == (FAST, SLOW)
        assert "rise_transition" not in merged and "fall_transition" not in merged


# the iobuf's Liberty cell

PAD_FF = {("rise", 0): 50.0, ("rise", 1): 52.0, ("fall", 0): 51.0, ("fall", 1): 49.0}
LIMITS = {("PAD", "zp_iobuf_1"): 0.9e-12, ("Y", "zp_iobuf_1"): 0.2e-12}


def iobuf_figures():
    """Made-up figures of every free point: 2 fF on A and OE, PAD's from PAD_FF by edge and A's level."""
    out = {}
    for point in points(IOBUF):
        if point.held:
            continue
        farads = (PAD_FF[(point.edge, dict(point.side)["A"])] if point.pin == "PAD" else 2.0) * 1e-15
        swing = VDD if point.edge == "rise" else -VDD
        out[point] = {"switching": farads * swing, "miller": 0.0, "swing": swing}
    return out


def iobuf_tables():
    """Made-up tables of each arc, a three-state arc with its own edge's alone."""
    values = [[0.1e-9, 0.2e-9, 0.9e-9], [0.3e-9, 0.4e-9, 1.1e-9]]
    edges = {ENABLE_HIGH: ("rise",), ENABLE_LOW: ("fall",), DISABLE_LOW: ("rise",), DISABLE_HIGH: ("fall",)}
    out = {}
    for arc in arcs(IOBUF):
        kinds = [f"cell_{edge}" for edge in edges.get(arc, ("rise", "fall"))]
        if arc.timing_type != "three_state_disable":
            kinds += [f"{edge}_transition" for edge in edges.get(arc, ("rise", "fall"))]
        out[arc] = {"slews": SLEWS, "loads": LOADS, **{kind: values for kind in kinds}}
    return out


def iobuf_cell(cell=IOBUF):
    cell, _ = liberty_cell(cell, iobuf_figures(), iobuf_tables(), LIMITS, arcs(IOBUF))
    return cell, {pin.name: pin for pin in cell.pins}


def test_pad_load_index_carries_its_capacitance():
    _, pins = iobuf_cell()
    pad = pins["PAD"]
    assert (pad.direction, pad.function, pad.three_state) == ("inout", "A", "!OE")
    assert pad.capacitance == pytest.approx(0.052, rel=1e-9, abs=0)
    assert pad.max_capacitance == pytest.approx(0.952, rel=1e-9, abs=0)
    assert pad.timing
    for arc in pad.timing:
        for kind in liberty.TABLES:
            table = getattr(arc, kind)
            if table is not None:
                assert table.index_2 == pytest.approx([0.053, 0.152, 1.052], rel=1e-9, abs=0)


def test_y_load_index_is_the_added_load():
    _, pins = iobuf_cell()
    y = pins["Y"]
    assert y.direction == "output" and y.three_state is None and y.capacitance is None
    assert y.max_capacitance == pytest.approx(0.2, rel=1e-9, abs=0)
    for arc in y.timing:
        assert arc.cell_rise.index_2 == pytest.approx([0.001, 0.1, 1.0], rel=1e-9, abs=0)


def test_every_pad_arc_is_written():
    cell, pins = iobuf_cell()
    assert sorted((arc.related_pin, arc.timing_type) for arc in pins["PAD"].timing) == [
        ("A", "combinational"), ("OE", "three_state_disable"), ("OE", "three_state_enable")]
    assert not [note for note in cell.notes if "left out" in note]


def test_left_out_arc_is_absent_with_a_note():
    cell, pins = iobuf_cell(dataclasses.replace(IOBUF, left_out={"A-PAD": "a reason\nover two lines"}))
    assert sorted((arc.related_pin, arc.timing_type) for arc in pins["PAD"].timing) == [
        ("OE", "three_state_disable"), ("OE", "three_state_enable")]
    notes = [note for note in cell.notes if "left out" in note]
    assert notes == ["zp_iobuf_1: A to PAD is left out: a reason over two lines"]


def test_iobuf_cell_writes(tmp_path):
    cell, _ = iobuf_cell()
    library = Library("zinc_pins_test", "tt", VDD, 27, liberty.kit_header("tt", VDD, 27), [cell],
                      ["generated by zinc-pins tests, do not edit"])
    timing = pad_timing(write_library(library, tmp_path / "test.lib"))
    disable = [group for group in timing if group["attributes"]["timing_type"] == "three_state_disable"]
    assert len(disable) == 1
    assert sorted(group["kind"] for group in disable[0]["groups"]) == [
        "cell_fall", "cell_rise", "fall_transition", "rise_transition"]
