# Pin method

zinc-pins builds the pin capacitance of a cell from device tables. Each table holds the gate, drain and source
charge of one device type at one corner, over the three terminal voltages (bulk on its rail) and a W by L grid.
For each pin, edge and side state we take the cell's node voltages before and after the edge, and sum the change
of every terminal charge in the pin's channel-connected group. A direct transient of the same netlist checks the
sum at every point (gate:direct).

## One deck per command, corner and cell

Each command fills zinc_pins/decks/corner.sp with the benches that it measures and nothing else, and loads it
once per process corner. The tables do not depend on any cell, so they have a command of their own, and the cells
and check commands read them back from the cache.

| command | benches in its deck | analyses |
|---|---|---|
| `zinc-pins tables` | device tables of every device with a grid (table_device.sp, table_sources.sp) | DC sweeps of vd and vg at each vs, a fine vd and vs sweep for the junctions, two slow drain ramps for the overlaps |
| `zinc-pins cells` | delay (delay_bench.sp), one bench an arc, the first bench of each cell with a hold element on each output | one `op` a point and state on the cell's first bench; load ladders at the slowest slew, then one transient a slew, input edge and load position |
| `zinc-pins check --against direct` | direct charge (direct_bench.sp), one instance a point, which also gives the operating points | 33 `op` runs for the DC currents along the edge, then the shared transient with its window and step refinements |

An idle sub-network costs its whole device evaluation at every Newton iteration, and an idle bench with a
floating node (the NAND2 stack with both inputs low) multiplies the iterations of everything beside it, so a bench
that one analysis measures must not sit in the deck of another's. The cells command therefore has no op benches of
its own. Its operating points are taken on the first delay bench of each cell, whose outputs carry a hold element
(1e18 ohm to a 0 V source). A held point alters the resistor to 1e-3 ohm and the source to the output's start
level, and a free point leaves it open. The open hold element adds 1e-18 S to a node that gmin already loads with
1e-15 S.

The parent loads the deck and runs no analysis. Each analysis runs in a child forked for it alone, so it starts
from the deck as loaded, whatever ran before it. The delay transients are the exception: each one sets the PWL
source and load of every bench in the deck, so it depends on nothing that ran before it, and the workers of a map,
forked once from the parent, run them in turn without a fork each. A process that has run an analysis refuses to
fork one. Workers take the next task as soon as one ends, the longest delay transients first. The check loads each
library's corner in a forked child of its own, because a second model load in one process takes several times as
long as the first. Temperature and supply are set by `option temp=` and `alter vsupply` before every analysis, so
a corner of another temperature or supply needs no reload.

Each cell has a deck class, its own name unless its cell.toml names a shared one (`deck`), and the cells and check
commands build one deck a class at each corner, each loaded in a forked child of its own, all at once. Every
transient of a shared deck evaluates every bench in it at each of its time points, so a small cell pays for the
largest beside it. The cells command at tt_nom_27 from an empty cache on 6 workers, run on the working tree before
653bac7 with zp_iobuf_1 in the deck of the five core cells and then in one of its own, took 33.4 CPU-minutes in
one deck and 22.4 in two (11.2 of them zp_iobuf_1's). For the kit's three cells at tt_nom_25 on 2 cores with 2
workers, the cells command took 280 s of wall time with the three in one deck, and 62, 56 and 69 s run a cell at a
time (the working tree before the kit cells were committed, tables from the cache). A corner therefore pays a model load a cell, well
under a second each with the cut file.

## Model file

The deck does not load the kit's whole library section. At load time we cut a model file from it
(zinc_pins/models.py) that holds only what the deck's devices need, and the deck reads that file with `.lib`.
The section is read with every `.include` and `.lib` followed, and split into top-level blocks (`.param`
statements, `.model` cards, `.subckt` bodies and `.option` lines). The roots are the subcircuits and models that
the deck's X and M lines name and the deck does not define itself. A block is kept when one of its names appears as
a word in a kept block, until nothing more is added, and every `.option` line is kept. Kept blocks keep their raw
lines and their order. The file goes to build/models/ under a name made from its text, and is never committed.

| what is loaded | load time of the cells command's deck at tt_nom_27 (nfet_01v8 and pfet_01v8) |
|---|---|
| the whole tt section of libs.tech/combined/sky130.lib.spice (4bba606) | 11.6 s |
| the cut file (dcd21c2) | 0.1 s, and 0.5 s to cut it |

Both figures are from the benchmark runs in Cost of a corner. tests/test_models.py loads the eight devices of the
devices command at tt and ss both ways and requires bit-identical vectors from an `op` and a transient, and loads
each device alone with its own cut. A device that the section does not define, a missing file or section, a
section that is not ended and a statement that a model file should not hold each stop the command with the file
and line. The cache key names the kit's files (every file the section reads, and the cut's format number), not the
cut file, so a group's runs stay valid when another group adds a device to the deck.

