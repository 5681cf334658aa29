"""Liberty (NLDM) text: the kit header, our writer and a small reader."""

import hashlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
PROCESSES = ("tt", "ss", "ff")
DIRECTIONS = ("input", "output", "inout", "internal")
SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
KIT_SLEW_CELL = f"{kit.LIBRARY}__inv_1"


class LibertyError(ValueError):
    pass


# data model

@dataclass
class Header:
    name: str
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate_from_library: float
    voltage_map: dict
    operating_conditions: str
    process: float
    power_pins: dict
    default_max_transition: float | None = None
    defaults: dict = field(default_factory=dict)
    defines: dict = field(default_factory=dict)
    tree_type: str | None = None
    nom_process: float | None = None
    nom_temperature: float | None = None
    nom_voltage: float | None = None

    def delay_thresholds(self):
        """The thresholds and slew derate as the delay benches read them."""
        return dict(self.thresholds) | {"slew_derate": float(self.slew_derate_from_library)}


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str | None = None
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    miller_rise: float | None = None
    miller_fall: float | None = None
    miller_rise_when: str | None = None
    miller_fall_when: str | None = None
    function: str | None = None
    three_state: str | None = None
    max_capacitance: float | None = None
    timing: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    notes: list = field(default_factory=list)


@dataclass
class Library:
    name: str
    process: str
    vdd: float
    temp: float
    header: Header
    cells: list
    comments: list


# reader

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<line_comment>//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>[^\s{}():;,"\\/]+)
""", re.VERBOSE | re.DOTALL)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _tokens(text, first_line):
    tokens, line, position = [], first_line, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 30].splitlines()[0]!r}")
        kind, value = match.lastgroup, match[0]
        if kind == "string":
            tokens.append(("string", re.sub(r"\\\r?\n", "", value[1:-1]), line))
        elif kind in ("punct", "word"):
            tokens.append((value if kind == "punct" else "word", value, line))
        line += value.count("\n")
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


def _value(token):
    kind, text, _ = token
    return float(text) if kind == "word" and NUMBER.fullmatch(text) else text


class _Parser:
    def __init__(self, tokens):
        self.tokens, self.position = tokens, 0

    def peek(self):
        return self.tokens[self.position]

    def take(self, *kinds):
        token = self.tokens[self.position]
        if token[0] not in kinds:
            found = token[1] or "end of file"
            raise LibertyError(f"line {token[2]}: expected {' or '.join(kinds)}, found {found!r}")
        self.position += 1
        return token

    def body(self, group, closing):
        while self.peek()[0] != closing:
            self.statement(group)

    def statement(self, group):
        _, name, line = self.take("word")
        kind = self.take(":", "(")[0]
        if kind == ":":
            if name in group["attributes"]:
                raise LibertyError(f"line {line}: attribute {name} given twice in {group['kind']}")
            group["attributes"][name] = _value(self.take("word", "string"))
            if self.peek()[0] == ";":
                self.take(";")
            return
        arguments = []
        while self.peek()[0] != ")":
            arguments.append(_value(self.take("word", "string")))
            if self.peek()[0] == ",":
                self.take(",")
        self.take(")")
        if self.peek()[0] == "{":
            self.take("{")
            child = _group(name, [str(argument) for argument in arguments], line)
            self.body(child, "}")
            self.take("}")
            group["groups"].append(child)
            return
        group["complex"].setdefault(name, []).append(arguments)
        if self.peek()[0] == ";":
            self.take(";")


def _group(kind, names, line):
    return {"kind": kind, "names": names, "line": line, "attributes": {}, "complex": {}, "groups": []}


def _parse(text, first_line=1):
    """Every top-level statement of the text, as the contents of one root group."""
    parser = _Parser(_tokens(text, first_line))
    root = _group("root", [], first_line)
    parser.body(root, "end")
    return root


def read_library(path):
    """The library group of a Liberty file as nested dicts.

    Each group is {"kind", "names", "line", "attributes", "complex", "groups"}; simple
    attribute values are floats where they parse as numbers, complex attributes keep every
    occurrence as a list of argument lists.
    """
    root = _parse(Path(path).read_text())
    if root["attributes"] or root["complex"] or len(root["groups"]) != 1 or root["groups"][0]["kind"] != "library":
        raise LibertyError(f"{path}: expected exactly one library group and nothing else")
    return root["groups"][0]


def find_groups(group, kind):
    return [child for child in group["groups"] if child["kind"] == kind]


def _numbers(text, where):
    items = str(text).replace(",", " ").split()
    if not items or not all(NUMBER.fullmatch(item) for item in items):
        raise LibertyError(f"{where}: {text!r} is not a list of numbers")
    return [float(item) for item in items]


def read_table(group):
    """A timing table group (cell_rise and the like) as a Table."""
    where = f"line {group['line']}: {group['kind']}"
    for name in ("index_1", "index_2", "values"):
        if name not in group["complex"]:
            raise LibertyError(f"{where} has no {name}")
    index_1 = _numbers(group["complex"]["index_1"][0][0], where)
    index_2 = _numbers(group["complex"]["index_2"][0][0], where)
    values = [_numbers(row, where) for row in group["complex"]["values"][0]]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
    return Table(index_1, index_2, values)


# kit header

def _cut(text, pattern, start=0):
    match = re.compile(pattern, re.M).search(text, start)
    return match.start() if match else None


def _power_pins(text, path):
    """pg_pin groups of the kit's first cell, read before its first pin group."""
    start = _cut(text, r"^[ \t]*cell\s*\(")
    if start is None:
        raise LibertyError(f"{path}: no cell to take the pg_pin groups from")
    ends = [_cut(text, r"^[ \t]*(cell|pin)\s*\(", start + 1), len(text)]
    end = min(position for position in ends if position is not None)
    first_line = text.count("\n", 0, start) + 1
    cell = _parse(text[start:end] + "\n}\n", first_line)["groups"][0]
    pins = {group["names"][0]: dict(group["attributes"]) for group in find_groups(cell, "pg_pin")}
    missing = [name for name in POWER_PINS if name not in pins]
    if missing:
        raise LibertyError(f"{path}: first cell has no pg_pin {', '.join(missing)}")
    return {name: pins[name] for name in sorted(pins) if name in POWER_PINS}


