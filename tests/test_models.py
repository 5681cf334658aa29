import os
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, run_fresh
from zinc_pins import kit, models, ngspice
from zinc_pins.models import CutError, cut, write_cut

LIBRARY = CASES / "cut_library" / "library.spice"

# the devices command's eight, each at a length its bins allow
DEVICES = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35, "pfet_01v8_hvt": 0.15,
           "nfet_g5v0d10v5": 0.5, "pfet_g5v0d10v5": 0.5, "nfet_05v0_nvt": 0.9}


# the cut on a small library

def kept(text):
    return [line.strip() for line in text.split("\n") if line.strip() and not line.startswith("*")]


def test_cut_keeps_a_device_and_what_it_names():
    text = cut(LIBRARY, "tt", "x1 d g 0 0 dev_b\nx2 d g 0 0 dev_b w=2")
    assert kept(text) == [".lib tt", ".param", "+ other = 3", "+ more = {other * 2}", ".option scale=1.0u",
                          ".subckt dev_b d g s b", "M1 d g s b shared_model", ".ends dev_b", ".model shared_model nmos level=54",
                          "+ vth0={more}", ".endl tt"]


def test_cut_follows_a_parameter_that_one_bin_names():
    text = cut(LIBRARY, "tt", "x1 d g 0 0 dev_a")
    assert ".param corner_shift = 0" in kept(text)
    assert ".param bin_vth = {0.4 + corner_shift} ; inline comment naming other" in kept(text)
    assert "+ other = 3" not in kept(text)     # named only in a comment
    assert "dev_c" not in text and "unused_a" not in text


def test_cut_takes_the_section_asked_for():
    assert ".param corner_shift = 0.1" in kept(cut(LIBRARY, "ss", "x1 d g 0 0 dev_a"))
    assert ".param corner_shift = 0" in kept(cut(LIBRARY, "tt", "x1 d g 0 0 dev_a"))


def test_cut_file_is_named_by_its_text(tmp_path):
    first = write_cut(LIBRARY, "tt", "x1 d g 0 0 dev_a", tmp_path)
    assert write_cut(LIBRARY, "tt", "x9 n1 n2 0 0 dev_a", tmp_path) == first
    assert write_cut(LIBRARY, "tt", "x1 d g 0 0 dev_b", tmp_path) != first
    assert first.read_text() == cut(LIBRARY, "tt", "x1 d g 0 0 dev_a")


@pytest.mark.parametrize("library, section, deck, match", [
    (LIBRARY, "tt", "x1 d g 0 0 dev_z", "no card of dev_z in section tt of .*library.spice"),
    (LIBRARY, "ff", "x1 d g 0 0 dev_a", "library.spice has no section ff ended by .endl"),
    (LIBRARY, "no_file", "x1 d g 0 0 dev_a", "library.spice: line 16: included file .*absent.spice cannot be read"),
    (LIBRARY, "element", "x1 d g 0 0 dev_a", "library.spice: line 20: R1 is not read in a model file"),
    (LIBRARY, "open_subckt", "x1 d g 0 0 dev_open", "open_subckt.spice: line 2: .subckt dev_open has no .ends"),
    (CASES / "cut_library" / "unended.spice", "tt", "x1 d g 0 0 dev_a", "section tt is not ended before section ss"),
    (CASES / "cut_library" / "absent.spice", "tt", "x1 d g 0 0 dev_a", "absent.spice cannot be read"),
])
def test_garbled_or_missing_library_fails_naming_it(library, section, deck, match):
    with pytest.raises(CutError, match=match):
        cut(library, section, deck)


def test_kit_device_with_no_card_fails_naming_it():
    with pytest.raises(CutError, match="no card of sky130_fd_pr__nfet_nokit in section tt"):
        cut(kit.model_library(), "tt", "x1 d g 0 0 sky130_fd_pr__nfet_nokit w=1 l=0.15")


def test_cut_reads_functions_comments_and_includes_in_bodies():
    text = cut(LIBRARY, "extras", "x1 d g 0 0 dev_d w = 2")
    assert kept(text) == [".lib extras", ".func scaled(x) {x * 2}", ".subckt dev_d d g s b",
                          ".model model_d nmos level=54 vth0={scaled(0.2)}", "M1 d g s b model_d", ".ends dev_d",
                          ".endl extras"]


