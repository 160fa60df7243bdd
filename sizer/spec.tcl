# Specification reader

namespace eval spec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read one specification file
# Returns its spec dict. A missing file, a file that does not parse and a
# file that sets no spec each fail with a message that names the file. A
# sizes file reads the same way with the name sizes.
proc spec::read {path {name spec}} {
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
    set found [expr {$parsed && ![catch {$child eval [list set $name]} spec]}]
    interp delete $child
    if {!$parsed} {
        error "spec: $path is not valid Tcl: $message"
    }

    # Check the spec dict
    if {!$found || [catch {dict size $spec} size] || $size == 0} {
        error "spec: $path sets no $name dict"
    }
    return $spec
}

# Tell a finite number
# Text, Inf and NaN are not.
proc spec::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value * 0.0 == 0.0}} finite] && $finite}]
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
    if {![finite $value]} {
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

# Read the locked limits that a specification names
# Takes the [[corner]] and [[spec]] tables of the TOML file, one key = value
# a line, and returns a dict of corners and of specs by name, each a dict of
# its keys with quotes dropped. An inline table such as params stays a dict.
# A line it cannot read is an error, so a garbled file never yields a gap.
proc spec::limits {spec} {
    if {![dict exists $spec limits]} {
        error "spec: the specification names no limits file"
    }
    variable root
    set path [dict get $spec limits]
    if {[file pathtype $path] eq "relative"} {
        set path [file join $root $path]
    }
    if {![file readable $path]} {
        error "spec: no limits file at $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle
    set limits [dict create corners {} specs {}]
    set table ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            set table [dict create kind $kind]
            lappend tables $table
            set current [expr {[llength $tables] - 1}]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "spec: $path line $number is not key = value: $line"
        }
        if {![info exists current]} {
            dict set top $key [toml_value $value $path $number]
            continue
        }
        lset tables $current [dict replace [lindex $tables $current] $key [toml_value $value $path $number]]
    }
    foreach table $tables {
        if {![dict exists $table name]} {
            error "spec: $path has a [dict get $table kind] table without a name"
        }
        set kind [dict get $table kind]
        if {$kind eq "corner"} {
            dict set limits corners [dict get $table name] $table
        } elseif {$kind eq "spec"} {
            dict set limits specs [dict get $table name] $table
        }
    }
    return $limits
}

# Read one TOML value
# Strings lose their quotes, arrays become lists and inline tables dicts.
proc spec::toml_value {text path number} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set result [dict create]
        foreach part [toml_items $inner] {
            if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $part -> key value]} {
                error "spec: $path line $number has an inline table entry it cannot read: $part"
            }
            dict set result $key [toml_value $value $path $number]
        }
        return $result
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        return [lmap part [toml_items $inner] {toml_value $part $path $number}]
    }
    if {$text in {true false} || [string is double -strict $text]} {
        return $text
    }
    error "spec: $path line $number has a value it cannot read: $text"
}

# Split TOML items at the commas outside brackets and quotes
proc spec::toml_items {text} {
    set items {}
    set depth 0
    set quoted 0
    set item ""
    foreach character [split $text ""] {
        if {$character eq "\"" } {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character in {\[ \{}} {
            incr depth
        } elseif {!$quoted && $character in {\] \}}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $character eq ","} {
            lappend items $item
            set item ""
            continue
        }
        append item $character
    }
    if {[string trim $item] ne ""} {
        lappend items $item
    }
    return $items
}
