"""Written pin capacitance of kit cells against the kit's own Liberty at the same corner (gate:kit)."""

import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import cache, kit, liberty
from ..groups import KIT_PREFIX
from ..simulator import progress
from .common import CheckError, library_corner

BOUND_PCT = 25.0
FACTOR = 2.0
ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12}
PATTERN = f"{KIT_PREFIX}__*.lib"


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    attribute: str
    ours: float
    kit: float

    @property
    def error_pct(self):
        return (self.ours - self.kit) / self.kit * 100

    @property
    def ratio(self):
        return self.ours / self.kit


# reading

def load_unit(library, path):
    """Farads of one capacitive_load_unit of a library group."""
    entries = library["complex"].get("capacitive_load_unit")
    if not entries:
        raise CheckError(f"{path}: no capacitive_load_unit")
    if len(entries) > 1:
        raise CheckError(f"{path}: capacitive_load_unit given {len(entries)} times")
    entry = entries[0]
    if len(entry) != 2 or not isinstance(entry[0], float) or not (math.isfinite(entry[0]) and entry[0] > 0):
        raise CheckError(f"{path}: capacitive_load_unit {entry} is not (number, unit)")
    unit = str(entry[1]).lower()
    if unit not in LOAD_UNITS:
        raise CheckError(f"{path}: capacitive_load_unit {entry[1]!r} is not one of {', '.join(LOAD_UNITS)}")
    return entry[0] * LOAD_UNITS[unit]


def input_pins(cell, unit, where):
    """{pin: {attribute: value}} of a cell group's input and inout pins; numbers in farads, anything else as written."""
    name = cell["names"][0] if cell["names"] else "?"
    out = {}
    for pin in liberty.find_groups(cell, "pin"):
        if len(pin["names"]) != 1:
            raise CheckError(f"{where}: {name}: pin group {pin['names']} does not name one pin")
        pin_name, attributes = pin["names"][0], pin["attributes"]
        if "direction" not in attributes:
            raise CheckError(f"{where}: {name} {pin_name}: no direction")
        if attributes["direction"] not in ("input", "inout"):
            continue
        if pin_name in out:
            raise CheckError(f"{where}: {name} {pin_name}: pin given twice")
        out[pin_name] = {attribute: value * unit if isinstance(value, float) else value
                         for attribute, value in attributes.items() if attribute in ATTRIBUTES}
    return out


def our_cells(library, path, names=None):
    """{cell: pins} of our library in file order, or of the named cells only."""
    found = {}
    unit = load_unit(library, path)
    for cell in liberty.find_groups(library, "cell"):
        if not cell["names"]:
            raise CheckError(f"{path}: a cell group without a name")
        name = cell["names"][0]
        if name in found:
            raise CheckError(f"{path}: cell {name} given twice")
        found[name] = input_pins(cell, unit, path)
    if not found:
        raise CheckError(f"{path}: no cell")
    if names is None:
        return found
    absent = [name for name in names if name not in found]
    if absent:
        raise CheckError(f"{path}: no cell {', '.join(absent)}")
    return {name: found[name] for name in names}


def kit_cells(path, names):
    """{cell: pins} of the named cells of a kit Liberty file.

    Only these cells are parsed: the kit file holds several hundred.
    """
    text = Path(path).read_text()
    try:
        unit = load_unit(liberty._library_head(text, path), path)
        return {name: input_pins(liberty._cell_group(text, name, path), unit, path) for name in names}
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None


# comparison

def checked(value, cell, pin, attribute, side):
    if value is None:
        raise CheckError(f"{cell} {pin}: no {attribute} in {side}")
    if not (isinstance(value, float) and math.isfinite(value) and value > 0):
        raise CheckError(f"{cell} {pin}: {attribute} = {value!r} in {side} is not a finite positive number")
    return value


