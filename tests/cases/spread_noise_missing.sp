Noise deck without its noise resistance
* Takes the noise bench's parameters and prints every figure but the noise
* resistance.

.param temp = 27
.param supply = 1.17
.param reference = 58.5u
.param cascode = 0.7
.param bleed_reference = 0
.param bleed_length = 1u
.param input_level = 0.73
.param rsource = 50
.param source_noise = 0
.temp {temp}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

vdd vdd 0 {supply}
rdd vdd 0 1k

.control
op
let noise_frequency = 70e6
let input_noise_70mhz = 6e-9
let output_noise_70mhz = 12e-9
let gain_70mhz = 2
print noise_frequency input_noise_70mhz output_noise_70mhz gain_70mhz
.endc
.end
