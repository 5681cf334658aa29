"""Process, supply and temperature of a run."""

import re
from dataclasses import dataclass

PROCESSES = ("ss", "tt", "ff")
LEVELS = {"low": 0.9, "nom": 1.0, "high": 1.1}
NOMINAL = {"1v8": 1.8, "3v3": 3.3}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    level: str | None = None   # low, nom or high where given by name

    @property
    def name(self):
        """As in the reference's file names: tt_nom_27, ss_low_n40; numbers as 1v60_100."""
        volts = self.level or f"{self.vdd:.2f}".replace(".", "v")
        temp = f"n{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{volts}_{temp}"


def parse(process, vdd="nom", temp=27, supply_class="1v8"):
    if process not in PROCESSES:
        raise CornerError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if supply_class not in NOMINAL:
        raise CornerError(f"supply class {supply_class!r} is not one of {', '.join(NOMINAL)}")
    text = str(vdd).strip().lower()
    if text in LEVELS:
        volts, level = round(LEVELS[text] * NOMINAL[supply_class], 6), text
    elif re.fullmatch(r"\d+(\.\d+)?", text):
        volts = float(text)
        if not 0.5 <= volts <= 5.5:
            raise CornerError(f"vdd {volts:g} V lies outside 0.5 to 5.5 V")
        # The name keeps two decimals, so a finer supply would share its name and build folder with another.
        if abs(volts * 100 - round(volts * 100)) > 1e-6:
            raise CornerError(f"vdd {volts:g} V does not fit in two decimals")
        level = next((name for name, factor in LEVELS.items() if abs(factor * NOMINAL[supply_class] - volts) < 1e-9), None)
    else:
        raise CornerError(f"vdd {vdd!r} is not low, nom, high or a number of volts")
    try:
        # Adding zero turns -0 into 0, which the name would otherwise give as tt_nom_-0.
        degrees = float(temp) + 0.0
    except (TypeError, ValueError):
        raise CornerError(f"temp {temp!r} is not a number of degrees C") from None
    if not -60 <= degrees <= 175:
        raise CornerError(f"temp {degrees:g} C lies outside -60 to 175 C")
    return Corner(process, volts, degrees, level)


def from_name(name):
    """tt_nom_27 or ss_low_n40 back to a Corner."""
    found = re.fullmatch(r"(\w\w)_(low|nom|high|\d+v\d+)_(n?)(\d+(?:\.\d+)?)", name)
    if not found:
        raise CornerError(f"corner name {name!r} is not like tt_nom_27")
    vdd = found[2].replace("v", ".") if found[2][0].isdigit() else found[2]
    return parse(found[1], vdd, -float(found[4]) if found[3] else float(found[4]))
