# Section benches

source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] schematic.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches [file join $root benches section]

    # Default conditions
    # tt, 27 C, the nominal supply behind a 30 mV header, and the structure
    # study's current per unit at tt.
    variable conditions [dict create temp 27 mos tt res typ cap typ supply 1.17 \
        reference 58.5e-6 input_level follow cascode solve state high bleed_reference 0]

    # Figures of the operating point that both benches print
    variable operating_figures {output_level input_level cascode tail_vds tail_vdsat \
        sink_margin pair_current supply_current}
    variable ac_figures {gain_1mhz_db gain_70mhz_db rolloff_db f3db_hz}

    # A section load's own outputs carry this capacitance each
    variable load_section_capacitance 150e-15

    # Transfer sweep of the differential input, V
    variable sweep_limit 0.6
    variable sweep_step 1e-3

    # Compression point, dB below the slope at zero input
    variable compression_db 1.0
}

# Check a number
proc bench::number {what value {low ""}} {
    if {![spec::finite $value]} {
        error "bench: $what is not a number: $value"
    }
    if {$low ne "" && $value < $low} {
        error "bench: $what of $value is below $low"
    }
    return $value
}

# Merge and check a run's conditions
proc bench::merge {given} {
    variable conditions
    if {[catch {dict size $given}]} {
        error "bench: conditions must be a dict, not: $given"
    }
    dict for {key value} $given {
        if {![dict exists $conditions $key]} {
            error "bench: unknown condition $key"
        }
    }
    set merged [dict merge $conditions $given]
    dict with merged {}
    number temp $temp -273
    number supply $supply 0
    number reference $reference 0
    number bleed_reference $bleed_reference 0
    foreach {key value} [list mos $mos res $res cap $cap] {
        if {![regexp {^[a-z][a-z_]*$} $value]} {
            error "bench: $key is not a model section name: $value"
        }
    }
    if {$input_level ne "follow"} {
        number input_level $input_level 0
    }
    if {$cascode ne "solve"} {
        number cascode $cascode 0
    }
    if {$state ni {high low}} {
        error "bench: state must be high or low, not '$state'"
    }
    return $merged
}

# Set the cell of one instance line of a deck
proc bench::place {deck instance cell} {
    set pattern "(?n)^([ngspice::quote $instance]\\s.*\\s)\\S+\\s*$"
    set count [regsub -all $pattern $deck "\\1$cell" deck]
    if {$count != 1} {
        error "bench: deck has $count lines of instance $instance, not one"
    }
    return $deck
}

# Fill a section deck with the conditions
# extra holds deck parameters beyond the conditions.
proc bench::fill {name design conditions extra} {
    variable benches
    set path [file join $benches $name.sp]
    dict with conditions {}
    set parameters [dict create temp $temp supply $supply reference $reference \
        state [expr {$state eq "high" ? 1 : 0}] bleed_reference $bleed_reference \
        bleed_length [schematic::bleed_finger_length $design]]

    # The cascode replica is one make-up cascode, a unit_pair device
    set cascode_sizes [characterise::schematic_sizes unit_pair xa]
    dict set parameters cascode_w [dict get $cascode_sizes w]
    dict set parameters cascode_l [dict get $cascode_sizes l]
    dict set parameters cascode_ng [expr {int([dict get $cascode_sizes ng])}]
    if {$input_level eq "follow"} {
        dict set parameters follow_input 1
    } else {
        dict set parameters follow_input 0
        dict set parameters input_level $input_level
    }
    if {$cascode eq "solve"} {
        dict set parameters solve_cascode 1
    } else {
        dict set parameters solve_cascode 0
        dict set parameters cascode $cascode
    }
    set sections [dict create cornerMOSlv.lib mos_$mos cornerRES.lib res_$res cornerCAP.lib cap_$cap]
    return [ngspice::fill $path [dict merge $parameters $extra] $sections]
}

# Default run folder of a bench
proc bench::folder {kind design conditions} {
    variable root
    return [file join $root build bench ${kind}_[dict get $design name]_[dict get $conditions state]]
}

