* bias_capacitor
.subckt bias_capacitor d g s vss
xswitch d g s vss sg13_lv_nmos w=10u l=10u ng=1
.ends
