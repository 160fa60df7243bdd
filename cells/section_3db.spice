* section_3db, written by sizer/schematic.tcl from specs/ifvga.tcl; do not edit
.include tail_switch.spice
.include tap_pullup.spice
.include unit_pair_130.spice
.include unit_res.spice

* section 3db from leaf cells
* length 0.13u, units 2, low_units 2, rc 4+3+1+1, re 19+9+3, re_low 7+7+3+2 unit_res groups
.subckt section_3db inp inn outp outn vdd vss nbias ncas pbias gh gl
* high sub-pair, 2 units a side
xhigh1 outp inp sourcehighp outn inn sourcehighn vss unit_pair_130
xhigh2 outp inp sourcehighp outn inn sourcehighn vss unit_pair_130
xdegenhighp_1_1 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_2 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_3 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_4 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_5 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_6 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_7 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_8 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_9 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_10 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_11 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_12 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_13 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_14 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_15 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_16 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_17 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_18 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_1_19 sourcehighp xdegenhighp_1 vss unit_res
xdegenhighp_2_1 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_2 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_3 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_4 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_5 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_6 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_7 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_8 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_9 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_3_1 xdegenhighp_2 taphigh vss unit_res
xdegenhighp_3_2 xdegenhighp_2 taphigh vss unit_res
xdegenhighp_3_3 xdegenhighp_2 taphigh vss unit_res
xdegenhighn_1_1 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_2 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_3 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_4 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_5 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_6 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_7 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_8 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_9 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_10 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_11 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_12 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_13 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_14 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_15 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_16 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_17 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_18 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_1_19 sourcehighn xdegenhighn_1 vss unit_res
xdegenhighn_2_1 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_2 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_3 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_4 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_5 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_6 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_7 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_8 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_9 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_3_1 xdegenhighn_2 taphigh vss unit_res
xdegenhighn_3_2 xdegenhighn_2 taphigh vss unit_res
xdegenhighn_3_3 xdegenhighn_2 taphigh vss unit_res
* high tail, 4 sink units
xtailhigh1 taphigh nbias gh gl vss tail_switch
xtailhigh2 taphigh nbias gh gl vss tail_switch
xtailhigh3 taphigh nbias gh gl vss tail_switch
xtailhigh4 taphigh nbias gh gl vss tail_switch
xpullhigh taphigh gh vdd vss tap_pullup

* low sub-pair, 2 units a side
xlow1 outp inp sourcelowp outn inn sourcelown vss unit_pair_130
xlow2 outp inp sourcelowp outn inn sourcelown vss unit_pair_130
xdegenlowp_1_1 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_2 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_3 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_4 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_5 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_6 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_7 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_2_1 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_2 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_3 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_4 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_5 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_6 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_7 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_3_1 xdegenlowp_2 xdegenlowp_3 vss unit_res
xdegenlowp_3_2 xdegenlowp_2 xdegenlowp_3 vss unit_res
xdegenlowp_3_3 xdegenlowp_2 xdegenlowp_3 vss unit_res
xdegenlowp_4_1 xdegenlowp_3 taplow vss unit_res
xdegenlowp_4_2 xdegenlowp_3 taplow vss unit_res
xdegenlown_1_1 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_2 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_3 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_4 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_5 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_6 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_7 sourcelown xdegenlown_1 vss unit_res
xdegenlown_2_1 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_2 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_3 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_4 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_5 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_6 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_7 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_3_1 xdegenlown_2 xdegenlown_3 vss unit_res
xdegenlown_3_2 xdegenlown_2 xdegenlown_3 vss unit_res
xdegenlown_3_3 xdegenlown_2 xdegenlown_3 vss unit_res
xdegenlown_4_1 xdegenlown_3 taplow vss unit_res
xdegenlown_4_2 xdegenlown_3 taplow vss unit_res
* low tail, 4 sink units
xtaillow1 taplow nbias gl gh vss tail_switch
xtaillow2 taplow nbias gl gh vss tail_switch
xtaillow3 taplow nbias gl gh vss tail_switch
xtaillow4 taplow nbias gl gh vss tail_switch
xpulllow taplow gl vdd vss tap_pullup

* loads
xloadp_1_1 vdd xloadp_1 vss unit_res
xloadp_1_2 vdd xloadp_1 vss unit_res
xloadp_1_3 vdd xloadp_1 vss unit_res
xloadp_1_4 vdd xloadp_1 vss unit_res
xloadp_2_1 xloadp_1 xloadp_2 vss unit_res
xloadp_2_2 xloadp_1 xloadp_2 vss unit_res
xloadp_2_3 xloadp_1 xloadp_2 vss unit_res
xloadp_3_1 xloadp_2 xloadp_3 vss unit_res
xloadp_4_1 xloadp_3 outp vss unit_res
xloadn_1_1 vdd xloadn_1 vss unit_res
xloadn_1_2 vdd xloadn_1 vss unit_res
xloadn_1_3 vdd xloadn_1 vss unit_res
xloadn_1_4 vdd xloadn_1 vss unit_res
xloadn_2_1 xloadn_1 xloadn_2 vss unit_res
xloadn_2_2 xloadn_1 xloadn_2 vss unit_res
xloadn_2_3 xloadn_1 xloadn_2 vss unit_res
xloadn_3_1 xloadn_2 xloadn_3 vss unit_res
xloadn_4_1 xloadn_3 outn vss unit_res
.ends section_3db