## Cache

Only raw vectors are cached, in build/cache/, and all post-processing runs afresh. The key of an analysis is the
SHA-256 of a format number, the ngspice version with the SHA-256 of the loaded libngspice and its start-up
commands, the version of the acceptance checks (`ngspice.ACCEPTANCE`), the kit's model files' digest, the corner's
header (process, options, temperature, supply), the text of the analysis's bench group, and every command of the
analysis (alters, options, the analysis itself, the saves).

| bench group | its text | so it is reused when |
|---|---|---|
| one device's tables | the shared sources and the device's geometries | any cell is added; the DC sweeps drive every device at once and each device's vectors are stored apart, since a terminal held by a source does not feel the other devices |
| the overlap ramps | the whole table bench | no device grid changes; with only the nfet_01v8 geometries on the ramp, the -0.3 V gate run stops on a time step too small |
| a set of cells | their delay benches (or direct benches) and their netlists | the same cells are asked for again |

A raw run is judged once, before it is cached: no error line (the pause rules below aside), the stop read back as
ngspice took it, the point limit, and saved vectors of equal length. `ngspice.ACCEPTANCE` is raised whenever one of
these checks changes, so a run passed by an older check misses and is simulated again. It is 2 since the pause
rule asked for the interruption line. The checks on measured vectors (crossings, the stop held at the last point
only, settling) run on every read, cached or not.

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

The bias grid runs from three steps below ground to three steps above the supply in steps of VPWR/12, so both
rails are grid points and a node coupled past a rail stays inside. Two steps were enough for our cells. The kit's
mux2i_1 and ebufn_4 have a floating pFET stack node that a gate edge pushes past VPWR + 2 steps (2.10 V at
tt_nom_25), and the summation stopped there until the third step was added. Every cell device lies between W points, so the
direct check covers sizes that no table saw. Diffusion follows one rule for single-finger devices: 0.29 um from the
gate edge to the diffusion edge, so ad = as = 0.29 W and pd = ps = 2 (W + 0.29).

| device | W points (um) | L points (um) | cell devices |
|---|---|---|---|
| nfet_01v8 | 0.42, 0.84, 1.26, 2.0, 2.9 | 0.15, 0.18, 0.25, 0.30, 0.50 | 0.5, 0.65, 2.6 by 0.15 |
| pfet_01v8 | 0.42, 0.84, 1.26, 2.0, 3.2, 4.8 | 0.15, 0.18, 0.25, 0.30, 0.50 | 1.0, 4.0 by 0.15 |
| pfet_01v8_hvt | 0.42, 0.84, 1.26, 2.0, 3.2, 4.8 | 0.15, 0.25, 0.50 | 0.75, 4.0 by 0.15 |
| nfet_01v8_lvt | 0.42, 0.84, 1.26 | 0.15, 0.25, 0.50 | 0.5, 0.65 by 0.15 |
| pfet_01v8_lvt | 0.42, 0.84, 1.26, 2.0 | 0.35, 0.50, 1.0 | 0.75, 1.0, 1.5 by 0.35 |

The 2.6 um nFET lies between 2.0 and 2.9 um, both in the model bin from 1 to 3 um, and the 4.0 um pFETs between
3.2 and 4.8 um, both in the bin from 3 to 5 um. pfet_01v8_lvt has no model below L = 0.35 um and nfet_01v8_lvt none
below W = 0.42 um, so their grids start there. The nfet_01v8 L points hold 0.30 um, twice the drawn length, so the
planted fault that doubles a length reads a table value.

