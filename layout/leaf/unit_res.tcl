# Unit resistor layout

source [file join [file dirname [info script]] draw.tcl]

# Give the unit sizes
proc leaf::unit_res_defaults {} {
    return {width 1.0 length 2.0}
}

# Refuse an illegal unit size
proc leaf::unit_res_check {parameters} {
    variable resistor_width
    variable resistor_length
    check_least unit_res $parameters width $resistor_width Rppd.a
    check_least unit_res $parameters length $resistor_length Rppd.e
    return $parameters
}

# Draw the resistor
proc leaf::unit_res_draw {parameters} {
    variable contact
    variable metal_endcap
    variable poly_enclosure
    variable resistor_to_contact
    set width [dict get $parameters width]
    set length [dict get $parameters length]

    # Head geometry
    # The contact sits resistor_to_contact from the body and the poly
    # encloses it by poly_enclosure, which makes a 0.43 um head. Two heads
    # make the 0.86 um that the kit's rppd model calls lhead.
    set head 0.43

    # Floor plan
    # The body is vertical with head a on top and head b below. The tap row
    # sits far enough below head b that its implant keeps the kit's 0.31 um
    # from the resistor's EXTBlock.
    set margin 0.5
    set cell_width [expr {$width + 2 * $margin}]
    set tap_bottom -1.8
    set tap_top -1.2

    # Draw body and heads
    set x0 $margin
    set x1 [expr {$margin + $width}]
    rect rppd $x0 0 $x1 $length
    rect poly $x0 $length $x1 [expr {$length + $head}]
    rect poly $x0 [expr {-$head}] $x1 0

    # Contact both heads
    set c0 [expr {$x0 + $poly_enclosure}]
    set c1 [expr {$x1 - $poly_enclosure}]
    set top [expr {$length + $resistor_to_contact}]
    set bottom [expr {-$resistor_to_contact}]
    contact polycont $c0 $top $c1 [expr {$top + $contact}]
    contact polycont $c0 [expr {$bottom - $contact}] $c1 $bottom

    # Label heads and tap
    set m0 [expr {$c0 - $metal_endcap}]
    set m1 [expr {$c1 + $metal_endcap}]
    pin a metal1 $m0 [expr {$top - $metal_endcap}] $m1 [expr {$top + $contact + $metal_endcap}]
    pin b metal1 $m0 [expr {$bottom - $contact - $metal_endcap}] $m1 [expr {$bottom + $metal_endcap}]
    pin vss metal1 {*}[ptap 0 $tap_bottom $cell_width $tap_top]
}
