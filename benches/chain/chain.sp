Chain gain over the codes

* conditions, sizes and the loop's starting points and limits
.param temp = 27
.param supply = 1.2
.param header_drop = 0.03
.param load_capacitance = 150f
.param input_capacitance = 4.7p
.param wiring_capacitance = 0
.param input_width = 0.5u
.param input_length = 154.315u
.param coupling_width = 0.5u
.param coupling_length = 308.725u
.param coupling_side = 36.46u
.param step = 10m
.param step_reference = 1
.param divider_resistance = 100k
.param target_db = 6.4
.param reference_start = 55u
.param level_start = 0.7
.param cascode_w = 10u
.param cascode_l = 0.5u
.param cascode_ng = 2
.param passes = 40
.param loop_tolerance = 1e-4
.param level_tolerance = 0.1m
.csparam supply = {supply}
.csparam target_db = {target_db}
.csparam reference_start = {reference_start}
.csparam passes = {passes}
.csparam loop_tolerance = {loop_tolerance}
.csparam level_tolerance = {level_tolerance}

* ngspice reads temp only through .temp, not as a .param alone
.temp {temp}

* go straight to gmin stepping
* Every operating point starts from zero, where the direct Newton attempt
* on this chain runs its full count of iterations and fails, so it is
* skipped.
.options noopiter

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* supplies
* The bench holds no header, so the sections and the replica each take an
* ideal source at the supply less header_drop. The bias branches and the
* gate lines take the pin supply.
vsections vsection 0 {supply - header_drop}
vreplica vreplica 0 {supply - header_drop}
vbias bias 0 {supply}

* gate lines of the four stages
vgh1 gh1 0 {supply}
vgl1 gl1 0 0
vgh2 gh2 0 {supply}
vgl2 gl2 0 0
vgh3 gh3 0 {supply}
vgl3 gl3 0 0
vgh4 gh4 0 {supply}
vgl4 gl4 0 0

* sink reference, a tail_switch diode with its switch on
* vsense carries the reference, which the cascode feeds copy.
vsense bias referencefeed 0
iref referencefeed nbias {reference_start}
xreference nbias nbias bias 0 0 tail_switch

* driver, 1 V differential through its coupling capacitors
vinp sourcep 0 dc 0 ac 0.5
vinn sourcen 0 dc 0 ac 0.5 180
cinp sourcep inp {input_capacitance}
cinn sourcen inn {input_capacitance}

* input bias, rhigh a side to vcm1
vcm1 bias1 0 {level_start}
xinputp inp bias1 0 rhigh w={input_width} l={input_length} b=0
xinputn inn bias1 0 rhigh w={input_width} l={input_length} b=0

* sections, coupling pairs and cascode replicas
.include chain.spice

* output load
cloadp outp 0 {load_capacitance}
cloadn outn 0 {load_capacitance}

* step and target dividers off one reference
* vstepac adds the replica's AC drive in series with the step tap, so the
* divider is the same for DC and AC.
vstepreference stepreference 0 {step_reference}
rsteptop stepreference steptap {divider_resistance * (1 - step / step_reference)}
rstepbottom steptap 0 {divider_resistance * step / step_reference}
rtargettop stepreference target {divider_resistance * (1 - step * pwr(10, target_db / 20) / step_reference)}
rtargetbottom target 0 {divider_resistance * step * pwr(10, target_db / 20) / step_reference}
vstepac step steptap dc 0 ac 0

* replica in its high state
* Its input common mode follows its own output common mode, as in a chain
* of equal sections.
ereplicalevel replicalevel 0 vol='(v(replicaoutp) + v(replicaoutn)) / 2'
ereplicap replicainp replicalevel step 0 0.5
ereplican replicainn replicalevel step 0 -0.5
vreplicagh replicagh 0 {supply}
xreplica replicainp replicainn replicaoutp replicaoutn vreplica 0 nbias replicacascode vreplica replicagh 0 section_replica
freplicacascode bias replicacascode vsense 1
xreplicacascode replicacascode replicacascode replicacascodesource 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng={cascode_ng}
ereplicacascodesource replicacascodesource 0 xreplica.taphigh 0 1

.control
* keep the loop's state in the constants plot, which every later plot sees
let reference = reference_start
let pass = 0
let solved = 0
let miss = 1
let shift = 1
let level = 0

