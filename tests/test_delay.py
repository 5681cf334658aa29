import json
import os
import re
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CELLS, ROOT, plain_ngspice, run_fresh
from zinc_pins import delay, kit, liberty
from zinc_pins.corners import parse
from zinc_pins.delay import (KINDS, Arc, DelayBench, DelayError, additions, bends, bent_points, bilinear, characterise,
                             crossing_loads, crossings, edge_times, halfway, least_loads, refine, simulate, slew_index,
                             worst_miss)
from zinc_pins.liberty import KIT_SLEW_CELL, LibertyError, kit_slew_index
from zinc_pins.netlist import read_cell

COMMITTED = ROOT / "lib" / "zinc_pins__tt_027C_1v80.lib"
SPECIFY_SLEW = 0.122474
SPECIFY_LOAD = 3


def timing_tables(path, cell_name):
    """{(related pin, output): [{kind: Table} a timing group]} of one cell in a Liberty file."""
    cells = [group for group in liberty.find_groups(liberty.read_library(path), "cell") if group["names"] == [cell_name]]
    assert len(cells) == 1, f"{path.name} has {len(cells)} cells named {cell_name}"
    out = {}
    for pin in liberty.find_groups(cells[0], "pin"):
        for timing in liberty.find_groups(pin, "timing"):
            key = (timing["attributes"]["related_pin"], pin["names"][0])
            # a disable arc's transitions are scalar zeros, with no index
            tables = {group["kind"]: liberty.read_table(group) for group in timing["groups"]
                      if group["names"] != ["scalar"]}
            tables["timing_type"] = timing["attributes"].get("timing_type", "combinational")
            out.setdefault(key, []).append(tables)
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
    return plain_ngspice(deck, folder, names, "inverter.sp")


def test_cell_fall_against_plain_deck(inverter_build, tmp_path):
    table = timing_tables(inverter_build.library, "zp_inv_1")[("A", "Y")][0]["cell_fall"]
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
    found = crossings(RAMP_TIME, volts, level, rising)
    if expected is None:
        assert len(found) == 0
    else:
        assert found == pytest.approx([expected], rel=1e-9, abs=0)


# a fall that dips past 1.44 V and back (0.2 to 0.4 ns), then falls through every threshold from 1.0 ns
DIP_TIME = np.array([0.0, 0.2, 0.3, 0.4, 1.0, 1.6, 2.0]) * 1e-9
DIP_VOLTS = np.array([1.8, 1.8, 1.2, 1.8, 1.8, 0.0, 0.0])


def test_every_crossing_in_order():
    assert crossings(DIP_TIME, DIP_VOLTS, 1.44, False) == pytest.approx([0.26e-9, 1.12e-9], rel=1e-9, abs=0)
    assert crossings(DIP_TIME, DIP_VOLTS, 1.44, True) == pytest.approx([0.34e-9], rel=1e-9, abs=0)


def test_edge_after_a_dip_across_the_first_threshold():
    found = edge_times(DIP_TIME, DIP_VOLTS, (1.44, 0.9, 0.36), False, 0.1e-9, "dip", "fall")
    assert found == pytest.approx([1.12e-9, 1.3e-9, 1.48e-9], rel=1e-9, abs=0)


@pytest.mark.parametrize("time, volts, match", [
    (DIP_TIME, np.minimum(DIP_VOLTS + 0.5, 1.8), "never makes its fall past 0.36 V before 2 ns"),
    (DIP_TIME[:0], DIP_VOLTS[:0], "never makes its fall past 1.44 V"),
    (np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9, np.array([1.8, 0.0, 1.8, 1.2]), "out of order"),
])
def test_edge_that_never_completes_raises(time, volts, match):
    with pytest.raises(DelayError, match=match):
        edge_times(time, volts, (1.44, 0.9, 0.36), False, 0.1e-9, "dip", "fall")


def test_run_past_its_stop_raises():
    bench = inverter_bench()
    time = np.array([0.0, 0.2, 0.4, 0.6]) * 1e-9
    volts = np.array([1.8, 1.8, 0.3, 0.2])
    with pytest.raises(DelayError, match="ran on past its stop at 0.4 ns"):
        bench.stopped(time, {ARC: volts}, True)
    bench.stopped(time[:3], {ARC: volts[:3]}, True)


class Captured(Exception):
    pass


def test_method_shows_the_stop_line_the_cells_command_writes():
    corner = parse("tt")
    header = liberty.kit_header(corner.process, corner.vdd, corner.temp)
    thresholds = dict(header.thresholds) | {"slew_derate": float(header.slew_derate_from_library)}
    bench = DelayBench([read_cell(CELLS / name) for name in ("zp_inv_1", "zp_nand2_1")], corner.vdd, thresholds,
                       [0.02e-9])

    def capture(name, commands, saves, **keywords):
        raise Captured(commands)

    loads = {(arc.output, arc.cell): float(delay.LADDER[0]) for arc in bench.arcs}
    with pytest.raises(Captured) as found:
        bench.transient(SimpleNamespace(corner=corner, run=capture), 0.1e-9, True, loads, 40e-9)
    written = [command for command in found.value.args[0] if command.startswith("stop ")]
    shown = re.findall(r"^stop .*$", (ROOT / "doc" / "method.md").read_text(), re.M)
    assert shown == written


@pytest.mark.parametrize("volts", [
    np.array([1.8, 1.8, 0.3, 0.5]),     # back above after a dip
    np.array([1.8, 1.8, 1.0, 0.5]),     # still on its way
    np.array([1.8, 1.8, 0.3, 0.36]),    # at the threshold, not past
])
def test_run_ended_before_its_stop_raises(volts):
    time = np.array([0.0, 0.2, 0.4, 0.6]) * 1e-9
    with pytest.raises(DelayError, match="ended at 0.6 ns with an output not past its last threshold"):
        inverter_bench().stopped(time, {ARC: volts}, True)


def test_run_stopped_with_one_of_two_outputs_not_past_raises():
    bench = two_cell_bench()
    time = np.array([0.0, 0.2, 0.4]) * 1e-9
    done, short = np.array([1.8, 1.8, 0.3]), np.array([1.8, 1.8, 0.5])
    other = Arc("zp_nand2_1", "A", "Y", (("B", 1),), "negative_unate")
    for outputs in ({ARC: done, other: short}, {ARC: short, other: done}):
        with pytest.raises(DelayError, match="not past its last threshold"):
            bench.stopped(time, outputs, True)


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
    misses = additions(refine(planar_results(base, moved), SLEWS, {("Y", "zp_inv_1"): LOADS}, [ARC]))
    key = ("Y", "zp_inv_1")
    expected = [(key, "slew", halfway(SLEWS)[0]), (key, "load", halfway(LOADS)[0])] if missed else []
    assert misses == expected


def test_bends_of_a_parabola_on_an_uneven_axis():
    # x^2 on 0, 1, 3: the chord is 0.25 high halfway along the first interval and 1 along the second
    assert bends([0.0, 1.0, 3.0], [0.0, 1.0, 9.0]) == pytest.approx([0.25, 1.0], rel=1e-12)
    assert bends([0.0, 1.0], [0.0, 1.0]) == [0.0]


def table_results(function, slews, loads, points=()):
    """Every kind of ARC at the grid, the grid cells' centres and the given (slew, load), from function(slew, load)."""
    wanted = [(slew, load) for slew in slews for load in loads]
    wanted += [(slew, load) for slew in halfway(slews) for load in halfway(loads)] + list(points)
    return {(slew, ARC, load): {kind: function(slew, load) for kind in KINDS} for slew, load in wanted}


@pytest.mark.parametrize("curve, predicted", [(8.34e-12, True), (8.32e-12, False)])
def test_bent_points_at_half_the_bound(curve, predicted):
    # 100 ps + curve x^2 along the slew: the first interval's chord is curve / 4 high, half the 4 % bound near 8.33 ps
    slews, loads = [0.0, 1e-9, 2e-9], [1e-15, 2e-15]
    results = table_results(lambda slew, load: 100e-12 + curve * (slew / 1e-9) ** 2, slews, loads)
    found = bent_points(results, slews, {("Y", "zp_inv_1"): loads}, [ARC])
    assert found == ({(0.5e-9, ("Y", "zp_inv_1"), load) for load in loads} if predicted else set())


def saddle(slew, load):
    """100 + 10 x^2 - 10 y^2 + 20 y ps, x in ns and y in 10 fF."""
    x, y = slew / 1e-9, load / 10e-15
    return (100 + 10 * x ** 2 - 10 * y ** 2 + 20 * y) * 1e-12


def test_saddle_misses_along_both_axes():
    # bilinear is exact at every centre of this table and 9.1 % off halfway along the first edges, +10 ps along the
    # slew and -10 ps along the load
    slews, loads = [0.0, 2e-9, 4e-9], [0.0, 20e-15, 40e-15]
    key = ("Y", "zp_inv_1")
    assert additions(refine(table_results(saddle, slews, loads), slews, {key: loads}, [ARC])) == []
    axis = bent_points(table_results(saddle, slews, loads), slews, {key: loads}, [ARC])
    assert axis == ({(slew, key, load) for slew in halfway(slews) for load in loads}
                    | {(slew, key, load) for slew in slews for load in halfway(loads)})
    results = table_results(saddle, slews, loads, [(slew, load) for slew, _, load in axis])
    found = refine(results, slews, {key: loads}, [ARC], axis)
    assert set(additions(found)) == ({(key, "slew", slew) for slew in halfway(slews)}
                                     | {(key, "load", load) for load in halfway(loads)})
    first = {(miss["slew"], miss["load"]): miss["table"] / miss["truth"] - 1 for miss in found
             if miss["kind"] == "cell_rise" and (miss["slew"], miss["load"]) in ((1e-9, 0.0), (0.0, 10e-15))}
    assert first == pytest.approx({(1e-9, 0.0): 1 / 11, (0.0, 10e-15): -1 / 11}, rel=1e-9)


# Verilog specify blocks

SPECIFY = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(([-+\d.eE,\s]+)\)\s*;")

# the six delays of a three-state path (01, 10, 0z, z1, 1z, z0) by timing type and table
THREE_STATE_DELAYS = [("three_state_enable", "cell_rise"), ("three_state_enable", "cell_fall"),
                      ("three_state_disable", "cell_rise"), ("three_state_enable", "cell_rise"),
                      ("three_state_disable", "cell_fall"), ("three_state_enable", "cell_fall")]


def specify_delays(text):
    """{(pin, output): [(timing type, table kind, ns)]} of a Verilog specify block."""
    out = {}
    for pin, output, values in SPECIFY.findall(re.search(r"specify(.*?)endspecify", text, re.S)[1]):
        numbers = [float(value) for value in values.split(",")]
        if len(numbers) == 2:
            kinds = [("combinational", "cell_rise"), ("combinational", "cell_fall")]
        elif len(numbers) == 6:
            kinds = THREE_STATE_DELAYS
        else:
            raise ValueError(f"({pin} => {output}) has {len(numbers)} delays")
        out[(pin, output)] = [(timing_type, kind, number) for (timing_type, kind), number in zip(kinds, numbers)]
    return out


@pytest.mark.parametrize("cell_name", sorted(path.name for path in CELLS.iterdir() if (path / "cell.toml").exists()))
def test_specify_delays_match_committed_library(cell_name):
    delays = specify_delays((CELLS / cell_name / f"{cell_name}.v").read_text())
    tables = timing_tables(COMMITTED, cell_name)
    assert sorted(delays) == sorted(tables)
    for (pin, output), written in delays.items():
        for timing_type, kind, value in written:
            # the slowest of a pin's timing groups of that type, one a side state on a mux select
            groups = [group for group in tables[(pin, output)] if group["timing_type"] == timing_type]
            assert groups, f"{pin}->{output}: no {timing_type} group"
            entry = max(group[kind].values[slew_row(group[kind], SPECIFY_SLEW)][SPECIFY_LOAD] for group in groups)
            assert abs(value - entry) <= 0.01 * entry, \
                f"{pin}->{output} {timing_type} {kind}: Verilog {value}, library {entry:.6g}"


@pytest.mark.parametrize("values, count", [("0.1, 0.2, 0.3", 3), ("0.1", 1)])
def test_specify_with_a_wrong_count_fails(values, count):
    with pytest.raises(ValueError, match=f"has {count} delays"):
        specify_delays(f"specify\n  (A => Y) = ({values});\nendspecify\n")


@pytest.mark.parametrize("order", [1, -1])
def test_least_load_over_arcs(order):
    # two arcs' brackets (low, high load; transitions there); the rise arc reaches 1.5 ns at 160 fF, the fall at 180 fF
    rise, fall = (150e-15, 170e-15, 1.4e-9, 1.6e-9), (170e-15, 190e-15, 1.4e-9, 1.6e-9)
    found = least_loads({("Y", "cell"): [rise, fall][::order]}, 1.5e-9)
    assert found[("Y", "cell")] == pytest.approx(160e-15, rel=1e-9, abs=0)


# bench and transients

class WaveSim:
    """Stands in for ngspice: every output is its input ramp inverted, with no delay, cut at the stop."""

    corner = parse("tt")

    def __init__(self):
        self.commands = []

    def run(self, label, commands, saves, complete=False, reltol=None):
        self.commands.append(commands)
        driven = [command for command in commands if "[pwl]" in command and "[ 0 0 1 0 ]" not in command]
        pwl = [float(value) for value in re.search(r"= \[(.*)\]", driven[0])[1].split()]
        end = float(commands[-1].split()[2])
        time = np.linspace(0, end, 4001)
        wave = self.corner.vdd - np.interp(time, pwl[0::2], pwl[1::2])
        stop = [command for command in commands if command.startswith("stop")][0]
        past = np.ones(len(time), dtype=bool)
        for node, sign, level in re.findall(r"when (v\(\S+\)) ([<>]) (\S+)", stop):
            past &= (wave > float(level)) if sign == ">" else (wave < float(level))
        last = int(np.argmax(past)) if past.any() else len(time) - 1
        return {"time": time[:last + 1]} | {name: wave[:last + 1] for name in saves[1:]}


def inverter_bench():
    corner = WaveSim.corner
    thresholds = dict(liberty.kit_header(corner.process, corner.vdd, corner.temp).thresholds)
    return DelayBench([read_cell(CELLS / "zp_inv_1")], corner.vdd, thresholds, [0.02e-9, 0.1e-9, 0.5e-9])


def two_cell_bench():
    corner = WaveSim.corner
    thresholds = dict(liberty.kit_header(corner.process, corner.vdd, corner.temp).thresholds)
    cells = [read_cell(CELLS / "zp_inv_1"), read_cell(CELLS / "zp_nand2_1")]
    return DelayBench(cells, corner.vdd, thresholds, [0.02e-9, 0.1e-9, 0.5e-9])


@pytest.mark.parametrize("input_rises, kind", [(True, "fall"), (False, "rise")])
def test_transient_measures_one_edge_and_stops(input_rises, kind):
    sim = WaveSim()
    found = inverter_bench().transient(sim, 0.1e-9, input_rises, {("Y", "zp_inv_1"): 5e-15}, 2e-9)
    assert set(found) == {(ARC, 5e-15)}
    assert set(found[(ARC, 5e-15)]) == {f"cell_{kind}", f"{kind}_transition"}
    assert abs(found[(ARC, 5e-15)][f"cell_{kind}"]) < 1e-12
    assert found[(ARC, 5e-15)][f"{kind}_transition"] == pytest.approx(0.1e-9, rel=1e-2, abs=0)
    stop = [command for command in sim.commands[0] if command.startswith("stop")]
    sign, level = (">", 1.44) if kind == "rise" else ("<", 0.36)
    assert stop == [f"stop when v(t0_y) {sign} {level:.9g}"]
    # the input starts at its level before the edge, at the operating point, with no edge before it, and ramps in
    # four collinear pieces
    levels = ("0", "0.45", "0.9", "1.35", "1.8") if input_rises else ("1.8", "1.35", "0.9", "0.45", "0")
    times = ("2e-10", "2.41666667e-10", "2.83333333e-10", "3.25e-10", "3.66666667e-10")
    wave = " ".join(f"{time} {level}" for time, level in zip(times, levels))
    assert f"alter @vt0_a[pwl] = [ 0 {levels[0]} {wave} ]" in sim.commands[0]


def test_transient_sets_every_bench_and_drives_those_it_measures():
    sim = WaveSim()
    bench = two_cell_bench()
    found = bench.transient(sim, 0.1e-9, True, {("Y", "zp_nand2_1"): 3e-15}, 2e-9)
    assert {arc.cell for arc, _ in found} == {"zp_nand2_1"} and len(found) == 2
    altered = [command for command in sim.commands[0] if command.startswith("alter")]
    ramp = "0 0 2e-10 0 2.41666667e-10 0.45 2.83333333e-10 0.9 3.25e-10 1.35 3.66666667e-10 1.8"
    assert altered == ["alter @vt0_a[pwl] = [ 0 0 1 0 ]", "alter ct0_load = 1e-15",
                       f"alter @vt1_a[pwl] = [ {ramp} ]", "alter ct1_load = 3e-15",
                       f"alter @vt2_b[pwl] = [ {ramp} ]", "alter ct2_load = 3e-15"]


def test_transient_with_no_load_raises():
    with pytest.raises(DelayError, match="no load"):
        inverter_bench().transient(WaveSim(), 0.1e-9, True, {}, 2e-9)


class Recorder:
    """Records simulate's transients: (slew, input edge, {output: load})."""

    def __init__(self):
        self.runs = []

    def transient(self, sim, slew, input_rises, loads, settle):
        self.runs.append((slew, input_rises, dict(loads)))
        return {}


def test_simulate_runs_a_transient_per_slew_edge_and_load_position():
    # output a has three loads and b two at the fast slew; only b runs at the slow one
    recorder = Recorder()
    loads = {("Y", "a"): [1e-15, 2e-15, 3e-15], ("Y", "b"): [5e-15, 6e-15]}
    simulate(None, recorder, lambda function, tasks: [function(task) for task in tasks],
             {"a": [1e-11], "b": [1e-11, 2e-11]}, loads, 8e-9)
    expected = [(1e-11, {("Y", "a"): 1e-15, ("Y", "b"): 5e-15}), (1e-11, {("Y", "a"): 2e-15, ("Y", "b"): 6e-15}),
                (1e-11, {("Y", "a"): 3e-15}), (2e-11, {("Y", "b"): 5e-15}), (2e-11, {("Y", "b"): 6e-15})]
    for edge in (True, False):
        found = [(slew, part) for slew, input_rises, part in recorder.runs if input_rises == edge]
        assert sorted(found, key=repr) == sorted(expected, key=repr)
    assert len(recorder.runs) == 2 * len(expected)


def test_simulate_skips_known_points():
    recorder = Recorder()
    loads = {("Y", "a"): [1e-15, 2e-15, 3e-15]}
    known = {(1e-11, ("Y", "a"), 1e-15), (1e-11, ("Y", "a"), 3e-15)}
    simulate(None, recorder, lambda function, tasks: [function(task) for task in tasks], {"a": [1e-11]}, loads,
             8e-9, known)
    assert sorted(recorder.runs, key=lambda run: run[1]) == [(1e-11, False, {("Y", "a"): 2e-15}),
                                                            (1e-11, True, {("Y", "a"): 2e-15})]


MAX_TRANSITION = 1e-9
LADDER_LOADS = [10e-15, 20e-15, 30e-15, 40e-15]
THROUGH = [0.5e-9, 0.9e-9, 1.1e-9, 1.3e-9]


