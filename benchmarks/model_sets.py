"""zp_inv_1 delays at tt, 27 C with the kit's two sky130 model libraries, each in a plain ngspice batch run."""

import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETS = {"combined": "libs.tech/combined/sky130.lib.spice", "ngspice": "libs.tech/ngspice/sky130.lib.spice"}
SLEWS = (0.05e-9, 0.3e-9, 1.5e-9)
LOADS = (2e-15, 10e-15, 50e-15)


def deck(models):
    lines = [f"* zp_inv_1 delays with {models}", f".lib {models} tt",
             f".include {ROOT / 'cells' / 'zp_inv_1' / 'zp_inv_1.spice'}", ".temp 27", "vpwr vpwr 0 dc 1.8"]
    for i, slew in enumerate(SLEWS):
        ramp = slew / 0.6
        for j, load in enumerate(LOADS):
            name = f"{i}{j}"
            lines += [f"va{name} a{name} 0 pwl(0 0 0.2n 0 {0.2e-9 + ramp:.6g} 1.8 6n 1.8 {6e-9 + ramp:.6g} 0)",
                      f"x{name} a{name} 0 0 vpwr vpwr y{name} zp_inv_1", f"c{name} y{name} 0 {load:.6g}",
                      f".meas tran fall{name} trig v(a{name}) val=0.9 rise=1 targ v(y{name}) val=0.9 fall=1",
                      f".meas tran rise{name} trig v(a{name}) val=0.9 fall=1 targ v(y{name}) val=0.9 rise=1"]
    return "\n".join(lines + [".tran 1p 12n 0 1p", ".end", ""])


def run(models, folder):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "inverter.sp").write_text(deck(models))
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    started = time.time()
    done = subprocess.run(["ngspice", "-b", "inverter.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"ngspice failed on {models}: {done.stderr[-500:]}")
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)
             if re.fullmatch(r"(rise|fall)\d\d", name)}
    if len(found) != 2 * len(SLEWS) * len(LOADS):
        sys.exit(f"{models}: {len(found)} measures, expected {2 * len(SLEWS) * len(LOADS)}")
    return found, time.time() - started


def main():
    kit = Path(os.environ["PDK_ROOT"], "sky130A")
    results = {}
    for name, relative in SETS.items():
        with tempfile.TemporaryDirectory() as folder:
            results[name] = run(kit / relative, Path(folder))
    (combined, combined_s), (other, other_s) = results["combined"], results["ngspice"]
    print("| slew (ns) | load (fF) | edge | combined (ps) | ngspice (ps) | difference |")
    print("|---|---|---|---|---|---|")
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            for edge in ("rise", "fall"):
                key = f"{edge}{i}{j}"
                print(f"| {slew * 1e9:g} | {load * 1e15:g} | {edge} | {combined[key] * 1e12:.2f} | {other[key] * 1e12:.2f} | "
                      f"{100 * (other[key] / combined[key] - 1):+.1f} % |")
    print(f"\nwall time per batch run: combined {combined_s:.1f} s, ngspice {other_s:.1f} s")


if __name__ == "__main__":
    main()
