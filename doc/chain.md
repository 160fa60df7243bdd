# Chain sizing and the chain bench

ifvga is eight sections in four stages, in the structure that the structure study chose (`doc/structure_study.md`, `sizes/ifvga.tcl`). This guide covers how the tool sizes that chain over the corners, rounds it to leaf cells, writes the section schematics and the sizing report, and how the chain bench checks the written netlists. The figures of the last run are in `doc/sizing_report.md`, which names the command that made each.

## Sizing the chain

You size the chain from the top of the work tree with one command, which `make` runs before sign-off.

```
bin/veestepsizer size specs/ifvga.tcl
```

The command reads and checks the specification, the locked limits that it names and the chosen structure that its `structure` key names before it does anything else. A missing, garbled or incomplete input stops it with one line on the error stream and a non-zero status, and it writes nothing. It then sweeps the gm/ID tables into `build/gmid` if any is missing, sizes the chain, checks it at every point, sizes the bias cell (`doc/bias.md`) and writes its outputs. It prints a line for each step.

| Output | What it holds |
|---|---|
| `build/sizes/ifvga.tcl` | Every section in signal order with its unit counts, its resistors as unit_res networks, the replica and its target |
| `build/sizes/ifvga_predicted.tcl` | The tool's gain of every code at 70 MHz and 1 MHz, droop, current, offset and reference at each point, which the tests hold against the chain bench |
| `build/cells/section_<type>.spice` | One schematic for each distinct section, such as `section_6db`, from leaf-cell subcircuits only |
| `build/sizes/ifvga_bias.tcl` | The bias cell's counts and networks, which `make bias` tiles |
| `build/cells/bias.spice` | The bias cell's schematic, from leaf-cell subcircuits only |
| `doc/sizing_report.md` | The sizing report |

| Option | Default | Meaning |
|---|---|---|
| `-out` | `build` | Folder of the sizes and the cells |
| `-report` | `doc/sizing_report.md` | Report to write |
| `-workers` | 2 | ngspice runs at a time when the tables must be swept |

The command writes every output under a temporary name beside its path, with `.partial` added, and renames them all over their paths only once the report is written. An error on the way stops it with one line on the error stream and a non-zero status, deletes the temporary files and leaves the outputs of the run before as they were. `tests/size.test` plants such an error in a copy of the report writer and holds every output to its earlier bytes.

The outputs come from three writers, each of one product, and all of them write through the one file writer of `sizer/emit.tcl`.

| Writer | Procedures | Writes |
|---|---|---|
| `sizer/schematic.tcl` | `schematic::cell_file` and the rest of `doc/schematics.md` | The section schematics |
| `sizer/records.tcl` | `records::chain_sizes_file path result command`, `records::chain_predictions path result command`, and `records::sizes_file path chain command` for the structure study | The sizes and predictions files |
| `sizer/reports.tcl` | `reports::sizing path result data`, and `reports::study path data` for the structure study | The sizing report and the structure study's report |

`emit::stage`, `emit::commit` and `emit::discard` start, finish and drop a run's temporary files, and `emit::record path name` reads a record such as `sizes/chain_bench.tcl`, or nothing where it is missing.

The committed copies in `cells/section_*.spice` must equal the ones that the command has just written. The `[[rebuilt]]` entry of `signoff/ifvga.toml` holds them equal, so a stale copy fails sign-off. After a change that moves the sizes, you copy `build/cells/section_*.spice` into `cells/` and commit them.

## What the chain does

1. **Sizes each section type again.** Each distinct section of the structure is sized at the design point, ss_wcs 95 C, with `mosform::size_high` and `mosform::size_low`, as the study sized it. Where the raise below leaves a type without headroom, its degeneration x steps down through the study's smaller values, and so does a type that the section before it drives too low in some code.
2. **Raises the targets (D24).** The replica, the highest-gain section's high state, is held at a DC gain raised so that the code 15 gain at 70 MHz averages 45 dB over the points. The low states are raised so that code 0 averages 0 dB. Each pass sizes the types again with the new raises, until both move less than 5 mdB.
3. **Rounds to leaf cells** (`sizer/units.tcl`), so that the netlist and the tiled layout hold exactly what the chain was checked with. Pairs and sinks are whole units already. Each resistor becomes a chain of unit_res groups in series, each group its segments in parallel, so its value is the segment's times a sum of unit fractions. A network holds at most 32 segments in 6 groups and is matched at the design point's resistor corner and temperature. The gain that the rounding leaves in each state is read at the design point with each chain's own loop reference.
4. **Reads every point.** Each locked corner at -25, 27 and 95 C, with the loop's reference there, at all 16 codes, and each crossing that the specification's `crossings` key names, where only the headroom and the section checks apply. The gain is read from the driver's source through the input capacitor of the specification, with each coupling pair's cmim at the kit's capacitor corner and each rhigh at its resistor corner, temperature and end capacitance.

