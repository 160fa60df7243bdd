# Structure study tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer structure.tcl]

set spec [spec::read [file join $root specs ifvga.tcl]]
set inputs [structure::inputs $spec]

# Ceiling and pole checks
test ceiling-under {a ceiling of 1.29 times its target is refused, naming the state and the shortfall} -body {
    structure::ceiling_check "section 1 (6 dB)" high [expr {1.29 * 2.0}] 2.0
} -result {section 1 (6 dB) high state: ceiling 1.290 times its target, 0.010 under the 1.30 rule}

test ceiling-over {a ceiling of 1.31 times its target passes} -body {
    structure::ceiling_check "section 1 (6 dB)" low 1.31 1.0
} -result {}

test pole-over {a roll-off just over its share is refused with the load that equation 3.11 allows} -body {
    structure::pole_check "section 2 (6 dB)" 0.1001 0.1 70e6 100e-15 1e-4 2000.0
} -match glob -result {section 2 (6 dB): roll-off 0.100 dB at 70 MHz, 0.000 dB over its 0.100 dB share; Rc 2000 ohm against * ohm that equation 3.11 allows}

test pole-under {a roll-off just under its share passes} -body {
    structure::pole_check "section 2 (6 dB)" 0.0999 0.1 70e6 100e-15 1e-4 2000.0
} -result {}

# Picks of the worse and the better
test worse-high {the worse state is the high one when it loads more} -body {
    structure::worse_input {input_capacitance 60e-15} {input_capacitance 40e-15}
} -result 6e-14

test worse-low {the worse state is the low one when it loads more} -body {
    structure::worse_input {input_capacitance 40e-15} {input_capacitance 60e-15}
} -result 6e-14

proc candidate {name current binding stretch} {
    return [dict create name $name current $current binding $binding stretch $stretch]
}

test cheaper-first {of two chains that meet every budget the cheaper comes first, in either order} -body {
    set cheap [candidate cheap 1.5e-3 {} {}]
    set dear [candidate dear 1.9e-3 {} {}]
    list [lmap chain [lsort -command structure::better [list $cheap $dear]] {dict get $chain name}] \
        [lmap chain [lsort -command structure::better [list $dear $cheap]] {dict get $chain name}]
} -result {{cheap dear} {cheap dear}}

test passing-first {a chain that meets every budget comes before a cheaper one that misses} -body {
    set miss [candidate miss 1.0e-3 {{droop}} {}]
    set pass [candidate pass 2.0e-3 {} {}]
    list [lmap chain [lsort -command structure::better [list $miss $pass]] {dict get $chain name}] \
        [lmap chain [lsort -command structure::better [list $pass $miss]] {dict get $chain name}]
} -result {{pass miss} {pass miss}}

test stretch-first {among passing chains, more stretch rows met come before less current} -body {
    set noisy [candidate noisy 1.0e-3 {} {{noise}}]
    set quiet [candidate quiet 2.0e-3 {} {}]
    list [lmap chain [lsort -command structure::better [list $noisy $quiet]] {dict get $chain name}] \
        [lmap chain [lsort -command structure::better [list $quiet $noisy]] {dict get $chain name}]
} -result {{quiet noisy} {quiet noisy}}

test fewer-misses-first {among chains that miss, the fewer misses come first} -body {
    set one [candidate one 3.0e-3 {a} {}]
    set two [candidate two 1.0e-3 {a b} {}]
    list [lmap chain [lsort -command structure::better [list $two $one]] {dict get $chain name}] \
        [lmap chain [lsort -command structure::better [list $one $two]] {dict get $chain name}]
} -result {{one two} {one two}}

# Gain code
test code-bits {stage 1 follows g3 and stage 4 follows g0} -body {
    list [lmap stage {1 2 3 4} {structure::state_of $stage 8}] [lmap stage {1 2 3 4} {structure::state_of $stage 7}]
} -result {{high low low low} {low high high high}}

# Inputs
test inputs-locked {the load, source, compression and noise limits come from the locked file} -body {
    dict filter $inputs key load_capacitance source_resistance compression_vpp noise_figure_db
} -result {load_capacitance 1.5e-13 source_resistance 50 compression_vpp 0.5 noise_figure_db 10.0}

test inputs-missing {a specification without its droop allocation fails} -body {
    structure::inputs [dict remove $spec droop_allocation_db]
} -returnCodes error -result {spec: droop_allocation_db is missing}

test inputs-garbled {a specification whose offset budget is text fails} -body {
    structure::inputs [dict replace $spec offset_sigma_mv fourteen]
} -returnCodes error -result {spec: offset_sigma_mv is not a number: fourteen}

