"""One loaded deck per process corner, its analyses, cache and workers."""

import sys
import time
from importlib import resources
from pathlib import Path

from . import cache, kit, ngspice

OPTIONS = "itl1=300 itl2=200 itl4=60 klu method=gear reltol=1e-4 chgtol=1e-17 trtol=1 gmin=1e-15"
MAX_POINTS = 400000


def template(name):
    return resources.files("zinc_pins").joinpath("decks", name).read_text()


def fill(template_name, **fields):
    return template(template_name).format(**fields)


def progress(text):
    print(f"zinc-pins: {text}", file=sys.stderr, flush=True)


class Simulator:
    """The parent fills and loads the deck once; workers forked from it run analyses."""

    def __init__(self, corner, build="build", jobs=1, use_cache=True, pdk="sky130A"):
        self.corner, self.build, self.jobs = corner, Path(build), max(1, int(jobs))
        self.models = kit.model_library(pdk)
        self.cache = cache.Cache(self.build / "cache", use_cache)
        self.benches, self.deck, self.session = [], None, None

    def add(self, text):
        if self.deck is not None:
            raise RuntimeError("benches are added before the deck is loaded")
        self.benches.append(text.rstrip())

    def load(self):
        self.deck = fill("corner.sp", title=self.corner.name, process=self.corner.process, models=self.models,
                         options=OPTIONS, temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
                         benches="\n".join(self.benches))
        self.session = ngspice.Session()
        self.digest = cache.model_digest(str(self.models), self.corner.process)
        started = time.time()
        self.name = f"deck {self.corner.name} {len(self.session.loaded) + 1}"
        self.session.load(self.name, self.deck, self.corner.process)
        progress(f"loaded {self.corner.process} models and {len(self.benches)} benches in {time.time() - started:.1f} s")
        Path(self.build, "runs").mkdir(parents=True, exist_ok=True)
        (self.build / "runs" / f"deck_{self.corner.process}.sp").write_text(self.deck)

    def setup(self, temp=None, vdd=None):
        temp = self.corner.temp if temp is None else temp
        vdd = self.corner.vdd if vdd is None else vdd
        return [f"option temp={temp:g}", f"alter vsupply dc = {vdd:.6g}"]

    def run(self, name, commands, saves, temp=None, vdd=None, max_points=MAX_POINTS):
        """Vectors of one analysis. The key holds every alter, option and the analysis itself."""
        if self.session is None:
            raise RuntimeError("the deck is not loaded")
        commands = self.setup(temp, vdd) + list(commands)
        digest = cache.key(self.deck, commands + ["save " + " ".join(saves)], self.digest, self.session.version)
        found = self.cache.get(digest)
        if found is not None and all(save in found for save in saves):
            return found
        self.session.select(self.name)
        vectors = self.session.analysis(commands, saves, name=f"{name} ({self.corner.name})", max_points=max_points)
        self.cache.put(digest, vectors)
        return vectors

    def map(self, function, tasks):
        return ngspice.fork_map(function, tasks, self.jobs, self.build / "runs")
