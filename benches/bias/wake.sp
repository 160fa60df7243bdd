Bias wake from sleep

* cascode gate capacitance and count
* The make-up sinks' cascodes load ncas with gates of the unit_pair device,
* 10 um in two fingers at L 0.5 um. A gate is the device's cgg with
* both overlaps, as benches/gmid/sweep.sp adds them, read from an operating
* point at tt 27 C with the gate at ncas (0.78 V), the source at the vcm2
* replica's tap (0.36 V) and the drain at a section output (0.91 V).
.param cascode_gate = 37.0f
.param cascode_gates = 14

* integrate with gear at a tight tolerance
* The trapezoidal rule rings from sample to sample on vcm1 by about 1 mV a
* microsecond after the fall of sleep, and the bands would read that as a
* line still moving. The default reltol of 1e-3 would allow 0.35 mV on
* nbias, a third of its band.
.options method=gear reltol=1e-4

* tie every node to ground through 1 Tohm
* The rppd bodies of the extracted cell float, and so does nearly every
* node in sleep, so the first operating point stepped gmin for minutes.
* The wake time at tt -25 C read 0.4362 us with and without the ties.
.options rshunt=1e12

* supply and sleep
vsupply vdd 0 {vdd}
vsleep sleep 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

* driver, through its coupling capacitors
vdriverp driverp 0 0
vdrivern drivern 0 0
rdriverp driverp sourcep {rsource}
rdrivern drivern sourcen {rsource}
ccouplep sourcep inp {ccouple}
ccouplen sourcen inn {ccouple}

* bias cell
xbias vdd 0 sleep supply nbias ncas pcore vcm1 vcm2 inp inn bias

* cascode gates on ncas
cncas ncas 0 {cascode_gates * cascode_gate}

* sinks on at code 15
* One tail_switch of m 32 stands for the 32 sinks, since it read the same
* figures as 32 separate instances did, to the wake time's 0.1 us and the
* sleep current's 4 digits.
xsinks supply nbias vdd 0 0 tail_switch m=32

.control
* run the wake
* The step is at most 100 ns, which cuts the points of a run tenfold
* against 10 ns, and settle.tcl still reads the settling time to about
* 0.1 us between samples.
tran 100n 40u

* keep the waveforms
* Keep the sleep column, since settle.tcl finds the fall of sleep in it.
set wr_vecnames
set wr_singlescale
wrdata wake.data v(sleep) v(nbias) v(ncas) v(vcm1) v(vcm2) v(inp) v(inn) v(supply)

* print the levels and the current at the end
let nbias_final = v(nbias)[length(v(nbias)) - 1]
let ncas_final = v(ncas)[length(v(ncas)) - 1]
let vcm1_final = v(vcm1)[length(v(vcm1)) - 1]
let supply_final = v(supply)[length(v(supply)) - 1]
let idd_ua = -1e6 * i(vsupply)[length(i(vsupply)) - 1]
print nbias_final ncas_final vcm1_final supply_final idd_ua
.endc
.end