The charges that ngspice reports for a BSIM4 instance (`@m...[qg]`, `[qd]`, `[qs]`) need two corrections, which
we found by integrating the gate current of a transient and comparing it with the reported charge:

| what the model reports | what we do |
|---|---|
| the intrinsic charge only; the gate overlap charge (cgso, cgdo and, on the pFETs, the bias-dependent cgsl part) is missing | measure the gate-drain overlap charge against vgd from two slow drain ramps: the integrated gate current less the reported intrinsic charge. The source side uses the same function, since the cards are symmetric |
| a p-type device's charge in its n-type frame | negate it |
| no junction charge | integrate capbd and capbs over a fine sweep of the drain and source voltage, once as drawn and once with ad, as, pd and ps cleared by `alter` |

tests/test_overlap.py holds the corrected tables to the gate current of a 0 to 1.8 V ramp on 1 um devices at
tt_nom_27. Its fixture, run at commit 8306440 on the kit here, gave these figures.

| device | gate current, integrated | reported qg change | table qg change |
|---|---|---|---|
| nfet_01v8 | 2.264 fC | 1.377 fC | 2.268 fC |
| pfet_01v8 | 1.977 fC | -1.711 fC | 1.968 fC |

The kit's cell netlists give no ad, as, pd or ps, and BSIM4 still gives such a device a junction on its gate edge
(capbd 0.091 fF for a 0.65 um nfet_01v8 at 0.9 V, against 0.315 fF drawn to our rule). Each table therefore holds
a second charge array with the junctions of the cleared run, and the summation takes it for a device with none of
the four sizes. A device with other sizes than the rule's stops the summation with its name.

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

A driven node that only followers drive further, nFETs passing it a higher level or pFETs a lower one, stops near
the followers' threshold within the nanoseconds of an edge, and then creeps for microseconds toward the leakage
balance that an operating point gives. After each edge such a node is therefore put where the follower reaches its
threshold from the tables (v = vg - vth for an nFET, solved with vth at the node's own level), unless the edge's
coupling alone, its charge from before kept, leaves it further. On the kit's a21oi_2 at tt_nom_25, A2 falling with
A1 high, the stack node between the two series nFETs is at 1.502 V in the operating point and at 1.107, 1.140 and
1.167 V 0.5, 1 and 2 ns after the edge in the direct bench. Taken at the operating point it gave a Miller part of
-0.4666 fF against -0.4039 fF direct, past gate:direct's bound, and taken at the follower's threshold it gives
-0.3604 fF.

The pin's group is its net and every node joined to it through devices that are on after the edge, stopping at
rails and at nodes that other stages drive. The held charge is the group's charge change with the outputs held at
their start level. The Miller part is what the output swing adds, so the switching charge is built as held plus
Miller. An edge that moves no output, such as that of an unselected mux data pin, has a Miller part of exactly
zero, and the switching charge is then the held charge.

On zp_tgmux2_1 a selected data pin's group is the pin and the internal node mid, so the summed charge holds the
transmission gate's channel and both gates' diffusions on mid as well as the output buffer's input gate. An
unselected pin's group is the pin alone.

## Pin capacitance

The written rise_capacitance and fall_capacitance are the largest switching charge over side states. The Miller
parts written beside them come from the first side state, in side-state order, whose switching charge lies within
0.2 % of the largest, the direct check's own settling share. a21oi_2's B1 falls with the same switching charge at
three side states (to 0.03 % in the direct runs at ss_1v60_100) whose Miller parts differ by 0.1 fF, so without
the tie the summed and the direct figures each picked another side state.

The side state of each Miller part is written beside it as `miller_rise_when` and `miller_fall_when`, strings in
the syntax of `when` that the header declares with `define(miller_rise_when, pin, string)` and its fall twin. The
string names the other pins' levels, such as `!B` or `A1&!B1`, and is `1` for a pin with no side state. On a
non-unate pin the output rises in one side state and falls in the other, so two side states can switch nearly the
same charge with Miller parts of opposite sign. Which of them gives the largest switching charge can then differ
between the summed and the direct figures, and a Miller part read without its side state means nothing. An
integrator who wants the Miller part of another side state will not find it in the library. It is in the report
of summed charges beside the library (Checks).

## Direct benches

Each pin, edge, side state and held or free output is a bench of its own. The pin's source starts at the end
level, makes the opposite edge at 0.1 ns and the measured edge 3 ns later, both 100 ps ramps. The charge is the
trapezoid integral of the pin current, from 1.5 ns before the edge, with the start state's DC current subtracted
before the edge and the end state's after it. The gap was 1.5 ns until zp_iobuf_1: its predrive charges the pad
driver's gates for about a nanosecond, and at ss_low_125 the tail of the opposite edge put 0.28 fC into A's
measured charge with PAD free and 0.10 fC with PAD held (plain ngspice runs of the same two edges), a Miller part of
-0.11 fF where there is none. A run whose current in the 1.5 ns before the edge, less the DC level, carries more
than 1 % of the edge's charge or 0.01 fF of its swing (a fifth of gate:direct's bound) raises. With the 3 ns gap
the largest such lead at the three cell corners is 0.48 of that bound, on zp_iobuf_1 A with OE low at
ss_low_125 (the direct benches of the working tree before 653bac7, both deck classes, run with each lead
recorded).
Along the edge itself we subtract the DC current at the pin's momentary level, taken from 33
operating points along the ramp. For a gate this changes nothing. A pass gate into a held output carries several
hundred microamperes once it is on, and a step at the edge would leave tens of femtocoulombs of that in the charge. It must settle within four doublings of a 1 ns window and hold within 0.2 % or 0.005 fF over
three halvings of a 10 ps step. A capacitance is the charge over the signed swing.

## Checks

A check must not reach a written figure through the code that wrote it, or a fault there moves both sides. The
checks live in zinc_pins/checks/ and import nothing that computes a written figure (flow, summation, delay,
tables, devices, grids, sides, and the device-figure modules). They share with the product only the simulator session
and its group decks, the netlist and Liberty readers, the Liberty function evaluator, the charge integral of a
pin current, and the corner names. tests/test_check.py walks every import of the checks, also those inside
functions, and fails on a product module.

The cells command writes a report of summed charges beside each library (zinc_pins__tt_027C_1v80.points.json
beside zinc_pins__tt_027C_1v80.lib). It holds the switching, held and Miller charge and the swing of every pin,
edge and side state, the nodes of the pin's group, the devices on it and those whose size lies between table
points, and the SHA-256 of the library it was written with. gate:direct reads the summed charges from there, and
a report whose digest is not the library's fails the check.

gate:direct enumerates its own points from the netlist and the cell's functions and three_state conditions:
every pin with a capacitance, both edges, every side state (the same rules as the summation's, written apart)
and, for each held bench, the outputs at their level before the edge. A point that the report lacks, or one that
the report has and the netlist does not, fails the check. It reduces its own direct runs to the library's
figures: rise_capacitance and fall_capacitance are the largest switching charge over side states, capacitance
the larger of the two, and each Miller part is the direct run's at the side state that the library names. A
`when` that names no side state, or more than one, fails. A further row per edge holds the named side state's
direct switching charge within the bound of the largest, so that a Miller part from a side state that switches
far less fails too. Every row has the bound of 5 % or 0.05 fF.

## Delay tables

The input is a straight ramp whose 20 to 80 % time is the slew. The slew index is read at run time from the kit
Liberty file of the nearest corner, as index_1 of the first cell_rise table of sky130_fd_sc_hd__inv_1, and its three
widest intervals are split. The lu_table_template in the kit header (del_1_7_7) is not used, because its index holds
only the placeholders 1 to 7 and each cell's table carries the real one. max_capacitance is the load where the output
transition reaches the kit header's default_max_transition at the slowest input, read off a coarse load ladder and
then a fine one across the crossing (12 loads each), and the load index runs geometrically from 0.5 fF to it in
nine points. Every table is then simulated at its grid and at the centre of each grid cell, the point halfway along
both axes, which is also where the sign-off's arcs check reads a table between points. Where the bilinear value at a
centre misses by more than 4 % or 1.6 ps, both halfway points join the index and the round is repeated, at most
three times.

A table can bend one way along the slew and the other way along the load, and then the two errors cancel at the
centre. On delay = 100 + 10 x^2 - 10 y^2 + 20 y ps over a grid cell 2 wide in both, the centre is exact while the
table is 9.1 % high halfway along the slew and 9.1 % low halfway along the load. So each round also reads every
table's own second differences. Between two grid points the chord is off by about h^2 |f''| / 8, with f'' the larger
of the divided differences over the three points on either side. Where that comes to at least half the bound, the
halfway point on that edge is simulated as well, once the round's grid and centres are in. A miss there adds only
that axis's halfway point to the index.

A cell whose tables still miss after the third round is left out of the library. The library's comments and the
progress output name it with its worst miss, and it goes on signoff/pending by name until it passes; the other
cells of the corner are written as usual.

Each transient measures one input slew and one input edge at one load position. Every output of the group that has a
load at that position in its own list takes it, and every arc on those outputs is driven at once, so in the ladders
and the first round each bench of the deck measures something in every transient. The transient starts at its
operating point, with the input at its start level, and the ramp starts at 0.2 ns. The first step is a tenth of the
0 to 100 % ramp, held between 1 and 20 ps, the step limit is 20 ps, and reltol is 1e-3 where every other analysis
runs at 1e-4. The ramp is written as four collinear pieces of its pwl. ngspice scales its step error to a node's
level, so an output leaving the supply rail got four steps across a 17 ps ramp and came out 0.37 mV low from then
on, at reltol 1e-3 and 1e-4 alike (benchmarks/ramp_pieces.py on 5f8ebba's code). Each corner of the pwl is a
breakpoint, after which ngspice starts again with a short step. The transient's end (8 ns after the ramp in the
rounds, 40 ns in the ladders) is only a cap, because the run stops earlier:

```
stop when v(t0_y) < 0.36 when v(t1_y) < 0.36 when v(t2_y) < 0.36
```

That is the stop of the cells command's bench for zp_inv_1 and zp_nand2_1 at tt_nom_27, rising input, at the
first load of the coarse ladder; tests/test_delay.py builds it again and compares it with this line. The `when`
clauses of one `stop` must all hold together, so ngspice pauses at the first accepted point where every measured
output is past its last threshold (20 % of VDD for a falling output, 80 % for a rising one); every output starts at
its other rail. The bench checks that the last point is past every last threshold and the one before it is not.
Its step control looks only backwards, so the points up to the stop are those of the run to the full cap. Whether an output rises is read from the cell's function with the arc's side state, so a mux select arc gets
the right direction on each side.

ngspice-45 sometimes reports the pause at a met stop as `doAnalyses: Too many iterations without convergence`,
printed right after the `condition met` line, with the vectors ending at the point where the stop first held. That
line is taken as the pause only when it comes after a met stop in output that also says, after the met stop, that
the simulation was interrupted; otherwise the run raises. The bench then checks that the run ended where its stop
first held (tests/test_ngspice.py, tests/test_delay.py). It first came up in the cells command at ff_high_n40, on
zp_inv_4 with a falling input at the slowest slew, and a plain ngspice-45 batch run of the same deck printed the
same two lines.

A unate pin's tables are the slowest of its side states at each entry and carry no `when`. A non_unate pin (the mux
select) gets a timing group for each side state that moves the output, with that state as its `when` and the tables
of that state alone.

