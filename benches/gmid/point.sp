gm/ID point check
* The sweep's two devices at one bias point, read without their operating
* point figures. ID is the drain terminal current of an operating point, and
* the conductances and capacitances come from AC runs at 1 MHz that drive the
* gate, the drain and the bulk in turn.

.param temp = 27
.param length = 0.5u
.param finger = 5u
.param fingers = 2
.param vgs = 0.5
.param vds = 0.5
.param vsb = 0.1
.csparam frequency = 1e6

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.options reltol=1e-5

.lib cornerMOSlv.lib mos_tt

* nmos biased from ground
vg g 0 dc {vgs} ac 0
vd d 0 dc {vds} ac 0
vb b 0 dc {-vsb} ac 0
xn d g 0 b sg13_lv_nmos w={finger*fingers} l={length} ng={fingers}

* pmos at the same magnitudes
eg gp 0 g 0 -1
ed dp 0 d 0 -1
eb bp 0 b 0 -1
xp dp gp 0 bp sg13_lv_pmos w={finger*fingers} l={length} ng={fingers}

.control
let omega = 2*pi*frequency

* drain currents
op
let nmos_id = abs(i(vd))
let pmos_id = abs(i(ed))
print nmos_id pmos_id

* drive the gate
alter vg ac = 1
ac lin 1 $&frequency $&frequency
let nmos_gm = abs(real(i(vd)))
let pmos_gm = abs(real(i(ed)))
let nmos_cgg = abs(imag(i(vg)))/omega
let pmos_cgg = abs(imag(i(eg)))/omega
print nmos_gm pmos_gm nmos_cgg pmos_cgg

* drive the drain
alter vg ac = 0
alter vd ac = 1
ac lin 1 $&frequency $&frequency
let nmos_gds = abs(real(i(vd)))
let pmos_gds = abs(real(i(ed)))
let nmos_cdd = abs(imag(i(vd)))/omega
let pmos_cdd = abs(imag(i(ed)))/omega
let nmos_cgd = abs(imag(i(vg)))/omega
let pmos_cgd = abs(imag(i(eg)))/omega
print nmos_gds pmos_gds nmos_cdd pmos_cdd nmos_cgd pmos_cgd

* drive the bulk
alter vd ac = 0
alter vb ac = 1
ac lin 1 $&frequency $&frequency
let nmos_gmb = abs(real(i(vd)))
let pmos_gmb = abs(real(i(ed)))
print nmos_gmb pmos_gmb
.endc
.end
