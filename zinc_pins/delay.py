"""NLDM delay and transition tables from batched transients."""

import itertools
from dataclasses import dataclass

import numpy as np

from . import logic, sides
from .simulator import fill, progress
from .summation import hold_lines, port_node

LOAD_COUNT = 9
LIGHTEST = 0.5e-15
LADDER_POINTS, FINE_POINTS = 12, 12
LADDER = np.geomspace(1e-15, 600e-15, LADDER_POINTS)
EXTENSIONS, EXTENSION_POINTS = 8, 2   # a ladder that ends under max_transition goes on, two points at a time
START = 0.2e-9
# A cell with a three-state output starts its ramps later: an enable arc's pull drives the output to the opposite
# rail from PULL_ON to PULL_OFF, after an operating point without it, and lets go before the input moves.
PULL_ON, PULL_OFF, THREE_STATE_START = 0.2e-9, 1.7e-9, 2.2e-9
# While it drives, the pull is strong enough to charge the load and up to PULL_OWN of the cell's own with a time
# constant of PULL_TAU at most.
PULL_OWN, PULL_TAU = 100e-15, 0.1e-9
STILL, LOADED = "0 0 1 0", 1e-15    # a bench's pin source and load as loaded
PULL = 10e3                          # ohm, to the opposite rail beside a three-state output's load
PULL_EDGE = 1e-12                    # the pull's switching time
MOVE = 0.1                           # a disable arc ends at this share of the supply away from its start level
THREE_STATE = ("three_state_enable", "three_state_disable")
ERROR_PCT, ERROR_S = 4.0, 1.6e-12     # inside the sign-off's 5 % or 2 ps between points
# Delay transients run at reltol 1e-3 with a 20 ps step cap. On zp_inv_1, zp_nand2_1 and zp_tgmux2_1 at tt_nom_27
# (4 slews by 3 loads, both edges) that took 8.0 s against 17.1 s at reltol 1e-4 with the step capped at a tenth
# of the ramp, and the largest change of a delay or slew was 1.06 % (0.24 ps), the largest in time 0.53 ps
# (benchmarks/delay_settings.py).
RELTOL, MAX_STEP = 1e-3, 20e-12
# The input ramp is written as RAMP_SEGMENTS collinear pieces. ngspice scales its step error to the node's level,
# so an output that leaves a rail near vdd took 4 steps over a 17 ps ramp and came out 0.37 mV low for good: an RC
# of 1 ns read 0.033 % early at 50 % (benchmarks/ramp_pieces.py). Each corner is a breakpoint, which restarts the
# step small.
RAMP_SEGMENTS = 4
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
    timing_type: str = "combinational"

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side) or None


def arcs(cell):
    """Combinational arcs a side state where the output is driven and follows the pin (an inout pin only where it is
    disabled), then the three-state arcs of each input that enables an output."""
    names = cell.inputs + cell.inouts
    found = []
    for output in cell.outputs:
        function = cell.functions[output]
        for pin in names:
            if pin == output:
                continue
            others = [name for name in names if name not in (pin, output)]
            moving = []
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                levels = [side | {pin: level} for level in (0, 1)]
                sources = [name for name in cell.inouts if name in side or name == pin]
                if any(sides.enabled(cell, name, state) for name in sources for state in levels):
                    continue
                if not all(sides.enabled(cell, output, state) for state in levels):
                    continue
                low, high = (logic.evaluate(function, state) for state in levels)
                if low != high:
                    moving.append((side, high > low))
            rising = {rises for _, rises in moving}
            sense = "non_unate" if len(rising) == 2 else "positive_unate" if True in rising else "negative_unate"
            found += [Arc(cell.name, pin, output, tuple(sorted(side.items())), sense) for side, _ in moving]
        if output not in cell.three_state:
            continue
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                on = [sides.enabled(cell, output, side | {pin: level}) for level in (0, 1)]
                if on[0] == on[1]:
                    continue
                key = tuple(sorted(side.items()))
                found.append(Arc(cell.name, pin, output, key, "positive_unate" if on[1] else "negative_unate",
                                 "three_state_enable"))
                found.append(Arc(cell.name, pin, output, key, "negative_unate" if on[1] else "positive_unate",
                                 "three_state_disable"))
    return found


