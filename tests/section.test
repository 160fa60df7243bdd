# Section comparison tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer compare.tcl]
source [file join $root sizer bench.tcl]
source [file join $root sizer spread.tcl]

set spec [spec::read [file join $root specs ifvga.tcl]]
set inputs [structure::inputs $spec]
set sizes [spec::read [file join $root sizes ifvga.tcl] sizes]
set design_point [structure::conditions $spec [dict get $inputs design_point]]
set typical [structure::conditions $spec {tt 27}]

# Tolerances of the comparisons
set gain_tolerance 0.3
set rolloff_tolerance 0.05
set pole_tolerance 0.10
set temperature_tolerance 0.3
set level_step_limit 0.020
set offset_tolerance 0.20
set noise_tolerance 1.0
set compression_tolerance 0.10

# Rebuild the chosen chain
# Each section is sized again from the request that the file keeps.
set reference [dict get [mosform::design_reference $typical $design_point [dict get $sizes length] \
    [dict get $sizes gm_id]] reference]
set sections {}
set index 1
while {[dict exists $sizes section$index]} {
    set kept [dict get $sizes section$index]
    set request [dict filter $kept key gain_db length units x k low cs_ratio]
    set design [structure::sized $request $inputs $design_point $reference]
    if {[dict exists $design failed]} {
        error "section: section$index no longer sizes: [dict get $design failed]"
    }
    lappend sections [dict merge $design [dict filter $kept key name stage coupled]]
    incr index
}
set chain [dict create sections $sections reference $reference]
puts "section: [llength $sections] sections rebuilt from sizes/ifvga.tcl"

# Load of a section in the chain
proc load_of {index} {
    global chain inputs
    set sections [dict get $chain sections]
    if {$index + 1 < [llength $sections]} {
        return [list section [lindex $sections [expr {$index + 1}]] state high]
    }
    return [list capacitance [dict get $inputs load_capacitance]]
}

# Run the AC bench and the prediction at one point
proc ac_pair {label design point state load} {
    global chain
    set reference [structure::loop_reference $chain $point]
    set predicted [compare::ac $design $point $state $reference $load]
    set conditions [compare::conditions $point $state $reference [dict get $predicted operating]]
    set simulated [bench::ac $design $conditions $load [run_folder section_$label]]
    return [list $predicted $simulated]
}

# Distinct sections with their first place in the chain
set distinct [dict create]
set index 0
foreach design [dict get $chain sections] {
    if {![dict exists $distinct [dict get $design name]]} {
        dict set distinct [dict get $design name] [list $design $index]
    }
    incr index
}

test sizes-current {the sizes file holds what the tool sizes now} -body {
    set stale {}
    foreach design [dict get $chain sections] number [lmap index [mosform::range 1 [llength $sections]] {set index}] {
        set kept [dict get $sizes section$number]
        foreach key {rc re re_low} {
            if {abs([dict get $design $key] / [dict get $kept $key] - 1.0) > 0.005} {
                lappend stale "section$number $key"
            }
        }
        foreach key {units low_units bleed} {
            if {[dict get $design $key] != [dict get $kept $key]} {
                lappend stale "section$number $key"
            }
        }
    }
    set stale
} -result {}

# Gain and roll-off of every state
foreach {point_name point} [list tt $typical ss $design_point] {
    dict for {name entry} $distinct {
        lassign $entry design index
        foreach state {high low} {
            test gain-$name-$state-$point_name "the $name section's $state state at $point_name meets its AC run within $gain_tolerance dB and $rolloff_tolerance dB of roll-off" -body {
                lassign [ac_pair ${name}_${state}_$point_name $design $point $state [load_of $index]] predicted simulated
                set gain_error [expr {[dict get $predicted gain_70mhz_db] - [dict get $simulated gain_70mhz_db]}]
                set rolloff_error [expr {[dict get $predicted rolloff_db] - [dict get $simulated rolloff_db]}]
                puts [format "  %s %s %s: gain %.3f / %.3f dB, roll-off %.4f / %.4f dB, margin %.0f / %.0f mV" \
                    $name $state $point_name [dict get $predicted gain_70mhz_db] [dict get $simulated gain_70mhz_db] \
                    [dict get $predicted rolloff_db] [dict get $simulated rolloff_db] \
                    [expr {[dict get $predicted sink_margin] * 1e3}] [expr {[dict get $simulated sink_margin] * 1e3}]]
                list [expr {abs($gain_error) <= $gain_tolerance}] [expr {abs($rolloff_error) <= $rolloff_tolerance}]
            } -result {1 1}
        }
    }
}

