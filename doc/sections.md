# Section layouts

Each distinct section of ifvga is one layout cell, `section_<type>`, tiled from the hand-drawn leaf cells of `doc/leaf_cells.md`. The tiler takes the unit counts of the sizes file that `bin/veestepsizer size` writes and nothing else, so a new sizing gives new cells without a hand edit. The cells are held to their written schematics, `cells/section_<type>.spice`, by signoff's drc, lvs and pex.

## Building the cells

You build and render the cells from the top of the work tree.

```
make sections
make pictures
```

`make sections` runs `layout/section.tcl` in Magic once for each type and writes `build/gds/section_<type>.gds`, with Magic's log in `build/log/section_<type>.magic.log`. The cell comes from `SECTION_CELL` and the sizes file from `SECTION_SIZES`, since Magic passes no arguments to a script. `make pictures` renders each cell to `build/section_<type>.png` with `layout/render.py`, in the kit's layer colours with every level of the hierarchy shown. `make` runs both before `signoff run`, and `make extract` writes the extracted netlists `build/extracted/section_<type>.spice` that the tests simulate.

You can render any GDS the same way.

```
python3 layout/render.py CELL.gds CELL.png
```

The floor plan itself is plain Tcl in `layout/plan.tcl`. `plan::design sizes_path type` reads the counts of the first section of that type in the sizes file and checks them, and `plan::section design` returns the drawing as lists of leaf instances, rectangles, vias, pins and element boxes, in microns. The Magic script only paints that drawing with `layout/paint.tcl` into a new cell from the leaf cells' GDS, as the bias tiler does, and the size command reads the same drawing for the floor plan tables of `doc/sizing_report.md`.

## Floor plan

The cell is symmetric about x = 0, with the inp side on the left. Its centre column holds, from the bottom, the tail rows and the pair rows.

| Part | What it holds |
|---|---|
| Tail rows | The high and the low sub-pair's tail_switch sinks two to a row, each sub-pair's tap_pullup left of its first row, then one row for each make-up unit with one sink a side of a 3 um gap |
| Pair rows | The high sub-pair's units, the low sub-pair's units and the cascode unit_pair of each make-up unit, one unit a row, rows of a sub-pair alternately mirrored so that two rows make an AB over BA common centroid |
| Risers | On each side the output and the input riser beside the pair rows, a free pitch apart, and beyond the tail rows a channel of one metal3 riser a net, from the centre outward high source, low source, each make-up drain, high tap, low tap, vdd and vss |
| Wings | The degeneration of the high state, that of the low state and the load, each a unit_res array on its own rows, the inp side's arrays on the left |

Metal1 and metal2 belong to the leaf cells, the straps and the track extensions. Metal3 runs the risers, one net each, and metal4 the horizontal wires from each resistor array's ends to its risers.

Each unit_pair keeps a shorted dummy at both ends, so every pair row starts and ends on a dummy. Each resistor row has a unit_res dummy at both ends, and dummies fill the row positions that no segment takes. The rows of an array run inward and outward in turn, so the series chain turns at the row ends, where a metal2 strap joins the bars of the two rows. The groups of parallel segments share metal1 bars at their heads, alternating top and bottom. All arrays of a cell take one count of segments a row, the least that keeps the wing within the centre column's height.

A degeneration chain starts at the top row of its array, next to the pair rows, and ends at the bottom next to the tails. A load starts at its bottom row with the output and ends at the top with the supply. Each end takes a via stack to metal4, which runs over the wing to its riser. Every leaf's metal2 tracks run out to the channels, the a tracks of a pair row to the left and the b tracks to the right. The bias and state lines of the tails rise on three risers on the axis.

Leaves in a row sit 0.05 um apart, and the row's tap and tracks are painted across the gaps. Every leaf cuts its tap contacts 0.07 um from its edge, and abutted leaves would put two cuts 0.14 um apart, under the 0.18 um of Cnt.b. Each row's tap is one metal1 strip, which runs to the vss risers of both channels from a row of the centre column and to its own side's vss riser from a wing row.

## Ports

| Port | Metal | Where |
|---|---|---|
| inp, inn | metal3 | Foot of the input risers |
| outp, outn | metal3 | Top of the output risers |
| vdd | metal4 | The supply bar over the cell |
| vss | metal3 | Foot of the left vss riser |
| nbias | metal3 | Foot of the axis riser |
| gh, gl | metal3 | Feet of the risers beside the axis |
| ncas | metal3 | Riser joining the cascode gates, or a stub where the type has no make-up unit |
| pbias | metal3 | A stub, since no section of the chosen structure has a bleed |

## Limits of the floor plan

| Count | Most |
|---|---|
| Units a side of a sub-pair | 4 |
| Low units | the units |
| Segments of one resistor | 32 |
| Groups of one resistor | 6 |

