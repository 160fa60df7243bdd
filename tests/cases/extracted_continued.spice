* Flat section with its ports continued, which the cell bench takes
.subckt section_6db inp inn outp outn vdd
+ vss nbias ncas pbias gh gl
X0 outp inp xhigh1_sa vss sg13_lv_nmos w=5u l=0.13u
X1 xhigh1_sa xdegen_1 taphigh vss rppd w=1u l=2u b=0
X2 outn inn xlow1_sb vss sg13_lv_nmos w=5u l=0.13u
X3 xlow1_sb xdegen_2 taplow vss rppd w=1u l=2u b=0
Cw0 outp vss 1.2e-15
.ends section_6db
