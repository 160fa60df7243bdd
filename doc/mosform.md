# MOS form and structure study

The sizing tool turns the thesis's dual gain state stage equations (*The design of a 70 MHz digitally controlled gain amplifier and quadrature demodulator for the GSM European digital cellular system*, sections 3.1.2 and 3.1.3) into MOS form and uses them to choose how each stage of ifvga is built. This guide covers the section model in `sizer/mosform.tcl`, the structure study in `sizer/structure.tcl`, the command that runs it and the benches that check it.

## The section model

A section is two NMOS sub-pairs on shared gates and drains. Each sub-pair has Re from each source to its own centre tap, where its tail sinks sit, and rppd loads Rc tie the drains to the supply behind the header. The low sub-pair runs `low_units` of the `units` pair units a side, so alpha is their ratio, and cascoded make-up sinks carry the rest in the low state. A PMOS switch pulls the off sub-pair's centre tap to the supply. An optional PMOS bleed carries a fraction k of the load current, and an optional cap_cmim Cs sits across the high sub-pair's degeneration. The model reads every device from the gm/ID tables at the device's own VDS and VSB, and every resistor from the kit's rppd card at the point's corner and temperature. All its values are in SI units.

`mosform::operate` solves one state's levels. Every sink mirrors a diode-connected sink unit, so its current follows its own VDS. The pair's VGS comes from the tables at its own VDS and VSB, and the loop of output, source and centre-tap levels runs until it settles. `mosform::small_signal` then reads gm, gmb, gds and every capacitance from the tables and gives the half-circuit gain

Av = gm / ((1 + (gm + gmb + gds) Ze) (YL + Y) + gds),

where YL is the output node's conductance and capacitance, Y the admittance of the next section's input and Ze the degeneration in parallel with twice Cs. The plan writes s CL outside the product. The half circuit puts it inside, with the load conductance, and so does the tool. The next input's admittance carries Cgs bootstrapped by its degeneration and Cgd times one plus its own complex gain. That gain rolls off with the next section's own pole, which adds a real part that costs a few hundredths of a dB at 70 MHz.

| Procedure | Thesis equation | What it gives |
|---|---|---|
| `mosform::load_for_rolloff` | 3.11 | The largest Rc that holds a roll-off share, with the other conductances of the node |
| `mosform::current_for_swing` | 3.12, as in D7 | The current a side for a swing, over the minimum resistor Rc (1 - epsilon_R) |
| `mosform::degeneration_for` | 3.13 | Re for a gain, with the degenerated gds of the pair |
| `mosform::tracking_error_db` | 3.15 | The gain error of Rc and Re mismatch for the resistors' own areas |

The model also gives each state's input offset sigma, its input noise at 70 MHz and its DC transfer. The offset takes the kit's delvto, factuo and dw terms and the tables' dl_id for the length term. The noise takes the tables' gamma and flicker corner. The transfer steers the tail between the sides with each side's VGS read at its own VDS and VSB.

## Running the study

You run the study from the top of the work tree, after the tables.

```
make study
bin/veestepsizer structure
```

It writes `sizes/ifvga.tcl`, the sizes of the chosen structure with the request that sized each section, and `doc/structure_study.md`. Both files are generated and say so. Before it writes them, it runs the AC bench of each chosen section state at the design point and puts the predicted and simulated gains into the report. The full study took the time that the report's first paragraph names.

| Option | Default | Meaning |
|---|---|---|
| `-spec` | `specs/ifvga.tcl` | Specification |
| `-sizes` | `sizes/ifvga.tcl` | Sizes file to write |
| `-report` | `doc/structure_study.md` | Report to write |
| `-quick` | 0 | 1 weighs only the 6 dB family at L 0.13 um and gm/ID 15 |

The study sizes every section type at ss_wcs 95 C, the design point, where the gain loop's reference comes from the gm/ID label at tt 27 C and the rise of the rppd sheet. A type is a gain, a pair length, a gm/ID label, x, a unit count, a bleed fraction and a Cs. The load of a section rises until the high state reaches its gain or a sink or bleed margin runs out, so the drop limit comes from the tables (D11). The study then builds chains from the stage forms, each with the cheapest, the fastest or the roomiest passing type of every gain, or the cheapest with the roomiest last stage. It weighs each at ss_wcs -25 C, ss_wcs 95 C, tt 27 C and ff_bcs 95 C with the reference at which the replica, the highest-gain section's high state, holds its DC gain. The best chains, and the cheapest of each pair length and gm/ID, come back with a first section sized for noise, extra coupling pairs and low sub-pairs at full current.

| Check | Binding or stretch | Refused when |
|---|---|---|
| Ceiling of each state | binding | gm / (1/Rc + gds_n + gds_p) is under 1.3 times its target |
| Pole of each section | binding | its roll-off is over the droop allocation shared equally over the path at code 15 |
| Sink, cascode and bleed margins | binding | VDS is under Vdsat + 50 mV in either state at any point |
| Levels | binding | an output level is more than 1 mV under its input level |
| Droop at code 15 | binding | over the allocation at ss_wcs -25 C or 95 C |
| Gain spread at 70 MHz | binding | the code 15 gain spreads more than the share over the points |
| Output offset | binding | the sigma of the DC-coupled part that ends at the output is over its budget |
| Current | binding | the sections draw more than their share of the supply current, `section_current_ma` of the specification, at any point |
| Linear range (D25) | binding | a section's three-sigma input offset is over its 0.1 dB linear range |
| Compression | stretch | the output at 1 dB compression at code 0 or 15 is under the locked row |
| Noise figure | stretch | the code 15 noise figure is over the locked row |

A refusal names the section, the state and the point, and says by how much it misses. The chain that meets every binding check comes first, then the one that meets more stretch rows, then the one with less current. Where no chain meets every binding check, the report says so and shows the best miss with its reasons.

## Checking the model

`tests/section.test` rebuilds the chosen sections from `sizes/ifvga.tcl` and holds the tool's predictions against ngspice runs of the section netlists that `sizer/schematic.tcl` writes. The benches in `benches/section/` use the leaf tail_switch as every sink, mirrored from a diode that carries the tool's reference, and the kit's rppd and cap_cmim. `doc/tool.md` describes the decks, the procedures that run them and those that predict what they print.

| Figure | Bench | Tolerance |
|---|---|---|
| Gain of each state at 70 MHz, tt 27 C and ss_wcs 95 C | `ac.sp`, loaded by the next section | 0.3 dB |
| Roll-off at 70 MHz against 1 MHz | `ac.sp` | 0.05 dB |
| Pole of the highest-gain state, loaded and unloaded | `ac.sp` | 10 % |
| Low state at 95 C against -25 C, ss_wcs and ff_bcs | `ac.sp` | 0.3 dB |
| Output level step between states | `ac.sp` | 20 mV |
| Pole of the kit study's 12 dB bleed section | `ac.sp` | 10 % |
| Output offset sigma of the DC-coupled part, 40 seeds | `offset.sp` | 20 % |
| Input noise of the first section | `noise.sp` | 1 dB |
| 1 dB compression and 0.1 dB linear range of one low state | `transfer.sp` | 10 % |

The tests also hold the rppd model against an ngspice operating point at three corners, and the equation procedures, the transfer figures, the noise figure and the coupling divider against hand calculations. A comparison that misses stays in as a listed miss in `tests/misses`, with its reason.
