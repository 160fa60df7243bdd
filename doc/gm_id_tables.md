# gm/ID tables

The sizer reads its MOS figures from gm/ID tables that it sweeps itself in ngspice. A table holds one device, sg13_lv_nmos or sg13_lv_pmos, at one process corner and one temperature, over a grid of L, VSB, VDS and VGS. Besides the small-signal figures it holds the saturation voltage, the drain noise and the change of ID with the kit's length mismatch step, which the MOS form of the stage equations needs. The device is the leaf cells' own, two fingers of 5 um, because ID/W changes with the finger width. `sizer/gmid.tcl` sweeps, writes, loads and looks up the tables, and `benches/gmid/sweep.sp` is the deck.

## Sweeping the tables

You sweep the full set from the top of the work tree.

```
make tables
bin/veestepsizer tables -workers 4
```

Each run is one corner and temperature in its own folder under `build/gmid/runs`, 9 runs in all, and ngspice runs with one thread. A run holds one cell for each length and VSB of the grid, 45 cells. A cell holds one sg13_lv_nmos and one sg13_lv_pmos, each on its own bulk source, and a copy of each device one length step longer on the same sources. The PMOS sees the same voltage magnitudes through inverting sources. One `dc` run sweeps VGS and VDS for every cell at once, and each cell writes its table quantities to its own file with one `wrdata`. The command prints a line for each finished run and then the tables it wrote, 18 of them in `build/gmid`.

| Option | Default | Meaning |
|---|---|---|
| `-workers` | 2 | ngspice runs at a time |
| `-corners` | `tt ss ff` | MOS corners, as the sections `mos_tt` and so on of the kit's cornerMOSlv.lib |
| `-temperatures` | `-25 27 95` | Temperatures in C |
| `-lengths` | `0.13 0.25 0.5 1 2` | Gate lengths in um |
| `-vgs` | `0 1.2 0.025` | Start, stop and step of VGS in V |
| `-vds` | `0.05 1.2 0.05` | Start, stop and step of VDS in V |
| `-vsb` | `0 0.8 0.1` | Start, stop and step of VSB in V |
| `-out` | `build/gmid` | Folder of the tables and of their runs |

All voltages are magnitudes, so a PMOS table reads like an NMOS one. The sweep stops when the unit pair and the tail sink leaf cells give different finger widths, when the kit's mismatch file lacks a length step, or when a run fails. A run fails when ngspice reports an error, when a cell's file is missing, garbled or short of a row of the VGS and VDS grid, or when a point has no drain current, a figure that is not a finite number, or a gamma or flicker corner that is not positive.

### How a run is built

`sizer/gmid.tcl` writes each run's deck from `benches/gmid/sweep.sp`. It sets the deck's `.param` lines and writes each block from a line `* begin cell` to the next `* end cell` once for every cell, with `cell_0` renamed and `{length}` and `{vsb}` set to the cell's values. Run by hand, the deck sweeps its one cell at its own `length` and `vsb`. The deck saves only the operating point figures that the tables need.

A run writes one `wrdata` for each cell, not one for the whole run. In a probe of a tt 27 C deck with every cell, one `wrdata` of all 990 columns took 4.3 s of the run, and one for each cell took 1.8 s in all.

Reading a run's data in Tcl took 3.3 to 3.9 s in probes of the tt 27 C run, so the sweep reads each finished run while the next one runs. The sweep of one run per corner, temperature and length that this one replaced took 111 s on four workers (`bin/veestepsizer tables -workers 4` on this machine, an 8-core host that other jobs shared). The times of this sweep are under "Timing the sweep and the sizing" below.

The tables of that earlier sweep and of this one were compared row by row over all 18 tables. Cgg, Cgd, Cdd and Vdsat agree at every point. The other figures differ only at VGS of 0.225 V and below, where ID is below 0.2 nA and the solver settles the currents less tightly than larger ones. There gm/ID, ID/W, gds/ID, gmb/gm, gamma and the flicker corner differ by at most 4.4e-5 relative, and dl_id by at most 2.8e-5 absolute, up to 6 % of its small value there. Elsewhere dl_id differs by 1e-8 at most, its last printed digit. A rerun of the three worst points with vntol 1e-9 and abstol 1e-16 gave this sweep's figures to every printed digit, so the one-run sweep is the closer of the two.

## What a table holds

A table file starts with comment lines that name the command that wrote it and the length step behind `dl_id`, then the device, corner, temperature, finger width and finger count, then one row for each grid point. Rows run with VGS fastest and L slowest. All figures are in SI units.

