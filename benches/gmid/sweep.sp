gm/ID sweep

.param temp = 27
.param length = 0.5u
.param vsb = 0.1
.param finger = 5u
.param fingers = 2
.param dl_nmos = 2e-9
.param dl_pmos = 2e-9
.param vgs_start = 0
.param vgs_stop = 1.2
.param vgs_step = 0.025
.param vds_start = 0.05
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

* pass T in kelvin and k to the noise factor
.csparam kelvin_temp = {temp + 273.15}
.csparam boltzmann = 1.380649e-23

* tighten the solution so that the saved currents settle to 1e-5
.options reltol=1e-5

.lib cornerMOSlv.lib mos_tt

* gate and drain of every cell
* The pmos nodes gp and dp carry the same voltages with the sign turned.
vg g 0 0
vd d 0 0
eg gp 0 g 0 -1
ed dp 0 d 0 -1

* one cell at one length and VSB
.subckt cell d g dp gp length=0.5u vsb=0
vbn bn 0 {-vsb}
xn d g 0 bn sg13_lv_nmos w={finger*fingers} l={length} ng={fingers}
xnl d g 0 bn sg13_lv_nmos w={finger*fingers} l={length + dl_nmos} ng={fingers}
vbp bp 0 {vsb}
xp dp gp 0 bp sg13_lv_pmos w={finger*fingers} l={length} ng={fingers}
xpl dp gp 0 bp sg13_lv_pmos w={finger*fingers} l={length + dl_pmos} ng={fingers}
.ends

* begin cell
xcell_0 d g dp gp cell length={length} vsb={vsb}
* end cell

.csparam width = {finger*fingers}

.save v(d)
* begin cell
+ @n.xcell_0.xn.nsg13_lv_nmos[ids] @n.xcell_0.xn.nsg13_lv_nmos[gm] @n.xcell_0.xn.nsg13_lv_nmos[gds]
+ @n.xcell_0.xn.nsg13_lv_nmos[gmb] @n.xcell_0.xn.nsg13_lv_nmos[cgg] @n.xcell_0.xn.nsg13_lv_nmos[cgd]
+ @n.xcell_0.xn.nsg13_lv_nmos[cdd] @n.xcell_0.xn.nsg13_lv_nmos[cgsol] @n.xcell_0.xn.nsg13_lv_nmos[cgdol]
+ @n.xcell_0.xn.nsg13_lv_nmos[cjd] @n.xcell_0.xn.nsg13_lv_nmos[vdss] @n.xcell_0.xn.nsg13_lv_nmos[sid]
+ @n.xcell_0.xn.nsg13_lv_nmos[sfl] @n.xcell_0.xnl.nsg13_lv_nmos[ids]
+ @n.xcell_0.xp.nsg13_lv_pmos[ids] @n.xcell_0.xp.nsg13_lv_pmos[gm] @n.xcell_0.xp.nsg13_lv_pmos[gds]
+ @n.xcell_0.xp.nsg13_lv_pmos[gmb] @n.xcell_0.xp.nsg13_lv_pmos[cgg] @n.xcell_0.xp.nsg13_lv_pmos[cgd]
+ @n.xcell_0.xp.nsg13_lv_pmos[cdd] @n.xcell_0.xp.nsg13_lv_pmos[cgsol] @n.xcell_0.xp.nsg13_lv_pmos[cgdol]
+ @n.xcell_0.xp.nsg13_lv_pmos[cjd] @n.xcell_0.xp.nsg13_lv_pmos[vdss] @n.xcell_0.xp.nsg13_lv_pmos[sid]
+ @n.xcell_0.xp.nsg13_lv_pmos[sfl] @n.xcell_0.xpl.nsg13_lv_pmos[ids]
* end cell

.control
set wr_vecnames
set wr_singlescale

* sweep VGS and VDS of every cell at once
dc vg $&vgs_start $&vgs_stop $&vgs_step vd $&vds_start $&vds_stop $&vds_step