test inputs-points {a specification without a cold point fails} -body {
    structure::inputs [dict replace $spec study_points {hot {ss_wcs 95} typical {tt 27}}]
} -returnCodes error -result {structure: study_points has no cold point}

test limits-garbled {a limits file with a line it cannot read fails} -body {
    spec::limits [dict create limits [file join $root tests cases limits_garbled.toml]]
} -returnCodes error -match glob -result {*limits_garbled.toml line 4 is not key = value*}

test limits-missing {a limits file that is not there fails} -body {
    spec::limits [dict create limits [file join $root tests cases nowhere.toml]]
} -returnCodes error -match glob -result {spec: no limits file at *nowhere.toml}

test limits-nameless {a spec table without its name fails} -body {
    spec::limits [dict create limits [file join $root tests cases limits_nameless.toml]]
} -returnCodes error -match glob -result {*has a spec table without a name}

# Budget checks
test linear-over {a three-sigma input offset just over the linear range is refused} -body {
    structure::linear_check "section 4 (6 dB)" [expr {0.0401 / 3.0}] 0.040
} -result {section 4 (6 dB): three-sigma input offset 40.1 mV over its 40.0 mV linear range}

test linear-under {a three-sigma input offset just under the linear range passes} -body {
    structure::linear_check "section 4 (6 dB)" [expr {0.0399 / 3.0}] 0.040
} -result {}

test offset-over {an output offset sigma just over 14 mV is refused} -body {
    structure::budget_check "output offset sigma" 0.01401 0.014 mV 1e3
} -result {output offset sigma 14.01 mV over the 14.00 mV budget}

test offset-under {an output offset sigma just under 14 mV passes} -body {
    structure::budget_check "output offset sigma" 0.01399 0.014 mV 1e3
} -result {}

test droop-over {a droop just over the allocation is refused} -body {
    structure::budget_check droop 0.801 0.8 dB 1.0
} -result {droop 0.80 dB over the 0.80 dB budget}

test droop-under {a droop just under the allocation passes} -body {
    structure::budget_check droop 0.799 0.8 dB 1.0
} -result {}

# Coupling pair against a hand calculation
test coupling-hand {the cmim pair, rhigh and the next input divide as their impedances do} -body {
    set frequency 1e6
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set input 60e-15
    lassign [structure::coupling $inputs [list 0.0 [expr {$omega * $input}]] $frequency] seen ratio
    set shunt [expr {1.0 / hypot(1.0 / 1e6, $omega * $input)}]
    set series [expr {1.0 / ($omega * 2e-12)}]
    set phase [expr {atan2($omega * $input, 1.0 / 1e6)}]
    set hand [expr {$shunt / hypot($shunt * cos(-$phase), $shunt * sin(-$phase) - $series)}]
    expr {abs([structure::magnitude $ratio] / $hand - 1.0) < 1e-9}
} -result 1

# Chain compression against a hand calculation
test fundamental-tanh {the fundamental of a tanh stage matches a fine integration} -body {
    set points {}
    for {set step -400} {$step <= 400} {incr step} {
        set x [expr {$step / 100.0}]
        lappend points [list $x [expr {tanh($x)}]]
    }
    set sum 0.0
    set count 4000
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2.0 * acos(-1) * ($index + 0.5) / $count}]
        set sum [expr {$sum + tanh(1.2 * sin($angle)) * sin($angle)}]
    }
    set hand [expr {2.0 * $sum / $count}]
    expr {abs([structure::fundamental [list [list 1.0 $points]] 1.2 32] - $hand) < 2e-3}
} -result 1

# Noise figure against a hand calculation
test noise-figure-hand {the noise figure is one plus the input noise resistance over 100 ohm} -body {
    set kt [expr {$mosform::boltzmann * 300.15}]
    set operating {temp 27 load 2000.0 pair {gamma 0.8 flicker_hz 0.0} bleed {gm 0.0}}
    set view {gm 2e-3 gmb 0.0 gds 0.0 degeneration 200.0}
    set evaluation [dict create sections [list \
        [dict create operating $operating view $view coupling_loss_db 0.0 gain_signal_db 6.0] \
        [dict create operating $operating view $view coupling_loss_db 0.0 gain_signal_db 6.0]]]
    set noise [structure::noise {} $inputs $evaluation]
    set one [expr {2.0 * (0.8 / 2e-3 + 200.0 + 1.0 / 2000.0 / (2e-3 / 1.4) ** 2)}]
    set hand [expr {$one + $one / pow(10.0, 6.0 / 10.0)}]
    list [expr {abs([dict get $noise resistance] / $hand - 1.0) < 1e-9}] \
        [format %.3f [expr {[dict get $noise figure_db] - 10.0 * log10(1.0 + $hand / 100.0)}]]
} -result {1 0.000}

