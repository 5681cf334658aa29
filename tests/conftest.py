import multiprocessing
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from zinc_pins import ngspice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases"


@dataclass
class Build:
    folder: Path
    library: Path
    tables: Path
    returncode: int
    stderr: str


def run_fresh(function, tasks):
    """function(task) for every task, each in a process of its own forked from this one.

    A second deck loaded into one ngspice takes two to six times as long as the first, so every deck
    in the tests gets a fresh process. This process must never start ngspice itself, or the children
    would inherit its circuits.
    """
    if ngspice.Session._instance is not None:
        raise RuntimeError("the test process has started ngspice; decks must load in forked children")
    context = multiprocessing.get_context("fork")
    children = []
    for task in tasks:
        receive, send = context.Pipe(duplex=False)

        def target(task=task, send=send):
            try:
                send.send((True, function(task)))
            except Exception as error:
                try:
                    send.send((False, error))
                except Exception:
                    send.send((False, RuntimeError(f"{type(error).__name__}: {error}")))

        child = context.Process(target=target)
        child.start()
        send.close()
        children.append((child, receive))

    results = []
    for child, receive in children:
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
                          timeout=600)


@pytest.fixture(scope="session", autouse=True)
def spice_start_folder(tmp_path_factory):
    # Session writes its .spiceinit under ZINC_PINS_BUILD, which would otherwise be the work tree's build/
    os.environ["ZINC_PINS_BUILD"] = str(tmp_path_factory.mktemp("spice_start"))


@pytest.fixture(scope="session")
def inverter_build(tmp_path_factory):
    """zp_inv_1 built at tt_nom_27 by the command line from an empty cache."""
    folder = tmp_path_factory.mktemp("inverter_build")
    done = zinc_pins(["cells", "cells/", "--corner", "tt", "--vdd", "nom", "--temp", "27", "-o", str(folder),
                      "--jobs", "2", "--build", str(folder / "build"), "--cells", "zp_inv_1"], folder)
    if done.returncode:
        raise RuntimeError(f"zinc-pins cells exited with {done.returncode}: {done.stderr[-2000:]}")
    return Build(folder, folder / "zinc_pins__tt_027C_1v80.lib", folder / "build" / "tables" / "tt_nom_27",
                 done.returncode, done.stderr)
