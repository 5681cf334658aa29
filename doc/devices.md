# Device figures

`zinc-pins devices` measures the figures of an IRSIM parameter file for eight sky130 devices: gate capacitance
per area and per gate edge, drain junction capacitance per area and per perimeter, and the static and dynamic
resistances. It loads the kit's combined models once per process corner into a deck that holds every device's
benches, and runs every corner of that process on the loaded deck. Temperature is set with `option temp=`, and
each device's class supply with `alter`. A corner is named as the reference names its files (tt_nom_27,
ss_low_n40), and each device runs at the low, nom or high level of its own class. `--models ngspice` loads
libs.tech/ngspice/sky130.lib.spice in place of the combined set. That is the set the kit's parameter files were
made with (the reference, section NOTES), and the combined set stays the default because the cells command and the
sign-off load it.

| device | class | nominal supply | L of the resistance runs (um) |
|---|---|---|---|
| nfet_01v8, pfet_01v8, nfet_01v8_lvt | 1.8 V | 1.8 V | 0.15 |
| pfet_01v8_lvt | 1.8 V | 1.8 V | 0.35 |
| pfet_01v8_hvt | 1.8 V | 1.8 V | 0.45 |
| nfet_g5v0d10v5, pfet_g5v0d10v5 | 3.3 V | 3.3 V | 0.5 |
| nfet_05v0_nvt | 3.3 V | 3.3 V | 0.9 |

Resistance runs use W = 1 um and the length that the kit's parameter files give for the device, so our figures
and the kit's describe the same transistor. The comparison refuses a kit line whose W or L differs from ours.

The reference (Script to generate valid IRSIM .prm files for the sky130 process, section NOTES) leaves eight
devices uncharacterised: pfet_01v8_mvt, nfet_03v3_nvt, nfet_01v8_nvt, nfet_20v0_nvt, nfet_20v0, pfet_20v0,
esd_nfet_g5v0d10v5 and esd_pfet_g5v0d10v5. The command lists them as not run with that reason and refuses them
by name. The special latch and pass devices, which the reference does characterise, are a later step.

## Benches

The deck template is zinc_pins/decks/irsim_device.sp, one copy per device, with irsim_gate.sp for each gate size
and irsim_sources.sp for the drives they share. Every drive runs from 0 to 1 and reaches a device through a
B-source scaled by that device's class supply, so one deck serves both classes at every level.

| bench | instances per device | analysis | figures |
|---|---|---|---|
| gate | W of 1, 2 and 4 um by L of 1, 2 and 4 times the device's length (nfet_05v0_nvt: W of 1 and 10 um by L of 0.9, 2 and 4 um); drain, source and bulk on the off rail | `op` at the end state, then a gate step from 0 to V (20 ps at 0.1 ns), with the window and step refined as for pin charges | capga, capgp |
| junction | two single fingers at W = 1 and 4 um (1 and 10 um for nfet_05v0_nvt), each with 0.29 um of diffusion beyond the gate; gate off, source on its rail | DC sweep of the drain from 0 to V of reverse bias in 96 steps | capda, capdp (cappda, cappdp for p-type) |
| static | one, Vgs = Vds = V (magnitudes for p-type) | first point of the resistance transient | static |
| pull | one into 250 fF, precharged to the far rail through a switch opened at 0.2 ns | gate stepped on at 0.5 ns in 5 ps, 100 ns window, 10 ps maximum step | dynamic-low (n), dynamic-high (p) |
| exception | one into 250 fF, pulling the load from the near rail toward the rail that it passes badly | the same transient | dynamic-high (n), dynamic-low (p) |

