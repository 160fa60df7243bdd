gm/ID sweep
* One sg13_lv_nmos and one sg13_lv_pmos of the leaf cells' finger width,
* swept over VGS and VDS at each VSB of the grid. The PMOS sees the same
* magnitudes through inverting sources, so one sweep serves both. A second
* copy of each device, longer by the kit's length mismatch step, shares the
* sources. Each VSB step writes the table quantities to sweep_<step> for
* sizer/gmid.tcl.

.param temp = 27
.param length = 0.5u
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
.param vsb_start = 0
.param vsb_stop = 0.6
.param vsb_step = 0.1
.csparam vgs_start = {vgs_start}
.csparam vgs_stop = {vgs_stop}
.csparam vgs_step = {vgs_step}
.csparam vds_start = {vds_start}
.csparam vds_stop = {vds_stop}
.csparam vds_step = {vds_step}
.csparam vsb_start = {vsb_start}
.csparam vsb_stop = {vsb_stop}
.csparam vsb_step = {vsb_step}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

* pass T in kelvin and k to the noise factor
.csparam kelvin_temp = {temp + 273.15}
.csparam boltzmann = 1.380649e-23

* tighten the solution so that the saved currents settle to 1e-5
.options reltol=1e-5

.lib cornerMOSlv.lib mos_tt

* nmos biased from ground, and its copy one length step longer
vg g 0 0
vd d 0 0
vb b 0 0
xn d g 0 b sg13_lv_nmos w={finger*fingers} l={length} ng={fingers}
xnl d g 0 b sg13_lv_nmos w={finger*fingers} l={length + dl_nmos} ng={fingers}

* pmos at the same magnitudes, and its longer copy
eg gp 0 g 0 -1
ed dp 0 d 0 -1
eb bp 0 b 0 -1
xp dp gp 0 bp sg13_lv_pmos w={finger*fingers} l={length} ng={fingers}
xpl dp gp 0 bp sg13_lv_pmos w={finger*fingers} l={length + dl_pmos} ng={fingers}

.csparam width = {finger*fingers}

.save v(g) v(d) v(b)
+ @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds]
+ @n.xn.nsg13_lv_nmos[gmb] @n.xn.nsg13_lv_nmos[cgg] @n.xn.nsg13_lv_nmos[cgd]
+ @n.xn.nsg13_lv_nmos[cdd] @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol]
+ @n.xn.nsg13_lv_nmos[cjd] @n.xn.nsg13_lv_nmos[vdss] @n.xn.nsg13_lv_nmos[sid]
+ @n.xn.nsg13_lv_nmos[sfl] @n.xnl.nsg13_lv_nmos[ids]
+ @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds]
+ @n.xp.nsg13_lv_pmos[gmb] @n.xp.nsg13_lv_pmos[cgg] @n.xp.nsg13_lv_pmos[cgd]
+ @n.xp.nsg13_lv_pmos[cdd] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol]
+ @n.xp.nsg13_lv_pmos[cjd] @n.xp.nsg13_lv_pmos[vdss] @n.xp.nsg13_lv_pmos[sid]
+ @n.xp.nsg13_lv_pmos[sfl] @n.xpl.nsg13_lv_pmos[ids]

.control
set wr_vecnames
set wr_singlescale

