# veestepsizer

veestepsizer sizes a stepped-gain IF amplifier once, from a short specification, and builds it on IHP SG13G2. It is a Tcl tool that drives ngspice, Magic 8.3 and KLayout in batch. It turns the dual gain state stage equations of the reference thesis (*The design of a 70 MHz digitally controlled gain amplifier and quadrature demodulator for the GSM European digital cellular system*, sections 3.1 to 3.4) into MOS form with gm/ID tables that it sweeps itself, then writes the netlists, the Magic tiling of hand-drawn leaf cells, the benches and a sizing report.

The first block is `ifvga`, a 1.2 V, 70 MHz amplifier of four stages (24, 12, 6 and 3 dB) that covers 0 to 45 dB in 3 dB steps. It must meet its specification after extraction over the process corners, -25 to 95 C and mismatch.

## Using it

You set up a fresh machine and run the main job with one command, and run the tests with another.

| Command | What it does |
|---|---|
| `make` | Draws the leaf cells, sizes the chain and the bias, writes the section and bias schematics, tiles and renders the section and bias cells, signs off the block with `signoff run signoff/ifvga.toml` and prints the open items |
| `make test` | Draws and extracts the leaf, section and bias cells, sweeps the tables, sizes the chain and the bias, then runs the project's tests with a line for each test |
| `make bench` | Times the benchmark grid, the table sweep, the sizing and the CI from a clean clone with `bin/veestepsizer bench` and writes the figures to `sizes/speed.tcl` |

Both need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Magic, gnuplot, patch, a Python with the `klayout` module (`$PYTHON_EXE` where set) and tclsh 8.6. `.ci/run` installs what is missing and runs both.

The tool's own command line is `bin/veestepsizer`.

| Command | What it does |
|---|---|
| `bin/veestepsizer tables ?options?` | Sweeps the gm/ID tables into `build/gmid`, a line for each ngspice run (`make tables` runs it on 4 workers) |
| `bin/veestepsizer thesis-example ?spec?` | Prints the thesis's worked 24/0 dB example and its Table 3.1, computed from their stated inputs |
| `bin/veestepsizer structure ?options?` | Runs the structure study, writes `sizes/ifvga.tcl` and `doc/structure_study.md` (`make study` runs it) |
| `bin/veestepsizer size spec ?options?` | Sizes the chain over the corners from a cold start, tables included, then the bias, and writes `build/sizes`, the section and bias schematics in `build/cells` and `doc/sizing_report.md` (`make size` runs it) |
| `bin/veestepsizer chain-bench ?options?` | Runs the chain bench on the written sections at the `ci` or `crossings` points, or both with `all`, and records its figures in `sizes/chain_bench.tcl` |

## Sign-off

The project needs the `signoff` command. It judges what the project built: the kit's DRC and LVS on every cell, the extraction, and the specification's rows on the extracted netlist. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which `make` and CI print.

The specification is locked. `signoff/ifvga.limits.toml` is an equal copy of the shared lock, and `signoff/ifvga.toml` includes it, lists the cells and adds the project's own rows. `make lock` refreshes the copy, and CI never does.

## What is built

