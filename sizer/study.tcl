# Structure study command

source [file join [file dirname [info script]] compare.tcl]
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] reports.tcl]

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Points that the tool shares with the kit studies
    # Each is a section request at the design point with the study's own
    # figures, from studies/structure-candidates.md ("The chosen sections at
    # the three corners") and studies/section-feasibility.md (the 12 dB
    # design trimmed to 12 dB). Figures are the gain at 1 MHz in dB, the
    # pole in MHz, the roll-off in dB, the ceiling over target, the sink
    # margins in mV, the current of a section in uA and Rc and Re in ohm.
    variable shared {
        six {
            request {gain_db 6 length 1.3e-7 units 2 x 0.4 k 0 low least cs_ratio 0}
            gm_id 15 load self
            study {pole 732 rolloff 0.06 ceiling_high 1.37 margin_high 65 ceiling_low 1.53 margin_low 57
                current 218 rc 2214 re 254}
        }
        three {
            request {gain_db 3 length 1.3e-7 units 2 x 0.5 k 0 low full cs_ratio 0}
            gm_id 15 load block
            study {pole 588 rolloff 0.06 ceiling_high 1.48 margin_high 119 ceiling_low 2.10 margin_low 75
                current 218 rc 1610 re 318}
        }
        eight {
            request {gain_db 8 length 1.3e-7 units 2 x 0.4 k 0.25 low least cs_ratio 0}
            gm_id 15 load self
            study {pole 496 rolloff 0.12 ceiling_high 1.35 margin_high 61 ceiling_low 1.95 margin_low 22
                current 218 rc 2997 re 254}
        }
        twelve {
            request {gain_db 12 length 5e-7 units 5 x 0.6 k 0.75 low full cs_ratio 0}
            gm_id 12 load self high_only 1
            study {pole 180 rolloff 0.80 margin_high 37 current 696 rc 3148 re 182}
        }
    }
}

# Run the study and write what it chose
proc study::main {arguments} {
    variable root
    if {[catch {structure::options $arguments} options]} {
        puts stderr $options
        return 2
    }
    set spec [spec::read [file join $root [dict get $options -spec]]]
    set quick [expr {[dict get $options -quick] ? [dict create lengths 1.3e-7 densities 15 \
        forms {{{6 6 6 6} {6 6} {6} {3}}} variants 1] : {}}]
    set started [clock seconds]
    set result [structure::study $spec $quick]
    set inputs [dict get $result inputs]
    set points [dict get $result points]

    # Weigh the chosen chain in full
    set chosen [first_chain [dict get $result chains]]
    set chosen [structure::name_sections [structure::weigh $chosen $inputs $points 1]]
    set summary [structure::summary $chosen $inputs]
    puts "study: chosen [structure::describe $chosen]"

    # Run the chosen sections' benches at the design point
    set rows [section_rows $chosen $inputs $spec $options]
    set shared [shared_points $inputs $spec $options]

    # Write the sizes and the report
    set command "bin/veestepsizer structure [join $arguments { }]"
    records::sizes_file [file join $root [dict get $options -sizes]] $chosen [string trim $command]
    reports::study [file join $root [dict get $options -report]] [dict create \
        command [string trim $command] chains [dict get $result chains] screens [dict get $result screens] \
        chosen $chosen summary $summary \
        inputs $inputs rows $rows shared $shared seconds [expr {[clock seconds] - $started}]]
    puts "study: wrote [dict get $options -sizes] and [dict get $options -report]"
    return 0
}

# Pick the chosen chain
# The study's chains come best first, and a form with no passing section
# type keeps a chain without sections, so the first with sections wins.
proc study::first_chain {chains} {
    foreach chain $chains {
        if {[llength [dict get $chain sections]] > 0} {
            return $chain
        }
    }
    error "study: no chain of the study has sections"
}

# Load of a section in its chain
# The next section in its high state, or the block's load after the last.
proc study::load_of {chain index inputs} {
    set sections [dict get $chain sections]
    if {$index + 1 < [llength $sections]} {
        return [list section [lindex $sections [expr {$index + 1}]] state high]
    }
    return [list capacitance [dict get $inputs load_capacitance]]
}

