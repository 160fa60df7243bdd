# Leaf cell rounding

source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] mosform.tcl]

namespace eval units {
    # Network limits
    # Thirty-two segments keep the largest load of the chosen sections
    # within about 0.3 mm2 of unit_res for a whole block, and six groups
    # keep the tiler's series links short.
    variable most_segments 32
    variable most_groups 6

    # Resistors of a section
    variable resistors {rc re re_low}
}

# Geometry and value of one unit_res segment
proc units::segment {} {
    variable segment
    if {![info exists segment]} {
        set sizes [characterise::schematic_sizes unit_res xbody]
        set segment [dict create w [dict get $sizes w] l [dict get $sizes l] \
            resistance [mosform::resistance [dict get $sizes w] [dict get $sizes l] typ 27]]
    }
    return $segment
}

# Every network within the limits
# Returns a list of pairs: the sum of unit fractions and the groups, each
# group's parallel count, largest first.
proc units::networks {} {
    variable networks
    variable most_segments
    variable most_groups
    if {![info exists networks]} {
        set networks {}
        grow {} $most_segments $most_segments $most_groups
    }
    return $networks
}

# Add every chain that extends a partial one
proc units::grow {groups left largest room} {
    variable networks
    if {[llength $groups] > 0} {
        set sum 0.0
        foreach count $groups {
            set sum [expr {$sum + 1.0 / $count}]
        }
        lappend networks [list $sum $groups]
    }
    if {$room == 0} {
        return
    }
    for {set count 1} {$count <= min($left, $largest)} {incr count} {
        grow [concat $groups $count] [expr {$left - $count}] $count [expr {$room - 1}]
    }
}

# Nearest network to a resistance
# The value is matched at a resistor corner and temperature, res_typ and
# 27 C unless given, since a chain of 2 um segments carries more heads
# than one long body and so follows temperature a little differently. Of
# two networks equally near, the one with fewer segments wins.
proc units::resistor {value {corner typ} {temperature 27}} {
    if {![spec::finite $value] || $value <= 0} {
        error "units: a resistance must be a positive number of ohm, not '$value'"
    }
    set segment [segment]
    set unit [mosform::resistance [dict get $segment w] [dict get $segment l] $corner $temperature]
    set best ""
    foreach network [networks] {
        lassign $network sum groups
        set error [expr {abs($sum * $unit - $value) / $value}]
        set segments [tcl::mathop::+ {*}$groups]
        if {$best eq "" || $error < [lindex $best 0] - 1e-12
                || (abs($error - [lindex $best 0]) <= 1e-12 && $segments < [lindex $best 2])} {
            set best [list $error $groups $segments $sum]
        }
    }
    lassign $best error groups segments sum
    return [dict create groups $groups segments $segments resistance [expr {$sum * [dict get $segment resistance]}] \
        error [expr {($sum * $unit - $value) / $value}] w [dict get $segment w] l [dict get $segment l]]
}

# Round a design to leaf cells
# Each resistor is matched at the conditions' resistor corner and
# temperature, the design point where the chain sized it.
proc units::round {design {conditions {res typ temp 27}}} {
    variable resistors
    foreach key [concat {name length units low_units bleed cs} $resistors] {
        if {![dict exists $design $key]} {
            error "units: design has no $key"
        }
    }
    set name [dict get $design name]
    foreach key {units low_units} {
        set value [dict get $design $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "units: design $name has $key of '$value', not a whole count of at least 1"
        }
    }

    # Refuse devices without a leaf cell
    # No bleed cell is drawn, and the degeneration capacitor is a kit cmim
    # that no section leaf holds, so either stops the writer here.
    if {[dict get $design bleed] != 0} {
        error "units: design $name has a bleed, which has no leaf cell yet"
    }
    if {[dict get $design cs] != 0} {
        error "units: design $name has a degeneration capacitor, which has no leaf cell"
    }
    schematic::pair_cell [dict get $design length]

    # Round each resistor
    set networks [dict create]
    foreach key $resistors {
        set corner [dict get $conditions res]
        set temperature [dict get $conditions temp]
        set network [resistor [mosform::design_resistor $design $key $corner $temperature] $corner $temperature]
        dict set networks $key $network
        dict set design $key [dict get $network resistance]
    }
    dict set design resistors $networks
    return $design
}
