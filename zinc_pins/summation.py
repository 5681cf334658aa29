"""Pin charge by summing device table charges over the pin's channel-connected group."""

from collections import deque
from dataclasses import dataclass

from . import grids, sides
from .netlist import GROUND, POWER
from .simulator import fill
from .tables import BiasError

EDGES = {"rise": (0, 1), "fall": (1, 0)}
SPLIT = 0.01            # V between a node and a neighbour that drives it further
STATES = ("A", "B", "C")  # operating point, after the opposite edge, after the measured edge


class SummationError(RuntimeError):
    pass


def bare(device, cell_name=""):
    """Whether a device is drawn with no junction sizes; one drawn to another rule than the tables' raises."""
    sizes = (device.ad, device.as_, device.pd, device.ps)
    if not any(sizes):
        return True
    rule = grids.diffusion(device.w)
    if all(abs(size - rule[key]) <= 1e-6 for size, key in zip(sizes, ("ad", "as", "pd", "ps"))):
        return False
    raise SummationError(f"{cell_name} {device.name}: ad as pd ps = {' '.join(f'{size:g}' for size in sizes)} are "
                         f"neither the tables' diffusion rule ({' '.join(f'{rule[key]:g}' for key in rule)}) nor absent")


@dataclass(frozen=True)
class Point:
    cell: str
    pin: str
    edge: str
    side: tuple
    held: bool

    @property
    def side_text(self):
        return "&".join(f"{pin}" if level else f"!{pin}" for pin, level in self.side) or "1"

    @property
    def label(self):
        return f"{self.cell} {self.pin} {self.edge} when {self.side_text} {'held' if self.held else 'free'}"

    def levels(self, state):
        start, end = EDGES[self.edge]
        return dict(self.side) | {self.pin: start if state == "B" else end}

    def free(self):
        return Point(self.cell, self.pin, self.edge, self.side, False)

    def fixed(self):
        return Point(self.cell, self.pin, self.edge, self.side, True)


def points(cell):
    for pin in cell.pins:
        for side in sides.pin_sides(cell, pin):
            for edge in EDGES:
                for held in (False, True):
                    yield Point(cell.name, pin, edge, tuple(sorted(side.items())), held)


def held_outputs(cell, point):
    """Each driven output at its level before the measured edge."""
    if not point.held:
        return {}
    return sides.driven(cell, point.levels("B"))


def sourced(cell, point):
    """The buses that the bench drives at this point: the measured pin or a side state's."""
    return [pin for pin in cell.buses if pin in point.levels("C")]


def moves_output(cell, point):
    """Whether the measured edge changes any driven output; an unselected mux data pin's does not."""
    return sides.driven(cell, point.levels("B")) != sides.driven(cell, point.levels("C"))


def port_node(bench, port):
    return "vpwr" if port in POWER else "0" if port in GROUND else f"{bench}_{port.lower()}"


def node_probe(bench, cell, node):
    return f"v({port_node(bench, node)})" if node in cell.ports else f"v(x{bench}.{node.lower()})"


HOLD_OFF, HOLD_ON = 1e18, 1e-3     # ohm


def hold_lines(bench, cell):
    """A hold element on every output of an instance: a resistor to a source, open until a held op alters it."""
    out = []
    for port in cell.outputs:
        node = f"{bench}_hold_{port.lower()}"
        out += [f"r{node} {port_node(bench, port)} {node} {HOLD_OFF:g}", f"v{node} {node} 0 dc 0"]
    return out