| Column | Unit | Figure |
|---|---|---|
| `l` | m | Gate length |
| `vsb`, `vds`, `vgs` | V | Bias magnitudes |
| `gm_id` | 1/V | gm / ID |
| `id_w` | A/m | ID / W, so 1 A/m is 1 uA/um |
| `gds_id` | 1/V | gds / ID |
| `gmb_gm` | 1 | gmb / gm |
| `cgg_w` | F/m | Gate capacitance over W, overlap included |
| `cgd_w` | F/m | Gate to drain capacitance over W, overlap included |
| `cdd_w` | F/m | Drain capacitance over W, overlap and drain junction included |
| `vdsat` | V | Saturation voltage, the magnitude of the PSP operating point figure vdss |
| `gamma` | 1 | Thermal channel noise factor sid / (4 k T gm), from PSP's white drain noise sid in A^2/Hz and the run's temperature in kelvin |
| `flicker_hz` | Hz | Flicker corner sfl / sid, from PSP's flicker drain noise at 1 Hz, so the drain noise at f is sid (1 + flicker_hz / f) |
| `dl_id` | 1 | ID(L + dl) / ID(L) - 1 at the same bias, from the longer copy, with dl the kit's sg13g2_lv_nmos_dl_mm or sg13g2_lv_pmos_dl_mm |

The PSP operating point figures cgg, cgd and cdd leave out the overlap and junction capacitance, so the deck adds cgsol, cgdol and cjd to them. ID is the channel current that the model reports, ids, and W is the device's total width of 10 um.

The length step dl is 2 nm for both devices in the kit's `sg13g2_moslv_mismatch.lib`, read with `characterise::kit_value`. The kit's mismatch models draw it once per instance as the sigma of the drawn length, so `dl_id` is the one-sigma length part of an instance's ID mismatch. It changes sign with L. Near gm/ID 12 at VDS 0.35 V and VSB 0.15 V the full tt 27 C table gives +2.57 % at L 0.13 um, +0.57 % at 0.25 um, -0.06 % at 0.5 um, -0.10 % at 1 um and -0.07 % at 2 um. These match the length part of table 4 in `doc/leaf_exploration.md`, which came from Monte Carlo samples. The figures come from one lookup at each length in the tables of the run above, made while the column was added, and that lookup is not part of the tests.

Away from saturation, gamma no longer means what the noise equations expect. In triode gm falls while sid stays near 4 k T gds, so gamma grows past 20, mostly at VDS 0.05 V. Near VGS 0 the tabled gm/ID passes q/kT, which no channel current can, and gamma falls below 0.5, down to 0.003 in the pmos tables at -25 C. Use neither figure there.

## Looking up a figure

`gmid::table device corner temperature` loads a table from `build/gmid`, and `gmid::lookup table quantity point` reads one figure at a point given as a dict of `l` in m and `vgs`, `vds` and `vsb` in V.

```
set table [gmid::table sg13_lv_nmos tt 27]
gmid::lookup $table gm_id {l 1.3e-7 vgs 0.45 vds 0.5 vsb 0.1}
```

Between grid points the lookup interpolates linearly in VSB and VDS, and in VGS for every figure except ID/W, the four noise, saturation and length figures included. It takes ln(ID/W) along VGS as a cubic whose slope at each grid point is the tabled gm/ID, since d(ln ID)/dVGS is gm/ID. In a probe against `benches/gmid/point.sp` at the nmos check point's VGS of 0.4375 V, a straight line in ln ID read ID 0.8 % low where gm/ID is 20, and the cubic read it within 0.01 %.

A point outside the grid fails with a message that names the axis and the bound it crossed. A length must be one of the grid's lengths. In the same probe, an interpolation in 1/L between the fixture's lengths read the nmos ID 10 % low at 0.18 um and 8 % low at 0.35 um, and Cgg 9 to 11 % high for both devices, because the threshold moves with L. The probe was run once while the lookup was written and is not part of the tests.

## Checking the tables

`tests/gmid.test` holds one lookup for each device, off the grid in VGS, VDS and VSB, against `benches/gmid/point.sp`. That deck holds the sweep's two devices at one bias point. It reads ID as the drain terminal current of an operating point and the conductances and capacitances from AC runs at 1 MHz that drive the gate, the drain and the bulk in turn, without the model's operating point figures. Vdsat, sid and sfl have no terminal run, so the deck reads them from the operating point. Its gamma is that sid over 4 k T times the AC run's gm, and its flicker corner is sfl / sid. Every figure must be within 1 %, except gamma within 2 % and the flicker corner within 5 %. These are the errors of the lookup that `tclsh tests/gmid.test` printed.