Every section output carries the specification's `wiring_capacitance` on top of its devices' own capacitance. The figure is the largest node of the tiled and extracted cells, a section's output wiring with the next section's input wiring, which `doc/sections.md` describes. It replaces the 10 fF a node that the structure study allowed, and `tests/extracted.test` fails when the cells outgrow it.

You can run each step from Tcl after sourcing `sizer/chain.tcl`.

| Procedure | Arguments | What it returns |
|---|---|---|
| `chain::inputs` | spec | The budgets and limits that a chain is held to, the budgets from the specification and the binding limits from the locked file that it names |
| `chain::points` | spec | The checked locked corners and temperatures, as a dict of a label such as `tt 27` to the conditions |
| `chain::build` | spec sizes inputs | The sections sized again from the tables |
| `chain::round` | chain | The chain rounded to leaf cells |
| `chain::size` | spec sizes | All of the above and every check, as a dict of inputs, ideal, chain, rounding, centre, results and refusals |
| `units::resistor` | value ?corner temperature? | The unit_res network nearest to a resistance in ohm at a resistor corner and temperature, res_typ and 27 C unless given, as a dict of the keys below. Of two networks equally near, the one with fewer segments wins |
| `units::round` | design ?conditions? | The design with rc, re and re_low replaced by their networks' values at res_typ and 27 C and a resistors key that holds each network, matched at the conditions' res and temp. A design that needs a device with no leaf cell is refused, naming the device |

| Key of a network | What it holds |
|---|---|
| groups | The parallel count of each group in the series chain |
| segments | The count of segments |
| resistance | The network's value in ohm at res_typ and 27 C |
| error | The network's error relative to the value asked for, at the corner and temperature asked for |
| w, l | The segment's width and length in m, from which `mosform::network_at` reads the network at any corner |

## Checks

Each refusal names the point, the section or code, and the margin. A refused chain is still written, so that the chain bench can show its misses, and the command's last lines and the report list every refusal.

| Check | Refused when |
|---|---|
| Headroom (D4, D11) | a section's drop across its load is over what the next DC-coupled section needs under its input, its VGS at its VSB, its centre-tap drop and its sink's Vdsat with 50 mV, below the section supply, in any code |
| Sink and cascode margins | any active sink's VDS is under its Vdsat with 50 mV |
| Levels (D13) | an output level is under its input level, or steps more than `level_step` between the section's states |
| Ceiling | a state's ceiling is under 1.3 times its target |
| Gain error | a code's error at 70 MHz, with its three-sigma mismatch from equation 3.15 over its path and `calibration_share_db`, is over the locked gain_error |
| Step | a step at 70 MHz is outside the locked gain_step |
| Droop (D8) | code 15 droops more than `droop_allocation_db` at ss_wcs, or more than the locked droop elsewhere |
| Output offset (D20) | the sigma of the DC-coupled part behind the last coupling pair is over `offset_sigma_mv` |
| Linear range (D25) | a section's three-sigma input offset is over its 0.1 dB linear range |
| Current | the sections draw more than `section_current_ma` in any code |
| Rounding | a state's rounding error is over `rounding_share_db` over the sections of a code's path |

The sections sit behind the header, so in sleep they draw only what the header leaks. The report says so, and the bias's leakage sum carries the sleep budget.

## The chain bench

The chain bench runs the four stages from the written section netlists in ngspice, all 16 codes at one point in one run.

```
bin/veestepsizer chain-bench -points ci
bin/veestepsizer chain-bench -points crossings
```

Each section is the written subcircuit. The real cap_cmim and rhigh sit at every coupling point, the input pins are driven through the driver's capacitor and biased through rhigh, each section output carries the specification's wiring capacitance, and the locked cload hangs on the last output. The bias levels sit at each fed section's own output level. Every sink mirrors one tail_switch diode on nbias, which carries the reference current. A replica of the highest-gain section's high state, from the same netlist, takes a DC step from one resistor divider with its input common mode on its own output common mode. The bench sets the reference so that the replica's output step equals the tap of a second divider, the target that the size command wrote, as the block's bias calibration will. Both dividers hang off one bench reference.

The error amplifier is an iteration of operating points in the deck's control block, a secant step on the reference against the replica's gain in dB. It stops within the deck's `loop_tolerance`, and a loop that does not settle is an error. The reference and the bias levels are solved together at code 15 and held for every code.

