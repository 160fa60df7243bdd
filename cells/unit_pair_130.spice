* unit_pair_130
.subckt unit_pair_130 da ga sa db gb sb vss
xa da ga sa vss sg13_lv_nmos w=10u l=0.13u ng=2
xb db gb sb vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends
