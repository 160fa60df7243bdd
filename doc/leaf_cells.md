# Leaf cells

Every section of ifvga is tiled from hand-drawn leaf cells, so the unit sizes below fix the finger width of the gm/ID tables and the steps in which the tool can size a device or a resistor. Each cell is a Magic Tcl script in `layout/leaf/` that draws its devices and wiring with paint commands, and a SPICE schematic in `cells/` written apart from it. `make leaf` writes the GDS to `build/gds/`, and `signoff run` takes every cell through the kit's DRC, LVS and extraction.

## Cells

| Cell | Devices | W | L | Fingers | Area | Why |
|---|---|---|---|---|---|---|
| unit_pair | two sg13_lv_nmos, two shorted dummies | 10 um a device | 0.5 um | 2 of 5 um a device | 89.8 um2 | fT of 3.0 GHz at gm/ID 12 keeps the sections' poles far above 70 MHz, 61 uA a unit, 5 um2 a device so that two units meet the 10 um2 floor of stages 3 and 4 |
| unit_res | one rppd, bar 0 | 1 um | 2 um | 1 | 9.1 um2 | 584 ohm, few enough segments for the loads in series and the degeneration in parallel, heads only 12 % of the value, 1.2 % sigma a segment |
| tail_switch | sink sg13_lv_nmos | 20 um | 1 um | 4 of 5 um | 86.2 um2 | 66 uA at gm/ID 12, near one unit_pair device, Vdsat 0.167 V leaves 83 mV of margin at 0.25 V, 1.1 % current sigma |
| | pass and clamp sg13_lv_nmos | 1 um each | 0.13 um | 1 | | DC switches on the gate line, which carry no current |

The sizes come from the exploration in `doc/leaf_exploration.md`, run by `make explore` at tt and 27 C. The areas are signoff's `CELL.area_um2` figures from `make signoff`. Every NMOS that a mirror relates to another uses the 5 um finger, because at a fixed gm/ID the finger width acts as a threshold shift of up to 29 mV. The switches are exempt because they carry no current.

## Ports

| Cell | Port | Metal | Role |
|---|---|---|---|
| unit_pair | da, db | metal2 track | Drains of devices a and b |
| | ga, gb | metal2 track | Gates of devices a and b |
| | sa, sb | metal2 track | Sources of devices a and b |
| | vss | metal1 tap | Substrate and dummies |
| unit_res | a, b | metal1 head | The two heads |
| | vss | metal1 tap | Substrate |
| tail_switch | d | metal2 track | Sink drain |
| | bias | metal2 track | Bias line |
| | en, enb | metal2 track | Switch gates, en high to turn the sink on |
| | vss | metal1 tap | Sink source and substrate |

## Tiling

In unit_pair and tail_switch the tracks run the full width of the cell, so units placed side by side join in parallel without more wiring. unit_pair puts device a left of device b. A row flipped left to right puts b first, so rows that alternate give an AB over BA common centroid. unit_res has its heads at the top and bottom of a vertical body, so a tiler links neighbouring heads in metal1 for series segments and joins like heads for parallel ones. Each cell has a substrate tap along its bottom edge.

Magic writes rppd without the EXTBlock layer that the kit's deck needs to see the resistor, so `layout/leaf/extblock.py` adds it over the resistor's pSD after Magic has written unit_res.

## Characterisation

`make test` extracts each cell with `signoff extract` and holds the extracted netlist against a hand calculation in `tests/leaf.test`. The tolerances and bench currents are set once in `sizer/characterise.tcl`.

| Cell | Measured | Hand calculation | Result at tt, 27 C |
|---|---|---|---|
| unit_res | Resistance at 0.1 V | Sheet resistance times squares plus two heads, from the kit's rppd model | 583.8 ohm against 590.0 ohm, -1.04 % |
| tail_switch | On current with en high, drain at the diode's voltage | Half of the reference current, since the reference diode has twice the sink's fingers | 66.0 uA against 66.0 uA, 0.00 % |
| tail_switch | Off current with enb high | A leak under 0.1 % of the on current | 5.8 nA against a limit of 66 nA |
| unit_pair | Sigma of the gate voltage difference over 400 seeded samples at 61 uA a device | Pelgrom's law with the kit's delvto, factuo, dw and dl coefficients | 2.47 mV against 2.50 mV, -1.23 % |

The results are from `make test` on the cells as committed. The unit_res figure is 1 % under the hand figure because the kit's model widens the drawn width by 12 nm, which the hand figure of drawn squares leaves out. The tail_switch ratio is checked at its own bias with its source on vss, not at a section's centre tap, and every result is at tt and 27 C only.