* secant of the replica's gain in dB against the log of the reference
* The first step and any step whose slope falls under 0.2 take 2 dB a
* neper, and no step moves the reference by more than 0.4 neper, a factor
* of 1.5.
let slope = 2
let slope_guess = 2
let slope_least = 0.2
let move = 0
let move_limit = 0.4
let previous_log = 0
let previous_miss = 0
let now_log = 0

* gate state of the four stages, all high at code 15
let code = 15
let high1 = 1
let high2 = 1
let high3 = 1
let high4 = 1

* sink margins and gains kept over the codes
let margin = 0
let code_least = 1e3
let code_sink = 0
let worst_margin = 1e3
let worst_code = -1
let worst_sink = 0
let gains_1mhz = vector(16)
let gains_70mhz = vector(16)

* solve the reference and the bias levels at code 15
* The error amplifier is this iteration of operating points rather than a
* behavioural source of large gain, so that no operating point holds a
* high-gain loop through the whole bias network and the replica's AC drive
* stays out of nbias.
while pass < passes
  alter iref dc = $&reference
  op
  let miss = db((v(replicaoutn) - v(replicaoutp)) / v(target))
  let shift = 0
  .include chain_levels.spice
  if abs(miss) < loop_tolerance
    if shift < level_tolerance
      let solved = 1
      break
    end
  end

  * take a secant step on the reference, in log current
  if abs(miss) >= loop_tolerance
    let now_log = ln(reference)
    if pass > 0
      if abs(now_log - previous_log) > 1e-9
        let slope = (miss - previous_miss) / (now_log - previous_log)
      end
      if slope < slope_least
        let slope = slope_guess
      end
    end
    let move = -miss / slope
    if move > move_limit
      let move = move_limit
    end
    if move < -move_limit
      let move = -move_limit
    end
    let previous_log = now_log
    let previous_miss = miss
    let reference = reference * exp(move)
  end
  let pass = pass + 1
end
if solved < 0.5
  echo Error: the replica loop and the bias levels did not settle in $&passes passes
end

* report the loop at its held reference and levels
if solved > 0.5
  op
  let replica_gain_db = db((v(replicaoutn) - v(replicaoutp)) / (v(replicainp) - v(replicainn)))
  let replica_error_db = replica_gain_db - target_db
  let replica_step = v(replicainp) - v(replicainn)
  let loop_passes = pass + 1
  print reference
  print replica_gain_db
  print replica_error_db
  print replica_step
  print loop_passes
  .include chain_biases.spice

  * read the replica's small-signal gain at 1 MHz beside its step gain
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter vstepac acmag = 1
  ac lin 1 1e6 1e6
  let replica_ac_gain_db = db(v(replicaoutn) - v(replicaoutp))
  print replica_ac_gain_db
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter vstepac acmag = 0

  * run every code
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let code = $c
    .include chain_gates.spice
    op

    * currents, sections apart from the replica and the bias branches
    let idd_ma_c$c = -1e3 * i(vsections)
    let idd_bias_ma_c$c = -1e3 * (i(vreplica) + i(vbias))
    print idd_ma_c$c
    print idd_bias_ma_c$c

    * sink margins of the active sinks
    let code_least = 1e3
    let code_sink = 0
    .include chain_margins.spice
    let sink_vds_vdsat_min_c$c = code_least
    print sink_vds_vdsat_min_c$c
    if code_least < worst_margin
      let worst_margin = code_least
      let worst_code = code
      let worst_sink = code_sink
    end

    * gain at 1 MHz and 70 MHz against the 1 V source
    * Three linear points put the two frequencies first and last.
    ac lin 3 1e6 70e6
    let gain = db(v(outp) - v(outn))
    let gain_1mhz_db_c$c = gain[0]
    let gain_70mhz_db_c$c = gain[2]
    let gains_1mhz[$c] = gain[0]
    let gains_70mhz[$c] = gain[2]
    print gain_1mhz_db_c$c
    print gain_70mhz_db_c$c
  end

  * steps, droop and the worst sink
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let step_db_c$c = gains_70mhz[$c + 1] - gains_70mhz[$c]
    print step_db_c$c
  end
  let droop_db = gains_1mhz[15] - gains_70mhz[15]
  print droop_db
  print worst_margin
  print worst_code
  print worst_sink
end
.endc
.end
