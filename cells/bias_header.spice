* bias_header
.subckt bias_header d g s vss
xheader d g s s sg13_hv_pmos w=200u l=0.4u ng=20
.ends
