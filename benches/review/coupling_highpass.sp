Coupling capacitor at the ifvga inputs

* Model one input as the driver's coupling capacitor with an rhigh resistor to vcm1.
* Ideal parts stand in for both, and 0.6 V stands in for vcm1.
.param rbias=500k csmall=1p cmid=2p clarge=100p vcm=0.6

* Set the stand-in roll-off
* One pole at 118.5 MHz costs 1.3 dB at 70 MHz, a droop that must fail the 1 dB row.
.param fpole=118.5meg rpole=1k

* Drive the 1 pF high-pass
vsource source 0 dc 0 ac 1
csmall source pin {csmall}
rsmall pin 0 {rbias}

* Add the stand-in amplifier
eamp amp 0 pin 0 1
rroll amp out {rpole}
croll out 0 {1/(6.2831853*rpole*fpole)}

* Step vcm1 at wake
* Start the input node at 0 V, as after a long sleep, with the driver side at AC ground.
vwake vcm1 0 pwl(0 0 1n {vcm})
cmidcap wakemid 0 {cmid}
rmid wakemid vcm1 {rbias}
clargecap wakelarge 0 {clarge}
rlarge wakelarge vcm1 {rbias}

.control
set num_threads=1

* Sweep the high-pass
echo "coupling: ac sweep of 1 pF with 500 kohm"
ac dec 200 10k 1g
meas ac corner_1pf_hz when vdb(pin)=-3.0103
meas ac loss_1mhz_db find vdb(pin) at=1meg
meas ac loss_70mhz_db find vdb(pin) at=70meg

* Read droop from source and pin
meas ac out_1mhz_db find vdb(out) at=1meg
meas ac out_70mhz_db find vdb(out) at=70meg
let droop_source_db = out_1mhz_db - out_70mhz_db
let droop_pin_db = (out_1mhz_db - loss_1mhz_db) - (out_70mhz_db - loss_70mhz_db)

* Print the high-pass figures
echo "corner_1pf_hz = $&corner_1pf_hz"
echo "loss_1mhz_db = $&loss_1mhz_db"
echo "loss_70mhz_db = $&loss_70mhz_db"
echo "droop_source_db = $&droop_source_db"
echo "droop_pin_db = $&droop_pin_db"

* Time the input bias wake
* Read tau where the node reaches 1 - 1/e of the step (0.3793 V), then 50 mV and 10 mV short of vcm1.
echo "coupling: transient of a 0.6 V vcm1 step, 2 pF and 100 pF"
tran 0.1u 600u
meas tran tau_2pf_s when v(wakemid)=0.3793 rise=1
meas tran tau_100pf_s when v(wakelarge)=0.3793 rise=1
meas tran settle_50mv_100pf_s when v(wakelarge)=0.55 rise=1
meas tran settle_10mv_100pf_s when v(wakelarge)=0.59 rise=1

* Convert to microseconds
let tau_2pf_us = tau_2pf_s * 1e6
let tau_100pf_us = tau_100pf_s * 1e6
let settle_50mv_100pf_us = settle_50mv_100pf_s * 1e6
let settle_10mv_100pf_us = settle_10mv_100pf_s * 1e6

* Print the wake figures
echo "tau_2pf_us = $&tau_2pf_us"
echo "tau_100pf_us = $&tau_100pf_us"
echo "settle_50mv_100pf_us = $&settle_50mv_100pf_us"
echo "settle_10mv_100pf_us = $&settle_10mv_100pf_us"
.endc

.end
