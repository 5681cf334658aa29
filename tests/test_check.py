import ast
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, CELLS, ROOT, zinc_pins
from zinc_pins.charge import Result
from zinc_pins.checks.bench import EDGES, Point, held_levels, points, side_states
from zinc_pins.checks.common import WRITTEN, CheckError, library_corner, miss, worst, written_pins
from zinc_pins.checks.direct import compare, read_report, report_path
from zinc_pins.liberty import find_groups, read_library
from zinc_pins.netlist import read_cell

VDD = 1.8
INVERTER = read_cell(CELLS / "zp_inv_1")
NAND = read_cell(CELLS / "zp_nand2_1")
FAULTS = ROOT / "tests" / "faults"
CHECK_CASES = CASES / "check"

# zp_inv_1 A in fF: (switching, held) per edge
FIGURES = {"rise": (3.0, 1.6), "fall": (3.3, 2.1)}
WRITTEN_FF = {"capacitance": 3.3, "rise_capacitance": 3.0, "fall_capacitance": 3.3,
              "miller_rise_capacitance": 1.4, "miller_fall_capacitance": 1.2}
SIDES = 'miller_rise_when : "1"; miller_fall_when : "1"; '
PIN_A = "".join(f"{name} : {value * 1e-3:.6g}; " for name, value in WRITTEN_FF.items()) + SIDES


def swing(edge):
    start, end = EDGES[edge]
    return (end - start) * VDD


def direct_results(cell=INVERTER, figures=None):
    """Direct results with the given (switching, held) in fF per (pin, edge, side)."""
    out = {}
    for point in points(cell):
        switching, held = figures[(point.pin, point.edge, point.side)] if figures else FIGURES[point.edge]
        capacitance = (held if point.held else switching) * 1e-15
        out[point] = Result(capacitance * swing(point.edge), capacitance, 1e-9, 10e-12, 0, 1, 0.0, 0.0)
    return out


def summed_figures(cell=INVERTER, figures=None):
    """The report's figures, keyed as read_report gives them."""
    out = {}
    for point in points(cell):
        if point.held:
            continue
        values = figures[(point.pin, point.edge, point.side)] if figures else FIGURES[point.edge]
        switching, held = (value * 1e-15 * swing(point.edge) for value in values)
        out[point.key] = {"switching": switching, "held": held, "miller": switching - held, "swing": swing(point.edge),
                          "group": ["A", "Y"], "devices": ["XMN", "XMP"], "off_grid": []}
    return out


def library(tmp_path, pins=f'pin ("A") {{ direction : "input"; {PIN_A}}}', cell="zp_inv_1",
            conditions="tt_027C_1v80", name="zinc_pins__tt_027C_1v80.lib", function="!A"):
    text = f"""library ("zinc_pins_test") {{
    operating_conditions ("{conditions}") {{ process : 1; temperature : 27; voltage : 1.8; }}
    cell ("{cell}") {{
        {pins}
        pin ("Y") {{ direction : "output"; function : "{function}"; }}
    }}
}}
"""
    path = tmp_path / name
    path.write_text(text)
    return path


def report_entries(summed):
    return [{"cell": cell, "pin": pin, "edge": edge, "side": dict(side), **values}
            for (cell, pin, edge, side), values in summed.items()]


def write_report(path, entries, digest=None):
    digest = digest or hashlib.sha256(path.read_bytes()).hexdigest()
    report_path(path).write_text(json.dumps({"digest": digest, "points": entries}))
    return report_path(path)


def library_rows(rows, figure, pin="A"):
    return [row for row in rows if row["pin"] == pin and row["point"] == "library" and row["figure"] == figure]


# compare

def test_equal_figures_pass(tmp_path):
    rows = compare([INVERTER], read_library(library(tmp_path)), summed_figures(), direct_results())
    assert len(rows) == 2 * 3 + len(WRITTEN) + 2
    assert not any(row["miss"] for row in rows)


