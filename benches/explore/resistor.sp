Resistor segment probe

.param temp = 27
.param width = 1u
.param length = 2u
.param bias = 0.1
.csparam width = {width}
.csparam length = {length}
.csparam bias = {bias}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerRES.lib res_typ

* segment
va a 0 {bias}
vm a am 0
xr am 0 0 rppd w={width} l={length} b=0

.control
set num_threads=1
op

* compare the segment with sheet times squares plus two heads
let resistance = bias/i(vm)
let squares = length/(width+12n)
let sheet_part = 260*squares
let head_part = 2*35e-6/width
let hand = sheet_part+head_part
let hand_error_pct = 100*(resistance-hand)/hand
print resistance squares hand hand_error_pct
.endc
.end
