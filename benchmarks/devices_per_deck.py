"""The devices command at tt_nom_27 against one plain ngspice batch process per device and measurement."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from zinc_pins import corners, irsim, kit, ngspice
from zinc_pins.simulator import OPTIONS, Simulator, fill

PROCESS, LEVEL, TEMP = "tt", "nom", "27"
KINDS = ("resistance", "gate", "junction")
FAILED = re.compile(r"\berror\b|simulation\(s\) aborted|timestep too small", re.I)

# zinc-pins devices, with every fork of it and of its children marked in a file by one byte
COUNTED = """import os, sys
from zinc_pins import cli
marks, fork = sys.argv.pop(1), os.fork
def counted():
    handle = os.open(marks, os.O_WRONLY | os.O_APPEND | os.O_CREAT)
    os.write(handle, b".")
    os.close(handle)
    return fork()
os.fork = counted
sys.exit(cli.main(sys.argv[1:]))
"""


def clock():
    mine, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = mine.ru_utime + mine.ru_stime + children.ru_utime + children.ru_stime
    return time.perf_counter(), cpu


def elapsed(start):
    wall, cpu = clock()
    return wall - start[0], cpu - start[1]


def ours(build, jobs):
    marks = build.parent / "forks"
    command = [sys.executable, "-c", COUNTED, str(marks), "devices", "--corner", PROCESS, "--vdd", LEVEL,
               "--temp", TEMP, "--jobs", str(jobs), "--build", str(build)]
    start = clock()
    done = subprocess.run(command, capture_output=True, text=True)
    wall, cpu = elapsed(start)
    if done.returncode:
        sys.exit(f"devices_per_deck: zinc-pins {' '.join(command[4:])} gave {done.returncode}: {done.stderr[-800:]}")
    found = re.search(r"model loads: (.*?);", done.stderr)
    if not found:
        sys.exit("devices_per_deck: our run named no model loads")
    loads = sum(int(word) for word in found[1].split()[1::2])
    forks = marks.stat().st_size if marks.exists() else 0
    return wall, cpu, loads, forks


def analyses(build):
    """{kind: [(commands, saves)]} of each analysis our run made, replayed from the cache it wrote."""
    os.environ["ZINC_PINS_BUILD"] = str(build)
    corner = irsim.corner_of(PROCESS, LEVEL, TEMP)
    sim = Simulator(corners.parse(PROCESS, LEVEL, TEMP), build, 1, True, "sky130A", replay=True)
    bench = irsim.FigureBench(list(irsim.DEVICES))
    bench.add_to(sim)
    replay, found = sim.run, {}
    for kind in KINDS:
        def record(name, commands, saves, temp=None, vdd=None, kind=kind, **rest):
            found.setdefault(kind, []).append((sim.setup(temp, vdd) + list(commands), list(saves)))
            return replay(name, commands, saves, temp=temp, vdd=vdd, **rest)
        sim.run = record
        getattr(bench, kind)(sim, corner)
    return found


def owner(text):
    """The device a command or vector belongs to, or None for the shared drives and analyses."""
    names = [name for name in irsim.DEVICES if name in text]
    return max(names, key=len) if names else None


def deck(device, runs, folder):
    """One device's bench and one measurement's analyses. The op runs last, so its gate drive alter reaches no
    transient."""
    benches = "\n".join([fill("irsim_sources.sp").strip(), irsim.device_text(irsim.DEVICES[device])])
    text = fill("corner.sp", title=f"{device} {folder.name}", process=PROCESS, models=kit.model_library(),
                options=OPTIONS, temp=TEMP, vdd=f"{corners.parse(PROCESS, LEVEL, TEMP).vdd:g}", benches=benches)
    lines = [line for line in text.rstrip().split("\n") if line.strip().lower() != ".end"]
    # ngspice ignores OMP_NUM_THREADS and runs two threads unless told, which two pinned processes pay many times over
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    outputs = []
    for index, (commands, saves) in sorted(enumerate(runs), key=lambda pair: pair[1][0][-1].startswith("op")):
        mine = [name for name in saves if owner(name) == device]
        lines.append("destroy all")
        for start in range(0, len(mine), 8):
            lines.append("save " + " ".join(mine[start:start + 8]))
        lines += [command for command in commands if owner(command) in (None, device)]
        output = f"run{index}.txt"
        lines.append(f"wrdata {output} " + " ".join(name for name in mine if name != "time"))
        outputs.append((output, [name for name in mine if name != "time"]))
    lines += ["destroy all", "quit", ".endc", ".end", ""]
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("\n".join(lines))
    return outputs


def batch(folder, outputs, environment):
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "log.txt").write_text(log)
    failures = [line.strip() for line in log.split("\n") if FAILED.search(line)]
    if done.returncode or failures:
        return f"{folder.name}: exit code {done.returncode}; " + "; ".join(failures[:4])
    for output, names in outputs:
        path = folder / output
        if not path.is_file():
            return f"{folder.name}: no {output}"
        data = np.atleast_2d(np.loadtxt(path, skiprows=1))
        if data.shape[0] < 1 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
            return f"{folder.name}: {output} holds {data.shape} values, not finite rows of {len(names) + 1}"
    return None


def per_deck(runs, folder, jobs):
    home = folder / "home"
    home.mkdir(parents=True)
    environment = {key: value for key, value in os.environ.items()
                   if key != "SPICE_USERINIT_DIR" and not key.startswith("ZINC_PINS")}
    environment.update(HOME=str(home), SPICE_USERINIT_DIR=str(home), OMP_NUM_THREADS="1")
    decks = [(folder / f"{device}_{kind}", deck(device, runs[kind], folder / f"{device}_{kind}"))
             for kind in KINDS for device in irsim.DEVICES]
    if any((path / ".spiceinit").exists() for path, _ in decks + [(home, None)]):
        sys.exit("devices_per_deck: a .spiceinit lies where a batch run would read it")
    start = clock()
    with ThreadPoolExecutor(jobs) as pool:
        pending = [pool.submit(batch, path, outputs, environment) for path, outputs in decks]
        for future in pending:
            failure = future.result()
            if failure:
                pool.shutdown(cancel_futures=True)
                sys.exit(f"devices_per_deck: batch run failed, {failure} (see its log.txt)")
    wall, cpu = elapsed(start)
    return wall, cpu, len(decks)


def static_ohms(folder, build):
    """Static resistance of each device from the first point of its batch resistance run, against ours."""
    record = json.loads(Path(build, "devices", f"{irsim.corner_of(PROCESS, LEVEL, TEMP).name}.json").read_text())
    out = {}
    for name, device in irsim.DEVICES.items():
        path = folder / f"{name}_resistance" / "run0.txt"
        header = path.read_text().split("\n", 1)[0].split()
        current = np.loadtxt(path, skiprows=1)[0, header.index(f"i(vst_{name})")]
        out[name] = (record["devices"][name]["static"], device.vdd(LEVEL) / abs(current))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="our workers, and batch processes at a time")
    parser.add_argument("--keep", help="an empty or new folder for our build and the batch decks, kept after the run")
    arguments = parser.parse_args()
    if arguments.keep:
        folder = Path(arguments.keep).resolve()
        if folder.exists() and any(folder.iterdir()):
            sys.exit(f"devices_per_deck: {folder} is not empty")
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="devices_per_deck_"))
    try:
        commit = subprocess.run(["git", "-C", str(Path(__file__).resolve().parent.parent), "describe", "--always",
                                 "--dirty"], capture_output=True, text=True).stdout.strip() or "outside git"
        print(f"devices_per_deck: tt_nom_27, {len(irsim.DEVICES)} devices, --jobs {arguments.jobs}, "
              f"{len(os.sched_getaffinity(0))} cores given of {os.cpu_count()}, {commit}, "
              f"{time.strftime('%Y-%m-%d %H:%M:%S %Z')}, {ngspice.library_path()} for ours, "
              f"{shutil.which('ngspice')} for the batch runs")

        build = folder / "ours"
        our_wall, our_cpu, our_loads, forks = ours(build, arguments.jobs)
        runs = analyses(build)
        batch_wall, batch_cpu, processes = per_deck(runs, folder / "decks", arguments.jobs)

        print("\n| way | processes | model loads | wall (s) | CPU (s) |\n|---|---|---|---|---|")
        print(f"| ours, one deck | 1, {forks} forked | {our_loads} | {our_wall:.1f} | {our_cpu:.1f} |")
        print(f"| one batch process a deck | {processes} | {processes} | {batch_wall:.1f} | {batch_cpu:.1f} |")
        print(f"| per deck / ours | | | {batch_wall / our_wall:.2f} | {batch_cpu / our_cpu:.2f} |")
        analysis_list = ", ".join(f"{kind} {len(runs[kind])}" for kind in KINDS)
        print(f"\nanalyses of our run, replayed from its cache: {analysis_list}")

        ohms = static_ohms(folder / "decks", build)
        worst = max(abs(rerun / measured - 1) for measured, rerun in ohms.values())
        measured, rerun = ohms["nfet_01v8"]
        print(f"static resistance of nfet_01v8: ours {measured:.2f} ohm, batch {rerun:.2f} ohm, and the worst "
              f"difference over the {len(ohms)} devices {100 * worst:.2g} %")
    finally:
        if not arguments.keep:
            shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    sys.exit(main())
