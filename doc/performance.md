# Cost of a corner

A command loads the models once per process corner into a deck that holds only the benches it measures, and runs
each analysis in a child forked for it alone. The device tables have a command of their own, `zinc-pins tables`,
because they depend on no cell, and the cells and check commands read them back from the cache. A cell that was
built before is replayed from the cache, so adding a cell runs only the new cell's benches. Pin method (sections
One deck per command and corner, and Cache) gives the details.

Before this, one deck per command held the table bench, the op benches and the delay benches together, and every
DC point and transient time point evaluated all of them. An idle bench costs its whole device evaluation at every
Newton iteration, and the zp_nand2_1 op benches, idle with both inputs low, left a floating stack node that raised
the iterations of each table sweep from 5 to 29 a point.

## Benchmark

`benchmarks/corner_cost.py` runs the commands at one corner from an empty cache, each in a forked child as from the
shell, and wraps ngspice's load and analysis calls to time them in whichever process runs them. It prints, per
phase, the wall time, the CPU time of the processes that ran the analyses, the number of analyses and of points
(DC points or transient time points), and the number of top-level instances in the deck that each analysis
evaluates. It runs outside CI.

```
taskset -c 0,1 python3 benchmarks/corner_cost.py --jobs 2 --tables
taskset -c 2,3 python3 benchmarks/corner_cost.py --jobs 2 --tables --cells zp_inv_1 --added zp_nand2_1 --no-check
```

Code before the change runs without `--tables` (it has no tables command), with `PYTHONPATH` set to a worktree of
5c25291.

## Results

Both sets of runs were made on this machine's 8-core Xeon at 2.0 GHz, tt_nom_27, `--jobs 2`, each benchmark
pinned to 2 cores with taskset. The two benchmarks of a set ran at the same time on cores 0-1 and 2-3, with nothing
else running. The code is 5c25291 before the change and 9dca705 after it. The same delay code gave 244 s of delay
CPU in this run and 192 s in an earlier run of 21fe518 (with a pytest run on cores 4-5 beside it), so the figures
are good to about a quarter.

Cells command for zp_inv_1 and zp_nand2_1 from an empty cache:

| phase | 5c25291 wall | 5c25291 CPU | 5c25291 instances | 9dca705 wall | 9dca705 CPU | 9dca705 instances |
|---|---|---|---|---|---|---|
| load | 15.5 s | | 137 | 11.4 s + 13.3 s | | 45, then 55 |
| tables (21 analyses, 9615 points) | 297.9 s | 508.8 s | 137 | 5.5 s | 9.4 s | 45 |
| operating points | 0.3 s | | 137 | 2.1 s (27 analyses) | 1.8 s | 55 |
| delay (5c25291: 21 analyses, 58872 points; 9dca705: 23 analyses, 67564 points) | 320.3 s | 507.3 s | 137 | 126.7 s | 244.5 s | 55 |
| whole | 636.7 s | | | 17.3 s (tables command) + 147.7 s (cells command) | | |

The direct check of the same library after it:

| phase | 5c25291 | 9dca705 |
|---|---|---|
| load | 12.2 s | 13.8 s |
| tables | 59.0 s, measured again in a deck with the direct benches | read from the cache |
| direct (35 analyses, 1884 points) | 6.3 s | 3.9 s |
| whole | 78.9 s | 20.1 s |

A second cells command after zp_nand2_1 is added to a build of zp_inv_1 (same cache):

