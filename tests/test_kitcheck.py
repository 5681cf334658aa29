import argparse
import csv
import re
import statistics

import pytest

from conftest import CASES, zinc_pins
from zinc_pins import kit
from zinc_pins.check import CheckError
from zinc_pins.kitcheck import (ATTRIBUTES, Row, check_kit, compare, kit_cells, median_error, our_cells, verdict,
                                worst)
from zinc_pins.liberty import read_library

CELL = "sky130_fd_sc_hd__a21oi_2"
CASE = CASES / "kitcheck" / "kit_cells__tt_025C_1v80.lib"
GATE = re.compile(r"^gate:kit (PASS|FAIL) (\S+): median \|error\| (\d+\.\d\d) % over (\d+) figures \(bound 25 %\), "
                  r"worst (\S+) (\S+) (\S+) ([+-]\d+\.\d\d) %$", re.M)


def arguments(tmp_path, pdk="sky130A", report=None, cells=None):
    return argparse.Namespace(build=str(tmp_path / "build"), pdk=pdk, report=report, cells=cells)


def case(tmp_path, old=None, new=None, name=CASE.name):
    text = CASE.read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def rows_of(errors):
    return [Row("cell", f"P{number}", "capacitance", 1.0 + error / 100, 1.0) for number, error in enumerate(errors)]


# median, worst and verdict

@pytest.mark.parametrize("order", [1, -1])
def test_median_and_worst_in_either_order(order):
    rows = rows_of([10.0, -30.0, 20.0, -5.0, 15.0])[::order]
    assert median_error(rows) == pytest.approx(15.0, abs=1e-9)
    assert worst(rows).pin == "P1"


def test_worst_tie_keeps_first():
    rows = rows_of([-30.0, 30.0])
    assert worst(rows).pin == "P0"
    assert worst(rows[::-1]).pin == "P1"


def test_empty_comparison_fails():
    with pytest.raises(CheckError, match="no pin to compare"):
        compare({CELL: {}}, {CELL: {}})
    for function in (median_error, worst, verdict):
        with pytest.raises(CheckError, match="no pin to compare"):
            function([])


@pytest.mark.parametrize("ours, expected", [(5.0, "PASS"), (5.0001, "FAIL"), (4.9999, "PASS")])
def test_bound(ours, expected):
    rows = [Row("cell", "A", "capacitance", 4.0, 4.0), Row("cell", "B", "capacitance", ours, 4.0),
            Row("cell", "C", "capacitance", 8.0, 4.0)]
    assert verdict(rows) == expected
    if ours == 5.0:
        assert median_error(rows) == 25.0


def test_error_by_hand(tmp_path):
    ours = tmp_path / "ours.lib"
    ours.write_text('library ("ours") {\n    capacitive_load_unit (1, "ff");\n    cell ("c") {\n'
                    + "".join(f'        pin ("{pin}") {{ direction : "input"; capacitance : 2.0; '
                              f'rise_capacitance : 2.0; fall_capacitance : 2.0; }}\n' for pin in ("A", "B"))
                    + "    }\n}\n")
    shipped = tmp_path / "kit.lib"
    shipped.write_text('library ("kit") {\n    capacitive_load_unit (1, "pf");\n    cell ("c") {\n'
                       + "".join(f'        pin ("{pin}") {{ direction : "input"; capacitance : {value}; '
                                 f'rise_capacitance : {value}; fall_capacitance : {value}; }}\n'
                                 for pin, value in (("A", 0.0025), ("B", 0.0016)))
                       + "    }\n}\n")
    rows = compare(our_cells(read_library(ours), ours), kit_cells(shipped, ["c"]))
    assert [(row.pin, row.attribute) for row in rows] == [(pin, name) for pin in ("A", "B") for name in ATTRIBUTES]
    assert rows[0].ours == pytest.approx(2.0e-15, rel=1e-12) and rows[0].kit == pytest.approx(2.5e-15, rel=1e-12)
    assert [row.error_pct for row in rows] == pytest.approx([-20.0] * 3 + [25.0] * 3, abs=1e-9)


# bad inputs

@pytest.mark.parametrize("word", ["0.00s5", "-0.0055", "0", "nan"])
def test_garbled_capacitance_fails(tmp_path, word):
    path = case(tmp_path, "rise_capacitance : 0.0055;", f"rise_capacitance : {word};")
    with pytest.raises(CheckError, match=f"{CELL} B1: rise_capacitance = .* in our library"):
        check_kit(path, arguments(tmp_path))


