Twice resistor probe
* Prints its resistance twice.

.param width = 1u
.param length = 2u
va a 0 0.1
r1 a 0 584

.control
op
let resistance = 0.1/(-i(va))
print resistance
print resistance
.endc
.end
