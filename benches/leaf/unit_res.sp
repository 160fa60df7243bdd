unit_res resistance

.param temp = 27
.param probe = 0.1
.csparam probe = {probe}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerRES.lib res_typ
.include unit_res.spice

* probe
vprobe a 0 {probe}
xdut a 0 0 unit_res

.control
op

* print the resistance
let resistance = $&probe/(-i(vprobe))
print resistance

* keep the resistance over the bias
dc vprobe 0.01 0.2 0.01
let curve = v(a)/(-i(vprobe))
set wr_vecnames
wrdata resistance.data curve
.endc
.end
