"""The devices command: IRSIM figures of each device at each corner, one model load per process."""

import itertools
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cards, charge, corners, grids, kit, ngspice
from .resistance import crossing, extrapolate_half, t50
from .simulator import CacheMiss, Simulator, fill, progress


class DeviceError(ValueError):
    pass


REFERENCE = "Script to generate valid IRSIM .prm files for the sky130 process"


GATE_WIDTHS = (1.0, 2.0, 4.0)
GATE_FACTORS = (1, 2, 4)      # times the device's length
JUNCTION_WIDTHS = (1.0, 4.0)  # um, the two AD and PD sets, both on the diffusion rule


@dataclass(frozen=True)
class Device:
    name: str
    supply: str      # class: 1v8 or 3v3
    length: float    # um, of the resistance runs and the Cox card, as in the kit's parameter files
    gate_widths: tuple = GATE_WIDTHS
    gate_lengths: tuple = ()      # um; by default GATE_FACTORS times the length
    junction_widths: tuple = JUNCTION_WIDTHS

    @property
    def ptype(self):
        return grids.ptype(self.name)

    @property
    def gate_sizes(self):
        lengths = self.gate_lengths or tuple(round(self.length * factor, 6) for factor in GATE_FACTORS)
        return [(w, l) for w in self.gate_widths for l in lengths]

    def vdd(self, level):
        return round(corners.LEVELS[level] * corners.NOMINAL[self.supply], 6)


DEVICES = {device.name: device for device in (
    Device("nfet_01v8", "1v8", 0.15),
    Device("pfet_01v8", "1v8", 0.15),
    Device("nfet_01v8_lvt", "1v8", 0.15),
    Device("pfet_01v8_lvt", "1v8", 0.35),
    Device("pfet_01v8_hvt", "1v8", 0.45),
    Device("nfet_g5v0d10v5", "3v3", 0.5),
    Device("pfet_g5v0d10v5", "3v3", 0.5),
    # the ngspice set models this device only at listed sizes, W of 1 and 10 um at L of 0.9, 2 and 4 um among them
    Device("nfet_05v0_nvt", "3v3", 0.9, gate_widths=(1.0, 10.0), gate_lengths=(0.9, 2.0, 4.0),
           junction_widths=(1.0, 10.0)),
)}

LATER = {name: "characterised by the reference; a later step of our plan"
         for name in ("special_nfet_latch", "special_nfet_pass", "special_pfet_latch")}
NOT_RUN = {name: f"left uncharacterised by the reference ({REFERENCE}, section NOTES, the list of devices not "
                 f"characterised for IRSIM)"
           for name in ("pfet_01v8_mvt", "nfet_03v3_nvt", "nfet_01v8_nvt", "nfet_20v0_nvt", "nfet_20v0",
                        "pfet_20v0", "esd_nfet_g5v0d10v5", "esd_pfet_g5v0d10v5")}

# the reference's Cox (section NOTES), from the nfet_01v8 card; held within 0.5 %
REFERENCE_COX = 8.32e-3
COX_BOUND = 0.005
COX_HELD = ("nfet_01v8",)

WIDTH = 1.0                   # um, resistance runs
JUNCTION_STEPS = 96
LOAD = 250e-15
WINDOW = 100e-9               # resistance runs, from the gate step
OPEN = 0.2e-9                 # precharge released
EDGE = 0.5e-9                 # gate step of the resistance runs
RISE = 5e-12
RES_STEP = 10e-12
GATE_EDGE, GATE_RAMP, GATE_WINDOW, GATE_STEP = 0.1e-9, 20e-12, 1e-9, 10e-12
GROUP = "irsim"


def corner_of(process, vdd, temp):
    corner = corners.parse(process, vdd, temp)
    if corner.level is None:
        levels = ", ".join(f"{corners.LEVELS[level] * corners.NOMINAL['1v8']:g}" for level in corners.LEVELS)
        raise corners.CornerError(f"the devices command runs at low, nom or high of each device's class; vdd "
                                  f"{corner.vdd:g} V is none of the 1.8 V class's {levels} V")
    return corner


def all_corners():
    return [corners.parse(process, level, temp) for process in corners.PROCESSES for level in corners.LEVELS
            for temp in (-40, 27, 125)]