def _library_head(text, path):
    """The library group cut at the first cell, so no table of a cell is ever read."""
    end = _cut(text, r"^[ \t]*cell\s*\(")
    head = text if end is None else text[:end] + "\n}\n"
    libraries = find_groups(_parse(head), "library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: expected one library group, found {len(libraries)}")
    return libraries[0]


def read_header(path):
    """Library-level attributes of a kit Liberty file and the pg_pin groups of its first cell."""
    text = Path(path).read_text()
    library = _library_head(text, path)
    attributes, complex_ = library["attributes"], library["complex"]

    required = ["delay_model", *UNITS, *THRESHOLDS, "slew_derate_from_library"]
    missing = [name for name in required if name not in attributes]
    missing += [name for name in ("capacitive_load_unit", "voltage_map") if name not in complex_]
    conditions = find_groups(library, "operating_conditions")
    if not conditions or "process" not in conditions[0]["attributes"]:
        missing.append("operating_conditions process")
    if missing:
        raise LibertyError(f"{path}: header has no {', '.join(missing)}")

    numeric = [*THRESHOLDS, "slew_derate_from_library"]
    words = [name for name in numeric if not isinstance(attributes[name], float)]
    if words:
        raise LibertyError(f"{path}: {', '.join(words)} not a number")
    load_unit = complex_["capacitive_load_unit"][0]
    if len(load_unit) != 2 or not isinstance(load_unit[0], float):
        raise LibertyError(f"{path}: capacitive_load_unit {load_unit} is not (number, unit)")
    voltage_map = {}
    for entry in complex_["voltage_map"]:
        if len(entry) != 2 or not isinstance(entry[1], float):
            raise LibertyError(f"{path}: voltage_map {entry} is not (name, volts)")
        voltage_map[str(entry[0])] = entry[1]

    corner_defaults = ("default_max_transition", "default_operating_conditions")
    defaults = {name: value for name, value in attributes.items()
                if name.startswith("default_") and name not in corner_defaults}
    defines = {}
    for entry in complex_.get("define", []):
        if entry and entry[0] in defaults:
            defines[entry[0]] = tuple(str(item) for item in entry)
    condition = conditions[0]

    return Header(
        name=library["names"][0] if library["names"] else "",
        delay_model=attributes["delay_model"],
        **{name: attributes[name] for name in UNITS},
        capacitive_load_unit=(load_unit[0], str(load_unit[1])),
        thresholds={name: attributes[name] for name in THRESHOLDS},
        slew_derate_from_library=attributes["slew_derate_from_library"],
        voltage_map=voltage_map,
        operating_conditions=condition["names"][0] if condition["names"] else "",
        process=condition["attributes"]["process"],
        tree_type=condition["attributes"].get("tree_type"),
        power_pins=_power_pins(text, path),
        default_max_transition=attributes.get("default_max_transition"),
        defaults=defaults,
        defines=defines,
        nom_process=attributes.get("nom_process"),
        nom_temperature=attributes.get("nom_temperature"),
        nom_voltage=attributes.get("nom_voltage"),
    )


