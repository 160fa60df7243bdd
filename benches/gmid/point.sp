gm/ID point check

.param temp = 27
.param length = 0.5u
.param finger = 5u
.param fingers = 2
.param vgs = 0.5
.param vds = 0.5
.param vsb = 0.1
.param low_frequency = 1e3
.param high_frequency = 1e8
.csparam frequency = 1e6
.csparam low_frequency = {low_frequency}
.csparam high_frequency = {high_frequency}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

* pass T in kelvin and k to the noise factor
.csparam kelvin_temp = {temp + 273.15}
.csparam boltzmann = 1.380649e-23

.options reltol=1e-5

.lib cornerMOSlv.lib mos_tt

* nmos biased from ground
vg g 0 dc {vgs} ac 0
vd d 0 dc {vds} ac 0
vb b 0 dc {-vsb} ac 0
vnm d dn 0
xn dn g 0 b sg13_lv_nmos w={finger*fingers} l={length} ng={fingers}

* pmos at the same magnitudes
eg gp 0 g 0 -1
ed dp 0 d 0 -1
eb bp 0 b 0 -1
vpm dp dpm 0
xp dpm gp 0 bp sg13_lv_pmos w={finger*fingers} l={length} ng={fingers}

* drain noise currents as voltages
* Each drain is held by a source, so its noise current flows only through
* its own ammeter, and the noiseless transresistance of 1 ohm gives it as
* a voltage for the noise run.
hnm nn 0 vnm 1
hpm np 0 vpm 1

.control
let omega = 2*pi*frequency

* drain currents
op
let nmos_id = abs(i(vd))
let pmos_id = abs(i(ed))
print nmos_id pmos_id

* saturation voltage and white drain noise of the model
let nmos_vdsat = abs(@n.xn.nsg13_lv_nmos[vdss])
let pmos_vdsat = abs(@n.xp.nsg13_lv_pmos[vdss])
let nmos_sid = @n.xn.nsg13_lv_nmos[sid]
let pmos_sid = @n.xp.nsg13_lv_pmos[sid]
let nmos_sfl = @n.xn.nsg13_lv_nmos[sfl]
let pmos_sfl = @n.xp.nsg13_lv_pmos[sfl]
print nmos_vdsat pmos_vdsat nmos_sid pmos_sid nmos_sfl pmos_sfl

* drive the gate
alter vg ac = 1
ac lin 1 $&frequency $&frequency
let nmos_gm = abs(real(i(vd)))
let pmos_gm = abs(real(i(ed)))
let nmos_cgg = abs(imag(i(vg)))/omega
let pmos_cgg = abs(imag(i(eg)))/omega
print nmos_gm pmos_gm nmos_cgg pmos_cgg

* thermal noise factor from sid and the AC gm
let nmos_gamma = op1.nmos_sid/(4*boltzmann*kelvin_temp*nmos_gm)
let pmos_gamma = op1.pmos_sid/(4*boltzmann*kelvin_temp*pmos_gm)
print nmos_gamma pmos_gamma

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

* drain noise at the low and high frequency
* A noise run leaves the integrated noise as the current plot, so step
* back to its spectrum.
alter vb ac = 0
alter vg ac = 1
noise v(nn) vg lin 2 $&low_frequency $&high_frequency
setplot previous
let nmos_noise_low = onoise_spectrum[0]^2
let nmos_noise_high = onoise_spectrum[1]^2
print nmos_noise_low nmos_noise_high
noise v(np) vg lin 2 $&low_frequency $&high_frequency
setplot previous
let pmos_noise_low = onoise_spectrum[0]^2
let pmos_noise_high = onoise_spectrum[1]^2
print pmos_noise_low pmos_noise_high
.endc
.end
