"""Cells simulated in groups, one deck a deck class, replayed from the cache where they were run before."""

from pathlib import Path

from . import cache, ngspice
from .netlist import NetlistError, read_cells
from .simulator import CacheMiss, Simulator, progress

KIT_PREFIX = "kit_cells"    # libraries of the kit's cells


class GroupError(RuntimeError):
    pass


def by_groups(cells, reader, corner, args, kind, run):
    """{cell name: result} of run(group, replay) over the cells; reader(names) reads cells by name.

    Each cell's record names the group it was last simulated in, and that group is replayed from the cache alone.
    The cells left are simulated as one group a deck class: the group they all share when its replay missed, so that
    its cached runs serve again, or else a new group of just those cells.
    """
    wanted, out, dropped = [cell.name for cell in cells], {}, set()
    store = Path(args.build, "cache")
    records = {}
    if not args.no_cache:
        try:
            records = {name: cache.group_record(store, corner.name, kind, name) for name in wanted}
        except ValueError as error:
            raise GroupError(str(error)) from None
    tried = set()
    for name in wanted:
        names = records.get(name)
        if not names or tuple(names) in tried:
            continue
        tried.add(tuple(names))
        try:
            found = run(reader(names), True)
        except (CacheMiss, NetlistError):
            dropped.add(tuple(names))
            continue
        covered = [other for other in wanted if records.get(other) == names]
        progress(f"{kind} of {', '.join(covered)} at {corner.name} replayed from the cache")
        out.update({other: found[other] for other in covered})

    rest = [cell for cell in cells if cell.name not in out]
    groups = []
    for deck in dict.fromkeys(cell.deck for cell in rest):
        part = [cell for cell in rest if cell.deck == deck]
        shared = {tuple(records.get(cell.name) or ()) for cell in part}
        group = part
        if len(shared) == 1 and next(iter(shared)) in dropped:
            try:
                group = reader(list(next(iter(shared))))
            except NetlistError:
                group = part
        groups.append((deck, part, group))

    # deck classes run at once, each loaded in a child of its own, since a second load in one process is slow
    if len(groups) > 1:
        founds = ngspice.isolated_all([(run, (group, False), f"{kind} of the {deck} cells at {corner.name}")
                                       for deck, _, group in groups])
    else:
        founds = [run(group, False) for _, _, group in groups]
    for (deck, part, group), found in zip(groups, founds):
        if not args.no_cache:
            cache.record_group(store, corner.name, kind, [cell.name for cell in group])
        out.update({cell.name: found[cell.name] for cell in part})
    return out


def group_deck(group, benches, corner, args, replay, name):
    """The deck of one group of cells: its benches and netlists, loaded unless replayed."""
    sim = Simulator(corner, args.build, args.jobs, not args.no_cache, args.pdk, replay=replay,
                    runs=Path("runs", group[0].deck))
    for text in benches:
        sim.add(text, name)
    # netlists go in whole, so the cache key follows their text
    for cell in group:
        sim.add(cell.netlist_text(), name)
    if not replay:
        sim.load()
    return sim


def cell_reader(from_kit, folder, pdk):
    """Cells by name, from the kit's library or from a cells folder."""
    if from_kit:
        from .kitcells import read_kit_cells
        return lambda names: read_kit_cells(names, pdk)
    return lambda names: read_cells(folder, names)
