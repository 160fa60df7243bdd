Bias cell awake under the sections' budget
* The bias cell alone, awake, with its sleep pin at 0 V and its pin supply
* at the point's. A current source draws the sections' budget from the
* section supply, so the header carries that and the bias's own current.
* The ncas feed is xmirrorcascode1, one of the cascode branch's bias_pmos
* units, from the section supply to ncas.

.param temp = 95
.param supply = 1.14
.param load = 4e-3

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include bias.spice

* supplies
vdd vdd 0 {supply}
vsleep sleep 0 0

* sections' budget
isections supply 0 {load}

* cell under test
xbias vdd 0 sleep supply nbias ncas pcore vcm1 vcm2 inp inn bias

.control
op

* print the current from vdd and the header's drop
let supply_current = -i(vdd)
let header_drop = v(vdd) - v(supply)
print supply_current
print header_drop

* print the ncas feed's VSD and Vdsat
let feed_vsd = v(supply) - v(ncas)
let feed_vdsat = abs(@n.xbias.xmirrorcascode1.xpull.nsg13_lv_pmos[vdss])
print feed_vsd
print feed_vdsat
.endc

.end