@pytest.mark.parametrize("factor, missed", [(1.06, True), (0.94, True), (1.04, False), (0.96, False)])
@pytest.mark.parametrize("attribute", list(WRITTEN_FF))
def test_written_value_against_bound(tmp_path, attribute, factor, missed):
    values = dict(WRITTEN_FF, **{attribute: WRITTEN_FF[attribute] * factor})
    pin = ('pin ("A") { direction : "input"; ' + "".join(f"{name} : {value * 1e-3:.6g}; " for name, value in values.items())
           + SIDES + "}")
    rows = compare([INVERTER], read_library(library(tmp_path, pin)), summed_figures(), direct_results())
    key = {"miller_rise_capacitance": "miller_rise", "miller_fall_capacitance": "miller_fall"}.get(attribute, attribute)
    [row] = library_rows(rows, key)
    assert row["error"] == pytest.approx((factor - 1) * WRITTEN_FF[attribute] * 1e-15, rel=1e-6, abs=0)
    assert row["miss"] is missed
    assert [row for row in rows if row["miss"]] == ([row] if missed else [])


@pytest.mark.parametrize("figure", ["switching", "held", "miller"])
def test_summed_nan_misses(tmp_path, figure):
    summed = summed_figures()
    key = next(key for key in summed if key[2] == "fall")
    summed[key] = dict(summed[key], **{figure: math.nan})
    rows = compare([INVERTER], read_library(library(tmp_path)), summed, direct_results())
    [row] = [row for row in rows if row["figure"] == figure and row["point"] == "fall when 1"]
    assert row["miss"]
    assert worst(rows) is row


def test_direct_nan_misses(tmp_path):
    direct = direct_results()
    point = next(point for point in direct if point.edge == "rise" and not point.held)
    direct[point] = Result(math.nan, 3e-15, 1e-9, 10e-12, 0, 1, 0.0, 0.0)
    rows = compare([INVERTER], read_library(library(tmp_path)), summed_figures(), direct)
    assert all(row["miss"] for row in rows if row["point"] == "rise when 1")
    assert all(row["miss"] for row in library_rows(rows, "rise_capacitance") + library_rows(rows, "capacitance"))


@pytest.mark.parametrize("word", ["nan", "inf", "small"])
def test_written_word_fails_naming_pin(tmp_path, word):
    pin = f'pin ("A") {{ direction : "input"; {PIN_A.replace("rise_capacitance : 0.003;", f"rise_capacitance : {word};")}}}'
    assert f"rise_capacitance : {word};" in pin
    with pytest.raises(CheckError, match="zp_inv_1 A: rise_capacitance"):
        compare([INVERTER], read_library(library(tmp_path, pin)), summed_figures(), direct_results())


def test_missing_pin_fails(tmp_path):
    with pytest.raises(CheckError, match="zp_inv_1 A: no input or inout pin A"):
        compare([INVERTER], read_library(library(tmp_path, "")), summed_figures(), direct_results())


def test_pin_without_direction_fails(tmp_path):
    with pytest.raises(CheckError, match="zp_inv_1 A: no direction"):
        compare([INVERTER], read_library(library(tmp_path, f'pin ("A") {{ {PIN_A}}}')), summed_figures(),
                direct_results())


@pytest.mark.parametrize("attribute", ["miller_fall_capacitance : 0.0012; ", 'miller_rise_when : "1"; '])
def test_missing_attribute_fails(tmp_path, attribute):
    assert attribute in PIN_A
    pin = f'pin ("A") {{ direction : "input"; {PIN_A.replace(attribute, "")}}}'
    with pytest.raises(CheckError, match=f"zp_inv_1 A: no {attribute.split()[0]} in the library"):
        compare([INVERTER], read_library(library(tmp_path, pin)), summed_figures(), direct_results())


def test_pin_the_netlist_lacks_fails(tmp_path):
    pins = f'pin ("A") {{ direction : "input"; {PIN_A}}} pin ("PAD") {{ direction : "inout"; {PIN_A}}}'
    with pytest.raises(CheckError, match="zp_inv_1 PAD"):
        compare([INVERTER], read_library(library(tmp_path, pins)), summed_figures(), direct_results())


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="zp_inv_1 is not in the library"):
        compare([INVERTER], read_library(library(tmp_path, cell="zp_inv_9")), summed_figures(), direct_results())