| Part | Where | State |
|---|---|---|
| Leaf cells unit_pair, unit_res, tail_switch, tap_pullup | `layout/leaf/*.tcl`, `cells/*.spice` | Drawn, clean in DRC and LVS, extracted |
| Leaf characterisation | `benches/leaf/*.sp`, `sizer/characterise.tcl`, `tests/leaf.test` | Each extracted cell against a hand calculation, with its samples and curves kept and the match histogram drawn by `make histogram` |
| Unit size exploration | `benches/explore/`, `doc/leaf_exploration.md` | Run by `make explore` |
| gm/ID tables | `sizer/gmid.tcl`, `benches/gmid/`, `tests/gmid.test` | Swept by `make tables`, with a lookup checked against direct ngspice runs |
| Thesis layer | `sizer/thesis.tcl`, `specs/thesis_example.tcl`, `tests/thesis.test` | Reproduces the worked 24/0 dB example and Table 3.1 with its total errors, with the printed figures that do not follow from their inputs listed as misses |
| MOS form and structure study | `sizer/mosform.tcl`, `sizer/structure.tcl`, `sizer/study.tcl`, `tests/mosform.test`, `tests/structure.test` | Chooses the sections of each stage, reported in `doc/structure_study.md` |
| Section netlists and benches | `sizer/schematic.tcl`, `sizer/bench.tcl`, `sizer/spread.tcl`, `sizer/compare.tcl`, `benches/section/`, `tests/section.test` | Each chosen section's predicted gain, roll-off, pole, offset, noise and compression against ngspice |
| Pair unit at L 0.13 um | `unit_pair_130`, drawn by `layout/leaf/unit_pair.tcl`, `cells/unit_pair_130.spice` | Drawn, clean in DRC and LVS, extracted |
| Chain and leaf cell rounding | `sizer/chain.tcl`, `sizer/units.tcl`, `sizer/sizing.tcl`, `sizer/records.tcl`, `sizer/reports.tcl`, `tests/chain.test`, `tests/units.test` | Sizes the chosen structure over the corners, rounds it to leaf cells and checks it, reported in `doc/sizing_report.md` |
| Section schematics | `cells/section_6db.spice`, `cells/section_3db.spice`, written by `sizer/schematic.tcl` | Written from leaf cells only and held equal to a fresh `make` by sign-off |
| Section layouts | `layout/plan.tcl`, `layout/section.tcl`, `layout/render.py`, `tests/plan.test` | Tiled from the sizes file's counts by `make sections`, clean in DRC and LVS, extracted, rendered by `make pictures` |
| Extracted section comparison | `sizer/extracted.tcl`, `benches/section/leaf_ac.sp`, `tests/extracted.test` | Each extracted section state against the tool with the cells' own wiring, which the chain takes in as `wiring_capacitance` |
| Chain bench | `benches/chain/`, `sizer/chainbench.tcl`, `tests/chainbench.test`, `tests/chainsim.test` | The four stages from the written netlists at every code, against the tool's gain, droop and offset |
| Bias cell | `sizer/bias.tcl`, `sizer/leakage.tcl`, `layout/bias_plan.tcl`, `layout/bias.tcl`, `layout/leaf/bias_*.tcl`, `cells/bias*.spice`, `tests/bias*.test` | Sized from the tables, written from leaf cells, tiled by `make bias`, clean in DRC and LVS, extracted, and held to its wake, start-up and sleep rows by `benches/bias/` |
| Gain calibration, top cell, block benches | | Open, listed in `signoff/pending` |

The leaf cells and the reasons for their sizes are in `doc/leaf_cells.md`. The tables are described in `doc/gm_id_tables.md`, the thesis layer in `doc/thesis_layer.md`, the MOS form with the structure study in `doc/mosform.md`, and the chain, its rounding and the chain bench in `doc/chain.md`, the section schematics and their writer in `doc/schematics.md`, the section layouts in `doc/sections.md`, and the bias cell in `doc/bias.md`. The ngspice runner and the specification reader that every layer shares, and the section benches, are described in `doc/tool.md`. The review findings and what answers each are in `doc/design_review.rst`.

## Folders

| Folder | Holds |
|---|---|
| `specs/` | The chip specifications that the tool sizes from |
| `sizes/` | The chosen structure, generated by the structure study, and the records of the chain bench and the speed bench |
| `bin/` | The `veestepsizer` command line |
| `sizer/` | The tool's Tcl layers |
| `layout/` | The section and bias floor plans, their Magic tilers and painter, the picture renderer, and in `leaf/` the Magic Tcl scripts of the hand-drawn leaf cells |
| `cells/` | SPICE schematics, written apart from the layouts |
| `benches/` | ngspice decks and their drivers |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `tests/` | tcltest files, with `cases/` for inputs written here and `fixtures/` for inputs taken from elsewhere |
| `doc/` | Guides, the leaf cell table and the review table |

## Tests

`make test` prints a line for each test and closes on a count of passed and failed tests. A test that fails and is named in `tests/misses` with its reason is a listed miss. It is printed with that reason and does not fail the run. A file that dies before tcltest's summary fails the run.

`make test` builds what the tests read before it runs them. You run one file with `tclsh tests/NAME.test` from the top of the work tree, or the files of another folder with `tclsh tests/run.tcl FOLDER`, once `make test` has built the following.

| Test files | What they read |
|---|---|
| `leaf.test`, `extracted.test`, `bias.test` | The extracted netlists that `make extract` writes into `build/extracted` |
| `layout.test` | The leaf GDS that `make leaf` writes. extblock runs on copies, so the build is left as it was |
| `plan.test`, `bias_plan.test`, `bias_writer.test`, `chainsim.test`, `size.test` | The sizes and schematics that `make size` writes into `build/sizes` and `build/cells` |
| `chain.test`, `section.test`, `structure.test` and the MOS form tests | The gm/ID tables that `make tables` sweeps into `build/gmid` |
| `leaf_units.test` | The leaf cell scripts, sourced in a plain tclsh, which works only while they define procedures and draw nothing as they load |

`size.test` runs the size command once, in a copy of the tree whose report writer fails on purpose, over a copy of the built outputs, and takes about two minutes.
