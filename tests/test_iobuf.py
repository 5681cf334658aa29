import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CELLS, ROOT, plain_ngspice, product_members, run_fresh
from zinc_pins import corners, liberty
from zinc_pins.delay import MOVE, PULL, DelayBench
from zinc_pins.checks.bench import DirectBench
from zinc_pins.netlist import read_cell
from zinc_pins.simulator import Simulator
from zinc_pins.summation import OpBench, Summation
from zinc_pins.tables import DeviceTable

IOBUF = read_cell(CELLS / "zp_iobuf_1")
COMMITTED = ROOT / "lib" / "zinc_pins__tt_027C_1v80.lib"
SLEW = 0.122474e-9
ENABLE_LOAD = 0.2e-12


def pad_points(bench):
    bench.members = [member for member in bench.members if member[2].pin == "PAD"]
    return bench


def iobuf_runs(task):
    """One deck a task: PAD's direct benches at ss_low_125, PAD's direct benches and operating points at tt_nom_27,
    or the enable transients at tt_nom_27."""
    kind, build = task
    corner = corners.parse("ss", "low", 125) if kind == "ss" else corners.parse("tt")
    sim = Simulator(corner, build, jobs=2, use_cache=False)

    if kind == "enable":
        thresholds = dict(liberty.kit_header(corner.process, corner.vdd, corner.temp).thresholds)
        bench = DelayBench([IOBUF], corner.vdd, thresholds, [SLEW])
        sim.add(bench.lines())
        sim.add(IOBUF.spice.read_text())
        sim.load()
        waves = []
        run = sim.run

        def recorded(*args, **kwargs):
            found = run(*args, **kwargs)
            waves.append(found)
            return found

        sim.run = recorded
        found = bench.transient(sim, SLEW, True, {("PAD", IOBUF.name): ENABLE_LOAD}, 5e-9)
        starts = {}
        for arc, _ in found:
            node = f"v({bench.benches[arc]}_pad)"
            # the pull has driven PAD and let go, and the input is about to move
            starts[arc] = float(np.interp(bench.start, waves[-1]["time"], waves[-1][node]))
        return {"found": found, "starts": starts, "driven": {arc: bench.driven_level(arc) for arc, _ in found}}

    bench = pad_points(DirectBench([IOBUF], corner.vdd))
    sim.add(bench.lines())
    sim.add(IOBUF.spice.read_text())
    sim.load()
    direct = bench.measure(sim)
    out = {"direct": {point: (result.doublings, result.charge, result.i_start, result.i_end)
                      for point, result in direct.items()}}
    if kind == "tt":
        out["ops"] = OpBench([IOBUF], corner.vdd, product_members(bench)).measure(sim)
    return out


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    kinds = ("ss", "tt", "enable")
    found = run_fresh(iobuf_runs, [(kind, tmp_path_factory.mktemp(f"iobuf_{kind}")) for kind in kinds])
    return dict(zip(kinds, found))


# PAD with the driver off at ss_low_125

def test_every_pad_point_is_run(runs):
    points = runs["ss"]["direct"]
    assert {dict(point.side)["OE"] for point in points} == {0}
    assert {(dict(point.side)["A"], point.edge, point.held) for point in points} == \
        {(a, edge, held) for a in (0, 1) for edge in ("rise", "fall") for held in (False, True)}


def test_pad_settles_in_the_first_window(runs):
    late = [f"{point.label}: {doublings} doublings" for point, (doublings, _, _, _) in runs["ss"]["direct"].items()
            if doublings]
    assert not late, late


def test_pad_leakage_steps_at_the_edge(runs):
    # the driver's drain junctions leak one way with PAD low and the other with PAD high, so one level over the
    # whole window would not settle
    steps = {point.label: abs(i_end - i_start) for point, (_, _, i_start, i_end) in runs["ss"]["direct"].items()}
    assert min(steps.values()) > 1e-10, steps


# PAD against a hand sum at tt_nom_27

