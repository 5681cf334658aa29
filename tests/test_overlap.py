import argparse

import numpy as np
import pytest

from zinc_pins import corners
from zinc_pins.devices import TableBench
from zinc_pins.simulator import Simulator

VDD = 1.8


class RampBench:
    """A 1 um nFET and pFET whose gates ramp from 0 to VDD, each through its own source."""

    def lines(self):
        return "\n".join([
            "vramp_n ramp_n 0 dc 0 pwl(0 0 1n 0 3n 1.8 5n 1.8)",
            "vramp_p ramp_p 0 dc 0 pwl(0 0 1n 0 3n 1.8 5n 1.8)",
            "xramp_n 0 ramp_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            "xramp_p vpwr ramp_p vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        ])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    args = argparse.Namespace(build=str(tmp_path_factory.mktemp("overlap")))
    sim = Simulator(corners.parse("tt"), args.build, 2, True)
    tables = TableBench(["nfet_01v8", "pfet_01v8"])
    tables.add_to(sim)
    sim.add(RampBench().lines(), "ramp")
    sim.load()
    measured = tables.measure(sim)
    saves = ["time", "i(vramp_n)", "i(vramp_p)", "@m.xramp_n.msky130_fd_pr__nfet_01v8[qg]",
             "@m.xramp_p.msky130_fd_pr__pfet_01v8[qg]"]
    found = sim.run("gate ramp", ["tran 2p 5n 0 2p"], saves, group="ramp")
    return measured, found


def delivered(found, source):
    time, current = found["time"], -found[source]
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))


def test_tables_hold_the_whole_gate_charge(runs):
    # the gate current of a transient against the table's gate charge change, 0 to VDD
    measured, found = runs
    for device, source, drain in (("nfet_01v8", "i(vramp_n)", 0.0), ("pfet_01v8", "i(vramp_p)", VDD)):
        table = measured[device]
        change = table.charges(1.0, 0.15, VDD, drain, drain)[0] - table.charges(1.0, 0.15, 0.0, drain, drain)[0]
        ramp = delivered(found, source)
        assert ramp > 0
        assert abs(change - ramp) < 0.02 * ramp, (device, change, ramp)


def test_reported_charge_lacks_the_overlap(runs):
    # the model's own qg moves far less than the gate current says, and the wrong way on the pFET
    measured, found = runs
    time = found["time"]
    for name, source, sign in (("@m.xramp_n.msky130_fd_pr__nfet_01v8[qg]", "i(vramp_n)", 1),
                               ("@m.xramp_p.msky130_fd_pr__pfet_01v8[qg]", "i(vramp_p)", -1)):
        reported = np.interp([0.99e-9, 4.9e-9], time, found[name])
        ramp = delivered(found, source)
        assert sign * (reported[1] - reported[0]) > 0
        assert abs(reported[1] - reported[0]) < 0.9 * ramp