| Device | Point | ID | gm | gds | gmb | Cgg | Cgd | Cdd | Vdsat | gamma | flicker corner |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | L 0.13 um, VGS 0.4375 V, VDS 0.475 V, VSB 0.15 V | -0.07 % | -0.02 % | -0.28 % | +0.21 % | +0.08 % | 0.00 % | -0.28 % | +0.18 % | -0.06 % | +2.91 % |
| sg13_lv_pmos | L 0.5 um, VGS 0.5625 V, VDS 0.525 V, VSB 0.05 V | -0.04 % | +0.24 % | +0.38 % | +0.36 % | -0.10 % | +0.04 % | +0.03 % | +0.07 % | 0.00 % | +0.39 % |

The flicker corner grows with the drain current, so a straight line along VGS reads it high between grid points. At the nmos point, halfway between two VGS steps where gm/ID is 20, that costs 2.9 %. A noise figure from the lookup carries that error only where flicker noise dominates.

The same deck runs an ngspice `noise` analysis of each device's drain current at 1 kHz and 100 MHz. A zero-volt source in each drain feeds a current-controlled voltage source of 1 ohm, and the noise run reads that source's output. The tests `noise-nmos` and `noise-pmos` hold the result within 1 % of sid (1 + sfl / sid / f) with sid and sfl from the same run's operating point, which confirms that sfl is the flicker noise at 1 Hz. At 1 kHz, where flicker noise is about 1800 times sid for the nmos, both devices agree to better than 0.001 %. At 100 MHz the nmos drain noise is 0.54 % above the formula and the pmos 0.02 %. The nmos excess is the thermal noise of the model's gate resistance, 4 k T rg gm^2, which the formula leaves out. A `show` of the L 0.13 um nmos's operating point, run once by hand, gives rg as 10 ohm, which puts that term at 0.55 % of sid.

The tests read the committed tables in `tests/fixtures/gmid`, tt at 27 C over a small grid, and they sweep that grid again to show that the command still writes the same tables. The fixture's own header names the command that made it.

## Timing the sweep and the sizing

`make bench` runs `bin/veestepsizer bench -workers 4`, and `WORKERS` sets the worker count as it does for `make tables`. The bench prints each figure as it goes and writes them all to `sizes/speed.tcl` for the sizing report. Every time is the wall time of a whole ngspice run or command, start-up included. The bench works in its own folders under `build/bench`.

| Step | What runs | Figures in `sizes/speed.tcl` |
|---|---|---|
| Grid | One ngspice run of `benches/gmid/grid.sp` on one worker | `grid_seconds`, `grid_points_per_second` |
| Tables on one worker | `bin/veestepsizer tables -workers 1` into an empty `build/bench/speed_tables_one` | `tables_one_worker_seconds`, `tables_one_worker_points_per_second` |
| Tables on the default workers | `bin/veestepsizer tables` with the bench's worker count into an empty `build/bench/speed_tables_default` | `tables_workers`, `tables_default_seconds`, `tables_default_points_per_second` |
| Sizing | `taskset -c 0,1 bin/veestepsizer size specs/ifvga.tcl` in a fresh copy of the work tree, `build/bench/speed_tree`, whose gmid folder is empty | `size_cores`, `size_seconds` |
| CI | `taskset -c 0,1 env HOME=../home CI=true bash .ci/run` in a clean clone of the committed tree, `build/bench/speed_ci/main`, beside an empty home and a link to the shared folder whose lock signoff compares | `ci_cores`, `ci_seconds` |

The grid is sg13_lv_nmos at tt and 27 C at the lengths of the tables, VSB from 0 to 0.6 V by 0.1 V, VGS from 0 to 1.2 V by 0.025 V and VDS from 0 to 1.2 V by 0.05 V. A cell holds one device of the leaf cells' finger width on its own bulk source, one cell for each length and VSB. `sizer/speed.tcl` writes the deck's cell block once for each cell, as the sweep does, and each cell writes ID, gm, gds, gmb, Cgg, Cgd and Cdd to its own file `grid_<cell>` with one `wrdata`. Run by hand, the deck sweeps its one cell at its own `length` and `vsb`. Its target is 2.4 s.

A point is one device at one bias point. The grid has 35 devices at 1225 bias points, 42875 points. The full sweep has 9 runs of 45 cells, each cell with four devices, at 1176 bias points, 1905120 points.

The sizing runs in a copy of the work tree so that its cold start leaves the tables in `build/gmid`, the sizes and the report of the work tree alone. The speed file also holds the CPU model from `/proc/cpuinfo` and each exact command. A step that fails stops the bench with a nonzero exit, and so does a missing `size` command. The writer refuses a missing figure and a time that is not a positive number, so `sizes/speed.tcl` then keeps the figures of the last full bench.

The figures of the last bench are in the "Speed" section of `doc/sizing_report.md`, which reads them from `sizes/speed.tcl`. The grid's time follows the load of the host.
