"""Paths into the sky130A kit under $PDK_ROOT."""

import os
import re
from pathlib import Path

KITS = ("sky130A",)
LIBRARY = "sky130_fd_sc_hd"
CORNER_FILE = re.compile(rf"{LIBRARY}__((tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d))(_ccsnoise)?\.lib")


class KitError(ValueError):
    pass


def kit_root(pdk="sky130A"):
    if pdk not in KITS:
        raise KitError(f"kit {pdk!r} is not supported, only {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, pdk)
    if not path.is_dir():
        raise KitError(f"kit {pdk} not found at {path}")
    return path


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file {path} not found")
    return path


# the cells and the sign-off load combined; the kit's IRSIM parameter files were made with ngspice
MODEL_SETS = ("combined", "ngspice")


def model_library(pdk="sky130A", models="combined"):
    if models not in MODEL_SETS:
        raise KitError(f"model set {models!r} is not one of {', '.join(MODEL_SETS)}")
    return _existing(kit_root(pdk) / "libs.tech" / models / "sky130.lib.spice")


def cell_spice(pdk="sky130A"):
    return _existing(kit_root(pdk) / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice")


def cell_lef(pdk="sky130A"):
    return _existing(kit_root(pdk) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef")


def liberty_files(pdk="sky130A"):
    folder = kit_root(pdk) / "libs.ref" / LIBRARY / "lib"
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise KitError(f"no Liberty files in {folder}")
    found = {}
    for path in files:
        match = CORNER_FILE.fullmatch(path.name)
        if not match:
            raise KitError(f"kit Liberty file {path.name} is not named like {LIBRARY}__tt_025C_1v80.lib")
        # The ccsnoise files repeat a plain corner with noise tables added, so the plain file stands for it.
        if match[7]:
            continue
        found[match[1]] = path
    return found


def corner_values(name):
    """tt_025C_1v80 to ("tt", 1.8, 25.0)."""
    match = re.fullmatch(r"(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not match:
        raise KitError(f"kit corner {name!r} is not like tt_025C_1v80")
    temp = float(match[3]) * (-1 if match[2] else 1)
    return match[1], float(f"{match[4]}.{match[5]}"), temp


def nearest_kit_corner(process, vdd, temp, pdk="sky130A"):
    candidates = []
    for name in liberty_files(pdk):
        kit_process, kit_vdd, kit_temp = corner_values(name)
        if kit_process == process:
            candidates.append((round(abs(kit_vdd - vdd), 9), abs(kit_temp - temp), name))
    if not candidates:
        raise KitError(f"kit {pdk} has no Liberty file for process {process!r}")
    return min(candidates)[2]
