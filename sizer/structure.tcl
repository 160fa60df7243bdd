# Structure study

source [file join [file dirname [info script]] mosform.tcl]

namespace eval structure {
    # Stage forms
    # Each stage is one or more equal sections switched by its bit. A stage
    # of unequal sections would put a larger drop after a smaller one and
    # break the rule that each output level stays at or above its input.
    variable forms {
        24 {{6 6 6 6} {8 8 8} {12 12}}
        12 {{6 6} {12}}
        6 {{6} {3 3}}
        3 {{3}}
    }

    # Section sweep at the design point
    variable lengths {1.3e-7 2.5e-7 5e-7}
    variable densities {12 15 18}
    variable degenerations {0.3 0.4 0.5 0.6}
    variable counts {2 4}
    variable bleeds {3 {0} 6 {0} 8 {0 0.25} 12 {0.5 0.75}}
    variable capacitors {3 {0} 6 {0} 8 {0 0.7} 12 {0 0.7}}

    # Chain variants
    variable noise_multiples {1 2 3 4}
    variable couplings {stage2 stage3 inside both}
    variable low_choices {least full}

    # Ceiling rule of the plan
    # The low sub-pair is sized for 5 % over the rule at the design point,
    # since its ceiling falls a little at the cold end, where the loop's
    # reference is lower.
    variable rule 1.3
    variable low_target 1.365

    # Level accuracy
    # The MOS form reads a section's output level within 0.5 mV of its AC
    # bench, so an output within 1 mV of its input counts as at its input.
    # The sinks' output conductance moves each level a fraction of a
    # millivolt with the level before it.
    variable level_tolerance 1e-3
}

# Read the study's inputs from a specification
# The load, the source resistance and the compression and noise limits come
# from the locked limits file that the specification names.
proc structure::inputs {spec} {
    set inputs [dict create]
    foreach key {frequency droop_allocation_db offset_sigma_mv gain_error_share_db linear_loss_db
            coupling_capacitance coupling_resistance coupling_parasitic header_drop section_current_ma} {
        dict set inputs $key [spec::number $spec $key 0]
    }
    foreach key {design_point study_points} {
        if {![dict exists $spec $key]} {
            error "structure: specification sets no $key"
        }
        dict set inputs $key [dict get $spec $key]
    }
    foreach label {cold hot typical} {
        if {[catch {dict exists [dict get $spec study_points] $label} found] || !$found} {
            error "structure: study_points has no $label point"
        }
    }
    set limits [spec::limits $spec]
    set typical [dict get $limits corners tt params]
    dict set inputs load_capacitance [spec::number $typical cload 0]
    dict set inputs source_resistance [spec::number $typical rsource 0]
    dict set inputs compression_vpp [spec::number [dict get $limits specs compression] min 0]
    dict set inputs noise_figure_db [spec::number [dict get $limits specs noise_figure_max_gain] max 0]
    return $inputs
}

# Name the conditions of a point
proc structure::conditions {spec point} {
    lassign $point corner temperature
    return [mosform::point $corner $temperature $spec]
}

# Current of one section at a reference
proc structure::section_current {design operating} {
    return [expr {2.0 * [dict get $design units] * [dict get $operating unit]}]
}

# Size and screen one section type at the design point
# Returns the design with its screen figures. The load of a section is the
# next equal section in the worse of its states, or the block's load for a
# 3 dB section, which ends the chain.
proc structure::section {request inputs design_conditions reference} {
    variable low_target
    set sized [mosform::size_high $request $design_conditions $reference]
    set sized [mosform::size_low $sized $design_conditions $reference $low_target [dict get $request low]]
    set target [expr {pow(10.0, [dict get $sized gain_db] / 20.0)}]
    set high [mosform::state $sized $design_conditions high $reference follow 0.0]
    set low [mosform::state $sized $design_conditions low $reference follow 0.0]
    if {[dict get $sized gain_db] <= 3.0} {
        set load [dict get $inputs load_capacitance]
    } else {
        set load [worse_input $high $low]
    }
    set high [mosform::state $sized $design_conditions high $reference follow $load]

    # Place the degeneration capacitor's zero
    # A ratio of 0.7 puts the zero under the pole, as the kit study found
    # best, which costs cmim area for each section that takes it.
    set ratio [dict get $request cs_ratio]
    if {$ratio > 0} {
        set degeneration [dict get $high degeneration]
        dict set sized cs [expr {1.0 / (2.0 * acos(-1) * 2.0 * $degeneration * $ratio * [dict get $high pole])}]
        set high [mosform::state $sized $design_conditions high $reference follow $load]
    }
    set low [mosform::state $sized $design_conditions low $reference follow $load]
    dict set sized screen [dict create \
        gain_db [dict get $high gain_db] \
        ceiling_high [expr {[dict get $high ceiling] / $target}] \
        ceiling_low [dict get $low ceiling] \
        margin_high [dict get $high sink_margin] \
        margin_low [expr {min([dict get $low sink_margin], [dict get $low cascode_margin])}] \
        bleed_margin [dict get $high bleed_margin] \
        pole [dict get $high pole] \
        rolloff_db [dict get $high rolloff_db] \
        current [section_current $sized $high] \
        load $load]
    return $sized
}

# Input capacitance of the worse state
# The next section loads this one with whichever state puts more
# capacitance on its input (D8).
proc structure::worse_input {first second} {
    return [expr {max([dict get $first input_capacitance], [dict get $second input_capacitance])}]
}

# Refuse a state under the ceiling rule
# Returns an empty string for a state that holds the rule, or the reason.
proc structure::ceiling_check {name state ceiling target} {
    variable rule
    set ratio [expr {$ceiling / $target}]
    if {$ratio < $rule} {
        return [format "%s %s state: ceiling %.3f times its target, %.3f under the %.2f rule" \
            $name $state $ratio [expr {$rule - $ratio}] $rule]
    }
    return ""
}

