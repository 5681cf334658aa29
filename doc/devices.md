# Device figures

`zinc-pins devices` measures the figures of an IRSIM parameter file for eight sky130 devices: gate capacitance
per area and per gate edge, drain junction capacitance per area and per perimeter, and the static and dynamic
resistances. It loads the kit's combined models once per process corner into a deck that holds every device's
benches, and runs every corner of that process on the loaded deck. Temperature is set with `option temp=`, and
each device's class supply with `alter`. A corner is named as the reference names its files (tt_nom_27,
ss_low_n40), and each device runs at the low, nom or high level of its own class.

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
| gate | W of 1, 2 and 4 um by L of 1, 2 and 4 times the device's length; drain, source and bulk on the off rail | `op` at the end state, then a gate step from 0 to V (20 ps at 0.1 ns), with the window and step refined as for pin charges | capga, capgp |
| junction | two at W = 1 um, with 0.29 and 2.0 um of diffusion beyond the gate; gate off, source on its rail | DC sweep of the drain from 0 to V of reverse bias in 96 steps | capda, capdp (cappda, cappdp for p-type) |
| static | one, Vgs = Vds = V (magnitudes for p-type) | first point of the resistance transient | static |
| pull | one into 250 fF, precharged to the far rail through a switch opened at 0.2 ns | gate stepped on at 0.5 ns in 1 ps, 100 ns window, 10 ps maximum step | dynamic-low (n), dynamic-high (p) |
| exception | one into 250 fF, pulling the load from the near rail toward the rail that it passes badly | the same transient | dynamic-high (n), dynamic-low (p) |

The gate charge is the integral of the gate current, so it holds the overlap and fringe charge that the model's
reported qg leaves out. C = capga W L + capgp 2W is fitted by least squares over the nine sizes. The junction
charge is capbd integrated over the drain voltage, and the two diffusion sets give capda and capdp exactly. Both are
in the parameter file's units, pF/um^2 and pF/um.

A pull resistance is t50 over the load, where t50 runs from the gate's 50 % crossing to the output's crossing of
half the supply. An nFET pulling high and a pFET pulling low end in deep subthreshold, so the exception rule
(`zinc_pins.resistance.extrapolate_half`) works on the distance from the start rail, d(t) = |v(t) - v(0)|. The final
distance d_f is d at the end of the 100 ns window, t80 is the first time d reaches 0.8 d_f counted from the gate's
50 % crossing, and t_half = t80 (V/2) / (0.8 d_f). A waveform that covers 80 % of its final distance only at its last
point is still moving, and raises `MeasurementError`, as does one that never moves.

## Cox

Cox is 3.9 eps0 / toxe, with toxe read from the text of the model card that ngspice bins the W = 1 um resistance
device into (lmin <= L < lmax and wmin <= W < wmax). The nfet_01v8 card gives 4.148E-9 m, so Cox is 8.3248E-3 F/m^2,
0.06 % above the reference's 8.32E-3 F/m^2. That device is held within 0.5 %. The others are reported beside the
reference figure: the pFET cards carry 4.23E-9 m (1.9 % below), and the thick-oxide cards 1.16E-8 and 1.175E-8 m.
A card whose toxe is an expression or missing gets no Cox, and the report says "compared only" for it. No card of
the eight devices does that today. capga/Cox lies between 0.51 (pfet_01v8) and 0.88 (nfet_g5v0d10v5) at tt_nom_27 (devices step of .ci/run at d195411),
well below 1, because the channel of a device spends part of the 0 to V swing in depletion.

## Against the kit's parameter files

The kit ships IRSIM parameter files in libs.tech/irsim, one per corner. The command reads the resistance lines of
the file for its corner at run time and prints ours beside the kit's. A missing file fails the command with its
path. Each run writes a histogram of the relative errors per figure and type under build/devices/kit/, and
`--report FILE` writes the summary that Devices against the kit's IRSIM parameter files holds.

The pull resistances agree with the kit's at tt_nom_27 within 6 % in the devices step of .ci/run at d195411. Two differences are known. The kit's files were
generated with the models of libs.tech/ngspice (the reference, section NOTES), and we load libs.tech/combined as the
sign-off tool does. The README gives how far those two sets differ for zp_inv_1. The kit's static figure is also
not V / Ids at Vgs = Vds = V: ours for nfet_05v0_nvt is 9.55 kohm at tt_nom_27 (the same run) against the kit's 2.05 kohm, below
its own dynamic-low of 4.96 kohm. The sign-off figure kit_prm_median_error_pct takes the median |error| of the
static and pull figures at one corner. It is a stretch row and gates nothing.

## Second simulations

tests/test_devices_sim.py holds one point of each kind of figure against a deck of its own, at tt_nom_27.

| figure | second simulation | bound |
|---|---|---|
| capga W L + capgp 2W of nfet_01v8, 1 by 0.15 um | a 20 ns gate ramp integrated in a transient | 2 % |
| the same for pfet_01v8 | the same | 2 %, a listed miss (miss:devices:gate_fit_pfet_01v8) |
| static of nfet_01v8 and pfet_01v8 | 1.8 V over Ids from an `op` of one device | 0.5 % |
| capda, capdp of nfet_01v8 | the difference of two drain ramps of the two diffusion sets | 3 % |
| dynamic-low of nfet_01v8, dynamic-high of pfet_01v8 | `meas tran` from gate to output | 1 % |
| `gate_cap` of nfet_01v8 and pfet_01v8 at vds = 0 | the gate ramps above | 2 % |

The pfet_01v8 fit misses at its smallest size because the nine sizes weigh the large devices most. On the code of
28917cb it gave 1.0618 fF against 1.0983 fF (3.32 % low), and the nfet_01v8 point 1.55 % high.

## Python interface

`zinc_pins.open(pdk, corner, vdd, temp)` returns a session holding the device tables of that corner, replayed from
build/cache where `zinc-pins tables` put them, else measured with one model load. `session.gate_cap(device, w, l,
vds)` returns farads: the gate charge change of a gate swing over the whole supply at that drain-source voltage,
divided by the supply. Voltages are magnitudes for p-type devices. A size outside the device's model bins raises
`GeometryError` naming the valid range, and a device with no table grid raises it too.

## Cost

The 27 corners took 319 s wall and 555 s of CPU on 2 cores, with three model loads (the run of bbd87c7 that made
Devices against the kit's IRSIM parameter files). In .ci/run at bbd87c7 on 2 cores, the three sign-off
corners took 77 s as three commands, each with one model load of 9 to 14 s.
