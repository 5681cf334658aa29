import os

import pytest

from conftest import ROOT, plain_ngspice
from zinc_pins import delay, kit, kitcells, liberty

COMMITTED = ROOT / "lib" / "kit_cells__tt_025C_1v80.lib"
EBUFN = "sky130_fd_sc_hd__ebufn_4"
SLEW = 0.122474e-9
COLUMN = 3


def disable_tables():
    group = liberty._cell_group(COMMITTED.read_text(), EBUFN, COMMITTED)
    pin = [pin for pin in liberty.find_groups(group, "pin") if pin["names"] == ["Z"]][0]
    timing = [timing for timing in liberty.find_groups(pin, "timing")
              if timing["attributes"].get("timing_type") == "three_state_disable"]
    assert len(timing) == 1
    return {group["kind"]: liberty.read_table(group) for group in timing[0]["groups"] if group["names"] != ["scalar"]}


def entry(table):
    rows = [k for k, value in enumerate(table.index_1) if abs(value - SLEW * 1e9) < 1e-6]
    assert rows, f"no input slew {SLEW * 1e9} ns in {table.index_1}"
    return table.index_2[COLUMN] * 1e-12, table.values[rows[0]][COLUMN] * 1e-9


def plain_deck(subcircuit, fall_load, rise_load):
    """TE_B rises and Z lets go, pulled by 10 kohm toward the other rail: the move of 10 % of the supply from Z's
    level at the operating point, which a 1 fF node holds from the ramp's start time."""
    ramp = SLEW / 0.6
    first = 2.2e-9
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    rising = f"pwl(0 0 {first:.6g} 0 {first + ramp:.6g} 1.8)"
    track = f"pwl(0 1 {first:.6g} 1 {first + 1e-12:.6g} 0)"
    return f"""* {EBUFN} TE_B to Z three_state_disable at {SLEW * 1e9:g} ns input slew
.lib {models} tt
{subcircuit}
.temp 25
vpwr vpwr 0 dc 1.8

* Z driven high, falls
xf af tf 0 0 vpwr vpwr zf {EBUFN}
vaf af 0 dc 1.8
vtf tf 0 {rising}
rf zf 0 {delay.PULL:g}
cf zf 0 {fall_load:.6g}
vft ft 0 {track}
bft fh 0 i = v(ft) * (v(fh) - v(zf))
cfh fh 0 1e-15
bfm fm 0 v = v(zf) - v(fh)

* Z driven low, rises
xr ar tr 0 0 vpwr vpwr zr {EBUFN}
var ar 0 dc 0
vtr tr 0 {rising}
rr zr vpwr {delay.PULL:g}
cr zr 0 {rise_load:.6g}
vrt rt 0 {track}
brt rh 0 i = v(rt) * (v(rh) - v(zr))
crh rh 0 1e-15
brm rm 0 v = v(zr) - v(rh)

.tran 1p 6n 0 1p
.meas tran fall trig v(tf) val=0.9 rise=1 targ v(fm) val={-delay.MOVE * 1.8:.6g} fall=1
.meas tran rise trig v(tr) val=0.9 rise=1 targ v(rm) val={delay.MOVE * 1.8:.6g} rise=1
.end
"""


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    tables = disable_tables()
    fall_load, fall = entry(tables["cell_fall"])
    rise_load, rise = entry(tables["cell_rise"])
    subcircuit = kitcells.subcircuit(kit.cell_spice().read_text(), EBUFN, "kit")
    measured = plain_ngspice(plain_deck(subcircuit, fall_load, rise_load), tmp_path_factory.mktemp("ebufn"),
                             ("fall", "rise"), "ebufn.sp")
    return {"table": {"fall": fall, "rise": rise}, "measured": measured}


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_disable_against_plain_deck(plain, edge):
    # the sign-off's arcs check does not simulate three_state_disable, so a plain deck holds one entry
    table, measured = plain["table"][edge], plain["measured"][edge]
    assert abs(table - measured) <= max(0.02 * abs(measured), 1e-12), \
        f"{edge}: table {table * 1e12:.3f} ps, ngspice {measured * 1e12:.3f} ps"