def ladder(kind, slow):
    other = "fall_transition" if kind == "rise_transition" else "rise_transition"
    return {(ARC, load): {kind: value, other: through} for load, value, through in zip(LADDER_LOADS, slow, THROUGH)}


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
def test_transition_under_to_the_top_is_left_out(kind):
    # the other edge crosses between 20 and 30 fF, so the output's limit stands without this one
    found = crossing_loads([ARC], ladder(kind, [0.4e-9, 0.6e-9, 0.8e-9, 0.999e-9]), {("Y", "zp_inv_1"): LADDER_LOADS},
                           MAX_TRANSITION)
    assert found == {("Y", "zp_inv_1"): [(20e-15, 30e-15, 0.9e-9, 1.1e-9)]}


def test_every_transition_under_to_the_top_raises():
    slow = [0.4e-9, 0.6e-9, 0.8e-9, 0.999e-9]
    found = {(ARC, load): {"rise_transition": value, "fall_transition": value / 2} for load, value in zip(LADDER_LOADS, slow)}
    with pytest.raises(DelayError, match="every transition stays under 1 ns up to 40 fF"):
        crossing_loads([ARC], found, {("Y", "zp_inv_1"): LADDER_LOADS}, MAX_TRANSITION)


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("slow, match", [
    ([1.001e-9, 1.2e-9, 1.4e-9, 1.6e-9], "{kind} passes 1 ns at 10 fF"),
    ([1.0e-9, 1.2e-9, 1.4e-9, 1.6e-9], "{kind} passes 1 ns at 10 fF"),
])
def test_crossing_outside_ladder_raises(kind, slow, match):
    with pytest.raises(DelayError, match=match.format(kind=kind)):
        crossing_loads([ARC], ladder(kind, slow), {("Y", "zp_inv_1"): LADDER_LOADS}, MAX_TRANSITION)


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("slow, bracket", [
    ([0.4e-9, 0.6e-9, 0.8e-9, 1.0e-9], (30e-15, 40e-15, 0.8e-9, 1.0e-9)),
    ([0.999e-9, 1.001e-9, 1.2e-9, 1.4e-9], (10e-15, 20e-15, 0.999e-9, 1.001e-9)),
])
def test_crossing_at_ladder_ends_passes(kind, slow, bracket):
    found = crossing_loads([ARC], ladder(kind, slow), {("Y", "zp_inv_1"): LADDER_LOADS}, MAX_TRANSITION)
    through = (20e-15, 30e-15, 0.9e-9, 1.1e-9)
    expected = [bracket, through] if kind == "rise_transition" else [through, bracket]
    assert found == {("Y", "zp_inv_1"): expected}


# refinement rounds

class PlaneBench:
    """A bench whose transitions reach MAX_TRANSITION at 100 fF and whose delays are planar."""

    arcs = [ARC]
    kit_slews = [0.02e-9, 0.1e-9, 0.5e-9]

    def transient(self, sim, slew, input_rises, loads, settle):
        load = loads[("Y", "zp_inv_1")]
        return {(ARC, load): plane(slew, load, input_rises)}


def plane(slew, load, input_rises):
    """One edge's figures: delays planar in slew and load, transitions reaching MAX_TRANSITION at 100 and 120 fF."""
    value = 2e-12 + 0.3 * slew + 1e3 * load
    if input_rises:
        return {"cell_fall": value, "fall_transition": MAX_TRANSITION * load / 120e-15}
    return {"cell_rise": value, "rise_transition": MAX_TRANSITION * load / 100e-15}


def test_characterise_runs_every_transient_through_its_map():
    state = {"mapping": False, "inside": 0, "outside": 0}

    class Counted(PlaneBench):
        def transient(self, sim, slew, input_rises, loads, settle):
            state["inside" if state["mapping"] else "outside"] += 1
            return super().transient(sim, slew, input_rises, loads, settle)

    def mapped(function, tasks):
        state["mapping"] = True
        try:
            return [function(task) for task in tasks]
        finally:
            state["mapping"] = False

    characterise(SimpleNamespace(corner=parse("tt")), Counted(), MAX_TRANSITION, mapped)
    assert state["inside"] > 0 and state["outside"] == 0


def slew_miss(arc, slews, table=66e-12):
    """A miss at the first halfway slew, 10 % over a 60 ps simulation unless told."""
    return {"arc": arc, "kind": "cell_rise", "slew": halfway(slews)[0], "load": 1e-15, "table": table,
            "truth": 60e-12, "added": [((arc.output, arc.cell), "slew", halfway(slews)[0])]}


def missing_rounds(count, calls):
    def missing(results, slews, loads, arcs, axis=()):
        calls.append(list(slews))
        return [slew_miss(ARC, slews)] if len(calls) <= count else []
    return missing


def test_misses_in_three_rounds_leave_the_cell_out(monkeypatch):
    calls = []
    monkeypatch.setattr(delay, "refine", missing_rounds(3, calls))
    tables, limits, left_out = characterise(SimpleNamespace(corner=parse("tt")), PlaneBench(), MAX_TRANSITION)
    assert len(calls) == 3
    assert tables == {} and list(limits) == [("Y", "zp_inv_1")]
    assert list(left_out) == ["zp_inv_1"]
    assert left_out["zp_inv_1"]["text"] == (f"A to Y cell_rise at {halfway(calls[-1])[0] * 1e9:.4g} ns and 1 fF: table "
                                            "66 ps against 60 ps simulated (+10.00 %, +6 ps) after 3 rounds, "
                                            "1 points past the bound")