def bench_key(arc):
    """An arc's bench: its own, or for a three-state arc the one of its pin, output and side state."""
    return (arc.cell, arc.pin, arc.output, arc.side) if arc.timing_type in THREE_STATE else arc


def pull_lines(name, output, rail, wave):
    """A switched pull from the output to a rail node: a conductance of its control source's value (given as a pwl
    wave) over PULL.

    For an enable arc the pull drives the disabled output to the opposite rail for a while after the operating
    point and lets go before the input edge, so a weak driver is not loaded while it enables. A disable arc has it
    throughout.
    """
    target = "0" if rail == "0" else f"v({rail})"
    return [f"v{name}_pulled {name}_pulled 0 dc 0 pwl({wave})",
            f"b{name}_pull {output} 0 i = v({name}_pulled) * (v({output}) - {target}) / {PULL:g}"]


def pull_wave(timing_type, load=0.0):
    """The pull's control for an arc of this timing type at a load (F)."""
    if timing_type == "three_state_enable":
        drive = max(1.0, PULL * (load + PULL_OWN) / PULL_TAU)
        return (f"0 0 {PULL_ON:.6g} 0 {PULL_ON + PULL_EDGE:.6g} {drive:.6g} {PULL_OFF:.6g} {drive:.6g} "
                f"{PULL_OFF + PULL_EDGE:.6g} 0")
    if timing_type == "three_state_disable":
        return "0 1 1 1"
    return "0 0 1 0"


def slew_index(kit_slews):
    """The kit's index (s) with its three widest intervals split, since delay bends most at slow inputs."""
    kit = [float(value) for value in kit_slews]
    middles = halfway(kit)
    widest = sorted(range(len(middles)), key=lambda k: kit[k + 1] - kit[k])[-3:]
    return sorted(kit + [middles[k] for k in widest])


