unit_pair match

.param temp = 27
.param supply = 1.2
.param current = 61u

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

.lib cornerMOSlv.lib mos_tt_mismatch
.include unit_pair.spice

* one sample
* Each copy of the cell is one sample, since the kit draws every device's
* mismatch once while the deck is parsed.
.subckt sample vdd
ia vdd a {current}
ib vdd b {current}
xpair a a 0 b b 0 0 unit_pair
.ends

* twenty samples
.subckt twenty vdd
x0 vdd sample
x1 vdd sample
x2 vdd sample
x3 vdd sample
x4 vdd sample
x5 vdd sample
x6 vdd sample
x7 vdd sample
x8 vdd sample
x9 vdd sample
x10 vdd sample
x11 vdd sample
x12 vdd sample
x13 vdd sample
x14 vdd sample
x15 vdd sample
x16 vdd sample
x17 vdd sample
x18 vdd sample
x19 vdd sample
.ends

* four hundred samples
vdd vdd 0 {supply}
x0 vdd twenty
x1 vdd twenty
x2 vdd twenty
x3 vdd twenty
x4 vdd twenty
x5 vdd twenty
x6 vdd twenty
x7 vdd twenty
x8 vdd twenty
x9 vdd twenty
x10 vdd twenty
x11 vdd twenty
x12 vdd twenty
x13 vdd twenty
x14 vdd twenty
x15 vdd twenty
x16 vdd twenty
x17 vdd twenty
x18 vdd twenty
x19 vdd twenty

.control
* save only the sample nodes
* Each node lookup below searches every saved vector, and the internal
* nodes of 2,400 devices would double the run time.
let outer = 0
repeat 20
  let inner = 0
  repeat 20
    save x{$&outer}.x{$&inner}.a x{$&outer}.x{$&inner}.b
    let inner = inner+1
  end
  let outer = outer+1
end
op

* collect the samples
let values = vector(400)
let outer = 0
repeat 20
  let inner = 0
  repeat 20
    let index = 20*outer+inner
    let values[index] = v(x{$&outer}.x{$&inner}.a)-v(x{$&outer}.x{$&inner}.b)
    let inner = inner+1
  end
  let outer = outer+1
end

* print the sample count and spread
let sample_count = length(values)
let match_mean = mean(values)
let match_sigma = sqrt(mean((values-match_mean)^2)*sample_count/(sample_count-1))
print sample_count match_mean match_sigma

* keep the samples
* The first vector of a new plot is its scale, so the sample number goes
* first and wrdata writes one column of each.
set operating_point = $curplot
setplot new
let sample = vector(400)+1
let match = {$operating_point}.values
set wr_vecnames
set wr_singlescale
wrdata samples.data match
.endc
.end
