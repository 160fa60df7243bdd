Bias sleep current

* supply and sleep
* The deck leaves out the driver, the coupling capacitors and the ncas load
* of benches/bias/wake.sp, since they carry no current at an operating point.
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
