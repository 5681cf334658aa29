import argparse
import dataclasses
import hashlib
import os
import time
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CELLS, zinc_pins
from zinc_pins import cache, corners, grids, ngspice
from zinc_pins.delay import DelayBench, DelayError
from zinc_pins.devices import BENCH, TableBench, group
from zinc_pins.groups import GroupError, by_groups
from zinc_pins.netlist import read_cell
from zinc_pins.simulator import CacheMiss, Simulator
from zinc_pins.summation import OpBench

TT = corners.parse("tt")


def arguments(build, no_cache=False):
    return argparse.Namespace(build=str(build), jobs=1, no_cache=no_cache, pdk="sky130A")


# cache keys

def table_keys(devices, corner=TT):
    sim = Simulator(corner, "unused", replay=True)
    bench = TableBench(devices)
    bench.add_to(sim)
    sweep = ["alter vtab_s dc = 0", "dc vtab_d 0 1.8 0.15 vtab_g 0 1.8 0.15"]
    saves = bench.saves(("qg",))
    dc = {device: sim.key(group(device), sim.setup() + sweep, saves[group(device)]) for device in devices}
    ramp = sim.key(BENCH, sim.setup() + ["tran 10p 22n 0 10p"], ["time"])
    return dc, ramp


def test_added_device_keeps_dc_keys_and_moves_ramp_keys():
    alone, ramp_alone = table_keys(["nfet_01v8"])
    both, ramp_both = table_keys(["nfet_01v8", "pfet_01v8"])
    assert alone["nfet_01v8"] == both["nfet_01v8"]
    assert ramp_alone != ramp_both


@pytest.mark.parametrize("other", [corners.parse("ss"), corners.parse("tt", "low"), corners.parse("tt", "nom", "125")])
def test_corner_moves_every_table_key(other):
    (dc, ramp), (moved, moved_ramp) = table_keys(["nfet_01v8"]), table_keys(["nfet_01v8"], other)
    assert dc["nfet_01v8"] != moved["nfet_01v8"] and ramp != moved_ramp


def test_key_holds_the_ngspice_build():
    session = ngspice.Session()
    mapped = next(line.split()[-1] for line in Path("/proc/self/maps").read_text().split("\n") if "libngspice" in line)
    assert hashlib.sha256(Path(mapped).read_bytes()).hexdigest() in session.build
    assert all(line in session.build for line in ngspice.STARTUP)
    assert cache.key("deck", ["op"], "models", session.build) != cache.key("deck", ["op"], "models", session.version)


def test_changed_acceptance_misses_the_cache(tmp_path, monkeypatch):
    sim = Simulator(TT, tmp_path, replay=True)
    sim.add("x1 a 0 zp_inv_1")
    only = next(iter(sim.groups))
    cache.Cache(sim.cache.folder).put(sim.key(only, sim.setup() + ["op"], ["v(a)"]), {"v(a)": np.array([0.25])})
    assert sim.run("small op", ["op"], ["v(a)"])["v(a)"] == pytest.approx([0.25])
    monkeypatch.setattr(ngspice, "ACCEPTANCE", ngspice.ACCEPTANCE + 1)
    with pytest.raises(CacheMiss, match="no cached run"):
        sim.run("small op", ["op"], ["v(a)"])


@pytest.mark.parametrize("use_cache, write_only, replay, read, write", [
    (True, False, False, True, True), (False, False, False, False, False),
    (False, True, False, False, True), (True, False, True, True, False)])
def test_cache_modes(use_cache, write_only, replay, read, write):
    sim = Simulator(TT, "unused", use_cache=use_cache, replay=replay, write_only=write_only)
    assert (sim.cache.read, sim.cache.write) == (read, write)


def test_replay_miss_names_the_run(tmp_path):
    sim = Simulator(TT, tmp_path, replay=True)
    sim.add("x1 a 0 zp_inv_1")
    with pytest.raises(CacheMiss, match=r"small op \(tt_nom_27\): no cached run"):
        sim.run("small op", ["op"], ["v(a)"])


def test_failed_run_is_not_cached(tmp_path, monkeypatch):
    sim = Simulator(TT, tmp_path)
    sim.add("x1 a 0 zp_inv_1")
    sim.session = ngspice.Session()
    sim.name = "no deck"

    def failing(*arguments, **keywords):
        raise ngspice.SimulationError("timestep too small")

    monkeypatch.setattr(ngspice, "isolated", failing)
    with pytest.raises(ngspice.SimulationError):
        sim.run("small op", ["op"], ["v(a)"])
    assert not list(Path(tmp_path, "cache").rglob("*.npz"))


# op bench

