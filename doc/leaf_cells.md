# Leaf cells

Every section of ifvga is tiled from hand-drawn leaf cells, so the unit sizes below fix the finger width of the gm/ID tables and the steps in which the tool can size a device or a resistor. Each cell is a Magic Tcl script in `layout/leaf/` that draws its devices and wiring with paint commands, and a SPICE schematic in `cells/` written apart from it. `make leaf` writes the GDS to `build/gds/`, and `signoff run` takes every cell through the kit's DRC, LVS and extraction.

## Cells

| Cell | Devices | W | L | Fingers | Area | Why |
|---|---|---|---|---|---|---|
| unit_pair | two sg13_lv_nmos, two shorted dummies | 10 um a device | 0.5 um | 2 of 5 um a device | 89.8 um2 | fT of 3.0 GHz at gm/ID 12 keeps the sections' poles far above 70 MHz, 61 uA a unit, 5 um2 a device so that two units meet the 10 um2 floor of stages 3 and 4 |
| unit_pair_130 | two sg13_lv_nmos, two shorted dummies | 10 um a device | 0.13 um | 2 of 5 um a device | 66.4 um2 | the pair that the structure study chooses (`doc/structure_study.md`), since a shorter pair puts less Cgg on the section before it and so raises the sections' poles |
| unit_res | one rppd, bar 0 | 1 um | 2 um | 1 | 9.1 um2 | 584 ohm, few enough segments for the loads in series and the degeneration in parallel, heads only 12 % of the value, 1.2 % sigma a segment |
| tail_switch | sink sg13_lv_nmos | 20 um | 1 um | 4 of 5 um | 86.2 um2 | 66 uA at gm/ID 12, near one unit_pair device, Vdsat 0.167 V leaves 83 mV of margin at 0.25 V, 1.1 % current sigma |
| | pass and clamp sg13_lv_nmos | 1 um each | 0.13 um | 1 | | DC switches on the gate line, which carry no current |
| tap_pullup | one sg13_lv_pmos in its own n-well | 1 um | 0.13 um | 1 | 7.74 um2 | pulls an off sub-pair's centre tap to the section supply, so its devices see a negative VGS while their sinks leak 3 to 4.5 uA at ff and 95 C (D6 in `doc/design_review.rst`), with 75 uA at tt and 27 C when the tap sits 0.17 V under the supply |
| bias_switch | one sg13_lv_nmos | 0.3 um | 0.13 um | 1 | 4.93 um2 | the bias cell's clamps, start-up switches and sleep logic NMOS, at the least width and the length at which the lv NMOS leaks least, 3.86 nA/um at ff 1.26 V 95 C (`doc/bias.md`) |
| bias_header | one sg13_hv_pmos in its own n-well with ThickGateOx | 200 um | 0.4 um | 20 of 10 um | 372.1 um2 | one unit of the sleep header, thick oxide because a thin-oxide header leaks past the sleep limit (D21), with 2.4 um metal2 tracks for the block's current |
| bias_rhigh | one rhigh, bar 0 | 0.5 um | 77.105 um | 1 | 247.4 um2 | about 250 kohm, for the 500 kohm input network and the start-up pull-up of the bias cell |

The sizes come from the exploration in `doc/leaf_exploration.md`, run by `make explore` at tt and 27 C. tap_pullup keeps the size of the bare pull-up device that the section writer placed before the cell existed. The rule values that the drawing procedures use are named in the `leaf` rule set of `layout/leaf/draw.tcl`, each with the kit rule it holds. The areas are signoff's `CELL.area_um2` figures from `make leaf` followed by `signoff run signoff/ifvga.toml`, the two steps of `make signoff`. The tap_pullup area is the same figure from `signoff run signoff/ifvga.toml --only drc,lvs,pex -v`. Every NMOS that a mirror relates to another uses the 5 um finger, because at a fixed gm/ID the finger width acts as a threshold shift of up to 29 mV. The switches are exempt because they carry no current.

## Cell scripts

Each cell script `layout/leaf/<cell>.tcl` sources `layout/leaf/draw.tcl` and supplies three procedures, after the pattern of Magic's `toolkit.tcl`.

| Procedure | Arguments | What it does |
|---|---|---|
| `leaf::<cell>_defaults` | none | Returns the unit sizes as a dict, such as `leaf::unit_pair_defaults` |
| `leaf::<cell>_check` | parameters | Returns the sizes, or an error that names the first illegal value |
| `leaf::<cell>_draw` | parameters | Paints the cell into Magic's edit cell |

`leaf::parameters` merges a caller's sizes over the defaults and checks them, so every draw gets one complete and legal dict. The scripts only define procedures, so a section tiler or a schematic writer can source them in a plain tclsh to read the defaults. All coordinates are in microns on the 5 nm grid.

## Variants

A variant is a cell that another cell's script draws with some sizes changed, so that one script serves several lengths. unit_pair_130 is the unit_pair script with its length set to 0.13 um, and unit_pair itself stays at 0.5 um for the cells that use it, such as the cascodes. The table `leaf::variants` in `layout/leaf/draw.tcl` gives each variant its script and the sizes that differ from that script's defaults.

