"""Raw simulator results on disk, keyed by everything that made them."""

import hashlib
import io
import json
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import ngspice

FORMAT = 2


def commit():
    """The work tree's commit as git describes it, marked dirty where it holds changes."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"


def key(deck, commands, models, version):
    """SHA-256 of the bench group's deck text, the analysis commands (alters, options, temperature), models, ngspice,
    the version of ngspice.Session's checks of a raw run, and format."""
    text = "\n".join([f"format {FORMAT}", f"ngspice {version}", f"acceptance {ngspice.ACCEPTANCE}", f"models {models}",
                      "deck", deck, "commands", *commands])
    return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    def __init__(self, folder="build/cache", read=True, write=True):
        self.folder, self.read, self.write = Path(folder), read, write
        self.hits = self.misses = 0

    def path(self, digest):
        return self.folder / digest[:2] / f"{digest}.npz"

    def get(self, digest):
        if not self.read:
            return None
        path = self.path(digest)
        if not path.exists():
            self.misses += 1
            return None
        with np.load(path) as data:
            found = {name: data[name] for name in data.files}
        self.hits += 1
        return {name.replace("%", "/"): value for name, value in found.items()}

    def put(self, digest, vectors):
        if not self.write:
            return
        path = self.path(digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        buffer = io.BytesIO()
        np.savez(buffer, **{name.replace("/", "%"): np.asarray(value) for name, value in vectors.items()})
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        with os.fdopen(handle, "wb") as out:
            out.write(buffer.getvalue())
        os.replace(temporary, path)


def record_path(folder, corner, kind, cell):
    return Path(folder, "groups", corner, kind, f"{cell}.json")


def record_group(folder, corner, kind, names):
    """Notes for each cell in names that it was last simulated in this group, so a later command can replay it."""
    for cell in names:
        path = record_path(folder, corner, kind, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        with os.fdopen(handle, "w") as out:
            json.dump({"cells": list(names)}, out)
        os.replace(temporary, path)


def group_record(folder, corner, kind, cell):
    """The cells of the group the cell was last simulated in, or None."""
    path = record_path(folder, corner, kind, cell)
    if not path.exists():
        return None
    try:
        names = json.loads(path.read_text())["cells"]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a group record ({error})") from None
    if not (isinstance(names, list) and cell in names and all(isinstance(name, str) for name in names)):
        raise ValueError(f"{path}: not a group record of {cell}")
    return names
