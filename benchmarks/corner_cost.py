"""Cost of one corner of the cells command (and the direct check) by phase, from an empty cache."""

import argparse
import json
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

from zinc_pins import cli, ngspice

try:
    from zinc_pins import models
except ImportError:
    models = None    # code before the cut model file

ROOT = Path(__file__).resolve().parent.parent
PHASES = ("cut", "load", "tables", "operating points", "direct", "delay")
KEYWORDS = (("tables", ("device table", "junction sweep", "overlap ramp", "table ")),
            ("operating points", ("summation op",)),
            ("direct", ("direct op", "direct transient")),
            ("delay", ("delay transient",)))


def phase(name):
    text = (name or "").lower()
    for found, words in KEYWORDS:
        if any(word in text for word in words):
            return found
    raise SystemExit(f"corner_cost: analysis {name!r} belongs to no phase")


def instances(deck):
    """Top-level subcircuit and device instances of a deck, outside every .subckt."""
    count, depth = 0, 0
    for line in deck.split("\n"):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first.startswith(".subckt"):
            depth += 1
        elif first.startswith(".ends"):
            depth -= 1
        elif depth == 0 and first[0] in "xm":
            count += 1
    return count


def instrument(records):
    """Every load and analysis appends one JSON line to records, from whichever process runs it."""
    decks = {}
    load, analysis = ngspice.Session.load, ngspice.Session.analysis

    def write(entry):
        handle = os.open(records, os.O_WRONLY | os.O_APPEND | os.O_CREAT)
        try:
            os.write(handle, (json.dumps(entry) + "\n").encode())
        finally:
            os.close(handle)

    def timed_load(self, name, text, corner_key):
        wall, cpu = time.time(), time.process_time()
        out = load(self, name, text, corner_key)
        decks[name] = instances(text)
        write({"phase": "load", "start": wall, "end": time.time(), "cpu": time.process_time() - cpu,
               "points": 0, "instances": decks[name], "name": name})
        return out

    def timed_analysis(self, commands, saves, name=None, max_points=None):
        wall, cpu = time.time(), time.process_time()
        out = analysis(self, commands, saves, name=name, max_points=max_points)
        write({"phase": phase(name), "start": wall, "end": time.time(), "cpu": time.process_time() - cpu,
               "points": self.points, "instances": decks.get(self.deck, -1), "name": name})
        return out

    def timed_cut(*arguments, cut=models and models.write_cut):
        wall, cpu = time.time(), time.process_time()
        out = cut(*arguments)
        write({"phase": "cut", "start": wall, "end": time.time(), "cpu": time.process_time() - cpu,
               "points": 0, "instances": 0, "name": str(out)})
        return out

    ngspice.Session.load, ngspice.Session.analysis = timed_load, timed_analysis
    if models:
        models.write_cut = timed_cut


def summary(records, wall, keep=None):
    text = Path(records).read_text()
    if keep:
        with open(keep, "a") as out:
            out.write(text)
    rows = [json.loads(line) for line in text.split("\n") if line.strip()]
    lines = ["| phase | wall (s) | CPU (s) | analyses | points | instances per analysis |", "|---|---|---|---|---|---|"]
    for name in PHASES:
        found = [row for row in rows if row["phase"] == name]
        if not found:
            lines.append(f"| {name} | 0 | 0 | 0 | 0 | - |")
            continue
        span = max(row["end"] for row in found) - min(row["start"] for row in found)
        counts = sorted({row["instances"] for row in found})
        lines.append(f"| {name} | {span:.1f} | {sum(row['cpu'] for row in found):.1f} | "
                     f"{len(found)} | {sum(row['points'] for row in found)} | "
                     f"{', '.join(str(count) for count in counts)} |")
    lines.append(f"| whole command | {wall:.1f} | | | | |")
    return "\n".join(lines)


# Each command runs in a forked child that has loaded nothing, as it would from the shell.
def command(arguments, build, cells, output):
    line = ["cells", str(ROOT / "cells"), "--corner", arguments.corner, "--vdd", arguments.vdd, "--temp", arguments.temp,
            "-o", str(output), "--build", str(build), "--jobs", str(arguments.jobs), "--cells", cells]
    started = time.time()
    status = ngspice.isolated(cli.main, line)
    if status:
        raise SystemExit(f"corner_cost: zinc-pins {' '.join(line)} gave {status}")
    return time.time() - started


def tables(arguments, build):
    line = ["tables", "--corner", arguments.corner, "--vdd", arguments.vdd, "--temp", arguments.temp,
            "--build", str(build), "--jobs", str(arguments.jobs)]
    started = time.time()
    status = ngspice.isolated(cli.main, line)
    if status:
        raise SystemExit(f"corner_cost: zinc-pins {' '.join(line)} gave {status}")
    return time.time() - started


def check(arguments, build, cells, output):
    line = ["check", str(output), "--against", "direct", "--cell-folder", str(ROOT / "cells"), "--build", str(build),
            "--jobs", str(arguments.jobs), "--cells", cells]
    started = time.time()
    status = ngspice.isolated(cli.main, line)
    if status:
        raise SystemExit(f"corner_cost: zinc-pins {' '.join(line)} gave {status}")
    return time.time() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="zp_inv_1,zp_nand2_1")
    parser.add_argument("--added", default="", help="a cell for a second cells command on the same cache")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="nom")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-check", action="store_true", help="leave out the direct check")
    parser.add_argument("--tables", action="store_true", help="run the tables command first (its own model load)")
    parser.add_argument("--keep", help="copy the written libraries to this folder")
    parser.add_argument("--records", help="append every analysis record (JSON lines) to this file")
    arguments = parser.parse_args()

    folder = Path(tempfile.mkdtemp(prefix="corner_cost_"))
    instrument_file = folder / "records.jsonl"
    instrument(str(instrument_file))
    try:
        cores = len(os.sched_getaffinity(0))
        print(f"corner_cost: {arguments.cells} at {arguments.corner} {arguments.vdd} {arguments.temp}, "
              f"--jobs {arguments.jobs}, {cores} cores, ngspice from {ngspice.library_path()}, empty cache in {folder}")
        if arguments.tables:
            instrument_file.write_text("")
            wall = tables(arguments, folder / "build")
            print("\ntables command\n")
            print(summary(instrument_file, wall, arguments.records))
        instrument_file.write_text("")
        wall = command(arguments, folder / "build", arguments.cells, folder / "lib")
        print(f"\ncells command ({arguments.cells})\n")
        print(summary(instrument_file, wall, arguments.records))
        if arguments.added:
            instrument_file.write_text("")
            more = f"{arguments.cells},{arguments.added}"
            wall = command(arguments, folder / "build", more, folder / "lib")
            print(f"\nsecond cells command, {arguments.added} added, same cache\n")
            print(summary(instrument_file, wall, arguments.records))
        if not arguments.no_check:
            instrument_file.write_text("")
            wall = check(arguments, folder / "build", arguments.cells, folder / "lib")
            print(f"\ndirect check ({arguments.cells}), after the cells command\n")
            print(summary(instrument_file, wall, arguments.records))
        loads = ", ".join(f"{key} {count}" for key, count in sorted(ngspice.LOADS.items()))
        print(f"\nmodel loads over the run: {loads}")
        if arguments.keep:
            shutil.copytree(folder / "lib", arguments.keep, dirs_exist_ok=True)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    sys.exit(main())