# Refuse a section whose pole misses its droop share
# The share is the allocation split equally over the sections of the path
# at code 15. Returns an empty string or the reason, with the largest load
# that equation 3.11 allows for the share.
proc structure::pole_check {name rolloff share frequency capacitance conductance load} {
    if {$rolloff > $share} {
        set largest [mosform::load_for_rolloff $share $frequency $capacitance $conductance]
        return [format "%s: roll-off %.3f dB at %.0f MHz, %.3f dB over its %.3f dB share; Rc %.0f ohm against %.0f ohm that equation 3.11 allows" \
            $name $rolloff [expr {$frequency / 1e6}] [expr {$rolloff - $share}] $share $load $largest]
    }
    return ""
}

# Gain code to section states
# Stage 1 follows g3, the largest bit, and stage 4 follows g0.
proc structure::state_of {stage code} {
    set bit [expr {4 - $stage}]
    return [expr {($code >> $bit) & 1 ? "high" : "low"}]
}

# Key of a design for the caches
proc structure::key {design} {
    set parts {}
    foreach name {gain_db length units low_units rc re re_low bleed cs k} {
        lappend parts [format %.6g [dict get $design $name]]
    }
    if {[dict exists $design resistors]} {
        lappend parts units
    }
    return [join $parts /]
}

# Operating point, kept for each design, point, state, reference and level
proc structure::operating {design conditions state reference level} {
    variable operating_points
    set key [list [key $design] [dict get $conditions corner] [dict get $conditions temp] $state \
        [format %.9g $reference] [format %.6f $level]]
    if {![info exists operating_points] || ![dict exists $operating_points $key]} {
        set operating [mosform::operate $design $conditions $state $reference $level]
        dict set operating_points $key [list $operating [mosform::small_signal $design $operating]]
    }
    return [dict get $operating_points $key]
}

# Bias level of an AC-coupled input
# The bias is a replica of the section's own input in a chain of equal
# sections, where the input sits at the output level. Below that level the
# next equal section would see its input above its output and the run's
# levels would fall along it (D13), so the bias sits at that level.
proc structure::bias_level {design conditions reference} {
    variable bias_levels
    set key [list [key $design] [dict get $conditions corner] [dict get $conditions temp] [format %.9g $reference]]
    if {[info exists bias_levels] && [dict exists $bias_levels $key]} {
        return [dict get $bias_levels $key]
    }
    set level [dict get [mosform::operate $design $conditions high $reference follow] output]
    dict set bias_levels $key $level
    return $level
}

# DC gain of a replica in dB
proc structure::replica_gain {replica conditions reference} {
    set operating [mosform::operate $replica $conditions high $reference follow]
    return [expr {20.0 * log10([dict get [mosform::small_signal $replica $operating] gain])}]
}

# Highest-gain section of a chain, the loop's replica
proc structure::replica {chain} {
    set replica ""
    foreach design [dict get $chain sections] {
        if {$replica eq "" || [dict get $design gain_db] > [dict get $replica gain_db]} {
            set replica $design
        }
    }
    return $replica
}

# Reference that the gain loop sets at a point
# The replica is the highest-gain section's high state, in a chain of its
# own, and the loop holds its DC gain at the section's target, or at a
# target in dB that is given.
proc structure::loop_reference {chain conditions {target ""}} {
    variable references
    set replica [replica $chain]
    if {$target eq ""} {
        set target [expr {[dict get $replica gain_db] + ([dict exists $replica raise_db] ? [dict get $replica raise_db] : 0.0)}]
    }
    set key [list [key $replica] [dict get $conditions corner] [dict get $conditions temp] [format %.6f $target]]
    if {[info exists references] && [dict exists $references $key]} {
        return [dict get $references $key]
    }
    # Bracket the reference
    # A reference whose replica has no operating point counts as too high,
    # since its taps fall as the current rises.
    set start [dict get $chain reference]
    set low [expr {log(0.4 * $start)}]
    set high [expr {log(2.5 * $start)}]
    set low_error [expr {[replica_gain $replica $conditions [expr {exp($low)}]] - $target}]
    set high_error Inf

    # Narrow it by false position
    # Each step takes the straight line through the bracket's ends in log
    # reference, or the middle where an end has no gain yet, and halves the
    # error kept at an end that stays twice (the Illinois rule), so a few
    # replica solutions reach 10 udB where halving took forty.
    set reference ""
    set kept ""
    for {set step 0} {$step < 60} {incr step} {
        if {$high_error == Inf} {
            set middle [expr {($low + $high) / 2.0}]
        } else {
            set middle [expr {$high - $high_error * ($high - $low) / ($high_error - $low_error)}]
        }
        if {[catch {replica_gain $replica $conditions [expr {exp($middle)}]} gain]} {
            set high $middle
            set high_error Inf
            continue
        }
        set error [expr {$gain - $target}]
        if {abs($error) < 1e-5 || $high - $low < 1e-12} {
            set reference [expr {exp($middle)}]
            break
        }
        if {$error < 0} {
            set low $middle
            set low_error $error
            if {$kept eq "high" && $high_error != Inf} {
                set high_error [expr {$high_error / 2.0}]
            }
            set kept high
        } else {
            set high $middle
            set high_error $error
            if {$kept eq "low"} {
                set low_error [expr {$low_error / 2.0}]
            }
            set kept low
        }
    }
    if {$reference eq ""} {
        set reference [expr {exp(($low + $high) / 2.0)}]
    }
    set reached [replica_gain $replica $conditions $reference]
    if {abs($reached - $target) > 0.01} {
        error [format "structure: the loop reaches %.2f dB of the replica's %.2f dB at %s %s C" \
            $reached $target [dict get $conditions corner] [dict get $conditions temp]]
    }
    dict set references $key $reference
    return $reference
}

