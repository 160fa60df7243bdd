* bias_trickle
.subckt bias_trickle d g vdd vss
xpull d g vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
.ends
