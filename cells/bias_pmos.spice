* bias_pmos
.subckt bias_pmos d g vdd vss
xpull d g vdd vdd sg13_lv_pmos w=10u l=2u ng=1
.ends
