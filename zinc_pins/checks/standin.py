"""Arcs the sign-off cannot simulate, held to plain ngspice runs as the bench that stands in for them."""

import bisect
import itertools
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import liberty
from ..logic import FunctionError, evaluate
from ..netlist import GROUND, POWER, read_cell
from .common import CheckError, drives, library_corner, written_pins

NGSPICE_STEP, SETTLE = 2e-12, 10e-9    # max step; run time after the slowest ramp
TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
THREE_STATE = ("three_state_enable", "three_state_disable")

# We write the three-state convention out here rather than import it, so that a change to the delay benches
# shows against it.
START, THREE_STATE_START = 0.2e-9, 2.2e-9
PULL = 10e3                          # ohm, to the rail opposite the driven level, beside the load
PULL_ON, PULL_OFF, PULL_EDGE = 0.2e-9, 1.7e-9, 1e-12
PULL_OWN, PULL_TAU = 100e-15, 0.1e-9
MOVE = 0.1                           # a disable arc ends at this share of the supply from its start level


def rising(kind):
    """Whether a table kind is of a rising output."""
    if kind not in TABLE_KINDS:
        raise StandInError(f"{kind} is not one of {', '.join(TABLE_KINDS)}")
    return kind in ("cell_rise", "rise_transition")


class StandInError(RuntimeError):
    pass


@dataclass(frozen=True)
class Side:
    """A side state of a timing group, as ((pin, level), ...) of the other sources, on one input edge."""
    levels: tuple
    input_rises: bool
    output_rises: bool
    driven: int | None     # a three-state output's level while enabled


@dataclass(frozen=True)
class Item:
    """One table entry at one point, and the arc sides whose slowest run gives it."""
    pin: str
    output: str
    timing_type: str
    kind: str
    point: str          # grid or between
    slew: float         # s
    load: float         # F, the table's index
    table: float        # s
    sides: tuple        # Side

    @property
    def name(self):
        kind = self.timing_type.replace("three_state_", "")
        return f"{self.pin}_{self.output}_{kind}_{self.kind}_{self.point}".lower()


