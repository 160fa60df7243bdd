* bias, written by sizer/bias.tcl from specs/ifvga.tcl; do not edit
.include bias_capacitor.spice
.include bias_feed.spice
.include bias_header.spice
.include bias_pmos.spice
.include bias_pullup.spice
.include bias_rhigh.spice
.include bias_switch.spice
.include bias_trickle.spice
.include tail_switch.spice
.include tap_pullup.spice
.include unit_pair.spice
.include unit_pair_130.spice
.include unit_res.spice

.subckt bias vdd vss sleep supply nbias ncas pcore vcm1 vcm2 inp inn
* sleep logic, on vdd
xwakeup wake sleep vdd vss bias_pullup
xwakedown wake sleep vss vss bias_switch
xgateup headergate wake vdd vss bias_pullup
xgatedown headergate wake vss vss bias_switch
* header, 16 bias_header units
xheader1 supply headergate vdd vss bias_header
xheader2 supply headergate vdd vss bias_header
xheader3 supply headergate vdd vss bias_header
xheader4 supply headergate vdd vss bias_header
xheader5 supply headergate vdd vss bias_header
xheader6 supply headergate vdd vss bias_header
xheader7 supply headergate vdd vss bias_header
xheader8 supply headergate vdd vss bias_header
xheader9 supply headergate vdd vss bias_header
xheader10 supply headergate vdd vss bias_header
xheader11 supply headergate vdd vss bias_header
xheader12 supply headergate vdd vss bias_header
xheader13 supply headergate vdd vss bias_header
xheader14 supply headergate vdd vss bias_header
xheader15 supply headergate vdd vss bias_header
xheader16 supply headergate vdd vss bias_header
* constant-gm core, M1 one unit and M2 3 units
xcore1 ng ng vss second ng degeneration vss unit_pair
xcore2 second ng degeneration second ng degeneration vss unit_pair
xcoreres_1_1 degeneration xcoreres_1 vss unit_res
xcoreres_1_2 degeneration xcoreres_1 vss unit_res
xcoreres_1_3 degeneration xcoreres_1 vss unit_res
xcoreres_1_4 degeneration xcoreres_1 vss unit_res
xcoreres_1_5 degeneration xcoreres_1 vss unit_res
xcoreres_1_6 degeneration xcoreres_1 vss unit_res
xcoreres_1_7 degeneration xcoreres_1 vss unit_res
xcoreres_1_8 degeneration xcoreres_1 vss unit_res
xcoreres_1_9 degeneration xcoreres_1 vss unit_res
xcoreres_1_10 degeneration xcoreres_1 vss unit_res
xcoreres_1_11 degeneration xcoreres_1 vss unit_res
xcoreres_1_12 degeneration xcoreres_1 vss unit_res
xcoreres_1_13 degeneration xcoreres_1 vss unit_res
xcoreres_1_14 degeneration xcoreres_1 vss unit_res
xcoreres_1_15 degeneration xcoreres_1 vss unit_res
xcoreres_1_16 degeneration xcoreres_1 vss unit_res
xcoreres_2_1 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_2_2 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_2_3 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_2_4 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_2_5 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_2_6 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_2_7 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_2_8 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_2_9 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_2_10 xcoreres_1 xcoreres_2 vss unit_res
xcoreres_3_1 xcoreres_2 xcoreres_3 vss unit_res
xcoreres_3_2 xcoreres_2 xcoreres_3 vss unit_res
xcoreres_3_3 xcoreres_2 xcoreres_3 vss unit_res
xcoreres_4_1 xcoreres_3 xcoreres_4 vss unit_res
xcoreres_4_2 xcoreres_3 xcoreres_4 vss unit_res
xcoreres_5_1 xcoreres_4 vss vss unit_res
xfeed pcore wake second vss bias_feed
* mirror, 3 bias_pmos units a branch
xmirrorfirst1 ng pcore supply vss bias_pmos
xmirrorfirst2 ng pcore supply vss bias_pmos
xmirrorfirst3 ng pcore supply vss bias_pmos
xmirrordiode1 pcore pcore supply vss bias_pmos
xmirrordiode2 pcore pcore supply vss bias_pmos
xmirrordiode3 pcore pcore supply vss bias_pmos
xmirrorreference1 nbias pcore supply vss bias_pmos
xmirrorreference2 nbias pcore supply vss bias_pmos
xmirrorreference3 nbias pcore supply vss bias_pmos
xmirrorcascode1 ncas pcore supply vss bias_pmos
xmirrorcascode2 ncas pcore supply vss bias_pmos
xmirrorcascode3 ncas pcore supply vss bias_pmos
* start-up behind its sleep switch
xstartres1 supply startres_1 vss bias_rhigh
xstartres2 startres_1 startres_2 vss bias_rhigh
xstartres3 startres_2 startres_3 vss bias_rhigh
xstartres4 startres_3 kick vss bias_rhigh
xstartsense kick ng vss kick ng vss vss unit_pair
xstartpull pcore kick startsource vss bias_switch
xstartswitch startsource wake vss vss bias_switch
* sleep clamps
xclamppcore pcore wake supply vss bias_pullup
xclampng ng sleep vss vss bias_switch
xclampnbias nbias sleep vss vss bias_switch
xclampncas ncas sleep vss vss bias_switch
* sink reference diode
xreferencediode nbias nbias wake sleep vss tail_switch
* level replica vcm1
xlevelload1_1_1 supply xlevelload1_1 vss unit_res
xlevelload1_1_2 supply xlevelload1_1 vss unit_res
xlevelload1_1_3 supply xlevelload1_1 vss unit_res
xlevelload1_1_4 supply xlevelload1_1 vss unit_res
xlevelload1_1_5 supply xlevelload1_1 vss unit_res
xlevelload1_1_6 supply xlevelload1_1 vss unit_res
xlevelload1_1_7 supply xlevelload1_1 vss unit_res
xlevelload1_1_8 supply xlevelload1_1 vss unit_res
xlevelload1_1_9 supply xlevelload1_1 vss unit_res
xlevelload1_1_10 supply xlevelload1_1 vss unit_res
xlevelload1_2_1 xlevelload1_1 xlevelload1_2 vss unit_res
xlevelload1_2_2 xlevelload1_1 xlevelload1_2 vss unit_res
xlevelload1_2_3 xlevelload1_1 xlevelload1_2 vss unit_res
xlevelload1_2_4 xlevelload1_1 xlevelload1_2 vss unit_res
xlevelload1_2_5 xlevelload1_1 xlevelload1_2 vss unit_res
xlevelload1_2_6 xlevelload1_1 xlevelload1_2 vss unit_res
xlevelload1_3_1 xlevelload1_2 xlevelload1_3 vss unit_res
xlevelload1_4_1 xlevelload1_3 xlevelload1_4 vss unit_res
xlevelload1_5_1 xlevelload1_4 xlevelload1_5 vss unit_res
xlevelload1_6_1 xlevelload1_5 vcm1 vss unit_res
xlevel1 vcm1 vcm1 levelsource1 vcm1 vcm1 levelsource1 vss unit_pair_130
xleveldegeneration1_1_1 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_2 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_3 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_4 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_5 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_6 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_7 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_8 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_9 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_10 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_11 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_12 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_13 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_1_14 levelsource1 xleveldegeneration1_1 vss unit_res
xleveldegeneration1_2_1 xleveldegeneration1_1 xleveldegeneration1_2 vss unit_res
xleveldegeneration1_2_2 xleveldegeneration1_1 xleveldegeneration1_2 vss unit_res
xleveldegeneration1_2_3 xleveldegeneration1_1 xleveldegeneration1_2 vss unit_res
xleveldegeneration1_2_4 xleveldegeneration1_1 xleveldegeneration1_2 vss unit_res
xleveldegeneration1_2_5 xleveldegeneration1_1 xleveldegeneration1_2 vss unit_res
xleveldegeneration1_2_6 xleveldegeneration1_1 xleveldegeneration1_2 vss unit_res
xleveldegeneration1_2_7 xleveldegeneration1_1 xleveldegeneration1_2 vss unit_res
xleveldegeneration1_3_1 xleveldegeneration1_2 xleveldegeneration1_3 vss unit_res
xleveldegeneration1_3_2 xleveldegeneration1_2 xleveldegeneration1_3 vss unit_res
xleveldegeneration1_3_3 xleveldegeneration1_2 xleveldegeneration1_3 vss unit_res
xleveldegeneration1_3_4 xleveldegeneration1_2 xleveldegeneration1_3 vss unit_res
xleveldegeneration1_3_5 xleveldegeneration1_2 xleveldegeneration1_3 vss unit_res
xleveldegeneration1_4_1 xleveldegeneration1_3 leveltap1 vss unit_res
xleveldegeneration1_4_2 xleveldegeneration1_3 leveltap1 vss unit_res
xleveldegeneration1_4_3 xleveldegeneration1_3 leveltap1 vss unit_res
xleveldegeneration1_4_4 xleveldegeneration1_3 leveltap1 vss unit_res
xleveldegeneration1_4_5 xleveldegeneration1_3 leveltap1 vss unit_res
xleveltail11 leveltap1 nbias wake sleep vss tail_switch
xleveltail12 leveltap1 nbias wake sleep vss tail_switch
* level replica vcm2
xlevelload2_1_1 supply xlevelload2_1 vss unit_res
xlevelload2_1_2 supply xlevelload2_1 vss unit_res
xlevelload2_1_3 supply xlevelload2_1 vss unit_res
xlevelload2_1_4 supply xlevelload2_1 vss unit_res
xlevelload2_1_5 supply xlevelload2_1 vss unit_res
xlevelload2_1_6 supply xlevelload2_1 vss unit_res
xlevelload2_1_7 supply xlevelload2_1 vss unit_res
xlevelload2_1_8 supply xlevelload2_1 vss unit_res
xlevelload2_1_9 supply xlevelload2_1 vss unit_res
xlevelload2_1_10 supply xlevelload2_1 vss unit_res
xlevelload2_2_1 xlevelload2_1 xlevelload2_2 vss unit_res
xlevelload2_2_2 xlevelload2_1 xlevelload2_2 vss unit_res
xlevelload2_2_3 xlevelload2_1 xlevelload2_2 vss unit_res
xlevelload2_2_4 xlevelload2_1 xlevelload2_2 vss unit_res
xlevelload2_2_5 xlevelload2_1 xlevelload2_2 vss unit_res
xlevelload2_2_6 xlevelload2_1 xlevelload2_2 vss unit_res
xlevelload2_3_1 xlevelload2_2 xlevelload2_3 vss unit_res
xlevelload2_4_1 xlevelload2_3 xlevelload2_4 vss unit_res
xlevelload2_5_1 xlevelload2_4 xlevelload2_5 vss unit_res
xlevelload2_6_1 xlevelload2_5 vcm2 vss unit_res
xlevel2 vcm2 vcm2 levelsource2 vcm2 vcm2 levelsource2 vss unit_pair_130
xleveldegeneration2_1_1 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_2 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_3 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_4 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_5 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_6 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_7 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_8 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_9 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_10 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_11 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_12 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_13 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_1_14 levelsource2 xleveldegeneration2_1 vss unit_res
xleveldegeneration2_2_1 xleveldegeneration2_1 xleveldegeneration2_2 vss unit_res
xleveldegeneration2_2_2 xleveldegeneration2_1 xleveldegeneration2_2 vss unit_res
xleveldegeneration2_2_3 xleveldegeneration2_1 xleveldegeneration2_2 vss unit_res
xleveldegeneration2_2_4 xleveldegeneration2_1 xleveldegeneration2_2 vss unit_res
xleveldegeneration2_2_5 xleveldegeneration2_1 xleveldegeneration2_2 vss unit_res
xleveldegeneration2_2_6 xleveldegeneration2_1 xleveldegeneration2_2 vss unit_res
xleveldegeneration2_2_7 xleveldegeneration2_1 xleveldegeneration2_2 vss unit_res
xleveldegeneration2_3_1 xleveldegeneration2_2 xleveldegeneration2_3 vss unit_res
xleveldegeneration2_3_2 xleveldegeneration2_2 xleveldegeneration2_3 vss unit_res
xleveldegeneration2_3_3 xleveldegeneration2_2 xleveldegeneration2_3 vss unit_res
xleveldegeneration2_3_4 xleveldegeneration2_2 xleveldegeneration2_3 vss unit_res
xleveldegeneration2_3_5 xleveldegeneration2_2 xleveldegeneration2_3 vss unit_res
xleveldegeneration2_4_1 xleveldegeneration2_3 leveltap2 vss unit_res
xleveldegeneration2_4_2 xleveldegeneration2_3 leveltap2 vss unit_res
xleveldegeneration2_4_3 xleveldegeneration2_3 leveltap2 vss unit_res
xleveldegeneration2_4_4 xleveldegeneration2_3 leveltap2 vss unit_res
xleveldegeneration2_4_5 xleveldegeneration2_3 leveltap2 vss unit_res
xleveltail21 leveltap2 nbias wake sleep vss tail_switch
xleveltail22 leveltap2 nbias wake sleep vss tail_switch
* cascode line on the vcm2 replica's tap, the second device a dummy
xcascode ncas ncas leveltap2 vss vss vss vss unit_pair
xcascodetail leveltap2 nbias wake sleep vss tail_switch
* input network to vcm1 with its precharge switches
xinputp1 inp inputp_1 vss bias_rhigh
xinputp2 inputp_1 vcm1 vss bias_rhigh
xinputn1 inn inputn_1 vss bias_rhigh
xinputn2 inputn_1 vcm1 vss bias_rhigh
xchargep inp charge vcm1 vss tap_pullup
xchargen inn charge vcm1 vss tap_pullup
* precharge timer
xtimercharge timer pcore supply vss bias_trickle
xtimercap1 vss timer vss vss bias_capacitor
xtimercap2 vss timer vss vss bias_capacitor
xtimercap3 vss timer vss vss bias_capacitor
xtimercap4 vss timer vss vss bias_capacitor
xtimerclear timer sleep vss vss bias_switch
xtimedup timed timer supply vss bias_pullup
xtimeddown timed timer vss vss bias_switch
xchargeup charge timed supply vss bias_pullup
xchargedown charge timed vss vss bias_switch
.ends bias