def _cell_group(text, name, path):
    """One cell group, parsed from its own text up to the next cell."""
    match = re.compile(rf'^[ \t]*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', re.M).search(text)
    if not match:
        raise LibertyError(f"{path}: no cell {name}")
    end = _cut(text, r"^[ \t]*cell\s*\(", match.end())
    first_line = text.count("\n", 0, match.start()) + 1
    root = _group("root", [], first_line)
    try:
        _Parser(_tokens(text[match.start():end], first_line)).statement(root)
    except LibertyError as error:
        raise LibertyError(f"{path}: cell {name}: {error}") from None
    if not root["groups"]:
        raise LibertyError(f"{path}: line {first_line}: cell {name} is not a group")
    return root["groups"][0]


def _first_group(group, kind):
    for child in group["groups"]:
        if child["kind"] == kind:
            return child
        found = _first_group(child, kind)
        if found is not None:
            return found
    return None


def kit_slew_index(path, cell=KIT_SLEW_CELL):
    """index_1 of the first cell_rise table of one kit cell, in seconds.

    The kit's lu_table_template holds placeholder indices (1, 2, ... 7), so the index comes from a cell's
    own table. Only that cell's text is parsed, because a kit file holds several hundred cells.
    """
    text = Path(path).read_text()
    unit = _library_head(text, path)["attributes"].get("time_unit")
    if unit is None:
        raise LibertyError(f"{path}: header has no time_unit")
    if unit not in TIME_UNITS:
        raise LibertyError(f"{path}: time_unit {unit!r} is not one of {', '.join(TIME_UNITS)}")
    rise = _first_group(_cell_group(text, cell, path), "cell_rise")
    if rise is None:
        raise LibertyError(f"{path}: cell {cell} has no cell_rise table")
    where = f"{path}: line {rise['line']}: cell {cell} cell_rise"
    if "index_1" not in rise["complex"]:
        raise LibertyError(f"{where} has no index_1")
    index = _numbers(rise["complex"]["index_1"][0][0], where)
    if len(index) < 2 or index[0] <= 0 or any(high <= low for low, high in zip(index, index[1:])):
        raise LibertyError(f"{where}: index_1 {index} is not a rising list of positive slews")
    return [value * TIME_UNITS[unit] for value in index]


def nearest_kit_file(process, vdd, temp, pdk="sky130A"):
    """The kit Liberty file nearest the corner, within the same process."""
    return kit.liberty_files(pdk)[kit.nearest_kit_corner(process, vdd, temp, pdk)]


def kit_header(process, vdd, temp, pdk="sky130A"):
    return read_header(nearest_kit_file(process, vdd, temp, pdk))


# operating conditions

def conditions_name(process, vdd, temp):
    if process not in PROCESSES:
        raise LibertyError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    degrees = round(temp)
    if abs(temp - degrees) > 1e-9:
        raise LibertyError(f"temperature {temp} C is not a whole number of degrees")
    if abs(vdd * 100 - round(vdd * 100)) > 1e-6:
        raise LibertyError(f"supply {vdd} V does not fit in two decimals")
    temperature = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{process}_{temperature}C_{vdd:.2f}".replace(".", "v")


# writer

def _number(value, digits=6):
    value = float(value) + 0.0   # -0.0 becomes 0.0
    if not math.isfinite(value):
        raise LibertyError(f"cannot write {value} in Liberty")
    return f"{value:.{digits}g}"


def _header_value(value):
    return _number(value, 10) if isinstance(value, float) else _quote(value)


def _quote(text):
    text = str(text)
    if '"' in text or "\n" in text or "\\" in text:
        raise LibertyError(f"cannot quote {text!r} in Liberty")
    return f'"{text}"'


def _comment(text):
    if "*/" in text:
        raise LibertyError(f"comment {text!r} holds */")
    return [f"/* {line} */" for line in str(text).splitlines() or [""]]


def _index(values, where):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise LibertyError(f"{where}: index {values} is not a list of finite numbers")
    if np.any(np.diff(array) <= 0):
        raise LibertyError(f"{where}: index {values} does not rise strictly")
    return ", ".join(_number(value) for value in array)


def _template_name(index_1, index_2):
    digest = hashlib.sha1(f"{index_1};{index_2}".encode()).hexdigest()[:8]
    return f"zinc_{index_1.count(',') + 1}x{index_2.count(',') + 1}_{digest}"