```tcl
variable variants {
    unit_pair_130 {script unit_pair sizes {length 0.13}}
    bias_feed {script bias_switch sizes {width 2.0 length 0.13}}
    bias_capacitor {script bias_switch sizes {width 10.0 length 10.0}}
    bias_pmos {script tap_pullup sizes {width 10.0 length 2.0}}
    bias_pullup {script tap_pullup sizes {width 0.3 length 0.5}}
    bias_trickle {script tap_pullup sizes {width 0.3 length 10.0}}
}
```

The bias cell's variants each take one size from the bias sizing.

| Variant | Area | Role |
|---|---|---|
| bias_feed | 7.46 um2 | The switch in the feed of the core's PMOS diode, wide enough to carry the core's current with a small drop |
| bias_capacitor | 147.8 um2 | One MOS gate of the precharge timer |
| bias_pmos | 49.4 um2 | The PMOS mirror unit of the core, a single 10 um finger at L 2 um |
| bias_pullup | 7.98 um2 | The PMOS of the sleep logic and the pcore clamp, at the length where the lv PMOS leaks 0.37 nA/um at ff 1.26 V 95 C |
| bias_trickle | 39.4 um2 | The weak PMOS that charges the precharge timer from pcore |

`make leaf` passes each cell's name to `layout/leaf/build.tcl` in `LEAF_CELL`, since Magic passes no arguments to a script, and keeps Magic's log in `build/log/<cell>.magic.log`. The build looks the name up with `leaf::recipe`, sources the script that the table names, merges the sizes over its defaults and draws into a cell of the variant's own name. The GDS cell is therefore named `unit_pair_130` and carries the pins of unit_pair, and LVS matches it against `cells/unit_pair_130.spice`. A name that is neither in the table nor a script in `layout/leaf/` fails the build with one line and a status of 1, and so does a variant size that the check procedure refuses, such as a length under 0.13 um.

To add a variant, you add its row to the table, write its schematic in `cells/` by hand, and add its name to `LEAF` in the Makefile and to `cells` in `signoff/ifvga.toml`. `tests/leaf_units.test` checks that every variant in the table has a schematic.

## Ports

| Cell | Port | Metal | Role |
|---|---|---|---|
| unit_pair | da, db | metal2 track | Drains of devices a and b |
| | ga, gb | metal2 track | Gates of devices a and b |
| | sa, sb | metal2 track | Sources of devices a and b |
| | vss | metal1 tap | Substrate and dummies |
| unit_pair_130 | da, db, ga, gb, sa, sb, vss | as in unit_pair | As in unit_pair |
| unit_res | a, b | metal1 head | The two heads |
| | vss | metal1 tap | Substrate |
| tail_switch | d | metal2 track | Sink drain |
| | bias | metal2 track | Bias line |
| | en, enb | metal2 track | Switch gates, en high to turn the sink on |
| | vss | metal1 tap | Sink source and substrate |
| tap_pullup | d | metal2 track | Drain, on the centre tap |
| | g | metal2 track | Gate, the state line, low to turn the pull-up on |
| | vdd | metal2 track | Source and n-well tie, the section supply |
| | vss | metal2 track | Substrate, reached through one via to the tap below the track |
| bias_switch and its variants | d, g, s | metal2 track | Drain, gate and source |
| | vss | metal2 track | Substrate, reached through one via to the tap below the track |
| bias_header | d, s | 2.4 um metal2 track | Drain, the section supply, and source with the n-well tie, the pin supply |
| | g | metal2 track | Gate, high in sleep |
| | vss | metal2 track | Substrate |
| bias_rhigh | a, b | metal2 track | The left and the right head |
| | vss | metal2 track | Substrate |

## Tiling

In unit_pair, unit_pair_130, tail_switch and tap_pullup the tracks run the full width of the cell, so units placed side by side join in parallel without more wiring. unit_pair puts device a left of device b. A row flipped left to right puts b first, so rows that alternate give an AB over BA common centroid. unit_res has its heads at the top and bottom of a vertical body, so a tiler links neighbouring heads in metal1 for series segments and joins like heads for parallel ones. Each cell has a substrate tap along its bottom edge.

tap_pullup carries its n-well to both side edges, so pull-ups placed side by side share one well. Its d track is at the height of tail_switch's d track, but its vdd track is at the height of tail_switch's bias track, so you never abut the two cells. Keep any NMOS cell 0.06 um clear of a pull-up as well, because the kit wants 0.31 um from the well to n diffusion (NW.d) and the NMOS cells keep only 0.25 um from their edges.

