# ngspice runner

namespace eval ngspice {
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2]

    # Command of one run in its folder, with the kit named
    variable command {env PDK=ihp-sg13g2 ngspice -b deck.sp}
}

# Write the run folder's init file
# The kit's init loads the OSDI models and the model search path.
proc ngspice::init {folder} {
    variable kit
    set source [file join $kit libs.tech ngspice .spiceinit]
    if {![file readable $source]} {
        error "ngspice: the kit's init file $source is missing"
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle $text
    close $handle
}

# Fill a deck file for one run
# Each parameter replaces the value of the deck's own .param line and each
# section the section of its .lib line for that model file, so the deck still
# runs by hand with its defaults.
proc ngspice::fill {path {parameters {}} {sections {}}} {
    if {![file readable $path]} {
        error "ngspice: no deck at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Set the parameters
    dict for {name value} $parameters {
        set pattern "(?n)^\\.param\\s+[quote $name]\\s*=\\s*\\S+\\s*$"
        set count [regsub -all $pattern $text ".param $name = $value" text]
        if {$count != 1} {
            error "ngspice: deck $path has $count .param lines for $name, not one"
        }
    }

    # Set the model sections
    dict for {library section} $sections {
        set pattern "(?n)^\\.lib\\s+[quote $library]\\s+\\S+\\s*$"
        set count [regsub -all $pattern $text ".lib $library $section" text]
        if {$count != 1} {
            error "ngspice: deck $path has $count .lib lines for $library, not one"
        }
    }
    return $text
}

# Escape a name for a regular expression
proc ngspice::quote {name} {
    return [regsub -all {\W} $name {\\&}]
}

# Set up the run folder of one deck
# Each input file is copied into the folder first, so a deck can include an
# extracted netlist by its bare name. Two inputs of one name would land on
# each other, so they are an error.
proc ngspice::prepare {folder deck {seed 1} {inputs {}}} {
    set seen [dict create]
    foreach input $inputs {
        set name [file tail $input]
        if {[dict exists $seen $name]} {
            error "ngspice: two inputs of the run in $folder are named $name: [dict get $seen $name] and $input"
        }
        dict set seen $name $input
    }
    file delete -force $folder
    file mkdir $folder
    init $folder
    foreach input $inputs {
        if {![file readable $input]} {
            error "ngspice: input $input of the run in $folder is missing"
        }
        file copy $input $folder
    }

    # Seed the deck under its title
    # The agauss draws of the mismatch models happen while the deck is parsed,
    # and only the deck's seed option fixes them; rndseed in the init does not.
    set lines [split $deck \n]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [lindex $lines 0]
    puts $handle ".options seed=$seed"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
}

# Run one deck in its folder
proc ngspice::run {folder deck {seed 1} {inputs {}}} {
    variable command
    prepare $folder $deck $seed $inputs

    # Run in the folder
    set here [pwd]
    cd $folder
    set status [catch {
        exec {*}$command > run.log 2>@1
    } message]
    cd $here
    set log [read_log $folder]
    check_log $folder $log
    if {$status} {
        error "ngspice: run in $folder failed: [lindex [split $message \n] 0]"
    }
    return $log
}

# Run many decks, at most workers at a time
# Each run is a dict of name, folder and deck, with seed and inputs where
# needed. The check command, called with the name, folder and log of a run
# that ngspice finished, raises an error to fail it. Prints a line for each
# finished run and returns the names of the failed runs.
proc ngspice::run_all {runs workers {check {}}} {
    variable queue $runs
    variable active 0
    variable finished 0
    variable total [llength $runs]
    variable failed {}
    variable checker $check
    workers $workers
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $workers && [llength $queue] > 0} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }

        # Wait only while a run is going, since a run that failed to start
        # leaves nothing to wake the wait
        if {$active > 0} {
            vwait [namespace current]::active
        }
    }
    return $failed
}

# Check a worker count
proc ngspice::workers {workers} {
    if {![string is integer -strict $workers] || $workers < 1} {
        error "ngspice: workers must be a whole number of at least 1, not '$workers'"
    }
    return $workers
}

