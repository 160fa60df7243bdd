# Speed benchmark

source [file join [file dirname [info script]] gmid.tcl]

namespace eval speed {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches gmid grid.sp]
    variable scratch [file join $root build bench]
    variable output [file join $root sizes speed.tcl]

    # Benchmark grid
    # sg13_lv_nmos at tt and 27 C. Lengths in um, the voltage axes as start,
    # stop and step in V. VDS starts at 0 V, so the grid has 25 VDS points
    # where the tables have 24.
    variable grid [dict create \
        l {0.13 0.25 0.5 1 2} \
        vsb {0 0.6 0.1} \
        vgs {0 1.2 0.025} \
        vds {0 1.2 0.05}]
    variable grid_figures {ids gm gds gmb cgg cgd cdd}

    # Cores of the sizing and CI runs
    variable size_core_list 0,1

    # Figures of the speed file in the order written
    # Those in numbers must be positive numbers.
    variable keys {
        command machine
        grid_command grid_lengths grid_vsb grid_vgs grid_vds grid_points grid_seconds
        grid_points_per_second
        tables_points tables_one_worker_command tables_one_worker_seconds
        tables_one_worker_points_per_second
        tables_workers tables_default_command tables_default_seconds
        tables_default_points_per_second
        size_command size_cores size_seconds
        ci_command ci_cores ci_seconds
    }
    variable numbers {
        grid_points grid_seconds grid_points_per_second
        tables_points tables_one_worker_seconds tables_one_worker_points_per_second
        tables_workers tables_default_seconds tables_default_points_per_second
        size_cores size_seconds ci_cores ci_seconds
    }
}

# Read the CPU model
# Takes the first model name line of a cpuinfo file.
proc speed::machine {{path /proc/cpuinfo}} {
    if {![file readable $path]} {
        error "speed: no CPU description at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^model name\s*:\s*(\S.*?)\s*$} $text -> model]} {
        error "speed: $path names no CPU model"
    }
    return $model
}

# Divide points by seconds
proc speed::rate {points seconds} {
    if {!([string is double -strict $seconds] && $seconds > 0)} {
        error "speed: a time of '$seconds' s gives no rate"
    }
    return [expr {round($points / $seconds)}]
}

# Time the benchmark grid in one ngspice run
# Returns a dict of the figures that start with grid_. Each cell's data must
# hold every figure at every bias point, so a run that wrote less fails.
proc speed::grid_run {} {
    variable deck
    variable grid
    variable scratch
    set vsb [gmid::axis_values vsb [dict get $grid vsb]]
    set cells [gmid::cells [dict get $grid l] $vsb]
    set bias [expr {[llength [gmid::axis_values vgs [dict get $grid vgs]]] \
        * [llength [gmid::axis_values vds [dict get $grid vds]]]}]
    set parameters [dict create]
    foreach axis {vgs vds} {
        foreach part {start stop step} value [dict get $grid $axis] {
            dict set parameters ${axis}_$part $value
        }
    }
    set text [gmid::expand [ngspice::fill $deck $parameters] $cells $deck]
    set folder [file join $scratch speed_grid]

    # Time the run
    set start [clock milliseconds]
    ngspice::run $folder $text
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    check_grid $folder $cells $bias

    set points [expr {[llength $cells] * $bias}]
    return [dict create \
        grid_command "cd build/bench/speed_grid && $ngspice::command" \
        grid_lengths [dict get $grid l] grid_vsb [dict get $grid vsb] \
        grid_vgs [dict get $grid vgs] grid_vds [dict get $grid vds] \
        grid_points $points grid_seconds $seconds \
        grid_points_per_second [rate $points $seconds]]
}

# Check the data of the grid run
proc speed::check_grid {folder cells bias} {
    variable grid_figures
    foreach cell $cells {
        set name [dict get $cell name]
        set names [list v-sweep v(d)]
        foreach figure $grid_figures {
            lappend names "@n.x$name.xn.nsg13_lv_nmos\[$figure\]"
        }
        set columns [ngspice::columns [file join $folder grid_$name] $names]
        set count [llength [dict get $columns v(d)]]
        if {$count != $bias} {
            error "speed: the grid run wrote $count of the $bias bias points of $name"
        }
    }
}

