* bias_feed
.subckt bias_feed d g s vss
xswitch d g s vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends
