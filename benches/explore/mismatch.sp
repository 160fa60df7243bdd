Device mismatch probe

.param temp = 27
.param length = 0.5u
.param finger = 5u
.param fingers = 2
.param vgs = 0.42
.param vds = 0.35
.param vsb = 0.15
.csparam length = {length}
.csparam width = {finger*fingers}
.option seed=1

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt_mismatch

* bias nodes
vs s 0 {vsb}
vd d 0 {vsb+vds}
vg g 0 {vsb+vgs}

* nominal device and its neighbours one kit sigma longer and wider
vm d dm 0
xm dm g s 0 sg13_lv_nmos w={finger*fingers} l={length} ng={fingers} mm_ok=0
vml d dml 0
xml dml g s 0 sg13_lv_nmos w={finger*fingers} l={length+2n} ng={fingers} mm_ok=0
vmw d dmw 0
xmw dmw g s 0 sg13_lv_nmos w={finger*fingers+4n} l={length} ng={fingers} mm_ok=0

* mismatch samples, 8 x 8 x 8
.subckt sample d g s
vm d dm 0
xm dm g s 0 sg13_lv_nmos w={finger*fingers} l={length} ng={fingers}
.ends
.subckt eight d g s
x0 d g s sample
x1 d g s sample
x2 d g s sample
x3 d g s sample
x4 d g s sample
x5 d g s sample
x6 d g s sample
x7 d g s sample
.ends
.subckt sixtyfour d g s
x0 d g s eight
x1 d g s eight
x2 d g s eight
x3 d g s eight
x4 d g s eight
x5 d g s eight
x6 d g s eight
x7 d g s eight
.ends
x0 d g s sixtyfour
x1 d g s sixtyfour
x2 d g s sixtyfour
x3 d g s sixtyfour
x4 d g s sixtyfour
x5 d g s sixtyfour
x6 d g s sixtyfour
x7 d g s sixtyfour

.control
set num_threads=1
op

* read the nominal device
let ids = i(vm)
let gm_id = @n.xm.nsg13_lv_nmos[gm]/ids
let id_w = ids/width
print gm_id id_w

* collect the samples
let current = vector(512)
let outer = 0
repeat 8
  let middle = 0
  repeat 8
    let inner = 0
    repeat 8
      let k = 64*outer+8*middle+inner
      let current[k] = v.x{$&outer}.x{$&middle}.x{$&inner}.vm#branch
      let inner = inner+1
    end
    let middle = middle+1
  end
  let outer = outer+1
end
let average = mean(current)
let sigma_id_pct = 100*sqrt(mean((current-average)^2))/average

* predict it from the kit's sigmas
* delvto 3.9 mV um and factuo 0.5 % um scale with area, while the
* 2 nm length and 4 nm width sigmas are drawn once per instance.
let area = width*length*1e12
let part_vto = gm_id*0.0039/sqrt(area)
let part_uo = 0.005/sqrt(area)
let part_l = (i(vml)-ids)/ids
let part_w = (i(vmw)-ids)/ids
let kit_id_pct = 100*sqrt(part_vto^2+part_uo^2+part_l^2+part_w^2)
let length_part_pct = 100*abs(part_l)
print sigma_id_pct kit_id_pct length_part_pct

* refer the pair's current mismatch to its gates
let sigma_vgs_mv = sqrt(2)*10*sigma_id_pct/gm_id
let kit_vgs_mv = sqrt(2)*10*kit_id_pct/gm_id
print sigma_vgs_mv kit_vgs_mv
.endc
.end