def chosen(names):
    """The devices to run, by name; a device we do not run is refused with its reason."""
    if not names:
        return list(DEVICES)
    out = []
    for name in names:
        if name in DEVICES:
            out.append(name)
        elif name in NOT_RUN or name in LATER:
            raise DeviceError(f"{name} is not run: {NOT_RUN.get(name) or LATER[name]}")
        else:
            raise DeviceError(f"{name} is not a device of the devices command ({', '.join(DEVICES)})")
    return list(dict.fromkeys(out))


def junction_sets(widths=JUNCTION_WIDTHS):
    """(ad, pd) of the two junction sets, each a single finger drawn to the diffusion rule."""
    return [(sizes["ad"], sizes["pd"]) for sizes in (grids.diffusion(width) for width in widths)]


def device_text(device):
    d, hi = device.name, f"hi_{device.name}"
    rail = hi if device.ptype else "0"
    gates = []
    for index, (w, l) in enumerate(device.gate_sizes):
        sizes = grids.diffusion(w)
        gates.append(fill("irsim_gate.sp", device=d, index=index, rail=rail, w=f"{w:g}", l=f"{l:g}",
                          ad=f"{sizes['ad']:g}", pd=f"{sizes['pd']:g}").strip())
    (ad_a, pd_a), (ad_b, pd_b) = junction_sets(device.junction_widths)
    (w_a, w_b), sizes = device.junction_widths, grids.diffusion(WIDTH)
    if device.ptype:
        fields = dict(junction=f"v({hi})*(1-v(jx))", step=f"v({hi})*(1-v(sx))", off_gate=hi,
                      static=f"0 0 st_{d} {hi}", well=f"ow_{d} sg_{d} {hi} {hi}", start_well="0",
                      exception=f"0 sg_{d} ox_{d} {hi}", start_exception=hi)
    else:
        fields = dict(junction=f"v({hi})*v(jx)", step=f"v({hi})*v(sx)", off_gate="0",
                      static=f"st_{d} {hi} 0 0", well=f"ow_{d} sg_{d} 0 0", start_well=hi,
                      exception=f"{hi} sg_{d} ox_{d} 0", start_exception="0")
    return fill("irsim_device.sp", device=d, vdd=f"{device.vdd('nom'):g}", gate=f"v({hi})*v(gx)", rail=rail,
                gates="\n".join(gates), w=f"{WIDTH:g}", l=f"{device.length:g}", ad=f"{sizes['ad']:g}",
                pd=f"{sizes['pd']:g}", w_a=f"{w_a:g}", ad_a=f"{ad_a:g}", pd_a=f"{pd_a:g}", w_b=f"{w_b:g}",
                ad_b=f"{ad_b:g}", pd_b=f"{pd_b:g}", load=f"{LOAD:g}", **fields).strip()


def probe(bench, device, what):
    return f"@m.{bench}.msky130_fd_pr__{device}[{what}]"


