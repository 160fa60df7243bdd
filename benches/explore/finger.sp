Finger width probe

.param temp = 27
.param finger = 5u
.param fingers = 16
.csparam width = {finger*fingers}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt

* nmos, L 0.5 um, VDS 0.3 V, VGS 0.45 and 0.5 V
vdn dn 0 0.3
vg45 g45 0 0.45
vg50 g50 0 0.5
xn45 dn g45 0 0 sg13_lv_nmos w={finger*fingers} l=0.5u ng={fingers}
xn50 dn g50 0 0 sg13_lv_nmos w={finger*fingers} l=0.5u ng={fingers}

* pmos, L 1 and 2 um, VSG 0.5 V, VSD 0.3 V
vdd vdd 0 1.2
vdp dp 0 0.9
vgp gp 0 0.7
xp1 dp gp vdd vdd sg13_lv_pmos w={finger*fingers} l=1u ng={fingers}
xp2 dp gp vdd vdd sg13_lv_pmos w={finger*fingers} l=2u ng={fingers}

.control
set num_threads=1
op

* print current densities, A/m being uA/um
let scale = 1/width
let idw_n45 = @n.xn45.nsg13_lv_nmos[ids]*scale
let idw_n50 = @n.xn50.nsg13_lv_nmos[ids]*scale
let idw_p1 = abs(@n.xp1.nsg13_lv_pmos[ids])*scale
let idw_p2 = abs(@n.xp2.nsg13_lv_pmos[ids])*scale
print idw_n45 idw_n50 idw_p1 idw_p2
.endc
.end
