# Bias cell

The bias cell `bias` gives the sections of ifvga their sink reference, their cascode line and their common-mode levels, holds the block's sleep header, and takes the block in and out of sleep. `bin/veestepsizer size` sizes it from the gm/ID tables with the chain, writes its schematic `cells/bias.spice` with `sizer/bias.tcl`, and `make bias` tiles it from leaf cells with `layout/bias.tcl`. The gain calibration that trims its reference comes later, and this cell leaves the place for it.

## Circuit

| Part | What it is |
|---|---|
| Header | bias_header units in parallel, each a thick-oxide sg13_hv_pmos of 20 fingers of 10 um at L 0.4 um, from vdd to the section supply `supply` |
| Sleep logic | Two inverters on vdd, each a bias_pullup PMOS over a bias_switch NMOS. The first makes `wake` from `sleep`, the second drives the header's gate |
| Core | An NMOS beta multiplier of unit_pair devices at L 0.5 um. M1 is one device, diode-connected, and M2 is three devices over an rppd network of unit_res. A PMOS mirror of bias_pmos units at L 2 um copies the core's current 1 to 1 into its two branches, into nbias and into ncas |
| Start-up | bias_rhigh units from `supply` pull the node `kick` up, and one unit_pair of core devices on the core's gate line pulls it down once the core runs. While `kick` is high, a bias_switch pulls `pcore` down through a second bias_switch that wake closes |
| Sink reference | One tail_switch, diode-connected on nbias, which every tail and make-up sink of the sections mirrors |
| Level replicas | vcm1 and vcm2 each come from one side of the replica section's high sub-pair, its load and degeneration networks and two devices with their gates on their drains, over two tail_switch sinks. The input level therefore equals the section's own output level at every corner and temperature |
| Cascode line | One unit_pair device, diode-connected, carries the reference from the mirror onto the vcm2 replica's tap, which a further tail_switch sink takes away. ncas is the tap plus one cascode VGS, so the make-up sinks see the tails' VDS |
| Input network | bias_rhigh units of about 250 kohm from inp and inn to vcm1, two a side, and a tap_pullup precharge switch across each |
| Precharge timer | A bias_trickle PMOS on `pcore` charges four bias_capacitor gates. Two inverters on `supply` hold the precharge switches on until the timer crosses, some microseconds after the core starts |
| Sleep clamps | bias_switch clamps pull ng, nbias and ncas to vss in sleep, a bias_pullup pulls `pcore` to the supply, a bias_feed switch opens the PMOS diode's feed, and a bias_switch clears the timer |

In sleep the header is off and the section supply falls to a few millivolts, so only the header and the two sleep inverters stay across vdd. The sleep current is their leakage. On the fall of sleep the header turns on, the start-up pulls the core up, the levels follow within a microsecond, and the precharge holds the input pins on vcm1 until the timer lets go. Without the precharge the pins would settle through 500 kohm and the driver's 10 pF, a time constant of 5 us.

The gain calibration is to trim the reference at nbias, which is the trim input. Its current DAC can mirror `pcore` with switched PMOS units to add current there, or share the reference with switched NMOS diodes to take it away, so the core needs no redraw. Neither is built yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | Pin supply and ground |
| sleep | input | High puts the block in sleep, 1.2 V CMOS |
| supply | output | Section supply behind the header |
| nbias | output | Gate line of every tail and make-up sink, and the trim input |
| ncas | output | Gate line of the make-up sinks' cascodes |
| pcore | output | The core's PMOS gate line, for the calibration's DAC |
| vcm1 | output | Level of the input pins, also through the input network |
| vcm2 | output | Level of the coupling pairs |
| inp, inn | inout | The block's input pins, biased to vcm1 |

## Building the cell

You size, tile and render the cell from the top of the work tree.

```
bin/veestepsizer size specs/ifvga.tcl
make bias
make pictures
```

The size command writes `build/sizes/ifvga_bias.tcl` with the counts and networks, `build/cells/bias.spice`, and a bias section in `doc/sizing_report.md`. `make bias` runs `layout/bias.tcl` in Magic, which paints the drawing of `layout/bias_plan.tcl` from the leaf cells' GDS through `layout/paint.tcl` and writes `build/gds/bias.gds`, with Magic's log in `build/log/bias.magic.log`. The sizes file comes from `BIAS_SIZES`, since Magic passes no arguments to a script, and a failure stops the tiler with one line and a status of 1. The floor plan reads only the counts and networks of the sizes file, and states the connections on its own, so that LVS holds two views written apart. `plan::bias_design` reads and checks the counts and networks of a bias sizes file, and `plan::bias` returns the drawing in the form that `plan::section` gives (`doc/sections.md`).

## Sizing

The tool sizes the core's resistor so that the core runs the gain loop's tt 27 C reference at tt 27 C. It reads M1's and M2's VGS from the tables, with M2's drain one PMOS diode VSG and the feed's drop under the section supply. It then takes the least count of bias_pmos units a branch that keeps the ncas feed over its Vdsat and 50 mV at every locked point and crossing, and sizes the core again with that count until the count holds. The header gets as many units as pass the sections' 4 mA budget and the bias's own current within the 30 mV header drop at ss_wcs 1.14 V 95 C, where the kit study found its drop largest. The current of one unit comes from `benches/bias/header.sp`, one bias_header unit on with its gate at 0 V, its source at the pin supply and its drain held `header_drop` below it.

