# Tail switch layout

source [file join [file dirname [info script]] draw.tcl]

# Give the unit sizes
proc leaf::tail_switch_defaults {} {
    return {sink_finger_width 5.0 sink_length 1.0 sink_fingers 4 switch_width 1.0 switch_length 0.13}
}

# Refuse an illegal unit size
proc leaf::tail_switch_check {parameters} {
    check_mos tail_switch $parameters sink_finger_width sink_length sink_fingers
    check_mos tail_switch $parameters switch_width switch_length
    return $parameters
}

# Tie a strip down to the middle of the tap
proc leaf::tail_switch_to_tap {plan xc} {
    variable strap_overlap
    strap $xc [expr {[dict get $plan tap_height] / 2.0}] \
        [expr {[dict get $plan row_bottom] + $strap_overlap}]
}

# Tie a strip down to a track
proc leaf::tail_switch_to_track {plan xc track} {
    variable strap_overlap
    strap $xc $track [expr {[dict get $plan row_bottom] + $strap_overlap}]
    via $xc $track
}

# Draw the sink and its switches
proc leaf::tail_switch_draw {parameters} {
    variable gate_bar_gap
    variable gate_bar_height

    # Floor plan
    # Rows from the bottom are the substrate tap, the full-width tracks d and
    # bias, the inner gate track, the diffusion row with the sink on the left
    # and the two switches on the right, and the full-width tracks en and enb.
    # The switches share one diffusion whose middle strip is the sink's gate.
    set margin 0.25
    set island_gap 1.0
    set tap_height 0.6
    set track_pitch 0.6
    set track_height 0.36
    set bar_to_track 0.55
    set riser_width 0.3
    set track_d 1.2
    set track_bias 1.8
    set track_gate 2.4
    set row_bottom 3.0
    set sink_top [expr {$row_bottom + [dict get $parameters sink_finger_width]}]
    set switch_top [expr {$row_bottom + [dict get $parameters switch_width]}]
    set track_en [expr {$sink_top + $gate_bar_gap + $gate_bar_height + $bar_to_track}]
    set track_enb [expr {$track_en + $track_pitch}]
    set half [expr {$track_height / 2.0}]
    set plan [dict create tap_height $tap_height row_bottom $row_bottom]

    # Draw the sink
    set sink [mos_row nmos $margin $row_bottom [dict get $parameters sink_finger_width] \
        [dict get $parameters sink_length] [dict get $parameters sink_fingers]]
    set index 0
    foreach xc [dict get $sink strips] {
        if {$index % 2 == 0} {
            tail_switch_to_tap $plan $xc
        } else {
            tail_switch_to_track $plan $xc $track_d
        }
        incr index
    }
    set sink_bar [gate_bar [dict get $sink gates] [expr {$sink_top + $gate_bar_gap}]]
    set sink_right [dict get $sink right]

    # Draw the switch pair
    set switch_left [expr {$sink_right + $island_gap}]
    set switch [mos_row nmos $switch_left $row_bottom [dict get $parameters switch_width] \
        [dict get $parameters switch_length] 2]
    lassign [dict get $switch strips] bias_strip gate_strip vss_strip
    tail_switch_to_track $plan $bias_strip $track_bias
    tail_switch_to_track $plan $gate_strip $track_gate
    tail_switch_to_tap $plan $vss_strip
    set bar_y [expr {$switch_top + $gate_bar_gap}]
    set en_bar [gate_bar [list [lindex [dict get $switch gates] 0]] $bar_y]
    set enb_bar [gate_bar [list [lindex [dict get $switch gates] 1]] $bar_y]

    # Route the sink gate to the inner track
    # A metal2 riser in the gap between the rows carries the sink's gate bar
    # down to the inner gate track, clear of every strip.
    set riser [expr {$sink_right + $island_gap / 2.0}]
    lassign $sink_bar x0 y0 x1 y1
    set bar_centre [expr {($y0 + $y1) / 2.0}]
    rect metal1 $x1 $y0 $riser $y1
    via $riser $bar_centre
    rect metal2 [expr {$riser - $riser_width / 2.0}] $track_gate \
        [expr {$riser + $riser_width / 2.0}] $bar_centre
    rect metal2 $riser [expr {$track_gate - $half}] $gate_strip [expr {$track_gate + $half}]

    # Tie switch gates to their tracks
    foreach {bar track} [list $en_bar $track_en $enb_bar $track_enb] {
        lassign $bar x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2.0}]
        strap $xc $y0 $track
        via $xc $track
    }

    # Draw full-width tracks and the tap
    set width [expr {[dict get $switch right] + $margin}]
    foreach {name track} [list d $track_d bias $track_bias en $track_en enb $track_enb] {
        rect metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
        pin $name metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
    }
    pin vss metal1 {*}[ptap 0 0 $width $tap_height]
}