class FigureBench:
    """Every device's gate, junction and resistance benches, on shared 0-to-1 drives scaled by each class supply."""

    def __init__(self, names):
        self.devices = [DEVICES[name] for name in names]

    def add_to(self, sim):
        sim.add("\n".join([fill("irsim_sources.sp").strip()] + [device_text(device) for device in self.devices]),
                GROUP)

    def supplies(self, corner):
        return [f"alter vhi_{device.name} dc = {device.vdd(corner.level):.6g}" for device in self.devices]

    def run(self, sim, corner, name, commands, saves):
        return sim.run(f"{name} {corner.name}", self.supplies(corner) + commands, saves, temp=corner.temp,
                       vdd=corner.vdd, group=GROUP)

    def gate(self, sim, corner):
        """{device: [(w, l, C)]}: gate charge over the swing, 0 to V with drain, source and bulk on the off rail."""
        names = [(device, index) for device in self.devices for index in range(len(device.gate_sizes))]
        currents = [f"i(vgi_{device.name}_{index})" for device, index in names]
        end = self.run(sim, corner, "gate end state", ["alter vgx dc = 1", "op"], currents)

        def run(window, step):
            ramp = f"0 0 {GATE_EDGE:.6g} 0 {GATE_EDGE + GATE_RAMP:.6g} 1 1 1"
            found = self.run(sim, corner, "gate step", [f"alter @vgx[pwl] = [ {ramp} ]",
                                                        f"tran {step:.6g} {GATE_EDGE + window:.6g} 0 {step:.6g}"],
                             ["time"] + currents)
            return {current: charge.Trace(found["time"], found[current], GATE_EDGE, float(found[current][0]),
                                          float(end[current][0]), device.vdd(corner.level), GATE_EDGE)
                    for (device, index), current in zip(names, currents)}

        results = charge.converge(run, currents, GATE_WINDOW, GATE_STEP)
        return {device.name: [(w, l, results[f"i(vgi_{device.name}_{index})"].capacitance)
                              for index, (w, l) in enumerate(device.gate_sizes)] for device in self.devices}

    def junction(self, sim, corner):
        """{device: (C of set a, C of set b)}: drain junction charge over the swing, gate off, 0 to V reverse."""
        saves = [probe(f"xj{part}_{device.name}", device.name, "capbd") for device in self.devices for part in "ab"]
        found = self.run(sim, corner, "junction sweep", [f"dc vjx 0 {1 + 0.25 / JUNCTION_STEPS:.9g} "
                                                         f"{1 / JUNCTION_STEPS:.9g}"], saves)
        share = np.linspace(0, 1, JUNCTION_STEPS + 1)
        out = {}
        for device in self.devices:
            pair = []
            for part in "ab":
                farads = found[probe(f"xj{part}_{device.name}", device.name, "capbd")]
                if len(farads) != len(share) or not np.all(np.isfinite(farads)):
                    raise charge.MeasurementError(f"junction sweep of {device.name} gave {len(farads)} points, "
                                                  f"not {len(share)}")
                pair.append(float(np.sum((farads[1:] + farads[:-1]) / 2 * np.diff(share))))
            out[device.name] = tuple(pair)
        return out

    def resistance(self, sim, corner):
        """{device: {static, well, exception}}: ohms of the static, the t50 and the exception-rule runs."""
        saves = ["time"]
        for device in self.devices:
            d = device.name
            saves += [f"v(sg_{d})", f"v(ow_{d})", f"v(ox_{d})", f"i(vst_{d})"]
        precharge = f"0 1 {OPEN:.6g} 1 {OPEN + 10e-12:.6g} 0 1 0"
        step = f"0 0 {EDGE:.6g} 0 {EDGE + RISE:.6g} 1 1 1"
        found = self.run(sim, corner, "resistance", [f"alter @vpc[pwl] = [ {precharge} ]",
                                                     f"alter @vsx[pwl] = [ {step} ]",
                                                     f"tran {RES_STEP:.6g} {EDGE + WINDOW:.6g} 0 {RES_STEP:.6g}"],
                         saves)
        time, out = found["time"], {}
        for device in self.devices:
            d, vdd = device.name, device.vdd(corner.level)
            current = abs(float(found[f"i(vst_{d})"][0]))
            if not current > 0:
                raise charge.MeasurementError(f"{d}: no current in the static run")
            origin = crossing(time, found[f"v(sg_{d})"], vdd / 2)
            out[d] = {"static": vdd / current,
                      "well": t50(time, found[f"v(sg_{d})"], found[f"v(ow_{d})"], vdd) / LOAD,
                      "exception": extrapolate_half(time, found[f"v(ox_{d})"], origin, vdd) / LOAD}
        return out


# minimax fits within this of the least worst misfit count as equal
TIE = 1e-9


