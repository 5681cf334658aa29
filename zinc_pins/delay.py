"""NLDM delay and transition tables from batched transients."""

from dataclasses import dataclass

import numpy as np

from . import logic
from .simulator import fill, progress
from .summation import port_node

LOAD_COUNT = 9
SLOTS = 2 * LOAD_COUNT - 1    # a round's loads and their halfway points
LIGHTEST = 0.5e-15
LADDER_POINTS = 24
LADDER = np.geomspace(1e-15, 600e-15, LADDER_POINTS)
START = 0.2e-9
ERROR_PCT, ERROR_S = 4.0, 1.6e-12     # inside the sign-off's 5 % or 2 ps between points
ROUNDS = 3


class DelayError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple
    sense: str

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side) or None


def arcs(cell):
    found = []
    for output in cell.outputs:
        function = cell.functions[output]
        for pin in cell.inputs:
            sense = logic.sense(function, cell.inputs, pin)
            if sense is None:
                continue
            for side in logic.side_states(cell.inputs, pin):
                low, high = logic.evaluate(function, side | {pin: 0}), logic.evaluate(function, side | {pin: 1})
                if low != high:
                    found.append(Arc(cell.name, pin, output, tuple(sorted(side.items())), sense))
    return found


def slew_index(kit_slews):
    """The kit's index (s) with its three widest intervals split, since delay bends most at slow inputs."""
    kit = [float(value) for value in kit_slews]
    middles = halfway(kit)
    widest = sorted(range(len(middles)), key=lambda k: kit[k + 1] - kit[k])[-3:]
    return sorted(kit + [middles[k] for k in widest])


class DelayBench:
    """Arcs times load slots; every slot of every arc is driven in each transient."""

    def __init__(self, cells, vdd, thresholds, kit_slews):
        self.vdd, self.thresholds, self.kit_slews = vdd, thresholds, list(kit_slews)
        self.cells = {cell.name: cell for cell in cells}
        self.arcs = [arc for cell in cells for arc in arcs(cell)]
        self.members = [(f"t{k}_{slot}", arc, slot) for k, arc in enumerate(self.arcs) for slot in range(SLOTS)]

    def lines(self):
        out = []
        for bench, arc, slot in self.members:
            cell = self.cells[arc.cell]
            sources = [f"v{bench}_{pin.lower()} {port_node(bench, pin)} 0 dc {dict(arc.side)[pin] * self.vdd:g}"
                       for pin in cell.inputs if pin != arc.pin]
            sources.append(f"v{bench}_{arc.pin.lower()} {port_node(bench, arc.pin)} 0 dc 0 pwl(0 0 1 0)")
            out.append(fill("delay_bench.sp", bench=bench, cell=cell.name, sources="\n".join(sources),
                            output=port_node(bench, arc.output),
                            nodes=" ".join(port_node(bench, port) for port in cell.ports)).strip())
        return "\n".join(out)

    def timing(self, slew, settle):
        ramp = slew / ((self.thresholds["slew_upper_threshold_pct_rise"] - self.thresholds["slew_lower_threshold_pct_rise"]) / 100)
        first = START
        second = first + ramp + settle
        return ramp, first, second, second + ramp + settle

    def transient(self, sim, slew, loads, settle):
        """{(arc, load): {"cell_rise": s, ...}} for one input slew; loads is {(output, cell): [F]}.

        A slot with no load of its own is left as loaded, with its input still, so it adds nothing to the time step.
        """
        ramp, first, second, end = self.timing(slew, settle)
        vdd = sim.corner.vdd
        wave = f"0 0 {first:.6g} 0 {first + ramp:.6g} {vdd:.6g} {second:.6g} {vdd:.6g} {second + ramp:.6g} 0"
        commands, measured = [], []
        for bench, arc, slot in self.members:
            values = loads.get((arc.output, arc.cell), [])
            if len(values) > SLOTS:
                raise DelayError(f"{len(values)} loads, more than {SLOTS} slots")
            if slot >= len(values):
                continue
            commands.append(f"alter @v{bench}_{arc.pin.lower()}[pwl] = [ {wave} ]")
            commands.append(f"alter c{bench}_load = {values[slot]:.6g}")
            measured.append((bench, arc, values[slot]))
        if not measured:
            raise DelayError("a delay transient with no load")
        step = min(max(ramp / 10, 1e-12), 20e-12)
        commands.append(f"tran {step:.6g} {end:.6g} 0 {step:.6g}")
        saves = ["time"] + [f"v({port_node(bench, arc.output)})" for bench, arc, load in measured]
        found = sim.run(f"delay transient slew {slew * 1e12:.4g} ps", commands, saves)
        time = found["time"]
        out = {}
        for bench, arc, load in measured:
            volts = found[f"v({port_node(bench, arc.output)})"]
            out[(arc, load)] = self.measure(time, volts, arc, vdd, (first, first + ramp / 2),
                                            (second, second + ramp / 2), end, bench)
        return out

    def measure(self, time, volts, arc, vdd, first, second, end, bench):
        """Input rises at first and falls at second: (ramp start, 50 % time) each. A delay may be negative."""
        t = self.thresholds
        out = {}
        for (begin, at), stop, input_rises in ((first, second[0], True), (second, end, False)):
            output_rises = input_rises == (arc.sense == "positive_unate")
            kind = "rise" if output_rises else "fall"
            window = (time >= begin - 1e-15) & (time <= stop)
            middle = crossing(time[window], volts[window], vdd * t[f"output_threshold_pct_{kind}"] / 100, output_rises)
            lower = crossing(time[window], volts[window], vdd * t[f"slew_lower_threshold_pct_{kind}"] / 100, output_rises)
            upper = crossing(time[window], volts[window], vdd * t[f"slew_upper_threshold_pct_{kind}"] / 100, output_rises)
            if None in (middle, lower, upper):
                raise DelayError(f"{arc.cell} {arc.pin}->{arc.output} ({bench}): the output never makes its {kind} "
                                 f"before {stop * 1e9:.3g} ns")
            out[f"cell_{kind}"] = middle - at
            out[f"{kind}_transition"] = abs(upper - lower) / self.thresholds.get("slew_derate", 1.0)
        return out


