"""Delay transients under three sets of simulator settings: wall time and the largest change of any delay or slew.

    python3 benchmarks/delay_settings.py --cells zp_inv_1,zp_nand2_1,zp_tgmux2_1

The reference runs at reltol 1e-4 with the step limit at a tenth of the ramp (held between 1 and 20 ps), as the
cells command did up to commit a0d7b49. The other two run at the settings of zinc_pins.delay, with the input ramp in
one piece (as up to f4f195a) and in RAMP_SEGMENTS pieces.
Both run one after the other, each analysis in a child of its own on one core, from no cache, at tt_nom_27,
and the times are wall times.
"""

import argparse
import tempfile
import time
import types

from zinc_pins import corners, delay, groups, liberty
from zinc_pins.netlist import read_cells

SLEWS = (0.01e-9, 0.1e-9, 0.5e-9, 1.5e-9)
LOADS = (0.5e-15, 20e-15, 100e-15)


def reference_run(sim):
    real = sim.run

    def run(name, commands, saves, **options):
        commands = list(commands)
        tran = commands[-1].split()
        tran[4] = tran[1]
        commands[-1] = " ".join(tran)
        options["reltol"] = None
        return real(name, commands, saves, **options)

    return run


def measure(cells, settings, build):
    corner = corners.parse("tt", "nom", "27")
    kit_file = liberty.nearest_kit_file(corner.process, corner.vdd, corner.temp)
    header = liberty.read_header(kit_file)
    bench = delay.DelayBench(cells, corner.vdd, header.delay_thresholds(), liberty.kit_slew_index(kit_file))
    args = types.SimpleNamespace(build=build, jobs=1, no_cache=True, pdk="sky130A")
    sim = groups.group_deck(cells, [bench.lines()], corner, args, False, "cells")
    if settings == "reference":
        sim.run = reference_run(sim)
    segments = delay.RAMP_SEGMENTS
    if settings != "present":
        delay.RAMP_SEGMENTS = 1
    keys = list(dict.fromkeys((arc.output, arc.cell) for arc in bench.arcs))
    found, started = {}, time.time()
    for slew in SLEWS:
        for load in LOADS:
            for rises in (True, False):
                measured = bench.transient(sim, slew, rises, {key: load for key in keys}, 8e-9)
                for (arc, _), values in measured.items():
                    for kind, value in values.items():
                        found[(slew, load, rises, arc, kind)] = value
    delay.RAMP_SEGMENTS = segments
    return found, time.time() - started


def changes(found, reference):
    """The largest change against the reference in share and in time, as (share, s, key)."""
    shifts = [(abs(found[key] - value) / abs(value), abs(found[key] - value), key) for key, value in reference.items()]
    return max(shifts, key=lambda item: item[0]), max(shifts, key=lambda item: item[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", default="zp_inv_1,zp_nand2_1,zp_tgmux2_1")
    parser.add_argument("--folder", default="cells")
    args = parser.parse_args()
    cells = read_cells(args.folder, args.cells.split(","))
    runs = {}
    with tempfile.TemporaryDirectory() as build:
        for settings in ("reference", "single", "present"):
            runs[settings] = measure(cells, settings, build)
    reference = runs["reference"][0]
    print(f"cells {args.cells}: {len(reference)} delays and slews, {len(SLEWS)} slews by {len(LOADS)} loads, "
          "both edges")
    names = {"reference": "reltol 1e-4, step limit a tenth of the ramp, ramp in one piece",
             "single": f"reltol {delay.RELTOL:g}, step limit {delay.MAX_STEP * 1e12:g} ps, ramp in one piece",
             "present": f"reltol {delay.RELTOL:g}, step limit {delay.MAX_STEP * 1e12:g} ps, "
                        f"ramp in {delay.RAMP_SEGMENTS} pieces"}
    print("| settings | wall s | largest change | largest change in ps |\n|---|---|---|---|")
    for settings, (found, seconds) in runs.items():
        if settings == "reference":
            print(f"| {names[settings]} | {seconds:.1f} | | |")
            continue
        (share, size, key), (other_share, other_size, _) = changes(found, reference)
        slew, load, rises, arc, kind = key
        print(f"| {names[settings]} | {seconds:.1f} | {share * 100:.3f} % ({size * 1e12:.3f} ps), {arc.cell} {arc.pin} "
              f"to {arc.output} {kind} at {slew * 1e12:g} ps, {load * 1e15:g} fF, "
              f"{'rising' if rises else 'falling'} input | {other_size * 1e12:.3f} ps ({other_share * 100:.3f} %) |")

if __name__ == "__main__":
    main()
