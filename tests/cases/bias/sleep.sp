Bias cell in sleep
* The bias cell alone with its sleep pin at the pin supply. The header is
* off and the internal supply behind it is open, so the current from vdd is
* the leakage of the header and of the devices tied straight to vdd.

.param temp = 95
.param supply = 1.26

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include bias.spice

* supplies
vdd vdd 0 {supply}
vsleep sleep 0 {supply}

* cell under test
xbias vdd 0 sleep supply nbias ncas pcore vcm1 vcm2 inp inn bias

.control
op

* print the current from vdd and the internal supply
let sleep_current = -i(vdd)
let internal_supply = v(supply)
print sleep_current
print internal_supply
.endc

.end