def environment():
    """The sign-off's corner and files for this run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StandInError(f"{', '.join(missing)} not set: the sign-off runs this command")
    out = {name: os.environ[name] for name in names}
    try:
        out["vdd"], out["temp"] = float(out["SIGNOFF_VDD"]), float(out["SIGNOFF_TEMP"])
    except ValueError:
        raise StandInError(f"SIGNOFF_VDD {out['SIGNOFF_VDD']!r} or SIGNOFF_TEMP {out['SIGNOFF_TEMP']!r} is no number")
    return out


def corner_library(folder, process, vdd, temp):
    """The library of the folder written for this corner."""
    found = []
    for path in sorted(Path(folder).glob("zinc_pins__*.lib")):
        corner, library = library_corner(path)
        if corner.process == process and abs(corner.vdd - vdd) < 1e-6 and abs(corner.temp - temp) < 1e-6:
            found.append((path, library))
    if len(found) != 1:
        raise StandInError(f"{folder}: {len(found)} libraries for {process} at {vdd:g} V and {temp:g} C")
    return found[0]


def timing_groups(library, cell):
    """[(pin, output, timing type, when, {kind: Table})] of the cell in the library."""
    cells = [group for group in liberty.find_groups(library, "cell") if group["names"] == [cell.name]]
    if len(cells) != 1:
        raise StandInError(f"the library has {len(cells)} cells named {cell.name}")
    out = []
    for pin in liberty.find_groups(cells[0], "pin"):
        for timing in liberty.find_groups(pin, "timing"):
            attributes = timing["attributes"]
            tables = {group["kind"]: liberty.read_table(group) for group in timing["groups"]
                      if group["kind"] in TABLE_KINDS and group["names"] != ["scalar"]}
            out.append((attributes["related_pin"], pin["names"][0], attributes.get("timing_type", "combinational"),
                        attributes.get("when"), tables))
    if not out:
        raise StandInError(f"{cell.name} has no timing group in the library")
    return out


def value(cell, output, function, levels):
    try:
        return evaluate(function, levels)
    except FunctionError as error:
        raise StandInError(f"{cell.name} {output}: {error}") from None


def enabled(cell, output, levels):
    try:
        return drives(cell, output, levels)
    except FunctionError as error:
        raise StandInError(f"{cell.name} {output}: {error}") from None


def follows(cell, output, levels):
    return value(cell, output, cell.functions[output], levels)


def side_states(cell, pin, output, timing_type):
    """[Side] of one timing group, each with an input edge it is measured on.

    A combinational arc has the states of the other inputs and inouts where the cell drives no inout that is a
    source, drives the output at both levels of the pin and the output follows the pin, each on both edges. A
    three-state arc has the states of the other inputs where the pin turns the output's enable, on the enabling
    edge for three_state_enable and on the other for three_state_disable.
    """
    if output not in cell.functions or pin not in cell.inputs + cell.inouts:
        raise StandInError(f"{cell.name} has no arc from {pin} to {output} in its netlist's functions")
    if timing_type == "combinational":
        others = [name for name in cell.inputs + cell.inouts if name not in (pin, output)]
    elif timing_type in THREE_STATE:
        others = [name for name in cell.inputs if name != pin]
    else:
        raise StandInError(f"{cell.name} {pin} to {output}: timing type {timing_type} is not one of "
                           f"combinational, {', '.join(THREE_STATE)}")
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        states = [side | {pin: level} for level in (0, 1)]
        levels = tuple(sorted(side.items()))

        if timing_type == "combinational":
            sources = [name for name in cell.inouts if name in side or name == pin]
            if any(enabled(cell, name, state) for name in sources for state in states):
                continue
            if not all(enabled(cell, output, state) for state in states):
                continue
            low, high = (follows(cell, output, state) for state in states)
            if low != high:
                found += [Side(levels, edge, (high > low) == edge, None) for edge in (True, False)]
            continue

        on = [enabled(cell, output, state) for state in states]
        if on[0] == on[1]:
            continue
        driven = follows(cell, output, states[on.index(True)])
        if timing_type == "three_state_enable":
            found.append(Side(levels, on[1], driven == 1, driven))
        else:
            found.append(Side(levels, on[0], driven == 0, driven))
    return found


def matches(cell, when, levels):
    """Whether a side state meets a timing group's when."""
    if when is None:
        return True
    try:
        return evaluate(when, dict(levels)) == 1
    except FunctionError as error:
        raise StandInError(f"{cell.name}: when {when!r}: {error}") from None


def interpolate(table, x, y):
    """A table at (slew, load) in its own units, bilinear inside the grid cell around the point and linear past the
    ends from the outermost cell."""
    xs, ys = table.index_1, table.index_2
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    low = table.values[i][j] + v * (table.values[i][j + 1] - table.values[i][j])
    high = table.values[i + 1][j] + v * (table.values[i + 1][j + 1] - table.values[i + 1][j])
    return low + u * (high - low)


def items(cell, library):
    """Every table of the cell at its middle grid point and halfway to the next one on both axes."""
    found = []
    for pin, output, timing_type, when, tables in timing_groups(library, cell):
        states = [side for side in side_states(cell, pin, output, timing_type) if matches(cell, when, side.levels)]
        if not states:
            raise StandInError(f"{cell.name} {pin} to {output} {timing_type}: no arc of the netlist's function")
        for kind, table in tables.items():
            sides = tuple(side for side in states if side.output_rises == rising(kind))
            if not sides:
                raise StandInError(f"{cell.name} {pin} to {output} {timing_type}: no side state gives {kind}")
            i, j = len(table.index_1) // 2, len(table.index_2) // 2
            i, j = min(i, len(table.index_1) - 2), min(j, len(table.index_2) - 2)
            slews = [table.index_1[i], (table.index_1[i] + table.index_1[i + 1]) / 2]
            loads = [table.index_2[j], (table.index_2[j] + table.index_2[j + 1]) / 2]
            for point, slew, load in (("grid", slews[0], loads[0]), ("between", slews[1], loads[1])):
                found.append(Item(pin, output, timing_type, kind, point, slew * 1e-9, load * 1e-12,
                                  interpolate(table, slew, load) * 1e-9, sides))
    return found


