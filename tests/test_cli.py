import re
import shutil

import pytest

from conftest import CASES, ROOT, zinc_pins
from zinc_pins import kit
from zinc_pins.checks.common import CheckError, miss, worst
from zinc_pins.logic import FunctionError, evaluate

COMMITTED = ROOT / "lib" / "zinc_pins__tt_027C_1v80.lib"


# command line

def test_unknown_corner_fails(tmp_path):
    done = zinc_pins(["cells", "cells/", "--corner", "xx", "-o", str(tmp_path), "--build", str(tmp_path / "build")],
                     tmp_path)
    assert done.returncode != 0
    assert "'xx'" in done.stderr


def test_unknown_kit_fails(tmp_path):
    done = zinc_pins(["cells", "cells/", "--pdk", "nokit", "-o", str(tmp_path), "--build", str(tmp_path / "build")],
                     tmp_path)
    assert done.returncode != 0
    assert "nokit" in done.stderr


def test_unknown_device_fails(tmp_path):
    shutil.copytree(CASES / "bad_device", tmp_path / "cells" / "bad_device")
    done = zinc_pins(["cells", str(tmp_path / "cells"), "-o", str(tmp_path), "--build", str(tmp_path / "build"),
                      "--jobs", "2"], tmp_path)
    assert done.returncode != 0
    assert "sky130_fd_pr__nfet_99v9" in done.stderr
    assert not list(tmp_path.glob("*.lib"))


def test_check_on_empty_folder_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    done = zinc_pins(["check", str(tmp_path / "empty"), "--against", "direct", "--build", str(tmp_path / "build"),
                      "--jobs", "2"], tmp_path)
    assert done.returncode != 0
    assert "no zinc_pins__*.lib" in done.stderr


# bad inputs

def one_line_error(done):
    assert done.returncode != 0
    assert "Traceback" not in done.stderr, done.stderr[-2000:]
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr[-2000:]
    return lines[0]


def build_case(name, tmp_path):
    shutil.copytree(CASES / name, tmp_path / "cells" / name)
    return zinc_pins(["cells", str(tmp_path / "cells"), "-o", str(tmp_path), "--build", str(tmp_path / "build"),
                      "--jobs", "2"], tmp_path)


def test_cell_without_netlist_fails(tmp_path):
    line = one_line_error(build_case("no_netlist", tmp_path))
    assert str(tmp_path / "cells" / "no_netlist" / "no_netlist.spice") in line
    assert not list(tmp_path.glob("*.lib"))


def test_garbled_width_fails(tmp_path):
    line = one_line_error(build_case("garbled_width", tmp_path))
    assert "garbled_width.spice:3" in line
    assert "w=0.6x5" in line
    assert not list(tmp_path.glob("*.lib"))


def test_subckt_named_apart_from_folder_fails(tmp_path):
    line = one_line_error(build_case("renamed_subckt", tmp_path))
    assert str(tmp_path / "cells" / "renamed_subckt" / "renamed_subckt.spice") in line
    assert ".subckt zp_inv_1" in line
    assert not list(tmp_path.glob("*.lib"))


def test_pin_missing_from_ports_fails(tmp_path):
    line = one_line_error(build_case("pin_not_port", tmp_path))
    assert str(tmp_path / "cells" / "pin_not_port" / "cell.toml") in line
    assert re.search(r"\bB\b", line)
    assert not list(tmp_path.glob("*.lib"))


def test_garbled_cell_toml_fails(tmp_path):
    line = one_line_error(build_case("garbled_toml", tmp_path))
    assert str(tmp_path / "cells" / "garbled_toml" / "cell.toml") in line
    assert not list(tmp_path.glob("*.lib"))


@pytest.mark.parametrize("option, value", [("--vdd", "1.8x"), ("--temp", "hot")])
def test_garbled_corner_value_fails(tmp_path, option, value):
    done = zinc_pins(["cells", "cells/", "--cells", "zp_inv_1", option, value, "-o", str(tmp_path),
                      "--build", str(tmp_path / "build"), "--jobs", "2"], tmp_path)
    line = one_line_error(done)
    assert f"'{value}'" in line
    assert not list(tmp_path.glob("*.lib"))


@pytest.mark.parametrize("named", ["folder", "file"])
def test_check_on_unknown_conditions_name_fails(tmp_path, named):
    text = COMMITTED.read_text()
    assert 'operating_conditions ("tt_027C_1v80")' in text
    path = tmp_path / "lib" / COMMITTED.name
    path.parent.mkdir()
    path.write_text(text.replace('"tt_027C_1v80"', '"typical"'))
    done = zinc_pins(["check", str(path.parent if named == "folder" else path), "--against", "direct",
                      "--build", str(tmp_path / "build"), "--jobs", "2"], tmp_path)
    line = one_line_error(done)
    assert str(path) in line
    assert "typical" in line


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt_nom_27,nokit"], "corner name 'nokit' is not like tt_nom_27"),
    (["--corners", "tt_nom_27", "--temp", "125"], "--corners takes no --corner, --vdd or --temp"),
    (["--corners", ","], "--corners names no corner"),
])
@pytest.mark.parametrize("command", ["tables", "cells"])
def test_garbled_corner_list_fails(tmp_path, command, arguments, message):
    head = ["cells", "cells/", "-o", str(tmp_path)] if command == "cells" else ["tables"]
    done = zinc_pins([*head, *arguments, "--build", str(tmp_path / "build"), "--jobs", "2"], tmp_path)
    assert message in one_line_error(done)
    assert not list(tmp_path.glob("*.lib"))