def test_deck_models_and_spaced_parameters():
    deck = ".model mine nmos level=54\nm1 d g 0 0 mine w = 1\nx2 d g 0 0 dev_a l = 0.15 w = 2"
    assert models.instantiated(deck) == ["dev_a"]


def test_deck_defines_its_own_cells():
    deck = ".subckt inv a y\nx1 y a 0 0 dev_a\n.ends\nxinv in out inv"
    assert "dev_a" in cut(LIBRARY, "tt", deck) and models.instantiated(deck) == ["dev_a"]


# the cut against the whole library, in ngspice

def bench(device, length, k):
    area, perimeter = 0.29, 2 * (1 + 0.29)
    return (f"vg{k} g{k} 0 dc 0 pwl(0 0 0.2n 0 0.4n 1.8)\nvd{k} d{k} 0 dc 0.9\n"
            f"x{k} d{k} g{k} 0 0 sky130_fd_pr__{device} w=1 l={length:g} ad={area:g} as={area:g} "
            f"pd={perimeter:g} ps={perimeter:g}")


def deck(models_file, process, benches):
    return (f"* cut against whole library\n.lib {models_file} {process}\n"
            ".option itl1=300 itl4=60 klu method=gear reltol=1e-4 gmin=1e-15\n.temp 27\n" + benches + "\n.end")


def saves():
    return [f"i(vd{k})" for k in range(len(DEVICES))] + [f"i(vg{k})" for k in range(len(DEVICES))]


def device_runs(task):
    """op and a short transient of the eight single-device benches, loaded with the whole library or the cut."""
    process, way, build = task
    os.environ["ZINC_PINS_BUILD"] = str(build)
    benches = "\n".join(bench(device, length, k) for k, (device, length) in enumerate(DEVICES.items()))
    library = kit.model_library()
    if way == "cut":
        library = write_cut(library, process, benches, Path(build, "models"))
    session = ngspice.Session()
    session.load(way, deck(library, process, benches), process)
    out = {"op": ngspice.isolated(session.analysis, ["op"], saves()),
           "tran": ngspice.isolated(session.analysis, ["tran 2p 0.5n 0 2p"], ["time"] + saves())}
    if way == "cut":
        # each device alone, with a cut of its own
        out["alone"] = {}
        for k, (device, length) in enumerate(DEVICES.items()):
            alone = bench(device, length, 0)
            path = write_cut(kit.model_library(), process, alone, Path(build, "models"))

            def run(text=deck(path, process, alone), name=device):
                ngspice.Session().load(name, text, process)
                return ngspice.Session().analysis(["op"], ["i(vd0)"])

            out["alone"][device] = ngspice.isolated(run)["i(vd0)"]
    return out


@pytest.fixture(scope="module")
def device_vectors(tmp_path_factory):
    tasks = [(process, way, tmp_path_factory.mktemp(f"cut_{process}_{way}")) for process in ("tt", "ss")
             for way in ("whole", "cut")]
    return {task[:2]: found for task, found in zip(tasks, run_fresh(device_runs, tasks))}


@pytest.mark.parametrize("process", ["tt", "ss"])
@pytest.mark.parametrize("device", list(DEVICES))
def test_cut_gives_bit_identical_vectors(device_vectors, process, device):
    k = list(DEVICES).index(device)
    whole, cut_ = device_vectors[(process, "whole")], device_vectors[(process, "cut")]
    for analysis in ("op", "tran"):
        for name in (f"i(vd{k})", f"i(vg{k})"):
            assert np.array_equal(whole[analysis][name], cut_[analysis][name]), f"{analysis} {name}"
    assert np.array_equal(whole["tran"]["time"], cut_["tran"]["time"])
    assert np.max(np.abs(whole["tran"][f"i(vg{k})"])) > 1e-7
    assert cut_["alone"][device][0] == pytest.approx(whole["op"][f"i(vd{k})"][0], rel=1e-6, abs=1e-18)
