# zinc-pins

zinc-pins characterises our sky130A interface cells. It loads ngspice as a shared library, measures the terminal charge of each transistor over bias and geometry, and sums those charges into the pin capacitance of each cell. A devices command measures the figures of an IRSIM parameter file for eight sky130 devices at any of the 27 corners of the kit's parameter files. Delay and slew tables come from direct transient runs of the cell netlists. The output is Liberty with NLDM tables that OpenSTA times and Yosys maps to. A separate check runs fresh transistor-level charge runs on every pin and compares them with the summed capacitance.

Each command loads the models once per process corner and cell, each load in a process of its own, into a deck that holds only the benches that command measures on that cell, and each analysis runs in a child forked from it. The model file it loads is cut at run time from the kit's library to the devices that the deck instantiates, so a load takes well under a second. The device tables do not depend on any cell, so `zinc-pins tables` measures them into the cache and the cells and check commands read them from there. Raw simulator results are cached in build/cache/, and all post-processing runs afresh on every command. Pin method (sections One deck per command, corner and cell, and Cache) explains the decks and the cache, and Cost of a corner gives the measured figures.

## Cells

| cell | function | devices | built |
|---|---|---|---|
| zp_inv_1 | Y = !A | nfet_01v8, pfet_01v8 | tt_nom_27, ss_low_125, ff_high_n40 |
| zp_inv_4 | Y = !A | nfet_01v8, pfet_01v8 | tt_nom_27, ss_low_125, ff_high_n40 |
| zp_nand2_1 | Y = !(A & B) | nfet_01v8, pfet_01v8 | tt_nom_27, ss_low_125, ff_high_n40 |
| zp_rx_1 | X = A | nfet_01v8, pfet_01v8_hvt | tt_nom_27, ss_low_125, ff_high_n40 |
| zp_tgmux2_1 | Y = S ? A1 : A0 | nfet_01v8_lvt, pfet_01v8_lvt | tt_nom_27, ss_low_125, ff_high_n40 |
| zp_iobuf_1 | PAD = A when OE; Y = PAD | nfet_g5v0d10v5, pfet_g5v0d10v5 (pad driver), nfet_01v8, pfet_01v8 | tt_nom_27, ss_low_125, ff_high_n40 |

Three cells of the kit's own library, sky130_fd_sc_hd__a21oi_2, __mux2i_1 and __ebufn_4, are characterised the same way from the kit's SPICE netlists, at three corners that the kit ships (tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95), and held to the kit's Liberty: lib/kit_cells__tt_025C_1v80.lib, lib/kit_cells__ss_100C_1v60.lib and lib/kit_cells__ff_n40C_1v95.lib. Kit cells against the kit's tables gives the results.

Each cell lives in cells/NAME/ with its SPICE netlist (kit pin names), a Verilog model and a cell.toml. zp_iobuf_1's PAD is an inout pin whose tables are indexed by total net capacitance (its added load plus PAD's own), as OpenSTA loads the net. The sign-off's arcs check reads that index as an added load and finds no input sequence for the cell's other arcs, so our own bench of plain ngspice runs stands in for it on zp_iobuf_1 (signoff/pending lists this with a 'tool:' reason). Pin method (Inout pins and three-state arcs) gives the conventions, among them the 10 kohm pull of the three_state_disable arcs. There is one library per corner, named after the kit's operating conditions: lib/zinc_pins__tt_027C_1v80.lib, lib/zinc_pins__ss_125C_1v62.lib and lib/zinc_pins__ff_n40C_1v98.lib.

## Requirements

| tool | used for |
|---|---|
| Python 3.11 with numpy and matplotlib | the package, and the devices command's histograms |
| ngspice built as a shared library (libngspice) | every simulation, found through ctypes or `ZINC_PINS_NGSPICE` |
| sky130A in `$PDK_ROOT` | device models and the kit's Liberty header |
| OpenSTA (`sta`) and Yosys | reading, timing and mapping the written Liberty |
| `signoff` | the project's sign-off tool |

## Models

Every simulation uses the kit's combined model library, libs.tech/combined/sky130.lib.spice, with the process
corner (tt, ss or ff) as its section. The sign-off tool simulates with the same file, so its fresh ngspice runs and
our tables see one set of models. A deck does not load the whole section. It loads a file cut from it at run time
under build/models/, holding the cards of the devices that the deck instantiates and every parameter and option
they name, and a test holds the cut file's results bit-identical to the whole section's. A device that the section
does not define stops the command with its name. Pin method (section Model file) describes the cut. The kit also ships libs.tech/ngspice/sky130.lib.spice. We do not load it,
because it gives other delays and loads more slowly. benchmarks/model_sets.py times zp_inv_1 with both sets at
tt, 27 C and 1.8 V in plain ngspice batch runs. Run with ngspice-45 on the kit here, it gave delays from 40 %
below to 4 % above the combined set's at the 18 points (3 slews, 3 loads, both edges), and batch runs of 31.8 s
against 9.4 s.

## Running

The main job installs the package, measures the device figures at tt_nom_27 and the device tables at the six corners, builds the six libraries, checks them against direct runs and holds the kit cells' capacitance to the kit's:

```
python3 -m pip install -e . && zinc-pins devices --corner tt --vdd nom --temp 27 && zinc-pins tables --corners tt_nom_27,ss_low_125,ff_high_n40,tt_nom_25,ss_1v60_100,ff_1v95_n40 && zinc-pins cells cells/ --corners tt_nom_27,ss_low_125,ff_high_n40 -o lib/ && zinc-pins cells --kit-cells sky130_fd_sc_hd__a21oi_2,sky130_fd_sc_hd__mux2i_1,sky130_fd_sc_hd__ebufn_4 --corners tt_nom_25,ss_1v60_100,ff_1v95_n40 -o lib/ && zinc-pins check lib/ --against direct && zinc-pins check lib/ --against kit
```

`--corners` takes corner names and runs them in turn, each with its own model load. `--corner`, `--vdd` and `--temp` name one corner instead, and `--vdd` takes volts as well as low, nom and high (tt_nom_25 is `--corner tt --vdd 1.80 --temp 25`, ss_1v60_100 is `--corner ss --vdd 1.60 --temp 100`).

The cells and check commands stop with the tables command to run when a corner's tables are not in the cache. A cell that was built before is replayed from the cache, so adding a cell runs only the new cell's benches.

The cells command writes a report of the summed charges beside each library (NAME.points.json beside NAME.lib), stamped with the library's SHA-256. The check runs its own direct transients of every pin, edge and side state, which it enumerates from the netlist and the functions, and compares the report's switching, held and Miller charge and the values written in the library with them, with a bound of 5 % or 0.05 fF, whichever is larger. It reduces the direct runs to the written figures with its own code and compares each Miller part at the side state that the library names in `miller_rise_when` and `miller_fall_when` (Pin method, Pin capacitance). It reports under `gate:direct` and exits non-zero on any miss, and a report whose digest is not the library's stops it. `--against kit` compares the kit cells' written pin capacitance with the kit's Liberty at the same corner and reports under `gate:kit`: the median |error| must be at most 25 % and every figure within a factor of 2 of the kit's. It prints each cell's median and worst figure and writes a histogram and the error table per corner under build/kit/. The checks live in zinc_pins/checks/ and import no module that computes a written figure (Pin method, Checks).

The devices command prints a table of every figure at one corner, beside the kit's resistances, and writes build/devices/CORNER.json and histograms under build/devices/kit/. `--all-corners` runs the 27 corners with one model load per process corner. The command loads the kit's combined models, as the cells command and the sign-off do. `--models ngspice` loads libs.tech/ngspice/sky130.lib.spice instead, the set that the kit's parameter files were made with, and writes under build/devices/ngspice/; `--models combined,ngspice` runs both in turn and `--report` then puts them side by side. Device figures describes the benches, and Devices against the kit's IRSIM parameter files gives the comparison over the 27 corners.

```
zinc-pins devices --corner tt --vdd nom --temp 27
```

The tests install the test extra and run pytest:

```
python3 -m pip install -e '.[test]' && python3 -m pytest -q tests
```

## Sign-off

We sign off with `signoff run signoff/zinc_pins.toml`, `signoff run signoff/devices.toml` and `signoff run signoff/kit_cells.toml` from the repository root. The third holds the kit cells' tables to fresh ngspice runs and to the kit's own tables. The second runs the devices command at the three locked corners and judges Cox and capga/Cox from what it prints. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN failed only on rows of signoff/pending, which lists the cells, corners and parts that are not built yet.

The sign-off's arcs check cannot simulate the arcs that zp_iobuf_1 keeps, so `zinc-pins arcs-bench zp_iobuf_1` stands in for it as a bench of signoff/zinc_pins.toml, as Pin method (Inout pins and three-state arcs) describes.

The locked limits files in signoff/ must stay equal to their locked originals, and `signoff lock` compares them. Our own configurations add the libraries, our netlists, the planted faults in tests/faults/ and a rebuilt view per corner. Each view compares a committed library in lib/ with the one that CI builds into build/lib/ from an empty cache, so the committed samples must be regenerated whenever their figures move by more than 1 %.

CI runs `.ci/run`, which installs what is missing, runs the tests, builds the libraries, runs the direct and kit checks and the whole sign-off, and prints each step's wall time beside its budget. It fails if any pending row covers arcs, reference or a `gate:` check.

## Python interface

A session holds the device tables of one corner. It replays them from build/cache, where `zinc-pins tables` put them, or measures them with one model load.

```python
import zinc_pins
s = zinc_pins.open(pdk="sky130A", corner="ff", vdd="high", temp=-40)
c = s.gate_cap("pfet_01v8", w=1.0, l=0.15, vds=0.9)   # farads
```

`gate_cap` is the gate charge change of a gate swing over the whole supply at the given drain-source voltage, divided by the supply. Voltages are magnitudes for p-type devices. Only sky130A is supported, and any other kit name fails.

`s.gate_cap("pfet_01v8_lvt", w=1.0, l=0.15, vds=0.9)` raises `GeometryError` naming the 0.35 um minimum. Every model bin of pfet_01v8_lvt starts at L = 0.35 um, so the models have nothing to say about a 0.15 um device, and we refuse the size rather than extrapolate. Sizes are checked against the lmin, lmax, wmin and wmax of the model cards, and then against the table's grid. Tables exist for nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt and pfet_01v8_hvt.
