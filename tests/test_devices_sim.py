"""The devices figures against a second simulation of our own."""

import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import run_fresh, zinc_pins
from zinc_pins import grids, irsim, kit, kit_prm, ngspice
from zinc_pins.simulator import OPTIONS

VDD = 1.8
WIDTH, LENGTH = 1.0, 0.15
LOAD = 250e-15
RAMP_START, RAMP = 1e-9, 20e-9
EDGE, RISE = 0.5e-9, 5e-12
STEP, STOP = 10e-12, 25e-9
DEVICES = ("nfet_01v8", "pfet_01v8")
JUNCTION_WIDTHS = (0.42, 1.0, 4.0)
JUNCTION_STEP = 0.01


def fet(name, device, nodes, area, perimeter, width=WIDTH):
    return (f"x{name} {nodes} sky130_fd_pr__{device} w={width:g} l={LENGTH:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def junction_name(device, width):
    return f"junction_{device}_{round(width * 100)}"


def junction_lines():
    # drains on one swept source: 0 to 1.8 V of reverse bias for the nFETs, 1.8 to 0 V for the pFETs
    lines = []
    for device in DEVICES:
        rail = "supply" if grids.ptype(device) else "0"
        for width in JUNCTION_WIDTHS:
            sizes = grids.diffusion(width)
            lines.append(fet(junction_name(device, width), device, f"drain_sweep {rail} {rail} {rail}", sizes["ad"],
                             sizes["pd"], width))
    return lines


def deck():
    sizes = grids.diffusion(WIDTH)
    area, perimeter = sizes["ad"], sizes["pd"]
    ramp = f"pwl(0 0 {RAMP_START:g} 0 {RAMP_START + RAMP:g} {VDD:g})"
    return "\n".join([
        "* second simulations of the devices figures",
        f".lib {kit.model_library()} tt",
        f".option {OPTIONS}",
        ".temp 27",
        "* slow gate ramp",
        f"vgate gate 0 {ramp}",
        fet("gate", "nfet_01v8", "0 gate 0 0", area, perimeter),
        f"vgate_p gate_p 0 {ramp}",
        fet("gate_p", "pfet_01v8", "supply gate_p supply supply", area, perimeter),
        "* drain junctions on the diffusion rule",
        "vdrain_sweep drain_sweep 0 dc 0",
        *junction_lines(),
        "* static, fully on",
        f"vsupply supply 0 dc {VDD:g}",
        f"vstatic_n drain_static 0 dc {VDD:g}",
        fet("static_n", "nfet_01v8", "drain_static supply 0 0", area, perimeter),
        f"vstatic_p source_static 0 dc {VDD:g}",
        fet("static_p", "pfet_01v8", "0 0 source_static supply", area, perimeter),
        "* output fall and rise into the load",
        f"vfall step_fall 0 pwl(0 0 {EDGE:g} 0 {EDGE + RISE:g} {VDD:g})",
        fet("fall", "nfet_01v8", "out_fall step_fall 0 0", area, perimeter),
        f"cfall out_fall 0 {LOAD:g}",
        f"vrise step_rise 0 pwl(0 {VDD:g} {EDGE:g} {VDD:g} {EDGE + RISE:g} 0)",
        fet("rise", "pfet_01v8", "out_rise step_rise supply supply", area, perimeter),
        f"crise out_rise 0 {LOAD:g}",
        f".ic v(out_fall)={VDD:g} v(out_rise)=0",
        ".end",
    ])


def delivered(time, current):
    # into the device, against the source's branch current
    return -float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))


def second_simulation(folder):
    """Charges, static currents and t50 of the deck, one model load."""
    text = deck()
    (folder / "second.sp").write_text(text)
    session = ngspice.Session()
    session.load("second simulation", text, "tt")
    session.command("op")
    static = {"nfet_01v8": session.vector("i(vstatic_n)")[0], "pfet_01v8": session.vector("i(vstatic_p)")[0]}
    session.command("destroy all")
    probes = {(device, width): f"@m.x{junction_name(device, width)}.msky130_fd_pr__{device}[capbd]"
              for device in DEVICES for width in JUNCTION_WIDTHS}
    session.command("save " + " ".join(probes.values()))
    session.command(f"dc vdrain_sweep 0 {VDD + JUNCTION_STEP / 4:g} {JUNCTION_STEP:g}")
    junction = {}
    for member, probe in probes.items():
        farads = session.vector(probe)
        if len(farads) != round(VDD / JUNCTION_STEP) + 1:
            raise RuntimeError(f"{probe}: {len(farads)} points")
        junction[member] = float(np.sum((farads[1:] + farads[:-1]) / 2) * JUNCTION_STEP / VDD)
    session.command("destroy all")
    session.command("save time i(vgate) i(vgate_p)")
    session.command("save v(step_fall) v(out_fall) v(step_rise) v(out_rise)")
    session.command(f"tran {STEP:g} {STOP:g} 0 {STEP:g}")
    half = VDD / 2
    session.command(f"meas tran fall trig v(step_fall) val={half:g} rise=1 targ v(out_fall) val={half:g} fall=1")
    session.command(f"meas tran rise trig v(step_rise) val={half:g} fall=1 targ v(out_rise) val={half:g} rise=1")
    time = session.vector("time")
    return {"gate": {"nfet_01v8": delivered(time, session.vector("i(vgate)")),
                     "pfet_01v8": delivered(time, session.vector("i(vgate_p)"))},
            "junction": junction,
            "static": {device: abs(float(current)) for device, current in static.items()},
            "fall": float(session.vector("fall")[0]), "rise": float(session.vector("rise")[0])}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("devices_sim")