# Start one run of run_all
proc ngspice::start {run} {
    variable command
    variable active
    variable failed
    variable finished
    variable total
    variable output
    variable started
    set name [dict get $run name]
    set folder [dict get $run folder]
    set seed [expr {[dict exists $run seed] ? [dict get $run seed] : 1}]
    set inputs [expr {[dict exists $run inputs] ? [dict get $run inputs] : {}}]
    if {[catch {prepare $folder [dict get $run deck] $seed $inputs} message]} {
        incr finished
        puts [format {[%*d/%d] %s failed: %s} [string length $total] $finished $total $name $message]
        lappend failed $name
        return
    }
    set here [pwd]
    cd $folder
    set channel [open |[concat $command [list 2>@1]] r]
    cd $here
    fconfigure $channel -blocking 0
    set output($name) ""
    set started($name) [clock milliseconds]
    fileevent $channel readable [list [namespace current]::collect $channel $name $folder]
    incr active
}

# Collect the output of one run and report it
# A run fails when ngspice fails or reports an error, or when the check
# command raises one.
proc ngspice::collect {channel name folder} {
    variable active
    variable finished
    variable total
    variable failed
    variable output
    variable started
    variable checker
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "failed: [lindex [split $message \n] 0]"
    }
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $output($name)
    close $handle

    # Check the log and the run's own figures
    if {$status eq "ok" && [catch {
        check_log $folder $output($name)
        if {$checker ne ""} {
            {*}$checker $name $folder $output($name)
        }
    } message]} {
        set status "failed: $message"
    }
    if {$status ne "ok"} {
        lappend failed $name
    }
    unset output($name)
    incr finished
    set seconds [expr {([clock milliseconds] - $started($name)) / 1000.0}]
    puts [format {[%*d/%d] %-24s %5.1f s %s} [string length $total] $finished $total $name $seconds $status]
    flush stdout
    incr active -1
}

# Refuse output that reports an error
proc ngspice::check_log {folder log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice: run in $folder reported: [string trim $line]"
        }
    }
}

# Read a run's log
proc ngspice::read_log {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "ngspice: no log in $folder"
    }
    set handle [open $path]
    set log [read $handle]
    close $handle
    return $log
}

# Pick named figures out of a log
# A figure is a line "name = number". A name that is missing, printed twice
# or not followed by a number is an error, never a zero.
proc ngspice::figures {log names} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "ngspice: figure $name is not a number: $value"
        }
        if {[dict exists $found $name]} {
            error "ngspice: figure $name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice: figure $name is missing from the output"
        }
    }
    return $found
}

# Read the columns that wrdata wrote with their names
# Returns a dict of column name to values. A missing file, a missing name, a
# row of the wrong length or a value that is no number is an error.
proc ngspice::columns {path names} {
    if {![file readable $path]} {
        error "ngspice: no data at $path"
    }
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set header [lindex $rows 0]
    foreach name $names {
        if {$name ni $header} {
            error "ngspice: $path has no column $name"
        }
    }

    # Read the rows
    set width [llength $header]
    set body [lrange $rows 1 end]
    set number 1
    foreach row $body {
        incr number
        if {[llength $row] != $width} {
            error "ngspice: $path line $number has [llength $row] values for $width columns"
        }
    }

    # Take the named columns
    set columns [dict create]
    foreach name $names {
        set position [lsearch -exact $header $name]
        set values [lmap row $body {lindex $row $position}]
        set line 1
        foreach value $values {
            incr line
            if {![string is double -strict $value]} {
                error "ngspice: $path line $line has a value that is no number: $value"
            }
        }
        dict set columns $name $values
    }
    if {$number == 1} {
        error "ngspice: $path has no rows"
    }
    return $columns
}

# Read an extracted netlist
proc ngspice::netlist {path} {
    if {![file readable $path]} {
        error "ngspice: no netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {(?m)^\.subckt\s+(\S+)} $text -> cell]} {
        error "ngspice: $path holds no subcircuit"
    }
    return $text
}
