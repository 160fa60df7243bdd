# Unit pair layout

source [file join [file dirname [info script]] draw.tcl]

# Give the unit sizes
proc leaf::unit_pair_defaults {} {
    return {finger_width 5.0 length 0.5 fingers 2}
}

# Name the pair cell drawn at a length
# The cell at the default length is unit_pair, and each variant of the
# unit_pair script is drawn at the length that its row sets. Lengths are in
# microns and match within a picometre.
proc leaf::unit_pair_cell {length} {
    variable variants
    set cells [dict create [dict get [unit_pair_defaults] length] unit_pair]
    dict for {cell recipe} $variants {
        if {[dict get $recipe script] eq "unit_pair" && [dict exists $recipe sizes length]} {
            dict set cells [dict get $recipe sizes length] $cell
        }
    }
    dict for {drawn cell} $cells {
        if {abs($length - $drawn) < 1e-6} {
            return $cell
        }
    }
    error "leaf: no unit_pair cell is drawn at L $length um"
}

# Refuse an illegal unit size
proc leaf::unit_pair_check {parameters} {
    check_mos unit_pair $parameters finger_width length fingers
    return $parameters
}

# Draw a dummy finger tied to vss
# One metal1 plate covers its strips and its gate contact and runs down to the
# tap, so the dummy is shorted and LVS drops it.
proc leaf::unit_pair_dummy {plan x} {
    set row [mos_row nmos $x [dict get $plan row_bottom] [dict get $plan finger_width] \
        [dict get $plan length] 1]
    set bar [gate_bar [dict get $row gates] [dict get $plan bar_bottom]]
    rect metal1 $x 0 [dict get $row right] [lindex $bar 3]
    return [dict get $row right]
}

# Draw one matched device and tie its strips to the tracks
proc leaf::unit_pair_device {plan x source_track drain_track} {
    variable strap_overlap
    set row_bottom [dict get $plan row_bottom]
    set row [mos_row nmos $x $row_bottom [dict get $plan finger_width] \
        [dict get $plan length] [dict get $plan fingers]]
    set index 0
    foreach xc [dict get $row strips] {
        set track [expr {$index % 2 == 0 ? $source_track : $drain_track}]
        strap $xc $track [expr {$row_bottom + $strap_overlap}]
        via $xc $track
        incr index
    }
    set bar [gate_bar [dict get $row gates] [dict get $plan bar_bottom]]
    return [list [dict get $row right] $bar]
}

# Draw the pair
proc leaf::unit_pair_draw {parameters} {
    variable gate_bar_gap
    variable gate_bar_height

    # Floor plan
    # Rows from the bottom are the substrate tap, four metal2 tracks (sa, sb,
    # da, db), the diffusion row and two gate tracks (ga, gb). Tracks run the
    # full cell width, so units that abut in a row join in parallel.
    set margin 0.25
    set island_gap 0.5
    set tap_height 0.6
    set track_pitch 0.6
    set track_height 0.36
    set track_to_row 0.6
    set bar_to_track 0.55
    set track_sa 1.2
    set track_sb [expr {$track_sa + $track_pitch}]
    set track_da [expr {$track_sb + $track_pitch}]
    set track_db [expr {$track_da + $track_pitch}]
    set row_bottom [expr {$track_db + $track_to_row}]
    set row_top [expr {$row_bottom + [dict get $parameters finger_width]}]
    set bar_bottom [expr {$row_top + $gate_bar_gap}]
    set track_ga [expr {$bar_bottom + $gate_bar_height + $bar_to_track}]
    set track_gb [expr {$track_ga + $track_pitch}]
    set plan [dict merge $parameters [dict create row_bottom $row_bottom bar_bottom $bar_bottom]]

    # Place dummies and devices
    set x $margin
    set x [expr {[unit_pair_dummy $plan $x] + $island_gap}]
    lassign [unit_pair_device $plan $x $track_sa $track_da] x bar_a
    set x [expr {$x + $island_gap}]
    lassign [unit_pair_device $plan $x $track_sb $track_db] x bar_b
    set x [expr {$x + $island_gap}]
    set x [unit_pair_dummy $plan $x]
    set width [expr {$x + $margin}]

    # Tie gate bars to their tracks
    foreach {bar track} [list $bar_a $track_ga $bar_b $track_gb] {
        lassign $bar x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2.0}]
        strap $xc $y0 $track
        via $xc $track
    }

    # Draw full-width tracks and the tap
    set half [expr {$track_height / 2.0}]
    foreach {name track} [list sa $track_sa sb $track_sb da $track_da db $track_db ga $track_ga gb $track_gb] {
        rect metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
        pin $name metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
    }
    pin vss metal1 {*}[ptap 0 0 $width $tap_height]
}