# Pole of the highest-gain state
set highest ""
dict for {name entry} $distinct {
    if {$highest eq "" || [dict get [lindex $entry 0] gain_db] > [dict get [lindex [dict get $distinct $highest] 0] gain_db]} {
        set highest $name
    }
}
foreach {point_name point} [list tt $typical ss $design_point] {
    lassign [dict get $distinct $highest] design index
    foreach {load_name load} [list unloaded {} loaded [load_of $index]] {
        test pole-$highest-$load_name-$point_name "the $highest section's pole, $load_name, at $point_name is within 10 % of its AC run" -body {
            lassign [ac_pair ${highest}_pole_${load_name}_$point_name $design $point high $load] predicted simulated
            set error [expr {[dict get $predicted f3db_hz] / [dict get $simulated f3db_hz] - 1.0}]
            puts [format "  %s %s %s: pole %.0f / %.0f MHz, %+.1f %%" $highest $load_name $point_name \
                [expr {[dict get $predicted f3db_hz] / 1e6}] [expr {[dict get $simulated f3db_hz] / 1e6}] [expr {$error * 100}]]
            expr {abs($error) <= $pole_tolerance}
        } -result 1
    }
}

# Low state over temperature and the level step
foreach corner {ss_wcs ff_bcs} {
    dict for {name entry} $distinct {
        lassign $entry design index
        test low-temperature-$name-$corner "the $name section's low state at $corner moves at most $temperature_tolerance dB from -25 C to 95 C" -body {
            set gains {}
            foreach temperature {-25 95} {
                set point [structure::conditions $spec [list $corner $temperature]]
                lassign [ac_pair ${name}_low_${corner}_$temperature $design $point low [load_of $index]] predicted simulated
                lappend gains [dict get $simulated gain_70mhz_db]
            }
            puts [format "  %s low at %s: %.3f dB at -25 C, %.3f dB at 95 C" $name $corner {*}$gains]
            expr {abs([lindex $gains 1] - [lindex $gains 0]) <= $temperature_tolerance}
        } -result 1
    }
}
dict for {name entry} $distinct {
    lassign $entry design index
    test level-step-$name "the $name section's output level steps at most 20 mV between its states at ss_wcs 95 C" -body {
        set levels {}
        foreach state {high low} {
            lassign [ac_pair ${name}_level_$state $design $design_point $state [load_of $index]] predicted simulated
            lappend levels [dict get $simulated output_level]
        }
        set step [expr {[lindex $levels 1] - [lindex $levels 0]}]
        puts [format "  %s level step %.1f mV" $name [expr {$step * 1e3}]]
        expr {abs($step) <= $level_step_limit}
    } -result 1
}

# The kit study's 12 dB bleed section
test pole-bleed-twelve {the tool's pole of the study's 12 dB bleed section is within 10 % of its AC run} -body {
    set request {gain_db 12 length 5e-7 units 5 x 0.6 k 0.75 low full cs_ratio 0}
    set bleed_reference [dict get [mosform::design_reference $typical $design_point 5e-7 12] reference]
    set design [mosform::size_high $request $design_point $bleed_reference]
    dict set design name twelve
    set load [list section $design state high]
    set predicted [compare::ac $design $design_point high $bleed_reference $load]
    set conditions [compare::conditions $design_point high $bleed_reference [dict get $predicted operating]]
    set simulated [bench::ac $design $conditions $load [run_folder section_bleed_twelve]]
    set error [expr {[dict get $predicted f3db_hz] / [dict get $simulated f3db_hz] - 1.0}]
    puts [format "  12 dB bleed section, %d fingers a side: pole %.0f / %.0f MHz, %+.1f %%, gain %.2f / %.2f dB" \
        [dict get $design bleed] [expr {[dict get $predicted f3db_hz] / 1e6}] \
        [expr {[dict get $simulated f3db_hz] / 1e6}] [expr {$error * 100}] \
        [dict get $predicted gain_1mhz_db] [dict get $simulated gain_1mhz_db]]
    expr {abs($error) <= $pole_tolerance}
} -result 1