def test_op_bench_is_one_host_a_cell():
    nand = read_cell(CELLS / "zp_nand2_1")
    bench = OpBench([nand], 1.8)
    lines = bench.lines().split("\n")
    assert len([line for line in lines if line.startswith("xs")]) == 1
    assert "vop vop 0 dc 0" in lines
    assert all(line.endswith("dc 0") for line in lines if line.startswith("vs"))
    assert "rs0_hold_y s0_y s0_hold_y 1e+18" in lines


def test_cells_deck_is_a_delay_bench_an_arc_with_hosts():
    # zp_inv_1 has one arc and zp_nand2_1 two; each cell's first bench hosts its operating points
    cells = [read_cell(CELLS / "zp_inv_1"), read_cell(CELLS / "zp_nand2_1")]
    bench = DelayBench(cells, 1.8, {}, [1e-11])
    lines = bench.lines().split("\n")
    assert [line.split()[0] for line in lines if line.startswith("x")] == ["xt0", "xt1", "xt2"]
    assert [line.split()[0] for line in lines if line.startswith("r")] == ["rt0_hold_y", "rt1_hold_y"]
    assert bench.hosts == {"zp_inv_1": "t0", "zp_nand2_1": "t1"}
    assert OpBench(cells, 1.8, hosts=bench.hosts).lines() == ""


# workers

def meet(mine, other, polls=4000):
    """Writes mine, then waits for other by a count of 5 ms polls: True when the other child is running too."""
    Path(mine).write_text("up")
    for _ in range(polls):
        if Path(other).exists():
            return True
        time.sleep(0.005)
    return False


