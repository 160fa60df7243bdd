* Section that names no taplow net, which the cell bench refuses
.subckt section_6db inp inn outp outn vdd vss nbias ncas pbias gh gl
rloadp vdd outp 2.5k
rloadn vdd outn 2.5k
rtaphigh taphigh vss 1k
* taplow is named in this comment only
.ends section_6db
