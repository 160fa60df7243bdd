Section input noise

.param temp = 27
.param supply = 1.17
.param reference = 58.5u
.param cascode = 0.7
.param bleed_reference = 0
.param bleed_length = 1u
.param input_level = 0.73
.param rsource = 50
.param source_noise = 0
.csparam temp = {temp}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include section.spice
.include dut.spice

* supply and high state
vdd vdd 0 {supply}
vgh gh 0 {supply}
vgl gl 0 0

* sink bias from a tail_switch diode with its switch on
iref vdd nbias {reference}
xreference nbias nbias vdd 0 0 tail_switch

* cascode and bleed bias
* Without a bleed reference the tie resistor holds pbias at vdd, and with
* one it is too large to matter.
vcas ncas 0 {cascode}
xbleed pbias pbias vdd vdd sg13_lv_pmos w=10u l={bleed_length} ng=1
ibleed pbias 0 {bleed_reference}
rtie pbias vdd {bleed_reference > 0 ? 1e12 : 1}

* differential source around the input level
* The source resistors are noiseless unless source_noise is 1, so the
* input-referred noise is the section's own at this source impedance.
vcommon common 0 {input_level}
vdrive drive 0 dc 0 ac 1
edrivep sourcep common drive 0 0.5
edriven sourcen common drive 0 -0.5
rsourcep sourcep inp {rsource} noisy={source_noise}
rsourcen sourcen inn {rsource} noisy={source_noise}

.control
op

* sweep with 70 MHz as point 30
noise v(outp,outn) vdrive lin 61 40meg 100meg
setplot noise1
let noise_frequency = frequency[30]
let input_noise_70mhz = inoise_spectrum[30]
let output_noise_70mhz = onoise_spectrum[30]
let gain_70mhz = output_noise_70mhz/input_noise_70mhz
print noise_frequency input_noise_70mhz output_noise_70mhz gain_70mhz

* refer the input noise to a resistance at the run's temperature
let noise_resistance = input_noise_70mhz^2/(4*1.380649e-23*(temp+273.15))
print noise_resistance

* keep the spectrum
set wr_vecnames
set wr_singlescale
wrdata noise.data inoise_spectrum onoise_spectrum
.endc
.end
