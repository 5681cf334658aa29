import json

import pytest

from conftest import CASES, zinc_pins
from zinc_pins.liberty import find_groups, read_library

CASE = CASES / "miller_side"
CORNER = ["--corner", "tt", "--vdd", "nom", "--temp", "27", "--jobs", "2"]


@pytest.fixture(scope="module")
def checked(inverter_build, tmp_path_factory):
    """zp_xor_case built at tt_nom_27 on the inverter build's tables, then gate:direct on it."""
    folder = tmp_path_factory.mktemp("miller_side")
    build = ["--build", str(inverter_build.folder / "build")]
    done = zinc_pins(["cells", str(CASE), *CORNER, *build, "-o", str(folder)], folder)
    assert done.returncode == 0, done.stderr[-2000:]
    library = folder / "zinc_pins__tt_027C_1v80.lib"
    check = zinc_pins(["check", str(library), "--against", "direct", "--cell-folder", str(CASE), *CORNER[-2:], *build],
                      folder)
    return library, check


def pin_a(library):
    [cell] = find_groups(read_library(library), "cell")
    return next(pin["attributes"] for pin in find_groups(cell, "pin") if pin["names"] == ["A"])


def test_sides_switch_alike_with_opposite_miller_parts(checked):
    library, _ = checked
    report = json.loads(library.with_suffix(".points.json").read_text())
    for edge in ("rise", "fall"):
        found = {entry["side"]["B"]: entry for entry in report["points"] if entry["pin"] == "A" and entry["edge"] == edge}
        low, high = (found[level]["switching"] / found[level]["swing"] for level in (0, 1))
        assert abs(low - high) < 0.02 * max(low, high)
        assert found[0]["miller"] / found[0]["swing"] < -0.1e-15
        assert found[1]["miller"] / found[1]["swing"] > 0.1e-15


def test_miller_parts_name_their_side_state(checked):
    library, _ = checked
    attributes = pin_a(library)
    assert (attributes["miller_rise_when"], attributes["miller_fall_when"]) == ("B", "B")
    assert attributes["miller_rise_capacitance"] > 0 and attributes["miller_fall_capacitance"] > 0


def test_case_passes_gate_direct(checked):
    _, check = checked
    assert check.returncode == 0, check.stdout[-3000:] + check.stderr[-2000:]
    assert "gate:direct PASS zinc_pins__tt_027C_1v80.lib" in check.stdout
    assert "miss:" not in check.stdout
