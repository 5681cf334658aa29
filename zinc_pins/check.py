"""Checks of written libraries: summed pin charge against direct runs (gate:direct)."""

import math
import re
from pathlib import Path

from . import cache, corners, grids, liberty, ngspice
from .direct import DirectBench, figures as direct_figures
from .flow import KIT_PREFIX, by_groups, cell_reader, group_deck, pin_figures, read_tables, summed, used_devices
from .summation import OpBench

BOUND_PCT, BOUND_F = 5.0, 0.05e-15
FIGURES = ("switching", "held", "miller")
WRITTEN = ("capacitance", "rise_capacitance", "fall_capacitance", "miller_rise", "miller_fall")
ATTRIBUTE = {"miller_rise": "miller_rise_capacitance", "miller_fall": "miller_fall_capacitance"}


class CheckError(RuntimeError):
    pass


def bound(reference):
    return max(BOUND_PCT / 100 * abs(reference), BOUND_F)


def miss(value, reference):
    """Error and whether it lies past the bound: 5 % or 0.05 fF, whichever is larger. A value that is not finite misses."""
    error = value - reference
    if not (math.isfinite(value) and math.isfinite(reference)):
        return error, True
    return error, abs(error) > bound(reference)


def worst(rows):
    """The row with the largest error over its bound; ties keep the first, and a figure that is not finite is worst."""
    if not rows:
        raise CheckError("nothing to compare")

    def over(row):
        ratio = abs(row["error"]) / bound(row["direct"])
        return ratio if math.isfinite(ratio) else math.inf

    return max(rows, key=over)


def off_grid(cell, pin_group):
    """Devices on the pin's group whose W or L lies between table points."""
    found = []
    for device in cell.devices:
        if not ({device.g, device.d, device.s} & set(pin_group)):
            continue
        geometry = grids.GEOMETRY.get(device.device, {"w": [], "l": []})
        if not any(abs(device.w - w) < 1e-9 for w in geometry["w"]) or not any(abs(device.l - l) < 1e-9 for l in geometry["l"]):
            found.append(device.name)
    return found


