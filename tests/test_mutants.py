import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

MUTANTS = CASES / "mutants"
TESTS = ("conftest.py", "accuracy.toml", "test_devices.py", "test_charge.py")

KILLED_BY = {
    "t80_interval_reversed": ["tests/test_devices.py::test_t80_inside_an_uneven_interval"],
    "t80_counted_back": ["tests/test_devices.py::test_t80_inside_an_uneven_interval"],
    "crossing_from_second_point": ["tests/test_devices.py::test_crossing_in_the_first_interval"],
    "crossing_at_after_skipped": ["tests/test_devices.py::test_crossing_exactly_at_after_inside_an_interval",
                                  "tests/test_devices.py::test_crossing_at_after_rounded_below_it"],
    "rounding_allowance_dropped": ["tests/test_devices.py::test_crossing_at_after_rounded_below_it"],
    "grid_point_at_after_skipped": ["tests/test_devices.py::test_crossing_exactly_at_after_on_a_grid_point"],
    "ramp_repeated_time": ["tests/test_charge.py::test_repeated_ramp_time_raises"],
}


def copy_project(folder):
    shutil.copytree(ROOT / "zinc_pins", folder / "zinc_pins", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    for name in TESTS:
        shutil.copy(ROOT / "tests" / name, folder / "tests" / name)
    shutil.copy(ROOT / "pyproject.toml", folder / "pyproject.toml")
    return folder


def run_tests(folder, tests):
    # the package is installed editable from elsewhere, so PYTHONPATH puts the copy first
    environment = dict(os.environ, PYTHONPATH=str(folder))
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--basetemp", str(folder / "temp"),
               *tests]
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=120)


def summary(done):
    lines = done.stdout.strip().splitlines()
    return lines[-1] if lines else done.stderr[-2000:]


def test_every_patch_is_listed():
    assert sorted(path.stem for path in MUTANTS.glob("*.patch")) == sorted(KILLED_BY)


def test_named_tests_pass_unpatched(tmp_path):
    tests = sorted({test for named in KILLED_BY.values() for test in named})
    done = run_tests(copy_project(tmp_path), tests)
    assert done.returncode == 0, done.stdout[-4000:] + done.stderr[-2000:]


@pytest.mark.parametrize("name", sorted(KILLED_BY))
def test_patch_fails_its_tests(tmp_path, name):
    folder = copy_project(tmp_path)

    # fuzz 0, so a patch whose context has moved fails here
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(MUTANTS / f"{name}.patch")],
                             cwd=folder, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, f"{name}.patch no longer applies: {applied.stdout}{applied.stderr}"

    done = run_tests(folder, KILLED_BY[name])
    assert done.returncode == 1, f"{name}: {summary(done)}"
    assert "passed" not in summary(done), f"{name}: {summary(done)}"