# Bench rows of the chosen sections at the design point
proc study::section_rows {chain inputs spec options} {
    set point [structure::conditions $spec [dict get $inputs design_point]]
    set reference [structure::loop_reference $chain $point]
    set rows {}
    set seen {}
    set index 0
    foreach design [dict get $chain sections] {
        set name [dict get $design name]
        if {$name in $seen} {
            incr index
            continue
        }
        lappend seen $name
        set load [load_of $chain $index $inputs]
        foreach state {high low} {
            set predicted [compare::ac $design $point $state $reference $load]
            set operating [dict get $predicted operating]
            set conditions [compare::conditions $point $state $reference $operating]
            set folder [file join $study::root build study bench ${name}_$state]
            set simulated [bench::ac $design $conditions $load $folder]
            puts [format "study: %s %s state, gain at 70 MHz %.2f dB predicted, %.2f dB simulated" \
                $name $state [dict get $predicted gain_70mhz_db] [dict get $simulated gain_70mhz_db]]
            set view [mosform::small_signal $design $operating 0.0]
            set target [expr {$state eq "high" ? pow(10.0, [dict get $design gain_db] / 20.0) : 1.0}]
            lappend rows [dict create name $name state $state design $design operating $operating \
                ceiling [expr {[dict get $view ceiling] / $target}] predicted $predicted simulated $simulated]
        }
        incr index
    }
    return $rows
}

# Tool, study and bench figures of the shared points
proc study::shared_points {inputs spec options} {
    variable shared
    set point [structure::conditions $spec [dict get $inputs design_point]]
    set typical [structure::conditions $spec {tt 27}]
    set results {}
    dict for {name entry} $shared {
        set request [dict get $entry request]
        set reference [dict get [mosform::design_reference $typical $point [dict get $request length] \
            [dict get $entry gm_id]] reference]
        if {[dict exists $entry high_only]} {
            set design [high_only $request $inputs $point $reference]
        } else {
            set design [structure::sized $request $inputs $point $reference]
        }
        if {[dict exists $design failed]} {
            lappend results [dict create name $name failed [dict get $design failed] study [dict get $entry study]]
            continue
        }
        dict set design name $name
        set screen [dict get $design screen]
        set load [expr {[dict get $entry load] eq "block" ? [list capacitance [dict get $inputs load_capacitance]] \
            : [list section $design state high]}]
        set predicted [compare::ac $design $point high $reference $load]
        set conditions [compare::conditions $point high $reference [dict get $predicted operating]]
        set simulated [bench::ac $design $conditions $load [file join $study::root build study shared $name]]
        set tool [dict create pole [expr {[dict get $screen pole] / 1e6}] rolloff [dict get $screen rolloff_db] \
            ceiling_high [dict get $screen ceiling_high] margin_high [expr {[dict get $screen margin_high] * 1e3}] \
            current [expr {[dict get $screen current] * 1e6}] \
            rc [mosform::resistor_at [dict get $design rc] [dict get $point res] [dict get $point temp]] \
            re [mosform::resistor_at [dict get $design re] [dict get $point res] [dict get $point temp]]]
        if {[dict exists $screen ceiling_low]} {
            dict set tool ceiling_low [dict get $screen ceiling_low]
            dict set tool margin_low [expr {[dict get $screen margin_low] * 1e3}]
        }
        set result [dict create name $name design $design tool $tool study [dict get $entry study] \
            predicted $predicted simulated $simulated reference $reference]
        if {![dict exists $entry high_only]} {
            set low_predicted [compare::ac $design $point low $reference $load]
            set conditions [compare::conditions $point low $reference [dict get $low_predicted operating]]
            dict set result low_predicted $low_predicted
            dict set result low_simulated [bench::ac $design $conditions $load \
                [file join $study::root build study shared ${name}_low]]
        }
        lappend results $result
        puts [format "study: shared point %s, pole %.0f MHz by the tool, %.0f MHz in the study, %.0f MHz in the AC run" \
            $name [dict get $tool pole] [dict get $entry study pole] [expr {[dict get $simulated f3db_hz] / 1e6}]]
    }
    return $results
}

# Size and screen only the high state
# The kit study's 12 dB bleed section has no low state that fits, so only
# its high state is sized, loaded by its own high-state input.
proc study::high_only {request inputs point reference} {
    if {[catch {mosform::size_high $request $point $reference} design]} {
        return [dict merge $request [dict create failed $design]]
    }
    set state [mosform::state $design $point high $reference follow 0.0]
    set load [dict get $state input_capacitance]
    set state [mosform::state $design $point high $reference follow $load]
    set target [expr {pow(10.0, [dict get $design gain_db] / 20.0)}]
    dict set design screen [dict create pole [dict get $state pole] rolloff_db [dict get $state rolloff_db] \
        ceiling_high [expr {[dict get $state ceiling] / $target}] margin_high [dict get $state sink_margin] \
        current [structure::section_current $design $state]]
    return $design
}
