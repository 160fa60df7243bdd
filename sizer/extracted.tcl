# Section cell benches

source [file join [file dirname [info script]] compare.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval extracted {
    # Figures that the deck prints
    variable figures {gain_1mhz_db gain_70mhz_db rolloff_db f3db_hz output_level input_level cascode
        tail_vds supply_current}

    # Nets of the cell that the deck reads
    variable nets {taphigh taplow}

    # Finished runs and their faults
    variable results [dict create]
    variable faults [dict create]
}

# Read the rounded designs by type
# Each type keeps its first place in the chain, whose load is the next
# section in its high state or the block's load.
proc extracted::designs {sizes_path spec} {
    set sizes [spec::read $sizes_path sizes]
    set sections {}
    for {set index 1} {[dict exists $sizes section$index]} {incr index} {
        set design [dict get $sizes section$index]
        if {![dict exists $design resistors]} {
            error "extracted: section$index of $sizes_path is not rounded to unit_res networks"
        }
        lappend sections $design
    }
    if {[llength $sections] == 0} {
        error "extracted: $sizes_path holds no sections"
    }
    set capacitance [dict get [structure::inputs $spec] load_capacitance]
    set types [dict create]
    set index 0
    foreach design $sections {
        set name [dict get $design name]
        if {![dict exists $types $name]} {
            if {$index + 1 < [llength $sections]} {
                set load [list section [lindex $sections $index+1] state high]
            } else {
                set load [list capacitance $capacitance]
            }
            dict set types $name [dict create design $design load $load place [expr {$index + 1}]]
        }
        incr index
    }
    return $types
}

# Check the netlist of a section type
# The file must define section_<type> with the ports that emit writes and
# name the centre-tap nets that the deck reads. Continuation lines join the
# line above, as ngspice reads them.
proc extracted::netlist {path type} {
    variable nets
    if {![file exists $path]} {
        error "extracted: no netlist of section_$type at $path"
    }
    if {[catch {ngspice::netlist $path} text]} {
        error "extracted: [regsub {^ngspice: } $text {}]"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    # Find the subcircuit and its body
    set header ""
    set body {}
    set ended 0
    foreach line $lines {
        if {$header eq ""} {
            regexp -nocase "^\\.subckt\\s+section_$type\\s+(.*)$" $line -> header
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set ended 1
            break
        }
        if {![regexp {^\s*\*} $line]} {
            lappend body [string tolower $line]
        }
    }
    if {$header eq "" || !$ended} {
        error "extracted: $path defines no section_$type that ends in .ends"
    }

    # Check the ports and the nets
    set ports [string tolower [join [string trim $header]]]
    if {$ports ne $schematic::section_ports} {
        error "extracted: section_$type in $path has ports '$ports', not '$schematic::section_ports'"
    }
    foreach net $nets {
        if {![regexp "(^|\\s)${net}(\\s|$)" [join $body \n]]} {
            error "extracted: section_$type in $path names no net $net, which the deck reads"
        }
    }
    return $path
}

# Set the netlist's include line of a deck
proc extracted::include {deck netlist} {
    set count [regsub -all {(?n)^\.include\s+section_\S+\s*$} $deck ".include [file tail $netlist]" deck]
    if {$count != 1} {
        error "extracted: deck has $count .include lines of a section, not one"
    }
    return $deck
}

# Fill the deck of one job
# Returns the dict that ngspice::run_all takes: name, folder, deck and the
# inputs, which are the leaf cells' schematics and the netlist. The leaf
# cells give the reference diode its tail_switch and a schematic section
# its cells.
proc extracted::job {name netlist design conditions load folder {wiring 0.0}} {
    set conditions [bench::merge $conditions]
    schematic::check $design
    set type [dict get $design name]
    netlist $netlist $type
    set extra [dict create load_capacitance 0 load_section 0 load_state 1 \
        load_output $bench::load_section_capacitance]

    # Set the load
    lassign [bench::load_form $load] kind value other_state
    if {$kind eq "capacitance"} {
        dict set extra load_capacitance $value
    } elseif {$kind eq "section"} {
        if {[dict get $value name] ne $type} {
            error "extracted: the load of section_$type is section_[dict get $value name], not the same cell"
        }
        dict set extra load_section 1
        dict set extra load_state [expr {$other_state eq "high" ? 1 : 0}]
    }

    # Add the wiring that a schematic lacks
    dict set extra load_capacitance [expr {[dict get $extra load_capacitance] + $wiring}]

    # Fill the deck
    set deck [bench::fill leaf_ac $design $conditions $extra]
    set deck [include $deck $netlist]
    set deck [bench::place $deck xdut section_$type]
    set deck [bench::place $deck xload section_$type]

    set inputs [concat [schematic::leaf_files] [list $netlist]]
    return [dict create name $name folder $folder deck $deck inputs $inputs]
}

# Read the deck's figures from a log
# A missing, repeated, garbled or non-finite figure is an error, and so is
# a gain that never falls 3 dB below its 1 MHz value inside the sweep.
proc extracted::read_ac {log folder} {
    variable figures
    if {[catch {ngspice::figures $log $figures} found]} {
        error "extracted: run in $folder: [regsub {^ngspice: } $found {}]"
    }
    dict for {name value} $found {
        if {![spec::finite $value]} {
            error "extracted: run in $folder: figure $name is not a finite number: $value"
        }
    }
    if {!([dict get $found f3db_hz] > 0)} {
        error "extracted: run in $folder: the gain never falls 3 dB below its 1 MHz value below 10 GHz"
    }
    return $found
}

# Keep the figures of one finished run
# Called by the runner, so an error here fails that run.
proc extracted::keep {name folder log} {
    variable results
    variable faults
    if {[catch {read_ac $log $folder} found]} {
        dict set faults $name $found
        error $found
    }
    dict set results $name $found
}

# Run the jobs
proc extracted::run {jobs workers} {
    variable results
    variable faults
    ngspice::workers $workers
    set results [dict create]
    set faults [dict create]

    # Fill every job
    # A job that cannot be filled, such as one whose netlist is missing,
    # keeps its fault and the others run.
    set runs {}
    set folders [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict exists $folders $name]} {
            error "extracted: two jobs are named $name"
        }
        dict set folders $name [dict get $job folder]
        set wiring [expr {[dict exists $job wiring] ? [dict get $job wiring] : 0.0}]
        if {[catch {job $name [dict get $job netlist] [dict get $job design] [dict get $job conditions] \
                [dict get $job load] [dict get $job folder] $wiring} run]} {
            dict set faults $name $run
            puts "extracted: $name not run: $run"
            continue
        }
        lappend runs $run
    }

    # Run the filled jobs
    if {[llength $runs] > 0} {
        puts "extracted: [llength $runs] run[expr {[llength $runs] == 1 ? {} : {s}}] on $workers worker[expr {$workers == 1 ? {} : {s}}]"
        flush stdout
        set failed [ngspice::run_all $runs $workers [namespace current]::keep]

        # Name the fault of each failed run
        foreach name $failed {
            if {[dict exists $faults $name]} {
                continue
            }
            set folder [dict get $folders $name]
            if {[catch {ngspice::check_log $folder [ngspice::read_log $folder]} message]} {
                dict set faults $name [bench::explain $folder $message]
            } else {
                dict set faults $name "extracted: run in $folder failed, see $folder/run.log"
            }
        }
    }

    # Gather the outcome in the jobs' order
    set outcome [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict exists $faults $name]} {
            dict set outcome $name [list fault [dict get $faults $name]]
        } else {
            dict set outcome $name [list figures [dict get $results $name]]
        }
    }
    return $outcome
}

