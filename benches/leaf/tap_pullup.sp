tap_pullup on and off

.param temp = 27
.param supply = 1.17
.param drain = 1.0
.param width = 1u
.param length = 0.13u
.param fingers = 1
.csparam supply = {supply}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt
.include tap_pullup.spice

* supply and state line
vdd vdd 0 {supply}
vg g 0 0

* cell and bare device, each with its drain on a source
vd d 0 {drain}
xdut d g vdd 0 tap_pullup
vschematic dschematic 0 {drain}
xschematic dschematic g vdd vdd sg13_lv_pmos w={width} l={length} ng={fingers}

.control
op

* print the on currents
let on_current = i(vd)
let schematic_current = i(vschematic)
print on_current
print schematic_current

* print the off current
alter vg dc = $&supply
op
let off_current = i(vd)
print off_current

* keep the off current over the tap voltage
dc vd 0 $&supply 0.01
set wr_vecnames
wrdata leak.data i(vd)
.endc
.end
