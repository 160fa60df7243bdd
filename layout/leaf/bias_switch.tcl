# Bias switch layout

source [file join [file dirname [info script]] draw.tcl]

# Give the unit sizes
proc leaf::bias_switch_defaults {} {
    return {width 0.3 length 0.13}
}

# Refuse an illegal unit size
proc leaf::bias_switch_check {parameters} {
    check_mos bias_switch $parameters width length
    return $parameters
}

# Draw the switch
# The frame is tap_pullup's without the well: the body is the substrate, tied
# to vss by the tap.
proc leaf::bias_switch_draw {parameters} {
    variable gate_bar_gap
    variable gate_bar_height
    variable well_enclosure

    # Floor plan
    # Rows from the bottom are the substrate tap under the full-width vss
    # track, the full-width tracks d and s, the diffusion row and the
    # full-width g track over the gate bar. The row keeps well_enclosure
    # from both sides, so that it keeps NW.d's 0.31 um from a neighbour's
    # full-width well, such as tap_pullup's, across the tiler's gap.
    set margin $well_enclosure
    set tap_height 0.6
    set track_pitch 0.6
    set track_height 0.36
    set track_vss [expr {$tap_height / 2.0}]
    set track_d 1.2
    set track_s [expr {$track_d + $track_pitch}]
    set row_bottom [expr {$track_s + $track_pitch}]
    set row_top [expr {$row_bottom + [dict get $parameters width]}]
    set bar_bottom [expr {$row_top + $gate_bar_gap}]
    set track_g [expr {$bar_bottom + $gate_bar_height / 2.0}]
    set half [expr {$track_height / 2.0}]

    # Draw the device
    # The left strip is the drain on d and the right strip the source on s.
    set row [mos_row nmos $margin $row_bottom [dict get $parameters width] \
        [dict get $parameters length] 1]
    lassign [dict get $row strips] drain_strip source_strip
    strip_to_track $row_bottom $drain_strip $track_d
    strip_to_track $row_bottom $source_strip $track_s

    # Tie the gate bar to the track over it
    lassign [gate_bar [dict get $row gates] $bar_bottom] x0 y0 x1 y1
    via [expr {($x0 + $x1) / 2.0}] $track_g

    # Draw full-width tracks and the tap
    # The vss track sits over the tap and reaches it through one via.
    set width [expr {[dict get $row right] + $margin}]
    ptap 0 0 $width $tap_height
    via [expr {$width / 2.0}] $track_vss
    foreach {name track} [list vss $track_vss d $track_d s $track_s g $track_g] {
        rect metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
        pin $name metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
    }
}