# Write the netlist and run a filled deck
# The runner clears the run folder before it copies its inputs in, so the
# netlist is written beside the folder and goes in with the leaf cells'
# schematics.
proc bench::run {folder deck designs} {
    set staging [file join [file dirname $folder] [file tail $folder].staging]
    file delete -force $staging
    set status [catch {
        set netlist [schematic::section_file [file join $staging section.spice] $designs]
        ngspice::run $folder $deck 1 [concat [schematic::leaf_files] [list $netlist]]
    } result]
    file delete -force $staging
    if {$status} {
        return -code error $result
    }
    return $result
}

# Read the AC bench's figures from its log
# A missing, repeated or garbled figure is an error, and so is a gain that
# never falls 3 dB below its 1 MHz value inside the sweep.
proc bench::read_ac {log folder} {
    variable operating_figures
    variable ac_figures
    if {[catch {ngspice::figures $log [concat $ac_figures $operating_figures]} figures]} {
        error "bench: run in $folder: $figures"
    }
    if {!([dict get $figures f3db_hz] > 0)} {
        error "bench: run in $folder: the gain never falls 3 dB below its 1 MHz value below 10 GHz"
    }
    return $figures
}

# Say what a failed AC run means
# ngspice reports a 3 dB point that its sweep does not reach as an error of
# the measure named corner.
proc bench::explain {folder message} {
    if {[regexp {measure\s+corner\s.*out of interval} $message]} {
        return "bench: run in $folder: the gain never falls 3 dB below its 1 MHz value below 10 GHz"
    }
    return $message
}

# Read a section's load
# The load is {} for open outputs, {capacitance C} for C from each output
# to ground, or {section design state high|low} for a second section.
# Returns the kind, none, capacitance or section, the capacitance or the
# checked design, and the load section's state. The AC, offset and noise
# benches all take their loads through here.
proc bench::load_form {load} {
    set usage "bench: load must be {}, {capacitance C} or {section design state high|low}, not: $load"
    if {[catch {llength $load} count] || $count % 2 != 0} {
        error $usage
    }
    if {$count == 0} {
        return {none {} {}}
    }
    set kind [lindex $load 0]
    if {$kind eq "capacitance" && $count == 2} {
        set capacitance [number "load capacitance" [lindex $load 1] 0]
        if {$capacitance <= 0} {
            error "bench: load capacitance must be above 0, not $capacitance"
        }
        return [list capacitance $capacitance {}]
    }
    if {$kind eq "section" && $count == 4 && [lindex $load 2] eq "state"} {
        set state [lindex $load 3]
        if {$state ni {high low}} {
            error "bench: load state must be high or low, not '$state'"
        }
        return [list section [schematic::check [lindex $load 1]] $state]
    }
    error $usage
}

# AC bench of one section state
proc bench::ac {design conditions load {folder ""}} {
    variable load_section_capacitance
    set conditions [merge $conditions]
    schematic::check $design
    if {$folder eq ""} {
        set folder [folder ac $design $conditions]
    }
    set cell section_[dict get $design name]
    set designs [list $design]
    set extra [dict create load_capacitance 0 load_section 0 load_state 1 \
        load_output $load_section_capacitance]
    set load_cell $cell

    # Load
    lassign [load_form $load] kind value other_state
    if {$kind eq "capacitance"} {
        dict set extra load_capacitance $value
    } elseif {$kind eq "section"} {
        lappend designs $value
        set load_cell section_[dict get $value name]
        dict set extra load_section 1
        dict set extra load_state [expr {$other_state eq "high" ? 1 : 0}]
    }

    # Fill and run
    set deck [fill ac $design $conditions $extra]
    set deck [place $deck xdut $cell]
    set deck [place $deck xload $load_cell]
    if {[catch {run $folder $deck $designs} log]} {
        error [explain $folder $log]
    }
    return [read_ac $log $folder]
}

