import multiprocessing
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases"
TIMEOUT = 600


@dataclass
class Build:
    folder: Path
    library: Path
    tables: Path
    stderr: str


def _fresh_child(function, task, send):
    try:
        result = (True, function(task))
    except Exception as error:
        result = (False, error)
    try:
        send.send(result)
    except Exception as error:
        send.send((False, RuntimeError(f"{type(error).__name__}: {error}")))


def run_fresh(function, tasks):
    """function(task) for every task, each in a new interpreter of its own, all at once.

    A second deck loaded into one ngspice takes two to six times as long as the first, and a forked
    child inherits every circuit its parent loaded, so each deck here starts from a clean process.
    function must be importable by name.
    """
    context = multiprocessing.get_context("spawn")
    children = []
    for task in tasks:
        receive, send = context.Pipe(duplex=False)
        child = context.Process(target=_fresh_child, args=(function, task, send))
        child.start()
        send.close()
        children.append((child, receive))

    results = []
    for child, receive in children:
        if not receive.poll(TIMEOUT):
            child.kill()
            child.join()
            raise RuntimeError(f"a child gave no result within {TIMEOUT} s")
        try:
            ok, value = receive.recv()
        except EOFError:
            child.join()
            raise RuntimeError(f"a child ended with code {child.exitcode} and no result") from None
        child.join()
        if not ok:
            raise value
        results.append(value)
    return results


def zinc_pins(arguments, folder):
    """The command line in a subprocess, with its start-up file kept under folder."""
    environment = dict(os.environ, ZINC_PINS_BUILD=str(folder / "build"))
    environment.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run(["zinc-pins", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=TIMEOUT)


@pytest.fixture(scope="package", autouse=True)
def spice_start_folder(tmp_path_factory):
    # ngspice start-up files go under ZINC_PINS_BUILD, which would otherwise be the work tree's build/
    os.environ["ZINC_PINS_BUILD"] = str(tmp_path_factory.mktemp("spice_start"))


@pytest.fixture(scope="package")
def inverter_build(tmp_path_factory):
    """zp_inv_1 built at tt_nom_27 by the command line from an empty cache."""
    folder = tmp_path_factory.mktemp("inverter_build")
    corner = ["--corner", "tt", "--vdd", "nom", "--temp", "27", "--jobs", "2", "--build", str(folder / "build")]
    stderr = ""
    for arguments in (["tables", *corner], ["cells", "cells/", *corner, "-o", str(folder), "--cells", "zp_inv_1"]):
        done = zinc_pins(arguments, folder)
        if done.returncode:
            raise RuntimeError(f"zinc-pins {arguments[0]} exited with {done.returncode}: {done.stderr[-2000:]}")
        stderr += done.stderr
    return Build(folder, folder / "zinc_pins__tt_027C_1v80.lib", folder / "build" / "tables" / "tt_nom_27", stderr)


def plain_ngspice(deck, folder, names, file_name):
    """{name: value} of the named measures of a deck run in ngspice batch mode, outside our session."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / file_name).write_text(deck)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    done = subprocess.run(["ngspice", "-b", file_name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-1000:]
    found = dict(re.findall(rf"^({'|'.join(names)})\s*=\s*(\S+)", done.stdout, re.M))
    assert set(found) == set(names), done.stdout[-1000:]
    return {name: float(value) for name, value in found.items()}



def product_members(bench):
    """A check's direct bench members with the summation's points, for an OpBench on the same instances."""
    from zinc_pins.summation import Point
    return [(name, cell, Point(point.cell, point.pin, point.edge, point.side, point.held))
            for name, cell, point in bench.members]


def check_point(point):
    """The direct check's point of a summation point."""
    from zinc_pins.checks.bench import Point
    return Point(point.cell, point.pin, point.edge, point.side, point.held)


# accuracy checks

ACCURACY = Path(__file__).resolve().parent / "accuracy.toml"


def accuracy_tests():
    """{node id: check name} of tests/accuracy.toml."""
    with open(ACCURACY, "rb") as file:
        checks = tomllib.load(file)["checks"]
    return {test: name for name, check in checks.items() for test in check["tests"]}


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    listed = accuracy_tests()
    found = {}
    for item in items:
        node = item.nodeid.split("[")[0]
        if node in listed:
            found[node] = item
            marks = [mark.name for mark in item.iter_markers() if mark.name in ("xfail", "skip", "skipif")]
            if marks:
                raise pytest.UsageError(f"{item.nodeid} is an accuracy check ({listed[node]}, tests/accuracy.toml) "
                                        f"and may not carry {', '.join(marks)}")
    # a test may be left out of this session, so its name is looked for in its file
    collected = {item.nodeid.split("::")[0]: Path(item.fspath) for item in items}
    absent = [node for node in listed if node.split("::")[0] in collected and node not in found
              and f"def {node.split('::')[1]}(" not in collected[node.split("::")[0]].read_text()]
    if absent:
        raise pytest.UsageError(f"tests/accuracy.toml names tests that do not exist: {', '.join(absent)}")
