import os
import re
import resource

import pytest

from conftest import CELLS, run_fresh
from zinc_pins import cache, corners, ngspice
from zinc_pins.simulator import Simulator

INVERTER = (CELLS / "zp_inv_1" / "zp_inv_1.spice").read_text()
SAVES = ["v(inv_y)", "i(vdrain)"]

# an inverter near its switching point and a biased nFET whose drain current we read
SMALL = """\
xinv inv_a 0 0 vpwr vpwr inv_y zp_inv_1
vinv_a inv_a 0 dc 0.8
vgate fet_g 0 dc 0.9
vdrain vpwr fet_d dc 0
xfet fet_d fet_g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88"""

SLEWS = (50e-12, 200e-12, 800e-12)
LOADS = (2e-15, 10e-15, 40e-15)


def small_simulator(build, temp=27, vdd="nom"):
    sim = Simulator(corners.parse("tt", vdd, temp), build, jobs=2, use_cache=False)
    sim.add(SMALL)
    sim.add(INVERTER)
    sim.load()
    return sim


def operating_point(sim, level=0.8, **setup):
    found = sim.run("small op", [f"alter vinv_a dc = {level:g}", "op"], SAVES, **setup)
    return {name: float(value[0]) for name, value in found.items()}


def failure(action):
    """The SimulationError text of action, or None if it ran."""
    try:
        action()
    except ngspice.SimulationError as error:
        return str(error)
    return None


def small_deck_runs(build):
    sim = small_simulator(build)
    out = {"pid": os.getpid(), "deck": sim.session.deck}

    # parent and forked workers
    levels = [0.8, 0.9]
    out["parent"] = [operating_point(sim, level) for level in levels]
    out["workers"] = sim.map(lambda level: (os.getpid(), operating_point(sim, level)), levels)

    # temperature and supply set on the loaded deck
    out["125 C"] = operating_point(sim, temp=125)
    out["1.62 V"] = operating_point(sim, vdd=1.62)

    # cache on
    sim.cache = cache.Cache(build / "cache")
    out["cached"] = {(temp, vdd): operating_point(sim, temp=temp, vdd=vdd) for temp in (27, 125) for vdd in (1.8, 1.62)}
    out["hits before repeat"] = sim.cache.hits
    out["repeat"] = operating_point(sim, temp=125, vdd=1.8)
    out["hits after repeat"] = sim.cache.hits
    sim.cache = cache.Cache(build / "cache", read=False, write=False)

    # every analysis starts from the deck as loaded (vinv_a at 0.8 V), whatever ran before it
    out["high input"] = operating_point(sim, 1.8)
    out["after an alter"] = {name: float(value[0]) for name, value in sim.run("small op", ["op"], SAVES).items()}

    # error lines and the point limit
    out["unknown command"] = failure(lambda: sim.session.command("frobnicate"))
    sim.run("limit", ["tran 1p 2n"], ["v(inv_y)"], max_points=None)
    points = sim.points
    out["at the limit"] = failure(lambda: sim.run("limit", ["tran 1p 2n"], ["v(inv_y)"], max_points=points))
    out["past the limit"] = failure(lambda: sim.run("limit", ["tran 1p 2n"], ["v(inv_y)"], max_points=points - 1))
    return out


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return run_fresh(small_deck_runs, [tmp_path_factory.mktemp("small")])[0]


def relative(a, b):
    return abs(a - b) / abs(b)


# loads

def test_one_model_load_with_two_workers(inverter_build):
    assert re.search(r"^zinc-pins: model loads: tt 1;", inverter_build.stderr, re.M), inverter_build.stderr[-600:]


# forked workers

def test_worker_operating_point_equals_parent(small):
    pids = [pid for pid, _ in small["workers"]]
    assert len(set(pids)) == 2 and small["pid"] not in pids
    for parent, (_, worker) in zip(small["parent"], small["workers"]):
        assert abs(worker["v(inv_y)"] - parent["v(inv_y)"]) <= 1e-9
    assert abs(small["parent"][0]["v(inv_y)"] - small["parent"][1]["v(inv_y)"]) > 0.01


def test_analysis_starts_from_the_loaded_deck(small):
    assert small["high input"]["v(inv_y)"] < 0.1
    assert small["after an alter"]["v(inv_y)"] == pytest.approx(small["parent"][0]["v(inv_y)"], abs=1e-9)


def test_forked_child_counts_only_its_own_loads():
    # a child forked after this process's loads reports only the ones it made
    before = dict(ngspice.LOADS)

    def load(corner_key):
        ngspice.LOADS[corner_key] = ngspice.LOADS.get(corner_key, 0) + 1
        return corner_key

    try:
        ngspice.LOADS.clear()
        ngspice.LOADS["tt"] = 1
        ngspice.isolated(load, "ss")
        assert ngspice.LOADS == {"tt": 1, "ss": 1}
        ngspice.fork_map(load, ["ff", "ff"], 2)
        assert ngspice.LOADS == {"tt": 1, "ss": 1, "ff": 2}
    finally:
        ngspice.LOADS.clear()
        ngspice.LOADS.update(before)


