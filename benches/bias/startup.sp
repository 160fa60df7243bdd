Bias start-up from a supply ramp

* cascode gate capacitance and count
* The load is that of benches/bias/wake.sp, where it is worked out.
.param cascode_gate = 37.0f
.param cascode_gates = 14

* integrate with gear at a tight tolerance
* The reasons are those of benches/bias/wake.sp, where the trapezoidal rule
* rings from sample to sample on vcm1 by about 1 mV.
.options method=gear reltol=1e-4

* tie every node to ground through 1 Tohm
* The rppd bodies of the extracted cell float, and so does nearly every
* node in sleep, so the first operating point stepped gmin for minutes.
* The wake time at tt -25 C read 0.4362 us with and without the ties.
.options rshunt=1e12

* supply ramp, sleep low
vsupply vdd 0 pwl(0 0 10u {vdd})
vsleep sleep 0 0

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
xsinks supply nbias vdd 0 0 tail_switch m=32

.control
* run the start-up
* The step is at most 100 ns, which cuts the points of a run tenfold
* against 10 ns, and settle.tcl still reads the settling time to about
* 0.1 us between samples. The run lasts 60 us because the input pins settle
* last, through rhigh and ccouple, and reach their band near 40 us at
* ss_wcs -25 C.
tran 100n 60u

* keep the waveforms
* Keep the vdd column, since settle.tcl finds the start of the ramp in it.
set wr_vecnames
set wr_singlescale
wrdata startup.data v(vdd) v(nbias) v(ncas) v(vcm1) v(vcm2) v(inp) v(inn) v(supply)

* print the levels and the current at the end
let nbias_final = v(nbias)[length(v(nbias)) - 1]
let ncas_final = v(ncas)[length(v(ncas)) - 1]
let vcm1_final = v(vcm1)[length(v(vcm1)) - 1]
let supply_final = v(supply)[length(v(supply)) - 1]
let idd_ua = -1e6 * i(vsupply)[length(i(vsupply)) - 1]
print nbias_final ncas_final vcm1_final supply_final idd_ua
.endc
.end