# Offset of the DC-coupled part
test offset-dc-coupled {the predicted offset sigma of the DC-coupled part is within 20 % of 40 seeds} -body {
    set run {}
    foreach design [dict get $chain sections] {
        if {[dict get $design coupled]} {
            set run {}
        }
        lappend run $design
    }
    set point_reference [structure::loop_reference $chain $typical]
    set level [structure::bias_level [lindex $run 0] $typical $point_reference]
    set predicted [compare::offset $run $typical $point_reference $level]
    set conditions [dict create mos tt res typ cap typ supply [dict get $typical vdd] temp 27 \
        reference $point_reference cascode 0.7 bleed_reference 0 input_level $level]
    set measured [spread::offset $run $conditions 40 1 4 [run_folder section_offset]]
    set error [expr {$predicted / [dict get $measured sigma] - 1.0}]
    puts [format "  %d sections: %.1f mV predicted, %.1f mV over 40 seeds, %+.1f %%" [llength $run] \
        [expr {$predicted * 1e3}] [expr {[dict get $measured sigma] * 1e3}] [expr {$error * 100}]]
    expr {abs($error) <= $offset_tolerance}
} -result 1

# Noise of the first section
test noise-first {the first section's predicted input noise is within 1 dB of its noise run} -body {
    set first [lindex [dict get $chain sections] 0]
    set point_reference [structure::loop_reference $chain $typical]
    set predicted [compare::noise $first $typical $point_reference]
    set operating [mosform::operate $first $typical high $point_reference follow]
    set conditions [dict create mos tt res typ cap typ supply [dict get $typical vdd] temp 27 \
        reference $point_reference cascode 0.7 bleed_reference [dict get $operating bleed_reference] \
        input_level [dict get $operating output]]
    set measured [spread::noise $first $conditions [load_of 0] [run_folder section_noise]]
    set error [expr {10.0 * log10([dict get $predicted noise_resistance] / [dict get $measured noise_resistance])}]
    puts [format "  %s: %.0f ohm predicted, %.0f ohm simulated, %+.2f dB" [dict get $first name] \
        [dict get $predicted noise_resistance] [dict get $measured noise_resistance] $error]
    expr {abs($error) <= $noise_tolerance}
} -result 1

# Compression of one low state
test compression-low {one low state's 1 dB compression is within 10 % of its DC transfer} -body {
    set design [lindex [dict get $chain sections] end]
    set point_reference [structure::loop_reference $chain $typical]
    set predicted [compare::transfer $design $typical low $point_reference]
    set operating [mosform::operate $design $typical low $point_reference follow]
    set measured [bench::transfer $design [compare::conditions $typical low $point_reference $operating] \
        [run_folder section_transfer]]
    set error [expr {[dict get $predicted compression_input_v] / [dict get $measured compression_input_v] - 1.0}]
    puts [format "  %s low: %.1f mV predicted, %.1f mV simulated, %+.1f %%" [dict get $design name] \
        [expr {[dict get $predicted compression_input_v] * 1e3}] [expr {[dict get $measured compression_input_v] * 1e3}] \
        [expr {$error * 100}]]
    expr {abs($error) <= $compression_tolerance}
} -result 1

test linear-range-low {the same low state's 0.1 dB linear range is within 10 % of the transfer's curve} -body {
    set design [lindex [dict get $chain sections] end]
    set point_reference [structure::loop_reference $chain $typical]
    set operating [mosform::operate $design $typical low $point_reference follow]
    set view [mosform::small_signal $design $operating 0.0]
    set predicted [mosform::linear_range [mosform::transfer $design $operating $view] 0.1]
    set curve [ngspice::columns [file join [run_folder section_transfer] transfer.data] {v-sweep vout}]
    set points [lmap input [dict get $curve v-sweep] output [dict get $curve vout] {list $input [expr {-$output}]}]
    set measured [mosform::linear_range $points 0.1]
    set error [expr {$predicted / $measured - 1.0}]
    puts [format "  %s low: %.1f mV predicted, %.1f mV from the curve, %+.1f %%" [dict get $design name] \
        [expr {$predicted * 1e3}] [expr {$measured * 1e3}] [expr {$error * 100}]]
    expr {abs($error) <= $compression_tolerance}
} -result 1

cleanupTests
