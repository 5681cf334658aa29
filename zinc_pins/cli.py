"""zinc-pins command line."""

import argparse
import os
import sys
import time
from pathlib import Path

from . import corners, kit, liberty, ngspice
from .charge import ConvergenceError, MeasurementError
from .check import CheckError
from .delay import DelayError
from .flow import FlowError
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zinc-pins", description="pin capacitance and NLDM timing of interface cells")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="characterise cells and write Liberty")
    cells.add_argument("folder", help="cells folder, one subfolder a cell")
    cells.add_argument("--corner", default="tt", help="process: ss, tt or ff")
    cells.add_argument("--vdd", default="nom", help="low, nom, high or volts")
    cells.add_argument("--temp", default="27", help="degrees C")
    cells.add_argument("-o", "--output", default="lib", help="Liberty folder")
    common(cells)

    tables = commands.add_parser("tables", help="measure the device tables of every device with a grid into the cache")
    tables.add_argument("--corner", default="tt", help="process: ss, tt or ff")
    tables.add_argument("--vdd", default="nom", help="low, nom, high or volts")
    tables.add_argument("--temp", default="27", help="degrees C")
    common(tables)

    check = commands.add_parser("check", help="check written libraries")
    check.add_argument("folder", help="folder of zinc_pins__*.lib")
    check.add_argument("--against", required=True, choices=["direct"])
    check.add_argument("--cell-folder", default="cells")
    check.add_argument("--report", help="also write the worst-point table to this Markdown file")
    common(check)

    args = parser.parse_args(argv)
    os.environ["ZINC_PINS_BUILD"] = args.build
    started = time.time()
    try:
        kit.kit_root(args.pdk)
        if args.command == "tables":
            from .flow import build_tables
            build_tables(corners.parse(args.corner, args.vdd, args.temp), args)
            status = 0
        elif args.command == "cells":
            from .flow import build_library
            corner = corners.parse(args.corner, args.vdd, args.temp)
            names = args.cells.split(",") if args.cells else None
            build_library(read_cells(args.folder, names), corner, Path(args.output), args)
            status = 0
        else:
            from .check import check_direct
            status = check_direct(Path(args.folder), args)
    except (corners.CornerError, kit.KitError, NetlistError, liberty.LibertyError, CheckError) as error:
        print(f"zinc-pins: error: {error}", file=sys.stderr)
        return 2
    except ngspice.SimulationError as error:
        print(f"zinc-pins: simulation failed: {error}", file=sys.stderr)
        return 3
    except (ConvergenceError, MeasurementError, GeometryError, BiasError, SummationError, DelayError, FlowError) as error:
        print(f"zinc-pins: {type(error).__name__}: {error}", file=sys.stderr)
        return 4
    loads = ", ".join(f"{key} {count}" for key, count in sorted(ngspice.LOADS.items())) or "none"
    progress(f"model loads: {loads}; {time.time() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
