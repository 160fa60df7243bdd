* Section with an instance of a cell that no file defines, which ngspice
* refuses, so the cell bench must fail its run
.subckt section_6db inp inn outp outn vdd vss nbias ncas pbias gh gl
xmissing outp outn taphigh taplow vss no_such_cell
.ends section_6db