def compare(ours, shipped):
    """Rows of every attribute of every input and inout pin of ours against the kit's, in file order."""
    rows = []
    for cell, pins in ours.items():
        if cell not in shipped:
            raise CheckError(f"{cell}: not a cell of the kit")
        unwritten = [pin for pin in shipped[cell] if pin not in pins]
        if unwritten:
            raise CheckError(f"{cell} {', '.join(unwritten)}: an input pin of the kit that our library lacks")
        for pin, attributes in pins.items():
            if pin not in shipped[cell]:
                raise CheckError(f"{cell} {pin}: no input or inout pin {pin} in the kit")
            for attribute in ATTRIBUTES:
                mine = checked(attributes.get(attribute), cell, pin, attribute, "our library")
                theirs = checked(shipped[cell][pin].get(attribute), cell, pin, attribute, "the kit")
                rows.append(Row(cell, pin, attribute, mine, theirs))
    if not rows:
        raise CheckError("no pin to compare")
    return rows


def median_error(rows):
    if not rows:
        raise CheckError("no pin to compare")
    return statistics.median(abs(row.error_pct) for row in rows)


def worst(rows):
    """The row of largest |error|; a tie keeps the first."""
    if not rows:
        raise CheckError("no pin to compare")
    return max(rows, key=lambda row: abs(row.error_pct))


def outside(row):
    """Whether the figure lies below 1/FACTOR or above FACTOR times the kit's; both ends pass."""
    return not 1 / FACTOR <= row.ratio <= FACTOR


def misses(rows):
    return [row for row in rows if outside(row)]


def verdict(rows):
    return "PASS" if median_error(rows) <= BOUND_PCT and not misses(rows) else "FAIL"


def per_cell(rows):
    """(cell, median |error|, worst row) of each cell, in file order."""
    cells = {}
    for row in rows:
        cells.setdefault(row.cell, []).append(row)
    return [(cell, median_error(part), worst(part)) for cell, part in cells.items()]


def ratios(rows):
    return min(row.ratio for row in rows), max(row.ratio for row in rows)


# output

def table(rows, name, kit_path):
    lines = [f"gate:kit at {name} against {kit_path.name}, median |error| and worst figure per cell",
             f"{'cell':<28} {'median %':>8}  {'pin':<6} {'attribute':<18} {'ours fF':>9} {'kit fF':>9} {'error %':>9} "
             f"{'ratio':>7}"]
    for cell, median, row in per_cell(rows):
        lines.append(f"{cell:<28} {median:>8.2f}  {row.pin:<6} {row.attribute:<18} {row.ours * 1e15:>9.4f} "
                     f"{row.kit * 1e15:>9.4f} {row.error_pct:>+9.2f} {row.ratio:>7.4f}")
    lines.append(f"{'all cells':<28} {median_error(rows):>8.2f}")
    return lines


def miss_lines(rows):
    return [f"miss: {row.cell} {row.pin} {row.attribute}: ours {row.ours * 1e15:.4f} fF, kit {row.kit * 1e15:.4f} fF, "
            f"ratio {row.ratio:.4f} (bound {1 / FACTOR:g} to {FACTOR:g})" for row in misses(rows)]


def gate_line(rows, path):
    far = worst(rows)
    low, high = ratios(rows)
    cells = ", ".join(f"{cell} median {median:.2f} % worst {row.pin} {row.attribute} {row.error_pct:+.2f} %"
                      for cell, median, row in per_cell(rows))
    return (f"gate:kit {verdict(rows)} {path.name}: median |error| {median_error(rows):.2f} % over {len(rows)} figures "
            f"(bound {BOUND_PCT:g} %), worst {far.cell} {far.pin} {far.attribute} {far.error_pct:+.2f} %, "
            f"ratio {low:.4f} to {high:.4f} with {len(misses(rows))} outside {1 / FACTOR:g} to {FACTOR:g}; "
            f"per cell {cells}")


def write_csv(rows, path):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["cell", "pin", "attribute", "ours_fF", "kit_fF", "error_pct", "ratio"])
        for row in rows:
            writer.writerow([row.cell, row.pin, row.attribute, f"{row.ours * 1e15:.6g}", f"{row.kit * 1e15:.6g}",
                             f"{row.error_pct:.4f}", f"{row.ratio:.6g}"])
    return path


