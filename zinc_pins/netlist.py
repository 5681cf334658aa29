"""Cell netlists and cell.toml."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_hvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
POWER, GROUND = ("VPWR", "VPB"), ("VGND", "VNB")
SITE_UM2 = 0.46 * 2.72


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    device: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0

    @property
    def ptype(self):
        return self.device.startswith("pfet")

    def terminals(self):
        return {"g": self.g, "d": self.d, "s": self.s}


@dataclass
class Capacitor:
    name: str
    plus: str
    minus: str
    farads: float


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    inputs: list
    outputs: list
    functions: dict
    area: float
    folder: Path
    three_state: dict = field(default_factory=dict)
    notes: str = ""
    capacitors: list = field(default_factory=list)
    inouts: list = field(default_factory=list)
    deck: str = ""    # the deck class; cells of one class share a deck
    left_out: dict = field(default_factory=dict)
    text: str = ""    # the subcircuit, for a cell read from a library file rather than its own folder

    @property
    def pins(self):
        """Pins with a capacitance: inputs, then inouts."""
        return self.inputs + self.inouts

    @property
    def spice(self):
        return self.folder / f"{self.name}.spice"

    @property
    def buses(self):
        """Pins that another driver can hold: inouts, then outputs with a three_state."""
        return self.inouts + [pin for pin in self.outputs if pin in self.three_state and pin not in self.inouts]

    def netlist_text(self):
        return self.text or self.spice.read_text()

    def nodes(self):
        found = []
        for device in self.devices:
            for node in (device.d, device.g, device.s):
                if node not in found:
                    found.append(node)
        for capacitor in self.capacitors:
            for node in (capacitor.plus, capacitor.minus):
                if node not in found:
                    found.append(node)
        return found

    def internal(self):
        return [node for node in self.nodes() if node not in self.ports]


def _number(text, what, where):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(u)?", text.strip(), re.I)
    if not found:
        raise NetlistError(f"{where}: {what}={text} is not a number")
    value = float(found[1])
    return value * 1e-6 if found[2] else value


def read_spice(path, name=None):
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path}: no such netlist")
    return parse_spice(path.read_text(), path.name, name, str(path))


def parse_spice(text, where_file, name=None, label=None):
    """Name, ports, devices and capacitors of the one subcircuit in text; where_file names its lines in errors, label
    the whole text (where_file by default)."""
    label = label or where_file
    lines, joined = text.split("\n"), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    subckt, devices, capacitors = None, [], []
    for number, line in enumerate(joined, 1):
        words = line.split("*", 1)[0].split() if not line.lstrip().startswith("*") else []
        if not words:
            continue
        where = f"{where_file}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if subckt:
                raise NetlistError(f"{where}: a second .subckt in one cell netlist")
            subckt = (words[1], words[2:])
        elif head == ".ends":
            break
        elif head.startswith("x") and subckt:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5:
                raise NetlistError(f"{where}: a device has d g s b and its model, not {' '.join(nodes)}")
            model = nodes[4]
            device = model.removeprefix("sky130_fd_pr__")
            if device not in DEVICES or not model.startswith("sky130_fd_pr__"):
                raise NetlistError(f"{where}: unknown device {model}")
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: {words[0]} has no w or l")
            sizes = {key: _number(params.get(key, "0"), key, where) for key in ("w", "l", "ad", "as", "pd", "ps")}
            devices.append(Device(words[0], device, *nodes[:4], sizes["w"], sizes["l"], sizes["ad"], sizes["as"],
                                  sizes["pd"], sizes["ps"]))
        elif head.startswith("c") and subckt and len(words) == 4:
            farads = re.fullmatch(r"(\d*\.?\d+(?:e[-+]?\d+)?)(f|p)?", words[3].lower())
            if not farads:
                raise NetlistError(f"{where}: capacitor value {words[3]} is not a number")
            scale = {"f": 1e-15, "p": 1e-12, None: 1.0}[farads[2]]
            capacitors.append(Capacitor(words[0], words[1], words[2], float(farads[1]) * scale))
        elif subckt and not head.startswith("."):
            raise NetlistError(f"{where}: unknown element {words[0]}")
    if not subckt:
        raise NetlistError(f"{label}: no .subckt")
    if name and subckt[0] != name:
        raise NetlistError(f"{label}: .subckt {subckt[0]}, not {name}")
    if not devices:
        raise NetlistError(f"{label}: no devices")
    return subckt[0], subckt[1], devices, capacitors


def read_cell(folder):
    folder = Path(folder)
    config = folder / "cell.toml"
    if not config.exists():
        raise NetlistError(f"{folder}: no cell.toml")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{config}: {error}") from None
    name = data.get("name") or folder.name
    _, ports, devices, capacitors = read_spice(folder / f"{name}.spice", name)
    for key in ("inputs", "outputs", "function"):
        if key not in data:
            raise NetlistError(f"{config}: no {key}")
    for pin in data["inputs"] + data["outputs"]:
        if pin not in ports:
            raise NetlistError(f"{config}: pin {pin} is no port of {name}")
    for port in ports:
        if port not in data["inputs"] + data["outputs"] + list(POWER + GROUND):
            raise NetlistError(f"{config}: port {port} of {name} is no pin, supply or well")
    for output in data["outputs"]:
        if output not in data["function"]:
            raise NetlistError(f"{config}: output {output} has no function")
    three_state = dict(data.get("three_state", {}))
    inouts = list(data.get("inouts", []))
    for pin in inouts:
        if pin not in data["outputs"]:
            raise NetlistError(f"{config}: inout {pin} is not among the outputs")
        if pin not in three_state:
            raise NetlistError(f"{config}: inout {pin} has no three_state")
    for pin in three_state:
        if pin not in inouts:
            raise NetlistError(f"{config}: three_state {pin} is not an inout")
    left_out = dict(data.get("left_out", {}))
    for arc, reason in left_out.items():
        pin, _, output = arc.partition("-")
        if pin not in data["inputs"] + inouts or output not in data["outputs"] or pin == output or not str(reason).strip():
            raise NetlistError(f"{config}: left_out {arc} is not PIN-OUTPUT of {name} with a reason")
    return Cell(name, ports, devices, list(data["inputs"]), list(data["outputs"]), dict(data["function"]),
                float(data.get("sites", 0)) * SITE_UM2, folder, three_state, data.get("notes", ""),
                capacitors, inouts, str(data.get("deck", name)), left_out)


def read_cells(folder, names=None):
    folder = Path(folder)
    found = sorted(path.parent for path in folder.glob("*/cell.toml"))
    if not found:
        raise NetlistError(f"{folder}: no cells")
    cells = [read_cell(path) for path in found]
    if names:
        unknown = set(names) - {cell.name for cell in cells}
        if unknown:
            raise NetlistError(f"no cell {', '.join(sorted(unknown))} in {folder}")
        cells = [cell for cell in cells if cell.name in names]
    return cells
