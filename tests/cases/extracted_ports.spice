* Section whose inputs are swapped in its ports, which the cell bench refuses
.subckt section_6db inn inp outp outn vdd vss nbias ncas pbias gh gl
rloadp vdd outp 2.5k
rloadn vdd outn 2.5k
rtaphigh taphigh vss 1k
rtaplow taplow vss 1k
.ends section_6db