`doc/sizing_report.md` gives the core at every point, its gm R against tt 27 C and the ratio of its current to the reference that the gain loop sets there. That ratio is the range that the calibration must trim.

You can run the sizing's parts from Tcl after sourcing `sizer/bias.tcl`.

| Procedure | Arguments | What it returns |
|---|---|---|
| `bias::size` | spec result | The bias of a sized chain, result being what `chain::size` returned, as a dict of counts and networks with the core's figures at every point and crossing of the result |
| `bias::core_at` | core conditions | The core's current, the VGS of M1, the core's R and the gm R of its unit device M1 at a point, solved from the tables |
| `bias::netlist` | bias | The lines of the bias subcircuit |
| `bias::sleeping` | bias | The devices that stay across the pin supply in sleep, off, each as a device name, its width and length in m and its count |

## Floor plan

The cell is a row of columns. Each column stacks its leaves upwards, left-aligned, with a channel of metal3 risers on its left, one a net. Every leaf carries its full-width metal2 tracks out to the risers, and runs its substrate tap on metal1 to the column's vss riser. Above all columns, one metal4 bus a net joins the risers of different columns, and the pins sit on the buses.

| Column | What it holds |
|---|---|
| Logic | The sleep and timer inverters, the clamps, the start-up switches, the feed and the precharge switches |
| Core | The core pairs, the start-up sense, the level replica pairs, the cascode and the tail_switch sinks |
| Mirror | The PMOS diode and nbias units alternating, with the timer's capacitors above |
| Resistors | The bias_rhigh units, with the unit_res arrays of the core and the replicas above, and beside them the first and ncas mirror units alternating and the timer's charge |
| Header | The header units in two columns |

The vdd and supply risers and buses are 2.4 um wide and meet each landing with an array of vias, since the header passes the block's current and the kit's metals carry 2 mA/um.

## Benches and rows

Three benches in `benches/bias/` run the extracted cell with the loads that the block hangs on its lines: the 32 tail_switch sinks that are on at code 15 on nbias, as one instance of m 32, and 14 cascode gates on ncas, whose capacitance `wake.sp` works out beside its value. Each is a row of `signoff/ifvga.toml` at tt, ss_wcs and ff_bcs at -25, 27 and 95 C.

| Bench | Row | What it does | Limit |
|---|---|---|---|
| wake.sp | wake_corners | Holds sleep high for 2 us, lets it fall and runs to 40 us, with the driver's 10 pF on each input pin | 25 us |
| startup.sp | startup | Ramps vdd from 0 V in 10 us with sleep low and runs to 60 us | 25 us |
| sleep.sp | bias_sleep_current | An operating point in sleep, printing the current from vdd without the sleep input's own current. The driver, the coupling capacitors and the ncas load are left out, since they carry no current there | 0.1 uA, the plan's share of the header and every device on vdd |

wake.sp and startup.sp write their waveforms to `wake.data` and `startup.data` in the run folder, and `benches/bias/settle.tcl` reads them there and prints the settling time as wake_us or startup_us. Sign-off runs it after each deck, and you can run it by hand on a run folder.

```
tclsh benches/bias/settle.tcl wake|startup ?folder?
```

Without a folder it reads `$SIGNOFF_DIR`. A line's final value is its value at the end of the run, and it is settled once it stays within its band of that value, 1 mV for nbias and ncas and 2 mV for vcm1, vcm2, inp, inn and supply. The time at which it last enters the band is interpolated between the samples on either side. The figure is the latest of these times, counted from the event, the last sample at which the drive column, sleep or vdd, still holds its first value. A line that still moves in the last 10 us of the run, a missing or garbled waveform file, a missing column or too few rows in that window fails the run with status 1 and one line on stderr, and no figure is printed. `tests/settle.test` holds each of these cases. From Tcl, `settle::measure path mode` returns a dict of figure, value in us, event in s and signals, each line's final value and settling time in s.

The figures below are from `signoff sim signoff/ifvga.toml wake_bias startup bias_sleep --at temp=-25,27,95` on the extracted cell.

| Corner | wake_us at -25, 27, 95 C | startup_us at -25, 27, 95 C | isleep_ua at -25, 27, 95 C |
|---|---|---|---|
| tt | 0.436, 0.470, 0.495 | 10.084, 10.085, 10.091 | 0.00068, 0.0011, 0.0213 |
| ss_wcs | 0.654, 0.528, 0.602 | 10.102, 10.108, 10.118 | 0.00012, 0.00020, 0.0065 |
| ff_bcs | 0.372, 0.389, 0.400 | 10.065, 10.068, 10.069 | 0.0036, 0.0060, 0.0774 |

Every figure meets its row. The start-up figure is the 10 us ramp and about 0.1 us more, since the lines follow the supply up. The wake figure leaves out the precharge, which holds the input pins on vcm1 for 7.7 to 10.2 us after the fall of sleep in schematic runs at tt -25 and 27 C and at ss_wcs and ff_bcs -25 and 95 C. The input is shorted to vcm1 while it holds, so the block's own wake row, wake_time, counts it.

