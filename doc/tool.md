# Tool plumbing

Every layer of veestepsizer runs ngspice through `sizer/ngspice.tcl` and reads its specification through `sizer/spec.tcl`. The section benches that hold the MOS form against ngspice are driven by `sizer/bench.tcl` and `sizer/spread.tcl`, and `sizer/compare.tcl` predicts what they print. This guide covers these files for you when you add a bench or a layer. `doc/mosform.md` says which figures the tests hold against each bench.

## Running ngspice

Each run gets its own folder, one thread and a fixed seed. The runner clears the folder, copies the run's input files into it, writes the kit's `.spiceinit` there with `set num_threads=1` before it, and writes the deck as `deck.sp` with `.options seed=<seed>` under its title line. It then runs `env PDK=ihp-sg13g2 ngspice -b deck.sp` in the folder and keeps the output in `run.log`. A run that ngspice fails, whose output has a line that begins with `error` or `fatal`, or whose output lacks a figure that you ask for raises an error that names the folder.

The kit's mismatch models draw their values while ngspice parses the deck, and only the deck's seed option fixes them. One run is therefore one mismatch sample of every instance in the deck, and a Monte Carlo is one run for each seed or one deck with many copies of the cell.

| Procedure | Arguments | What it does |
|---|---|---|
| `ngspice::fill` | path ?parameters? ?sections? | Returns the deck's text with the value of each named `.param` line and the section of each named model file's `.lib` line replaced. A name with no such line, or with more than one, is an error, so the deck still runs by hand with its defaults |
| `ngspice::run` | folder deck ?seed? ?inputs? | Runs one deck's text in its folder and returns the log. Two inputs of one name are an error, since they would land on each other |
| `ngspice::run_all` | runs workers ?check? | Runs a list of runs, each a dict of name, folder and deck with seed and inputs where needed, at most workers at a time. It prints a line for each finished run and returns the names of the failed runs. The check command is called with the name, folder and log of each run that ngspice finished, and it fails the run by raising an error |
| `ngspice::figures` | log names | Returns a dict of the named figures, each a line `name = number` of the log. A figure that is missing, printed twice or not a number is an error, never a zero |
| `ngspice::columns` | path names | Returns the named columns of a file that `wrdata` wrote with `set wr_vecnames`. A missing file or column, a file without rows, a row of the wrong length or a value that is no number is an error |
| `ngspice::netlist` | path | Returns the text of a netlist file, which must hold a subcircuit |

## Reading a specification

A specification is a Tcl file of `dict set spec key value` lines. It runs in a safe child interpreter, so it can set values but cannot open files, run programs or leave anything behind in the tool. A limit on the count of commands stops a file that loops. Sizes files and the chain bench record are read the same way, under the names `sizes` and `bench`.

| Procedure | Arguments | What it does |
|---|---|---|
| `spec::read` | path ?name? | Returns the dict that the file sets under name, `spec` unless given. A missing file, a file that does not parse and a file that sets no such dict each fail with a message that names the file |
| `spec::number` | spec key ?low high? | Returns one finite number, which must lie in [low, high). An empty bound is no bound |
| `spec::numbers` | spec key ?low high? | Returns a list of numbers, each checked as by `spec::number` |
| `spec::limits` | spec | Reads the locked limits file that the specification's `limits` key names and returns a dict of its `[[corner]]` and `[[spec]]` tables by name. A line that it cannot read is an error, so a garbled file never leaves a gap |
| `spec::finite` | value | Returns 1 for a finite number and 0 for text, Inf and NaN |

## Section benches

Each section bench is a deck in `benches/section/` that runs by hand with its defaults. The Tcl fills a copy for each run folder with the conditions, sets the section cells of the instances `xdut` and `xload` or writes them into `dut.spice`, writes the section netlist with `schematic::section_file` into the run folder as `section.spice` beside copies of the leaf cells' schematics, and reads the deck's named figures. Every sink of a bench mirrors one tail_switch diode that carries the reference current.

