* unit_res
.subckt unit_res a b vss
xbody a b vss rppd w=1u l=2u b=0
.ends
