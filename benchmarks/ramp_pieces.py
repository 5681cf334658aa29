"""The RC cells of tests/cases/stop_cells through the delay bench: error against the hand values by ramp pieces.

    python3 benchmarks/ramp_pieces.py

Each cell is an ideal gate into 20 kohm and 50 fF beside the bench's 1 fF load, at 10 ps input slew. The error of
the output is taken against its exact waveform at the ramp's end, where it stays for the rest of the run.
"""

import math
import tempfile
from pathlib import Path

import numpy as np

from zinc_pins import delay, liberty
from zinc_pins.corners import parse
from zinc_pins.delay import START, Arc, DelayBench, ramp_of
from zinc_pins.netlist import Cell
from zinc_pins.simulator import Simulator

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests" / "cases" / "stop_cells" / "stop_cells.spice"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
SLEW, LOAD, VDD = 10e-12, 1e-15, 1.8
CASES = (("rc_inv", True, 20e3 * 51e-15), ("rc_inv", False, 20e3 * 51e-15), ("glitch_inv", True, 20e3 * 50e-15))
SETTINGS = (("ramp in one piece, reltol 1e-3", 1, delay.RELTOL), ("ramp in one piece, reltol 1e-4", 1, 1e-4),
            ("ramp in four pieces, reltol 1e-3", 4, delay.RELTOL))


class Capture:
    def __init__(self, sim, reltol):
        self.sim, self.corner, self.reltol, self.found = sim, sim.corner, reltol, None

    def run(self, *arguments, **keywords):
        keywords["reltol"] = self.reltol
        self.found = self.sim.run(*arguments, **keywords)
        return self.found


def hand(kind, tau, ramp):
    amplitude = (tau / ramp) * (math.exp(ramp / tau) - 1)
    return {f"cell_{kind}": tau * math.log(2 * amplitude) - ramp / 2, f"{kind}_transition": tau * math.log(4)}


def main():
    corner = parse("tt")
    thresholds = dict(liberty.kit_header(corner.process, corner.vdd, corner.temp).thresholds)
    cells = [Cell(name, PORTS, [], ["A"], ["Y"], {"Y": "!A"}, 0.0, NETLIST.parent) for name in ("rc_inv", "glitch_inv")]
    ramp = ramp_of(SLEW, thresholds)
    print("| settings | case | delay error | transition error | output at the ramp's end |\n|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as build:
        sim = Simulator(corner, build, jobs=1, use_cache=False)
        bench = DelayBench(cells, VDD, thresholds, [SLEW])
        sim.add(bench.lines())
        sim.add(NETLIST.read_text())
        sim.load()
        for name, pieces, reltol in SETTINGS:
            delay.RAMP_SEGMENTS = pieces
            for cell, input_rises, tau in CASES:
                capture = Capture(sim, reltol)
                found = bench.transient(capture, SLEW, input_rises, {("Y", cell): LOAD}, 8e-9)
                measured = found[(Arc(cell, "A", "Y", (), "negative_unate"), LOAD)]
                kind = "fall" if input_rises else "rise"
                errors = [100 * (measured[figure] / value - 1) for figure, value in hand(kind, tau, ramp).items()]
                time = capture.found["time"]
                volts = next(value for key, value in capture.found.items() if key != "time")
                # the glitch starts at 0.25 ns, after the ramp
                lag = (1 - math.exp(-ramp / tau)) * tau / ramp * VDD
                settled = float(np.interp(START + ramp, time, volts))
                offset = (settled - (lag if input_rises else VDD - lag)) * 1e3
                print(f"| {name} | {cell} {kind} | {errors[0]:+.4f} % | {errors[1]:+.4f} % | "
                      f"{offset:+.3f} mV from exact |")


if __name__ == "__main__":
    main()