@pytest.mark.parametrize("liberty_folder", ["empty", "absent"])
def test_missing_kit_liberty_fails(tmp_path, monkeypatch, liberty_folder):
    real = kit.kit_root()
    library = tmp_path / "pdk" / "sky130A" / "libs.ref" / kit.LIBRARY
    library.mkdir(parents=True)

    # Every kit folder but the Liberty one is linked in, to leave the Liberty as the only fault.
    (tmp_path / "pdk" / "sky130A" / "libs.tech").symlink_to(real / "libs.tech")
    for view in (real / "libs.ref" / kit.LIBRARY).iterdir():
        if view.name != "lib":
            (library / view.name).symlink_to(view)
    if liberty_folder == "empty":
        (library / "lib").mkdir()

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    done = zinc_pins(["cells", "cells/", "--cells", "zp_inv_1", "-o", str(tmp_path / "out"),
                      "--build", str(tmp_path / "build"), "--jobs", "2"], tmp_path)
    line = one_line_error(done)
    assert str(library / "lib") in line
    assert not (tmp_path / "out").exists()


# bounds

@pytest.mark.parametrize("value, reference, missed", [
    (2.1021e-15, 2e-15, True),       # 5 % of 2 fF is 0.1 fF
    (2.0979e-15, 2e-15, False),
    (1.8979e-15, 2e-15, True),
    (1.9021e-15, 2e-15, False),
    (0.5501e-15, 0.5e-15, True),     # 5 % of 0.5 fF is under the 0.05 fF floor
    (0.5499e-15, 0.5e-15, False),
    (0.4499e-15, 0.5e-15, True),
    (0.4501e-15, 0.5e-15, False),
    (-2.1021e-15, -2e-15, True),
    (-2.0979e-15, -2e-15, False),
])
def test_miss_limits(value, reference, missed):
    error, past = miss(value, reference)
    assert error == value - reference
    assert past is missed


def row(name, error, direct):
    return {"name": name, "error": error, "direct": direct}


@pytest.mark.parametrize("rows, expected", [
    ([row("small", 0.04e-15, 2e-15), row("large", 0.09e-15, 2e-15)], "large"),
    ([row("large", 0.09e-15, 2e-15), row("small", 0.04e-15, 2e-15)], "large"),
    ([row("relative", 0.06e-15, 0.5e-15), row("absolute", 0.08e-15, 2e-15)], "relative"),
    ([row("absolute", 0.08e-15, 2e-15), row("relative", 0.06e-15, 0.5e-15)], "relative"),
    ([row("negative", -0.09e-15, 2e-15), row("positive", 0.05e-15, 2e-15)], "negative"),
])
def test_worst_takes_largest_error_over_bound(rows, expected):
    assert worst(rows)["name"] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(CheckError):
        worst([])


# logic

@pytest.mark.parametrize("function, levels, expected", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("!(A&B)", {"A": 0, "B": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A^B", {"A": 0, "B": 1}, 1),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A+B*C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(S&A1)|(!S&A0)", {"S": 1, "A1": 1, "A0": 0}, 1),
    ("(S&A1)|(!S&A0)", {"S": 1, "A1": 0, "A0": 1}, 0),
    ("(S&A1)|(!S&A0)", {"S": 0, "A1": 1, "A0": 0}, 0),
    ("(S&A1)|(!S&A0)", {"S": 0, "A1": 0, "A0": 1}, 1),
])
def test_evaluate(function, levels, expected):
    assert evaluate(function, levels) == expected


@pytest.mark.parametrize("function", ["A&", "(A|B", "A|B)", "A B", "A&C", "A#B", ""])
def test_garbled_function_fails(function):
    with pytest.raises(FunctionError):
        evaluate(function, {"A": 1, "B": 0})


def test_corner_list_keeps_its_order():
    from types import SimpleNamespace
    from zinc_pins.cli import chosen_corners
    args = SimpleNamespace(corners="ss_low_125,tt_nom_27,ss_low_125", corner=None, vdd=None, temp=None)
    assert [(corner.name, corner.vdd, corner.temp) for corner in chosen_corners(args)] == [
        ("ss_low_125", 1.62, 125.0), ("tt_nom_27", 1.8, 27.0)]
    alone = SimpleNamespace(corners=None, corner="ff", vdd="high", temp="-40")
    assert [corner.name for corner in chosen_corners(alone)] == ["ff_high_n40"]
