unit_pair bias

.param temp = 27
.param supply = 1.2
.param current = 61u
.csparam current = {current}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt
.include unit_pair.spice

* bias
vdd vdd 0 {supply}
ia vdd a {current}
ib vdd b {1.01*current}
xdut a a 0 b b 0 0 unit_pair

.control
op

* print ID/gm
let overdrive = (v(b)-v(a))/0.01
print overdrive

* keep device a's gate voltage from a tenth to ten times its current
let start = 0.1*current
let stop = 10*current
let step = 0.1*current
dc ia $&start $&stop $&step
set wr_vecnames
wrdata bias.data v(a)
.endc
.end