def fit_gate(points):
    """capga (F/um^2) and capgp (F/um) from C = capga W L + capgp 2W, and each size's misfit (fit over measured, less 1).

    The fit makes the worst misfit over the sizes as small as it can be (minimax on relative residuals), so that no
    size is given up for the others. The form cannot follow C/W across widths at one length, and where that spread
    alone sets the bound, many fits share it and we take the one of least squares among them.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or len(points) < 2:
        raise charge.MeasurementError(f"the gate fit needs at least two (w, l, C) points, got shape {points.shape}")
    w, l, c = points.T
    if not (np.all(np.isfinite(points)) and np.all(c > 0)):
        raise charge.MeasurementError("a gate point is not finite or its capacitance is not positive")
    matrix = np.column_stack([w * l, 2 * w])
    rows = matrix / c[:, None]
    scale = np.abs(rows).max(axis=0)
    if np.linalg.matrix_rank(rows / scale) < 2:
        raise charge.MeasurementError("the gate fit needs sizes of at least two lengths")
    area, edge = minimax(rows / scale) / scale
    misfits = matrix @ [area, edge] / c - 1
    return float(area), float(edge), [float(value) for value in misfits]


def minimax(rows):
    """x of least max |rows x - 1| for rows of two columns, and of least squares among the x that share it."""
    ones = np.ones(len(rows))
    found = [np.linalg.lstsq(rows, ones, rcond=None)[0][None]]

    # the bound is met at a vertex of the linear program, where three sizes share one misfit up to sign
    triples = rows[list(itertools.combinations(range(len(rows)), 3))]
    signs = np.array(list(itertools.product((1.0, -1.0), repeat=3)))
    if len(triples):
        systems = np.concatenate([np.repeat(triples, len(signs), axis=0),
                                  -np.tile(signs, (len(triples), 1))[:, :, None]], axis=2)
        systems = systems[np.linalg.cond(systems) < 1e10]
        found.append(np.linalg.solve(systems, np.ones((len(systems), 3, 1)))[:, :2, 0])
    found = np.concatenate(found)
    worst = np.max(np.abs(found @ rows.T - 1), axis=1)

    # least squares along the optimal segment
    best = found[worst <= worst.min() + TIE]
    apart = np.linalg.norm(best[:, None] - best[None], axis=2)
    first, second = np.unravel_index(np.argmax(apart), apart.shape)
    start, direction = best[first], best[second] - best[first]
    along = rows @ direction
    if not np.dot(along, along) > 0:
        return start
    share = np.clip(-np.dot(rows @ start - ones, along) / np.dot(along, along), 0, 1)
    return start + share * direction


def worst_misfit(misfits):
    """The misfit of largest magnitude."""
    if not len(misfits):
        raise charge.MeasurementError("no gate fit misfit to pick from")
    return max(misfits, key=abs)


def solve_junction(pair, widths=JUNCTION_WIDTHS):
    """capda (F/um^2) and capdp (F/um) from the two AD and PD sets."""
    area, perimeter = np.linalg.solve(np.array(junction_sets(widths), dtype=float), np.array(pair, dtype=float))
    return float(area), float(perimeter)


def figures(device, level, gate_points, junction_pair, ohms, pdk="sky130A"):
    """One device's figures at one corner, in the parameter file's units (pF/um^2, pF/um, ohm)."""
    area, edge, misfits = fit_gate(gate_points)
    drain_area, drain_perimeter = solve_junction(junction_pair, device.junction_widths)
    prefix = "capp" if device.ptype else "cap"
    oxide = cards.oxide(cards.selected(device.name, WIDTH, device.length, pdk))
    capga = area * 1e12
    out = {
        "class": device.supply, "vdd": device.vdd(level), "w": WIDTH, "l": device.length,
        "capga": capga, "capgp": edge * 1e12,
        f"{prefix}da": drain_area * 1e12, f"{prefix}dp": drain_perimeter * 1e12,
        "junction_widths": list(device.junction_widths),
        "static": ohms["static"],
        "dynamic-high": ohms["exception" if not device.ptype else "well"],
        "dynamic-low": ohms["well" if not device.ptype else "exception"],
        "exception": "dynamic-low" if device.ptype else "dynamic-high",
        "toxe": oxide.toxe, "cox": oxide.cox, "cox_note": oxide.note,
        # pF/um^2 and F/m^2 are one unit
        "capga_over_cox": capga / oxide.cox if oxide.cox else None,
        "gate_fit_worst_pct": 100 * worst_misfit(misfits),
        "gate_points": [list(point) + [100 * misfit] for point, misfit in zip(gate_points, misfits)],
    }
    if device.name in COX_HELD and oxide.cox:
        out["cox_error_pct"] = 100 * (oxide.cox / REFERENCE_COX - 1)
    return out


def cox_status(record):
    """Against the reference's 8.32E-3 F/m^2: held within 0.5 % for the nfet_01v8 card, else reported beside it."""
    if record["cox"] is None:
        return record["cox_note"]
    error = 100 * (record["cox"] / REFERENCE_COX - 1)
    if "cox_error_pct" not in record:
        return f"{error:+.2f} % from the reference, reported only"
    inside = abs(error) <= 100 * COX_BOUND
    return f"{error:+.2f} % from the reference, {'within' if inside else 'outside'} {100 * COX_BOUND:g} %"


