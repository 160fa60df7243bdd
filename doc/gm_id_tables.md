# gm/ID tables

The sizer reads its MOS figures from gm/ID tables that it sweeps itself in ngspice. A table holds one device, sg13_lv_nmos or sg13_lv_pmos, at one process corner and one temperature, over a grid of L, VSB, VDS and VGS. The device is the leaf cells' own, two fingers of 5 um, because ID/W changes with the finger width. `sizer/gmid.tcl` sweeps, writes, loads and looks up the tables, and `benches/gmid/sweep.sp` is the deck.

## Sweeping the tables

You sweep the full set from the top of the work tree.

```
make tables
bin/veestepsizer tables -workers 4
```

Each run is one corner, temperature and length in its own folder under `build/gmid/runs`, and ngspice runs with one thread. The command prints a line for each finished run and then the tables it wrote, 18 of them in `build/gmid`. One run sweeps both devices, since the PMOS sees the same voltage magnitudes through inverting sources. The full sweep of 45 runs took 43 s on 4 workers (`/usr/bin/time bin/veestepsizer tables -workers 4` on this machine).

| Option | Default | Meaning |
|---|---|---|
| `-workers` | 2 | ngspice runs at a time |
| `-corners` | `tt ss ff` | MOS corners, as the sections `mos_tt` and so on of the kit's cornerMOSlv.lib |
| `-temperatures` | `-25 27 95` | Temperatures in C |
| `-lengths` | `0.13 0.25 0.5 1 2` | Gate lengths in um |
| `-vgs` | `0 1.2 0.025` | Start, stop and step of VGS in V |
| `-vds` | `0.05 1.2 0.05` | Start, stop and step of VDS in V |
| `-vsb` | `0 0.6 0.1` | Start, stop and step of VSB in V |
| `-out` | `build/gmid` | Folder of the tables and of their runs |

All voltages are magnitudes, so a PMOS table reads like an NMOS one. The sweep stops when the unit pair and the tail sink leaf cells give different finger widths, or when a run fails. A run fails when ngspice reports an error, when it writes no data, or when a point has no drain current or a figure that is not a finite number.

## What a table holds

A table file starts with comment lines that name the command that wrote it, then the device, corner, temperature, finger width and finger count, then one row for each grid point. Rows run with VGS fastest and L slowest. All figures are in SI units.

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

The PSP operating point figures cgg, cgd and cdd leave out the overlap and junction capacitance, so the deck adds cgsol, cgdol and cjd to them. ID is the channel current that the model reports, ids, and W is the device's total width of 10 um.

## Looking up a figure

`gmid::table device corner temperature` loads a table from `build/gmid`, and `gmid::lookup table quantity point` reads one figure at a point given as a dict of `l` in m and `vgs`, `vds` and `vsb` in V.

```
set table [gmid::table sg13_lv_nmos tt 27]
gmid::lookup $table gm_id {l 1.3e-7 vgs 0.45 vds 0.5 vsb 0.1}
```

Between grid points the lookup interpolates linearly in VSB and VDS, and in VGS for every figure except ID/W. It takes ln(ID/W) along VGS as a cubic whose slope at each grid point is the tabled gm/ID, since d(ln ID)/dVGS is gm/ID. In a probe against `benches/gmid/point.sp` at the nmos check point's VGS of 0.4375 V, a straight line in ln ID read ID 0.8 % low where gm/ID is 20, and the cubic read it within 0.01 %.

A point outside the grid fails with a message that names the axis and the bound it crossed. A length must be one of the grid's lengths. In the same probe, an interpolation in 1/L between the fixture's lengths read the nmos ID 10 % low at 0.18 um and 8 % low at 0.35 um, and Cgg 9 to 11 % high for both devices, because the threshold moves with L. The probe was run once while the lookup was written and is not part of the tests.

## Checking the tables

`tests/gmid.test` holds one lookup for each device, off the grid in VGS, VDS and VSB, against `benches/gmid/point.sp`. That deck reads ID from an operating point and the conductances and capacitances from AC runs at 1 MHz, without the model's operating point figures. Both points are within 1 % in every figure. These are the errors of the lookup that `make test` printed.

| Device | Point | ID | gm | gds | gmb | Cgg | Cgd | Cdd |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | L 0.13 um, VGS 0.4375 V, VDS 0.475 V, VSB 0.15 V | -0.07 % | -0.02 % | -0.28 % | +0.21 % | +0.08 % | 0.00 % | -0.28 % |
| sg13_lv_pmos | L 0.5 um, VGS 0.5625 V, VDS 0.525 V, VSB 0.05 V | -0.04 % | +0.24 % | +0.38 % | +0.36 % | -0.10 % | +0.04 % | +0.03 % |

The tests read the committed tables in `tests/fixtures/gmid`, tt at 27 C over a small grid, and they sweep that grid again to show that the command still writes the same tables. The fixture's own header names the command that made it.
