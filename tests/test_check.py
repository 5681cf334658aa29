import math

import pytest

from conftest import CELLS, zinc_pins
from zinc_pins.charge import Result
from zinc_pins.check import WRITTEN, CheckError, compare, library_corner, miss, worst, written_pins
from zinc_pins.liberty import read_library
from zinc_pins.netlist import read_cell
from zinc_pins.summation import EDGES, points

VDD = 1.8
INVERTER = read_cell(CELLS / "zp_inv_1")

# zp_inv_1 A in fF: (switching, held) per edge
FIGURES = {"rise": (3.0, 1.6), "fall": (3.3, 2.1)}
WRITTEN_FF = {"capacitance": 3.3, "rise_capacitance": 3.0, "fall_capacitance": 3.3,
              "miller_rise_capacitance": 1.4, "miller_fall_capacitance": 1.2}
PIN_A = "".join(f"{name} : {value * 1e-3:.6g}; " for name, value in WRITTEN_FF.items())


def swing(point):
    start, end = EDGES[point.edge]
    return (end - start) * VDD


def direct_results():
    out = {}
    for point in points(INVERTER):
        switching, held = FIGURES[point.edge]
        capacitance = (held if point.held else switching) * 1e-15
        out[point] = Result(capacitance * swing(point), capacitance, 1e-9, 10e-12, 0, 1, 0.0, 0.0)
    return out


def summed_figures():
    out = {}
    for point in points(INVERTER):
        if point.held:
            continue
        switching, held = (value * 1e-15 * swing(point) for value in FIGURES[point.edge])
        out[point] = {"switching": switching, "held": held, "miller": switching - held, "group": ["A", "Y"],
                      "swing": swing(point)}
    return out


def library(tmp_path, pins=f'pin ("A") {{ direction : "input"; {PIN_A}}}', cell="zp_inv_1",
            conditions="tt_027C_1v80", name="zinc_pins__tt_027C_1v80.lib"):
    text = f"""library ("zinc_pins_test") {{
    operating_conditions ("{conditions}") {{ process : 1; temperature : 27; voltage : 1.8; }}
    cell ("{cell}") {{
        {pins}
        pin ("Y") {{ direction : "output"; function : "!A"; }}
    }}
}}
"""
    path = tmp_path / name
    path.write_text(text)
    return path


def figure_rows(rows, figure):
    return [row for row in rows if row["pin"] == "A" and row["figure"] == figure]


# compare

def test_equal_figures_pass(tmp_path):
    rows = compare([INVERTER], read_library(library(tmp_path)), summed_figures(), direct_results())
    assert len(rows) == 2 * 3 + len(WRITTEN)
    assert not any(row["miss"] for row in rows)


@pytest.mark.parametrize("factor, missed", [(1.06, True), (0.94, True), (1.04, False), (0.96, False)])
@pytest.mark.parametrize("attribute", list(WRITTEN_FF))
def test_written_value_against_bound(tmp_path, attribute, factor, missed):
    values = dict(WRITTEN_FF, **{attribute: WRITTEN_FF[attribute] * factor})
    pin = 'pin ("A") { direction : "input"; ' + "".join(f"{name} : {value * 1e-3:.6g}; " for name, value in values.items()) + "}"
    rows = compare([INVERTER], read_library(library(tmp_path, pin)), summed_figures(), direct_results())
    key = {"miller_rise_capacitance": "miller_rise", "miller_fall_capacitance": "miller_fall"}.get(attribute, attribute)
    [row] = [row for row in rows if row["point"] == "library" and row["figure"] == key]
    assert row["error"] == pytest.approx((factor - 1) * WRITTEN_FF[attribute] * 1e-15, rel=1e-6, abs=0)
    assert row["miss"] is missed
    assert [row for row in rows if row["miss"]] == ([row] if missed else [])


@pytest.mark.parametrize("figure", ["switching", "held", "miller"])
def test_summed_nan_misses(tmp_path, figure):
    summed = summed_figures()
    point = next(point for point in summed if point.edge == "fall")
    summed[point] = dict(summed[point], **{figure: math.nan})
    rows = compare([INVERTER], read_library(library(tmp_path)), summed, direct_results())
    [row] = [row for row in rows if row["figure"] == figure and row["point"] == "fall when 1"]
    assert row["miss"]
    assert worst(rows) is row


def test_direct_nan_misses(tmp_path):
    direct = direct_results()
    point = next(point for point in direct if point.edge == "rise" and not point.held)
    direct[point] = Result(math.nan, 3e-15, 1e-9, 10e-12, 0, 1, 0.0, 0.0)
    rows = compare([INVERTER], read_library(library(tmp_path)), summed_figures(), direct)
    measured = [row for row in rows if row["point"] == "rise when 1"]
    assert len(measured) == 3 and all(row["miss"] for row in measured)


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


def test_missing_attribute_fails(tmp_path):
    pin = f'pin ("A") {{ direction : "input"; {PIN_A.replace("miller_fall_capacitance : 0.0012; ", "")}}}'
    with pytest.raises(CheckError, match="zp_inv_1 A: no miller_fall_capacitance"):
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


def test_zero_figures_fail(tmp_path):
    with pytest.raises(CheckError, match="nothing to compare"):
        compare([], read_library(library(tmp_path)), {}, {})
    with pytest.raises(CheckError, match="zp_inv_1: no direct run"):
        compare([INVERTER], read_library(library(tmp_path)), summed_figures(), {})


# written pins

def test_inout_pin_is_read(tmp_path):
    pins = f'pin ("A") {{ direction : "inout"; {PIN_A}}}'
    found = written_pins(read_library(library(tmp_path, pins)), "zp_inv_1")
    assert list(found) == ["A"]
    assert found["A"]["miller_fall"] == pytest.approx(1.2e-15, rel=1e-12, abs=0)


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
    library(folder)
    done = check_command(folder, tmp_path, "zp_inv_1,zp_nand2_1")
    assert done.returncode != 0
    assert "no cell zp_nand2_1" in done.stderr
    assert "PASS" not in done.stdout


def test_library_without_cells_fails(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "zinc_pins__tt_027C_1v80.lib").write_text(
        'library ("zinc_pins_test") { operating_conditions ("tt_027C_1v80") { process : 1; } }\n')
    done = check_command(folder, tmp_path)
    assert done.returncode != 0
    assert "no cell" in done.stderr
    assert "PASS" not in done.stdout