# Coupling network at one frequency
# The cmim pair in series with the rhigh bias and the next input to ground,
# with coupling_shunt in F on the far side where the inputs give it, such
# as the rhigh's own end. Returns the admittance that the pair puts on the
# driving node, bottom plate included, and the voltage ratio across it,
# both complex.
proc structure::coupling {inputs admittance frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set capacitance [dict get $inputs coupling_capacitance]
    set far [expr {[dict exists $inputs coupling_shunt] ? [dict get $inputs coupling_shunt] : 0.0}]
    set shunt [list [expr {[lindex $admittance 0] + 1.0 / [dict get $inputs coupling_resistance]}] \
        [expr {[lindex $admittance 1] + $omega * $far}]]
    set series [list 0.0 [expr {$omega * $capacitance}]]
    set sum [list [expr {[lindex $shunt 0] + [lindex $series 0]}] [expr {[lindex $shunt 1] + [lindex $series 1]}]]
    set ratio [mosform::divide $series $sum]
    set seen [mosform::divide [mosform::multiply $series $shunt] $sum]
    lset seen 1 [expr {[lindex $seen 1] + $omega * [dict get $inputs coupling_parasitic] * $capacitance}]
    return [list $seen $ratio]
}

# Response of a chain at one frequency
# Runs backward from the block's load. Each section's load is the next
# section's input admittance with its own complex gain, through a coupling
# pair where there is one. Returns each section's complex gain and the
# complex ratio of the coupling ahead of it, 1 where there is none, the
# admittance that each section drives and the admittance that the chain puts
# on its source.
proc structure::response {chain views inputs frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set load [list 0.0 [expr {$omega * [dict get $inputs load_capacitance]}]]
    set gains {}
    set ratios {}
    set loads {}
    set sections [dict get $chain sections]
    for {set index [expr {[llength $sections] - 1}]} {$index >= 0} {incr index -1} {
        set view [lindex $views $index 2]
        set loads [linsert $loads 0 $load]
        set gain [mosform::response $view $load $frequency]
        set admittance [mosform::input_admittance $view $gain $frequency]
        set ratio {1.0 0.0}
        if {[dict get [lindex $sections $index] coupled] && $frequency > 0} {
            lassign [coupling $inputs $admittance $frequency] admittance ratio
        }
        set gains [linsert $gains 0 $gain]
        set ratios [linsert $ratios 0 $ratio]
        set load $admittance
    }
    return [list $gains $ratios $loads $load]
}

# Magnitude of a complex number
proc structure::magnitude {value} {
    return [expr {hypot([lindex $value 0], [lindex $value 1])}]
}

# Frequency where one section's gain falls 3 dB under its DC value
proc structure::section_pole {chain views inputs index} {
    set dc [magnitude [lindex [lindex [response $chain $views $inputs 0.0] 0] $index]]
    set low 1e6
    set high 1e11
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set gain [magnitude [lindex [lindex [response $chain $views $inputs $middle] 0] $index]]
        if {$gain > $dc / sqrt(2.0)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$low >= 0.99e11} {
        error "structure: section [expr {$index + 1}] stays within 3 dB up to 100 GHz"
    }
    return [expr {sqrt($low * $high)}]
}

# Evaluate a chain at one point and code
# Levels run forward from each bias, loads run backward from the block's
# load, and each section's gain, pole and margins are read with its real
# load. Returns a dict of the sections' figures and the chain's.
proc structure::evaluate {chain inputs conditions reference code} {
    variable rule
    variable level_tolerance
    set sections [dict get $chain sections]
    set count [llength $sections]
    set frequency [dict get $inputs frequency]

    # Run the levels forward
    set views {}
    set level ""
    foreach design $sections {
        set state [state_of [dict get $design stage] $code]
        if {$level eq "" || [dict get $design coupled]} {
            set level [bias_level $design $conditions $reference]
        }
        lassign [operating $design $conditions $state $reference $level] operating view
        lappend views [list $state $operating $view]
        set level [dict get $operating output]
    }

    # Read the chain at DC, 1 MHz and the signal frequency
    lassign [response $chain $views $inputs 0.0] dc_gains
    lassign [response $chain $views $inputs 1e6] reference_gains reference_ratios - reference_input
    lassign [response $chain $views $inputs $frequency] signal_gains signal_ratios signal_loads signal_input
    set omega [expr {2.0 * acos(-1) * $frequency}]

    # Read each section
    set figures {}
    set reasons {}
    set total_dc 0.0
    set total_reference 0.0
    set total_signal 0.0
    set current 0.0
    for {set index 0} {$index < $count} {incr index} {
        set design [lindex $sections $index]
        lassign [lindex $views $index] state operating view
        set name "section [expr {$index + 1}] ([dict get $design gain_db] dB)"
        set dc [magnitude [lindex $dc_gains $index]]
        set at_reference [magnitude [lindex $reference_gains $index]]
        set at_signal [magnitude [lindex $signal_gains $index]]
        set coupling_reference [magnitude [lindex $reference_ratios $index]]
        set coupling_signal [magnitude [lindex $signal_ratios $index]]
        set total_dc [expr {$total_dc + 20.0 * log10($dc)}]
        set total_reference [expr {$total_reference + 20.0 * log10($at_reference * $coupling_reference)}]
        set total_signal [expr {$total_signal + 20.0 * log10($at_signal * $coupling_signal)}]
        set current [expr {$current + [section_current $design $operating]}]
        set target [expr {$state eq "high" ? pow(10.0, [dict get $design gain_db] / 20.0) : 1.0}]
        set margin [expr {min([dict get $operating sink_margin], [dict get $operating cascode_margin],
            [dict get $operating bleed_margin])}]
        set reason [ceiling_check $name $state [dict get $view ceiling] $target]
        if {$reason ne ""} {
            lappend reasons $reason
        }
        if {$margin < 0} {
            lappend reasons [format "%s %s state: sink margin %.0f mV" $name $state [expr {$margin * 1e3}]]
        }
        if {[dict get $operating output] < [dict get $operating input] - $level_tolerance} {
            lappend reasons [format "%s %s state: output level %.3f V under its input level %.3f V" \
                $name $state [dict get $operating output] [dict get $operating input]]
        }
        lappend figures [dict create name $name state $state operating $operating view $view \
            gain_db [expr {20.0 * log10($dc)}] gain_signal_db [expr {20.0 * log10($at_signal)}] \
            rolloff_db [expr {20.0 * log10($at_reference / $at_signal)}] \
            ceiling [expr {[dict get $view ceiling] / $target}] \
            margin $margin coupling_loss_db [expr {-20.0 * log10($coupling_signal)}] \
            load [expr {[lindex $signal_loads $index 1] / $omega}]]
    }
    return [dict create sections $figures views $views reasons $reasons gain_db $total_dc \
        gain_reference_db $total_reference gain_signal_db $total_signal \
        droop_db [expr {$total_reference - $total_signal}] current $current reference $reference \
        input_reference $reference_input input_signal $signal_input]
}

