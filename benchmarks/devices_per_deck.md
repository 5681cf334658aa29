# Devices command against one batch process a deck

`taskset -c 4,5 python3 benchmarks/devices_per_deck.py --jobs 2 --keep /tmp/dpd_final` ran on 2026-12-20 at
04:23 UTC, at 646e0c4, on the 2 cores given of the machine's 8 (`nproc`). It measured the eight devices at tt_nom_27
twice. Our way is `zinc-pins devices --corner tt --vdd nom --temp 27 --jobs 2` into an empty build folder, which
loads the models once. The other way runs 24 plain `ngspice -b` processes two at a time, one for each device and
measurement (gate set, junction sweep, resistance transient), as the reference's script runs one deck a process.
Each holds its device's whole bench and runs the alters and analyses that our run made, read back from our run's
cache (one resistance transient, an op and two gate transients, one junction sweep). CPU time counts every child
process. Our time also covers the figures, the kit comparison and its plots. Both ways gave 3785.08 ohm for the
static resistance of nfet_01v8, and the eight static figures differed by at most 0.00014 %.

| way | processes | model loads | wall (s) | CPU (s) |
|---|---|---|---|---|
| ours, one deck | 1, 9 forked | 1 | 34.4 | 36.1 |
| one batch process a deck | 24 | 24 | 149.2 | 292.8 |
| per deck / ours | | | 4.33 | 8.11 |

Each batch process takes about 10 s whatever its measurement, so nearly all of that way's time is the model load.
The batch decks set `num_threads=1` in their control block, because ngspice otherwise runs two threads a process
whatever OMP_NUM_THREADS says. A trial run of the script before that line was added took 1718.4 s of CPU for the batch
way. An earlier run at 5338304, with `--no-cache` for ours, gave 20.4 s wall for ours and 130.9 s for the batch way
(ratios 6.42 and 11.52), so the ratios hold to about a factor of two.
