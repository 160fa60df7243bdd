# Bias datasheet summary

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    sizer spec.tcl]

namespace eval summary {
    # Figures of the bias and the specification rows that hold them
    variable figures [dict create wake_us wake_corners startup_us startup isleep_ua bias_sleep_current]

    # Header that signoff writes
    variable header {row where value unit netlist}
}

# Read the bias rows of a values.csv
# Only the bias rows are split at their commas, since the place of a row
# over samples holds a comma and comes quoted.
proc summary::read_values {path} {
    variable header
    variable figures
    if {![file readable $path]} {
        error "summary: no values at $path"
    }
    set handle [open $path]
    set lines [split [string map [list \r {}] [string trim [read $handle]]] \n]
    close $handle
    if {[split [lindex $lines 0] ,] ne $header} {
        error "summary: $path does not begin with the header [join $header ,]"
    }

    # Read each line
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[lindex $fields 0] ni [dict values $figures]} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "summary: $path line $number has [llength $fields] fields, not [llength $header]: $line"
        }
        lassign $fields row where value unit netlist
        if {![spec::finite $value]} {
            error "summary: $path line $number has a value that is no finite number: $value"
        }
        set corner [lindex [split $where] 0]
        if {$corner eq "" || ![regexp {(?:^|\s)temp=(\S+)} $where -> temperature]
                || ![string is double -strict $temperature]} {
            error "summary: $path line $number names no corner and temperature: $where"
        }
        dict lappend values $row [list $value $corner [format %g $temperature] $unit $netlist]
    }
    return $values
}

# Pick the worst value of each figure
proc summary::worst {values} {
    variable figures
    set found [dict create]
    dict for {figure row} $figures {
        if {![dict exists $values $row]} {
            error "summary: no value of $figure, row $row"
        }
        set worst {}
        foreach entry [dict get $values $row] {
            if {$worst eq "" || [lindex $entry 0] > [lindex $worst 0]} {
                set worst $entry
            }
        }
        dict set found $figure $worst
    }
    return $found
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/bias/summary.tcl values.csv"
        exit 2
    }
    set path [lindex $argv 0]
    if {[catch {
        set values [summary::read_values $path]
        summary::worst $values
    } worst]} {
        puts stderr $worst
        exit 1
    }
    set count 0
    dict for {row entries} $values {
        incr count [llength $entries]
    }
    puts "summary: read $count values of the bias rows from $path"

    # Print the table
    puts "| Figure | Worst | Unit | Corner | Temperature (C) | Netlist |"
    puts "|---|---|---|---|---|---|"
    dict for {figure entry} $worst {
        lassign $entry value corner temperature unit netlist
        puts [format "| %s | %.4g | %s | %s | %s | %s |" $figure $value $unit $corner $temperature $netlist]
    }
}
