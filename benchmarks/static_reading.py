"""Least Vds/Ids of nfet_05v0_nvt and the supply exponent of nfet_01v8, both model sets against the kit's IRSIM files."""

import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from zinc_pins import corners, grids, kit, kit_prm

SETS = {"combined": "libs.tech/combined/sky130.lib.spice", "ngspice": "libs.tech/ngspice/sky130.lib.spice"}
NVT = ("nfet_05v0_nvt", 1.0, 0.9)
CORE = ("nfet_01v8", 1.0, 0.15)
GATE = 3.3
SWEEP = (0.001, 3.3, 0.001)
LEVELS = ("low", "nom", "high")
SUPPLIES = [round(corners.LEVELS[level] * corners.NOMINAL["1v8"], 6) for level in LEVELS]


def device(name, drain, gate, size):
    model, w, l = size
    sizes = grids.diffusion(w)
    return (f"x{name} {drain} {gate} 0 0 sky130_fd_pr__{model} w={w:g} l={l:g} "
            f"ad={sizes['ad']:g} as={sizes['as']:g} pd={sizes['pd']:g} ps={sizes['ps']:g}")


def deck(models):
    start, stop, step = SWEEP
    supply_step = round(SUPPLIES[1] - SUPPLIES[0], 6)
    return "\n".join([
        f"* least Vds/Ids and static V/Ids with {models}", f".lib {models} tt", ".temp 27",
        f"vgate gn 0 dc {GATE:g}", "vds dn 0 dc 0", "vmeter dn dm dc 0", device("nvt", "dm", "gn", NVT),
        "vdd s 0 dc 0", "vsupply s sm dc 0", device("core", "sm", "s", CORE),
        ".control", f"dc vds {start:g} {stop:g} {step:g}", "wrdata sweep.txt i(vmeter)",
        f"dc vdd {SUPPLIES[0]:g} {SUPPLIES[-1]:g} {supply_step:g}", "wrdata supply.txt i(vsupply)", ".endc", ".end", ""])


def table(folder, name, rows):
    path = folder / name
    if not path.is_file():
        sys.exit(f"{folder.name}: ngspice wrote no {name}")
    data = np.atleast_2d(np.loadtxt(path))
    if data.shape != (rows, 2) or not np.isfinite(data).all() or not (data[:, 1] > 0).all():
        sys.exit(f"{name}: expected {rows} finite points of positive current, got {data.shape[0]}")
    return data[:, 0], data[:, 1]


def run(models):
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "static.sp").write_text(deck(models))
        environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
        done = subprocess.run(["ngspice", "-b", "static.sp"], cwd=folder, env=environment, capture_output=True, text=True)
        if done.returncode:
            sys.exit(f"ngspice failed on {models}: {done.stderr[-500:]}")
        start, stop, step = SWEEP
        drain, current = table(folder, "sweep.txt", round((stop - start) / step) + 1)
        supply, core = table(folder, "supply.txt", len(SUPPLIES))
    if np.abs(supply - SUPPLIES).max() > 1e-9:
        sys.exit(f"{models}: supply sweep gave {supply}, expected {SUPPLIES}")
    ratio = drain / current
    least = ratio.argmin()
    return ratio[least], drain[least], supply / core


def kit_static(corner, size):
    model, w, l = size
    path = kit_prm.prm_path(corner)
    figures = kit_prm.read(path).get(model, {})
    if "static" not in figures:
        sys.exit(f"{path}: no static resistance of {model}")
    kit_w, kit_l, ohms = figures["static"]
    if abs(kit_w - w) > 1e-9 or abs(kit_l - l) > 1e-9:
        sys.exit(f"{path}: {model} static is for w = {kit_w:g}, l = {kit_l:g} um, ours for w = {w:g}, l = {l:g} um")
    return ohms


def exponent(ohms):
    return np.polyfit(np.log(SUPPLIES), np.log(ohms), 1)[0]


def main():
    started = time.time()
    try:
        root = kit.kit_root()
        nvt_kit = kit_static("tt_nom_27", NVT)
        core_kit = [kit_static(f"tt_{level}_27", CORE) for level in LEVELS]
    except kit.KitError as error:
        sys.exit(str(error))
    with ThreadPoolExecutor(len(SETS)) as pool:
        results = dict(zip(SETS, pool.map(run, [root / relative for relative in SETS.values()])))
    combined, other = results["combined"], results["ngspice"]

    # least Vds/Ids
    print(f"nfet_05v0_nvt, w = {NVT[1]:g}, l = {NVT[2]:g} um, tt, 27 C, Vgs = {GATE:g} V, "
          f"Vds from {SWEEP[0] * 1e3:g} mV to {SWEEP[1]:g} V\n")
    print("| figure | combined | ngspice | kit |\n|---|---|---|---|")
    print(f"| least Vds/Ids (ohm) | {combined[0]:.0f} | {other[0]:.0f} | {nvt_kit:.0f} (static, tt_nom_27) |")
    print(f"| Vds at the least (mV) | {combined[1] * 1e3:g} | {other[1] * 1e3:g} | |")

    # supply exponent
    print(f"\nnfet_01v8, w = {CORE[1]:g}, l = {CORE[2]:g} um, tt, 27 C, V/Ids at Vgs = Vds = V\n")
    print("| figure | combined | ngspice | kit |\n|---|---|---|---|")
    for index, (level, volts) in enumerate(zip(LEVELS, SUPPLIES)):
        print(f"| V/Ids at {volts:g} V (ohm) | {combined[2][index]:.0f} | {other[2][index]:.0f} | "
              f"{core_kit[index]:.0f} (static, tt_{level}_27) |")
    print(f"| n of R ~ V^n | {exponent(combined[2]):.2f} | {exponent(other[2]):.2f} | {exponent(core_kit):.2f} |")
    print(f"\nwall time: {time.time() - started:.1f} s")


if __name__ == "__main__":
    main()