| Deck | What it runs | Procedure |
|---|---|---|
| `ac.sp` | One section in one gain state, driven by a differential AC source of 1 V around its input level, after a few operating points that solve the cascode line and the input level. The gain curve stays in `gain.data` | `bench::ac` |
| `transfer.sp` | One section in one gain state with open outputs, its differential input swept around its input level. The bias is that of `ac.sp`, solved at zero input and held through the sweep. The curve stays in `transfer.data` and the figures read from it in `compression.txt` | `bench::transfer` |
| `noise.sp` | One section in its high state, driven through a 50 ohm resistor a side around the input level, with the section and its load in `dut.spice`. The Tcl makes the source resistors noiseless, so that the input noise is the section's own. The spectrum stays in `noise.data` | `spread::noise` |
| `offset.sp` | A DC-coupled chain of sections in their high state, both inputs of the first at the input level. `chain.spice` places them as `xsection1` onwards, each driving `s<k>p` and `s<k>n` and the last one `outp` and `outn` | `spread::offset` |

| Procedure | Arguments | What it returns |
|---|---|---|
| `bench::ac` | design conditions load ?folder? | gain_1mhz_db, gain_70mhz_db, rolloff_db, f3db_hz and the operating point figures of one section in one state |
| `bench::transfer` | design conditions ?folder? | slope_gain in V/V at zero input, compression_input_v, compression_output_v, compression_side and the operating point figures of one section in one state with open outputs |
| `spread::noise` | design conditions load ?folder? | input_noise_70mhz and output_noise_70mhz in V/sqrt(Hz), gain_70mhz in V/V and noise_resistance in ohm at the run's temperature |
| `spread::offset` | designs conditions samples seed_base workers ?folder? | The samples, mean and sigma of the last output in V, the sigma of each section's output in chain order, the seeds and the path of the samples' CSV. Sample i runs with the seed seed_base + i |

The operating point figures are output_level, input_level, cascode, tail_vds, tail_vdsat, sink_margin, pair_current and supply_current. Without a folder, an AC or transfer run goes to `build/bench/<bench>_<name>_<state>`, the noise run to `build/spread/noise` and the offset runs to `build/spread/offset`.

| Load | Meaning |
|---|---|
| `{}` | Open outputs |
| `{capacitance C}` | C in F from each output to ground |
| `{section design state high\|low}` | A second section on the outputs, DC-coupled, whose own outputs carry 150 fF each |

The conditions of `bench::ac` and `bench::transfer` are merged over the defaults in `bench::conditions`, and an unknown one is an error. `spread::offset` and `spread::noise` take every condition but state, which may only be high.

| Condition | Meaning |
|---|---|
| temp | Temperature in C |
| mos, res, cap | Model sections `mos_<mos>`, `res_<res>` and `cap_<cap>` |
| supply | The section's supply behind the header, V |
| reference | Current of each sink, and so of each pair unit device, A |
| input_level | Input common mode in V, or `follow` for the section's own output level, as in a chain of equal sections |
| cascode | Cascode line in V, or `solve` for the state's tail VDS plus the VGS of a cascode replica at the reference current |
| state | high or low |
| bleed_reference | Current of each bleed finger in A, from a diode of one finger at the design's bleed length. 0 ties pbias to the supply |

### Predictions

`sizer/compare.tcl` predicts what each bench prints, from the MOS form at the bench's own conditions, so that a test can hold the two against each other. The predictions leave the wiring out unless you give it, since the schematic benches carry none. You give it when you hold a prediction against an extracted cell, which carries its own.

| Procedure | Arguments | What it returns |
|---|---|---|
| `compare::conditions` | point state reference operating | The bench conditions of a point, with the section's supply behind the header and the tool's sink and bleed references |
| `compare::ac` | design point state reference load ?wiring? | The AC bench's figures for one state with its load, wiring in F on each section output |
| `compare::transfer` | design point state reference | compression_input_v, compression_output_v and slope_gain |
| `compare::noise` | design point reference | noise_resistance and input_noise_70mhz of the high state |
| `compare::offset` | designs point reference level | The output offset sigma of a DC-coupled run in the high state, its first input at level |