# A chain of the study's sections
set design_point [structure::conditions $spec {ss_wcs 95}]
set typical [structure::conditions $spec {tt 27}]
set reference [dict get [mosform::design_reference $typical $design_point 1.3e-7 15] reference]
set six [structure::sized {gain_db 6 length 1.3e-7 units 2 x 0.4 k 0 low least cs_ratio 0} $inputs $design_point $reference]
set three [structure::sized {gain_db 3 length 1.3e-7 units 2 x 0.5 k 0 low least cs_ratio 0} $inputs $design_point $reference]
set chain [structure::chain {{6 6 6 6} {6 6} {6} {3}} [dict create 6 $six 3 $three] "" stage3 $reference 1.3e-7 15]

test section-sized {the 6 dB section reaches its gain with the ceiling rule in both states} -body {
    set screen [dict get $six screen]
    puts [format "  Rc %.0f ohm, Re %.0f ohm, ceilings %.2f and %.2f, margins %.0f and %.0f mV" \
        [dict get $six rc] [dict get $six re] [dict get $screen ceiling_high] [dict get $screen ceiling_low] \
        [expr {[dict get $screen margin_high] * 1e3}] [expr {[dict get $screen margin_low] * 1e3}]]
    list [dict get $six limit] [structure::screen $six 0.1]
} -result {gain {}}

test droop-sum {the chain's droop is its sections' roll-offs and the coupling loss at 1 MHz} -body {
    set evaluation [structure::evaluate $chain $inputs $design_point $reference 15]
    set sum 0.0
    foreach figure [dict get $evaluation sections] {
        set sum [expr {$sum + [dict get $figure rolloff_db]}]
    }
    set coupled 0.0
    lassign [structure::response $chain [dict get $evaluation views] $inputs 1e6] gains ratios
    lassign [structure::response $chain [dict get $evaluation views] $inputs 70e6] gains signal
    foreach low $ratios high $signal {
        set coupled [expr {$coupled + 20.0 * log10([structure::magnitude $low] / [structure::magnitude $high])}]
    }
    puts [format "  droop %.3f dB, roll-offs %.3f dB, coupling %.3f dB" [dict get $evaluation droop_db] $sum $coupled]
    expr {abs([dict get $evaluation droop_db] - $sum - $coupled) < 1e-9}
} -result 1

test loop-holds-replica {the loop reference holds the replica's DC gain at its target at the cold end} -body {
    set cold [structure::conditions $spec {ss_wcs -25}]
    set cold_reference [structure::loop_reference $chain $cold]
    format %.2f [structure::replica_gain $six $cold $cold_reference]
} -result 6.00

test area-hand {the area of one section is its leaf cells, resistors and coupling pair} -body {
    set single [dict create sections [list [dict merge $six {stage 2 coupled 1}]]]
    set hand [expr {(2 + 1) * 66.4 + 2 * 2 * 86.2 + (2 - 1) * (89.8 + 2 * 86.2) + 2.0 * 2e-12 * 1e15 / 1.5}]
    foreach name {rc re re_low} {
        set geometry [schematic::rppd_geometry [dict get $six $name]]
        set hand [expr {$hand + 2.0 * ([dict get $geometry w] * 1e6 + 0.5) * ([dict get $geometry l] * 1e6 + 2.0)}]
    }
    expr {abs([structure::area $single $inputs] - $hand) < 1e-6}
} -result 1

test run-refused {a four-section DC run in stage 1 is refused for its offset, and a coupling pair inside it clears it} -body {
    set points [list cold [structure::conditions $spec {ss_wcs -25}] hot $design_point typical $typical \
        fast [structure::conditions $spec {ff_bcs 95}]]
    set plain [structure::weigh $chain $inputs $points]
    set split [structure::weigh [structure::chain {{6 6 6 6} {6 6} {6} {3}} [dict create 6 $six 3 $three] "" both \
        $reference 1.3e-7 15] $inputs $points]
    set linear {}
    foreach candidate [list $plain $split] {
        lappend linear [llength [lsearch -all [dict get $candidate binding] "*three-sigma input offset*"]]
    }
    puts "  runs over their linear range: [lindex $linear 0] without, [lindex $linear 1] with the pair inside stage 1"
    list [expr {[lindex $linear 0] > 0}] [lindex $linear 1]
} -result {1 0}

cleanupTests