def measure_process(process, wanted, names, args, model_set="combined"):
    """{corner name: {device: raw results}} for the corners of one process, from one load or from the cache."""
    base = corners.parse(process, "nom", 27)
    bench = FigureBench(names)

    def work(sim):
        tasks = [(corner, kind) for kind in ("resistance", "gate", "junction") for corner in wanted]
        found = sim.map(lambda task: getattr(bench, task[1])(sim, task[0]), tasks)
        raw = {}
        for (corner, kind), value in zip(tasks, found):
            raw.setdefault(corner.name, {})[kind] = value
        return raw

    if not args.no_cache:
        sim = Simulator(base, args.build, args.jobs, True, args.pdk, replay=True, model_set=model_set)
        bench.add_to(sim)
        try:
            raw = work(sim)
            progress(f"devices at {', '.join(corner.name for corner in wanted)} replayed from the cache")
            return raw
        except CacheMiss:
            pass
    sim = Simulator(base, args.build, args.jobs, not args.no_cache, args.pdk, model_set=model_set)
    bench.add_to(sim)
    sim.load()
    progress(f"devices {', '.join(names)} at {', '.join(corner.name for corner in wanted)} with the {model_set} "
             f"models in {sim.jobs} workers")
    return work(sim)


def record_folder(build, model_set="combined"):
    folder = Path(build, "devices")
    return folder if model_set == "combined" else folder / model_set