def _table_lines(kind, table, where):
    index_1, index_2 = _index(table.index_1, where), _index(table.index_2, where)
    values = np.asarray(table.values, dtype=float)
    if values.shape != (len(table.index_1), len(table.index_2)):
        expected = f"{len(table.index_1)} by {len(table.index_2)}"
        raise LibertyError(f"{where}: {kind} values are {values.shape}, not {expected}")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{where}: {kind} holds a value that is not finite")
    rows = [", ".join(_number(value) for value in row) for row in values]
    lines = [f"{kind} ({_quote(_template_name(index_1, index_2))}) {{",
             f"    index_1 ({_quote(index_1)});",
             f"    index_2 ({_quote(index_2)});"]
    for number, row in enumerate(rows):
        opening = "    values (" if number == 0 else "        "
        closing = ");" if number == len(rows) - 1 else ", \\"
        lines.append(f"{opening}{_quote(row)}{closing}")
    lines.append("}")
    return lines, (index_1, index_2)


def _indent(lines, depth=1):
    return ["    " * depth + line if line else "" for line in lines]


def _arc_lines(arc, pin, names, where, templates):
    if arc.related_pin not in names:
        raise LibertyError(f"{where}: pin {pin.name} has an arc from {arc.related_pin}, which the cell lacks")
    if arc.timing_sense not in SENSES:
        raise LibertyError(f"{where}: timing_sense {arc.timing_sense!r} is not one of {', '.join(SENSES)}")
    lines = [f"related_pin : {_quote(arc.related_pin)};",
             f"timing_sense : {_quote(arc.timing_sense)};",
             f"timing_type : {_quote(arc.timing_type)};"]
    if arc.when is not None:
        lines.append(f"when : {_quote(arc.when)};")
    tables = [(kind, getattr(arc, kind)) for kind in TABLES if getattr(arc, kind) is not None]
    if not tables:
        raise LibertyError(f"{where}: arc {arc.related_pin} to {pin.name} has no table")
    if arc.timing_type not in TIMING_TYPES:
        raise LibertyError(f"{where}: timing_type {arc.timing_type!r} is not one of {', '.join(TIMING_TYPES)}")
    disable = arc.timing_type == "three_state_disable"
    for edge in ("rise", "fall"):
        if disable:
            if getattr(arc, f"{edge}_transition") is not None:
                raise LibertyError(f"{where}: disable arc {arc.related_pin} to {pin.name} has a {edge}_transition")
            continue
        if (getattr(arc, f"cell_{edge}") is None) != (getattr(arc, f"{edge}_transition") is None):
            raise LibertyError(f"{where}: arc {arc.related_pin} to {pin.name} "
                               f"needs both cell_{edge} and {edge}_transition")
    for kind, table in tables:
        table_lines, indices = _table_lines(kind, table, f"{where} {arc.related_pin} to {pin.name}")
        templates.add(indices)
        lines += table_lines
    if disable:
        # a move to Z has no slew, and OpenSTA asks for the tables, so they are written as a scalar 0
        for edge in ("rise", "fall"):
            if getattr(arc, f"cell_{edge}") is not None:
                lines += [f'{edge}_transition ("scalar") {{', '    values ("0");', "}"]
    return ["timing () {", *_indent(lines), "}"]


def _pin_lines(pin, names, where, templates):
    if pin.direction not in DIRECTIONS:
        raise LibertyError(f"{where}: pin {pin.name} direction {pin.direction!r} is not one of {', '.join(DIRECTIONS)}")
    lines = [f"direction : {_quote(pin.direction)};"]
    for attribute, value in (("function", pin.function), ("three_state", pin.three_state)):
        if value is not None:
            lines.append(f"{attribute} : {_quote(value)};")
    lines += ['related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']
    numbers = (("capacitance", pin.capacitance), ("rise_capacitance", pin.rise_capacitance),
               ("fall_capacitance", pin.fall_capacitance), ("miller_rise_capacitance", pin.miller_rise),
               ("miller_fall_capacitance", pin.miller_fall), ("max_capacitance", pin.max_capacitance))
    for attribute, value in numbers:
        if value is not None:
            lines.append(f"{attribute} : {_number(value)};")
    for attribute in ("miller_rise_when", "miller_fall_when"):
        if getattr(pin, attribute) is not None:
            lines.append(f"{attribute} : {_quote(getattr(pin, attribute))};")
    for arc in pin.timing:
        lines += _arc_lines(arc, pin, names, where, templates)
    return [f"pin ({_quote(pin.name)}) {{", *_indent(lines), "}"]


