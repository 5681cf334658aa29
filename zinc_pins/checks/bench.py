"""Direct charge benches: every pin, edge and side state of the netlist in one shared transient."""

import itertools
from dataclasses import dataclass

from .. import charge
from ..logic import FunctionError, evaluate
from ..netlist import GROUND, POWER
from ..simulator import fill, progress
from .common import drives

EDGES = {"rise": (0, 1), "fall": (1, 0)}
RAMP = 100e-12
OPPOSITE = 100e-12      # start of the opposite edge
GAP = 3e-9              # opposite edge to measured edge, long enough for the pad predrive to settle
WINDOW = 1e-9
MAX_STEP = 10e-12
RAMP_STEPS = 32         # operating points along the measured edge


class PointError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    pin: str
    edge: str
    side: tuple         # ((pin, level), ...) sorted by pin
    held: bool

    @property
    def side_text(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side) or "1"

    @property
    def label(self):
        return f"{self.cell} {self.pin} {self.edge} when {self.side_text} {'held' if self.held else 'free'}"

    @property
    def key(self):
        return (self.cell, self.pin, self.edge, self.side)

    def before(self):
        """Source levels before the measured edge: the side state and the pin at its start."""
        return dict(self.side) | {self.pin: EDGES[self.edge][0]}

    def after(self):
        return dict(self.side) | {self.pin: EDGES[self.edge][1]}


# enumeration from the netlist and the functions

