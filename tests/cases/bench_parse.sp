Section netlist parse
* One section of section.spice on ideal bias lines in its high state, with
* both inputs at one level, run to an operating point. The test sets the
* section cell of xdut.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include section.spice

* supply, state and bias lines
vdd vdd 0 1.17
vgh gh 0 1.17
vgl gl 0 0
iref vdd nbias 58.5u
xref nbias nbias vdd 0 0 tail_switch
vcas ncas 0 0.8
vpb pbias 0 1.17

* inputs tied
vin in 0 0.95
xdut in in outp outn vdd 0 nbias ncas pbias gh gl section

.control
op
let output_level = (v(outp)+v(outn))/2
let supply_current = -i(vdd)
print output_level supply_current
.endc
.end
