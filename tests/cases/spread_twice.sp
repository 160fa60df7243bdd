Offset deck that repeats its output for some seeds
* Takes the offset bench's parameters and draws one number from the seed.
* A run whose draw is above zero prints its output twice.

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
.param draw = agauss(0, 1, 1)

vdd vdd 0 {supply}
rdd vdd 0 1k
vdraw drawn 0 {draw}
rdraw drawn 0 1k

.control
op
let draw_value = v(drawn)
let section_1 = 1e-3
let output = 1e-3
print draw_value section_1 output
if draw_value > 0
  print output
end
.endc
.end