def test_missing_summed_point_fails(tmp_path):
    summed = summed_figures()
    summed.pop(next(iter(summed)))
    with pytest.raises(CheckError, match="no summed figure"):
        compare([INVERTER], read_library(library(tmp_path)), summed, direct_results())


def test_summed_point_the_netlist_lacks_fails(tmp_path):
    summed = summed_figures()
    summed[("zp_inv_1", "A", "rise", (("B", 1),))] = next(iter(summed.values()))
    with pytest.raises(CheckError, match="a point of the report that the netlist lacks"):
        compare([INVERTER], read_library(library(tmp_path)), summed, direct_results())


def test_missing_direct_run_fails(tmp_path):
    direct = direct_results()
    direct.pop(next(point for point in direct if point.held))
    with pytest.raises(CheckError, match="no direct run"):
        compare([INVERTER], read_library(library(tmp_path)), summed_figures(), direct)


def test_zero_figures_fail(tmp_path):
    with pytest.raises(CheckError, match="nothing to compare"):
        compare([], read_library(library(tmp_path)), {}, {})
    with pytest.raises(CheckError, match="zp_inv_1: no direct run"):
        compare([INVERTER], read_library(library(tmp_path)), summed_figures(), {})


# two side states: the largest switching charge, and the Miller part where the library names it

def nand_figures(a_rise_low, a_rise_high):
    """(switching, held) in fF of every zp_nand2_1 point; A's rise is given per level of B, the rest fixed."""
    out = {}
    for pin, other in (("A", "B"), ("B", "A")):
        for edge in EDGES:
            for level in (0, 1):
                out[(pin, edge, ((other, level),))] = (2.0 + level * 0.2, 1.9 + level * 0.1)
    out[("A", "rise", (("B", 0),))] = a_rise_low
    out[("A", "rise", (("B", 1),))] = a_rise_high
    return out


def nand_library(tmp_path, figures, written_a_rise, rise_when):
    """zp_nand2_1 written from the figures, with A's rise figures and Miller side state as given."""
    pins = []
    for pin, other in (("A", "B"), ("B", "A")):
        values = {}
        for edge in EDGES:
            side = max((0, 1), key=lambda level: figures[(pin, edge, ((other, level),))][0])
            switching, held = figures[(pin, edge, ((other, side),))]
            values[edge] = (switching, switching - held, other if side else f"!{other}")
        if pin == "A":
            values["rise"] = (*written_a_rise, rise_when)
        text = "".join(f"{edge}_capacitance : {values[edge][0] * 1e-3:.6g}; miller_{edge}_capacitance : "
                       f'{values[edge][1] * 1e-3:.6g}; miller_{edge}_when : "{values[edge][2]}"; ' for edge in EDGES)
        text += f"capacitance : {max(values['rise'][0], values['fall'][0]) * 1e-3:.6g}; "
        pins.append(f'pin ("{pin}") {{ direction : "input"; {text}}}')
    return read_library(library(tmp_path, " ".join(pins), cell="zp_nand2_1", function="!(A&B)"))


@pytest.mark.parametrize("low, high", [((2.6, 2.5), (3.0, 1.5)), ((3.0, 1.5), (2.6, 2.5))])
def test_largest_switching_charge_is_the_reference(tmp_path, low, high):
    figures = nand_figures(low, high)
    larger = max(low, high)
    when = "B" if high > low else "!B"
    rows = compare([NAND], nand_library(tmp_path, figures, (larger[0], larger[0] - larger[1]), when),
                   summed_figures(NAND, figures), direct_results(NAND, figures))
    [row] = library_rows(rows, "rise_capacitance")
    assert row["direct"] == pytest.approx(3.0e-15, rel=1e-9, abs=0)
    assert not any(row["miss"] for row in rows)


def test_least_switching_charge_written_misses(tmp_path):
    figures = nand_figures((2.6, 2.5), (3.0, 1.5))
    rows = compare([NAND], nand_library(tmp_path, figures, (2.6, 0.1), "!B"), summed_figures(NAND, figures),
                   direct_results(NAND, figures))
    missed = {row["figure"] for row in rows if row["miss"]}
    assert missed == {"rise_capacitance", "capacitance", "rise at miller_rise_when"}


