# Bias rhigh resistor layout

source [file join [file dirname [info script]] draw.tcl]

# Give the unit sizes
proc leaf::bias_rhigh_defaults {} {
    return {width 0.5 length 77.105}
}

# Refuse a size off the 5 nm grid
proc leaf::bias_rhigh_check_grid {parameters name} {
    set value [dict get $parameters $name]
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "leaf: bias_rhigh $name is off the 5 nm grid: $value"
    }
}

# Refuse an illegal unit size
# Rhigh has the least width and length of rppd, 0.5 um under Rhi.a and
# Rhi.f, so the check takes the rppd values of the rule set.
proc leaf::bias_rhigh_check {parameters} {
    variable resistor_width
    variable resistor_length
    check_least bias_rhigh $parameters width $resistor_width Rhi.a
    check_least bias_rhigh $parameters length $resistor_length Rhi.f
    bias_rhigh_check_grid $parameters width
    bias_rhigh_check_grid $parameters length
    return $parameters
}

# Tie a head down to a track
proc leaf::bias_rhigh_to_track {xc track head_top} {
    strap $xc $track $head_top
    via $xc $track
}

# Draw the resistor over its tracks
proc leaf::bias_rhigh_draw {parameters} {
    variable contact
    variable poly_enclosure
    variable resistor_to_contact
    set width [dict get $parameters width]
    set length [dict get $parameters length]

    # Head geometry
    # The contact sits resistor_to_contact from the body, exact for Rhi.d,
    # and the poly encloses it by poly_enclosure.
    set head [expr {$resistor_to_contact + $contact + $poly_enclosure}]

    # Floor plan
    # Rows from the bottom are the substrate tap under the full-width vss
    # track, the full-width tracks a and b, and the horizontal body with
    # head a on the left and head b on the right. The margin keeps the
    # resistor's implants and EXTBlock 0.32 um from each side edge, so they
    # stay the kit's 0.31 um from the pSD or EXTBlock of a neighbour placed
    # 0.05 um away (EXTB.b, EXTB.c).
    set margin 0.5
    set tap_height 0.6
    set track_pitch 0.6
    set track_height 0.36
    set track_vss [expr {$tap_height / 2.0}]
    set track_a 1.2
    set track_b [expr {$track_a + $track_pitch}]
    set body_bottom [expr {$track_b + $track_pitch}]
    set body_top [expr {$body_bottom + $width}]
    set body_left [expr {$margin + $head}]
    set body_right [expr {$body_left + $length}]
    set cell_width [expr {$body_right + $head + $margin}]
    set half [expr {$track_height / 2.0}]

    # Draw body and heads
    rect xres $body_left $body_bottom $body_right $body_top
    rect poly $margin $body_bottom $body_left $body_top
    rect poly $body_right $body_bottom [expr {$body_right + $head}] $body_top

    # Contact both heads
    set c0 [expr {$body_bottom + $poly_enclosure}]
    set c1 [expr {$body_top - $poly_enclosure}]
    set left_contact [expr {$body_left - $resistor_to_contact}]
    set right_contact [expr {$body_right + $resistor_to_contact}]
    contact polycont [expr {$left_contact - $contact}] $c0 $left_contact $c1
    contact polycont $right_contact $c0 [expr {$right_contact + $contact}] $c1

    # Strap the heads down to their tracks
    bias_rhigh_to_track [expr {$left_contact - $contact / 2.0}] $track_a $c1
    bias_rhigh_to_track [expr {$right_contact + $contact / 2.0}] $track_b $c1

    # Draw full-width tracks and the tap
    # The vss track sits over the tap and reaches it through one via at the
    # middle, rounded to the 5 nm grid.
    set middle [expr {round($cell_width / 0.01) * 0.005}]
    ptap 0 0 $cell_width $tap_height
    via $middle $track_vss
    foreach {name track} [list vss $track_vss a $track_a b $track_b] {
        rect metal2 0 [expr {$track - $half}] $cell_width [expr {$track + $half}]
        pin $name metal2 0 [expr {$track - $half}] $cell_width [expr {$track + $half}]
    }
}
