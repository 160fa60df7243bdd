rhigh resistance

.param temp = 27
.param width = 0.5u
.param length = 154.315u
.param probe = 0.1
.csparam probe = {probe}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerRES.lib res_typ

* probe
vprobe a 0 {probe}
xdut a 0 0 rhigh w={width} l={length} b=0

.control
op

* print the resistance
let resistance = $&probe/(-i(vprobe))
print resistance
.endc
.end