@pytest.mark.parametrize("when, miller, missed", [("B", 1.5, False), ("!B", 1.5, True), ("!B", -0.45, False),
                                                  ("B", -0.45, True)])
def test_miller_part_is_compared_at_the_named_side(tmp_path, when, miller, missed):
    # switching charges 0.3 % apart with Miller parts of opposite sign
    figures = nand_figures((2.991, 3.441), (3.0, 1.5))
    rows = compare([NAND], nand_library(tmp_path, figures, (3.0, miller), when), summed_figures(NAND, figures),
                   direct_results(NAND, figures))
    [row] = library_rows(rows, "miller_rise")
    assert row["miss"] is missed
    assert [row["figure"] for row in rows if row["miss"]] == (["miller_rise"] if missed else [])


@pytest.mark.parametrize("order", [1, -1])
def test_summed_and_direct_picks_differ(tmp_path, order):
    # the sums put B high 0.1 % ahead and the direct runs B low; the library names the sums' pick
    direct = nand_figures((3.003, 3.453), (3.0, 1.5))
    summed = nand_figures((2.997, 3.447), (3.0, 1.5))
    rows = compare([NAND], nand_library(tmp_path, summed, (3.0, 1.5), "B"),
                   dict(list(summed_figures(NAND, summed).items())[::order]), direct_results(NAND, direct))
    [row] = library_rows(rows, "miller_rise")
    assert row["direct"] == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert not any(row["miss"] for row in rows)


@pytest.mark.parametrize("share, missed", [(0.94, True), (0.96, False)])
def test_named_side_must_switch_the_largest_charge(tmp_path, share, missed):
    figures = nand_figures((3.0 * share, 2.5), (3.0, 1.5))
    rows = compare([NAND], nand_library(tmp_path, figures, (3.0, 3.0 * share - 2.5), "!B"),
                   summed_figures(NAND, figures), direct_results(NAND, figures))
    [row] = library_rows(rows, "rise at miller_rise_when")
    assert row["miss"] is missed


@pytest.mark.parametrize("when, message", [("1", "names 2 of the side states"), ("B&!B", "names 0 of"),
                                           ("C", "cannot read"), ("B&", "cannot read")])
def test_when_that_names_no_single_side_fails(tmp_path, when, message):
    figures = nand_figures((2.6, 2.5), (3.0, 1.5))
    with pytest.raises(CheckError, match=f"zp_nand2_1 A miller_rise_when = '{when}'.*{message}"):
        compare([NAND], nand_library(tmp_path, figures, (3.0, 1.5), when), summed_figures(NAND, figures),
                direct_results(NAND, figures))


# the report beside the library

def test_report_is_read(tmp_path):
    path = library(tmp_path)
    write_report(path, report_entries(summed_figures()))
    assert read_report(path) == summed_figures()


def test_report_of_another_library_fails(tmp_path):
    path = library(tmp_path)
    write_report(path, report_entries(summed_figures()))
    path.write_text(path.read_text().replace("0.0033", "0.0034"))
    with pytest.raises(CheckError, match="is not the library's"):
        read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(CheckError, match="no report of summed charges"):
        read_report(library(tmp_path))


@pytest.mark.parametrize("change", ["garbled", "no points", "no held", "edge", "level", "twice"])
def test_garbled_report_fails(tmp_path, change):
    path = library(tmp_path)
    entries = report_entries(summed_figures())
    if change == "garbled":
        write_report(path, entries)
        report_path(path).write_text(report_path(path).read_text()[:-20])
    elif change == "no points":
        report_path(path).write_text(json.dumps({"digest": hashlib.sha256(path.read_bytes()).hexdigest()}))
    else:
        if change == "no held":
            del entries[0]["held"]
        elif change == "edge":
            entries[0]["edge"] = "up"
        elif change == "level":
            entries[0]["side"] = {"B": 2}
        else:
            entries.append(entries[0])
        write_report(path, entries)
    with pytest.raises(CheckError, match=str(report_path(path))):
        read_report(path)