# Transfer of a state, kept
proc structure::transfer {design figure} {
    variable transfers
    set operating [dict get $figure operating]
    set key [list [key $design] [dict get $operating state] [dict get $operating temp] \
        [format %.9g [dict get $operating reference]] [format %.6f [dict get $operating input]]]
    if {![info exists transfers] || ![dict exists $transfers $key]} {
        dict set transfers $key [mosform::transfer $design $operating [dict get $figure view]]
    }
    return [dict get $transfers $key]
}

# Refuse an input offset outside the linear range (D25)
proc structure::linear_check {name sigma range} {
    if {3.0 * $sigma > $range} {
        return [format "%s: three-sigma input offset %.1f mV over its %.1f mV linear range" \
            $name [expr {3e3 * $sigma}] [expr {1e3 * $range}]]
    }
    return ""
}

# Refuse a figure over its budget
# Returns an empty string or the reason, in the figure's own words.
proc structure::budget_check {what value budget unit scale} {
    if {$value > $budget} {
        return [format "%s %.2f %s over the %.2f %s budget" $what [expr {$value * $scale}] $unit \
            [expr {$budget * $scale}] $unit]
    }
    return ""
}

# Offsets of a chain at code 15
# Each DC-coupled run gathers the offsets of its sections, each multiplied
# by the gains behind it. Returns each section's own sigma, the sigma at
# its input from its run, its linear range for the study's loss, and the
# output sigma of the run that ends at the output.
proc structure::offsets {chain inputs evaluation} {
    set sections [dict get $chain sections]
    set loss [dict get $inputs linear_loss_db]
    set own {}
    set accumulated {}
    set ranges {}
    set reasons {}
    set gathered 0.0
    foreach design $sections figure [dict get $evaluation sections] {
        if {[dict get $design coupled]} {
            set gathered 0.0
        }
        set sigma [dict get [mosform::offset_sigma $design [dict get $figure operating] [dict get $figure view]] sigma]
        set at_input [expr {sqrt($gathered + $sigma ** 2)}]
        set range [mosform::linear_range [transfer $design $figure] $loss]
        lappend own $sigma
        lappend accumulated $at_input
        lappend ranges $range
        set reason [linear_check [dict get $figure name] $at_input $range]
        if {$reason ne ""} {
            lappend reasons $reason
        }
        set gain [expr {pow(10.0, [dict get $figure gain_db] / 20.0)}]
        set gathered [expr {$at_input ** 2 * $gain ** 2}]
    }
    return [dict create own $own accumulated $accumulated ranges $ranges \
        output [expr {sqrt($gathered)}] reasons $reasons]
}

# One dB compression of a chain at 70 MHz
# Each section is its static transfer and each coupling pair its divider, so
# the chain is memoryless. A sine of rising amplitude runs through it and
# the fundamental at the output is read. Returns the output in V
# differential peak to peak where the fundamental falls 1 dB.
proc structure::compression {chain inputs evaluation} {
    set stages {}
    set small 1.0
    foreach design [dict get $chain sections] figure [dict get $evaluation sections] {
        set points [transfer $design $figure]
        set divider [expr {pow(10.0, -[dict get $figure coupling_loss_db] / 20.0)}]
        lappend stages [list $divider $points]
        set small [expr {$small * $divider * [mosform::centre_slope $points]}]
    }
    set phases 32
    set floor [expr {pow(10.0, -1.0 / 20.0)}]
    set low 1e-5
    set high 2.0
    if {[fundamental $stages $high $phases] / ($high * $small) > $floor} {
        error "structure: the chain does not compress by 1 dB below a 2 V input"
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[fundamental $stages $middle $phases] / ($middle * $small) > $floor} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {2.0 * [fundamental $stages $low $phases]}]
}

# Fundamental at the output for an input sine
proc structure::fundamental {stages amplitude phases} {
    set sum 0.0
    for {set index 0} {$index < $phases} {incr index} {
        set angle [expr {2.0 * acos(-1) * ($index + 0.5) / $phases}]
        set value [expr {$amplitude * sin($angle)}]
        foreach stage $stages {
            lassign $stage divider points
            set value [mosform::apply $points [expr {$value * $divider}]]
        }
        set sum [expr {$sum + $value * sin($angle)}]
    }
    return [expr {2.0 * $sum / $phases}]
}

