"""The cells command: tables, summation, delays and Liberty at one corner."""

import hashlib
import json
import math
from pathlib import Path

import numpy as np

from . import delay, grids, liberty, logic
from .devices import TableBench, save_tables
from .groups import KIT_PREFIX, by_groups, cell_reader, group_deck
from .simulator import CacheMiss, Simulator, progress
from .summation import EDGES, OpBench, Summation, points


# Side states whose switching charge lies this share under the largest tie with it, and the first of them in
# side-state order gives the Miller parts: a21oi_2's B1 falls with the same charge at three side states to 0.03 %
# in the direct runs, and their Miller parts differ by 0.1 fF.
TIE = 0.002


class FlowError(RuntimeError):
    pass


def used_devices(cells):
    found = sorted({device.device for cell in cells for device in cell.devices})
    missing = [name for name in found if name not in grids.GEOMETRY]
    if missing:
        raise FlowError(f"no table grid for {', '.join(missing)}")
    return found


def tables_command(corner, args):
    return f"zinc-pins tables --corner {corner.process} --vdd {corner.level or f'{corner.vdd:g}'} --temp {corner.temp:g} --build {args.build}"


def build_tables(corner, args):
    """The tables command: the table bench of every device with a grid, alone in the corner's deck."""
    sim = Simulator(corner, args.build, args.jobs, not args.no_cache, args.pdk, write_only=args.no_cache)
    bench = TableBench(sorted(grids.GEOMETRY))
    bench.add_to(sim)
    sim.load()
    tables = bench.measure(sim)
    save_tables(tables, Path(args.build, "tables", corner.name))
    return tables


def read_tables(corner, args):
    """The device tables from the cache, post-processed afresh; a missing run names the command that makes it."""
    sim = Simulator(corner, args.build, args.jobs, True, args.pdk, replay=True)
    bench = TableBench(sorted(grids.GEOMETRY))
    bench.add_to(sim)
    try:
        tables = bench.measure(sim)
    except CacheMiss as error:
        raise FlowError(f"no device tables at {corner.name} in {Path(args.build, 'cache')} ({error}); "
                        f"run {tables_command(corner, args)}") from None
    save_tables(tables, Path(args.build, "tables", corner.name))
    return tables


def summed(cells, tables, volts, vdd):
    """{point: figures} of every free point."""
    out = {}
    for cell in cells:
        summation = Summation(cell, tables, vdd)
        for point in points(cell):
            if point.held:
                continue
            out[point] = summation.pin(volts[point], volts[point.fixed()], point)
    return out


def pin_figures(cell, figures):
    """Liberty's capacitance figures per input pin (F), with the side state of each worst pick."""
    out = {}
    for pin in cell.pins:
        entry = {}
        for edge in EDGES:
            candidates = sorted(((point, value) for point, value in figures.items()
                                 if point.pin == pin and point.edge == edge), key=lambda item: item[0].side)
            if not candidates:
                raise FlowError(f"{cell.name} {pin}: no {edge} point")
            ratios = [value["switching"] / value["swing"] for _, value in candidates]
            if all(math.isfinite(ratio) for ratio in ratios):
                largest = max(ratios)
                chosen = next(k for k, ratio in enumerate(ratios) if ratio >= largest - TIE * abs(largest))
            else:
                # a figure that is not finite is passed on, so that a check of it misses
                chosen = next(k for k, ratio in enumerate(ratios) if not math.isfinite(ratio))
                largest = ratios[chosen]
            point, value = candidates[chosen]
            entry[f"{edge}_capacitance"] = largest
            entry[f"miller_{edge}"] = value["miller"] / value["swing"]
            entry[f"{edge}_side"] = point.side_text
        entry["capacitance"] = max(entry["rise_capacitance"], entry["fall_capacitance"])
        out[pin] = entry
    return out


def slowest(arcs_tables, members, when=None):
    """The arcs' tables merged at each entry over the side states that when allows (every one with no when)."""
    allowed = [arc for arc in members if when is None or logic.evaluate(when, dict(arc.side))]
    if not allowed:
        raise FlowError(f"{members[0].pin} to {members[0].output}: no side state meets when {when}")
    first = arcs_tables[allowed[0]]
    for other in allowed[1:]:
        if arcs_tables[other]["slews"] != first["slews"] or arcs_tables[other]["loads"] != first["loads"]:
            raise FlowError(f"{members[0].pin} to {members[0].output}: side states have different indexes")
    merged = {"slews": first["slews"], "loads": first["loads"], "sense": allowed[0].sense, "when": when,
              "timing_type": allowed[0].timing_type}
    # a three-state arc has only its own edge's tables, so each kind is the slowest of the arcs that have it
    for kind in delay.KINDS:
        having = [arcs_tables[arc][kind] for arc in allowed if kind in arcs_tables[arc]]
        if having:
            merged[kind] = np.max(having, axis=0).tolist()
    return merged


