"""Python interface: a session at one corner and the gate capacitance of a device from its table."""

import os
import types
from pathlib import Path

from . import cards, corners, grids, kit, ngspice
from .tables import GeometryError, check_bins


class Session:
    """Device tables of one corner, read from the cache or measured with one model load."""

    def __init__(self, pdk="sky130A", corner="tt", vdd="nom", temp=27, build=None, jobs=None):
        kit.kit_root(pdk)
        self.pdk = pdk
        self.corner = corners.parse(corner, vdd, temp)
        self.build = Path(build or os.environ.get("ZINC_PINS_BUILD", "build"))
        before = ngspice.load_count()
        self.tables = _tables(self.corner, types.SimpleNamespace(build=str(self.build), jobs=jobs or os.cpu_count() or 1,
                                                                 no_cache=False, pdk=pdk))
        self.loads = ngspice.load_count() - before

    def gate_cap(self, device, w, l, vds):
        """Farads: gate charge change over a gate swing of the full supply at vds, over the supply.

        Voltages are magnitudes for p-type devices, whose source and bulk sit on the supply.
        """
        w, l, vds = float(w), float(l), float(vds)
        check_bins(device, cards.model_bins(device, self.pdk), w, l)
        if device not in self.tables:
            raise GeometryError(f"{device}: no device table grid (tables exist for {', '.join(sorted(self.tables))})")
        table, vdd = self.tables[device], self.corner.vdd
        if grids.ptype(device):
            off, on, drain, source = vdd, 0.0, vdd - vds, vdd
        else:
            off, on, drain, source = 0.0, vdd, vds, 0.0
        start = table.charges(w, l, off, drain, source)[0]
        end = table.charges(w, l, on, drain, source)[0]
        return float((end - start) / (on - off))


def _tables(corner, args):
    from .flow import FlowError, build_tables, read_tables
    try:
        return read_tables(corner, args)
    except FlowError:
        return build_tables(corner, args)


def open(pdk="sky130A", corner="tt", vdd="nom", temp=27, build=None, jobs=None):
    return Session(pdk, corner, vdd, temp, build, jobs)