`benches/bias/summary.tcl` reads the `spec/values.csv` that a sign-off run or a `signoff sim` leaves and prints the worst wake time, start-up time and sleep current with the corner and temperature where each falls. The largest value is the worst for all three.

```
tclsh benches/bias/summary.tcl values.csv
```

The lines of other rows are passed over. A missing file, a missing figure and a garbled line of a bias row each fail with status 1 and one line on stderr.

| Procedure | Arguments | What it returns |
|---|---|---|
| `summary::read_values` | path | A dict of bias row name to a list of {value corner temperature unit netlist}, one for each line of that row |
| `summary::worst` | values | A dict of figure to its worst {value corner temperature unit netlist} |

## Second simulations

`tests/bias.test` and `tests/bias_writer.test` hold the tool against operating points of the cell.

| Figure | Tool | Simulated | Test |
|---|---|---|---|
| Sleep current at ff_bcs 95 C, the header and the two sleep inverters from tables of leakage against L | 70.48 nA | 69.97 nA | `sleep-ff`, within a factor of 1.5 |
| Sleep current at tt 27 C | 0.1914 nA | 0.1943 nA | `sleep-tt`, within a factor of 1.5 |
| gm R of the core's M1 at the 13 points | see `doc/sizing_report.md` | from the core's operating points | `core-gm-r-<point>`, within 3 %, listed misses at tt -25 C, ff_bcs -25 C and the ff with res_wcs crossing at -25 C |
| Core current at the 13 points | see `doc/sizing_report.md` | 2.75 % to 6.73 % above the tool, most at ff_bcs -25 C | `core-current-<point>`, within 10 % |
| Header drop at ss_wcs 95 C with the sections' budget drawn from the section supply | 16 units for 4.44 mA | 28.23 mV with 16 units, 30.20 mV with 15 | `header-count` holds 16 units within the 30 mV drop, and `header-count-fewer` shows 15 past it |
| VSD of the ncas feed over its Vdsat and the 50 mV margin at the 13 points | least 24.1 mV left, at the ss with res_bcs crossing at 95 C | 22.3 mV left there | `pmos-margin-<point>`, at least 0 mV left |

`tclsh tests/bias.test` and `tclsh tests/bias_writer.test` printed these figures on the cell of `cells/bias.spice`.

The leakage tables hold the off leakage per metre of width against L of the devices that can stay across the pin supply in sleep, at one corner, supply and temperature. `sizer/leakage.tcl` sweeps them into `build/leakage` with `benches/bias/leakage.sp` as the sleep study did in its section 1, and the sleep sum reads them in L, since the lv NMOS leaks most near L 0.5 um and least at 0.13 um. The deck holds one device off with the whole supply across it. An NMOS has its gate, source and bulk at 0 V and its drain at the supply, and a PMOS has its gate, source and n-well at the supply and its drain at 0 V. The drain current includes the junction and gate currents. All values are SI, so a leakage of 1 nA/um reads 1e-3 A/m. The tables agree with the sleep study's table 1 within 1.7 %.

| Procedure | Arguments | What it returns |
|---|---|---|
| `leakage::table` | ?corner supply temperature? | The table at a point, by default the ff, 1.26 V and 95 C of design review D5, read from `build/leakage` or swept there when it is missing or holds other lengths |
| `leakage::read` | path | One table file as a dict of corner, supply, temperature and devices, each device a dict of lengths and values |
| `leakage::at` | table device length | The leakage per metre of one device, interpolated in L. A length outside the table is refused |
| `leakage::sum` | devices point | The sleep current in A of the devices that `bias::sleeping` lists, at a point's mos, supply and temp |

The core's gm R moves with the corner by about the same in both, -9.4 % to +8.8 % from tt 27 C in the simulation at the locked points, and the tool reads 1.6 to 4.0 % lower than the simulation everywhere. The simulated core also runs 3.5 to 7.2 % more current than the tool's, whose PMOS mirror is an ideal 1 to 1 copy. The cause was not isolated.

## Limits and open points

- The calibration, its DAC and the replica gain loop are not built. Until they are, the reference is the core's, which the tool puts at 0.91 to 1.12 times what the loop sets at the locked points, and the wake bench prints no replica gain, so wake_gain_error stays on `signoff/pending`.
- The core's gm R follows the supply through M2's drain. At ss_wcs -25 C it reads 7.3 % higher at 1.26 V than at 1.14 V in the tool and 7.6 % in the simulation. A calibration at each wake would trim at the supply of that moment, so a later supply step would move the gain.
- ncas rests on the high state's tap of the replica, while the make-up sinks conduct in the low state, whose tap sits a little differently.
- The bench's loads are a tail_switch of m 32 and an ideal capacitor for the cascode gates, not the sections themselves.
- Electromigration is not checked by sign-off. The header's tracks, the vdd and supply risers and buses are sized for 2 mA/um, and the other lines carry at most a few hundred microamperes on 0.36 um of metal.
