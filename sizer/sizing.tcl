# Size command

source [file join [file dirname [info script]] chain.tcl]
source [file join [file dirname [info script]] bias.tcl]
source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] reports.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout bias_plan.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read the command's options
proc sizing::options {arguments} {
    set options [dict create -out build -report doc/sizing_report.md -workers 2]
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "size: the first argument names the specification, such as specs/ifvga.tcl"
    }
    dict set options spec [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    if {[llength $rest] % 2} {
        error "size: option [lindex $rest end] has no value"
    }
    foreach {name value} $rest {
        if {![dict exists $options $name]} {
            error "size: unknown option $name; the options are -out, -report and -workers"
        }
        dict set options $name $value
    }
    ngspice::workers [dict get $options -workers]
    return $options
}

# Sweep the tables where any is missing
proc sizing::tables {workers} {
    set missing 0
    foreach device [dict keys $gmid::devices] {
        foreach corner $gmid::corners {
            foreach temperature $gmid::temperatures {
                if {![file exists [file join $gmid::build [gmid::table_name $device $corner $temperature]]]} {
                    set missing 1
                }
            }
        }
    }
    if {!$missing} {
        puts "size: gm/ID tables found in $gmid::build"
        return 0
    }
    set settings [dict merge $gmid::grid [dict create corners $gmid::corners temperatures $gmid::temperatures]]
    set started [clock milliseconds]
    gmid::sweep $settings $gmid::build $workers "bin/veestepsizer tables -workers $workers"
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Read the specification and the chosen structure
# Both are checked in full here, so that nothing runs on a bad input.
proc sizing::inputs {path} {
    variable root
    set spec [spec::read $path]
    foreach key {name structure} {
        if {![dict exists $spec $key] || [dict get $spec $key] eq ""} {
            error "size: $path sets no $key"
        }
    }
    if {![regexp {^[a-z][a-z0-9_]*$} [dict get $spec name]]} {
        error "size: $path names the block '[dict get $spec name]', not a lower-case name"
    }
    set sizes [spec::read [file join $root [dict get $spec structure]] sizes]
    chain::inputs $spec
    chain::chosen $sizes
    return [list $spec $sizes]
}

# Size from the command line
proc sizing::main {arguments} {
    variable root
    set started [clock milliseconds]
    if {[catch {
        set options [options $arguments]
        lassign [inputs [dict get $options spec]] spec sizes
    } message]} {
        puts stderr [lindex [split $message \n] 0]
        return 2
    }
    set command [string trim "bin/veestepsizer size [join $arguments { }]"]
    if {[catch {
        set sweep [tables [dict get $options -workers]]
        set result [chain::size $spec $sizes]
        puts "size: sizing the bias"
        set bias [bias::size $spec $result]
    } message]} {
        puts stderr "size: [lindex [split $message \n] 0]"
        return 1
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Write the sizes, the cells and the report
    # Each file goes to a temporary file beside its path, and all of them
    # are renamed over their paths only once the report is written, so an
    # error on the way leaves the outputs of the run before.
    set name [dict get $spec name]
    set out [file join $root [dict get $options -out]]
    set sizes_path [file join $out sizes $name.tcl]
    set predicted_path [file join $out sizes ${name}_predicted.tcl]
    set bias_path [file join $out sizes ${name}_bias.tcl]
    set cells {}
    emit::stage
    if {[catch {
        records::chain_sizes_file $sizes_path $result $command
        records::chain_predictions $predicted_path $result $command
        dict for {type design} [chain::types [dict get $result chain]] {
            lappend cells [schematic::cell_file [file join $out cells section_$type.spice] $design \
                [dict get $options spec]]
        }
        bias::sizes_file $bias_path $bias $command
        lappend cells [bias::cell_file [file join $out cells bias.spice] $bias [dict get $options spec]]

        # Plan the section cells from the sizes just written
        # The plans read the temporary files, and a refusal names the path.
        set plans [dict create]
        dict for {type design} [chain::types [dict get $result chain]] {
            if {[catch {plan::section [plan::design [emit::temporary $sizes_path] $type]} drawing]} {
                set drawing [dict create refused [string map [list [emit::temporary $sizes_path] $sizes_path] $drawing]]
            }
            dict set plans $type $drawing
        }
        if {[catch {plan::bias [plan::bias_design [emit::temporary $bias_path]]} drawing]} {
            set drawing [dict create refused [string map [list [emit::temporary $bias_path] $bias_path] $drawing]]
        }
        reports::sizing [file join $root [dict get $options -report]] $result [dict create command $command \
            seconds $seconds sweep $sweep spec [dict get $options spec] sizes [dict get $spec structure] plans $plans \
            bias [bias::report_lines $bias $result $drawing]]
        emit::commit
    } message]} {
        emit::discard
        puts stderr "size: [lindex [split $message \n] 0]"
        return 1
    }
    foreach path [concat [list $sizes_path $predicted_path $bias_path] $cells] {
        puts "size: wrote [file join [dict get $options -out] [file tail [file dirname $path]] [file tail $path]]"
    }
    puts "size: wrote [dict get $options -report]"

    # Say what the chain misses
    set refusals [dict get $result refusals]
    if {[llength $refusals] > 0} {
        puts "size: the chain is refused on [llength $refusals] checks, listed in [dict get $options -report]"
        foreach refusal [lrange $refusals 0 9] {
            puts "size:   $refusal"
        }
        if {[llength $refusals] > 10} {
            puts "size:   and [expr {[llength $refusals] - 10}] more"
        }
    } else {
        puts "size: the chain meets every check at every point"
    }
    puts [format "size: finished in %.0f s" $seconds]
    return 0
}
