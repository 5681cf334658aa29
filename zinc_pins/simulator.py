"""One loaded deck per process corner and command, its analyses, cache and workers."""

import sys
import time
from importlib import resources
from pathlib import Path

from . import cache, kit, models, ngspice

OPTIONS = "itl1=300 itl2=200 itl4=60 klu method=gear reltol=1e-4 chgtol=1e-17 trtol=1 gmin=1e-15"
RELTOL = 1e-4
MAX_POINTS = 400000
DECK = "deck"


class CacheMiss(RuntimeError):
    pass


def template(name):
    return resources.files("zinc_pins").joinpath("decks", name).read_text()


def fill(template_name, **fields):
    return template(template_name).format(**fields)


def progress(text):
    print(f"zinc-pins: {text}", file=sys.stderr, flush=True)


class Simulator:
    """The parent fills and loads the deck once and runs no analysis itself.

    Each analysis runs in a child forked for it alone, so it starts from the deck as loaded. Benches are added in
    groups, and an analysis's cache key holds only its group's text. With replay, nothing is loaded and every
    analysis must come from the cache.
    """

    def __init__(self, corner, build="build", jobs=1, use_cache=True, pdk="sky130A", replay=False, write_only=False,
                 model_set="combined", runs="runs"):
        """use_cache false reads and writes nothing; write_only simulates afresh and writes; replay only reads.
        runs is the workers' folder under build."""
        self.corner, self.build, self.jobs = corner, Path(build), max(1, int(jobs))
        self.runs = self.build / runs
        self.models = kit.model_library(pdk, model_set)
        self.replay = replay
        self.cache = cache.Cache(self.build / "cache", read=replay or (use_cache and not write_only),
                                 write=not replay and (use_cache or write_only))
        self.groups, self.deck, self.session, self.points = {}, None, None, 0
        self.digest = models.section_digest(str(self.models), self.corner.process)
        self.version = ngspice.Session().build
        self.header = fill("corner.sp", title="", process=self.corner.process, models="", options=OPTIONS,
                           temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}", benches="")

    def add(self, text, group=DECK, in_deck=True):
        """Bench text of a group. Text with in_deck false is another group's, named here for the key only."""
        if self.deck is not None:
            raise RuntimeError("benches are added before the deck is loaded")
        if text.strip():
            self.groups.setdefault(group, []).append((text.rstrip(), in_deck))

    def group_text(self, group):
        if group not in self.groups:
            raise RuntimeError(f"no bench group {group}")
        return "\n".join([self.header] + [text for text, _ in self.groups[group]])

    def deck_text(self):
        return "\n".join(text for lines in self.groups.values() for text, in_deck in lines if in_deck)

    def load(self):
        if self.replay:
            raise RuntimeError("a replay loads no deck")
        benches = self.deck_text()
        started = time.time()
        cut = models.write_cut(self.models, self.corner.process, benches, self.build / "models")
        self.deck = fill("corner.sp", title=self.corner.name, process=self.corner.process, models=cut.resolve(),
                         options=OPTIONS, temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}", benches=benches)
        self.session = ngspice.Session()
        self.name = f"deck {self.corner.name} {len(self.session.loaded) + 1}"
        self.session.load(self.name, self.deck, self.corner.process)
        shown = [group for group, lines in self.groups.items() if any(in_deck for _, in_deck in lines)]
        progress(f"loaded {self.corner.process} models and {', '.join(shown)} in {time.time() - started:.1f} s")
        self.runs.mkdir(parents=True, exist_ok=True)
        (self.runs / f"deck_{self.corner.name}.sp").write_text(self.deck)

    def setup(self, temp=None, vdd=None, reltol=None):
        temp = self.corner.temp if temp is None else temp
        vdd = self.corner.vdd if vdd is None else vdd
        # a worker runs many analyses, so each sets its own tolerance
        return [f"option temp={temp:g}", f"option reltol={reltol or RELTOL:g}", f"alter vsupply dc = {vdd:.6g}"]

    def key(self, group, commands, saves):
        return cache.key(self.group_text(group), list(commands) + ["save " + " ".join(saves)], self.digest, self.version)

    def run(self, name, commands, saves, temp=None, vdd=None, max_points=MAX_POINTS, group=None, complete=False,
            reltol=None):
        """Vectors of one analysis. saves is a list for one group (the deck's only group by default), or
        {group: saves}, each part cached on its own.

        complete says the commands set every value that the other analyses of its map alter, so that in a worker
        the analysis runs in the worker itself rather than in a child forked for it.
        """
        commands = self.setup(temp, vdd, reltol) + list(commands)
        if group is None and not isinstance(saves, dict):
            if len(self.groups) != 1:
                raise RuntimeError(f"an analysis of {name} names no group of {', '.join(self.groups)}")
            group = next(iter(self.groups))
        parts = dict(saves) if isinstance(saves, dict) else {group: list(saves)}
        keys = {part: self.key(part, commands, names) for part, names in parts.items()}
        found = {part: self.cache.get(digest) for part, digest in keys.items()}
        missing = [part for part, vectors in found.items()
                   if vectors is None or not all(name in vectors for name in parts[part])]
        if not missing:
            return {name: value for vectors in found.values() for name, value in vectors.items()}
        if self.replay:
            raise CacheMiss(f"{name} ({self.corner.name}): no cached run for {', '.join(missing)}")
        if self.session is None:
            raise RuntimeError("the deck is not loaded")
        wanted = list(dict.fromkeys(name for names in parts.values() for name in names))
        label = f"{name} ({self.corner.name})"
        if complete and ngspice.in_worker():
            vectors, self.points = self._analysis(commands, wanted, label, max_points)
        else:
            vectors, self.points = ngspice.isolated(self._analysis, commands, wanted, label, max_points, label=label)
        for part, names in parts.items():
            self.cache.put(keys[part], {name: vectors[name] for name in names})
        return vectors

    def _analysis(self, commands, saves, label, max_points):
        self.session.select(self.name)
        vectors = self.session.analysis(commands, saves, name=label, max_points=max_points)
        return vectors, self.session.points

    def map(self, function, tasks):
        if self.replay:
            return [function(task) for task in tasks]
        return ngspice.fork_map(function, tasks, self.jobs, self.runs)
