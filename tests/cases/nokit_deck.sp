deck that names a kit this machine does not have
.lib cornerMOSlv.lib mos_tt
.include /opt/pdk/nokit/libs.tech/ngspice/models/cornerMOSlv.lib
vdd vdd 0 1.2
.control
op
print v(vdd)
.endc
.end
