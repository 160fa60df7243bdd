Section chain offset

.param temp = 27
.param supply = 1.17
.param reference = 58.5u
.param cascode = 0.7
.param bleed_reference = 0
.param bleed_length = 1u
.param input_level = 0.73
.param load = 150f
.param sections = 3
.csparam sections = {sections}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

* take the mismatch sections
* The kit draws every device's mismatch once while the deck is parsed, so
* one run is one sample, and the runner writes its seed under the title.
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include section.spice
.include chain.spice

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

* inputs tied at the input level
vinp inp 0 {input_level}
vinn inn 0 {input_level}

* output load
cloadp outp 0 {load}
cloadn outn 0 {load}

.control
op

* print each section's differential output
let index = 1
repeat $&sections
  if index < sections
    let section_{$&index} = v(s{$&index}p) - v(s{$&index}n)
  else
    let section_{$&index} = v(outp) - v(outn)
  end
  print section_{$&index}
  let index = index + 1
end

* print the chain's output
let output = v(outp) - v(outn)
print output
.endc
.end