def timing_groups(arcs_tables, arc_list):
    """[(pin, output, merged tables)]: a unate pin once over its side states, a non_unate pin once a side state,
    each timing type apart."""
    grouped = {}
    for arc in arc_list:
        grouped.setdefault((arc.pin, arc.output, arc.timing_type), []).append(arc)
    out = []
    for (pin, output, _), members in grouped.items():
        whens = [arc.when for arc in members] if members[0].sense == "non_unate" else [None]
        out += [(pin, output, slowest(arcs_tables, members, when)) for when in whens]
    return out


def three_state_note(cell):
    text = (f"{cell.name}: three_state_enable starts with the output at the opposite rail, where a pull beside the "
            "load drives it after an operating point without the pull and lets go before the input edge; "
            f"three_state_disable runs from the enable pin's threshold crossing to a {delay.MOVE * 100:g} % move of "
            f"the output from its level at the operating point, under a {delay.PULL / 1e3:g} kohm pull to the "
            "opposite rail throughout.")
    if cell.inouts:
        text += (" Tables of an inout output are indexed by total net capacitance, the added load plus the pin's own "
                 "capacitance.")
    return text


def liberty_cell(cell, figures, arcs_tables, limits, arc_list):
    capacitance = pin_figures(cell, figures)

    def pin_capacitance(pin):
        value = capacitance[pin]
        return dict(capacitance=value["capacitance"] * 1e12, rise_capacitance=value["rise_capacitance"] * 1e12,
                    fall_capacitance=value["fall_capacitance"] * 1e12, miller_rise=value["miller_rise"] * 1e12,
                    miller_fall=value["miller_fall"] * 1e12, miller_rise_when=value["rise_side"],
                    miller_fall_when=value["fall_side"])

    pins = [liberty.Pin(pin, "input", **pin_capacitance(pin)) for pin in cell.inputs]
    groups = timing_groups(arcs_tables, [arc for arc in arc_list if arc.cell == cell.name])
    for output in cell.outputs:
        # OpenSTA adds an inout's own capacitance to its net, so its tables' loads carry it
        own = capacitance[output]["capacitance"] if output in cell.inouts else 0.0
        timing = []
        for pin, out, merged in groups:
            if out != output or f"{pin}-{out}" in cell.left_out:
                continue
            slews = [value * 1e9 for value in merged["slews"]]
            loads = [(value + own) * 1e12 for value in merged["loads"]]

            def table(kind):
                if kind not in merged:
                    return None
                return liberty.Table(slews, loads, [[value * 1e9 for value in row] for row in merged[kind]])

            timing.append(liberty.Arc(pin, merged["sense"], merged["timing_type"], when=merged["when"],
                                      cell_rise=table("cell_rise"), cell_fall=table("cell_fall"),
                                      rise_transition=table("rise_transition"),
                                      fall_transition=table("fall_transition")))
        extra = pin_capacitance(output) if output in cell.inouts else {}
        pins.append(liberty.Pin(output, "inout" if output in cell.inouts else "output", function=cell.functions[output],
                                three_state=cell.three_state.get(output),
                                max_capacitance=(limits[(output, cell.name)] + own) * 1e12, timing=timing, **extra))
    notes = [three_state_note(cell)] if cell.three_state else []
    notes += [f"{cell.name}: {arc.replace('-', ' to ')} is left out: {' '.join(str(reason).split())}"
              for arc, reason in cell.left_out.items()]
    return liberty.Cell(cell.name, round(cell.area, 4), pins, notes), capacitance