The gate charge is the integral of the gate current, so it holds the overlap and fringe charge that the model's
reported qg leaves out. C = capga W L + capgp 2W is fitted so that the worst relative misfit over the sizes is as
small as it can be (a minimax fit), so a 1 um device weighs as much as a 4 um one and no size is given up for the
others. The form makes C/W one figure at each length, while the measured C/W of pfet_01v8 at tt_nom_27 moves by
3.5 % from 1 to 4 um at 0.6 um, so no fit of this form gets every size of that device within 1.72 % (the tt_nom_27
record of `zinc-pins devices` on 5f8ebba's code). When such a spread at one length sets the bound by itself, many
fits share it, and we take the one of least squares on relative residuals among them. A minimax fit of two figures
has three sizes at its bound, so the fit tries every three sizes with each pattern of signs. The command prints each
size's misfit (the fit over the measured C, less one), and the report gives the size and corner furthest off for
each device. The ngspice set models nfet_05v0_nvt only at listed sizes, so its gate and junction sizes are ones that
both sets model.

The junction charge is capbd integrated over the drain voltage, divided by the swing. Both junction devices are
drawn to our diffusion rule, AD = 0.29 W and PD = 2 (W + 0.29), at two widths. Under perMod = 1, capbd holds an area
term, a sidewall term on the perimeter away from the gate and a gate-edge term per unit of W (cjswg), so a device
on the rule has C linear in W. The two widths give capda and capdp exactly, and together they reproduce every
single-finger device drawn to the rule at any width, with the gate-edge term folded into them. A device drawn with
another extent of diffusion is not described exactly. Figures are in the parameter file's units, pF/um^2 and pF/um.

PD counts the whole diffusion perimeter, gate edge included, both in our netlists (zinc_pins/grids.py) and in
these figures. BSIM4 reads PD that way under perMod = 1, which the combined cards set and the ngspice set leaves at
its default of 1. The kit's parameter files set `diffperim 0`, and IRSIM then takes a terminal's perimeter as the
netlist gives it. With diffperim set, IRSIM takes W capdp off each terminal (add_trans in IRSIM 9.7's net-change
reader, the only part of IRSIM's source read for this). A .sim file of our netlists read with a parameter file
that carries these figures and `diffperim 0` therefore gets capda AD + capdp PD as measured here.

A pull resistance is t50 over the load, where t50 runs from the gate's 50 % crossing to the output's crossing of
half the supply. An nFET pulling high and a pFET pulling low end in deep subthreshold, so the exception rule
(`zinc_pins.resistance.extrapolate_half`) works on the distance from the start rail, d(t) = |v(t) - v(0)|. The final
distance d_f is d at the end of the 100 ns window, t80 is the first time d reaches 0.8 d_f counted from the gate's
50 % crossing, and t_half = t80 (V/2) / (0.8 d_f). A waveform that covers 80 % of its final distance only at its last
point is still moving, and raises `MeasurementError`, as does one that never moves.

The gate step takes 5 ps. With 1 ps, the transient of the ngspice set at ss_nom_125 stopped at the end of the step
on a time step too small, with any one of several devices. At tt_nom_27 with the combined set, 5 ps moves the pull
and exception figures by +0.18 % at most (nfet_01v8 dynamic-low) and leaves static as it was.

## Cox

Cox is 3.9 eps0 / toxe, with toxe read from the text of the model card that ngspice bins the W = 1 um resistance
device into (lmin <= L < lmax and wmin <= W < wmax). The nfet_01v8 card gives 4.148E-9 m, so Cox is 8.3248E-3 F/m^2,
0.06 % above the reference's 8.32E-3 F/m^2. That device is held within 0.5 %. The others are reported beside the
reference figure: the pFET cards carry 4.23E-9 m (1.9 % below), and the thick-oxide cards 1.16E-8 and 1.175E-8 m.
A card whose toxe is an expression or missing gets no Cox, and the report says "compared only" for it. No card of
the eight devices does that today, with the combined set. The ngspice set writes toxe as an expression, so Cox is
read from the combined set's cards for runs of either set. capga/Cox lies between 0.52 (pfet_01v8) and 0.88
(nfet_g5v0d10v5) at tt_nom_27 with the combined set (the run of b6e320e named in Devices against the kit's IRSIM
parameter files), well below 1, because the channel of a device spends part of the 0 to V swing in depletion.

## Against the kit's parameter files

The kit ships IRSIM parameter files in libs.tech/irsim, one per corner. The command reads the resistance lines of
the file for its corner at run time and prints ours beside the kit's. A missing file fails the command with its
path. Each run writes a histogram of the relative errors per figure and type under build/devices/kit/, and
`--report FILE` writes the summary that Devices against the kit's IRSIM parameter files holds.

The kit's files were generated with the ngspice set, and most of the distance in the pull figures comes from the
model set. Over the 27 corners (the runs of b6e320e in Devices against the kit's IRSIM parameter files), the median
pull errors are these:

| figure | combined | ngspice |
|---|---|---|
| dynamic-high, p-type: median, median abs, worst | +2.2 %, 5.5 %, +37.6 % (pfet_01v8 at ff_low_n40) | -2.9 %, 2.9 %, -3.4 % (pfet_01v8_lvt at ff_nom_n40) |
| dynamic-low, n-type: median, median abs, worst | -1.1 %, 2.0 %, -8.9 % (nfet_g5v0d10v5 at ss_low_125) | -3.7 %, 3.7 %, -6.5 % (nfet_01v8_lvt at ff_low_n40) |

With the ngspice set, all 216 held pull figures lie between -6.5 % and -1.9 % of the kit's. With the combined set
they span -19.1 % to +37.6 %.

The kit's static figure is not V / Ids at Vgs = Vds = V, and no reading of "static" that we tried reproduces it.
benchmarks/static_reading.py measures two cases at tt, 27 C with both sets (run at c600254 on 2 cores):

| figure | combined | ngspice | kit |
|---|---|---|---|
| nfet_05v0_nvt, W = 1, L = 0.9 um, Vgs = 3.3 V: least Vds/Ids over Vds from 1 mV to 3.3 V | 2984 ohm | 2835 ohm | 2054 ohm (static) |
| nfet_01v8, W = 1, L = 0.15 um: n in V/Ids ~ V^n at Vgs = Vds = 1.62, 1.8, 1.98 V | -1.12 | -1.12 | -3.21 (static, tt_low/nom/high_27) |

The kit's nfet_05v0_nvt figure lies below the least Vds/Ids the device reaches anywhere on its output curve, and
its nfet_01v8 figure falls with supply far faster than any V/I of the device, while the kit's pull figures track
ours across supply. Our definition stays, and the sign-off figure kit_prm_median_error_pct, the median |error| of
the static and pull figures at one corner, stays a stretch row that gates nothing.

## Second simulations

tests/test_devices_sim.py holds one point of each kind of figure against a deck of its own, at tt_nom_27.

| figure | second simulation | bound |
|---|---|---|
| capga W L + capgp 2W of nfet_01v8, 1 by 0.15 um | a 20 ns gate ramp integrated in a transient | 2 % |
| the same for pfet_01v8 | the same | 2 % |
| the bench's own gate charge of nfet_01v8 and pfet_01v8 at 1 by 0.15 um, before the fit | the same | 0.5 % |
| static of nfet_01v8 and pfet_01v8 | 1.8 V over Ids from an `op` of one device | 0.5 % |
| capda AD + capdp PD of nfet_01v8 and pfet_01v8 at W = 0.42, 1 and 4 um on the diffusion rule | the mean of capbd over a 0 to 1.8 V DC sweep of single devices, 0.01 V steps | 2 % |
| dynamic-low of nfet_01v8, dynamic-high of pfet_01v8 | `meas tran` from gate to output | 1 % |
| `gate_cap` of nfet_01v8 and pfet_01v8 at vds = 0 | the gate ramps above | 2 % |

At 6ec76ae the junction figures give the swept means within 0.001 % at all three widths of both devices (nfet_01v8
0.2189, 0.4919 and 1.9036 fF; pfet_01v8 0.2162, 0.4505 and 1.6629 fF). The figures of fba74d8, from two extents
(0.29 and 2.0 um) at W = 1 um, gave the same sweeps +8.65 % and -5.14 % (nfet_01v8) and +6.24 % and -4.19 %
(pfet_01v8) at 0.42 and 4 um, and held only at 1 um. At 1 by 0.15 um the gate bench's own charge gives the slow
ramp's within 0.01 % for both devices (pfet_01v8 1.0984 fF against 1.0983 fF, on the working tree after f4f195a),
so the distance at that size is the fit's alone. The least squares on relative residuals gave pfet_01v8 1.0726 fF
there, 2.33 % low, with misfits from -2.62 % to +1.07 % over the nine sizes. The minimax fit gives 1.0786 fF,
1.79 % low, and no size is more than 1.80 % off (both runs of tests/test_devices_sim.py on the working tree
after f4f195a). The nfet_01v8 point is 0.74 % high, where it was 0.95 %.

## Python interface

`zinc_pins.open(pdk, corner, vdd, temp)` returns a session holding the device tables of that corner, replayed from
build/cache where `zinc-pins tables` put them, else measured with one model load. `session.gate_cap(device, w, l,
vds)` returns farads: the gate charge change of a gate swing over the whole supply at that drain-source voltage,
divided by the supply. Voltages are magnitudes for p-type devices. A size outside the device's model bins raises
`GeometryError` naming the valid range, and a device with no table grid raises it too.

## Cost

The 27 corners took 63 s wall with the combined set and 57 s with the ngspice set, with 6 jobs on 6 cores and three
model loads a set (the runs of b6e320e that made Devices against the kit's IRSIM parameter files). In .ci/run at e50ddc7 on 2 cores, the three sign-off corners took 50 s as three commands.