# the check's own points

def test_nand2_points():
    found = {(point.pin, point.edge, point.side, point.held) for point in points(NAND)}
    assert found == {(pin, edge, ((other, level),), held) for pin, other in (("A", "B"), ("B", "A"))
                     for edge in EDGES for level in (0, 1) for held in (False, True)}


def test_mux_side_states():
    mux = read_cell(CELLS / "zp_tgmux2_1")
    assert side_states(mux, "S") == [{"A0": a0, "A1": a1} for a0 in (0, 1) for a1 in (0, 1)]
    assert side_states(mux, "A0") == [{"A1": a1, "S": s} for a1 in (0, 1) for s in (0, 1)]


def test_iobuf_side_states_and_held_outputs():
    iobuf = read_cell(CELLS / "zp_iobuf_1")
    # PAD is a source at either level where OE is low, and an output where OE is high
    assert side_states(iobuf, "A") == [{"OE": 0, "PAD": 0}, {"OE": 0, "PAD": 1}, {"OE": 1}]
    # OE's edge enables PAD, which is held at A's level
    assert side_states(iobuf, "OE") == [{"A": 0, "PAD": 0}, {"A": 1, "PAD": 1}]
    assert side_states(iobuf, "PAD") == [{"A": 0, "OE": 0}, {"A": 1, "OE": 0}]
    point = Point("zp_iobuf_1", "A", "rise", (("OE", 1),), True)
    assert held_levels(iobuf, point) == {"PAD": 0, "Y": 0}
    point = Point("zp_iobuf_1", "PAD", "fall", (("A", 1), ("OE", 0)), True)
    assert held_levels(iobuf, point) == {"Y": 1}


@pytest.mark.parametrize("name", sorted(path.name for path in CELLS.iterdir() if (path / "cell.toml").exists()))
def test_points_match_the_summation(name):
    # the two are written apart, so a point that one of them forgets shows here
    from zinc_pins.summation import points as summation_points
    cell = read_cell(CELLS / name)
    mine = {point.key + (point.held,) for point in points(cell)}
    theirs = {(point.cell, point.pin, point.edge, point.side, point.held) for point in summation_points(cell)}
    assert mine == theirs


# no code shared with the product

PRODUCT = ("flow", "summation", "sides", "delay", "tables", "devices", "grids", "irsim", "resistance", "kit_prm", "cards",
           "api")


def imports(path, package):
    """zinc_pins modules that a file imports anywhere in it, by dotted name."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.startswith("zinc_pins")}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(parts + ([node.module] if node.module else []))
            if not base.startswith("zinc_pins"):
                continue
            found.add(base)
            found |= {f"{base}.{alias.name}" for alias in node.names}
    return found


def module_file(name):
    path = ROOT.joinpath(*name.split("."))
    return path.with_suffix(".py") if path.with_suffix(".py").is_file() else None


def reached(start):
    """Every zinc_pins module that importing start can load, through imports anywhere in each file."""
    seen, queue = set(), [start]
    while queue:
        name = queue.pop()
        path = module_file(name)
        if name in seen or path is None:
            continue
        seen.add(name)
        queue += imports(path, name.rsplit(".", 1)[0])
    return seen


CHECKS = sorted(f"zinc_pins.checks.{path.stem}" for path in (ROOT / "zinc_pins" / "checks").glob("*.py")
                if path.stem != "__init__")


def test_every_check_is_walked():
    assert {"zinc_pins.checks.bench", "zinc_pins.checks.common", "zinc_pins.checks.direct", "zinc_pins.checks.kit",
            "zinc_pins.checks.standin"} <= set(CHECKS)


@pytest.mark.parametrize("module", CHECKS)
def test_check_imports_no_product_module(module):
    product = {f"zinc_pins.{name}" for name in PRODUCT}
    assert not reached(module) & product, sorted(reached(module) & product)


def test_import_walk_sees_a_product_import():
    assert "zinc_pins.flow" in reached("zinc_pins.cli")
    assert "zinc_pins.summation" in reached("zinc_pins.flow")


def test_loaded_checks_load_no_product_module():
    code = f"import sys\nimport {', '.join(CHECKS)}\nprint(' '.join(sorted(sys.modules)))"
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT / "tests", capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr[-2000:]
    loaded = set(done.stdout.split())
    assert "zinc_pins.checks.direct" in loaded
    assert not loaded & {f"zinc_pins.{name}" for name in PRODUCT}


# planted faults in the product, applied to a copy

WRITE = """
import json, sys
from pathlib import Path
from zinc_pins import flow, liberty
from zinc_pins.netlist import read_cell
from zinc_pins.summation import EDGES, points

