* Section with a bleed, which the chain bench refuses
.subckt section_bleed inp inn outp outn vdd vss nbias ncas pbias gh gl
xtailhigh1 taphigh nbias gh gl vss tail_switch
xtaillow1 taplow nbias gl gh vss tail_switch
xbleedp outp pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1
.ends section_bleed
