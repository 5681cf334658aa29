"""A model file cut from the kit's library to the devices a deck instantiates."""

import hashlib
import os
import re
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

FORMAT = 1
NAME = re.compile(r"[a-z_][a-z0-9_]*")
ASSIGNED = re.compile(r"(?<![=!<>])\b([a-z_][a-z0-9_]*)\s*=(?!=)")
BIN = re.compile(r"^(.*)\.\d+$")


class CutError(RuntimeError):
    pass


@dataclass
class Block:
    """One top-level statement of the kit's text, with its raw lines (continuations and subcircuit bodies)."""

    kind: str                 # param, model, subckt, option
    lines: list
    names: set = field(default_factory=set)
    words: set = field(default_factory=set)


def uncommented(line):
    """The line without its inline comment, for reading names only; the cut keeps raw lines."""
    line = line.split(";", 1)[0]
    line = re.split(r"\s\$", line, maxsplit=1)[0]
    return line.lower()


def file_text(path, section=None):
    """The text of a file, or of one section of it, and the number of lines before it."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CutError(f"model file {path} cannot be read ({error.strerror})") from None
    if section is None:
        return text, 0
    found = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(section)}[ \t]*(;[^\n]*)?$(.*?)^[ \t]*\.endl\b", text,
                      re.S | re.M | re.I)
    if not found:
        raise CutError(f"{path} has no section {section} ended by .endl")
    other = re.search(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*(;[^\n]*)?$", found[2], re.M | re.I)
    if other:
        raise CutError(f"{path}: section {section} is not ended before section {other[1]} starts")
    return found[2], text[:found.start(2)].count("\n")


def statements(path, text, offset=0):
    """(line number, [raw lines]) of each statement, a continuation joined to the line it continues."""
    out = []
    for number, line in enumerate(text.split("\n"), 1 + offset):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise CutError(f"{path}: line {number}: a continuation with no statement before it")
            out[-1][1].append(line)
            continue
        out.append((number, [line]))
    return out


def source(path, number, target):
    """An included file, or an error naming the file and line that include it."""
    target = Path(path).parent / target.strip("\"'")
    if not target.is_file():
        raise CutError(f"{path}: line {number}: included file {target} cannot be read")
    return target


def body_lines(path, seen):
    """Raw lines of a file included inside a subcircuit body, its own includes read in place."""
    path = Path(path).resolve()
    if path in seen:
        raise CutError(f"{path} includes itself")
    out = []
    for number, lines in statements(path, *file_text(path)):
        words = lines[0].split()
        if words[0].lower() in (".include", ".inc"):
            out += body_lines(source(path, number, words[1]), seen + (path,))
        else:
            out += lines
    return out


def read(path, section=None, seen=()):
    """Every top-level block of the file (or of its section), includes read in place, in order."""
    path = Path(path).resolve()
    if path in seen:
        raise CutError(f"{path} includes itself")
    text, offset = file_text(path, section)
    blocks, open_block, depth, opened = [], None, 0, 0
    for number, lines in statements(path, text, offset):
        words = lines[0].split()
        first = words[0].lower()
        if open_block is not None:
            if first in (".include", ".inc") and len(words) >= 2:
                lines = body_lines(source(path, number, words[1]), seen + (path,))
            open_block.lines += lines
            open_block.words |= set(NAME.findall(" ".join(uncommented(line) for line in lines)))
            if first.startswith(".subckt"):
                depth += 1
            elif first.startswith(".ends"):
                depth -= 1
                if depth == 0:
                    blocks.append(open_block)
                    open_block = None
            continue
        if first in (".include", ".inc"):
            if len(words) < 2:
                raise CutError(f"{path}: line {number}: .include names no file")
            blocks += read(source(path, number, words[1]), None, seen + (path,))
        elif first == ".lib":
            if len(words) < 3:
                raise CutError(f"{path}: line {number}: .lib names no file and section")
            blocks += read(source(path, number, words[1]), words[2], seen + (path,))
        elif first.startswith(".subckt"):
            if len(words) < 2:
                raise CutError(f"{path}: line {number}: .subckt names no subcircuit")
            open_block, depth, opened = Block("subckt", list(lines), {words[1].lower()}), 1, number
            open_block.words = set(NAME.findall(" ".join(uncommented(line) for line in lines[1:])))
            open_block.words |= set(NAME.findall(" ".join(uncommented(lines[0]).split()[2:])))
        elif first.startswith(".ends"):
            raise CutError(f"{path}: line {number}: .ends with no .subckt")
        elif first == ".model":
            if len(words) < 3:
                raise CutError(f"{path}: line {number}: .model names no model and type")
            name = words[1].lower()
            base = BIN.match(name)
            text = " ".join(uncommented(line) for line in lines)
            blocks.append(Block("model", list(lines), {base[1] if base else name},
                                set(NAME.findall(" ".join(text.split()[3:])))))
        elif first == ".param":
            text = " ".join(uncommented(line) for line in lines)[len(".param"):]
            names = set(ASSIGNED.findall(text))
            if not names:
                raise CutError(f"{path}: line {number}: .param assigns nothing")
            blocks.append(Block("param", list(lines), names, set(NAME.findall(text)) - names))
        elif first == ".func":
            text = " ".join(uncommented(line) for line in lines)[len(".func"):]
            name = NAME.match(text.strip())
            if not name:
                raise CutError(f"{path}: line {number}: .func names no function")
            blocks.append(Block("param", list(lines), {name[0]}, set(NAME.findall(text)) - {name[0]}))
        elif first in (".option", ".options"):
            blocks.append(Block("option", list(lines)))
        else:
            raise CutError(f"{path}: line {number}: {words[0]} is not read in a model file")
    if open_block is not None:
        raise CutError(f"{path}: line {opened}: .subckt {sorted(open_block.names)[0]} has no .ends")
    return blocks


@lru_cache(maxsize=None)
def library_blocks(library, section):
    return tuple(read(library, section))


def files_read(path, section=None):
    """Every file that the file (or its section) reads, includes followed to any depth, in order."""
    path = Path(path).resolve()
    text, offset = file_text(path, section)
    files = [path]
    for number, lines in statements(path, text, offset):
        words = lines[0].split()
        first = words[0].lower()
        if first in (".include", ".inc") and len(words) >= 2:
            files += files_read(source(path, number, words[1]))
        elif first == ".lib" and len(words) >= 3:
            files += files_read(source(path, number, words[1]), words[2])
    return files


@lru_cache(maxsize=None)
def section_digest(library, section):
    """SHA-256 over the name and content of every file the section reads, and the cut's format."""
    parts = [f"cut format {FORMAT}"]
    for path in files_read(library, section):
        parts.append(f"{path.name}:{hashlib.sha256(path.read_bytes()).hexdigest()}")
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def instantiated(deck):
    """Subcircuit names of X lines and model names of M lines in the deck, less those it defines itself."""
    logical = []
    for line in deck.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and logical:
            logical[-1] += " " + stripped[1:]
        else:
            logical.append(stripped)
    defined, used = set(), set()
    for line in logical:
        # parameters may be written with spaces around their =
        words = re.sub(r"\s*=\s*", "=", uncommented(line)).split()
        if not words:
            continue
        if words[0].startswith(".subckt") and len(words) > 1:
            defined.add(words[1])
        elif words[0] == ".model" and len(words) > 1:
            base = BIN.match(words[1])
            defined.add(base[1] if base else words[1])
        elif words[0][0] in "xm":
            positional = [word for word in words[1:] if "=" not in word]
            if positional:
                used.add(positional[-1] if words[0][0] == "x" else positional[min(4, len(positional) - 1)])
    return sorted(used - defined)


