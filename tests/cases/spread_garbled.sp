Offset deck that garbles its output
* Takes the offset bench's parameters and prints a figure that is no number.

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

vdd vdd 0 {supply}
rdd vdd 0 1k

.control
op
let section_1 = 1e-3
print section_1
echo "output = 1.0e-0x3"
.endc
.end
