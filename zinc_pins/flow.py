"""The cells command: tables, summation, delays and Liberty at one corner."""

import json
from pathlib import Path

import numpy as np

from . import delay, grids, liberty
from .devices import TableBench, save_tables
from .simulator import Simulator, progress
from .summation import EDGES, OpBench, Summation, points


class FlowError(RuntimeError):
    pass


def used_devices(cells):
    found = sorted({device.device for cell in cells for device in cell.devices})
    missing = [name for name in found if name not in grids.GEOMETRY]
    if missing:
        raise FlowError(f"no table grid for {', '.join(missing)}")
    return found


def open_corner(cells, corner, args, extra=(), op_members=None):
    """The corner's one deck: tables, summation operating points and any further benches.

    op_members lets the operating points use another bench's instances, so no idle copy sits in the deck.
    """
    sim = Simulator(corner, args.build, args.jobs, not args.no_cache, args.pdk)
    tables = TableBench(used_devices(cells))
    ops = OpBench(cells, corner.vdd, op_members)
    sim.add(tables.lines())
    if ops.owned:
        sim.add(ops.lines())
    for bench in extra:
        sim.add(bench.lines())
    # netlists go in whole, so the cache key follows their text
    for cell in cells:
        sim.add(cell.spice.read_text())
    sim.load()
    return sim, tables, ops


def summed(cells, sim, tables, ops):
    """{point: figures} of every free point, and the tables."""
    measured = tables.measure(sim)
    save_tables(measured, Path(sim.build, "tables", sim.corner.name))
    volts = ops.measure(sim)
    out = {}
    for cell in cells:
        summation = Summation(cell, measured, sim.corner.vdd)
        for point in points(cell):
            if point.held:
                continue
            out[point] = summation.pin(volts[point], volts[point.fixed()], point)
    return out, measured


def pin_figures(cell, figures):
    """Liberty's capacitance figures per input pin (F), with the side state of each worst pick."""
    out = {}
    for pin in cell.inputs:
        entry = {}
        for edge in EDGES:
            candidates = [(point, value) for point, value in figures.items() if point.pin == pin and point.edge == edge]
            if not candidates:
                raise FlowError(f"{cell.name} {pin}: no {edge} point")
            point, value = max(candidates, key=lambda item: item[1]["switching"] / item[1]["swing"])
            entry[f"{edge}_capacitance"] = value["switching"] / value["swing"]
            entry[f"miller_{edge}"] = value["miller"] / value["swing"]
            entry[f"{edge}_side"] = point.side_text
        entry["capacitance"] = max(entry["rise_capacitance"], entry["fall_capacitance"])
        out[pin] = entry
    return out


def worst_of_sides(arcs_tables, arc_list):
    """One table per (pin, output): the slowest side state at each entry."""
    grouped = {}
    for arc in arc_list:
        grouped.setdefault((arc.pin, arc.output), []).append(arc)
    out = {}
    for key, members in grouped.items():
        first = arcs_tables[members[0]]
        for other in members[1:]:
            if arcs_tables[other]["slews"] != first["slews"] or arcs_tables[other]["loads"] != first["loads"]:
                raise FlowError(f"{key}: side states have different indexes")
        merged = {"slews": first["slews"], "loads": first["loads"], "sense": members[0].sense}
        for kind in delay.KINDS:
            merged[kind] = np.max([arcs_tables[arc][kind] for arc in members], axis=0).tolist()
        out[key] = merged
    return out


def liberty_cell(cell, figures, arcs_tables, limits, arc_list):
    capacitance = pin_figures(cell, figures)
    pins = []
    for pin in cell.inputs:
        value = capacitance[pin]
        pins.append(liberty.Pin(pin, "input", capacitance=value["capacitance"] * 1e12,
                                rise_capacitance=value["rise_capacitance"] * 1e12,
                                fall_capacitance=value["fall_capacitance"] * 1e12,
                                miller_rise=value["miller_rise"] * 1e12, miller_fall=value["miller_fall"] * 1e12))
    tables = worst_of_sides(arcs_tables, [arc for arc in arc_list if arc.cell == cell.name])
    for output in cell.outputs:
        timing = []
        for (pin, out), merged in tables.items():
            if out != output:
                continue
            slews = [value * 1e9 for value in merged["slews"]]
            loads = [value * 1e12 for value in merged["loads"]]

            def table(kind):
                return liberty.Table(slews, loads, [[value * 1e9 for value in row] for row in merged[kind]])

            timing.append(liberty.Arc(pin, merged["sense"], cell_rise=table("cell_rise"), cell_fall=table("cell_fall"),
                                      rise_transition=table("rise_transition"), fall_transition=table("fall_transition")))
        pins.append(liberty.Pin(output, "output", function=cell.functions[output],
                                max_capacitance=limits[(output, cell.name)] * 1e12, timing=timing))
    return liberty.Cell(cell.name, round(cell.area, 4), pins), capacitance


def build_library(cells, corner, output, args):
    kit_file = liberty.nearest_kit_file(corner.process, corner.vdd, corner.temp, args.pdk)
    header = liberty.read_header(kit_file)
    kit_slews = liberty.kit_slew_index(kit_file)
    thresholds = dict(header.thresholds) | {"slew_derate": float(header.slew_derate_from_library)}
    bench = delay.DelayBench(cells, corner.vdd, thresholds, kit_slews)
    sim, tables, ops = open_corner(cells, corner, args, [bench])
    figures, _ = summed(cells, sim, tables, ops)
    arcs_tables, limits = delay.characterise(sim, bench, float(header.default_max_transition) * 1e-9, sim.map)

    written, report = [], {}
    for cell in cells:
        cell_figures = {point: value for point, value in figures.items() if point.cell == cell.name}
        group, capacitance = liberty_cell(cell, cell_figures, arcs_tables, limits, bench.arcs)
        written.append(group)
        report[cell.name] = capacitance

    conditions = liberty.conditions_name(corner.process, corner.vdd, corner.temp)
    output.mkdir(parents=True, exist_ok=True)
    path = output / f"zinc_pins__{conditions}.lib"
    command = (f"zinc-pins cells {args.folder} --corner {corner.process} --vdd {corner.level or corner.vdd} "
               f"--temp {corner.temp:g}")
    comments = [f"generated by {command}; do not edit",
                "pin capacitance by summing device table charges; NLDM tables from ngspice transients"]
    library = liberty.Library("zinc_pins__" + conditions, corner.process, corner.vdd, corner.temp, header, written, comments)
    liberty.write_library(library, path)
    reports = Path(args.build, "reports")
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"cells_{corner.name}.json").write_text(json.dumps(report, indent=1, sort_keys=True))
    progress(f"wrote {path}")
    return path
