* tap_pullup
.subckt tap_pullup d g vdd vss
xpull d g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
