# File writer

source [file join [file dirname [info script]] spec.tcl]

namespace eval emit {}

# Write a file of lines
# Makes its folder first. Returns the path. While a run stages its files,
# the lines go to the path's temporary file beside it instead, and
# emit::commit renames that over the path.
proc emit::write_lines {path lines} {
    variable staged
    file mkdir [file dirname $path]
    set target $path
    if {[info exists staged]} {
        set target [temporary $path]
        dict set staged $path $target
    }
    set handle [open $target w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Temporary file of a path
proc emit::temporary {path} {
    return $path.partial
}

# Stage the files that write_lines writes from here on
proc emit::stage {} {
    variable staged
    set staged [dict create]
}

# Rename the staged files over their paths
proc emit::commit {} {
    variable staged
    dict for {path target} $staged {
        file rename -force $target $path
    }
    unset staged
}

# Delete the staged files
# The files already at the paths stay as they were.
proc emit::discard {} {
    variable staged
    if {[info exists staged]} {
        dict for {path target} $staged {
            file delete $target
        }
        unset staged
    }
}

# Read a generated record, or nothing where it is missing
proc emit::record {path name} {
    if {![file exists $path]} {
        return {}
    }
    return [spec::read $path $name]
}