@pytest.mark.parametrize("tables", [(66e-12, 63e-12), (63e-12, 66e-12), (54e-12, 57e-12), (57e-12, 54e-12)])
def test_worst_miss_is_the_furthest_past_its_bound(tables):
    found = [slew_miss(ARC, SLEWS, table) for table in tables]
    assert worst_miss(found)["table"] == max(tables, key=lambda value: abs(value - 60e-12))


def test_misses_in_two_rounds_pass(monkeypatch):
    calls = []
    monkeypatch.setattr(delay, "refine", missing_rounds(2, calls))
    tables, limits, left_out = characterise(SimpleNamespace(corner=parse("tt")), PlaneBench(), MAX_TRANSITION)
    assert len(calls) == 3 and left_out == {}
    added = [halfway(slews)[0] for slews in calls[:2]]
    assert tables[ARC]["slews"] == sorted(slew_index(PlaneBench.kit_slews) + added)
    assert limits[("Y", "zp_inv_1")] == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert np.shape(tables[ARC]["cell_rise"]) == (len(tables[ARC]["slews"]), len(tables[ARC]["loads"]))


# kit slew index

def kit_file(corner="tt_025C_1v80"):
    return kit.liberty_files()[corner]


def test_kit_slew_index_at_tt():
    found = kit_slew_index(kit_file())
    expected = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    assert [value * 1e9 for value in found] == pytest.approx(expected, rel=1e-9)


def test_kit_slew_index_at_ss():
    found = [value * 1e9 for value in kit_slew_index(kit_file("ss_100C_1v60"))]
    assert len(found) == 7
    assert (found[0], found[3], found[-1]) == pytest.approx((0.01, 0.223607, 5.0), rel=1e-9)


def test_committed_slew_index_follows_kit():
    expected = [value * 1e9 for value in slew_index(kit_slew_index(kit_file()))]
    cells = liberty.find_groups(liberty.read_library(COMMITTED), "cell")
    assert cells
    for cell in cells:
        for groups in timing_tables(COMMITTED, cell["names"][0]).values():
            for table in (table for group in groups for kind, table in group.items() if kind != "timing_type"):
                # refinement adds halfway points, so the kit's split index is a part of each index
                kept = [value for value in table.index_1 if any(abs(value - slew) <= 1e-5 * slew for slew in expected)]
                assert kept == pytest.approx(expected, rel=1e-5)
                assert expected[0] * (1 - 1e-5) <= min(table.index_1) and max(table.index_1) <= expected[-1] * (1 + 1e-5)


@pytest.mark.parametrize("kit_slews, expected", [
    ([1.0, 2.0, 4.0, 8.0, 16.0], [1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0]),
    ([1.0, 5.0, 6.0, 8.0, 9.0], [1.0, 3.0, 5.0, 6.0, 7.0, 8.0, 8.5, 9.0]),
])
def test_slew_index_splits_widest_intervals(kit_slews, expected):
    assert slew_index(kit_slews) == pytest.approx(expected, rel=1e-12)


def cut_kit(tmp_path, names, edit=lambda text: text):
    """A small copy of the tt kit file: its header and the named cells."""
    text = kit_file().read_text()
    head = text[:re.search(r"^[ \t]*cell\s*\(", text, re.M).start()]
    cells = [re.search(rf'^    cell \("{name}"\) \{{.*?^    \}}\n', text, re.M | re.S)[0] for name in names]
    path = tmp_path / "cut.lib"
    path.write_text(edit(head + "".join(cells) + "}\n"))
    return path


def test_kit_slew_index_from_cut_copy(tmp_path):
    path = cut_kit(tmp_path, [KIT_SLEW_CELL + "2", KIT_SLEW_CELL, KIT_SLEW_CELL + "6"])
    assert kit_slew_index(path) == kit_slew_index(kit_file())


CELL_RISE = re.compile(r"\n\s*cell_rise\s*\([^)]*\)\s*\{[^{}]*\}")