def crossing(time, volts, level, rising):
    over = (volts - level) if rising else (level - volts)
    found = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    if not len(found):
        return None
    k = found[0]
    return float(time[k] + (time[k + 1] - time[k]) * over[k] / (over[k] - over[k + 1]))


def bilinear(xs, ys, values, x, y):
    i = min(max(np.searchsorted(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(np.searchsorted(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def crossing_loads(arcs, ladder, loads, max_transition):
    """Per output, the two ladder loads around each arc's max_transition crossing, with the transitions there."""
    found = {}
    for arc in arcs:
        key = (arc.output, arc.cell)
        for kind in ("rise_transition", "fall_transition"):
            slow = np.array([ladder[(arc, load)][kind] for load in loads[key]])
            if slow[-1] < max_transition:
                raise DelayError(f"{arc.cell} {arc.output}: {kind} stays under {max_transition * 1e9:g} ns "
                                 f"up to {loads[key][-1] * 1e15:g} fF")
            k = int(np.flatnonzero(slow >= max_transition)[0])
            if k == 0:
                raise DelayError(f"{arc.cell} {arc.output}: {kind} passes {max_transition * 1e9:g} ns "
                                 f"at {loads[key][0] * 1e15:g} fF")
            found.setdefault(key, []).append((loads[key][k - 1], loads[key][k], slow[k - 1], slow[k]))
    return found


def chunks(loads):
    """The loads of every output split into transients of at most SLOTS each."""
    count = max(-(-len(values) // SLOTS) for values in loads.values())
    return [{key: values[k * SLOTS:(k + 1) * SLOTS] for key, values in loads.items() if values[k * SLOTS:(k + 1) * SLOTS]}
            for k in range(count)]


def points(slew, settle):
    """Time points of a transient at its step limit, with a 20 to 80 % ramp, to start the longest first."""
    ramp = slew / 0.6
    return (START + 2 * (ramp + settle)) / min(max(ramp / 10, 1e-12), 20e-12)


def simulate(sim, bench, run, slews, loads, settle):
    """{(slew, arc, load): measures} at the slews of each cell ({cell: [s]}), longest transients first."""
    tasks = []
    for slew in sorted({slew for values in slews.values() for slew in values}):
        at = {key: values for key, values in loads.items() if slew in slews.get(key[1], ())}
        tasks += [(slew, part) for part in chunks(at)] if at else []
    tasks.sort(key=lambda task: -points(task[0], settle))
    results = {}
    for (slew, part), found in zip(tasks, run(lambda task: bench.transient(sim, task[0], task[1], settle), tasks)):
        for (arc, load), value in found.items():
            results[(slew, arc, load)] = value
    return results


def at_slew(results, slew):
    return {(arc, load): value for (at, arc, load), value in results.items() if at == slew}


def characterise(sim, bench, max_transition, map_function=None):
    """{arc: {"slews": [...], "loads": [...], kind: 2-D seconds}} and {(output, cell): max_capacitance in F}.

    Each cell gains its own slews and loads, so that a cell's tables do not depend on the cells run beside it.
    """
    index = slew_index(bench.kit_slews)
    run = map_function or (lambda function, tasks: [function(task) for task in tasks])
    keys = list(dict.fromkeys((arc.output, arc.cell) for arc in bench.arcs))
    cells = list(dict.fromkeys(arc.cell for arc in bench.arcs))
    slowest = {cell: [index[-1]] for cell in cells}

    # max_capacitance from a coarse load ladder at the slowest input slew, then a fine one across the crossing
    coarse = {key: list(LADDER) for key in keys}
    ladder = at_slew(simulate(sim, bench, run, slowest, coarse, 40e-9), index[-1])
    brackets = crossing_loads(bench.arcs, ladder, coarse, max_transition)
    fine = {key: [float(value) for value in np.linspace(min(low for low, _, _, _ in found), max(high for _, high, _, _ in found),
                                                        LADDER_POINTS)]
            for key, found in brackets.items()}
    ladder = at_slew(simulate(sim, bench, run, slowest, fine, 40e-9), index[-1])
    brackets = crossing_loads(bench.arcs, ladder, fine, max_transition)
    limits = least_loads(brackets, max_transition)

    # tables, checked at every halfway point
    loads = {key: [float(value) for value in np.geomspace(LIGHTEST, limits[key], LOAD_COUNT)] for key in keys}
    slews = {cell: list(index) for cell in cells}
    results, remaining, missing = {}, list(cells), {}
    for round_ in range(ROUNDS):
        grid = {key: sorted(set(values) | set(halfway(values))) for key, values in loads.items() if key[1] in remaining}
        wanted = {cell: sorted(set(slews[cell]) | set(halfway(slews[cell]))) for cell in remaining}
        progress(f"delay round {round_ + 1} at {sim.corner.name}: {', '.join(remaining)}, "
                 f"up to {max(len(values) for values in wanted.values())} slews and {max(len(values) for values in grid.values())} loads")
        found = simulate(sim, bench, run, wanted, grid, 8e-9)
        missed = []
        for cell in remaining:
            arcs = [arc for arc in bench.arcs if arc.cell == cell]
            results.update({key: value for key, value in found.items() if key[1].cell == cell})
            misses = refine(results, slews[cell], {key: values for key, values in loads.items() if key[1] == cell}, arcs)
            if not misses:
                continue
            missed.append(cell)
            missing[cell] = misses
            progress(f"halfway misses of {cell}: " + "; ".join(
                f"{key[0]} {axis} {value * (1e9 if axis == 'slew' else 1e15):.4g}" for key, axis, value in misses[:12]))
            for key, axis, value in misses:
                if axis == "slew":
                    slews[cell] = sorted(set(slews[cell]) | {value})
                else:
                    loads[key] = sorted(set(loads[key]) | {value})
        remaining = missed
        if not remaining:
            break
    else:
        raise DelayError(f"tables of {', '.join(remaining)} still miss between points after {ROUNDS} rounds: "
                         f"{[miss for cell in remaining for miss in missing[cell]][:3]}")

    tables = {}
    for arc in bench.arcs:
        key = (arc.output, arc.cell)
        tables[arc] = {"slews": slews[arc.cell], "loads": loads[key]}
        for kind in KINDS:
            tables[arc][kind] = [[results[(slew, arc, load)][kind] for load in loads[key]] for slew in slews[arc.cell]]
    return tables, limits


def least_loads(brackets, max_transition):
    """Per output, the least load at which any arc's transition reaches max_transition, linear within its bracket."""
    return {key: min(float(np.interp(max_transition, [slow_low, slow_high], [low, high]))
                     for low, high, slow_low, slow_high in found)
            for key, found in brackets.items()}


def halfway(values):
    return [float((a + b) / 2) for a, b in zip(values[:-1], values[1:])]


def misses_at(results, slews, loads, arc, kind, x, y):
    values = [[results[(slew, arc, load)][kind] for load in loads] for slew in slews]
    table = bilinear(slews, loads, values, x, y)
    truth = results[(x, arc, y)][kind]
    return abs(table - truth) > max(ERROR_PCT / 100 * abs(truth), ERROR_S)


def refine(results, slews, loads, arcs):
    """Axis points to add where a halfway point misses the simulation: (key, axis, value)."""
    misses = []
    for arc in arcs:
        key = (arc.output, arc.cell)
        index = loads[key]
        for kind in KINDS:
            for i in range(len(slews) - 1):
                for j in range(len(index) - 1):
                    slew, load = halfway(slews[i:i + 2])[0], halfway(index[j:j + 2])[0]
                    along_slew = misses_at(results, slews, index, arc, kind, slew, index[j]) or \
                        misses_at(results, slews, index, arc, kind, slew, index[j + 1])
                    along_load = misses_at(results, slews, index, arc, kind, slews[i], load) or \
                        misses_at(results, slews, index, arc, kind, slews[i + 1], load)
                    centre = misses_at(results, slews, index, arc, kind, slew, load)
                    if along_slew or (centre and not along_load):
                        misses.append((key, "slew", slew))
                    if along_load or (centre and not along_slew):
                        misses.append((key, "load", load))
    return list(dict.fromkeys(misses))
