# Kit cells against the kit's tables

Three cells of sky130_fd_sc_hd go through the pin method from the kit's own SPICE netlists, at three corners that
the kit ships: a21oi_2 (Y = !((A1 & A2) | B1)), mux2i_1 (Y = S ? !A1 : !A0) and ebufn_4 (Z = A when TE_B is low).
The netlists carry no wiring and no junction sizes, so the comparison with the kit's Liberty is held to a median
rather than point by point, with every figure also within a factor of 2 of the kit's. Pin method (Kit cells) describes how the cells are read and measured.

All figures below come from one run on the working tree committed with this file (a0d7b49 with the kit cells
added), from an empty cache on 6 workers, and `.ci/run` on a clean clone of 587cf86 gave the same medians:

```
zinc-pins tables --corners tt_nom_25,ss_1v60_100,ff_1v95_n40
zinc-pins cells --kit-cells sky130_fd_sc_hd__a21oi_2,sky130_fd_sc_hd__mux2i_1,sky130_fd_sc_hd__ebufn_4 --corners tt_nom_25,ss_1v60_100,ff_1v95_n40 -o build/lib/
zinc-pins check build/lib/ --against direct
zinc-pins check build/lib/ --against kit
signoff run signoff/kit_cells.toml
```

## Medians

Pin capacitance is gate:kit (capacitance, rise_capacitance and fall_capacitance of the 8 input pins, 24 figures a
corner). Delay and slew are the sign-off's reference check, whose entries are the kit's table points. The delay and
slew columns split its entries by table kind, read from its models/reference.CORNER.csv.

| corner | capacitance, median abs error | delay and slew, median abs error (bound 25 %) | delay | slew | furthest cell in delay and slew |
|---|---|---|---|---|---|
| tt_025C_1v80 | 12.53 % | 8.93 % (3664 entries) | 9.24 % | 8.66 % | ebufn_4, 12.3 % |
| ss_100C_1v60 | 14.57 % | 21.26 % (5536 entries) | 25.34 % | 17.16 % | mux2i_1, 23.6 % |
| ff_n40C_1v95 | 11.33 % | 9.71 % (5412 entries) | 11.57 % | 8.86 % | mux2i_1, 12.0 % |

Every capacitance figure of ours is below the kit's. Our rise and fall capacitance of each pin came out equal, since
the summed charge of a falling edge is that of the rising edge with the two states swapped, while the kit's
rise_capacitance lies 6 to 19 % above its fall_capacitance.

## Worst pins

| corner | pin | ours | kit | error |
|---|---|---|---|---|
| tt_025C_1v80 | a21oi_2 A2 rise_capacitance | 3.8737 fF | 5.0520 fF | -23.32 % |
| ss_100C_1v60 | a21oi_2 A2 rise_capacitance | 3.7553 fF | 5.0530 fF | -25.68 % |
| ff_n40C_1v95 | a21oi_2 A2 rise_capacitance | 3.9638 fF | 5.0620 fF | -21.70 % |

Each cell's median |error| and worst figure, and the least and largest ratio of ours to the kit's over the 24
figures, from `zinc-pins check lib/ --against kit` on the committed libraries of faa8597 with the factor of 2 added
to the check:

| corner | a21oi_2 | mux2i_1 | ebufn_4 | ratio, least to largest |
|---|---|---|---|---|
| tt_025C_1v80 | 12.44 %, A2 rise -23.32 % | 10.78 %, S rise -17.30 % | 16.13 %, TE_B rise -21.88 % | 0.7668 to 0.9986 |
| ss_100C_1v60 | 14.50 %, A2 rise -25.68 % | 13.65 %, S rise -19.27 % | 19.52 %, TE_B rise -24.78 % | 0.7432 to 0.9569 |
| ff_n40C_1v95 | 11.01 %, A2 rise -21.70 % | 9.32 %, S rise -16.21 % | 14.35 %, A rise -20.08 % | 0.7830 to 0.9979 |

The tables furthest from the kit's are those of mux2i_1's select, S to Y with a `when` per side state: the median
error of the cell_fall table with A0 low and A1 high is 44 % at tt_025C_1v80 and 54 % at ss_100C_1v60.

## Against our own runs

gate:direct holds every summed figure of the three cells within 5 % or 0.05 fF of direct transients of the same
netlists, 230 figures a corner with the rows of the named Miller side states, none past the bound
(`zinc-pins check lib --against direct` at dc93dd9, written to doc/gate_direct.md). The sign-off's arcs check passed all 240 of its items at the
three corners against fresh ngspice runs. It does not simulate ebufn_4's three_state_disable tables, so
tests/test_kit_arcs.py holds two entries of the committed tt_025C_1v80 library to a plain ngspice deck.

The histograms of the capacitance errors and the full error tables are written under build/kit/ by the kit check.
