Resistor mismatch probe

.param temp = 27
.param width = 1u
.param length = 2u
.param bias = 0.1
.csparam bias = {bias}
.option seed=1

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerRES.lib res_typ_mismatch

* nominal segment, mismatch off
va a 0 {bias}
vm a am 0
xr am 0 0 rppd w={width} l={length} b=0 mm_ok=0

* mismatch samples, 8 x 8 x 8
.subckt sample a
vm a am 0
xr am 0 0 rppd w={width} l={length} b=0
.ends
.subckt eight a
x0 a sample
x1 a sample
x2 a sample
x3 a sample
x4 a sample
x5 a sample
x6 a sample
x7 a sample
.ends
.subckt sixtyfour a
x0 a eight
x1 a eight
x2 a eight
x3 a eight
x4 a eight
x5 a eight
x6 a eight
x7 a eight
.ends
x0 a sixtyfour
x1 a sixtyfour
x2 a sixtyfour
x3 a sixtyfour
x4 a sixtyfour
x5 a sixtyfour
x6 a sixtyfour
x7 a sixtyfour

.control
set num_threads=1
op

* read the segment with mismatch off
let resistance = bias/i(vm)
print resistance

* collect the samples
let conductance = vector(512)
let outer = 0
repeat 8
  let middle = 0
  repeat 8
    let inner = 0
    repeat 8
      let k = 64*outer+8*middle+inner
      let conductance[k] = v.x{$&outer}.x{$&middle}.x{$&inner}.vm#branch/bias
      let inner = inner+1
    end
    let middle = middle+1
  end
  let outer = outer+1
end
let samples = 1/conductance
let average = mean(samples)
let sigma_r_pct = 100*sqrt(mean((samples-average)^2))/average
let mean_shift_pct = 100*(average-resistance)/resistance
print sigma_r_pct mean_shift_pct
.endc
.end