@pytest.mark.parametrize("names, edit, match", [
    ([KIT_SLEW_CELL + "2", KIT_SLEW_CELL + "6"], lambda text: text, f"cut.lib: no cell {KIT_SLEW_CELL}$"),
    ([KIT_SLEW_CELL], lambda text: CELL_RISE.sub("", text), f"cut.lib: cell {KIT_SLEW_CELL} has no cell_rise"),
    ([KIT_SLEW_CELL], lambda text: re.sub(r"\n\s*time_unit[^\n]*", "", text), "cut.lib: header has no time_unit"),
    ([KIT_SLEW_CELL], lambda text: re.sub(r"(cell_rise[^{]*\{)\s*index_1[^\n]*", r"\1", text),
     f"cut.lib: line \\d+: cell {KIT_SLEW_CELL} cell_rise has no index_1"),
    ([KIT_SLEW_CELL], lambda text: re.sub(r'(cell_rise[^{]*\{\s*index_1\(")0\.01', r"\1one", text),
     "is not a list of numbers"),
    ([KIT_SLEW_CELL], lambda text: re.sub(r'(cell_rise[^{]*\{\s*index_1\(")0\.01', r"\g<1>0.1", text),
     "is not a rising list of positive slews"),
    ([KIT_SLEW_CELL], lambda text: text[:text.rindex("cell_rise")], f"cut.lib: cell {KIT_SLEW_CELL}: line"),
])
def test_kit_slew_index_missing_or_garbled_fails(tmp_path, names, edit, match):
    with pytest.raises(LibertyError, match=match):
        kit_slew_index(cut_kit(tmp_path, names, edit))


# one deck, cells apart

OTHER = Arc("zp_nand2_1", "A", "Y", (("B", 1),), "negative_unate")


class TwoCellBench(PlaneBench):
    """PlaneBench with a second cell; records the slews and loads of every transient."""

    arcs = [ARC, OTHER]

    def __init__(self):
        self.runs = []

    def transient(self, sim, slew, input_rises, loads, settle):
        self.runs.append((slew, dict(loads)))
        return {(ARC if cell == "zp_inv_1" else OTHER, load): plane(slew, load, input_rises)
                for (output, cell), load in loads.items()}


@pytest.mark.parametrize("missing", ["zp_inv_1", "zp_nand2_1"])
def test_a_cells_miss_adds_slews_to_that_cell_alone(monkeypatch, missing):
    calls = []

    def refine(results, slews, loads, arcs, axis=()):
        calls.append(arcs[0].cell)
        first = arcs[0].cell == missing and calls.count(missing) == 1
        return [slew_miss(arcs[0], slews)] if first else []

    monkeypatch.setattr(delay, "refine", refine)
    bench = TwoCellBench()
    tables, _, _ = characterise(SimpleNamespace(corner=parse("tt")), bench, MAX_TRANSITION)
    index = slew_index(PlaneBench.kit_slews)
    moved, kept = (ARC, OTHER) if missing == "zp_inv_1" else (OTHER, ARC)
    assert tables[kept]["slews"] == index
    assert tables[moved]["slews"] == sorted(index + [halfway(index)[0]])
    # two ladders, then round one at the grid and the grid cells' centres, each load position at both edges
    grid = len(index) * delay.LOAD_COUNT + (len(index) - 1) * (delay.LOAD_COUNT - 1)
    first = 2 * (delay.LADDER_POINTS + delay.FINE_POINTS) + 2 * grid
    assert all(set(loads) == {("Y", "zp_inv_1"), ("Y", "zp_nand2_1")} for slew, loads in bench.runs[:first])
    assert len(bench.runs) > first
    assert all(set(loads) == {(moved.output, moved.cell)} for slew, loads in bench.runs[first:])


@pytest.mark.parametrize("always", ["zp_inv_1", "zp_nand2_1"])
def test_cell_still_missing_is_left_out_alone(monkeypatch, always):
    # one cell misses every round, the other misses the first two and passes the third
    calls = []

    def refine(results, slews, loads, arcs, axis=()):
        cell = arcs[0].cell
        calls.append(cell)
        return [slew_miss(arcs[0], slews)] if cell == always or calls.count(cell) < 3 else []

    monkeypatch.setattr(delay, "refine", refine)
    tables, _, left_out = characterise(SimpleNamespace(corner=parse("tt")), TwoCellBench(), MAX_TRANSITION)
    kept = OTHER if always == "zp_inv_1" else ARC
    assert list(left_out) == [always]
    assert list(tables) == [kept]
    assert len(tables[kept]["slews"]) == len(slew_index(PlaneBench.kit_slews)) + 2


def left_out_build(folder):
    """zp_inv_1 built again from the inverter build's cache, with a refine that finds one miss that adds nothing."""
    from zinc_pins import cli

    real = delay.refine

    def refine(results, slews, loads, arcs, axis=()):
        found = real(results, slews, loads, arcs, axis)
        if found:
            return found
        arc = arcs[0]
        slew, load = halfway(slews)[0], halfway(loads[(arc.output, arc.cell)])[0]
        truth = results[(slew, arc, load)]["cell_fall"]
        return [{"arc": arc, "kind": "cell_fall", "slew": slew, "load": load, "table": truth * 1.1, "truth": truth,
                 "added": []}]

    delay.refine = refine
    return cli.main(["cells", str(CELLS), "--corner", "tt", "--vdd", "nom", "--temp", "27", "--jobs", "2", "--build",
                     str(folder / "build"), "-o", str(folder / "lib"), "--cells", "zp_inv_1"])


