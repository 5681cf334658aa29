import argparse
import csv
import re
import statistics

import pytest

from conftest import CASES, zinc_pins
from zinc_pins import kit
from zinc_pins.checks.common import CheckError
from zinc_pins.checks.kit import (ATTRIBUTES, Row, check_kit, compare, kit_cells, markdown, median_error, misses,
                                  our_cells, per_cell, verdict, worst)
from zinc_pins.liberty import read_library

CELL = "sky130_fd_sc_hd__a21oi_2"
BUFFER = "sky130_fd_sc_hd__ebufn_4"
CASE = CASES / "kitcheck" / "kit_cells__tt_025C_1v80.lib"
THREE = CASES / "kitcheck" / "three_cells__tt_025C_1v80.lib"
GATE = re.compile(r"^gate:kit (PASS|FAIL) (\S+): median \|error\| (\d+\.\d\d) % over (\d+) figures \(bound 25 %\), "
                  r"worst (\S+) (\S+) (\S+) ([+-]\d+\.\d\d) %, ratio (\d+\.\d{4}) to (\d+\.\d{4}) "
                  r"with (\d+) outside 0\.5 to 2; per cell (.*)$", re.M)
PER_CELL = re.compile(r"(\S+) median (\d+\.\d\d) % worst (\S+) (\S+) ([+-]\d+\.\d\d) %")
MISS = re.compile(r"^miss: (\S+) (\S+) (\S+): ours (\d+\.\d{4}) fF, kit (\d+\.\d{4}) fF, ratio (\d+\.\d{4}) "
                  r"\(bound 0\.5 to 2\)$", re.M)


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


def rows_of(errors, cell="cell", kit=1.0):
    return [Row(cell, f"P{number}", "capacitance", (1.0 + error / 100) * kit, kit)
            for number, error in enumerate(errors)]


def scaled(text, cell, factor):
    """The library text with every capacitance figure of one cell multiplied by factor."""
    start = text.index(f'cell ("{cell}")')
    end = text.find("    cell (", start + 1)
    end = len(text) if end < 0 else end
    part = re.sub(r"capacitance : ([\d.]+);", lambda found: f"capacitance : {factor * float(found[1]):.6g};",
                  text[start:end])
    return text[:start] + part + text[end:]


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


@pytest.mark.parametrize("errors, pin", [
    ([10.0, 40.0], "P1"), ([40.0, 10.0], "P0"),
    ([-10.0, -40.0], "P1"), ([-40.0, -10.0], "P0"),
    ([30.0, -40.0], "P1"), ([-40.0, 30.0], "P0"),
    ([-30.0, 40.0], "P1"), ([40.0, -30.0], "P0"),
])
def test_worst_per_cell_in_either_order(errors, pin):
    rows = rows_of([1.0, -2.0], "quiet") + rows_of(errors, "loud")
    [(quiet, _, quiet_worst), (loud, _, loud_worst)] = per_cell(rows)
    assert (quiet, quiet_worst.pin) == ("quiet", "P1")
    assert (loud, loud_worst.pin) == ("loud", pin)
    assert worst(rows) is loud_worst


@pytest.mark.parametrize("order", [1, -1])
def test_median_per_cell(order):
    rows = (rows_of([2.0, -4.0, 6.0, -8.0], "even") + rows_of([-30.0, 10.0, 50.0], "odd")
            + rows_of([-1.0], "single"))[::order]
    medians = {cell: median for cell, median, _ in per_cell(rows)}
    assert medians == pytest.approx({"even": 5.0, "odd": 30.0, "single": 1.0}, abs=1e-9)
    assert [cell for cell, _, _ in per_cell(rows)] == ["even", "odd", "single"][::order]
    assert median_error(rows) == pytest.approx(7.0, abs=1e-9)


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


@pytest.mark.parametrize("ratio, expected", [
    (0.499, "FAIL"), (0.5, "PASS"), (0.501, "PASS"),
    (1.999, "PASS"), (2.0, "PASS"), (2.001, "FAIL"),
])
def test_factor(ratio, expected):
    rows = [Row("cell", pin, "capacitance", 1.0, 1.0) for pin in ("A", "B", "C", "D")]
    rows.append(Row("cell", "E", "capacitance", ratio * 4.0, 4.0))
    assert median_error(rows) == 0.0
    assert verdict(rows) == expected
    assert [row.pin for row in misses(rows)] == (["E"] if expected == "FAIL" else [])


@pytest.mark.parametrize("ours, expected", [(0.0022215, "PASS"), (0.0022214, "FAIL"),
                                            (0.008886, "PASS"), (0.0088861, "FAIL")])
def test_factor_as_written(tmp_path, capsys, ours, expected):
    # the kit writes 0.004443 pf for a21oi_2 A1 capacitance at tt_025C_1v80
    path = case(tmp_path, "capacitance : 0.0050;\n            rise_capacitance : 0.0052;",
                f"capacitance : {ours};\n            rise_capacitance : 0.0052;")
    assert check_kit(path, arguments(tmp_path)) == (1 if expected == "FAIL" else 0)
    out = capsys.readouterr().out
    [gate] = GATE.findall(out)
    assert gate[0] == expected and float(gate[2]) < 25
    missed = MISS.findall(out)
    assert [(cell, pin, attribute) for cell, pin, attribute, *_ in missed] == (
        [(CELL, "A1", "capacitance")] if expected == "FAIL" else [])
    assert int(gate[10]) == len(missed)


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
    assert rows[0].ours == pytest.approx(2.0e-15, rel=1e-12, abs=0)
    assert rows[0].kit == pytest.approx(2.5e-15, rel=1e-12, abs=0)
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
    verdict_word, name, median, count, cell, pin, attribute, error, low, high, outside, cells = gate
    assert (verdict_word, name, count, cell, outside) == ("PASS", CASE.name, "9", CELL, "0")
    [(only, cell_median, cell_pin, cell_attribute, cell_error)] = PER_CELL.findall(cells)
    assert (only, cell_median, cell_pin, cell_attribute, cell_error) == (CELL, median, pin, attribute, error)

    folder = tmp_path / "build" / "kit"
    assert (folder / "kit_cells__tt_025C_1v80.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with open(folder / "kit_cells__tt_025C_1v80.csv") as table:
        rows = list(csv.DictReader(table))
    assert len(rows) == 9
    for row in rows:
        by_hand = (float(row["ours_fF"]) - float(row["kit_fF"])) / float(row["kit_fF"]) * 100
        assert float(row["error_pct"]) == pytest.approx(by_hand, abs=1e-3)
        assert float(row["ratio"]) == pytest.approx(float(row["ours_fF"]) / float(row["kit_fF"]), rel=1e-5)
    assert float(low) == pytest.approx(min(float(row["ratio"]) for row in rows), abs=6e-5)
    assert float(high) == pytest.approx(max(float(row["ratio"]) for row in rows), abs=6e-5)
    assert [row["ours_fF"] for row in rows if row["pin"] == "B1"] == ["5", "5.5", "4.5"]
    assert float(median) == pytest.approx(statistics.median(abs(float(row["error_pct"])) for row in rows), abs=0.006)
    far = max(rows, key=lambda row: abs(float(row["error_pct"])))
    assert (pin, attribute) == (far["pin"], far["attribute"])
    assert float(error) == pytest.approx(float(far["error_pct"]), abs=0.006)
    assert "# gate:kit at tt_025C_1v80" in report.read_text()


def test_one_cell_ten_times_too_large_fails(tmp_path, capsys):
    path = tmp_path / THREE.name
    path.write_text(scaled(THREE.read_text(), BUFFER, 10))
    report = tmp_path / "kit.md"
    assert check_kit(path, arguments(tmp_path, report=str(report))) == 1
    out = capsys.readouterr().out
    [gate] = GATE.findall(out)
    verdict_word, _, median, count, cell, pin, attribute, error, low, high, outside, cells = gate
    assert (verdict_word, count, outside) == ("FAIL", "24", "6")
    assert median == "12.81" and float(low) > 0.5 and float(high) > 2
    assert cell == BUFFER and float(error) > 600

    missed = MISS.findall(out)
    assert [(cell, pin, attribute) for cell, pin, attribute, *_ in missed] == [
        (BUFFER, pin, attribute) for pin in ("A", "TE_B") for attribute in ATTRIBUTES]
    for *_, ours, shipped, ratio in missed:
        assert float(ratio) == pytest.approx(float(ours) / float(shipped), abs=1e-3) and float(ratio) > 2

    found = {name: (float(median), pin, float(error)) for name, median, pin, _, error in PER_CELL.findall(cells)}
    assert list(found) == [CELL, "sky130_fd_sc_hd__mux2i_1", BUFFER]
    assert found[CELL][0] < 25 and found[BUFFER][0] > 600
    assert "FAIL" in report.read_text() and f"{BUFFER} A capacitance at" in report.read_text()


def test_whole_library_as_written_passes(tmp_path, capsys):
    assert check_kit(THREE, arguments(tmp_path)) == 0
    [gate] = GATE.findall(capsys.readouterr().out)
    assert gate[0] == "PASS" and gate[10] == "0" and 0.5 <= float(gate[8]) <= float(gate[9]) <= 2


def test_markdown_per_cell():
    rows = rows_of([10.0, -40.0, 20.0], "first", 1e-15) + rows_of([5.0, 150.0, -1.0], "second", 1e-15)
    text = markdown(rows, "tt_025C_1v80", "`zinc-pins check`", "ours.lib", CASE)
    assert "| first | 20.00 % | P1 capacitance | 0.6000 | 1.0000 | -40.00 % | 0.6000 |" in text
    assert "| second | 5.00 % | P1 capacitance | 2.5000 | 1.0000 | +150.00 % | 2.5000 |" in text
    assert "| all cells | 15.00 % | second P1 capacitance |" in text
    assert "with 1 figure outside: FAIL" in text and "second P1 capacitance at 2.5000" in text