def ramp_time(slew, thresholds, rises):
    """The input's 0 to 100 % time for a slew between the library's slew thresholds of that edge."""
    edge = "rise" if rises else "fall"
    return slew / ((thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"])
                   / 100)


def start_time(cell):
    return THREE_STATE_START if cell.three_state else START


def pull_wave(timing_type, load):
    """An enable arc's pull drives from PULL_ON to PULL_OFF with a conductance that charges the load and PULL_OWN of
    the cell's own within PULL_TAU; a disable arc's is on throughout."""
    if timing_type == "three_state_disable":
        return "0 1 1 1"
    drive = max(1.0, PULL * (load + PULL_OWN) / PULL_TAU)
    return (f"0 0 {PULL_ON:.6g} 0 {PULL_ON + PULL_EDGE:.6g} {drive:.6g} {PULL_OFF:.6g} {drive:.6g} "
            f"{PULL_OFF + PULL_EDGE:.6g} 0")


def pull_lines(name, output, rail, wave):
    target = "0" if rail == "0" else f"v({rail})"
    return [f"v{name}_pulled {name}_pulled 0 dc 0 pwl({wave})",
            f"b{name}_pull {output} 0 i = v({name}_pulled) * (v({output}) - {target}) / {PULL:g}"]


def output_levels(thresholds, vdd, direction):
    """The output's slew thresholds (V) in the order an edge of that direction crosses them."""
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{direction}"] / 100
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{direction}"] / 100
    return (lower, upper) if direction == "rise" else (upper, lower)


def deck(cell, runs, thresholds, header, netlist, vdd, own):
    """A plain ngspice deck of every (item, side) run, with its measures.

    own is {output: F} of an inout output's written capacitance, which its load index includes.
    """
    t = thresholds
    begin = start_time(cell)
    lines = [f"* {cell.name}: arcs the sign-off does not simulate", f".include {header}", f".include {netlist}",
             f"vsupply vpwr 0 dc {vdd:g}"]
    measures, ramps = [], []
    for run, (item, side) in enumerate(runs):
        edge = side.input_rises
        ramp = ramp_time(item.slew, t, edge)
        ramps.append(ramp)
        start, finish = (0.0, vdd) if edge else (vdd, 0.0)
        node = {port: f"n{run}_{port.lower()}" for port in cell.ports}
        node |= {port: "0" for port in GROUND} | {port: "vpwr" for port in POWER}
        lines.append(f"x{run} {' '.join(node[port] for port in cell.ports)} {cell.name}")
        for pin, level in side.levels:
            lines.append(f"v{run}_{pin.lower()} {node[pin]} 0 dc {level * vdd:g}")
        lines.append(f"v{run}_{item.pin.lower()} {node[item.pin]} 0 pwl(0 {start:g} {begin:.6g} {start:g} "
                     f"{begin + ramp:.6g} {finish:g})")
        load = item.load - own.get(item.output, 0.0)
        if load <= 0:
            raise StandInError(f"{item.name}: index {item.load * 1e15:.4g} fF is under the pin's own capacitance")
        lines.append(f"c{run}_load {node[item.output]} 0 {load:.6g}")
        if item.timing_type in THREE_STATE:
            lines += pull_lines(f"p{run}", node[item.output], "0" if side.driven else "vpwr",
                                pull_wave(item.timing_type, load))
        watched = node[item.output]
        if item.timing_type == "three_state_disable":
            lines += hold_lines(f"n{run}", node[item.output], begin)
            watched = f"n{run}_move"

        # measures
        direction = "rise" if rising(item.kind) else "fall"
        trigger = t[f"input_threshold_pct_{'rise' if edge else 'fall'}"] / 100 * vdd
        if item.timing_type == "three_state_disable":
            target = MOVE * vdd if direction == "rise" else -MOVE * vdd
        else:
            target = t[f"output_threshold_pct_{direction}"] / 100 * vdd
        measures.append(f".meas tran d{run} trig v({node[item.pin]}) val={trigger:.6g} {'rise' if edge else 'fall'}=1 "
                        f"targ v({watched}) val={target:.6g} {direction}=1")
        if item.kind.endswith("transition"):
            first, last = output_levels(t, vdd, direction)
            measures.append(f".meas tran s{run} trig v({node[item.output]}) val={first:.6g} {direction}=1 "
                            f"targ v({node[item.output]}) val={last:.6g} {direction}=1")
    stop = begin + max(ramps) + SETTLE
    lines += ["", f".tran {NGSPICE_STEP:g} {stop:.6g} 0 {NGSPICE_STEP:g}", *measures, ".end", ""]
    return "\n".join(lines)


def hold_lines(name, output, start):
    """name_move: the output less its operating-point level, which a 1 fF node tracks until the ramp's start time
    and holds from then on."""
    return [f"v{name}_track {name}_track 0 pwl(0 1 {start:.6g} 1 {start + PULL_EDGE:.6g} 0)",
            f"b{name}_track {name}_hold 0 i = v({name}_track) * (v({name}_hold) - v({output}))",
            f"c{name}_hold {name}_hold 0 1e-15",
            f"b{name}_move {name}_move 0 v = v({output}) - v({name}_hold)"]


def read_measures(text, runs):
    """{run: (delay, transition or None)} from ngspice's batch output; a missing or failed measure raises."""
    found = dict(re.findall(r"^([ds]\d+)\s*=\s*(\S+)", text, re.M))
    out = {}
    for run, (item, _) in enumerate(runs):
        names = [f"d{run}"] + ([f"s{run}"] if item.kind.endswith("transition") else [])
        values = []
        for name in names:
            if name not in found:
                raise StandInError(f"{item.name}: ngspice gave no {name}")
            try:
                values.append(float(found[name]))
            except ValueError:
                raise StandInError(f"{item.name}: ngspice gave {name} = {found[name]}") from None
        out[run] = (values[0], values[1] if len(values) > 1 else None)
    return out


def errors(runs, measured, derate):
    """{item: (ngspice s, error %)}, ngspice's value being the slowest side's."""
    by_item = {}
    for run, (item, _) in enumerate(runs):
        delay_s, transition = measured[run]
        value = delay_s if item.kind.startswith("cell_") else transition / derate
        by_item.setdefault(item, []).append(value)
    return {item: (max(values), (max(values) - item.table) / item.table * 100) for item, values in by_item.items()}


def worst(found):
    """The item of largest error either way."""
    if not found:
        raise StandInError("no item was compared")
    return max(found, key=lambda item: abs(found[item][1]))


def plan(cell, path, library):
    """[(item, side)] of every run, the library's thresholds and slew derate, and the written capacitance of each
    inout output."""
    header = liberty.read_header(path)
    runs = [(item, side) for item in items(cell, library) for side in item.sides]
    if not runs:
        raise StandInError(f"{cell.name} has no table in the library")
    own = {pin: figures["capacitance"] for pin, figures in written_pins(library, cell.name).items()
           if pin in cell.inouts}
    return runs, dict(header.thresholds), float(header.slew_derate_from_library), own


def run_bench(cell_name, lib_folder, cell_folder):
    env = environment()
    cell = read_cell(Path(cell_folder) / cell_name)
    path, library = corner_library(lib_folder, env["SIGNOFF_PROCESS"], env["vdd"], env["temp"])
    runs, thresholds, derate, own = plan(cell, path, library)

    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "arcs.sp").write_text(deck(cell, runs, thresholds, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                         env["vdd"], own))
    done = subprocess.run(["ngspice", "-b", "arcs.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^Error|simulation\(s\) aborted", done.stdout + done.stderr, re.M):
        raise StandInError(f"ngspice failed on {folder / 'arcs.sp'} (exit {done.returncode})")
    found = errors(runs, read_measures(done.stdout, runs), derate)

    lines = [f"{path.name}: {cell.name}, {len(found)} entries against {len(runs)} ngspice runs"]
    lines += [f"{item.name}: slew {item.slew * 1e12:.4g} ps, load {item.load * 1e15:.4g} fF, table "
              f"{item.table * 1e12:.4g} ps, ngspice {value * 1e12:.4g} ps, {error:+.2f} %"
              for item, (value, error) in found.items()]
    (folder / "arcs.txt").write_text("\n".join(lines) + "\n")
    return found


def main(cell_name, lib_folder, cell_folder):
    try:
        found = run_bench(cell_name, lib_folder, cell_folder)
    except (StandInError, CheckError, liberty.LibertyError) as error:
        print(f"arcs-bench: {error}")
        return 2
    print(f"worst_error_pct = {abs(found[worst(found)][1]):.4f}")
    return 0