def test_cell_that_still_misses_is_left_out_of_the_library(inverter_build, tmp_path):
    shutil.copytree(inverter_build.folder / "build", tmp_path / "build")
    assert run_fresh(left_out_build, [tmp_path])[0] == 0
    path = tmp_path / "lib" / "zinc_pins__tt_027C_1v80.lib"
    assert liberty.find_groups(liberty.read_library(path), "cell") == []
    text = path.read_text()
    assert re.search(r"zp_inv_1 is left out: its tables miss between points, A to Y cell_fall at \S+ ns and \S+ fF: "
                     r"table \S+ ps against \S+ ps simulated \(\+10\.00 %, \+\S+ ps\) after 3 rounds", text), text[:2000]
    assert json.loads(path.with_suffix(".points.json").read_text())["points"] == []


# load ladder past its top

class StrongBench(TwoCellBench):
    """TwoCellBench whose zp_nand2_1 output reaches MAX_TRANSITION only at the reach given (F)."""

    def __init__(self, reach):
        super().__init__()
        self.reach = reach

    def transient(self, sim, slew, input_rises, loads, settle):
        self.runs.append((slew, dict(loads)))
        out = {}
        for (output, cell), load in loads.items():
            if cell == "zp_inv_1":
                out[(ARC, load)] = plane(slew, load, input_rises)
            else:
                kind = "fall" if input_rises else "rise"
                out[(OTHER, load)] = {f"cell_{kind}": 2e-12 + 1e3 * load, f"{kind}_transition": MAX_TRANSITION * load / self.reach}
        return out


def test_ladder_goes_on_for_a_strong_output_alone():
    bench = StrongBench(1000e-15)
    _, limits, _ = characterise(SimpleNamespace(corner=parse("tt")), bench, MAX_TRANSITION)
    assert limits[("Y", "zp_inv_1")] == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert limits[("Y", "zp_nand2_1")] == pytest.approx(1000e-15, rel=1e-9, abs=0)
    # the coarse ladder at both edges, then the first extension for zp_nand2_1 alone
    extra = bench.runs[2 * delay.LADDER_POINTS:2 * (delay.LADDER_POINTS + delay.EXTENSION_POINTS)]
    assert all(set(loads) == {("Y", "zp_nand2_1")} for slew, loads in extra)
    # approx's default abs of 1e-12 would pass any two loads under a few pF
    assert sorted({loads[("Y", "zp_nand2_1")] for slew, loads in extra}) == pytest.approx(delay.extension(600e-15),
                                                                                          rel=1e-9, abs=0)


def test_ladder_extension_goes_on_from_its_last_load():
    # two extensions, to 1.92 pF and then 6.14 pF
    bench = StrongBench(3000e-15)
    characterise(SimpleNamespace(corner=parse("tt")), bench, MAX_TRANSITION)
    ladder = 2 * (delay.LADDER_POINTS + 2 * delay.EXTENSION_POINTS)
    found = sorted({loads[("Y", "zp_nand2_1")] for slew, loads in bench.runs[:ladder] if ("Y", "zp_nand2_1") in loads})
    ratio = delay.LADDER[1] / delay.LADDER[0]
    assert len(found) == delay.LADDER_POINTS + 2 * delay.EXTENSION_POINTS
    assert np.diff(np.log(found)) == pytest.approx([np.log(ratio)] * (len(found) - 1), rel=1e-9, abs=0)


def test_ladder_that_never_reaches_the_limit_raises():
    reach = 600e-15 * (delay.LADDER[1] / delay.LADDER[0]) ** (delay.EXTENSIONS * delay.EXTENSION_POINTS) * 1.01
    with pytest.raises(DelayError, match="zp_nand2_1 Y: every transition stays under"):
        characterise(SimpleNamespace(corner=parse("tt")), StrongBench(reach), MAX_TRANSITION)


def test_extension_keeps_the_ladder_ratio():
    ratio = delay.LADDER[1] / delay.LADDER[0]
    found = delay.extension(600e-15)
    assert len(found) == delay.EXTENSION_POINTS
    assert found[0] == pytest.approx(600e-15 * ratio, rel=1e-12, abs=0)
    assert np.allclose(np.diff(np.log(found)), np.log(ratio), rtol=1e-12, atol=0)


@pytest.mark.parametrize("values, under", [
    ((0.9e-9, 0.999e-9), True),
    ((0.9e-9, 1.0e-9), False),
    ((1.0e-9, 0.9e-9), False),
])
def test_stays_under_needs_every_transition_under(values, under):
    ladder = {(ARC, 40e-15): {"rise_transition": values[0], "fall_transition": values[1]}}
    assert delay.stays_under(ladder, [ARC], ("Y", "zp_inv_1"), 40e-15, MAX_TRANSITION) == under


def test_centre_plan_takes_the_grid_and_each_cells_centre():
    key = ("Y", "zp_inv_1")
    plan = delay.centre_plan({"zp_inv_1": [1.0, 3.0, 5.0]}, {key: [10.0, 30.0]}, known={(1.0, key, 30.0)})
    assert plan == {1.0: {key: [10.0]}, 3.0: {key: [10.0, 30.0]}, 5.0: {key: [10.0, 30.0]},
                    2.0: {key: [20.0]}, 4.0: {key: [20.0]}}