# Count the device points of a full table sweep
# Each cell holds both devices and their longer copies.
proc speed::table_points {} {
    set settings [gmid::options {}]
    set runs [expr {[llength [dict get $settings corners]] * [llength [dict get $settings temperatures]]}]
    set cells [expr {[llength [dict get $settings l]] \
        * [llength [gmid::axis_values vsb [dict get $settings vsb]]]}]
    set bias [expr {[llength [gmid::axis_values vgs [dict get $settings vgs]]] \
        * [llength [gmid::axis_values vds [dict get $settings vds]]]}]
    return [expr {$runs * $cells * 2 * [dict size $gmid::devices] * $bias}]
}

# Name a count of workers
proc speed::worker_count {count} {
    return [expr {$count == 1 ? "1 worker" : "$count workers"}]
}

# Run one command and time it
# Runs from the top of the work tree unless given a folder. Prints each line
# of its output as it comes. Returns the wall time in s. A command that
# fails is an error.
proc speed::timed {command {folder {}}} {
    variable root
    if {$folder eq ""} {
        set folder $root
    }
    set here [pwd]
    cd $folder
    set start [clock milliseconds]
    set channel [open |[concat $command [list 2>@1]] r]
    cd $here
    while {[gets $channel line] >= 0} {
        puts "    $line"
        flush stdout
    }
    if {[catch {close $channel} message]} {
        error "speed: `[join $command]` failed: [lindex [split $message \n] 0]"
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Time the full table sweep from an empty folder
proc speed::tables_run {workers folder} {
    variable scratch
    file delete -force [file join $scratch $folder]
    set command [list bin/veestepsizer tables -workers $workers -out build/bench/$folder]
    set seconds [timed $command]
    set tables [glob -nocomplain -directory [file join $scratch $folder] *.table]
    set expected [expr {[dict size $gmid::devices] * [llength $gmid::corners] * [llength $gmid::temperatures]}]
    if {[llength $tables] != $expected} {
        error "speed: `[join $command]` wrote [llength $tables] tables, not $expected"
    }
    return [list [join $command] $seconds]
}

# Tell whether the command line's usage names a command
proc speed::has_command {usage name} {
    return [regexp -line "^\\s+[ngspice::quote $name]\\s" $usage]
}

# Time the sizing from a cold start on two cores
# The sizing runs in a fresh copy of the work tree without its build
# folder, so its gmid folder is empty and the timed run sweeps the tables
# it reads. The copy keeps the run from touching the tables, sizes and
# report of the work tree itself.
proc speed::size_run {} {
    variable root
    variable scratch
    variable size_core_list
    catch {exec tclsh [file join $root bin veestepsizer]} usage
    if {![has_command $usage size]} {
        error "speed: bin/veestepsizer has no size command, so the sizing time was not measured"
    }
    if {[auto_execok taskset] eq ""} {
        error "speed: taskset is missing, so the sizing cannot run on cores $size_core_list"
    }

    # Copy the work tree
    set tree [file join $scratch speed_tree]
    file delete -force $tree
    file mkdir $tree
    foreach entry [glob -directory $root -tails *] {
        if {$entry ne "build"} {
            file copy [file join $root $entry] [file join $tree $entry]
        }
    }

    set command [list taskset -c $size_core_list bin/veestepsizer size specs/ifvga.tcl]
    set seconds [timed $command $tree]
    return [list "cd build/bench/speed_tree && [join $command]" \
        [llength [split $size_core_list ,]] $seconds]
}

# Time the CI on two cores from a clean clone
# The clone sits beside a link to the shared folder, whose lock signoff
# compares, and runs with an empty HOME as CI does. Only what is committed
# is timed.
proc speed::ci_run {} {
    variable root
    variable scratch
    variable size_core_list
    foreach tool {taskset git} {
        if {[auto_execok $tool] eq ""} {
            error "speed: $tool is missing, so the CI cannot be timed"
        }
    }
    set shared [file normalize [file join $root .. shared]]
    if {![file isdirectory $shared]} {
        error "speed: there is no shared folder at $shared for the clone's lock"
    }

    # Clone the work tree
    set base [file join $scratch speed_ci]
    file delete -force $base
    file mkdir [file join $base home]
    exec git clone --quiet $root [file join $base main]
    file link -symbolic [file join $base shared] $shared

    set command [list taskset -c $size_core_list env HOME=[file join $base home] CI=true bash .ci/run]
    set seconds [timed $command [file join $base main]]
    return [list "cd build/bench/speed_ci/main && taskset -c $size_core_list env HOME=../home CI=true bash .ci/run" \
        [llength [split $size_core_list ,]] $seconds]
}

# Write the speed file
# Every figure must be there, the numbers positive, and no other key.
proc speed::write {path figures} {
    variable keys
    variable numbers
    foreach key [dict keys $figures] {
        if {$key ni $keys} {
            error "speed: $key is no figure of the speed file"
        }
    }
    foreach key $keys {
        if {![dict exists $figures $key] || [string trim [dict get $figures $key]] eq ""} {
            error "speed: the figure $key is missing, so $path is not written"
        }
        set value [dict get $figures $key]
        if {$key in $numbers && !([string is double -strict $value] && $value > 0)} {
            error "speed: the figure $key is '$value', no positive number"
        }
    }

    # Write beside the file and move it in place
    set partial $path.partial
    set handle [open $partial w]
    puts $handle "# Speed figures"
    puts $handle "# Written by bin/veestepsizer bench. Do not edit this file by hand; run"
    puts $handle "# the bench again to renew it. Times are wall seconds of whole runs."
    foreach key $keys {
        puts $handle [list dict set speed $key [dict get $figures $key]]
    }
    close $handle
    file rename -force $partial $path
    return $path
}

# Read the command's options
proc speed::options {arguments} {
    set settings [dict create workers 4]
    if {[llength $arguments] % 2} {
        error "speed: options come in pairs, not '$arguments'"
    }
    foreach {option value} $arguments {
        if {$option ne "-workers"} {
            error "speed: unknown option $option; the only option is -workers"
        }
        dict set settings workers [ngspice::workers $value]
    }
    return $settings
}

# Run the benchmark from the command line
proc speed::main {arguments} {
    variable output
    variable size_core_list
    if {[catch {options $arguments} settings]} {
        puts stderr $settings
        puts stderr "usage: veestepsizer bench ?-workers n?"
        return 2
    }
    set workers [dict get $settings workers]
    set figures [dict create command [concat bin/veestepsizer bench $arguments]]
    if {[catch {
        dict set figures machine [machine]
        puts "bench: machine [dict get $figures machine]"

        # Time the grid
        set figures [dict merge $figures [grid_run]]
        puts [format "bench: grid of %d points in one ngspice run: %.2f s, %d points/s" \
            [dict get $figures grid_points] [dict get $figures grid_seconds] \
            [dict get $figures grid_points_per_second]]

        # Time the table sweeps
        set points [table_points]
        dict set figures tables_points $points
        dict set figures tables_workers $workers
        foreach {label count folder} [list one_worker 1 speed_tables_one default $workers speed_tables_default] {
            puts "bench: table sweep on [worker_count $count] from an empty folder"
            lassign [tables_run $count $folder] command seconds
            dict set figures tables_${label}_command $command
            dict set figures tables_${label}_seconds $seconds
            dict set figures tables_${label}_points_per_second [rate $points $seconds]
            puts [format "bench: table sweep of %d points on %s: %.1f s, %d points/s" \
                $points [worker_count $count] $seconds [rate $points $seconds]]
        }
    } message]} {
        puts stderr $message
        return 1
    }

    # Time the sizing and the CI on two cores
    foreach {label runner what} {size size_run "sizing from a cold start" ci ci_run "CI from a clean clone"} {
        puts "bench: $what on cores $size_core_list"
        if {[catch {$runner} result]} {
            puts stderr $result
            puts stderr "bench: [file tail $output] is not written, since a figure is missing"
            return 1
        }
        lassign $result command cores seconds
        dict set figures ${label}_command $command
        dict set figures ${label}_cores $cores
        dict set figures ${label}_seconds $seconds
        puts [format "bench: %s on %d cores: %.1f s" $what $cores $seconds]
    }

    # Write the figures
    if {[catch {write $output $figures} message]} {
        puts stderr $message
        return 1
    }
    puts "bench: wrote [file join sizes [file tail $output]]"
    return 0
}