The pull-up ties its n-well through plain n diffusion (Magic's nsd), not through Magic's ntap. Magic writes an ntap with nBuLay under the whole well, and when it reads a well under 2.28 um wide back from the GDS it turns the well and its p diffusion into a pnpMPA, which fails LVS.

Magic writes rppd without the EXTBlock layer that the kit's deck needs to see the resistor, so `layout/leaf/extblock.py` adds it over the resistor's pSD after Magic has written unit_res. Magic writes rhigh with the same layers as rppd and without its nSD, so for bias_rhigh the script also adds nSD equal to that pSD. The GDS alone cannot tell the two resistors apart, so the script reads the model from the cell's schematic in `cells/`.

The bias leaves follow the frame of tap_pullup, with the substrate tap and a vss track at the bottom and full-width tracks above it, so the bias tiler stacks them in columns and carries each track out to a riser. bias_switch keeps its diffusion 0.31 um from both edges, clear of a neighbour's full-width well (NW.d). bias_header keeps its well 1.75 um in from both edges, for the 1.8 um between wells on different nets (NW.b1).

## Characterisation

`make test` extracts each cell with `signoff extract` and holds the extracted netlist against a hand calculation in `tests/leaf.test`. unit_pair_130 is extracted but has no bench yet, so its match is not measured. The exploration gives a length sigma of 2.57 % for each instance at L 0.13 um, against 0.06 % at L 0.5 um, and that spread does not shrink with area. The tolerances and bench currents are set once in `sizer/characterise.tcl`.

Each bench is a deck file in `benches/leaf/` that runs by hand with its defaults. Its title line comes first, then the temperature and the bench values as `.param` lines, then the kit's model section on a `.lib` line and the cell's netlist by name. The Tcl fills one copy for each run folder under `build/tests/` with the corner and temperature it is given, copies the extracted netlist beside it and reads the deck's named figures. The curve or the samples behind each figure stay in the run folder.

| Deck | Figures | Kept in the run folder |
|---|---|---|
| unit_res.sp | resistance | resistance.data, the resistance from 10 to 200 mV |
| tail_switch.sp | on_current, off_current | mirror.data, the on current against the reference current |
| unit_pair_match.sp | sample_count, match_sigma | samples.data, the 400 gate voltage differences, and samples.csv in mV |
| unit_pair_bias.sp | overdrive | bias.data, the gate voltage of device a against its current |
| tap_pullup.sp | on_current, schematic_current, off_current | leak.data, the off current against the drain voltage from 0 V to the section supply |

unit_res.sp reads one unit_res with its heads between a probe source and ground at a small DC bias. unit_pair_match.sp holds 400 copies of unit_pair, each running both devices as diodes at one current. The kit draws every device's mismatch once while the deck is parsed, so the copies are the samples, and the Tcl writes the seed under the title. unit_pair_bias.sp runs one unit_pair on the nominal model with its devices as diodes, device b carrying one percent more current than device a. Its gate step over the current step gives ID/gm, which turns the kit's current mismatch into a gate voltage sigma.

![Histogram of the 400 unit_pair match samples](unit_pair_match.png)

The histogram shows the 400 unit_pair samples at tt and 27 C with the normal curve of the same mean and sigma. `make histogram` drew it with `benches/leaf/histogram.tcl` from the samples.csv that `make test` kept on the cells as committed. Their mean is 0.118 mV and their sigma 2.469 mV.

You can draw any such file the same way. The script prints the samples' mean and sigma, then draws their histogram with the normal curve of the same mean and sigma in gnuplot.

```
tclsh benches/leaf/histogram.tcl samples.csv picture.png
```

| Cell | Measured | Hand calculation | Result at tt, 27 C |
|---|---|---|---|
| unit_res | Resistance at 0.1 V | Sheet resistance times squares plus two heads, from the kit's rppd model | 583.8 ohm against 590.0 ohm, -1.04 % |
| tail_switch | On current with en high, drain at the diode's voltage | Half of the reference current, since the reference diode has twice the sink's fingers | 66.0 uA against 66.0 uA, 0.00 % |
| tail_switch | Off current with enb high | A leak under 0.1 % of the on current | 5.8 nA against a limit of 66 nA |
| unit_pair | Sigma of the gate voltage difference over 400 seeded samples at 61 uA a device | Pelgrom's law with the kit's delvto, factuo, dw and dl coefficients | 2.47 mV against 2.50 mV, -1.23 % |
| tap_pullup | On current with g at 0 V, d at 1.0 V and vdd at the section supply of 1.17 V | A bare sg13_lv_pmos of the schematic's sizes at the same voltages, in the same deck | 74.76 uA against 74.76 uA, 0.00 % |
| tap_pullup | Off current with g at vdd, the leak that the tap sees | Reported only | 17.2 pA |

The results are from `make test` on the cells as committed, except the tap_pullup rows, which are from `make extract` followed by `tclsh tests/leaf.test`. The unit_res figure is 1 % under the hand figure because the kit's model widens the drawn width by 12 nm, which the hand figure of drawn squares leaves out. The tail_switch ratio is checked at its own bias with its source on vss, not at a section's centre tap. The tap_pullup currents agree to the printed digits because the extracted device carries the source and drain areas that the kit's subcircuit gives one finger, and wiring capacitance does not act at DC, so the solver alone separates the two. The off current is read with d at 1.0 V. While its sub-pair is on the tap sits lower, and leak.data gives the leak there, 45 pA with d at 0 V. The hand figures hold at 27 C only, so the tests run every check at tt and 27 C. One more test runs unit_res at res_wcs and 95 C to show that the corner and temperature reach the deck.