# Noise figure of a chain
# Each section's input noise refers back through the gains and coupling
# before it, at the signal frequency. Returns the input noise resistance
# and the noise figure against the source's differential resistance.
proc structure::noise {chain inputs evaluation} {
    set frequency [dict get $inputs frequency]
    set temperature [dict get [lindex [dict get $evaluation sections] 0] operating temp]
    set kt [expr {$mosform::boltzmann * ($temperature + 273.15)}]
    set total 0.0
    set gain 1.0
    set first ""
    foreach figure [dict get $evaluation sections] {
        set gain [expr {$gain * pow(10.0, -[dict get $figure coupling_loss_db] / 20.0)}]
        set noise [mosform::input_noise [dict get $figure operating] [dict get $figure view] $frequency]
        if {$first eq ""} {
            set first $noise
        }
        set total [expr {$total + $noise / $gain ** 2}]
        set gain [expr {$gain * pow(10.0, [dict get $figure gain_signal_db] / 20.0)}]
    }
    set source [expr {2.0 * [dict get $inputs source_resistance]}]
    set resistance [expr {$total / (4.0 * $kt)}]
    return [dict create resistance $resistance first [expr {$first / (4.0 * $kt)}] \
        figure_db [expr {10.0 * log10(1.0 + $resistance / $source)}]]
}

# Area of a chain from its leaf cells
# A pair unit is one unit_pair cell, a sink unit one tail_switch, a cascode
# one unit_pair at L 0.5 um, a resistor its rppd body, a capacitor its cmim
# at 1.5 fF/um2, and a bleed finger 10 um by 1 um with its spacing. These
# are estimates until the sections are tiled.
proc structure::area {chain inputs} {
    set pair_areas {130 66.4 250 74.0 500 89.8}
    set sink 86.2
    set density 1.5
    set total 0.0
    foreach design [dict get $chain sections] {
        set units [dict get $design units]
        set low_units [dict get $design low_units]
        set pair [dict get $pair_areas [expr {round([dict get $design length] * 1e9)}]]
        set total [expr {$total + ($units + $low_units) * $pair + 2 * $units * $sink
            + ($units - $low_units) * (89.8 + 2 * $sink)}]
        foreach name {rc re re_low} {
            set geometry [schematic::rppd_geometry [dict get $design $name]]
            set total [expr {$total + 2.0 * ([dict get $geometry w] * 1e6 + 0.5) * ([dict get $geometry l] * 1e6 + 2.0)}]
        }
        set total [expr {$total + [dict get $design cs] * 1e15 / $density + 2.0 * [dict get $design bleed] * 25.0}]
        if {[dict get $design coupled]} {
            set total [expr {$total + 2.0 * [dict get $inputs coupling_capacitance] * 1e15 / $density}]
        }
    }
    return $total
}

# Build a chain from a stage form and a section for each gain
# The first section of stage 2 always sits behind the cmim pair. The
# coupling choice adds a pair ahead of stage 3, one inside stage 1 after its
# first half of sections, or both.
proc structure::chain {form choices first coupling reference length gm_id} {
    set sections {}
    set stage 0
    foreach gains $form {
        incr stage
        set position 0
        foreach gain $gains {
            set design [dict get $choices $gain]
            if {$stage == 1 && $position == 0 && $first ne ""} {
                set design $first
            }
            set coupled [expr {($stage == 2 && $position == 0)
                || ($coupling in {stage3 both} && $stage == 3 && $position == 0)
                || ($coupling in {inside both} && $stage == 1 && $position == [llength $gains] / 2
                    && [llength $gains] > 1)}]
            dict set design stage $stage
            dict set design coupled $coupled
            lappend sections $design
            incr position
        }
    }
    return [dict create sections $sections form $form coupling $coupling reference $reference \
        length $length gm_id $gm_id]
}