class OpBench:
    """Operating points at each state give the driven nodes of every summation point.

    The points of a cell are taken on one host instance, whose inputs have sources and whose outputs have hold
    elements: the cells command hosts them on a delay bench of the cell. Owned, the bench is one host instance a
    cell of its own. With members, the points are taken on another bench's instances, one per point, in one `op`
    a state.
    """

    def __init__(self, cells, vdd, members=None, hosts=None):
        self.vdd = vdd
        self.members = list(members) if members is not None else []
        self.owned = members is None and hosts is None
        self.hosts = dict(hosts) if hosts is not None else {}
        if self.owned:
            self.hosts = {cell.name: f"s{k}" for k, cell in enumerate(cells)}
        self.cells = {cell.name: cell for cell in cells}

    def lines(self):
        """Owned hosts on their own supply, which stays at 0 V with every level in the loaded deck.

        An owned host is idle in every other analysis of the deck, and with all nodes at 0 V it has no floating node
        to slow the Newton iterations of the benches that run.
        """
        if not self.owned:
            return ""
        out = ["vop vop 0 dc 0"]
        for name, bench in self.hosts.items():
            cell = self.cells[name]
            sources = [f"v{bench}_{pin.lower()} {port_node(bench, pin)} 0 dc 0" for pin in cell.inputs]
            nodes = " ".join("vop" if port in POWER else port_node(bench, port) for port in cell.ports)
            out.append(fill("op_bench.sp", bench=bench, cell=cell.name, sources="\n".join(sources), nodes=nodes).strip())
            out += hold_lines(bench, cell)
        return "\n".join(out)

    def levels(self, bench, cell, point, state, hold=False):
        commands = []
        for pin, level in point.levels(state).items():
            if hold and pin in cell.buses:
                # a hosted bus has no source of its own, so its hold element drives it
                node = f"{bench}_hold_{pin.lower()}"
                commands += [f"alter r{node} = {HOLD_ON:g}", f"alter v{node} dc = {level * self.vdd:.9g}"]
            else:
                commands.append(f"alter v{bench}_{pin.lower()} dc = {level * self.vdd:.9g}")
        for out, level in held_outputs(cell, point).items():
            if hold:
                node = f"{bench}_hold_{out.lower()}"
                commands += [f"alter r{node} = {HOLD_ON:g}", f"alter v{node} dc = {level * self.vdd:.9g}"]
            else:
                commands.append(f"alter v{bench}_{out.lower()} dc = {level * self.vdd:.9g}")
        return commands

    def measure(self, sim):
        """{point: {state: {node: volts}}}."""
        if self.hosts:
            return self.measure_hosted(sim)
        saves = [node_probe(bench, cell, node) for bench, cell, point in self.members
                 for node in cell.nodes() if node not in POWER + GROUND]

        def run(state):
            commands = [command for bench, cell, point in self.members for command in self.levels(bench, cell, point, state)]
            return sim.run(f"summation op {state}", commands + ["op"], saves)

        found = dict(zip(STATES, sim.map(run, STATES)))
        out = {}
        for bench, cell, point in self.members:
            out[point] = {state: {node: float(found[state][node_probe(bench, cell, node)][0])
                                  for node in cell.nodes() if node not in POWER + GROUND}
                          for state in STATES}
        return out

    def measure_hosted(self, sim):
        tasks = [(cell, point, state) for cell in self.cells.values() for point in points(cell) for state in STATES]
        missing = [name for name in self.cells if name not in self.hosts]
        if missing:
            raise SummationError(f"no host instance for {', '.join(missing)}")

        def run(task):
            cell, point, state = task
            bench = self.hosts[cell.name]
            saves = [node_probe(bench, cell, node) for node in cell.nodes() if node not in POWER + GROUND]
            commands = [f"alter vop dc = {self.vdd:.9g}"] if self.owned else []
            commands += self.levels(bench, cell, point, state, hold=True)
            found = sim.run(f"summation op {state}", commands + ["op"], saves)
            return {node: float(found[node_probe(bench, cell, node)][0]) for node in cell.nodes() if node not in POWER + GROUND}

        out = {}
        for (cell, point, state), volts in zip(tasks, sim.map(run, tasks)):
            out.setdefault(point, {})[state] = volts
        return out


