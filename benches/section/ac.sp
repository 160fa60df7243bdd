Section AC gain

.param temp = 27
.param supply = 1.17
.param reference = 58.5u
.param input_level = 0.9
.param follow_input = 0
.param cascode = 0.7
.param solve_cascode = 1
.param state = 1
.param load_capacitance = 0
.param load_section = 0
.param load_state = 1
.param load_output = 150f
.param bleed_reference = 0
.param bleed_length = 1u
.param cascode_w = 10u
.param cascode_l = 0.5u
.param cascode_ng = 2
.csparam state = {state}
.csparam follow_input = {follow_input}
.csparam solve_cascode = {solve_cascode}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* the sections, which include tail_switch.spice
.include section.spice

* supplies, one for the section under test
vdd vdd 0 {supply}
vbias bsup 0 {supply}

* sink reference, a tail_switch diode with its switch on
iref bsup nbias {reference}
xref nbias nbias bsup 0 0 tail_switch

* cascode line, a cascode replica at the reference current with its source
* at the state's tail VDS, or a set voltage
icas bsup crep {reference}
xcrep crep crep csrc 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng={cascode_ng}
vcsrc csrc 0 0.3
bcas ncas 0 v = {solve_cascode}*v(crep) + {(1-solve_cascode)*cascode}

* bleed reference, a bleed finger as a diode
* Without a bleed reference the tie resistor holds pbias at the supply, and
* with one it is too large to matter.
ibleed pbias 0 {bleed_reference}
xbref pbias pbias bsup bsup sg13_lv_pmos w=10u l={bleed_length} ng=1
rtie pbias bsup {bleed_reference > 0 ? 1e12 : 1}

* state lines
vgh gh 0 {state*supply}
vgl gl 0 {(1-state)*supply}

* differential input of 1 V
vinp inp 0 dc {input_level} ac 0.5
vinn inn 0 dc {input_level} ac 0.5 180

* section under test
xdut inp inn outp outn vdd 0 nbias ncas pbias gh gl section

* capacitive load
cloadp outp 0 {load_capacitance}
cloadn outn 0 {load_capacitance}

* section load in its own state, its outputs at load_output each
.if (load_section == 1)
vddl vddl 0 {supply}
vlgh lgh 0 {load_state*supply}
vlgl lgl 0 {(1-load_state)*supply}
xload outp outn loutp loutn vddl 0 nbias ncas pbias lgh lgl section
cloutp loutp 0 {load_output}
cloutn loutn 0 {load_output}
.endif

.control
* solve the cascode line and the input level
let pass = 0
while pass < 6
  op
  let vtail = state*v(xdut.taphigh) + (1-state)*v(xdut.taplow)
  alter vcsrc dc = $&vtail
  if follow_input > 0.5
    let level = (v(outp)+v(outn))/2
    alter vinp dc = $&level
    alter vinn dc = $&level
  end
  let pass = pass + 1
end
op

* print the operating point
let output_level = (v(outp)+v(outn))/2
let input_level = (v(inp)+v(inn))/2
let cascode = v(ncas)
let tail_vds = state*v(xdut.taphigh) + (1-state)*v(xdut.taplow)
let tail_vdsat = state*@n.xdut.xtailhigh1.xsink.nsg13_lv_nmos[vdss] + (1-state)*@n.xdut.xtaillow1.xsink.nsg13_lv_nmos[vdss]
let sink_margin = tail_vds - tail_vdsat - 0.05
let pair_current = state*@n.xdut.xhighp1.nsg13_lv_nmos[ids] + (1-state)*@n.xdut.xlowp1.nsg13_lv_nmos[ids]
let supply_current = -i(vdd)
print output_level input_level cascode tail_vds tail_vdsat sink_margin pair_current supply_current

* gain, roll-off and the 3 dB point below 10 GHz
ac dec 100 100k 10G
let gain = db(v(outp)-v(outn))
meas ac gain_1mhz find gain at=1e6
meas ac gain_70mhz find gain at=70e6
let gain_1mhz_db = gain_1mhz
let gain_70mhz_db = gain_70mhz
let rolloff_db = gain_1mhz - gain_70mhz
let corner_db = gain_1mhz - 3
let corner = 0
meas ac corner when gain = $&corner_db fall=1
let f3db_hz = corner
print gain_1mhz_db gain_70mhz_db rolloff_db f3db_hz

* keep the gain curve
set wr_vecnames
wrdata gain.data gain
.endc
.end