def cut(library, section, deck):
    """The text of a model library holding only what the deck's devices need, as one section of the same name."""
    blocks = library_blocks(str(Path(library).resolve()), section)
    defines = {}
    for index, block in enumerate(blocks):
        for name in block.names:
            defines.setdefault(name, []).append(index)

    wanted = instantiated(deck)
    missing = [name for name in wanted if name not in defines]
    if missing:
        raise CutError(f"no card of {', '.join(missing)} in section {section} of {library}")
    keep = {index for index, block in enumerate(blocks) if block.kind == "option"}
    pending = [index for name in wanted for index in defines[name]]
    while pending:
        index = pending.pop()
        if index in keep:
            continue
        keep.add(index)
        for word in blocks[index].words:
            pending += [found for found in defines.get(word, ()) if found not in keep]

    devices = ", ".join(wanted)
    lines = [f"* zinc-pins: models of {devices or 'no device'}, cut from {library} section {section}", f".lib {section}"]
    for index in sorted(keep):
        lines += blocks[index].lines
    lines += [f".endl {section}", ""]
    return "\n".join(lines)


def write_cut(library, section, deck, folder):
    """Writes the cut file under folder, named by its content, and returns its path."""
    text = cut(library, section, deck)
    digest = hashlib.sha256(text.encode()).hexdigest()[:20]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{section}_{digest}.spice"
    if not path.exists():
        handle, temporary = tempfile.mkstemp(dir=folder, suffix=".tmp")
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.replace(temporary, path)
    return path
