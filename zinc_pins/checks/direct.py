"""gate:direct: the summed pin charge of the cells command and the written figures against direct runs."""

import hashlib
import json
import math
from pathlib import Path

from .. import cache, liberty, ngspice
from ..groups import KIT_PREFIX, by_groups, cell_reader, group_deck
from ..logic import FunctionError, evaluate
from .bench import EDGES, DirectBench, figures, points
from .common import BOUND_F, BOUND_PCT, WRITTEN, CheckError, library_corner, miss, worst, written_pins

FIGURES = ("switching", "held", "miller")
NUMBERS = ("switching", "held", "miller", "swing")
LISTS = ("group", "devices", "off_grid")


# the cells command's report

def report_path(library_path):
    return Path(library_path).with_suffix(".points.json")


def read_report(library_path):
    """{(cell, pin, edge, side): summed figures} from the report beside the library, which must carry the library's
    digest."""
    path = report_path(library_path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"{path}: no report of summed charges beside {Path(library_path).name}") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("points"), list):
        raise CheckError(f"{path}: no list of points")
    digest = hashlib.sha256(Path(library_path).read_bytes()).hexdigest()
    if report.get("digest") != digest:
        raise CheckError(f"{path}: digest {report.get('digest')} is not the library's {digest}")
    out = {}
    for number, entry in enumerate(report["points"]):
        try:
            side = tuple(sorted((str(pin), int(level)) for pin, level in entry["side"].items()))
            if any(level not in (0, 1) for _, level in side) or entry["edge"] not in EDGES:
                raise ValueError("a level or edge out of range")
            values = {name: float(entry[name]) for name in NUMBERS}
            values |= {name: [str(item) for item in entry[name]] for name in LISTS}
            key = (str(entry["cell"]), str(entry["pin"]), entry["edge"], side)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise CheckError(f"{path}: point {number} cannot be read ({type(error).__name__}: {error})") from None
        if key in out:
            raise CheckError(f"{path}: point {number} is given twice")
        out[key] = values
    return out


# the library's figures from direct runs

def named_side(when, candidates, where):
    """The one point among candidates whose side state a when string names."""
    try:
        found = [point for point in candidates if evaluate(when, dict(point.side)) == 1]
    except FunctionError as error:
        raise CheckError(f"{where} = {when!r}: {error}") from None
    if len(found) != 1:
        raise CheckError(f"{where} = {when!r} names {len(found)} of the side states "
                         f"{', '.join(point.side_text for point in candidates)}")
    return found[0]


def library_rows(cell_name, pin, written, direct):
    """Each written figure of one pin against the direct runs, reduced here: per edge the largest switching charge
    over side states, capacitance as the larger edge, and each Miller part at the side state the library names."""
    rows, reference = [], {}

    def row(figure, value, measured):
        error, missed = miss(value, measured)
        rows.append({"cell": cell_name, "pin": pin, "point": "library", "figure": figure, "summed": value,
                     "direct": measured, "error": error, "miss": missed, "off_grid": []})

    for edge in EDGES:
        candidates = [point for point in direct if point.pin == pin and point.edge == edge]
        if not candidates:
            raise CheckError(f"{cell_name} {pin}: no {edge} point was run")
        ratios = {point: direct[point]["switching"] / direct[point]["swing"] for point in candidates}
        broken = [ratio for ratio in ratios.values() if not math.isfinite(ratio)]
        reference[edge] = broken[0] if broken else max(ratios.values())
        when = written[f"miller_{edge}_when"]
        chosen = named_side(when, candidates, f"{cell_name} {pin} miller_{edge}_when")
        row(f"miller_{edge}", written[f"miller_{edge}"], direct[chosen]["miller"] / direct[chosen]["swing"])
        # the named side state must be the one of the largest switching charge, within the bound
        row(f"{edge} at miller_{edge}_when", ratios[chosen], reference[edge])
    reference["capacitance"] = max(reference["rise"], reference["fall"])
    if not all(math.isfinite(reference[edge]) for edge in EDGES):
        reference["capacitance"] = next(value for value in reference.values() if not math.isfinite(value))
    for figure in ("capacitance", "rise_capacitance", "fall_capacitance"):
        row(figure, written[figure], reference[figure.replace("_capacitance", "")])
    return rows


def compare(cells, library, summed, direct_results):
    """Rows of every compared figure; summed is the report's {(cell, pin, edge, side): figures}."""
    rows = []
    for cell in cells:
        written = written_pins(library, cell.name, sides=True)
        if written is None:
            raise CheckError(f"{cell.name} is not in the library")
        pins = cell.inputs + cell.inouts
        for pin in pins:
            if pin not in written:
                raise CheckError(f"{cell.name} {pin}: no input or inout pin {pin} in the library")
        for pin in written:
            if pin not in pins:
                raise CheckError(f"{cell.name} {pin}: an input or inout pin of the library that the netlist does not drive")

        unrun = [point.label for point in points(cell) if point not in direct_results]
        if len(unrun) == len(points(cell)):
            raise CheckError(f"{cell.name}: no direct run to compare")
        if unrun:
            raise CheckError(f"{unrun[0]}: no direct run")
        direct = figures(direct_results, points(cell))
        extra = [key for key in summed if key[0] == cell.name and key not in {point.key for point in direct}]
        if extra:
            cell_name, pin, edge, side = extra[0]
            raise CheckError(f"{cell_name} {pin} {edge} when {side}: a point of the report that the netlist lacks")
        for point, measured in direct.items():
            mine = summed.get(point.key)
            if mine is None:
                raise CheckError(f"{point.label}: no summed figure in the report")
            swing = abs(measured["swing"])
            for key in FIGURES:
                # charges are compared as capacitance, over the swing's size, so the 0.05 fF floor applies as written
                error, missed = miss(mine[key] / swing, measured[key] / swing)
                rows.append({"cell": cell.name, "pin": point.pin, "point": f"{point.edge} when {point.side_text}",
                             "figure": key, "summed": mine[key] / swing, "direct": measured[key] / swing,
                             "error": error, "miss": missed, "off_grid": mine["off_grid"]})
        for pin, values in written.items():
            rows += library_rows(cell.name, pin, values, {point: value for point, value in direct.items()
                                                          if point.pin == pin})
    if not rows:
        raise CheckError("nothing to compare")
    return rows


# output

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


# command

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
        summed = read_report(path)
        in_library = [group["names"][0] for group in liberty.find_groups(library, "cell")]
        absent = [name for name in names or [] if name not in in_library]
        if absent:
            raise CheckError(f"{path}: no cell {', '.join(absent)}")
        wanted = names or in_library
        if not wanted:
            raise CheckError(f"{path}: no cell")
        reader = cell_reader(path.name.startswith(f"{KIT_PREFIX}__"), args.cell_folder, args.pdk)
        cells = reader(wanted)
        rows = compare(cells, library, summed, ngspice.isolated(direct_runs, cells, corner, args, reader))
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


def direct_runs(cells, corner, args, reader):
    """{point: charge.Result} of every point of the cells at one corner."""

    def run(group, replay):
        bench = DirectBench(group, corner.vdd)
        sim = group_deck(group, [bench.lines()], corner, args, replay, "direct")
        results = bench.measure(sim)
        return {cell.name: {point: value for point, value in results.items() if point.cell == cell.name}
                for cell in group}

    found = by_groups(cells, reader, corner, args, "direct", run)
    return {point: value for cell in cells for point, value in found[cell.name].items()}