# Weigh one chain at every study point
# Returns the chain with its figures and the reasons it misses, split into
# binding and stretch. The stretch rows are read only for a chain that
# meets every binding check, unless asked for always.
proc structure::weigh {chain inputs points {stretch_always 0}} {
    variable rule
    set binding {}
    set stretch {}
    set results [dict create]
    set count [llength [dict get $chain sections]]
    set share [expr {[dict get $inputs droop_allocation_db] / $count}]
    set signals {}
    set worst_offset 0.0
    set current 0.0
    foreach {label conditions} $points {
        if {[catch {loop_reference $chain $conditions} reference]} {
            lappend binding "$label: $reference"
            continue
        }
        if {[catch {
            set high [evaluate $chain $inputs $conditions $reference 15]
            set low [evaluate $chain $inputs $conditions $reference 0]
            set offsets [offsets $chain $inputs $high]
        } message]} {
            lappend binding "$label: $message"
            continue
        }
        foreach reason [concat [dict get $high reasons] [dict get $low reasons]] {
            lappend binding "$label: $reason"
        }
        foreach reason [dict get $offsets reasons] {
            lappend binding "$label: $reason"
        }
        set worst_offset [expr {max($worst_offset, [dict get $offsets output])}]
        set current [expr {max($current, [dict get $high current])}]
        lappend signals [dict get $high gain_signal_db]

        # Check each section's pole and the chain's droop
        if {[dict get $conditions corner] ne "tt"} {
            foreach figure [dict get $high sections] {
                set view [dict get $figure view]
                set degenerated [expr {[dict get $view gds] / (1.0 + ([dict get $view gm] + [dict get $view gmb]
                    + [dict get $view gds]) * [dict get $view degeneration])}]
                set reason [pole_check [dict get $figure name] [dict get $figure rolloff_db] $share \
                    [dict get $inputs frequency] [expr {[dict get $view capacitance] + [dict get $figure load]}] \
                    [expr {[dict get $view conductance] - 1.0 / [dict get $figure operating load] + $degenerated}] \
                    [dict get $figure operating load]]
                if {$reason ne ""} {
                    lappend binding "$label: $reason"
                }
            }
            set reason [budget_check "droop" [dict get $high droop_db] [dict get $inputs droop_allocation_db] dB 1.0]
            if {$reason ne ""} {
                lappend binding "$label: $reason"
            }
        }
        dict set results $label [dict create high $high low $low offsets $offsets]
    }
    if {[llength $signals] == [llength $points] / 2} {
        set spread [expr {([tcl::mathfunc::max {*}$signals] - [tcl::mathfunc::min {*}$signals]) / 2.0}]
        set reason [budget_check "spread of the code 15 gain at the signal frequency" $spread \
            [dict get $inputs gain_error_share_db] dB 1.0]
        if {$reason ne ""} {
            lappend binding $reason
        }
    } else {
        set spread Inf
    }
    set reason [budget_check "output offset sigma" $worst_offset [expr {[dict get $inputs offset_sigma_mv] * 1e-3}] mV 1e3]
    if {$reason ne ""} {
        lappend binding $reason
    }
    set reason [budget_check "current of the sections" $current [expr {[dict get $inputs section_current_ma] * 1e-3}] mA 1e3]
    if {$reason ne ""} {
        lappend binding $reason
    }

    # Read the stretch rows at the typical point
    # They rank only chains that meet every binding budget, so the others
    # skip them until the report asks.
    set compression {}
    set noise ""
    if {[dict exists $results typical] && ([llength $binding] == 0 || $stretch_always)} {
        foreach code {0 15} key {low high} {
            if {[catch {compression $chain $inputs [dict get $results typical $key]} value]} {
                set value 0.0
                lappend stretch "code $code compression: $value"
            }
            lappend compression $value
            if {$value < [dict get $inputs compression_vpp]} {
                lappend stretch [format "code %d compresses at %.2f Vpp under %.2f Vpp" $code $value \
                    [dict get $inputs compression_vpp]]
            }
        }
        set noise [noise $chain $inputs [dict get $results typical high]]
        if {[dict get $noise figure_db] > [dict get $inputs noise_figure_db]} {
            lappend stretch [format "noise figure %.1f dB over %.1f dB" [dict get $noise figure_db] \
                [dict get $inputs noise_figure_db]]
        }
    }
    dict set chain results $results
    dict set chain binding $binding
    dict set chain stretch $stretch
    dict set chain current $current
    dict set chain offset $worst_offset
    dict set chain spread $spread
    dict set chain compression $compression
    dict set chain noise $noise
    dict set chain area [area $chain $inputs]
    return $chain
}

# Order chains for the choice
# A chain that meets every binding budget comes first, then the one that
# meets more stretch rows, then the one with less current. Among chains
# that miss, the fewer misses come first.
proc structure::better {first second} {
    set first_misses [llength [dict get $first binding]]
    set second_misses [llength [dict get $second binding]]
    if {($first_misses == 0) != ($second_misses == 0)} {
        return [expr {$first_misses == 0 ? -1 : 1}]
    }
    if {$first_misses > 0 && $first_misses != $second_misses} {
        return [expr {$first_misses < $second_misses ? -1 : 1}]
    }
    set first_stretch [llength [dict get $first stretch]]
    set second_stretch [llength [dict get $second stretch]]
    if {$first_stretch != $second_stretch} {
        return [expr {$first_stretch < $second_stretch ? -1 : 1}]
    }
    if {[dict get $first current] != [dict get $second current]} {
        return [expr {[dict get $first current] < [dict get $second current] ? -1 : 1}]
    }
    return 0
}

# Size a section once for each request
proc structure::sized {request inputs conditions reference} {
    variable library
    set key [list $request [format %.9g $reference]]
    if {![info exists library] || ![dict exists $library $key]} {
        if {[catch {section $request $inputs $conditions $reference} design]} {
            set design [dict merge $request [dict create failed $design]]
        }
        dict set library $key $design
    }
    return [dict get $library $key]
}

# Check a section's screen
# Returns the reasons it cannot serve, for a roll-off share.
proc structure::screen {design share} {
    variable rule
    if {[dict exists $design failed]} {
        return [list [dict get $design failed]]
    }
    set reasons {}
    set screen [dict get $design screen]
    if {[dict get $design limit] ne "gain"} {
        lappend reasons [format "reaches %.2f dB at its drop limit" [dict get $design reached_db]]
    }
    foreach {key what} {ceiling_high "high-state ceiling" ceiling_low "low-state ceiling"} {
        if {[dict get $screen $key] < $rule} {
            lappend reasons [format "%s %.2f under %.2f" $what [dict get $screen $key] $rule]
        }
    }
    foreach {key what} {margin_high "high-state sink margin" margin_low "low-state sink margin" bleed_margin "bleed margin"} {
        if {[dict get $screen $key] < 0} {
            lappend reasons [format "%s %.0f mV" $what [expr {[dict get $screen $key] * 1e3}]]
        }
    }
    if {[dict get $screen rolloff_db] > $share} {
        lappend reasons [format "roll-off %.3f dB over its %.3f dB share" [dict get $screen rolloff_db] $share]
    }
    return $reasons
}

# Pick a section type
# Takes the least current, the least roll-off or the most sink margin of
# either state. Types within 1 % of the least current count as equal,
# since their sinks' VDS moves their current by a fraction of a percent,
# and the one with the most margin among them is taken.
proc structure::pick {designs figure} {
    set room [lmap design $designs {
        expr {min([dict get $design screen margin_high], [dict get $design screen margin_low])}
    }]
    if {$figure eq "room"} {
        return [lindex $designs [lsearch -exact $room [tcl::mathfunc::max {*}$room]]]
    }
    set values [lmap design $designs {dict get $design screen $figure}]
    set least [tcl::mathfunc::min {*}$values]
    if {$figure ne "current"} {
        return [lindex $designs [lsearch -exact $values $least]]
    }
    set best ""
    foreach design $designs value $values margin $room {
        if {$value <= 1.01 * $least && ($best eq "" || $margin > [lindex $best 1])} {
            set best [list $design $margin]
        }
    }
    return [lindex $best 0]
}

