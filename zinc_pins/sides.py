"""Side states, enables and driven outputs of a cell, from its functions."""

import itertools

from .logic import FunctionError, evaluate


def enabled(cell, output, levels):
    """Whether the cell drives the output at these levels; an output with no three_state always is."""
    condition = cell.three_state.get(output)
    return condition is None or not evaluate(condition, levels)


def driven(cell, levels):
    """{output: level} of every output the cell drives at the given source levels (an inout given a level is a
    source, not an output). Functions may name other outputs, which are resolved first."""
    known, out = dict(levels), {}
    pending = [output for output in cell.outputs if output not in levels]
    for _ in range(len(pending)):
        for output in pending:
            if output in out:
                continue
            try:
                if enabled(cell, output, known):
                    out[output] = known[output] = evaluate(cell.functions[output], known)
                else:
                    out[output] = None
            except FunctionError:
                continue
    floating = [output for output, level in out.items() if level is None]
    if floating:
        raise FunctionError(f"{cell.name}: {', '.join(floating)} is neither driven nor given a level")
    missing = [output for output in pending if output not in out]
    if missing:
        raise FunctionError(f"{cell.name}: {', '.join(missing)} cannot be resolved from {sorted(levels)}")
    return out


def pin_sides(cell, pin):
    """Side states of a pin with a capacitance, as {pin: level} of every other source.

    Every other input takes both levels. A bus (an inout or a three-state output) that is disabled before and after
    the pin's edge is a source at either level; one enabled throughout is an output; one whose enable changes with
    the pin is held by its source at its level where enabled, so it does not move. An inout pin is measured only
    where it is disabled.
    """
    others = [name for name in cell.inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if pin in cell.inouts and any(enabled(cell, pin, side | {pin: level}) for level in (0, 1)):
            continue
        choices = [{}]
        for inout in cell.buses:
            if inout == pin:
                continue
            on = [enabled(cell, inout, side | {pin: level}) for level in (0, 1)]
            if all(on):
                continue
            if not any(on):
                choices = [choice | {inout: level} for choice in choices for level in (0, 1)]
                continue
            held = evaluate(cell.functions[inout], side | {pin: on.index(True)})
            choices = [choice | {inout: held} for choice in choices]
        found += [side | choice for choice in choices]
    return found
