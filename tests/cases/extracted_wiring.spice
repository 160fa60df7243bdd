* Wiring case: hand sums outp 3.0, outn 2.5, inp 3.5 and inn 4.0 fF
.subckt section_6db inp inn outp outn vdd vss nbias ncas pbias gh gl
R0 taphigh taplow 1
C0 outp vss 1e-15
C1 outp outn 2e-15
C2 outn inp 0.5e-15
C3 inp inn 3e-15
C4 inn vss 1e-15
C5 vdd vss 7e-15
.ends
