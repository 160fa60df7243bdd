rppd point
* One rppd at 0.1 V, for the resistance that the tool's rppd model predicts.

.param temp = 27
.param width = 1u
.param length = 2u

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerRES.lib res_typ

vprobe a 0 0.1
xres a 0 0 rppd w={width} l={length} b=0

.control
op
let resistance = -0.1/i(vprobe)
print resistance
.endc
.end