def library_corner(path):
    library = liberty.read_library(path)
    conditions = liberty.find_groups(library, "operating_conditions")
    if not conditions or not conditions[0]["names"]:
        raise CheckError(f"{path}: no operating_conditions")
    name = conditions[0]["names"][0]
    found = re.fullmatch(r"(\w\w)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not found:
        raise CheckError(f"{path}: operating conditions {name} are not like tt_027C_1v80")
    temp = -int(found[3]) if found[2] else int(found[3])
    try:
        corner = corners.parse(found[1], f"{found[4]}.{found[5]}", temp)
    except corners.CornerError as error:
        raise CheckError(f"{path}: operating conditions {name}: {error}") from None
    if liberty.conditions_name(corner.process, corner.vdd, corner.temp) != name:
        raise CheckError(f"{path}: operating conditions {name} are not like tt_027C_1v80")
    return corner, library


def written_pins(library, cell_name):
    """{pin: {figure: F}} of the cell's input and inout pins, or None where the library lacks the cell."""
    cells = [group for group in liberty.find_groups(library, "cell") if group["names"] and group["names"][0] == cell_name]
    if not cells:
        return None
    out = {}
    for pin in liberty.find_groups(cells[0], "pin"):
        name, attributes = pin["names"][0], pin["attributes"]
        if "direction" not in attributes:
            raise CheckError(f"{cell_name} {name}: no direction in the library")
        if attributes["direction"] not in ("input", "inout"):
            continue
        values = {}
        for key in WRITTEN:
            attribute = ATTRIBUTE.get(key, key)
            if attribute not in attributes:
                raise CheckError(f"{cell_name} {name}: no {attribute} in the library")
            value = attributes[attribute]
            if not isinstance(value, float) or not math.isfinite(value):
                raise CheckError(f"{cell_name} {name}: {attribute} = {value} is not a number")
            values[key] = value * 1e-12
        out[name] = values
    return out


def compare(cells, library, summed_figures, direct_results):
    """Rows of every compared figure."""
    rows = []
    for cell in cells:
        written = written_pins(library, cell.name)
        if written is None:
            raise CheckError(f"{cell.name} is not in the library")
        for pin in cell.pins:
            if pin not in written:
                raise CheckError(f"{cell.name} {pin}: no input or inout pin {pin} in the library")
        for pin in written:
            if pin not in cell.pins:
                raise CheckError(f"{cell.name} {pin}: an input or inout pin of the library that the netlist does not drive")

        points = [point for point in direct_results if point.cell == cell.name]
        direct = direct_figures(direct_results, points)
        if not direct:
            raise CheckError(f"{cell.name}: no direct run to compare")
        for point, measured in direct.items():
            mine = summed_figures.get(point)
            if mine is None:
                raise CheckError(f"{point.label}: no summed figure")
            grid = off_grid(cell, mine["group"])
            swing = abs(measured["swing"])
            for key in FIGURES:
                # charges are compared as capacitance, over the swing's size, so the 0.05 fF floor applies as written
                error, missed = miss(mine[key] / swing, measured[key] / swing)
                rows.append({"cell": cell.name, "pin": point.pin, "point": f"{point.edge} when {point.side_text}",
                             "figure": key, "summed": mine[key] / swing, "direct": measured[key] / swing,
                             "error": error, "miss": missed, "off_grid": grid})
        reference = pin_figures(cell, {point: value for point, value in direct.items()})
        for pin, values in written.items():
            for key in WRITTEN:
                error, missed = miss(values[key], reference[pin][key])
                rows.append({"cell": cell.name, "pin": pin, "point": "library", "figure": key, "summed": values[key],
                             "direct": reference[pin][key], "error": error, "miss": missed, "off_grid": []})
    if not rows:
        raise CheckError("nothing to compare")
    return rows


def worst_rows(rows):
    return [worst([row for row in rows if (row["cell"], row["pin"]) == key])
            for key in dict.fromkeys((row["cell"], row["pin"]) for row in rows)]


def percent(row):
    return 100 * row["error"] / row["direct"] if row["direct"] else float("inf")


def report(rows, corner):
    lines = [f"gate:direct at {corner.name}: bound {BOUND_PCT:g} % or {BOUND_F * 1e15:g} fF",
             f"{'cell':<12} {'pin':<4} {'worst point':<22} {'figure':<18} {'summed':>9} {'direct':>9} {'error':>8}  off grid",
             "(charges as charge over the swing's size; library figures as written)"]
    for row in worst_rows(rows):
        lines.append(f"{row['cell']:<12} {row['pin']:<4} {row['point']:<22} {row['figure']:<18} "
                     f"{row['summed'] * 1e15:>7.4f}fF {row['direct'] * 1e15:>7.4f}fF {percent(row):>7.2f}%  "
                     f"{','.join(row['off_grid']) or '-'}")
    return lines


def markdown(rows, corner, command, built):
    lines = [f"# gate:direct at {corner.name}", "",
             f"Generated by {command} on the library {built}. Each row is the pin's point with the largest error against its bound "
             f"({BOUND_PCT:g} % or {BOUND_F * 1e15:g} fF, whichever is larger). Charges are given as charge over the "
             "swing's size. Off grid lists the devices on the pin's group whose size lies between table points.", "",
             "| cell | pin | worst point | figure | summed (fF) | direct (fF) | error | off grid |",
             "|---|---|---|---|---|---|---|---|"]
    for row in worst_rows(rows):
        lines.append(f"| {row['cell']} | {row['pin']} | {row['point']} | {row['figure']} | {row['summed'] * 1e15:.4f} | "
                     f"{row['direct'] * 1e15:.4f} | {percent(row):.2f} % | {', '.join(row['off_grid']) or '-'} |")
    misses = sum(row["miss"] for row in rows)
    lines += ["", f"{len(rows)} figures compared, {misses} past the bound."]
    return "\n".join(lines) + "\n"


def check_direct(folder, args):
    folder = Path(folder)
    libraries = [folder] if folder.is_file() else [path for prefix in ("zinc_pins", KIT_PREFIX)
                                                     for path in sorted(folder.glob(f"{prefix}__*.lib"))]
    if not libraries:
        raise CheckError(f"{folder}: no zinc_pins__*.lib or {KIT_PREFIX}__*.lib")
    names = args.cells.split(",") if args.cells else None
    failed, sections = False, []
    for path in libraries:
        corner, library = library_corner(path)
        in_library = [group["names"][0] for group in liberty.find_groups(library, "cell")]
        absent = [name for name in names or [] if name not in in_library]
        if absent:
            raise CheckError(f"{path}: no cell {', '.join(absent)}")
        wanted = names or in_library
        if not wanted:
            raise CheckError(f"{path}: no cell")
        reader = cell_reader(path.name.startswith(f"{KIT_PREFIX}__"), args.cell_folder, args.pdk)
        rows = ngspice.isolated(direct_rows, reader(wanted), corner, library, args, reader)
        for line in report(rows, corner):
            print(line)
        command = f"zinc-pins check {folder} --against direct" + (f" --cells {args.cells}" if args.cells else "")
        first = path.read_text().split("\n", 1)[0].strip("/* ")
        sections.append(markdown(rows, corner, f"`{command}` at {cache.commit()}", f"{path.name} ({first})"))
        missed = [row for row in rows if row["miss"]]
        for row in missed:
            print(f"miss: {row['cell']} {row['pin']} {row['point']} {row['figure']}: summed {row['summed'] * 1e15:.4f} fF, "
                  f"direct {row['direct'] * 1e15:.4f} fF")
        verdict = "FAIL" if missed else "PASS"
        print(f"gate:direct {verdict} {path.name}: {len(rows)} figures, {len(missed)} past the bound", flush=True)
        failed |= bool(missed)
    if args.report:
        Path(args.report).write_text("\n".join(sections))
    return 1 if failed else 0


def direct_rows(cells, corner, library, args, reader):
    """Summed and direct figures of the cells at one corner."""
    used_devices(cells)
    tables = read_tables(corner, args)

    def run(group, replay):
        used_devices(group)
        bench = DirectBench(group, corner.vdd)
        ops = OpBench(group, corner.vdd, bench.members)
        sim = group_deck(group, [bench.lines()], corner, args, replay, "direct")
        figures = summed(group, tables, ops.measure(sim), corner.vdd)
        results = bench.measure(sim)
        return {cell.name: {"summed": {point: value for point, value in figures.items() if point.cell == cell.name},
                            "direct": {point: value for point, value in results.items() if point.cell == cell.name}}
                for cell in group}

    found = by_groups(cells, reader, corner, args, "direct", run)
    summed_figures = {point: value for cell in cells for point, value in found[cell.name]["summed"].items()}
    direct_results = {point: value for cell in cells for point, value in found[cell.name]["direct"].items()}
    return compare(cells, library, summed_figures, direct_results)