# Requests of one unit and gain
proc structure::requests {gain length} {
    variable degenerations
    variable counts
    variable bleeds
    variable capacitors
    set requests {}
    foreach x $degenerations {
        foreach units $counts {
            foreach k [dict get $bleeds $gain] {
                foreach ratio [dict get $capacitors $gain] {
                    lappend requests [dict create gain_db $gain length $length units $units x $x k $k \
                        low least cs_ratio $ratio]
                }
            }
        }
    }
    return $requests
}

# Every stage form as a list of four stages
proc structure::all_forms {} {
    variable forms
    set all {{}}
    foreach {gain choices} $forms {
        set next {}
        foreach form $all {
            foreach choice $choices {
                lappend next [concat $form [list $choice]]
            }
        }
        set all $next
    }
    return $all
}

# Run the study
# Returns a dict of the weighed chains, best first, the section screens and
# the points. The options narrow the sweep for tests.
proc structure::study {spec {options {}}} {
    variable lengths
    variable densities
    variable noise_multiples
    variable couplings
    variable low_choices
    set options [dict merge [dict create lengths $lengths densities $densities forms [all_forms] \
        variants 6 progress 1] $options]
    set inputs [inputs $spec]
    set design_conditions [conditions $spec [dict get $inputs design_point]]
    set typical_conditions [conditions $spec {tt 27}]
    set points {}
    foreach {label point} [dict get $inputs study_points] {
        lappend points $label [conditions $spec $point]
    }
    set progress [dict get $options progress]

    # Weigh the base chains
    # The screens kept for the report take the equal share of the form with
    # the most sections.
    set chains {}
    set screens {}
    set tightest [expr {[dict get $inputs droop_allocation_db]
        / [tcl::mathfunc::max {*}[lmap form [dict get $options forms] {llength [join $form]}]]}]
    foreach length [dict get $options lengths] {
        foreach gm_id [dict get $options densities] {
            set reference [dict get [mosform::design_reference $typical_conditions $design_conditions $length $gm_id] reference]
            foreach form [dict get $options forms] {
                set count [llength [join $form]]
                set share [expr {[dict get $inputs droop_allocation_db] / $count}]
                set cheapest [dict create]
                set fastest [dict create]
                set roomiest [dict create]
                set missing {}
                foreach gain [lsort -unique -real [join $form]] {
                    set passing {}
                    foreach request [requests $gain $length] {
                        set design [sized $request $inputs $design_conditions $reference]
                        set reasons [screen $design $share]
                        dict set screens [list $length $gm_id $gain $request] [list $design [screen $design $tightest]]
                        if {[llength $reasons] == 0} {
                            lappend passing $design
                        }
                    }
                    if {[llength $passing] == 0} {
                        lappend missing $gain
                        continue
                    }
                    dict set cheapest $gain [pick $passing current]
                    dict set fastest $gain [pick $passing rolloff_db]
                    dict set roomiest $gain [pick $passing room]
                }
                if {[llength $missing] > 0} {
                    if {$progress} {
                        puts [format "study: L %.2f um, gm/ID %s, %s: no %s dB section passes" \
                            [expr {$length * 1e6}] $gm_id [join [lmap stage $form {join $stage +}] " / "] \
                            [join $missing {, }]]
                    }
                    lappend chains [dict create form $form length $length gm_id $gm_id sections {} \
                        binding [list "no [join $missing {, }] dB section passes its screen"] stretch {} \
                        current Inf coupling stage2 reference $reference]
                    continue
                }
                # Weigh the base chains
                # Each takes the cheapest, the fastest or the roomiest type of
                # every gain, and one more the cheapest with the roomiest last
                # stage, whose input comes down from the stage before it.
                set last [lindex $form end end]
                set mixed [dict replace $cheapest $last [dict get $roomiest $last]]
                set bases [lsort -unique [list $cheapest $fastest $roomiest $mixed]]
                foreach choices $bases {
                    set chain [chain $form $choices "" stage2 $reference $length $gm_id]
                    dict set chain choices $choices
                    lappend chains [weigh $chain $inputs $points]
                }
                if {$progress} {
                    puts [format "study: L %.2f um, gm/ID %s, %s: %d chain%s weighed" [expr {$length * 1e6}] \
                        $gm_id [join [lmap stage $form {join $stage +}] " / "] \
                        [llength $bases] [expr {[llength $bases] == 1 ? "" : "s"}]]
                }
            }
        }
    }

    # Weigh the variants of the best base chains
    # Pick the bases of the variants
    # The best chains come first, and the cheapest chain of each length and
    # gm/ID joins them, since a coupling pair or a noise-sized first section
    # can clear what made a cheap chain miss.
    set chains [lsort -command better $chains]
    set bases {}
    set cheapest [dict create]
    foreach chain $chains {
        if {[llength [dict get $chain sections]] == 0} {
            continue
        }
        if {[llength $bases] < [dict get $options variants]} {
            lappend bases $chain
        }
        set unit [list [dict get $chain length] [dict get $chain gm_id]]
        if {![dict exists $cheapest $unit] || [dict get $chain current] < [dict get $cheapest $unit current]} {
            dict set cheapest $unit $chain
        }
    }
    foreach chain [dict values $cheapest] {
        if {$chain ni $bases} {
            lappend bases $chain
        }
    }
    set variants {}
    foreach base $bases {
        set reference [dict get $base reference]
        set first_request [dict remove [lindex [dict get $base sections] 0] stage coupled]
        foreach multiple $noise_multiples {
            foreach coupling $couplings {
                foreach low $low_choices {
                    if {$multiple == 1 && $coupling eq "stage2" && $low eq "least"} {
                        continue
                    }
                    set choices [dict create]
                    dict for {gain design} [dict get $base choices] {
                        dict set choices $gain [sized [dict replace [request_of $design] low $low] \
                            $inputs $design_conditions $reference]
                    }
                    set first ""
                    if {$multiple > 1} {
                        set request [dict replace [request_of $first_request] low $low \
                            units [expr {$multiple * [dict get $first_request units]}]]
                        set first [sized $request $inputs $design_conditions $reference]
                    }
                    set failed 0
                    foreach design [concat [dict values $choices] [list $first]] {
                        if {$design ne "" && [dict exists $design failed]} {
                            set failed 1
                        }
                    }
                    if {$failed} {
                        continue
                    }
                    set chain [chain [dict get $base form] $choices $first $coupling $reference \
                        [dict get $base length] [dict get $base gm_id]]
                    dict set chain choices $choices
                    dict set chain noise_multiple $multiple
                    dict set chain low $low
                    lappend variants [weigh $chain $inputs $points]
                }
            }
        }
        if {$progress} {
            puts "study: variants of [describe $base] weighed"
        }
    }
    set chains [lsort -command better [concat $chains $variants]]
    return [dict create chains $chains screens $screens inputs $inputs points $points]
}

