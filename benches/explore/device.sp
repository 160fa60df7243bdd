Unit device probe

.param temp = 27
.param length = 0.5u
.param finger = 5u
.param fingers = 2
.param vds = 0.35
.param vsb = 0.15
.param target = 12
.csparam width = {finger*fingers}
.csparam vsb = {vsb}
.csparam target = {target}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt

* bias nodes
vs s 0 {vsb}
vd d 0 dc {vsb+vds} ac 0
vg g 0 dc 0.5 ac 1
xm d g s 0 sg13_lv_nmos w={finger*fingers} l={length} ng={fingers}

.control
set num_threads=1

* find VGS at the gm/ID target
save v(g) vd#branch @n.xm.nsg13_lv_nmos[gm]
dc vg 0.2 1.0 0.005
let gmid = -@n.xm.nsg13_lv_nmos[gm]/vd#branch
meas dc vg_target find v(g) when gmid=$&target
let vgs = vg_target-vsb
print vgs

* read the device at that VGS
alter vg dc = $&vg_target
save all
op
let ids = @n.xm.nsg13_lv_nmos[ids]
let gm = @n.xm.nsg13_lv_nmos[gm]
let gds = @n.xm.nsg13_lv_nmos[gds]
let cgg_op = @n.xm.nsg13_lv_nmos[cgg]
let gm_id = gm/ids
let id_w = ids/width
let gds_id = gds/ids
let gm_gds = gm/gds
let cgg_op_w = cgg_op/width*1e9
let cgd_op_w = abs(@n.xm.nsg13_lv_nmos[cgd])/width*1e9
let overlap_w = (@n.xm.nsg13_lv_nmos[cgdol]+@n.xm.nsg13_lv_nmos[cgsol])/width*1e9
let vdsat = @n.xm.nsg13_lv_nmos[vdss]
print gm_id id_w gds_id gm_gds vdsat cgg_op_w cgd_op_w overlap_w
set transconductance = $&gm

* measure the total capacitances at 10 MHz
ac lin 1 10meg 10meg
let cgg_w = -imag(vg#branch)/(2*pi*10e6)/width*1e9
let ft_ghz = $transconductance/(2*pi*cgg_w*width*1e-9)*1e-9
print cgg_w ft_ghz
alter vg ac = 0
alter vd ac = 1
ac lin 1 10meg 10meg
let cgd_w = imag(vg#branch)/(2*pi*10e6)/width*1e9
let cdd_w = -imag(vd#branch)/(2*pi*10e6)/width*1e9
print cgd_w cdd_w

* find where ID falls 5 % below the saturation line through VDS 0.6 V
* The line carries the output conductance, which alone moves ID by
* several percent over 0.1 V at these lengths.
let vd_stop = vsb+0.6
save vd#branch
dc vd 0 $&vd_stop 0.002
let current = -vd#branch
let last = length(current)-1
let slope = (current[last]-current[last-10])/(v(d)[last]-v(d)[last-10])
let line = current[last]-slope*(v(d)[last]-v(d))
let ratio = current/line
meas dc knee_v find v(d) when ratio=0.95
let knee = knee_v-vsb
print knee
.endc
.end