class Summation:
    def __init__(self, cell, tables, vdd):
        self.cell, self.tables, self.vdd = cell, tables, vdd
        self.rails = {port: (vdd if port in POWER else 0.0) for port in POWER + GROUND}

    # device charges
    def device_charges(self, device, volts):
        table = self.tables.get(device.device)
        if table is None:
            raise SummationError(f"{self.cell.name}: no table for {device.device}")
        vg, vd, vs = (volts[node] for node in (device.g, device.d, device.s))
        try:
            return table.charges(device.w, device.l, vg, vd, vs, bare(device, self.cell.name))
        except BiasError as error:
            raise SummationError(f"{self.cell.name} {device.name}: {error}") from None

    def node_charge(self, node, volts):
        total = 0.0
        for device in self.cell.devices:
            charges = None
            for index, terminal in enumerate((device.g, device.d, device.s)):
                if terminal == node:
                    charges = self.device_charges(device, volts) if charges is None else charges
                    total += charges[index]
        for capacitor in self.cell.capacitors:
            if capacitor.plus == node:
                total += capacitor.farads * (volts[capacitor.plus] - volts[capacitor.minus])
            if capacitor.minus == node:
                total += capacitor.farads * (volts[capacitor.minus] - volts[capacitor.plus])
        return total

    # switch level
    def conducts(self, device, volts, exact=False):
        gate = volts[device.g]
        if not exact:
            return gate < self.vdd / 2 if device.ptype else gate > self.vdd / 2
        threshold = abs(self.threshold(device, volts))
        if device.ptype:
            return max(volts[device.d], volts[device.s]) - gate > threshold
        return gate - min(volts[device.d], volts[device.s]) > threshold

    def threshold(self, device, volts):
        table = self.tables.get(device.device)
        if table is None or table.vth is None:
            raise SummationError(f"{self.cell.name}: no threshold table for {device.device}")
        try:
            return table.threshold(device.w, device.l, *(volts[node] for node in (device.g, device.d, device.s)))
        except BiasError as error:
            raise SummationError(f"{self.cell.name} {device.name}: {error}") from None

    def reach(self, starts, volts, blocked=(), exact=False):
        seen, queue = set(starts), deque(starts)
        while queue:
            node = queue.popleft()
            if node in self.rails and node not in starts:
                continue
            for device in self.cell.devices:
                if node in (device.d, device.s) and self.conducts(device, volts, exact):
                    other = device.s if node == device.d else device.d
                    if other not in seen and other not in blocked:
                        seen.add(other)
                        queue.append(other)
        return seen

    def sources(self, held):
        return list(self.rails) + list(self.cell.inputs) + list(held)

    def floating(self, volts, held):
        driven = self.reach(self.sources(held), volts)
        return [node for node in self.cell.nodes() if node not in driven and node not in self.rails]

    # charge conservation
    def solve(self, node, volts, target):
        table = next(iter(self.tables.values()))
        low, high = float(table.vd[0]), float(table.vd[-1])

        def excess(value):
            return self.node_charge(node, volts | {node: value}) - target

        below, above = excess(low), excess(high)
        if below > 0 or above < 0:
            raise SummationError(f"{self.cell.name}: floating node {node} has no voltage inside the tables "
                                 f"({low:g} to {high:g} V) that keeps its charge")
        for _ in range(60):
            middle = (low + high) / 2
            if excess(middle) > 0:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def turn_off_charge(self, node, before, after, held):
        """The node's charge where its last conducting path opens during the edge."""
        steps = 64
        last = 0.0
        for step in range(steps + 1):
            share = step / steps
            volts = {key: before[key] + share * (after[key] - before[key]) for key in before} | {node: before[node]}
            if node in self.reach(self.sources(held), volts, exact=True):
                last = share
        volts = {key: before[key] + last * (after[key] - before[key]) for key in before} | {node: before[node]}
        return self.node_charge(node, volts)

    def settle(self, before, after, held):
        """after with its floating nodes moved to keep their charge from before."""
        volts = dict(after)
        floating = self.floating(after, held)
        driven_before = self.reach(self.sources(held), before)
        targets = {}
        for node in floating:
            if node in driven_before:
                targets[node] = self.turn_off_charge(node, before, after, held)
            else:
                targets[node] = self.node_charge(node, before)
        for _ in range(3 if len(floating) > 1 else 1):
            for node in floating:
                volts[node] = self.solve(node, volts, targets[node])
        return volts

    def follow(self, before, volts):
        """volts with each internal node that only followers drive further, and that started short of their
        threshold, held there: nFETs passing a higher level, or pFETs passing a lower one.

        An operating point puts such a node where the follower's leakage balances the off devices, which it creeps
        toward for microseconds after an edge; within the nanoseconds of an edge it stops near the threshold. A
        follower cannot pull a node back, so one that the edge's coupling alone would leave past the threshold (its
        charge from before, kept) goes no lower than that.
        """
        out = dict(volts)
        for node in self.cell.internal():
            level = volts[node]
            for upward in (True, False):
                passing = []
                for device in self.cell.devices:
                    if node not in (device.d, device.s) or not self.conducts(device, volts):
                        continue
                    other = volts[device.s if node == device.d else device.d]
                    if (other > level + SPLIT) if upward else (other < level - SPLIT):
                        passing.append(device)
                if not passing or any(device.ptype == upward for device in passing):
                    continue
                limits = [self.follower_limit(device, node, volts, upward) for device in passing]
                kept = self.kept_level(node, volts, self.node_charge(node, before))
                limit = max(limits + [kept]) if upward else min(limits + [kept])
                if (limit < level) if upward else (limit > level):
                    out[node] = limit
        return out

    def kept_level(self, node, volts, target):
        """The node's level that keeps its charge, or the tables' end that it lies past."""
        table = next(iter(self.tables.values()))
        low, high = float(table.vd[0]), float(table.vd[-1])
        if self.node_charge(node, volts | {node: low}) > target:
            return low
        if self.node_charge(node, volts | {node: high}) < target:
            return high
        return self.solve(node, volts, target)

    def follower_limit(self, device, node, volts, upward):
        """The node's level where the device, passing toward it, reaches its threshold."""
        gate = volts[device.g]

        def overdrive(value):
            threshold = abs(self.threshold(device, volts | {node: value}))
            return (gate - threshold - value) if upward else (value - gate - threshold)

        low, high = (0.0, volts[node]) if upward else (volts[node], self.vdd)
        if overdrive(low if upward else high) <= 0:
            return low if upward else high
        for _ in range(40):
            middle = (low + high) / 2
            if (overdrive(middle) > 0) == upward:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def forced(self, point):
        """Outputs held and inouts driven by the bench, as sources beside the inputs."""
        return held_outputs(self.cell, point) | {pin: None for pin in sourced(self.cell, point)}

    def states(self, ops, point):
        """Node volts at A, B and C, rails included, floating nodes by charge."""
        held = self.forced(point)
        full = {state: dict(ops[state]) | self.rails for state in STATES}
        a = full["A"]
        b = self.follow(a, self.settle(a, full["B"], held))
        c = self.follow(b, self.settle(b, full["C"], held))
        return {"A": a, "B": b, "C": c}

    def group(self, pin, volts, held):
        """The pin's net and every node it reaches through on devices, short of rails and other drivers."""
        others = [node for node in self.sources(held) if node != pin]
        driven = self.reach(others, volts, blocked=(pin,))
        return self.reach([pin], volts, blocked=set(driven) | set(self.rails))

    def group_charge(self, nodes, volts):
        return sum(self.node_charge(node, volts) for node in nodes)

    def pin(self, ops_free, ops_held, point):
        """Switching, held and Miller charge of one pin, edge and side state (C)."""
        free = self.states(ops_free, point.free())
        fixed = self.states(ops_held, point.fixed())
        group_free = self.group(point.pin, free["C"], self.forced(point.free()))
        group_held = self.group(point.pin, fixed["C"], self.forced(point.fixed()))
        if group_free - set(self.cell.outputs) != group_held - set(self.cell.outputs):
            raise SummationError(f"{point.label}: the held and free groups differ beyond the outputs")
        held = self.group_charge(group_held, fixed["C"]) - self.group_charge(group_held, fixed["B"])
        miller = (self.group_charge(group_free, free["C"]) - self.group_charge(group_free, free["B"])) - held
        if not moves_output(self.cell, point):
            miller = 0.0
        switching = held + miller
        return {"switching": switching, "held": held, "miller": miller, "group": sorted(group_free),
                "swing": (EDGES[point.edge][1] - EDGES[point.edge][0]) * self.vdd}