folder, cell = Path(sys.argv[1]), read_cell(Path(sys.argv[2]))
numbers = {tuple(entry[:3]): entry[3] for entry in json.loads(Path(sys.argv[3]).read_text())}
figures = {}
for point in points(cell):
    if point.held:
        continue
    swing = (EDGES[point.edge][1] - EDGES[point.edge][0]) * 1.8
    switching, held = (value * 1e-15 * swing for value in numbers[(point.pin, point.edge, point.side_text)])
    figures[point] = {"switching": switching, "held": held, "miller": switching - held, "swing": swing,
                      "group": [point.pin]}
written, _ = flow.liberty_cell(cell, figures, {}, {(output, cell.name): 1e-13 for output in cell.outputs}, [])
library = liberty.Library("zinc_pins__tt_027C_1v80", "tt", 1.8, 27.0, liberty.kit_header("tt", 1.8, 27), [written],
                          ["written by tests/test_check.py"])
path = liberty.write_library(library, folder / "zinc_pins__tt_027C_1v80.lib")
flow.write_points(path, "tests/test_check.py", [cell], {cell.name: figures})
"""


def written_by_copy(tmp_path, patch, figures):
    """zp_nand2_1's library and report written from the figures by a copy of the product with the patch."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "zinc_pins", copy / "zinc_pins", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(patch)], cwd=copy,
                                 capture_output=True, text=True, timeout=60)
        assert applied.returncode == 0, f"{patch.name} no longer applies: {applied.stdout}{applied.stderr}"
    numbers = tmp_path / "numbers.json"
    text = {(point.pin, point.edge, point.side): point.side_text for point in points(NAND)}
    numbers.write_text(json.dumps([[pin, edge, text[(pin, edge, side)], value]
                                   for (pin, edge, side), value in figures.items()]))
    out = tmp_path / "lib"
    out.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-c", WRITE, str(out), str(CELLS / "zp_nand2_1"), str(numbers)],
                          cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-3000:]
    return out / "zinc_pins__tt_027C_1v80.lib"


NAND_FIGURES = nand_figures((2.6, 2.5), (3.0, 1.5))


@pytest.mark.parametrize("patch, missed", [
    (None, set()),
    (FAULTS / "least_switching_side.patch", {"capacitance", "rise_capacitance", "fall_capacitance",
                                             "rise at miller_rise_when", "fall at miller_fall_when"}),
    (FAULTS / "swing_counted_twice.patch", {"capacitance", "rise_capacitance", "fall_capacitance"}),
])
def test_written_figure_fault_fails_gate_direct(tmp_path, patch, missed):
    path = written_by_copy(tmp_path, patch, NAND_FIGURES)
    rows = compare([NAND], read_library(path), read_report(path), direct_results(NAND, NAND_FIGURES))
    assert {row["figure"] for row in rows if row["miss"]} == missed


def test_point_the_summation_forgets_fails_gate_direct(tmp_path):
    path = written_by_copy(tmp_path, CHECK_CASES / "side_state_dropped.patch", NAND_FIGURES)
    with pytest.raises(CheckError, match="zp_nand2_1 A rise when B free: no summed figure in the report"):
        compare([NAND], read_library(path), read_report(path), direct_results(NAND, NAND_FIGURES))


# written pins

def test_inout_pin_is_read(tmp_path):
    pins = f'pin ("A") {{ direction : "inout"; {PIN_A}}}'
    found = written_pins(read_library(library(tmp_path, pins)), "zp_inv_1", sides=True)
    assert list(found) == ["A"]
    assert found["A"]["miller_fall"] == pytest.approx(1.2e-15, rel=1e-12, abs=0)
    assert found["A"]["miller_fall_when"] == "1"