# Figures of one job, or its fault as an error
proc extracted::figures_of {outcome name} {
    if {![dict exists $outcome $name]} {
        error "extracted: no job named $name was run"
    }
    lassign [dict get $outcome $name] kind value
    if {$kind ne "figures"} {
        error $value
    }
    return $value
}

# Gap of a figure to its prediction
# A gain's gap is predicted less simulated in dB, a pole's is predicted
# over simulated less 1. Returns the gap and 1 where it lies within the
# tolerance, else 0.
proc extracted::gap {kind predicted simulated tolerance} {
    foreach {what value} [list predicted $predicted simulated $simulated tolerance $tolerance] {
        if {![spec::finite $value]} {
            error "extracted: the $what $kind is not a finite number: $value"
        }
    }
    switch -- $kind {
        gain {
            set gap [expr {double($predicted) - $simulated}]
        }
        pole {
            if {!($simulated > 0) || !($predicted > 0)} {
                error "extracted: a pole must be above 0 Hz, not $predicted predicted and $simulated simulated"
            }
            set gap [expr {double($predicted) / $simulated - 1.0}]
        }
        default {
            error "extracted: kind must be gain or pole, not '$kind'"
        }
    }
    return [list $gap [expr {abs($gap) <= $tolerance}]]
}

# Wiring of a cell's ports
# Every capacitor of the flat netlist that ends on outp, outn, inp or inn
# counts in full on that port, as if its other end were quiet, so one
# between outp and outn counts on both.
proc extracted::port_wiring {path type} {
    netlist $path $type
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sums [dict create outp 0.0 outn 0.0 inp 0.0 inn 0.0]
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]
                || ![spec::finite $value] || $value < 0} {
            error "extracted: [file tail $path] has a capacitor line that does not read: $line"
        }
        foreach net [lsort -unique [list $first $second]] {
            if {[dict exists $sums $net]} {
                dict set sums $net [expr {[dict get $sums $net] + $value}]
            }
        }
        incr count
    }
    if {$count == 0} {
        error "extracted: [file tail $path] holds no capacitors, so it is no extracted netlist"
    }
    return [dict create \
        output [expr {([dict get $sums outp] + [dict get $sums outn]) / 2.0}] \
        input [expr {([dict get $sums inp] + [dict get $sums inn]) / 2.0}]]
}

# Wiring on each section output of the chain
# Section k's output carries its own output wiring and the input wiring of
# section k + 1. Returns nodes, a list of {section wiring}, and the largest
# as worst {section wiring}.
proc extracted::node_wiring {sizes_path folder} {
    set sizes [spec::read $sizes_path sizes]
    set names {}
    for {set index 1} {[dict exists $sizes section$index]} {incr index} {
        lappend names [dict get $sizes section$index name]
    }
    if {[llength $names] == 0} {
        error "extracted: $sizes_path holds no sections"
    }
    set ports [dict create]
    foreach name [lsort -unique $names] {
        dict set ports $name [port_wiring [file join $folder section_$name.spice] $name]
    }
    set nodes {}
    set worst {}
    foreach name $names next [concat [lrange $names 1 end] {{}}] {
        set wiring [dict get $ports $name output]
        if {$next ne ""} {
            set wiring [expr {$wiring + [dict get $ports $next input]}]
        }
        lappend nodes [list section[expr {[llength $nodes] + 1}] $wiring]
        if {$worst eq "" || $wiring > [lindex $worst 1]} {
            set worst [lindex $nodes end]
        }
    }
    return [dict create nodes $nodes worst $worst ports $ports]
}
