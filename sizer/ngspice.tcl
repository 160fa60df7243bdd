# ngspice runner

# Each run gets its own folder, one thread and a fixed seed. A run that
# ngspice fails, or whose output lacks a figure that the caller asks for,
# raises an error that names the folder.

namespace eval ngspice {
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2]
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

# Run one deck in its folder
proc ngspice::run {folder deck {seed 1}} {
    file delete -force $folder
    file mkdir $folder
    init $folder

    # Seed the deck under its title
    # The agauss draws of the mismatch models happen while the deck is parsed,
    # and only the deck's seed option fixes them; rndseed in the init does not.
    set lines [split $deck \n]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [lindex $lines 0]
    puts $handle ".options seed=$seed"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    # Run in the folder with the kit named
    set here [pwd]
    cd $folder
    set status [catch {
        exec env PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>@1
    } message]
    cd $here
    set log [read_log $folder]

    # Refuse output that reports an error
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice: run in $folder reported: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice: run in $folder failed: [lindex [split $message \n] 0]"
    }
    return $log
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