@pytest.fixture(scope="module")
def runs(folder):
    arguments = ["devices", "--corner", "tt", "--vdd", "nom", "--temp", "27", "--devices", ",".join(DEVICES),
                 "--jobs", "2", "--build", str(folder / "build")]
    # the command in both model sets and our deck load their models at once
    with ThreadPoolExecutor(2) as pool:
        commands = [pool.submit(zinc_pins, arguments + ["--models", models], folder)
                    for models in ("combined", "ngspice")]
        second = run_fresh(second_simulation, [folder])[0]
        done = [command.result() for command in commands]
    for finished in done:
        if finished.returncode:
            raise RuntimeError(f"zinc-pins devices exited with {finished.returncode}: {finished.stderr[-2000:]}")
    record = json.loads((folder / "build" / "devices" / "tt_nom_27.json").read_text())
    return record["devices"], second


@pytest.fixture(scope="module")
def ngspice_record(runs, folder):
    return json.loads((folder / "build" / "devices" / "ngspice" / "tt_nom_27.json").read_text())


def off_by(ours, second):
    return 100 * (ours / second - 1)


@pytest.mark.parametrize("device", DEVICES)
def test_gate_step_at_one_size(runs, device):
    # the bench's own charge at 1 by 0.15 um, before the fit
    figures, second = runs
    measured = next(c for w, l, c, _ in figures[device]["gate_points"] if (w, l) == (WIDTH, LENGTH))
    ramp = second["gate"][device] / VDD
    assert abs(off_by(measured, ramp)) < 0.5, (measured, ramp)


@pytest.mark.parametrize("device", DEVICES)
def test_gate_fit_at_one_size(runs, device):
    # the least squares on relative residuals gave pfet_01v8 1.0726 fF here, 2.33 % low
    figures, second = runs
    fitted = figures[device]["capga"] * WIDTH * LENGTH + figures[device]["capgp"] * 2 * WIDTH
    ramp = second["gate"][device] / VDD * 1e12
    assert abs(off_by(fitted, ramp)) < 2, (fitted, ramp)


def gate_cap_at_zero(build):
    import zinc_pins as api
    session = api.open(pdk="sky130A", corner="tt", vdd="nom", temp=27, build=build, jobs=2)
    return {device: session.gate_cap(device, w=WIDTH, l=LENGTH, vds=0.0) for device in DEVICES}


@pytest.mark.parametrize("device", DEVICES)
def test_gate_cap_against_slow_ramp(runs, inverter_build, device):
    figures, second = runs
    tables = run_fresh(gate_cap_at_zero, [str(inverter_build.folder / "build")])[0]
    ramp = second["gate"][device] / VDD
    assert abs(off_by(tables[device], ramp)) < 2, (tables[device], ramp)


@pytest.mark.parametrize("device", DEVICES)
def test_static_resistance(runs, device):
    figures, second = runs
    hand = VDD / second["static"][device]
    assert abs(off_by(figures[device]["static"], hand)) < 0.5, (figures[device]["static"], hand)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("width", JUNCTION_WIDTHS)
def test_drain_junction_on_the_rule(runs, device, width):
    # mean capbd over the swing of a device drawn to the diffusion rule; 0.42 um is a width the fit never saw
    figures, second = runs
    prefix = "capp" if grids.ptype(device) else "cap"
    sizes = grids.diffusion(width)
    solved = figures[device][prefix + "da"] * sizes["ad"] + figures[device][prefix + "dp"] * sizes["pd"]
    swept = second["junction"][(device, width)] * 1e12
    assert abs(off_by(solved, swept)) < 2, (solved, swept)


@pytest.mark.parametrize("device, figure, edge", [("nfet_01v8", "dynamic-low", "fall"),
                                                  ("pfet_01v8", "dynamic-high", "rise")])
def test_dynamic_resistance(runs, device, figure, edge):
    figures, second = runs
    measured = second[edge] / LOAD
    assert abs(off_by(figures[device][figure], measured)) < 1, (figures[device][figure], measured)


def test_ngspice_set_is_loaded(runs, ngspice_record):
    # the two sets give pfet_01v8 dynamic-high 5517 and 5051 ohm at 6ec76ae, against 5211 ohm in the kit's file
    figures, second = runs
    assert ngspice_record["models"] == "ngspice"
    assert ngspice_record["library"] == "libs.tech/ngspice/sky130.lib.spice"
    ours = ngspice_record["devices"]["pfet_01v8"]["dynamic-high"]
    assert abs(off_by(ours, figures["pfet_01v8"]["dynamic-high"])) > 5
    shipped = kit_prm.read(kit_prm.prm_path("tt_nom_27"))["pfet_01v8"]["dynamic-high"][2]
    assert abs(off_by(ours, shipped)) < abs(off_by(figures["pfet_01v8"]["dynamic-high"], shipped))
