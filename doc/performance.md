# Cost of a corner

A command loads the models once per process corner into a deck that holds only the benches it measures. The
model file is cut at load time from the kit's section to the devices the deck instantiates, so a load takes a
fraction of a second. The cells command's deck has one delay bench an arc, and each delay transient measures one
input slew and one input edge at one load position for every output of the group. It starts at its operating
point and stops at the first accepted point where every measured output is past its last threshold. A transient
sets the PWL source and load of every bench, so the workers of a map run their transients in turn without a fork
each. Every other analysis still runs in a child forked for it alone. Pin method (sections One deck per command,
corner and cell, Model file, Cache and Delay tables) gives the details.

Before this, one transient a slew carried 17 load slots an arc through a rising and a falling edge, each in an
8 ns window (40 ns in the load ladders), and every slot was evaluated at every time point whether it held a load
or not. The whole tt section of the kit's library took about 11 s to load, once per command and corner.

## Benchmark

`benchmarks/corner_cost.py` runs the commands at one corner from an empty cache, each in a forked child as from the
shell, and wraps the model cut, ngspice's load and its analysis calls to time them in whichever process runs them.
It prints, per phase, the wall time, the CPU time of the processes that ran the analyses, the number of analyses
and of points (DC points or transient time points), and the number of top-level instances in the deck. It runs
outside CI.

```
taskset -c 0,1 python3 benchmarks/corner_cost.py --jobs 2 --tables
taskset -c 0,1 python3 benchmarks/corner_cost.py --jobs 2 --tables --cells zp_inv_1 --added zp_nand2_1 --no-check
```

Code before the change runs the same script with `PYTHONPATH` set to a worktree of it, and prints no cut phase.

## Results

Both sets of runs were made on this machine's 8-core Xeon at 2.0 GHz, tt_nom_27, `--jobs 2`, each benchmark
pinned to 2 cores with taskset. The code is 4bba606 before the change and dcd21c2 after it, and the two
benchmarks of a set ran at the same time, the new code on cores 0-1 and the old on cores 2-3, with nothing else
running. The old code's delay phase took 77.1 s in a run of its own earlier the same day and 83.4 s beside the new
code, and 126.7 s in the run of 9dca705 behind the targets, so wall times here move by a third or more between
runs.

Cells command for zp_inv_1 and zp_nand2_1 from an empty cache:

| phase | 4bba606 wall | 4bba606 CPU | 4bba606 instances | dcd21c2 wall | dcd21c2 CPU | dcd21c2 instances |
|---|---|---|---|---|---|---|
| model cut | | | | 0.5 s | 0.5 s | |
| load | 11.6 s | 11.6 s | 55 | 0.1 s | 0.1 s | 3 |
| operating points | 1.7 s (28 analyses) | 1.4 s | 55 | 0.3 s (29 analyses) | 0.2 s | 3 |
| delay | 83.4 s (23 analyses, 67564 points) | 158.3 s | 55 | 16.2 s (740 analyses, 152763 points) | 29.6 s | 3 |
| whole | 99.3 s | | | 20.1 s | | |

The tables command and the direct check of the same library:

| command | 4bba606 | dcd21c2 |
|---|---|---|
| tables command | 16.8 s (load 10.9 s, tables 5.4 s) | 6.9 s (cut 0.4 s, load 0.2 s, tables 5.7 s) |
| direct check | 14.6 s (load 10.1 s, direct 2.9 s) | 5.3 s (cut 0.5 s, load 0.3 s, direct 2.5 s) |

A cells command of zp_inv_1 alone, then a second one after zp_nand2_1 is added (same cache):

| | 4bba606 | dcd21c2 |
|---|---|---|
| zp_inv_1 alone | 19.9 s (load 7.4 s, delay 11.3 s, 19 instances) | 5.9 s (delay 4.3 s, 738 analyses, 1 instance) |
| zp_nand2_1 added | 54.8 s (load 8.8 s, delay 43.1 s, 36 instances) | 13.0 s (delay 9.6 s, 738 analyses, 2 instances) |