# temperature and supply

def fresh_operating_point(task):
    build, temp, vdd = task
    return operating_point(small_simulator(build, temp, vdd))


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    hot, low = run_fresh(fresh_operating_point, [(tmp_path_factory.mktemp("hot"), 125, "nom"),
                                                 (tmp_path_factory.mktemp("low"), 27, "1.62")])
    return {"125 C": hot, "1.62 V": low}


@pytest.mark.parametrize("change", ["125 C", "1.62 V"])
def test_setup_equals_fresh_load(small, fresh, change):
    set_on_deck, loaded = small[change]["i(vdrain)"], fresh[change]["i(vdrain)"]
    assert relative(set_on_deck, loaded) <= 1e-6, f"{set_on_deck:.9g} A against {loaded:.9g} A"
    assert relative(small["parent"][0]["i(vdrain)"], loaded) > 0.01


# cache

def test_cache_key_holds_temperature_and_supply(small):
    cached = small["cached"]
    assert small["hits before repeat"] == 0
    for first in cached:
        for second in cached:
            if first < second:
                assert relative(cached[first]["i(vdrain)"], cached[second]["i(vdrain)"]) > 1e-3, (first, second)

    assert small["hits after repeat"] == 1
    assert small["repeat"] == cached[(125, 1.8)]


# errors

def test_unknown_command_names_the_deck(small):
    assert small["unknown command"] is not None
    assert small["unknown command"].startswith(f"{small['deck']}: frobnicate")


def test_point_limit(small):
    assert small["at the limit"] is None
    assert small["past the limit"] is not None and "over the limit" in small["past the limit"]


def load_bad_deck(name):
    text = "* bad deck\nvin a 0 dc 1\nx1 a 0 zp_no_such_cell\n.end"
    return failure(lambda: ngspice.Session().load(name, text, "bad"))


def test_unknown_subcircuit_names_the_deck():
    message = run_fresh(load_bad_deck, ["probe deck"])[0]
    assert message is not None and message.startswith("probe deck: load failed")
    assert "zp_no_such_cell" in message


# shared deck cost

def inverter_bench(index):
    ramp = SLEWS[index] / 0.6
    edges = [(1e-9, 0.0, 1.8), (3e-9, 1.8, 0.0), (6e-9, 0.0, 1.8), (8e-9, 1.8, 0.0)]
    wave = "0 0 " + " ".join(f"{start:.6g} {low:g} {start + ramp:.6g} {high:g}" for start, low, high in edges)
    return (f"xb{index} b{index}_a 0 0 vpwr vpwr b{index}_y zp_inv_1\n"
            f"vb{index}_a b{index}_a 0 pwl({wave})\n"
            f"cb{index}_load b{index}_y 0 {LOADS[index]:.6g}")


def cpu_seconds():
    """This process's CPU time and that of its children, since each analysis runs in a child."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def transient_seconds(task):
    """CPU seconds of one transient over the listed benches, the least of seven runs."""
    build, members = task
    sim = Simulator(corners.parse("tt"), build, jobs=1, use_cache=False)
    sim.add("\n".join(inverter_bench(index) for index in members))
    sim.add(INVERTER)
    sim.load()
    saves = ["time"] + [f"v(b{index}_y)" for index in members]
    spent = []
    for _ in range(7):
        started = cpu_seconds()
        sim.run("inverter transient", ["tran 10p 11n 0 10p"], saves)
        spent.append(cpu_seconds() - started)
    return min(spent)


def test_shared_deck_costs_no_more_than_its_parts(tmp_path):
    tasks = [(tmp_path / "shared", (0, 1, 2))] + [(tmp_path / f"alone{index}", (index,)) for index in range(3)]

    # two at a time, so that on two cores no timed run shares its core
    shared, *alone = run_fresh(transient_seconds, tasks[:2]) + run_fresh(transient_seconds, tasks[2:])
    ratio = shared / sum(alone)
    assert ratio <= 1.5, f"shared {shared:.3f} s, alone {' + '.join(f'{value:.3f}' for value in alone)} s, ratio {ratio:.2f}"


# a stop's pause reported as an iteration limit

MET = "1 : condition met: stop  when v(t0_y) > 1.584"
LIMIT = "doAnalyses: Too many iterations without convergence"
INTERRUPTED = "tran simulation interrupted"


@pytest.mark.parametrize("lines, accepted", [
    ([MET, LIMIT, INTERRUPTED], True),
    ([MET, INTERRUPTED, LIMIT], True),
    ([LIMIT, MET, INTERRUPTED], False),
    ([MET, LIMIT], False),
    ([INTERRUPTED, MET, LIMIT], False),
    ([LIMIT], False),
    (["doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node", MET], False),
])
def test_iteration_limit_counts_only_after_a_met_stop_and_an_interruption(lines, accepted):
    bad = ngspice.Session.errors(None, lines, ngspice.STOPPED)
    assert (not bad) == accepted, bad


def test_iteration_limit_without_a_stop_is_an_error():
    assert ngspice.Session.errors(None, [MET, LIMIT]) != []
