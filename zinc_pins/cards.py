"""Model cards of the kit's devices: size bins, the card ngspice selects, and Cox from its toxe."""

import re
from dataclasses import dataclass
from functools import lru_cache

from . import kit
from .tables import GeometryError

EPS0 = 8.8541878128e-12     # F/m
EPSROX = 3.9
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def models_file(pdk="sky130A"):
    # the combined set's cards, whichever set a run loads: the ngspice set writes toxe as an expression
    return kit.model_library(pdk).parent / "continuous" / "models_fet.spice"


@lru_cache(maxsize=None)
def cards(device, pdk="sky130A"):
    """((wmin, wmax, lmin, lmax) in um, card text) of every model card that the device's subcircuit can pick."""
    text = models_file(pdk).read_text(errors="replace")
    body = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s.*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise GeometryError(f"{device}: no such device in the kit's models")
    model = re.search(r"^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body[0], re.M)[1]
    found = []
    for card in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", text, re.M | re.I):
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", card[1][:400]))
        found.append((tuple(float(fields[key]) * 1e6 for key in ("wmin", "wmax", "lmin", "lmax")), card[0]))
    if not found:
        raise GeometryError(f"{device}: no model card for {model}")
    return tuple(found)


def model_bins(device, pdk="sky130A"):
    """(wmin, wmax, lmin, lmax) in um of every model card that the device's subcircuit can pick."""
    return tuple(sorted({size for size, _ in cards(device, pdk)}))


def _inside(value, low, high):
    # as ngspice bins: low <= value < high
    return low * (1 - 1e-9) <= value < high * (1 - 1e-9)


def selected(device, w, l, pdk="sky130A"):
    """The text of the card that ngspice bins a w by l (um) single-finger device into."""
    hits = [text for (wmin, wmax, lmin, lmax), text in cards(device, pdk)
            if _inside(w, wmin, wmax) and _inside(l, lmin, lmax)]
    if len(hits) != 1:
        raise GeometryError(f"{device}: w = {w:g} um, l = {l:g} um falls in {len(hits)} model cards, not one")
    return hits[0]


@dataclass(frozen=True)
class Oxide:
    toxe: str | None       # as the card gives it
    cox: float | None      # F/m^2, where toxe is a number
    note: str


def oxide(card):
    """Cox = 3.9 eps0 / toxe from a card's text; a toxe that is no plain number leaves Cox only compared."""
    found = re.search(r"\btoxe\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", card, re.I)
    if not found:
        return Oxide(None, None, "compared only: the card gives no toxe")
    text = found[1]
    if not NUMBER.fullmatch(text):
        return Oxide(text, None, f"compared only: toxe is the expression {text}")
    tox = float(text)
    if not tox > 0:
        raise ValueError(f"toxe = {text} is not a thickness")
    return Oxide(text, EPSROX * EPS0 / tox, f"toxe = {text} m")
