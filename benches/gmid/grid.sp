gm/ID speed grid

.param temp = 27
.param length = 0.5u
.param vsb = 0.1
.param finger = 5u
.param fingers = 2
.param vgs_start = 0
.param vgs_stop = 1.2
.param vgs_step = 0.025
.param vds_start = 0
.param vds_stop = 1.2
.param vds_step = 0.05
.csparam vgs_start = {vgs_start}
.csparam vgs_stop = {vgs_stop}
.csparam vgs_step = {vgs_step}
.csparam vds_start = {vds_start}
.csparam vds_stop = {vds_stop}
.csparam vds_step = {vds_step}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

* settle the currents as tightly as the table sweep does
.options reltol=1e-5

.lib cornerMOSlv.lib mos_tt

* gate and drain of every cell
vg g 0 0
vd d 0 0

* one cell at one length and VSB
.subckt cell d g length=0.5u vsb=0
vbn bn 0 {-vsb}
xn d g 0 bn sg13_lv_nmos w={finger*fingers} l={length} ng={fingers}
.ends

* begin cell
xcell_0 d g cell length={length} vsb={vsb}
* end cell

.save v(d)
* begin cell
+ @n.xcell_0.xn.nsg13_lv_nmos[ids] @n.xcell_0.xn.nsg13_lv_nmos[gm] @n.xcell_0.xn.nsg13_lv_nmos[gds]
+ @n.xcell_0.xn.nsg13_lv_nmos[gmb] @n.xcell_0.xn.nsg13_lv_nmos[cgg] @n.xcell_0.xn.nsg13_lv_nmos[cgd]
+ @n.xcell_0.xn.nsg13_lv_nmos[cdd]
* end cell

.control
set wr_vecnames
set wr_singlescale

* sweep VGS and VDS of every cell at once
dc vg $&vgs_start $&vgs_stop $&vgs_step vd $&vds_start $&vds_stop $&vds_step

* begin cell
wrdata grid_cell_0 v(d)
+ @n.xcell_0.xn.nsg13_lv_nmos[ids] @n.xcell_0.xn.nsg13_lv_nmos[gm] @n.xcell_0.xn.nsg13_lv_nmos[gds]
+ @n.xcell_0.xn.nsg13_lv_nmos[gmb] @n.xcell_0.xn.nsg13_lv_nmos[cgg] @n.xcell_0.xn.nsg13_lv_nmos[cgd]
+ @n.xcell_0.xn.nsg13_lv_nmos[cdd]
* end cell
.endc
.end
