Bias sleep current
* The bias cell in sleep with the 32 sinks that are on at code 15, as in
* benches/bias/wake.sp, run to an operating point. The header is off, and
* the current from the pin supply vdd is the leakage of the header and of
* every device tied straight to vdd. The sleep source's own current is not
* counted. The ncas load and the coupling capacitors carry no current at an
* operating point, so the deck leaves them and the driver out.

* supply and sleep
vsupply vdd 0 {vdd}
vsleep sleep 0 {vdd}

* bias cell
xbias vdd 0 sleep supply nbias ncas pcore vcm1 vcm2 inp inn bias

* sinks on at code 15
xsink1 supply nbias vdd 0 0 tail_switch
xsink2 supply nbias vdd 0 0 tail_switch
xsink3 supply nbias vdd 0 0 tail_switch
xsink4 supply nbias vdd 0 0 tail_switch
xsink5 supply nbias vdd 0 0 tail_switch
xsink6 supply nbias vdd 0 0 tail_switch
xsink7 supply nbias vdd 0 0 tail_switch
xsink8 supply nbias vdd 0 0 tail_switch
xsink9 supply nbias vdd 0 0 tail_switch
xsink10 supply nbias vdd 0 0 tail_switch
xsink11 supply nbias vdd 0 0 tail_switch
xsink12 supply nbias vdd 0 0 tail_switch
xsink13 supply nbias vdd 0 0 tail_switch
xsink14 supply nbias vdd 0 0 tail_switch
xsink15 supply nbias vdd 0 0 tail_switch
xsink16 supply nbias vdd 0 0 tail_switch
xsink17 supply nbias vdd 0 0 tail_switch
xsink18 supply nbias vdd 0 0 tail_switch
xsink19 supply nbias vdd 0 0 tail_switch
xsink20 supply nbias vdd 0 0 tail_switch
xsink21 supply nbias vdd 0 0 tail_switch
xsink22 supply nbias vdd 0 0 tail_switch
xsink23 supply nbias vdd 0 0 tail_switch
xsink24 supply nbias vdd 0 0 tail_switch
xsink25 supply nbias vdd 0 0 tail_switch
xsink26 supply nbias vdd 0 0 tail_switch
xsink27 supply nbias vdd 0 0 tail_switch
xsink28 supply nbias vdd 0 0 tail_switch
xsink29 supply nbias vdd 0 0 tail_switch
xsink30 supply nbias vdd 0 0 tail_switch
xsink31 supply nbias vdd 0 0 tail_switch
xsink32 supply nbias vdd 0 0 tail_switch

.control
op

* print the sleep current and the internal supply
let isleep_ua = -1e6 * i(vsupply)
let supply_sleep_mv = 1e3 * v(supply)
print isleep_ua supply_sleep_mv
.endc
.end
