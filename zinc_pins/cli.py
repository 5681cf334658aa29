"""zinc-pins command line."""

import argparse
import os
import sys
import time
from pathlib import Path

from . import corners, kit, liberty, ngspice
from .charge import ConvergenceError, MeasurementError
from .checks.common import CheckError
from .delay import DelayError
from .flow import FlowError
from .groups import GroupError
from .irsim import DeviceError
from .summation import SummationError
from .tables import BiasError, GeometryError
from .netlist import NetlistError, read_cells
from .simulator import progress


def common(parser):
    parser.add_argument("--cells", help="comma-separated cell names (default: every cell)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="forked workers (default: cores)")
    parser.add_argument("--build", default="build", help="build folder (cache, runs, tables)")
    parser.add_argument("--no-cache", action="store_true", help="simulate afresh and write no cache")
    parser.add_argument("--pdk", default="sky130A")


def corner_options(parser):
    parser.add_argument("--corner", help="process: ss, tt or ff (default tt)")
    parser.add_argument("--vdd", help="low, nom, high or volts (default nom)")
    parser.add_argument("--temp", help="degrees C (default 27)")
    parser.add_argument("--corners", help="comma-separated corner names such as tt_nom_27,ss_low_125, in turn")


def chosen_corners(args):
    if args.corners:
        if any(value is not None for value in (args.corner, args.vdd, args.temp)):
            raise corners.CornerError("--corners takes no --corner, --vdd or --temp")
        names = [name for name in args.corners.split(",") if name]
        if not names:
            raise corners.CornerError("--corners names no corner")
        return [corners.from_name(name) for name in dict.fromkeys(names)]
    return [corners.parse(args.corner or "tt", args.vdd or "nom", args.temp or "27")]


def each_corner(function, chosen, *arguments):
    """function(corner, ...) at each corner; with several, each loads its models in a child of its own."""
    if len(chosen) == 1:
        function(chosen[0], *arguments)
        return
    for corner in chosen:
        ngspice.isolated(run_at, function, corner, arguments, label=corner.name)


def run_at(function, corner, arguments):
    function(corner, *arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zinc-pins", description="pin capacitance and NLDM timing of interface cells")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="characterise cells and write Liberty")
    cells.add_argument("folder", nargs="?", help="cells folder, one subfolder a cell")
    cells.add_argument("--kit-cells", help="comma-separated cells of the kit's library, read from the kit in place "
                                          "of a folder")
    corner_options(cells)
    cells.add_argument("-o", "--output", default="lib", help="Liberty folder")
    common(cells)

    tables = commands.add_parser("tables", help="measure the device tables of every device with a grid into the cache")
    corner_options(tables)
    common(tables)

    devices = commands.add_parser("devices", help="IRSIM figures of each device at one corner or all 27")
    devices.add_argument("--corner", default="tt", help="process: ss, tt or ff")
    devices.add_argument("--vdd", default="nom", help="low, nom or high of each class, or the 1.8 V class's volts")
    devices.add_argument("--temp", default="27", help="degrees C")
    devices.add_argument("--all-corners", action="store_true", help="ss, tt, ff; low, nom, high; -40, 27, 125")
    devices.add_argument("--devices", help="comma-separated devices (default: all eight)")
    devices.add_argument("--figures", action="store_true", help="print the sign-off figures as name = number")
    devices.add_argument("--models", default="combined",
                         help="model sets, comma-separated: combined (default), ngspice (the kit's parameter files')")
    devices.add_argument("--report", help="also write the comparison with the kit's parameter files here")
    common(devices)

    check = commands.add_parser("check", help="check written libraries")
    check.add_argument("folder", help="a library, or a folder of zinc_pins__*.lib and kit_cells__*.lib")
    check.add_argument("--against", required=True, choices=["direct", "kit"])
    check.add_argument("--cell-folder", default="cells")
    check.add_argument("--report", help="also write the worst-point table to this Markdown file")
    common(check)

    stand_in = commands.add_parser("arcs-bench", help="the sign-off's stand-in bench: a cell's arcs against ngspice, "
                                                      "at the corner the sign-off names")
    stand_in.add_argument("cell")
    stand_in.add_argument("--lib-folder", default="build/lib")
    stand_in.add_argument("--cell-folder", default="cells")
    common(stand_in)

    args = parser.parse_args(argv)
    os.environ["ZINC_PINS_BUILD"] = args.build
    started = time.time()
    try:
        kit.kit_root(args.pdk)
        if args.command == "devices":
            status = devices_command(args)
        elif args.command == "tables":
            from .flow import build_tables
            each_corner(build_tables, chosen_corners(args), args)
            status = 0
        elif args.command == "cells":
            from .flow import build_library
            chosen = chosen_corners(args)
            each_corner(build_library, chosen, cells_to_build(args), Path(args.output), args)
            status = 0
        elif args.command == "arcs-bench":
            from .checks.standin import main as stand_in_main
            status = stand_in_main(args.cell, args.lib_folder, args.cell_folder)
        elif args.against == "kit":
            from .checks.kit import check_kit
            status = check_kit(Path(args.folder), args)
        else:
            from .checks.direct import check_direct
            status = check_direct(Path(args.folder), args)
    except (DeviceError, corners.CornerError, kit.KitError, NetlistError, liberty.LibertyError, CheckError) as error:
        print(f"zinc-pins: error: {error}", file=sys.stderr)
        return 2
    except ngspice.SimulationError as error:
        print(f"zinc-pins: simulation failed: {error}", file=sys.stderr)
        return 3
    except (ConvergenceError, MeasurementError, GeometryError, BiasError, SummationError, DelayError, FlowError,
            GroupError) as error:
        print(f"zinc-pins: {type(error).__name__}: {error}", file=sys.stderr)
        return 4
    loads = ", ".join(f"{key} {count}" for key, count in sorted(ngspice.LOADS.items())) or "none"
    progress(f"model loads: {loads}; {time.time() - started:.0f} s")
    return status


def cells_to_build(args):
    if bool(args.folder) == bool(args.kit_cells):
        raise NetlistError("name a cells folder or --kit-cells, not both or neither")
    if args.kit_cells:
        from .kitcells import read_kit_cells
        if args.cells:
            raise NetlistError("--kit-cells names its cells, so it takes no --cells")
        return read_kit_cells([name for name in args.kit_cells.split(",") if name], args.pdk)
    return read_cells(args.folder, args.cells.split(",") if args.cells else None)


def devices_command(args):
    from . import irsim, kit_prm
    names = irsim.chosen(args.devices.split(",") if args.devices else None)
    sets = list(dict.fromkeys(args.models.split(",")))
    for model_set in sets:
        kit.model_library(args.pdk, model_set)
    if args.figures and len(sets) > 1:
        raise irsim.DeviceError("--figures prints the sign-off figures of one model set")
    if args.all_corners:
        wanted = irsim.all_corners()
    else:
        wanted = [irsim.corner_of(args.corner, args.vdd, args.temp)]
    every, runs, recorded = {}, {}, {}
    for model_set in sets:
        started, run = time.time(), report_run(args, model_set)
        records = recorded[model_set] = irsim.run(wanted, names, args, model_set)
        rows = {name: kit_prm.compare(record, args.pdk) for name, record in records.items()}
        for name, record in records.items():
            if args.figures:
                print("\n".join(irsim.signoff_figures(record, rows[name])))
            else:
                print(irsim.table(record, rows[name]))
        every[model_set] = [row for group in rows.values() for row in group]
        folder = irsim.record_folder(args.build, model_set) / "kit"
        for path in kit_prm.histograms(every[model_set], folder):
            progress(f"wrote {path}")
        runs[model_set] = f"{run}, {time.time() - started:.0f} s"
    if args.report:
        text = kit_prm.report(every, [corner.name for corner in wanted], runs)
        Path(args.report).write_text(text + "\n".join(irsim.cox_summary(recorded) + irsim.fit_summary(recorded)) + "\n")
        progress(f"wrote {args.report}")
    return 0


def report_run(args, model_set):
    from .cache import commit
    where = "--all-corners" if args.all_corners else f"--corner {args.corner} --vdd {args.vdd} --temp {args.temp}"
    return (f"`zinc-pins devices {where} --models {model_set}` at {commit()}, {args.jobs} jobs on "
            f"{len(os.sched_getaffinity(0))} cores")


if __name__ == "__main__":
    sys.exit(main())