# DC transfer bench of one section state
# The curve stays in the run folder as transfer.data, and the figures
# computed from it in compression.txt.
proc bench::transfer {design conditions {folder ""}} {
    variable operating_figures
    variable sweep_limit
    variable sweep_step
    set conditions [merge $conditions]
    schematic::check $design
    if {$folder eq ""} {
        set folder [folder transfer $design $conditions]
    }
    set deck [fill transfer $design $conditions [dict create sweep_limit $sweep_limit sweep_step $sweep_step]]
    set deck [place $deck xdut section_[dict get $design name]]
    set log [run $folder $deck [list $design]]
    if {[catch {ngspice::figures $log $operating_figures} figures]} {
        error "bench: run in $folder: $figures"
    }

    # Compression from the kept curve
    set columns [ngspice::columns [file join $folder transfer.data] {v-sweep vout}]
    set point [compression [dict get $columns v-sweep] [dict get $columns vout]]
    set handle [open [file join $folder compression.txt] w]
    dict for {name value} $point {
        puts $handle "$name = $value"
    }
    close $handle
    return [dict merge $figures $point]
}

# Compression point of a transfer curve
# The slope at zero input is the central difference about the sample at
# zero. The chord gain (vout - vout at zero) / vin is followed out from zero
# on each side to where it first falls compression_db under the slope, with
# linear interpolation in dB between samples. Returns the smaller input
# magnitude of the two sides and the output magnitude there; a curve that
# compresses on neither side is an error.
proc bench::compression {inputs outputs} {
    variable compression_db
    set count [llength $inputs]
    if {$count != [llength $outputs] || $count < 5} {
        error "bench: a transfer curve needs as many outputs as inputs and five points or more, not $count and [llength $outputs]"
    }

    # Sample at zero and the slope there
    set zero 0
    for {set i 1} {$i < $count} {incr i} {
        if {abs([lindex $inputs $i]) < abs([lindex $inputs $zero])} {
            set zero $i
        }
    }
    if {$zero == 0 || $zero == $count - 1} {
        error "bench: the transfer curve does not run through zero input"
    }
    set step [expr {([lindex $inputs end] - [lindex $inputs 0]) / ($count - 1)}]
    if {abs([lindex $inputs $zero]) > 0.01 * abs($step)} {
        error "bench: the transfer curve has no sample at zero input"
    }
    set offset [lindex $outputs $zero]
    set slope [expr {([lindex $outputs $zero+1] - [lindex $outputs $zero-1]) \
        / ([lindex $inputs $zero+1] - [lindex $inputs $zero-1])}]
    if {$slope == 0} {
        error "bench: the transfer curve is flat at zero input"
    }

    # Follow the chord out on each side
    set found [dict create]
    foreach {side direction last} [list positive 1 [expr {$count - 1}] negative -1 0] {
        set previous_input 0.0
        set previous_output 0.0
        set previous_db 0.0
        for {set i [expr {$zero + $direction}]} \
                {($direction > 0 && $i <= $last) || ($direction < 0 && $i >= $last)} \
                {incr i $direction} {
            set input [expr {double([lindex $inputs $i])}]
            set output [expr {[lindex $outputs $i] - $offset}]
            set ratio [expr {$output / $input / $slope}]
            set db [expr {$ratio > 0 ? 20.0 * log10($ratio) : -1e3}]
            if {$db <= -$compression_db} {
                set fraction [expr {$db > -1e3 ? (-$compression_db - $previous_db) / ($db - $previous_db) : 0.0}]
                dict set found $side [list \
                    [expr {abs($previous_input + $fraction * ($input - $previous_input))}] \
                    [expr {abs($previous_output + $fraction * ($output - $previous_output))}]]
                break
            }
            set previous_input $input
            set previous_output $output
            set previous_db $db
        }
    }
    if {[dict size $found] == 0} {
        error [format "bench: the transfer curve never falls %.3g dB under its slope inside +/-%.3g V" \
            $compression_db [expr {max(abs([lindex $inputs 0]), abs([lindex $inputs end]))}]]
    }

    # Take the side that compresses first
    set side ""
    dict for {name point} $found {
        if {$side eq "" || [lindex $point 0] < [lindex [dict get $found $side] 0]} {
            set side $name
        }
    }
    lassign [dict get $found $side] input output
    return [dict create slope_gain $slope compression_input_v $input compression_output_v $output \
        compression_side $side]
}
