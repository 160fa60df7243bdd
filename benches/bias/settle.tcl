# Bias settling time

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    sizer ngspice.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    sizer spec.tcl]

namespace eval settle {
    # Bands about the final values, V
    variable bands [dict create nbias 1e-3 ncas 1e-3 vcm1 2e-3 vcm2 2e-3 inp 2e-3 inn 2e-3 supply 2e-3]

    # Hold window at the end of the run, s
    variable hold 10e-6

    # Fewest samples in the hold window
    # A run that steps over the window in a few samples cannot show that
    # nothing moved inside it.
    variable least_rows 10

    # Figure, data file and drive of each mode
    variable modes [dict create \
        wake [dict create figure wake_us file wake.data drive sleep what "the fall of sleep"] \
        startup [dict create figure startup_us file startup.data drive vdd what "the start of the supply ramp"]]

    # Drive change that marks the event, V
    # The drive is an ideal source, so it holds its first value exactly
    # until the event.
    variable drive_tolerance 1e-6
}

# Check a mode name
proc settle::mode {mode} {
    variable modes
    if {![dict exists $modes $mode]} {
        error "settle: the mode is one of [join [dict keys $modes] {, }], not '$mode'"
    }
    return [dict get $modes $mode]
}

# Read the columns of one data file
# Returns a dict of time, drive and each line to its values, all finite and
# the time rising.
proc settle::read_data {path mode} {
    variable bands
    set drive [dict get [settle::mode $mode] drive]
    set names [list time v($drive)]
    foreach line [dict keys $bands] {
        lappend names v($line)
    }
    if {[catch {ngspice::columns $path $names} columns]} {
        error "settle: $columns"
    }

    # Refuse values that are no finite number
    dict for {name values} $columns {
        set number 1
        foreach value $values {
            incr number
            if {![spec::finite $value]} {
                error "settle: $path line $number has a $name that is no finite number: $value"
            }
        }
    }

    # Refuse a time that does not rise
    set times [dict get $columns time]
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] <= [lindex $times [expr {$index - 1}]]} {
            error "settle: $path line [expr {$index + 2}] has a time that does not rise: [lindex $times $index]"
        }
    }

    # Name the columns by line
    set data [dict create time $times drive [dict get $columns v($drive)]]
    foreach line [dict keys $bands] {
        dict set data $line [dict get $columns v($line)]
    }
    return $data
}

# Find the event in the drive column
proc settle::event {times drive path mode} {
    variable drive_tolerance
    set first [lindex $drive 0]
    for {set index 1} {$index < [llength $drive]} {incr index} {
        if {abs([lindex $drive $index] - $first) > $drive_tolerance} {
            return [lindex $times [expr {$index - 1}]]
        }
    }
    error "settle: the [dict get [settle::mode $mode] drive] column of $path never leaves its first value, so the run does not show [dict get [settle::mode $mode] what]"
}

# Time from which one line stays within its band
# Returns the first time when the line never leaves the band after it.
proc settle::settled {times values band} {
    set final [lindex $values end]
    set outside -1
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        return [lindex $times 0]
    }

    # Interpolate the entry into the band
    set value [lindex $values $outside]
    set next [lindex $values [expr {$outside + 1}]]
    set edge [expr {$value > $final ? $final + $band : $final - $band}]
    set start [lindex $times $outside]
    set stop [lindex $times [expr {$outside + 1}]]
    return [expr {$start + ($stop - $start) * ($edge - $value) / ($next - $value)}]
}

# Measure the settling time of one data file
proc settle::measure {path mode} {
    variable bands
    variable hold
    variable least_rows
    set figure [dict get [settle::mode $mode] figure]
    set what [dict get [settle::mode $mode] what]
    set data [read_data $path $mode]
    set times [dict get $data time]
    set end [lindex $times end]

    # Check the window at the end of the run
    set window 0
    foreach time $times {
        if {$time >= $end - $hold} {
            incr window
        }
    }
    if {$window < $least_rows} {
        error [format "settle: %s has %d rows in its last %.0f us, fewer than the %d that show a line settled" \
            $path $window [expr {1e6 * $hold}] $least_rows]
    }
    set event [event $times [dict get $data drive] $path $mode]
    if {$end - $event < $hold} {
        error [format "settle: %s ends %.3f us after %s, short of the %.0f us that must show every line settled" \
            $path [expr {1e6 * ($end - $event)}] $what [expr {1e6 * $hold}]]
    }

    # Settle each line
    set signals [dict create]
    set latest $event
    dict for {line band} $bands {
        set values [dict get $data $line]
        set time [settled $times $values $band]
        if {$time > $end - $hold} {
            error [format "settle: %s enters its %.0f mV band only at %.3f us, inside the last %.0f us of %s, so the run cannot tell settled from still moving" \
                $line [expr {1e3 * $band}] [expr {1e6 * $time}] [expr {1e6 * $hold}] $path]
        }
        dict set signals $line [dict create final [lindex $values end] time $time]
        set latest [expr {max($latest, $time)}]
    }
    return [dict create figure $figure value [expr {1e6 * ($latest - $event)}] event $event signals $signals]
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/bias/settle.tcl wake|startup ?folder?"
        exit 2
    }
    lassign $argv mode folder
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "settle: no folder given and SIGNOFF_DIR is not set"
            exit 1
        }
        set folder $env(SIGNOFF_DIR)
    }
    if {[catch {
        set path [file join $folder [dict get [settle::mode $mode] file]]
        settle::measure $path $mode
    } result]} {
        puts stderr $result
        exit 1
    }

    # Report each line, then the figure
    set event [dict get $result event]
    puts [format "settle: %s at %.3f us in %s" [dict get [settle::mode $mode] what] [expr {1e6 * $event}] $path]
    dict for {line found} [dict get $result signals] {
        puts [format "settle: %-6s final %.4f V, settled %.3f us after it" $line [dict get $found final] \
            [expr {max(0.0, 1e6 * ([dict get $found time] - $event))}]]
    }
    puts [format "%s = %.4f" [dict get $result figure] [dict get $result value]]
}
