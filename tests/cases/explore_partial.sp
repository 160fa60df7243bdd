Partial resistor probe
* Prints one of the figures that the exploration reads from resistor.sp.

.param width = 1u
.param length = 2u
va a 0 0.1
r1 a 0 584

.control
op
let resistance = 0.1/(-i(va))
print resistance
.endc
.end
