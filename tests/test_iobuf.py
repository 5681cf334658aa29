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
DRIVE_COLUMN = 5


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
    assert summed == pytest.approx(hand, rel=0.005, abs=0), \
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


def plain_deck(enable_load, disable_load, y_load, drive_loads):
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

* A to PAD, OE high, one instance a load
{drive_lines(drive_loads, rising)}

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
{drive_measures(drive_loads)}
.end
"""


def drive_lines(loads, wave):
    lines = []
    for name, load in loads.items():
        lines += [f"x{name} a{name} o{name} p{name} 0 0 vpwr vpwr y{name} zp_iobuf_1",
                  f"va{name} a{name} 0 {wave}",
                  f"vo{name} o{name} 0 dc 1.8",
                  f"cp{name} p{name} 0 {load:.6g}"]
    return "\n".join(lines)


def drive_measures(loads):
    return "\n".join(f".meas tran {name} trig v(a{name}) val=0.9 rise=1 targ v(p{name}) val=0.9 rise=1"
                     for name in loads)


def run_plain(deck, folder, drive_loads):
    return plain_ngspice(deck, folder, ("enable", "disable", "receive", *drive_loads), "iobuf.sp")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    tables, pad = pad_tables()
    enable_index, enable = entry(tables[("OE", "PAD", "three_state_enable")]["cell_rise"], 3)
    disable_index, disable = entry(tables[("OE", "PAD", "three_state_disable")]["cell_fall"], 3)
    y_load, receive = entry(tables[("PAD", "Y", "combinational")]["cell_rise"], 3)
    assert ("A", "PAD", "combinational") in tables, f"{COMMITTED.name} has no A to PAD arc"
    drive_index, drive = entry(tables[("A", "PAD", "combinational")]["cell_rise"], DRIVE_COLUMN)

    # PAD's index is the total net capacitance, so the deck's added load leaves out PAD's own
    drive_loads = {"drive": drive_index - pad, "drive_heavy": drive_index, "drive_light": drive_index - 2 * pad,
                   "drive_bench": ENABLE_LOAD}
    deck = plain_deck(enable_index - pad, disable_index - pad, y_load, drive_loads)
    measured = run_plain(deck, tmp_path_factory.mktemp("iobuf_plain"), drive_loads)
    return {"tables": tables, "measured": measured, "pad": pad, "drive_index": drive_index,
            "expected": {"enable": enable, "disable": disable, "receive": receive, "drive": drive}}


@pytest.mark.parametrize("name", ["enable", "disable", "receive", "drive"])
def test_arc_against_plain_deck(plain, name):
    measured, expected = plain["measured"][name], plain["expected"][name]
    assert abs(measured - expected) <= max(0.02 * expected, 1e-12), \
        f"{name}: deck {measured * 1e12:.3f} ps, table {expected * 1e12:.3f} ps"


def test_pad_shift_moves_the_drive_past_the_tolerance(plain):
    # the drive entry sits where PAD's capacitance counted twice or not at all moves the delay past 2 %
    expected = plain["expected"]["drive"]
    shifted = {name: plain["measured"][name] for name in ("drive_heavy", "drive_light")}
    numbers = f"table {expected * 1e12:.3f} ps at {plain['drive_index'] * 1e15:.2f} fF"
    numbers += f", PAD {plain['pad'] * 1e15:.2f} fF"
    numbers += "".join(f", {name} {value * 1e12:.3f} ps" for name, value in shifted.items())
    assert shifted["drive_heavy"] > 1.02 * expected, numbers
    assert shifted["drive_light"] < 0.98 * expected, numbers


def test_a_to_pad_bench_against_plain_deck(plain, runs):
    # the delay bench of the tree at an added load, where the table test reads the committed library
    found = [values["cell_rise"] for (arc, load), values in runs["enable"]["found"].items()
             if arc.timing_type == "combinational" and arc.pin == "A" and load == ENABLE_LOAD]
    assert len(found) == 1
    measured = plain["measured"]["drive_bench"]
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


def run_sta(folder, script):
    """OpenSTA's log of a script, which must run with no warning or error."""
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "warning" not in log.lower() and "error" not in log.lower(), log
    return log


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
    log = run_sta(tmp_path, "net.tcl")
    total = re.search(r"Total capacitance: (\S+)", log)
    on_path = re.search(r"^\s*(\S+)\s+\S+\s+\S+\s+[v^] u/PAD \(zp_iobuf_1\)", log, re.M)
    assert total and on_path, log
    assert float(total[1]) == pytest.approx(0.5 + pad * 1e12, abs=2e-5)
    assert float(on_path[1]) == pytest.approx(float(total[1]), abs=2e-5)


# A to PAD through OpenSTA at each corner

CORNERS = {
    "tt_nom_27": ("tt", 1.80, 27, "zinc_pins__tt_027C_1v80.lib"),
    "ss_low_125": ("ss", 1.62, 125, "zinc_pins__ss_125C_1v62.lib"),
    "ff_high_n40": ("ff", 1.98, -40, "zinc_pins__ff_n40C_1v98.lib"),
}
STA_LOAD = 0.01e-12
STA_SLEW_ROW = 3

