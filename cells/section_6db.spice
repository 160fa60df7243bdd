* section_6db, written by sizer/schematic.tcl from specs/ifvga.tcl; do not edit
.include tail_switch.spice
.include tap_pullup.spice
.include unit_pair.spice
.include unit_pair_130.spice
.include unit_res.spice

* section 6db from leaf cells
* length 0.13u, units 2, low_units 1, rc 10+6+1+1+1+1, re 14+7+5+5, re_low 19+5+4+1 unit_res groups
.subckt section_6db inp inn outp outn vdd vss nbias ncas pbias gh gl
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
xdegenhighp_2_1 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_2 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_3 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_4 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_5 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_6 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_2_7 xdegenhighp_1 xdegenhighp_2 vss unit_res
xdegenhighp_3_1 xdegenhighp_2 xdegenhighp_3 vss unit_res
xdegenhighp_3_2 xdegenhighp_2 xdegenhighp_3 vss unit_res
xdegenhighp_3_3 xdegenhighp_2 xdegenhighp_3 vss unit_res
xdegenhighp_3_4 xdegenhighp_2 xdegenhighp_3 vss unit_res
xdegenhighp_3_5 xdegenhighp_2 xdegenhighp_3 vss unit_res
xdegenhighp_4_1 xdegenhighp_3 taphigh vss unit_res
xdegenhighp_4_2 xdegenhighp_3 taphigh vss unit_res
xdegenhighp_4_3 xdegenhighp_3 taphigh vss unit_res
xdegenhighp_4_4 xdegenhighp_3 taphigh vss unit_res
xdegenhighp_4_5 xdegenhighp_3 taphigh vss unit_res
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
xdegenhighn_2_1 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_2 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_3 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_4 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_5 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_6 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_2_7 xdegenhighn_1 xdegenhighn_2 vss unit_res
xdegenhighn_3_1 xdegenhighn_2 xdegenhighn_3 vss unit_res
xdegenhighn_3_2 xdegenhighn_2 xdegenhighn_3 vss unit_res
xdegenhighn_3_3 xdegenhighn_2 xdegenhighn_3 vss unit_res
xdegenhighn_3_4 xdegenhighn_2 xdegenhighn_3 vss unit_res
xdegenhighn_3_5 xdegenhighn_2 xdegenhighn_3 vss unit_res
xdegenhighn_4_1 xdegenhighn_3 taphigh vss unit_res
xdegenhighn_4_2 xdegenhighn_3 taphigh vss unit_res
xdegenhighn_4_3 xdegenhighn_3 taphigh vss unit_res
xdegenhighn_4_4 xdegenhighn_3 taphigh vss unit_res
xdegenhighn_4_5 xdegenhighn_3 taphigh vss unit_res
* high tail, 4 sink units
xtailhigh1 taphigh nbias gh gl vss tail_switch
xtailhigh2 taphigh nbias gh gl vss tail_switch
xtailhigh3 taphigh nbias gh gl vss tail_switch
xtailhigh4 taphigh nbias gh gl vss tail_switch
xpullhigh taphigh gh vdd vss tap_pullup

* low sub-pair, 1 unit a side
xlow1 outp inp sourcelowp outn inn sourcelown vss unit_pair_130
xdegenlowp_1_1 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_2 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_3 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_4 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_5 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_6 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_7 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_8 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_9 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_10 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_11 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_12 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_13 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_14 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_15 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_16 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_17 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_18 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_1_19 sourcelowp xdegenlowp_1 vss unit_res
xdegenlowp_2_1 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_2 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_3 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_4 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_2_5 xdegenlowp_1 xdegenlowp_2 vss unit_res
xdegenlowp_3_1 xdegenlowp_2 xdegenlowp_3 vss unit_res
xdegenlowp_3_2 xdegenlowp_2 xdegenlowp_3 vss unit_res
xdegenlowp_3_3 xdegenlowp_2 xdegenlowp_3 vss unit_res
xdegenlowp_3_4 xdegenlowp_2 xdegenlowp_3 vss unit_res
xdegenlowp_4_1 xdegenlowp_3 taplow vss unit_res
xdegenlown_1_1 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_2 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_3 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_4 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_5 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_6 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_7 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_8 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_9 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_10 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_11 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_12 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_13 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_14 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_15 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_16 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_17 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_18 sourcelown xdegenlown_1 vss unit_res
xdegenlown_1_19 sourcelown xdegenlown_1 vss unit_res
xdegenlown_2_1 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_2 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_3 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_4 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_2_5 xdegenlown_1 xdegenlown_2 vss unit_res
xdegenlown_3_1 xdegenlown_2 xdegenlown_3 vss unit_res
xdegenlown_3_2 xdegenlown_2 xdegenlown_3 vss unit_res
xdegenlown_3_3 xdegenlown_2 xdegenlown_3 vss unit_res
xdegenlown_3_4 xdegenlown_2 xdegenlown_3 vss unit_res
xdegenlown_4_1 xdegenlown_3 taplow vss unit_res
* low tail, 2 sink units
xtaillow1 taplow nbias gl gh vss tail_switch
xtaillow2 taplow nbias gl gh vss tail_switch
xpulllow taplow gl vdd vss tap_pullup