# Request that sized a design
proc structure::request_of {design} {
    set request [dict create]
    foreach key {gain_db length units x k low cs_ratio} {
        dict set request $key [dict get $design $key]
    }
    return $request
}

# Short description of a chain
proc structure::describe {chain} {
    set stages [lmap stage [dict get $chain form] {join $stage +}]
    set text [format "%s at L %.2f um, gm/ID %s" [join $stages " / "] [expr {[dict get $chain length] * 1e6}] \
        [dict get $chain gm_id]]
    if {[dict exists $chain noise_multiple] && [dict get $chain noise_multiple] > 1} {
        append text ", first section x[dict get $chain noise_multiple]"
    }
    set places [dict get {stage2 {} stage3 {ahead of stage 3} inside {inside stage 1}
        both {inside stage 1 and ahead of stage 3}} [dict get $chain coupling]]
    if {$places ne ""} {
        append text ", coupling pairs $places too"
    }
    if {[dict exists $chain low] && [dict get $chain low] eq "full"} {
        append text ", full low sub-pairs"
    }
    return $text
}

# Figures of a chain for the report
# Returns the smallest ceiling and sink margin of each state, the lowest
# pole, with the next input taken as its capacitance at the signal
# frequency, and the largest roll-off at the design point, the worst ratio of a
# section's three-sigma input offset to its linear range, the code 15 gain
# at the signal frequency against DC at the design point (D24) and the
# number of sections that the loop governs at code 15.
proc structure::summary {chain inputs} {
    set hot [dict get $chain results hot]
    set summary [dict create ceiling_high Inf ceiling_low Inf margin_high Inf margin_low Inf \
        pole Inf rolloff 0.0 linear 0.0 governed [llength [dict get $chain sections]]]
    foreach code {high low} {
        foreach figure [dict get $hot $code sections] {
            dict set summary ceiling_$code [expr {min([dict get $summary ceiling_$code], [dict get $figure ceiling])}]
            dict set summary margin_$code [expr {min([dict get $summary margin_$code], [dict get $figure margin])}]
        }
    }
    set evaluation [dict get $hot high]
    foreach figure [dict get $evaluation sections] {
        dict set summary rolloff [expr {max([dict get $summary rolloff], [dict get $figure rolloff_db])}]
        set pole [mosform::pole [dict get $figure view] [dict get $figure load]]
        dict set summary pole [expr {min([dict get $summary pole], $pole)}]
    }
    dict for {label result} [dict get $chain results] {
        set offsets [dict get $result offsets]
        foreach sigma [dict get $offsets accumulated] range [dict get $offsets ranges] {
            dict set summary linear [expr {max([dict get $summary linear], 3.0 * $sigma / $range)}]
        }
    }
    dict set summary signal_against_dc [expr {[dict get $evaluation gain_signal_db] - [dict get $evaluation gain_db]}]
    dict set summary droop [dict get $evaluation droop_db]
    dict set summary droop_cold [dict get $chain results cold high droop_db]
    return $summary
}

# Name the sections of a chain
# Equal designs share a name, so each named design is one subcircuit. A
# first section sized for noise is named apart from the rest of its stage.
proc structure::name_sections {chain} {
    set names {3 three 4 four 6 six 8 eight 12 twelve}
    set sections {}
    set index 0
    foreach design [dict get $chain sections] {
        set name [dict get $names [format %g [dict get $design gain_db]]]
        if {$index == 0 && [dict exists $chain noise_multiple] && [dict get $chain noise_multiple] > 1} {
            set name first
        }
        dict set design name $name
        lappend sections $design
        incr index
    }
    dict set chain sections $sections
    return $chain
}

# Options of the study command
proc structure::options {arguments} {
    variable root
    set options [dict create -spec specs/ifvga.tcl -sizes sizes/ifvga.tcl -report doc/structure_study.md -quick 0]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "structure: unknown option $name; the options are [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    if {[llength $arguments] % 2} {
        error "structure: option [lindex $arguments end] has no value"
    }
    if {[dict get $options -quick] ni {0 1}} {
        error "structure: -quick takes 0 or 1, not [dict get $options -quick]"
    }
    return $options
}
