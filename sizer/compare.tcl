# Section predictions for the benches

source [file join [file dirname [info script]] structure.tcl]

namespace eval compare {
    # Bench load of a section load's own outputs
    variable load_output 150e-15
}

# Bench conditions of a point
# The bench takes the section's supply behind the header, the tool's sink
# reference and its bleed reference.
proc compare::conditions {point state reference operating} {
    return [dict create temp [dict get $point temp] mos [dict get $point mos] res [dict get $point res] \
        cap [dict get $point cap] supply [dict get $point vdd] reference $reference \
        state $state bleed_reference [dict get $operating bleed_reference]]
}

# Views of a section and its load with wiring in F on each output
proc compare::views {design point state reference input load {wiring 0.0}} {
    set operating [mosform::operate $design $point $state $reference $input]
    set views [list [list $state $operating [mosform::small_signal $design $operating $wiring]]]
    set sections [list [dict merge $design {coupled 0}]]
    set capacitance 0.0
    if {[llength $load] == 2} {
        set capacitance [lindex $load 1]
    } elseif {[llength $load] == 4} {
        lassign $load kind other - other_state
        set other_operating [mosform::operate $other $point $other_state $reference [dict get $operating output]]
        lappend views [list $other_state $other_operating [mosform::small_signal $other $other_operating $wiring]]
        lappend sections [dict merge $other {coupled 0}]
        variable load_output
        set capacitance $load_output
    }
    return [list [dict create sections $sections] $views $capacitance $operating]
}

# Predict the AC bench
# Returns the bench's figures for one section state with its load, and
# wiring in F on each section output where given.
proc compare::ac {design point state reference load {wiring 0.0}} {
    lassign [views $design $point $state $reference follow $load $wiring] chain views capacitance operating
    set inputs [dict create load_capacitance $capacitance frequency [dict get $point frequency]]
    set at_dc [structure::magnitude [lindex [structure::response $chain $views $inputs 0.0] 0 0]]
    set at_reference [structure::magnitude [lindex [structure::response $chain $views $inputs 1e6] 0 0]]
    set at_signal [structure::magnitude [lindex [structure::response $chain $views $inputs [dict get $point frequency]] 0 0]]
    return [dict create \
        gain_1mhz_db [expr {20.0 * log10($at_reference)}] \
        gain_70mhz_db [expr {20.0 * log10($at_signal)}] \
        rolloff_db [expr {20.0 * log10($at_reference / $at_signal)}] \
        f3db_hz [structure::section_pole $chain $views $inputs 0] \
        output_level [dict get $operating output] \
        sink_margin [dict get $operating sink_margin] \
        pair_current [dict get $operating unit] \
        dc_gain_db [expr {20.0 * log10($at_dc)}] \
        operating $operating]
}

# Predict the offset sigma of a DC-coupled run
# The first section's input sits at the given level and each next one at
# the output before it, all in the high state.
proc compare::offset {designs point reference level} {
    set squared 0.0
    foreach design $designs {
        set operating [mosform::operate $design $point high $reference $level]
        set view [mosform::small_signal $design $operating 0.0]
        set sigma [dict get [mosform::offset_sigma $design $operating $view] sigma]
        set squared [expr {($squared + $sigma ** 2) * [dict get $view gain] ** 2}]
        set level [dict get $operating output]
    }
    return [expr {sqrt($squared)}]
}

# Predict the noise bench
# Returns the input noise of a section in its high state. A section load
# adds its own noise at its own output, not at the one the bench reads.
proc compare::noise {design point reference} {
    set frequency [dict get $point frequency]
    set operating [mosform::operate $design $point high $reference follow]
    set view [mosform::small_signal $design $operating 0.0]
    set total [mosform::input_noise $operating $view $frequency]
    set kt [expr {$mosform::boltzmann * ([dict get $point temp] + 273.15)}]
    return [dict create noise_resistance [expr {$total / (4.0 * $kt)}] \
        input_noise_70mhz [expr {sqrt($total)}]]
}

# Predict the transfer bench
# Returns the input and output where the chord gain falls 1 dB.
proc compare::transfer {design point state reference} {
    set operating [mosform::operate $design $point $state $reference follow]
    set view [mosform::small_signal $design $operating 0.0]
    set points [mosform::transfer $design $operating $view]
    lassign [mosform::compression $points 1.0] input output
    return [dict create compression_input_v $input compression_output_v $output \
        slope_gain [mosform::centre_slope $points]]
}