* begin cell
* table quantities of the nmos
* The capacitances add the overlap and the drain junction to the
* intrinsic figures, which leave them out.
let nmos_id = abs(@n.xcell_0.xn.nsg13_lv_nmos[ids])
let nmos_gm = abs(@n.xcell_0.xn.nsg13_lv_nmos[gm])
let nmos_gm_id = nmos_gm/nmos_id
let nmos_id_w = nmos_id/width
let nmos_gds_id = abs(@n.xcell_0.xn.nsg13_lv_nmos[gds])/nmos_id
let nmos_gmb_gm = abs(@n.xcell_0.xn.nsg13_lv_nmos[gmb])/nmos_gm
let nmos_cgg_w = (@n.xcell_0.xn.nsg13_lv_nmos[cgg]+@n.xcell_0.xn.nsg13_lv_nmos[cgsol]+@n.xcell_0.xn.nsg13_lv_nmos[cgdol])/width
let nmos_cgd_w = (@n.xcell_0.xn.nsg13_lv_nmos[cgd]+@n.xcell_0.xn.nsg13_lv_nmos[cgdol])/width
let nmos_cdd_w = (@n.xcell_0.xn.nsg13_lv_nmos[cdd]+@n.xcell_0.xn.nsg13_lv_nmos[cgdol]+@n.xcell_0.xn.nsg13_lv_nmos[cjd])/width

* saturation, noise and length figures of the nmos
* PSP gives sid, the white drain noise, and sfl, the flicker noise at
* 1 Hz, both in A^2/Hz. dl_id compares the longer copy's ID.
let nmos_vdsat = abs(@n.xcell_0.xn.nsg13_lv_nmos[vdss])
let nmos_gamma = @n.xcell_0.xn.nsg13_lv_nmos[sid]/(4*boltzmann*kelvin_temp*nmos_gm)
let nmos_flicker_hz = @n.xcell_0.xn.nsg13_lv_nmos[sfl]/@n.xcell_0.xn.nsg13_lv_nmos[sid]
let nmos_dl_id = abs(@n.xcell_0.xnl.nsg13_lv_nmos[ids])/nmos_id - 1

* table quantities of the pmos
let pmos_id = abs(@n.xcell_0.xp.nsg13_lv_pmos[ids])
let pmos_gm = abs(@n.xcell_0.xp.nsg13_lv_pmos[gm])
let pmos_gm_id = pmos_gm/pmos_id
let pmos_id_w = pmos_id/width
let pmos_gds_id = abs(@n.xcell_0.xp.nsg13_lv_pmos[gds])/pmos_id
let pmos_gmb_gm = abs(@n.xcell_0.xp.nsg13_lv_pmos[gmb])/pmos_gm
let pmos_cgg_w = (@n.xcell_0.xp.nsg13_lv_pmos[cgg]+@n.xcell_0.xp.nsg13_lv_pmos[cgsol]+@n.xcell_0.xp.nsg13_lv_pmos[cgdol])/width
let pmos_cgd_w = (@n.xcell_0.xp.nsg13_lv_pmos[cgd]+@n.xcell_0.xp.nsg13_lv_pmos[cgdol])/width
let pmos_cdd_w = (@n.xcell_0.xp.nsg13_lv_pmos[cdd]+@n.xcell_0.xp.nsg13_lv_pmos[cgdol]+@n.xcell_0.xp.nsg13_lv_pmos[cjd])/width

* saturation, noise and length figures of the pmos
let pmos_vdsat = abs(@n.xcell_0.xp.nsg13_lv_pmos[vdss])
let pmos_gamma = @n.xcell_0.xp.nsg13_lv_pmos[sid]/(4*boltzmann*kelvin_temp*pmos_gm)
let pmos_flicker_hz = @n.xcell_0.xp.nsg13_lv_pmos[sfl]/@n.xcell_0.xp.nsg13_lv_pmos[sid]
let pmos_dl_id = abs(@n.xcell_0.xpl.nsg13_lv_pmos[ids])/pmos_id - 1

* write the cell's quantities
wrdata sweep_cell_0 v(d)
+ nmos_gm_id nmos_id_w nmos_gds_id nmos_gmb_gm nmos_cgg_w nmos_cgd_w nmos_cdd_w
+ nmos_vdsat nmos_gamma nmos_flicker_hz nmos_dl_id
+ pmos_gm_id pmos_id_w pmos_gds_id pmos_gmb_gm pmos_cgg_w pmos_cgd_w pmos_cdd_w
+ pmos_vdsat pmos_gamma pmos_flicker_hz pmos_dl_id
* end cell
.endc
.end
