Header unit at its drop

.param temp = 95
.param supply = 1.14
.param header_drop = 0.03
.csparam supply = {supply}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOShv.lib mos_ss
.include bias_header.spice

* supplies
vdd vdd 0 {supply}
vdrain drain 0 {supply - header_drop}
vgate gate 0 0

* unit
xheader drain gate vdd 0 bias_header

.control
op

* print the unit's current
let unit_current = i(vdrain)
print unit_current
.endc

.end
