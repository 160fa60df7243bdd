# Section schematics

A section of ifvga is the thesis's dual gain state pair in MOS form (`doc/ifvga.md`, and the plan's section "The section"). `sizer/schematic.tcl` writes its SPICE netlist from a design dict, so that the benches can hold the tool's predictions against a simulation with real mirrored sinks and signoff's LVS can hold the tiled cell against a view written apart from the layout. The writer refuses a design that it cannot write exactly and names the key.

## Writing a section

You call the writer from Tcl after `source sizer/schematic.tcl`.

| Procedure | Arguments | What it does |
|---|---|---|
| `schematic::section` | design | Returns the text of one `.subckt section_<name>` with the ports below |
| `schematic::section_file` | path designs | Writes the sections of a list of designs into one file and returns the path. The file includes `tail_switch.spice` and the leaf cells of any design in leaf form by their bare names, so a run folder holds them beside it. A name given twice with the same design is written once, and with different designs is an error |
| `schematic::cell_file` | path design source | Writes one section cell in leaf form, whose first line says that this writer wrote it from source, and returns the path |
| `schematic::leaf_files` | | Returns the schematics of every leaf cell in `cells/`, for a run folder |
| `schematic::leaf_line` | instance cell connections | Returns one instance line of a leaf cell, its ports in the order of its schematic |
| `schematic::rppd_geometry` | resistance | Returns the rppd of bar 0 that has the resistance in ohm at res_typ and 27 C, a dict of `w` and `l` in metres and the `resistance` that the rounded length gives. The width is the narrowest of `schematic::rppd_widths` whose body is at least the unit segment's 2 um, or the widest when none is, down to the kit's 0.5 um minimum |
| `schematic::rhigh_geometry` | resistance | Returns the rhigh of bar 0 for a bias resistance |
| `schematic::rhigh_at` | geometry corner temperature | Returns that rhigh's value at a resistor corner and temperature |
| `schematic::rhigh_capacitance` | geometry | Returns the capacitance of one end of that rhigh |

The bias cell's writer is `bias::cell_file` in `sizer/bias.tcl` (`doc/bias.md`). The sizes and predictions files are written by `sizer/records.tcl`, and the study's and the sizing's reports by `sizer/reports.tcl`. All of them write through the one file writer, `emit::write_lines` in `sizer/emit.tcl`.

## Ports

| Port | Description |
|---|---|
| inp, inn | Differential input, the gates of both sub-pairs |
| outp, outn | Differential output, the drains of both sub-pairs. outp is the drain of the devices whose gate is inp |
| vdd | The section's supply, behind the header |
| vss | Ground and substrate |
| nbias | Gate line of every tail and make-up sink (tail_switch) |
| ncas | Gate line of the make-up sinks' cascodes |
| pbias | Gate line of the PMOS bleed, unused without bleed |
| gh, gl | State lines. gh is high for the high state and gl for the low state, never both |

## Design keys

Every number is in SI units.

| Key | Meaning |
|---|---|
| `name` | Subcircuit name after `section_`, of lower-case letters, digits and `_` |
| `length` | Pair length, 1.3e-7, 2.5e-7 or 5e-7 m |
| `units` | Pair units a side in the high sub-pair, whole, at least 1 |
| `low_units` | Pair units a side in the low sub-pair, whole, 1 to `units` |
| `rc` | Load resistance a side in ohm at res_typ and 27 C |
| `re` | Degeneration of the high sub-pair, from each source to its centre tap, in ohm at res_typ and 27 C |
| `re_low` | The same for the low sub-pair |
| `bleed` | PMOS bleed fingers a side, 10 um each, whole, 0 for none |
| `cs` | Differential capacitance across the high sub-pair's degeneration in F (cap_cmim, cap_typ), 0 for none |
| `bleed_l` | Optional length of the bleed fingers, `schematic::bleed_length` where it is not given, at least `schematic::bleed_min_length` |

The writer leaves other keys, such as the sizing layer's predictions, alone.

A design that `sizer/units.tcl` rounded carries a `resistors` key and is written in leaf form, from leaf-cell subcircuits only. Each high or low pair unit is then one unit_pair cell `x<sub><i>` holding both sides, each resistor a unit_res network `x<name>_<group>_<segment>`, the cascodes of each make-up sink pair one unit_pair `xcascode<i>`, and each pull-up a tap_pullup `xpull<sub>`. The sinks keep the names below. A design in leaf form may have no bleed and no degeneration capacitor, since no leaf cell holds them.

## Instances

A bench that reads a device finds it by these names.

| Instance | What it is |
|---|---|
| `xhighp<i>`, `xhighn<i>` | High pair units on inp and inn, i = 1 to `units` |
| `xdegenhighp`, `xdegenhighn` | High degeneration, source to taphigh |
| `xtailhigh<i>` | High tail sinks on taphigh, i = 1 to 2 `units` |
| `xlowp<i>`, `xlown<i>` | Low pair units, i = 1 to `low_units` |
| `xdegenlowp`, `xdegenlown` | Low degeneration, source to taplow |
| `xtaillow<i>` | Low tail sinks on taplow, i = 1 to 2 `low_units` |
| `xmakeupp<i>`, `xmakeupn<i>` | Make-up sinks, i = 1 to `units` less `low_units` |
| `xcascodep<i>`, `xcascoden<i>` | Their cascodes, drain on outp or outn |
| `xpullhigh`, `xpulllow` | PMOS pull-ups of the centre taps |
| `xbleedp`, `xbleedn` | Bleed, where `bleed` is above 0 |
| `xcs` | Degeneration capacitor, where `cs` is above 0 |
| `xloadp`, `xloadn` | Loads, vdd to outp and outn |

Every pair unit device is one sink's worth of current. Each sub-pair's tail has a tail_switch for every unit device, and the make-up sinks carry the units that the low sub-pair lacks, so the load current is the same in both states.
