* bias_switch
.subckt bias_switch d g s vss
xswitch d g s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