| Point set | Points |
|---|---|
| `ci` | tt 27 C, ss_wcs at -25 and 95 C, ff_bcs at -25 and 95 C |
| `crossings` | The crossings of the specification, ss at -25 C on 1.26 V, ff at 95 C on 1.14 V, ss_wcs at 95 C with res_bcs and ff_bcs at -25 C with res_wcs |
| `all` | Both sets |

| Option | Default | Meaning |
|---|---|---|
| `-points` | `ci` | Point set |
| `-workers` | 2 | ngspice runs at a time, one point a run |
| `-sizes` | `build/sizes/ifvga.tcl` | Sizes file that the size command wrote |
| `-cells` | `build/cells` | Folder of the section schematics |
| `-record` | `sizes/chain_bench.tcl` | Record to write |

It prints, for every point, the gain of each code at 70 MHz and 1 MHz, each step, the droop, the sections' and the bias branches' current at each code and VDS less Vdsat of every active sink, and writes them with the command into `sizes/chain_bench.tcl`. A later run adds its points to that record. The report reads the record, holds each point against the locked limits and against the tool, and lists what the schematic chain misses.

Each point runs in `build/chain/<label>`. A failed run, a missing figure, a figure that is not a finite number, a loop that leaves more than `loop_limit` dB on the replica or an unknown condition stops the command with a line that names the point and the figure.

`tests/chainsim.test` runs the bench at tt 27 C and ss_wcs 95 C and holds the tool's gain of every code within 0.3 dB and its droop within 0.1 dB of it, and the tool's offset sigma of the DC-coupled part within 20 % of 40 mismatch samples at tt 27 C.

### Running the bench from Tcl

`chainbench::run chain points workers ?folder?` runs each point in `folder/<label>`, at most workers at a time, and returns a dict of label to the point's figures. `chainbench::points` gives the named point sets and `chainbench::sized_chain` reads the chain that the size command wrote.

| Key of a chain | What it holds |
|---|---|
| sections | The sections in signal order, each a dict of name, stage 1 to 4 and coupled 0 or 1. Section k is the instance `xsection<k>`, `vcm<k>` biases the coupling pair ahead of section k, and `vcm1` biases the input pins |
| files | The SPICE files that define each `section_<name>` |
| replica | The section type whose high state the replica is |
| target_db | The replica's target |

| Figure of a point | What it holds |
|---|---|
| codes | Code to gain_70mhz_db, gain_1mhz_db, idd_ma, idd_bias_ma, margins, each active sink's path to its VDS less Vdsat in V, and worst_margin |
| steps | The 15 steps at 70 MHz, code c + 1 less code c, in dB |
| droop_db | 1 MHz less 70 MHz at code 15 |
| reference | The reference current that the loop set, A |
| replica_gain_db, replica_error_db, replica_ac_gain_db | The replica's DC step gain, its error against the target and its small-signal gain at 1 MHz |
| bias_levels | `vcm<k>` to its level in V |
| worst_margin, worst_sink, worst_code | The least VDS less Vdsat of any active sink at any code, with its sink and code |

The deck is `benches/chain/chain.sp`. The Tcl fills it for each point, sets the cell of `xreplica` and writes the files that it includes into the run folder.

| File | What it holds |
|---|---|
| `chain.spice` | The sections in signal order with the cmim and rhigh coupling pairs, a bias source `vcm<k>` for each pair and a cascode replica for each section |
| `chain_levels.spice` | The control lines that move each level in each pass of the loop |
| `chain_gates.spice` | The control lines that set the gate lines of one code |
| `chain_margins.spice` | The control lines that print the active sinks' VDS less Vdsat for one code |
| `chain_biases.spice` | The control lines that print the levels |

`tests/chainbench.test` holds the rhigh that the tool draws for 500 kohm and 1 Mohm against `benches/chain/rhigh.sp` through `chainbench::rhigh_measure`. The deck reads one rhigh of bar 0 between a probe source and ground, its body tied to ground, at a small DC bias.

## Speed

`make bench` times the benchmark grid and the table sweep, then the sizing from a cold start and the CI from a clean clone on two cores, and writes the figures into `sizes/speed.tcl`, which the report reads. `doc/gm_id_tables.md` describes each step. These are figures to watch, not timed tests. The sizing from a cold start misses its target of one minute on two cores, because the sweep of all eighteen tables alone takes longer than that on two cores. The first paragraph of the report gives the time of the sizing run that wrote it, with the tables in place.
