# Tail switch layout

source [file join [file dirname [info script]] draw.tcl]

# Unit sizes
set sink_finger_width 5.0
set sink_length 1.0
set sink_fingers 4
set switch_width 1.0
set switch_length 0.13

# Floor plan
# Rows from the bottom are the substrate tap, the full-width tracks d and
# bias, the inner gate track, the diffusion row with the sink on the left and
# the two switches on the right, and the full-width tracks en and enb. The
# switches share one diffusion whose middle strip is the sink's gate.
set margin 0.25
set island_gap 1.0
set tap_height 0.6
set track_height 0.36
set track_d 1.2
set track_bias 1.8
set track_gate 2.4
set row_bottom 3.0
set sink_top [expr {$row_bottom + $sink_finger_width}]
set switch_top [expr {$row_bottom + $switch_width}]
set track_en [expr {$sink_top + $leaf::gate_bar_gap + $leaf::gate_bar_height + 0.55}]
set track_enb [expr {$track_en + 0.6}]
set half [expr {$track_height / 2.0}]

load tail_switch -silent
box 0 0 0 0

# Tie a strip down to the tap
proc to_tap {xc top} {
    leaf::rect metal1 [expr {$xc - 0.13}] 0.3 [expr {$xc + 0.13}] $top
}

# Tie a strip down to a track
proc to_track {xc track top} {
    leaf::rect metal1 [expr {$xc - 0.13}] $track [expr {$xc + 0.13}] $top
    leaf::via $xc $track
}

# Draw the sink
set sink [leaf::mos_row nmos $margin $row_bottom $sink_finger_width $sink_length $sink_fingers]
set index 0
foreach xc [dict get $sink strips] {
    if {$index % 2 == 0} {
        to_tap $xc [expr {$row_bottom + 0.1}]
    } else {
        to_track $xc $track_d [expr {$row_bottom + 0.1}]
    }
    incr index
}
set sink_bar [leaf::gate_bar [dict get $sink gates] [expr {$sink_top + $leaf::gate_bar_gap}]]
set sink_right [dict get $sink right]

# Draw the switch pair
set switch_left [expr {$sink_right + $island_gap}]
set switch [leaf::mos_row nmos $switch_left $row_bottom $switch_width $switch_length 2]
lassign [dict get $switch strips] bias_strip gate_strip vss_strip
to_track $bias_strip $track_bias [expr {$row_bottom + 0.1}]
to_track $gate_strip $track_gate [expr {$row_bottom + 0.1}]
to_tap $vss_strip [expr {$row_bottom + 0.1}]
set bar_y [expr {$switch_top + $leaf::gate_bar_gap}]
set en_bar [leaf::gate_bar [list [lindex [dict get $switch gates] 0]] $bar_y]
set enb_bar [leaf::gate_bar [list [lindex [dict get $switch gates] 1]] $bar_y]

# Route the sink gate to the inner track
# A metal2 riser in the gap between the rows carries the sink's gate bar down
# to the inner gate track, clear of every strip.
set riser [expr {$sink_right + $island_gap / 2.0}]
lassign $sink_bar x0 y0 x1 y1
set bar_centre [expr {($y0 + $y1) / 2.0}]
leaf::rect metal1 $x1 $y0 $riser $y1
leaf::via $riser $bar_centre
leaf::rect metal2 [expr {$riser - 0.15}] $track_gate [expr {$riser + 0.15}] $bar_centre
leaf::rect metal2 $riser [expr {$track_gate - $half}] $gate_strip [expr {$track_gate + $half}]

# Tie switch gates to their tracks
foreach {bar track} [list $en_bar $track_en $enb_bar $track_enb] {
    lassign $bar x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    leaf::rect metal1 [expr {$xc - 0.13}] $y0 [expr {$xc + 0.13}] $track
    leaf::via $xc $track
}

# Draw full-width tracks and the tap
set width [expr {[dict get $switch right] + $margin}]
foreach {name track} [list d $track_d bias $track_bias en $track_en enb $track_enb] {
    leaf::rect metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
    leaf::pin $name metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
}
leaf::ptap 0 0 $width $tap_height
leaf::pin vss metal1 0.07 0.07 [expr {$width - 0.07}] [expr {$tap_height - 0.07}]

leaf::finish tail_switch
