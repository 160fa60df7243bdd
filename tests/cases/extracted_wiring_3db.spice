* Wiring case: hand sums outp and outn 5.0, inp and inn 1.0 fF
.subckt section_3db inp inn outp outn vdd vss nbias ncas pbias gh gl
R0 taphigh taplow 1
C0 outp vss 5e-15
C1 outn vss 5e-15
C2 inp vss 1e-15
C3 inn vss 1e-15
C5 vdd vss 7e-15
.ends
