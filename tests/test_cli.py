import shutil

import pytest

from conftest import CASES, zinc_pins
from zinc_pins.check import CheckError, miss, worst
from zinc_pins.logic import FunctionError, evaluate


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