def ramp_of(slew, thresholds):
    return slew / ((thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"]) / 100)


def ramp_wave(begin, ramp, start, finish):
    """A pwl ramp from start to finish (V) over ramp (s) from begin, in RAMP_SEGMENTS pieces."""
    corners = [(begin + ramp * k / RAMP_SEGMENTS, start + (finish - start) * k / RAMP_SEGMENTS)
               for k in range(RAMP_SEGMENTS + 1)]
    return " ".join(f"{time:.9g} {level:.6g}" for time, level in [(0, start)] + corners)


def step_of(ramp):
    return min(max(ramp / 10, 1e-12), 20e-12)


class DelayBench:
    """One bench an arc; a transient drives every bench it measures at one slew and input edge.

    The first bench of each cell also hosts the cell's summation operating points, with a hold element on each
    output.
    """

    def __init__(self, cells, vdd, thresholds, kit_slews):
        self.vdd, self.thresholds, self.kit_slews = vdd, thresholds, list(kit_slews)
        self.cells = {cell.name: cell for cell in cells}
        self.start = THREE_STATE_START if any(cell.three_state for cell in cells) else START
        self.arcs = [arc for cell in cells for arc in arcs(cell)]
        # an enable arc and the disable arc of the same side state share a bench: the same pull and load, the
        # enabling edge measuring one and the other edge the other
        names = {}
        for arc in self.arcs:
            names.setdefault(bench_key(arc), f"t{len(names)}")
        self.benches = {arc: names[bench_key(arc)] for arc in self.arcs}
        # a cell's summation operating points go on its first combinational bench driven from inputs alone, which
        # has no pull and no source on an inout
        self.hosts = {}
        for arc in self.arcs:
            cell = self.cells[arc.cell]
            inout_side = set(dict(arc.side)) & set(cell.inouts)
            if arc.timing_type == "combinational" and arc.pin in cell.inputs and not inout_side:
                self.hosts.setdefault(arc.cell, self.benches[arc])
        missing = [name for name in self.cells if name not in self.hosts]
        if missing:
            raise DelayError(f"{', '.join(missing)}: no combinational arc from an input to host the operating points")

    def lines(self):
        out = []
        for bench, arc in self.first_arcs().items():
            cell = self.cells[arc.cell]
            side = dict(arc.side)
            sources = [f"v{bench}_{pin.lower()} {port_node(bench, pin)} 0 dc {side[pin] * self.vdd:g}"
                       for pin in cell.pins if pin in side]
            sources.append(f"v{bench}_{arc.pin.lower()} {port_node(bench, arc.pin)} 0 dc 0 pwl({STILL})")
            if arc.timing_type in THREE_STATE:
                opposite = "0" if self.driven_level(arc) else "vpwr"
                sources += pull_lines(bench, port_node(bench, arc.output), opposite, pull_wave(None))
            if self.hosts[arc.cell] == bench:
                sources += hold_lines(bench, cell)
            out.append(fill("delay_bench.sp", bench=bench, cell=cell.name, sources="\n".join(sources),
                            output=port_node(bench, arc.output), load=f"{LOADED:g}",
                            nodes=" ".join(port_node(bench, port) for port in cell.ports)).strip())
        return "\n".join(out)

    def first_arcs(self):
        """{bench: its first arc}."""
        out = {}
        for arc, bench in self.benches.items():
            out.setdefault(bench, arc)
        return out

    def driven_level(self, arc):
        """A three-state arc's output level while enabled."""
        cell = self.cells[arc.cell]
        side = dict(arc.side)
        level = next(level for level in (0, 1) if sides.enabled(cell, arc.output, side | {arc.pin: level}))
        return logic.evaluate(cell.functions[arc.output], side | {arc.pin: level})

    def measures(self, arc, input_rises):
        """Whether a transient with this input edge measures the arc: an enable arc on its enabling edge, a disable
        arc on the other, a combinational arc on both."""
        if arc.timing_type == "combinational":
            return True
        enabling_rises = sides.enabled(self.cells[arc.cell], arc.output, dict(arc.side) | {arc.pin: 1})
        return (enabling_rises == input_rises) == (arc.timing_type == "three_state_enable")

    def output_rises(self, arc, input_rises):
        """Whether the output moves up: for an enable arc to its driven level, for a disable arc away from it."""
        if arc.timing_type in THREE_STATE:
            if not self.measures(arc, input_rises):
                raise DelayError(f"{arc.cell} {arc.pin}->{arc.output} {arc.timing_type} when {arc.when}: "
                                 f"not measured on a {'rising' if input_rises else 'falling'} input")
            driven = self.driven_level(arc)
            return bool(driven) if arc.timing_type == "three_state_enable" else not driven
        function = self.cells[arc.cell].functions[arc.output]
        side = dict(arc.side)
        low, high = logic.evaluate(function, side | {arc.pin: 0}), logic.evaluate(function, side | {arc.pin: 1})
        if low == high:
            raise DelayError(f"{arc.cell} {arc.pin}->{arc.output} when {arc.when}: the output does not follow the pin")
        return (high > low) == input_rises

    def arc_levels(self, arc, kind, start=None):
        """The levels the output crosses in order: the three thresholds, or for a disable arc its 10 % move from the
        level it starts at (V)."""
        if arc.timing_type == "three_state_disable":
            if start is None:
                raise DelayError(f"{arc.cell} {arc.pin}->{arc.output} three_state_disable: no start level")
            # to 0.1 mV, so that ngspice lists the stop with the digits given
            return (round(start + MOVE * self.vdd, 4),) if kind == "rise" else (round(start - MOVE * self.vdd, 4),)
        return self.levels(kind)

    def measure(self, arc, time, volts, input_rises, half, label, start=None):
        """{cell_kind: s, kind_transition: s} of one output waveform; a disable arc has its delay alone."""
        rises = self.output_rises(arc, input_rises)
        kind = "rise" if rises else "fall"
        found = edge_times(time, volts, self.arc_levels(arc, kind, start), rises, self.start, label, kind)
        if arc.timing_type == "three_state_disable":
            return {f"cell_{kind}": found[0] - half}
        first, middle, last = found
        return {f"cell_{kind}": middle - half,
                f"{kind}_transition": abs(last - first) / self.thresholds.get("slew_derate", 1.0)}

    def levels(self, kind):
        """The output's thresholds (V) in the order an edge of that kind crosses them."""
        t = self.thresholds
        lower = self.vdd * t[f"slew_lower_threshold_pct_{kind}"] / 100
        upper = self.vdd * t[f"slew_upper_threshold_pct_{kind}"] / 100
        middle = self.vdd * t[f"output_threshold_pct_{kind}"] / 100
        return (lower, middle, upper) if kind == "rise" else (upper, middle, lower)

    def transient(self, sim, slew, input_rises, loads, settle):
        """{(arc, load): {"cell_rise": s, "rise_transition": s} or the fall pair} of one slew and input edge.

        loads is {(output, cell): F}; every arc on those outputs is measured, and the benches of other arcs keep
        their inputs still. The run starts at its operating point and stops at the first accepted point where every
        measured output is past its last threshold.
        """
        ramp = ramp_of(slew, self.thresholds)
        step = step_of(ramp)
        start, finish = (0, self.vdd) if input_rises else (self.vdd, 0)
        wave = ramp_wave(self.start, ramp, start, finish)
        measured = [(arc, loads[(arc.output, arc.cell)]) for arc in self.arcs
                    if (arc.output, arc.cell) in loads and self.measures(arc, input_rises)]
        if not measured:
            raise DelayError("a delay transient with no load")

        # every bench is set, so the run does not depend on what ran before it in the same process
        commands, driven = [], {}
        for bench, first in self.first_arcs().items():
            arc = next((arc for arc, name in self.benches.items() if name == bench and self.measures(arc, input_rises)),
                       None)
            load = loads.get((arc.output, arc.cell)) if arc else None
            commands.append(f"alter @v{bench}_{first.pin.lower()}[pwl] = [ {wave if load else STILL} ]")
            commands.append(f"alter c{bench}_load = {load or LOADED:.6g}")
            if first.timing_type in THREE_STATE:
                pulled = pull_wave(arc.timing_type, load) if load else pull_wave(None)
                commands.append(f"alter @v{bench}_pulled[pwl] = [ {pulled} ]")
            if load:
                driven[bench] = arc
        starts = self.start_levels(sim, commands, [arc for arc, _ in measured], slew, input_rises)
        conditions = []
        for bench, arc in driven.items():
            rises = self.output_rises(arc, input_rises)
            last = self.arc_levels(arc, "rise" if rises else "fall", starts.get(arc))[-1]
            conditions.append(f"when v({port_node(bench, arc.output)}) {'>' if rises else '<'} {last:.9g}")
        commands.append("stop " + " ".join(conditions))
        commands.append(f"tran {step:.6g} {self.start + ramp + settle:.6g} 0 {MAX_STEP:.6g}")
        saves = ["time"] + list(dict.fromkeys(f"v({port_node(self.benches[arc], arc.output)})" for arc, _ in measured))
        edge = "rising" if input_rises else "falling"
        found = sim.run(f"delay transient slew {slew * 1e12:.4g} ps, {edge} input, "
                        f"{', '.join(f'{load * 1e15:.4g} fF' for load in sorted(set(loads.values())))}",
                        commands, saves, complete=True, reltol=RELTOL)
        time = found["time"]
        outputs = {arc: found[f"v({port_node(self.benches[arc], arc.output)})"] for arc, _ in measured}
        half = self.start + ramp / 2
        out = {}
        for arc, load in measured:
            label = f"{arc.cell} {arc.pin}->{arc.output} ({self.benches[arc]}, {load * 1e15:.4g} fF)"
            out[(arc, load)] = self.measure(arc, time, outputs[arc], input_rises, half, label, starts.get(arc))
        self.stopped(time, outputs, input_rises, starts)
        return out

    def start_levels(self, sim, commands, arcs, slew, input_rises):
        """{arc: V} of each disable arc's output at the operating point that its transient starts from.

        A transient of one step gives it, because `op` would take each source's dc value, not its wave's at 0.
        """
        disables = [arc for arc in arcs if arc.timing_type == "three_state_disable"]
        if not disables:
            return {}
        nodes = {arc: f"v({port_node(self.benches[arc], arc.output)})" for arc in disables}
        found = sim.run(f"delay start levels slew {slew * 1e12:.4g} ps, {'rising' if input_rises else 'falling'} input",
                        commands + ["tran 1p 1p 0 1p"], list(dict.fromkeys(nodes.values())), complete=True,
                        reltol=RELTOL)
        return {arc: float(found[node][0]) for arc, node in nodes.items()}

    def stopped(self, time, outputs, input_rises, starts=None):
        """The run must end where the stop first holds: not after it, and not before it."""
        starts = starts or {}
        past = np.ones(len(time), dtype=bool)
        for arc, volts in outputs.items():
            rises = self.output_rises(arc, input_rises)
            last = self.arc_levels(arc, "rise" if rises else "fall", starts.get(arc))[-1]
            past &= (volts > last) if rises else (volts < last)
        if not len(time) or not past[-1]:
            end = time[-1] * 1e9 if len(time) else 0.0
            raise DelayError(f"the transient ended at {end:.4g} ns with an output not past its last threshold")
        if len(time) > 1 and past[-2]:
            raise DelayError(f"the transient ran on past its stop at {time[np.argmax(past)] * 1e9:.4g} ns")


def edge_times(time, volts, levels, rising, begin, label, kind):
    """Times of the last crossing of each level at or after begin, in the order given; a level never crossed raises."""
    found = []
    for level in levels:
        times = crossings(time, volts, level, rising)
        times = times[times >= begin]
        if not len(times):
            end = time[-1] if len(time) else begin
            raise DelayError(f"{label}: the output never makes its {kind} past {level:.4g} V before {end * 1e9:.4g} ns")
        found.append(float(times[-1]))
    if any(later < earlier for earlier, later in zip(found, found[1:])):
        raise DelayError(f"{label}: the {kind} crosses its thresholds out of order at "
                         f"{', '.join(f'{value * 1e9:.5g}' for value in found)} ns")
    return found


def crossings(time, volts, level, rising):
    """Every time the waveform passes level in the given direction, linear between points."""
    over = (volts - level) if rising else (level - volts)
    found = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[found] + (time[found + 1] - time[found]) * over[found] / (over[found] - over[found + 1])


def bilinear(xs, ys, values, x, y):
    i = min(max(np.searchsorted(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(np.searchsorted(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def crossing_loads(arcs, ladder, loads, max_transition):
    """Per output, the two ladder loads around each arc's max_transition crossing, with the transitions there.

    A transition that stays under max_transition to the ladder's top has no bracket, since the output's limit is the
    least crossing; an output with no crossing at all raises.
    """
    found = {}
    for arc in arcs:
        key = (arc.output, arc.cell)
        for kind in ("rise_transition", "fall_transition"):
            if kind not in ladder[(arc, loads[key][0])]:
                continue
            slow = np.array([ladder[(arc, load)][kind] for load in loads[key]])
            if slow[-1] < max_transition:
                continue
            k = int(np.flatnonzero(slow >= max_transition)[0])
            if k == 0:
                raise DelayError(f"{arc.cell} {arc.output}: {kind} passes {max_transition * 1e9:g} ns "
                                 f"at {loads[key][0] * 1e15:g} fF")
            found.setdefault(key, []).append((loads[key][k - 1], loads[key][k], slow[k - 1], slow[k]))
    for key in dict.fromkeys((arc.output, arc.cell) for arc in arcs):
        if key not in found:
            raise DelayError(f"{key[1]} {key[0]}: every transition stays under {max_transition * 1e9:g} ns "
                             f"up to {loads[key][-1] * 1e15:g} fF")
    return found


def stays_under(ladder, arcs, key, load, max_transition):
    """Whether every transition of the output is still under max_transition at the load."""
    return all(ladder[(arc, load)][kind] < max_transition for arc in arcs if (arc.output, arc.cell) == key
               for kind in ("rise_transition", "fall_transition") if kind in ladder[(arc, load)])


def extension(top):
    """The next loads past the top of a ladder, at its own ratio."""
    ratio = LADDER[1] / LADDER[0]
    return [float(top * ratio ** k) for k in range(1, EXTENSION_POINTS + 1)]


def length(slew, position):
    """Sort key of a transient, longest first: time points to the ramp's end at the step limit, then load position."""
    ramp = slew / 0.6
    return (-(START + ramp) / step_of(ramp), -position)


def simulate(sim, bench, run, slews, loads, settle, known=frozenset()):
    """{(slew, arc, load): measures} at the slews of each cell ({cell: [s]}) and the loads of each output.

    Points in known, as (slew, (output, cell), load), are not simulated again.
    """
    plan = {}
    for slew in {slew for values in slews.values() for slew in values}:
        plan[slew] = {key: [load for load in values if (slew, key, load) not in known]
                      for key, values in loads.items() if slew in slews.get(key[1], ())}
    return simulate_plan(sim, bench, run, plan, settle)


def simulate_plan(sim, bench, run, plan, settle):
    """{(slew, arc, load): measures} at the loads of each output at each slew ({slew: {(output, cell): [F]}}).

    One transient a slew, input edge and load position carries every output that has a load at that position.
    """
    tasks = []
    for slew in sorted(plan):
        lists = {key: values for key, values in plan[slew].items() if values}
        for position in range(max((len(values) for values in lists.values()), default=0)):
            part = {key: values[position] for key, values in lists.items() if position < len(values)}
            tasks += [(slew, input_rises, part, position) for input_rises in (True, False)]
    tasks.sort(key=lambda task: length(task[0], task[3]))
    results = {}
    found = run(lambda task: bench.transient(sim, task[0], task[1], task[2], settle), tasks)
    for (slew, _, _, _), measured in zip(tasks, found):
        for (arc, load), value in measured.items():
            results.setdefault((slew, arc, load), {}).update(value)
    return results


def at_slew(results, slew):
    return {(arc, load): value for (at, arc, load), value in results.items() if at == slew}


def characterise(sim, bench, max_transition, map_function=None):
    """{arc: {"slews": [...], "loads": [...], kind: 2-D seconds}}, {(output, cell): max_capacitance in F} and the
    cells whose tables still miss after the last round, {cell: worst miss}, which have no tables.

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
    for _ in range(EXTENSIONS):
        short = [key for key in keys if stays_under(ladder, bench.arcs, key, coarse[key][-1], max_transition)]
        if not short:
            break
        extra = {key: extension(coarse[key][-1]) for key in short}
        progress(f"load ladder of {', '.join(f'{cell} {output}' for output, cell in short)} "
                 f"extended to {max(values[-1] for values in extra.values()) * 1e12:.3g} pF")
        ladder.update(at_slew(simulate(sim, bench, run, slowest, extra, 40e-9), index[-1]))
        for key in short:
            coarse[key] += extra[key]
    brackets = crossing_loads(bench.arcs, ladder, coarse, max_transition)
    fine = {key: [float(value) for value in np.linspace(min(low for low, _, _, _ in found), max(high for _, high, _, _ in found),
                                                        FINE_POINTS)]
            for key, found in brackets.items()}
    ladder = at_slew(simulate(sim, bench, run, slowest, fine, 40e-9), index[-1])
    brackets = crossing_loads(bench.arcs, ladder, fine, max_transition)
    limits = least_loads(brackets, max_transition)

    # tables, checked at the centre of every grid cell and halfway along an axis where they bend
    loads = {key: [float(value) for value in np.geomspace(LIGHTEST, limits[key], LOAD_COUNT)] for key in keys}
    slews = {cell: list(index) for cell in cells}
    results, remaining, missing = {}, list(cells), {}
    for round_ in range(ROUNDS):
        own = {cell: {key: values for key, values in loads.items() if key[1] == cell} for cell in remaining}
        known = {(slew, (arc.output, arc.cell), load) for slew, arc, load in results}
        plan = centre_plan({cell: slews[cell] for cell in remaining},
                           {key: values for cell in remaining for key, values in own[cell].items()}, known)
        progress(f"delay round {round_ + 1} at {sim.corner.name}: {', '.join(remaining)}, "
                 f"{sum(len(values) for part in plan.values() for values in part.values())} points")
        results.update(simulate_plan(sim, bench, run, plan, 8e-9))
        axis = {cell: bent_points(results, slews[cell], own[cell], [arc for arc in bench.arcs if arc.cell == cell])
                for cell in remaining}
        extra = point_plan({point for points in axis.values() for point in points if point not in known})
        if extra:
            progress(f"delay round {round_ + 1} at {sim.corner.name}: "
                     f"{sum(len(values) for part in extra.values() for values in part.values())} points along an axis")
            results.update(simulate_plan(sim, bench, run, extra, 8e-9))
        missed = []
        for cell in remaining:
            arcs = [arc for arc in bench.arcs if arc.cell == cell]
            found = refine(results, slews[cell], own[cell], arcs, axis[cell])
            if not found:
                continue
            missed.append(cell)
            missing[cell] = found
            added = additions(found)
            progress(f"halfway misses of {cell}: " + "; ".join(
                f"{key[0]} {axis_name} {value * (1e9 if axis_name == 'slew' else 1e15):.4g}"
                for key, axis_name, value in added[:12]))
            if round_ == ROUNDS - 1:
                continue
            for key, axis_name, value in added:
                if axis_name == "slew":
                    slews[cell] = sorted(set(slews[cell]) | {value})
                else:
                    loads[key] = sorted(set(loads[key]) | {value})
        remaining = missed
        if not remaining:
            break
    left_out = {cell: worst_miss(missing[cell]) for cell in remaining}
    for cell, found in left_out.items():
        progress(f"{cell} left out at {sim.corner.name}: {found['text']}")

    tables = {}
    for arc in bench.arcs:
        if arc.cell in left_out:
            continue
        key = (arc.output, arc.cell)
        tables[arc] = {"slews": slews[arc.cell], "loads": loads[key]}
        for kind in measured_kinds(results, arc, slews[arc.cell][0], loads[key][0]):
            tables[arc][kind] = [[results[(slew, arc, load)][kind] for load in loads[key]] for slew in slews[arc.cell]]
    return tables, limits, left_out


def centre_plan(slews, loads, known=frozenset()):
    """{slew: {(output, cell): [F]}}: every grid point of each output's table and the centre of every grid cell,
    less the known points."""
    plan = {}
    for key, index in loads.items():
        grid = slews[key[1]]
        for slew_list, load_list in ((grid, index), (halfway(grid), halfway(index))):
            for slew in slew_list:
                wanted = [load for load in load_list if (slew, key, load) not in known]
                plan.setdefault(slew, {})[key] = wanted
    return plan


def least_loads(brackets, max_transition):
    """Per output, the least load at which any arc's transition reaches max_transition, linear within its bracket."""
    return {key: min(float(np.interp(max_transition, [slow_low, slow_high], [low, high]))
                     for low, high, slow_low, slow_high in found)
            for key, found in brackets.items()}


def halfway(values):
    return [float((a + b) / 2) for a, b in zip(values[:-1], values[1:])]


def point_plan(points):
    """{slew: {(output, cell): [F]}} of a set of (slew, (output, cell), load)."""
    plan = {}
    for slew, key, load in sorted(points):
        plan.setdefault(slew, {}).setdefault(key, []).append(load)
    return plan


def bound(value):
    return max(ERROR_PCT / 100 * abs(value), ERROR_S)


def table_of(results, slews, loads, arc, kind):
    return [[results[(slew, arc, load)][kind] for load in loads] for slew in slews]


def bends(axis, values):
    """Per interval of a line of table values, the error that its second differences predict at the halfway point:
    h^2 |f''| / 8, with f'' from the larger of the divided differences around the interval."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    second = [2 * ((values[k + 2] - values[k + 1]) / (axis[k + 2] - axis[k + 1])
                   - (values[k + 1] - values[k]) / (axis[k + 1] - axis[k])) / (axis[k + 2] - axis[k])
              for k in range(len(axis) - 2)]
    out = []
    for k in range(len(axis) - 1):
        around = [abs(second[m]) for m in (k - 1, k) if 0 <= m < len(second)]
        out.append((axis[k + 1] - axis[k]) ** 2 * max(around, default=0.0) / 8)
    return out


def bent_points(results, slews, loads, arcs):
    """(slew, (output, cell), load) halfway along an axis between two grid points, wherever a table's second
    differences predict at least half the bound there."""
    found = set()
    for arc in arcs:
        key = (arc.output, arc.cell)
        index = loads[key]
        for kind in measured_kinds(results, arc, slews[0], index[0]):
            values = np.array(table_of(results, slews, index, arc, kind))
            for j, load in enumerate(index):
                for i, error in enumerate(bends(slews, values[:, j])):
                    if error >= bound((values[i, j] + values[i + 1, j]) / 2) / 2:
                        found.add((halfway(slews[i:i + 2])[0], key, load))
            for i, slew in enumerate(slews):
                for j, error in enumerate(bends(index, values[i, :])):
                    if error >= bound((values[i, j] + values[i, j + 1]) / 2) / 2:
                        found.add((slew, key, halfway(index[j:j + 2])[0]))
    return found


def measured_kinds(results, arc, slew, load):
    """The tables an arc has, read off one of its points: a three-state arc has only its own edge's."""
    return [kind for kind in KINDS if kind in results[(slew, arc, load)]]


def refine(results, slews, loads, arcs, axis=()):
    """Every checked point where an arc's table misses the simulation: at each grid cell's centre, and at the given
    axis points, (slew, (output, cell), load) halfway along one axis. Each names the axis values to add: both halfway
    points of a centre, the one of an axis point."""
    found = []
    for arc in arcs:
        key = (arc.output, arc.cell)
        index = loads[key]
        centres = [(slew, load) for slew in halfway(slews) for load in halfway(index)]
        along = sorted((slew, load) for slew, at, load in axis if at == key)
        for kind in measured_kinds(results, arc, slews[0], index[0]):
            values = table_of(results, slews, index, arc, kind)
            for slew, load in centres + along:
                table = bilinear(slews, index, values, slew, load)
                truth = results[(slew, arc, load)][kind]
                if abs(table - truth) <= bound(truth):
                    continue
                added = [(key, axis_name, value)
                         for axis_name, value, grid in (("slew", slew, slews), ("load", load, index)) if value not in grid]
                found.append({"arc": arc, "kind": kind, "slew": slew, "load": load, "table": table, "truth": truth,
                              "added": added})
    return found


def additions(found):
    """(key, axis, value) of each axis point to add, once, in the order found."""
    return list(dict.fromkeys(added for miss in found for added in miss["added"]))


def worst_miss(found):
    """The miss furthest past its bound, with a line that names it."""
    worst = max(found, key=lambda miss: abs(miss["table"] - miss["truth"]) / bound(miss["truth"]))
    arc = worst["arc"]
    error = worst["table"] - worst["truth"]
    worst["text"] = (f"{arc.pin} to {arc.output}{f' when {arc.when}' if arc.when else ''} {worst['kind']} at "
                     f"{worst['slew'] * 1e9:.4g} ns and {worst['load'] * 1e15:.4g} fF: "
                     f"table {worst['table'] * 1e12:.4g} ps against {worst['truth'] * 1e12:.4g} ps simulated "
                     f"({100 * error / worst['truth']:+.2f} %, "
                     f"{error * 1e12:+.3g} ps) after {ROUNDS} rounds, {len(found)} points past the bound")
    return worst