* make-up sinks with their cascodes, 1 unit a side
xmakeupp1 makeupp1 nbias gl gh vss tail_switch
xmakeupn1 makeupn1 nbias gl gh vss tail_switch
xcascode1 outp ncas makeupp1 outn ncas makeupn1 vss unit_pair

* loads
xloadp_1_1 vdd xloadp_1 vss unit_res
xloadp_1_2 vdd xloadp_1 vss unit_res
xloadp_1_3 vdd xloadp_1 vss unit_res
xloadp_1_4 vdd xloadp_1 vss unit_res
xloadp_1_5 vdd xloadp_1 vss unit_res
xloadp_1_6 vdd xloadp_1 vss unit_res
xloadp_1_7 vdd xloadp_1 vss unit_res
xloadp_1_8 vdd xloadp_1 vss unit_res
xloadp_1_9 vdd xloadp_1 vss unit_res
xloadp_1_10 vdd xloadp_1 vss unit_res
xloadp_2_1 xloadp_1 xloadp_2 vss unit_res
xloadp_2_2 xloadp_1 xloadp_2 vss unit_res
xloadp_2_3 xloadp_1 xloadp_2 vss unit_res
xloadp_2_4 xloadp_1 xloadp_2 vss unit_res
xloadp_2_5 xloadp_1 xloadp_2 vss unit_res
xloadp_2_6 xloadp_1 xloadp_2 vss unit_res
xloadp_3_1 xloadp_2 xloadp_3 vss unit_res
xloadp_4_1 xloadp_3 xloadp_4 vss unit_res
xloadp_5_1 xloadp_4 xloadp_5 vss unit_res
xloadp_6_1 xloadp_5 outp vss unit_res
xloadn_1_1 vdd xloadn_1 vss unit_res
xloadn_1_2 vdd xloadn_1 vss unit_res
xloadn_1_3 vdd xloadn_1 vss unit_res
xloadn_1_4 vdd xloadn_1 vss unit_res
xloadn_1_5 vdd xloadn_1 vss unit_res
xloadn_1_6 vdd xloadn_1 vss unit_res
xloadn_1_7 vdd xloadn_1 vss unit_res
xloadn_1_8 vdd xloadn_1 vss unit_res
xloadn_1_9 vdd xloadn_1 vss unit_res
xloadn_1_10 vdd xloadn_1 vss unit_res
xloadn_2_1 xloadn_1 xloadn_2 vss unit_res
xloadn_2_2 xloadn_1 xloadn_2 vss unit_res
xloadn_2_3 xloadn_1 xloadn_2 vss unit_res
xloadn_2_4 xloadn_1 xloadn_2 vss unit_res
xloadn_2_5 xloadn_1 xloadn_2 vss unit_res
xloadn_2_6 xloadn_1 xloadn_2 vss unit_res
xloadn_3_1 xloadn_2 xloadn_3 vss unit_res
xloadn_4_1 xloadn_3 xloadn_4 vss unit_res
xloadn_5_1 xloadn_4 xloadn_5 vss unit_res
xloadn_6_1 xloadn_5 outn vss unit_res
.ends section_6db
