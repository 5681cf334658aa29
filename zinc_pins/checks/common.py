"""Library reading and bounds shared by the checks."""

import math
import re

from .. import corners, liberty
from ..logic import evaluate

BOUND_PCT, BOUND_F = 5.0, 0.05e-15
WRITTEN = ("capacitance", "rise_capacitance", "fall_capacitance", "miller_rise", "miller_fall")
ATTRIBUTE = {"miller_rise": "miller_rise_capacitance", "miller_fall": "miller_fall_capacitance"}
SIDES = ("miller_rise_when", "miller_fall_when")


class CheckError(RuntimeError):
    pass


def bound(reference):
    return max(BOUND_PCT / 100 * abs(reference), BOUND_F)


def miss(value, reference):
    """Error and whether it lies past the bound: 5 % or 0.05 fF, whichever is larger. A value that is not finite misses."""
    error = value - reference
    if not (math.isfinite(value) and math.isfinite(reference)):
        return error, True
    return error, abs(error) > bound(reference)


def worst(rows):
    """The row with the largest error over its bound; ties keep the first, and a figure that is not finite is worst."""
    if not rows:
        raise CheckError("nothing to compare")

    def over(row):
        ratio = abs(row["error"]) / bound(row["direct"])
        return ratio if math.isfinite(ratio) else math.inf

    return max(rows, key=over)


def drives(cell, output, levels):
    """Whether the cell drives the output at these levels: no three_state, or one that is false."""
    condition = cell.three_state.get(output)
    return condition is None or evaluate(condition, levels) == 0


def library_corner(path):
    library = liberty.read_library(path)
    conditions = liberty.find_groups(library, "operating_conditions")
    if not conditions or not conditions[0]["names"]:
        raise CheckError(f"{path}: no operating_conditions")
    name = conditions[0]["names"][0]
    found = re.fullmatch(r"(\w\w)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not found:
        raise CheckError(f"{path}: operating conditions {name} are not like tt_027C_1v80")
    temp = -int(found[3]) if found[2] else int(found[3])
    try:
        corner = corners.parse(found[1], f"{found[4]}.{found[5]}", temp)
    except corners.CornerError as error:
        raise CheckError(f"{path}: operating conditions {name}: {error}") from None
    if liberty.conditions_name(corner.process, corner.vdd, corner.temp) != name:
        raise CheckError(f"{path}: operating conditions {name} are not like tt_027C_1v80")
    return corner, library


def cell_group(library, cell_name):
    found = [group for group in liberty.find_groups(library, "cell") if group["names"] and group["names"][0] == cell_name]
    return found[0] if found else None


def written_pins(library, cell_name, sides=False):
    """{pin: {figure: F}} of the cell's input and inout pins, or None where the library lacks the cell.

    With sides, each pin also gives the side state of each Miller part as written (miller_rise_when and
    miller_fall_when), and a pin without them fails.
    """
    cell = cell_group(library, cell_name)
    if cell is None:
        return None
    out = {}
    for pin in liberty.find_groups(cell, "pin"):
        name, attributes = pin["names"][0], pin["attributes"]
        if "direction" not in attributes:
            raise CheckError(f"{cell_name} {name}: no direction in the library")
        if attributes["direction"] not in ("input", "inout"):
            continue
        values = {}
        for key in WRITTEN:
            attribute = ATTRIBUTE.get(key, key)
            if attribute not in attributes:
                raise CheckError(f"{cell_name} {name}: no {attribute} in the library")
            value = attributes[attribute]
            if not isinstance(value, float) or not math.isfinite(value):
                raise CheckError(f"{cell_name} {name}: {attribute} = {value} is not a number")
            values[key] = value * 1e-12
        for attribute in SIDES if sides else ():
            value = attributes.get(attribute)
            if not isinstance(value, str) or not value.strip():
                raise CheckError(f"{cell_name} {name}: no {attribute} in the library")
            values[attribute] = value
        out[name] = values
    return out