| | 5c25291 | 9dca705 |
|---|---|---|
| tables | 279.2 s, all again | none, read from the cache |
| instances in the deck | 137 | 36 (zp_nand2_1's two op benches and 34 delay benches) |
| zp_inv_1 | simulated again | replayed from the cache |
| whole | 611.5 s | 99.1 s |

## Figures after the change

Every number of the library built by 9dca705 lies within 6.0e-4 of the one committed at 5c25291 (a rise
transition of zp_nand2_1, 115.90 against 115.97 ps), compared number by number with the templates matched by first
use. The rebuilt check still failed on that committed file, because a template was named by a digest of its index
text and one load index point moved from 0.009373 to 0.00937299. Templates are now named by their first use
(3f386a1). With only its two template names mapped that way, the 5c25291 library passed
`signoff run signoff/zinc_pins.toml --only rebuilt` against a build of 3f386a1, and the committed sample was then
rebuilt (9dca705).

gate:direct on the two libraries, each checked by its own code (`zinc-pins check --against direct`, worst point per
pin, summed and direct charge over the swing):

| cell | pin | worst point at 5c25291 | summed | direct | worst point at 9dca705 | summed | direct |
|---|---|---|---|---|---|---|---|
| zp_inv_1 | A | fall when 1, held | -1.820945 fF | -1.828874 fF | the same | -1.820913 fF | -1.828874 fF |
| zp_nand2_1 | A | fall when !B, switching | -1.571235 fF | -1.588269 fF | the same | -1.571217 fF | -1.588269 fF |
| zp_nand2_1 | B | fall when A, Miller | -0.291430 fF | -0.254869 fF | library, miller_fall | 0.291426 fF | 0.254869 fF |

The direct figures did not move, and the summed ones moved by at most 1.7e-5. The worst row of pin B changed
because two rows were within 1e-5 of each other: the written miller_fall is the same point's Miller part, and is
now over its bound by 0.731148 against 0.731143 for the point's own row (0.731221 before).

## Where the delay time goes

The delay phase of the 9dca705 run, by transient:

| transients | count | points | share of the delay CPU |
|---|---|---|---|
| input slews of 10 to 53 ps | 5 | 27685 | 44 % |
| 1.5 ns slew: the two load ladders (two transients each, 40 ns windows) and the round's slowest slew | 5 | 19286 | 24 % |
| the other 13 slews | 13 | 20593 | 32 % |

A transient's maximum step is a tenth of its input ramp, so the 10 ps slew takes 10165 time points over its two
8 ns windows. Every delay slot of the deck is evaluated at each of them, whether it holds a load in that transient
or not. The step limit, the windows and the load and slew grids are as before.

## Targets

| figure | 5c25291 | 9dca705 | target | met |
|---|---|---|---|---|
| cells command, zp_inv_1 and zp_nand2_1, one corner, empty cache | 636.7 s | 165 s (tables command 17.3 s, cells command 147.7 s) | 60 s | no, `miss:performance:cells_command` |
| device tables, nfet_01v8 and pfet_01v8, one corner | 297.9 s | 5.5 s (17.3 s with the tables command's load) | 20 s | yes |
| second cells command after a new cell is added | 611.5 s, all again | tables and zp_inv_1 from the cache, only zp_nand2_1's benches run | tables reused, only the new cell's benches run | yes |
| .ci/run projected for the whole library | over 60 min | about 4 h 20 min (below) | under 40 min | no, `miss:performance:ci_projection` |

## Projection of .ci/run

The cells not built yet are counted from their descriptions in the plan, and the kit cells from the kit's SPICE.
Delay time is taken as 0.75 s of wall time on 2 cores per transistor of the delay bench (126.7 s for zp_inv_1's
34 and zp_nand2_1's 136: an arc has 17 load slots), the same at every corner.

| cell | arcs | transistors | delay-bench transistors |
|---|---|---|---|
| zp_inv_1 | 1 | 2 | 34 |
| zp_nand2_1 | 2 | 4 | 136 |
| zp_inv_4 | 1 | 2 | 34 |
| zp_rx_1 | 1 | 4 | 68 |
| zp_tgmux2_1 | 6 (A0 and A1 at two side states each, S at two) | about 10 | 1020 |
| zp_iobuf_1 | 4 (A to PAD, OE to PAD at two levels of A, PAD to Y) | about 14 | 952 |
| sky130_fd_sc_hd__a21oi_2 | 5 | 12 | 1020 |
| sky130_fd_sc_hd__mux2i_1 | 6 | 10 | 1020 |
| sky130_fd_sc_hd__ebufn_4 | 3 | 20 | 1020 |

| step | basis | projected | share |
|---|---|---|---|
| installs | measured | 0.3 min | 0 % |
| pytest | its budget | 5 min | 2 % |
| tables, three cell corners (7 devices) and three kit corners (2 devices) | 17.3 s a corner for 2 devices, tables phase scaled by geometry count | 2.5 min | 1 % |
| cells, six cells at three corners | 2244 delay-bench transistors a corner | 85 min | 39 % |
| kit cells, three cells at three corners | 3060 delay-bench transistors a corner | 115 min | 52 % |
| check against direct, both libraries, three corners each | 20 s a corner today, scaled by points | 4 min | 2 % |
| devices command, three corners | its budget in the plan | 3 min | 1 % |
| signoff, both configurations, four faults | 15 s at 4d54045 with two faults, whose builds replay from the copied cache; its own arcs run took 1.6 s for zp_nand2_1 | 5 min | 2 % |
| total | | about 220 min | |

The delay transients are nine tenths of it. What limits them is the number of time points (set by the step limit
and the windows, which stay) times the transistors of every delay bench. Two parts of that product measure nothing:
the last 8 ns window runs on after every output has crossed its last threshold, and a slot with no load in a
transient is evaluated like a busy one. Neither is cut yet.
