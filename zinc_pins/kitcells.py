"""Cells of the kit's standard-cell library, read where the kit keeps them."""

import re
from pathlib import Path

from . import kit, liberty
from .netlist import GROUND, POWER, Cell, NetlistError, parse_spice

# pins, functions and three_state are the same at every corner, so they come from one file
FUNCTION_CORNER = "tt_025C_1v80"


def subcircuit(text, name, where):
    """The .subckt block of one cell, up to its .ends."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"{where}: no subcircuit {name}")
    return match.group(0) + "\n"


def lef_area(text, name, where):
    """Width times height of the cell's MACRO in um2."""
    match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise NetlistError(f"{where}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise NetlistError(f"{where}: MACRO {name} has no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


def pins(text, name, path):
    """Inputs, outputs, functions and three_state of one cell from the kit's Liberty."""
    try:
        group = liberty._cell_group(text, name, path)
    except liberty.LibertyError as error:
        raise NetlistError(str(error)) from None
    inputs, outputs, functions, three_state = [], [], {}, {}
    for pin in liberty.find_groups(group, "pin"):
        pin_name, attributes = pin["names"][0], pin["attributes"]
        direction = attributes.get("direction")
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            outputs.append(pin_name)
            if "function" not in attributes:
                raise NetlistError(f"{path}: {name} output {pin_name} has no function")
            functions[pin_name] = str(attributes["function"])
            if "three_state" in attributes:
                three_state[pin_name] = str(attributes["three_state"])
        else:
            raise NetlistError(f"{path}: {name} pin {pin_name} has direction {direction}, not input or output")
    if not inputs or not outputs:
        raise NetlistError(f"{path}: {name} has no input or no output pin")
    return inputs, outputs, functions, three_state


def read_kit_cells(names, pdk="sky130A"):
    """Cells of the kit by full name: the subcircuit from the kit's SPICE as it lies, the pins and functions from its
    Liberty, the area from its LEF."""
    if not names:
        raise NetlistError("no kit cell named")
    spice_path = kit.cell_spice(pdk)
    spice = spice_path.read_text()
    lef_path = kit.cell_lef(pdk)
    lef = lef_path.read_text()
    lib_path = kit.liberty_files(pdk).get(FUNCTION_CORNER)
    if lib_path is None:
        raise kit.KitError(f"kit {pdk} has no {FUNCTION_CORNER} Liberty file")
    lib = Path(lib_path).read_text()
    cells = []
    for name in dict.fromkeys(names):
        if not name.startswith(kit.LIBRARY + "__"):
            raise NetlistError(f"{name} is not a {kit.LIBRARY} cell")
        text = subcircuit(spice, name, spice_path)
        _, ports, devices, capacitors = parse_spice(text, f"{spice_path.name} {name}", name)
        inputs, outputs, functions, three_state = pins(lib, name, lib_path)
        for port in ports:
            if port not in inputs + outputs + list(POWER + GROUND):
                raise NetlistError(f"{spice_path}: port {port} of {name} is no pin, supply or well")
        for pin in inputs + outputs:
            if pin not in ports:
                raise NetlistError(f"{spice_path}: pin {pin} of {name} is no port of its subcircuit")
        cells.append(Cell(name, ports, devices, inputs, outputs, functions, lef_area(lef, name, lef_path),
                          spice_path.parent, three_state, capacitors=capacitors, deck=name, text=text))
    return cells