A count past these, a count that is not a whole number, a missing or unreadable sizes file, or a type that the file lacks stops the tiler with one line, such as `section: section_6db failed: plan: section 6db units of 5 does not fit the floor plan, which holds at most 4`, and a status of 1. A type with a bleed or a degeneration capacitor is refused too, since no leaf cell holds either. `tests/plan.test` runs each refusal, and `tests/layout.test` holds the floor plan's leaf frames against the built leaf cells and its cell area against the built cell's box.

## Extraction and the wiring

`tests/extracted.test` runs the AC bench `benches/section/leaf_ac.sp` on the extracted netlists of section_6db and section_3db, each with its own tail_switch sinks mirrored from a reference diode, at tt 27 C and ss_wcs 1.14 V 95 C. The 6db cell is loaded by a second extracted 6db cell in its high state and the 3db cell by the block's load. Each state's gain at 70 MHz must lie within 0.3 dB of the tool's prediction and the 6db high state's pole within 10 %, and a missing netlist, a failed run or a figure that does not parse fails the test.

The prediction carries the specification's `wiring_capacitance` on every section output, which the chain takes in too. `extracted::node_wiring` reads it from the extracted cells as the sum of every capacitor on a section's outputs and on the next section's inputs, and the test fails when the largest node of the chain outgrows the specification's figure or falls more than 10 % under it. The same test runs the 6db schematic with the measured wiring added to each output and holds its pole within 10 % of the extracted cell's, so that the sum stands in for the extracted wiring.

| Figure of the last run of `tests/extracted.test` | tt 27 C | ss_wcs 95 C |
|---|---|---|
| Largest gain gap, any state of either cell | 0.037 dB | 0.032 dB |
| 6db high state pole, predicted against extracted | 688 against 635 MHz, +8.5 % | 644 against 591 MHz, +9.0 % |
| 6db high state pole on the schematic with 31.0 fF a side | 654 MHz, +3.1 % against extracted | |

The largest node is 33.9 fF, at the output of section 7 into the 3db cell's input, and the 6db to 6db node is 31.0 fF. Most of it is coupling inside the pair leaves, whose metal2 tracks run 0.24 um apart, so the floor plan keeps the output and input risers a free pitch apart and next to the pair rows, where they are shortest.

### The cell bench

`benches/section/leaf_ac.sp` runs one section cell in one gain state from its netlist file, the leaf-form schematic in `cells/` or the flat extracted netlist in `build/extracted/`. A differential AC source of 1 V drives it around its own output level. Its outputs are open, loaded by a capacitance to ground each, or drive a second instance of the same cell, DC-coupled, whose own outputs carry 150 fF each. The Tcl sets the deck's `.include` line of the netlist and the cells of `xdut` and `xload`. The deck reads no device inside the cell, only the centre-tap nets taphigh and taplow, so it runs either netlist. Each run gets its own folder and one ngspice thread, and runs go in parallel up to a worker count. The conditions are those of `bench::ac` in `doc/tool.md`.

| Procedure | Arguments | What it returns |
|---|---|---|
| `extracted::designs` | sizes_path spec | The rounded designs that the size command wrote, by type, each with the load that its first place in the chain sees, the next section in its high state or the block's load capacitance after the last |
| `extracted::netlist` | path type | The path of a section type's netlist file, once it is checked to define `section_<type>` with the written ports and the centre-tap nets |
| `extracted::run` | jobs workers | Runs each job, at most workers at a time, and returns a dict of name to {figures dict} or {fault message}, so that one failed job leaves the others their figures. A job is a dict of name, netlist, design, conditions, load and folder, with wiring in F on each output where a schematic stands in for an extracted cell. A section load must be the same cell as the one under test |
| `extracted::figures_of` | outcome name | The figures of one job of the outcome, or its fault as an error |
| `extracted::read_ac` | log folder | The deck's figures out of a run's log |
| `extracted::port_wiring` | path type | The wiring capacitance in F of a flat extracted section cell on its outputs and on its inputs, each the mean of the two sides |
| `extracted::node_wiring` | sizes_path folder | The wiring on each section output of the chain, its own output wiring with the next section's input wiring, and the largest of them, which the chain takes in as `wiring_capacitance` |
| `extracted::gap` | kind predicted simulated tolerance | The gap of a gain, predicted less simulated in dB, or of a pole, predicted over simulated less 1, with 1 where it lies within the tolerance and 0 where it does not |

## Sign-off and the planted fault

`signoff run signoff/ifvga.toml` takes both cells through drc, lvs and pex. The fault `tail_switch_open` in `signoff/ifvga.toml` applies `tests/faults/tail_switch_open.patch`, which leaves out the drain track of each make-up sink of section_6db, tiles the cell again and must fail lvs.
