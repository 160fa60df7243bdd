* Section whose ports lack pbias, which the chain bench refuses
.subckt section_ports inp inn outp outn vdd vss nbias ncas gh gl
xtailhigh1 taphigh nbias gh gl vss tail_switch
xtaillow1 taplow nbias gl gh vss tail_switch
.ends section_ports
