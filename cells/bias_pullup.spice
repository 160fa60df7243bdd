* bias_pullup
.subckt bias_pullup d g vdd vss
xpull d g vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
.ends
