Bias core awake
* The bias cell alone, awake, with its sleep pin at 0 V and its pin supply
* at the point's. Its outputs are open, so the core, the mirror, the sink
* reference, the level replicas and the cascode line carry their own
* currents only. M1 is the first device of xcore1 and M2 is the second
* device of xcore1 with both devices of xcore2, over the xcoreres network
* from degeneration to vss.

.param temp = 27
.param supply = 1.2

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include bias.spice

* supplies
vdd vdd 0 {supply}
vsleep sleep 0 0

* cell under test
xbias vdd 0 sleep supply nbias ncas pcore vcm1 vcm2 inp inn bias

.control
op

* print M1's current and gm
let core_current = @n.xbias.xcore1.xa.nsg13_lv_nmos[ids]
let core_gm = @n.xbias.xcore1.xa.nsg13_lv_nmos[gm]
print core_current
print core_gm

* print the core resistor's voltage and current
* M2's three devices feed the resistor network and nothing else does.
let resistor_voltage = v(xbias.degeneration)
let resistor_current = @n.xbias.xcore1.xb.nsg13_lv_nmos[ids] + @n.xbias.xcore2.xa.nsg13_lv_nmos[ids] + @n.xbias.xcore2.xb.nsg13_lv_nmos[ids]
print resistor_voltage
print resistor_current

* print M2's drain
let second_drain = v(xbias.second)
print second_drain
.endc

.end