max_capacitance is the least load at which any transition of the output reaches the limit, so a transition that
is still faster at the ladder's top is left out. When every transition is still faster there, as for zp_inv_4, the
ladder goes on at its own ratio, two loads at a time and at most eight times.

Each threshold is read at its last crossing in the output's direction at or after the ramp's start, linear between
the two points around it. An output that glitches across its first threshold and back before its edge is therefore
measured at the edge. A threshold that is never crossed, thresholds crossed out of order, or a run that went on
past the first point where its stop held raise an error and give no number. tests/test_stop.py runs behavioural RC
cells (tau = 1 ns) through the same bench and holds the delay and the 80 to 20 % time to the hand values
(tau ln 4 for the transition) within 0.02 %. With the ramp in one piece the falling output of the RC inverter and
of the glitch cell read 0.033 % and 0.035 % early (tests/test_stop.py at f4f195a), and in four pieces every case
passes. benchmarks/delay_settings.py gives the cost of the pieces, which is within the spread of its runs (Cost of
a corner).

In a refinement round only the cells that missed are simulated, and only the points not simulated before. The
benches of the other cells of the group stay in the deck with their inputs still, the one place where a transient
evaluates instances it does not measure.

## Inout pins and three-state arcs

zp_iobuf_1 drives PAD from A while OE is high and receives PAD into Y. cell.toml lists PAD under `inouts`, with
its function (A) and its three_state condition (!OE), and the library writes PAD as an inout pin with both.

