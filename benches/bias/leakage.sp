Off leakage of one device

.param temp = 95
.param supply = 1.26
.param pmos = 0
.param width = 5u
.param length = 0.13u
.csparam width = {width}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff

* rails
* The source, gate and bulk sit at one rail and the drain at the other.
vsource rail 0 {pmos * supply}
vdrain drain 0 {(1 - pmos) * supply}

* device
xdevice drain rail rail rail sg13_lv_nmos w={width} l={length} ng=1

.control
op

* print the leakage per metre of width
let leakage_per_m = abs(i(vdrain)) / width
print leakage_per_m
.endc

.end