## Figures after the change

Every entry of the library (1097 numbers: tables, capacitances and max_capacitance) against the one committed at
4bba606, with the allowance of 0.5 % or 0.2 ps, whichever is larger:

| library | entries past the allowance | worst entry | 4bba606 | new | share of the allowance |
|---|---|---|---|---|---|
| dcd21c2, both cells in one group (the committed sample) | 0 | zp_nand2_1 B fall_transition | 104.373 ps | 104.640 ps | 0.51 |
| dcd21c2, zp_inv_1 alone, then zp_nand2_1 alone | 0 | zp_nand2_1 B fall_transition | 192.158 ps | 192.872 ps | 0.74 |
| 4bba606 rebuilt, both cells in one group | 0 | | | | 0.00 |
| 4bba606 rebuilt, one cell at a time | 0 | zp_inv_1 A rise_transition | 48.4633 ps | 48.5194 ps | 0.23 |

The pin capacitances did not move in their sixth digit, and max_capacitance moved by at most 0.0011 %. The
library built with `--jobs 4` equals the one built with `--jobs 2` number for number. gate:direct on the new
library gives the same worst point per pin, with summed and direct figures equal to the four decimals it prints
(zp_inv_1 A fall when 1, held, -1.8209 against -1.8289 fF; zp_nand2_1 A fall when !B, switching, -1.5712 against
-1.5883 fF; zp_nand2_1 B, the library's miller_fall, 0.2914 against 0.2549 fF). The devices command at tt_nom_27,
ss_low_125 and ff_high_n40 printed the same figures and wrote byte-identical build/devices/*.json with 4bba606
and with dcd21c2.

## Where the delay time goes

The delay phase of the dcd21c2 run, by transient:

| transients | count | points | CPU |
|---|---|---|---|
| input slews of 10 to 53 ps | 170 | 52805 | 9.2 s |
| 1.5 ns slew: the two load ladders and the round's slowest slew | 128 | 28109 | 5.1 s |
| the other 13 slews | 442 | 71849 | 15.3 s |

The wall time is now within a tenth of half the CPU time, so the fork and hand-over overhead is small, and the
cost is the transients themselves: their time points, set by the step limit and the stop, times the Newton
iterations at each point, times the devices of the deck. A point costs 59 us with zp_inv_1's one bench alone,
120 us with zp_nand2_1's two, and 194 us with the three together (the same runs), more than the sum, because every
point takes as many iterations as the slowest bench needs.

## Targets

| figure | 9dca705 (the issue's) | 4bba606 (this run) | dcd21c2 | kit cells | after b6e320e | target | met |
|---|---|---|---|---|---|---|---|
| delay phase, zp_inv_1 and zp_nand2_1, tt_nom_27 | 126.7 s | 83.4 s | 16.2 s | 6.8 s | 3.3 s | 15 s | yes |
| model load, one corner | 11 to 13 s | 10.9 to 11.6 s | 0.1 to 0.2 s, and 0.3 to 0.5 s to cut | 0.1 to 0.5 s, and 0.5 s to cut | 0.3 to 0.4 s, and 0.3 to 0.4 s to cut | 1 s | yes |
| tables and cells commands for those two cells | 165 s | 116.1 s | 27.0 s | 31.5 s (tables 20.4 s) | 15.5 s (tables 10.3 s) | 30 s | yes |
| .ci/run projected for the first release | about 220 min | | about 37 min (below) | | under 40 min | |

The kit cells column is `taskset -c 6,7 python3 benchmarks/corner_cost.py --jobs 2 --tables` on the working tree
after 587cf86, while other jobs ran on the other six cores. The column after b6e320e is the same command on a
working tree that differed from b6e320e in documents and tests only, with the other cores idle, so the two columns
differ by host load as well as by code. The delay phase is down because each cell has a deck
of its own, the delay transients run at reltol 1e-3 with a 20 ps step limit, and the tables are checked at grid
cell centres only (Pin method, Delay tables). The tables command is up from 6.9 s, because the bias grid has 19
points a side instead of 17 and the junctions are swept a second time with the sizes cleared.

## Projection of .ci/run

This projection was made at dcd21c2, before any of the later cells were built. The cells not built yet were counted
from their descriptions in the plan, and the kit cells from the kit's SPICE. A corner's cells then ran as one
group, so every transient of the corner carried every arc bench of the group, and the number of transients stayed
at about 740 a corner. Delay CPU is taken as 2.96 s a corner per transistor of the arc
benches (29.6 s for zp_inv_1's 2 and zp_nand2_1's 8), the same at every corner, on 2 cores.

| cell | arcs | transistors | arc-bench transistors |
|---|---|---|---|
| zp_inv_1 | 1 | 2 | 2 |
| zp_nand2_1 | 2 | 4 | 8 |
| zp_inv_4 | 1 | 2 | 2 |
| zp_rx_1 | 1 | 4 | 4 |
| zp_tgmux2_1 | 6 (A0 and A1 at two side states each, S at two) | about 10 | 60 |
| zp_iobuf_1 | 4 (A to PAD, OE to PAD at two levels of A, PAD to Y) | about 14 | 56 |
| sky130_fd_sc_hd__a21oi_2 | 5 | 12 | 60 |
| sky130_fd_sc_hd__mux2i_1 | 6 | 10 | 60 |
| sky130_fd_sc_hd__ebufn_4 | 3 | 20 | 60 |

| step | basis | projected | share |
|---|---|---|---|
| installs | CI run below | 0.2 min | 1 % |
| pytest | its budget (87 s in the CI run below) | 5 min | 13 % |
| tables, three cell corners (7 devices) and three kit corners (2 devices) | 6.9 s a corner for 2 devices, scaled by device count | 1.6 min | 4 % |
| cells, six cells at three corners | 132 arc-bench transistors a corner | 9.8 min | 26 % |
| kit cells, three cells at three corners | 180 arc-bench transistors a corner | 13.3 min | 36 % |
| check against direct, both libraries, three corners each | 5.3 s a corner for 3 pins, scaled to 11 pins (our cells) and 8 (kit cells) | 1.7 min | 5 % |
| devices command, three corners | CI run below | 0.7 min | 2 % |
| signoff, both configurations, four faults | its earlier projection (29 s in the CI run below, two configurations and three faults) | 5 min | 13 % |
| total | | about 37 min | |

The first measurement of the cells step at three corners came with zp_inv_4, zp_rx_1 and zp_tgmux2_1: `.ci/run` on a
clean clone of 90bb1f6, pinned to 2 cores, built the five cells at the three corners in 762 s against the 9.8 min
projected for six cells and the 540 s budget line, and the whole run took 20 min 54 s (pytest 136 s, tables 34 s,
devices 50 s, check 177 s, signoff 87 s). The projection took 2.96 s a corner per arc-bench
transistor. The tgmux benches carry 60 of the 76 arc-bench transistors, the ladder of zp_inv_4 goes on past
600 fF, and the refinement rounds at ss_low_125 and ff_high_n40 ran with the tgmux and receiver benches idle. How
much each of these adds was not measured. The miss stood on signoff/pending as `miss:performance:cells_step` until
the runs of c561c2a to b6e320e, which all built the six cells under the budget line.

zp_iobuf_1 came with a deck of its own (Pin method, One deck per command, corner and cell). Run alone on the tree of
653bac7, `zinc-pins cells cells/ --cells zp_iobuf_1` at tt_nom_27 from an empty cache, pinned to 2 cores, took
403 s (13.5 CPU-minutes): 39 s for the operating points and the coarse load ladder, 36 s for the ladder's two
extensions to 5.55 pF and the fine ladder, and 324 s for the first round, with no second round. That is about 1 s of CPU a transient, as in the core deck.
The two deck classes of a corner run at once, each with the command's workers. `.ci/run` on a clean clone of
2566a09, pinned to 2 cores, took 2097 s for the cells step against 1148 s for the five core cells at fafae90, and
378 s for the check step against 313 s, with the direct edges now 3 ns apart.

With the kit cells the run would have passed its hour, so every cell got a deck of its own, the delay transients
moved to reltol 1e-3 with a 20 ps step limit, the tables are checked at grid-cell centres only, and the load ladders
have 12 points. `.ci/run` on a clean clone of 587cf86, pinned to 2 cores, empty HOME, took 50 min 3 s:

| step | 2566a09 | 587cf86 | c561c2a | b6e320e | budget line |
|---|---|---|---|---|---|
| installs | 21 s | 15 s | 8 s | 12 s | 180 s |
| pytest | 251 s | 287 s | 174 s | 288 s | 300 s |
| tables (three corners, then six) | 56 s | 127 s | 64 s | 95 s | 120 s |
| devices | 64 s | 60 s | 32 s | 36 s | 180 s |
| cells, our six cells | 2097 s | 628 s | 347 s | 433 s | 540 s |
| kit_cells, three kit cells at three kit corners | | 767 s | 438 s | 396 s | 360 s |
| check, gate:direct (three libraries, then six) | 378 s | 623 s | 306 s | 193 s | 240 s |
| kit_check, gate:kit | | 3 s | 3 s | 2 s | 60 s |
| signoff (two configurations, then three) | 275 s | 493 s | 394 s | 338 s | 720 s |

In the run of c561c2a (`.ci/run` on a clean clone, pinned to 2 cores with taskset, empty HOME, 29 min 26 s) pytest
took 0.61 of its time at 587cf86 with more tests, so the two runs had hosts or loads that differ, and their columns
do not compare step for step. Its check step no longer takes operating points or sums them: gate:direct
runs the direct transients alone and reads the summed charges from the report that the cells command writes beside
each library. The signoff step holds one planted fault more (least_switching_side).

Refinement along each axis (Pin method, Delay tables) was measured on two trees: the cells and kit_cells steps of
.ci/run from an empty cache, pinned to 2 cores with taskset, once on f4f195a and once on the working tree before
b6e320e, while other jobs ran on the other six cores. The axis points are the halfway points that the second
differences call for, simulated after each round's grid and centres.

| step | f4f195a | before b6e320e | table points, then axis points |
|---|---|---|---|
| cells, our six cells at three corners | 375 s | 387 s | 4362, then 4274 and 478 |
| kit_cells, three kit cells at three kit corners | 510 s | 533 s | 2879, then 2686 and 446 |

The input ramp in four pieces costs little. `benchmarks/delay_settings.py` on one core of the same host, three
runs of the working tree before b6e320e, gave these wall times and changes against the reference:

| settings | wall s | largest change against the reference |
|---|---|---|
| reltol 1e-4, step limit a tenth of the ramp, ramp in one piece | 10.0, 10.1, 9.2 | |
| reltol 1e-3, step limit 20 ps, ramp in one piece | 6.1, 4.5, 4.8 | 1.064 % (0.241 ps), zp_tgmux2_1 S to Y rise_transition |
| reltol 1e-3, step limit 20 ps, ramp in four pieces | 5.2, 4.6, 5.0 | 0.882 % (0.160 ps), zp_tgmux2_1 S to Y rise_transition |

The run of b6e320e (`.ci/run` on a clean clone, pinned to 2 cores, empty HOME) took 29 min 53 s. Its pytest step
holds the OpenSTA runs of A to PAD at three corners and a build of zp_inv_1 with a refinement that keeps missing,
and its signoff step the bare-junction fault on mux2i_1. While its cells step ran, a pytest run was going on the other
six cores of the host.

The CI run is `.ci/run` on a clean clone of 5f276de, pinned to 2 cores with taskset: installs 8 s, pytest 87 s, tables 6 s, devices 44 s, cells 16 s, check 5 s, signoff 29 s. The delay transients of the two libraries are about three fifths of the total. What limits
them is what a transient costs (its points, iterations and devices), not overhead, so the projection scales with
the arcs and transistors of the cells still to come.
