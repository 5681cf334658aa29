"""Arcs the sign-off cannot simulate, held to plain ngspice runs as the bench that stands in for them."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import delay, liberty
from .check import CheckError, library_corner, written_pins
from .netlist import GROUND, POWER, read_cell

NGSPICE_STEP, SETTLE = 2e-12, 10e-9    # max step; run time after the slowest ramp
TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def rising(kind):
    """Whether a table kind is of a rising output."""
    if kind not in TABLE_KINDS:
        raise StandInError(f"{kind} is not one of {', '.join(TABLE_KINDS)}")
    return kind in ("cell_rise", "rise_transition")


class StandInError(RuntimeError):
    pass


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
    sides: tuple        # delay.Arc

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


def items(cell, library, bench):
    """Every table of the cell at its middle grid point and halfway to the next one on both axes."""
    found = []
    for pin, output, timing_type, when, tables in timing_groups(library, cell):
        arcs = [arc for arc in bench.arcs if (arc.pin, arc.output, arc.timing_type) == (pin, output, timing_type)
                and (when is None or arc.when == when)]
        if not arcs:
            raise StandInError(f"{cell.name} {pin} to {output} {timing_type}: no arc of the netlist's function")
        for kind, table in tables.items():
            rises = rising(kind)
            sides = tuple(arc for arc in arcs for input_rises in (True, False)
                          if bench.measures(arc, input_rises) and bench.output_rises(arc, input_rises) == rises)
            if not sides:
                raise StandInError(f"{cell.name} {pin} to {output} {timing_type}: no side state gives {kind}")
            i, j = len(table.index_1) // 2, len(table.index_2) // 2
            i, j = min(i, len(table.index_1) - 2), min(j, len(table.index_2) - 2)
            slews = [table.index_1[i], (table.index_1[i] + table.index_1[i + 1]) / 2]
            loads = [table.index_2[j], (table.index_2[j] + table.index_2[j + 1]) / 2]
            for point, slew, load in (("grid", slews[0], loads[0]), ("between", slews[1], loads[1])):
                value = delay.bilinear(table.index_1, table.index_2, table.values, slew, load)
                found.append(Item(pin, output, timing_type, kind, point, slew * 1e-9, load * 1e-12, value * 1e-9,
                                  sides))
    return found


def input_rises(bench, arc, kind):
    rises = rising(kind)
    return next(edge for edge in (True, False)
                if bench.measures(arc, edge) and bench.output_rises(arc, edge) == rises)


def deck(cell, runs, bench, header, netlist, vdd, own):
    """A plain ngspice deck of every (item, side) run, with its measures.

    own is {output: F} of an inout output's written capacitance, which its load index includes.
    """
    t = bench.thresholds
    lines = [f"* {cell.name}: arcs the sign-off does not simulate", f".include {header}", f".include {netlist}",
             f"vsupply vpwr 0 dc {vdd:g}"]
    measures = []
    for run, (item, arc) in enumerate(runs):
        edge = input_rises(bench, arc, item.kind)
        ramp = delay.ramp_of(item.slew, t)
        start, finish = (0.0, vdd) if edge else (vdd, 0.0)
        node = {port: f"n{run}_{port.lower()}" for port in cell.ports}
        node |= {port: "0" for port in GROUND} | {port: "vpwr" for port in POWER}
        lines.append(f"x{run} {' '.join(node[port] for port in cell.ports)} {cell.name}")
        for pin, level in dict(arc.side).items():
            lines.append(f"v{run}_{pin.lower()} {node[pin]} 0 dc {level * vdd:g}")
        lines.append(f"v{run}_{arc.pin.lower()} {node[arc.pin]} 0 pwl(0 {start:g} {bench.start:.6g} {start:g} "
                     f"{bench.start + ramp:.6g} {finish:g})")
        load = item.load - own.get(item.output, 0.0)
        if load <= 0:
            raise StandInError(f"{item.name}: index {item.load * 1e15:.4g} fF is under the pin's own capacitance")
        lines.append(f"c{run}_load {node[item.output]} 0 {load:.6g}")
        if arc.timing_type in delay.THREE_STATE:
            lines += delay.pull_lines(f"p{run}", node[item.output], "0" if bench.driven_level(arc) else "vpwr",
                                      delay.pull_wave(arc.timing_type, load))
        watched = node[item.output]
        if arc.timing_type == "three_state_disable":
            lines += hold_lines(f"n{run}", node[item.output], bench.start)
            watched = f"n{run}_move"

        # measures
        direction = "rise" if rising(item.kind) else "fall"
        trigger = t[f"input_threshold_pct_{'rise' if edge else 'fall'}"] / 100 * vdd
        levels = bench.arc_levels(arc, direction, 0.0)
        target = (levels[0] if arc.timing_type == "three_state_disable"
                  else t[f"output_threshold_pct_{direction}"] / 100 * vdd)
        measures.append(f".meas tran d{run} trig v({node[arc.pin]}) val={trigger:.6g} {'rise' if edge else 'fall'}=1 "
                        f"targ v({watched}) val={target:.6g} {direction}=1")
        if item.kind.endswith("transition"):
            first, last = levels[0], levels[-1]
            measures.append(f".meas tran s{run} trig v({node[item.output]}) val={first:.6g} {direction}=1 "
                            f"targ v({node[item.output]}) val={last:.6g} {direction}=1")
    stop = bench.start + max(delay.ramp_of(item.slew, t) for item, _ in runs) + SETTLE
    lines += ["", f".tran {NGSPICE_STEP:g} {stop:.6g} 0 {NGSPICE_STEP:g}", *measures, ".end", ""]
    return "\n".join(lines)


def hold_lines(name, output, start):
    """name_move: the output less its operating-point level, which a 1 fF node tracks until the ramp's start time
    and holds from then on."""
    return [f"v{name}_track {name}_track 0 pwl(0 1 {start:.6g} 1 {start + delay.PULL_EDGE:.6g} 0)",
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


def run_bench(cell_name, lib_folder, cell_folder):
    env = environment()
    cell = read_cell(Path(cell_folder) / cell_name)
    path, library = corner_library(lib_folder, env["SIGNOFF_PROCESS"], env["vdd"], env["temp"])
    bench = delay.DelayBench([cell], env["vdd"], liberty.read_header(path).delay_thresholds(), [])
    found_items = items(cell, library, bench)
    own = {pin: figures["capacitance"] for pin, figures in written_pins(library, cell.name).items()
           if pin in cell.inouts}
    runs = [(item, arc) for item in found_items for arc in item.sides]

    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "arcs.sp").write_text(deck(cell, runs, bench, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                         env["vdd"], own))
    done = subprocess.run(["ngspice", "-b", "arcs.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^Error|simulation\(s\) aborted", done.stdout + done.stderr, re.M):
        raise StandInError(f"ngspice failed on {folder / 'arcs.sp'} (exit {done.returncode})")
    found = errors(runs, read_measures(done.stdout, runs), bench.thresholds["slew_derate"])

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
