"""Direct charge benches: every pin, edge and side state in one shared transient."""

from . import charge
from .summation import EDGES, held_outputs, points, port_node
from .simulator import fill, progress

RAMP = 100e-12
OPPOSITE = 100e-12      # start of the opposite edge
GAP = 3e-9              # opposite edge to measured edge, long enough for the pad predrive to settle
WINDOW = 1e-9
MAX_STEP = 10e-12
RAMP_STEPS = 32         # operating points along the measured edge


def source_pins(cell, point):
    """The pins the bench drives, in the cell's order: every input and the sourced buses."""
    return [pin for pin in cell.inputs + cell.buses if pin in point.levels("C")]


class DirectBench:
    def __init__(self, cells, vdd):
        self.members, self.vdd = [], vdd
        for cell in cells:
            for point in points(cell):
                self.members.append((f"d{len(self.members)}", cell, point))

    def pwl(self, point, pin, vdd):
        """The pin's source: end level, the opposite edge, then the measured edge."""
        start, end = EDGES[point.edge]
        if pin != point.pin:
            level = dict(point.side)[pin] * vdd
            return f"dc {level:.6g} pwl(0 {level:.6g} 1 {level:.6g})"
        measured = OPPOSITE + GAP
        corners = [(0, end), (OPPOSITE, end), (OPPOSITE + RAMP, start), (measured, start), (measured + RAMP, end)]
        text = " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in corners)
        return f"dc {start * vdd:.6g} pwl({text})"

    def lines(self):
        out = []
        for bench, cell, point in self.members:
            sources = [f"v{bench}_{pin.lower()} {port_node(bench, pin)} 0 {self.pwl(point, pin, self.vdd)}"
                       for pin in source_pins(cell, point)]
            sources += [f"v{bench}_{out.lower()} {port_node(bench, out)} 0 dc {level * self.vdd:g}"
                        for out, level in held_outputs(cell, point).items()]
            out.append(fill("direct_bench.sp", bench=bench, cell=cell.name, sources="\n".join(sources),
                            nodes=" ".join(port_node(bench, port) for port in cell.ports)).strip())
        return "\n".join(out)

    def currents(self, sim, share):
        """Each bench's pin current at an operating point with the measured pin a share of the way along its edge."""
        commands = []
        for bench, cell, point in self.members:
            start, end = EDGES[point.edge]
            for pin in source_pins(cell, point):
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
        switching, held = results[point].charge, results[point.fixed()].charge
        out[point] = {"switching": switching, "held": held, "miller": switching - held,
                      "swing": results[point].charge / results[point].capacitance}
    return out