def _cell_lines(cell, header, templates):
    where = f"cell {cell.name}"
    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names):
        raise LibertyError(f"{where}: a pin name appears twice")
    lines = []
    for note in cell.notes:
        lines += _comment(note)
    lines.append(f"area : {_number(cell.area)};")
    for name, attributes in header.power_pins.items():
        lines.append(f"pg_pin ({_quote(name)}) {{")
        lines += _indent([f"{key} : {_header_value(value)};" for key, value in attributes.items()])
        lines.append("}")
    for pin in cell.pins:
        lines += _pin_lines(pin, names, where, templates)
    return [f"cell ({_quote(cell.name)}) {{", *_indent(lines), "}"]


def _header_lines(library):
    header = library.header
    if not header.operating_conditions.startswith(library.process + "_"):
        raise LibertyError(f"kit header {header.operating_conditions} is not of process {library.process}")
    conditions = conditions_name(library.process, library.vdd, library.temp)
    number, unit = header.capacitive_load_unit
    lines = ["define (miller_rise_capacitance, pin, float);",
             "define (miller_fall_capacitance, pin, float);",
             "define (miller_rise_when, pin, string);",
             "define (miller_fall_when, pin, string);"]
    lines += [f"define ({', '.join(entry)});" for name, entry in header.defines.items()]
    lines += [f"delay_model : {_quote(header.delay_model)};"]
    lines += [f"{name} : {_quote(getattr(header, name))};" for name in UNITS]
    lines += [f"capacitive_load_unit ({_number(number, 10)}, {_quote(unit)});"]
    lines += [f"{name} : {_number(header.thresholds[name], 10)};" for name in THRESHOLDS]
    lines += [f"slew_derate_from_library : {_number(header.slew_derate_from_library, 10)};"]
    if header.default_max_transition is not None:
        lines.append(f"default_max_transition : {_number(header.default_max_transition, 10)};")
    # Leave out the kit's default_wire_load, since we write no wire_load group for it to name and OpenSTA warns.
    lines += [f"{name} : {_header_value(value)};" for name, value in header.defaults.items()
              if name != "default_wire_load"]
    for name, volts in header.voltage_map.items():
        lines.append(f"voltage_map ({_quote(name)}, {_number(0.0 if volts == 0 else library.vdd)});")
    lines += [f"nom_process : {_number(header.process, 10)};",
              f"nom_temperature : {_number(library.temp)};",
              f"nom_voltage : {_number(library.vdd)};",
              f"operating_conditions ({_quote(conditions)}) {{",
              f"    process : {_number(header.process, 10)};",
              f"    temperature : {_number(library.temp)};",
              f"    voltage : {_number(library.vdd)};"]
    if header.tree_type is not None:
        lines.append(f"    tree_type : {_quote(header.tree_type)};")
    lines += ["}", f"default_operating_conditions : {_quote(conditions)};"]
    return lines


def library_text(library):
    if not library.comments:
        raise LibertyError(f"library {library.name} has no comment for its first line")
    header = _header_lines(library)
    templates, cells = set(), []
    for cell in library.cells:
        cells += [""] + _cell_lines(cell, library.header, templates)
    names = sorted(_template_name(*pair) for pair in templates)
    if len(set(names)) != len(names):
        raise LibertyError(f"library {library.name}: two table indices share a template name")

    # Templates are named by their first use, not by their index text, so that an index moving in its
    # sixth digit leaves every group name of the library as it was.
    text = "\n".join(cells)
    first = sorted(templates, key=lambda pair: text.index(f'"{_template_name(*pair)}"'))
    renamed = {_template_name(*pair): f"zinc_{pair[0].count(',') + 1}x{pair[1].count(',') + 1}_{number}"
               for number, pair in enumerate(first, 1)}
    cells = [re.sub(r'"(zinc_\d+x\d+_[0-9a-f]{8})"', lambda found: f'"{renamed[found[1]]}"', line) for line in cells]
    template_lines = []
    for index_1, index_2 in first:
        template_lines += [f"lu_table_template ({_quote(renamed[_template_name(index_1, index_2)])}) {{",
                           '    variable_1 : "input_net_transition";',
                           '    variable_2 : "total_output_net_capacitance";',
                           f"    index_1 ({_quote(index_1)});",
                           f"    index_2 ({_quote(index_2)});",
                           "}"]
    lines = []
    for comment in library.comments:
        lines += _comment(comment)
    lines.append(f"library ({_quote(library.name)}) {{")
    lines += _indent(header + template_lines + cells)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(library, path):
    text = library_text(library)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
