# Tap pull-up layout

source [file join [file dirname [info script]] draw.tcl]

# Rule set beyond draw.tcl's
namespace eval leaf {
    variable least_diffusion_area 0.122 ;# Least Activ area (Act.d)
}

# Give the unit sizes
proc leaf::tap_pullup_defaults {} {
    return {width 1.0 length 0.13}
}

# Refuse an illegal unit size
proc leaf::tap_pullup_check {parameters} {
    check_mos tap_pullup $parameters width length
    return $parameters
}

# Give the width of a well tie as tall as the row
# It holds one contact with Cnt.c on both sides, or more on the 5 nm grid
# where the row is too short for the least Activ area.
proc leaf::tap_pullup_tie_width {height} {
    variable contact
    variable diffusion_end
    variable least_diffusion_area
    set least [expr {$contact + 2 * $diffusion_end}]
    set grid_steps [expr {int(ceil($least_diffusion_area / $height / 0.005 - 1e-6))}]
    return [expr {max($least, $grid_steps * 0.005)}]
}

# Draw the pull-up in its well
proc leaf::tap_pullup_draw {parameters} {
    variable contact
    variable diffusion_end
    variable gate_bar_gap
    variable gate_bar_height
    variable well_enclosure
    variable well_tie_enclosure
    variable well_tie_gap

    # Floor plan
    # Rows from the bottom are the substrate tap under the full-width vss
    # track, the full-width tracks d and vdd, the diffusion row in its n-well
    # and the full-width g track over the gate bar. The well's tie sits right
    # of the device in the same row. The well runs the full width, so cells
    # placed side by side share one well.
    set tap_height 0.6
    set track_pitch 0.6
    set track_height 0.36
    set track_vss [expr {$tap_height / 2.0}]
    set track_d 1.2
    set track_vdd [expr {$track_d + $track_pitch}]
    set row_bottom [expr {$track_vdd + $track_pitch}]
    set row_top [expr {$row_bottom + [dict get $parameters width]}]
    set bar_bottom [expr {$row_top + $gate_bar_gap}]
    set track_g [expr {$bar_bottom + $gate_bar_height / 2.0}]
    set half [expr {$track_height / 2.0}]

    # Draw the device
    # The left strip is the drain on d and the right strip the source on vdd.
    set row [mos_row pmos $well_enclosure $row_bottom [dict get $parameters width] \
        [dict get $parameters length] 1]
    lassign [dict get $row strips] drain_strip source_strip
    strip_to_track $row_bottom $drain_strip $track_d
    strip_to_track $row_bottom $source_strip $track_vdd

    # Draw the well tie beside the source
    # The tie is plain nsd, since Magic writes an ntap with nBuLay under the
    # whole well and reads so small a well back as a pnpMPA. It is as tall as
    # the row, and a row too short to give it Act.d's area at the width of
    # one contact widens it.
    set tie_left [expr {[dict get $row right] + $well_tie_gap}]
    set tie_right [expr {$tie_left + [tap_pullup_tie_width [dict get $parameters width]]}]
    rect nsd $tie_left $row_bottom $tie_right $row_top
    contact nsc [expr {$tie_left + $diffusion_end}] [expr {$row_bottom + $diffusion_end}] \
        [expr {$tie_right - $diffusion_end}] [expr {$row_top - $diffusion_end}]
    set tie_centre [expr {($tie_left + $tie_right) / 2.0}]
    rect metal1 $source_strip [expr {$row_bottom + $diffusion_end}] \
        $tie_centre [expr {$row_top - $diffusion_end}]

    # Draw the well
    set width [expr {$tie_right + $well_tie_enclosure}]
    rect nwell 0 [expr {$row_bottom - $well_enclosure}] $width [expr {$row_top + $well_enclosure}]

    # Tie the gate bar to the track over it
    lassign [gate_bar [dict get $row gates] $bar_bottom] x0 y0 x1 y1
    via [expr {($x0 + $x1) / 2.0}] $track_g

    # Draw full-width tracks and the tap
    # The vss track sits over the tap and reaches it through one via.
    ptap 0 0 $width $tap_height
    via [expr {$width / 2.0}] $track_vss
    foreach {name track} [list vss $track_vss d $track_d vdd $track_vdd g $track_g] {
        rect metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
        pin $name metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
    }
}
