rppd resistance at a corner
* One rppd of bar 0 between a probe source and ground, read at a small DC
* bias, to set a design's resistance so that it has a given value at a
* corner and temperature.

.param temp = 27
.param width = 1u
.param length = 2u
.csparam probe = 0.1

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerRES.lib res_typ

vprobe a 0 0.1
xr a 0 0 rppd w={width} l={length} b=0

.control
op
let resistance = probe/(-i(vprobe))
print resistance
.endc
.end
