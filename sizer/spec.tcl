# Specification reader

# A specification is a Tcl file of `dict set spec key value` lines. It runs
# in a safe child interpreter, so it can set values but cannot open files,
# run programs or leave anything behind in the tool.

namespace eval spec {}

# Read one specification file
# Returns its spec dict. A missing file, a file that does not parse and a
# file that sets no spec each fail with a message that names the file.
proc spec::read {path} {
    if {![file readable $path]} {
        error "spec: no specification at $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    # Run it in a safe child
    # The command limit stops a file that loops instead of hanging the tool.
    set child [interp create -safe]
    interp limit $child command -value 100000
    set parsed [expr {![catch {$child eval $text} message]}]
    set found [expr {$parsed && ![catch {$child eval {set spec}} spec]}]
    interp delete $child
    if {!$parsed} {
        error "spec: $path is not valid Tcl: $message"
    }

    # Check the spec dict
    if {!$found || [catch {dict size $spec} size] || $size == 0} {
        error "spec: $path sets no spec dict"
    }
    return $spec
}

# Read one number out of a specification
# The low bound is inclusive and the high bound exclusive, so a value must
# lie in [low, high). An empty bound is no bound.
proc spec::number {spec key {low ""} {high ""}} {
    if {![dict exists $spec $key]} {
        error "spec: $key is missing"
    }
    set value [dict get $spec $key]

    # Refuse text, Inf and NaN
    if {![string is double -strict $value] || [catch {expr {$value * 0.0 == 0.0}} finite] || !$finite} {
        error "spec: $key is not a number: $value"
    }

    # Check the bounds
    if {$low ne "" && $value < $low} {
        error "spec: $key of $value is below its lower bound $low"
    }
    if {$high ne "" && $value >= $high} {
        error "spec: $key of $value is not below its upper bound $high"
    }
    return $value
}

# Read a list of numbers out of a specification
# Each item must be a number in [low, high), as for spec::number.
proc spec::numbers {spec key {low ""} {high ""}} {
    if {![dict exists $spec $key]} {
        error "spec: $key is missing"
    }
    set items [dict get $spec $key]
    if {[catch {llength $items} count] || $count == 0} {
        error "spec: $key is not a list of numbers: $items"
    }
    set values {}
    foreach value $items {
        lappend values [number [dict create $key $value] $key $low $high]
    }
    return $values
}