def test_isolated_all_runs_children_at_once(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    found = ngspice.isolated_all([(meet, (first, second), "core"), (meet, (second, first), "pad")])
    assert found == [True, True]


def refuse(text):
    raise ValueError(text)


@pytest.mark.parametrize("order", [1, -1])
def test_isolated_all_raises_the_first_failure_in_call_order(order):
    calls = [(refuse, ("core failed",), "core"), (refuse, ("pad failed",), "pad")][::order]
    with pytest.raises(ValueError, match=f"^{calls[0][1][0]}$"):
        ngspice.isolated_all(calls + [(str, (1,), "third")])


def test_isolated_all_names_a_child_that_died():
    calls = [(str, (1,), "core"), (os._exit, (3,), "pad")]
    with pytest.raises(ngspice.SimulationError, match=r"^pad: .*exit code 3"):
        ngspice.isolated_all(calls)


def test_dead_worker_names_task_and_signal():
    with pytest.raises(ngspice.SimulationError, match=r"task 1 \('slew 10 ps'\).*killed by signal 9"):
        ngspice.fork_map(lambda task: os.kill(os.getpid(), 9) if task == "slew 10 ps" else task,
                         ["slew 1 ns", "slew 10 ps"], 2)


def test_results_in_task_order_and_earliest_failure():
    def work(task):
        if task in ("b", "c"):
            raise ValueError(task)
        return task * 2

    assert ngspice.fork_map(lambda task: task * 2, ["a", "b", "c"], 2) == ["aa", "bb", "cc"]
    with pytest.raises(ValueError, match="^b$"):
        ngspice.fork_map(work, ["a", "b", "c"], 1)


# groups

class Runs:
    """Stands in for a group's measurement: records each call, and misses replays of the listed groups."""

    def __init__(self, missing=(), error=None):
        self.calls, self.missing, self.error = [], set(missing), error

    def __call__(self, group, replay):
        names = tuple(cell.name for cell in group)
        self.calls.append((names, replay))
        if replay and self.error:
            raise self.error
        if replay and names in self.missing:
            raise CacheMiss(f"{names}")
        return {name: f"{name} from {'+'.join(names)}" for name in names}


def cells(*names, deck=None):
    """Cells read from their folders, all of one deck class where deck is given."""
    found = [read_cell(CELLS / name) for name in names]
    return [dataclasses.replace(cell, deck=deck) for cell in found] if deck else found


def grouped(build, wanted, runs, no_cache=False, deck="shared"):
    return by_groups(cells(*wanted, deck=deck), lambda names: cells(*names, deck=deck), TT, arguments(build, no_cache),
                     "cells", runs)


def test_added_cell_runs_alone(tmp_path):
    grouped(tmp_path, ["zp_inv_1"], Runs())
    runs = Runs()
    found = grouped(tmp_path, ["zp_inv_1", "zp_nand2_1"], runs)
    assert runs.calls == [(("zp_inv_1",), True), (("zp_nand2_1",), False)]
    assert found == {"zp_inv_1": "zp_inv_1 from zp_inv_1", "zp_nand2_1": "zp_nand2_1 from zp_nand2_1"}


def test_each_cell_takes_its_own_last_group(tmp_path):
    grouped(tmp_path, ["zp_inv_1", "zp_nand2_1"], Runs())
    grouped(tmp_path, ["zp_inv_1"], Runs(missing=[("zp_inv_1", "zp_nand2_1")]))
    runs = Runs()
    found = grouped(tmp_path, ["zp_inv_1", "zp_nand2_1"], runs)
    assert runs.calls == [(("zp_inv_1", "zp_nand2_1"), True)]
    assert found == {"zp_inv_1": "zp_inv_1 from zp_inv_1+zp_nand2_1", "zp_nand2_1": "zp_nand2_1 from zp_inv_1+zp_nand2_1"}


def test_missed_group_runs_whole(tmp_path):
    grouped(tmp_path, ["zp_inv_1", "zp_nand2_1"], Runs())
    runs = Runs(missing=[("zp_inv_1", "zp_nand2_1")])
    grouped(tmp_path, ["zp_nand2_1"], runs)
    assert runs.calls == [(("zp_inv_1", "zp_nand2_1"), True), (("zp_inv_1", "zp_nand2_1"), False)]


def test_deck_classes_run_apart(tmp_path):
    # the two classes run in children, so their groups show in the results and records, not in runs.calls
    found = grouped(tmp_path, ["zp_inv_1", "zp_iobuf_1"], Runs(), deck=None)
    assert found == {"zp_inv_1": "zp_inv_1 from zp_inv_1", "zp_iobuf_1": "zp_iobuf_1 from zp_iobuf_1"}
    store = Path(tmp_path, "cache")
    assert cache.group_record(store, TT.name, "cells", "zp_inv_1") == ["zp_inv_1"]
    assert cache.group_record(store, TT.name, "cells", "zp_iobuf_1") == ["zp_iobuf_1"]

    runs = Runs()
    grouped(tmp_path, ["zp_inv_1", "zp_iobuf_1"], runs, deck=None)
    assert runs.calls == [(("zp_inv_1",), True), (("zp_iobuf_1",), True)]


def test_replay_error_other_than_a_miss_raises(tmp_path):
    grouped(tmp_path, ["zp_inv_1"], Runs())
    runs = Runs(error=DelayError("tables still miss between points after 3 rounds"))
    with pytest.raises(DelayError):
        grouped(tmp_path, ["zp_inv_1"], runs)
    assert runs.calls == [(("zp_inv_1",), True)]


def test_no_cache_neither_replays_nor_records(tmp_path):
    grouped(tmp_path, ["zp_inv_1"], Runs())
    runs = Runs()
    grouped(tmp_path, ["zp_inv_1", "zp_nand2_1"], runs, no_cache=True)
    assert runs.calls == [(("zp_inv_1", "zp_nand2_1"), False)]
    assert cache.group_record(Path(tmp_path, "cache"), TT.name, "cells", "zp_nand2_1") is None


@pytest.mark.parametrize("text", ['{"cells": ["zp_inv_1"', '{"cells": "zp_inv_1"}', '{"cells": ["zp_nand2_1"]}', ""])
def test_garbled_record_fails(tmp_path, text):
    path = cache.record_path(Path(tmp_path, "cache"), TT.name, "cells", "zp_inv_1")
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(GroupError, match=re.escape(str(path))):
        grouped(tmp_path, ["zp_inv_1"], Runs())


# commands

def test_cells_without_tables_names_the_tables_command(tmp_path):
    done = zinc_pins(["cells", "cells/", "--corner", "tt", "--vdd", "nom", "--temp", "27", "-o", str(tmp_path),
                      "--build", str(tmp_path / "build"), "--cells", "zp_inv_1"], tmp_path)
    assert done.returncode == 4
    assert f"run zinc-pins tables --corner tt --vdd nom --temp 27 --build {tmp_path / 'build'}" in done.stderr


def test_repeated_cells_command_loads_nothing(inverter_build, tmp_path):
    done = zinc_pins(["cells", "cells/", "--corner", "tt", "--vdd", "nom", "--temp", "27", "-o", str(tmp_path),
                      "--jobs", "2", "--build", str(inverter_build.folder / "build"), "--cells", "zp_inv_1"], tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    assert "cells of zp_inv_1 at tt_nom_27 replayed from the cache" in done.stderr
    assert re.search(r"^zinc-pins: model loads: none;", done.stderr, re.M), done.stderr[-600:]
    assert (tmp_path / "zinc_pins__tt_027C_1v80.lib").read_text() == inverter_build.library.read_text()


def test_every_gridded_device_in_the_tables_command(inverter_build):
    assert sorted(path.stem for path in inverter_build.tables.glob("*.npz")) == sorted(grids.GEOMETRY)