def run(wanted, names, args, model_set="combined"):
    """{corner name: record} for every wanted corner; records are written to build/devices/CORNER.json, or
    build/devices/SET/CORNER.json for a model set other than combined."""
    records = {}
    library = kit.model_library(args.pdk, model_set)
    for process in corners.PROCESSES:
        mine = [corner for corner in wanted if corner.process == process]
        if not mine:
            continue
        # a second model load in one process takes several times as long as the first
        raw = ngspice.isolated(measure_process, process, mine, names, args, model_set,
                               label=f"devices at process {process}")
        for corner in mine:
            found = raw[corner.name]
            record = {"corner": corner.name, "process": corner.process, "level": corner.level, "temp": corner.temp,
                      "models": model_set, "library": str(library.relative_to(kit.kit_root(args.pdk))),
                      "supplies": {name: round(corners.LEVELS[corner.level] * volts, 6)
                                   for name, volts in corners.NOMINAL.items()},
                      "load_f": LOAD, "window_s": WINDOW,
                      "devices": {name: figures(DEVICES[name], corner.level, found["gate"][name],
                                                found["junction"][name], found["resistance"][name], args.pdk)
                                  for name in names},
                      "not_run": NOT_RUN, "later": LATER}
            records[corner.name] = record
    folder = record_folder(args.build, model_set)
    folder.mkdir(parents=True, exist_ok=True)
    for name, record in records.items():
        (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return records


def signoff_figures(record, rows):
    """name = number lines of the figures that the locked devices [[spec]] rows name."""
    from .kit_prm import median_error
    lines = []
    for name, figures in record["devices"].items():
        if name in COX_HELD:
            if figures["cox"] is None:
                raise charge.MeasurementError(f"{name}: {figures['cox_note']}, so no Cox to hold")
            lines.append(f"cox_{name} = {figures['cox']:.6e}")
    for name, figures in record["devices"].items():
        if figures["capga_over_cox"] is None:
            raise charge.MeasurementError(f"{name}: {figures['cox_note']}, so capga is not held to Cox")
        lines.append(f"capga_over_cox_{name} = {figures['capga_over_cox']:.6f}")
    lines.append(f"kit_prm_median_error_pct = {median_error(rows):.4f}")
    return lines


def table(record, rows):
    """Short text table of one corner."""
    kit = {(row.device, row.figure): row for row in rows}
    supplies = ", ".join(f"{name} class {volts:g} V" for name, volts in record["supplies"].items())
    out = [f"devices at {record['corner']} ({supplies}, {record['temp']:g} C, {record['models']} models); "
           f"resistances in kohm, ours/kit",
           f"{'device':16} {'capga':>8} {'capgp':>8} {'capda':>8} {'capdp':>8} {'Cox':>8} {'capga/Cox':>9}"
           f" {'static':>15} {'dynamic-high':>15} {'dynamic-low':>15}"]
    for name, figures in record["devices"].items():
        prefix = "capp" if DEVICES[name].ptype else "cap"
        cox = f"{figures['cox']:.5f}" if figures["cox"] else "-"
        ratio = f"{figures['capga_over_cox']:.3f}" if figures["capga_over_cox"] else "-"
        ohms = []
        for figure in ("static", "dynamic-high", "dynamic-low"):
            mark = "*" if figure == figures["exception"] else " "
            ohms.append(f"{figures[figure] / 1e3:7.2f}/{kit[(name, figure)].kit / 1e3:<6.2f}{mark}")
        out.append(f"{name:16} {figures['capga']:8.5f} {figures['capgp']:8.5f} {figures[prefix + 'da']:8.5f} "
                   f"{figures[prefix + 'dp']:8.5f} {cox:>8} {ratio:>9} " + " ".join(f"{text:>15}" for text in ohms))
    out.append("capga, capda in pF/um^2; capgp, capdp in pF/um (cappda, cappdp for p-type); Cox in F/m^2; "
               "* by the exception rule")
    for name, figures in record["devices"].items():
        out.append(f"Cox of {name}: {cox_status(figures)}")
    out.append("gate fit, fitted over measured less one, per size (W by L in um):")
    for name, figures in record["devices"].items():
        sizes = ", ".join(f"{w:g}x{l:g} {misfit:+.2f} %" for w, l, _, misfit in figures["gate_points"])
        out.append(f"  {name}: {sizes}")
    for group in (NOT_RUN, LATER):
        out.append(f"not run, {next(iter(group.values()))}: {', '.join(group)}")
    return "\n".join(out)


def cox_summary(recorded):
    """Markdown lines: the least and greatest capga/Cox of each device over the corners run, per model set."""
    sets = list(recorded)
    out = ["", "capga/Cox over the corners run (the sign-off rows hold it between 0.3 and 1 at three corners, with "
               "the combined models). Cox is read from the combined set's cards for both sets.", "",
           "| device | Cox (F/m^2) | " + " | ".join(f"least, {name} | greatest, {name}" for name in sets) + " |",
           "|---|---|" + "---|---|" * len(sets)]
    names = list(dict.fromkeys(name for records in recorded.values() for record in records.values()
                               for name in record["devices"]))
    for name in names:
        cells, cox = [], None
        for records in recorded.values():
            found = [(record["devices"][name]["capga_over_cox"], corner) for corner, record in records.items()
                     if name in record["devices"] and record["devices"][name]["capga_over_cox"] is not None]
            cox = cox or next(iter(records.values()))["devices"][name]["cox"]
            if not found:
                cells += ["compared only", "-"]
                continue
            low, high = min(found), max(found)
            cells += [f"{low[0]:.3f} at {low[1]}", f"{high[0]:.3f} at {high[1]}"]
        out.append(f"| {name} | {f'{cox:.4e}' if cox else '-'} | " + " | ".join(cells) + " |")
    return out


def fit_summary(recorded):
    """Markdown lines: the gate fit's worst size of each device over the corners run, per model set."""
    sets = list(recorded)
    out = ["", "Gate fit, capga W L + capgp 2W over each device's sizes, fitted over measured less one; the size and corner "
               "furthest off:", "", "| device | " + " | ".join(sets) + " |", "|---|" + "---|" * len(sets)]
    names = list(dict.fromkeys(name for records in recorded.values() for record in records.values()
                               for name in record["devices"]))
    for name in names:
        cells = []
        for records in recorded.values():
            found = [(abs(misfit), misfit, w, l, corner) for corner, record in records.items()
                     if name in record["devices"] for w, l, _, misfit in record["devices"][name]["gate_points"]]
            if not found:
                cells.append("-")
                continue
            _, misfit, w, l, corner = max(found)
            cells.append(f"{misfit:+.2f} % at {w:g} by {l:g} um, {corner}")
        out.append(f"| {name} | " + " | ".join(cells) + " |")
    return out
