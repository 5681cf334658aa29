# Pin method

zinc-pins builds the pin capacitance of a cell from device tables. Each table holds the gate, drain and source
charge of one device type at one corner, over the three terminal voltages (bulk on its rail) and a W by L grid.
For each pin, edge and side state we take the cell's node voltages before and after the edge, and sum the change
of every terminal charge in the pin's channel-connected group. A direct transient of the same netlist checks the
sum at every point (gate:direct).

## One deck per command and corner

Each command fills zinc_pins/decks/corner.sp with the benches that it measures and nothing else, and loads it
once per process corner. The tables do not depend on any cell, so they have a command of their own, and the cells
and check commands read them back from the cache.

| command | benches in its deck | analyses |
|---|---|---|
| `zinc-pins tables` | device tables of every device with a grid (table_device.sp, table_sources.sp) | DC sweeps of vd and vg at each vs, a fine vd and vs sweep for the junctions, two slow drain ramps for the overlaps |
| `zinc-pins cells` | summation operating points (op_bench.sp), two instances a cell; delay (delay_bench.sp), 17 load slots an arc | one `op` a point and state; a load ladder at the slowest slew, then one transient a slew |
| `zinc-pins check --against direct` | direct charge (direct_bench.sp), one instance a point, which also gives the operating points | 33 `op` runs for the DC currents along the edge, then the shared transient with its window and step refinements |

An idle sub-network costs its whole device evaluation at every Newton iteration, and an idle bench with a
floating node (the NAND2 stack with both inputs low) multiplies the iterations of everything beside it, so a bench
that one analysis measures must not sit in the deck of another's. The op benches run from their own supply, which
is 0 V in the loaded deck, so they are idle with every node at 0 V during the delay transients. A delay slot with no
load of its own in a transient is left still.

The parent loads the deck and runs no analysis. Each analysis runs in a child forked for it alone, so it starts
from the deck as loaded, whatever ran before it. Workers take the next analysis as soon as one ends, the longest
delay transients first. The check loads each library's corner in a forked child of its own, because a second model
load in one process takes several times as long as the first. Temperature and supply are set by `option temp=`
and `alter vsupply` before every analysis, so a corner of another temperature or supply needs no reload.

## Cache

Only raw vectors are cached, in build/cache/, and all post-processing runs afresh. The key of an analysis is the
SHA-256 of a format number, the ngspice version with the SHA-256 of the loaded libngspice and its start-up
commands, the model files' digests, the corner's header (process, options, temperature, supply), the text of the
analysis's bench group, and every command of the analysis (alters, options, the analysis itself, the saves).

| bench group | its text | so it is reused when |
|---|---|---|
| one device's tables | the shared sources and the device's geometries | any cell is added; the DC sweeps drive every device at once and each device's vectors are stored apart, since a terminal held by a source does not feel the other devices |
| the overlap ramps | the whole table bench | no device grid changes; with only the nfet_01v8 geometries on the ramp, the -0.3 V gate run stops on a time step too small |
| a set of cells | their op and delay benches (or direct benches) and their netlists | the same cells are asked for again |

Each cell has a record in build/cache/groups/ naming the group it was last simulated in. A command first replays
each wanted cell's group from the cache alone, with the same code and no deck. The cells left are simulated as
one group: the group they all share when its replay missed, so that its cached runs serve again, or else a new
group of just those cells. Each cell's slews and loads are refined on their own, so a cell's tables have the same
indexes whichever cells ran beside it. Their values move with the shared time step: zp_inv_1 built alone and
zp_nand2_1 added later differ from the two built together by at most 0.15 % (a fall transition of 15.94 against
15.97 ps at the fastest slew; benchmark runs of 9dca705 in Cost of a corner), inside the 1 % of the rebuilt check. A command whose cells all
replay loads no model. A failed run raises and is neither cached nor recorded. With `--no-cache` the cells and
check commands neither read nor write their own runs or records, and still read the tables; the tables command
simulates afresh and writes.

## Device tables

The bias grid runs from two steps below ground to two steps above the supply in steps of VPWR/12, so both rails
are grid points and a node coupled past a rail stays inside. The geometry grids are in zinc_pins/grids.py. Every
cell device lies between W points, so the direct check covers sizes that no table saw. Diffusion follows one
rule for single-finger devices: 0.29 um from the gate edge to the diffusion edge, so ad = as = 0.29 W and
pd = ps = 2 (W + 0.29).

The charges that ngspice reports for a BSIM4 instance (`@m...[qg]`, `[qd]`, `[qs]`) need two corrections, which
we found by integrating the gate current of a transient and comparing it with the reported charge:

| what the model reports | what we do |
|---|---|
| the intrinsic charge only; the gate overlap charge (cgso, cgdo and, on the pFETs, the bias-dependent cgsl part) is missing | measure the gate-drain overlap charge against vgd from two slow drain ramps: the integrated gate current less the reported intrinsic charge. The source side uses the same function, since the cards are symmetric |
| a p-type device's charge in its n-type frame | negate it |
| no junction charge | integrate capbd and capbs over a fine sweep of the drain and source voltage |

tests/test_overlap.py holds the corrected tables to the gate current of a 0 to 1.8 V ramp on 1 um devices at
tt_nom_27. Its fixture, run at commit 8306440 on the kit here, gave these figures.

| device | gate current, integrated | reported qg change | table qg change |
|---|---|---|---|
| nfet_01v8 | 2.264 fC | 1.377 fC | 2.268 fC |
| pfet_01v8 | 1.977 fC | -1.711 fC | 1.968 fC |

Interpolation is trilinear in bias. Across geometry the charge per unit width is interpolated linearly in L and
in 1/W, which is the same as linear in W for the charge itself.

## Summation

The states come from operating points: A (the pin at its end level), B (after the opposite edge) and C (after the
measured edge). A node that has no path through on devices to a rail or an input after an edge floats. Its
charge is kept over the edge, and a one-dimensional search on the tables finds its voltage. Where the node was
driven before the edge, its charge is kept only from the point where its last conducting device turns off. We
find that point by moving every driven node along the edge and testing each device against its own threshold
from the tables (BSIM4's vth, kept with each table). The threshold is interpolated like the charge, except that
it is a figure of the whole device, so it is linear in 1/W itself and never scaled by W.

The pin's group is its net and every node joined to it through devices that are on after the edge, stopping at
rails and at nodes that other stages drive. The held charge is the group's charge change with the outputs held at
their start level. The Miller part is what the output swing adds, so the switching charge is built as held plus
Miller.

## Direct benches

Each pin, edge, side state and held or free output is a bench of its own. The pin's source starts at the end
level, makes the opposite edge at 0.1 ns and the measured edge 1.5 ns later, both 100 ps ramps. The charge is the
trapezoid integral of the pin current with the start state's DC current subtracted before the edge and the end
state's after it. Along the edge itself we subtract the DC current at the pin's momentary level, taken from 33
operating points along the ramp. For a gate this changes nothing. A pass gate into a held output carries several
hundred microamperes once it is on, and a step at the edge would leave tens of femtocoulombs of that in the charge. It must settle within four doublings of a 1 ns window and hold within 0.2 % or 0.005 fF over
three halvings of a 10 ps step. A capacitance is the charge over the signed swing.

## Delay tables

The input is a straight ramp whose 20 to 80 % time is the slew. The slew index is read at run time from the kit
Liberty file of the nearest corner, as index_1 of the first cell_rise table of sky130_fd_sc_hd__inv_1, and its three
widest intervals are split. The lu_table_template in the kit header (del_1_7_7) is not used, because its index holds
only the placeholders 1 to 7 and each cell's table carries the real one. max_capacitance is the load where the output
transition reaches the kit header's default_max_transition at the slowest input, read off a coarse load ladder and
then a fine one across the crossing, and the load index runs
geometrically from 0.5 fF to it in nine points. Every table is then simulated at each halfway point along both
axes and at the cell centres. Where the bilinear value misses by more than 4 % or 1.6 ps, the halfway point joins
the index and the round is repeated, at most three times.
