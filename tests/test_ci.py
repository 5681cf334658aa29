import importlib.machinery
import importlib.util
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / ".ci" / "pending_rows"
ACCURACY = {"rc_hand_values": ["tests/test_stop.py::test_crossing_output_against_hand_values"],
            "gate_fit": ["tests/test_devices_sim.py::test_gate_fit_at_one_size"]}


def pending_rows():
    loader = importlib.machinery.SourceFileLoader("pending_rows", str(SCRIPT))
    module = importlib.util.module_from_spec(importlib.util.spec_from_loader("pending_rows", loader))
    loader.exec_module(module)
    return module


# pending rows

@pytest.mark.parametrize("row", [
    "zinc_pins:arcs:zp_inv_1   5.2 % at tt",
    "kit_cells:reference   median 26 %",
    "miss:gate:direct:zp_nand2_1   past its bound",
    "miss:delay:rc_hand_values   0.033 % early",
    "miss:devices:gate_fit_pfet_01v8   2.33 % low",
    "miss:delay:settings   test_crossing_output_against_hand_values fails at reltol 1e-3",
    "miss:delay:settings   tests/test_devices_sim.py::test_gate_fit_at_one_size fails",
])
def test_row_on_an_accuracy_check_is_refused(row):
    assert [key for key, _ in pending_rows().refused(row + "\n", ACCURACY)] == [row.split()[0]]


@pytest.mark.parametrize("row", [
    "miss:performance:cells_step   628 s against 540 s",
    "miss:delay:hazard_past_last_threshold   tests/test_stop.py gives 66.55 ps",
    "miss:devices:gate_fitting   a row whose item only begins like a check's name",
    "part:study:timed_paths   not built yet",
])
def test_other_rows_stand(row):
    assert pending_rows().refused(row + "\n\n", ACCURACY) == []


@pytest.mark.parametrize("text", ["miss:delay\n", "miss:delay:x\n", "miss::x   reason\n"])
def test_garbled_row_fails(text):
    with pytest.raises(ValueError, match="line 1: not KEY REASON"):
        pending_rows().refused(text, ACCURACY)


def test_script_exit_codes(tmp_path):
    accuracy = tmp_path / "accuracy.toml"
    accuracy.write_text('[checks.rc_hand_values]\n'
                        'tests = ["tests/test_stop.py::test_crossing_output_against_hand_values"]\n')
    found = {}
    for name, text in (("clean", "miss:performance:x   y\n"), ("refused", "miss:delay:rc_hand_values   y\n"),
                       ("garbled", "miss:delay\n")):
        (tmp_path / name).write_text(text)
        done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / name), str(accuracy)], capture_output=True,
                              text=True, timeout=60)
        found[name] = done.returncode
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "clean"), str(tmp_path / "none.toml")],
                             capture_output=True, text=True, timeout=60)
    assert found == {"clean": 0, "refused": 1, "garbled": 2}
    assert missing.returncode == 2 and "none.toml" in missing.stdout


def test_committed_pending_list_passes():
    done = subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "signoff" / "pending"),
                           str(ROOT / "tests" / "accuracy.toml")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout


# accuracy checks carry no xfail

CASE = """import pytest

{mark}
def test_against_hand_value():
    assert 1 + 1 == 2
"""


def guarded_run(tmp_path, mark, listed):
    tests = tmp_path / "tests"
    tests.mkdir()
    shutil.copy(ROOT / "tests" / "conftest.py", tests / "conftest.py")
    (tests / "test_case.py").write_text(CASE.format(mark=mark))
    (tests / "accuracy.toml").write_text(f'[checks.case]\ntests = ["tests/test_case.py::{listed}"]\n')
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_case.py"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("mark", ["@pytest.mark.xfail(strict=True)", "@pytest.mark.skip(reason='slow')"])
def test_accuracy_check_with_a_miss_mark_fails(tmp_path, mark):
    done = guarded_run(tmp_path, mark, "test_against_hand_value")
    assert done.returncode != 0 and "is an accuracy check (case" in done.stdout + done.stderr


def test_accuracy_check_that_is_gone_fails(tmp_path):
    done = guarded_run(tmp_path, "", "test_renamed")
    assert done.returncode != 0 and "names tests that do not exist" in done.stdout + done.stderr


def test_accuracy_check_without_a_mark_runs(tmp_path):
    done = guarded_run(tmp_path, "", "test_against_hand_value")
    assert done.returncode == 0, done.stdout + done.stderr
