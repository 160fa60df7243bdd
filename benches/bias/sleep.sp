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
xsinks supply nbias vdd 0 0 tail_switch m=32

.control
op

* print the sleep current and the internal supply
let isleep_ua = -1e6 * i(vsupply)
let supply_sleep_mv = 1e3 * v(supply)
print isleep_ua supply_sleep_mv
.endc
.end
