"""Our resistances against the IRSIM parameter files that the kit ships, read at run time and never copied."""

import re
from dataclasses import dataclass

import numpy as np

from . import kit

FIGURES = ("static", "dynamic-high", "dynamic-low")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"resistance\s+sky130_fd_pr__(\S+)\s+(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*(?:;.*)?")


@dataclass(frozen=True)
class Row:
    corner: str
    device: str
    figure: str
    ours: float
    kit: float
    bound: bool      # a well-defined figure; the exception-rule figures are shown only

    @property
    def error_pct(self):
        return 100 * (self.ours / self.kit - 1)

    @property
    def kind(self):
        return kind(self.device, self.figure)


def kind(device, figure):
    ptype = device.startswith("pfet")
    if figure == "static":
        return f"static, {'p' if ptype else 'n'}-type"
    if well_defined(device, figure):
        return f"{figure}, {'p' if ptype else 'n'}-type"
    return f"{figure}, {'p' if ptype else 'n'}-type (exception rule)"


def well_defined(device, figure):
    if figure == "static":
        return True
    return figure == ("dynamic-high" if device.startswith("pfet") else "dynamic-low")


def prm_path(corner_name, pdk="sky130A"):
    return kit.kit_root(pdk) / "libs.tech" / "irsim" / f"{pdk}_{corner_name}.prm"


def read(path):
    """{device: {figure: (w, l, ohms)}} from the resistance lines of one parameter file."""
    if not path.is_file():
        raise kit.KitError(f"kit parameter file {path} not found")
    out = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        text = line.strip()
        if not text.startswith("resistance"):
            continue
        found = LINE.fullmatch(text)
        if not found:
            raise kit.KitError(f"{path}:{number}: resistance line not understood: {text[:120]}")
        device, figure = found[1], found[2]
        if figure not in FIGURES:
            raise kit.KitError(f"{path}:{number}: unknown resistance figure {figure}")
        if figure in out.get(device, {}):
            raise kit.KitError(f"{path}:{number}: {device} {figure} given twice")
        out.setdefault(device, {})[figure] = (float(found[3]), float(found[4]), float(found[5]))
    if not out:
        raise kit.KitError(f"{path}: no resistance lines")
    return out


def compare(record, pdk="sky130A"):
    """Rows of every resistance of a devices record against the kit's file of the same corner."""
    path = prm_path(record["corner"], pdk)
    shipped = read(path)
    rows = []
    for device, figures in record["devices"].items():
        if device not in shipped:
            raise kit.KitError(f"{path}: no resistance of {device}")
        for figure in FIGURES:
            if figure not in shipped[device]:
                raise kit.KitError(f"{path}: no {figure} resistance of {device}")
            w, l, ohms = shipped[device][figure]
            if abs(w - figures["w"]) > 1e-9 or abs(l - figures["l"]) > 1e-9:
                raise kit.KitError(f"{path}: {device} {figure} is for w = {w:g}, l = {l:g} um, ours for "
                                   f"w = {figures['w']:g}, l = {figures['l']:g} um")
            if not ohms > 0:
                raise kit.KitError(f"{path}: {device} {figure} = {ohms:g} ohm is not a resistance")
            rows.append(Row(record["corner"], device, figure, figures[figure], ohms, well_defined(device, figure)))
    return rows


def median_error(rows):
    """Median of |relative error| in % over the well-defined rows."""
    values = [abs(row.error_pct) for row in rows if row.bound]
    if not values:
        raise ValueError("no well-defined resistance to compare")
    return float(np.median(values))


def worst(rows):
    """The row of largest |relative error|."""
    rows = list(rows)
    if not rows:
        raise ValueError("no resistance to compare")
    return max(rows, key=lambda row: abs(row.error_pct))


def by_kind(rows):
    out = {}
    for row in rows:
        out.setdefault(row.kind, []).append(row)
    return dict(sorted(out.items(), key=lambda item: (not item[1][0].bound, item[0])))


def histograms(rows, folder):
    """One PNG of the relative errors per figure and type."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, group in by_kind(rows).items():
        figure, axes = plt.subplots(figsize=(5, 3.2))
        axes.hist([row.error_pct for row in group], bins=20)
        axes.set_xlabel("ours against the kit's file (%)")
        axes.set_ylabel("device corners")
        axes.set_title(name, fontsize=10)
        figure.tight_layout()
        path = folder / (re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_") + ".png")
        figure.savefig(path, dpi=90)
        plt.close(figure)
        written.append(path)
    return written


def report(every, corner_names, runs):
    """Markdown of the comparison, one column group per model set: per figure and type, then per device."""
    sets = list(every)
    if not sets or not all(every.values()):
        raise ValueError("no resistance to report")
    first = every[sets[0]]
    grouped = {model_set: by_kind(rows) for model_set, rows in every.items()}
    out = ["# Devices against the kit's IRSIM parameter files", "",
           "Generated by `zinc-pins devices` with `--report`; do not edit. Runs:", ""]
    out += [f"- {name}: {runs[name]}" for name in sets]
    out += ["", f"Each resistance of the devices command at {len(corner_names)} corners against the `resistance` "
            f"line of the same device, figure and corner in the kit's libs.tech/irsim/sky130A_CORNER.prm, read at "
            f"run time. Error is ours over the kit's, less one. The sign-off figure kit_prm_median_error_pct is the "
            f"median |error| of the held figures at one corner, with the combined models; the exception-rule "
            f"figures are shown and not held.", "",
            "| figure | held | device corners | " + " | ".join(f"median error, {name}" for name in sets) + " | "
            + " | ".join(f"median abs error, {name}" for name in sets) + " | "
            + " | ".join(f"worst, {name}" for name in sets) + " |",
            "|---|---|---|" + "---|" * (3 * len(sets))]
    for name in grouped[sets[0]]:
        groups = [grouped[model_set].get(name, []) for model_set in sets]
        if not all(groups):
            raise ValueError(f"{name} is missing from a model set")
        errors = [[row.error_pct for row in group] for group in groups]
        fars = [worst(group) for group in groups]
        out.append(f"| {name} | {'yes' if groups[0][0].bound else 'no'} | {len(groups[0])} | "
                   + " | ".join(f"{np.median(values):+.1f} %" for values in errors) + " | "
                   + " | ".join(f"{np.median(np.abs(values)):.1f} %" for values in errors) + " | "
                   + " | ".join(f"{far.device} at {far.corner}: {far.error_pct:+.1f} %" for far in fars) + " |")
    out.append("")
    for model_set in sets:
        rows = every[model_set]
        medians = sorted(median_error([row for row in rows if row.corner == name]) for name in corner_names)
        out.append(f"With the {model_set} models, the median abs error of all held figures over all corners is "
                   f"{median_error(rows):.2f} %, and per corner it lies between {medians[0]:.2f} % and "
                   f"{medians[-1]:.2f} %.")
    devices = list(dict.fromkeys(row.device for row in first))
    out += ["", "Median error per device over the corners:", "",
            "| device | " + " | ".join(f"{figure}, {model_set}" for figure in FIGURES for model_set in sets) + " |",
            "|---|" + "---|" * (len(FIGURES) * len(sets))]
    for device in devices:
        cells = []
        for figure in FIGURES:
            mark = "" if well_defined(device, figure) else " (exception rule)"
            for model_set in sets:
                errors = [row.error_pct for row in every[model_set] if row.device == device and row.figure == figure]
                cells.append(f"{np.median(errors):+.1f} %{mark}" if errors else "-")
        out.append(f"| {device} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"