def characterise(group, corner, args, tables, header, kit_slews, replay):
    """Summed pin figures and delay tables of one group of cells, in one deck."""
    bench = delay.DelayBench(group, corner.vdd, header.delay_thresholds(), kit_slews)
    ops = OpBench(group, corner.vdd, hosts=bench.hosts)
    sim = group_deck(group, [bench.lines()], corner, args, replay, "cells")
    figures = summed(group, tables, ops.measure(sim), corner.vdd)
    arcs_tables, limits, left_out = delay.characterise(sim, bench, float(header.default_max_transition) * 1e-9,
                                                       sim.map)
    return {cell.name: {"figures": {point: value for point, value in figures.items() if point.cell == cell.name},
                        "arcs": [arc for arc in bench.arcs if arc.cell == cell.name],
                        "tables": {arc: table for arc, table in arcs_tables.items() if arc.cell == cell.name},
                        "limits": {key: value for key, value in limits.items() if key[1] == cell.name},
                        "left_out": left_out[cell.name]["text"] if cell.name in left_out else None}
            for cell in group}


def off_grid(devices):
    """The devices whose W or L lies between table points."""
    found = []
    for device in devices:
        geometry = grids.GEOMETRY.get(device.device, {"w": [], "l": []})
        if not any(abs(device.w - w) < 1e-9 for w in geometry["w"]) or not any(abs(device.l - l) < 1e-9 for l in geometry["l"]):
            found.append(device.name)
    return found


def write_points(path, command, cells, figures):
    """The summed charge of every free point beside the library, stamped with the library's digest, for gate:direct."""
    entries = []
    for cell in cells:
        for point, value in figures[cell.name].items():
            devices = [device for device in cell.devices if {device.g, device.d, device.s} & set(value["group"])]
            entries.append({"cell": cell.name, "pin": point.pin, "edge": point.edge, "side": dict(point.side),
                            "switching": value["switching"], "held": value["held"], "miller": value["miller"],
                            "swing": value["swing"], "group": value["group"],
                            "devices": [device.name for device in devices], "off_grid": off_grid(devices)})
    head = {"generated_by": f"{command}, beside {path.name}; do not edit",
            "units": "switching, held and miller in C, swing in V",
            "digest": hashlib.sha256(path.read_bytes()).hexdigest()}
    lines = [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
    lines += [' "points": [', ",\n".join(f"  {json.dumps(entry)}" for entry in entries), " ]"]
    points_path = path.with_suffix(".points.json")
    points_path.write_text("{\n" + "\n".join(lines) + "\n}\n")
    return points_path


def build_library(corner, cells, output, args):
    kit_file = liberty.nearest_kit_file(corner.process, corner.vdd, corner.temp, args.pdk)
    header = liberty.read_header(kit_file)
    kit_slews = liberty.kit_slew_index(kit_file)
    used_devices(cells)
    tables = read_tables(corner, args)

    def run(group, replay):
        used_devices(group)
        return characterise(group, corner, args, tables, header, kit_slews, replay)

    kit_cells = getattr(args, "kit_cells", None)
    found = by_groups(cells, cell_reader(kit_cells, args.folder, args.pdk), corner, args, "cells", run)

    # a cell whose tables still miss between points is left out, named in the library's comments
    left_out = {cell.name: found[cell.name]["left_out"] for cell in cells if found[cell.name]["left_out"]}
    kept = [cell for cell in cells if cell.name not in left_out]
    written, report = [], {}
    for cell in kept:
        result = found[cell.name]
        group, capacitance = liberty_cell(cell, result["figures"], result["tables"], result["limits"], result["arcs"])
        written.append(group)
        report[cell.name] = capacitance

    conditions = liberty.conditions_name(corner.process, corner.vdd, corner.temp)
    output.mkdir(parents=True, exist_ok=True)
    prefix = KIT_PREFIX if kit_cells else "zinc_pins"
    path = output / f"{prefix}__{conditions}.lib"
    source = f"--kit-cells {kit_cells}" if kit_cells else args.folder
    command = (f"zinc-pins cells {source} --corner {corner.process} --vdd {corner.level or f'{corner.vdd:.2f}'} "
               f"--temp {corner.temp:g}")
    comments = [f"generated by {command}; do not edit",
                "pin capacitance by summing device table charges; NLDM tables from ngspice transients"]
    comments += [f"{name} is left out: its tables miss between points, {text}" for name, text in left_out.items()]
    library = liberty.Library(f"{prefix}__{conditions}", corner.process, corner.vdd, corner.temp, header, written, comments)
    liberty.write_library(library, path)
    write_points(path, command, kept, {cell.name: found[cell.name]["figures"] for cell in kept})
    reports = Path(args.build, "reports")
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"cells_{corner.name}.json").write_text(json.dumps(report, indent=1, sort_keys=True))
    progress(f"wrote {path}" + (f" without {', '.join(left_out)}" if left_out else ""))
    return path