def side_states(cell, pin):
    """[{pin: level}] of every side state at which the pin's capacitance is measured.

    Other inputs take both levels. Another bus that the pin's edge leaves disabled is a source at both levels, one
    that the edge enables or disables is held at the level it drives when enabled, and one driven throughout is an
    output. An inout pin is measured only where the cell leaves it disabled at both of its levels.
    """
    others = [name for name in cell.inputs if name != pin]
    buses = [name for name in cell.buses if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        inputs = dict(zip(others, values))
        states = [inputs | {pin: level} for level in (0, 1)]
        if pin in cell.inouts and (drives(cell, pin, states[0]) or drives(cell, pin, states[1])):
            continue
        choices = [{}]
        for bus in buses:
            on = [drives(cell, bus, state) for state in states]
            if on == [True, True]:
                continue
            if on == [False, False]:
                levels = [0, 1]
            else:
                levels = [evaluate(cell.functions[bus], states[on.index(True)])]
            choices = [choice | {bus: level} for choice in choices for level in levels]
        found += [inputs | choice for choice in choices]
    return found


def points(cell):
    """Every free and held point of every pin with a capacitance."""
    out = []
    for pin in cell.inputs + cell.inouts:
        for side in side_states(cell, pin):
            for edge in EDGES:
                out += [Point(cell.name, pin, edge, tuple(sorted(side.items())), held) for held in (False, True)]
    return out


def output_levels(cell, levels):
    """{output: level} of every output that the sources leave to the cell, resolving outputs named by other
    functions first; an output left floating or never resolved raises."""
    known, out = dict(levels), {}
    waiting = [output for output in cell.outputs if output not in levels]
    while waiting:
        resolved = []
        for output in waiting:
            try:
                if not drives(cell, output, known):
                    raise PointError(f"{cell.name}: {output} is neither driven nor a source at {levels}")
                out[output] = known[output] = evaluate(cell.functions[output], known)
            except FunctionError:
                continue
            resolved.append(output)
        if not resolved:
            raise PointError(f"{cell.name}: {', '.join(waiting)} cannot be resolved from {sorted(levels)}")
        waiting = [output for output in waiting if output not in resolved]
    return out


def held_levels(cell, point):
    """Each output the held bench holds, at its level before the measured edge."""
    return output_levels(cell, point.before()) if point.held else {}


# the bench

def port_node(bench, port):
    if port in POWER:
        return "vpwr"
    if port in GROUND:
        return "0"
    return f"{bench}_{port.lower()}"


def sources(cell, point):
    """The pins the bench drives, in the cell's order: every input and the buses of the side state."""
    levels = point.after()
    return [pin for pin in cell.inputs + cell.buses if pin in levels]


class DirectBench:
    def __init__(self, cells, vdd):
        self.members, self.vdd = [], vdd
        for cell in cells:
            for point in points(cell):
                self.members.append((f"d{len(self.members)}", cell, point))

    def pwl(self, point, pin):
        """The pin's source: end level, the opposite edge, then the measured edge."""
        start, end = EDGES[point.edge]
        if pin != point.pin:
            level = dict(point.side)[pin] * self.vdd
            return f"dc {level:.6g} pwl(0 {level:.6g} 1 {level:.6g})"
        measured = OPPOSITE + GAP
        corners = [(0, end), (OPPOSITE, end), (OPPOSITE + RAMP, start), (measured, start), (measured + RAMP, end)]
        text = " ".join(f"{time:.6g} {level * self.vdd:.6g}" for time, level in corners)
        return f"dc {start * self.vdd:.6g} pwl({text})"

    def lines(self):
        out = []
        for bench, cell, point in self.members:
            lines = [f"v{bench}_{pin.lower()} {port_node(bench, pin)} 0 {self.pwl(point, pin)}"
                     for pin in sources(cell, point)]
            lines += [f"v{bench}_{output.lower()} {port_node(bench, output)} 0 dc {level * self.vdd:g}"
                      for output, level in held_levels(cell, point).items()]
            out.append(fill("direct_bench.sp", bench=bench, cell=cell.name, sources="\n".join(lines),
                            nodes=" ".join(port_node(bench, port) for port in cell.ports)).strip())
        return "\n".join(out)

    def currents(self, sim, share):
        """Each bench's pin current at an operating point with the measured pin a share of the way along its edge."""
        commands = []
        for bench, cell, point in self.members:
            start, end = EDGES[point.edge]
            for pin in sources(cell, point):
                level = start + share * (end - start) if pin == point.pin else dict(point.side)[pin]
                commands.append(f"alter v{bench}_{pin.lower()} dc = {level * sim.corner.vdd:.9g}")
        saves = [f"i(v{bench}_{point.pin.lower()})" for bench, cell, point in self.members]
        found = sim.run(f"direct op at {share:.3g} of the edge", commands + ["op"], saves)
        return {bench: -float(found[f"i(v{bench}_{point.pin.lower()})"][0]) for bench, cell, point in self.members}

    def measure(self, sim):
        """{point: charge.Result} for every member."""
        vdd = sim.corner.vdd
        edge = OPPOSITE + GAP

        # DC current along the edge: start state, the ramp, end state
        shares = [step / RAMP_STEPS for step in range(RAMP_STEPS + 1)]
        along = sim.map(lambda share: self.currents(sim, share), shares)
        before, after = along[0], along[-1]
        times = [edge + share * RAMP for share in shares]
        ramps = {bench: (times, [currents[bench] for currents in along]) for bench, cell, point in self.members}
        saves = ["time"] + [f"i(v{bench}_{point.pin.lower()})" for bench, cell, point in self.members]
        progress(f"direct benches at {sim.corner.name}: {len(self.members)} points in one transient")

        def run(window, step):
            found = sim.run("direct transient", [f"tran {step:.6g} {edge + window:.6g} 0 {step:.6g}"], saves)
            traces = {}
            for bench, cell, point in self.members:
                start, end = EDGES[point.edge]
                traces[bench] = charge.Trace(found["time"], -found[f"i(v{bench}_{point.pin.lower()})"], edge,
                                             before[bench], after[bench], (end - start) * vdd, GAP / 2, ramps[bench])
            return traces

        results = charge.converge(run, [bench for bench, cell, point in self.members], WINDOW, MAX_STEP)
        return {point: results[bench] for bench, cell, point in self.members}


def figures(results, cell_points):
    """Switching, held and Miller charge per free point, from the free and held benches."""
    out = {}
    for point in cell_points:
        if point.held:
            continue
        held = Point(point.cell, point.pin, point.edge, point.side, True)
        switching = results[point].charge
        out[point] = {"switching": switching, "held": results[held].charge, "miller": switching - results[held].charge,
                      "swing": results[point].charge / results[point].capacitance}
    return out