def test_output_pin_is_left_out(tmp_path):
    found = written_pins(read_library(library(tmp_path)), "zp_inv_1")
    assert list(found) == ["A"]
    assert found["A"]["capacitance"] == pytest.approx(3.3e-15, rel=1e-12, abs=0)


def test_absent_cell_reads_as_none(tmp_path):
    assert written_pins(read_library(library(tmp_path)), "zp_nand2_1") is None


# library corner

@pytest.mark.parametrize("conditions, process, vdd, temp", [
    ("tt_027C_1v80", "tt", 1.8, 27),
    ("ss_125C_1v62", "ss", 1.62, 125),
    ("ff_n40C_1v98", "ff", 1.98, -40),
])
def test_library_corner(tmp_path, conditions, process, vdd, temp):
    corner, _ = library_corner(library(tmp_path, conditions=conditions))
    assert (corner.process, corner.vdd, corner.temp) == (process, vdd, temp)


@pytest.mark.parametrize("conditions", ["typical", "tt_027C_1v8", "tt_27C_1v80", "ff_n040C_1v98", "xx_027C_1v80", "tt_027C_9v80"])
def test_library_corner_refuses(tmp_path, conditions):
    path = library(tmp_path, conditions=conditions)
    with pytest.raises(CheckError, match=rf"{path}: .*operating conditions {conditions}"):
        library_corner(path)


def test_library_without_conditions_fails(tmp_path):
    path = tmp_path / "zinc_pins__tt_027C_1v80.lib"
    path.write_text('library ("zinc_pins_test") { cell ("zp_inv_1") { } }\n')
    with pytest.raises(CheckError, match="no operating_conditions"):
        library_corner(path)


# bounds and picks

@pytest.mark.parametrize("value, reference", [(math.nan, 2e-15), (2e-15, math.nan), (math.inf, 2e-15), (2e-15, -math.inf)])
def test_miss_of_a_value_that_is_not_finite(value, reference):
    assert miss(value, reference)[1] is True


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_a_figure_that_is_not_finite(order):
    rows = [{"name": "large", "error": 0.09e-15, "direct": 2e-15}, {"name": "nan", "error": math.nan, "direct": 2e-15}]
    assert worst(rows[::order])["name"] == "nan"


# command line

def check_command(folder, tmp_path, cells=None):
    arguments = ["check", str(folder), "--against", "direct", "--build", str(tmp_path / "build"), "--jobs", "2"]
    return zinc_pins(arguments + (["--cells", cells] if cells else []), tmp_path)


def test_named_cell_missing_from_library_fails(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    write_report(library(folder), report_entries(summed_figures()))
    done = check_command(folder, tmp_path, "zp_inv_1,zp_nand2_1")
    assert done.returncode != 0
    assert "no cell zp_nand2_1" in done.stderr
    assert "PASS" not in done.stdout


def test_library_without_cells_fails(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    path = folder / "zinc_pins__tt_027C_1v80.lib"
    path.write_text('library ("zinc_pins_test") { operating_conditions ("tt_027C_1v80") { process : 1; } }\n')
    write_report(path, [])
    done = check_command(folder, tmp_path)
    assert done.returncode != 0
    assert "no cell" in done.stderr
    assert "PASS" not in done.stdout


def test_library_without_report_fails(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    library(folder)
    done = check_command(folder, tmp_path)
    assert done.returncode == 2
    assert "no report of summed charges" in done.stderr
    assert "PASS" not in done.stdout


# committed samples

@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda path: path.stem)
def test_committed_report_belongs_to_its_library(path):
    from zinc_pins.groups import KIT_PREFIX, cell_reader
    summed = read_report(path)
    names = [group["names"][0] for group in find_groups(read_library(path), "cell")]
    cells = cell_reader(path.name.startswith(f"{KIT_PREFIX}__"), CELLS, "sky130A")(names)
    expected = {point.key for cell in cells for point in points(cell) if not point.held}
    assert set(summed) == expected