# OE is a constant here, since set_case_analysis on an oe port leaves the enable arc's slew merged into PAD's
TIED_TOP = """module top (a, pad, y);
  input a;
  inout pad;
  output y;
  zp_iobuf_1 u (.A(a), .OE(1'b1), .PAD(pad), .Y(y));
endmodule
"""


def sta_drive(library, slew, folder):
    """{edge: (delay, slew)} of A to PAD in seconds as OpenSTA reports it, OE tied high."""
    (folder / "top.v").write_text(TIED_TOP)
    (folder / "drive.tcl").write_text(f"""read_liberty {library}
read_verilog top.v
link_design top
set_load {STA_LOAD * 1e12:g} [get_ports pad]
set_input_transition {slew * 1e9:.6g} [get_ports a]
report_checks -unconstrained -rise_from [get_ports a] -to [get_ports pad] -fields {{slew}} -digits 5
report_checks -unconstrained -fall_from [get_ports a] -to [get_ports pad] -fields {{slew}} -digits 5
""")
    log = run_sta(folder, "drive.tcl")
    found = re.findall(r"^\s*(\S+)\s+(\S+)\s+\S+\s+([v^]) u/PAD \(zp_iobuf_1\)", log, re.M)
    assert [edge for _, _, edge in found] == ["^", "v"], log
    return {edge: (float(delay) * 1e-9, float(slew) * 1e-9)
            for edge, (slew, delay, _) in zip(("rise", "fall"), found)}


def drive_deck(process, vdd, temp, slew, thresholds, derate):
    """A to PAD on both edges of A with OE high and STA_LOAD on PAD, measured at the library's thresholds."""
    first = 1e-9
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    lines = [f"* zp_iobuf_1 A to PAD at {process} {vdd:g} V {temp:g} C", f".lib {models} {process}",
             f".include {CELLS / 'zp_iobuf_1' / 'zp_iobuf_1.spice'}", f".temp {temp:g}", f"vpwr vpwr 0 dc {vdd:g}"]
    measures = []
    for edge, start, finish in (("rise", 0.0, vdd), ("fall", vdd, 0.0)):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
        ramp = slew * derate / ((upper - lower) / vdd)
        lines += [f"x{edge} a{edge} o{edge} p{edge} 0 0 vpwr vpwr y{edge} zp_iobuf_1",
                  f"va{edge} a{edge} 0 pwl(0 {start:g} {first:.6g} {start:g} {first + ramp:.6g} {finish:g})",
                  f"vo{edge} o{edge} 0 dc {vdd:g}",
                  f"cp{edge} p{edge} 0 {STA_LOAD:.6g}"]
        trigger = thresholds[f"input_threshold_pct_{edge}"] / 100 * vdd
        target = thresholds[f"output_threshold_pct_{edge}"] / 100 * vdd
        first_level, last_level = (lower, upper) if edge == "rise" else (upper, lower)
        measures += [f".meas tran {edge}_delay trig v(a{edge}) val={trigger:.6g} {edge}=1 "
                     f"targ v(p{edge}) val={target:.6g} {edge}=1",
                     f".meas tran {edge}_slew trig v(p{edge}) val={first_level:.6g} {edge}=1 "
                     f"targ v(p{edge}) val={last_level:.6g} {edge}=1"]
    lines += ["", f".tran 1p {first + 6e-9:.6g} 0 1p", *measures, ".end", ""]
    return "\n".join(lines)


@pytest.mark.tools
@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_a_to_pad_against_plain_deck(corner, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    process, vdd, temp, name = CORNERS[corner]
    library = ROOT / "lib" / name
    header = liberty.read_header(library)
    thresholds, derate = dict(header.thresholds), float(header.slew_derate_from_library)
    cells = [group for group in liberty.find_groups(liberty.read_library(library), "cell")
             if group["names"] == [IOBUF.name]]
    assert len(cells) == 1, f"{name} has {len(cells)} cells named {IOBUF.name}"
    pad = next(pin for pin in liberty.find_groups(cells[0], "pin") if pin["names"] == ["PAD"])
    drives = [timing for timing in liberty.find_groups(pad, "timing") if timing["attributes"]["related_pin"] == "A"]
    assert len(drives) == 1, f"{name} has {len(drives)} A to PAD timing groups"
    table = liberty.read_table(next(group for group in drives[0]["groups"] if group["kind"] == "cell_rise"))
    slew = table.index_1[STA_SLEW_ROW] * 1e-9

    sta = sta_drive(library, slew, tmp_path)
    names = [f"{edge}_{figure}" for edge in ("rise", "fall") for figure in ("delay", "slew")]
    measured = plain_ngspice(drive_deck(process, vdd, temp, slew, thresholds, derate), tmp_path, names, "drive.sp")

    lines, wrong = [], False
    for edge in ("rise", "fall"):
        deck = (measured[f"{edge}_delay"], measured[f"{edge}_slew"] / derate)
        for figure, found, expected in zip(("delay", "slew"), sta[edge], deck):
            error = (found - expected) / expected
            wrong |= abs(error) > 0.05
            lines.append(f"{edge} {figure}: OpenSTA {found * 1e12:.2f} ps, deck {expected * 1e12:.2f} ps, "
                         f"{error * 100:+.2f} %")
    assert not wrong, f"{corner} at {slew * 1e12:.2f} ps input slew: " + "; ".join(lines)
