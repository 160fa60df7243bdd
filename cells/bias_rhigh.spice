* bias_rhigh
.subckt bias_rhigh a b vss
xbody a b vss rhigh w=0.5u l=77.105u b=0
.ends