An inout pin has a capacitance, taken only in the side states where its driver is off, and there the bench drives
it like an input. PAD's capacitance is therefore that of OE low: the pad driver's drain junctions and overlaps and
the receiver's input gate. For the other pins, an inout whose driver is off on both sides of the edge is a source
in the side state at either level, one driven on both sides is an output, and one whose enable changes with the
pin is held by its source at the level it is driven to. OE's capacitance is thus taken with PAD held at A's level,
so the driver turns on and off with no swing on PAD.

| pin | side states | what the charge holds |
|---|---|---|
| A | OE low with PAD at 0 and 1, OE high | predrive gates, and with OE high the moving PAD and Y |
| OE | A at 0 and 1, PAD held at A | OE inverter and predrive gates, the driver turning on and off |
| PAD | OE low, A at 0 and 1 | driver drains, receiver gates |

A combinational arc is built where its output is driven and, for an inout pin, where the pin's own driver is off:
A to PAD with OE high and PAD to Y with OE low. A reaches Y only through PAD, so it has no arc of its own. OE to
PAD has a three_state_enable and a three_state_disable arc at each level of A, and the two of one level share a
bench. That bench has a 10 kohm pull beside the load, from PAD to the rail opposite the level that A drives,
because a disabled PAD with only a capacitor on it keeps its level and never moves. The pull is a behavioural
current source, i = v(control) (v(PAD) - v(rail)) / 10 kohm, switched by a control source that each transient sets.
For the enable arc the operating point is taken without the pull, which then drives PAD to the opposite rail from
0.2 to 1.7 ns and lets go. While it drives, its conductance is raised so that the load and 100 fF of the cell's
own charge with a time constant of 0.1 ns at most. The input ramp of a cell with a three-state output starts at 2.2 ns (0.2 ns for other
cells). The arc is then measured like any other, from OE's 50 % to PAD's 50 %, with a transition. For the disable arc the pull is on throughout, and the arc runs from OE's 50 % to a move of PAD
by 10 % of the supply from its level at the operating point, which a transient of one 1 ps step on the same deck
gives first (about 1.62 V or 0.18 V at 1.8 V, since the pad driver barely feels 10 kohm). An `op` would not do,
because it takes each source's dc value rather than its wave's value at time 0. It has no transition, and the library writes its rise_transition and
fall_transition as scalar zeros, because OpenSTA warns about a timing group without them. The convention is a
comment in the library and in the cell's notes.

The pull was a fixed resistor, and the move was taken from the driven rail, until the kit's ebufn_4. Its driver
holds Z at only 1.417 V against 10 kohm at tt_nom_25, under the 80 % threshold, so an enable rise never ended and a
disable fall started below 1.62 V. A pull switched on at the input's half swing instead gave a disable delay with a
step in it: at ss_1v60_100 and 0.75 fF, A low, it fell from 36 ps to 25 ps between input slews of 54 and 67 ps,
as the footer nFET was still on or already off when the pull came on, and three rounds of halfway points could not
follow it.

The enable arc's sequence is the one the sign-off's arcs check runs for ebufn_4 (its deck drives Z to the
opposite rail with a pull for 1.5 ns after an operating point without one). With the pull on at the operating
point instead, the stack node under Z sits at its leakage level when the driver enables, and ebufn_4's enable fall
transition at ss_1v60_100, 4.19 ns input slew and 0.75 fF came out at 68.9 ps against the 76.0 ps of the
sign-off's own deck, run again by hand in plain ngspice with only the pull's operating point changed.

OpenSTA adds an inout pin's own capacitance to the load of its net (`report_net` gives 0.55111 pF on PAD with
`set_load 0.5` in tests/test_iobuf.py, on the committed tt_nom_27 library). PAD's tables are therefore indexed by
total net capacitance, the bench's added load plus PAD's written capacitance, and its max_capacitance likewise, so
the smallest index in the committed tt_nom_27 library is 51.6 fF.

The sign-off tool's arcs check places the table's load index on PAD as an added capacitor, beside PAD's own
capacitance in the netlist, so it does not take tables of total net capacitance. We write A to PAD anyway, indexed
like PAD's other tables, and our own bench below stands in for that check. tests/test_iobuf.py holds the committed
tt_nom_27 entry at 144 fF and 122 ps input slew against its plain deck with the index less PAD's capacitance as the
added load, within 2 %. The same deck with PAD's capacitance added or taken off moves +9.3 % and -10.4 % (those
decks on the libraries of b6e320e), so PAD counted twice or not at all fails there. The file also has OpenSTA time A
to PAD at each corner with OE high and 10 fF on the pad, and holds the delay and PAD's slew of both edges to a plain
deck within 5 %. OE is a constant in that test's top module, because with `set_case_analysis` on an oe port OpenSTA
still merges the enable arc's slew into PAD's.

The arcs check cannot judge the cell's other arcs either. It finds no input sequence that shows OE to PAD or
PAD to Y, and its vectors may not drive PAD. The sign-off configuration therefore names a bench of ours that
stands in for its logic and arcs
checks of the cell (`[[cell]]` with `bench` and a reason, and the row `miss:iobuf:arcs_stand_in` on
signoff/pending). `zinc-pins arcs-bench zp_iobuf_1` runs at each corner the sign-off names, with the sign-off's
model header and netlist. For every table of the cell in the library of that corner it takes the middle grid
point and the point halfway to the next one on both axes, simulates each side state that gives the table's edge
in one plain ngspice deck (the load less PAD's own capacitance, the 10 kohm pull on a three-state arc), takes the
slowest, and prints the worst error as `worst_error_pct`, which a `[[spec]]` row holds to 5 %. The bench lives
with the checks and shares no code with the delay benches. It writes its deck text from the cell netlist, the
thresholds of the library it judges and the pull convention above, written out in its own file, enumerates each
timing group's side states from the functions, and reads the tables with its own interpolation. On the three
committed libraries of faa8597 its deck is byte for byte the one that the delay benches' code wrote before, and
tests/test_standin.py holds it unchanged when the product's ramp is made the 0 to 100 % time.
tests/test_iobuf.py also holds an enable, a disable and a PAD to Y entry of the committed tt_nom_27 library against
a plain deck of its own, and gate:direct holds every pin's capacitance.


## Kit cells

`zinc-pins cells --kit-cells NAME,...` characterises cells of sky130_fd_sc_hd with the same method. Each subcircuit
is read from the kit's sky130_fd_sc_hd.spice where it lies and goes into the deck as it is, the pins, functions and
three_state conditions come from the kit's tt_025C_1v80 Liberty file, and the area from the MACRO SIZE of its LEF.
With `--vdd 1.60 --temp 100` and the like the corner equals a corner the kit ships, so the library's operating
conditions equal the kit's, and the library is named kit_cells__CONDITIONS.lib. Each kit cell is a deck class of
its own.

These netlists carry no wiring and no junction sizes, so the summation takes the tables' bare junctions (Device
tables). A three-state output that is not an inout, such as ebufn_4's Z, is a bus like an inout: where its driver
is off on both sides of an edge it is a source at either level in the side state, and where the edge enables or
disables it, it is held at the level the driver gives. It has no capacitance of its own in the library and its
tables are indexed by the added load, as for any output.

| cell | pins | side states in the benches | three-state arcs |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1, A2, B1 to Y | A1 and A2 one each, B1 three | none |
| sky130_fd_sc_hd__mux2i_1 | A0, A1, S to Y | two each; S non_unate with a `when` per state | none |
| sky130_fd_sc_hd__ebufn_4 | A to Z, TE_B to Z | A one; TE_B at each level of A | enable and disable from TE_B |

`zinc-pins check LIB --against kit` compares the written capacitance, rise_capacitance and fall_capacitance of
every input pin with the kit's own Liberty at the same corner and reports gate:kit, whose bound is a median
|error| of 25 % over all pins and attributes, because the netlists we simulate carry no wiring and no junction
sizes. A median of 24 figures, in which each pin counts three times, would hide a whole cell written ten times too
large, so every figure must also lie within a factor of 2 of the kit's (from half to twice, both ends included).
The check prints each cell's median and worst figure beside the whole. Kit cells against the kit's tables gives
the results.
