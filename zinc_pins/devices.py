"""Device runs: terminal charge tables over bias and geometry."""

from pathlib import Path

import numpy as np

from . import grids
from .cards import model_bins
from .simulator import fill, progress
from .tables import DeviceTable


def instance(device, index, w, l, bulk):
    return fill("table_device.sp", index=index, bulk=bulk, device=device, w=f"{w:g}", l=f"{l:g}",
                **{key: f"{value:g}" for key, value in grids.diffusion(w).items()}).strip()


def group(device):
    return f"table {device}"


BENCH = "table bench"


class TableBench:
    """Every grid geometry of the listed devices on the shared sources tab_g, tab_d and tab_s.

    Each DC sweep drives every device at once, and each device's part is cached under its own group, because a
    terminal held by a source does not feel the other devices. The overlap ramps are cached under the whole bench:
    with only the nfet_01v8 geometries on the ramp, the -0.3 V gate run stops on a time step too small.
    """

    def __init__(self, devices):
        self.devices, self.members = list(devices), []
        for device in self.devices:
            geometry = grids.GEOMETRY[device]
            index = 0
            for w in geometry["w"]:
                for l in geometry["l"]:
                    self.members.append((device, w, l, index))
                    index += 1

    def device_lines(self, device):
        return "\n".join(instance(device, index, w, l, "vpwr" if grids.ptype(device) else "0")
                         for name, w, l, index in self.members if name == device)

    def add_to(self, sim):
        sources = fill("table_sources.sp").strip()
        sim.add(sources, "table sources")
        sim.add(sources, BENCH, in_deck=False)
        for device in self.devices:
            sim.add(sources, group(device), in_deck=False)
            sim.add(self.device_lines(device), group(device))
            sim.add(self.device_lines(device), BENCH, in_deck=False)

    @staticmethod
    def probe(device, index, what):
        return f"@m.xt_{device}_{index}.msky130_fd_pr__{device}[{what}]"

    def saves(self, whats, extra=()):
        return {group(device): list(extra) + [self.probe(device, index, what) for name, w, l, index in self.members
                                              if name == device for what in whats]
                for device in self.devices}

    def measure(self, sim):
        volts = grids.bias(sim.corner.vdd)
        step = volts[1] - volts[0]
        sweep = f"{volts[0]:.6g} {volts[-1] + step / 4:.6g} {step:.9g}"
        saves = self.saves(("qg", "qd", "qs", "vth"))

        def sweep_at(vs):
            found = sim.run("device table", [f"alter vtab_s dc = {vs:.9g}", "alter vtab_g dc = 0",
                                             f"dc vtab_d {sweep} vtab_g {sweep}"], saves)
            return {name: value.reshape(len(volts), len(volts)) for name, value in found.items()}  # [g, d]

        where = "from the cache" if sim.replay else f"in {sim.jobs} workers"
        progress(f"device tables at {sim.corner.name} {where}: {', '.join(self.devices)}, "
                 f"{len(self.members)} geometries, {len(volts)} source steps")
        results = sim.map(sweep_at, list(volts))
        junction = self.junctions(sim, volts)
        bare_junction = self.junctions(sim, volts, bare=True)
        overlap = self.overlaps(sim, volts)
        grid_g, grid_d, grid_s = np.meshgrid(volts, volts, volts, indexing="ij")

        tables = {}
        for device in self.devices:
            geometry = grids.GEOMETRY[device]
            shape = (len(geometry["w"]), len(geometry["l"]), len(volts), len(volts), len(volts))
            charge, vth, bare = np.zeros(shape + (3,)), np.zeros(shape), np.zeros(shape + (3,))
            for device_name, w, l, index in self.members:
                if device_name != device:
                    continue
                at = (geometry["w"].index(w), geometry["l"].index(l))
                # the model reports a p-type device's intrinsic charge in its n-type frame
                sign = -1.0 if grids.ptype(device) else 1.0
                for k, found in enumerate(results):  # k indexes vs
                    for q, what in enumerate(("qg", "qd", "qs")):
                        charge[at + (slice(None), slice(None), k, q)] = sign * found[self.probe(device, index, what)]
                    vth[at + (slice(None), slice(None), k)] = found[self.probe(device, index, "vth")]
                # overlap charge is left out of the reported charges, so it is added from its own runs
                on_drain = overlap[(device, index)](grid_g - grid_d)
                on_source = overlap[(device, index)](grid_g - grid_s)
                charge[at + (Ellipsis, 0)] += on_drain + on_source
                charge[at + (Ellipsis, 1)] -= on_drain
                charge[at + (Ellipsis, 2)] -= on_source
                bare[at] = charge[at]
                for table, junctions in ((charge, junction), (bare, bare_junction)):
                    drain, source = junctions[(device, index)]
                    table[at + (Ellipsis, 1)] += drain[None, :, None]
                    table[at + (Ellipsis, 2)] += source[None, None, :]
            tables[device] = DeviceTable(device, sim.corner.name, volts, volts, volts, np.array(geometry["w"], float),
                                         np.array(geometry["l"], float), charge, list(model_bins(device)), vth, bare)
        return tables

    def overlaps(self, sim, volts):
        """Gate-drain overlap charge against vgd, from the gate current of a slow drain ramp less the reported intrinsic charge.

        Each geometry has its own gate source, so its gate current is its own. The reported charges lag the
        first time point, so the reference is taken at the start of the ramp, not at zero.
        """
        low, high, hold, ramp = float(volts[0]), float(volts[-1]), 1e-9, 20e-9
        middle = sim.corner.vdd / 2
        drain = f"0 {low:.6g} {hold:.6g} {low:.6g} {hold + ramp:.6g} {high:.6g} {2 * hold + ramp:.6g} {high:.6g}"

        saves = ["time"] + [f"i(vtg_{device}_{index})" for device, w, l, index in self.members]
        saves += [self.probe(device, index, "qg") for device, w, l, index in self.members]

        def run(gate):
            return sim.run("overlap ramp", [f"alter @vtab_d[pwl] = [ {drain} ]",
                                            f"alter @vtab_g[pwl] = [ 0 {gate:.6g} 1 {gate:.6g} ]",
                                            f"alter @vtab_s[pwl] = [ 0 {middle:.6g} 1 {middle:.6g} ]",
                                            f"tran 10p {2 * hold + ramp:.6g} 0 10p"], saves, group=BENCH)

        pieces = {}
        for gate, found in zip((low, high), sim.map(run, (low, high))):
            time = found["time"]
            span = (time >= hold) & (time <= hold + ramp)
            for device, w, l, index in self.members:
                sign = -1.0 if grids.ptype(device) else 1.0
                current = -found[f"i(vtg_{device}_{index})"]
                delivered = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
                intrinsic = sign * found[self.probe(device, index, "qg")]
                total = (delivered - intrinsic)[span]
                vgd = gate - (low + (time[span] - hold) / ramp * (high - low))
                total = total - np.interp(0.0, vgd[::-1], total[::-1])
                pieces.setdefault((device, index), []).append((vgd[::-1], total[::-1]))
        out = {}
        for member, parts in pieces.items():
            vgd = np.concatenate([part[0] for part in parts])
            charge = np.concatenate([part[1] for part in parts])
            order = np.argsort(vgd, kind="stable")
            vgd, charge = vgd[order], charge[order]
            keep = np.concatenate([[True], np.diff(vgd) > 1e-9])
            vgd, charge = vgd[keep], charge[keep]
            out[member] = (lambda x, vgd=vgd, charge=charge: np.interp(x, vgd, charge))
        return out

    def junctions(self, sim, volts, bare=False):
        """Drain and source junction charge at each grid voltage, integrated from capbd and capbs on a fine sweep.

        bare clears every device's ad, as, pd and ps for the run, as in a netlist that gives none.
        """
        fine = np.round(np.linspace(volts[0], volts[-1], 8 * (len(volts) - 1) + 1), 9)
        step = fine[1] - fine[0]
        sweep = f"{fine[0]:.6g} {fine[-1] + step / 4:.6g} {step:.9g}"
        terminals = (("d", "vtab_d", "capbd"), ("s", "vtab_s", "capbs"))

        cleared = [f"alter {self.probe(device, index, size)} = 0" for device, w, l, index in self.members
                   for size in ("ad", "as", "pd", "ps")] if bare else []

        def run(terminal):
            name, source, cap = terminal
            other = "vtab_s" if name == "d" else "vtab_d"
            return sim.run("bare junction sweep" if bare else "junction sweep",
                           cleared + [f"alter {other} dc = {volts[0]:.9g}", "alter vtab_g dc = 0",
                                      f"dc {source} {sweep}"], self.saves((cap,)))

        out = {}
        for (terminal, source, cap), found in zip(terminals, sim.map(run, terminals)):
            for device, w, l, index in self.members:
                farads = found[self.probe(device, index, cap)]
                if len(farads) != len(fine) or not np.isfinite(farads).all():
                    raise RuntimeError(f"junction sweep of {device} w={w} l={l} gave {len(farads)} points")
                charge = np.concatenate([[0.0], np.cumsum((farads[1:] + farads[:-1]) / 2 * np.diff(fine))])
                out.setdefault((device, index), [None, None])[0 if terminal == "d" else 1] = charge[::8]
        return {member: tuple(pair) for member, pair in out.items()}


def save_tables(tables, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for device, table in tables.items():
        table.save(folder / f"{device}.npz")