def test_missing_attribute_fails(tmp_path):
    path = case(tmp_path, "fall_capacitance : 0.0052;", "")
    with pytest.raises(CheckError, match=f"{CELL} A2: no fall_capacitance in our library"):
        check_kit(path, arguments(tmp_path))


def test_cell_the_kit_lacks_fails(tmp_path):
    path = case(tmp_path, f'cell ("{CELL}")', 'cell ("sky130_fd_sc_hd__nocell_1")')
    with pytest.raises(CheckError, match="no cell sky130_fd_sc_hd__nocell_1"):
        check_kit(path, arguments(tmp_path))


def test_pin_the_kit_lacks_fails(tmp_path):
    pin = 'pin ("C1") { direction : "input"; capacitance : 0.005; rise_capacitance : 0.005; fall_capacitance : 0.005; }'
    path = case(tmp_path, 'pin ("Y") {', pin + '\n        pin ("Y") {')
    with pytest.raises(CheckError, match=f"{CELL} C1: no input or inout pin C1 in the kit"):
        check_kit(path, arguments(tmp_path))


@pytest.mark.parametrize("old, new, message", [
    ('    capacitive_load_unit (1, "pf");\n', "", "no capacitive_load_unit"),
    ('"pf"', '"nf"', "capacitive_load_unit 'nf' is not one of"),
])
def test_bad_load_unit_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        check_kit(case(tmp_path, old, new), arguments(tmp_path))


def test_missing_file_and_empty_folder_fail(tmp_path):
    with pytest.raises(CheckError, match="no such file or folder"):
        check_kit(tmp_path / "kit_cells__tt_025C_1v80.lib", arguments(tmp_path))
    with pytest.raises(CheckError, match=r"no kit_cells__\*\.lib"):
        check_kit(tmp_path, arguments(tmp_path))


def test_corner_the_kit_lacks_fails(tmp_path):
    path = case(tmp_path, '"tt_025C_1v80"', '"tt_027C_1v80"')
    with pytest.raises(CheckError, match="ships no Liberty file at tt_027C_1v80"):
        check_kit(path, arguments(tmp_path))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        check_kit(CASE, arguments(tmp_path, pdk="nokit"))


# against the kit's file

def test_far_library_fails(tmp_path, capsys):
    text = re.sub(r"capacitance : ([\d.]+);", lambda found: f"capacitance : {2 * float(found[1]):g};", CASE.read_text())
    (tmp_path / CASE.name).write_text(text)
    assert check_kit(tmp_path, arguments(tmp_path)) == 1
    [gate] = GATE.findall(capsys.readouterr().out)
    assert gate[0] == "FAIL" and float(gate[2]) > 25


def test_command(tmp_path):
    report = tmp_path / "kit.md"
    done = zinc_pins(["check", str(CASE.parent), "--against", "kit", "--build", str(tmp_path / "build"),
                      "--report", str(report)], tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    [gate] = GATE.findall(done.stdout)
    verdict_word, name, median, count, cell, pin, attribute, error = gate
    assert (verdict_word, name, count, cell) == ("PASS", CASE.name, "9", CELL)

    folder = tmp_path / "build" / "kit"
    assert (folder / "kit_cells__tt_025C_1v80.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with open(folder / "kit_cells__tt_025C_1v80.csv") as table:
        rows = list(csv.DictReader(table))
    assert len(rows) == 9
    for row in rows:
        by_hand = (float(row["ours_fF"]) - float(row["kit_fF"])) / float(row["kit_fF"]) * 100
        assert float(row["error_pct"]) == pytest.approx(by_hand, abs=1e-3)
    assert [row["ours_fF"] for row in rows if row["pin"] == "B1"] == ["5", "5.5", "4.5"]
    assert float(median) == pytest.approx(statistics.median(abs(float(row["error_pct"])) for row in rows), abs=0.006)
    far = max(rows, key=lambda row: abs(float(row["error_pct"])))
    assert (pin, attribute) == (far["pin"], far["attribute"])
    assert float(error) == pytest.approx(float(far["error_pct"]), abs=0.006)
    assert "# gate:kit at tt_025C_1v80" in report.read_text()