def histogram(rows, name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist([row.error_pct for row in rows], bins=20)
    axes.set_xlabel("ours against the kit (%)")
    axes.set_ylabel("figures")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"gate:kit at {name}: median |error| {median_error(rows):.2f} %", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def markdown(rows, name, command, built, kit_path):
    far = worst(rows)
    low, high = ratios(rows)
    lines = [f"# gate:kit at {name}", "",
             f"Generated by {command} on the library {built}, against the kit's {kit_path.name}. Error is ours less "
             "the kit's, over the kit's, and ratio is ours over the kit's. The first table gives each cell's median "
             "|error| and its worst figure beside those of the whole library, the second every figure.", "",
             "| cell | median abs error | worst figure | ours (fF) | kit (fF) | error | ratio |",
             "|---|---|---|---|---|---|---|"]
    for cell, median, row in per_cell(rows) + [("all cells", median_error(rows), far)]:
        figure = f"{row.pin} {row.attribute}" if cell == row.cell else f"{row.cell} {row.pin} {row.attribute}"
        lines.append(f"| {cell} | {median:.2f} % | {figure} | {row.ours * 1e15:.4f} | {row.kit * 1e15:.4f} | "
                     f"{row.error_pct:+.2f} % | {row.ratio:.4f} |")
    lines += ["", "| cell | pin | attribute | ours (fF) | kit (fF) | error | ratio |",
              "|---|---|---|---|---|---|---|"]
    lines += [f"| {row.cell} | {row.pin} | {row.attribute} | {row.ours * 1e15:.4f} | {row.kit * 1e15:.4f} | "
              f"{row.error_pct:+.2f} % | {row.ratio:.4f} |" for row in rows]
    outliers = misses(rows)
    outside_count = "1 figure" if len(outliers) == 1 else f"{len(outliers)} figures"
    lines += ["", f"Median |error| {median_error(rows):.2f} % over {len(rows)} figures against a bound of "
              f"{BOUND_PCT:g} %, and ratio {low:.4f} to {high:.4f} against a bound of {1 / FACTOR:g} to {FACTOR:g} "
              f"with {outside_count} outside: {verdict(rows)}. Worst: {far.cell} {far.pin} {far.attribute}, "
              f"{far.ours * 1e15:.4f} fF against {far.kit * 1e15:.4f} fF, {far.error_pct:+.2f} %."]
    if outliers:
        lines += ["", f"Outside the factor of {FACTOR:g}: " + ", ".join(
            f"{row.cell} {row.pin} {row.attribute} at {row.ratio:.4f}" for row in outliers) + "."]
    return "\n".join(lines) + "\n"


# command

def libraries(folder):
    if folder.is_file():
        return [folder]
    if not folder.is_dir():
        raise CheckError(f"{folder}: no such file or folder")
    found = sorted(folder.glob(PATTERN))
    if not found:
        raise CheckError(f"{folder}: no {PATTERN}")
    return found


def check_kit(folder, args):
    folder = Path(folder)
    paths = libraries(folder)
    shipped = kit.liberty_files(args.pdk)
    names = [name for name in args.cells.split(",") if name] if args.cells else None
    output = Path(args.build, "kit")
    command = f"zinc-pins check {folder} --against kit" + (f" --cells {args.cells}" if names else "")
    if args.pdk != "sky130A":
        command += f" --pdk {args.pdk}"
    failed, sections = False, []
    for path in paths:
        corner, library = library_corner(path)
        name = liberty.conditions_name(corner.process, corner.vdd, corner.temp)
        if name not in shipped:
            raise CheckError(f"{path}: kit {args.pdk} ships no Liberty file at {name}")
        ours = our_cells(library, path, names)
        rows = compare(ours, kit_cells(shipped[name], list(ours)))
        for line in table(rows, name, shipped[name]):
            print(line)

        output.mkdir(parents=True, exist_ok=True)
        progress(f"wrote {histogram(rows, name, output / f'{path.stem}.png')}")
        progress(f"wrote {write_csv(rows, output / f'{path.stem}.csv')}")
        first = path.read_text().split("\n", 1)[0].strip("/* ")
        sections.append(markdown(rows, name, f"`{command}` at {cache.commit()}", f"{path.name} ({first})",
                                 shipped[name]))

        for line in miss_lines(rows):
            print(line)
        print(gate_line(rows, path), flush=True)
        failed |= verdict(rows) == "FAIL"
    if args.report:
        Path(args.report).write_text("\n".join(sections))
        progress(f"wrote {args.report}")
    return 1 if failed else 0
