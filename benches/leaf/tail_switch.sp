tail_switch mirror

.param temp = 27
.param supply = 1.2
.param reference = 132u
.param finger_width = 5u
.param length = 1u
.param fingers = 4
.csparam supply = {supply}
.csparam reference = {reference}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt
.include tail_switch.spice

* reference diode
vdd vdd 0 {supply}
iref vdd bias {reference}
xref bias bias 0 0 sg13_lv_nmos w={2*fingers*finger_width} l={length} ng={2*fingers}

* sink with its drain at the diode's voltage
edrain drive 0 bias 0 1
vsense drive d 0
xdut d bias en enb 0 tail_switch

* switch gates
ven en 0 {supply}
venb enb 0 0

.control
op

* print the on current
let on_current = i(vsense)
print on_current

* print the off current
alter ven dc = 0
alter venb dc = $&supply
op
let off_current = i(vsense)
print off_current

* keep the on current over the reference
alter ven dc = $&supply
alter venb dc = 0
let start = 0.1*reference
let stop = 2*reference
let step = 0.05*reference
dc iref $&start $&stop $&step
set wr_vecnames
wrdata mirror.data i(vsense)
.endc
.end