* sweep VGS and VDS at each VSB
let vsb = vsb_start
let step = 0
while vsb < vsb_stop + vsb_step/2
  let bulk = -vsb
  alter vb $&bulk
  dc vg $&vgs_start $&vgs_stop $&vgs_step vd $&vds_start $&vds_stop $&vds_step

  * table quantities of the nmos
  * The capacitances add the overlap and the drain junction to the
  * intrinsic figures, which leave them out.
  let nmos_id = abs(@n.xn.nsg13_lv_nmos[ids])
  let nmos_gm = abs(@n.xn.nsg13_lv_nmos[gm])
  let nmos_gm_id = nmos_gm/nmos_id
  let nmos_id_w = nmos_id/width
  let nmos_gds_id = abs(@n.xn.nsg13_lv_nmos[gds])/nmos_id
  let nmos_gmb_gm = abs(@n.xn.nsg13_lv_nmos[gmb])/nmos_gm
  let nmos_cgg_w = (@n.xn.nsg13_lv_nmos[cgg]+@n.xn.nsg13_lv_nmos[cgsol]+@n.xn.nsg13_lv_nmos[cgdol])/width
  let nmos_cgd_w = (@n.xn.nsg13_lv_nmos[cgd]+@n.xn.nsg13_lv_nmos[cgdol])/width
  let nmos_cdd_w = (@n.xn.nsg13_lv_nmos[cdd]+@n.xn.nsg13_lv_nmos[cgdol]+@n.xn.nsg13_lv_nmos[cjd])/width

  * saturation, noise and length figures of the nmos
  * PSP gives sid, the white drain noise, and sfl, the flicker noise at
  * 1 Hz, both in A^2/Hz. dl_id compares the longer copy's ID.
  let nmos_vdsat = abs(@n.xn.nsg13_lv_nmos[vdss])
  let nmos_gamma = @n.xn.nsg13_lv_nmos[sid]/(4*boltzmann*kelvin_temp*nmos_gm)
  let nmos_flicker_hz = @n.xn.nsg13_lv_nmos[sfl]/@n.xn.nsg13_lv_nmos[sid]
  let nmos_dl_id = abs(@n.xnl.nsg13_lv_nmos[ids])/nmos_id - 1

  * table quantities of the pmos
  let pmos_id = abs(@n.xp.nsg13_lv_pmos[ids])
  let pmos_gm = abs(@n.xp.nsg13_lv_pmos[gm])
  let pmos_gm_id = pmos_gm/pmos_id
  let pmos_id_w = pmos_id/width
  let pmos_gds_id = abs(@n.xp.nsg13_lv_pmos[gds])/pmos_id
  let pmos_gmb_gm = abs(@n.xp.nsg13_lv_pmos[gmb])/pmos_gm
  let pmos_cgg_w = (@n.xp.nsg13_lv_pmos[cgg]+@n.xp.nsg13_lv_pmos[cgsol]+@n.xp.nsg13_lv_pmos[cgdol])/width
  let pmos_cgd_w = (@n.xp.nsg13_lv_pmos[cgd]+@n.xp.nsg13_lv_pmos[cgdol])/width
  let pmos_cdd_w = (@n.xp.nsg13_lv_pmos[cdd]+@n.xp.nsg13_lv_pmos[cgdol]+@n.xp.nsg13_lv_pmos[cjd])/width

  * saturation, noise and length figures of the pmos
  let pmos_vdsat = abs(@n.xp.nsg13_lv_pmos[vdss])
  let pmos_gamma = @n.xp.nsg13_lv_pmos[sid]/(4*boltzmann*kelvin_temp*pmos_gm)
  let pmos_flicker_hz = @n.xp.nsg13_lv_pmos[sfl]/@n.xp.nsg13_lv_pmos[sid]
  let pmos_dl_id = abs(@n.xpl.nsg13_lv_pmos[ids])/pmos_id - 1

  wrdata sweep_$&step v(d) v(b)
  + nmos_gm_id nmos_id_w nmos_gds_id nmos_gmb_gm nmos_cgg_w nmos_cgd_w nmos_cdd_w
  + nmos_vdsat nmos_gamma nmos_flicker_hz nmos_dl_id
  + pmos_gm_id pmos_id_w pmos_gds_id pmos_gmb_gm pmos_cgg_w pmos_cgd_w pmos_cdd_w
  + pmos_vdsat pmos_gamma pmos_flicker_hz pmos_dl_id
  let vsb = vsb + vsb_step
  let step = step + 1
end
print step
.endc
.end