@pytest.fixture(scope="module")
def tables(inverter_build):
    return {device: DeviceTable.load(inverter_build.tables / f"{device}.npz")
            for device in ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")}


def pad_rise(points):
    return next(point for point in points if point.pin == "PAD" and point.edge == "rise" and not point.held
                and dict(point.side) == {"A": 0, "OE": 0})


def hand_sum(tables):
    """PAD's charge over its rise with OE low, from rail levels: driver drains, then receiver gates."""
    devices = {device.name: device for device in IOBUF.devices}

    def charge(name, terminal, vg, vd, vs):
        device = devices[name]
        return tables[device.device].charges(device.w, device.l, vg, vd, vs)[terminal]

    driver = (charge("XND", 1, 0, 1.8, 0) + charge("XPD", 1, 1.8, 1.8, 1.8)) \
        - (charge("XND", 1, 0, 0, 0) + charge("XPD", 1, 1.8, 0, 1.8))
    receiver = (charge("XNR1", 0, 1.8, 0, 0) + charge("XPR1", 0, 1.8, 0, 1.8)) \
        - (charge("XNR1", 0, 0, 1.8, 0) + charge("XPR1", 0, 0, 1.8, 1.8))
    return driver, receiver


def test_pad_terminals_are_the_hand_sums(runs):
    on_pad = sorted((device.name, terminal) for device in IOBUF.devices
                    for terminal, node in (("g", device.g), ("d", device.d), ("s", device.s)) if node == "PAD")
    assert on_pad == [("XND", "d"), ("XNR1", "g"), ("XPD", "d"), ("XPR1", "g")]


def test_pad_against_hand_sum(tables, runs):
    ops = runs["tt"]["ops"]
    point = pad_rise(ops)
    summation = Summation(IOBUF, tables, 1.8)
    summed = summation.pin(ops[point], ops[point.fixed()], point)["switching"]
    driver, receiver = hand_sum(tables)
    hand = driver + receiver
    # yb and the predrive sit a few mV off their rails at the operating points
    assert summed == pytest.approx(hand, rel=0.005), \
        f"summed {summed / 1.8 * 1e15:.4f} fF, hand {hand / 1.8 * 1e15:.4f} fF"
    assert driver > 3 * receiver > 0


def test_pad_hand_sum_against_direct(tables, runs):
    driver, receiver = hand_sum(tables)
    direct = runs["tt"]["direct"][pad_rise(runs["tt"]["direct"])][1]
    assert abs(driver + receiver - direct) <= 0.05 * direct, \
        f"hand {(driver + receiver) / 1.8 * 1e15:.4f} fF, direct {direct / 1.8 * 1e15:.4f} fF"


# enable arcs

def test_enable_starts_at_the_opposite_rail(runs):
    enables = {arc: start for arc, start in runs["enable"]["starts"].items()
               if arc.timing_type == "three_state_enable"}
    assert {dict(arc.side)["A"] for arc in enables} == {0, 1}
    for arc, start in enables.items():
        opposite = 0.0 if runs["enable"]["driven"][arc] else 1.8
        assert abs(start - opposite) < 0.01 * 1.8, f"{arc.when}: PAD starts at {start:.4f} V"


def test_enable_delays_have_the_driven_edge(runs):
    for (arc, _), values in runs["enable"]["found"].items():
        if arc.timing_type != "three_state_enable":
            continue
        kind = "rise" if runs["enable"]["driven"][arc] else "fall"
        assert set(values) == {f"cell_{kind}", f"{kind}_transition"}
        assert 0 < values[f"cell_{kind}"] < 2e-9


# OE and PAD arcs against a plain deck

def pad_tables():
    cells = [group for group in liberty.find_groups(liberty.read_library(COMMITTED), "cell")
             if group["names"] == [IOBUF.name]]
    assert len(cells) == 1, f"{COMMITTED.name} has {len(cells)} cells named {IOBUF.name}"
    pins = {pin["names"][0]: pin for pin in liberty.find_groups(cells[0], "pin")}
    out = {}
    for name, pin in pins.items():
        for timing in liberty.find_groups(pin, "timing"):
            key = (timing["attributes"]["related_pin"], name, timing["attributes"].get("timing_type", "combinational"))
            out[key] = {group["kind"]: liberty.read_table(group) for group in timing["groups"]
                        if group["names"] != ["scalar"]}
    return out, float(pins["PAD"]["attributes"]["capacitance"]) * 1e-12


def entry(table, column):
    rows = [k for k, value in enumerate(table.index_1) if abs(value - SLEW * 1e9) < 1e-6]
    assert rows, f"no input slew {SLEW * 1e9} ns in {table.index_1}"
    return table.index_2[column] * 1e-12, table.values[rows[0]][column] * 1e-9


def plain_deck(enable_load, disable_load, y_load):
    ramp = SLEW / 0.6
    first = 2.2e-9
    # the enable pull's drive: 10 kohm over (load + 100 fF) / 0.1 ns
    pull = 1e4 * (enable_load + 100e-15) / 0.1e-9
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    rising = f"pwl(0 0 {first:.6g} 0 {first + ramp:.6g} 1.8)"
    falling = f"pwl(0 1.8 {first:.6g} 1.8 {first + ramp:.6g} 0)"
    return f"""* zp_iobuf_1 OE to PAD and PAD to Y at {SLEW * 1e9:g} ns input slew
.lib {models} tt
.include {CELLS / "zp_iobuf_1" / "zp_iobuf_1.spice"}
.temp 27
vpwr vpwr 0 dc 1.8

* enable with A high, PAD pulled low from 0.2 to 1.7 ns
xen aen oen pen 0 0 vpwr vpwr yen zp_iobuf_1
vaen aen 0 dc 1.8
voen oen 0 {rising}
vpen_pull pen_pull 0 pwl(0 0 0.2n 0 0.201n {pull} 1.7n {pull} 1.701n 0)
bpen_pull pen 0 i = v(pen_pull) * v(pen) / {PULL:g}
cpen pen 0 {enable_load:.6g}

* disable with A high, PAD pulled low, its move taken from its level at the operating point
xdis adis odis pdis 0 0 vpwr vpwr ydis zp_iobuf_1
vadis adis 0 dc 1.8
vodis odis 0 {falling}
rpdis pdis 0 {PULL:g}
vdis_track dis_track 0 pwl(0 1 {first:.6g} 1 {first + 1e-12:.6g} 0)
bdis_track dis_hold 0 i = v(dis_track) * (v(dis_hold) - v(pdis))
cdis_hold dis_hold 0 1e-15
bdis_move dis_move 0 v = v(pdis) - v(dis_hold)
cpdis pdis 0 {disable_load:.6g}

* A to PAD, OE high
xdrv adrv odrv pdrv 0 0 vpwr vpwr ydrv zp_iobuf_1
vadrv adrv 0 {rising}
vodrv odrv 0 dc 1.8
cpdrv pdrv 0 {ENABLE_LOAD:.6g}

* receive, OE low
xrx arx orx prx 0 0 vpwr vpwr yrx zp_iobuf_1
varx arx 0 dc 0
vorx orx 0 dc 0
vprx prx 0 {rising}
cyrx yrx 0 {y_load:.6g}

.tran 1p 12n 0 1p
.meas tran enable trig v(oen) val=0.9 rise=1 targ v(pen) val=0.9 rise=1
.meas tran disable trig v(odis) val=0.9 fall=1 targ v(dis_move) val={-MOVE * 1.8:.6g} fall=1
.meas tran receive trig v(prx) val=0.9 rise=1 targ v(yrx) val=0.9 rise=1
.meas tran drive trig v(adrv) val=0.9 rise=1 targ v(pdrv) val=0.9 rise=1
.end
"""


def run_plain(deck, folder):
    return plain_ngspice(deck, folder, ("enable", "disable", "receive", "drive"), "iobuf.sp")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    tables, pad = pad_tables()
    enable_index, enable = entry(tables[("OE", "PAD", "three_state_enable")]["cell_rise"], 3)
    disable_index, disable = entry(tables[("OE", "PAD", "three_state_disable")]["cell_fall"], 3)
    y_load, receive = entry(tables[("PAD", "Y", "combinational")]["cell_rise"], 3)
    # PAD's index is the total net capacitance, so the deck's added load leaves out PAD's own
    deck = plain_deck(enable_index - pad, disable_index - pad, y_load)
    measured = run_plain(deck, tmp_path_factory.mktemp("iobuf_plain"))
    return {"tables": tables, "measured": measured,
            "expected": {"enable": enable, "disable": disable, "receive": receive}}


@pytest.mark.parametrize("name", ["enable", "disable", "receive"])
def test_arc_against_plain_deck(plain, name):
    measured, expected = plain["measured"][name], plain["expected"][name]
    assert abs(measured - expected) <= max(0.02 * expected, 1e-12), \
        f"{name}: deck {measured * 1e12:.3f} ps, table {expected * 1e12:.3f} ps"


def test_a_to_pad_bench_against_plain_deck(plain, runs):
    # A to PAD is left out of the library, so the bench's own value at the added load stands in for its tables
    found = [values["cell_rise"] for (arc, load), values in runs["enable"]["found"].items()
             if arc.timing_type == "combinational" and arc.pin == "A" and load == ENABLE_LOAD]
    assert len(found) == 1
    measured = plain["measured"]["drive"]
    assert abs(measured - found[0]) <= max(0.02 * found[0], 1e-12), \
        f"deck {measured * 1e12:.3f} ps, bench {found[0] * 1e12:.3f} ps"


def test_disable_is_not_the_enable(plain):
    # a disable read at the enable's threshold or edge would land on the enable's value
    enable = plain["expected"]["enable"]
    assert abs(plain["measured"]["disable"] - enable) > 0.1 * enable


# OpenSTA's load on PAD

TOP = """module top (a, oe, pad, y);
  input a;
  input oe;
  inout pad;
  output y;
  zp_iobuf_1 u (.A(a), .OE(oe), .PAD(pad), .Y(y));
endmodule
"""


@pytest.mark.tools
def test_opensta_adds_pad_to_its_net(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    _, pad = pad_tables()
    (tmp_path / "top.v").write_text(TOP)
    (tmp_path / "net.tcl").write_text(f"""read_liberty {COMMITTED}
read_verilog top.v
link_design top
set_load 0.5 [get_ports pad]
report_net -digits 5 pad
report_checks -unconstrained -from [get_ports oe] -to [get_ports pad] -fields {{cap}} -digits 5
""")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "net.tcl"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "warning" not in log.lower() and "error" not in log.lower(), log
    total = re.search(r"Total capacitance: (\S+)", log)
    on_path = re.search(r"^\s*(\S+)\s+\S+\s+\S+\s+[v^] u/PAD \(zp_iobuf_1\)", log, re.M)
    assert total and on_path, log
    assert float(total[1]) == pytest.approx(0.5 + pad * 1e12, abs=2e-5)
    assert float(on_path[1]) == pytest.approx(float(total[1]), abs=2e-5)
