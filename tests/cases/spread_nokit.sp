Offset deck with a model section the kit lacks
* Takes the offset bench's parameters and loads the section dio_nokit,
* which no kit file on this machine holds, so ngspice fails.

.param temp = 27
.param supply = 1.17
.param reference = 58.5u
.param cascode = 0.7
.param bleed_reference = 0
.param bleed_length = 1u
.param input_level = 0.73
.param load = 150f
.param sections = 1
.temp {temp}

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_nokit

vdd vdd 0 {supply}
rdd vdd 0 1k

.control
op
let section_1 = 1e-3
let output = 1e-3
print section_1 output
.endc
.end
