# Unit pair layout

source [file join [file dirname [info script]] draw.tcl]

# Unit sizes
set finger_width 5.0
set length 0.5
set fingers 2

# Floor plan
# Rows from the bottom are the substrate tap, four metal2 tracks (sa, sb, da,
# db), the diffusion row and two gate tracks (ga, gb). Tracks run the full
# cell width, so units that abut in a row join in parallel.
set margin 0.25
set island_gap 0.5
set tap_height 0.6
set track_pitch 0.6
set track_height 0.36
set track_sa 1.2
set track_sb [expr {$track_sa + $track_pitch}]
set track_da [expr {$track_sb + $track_pitch}]
set track_db [expr {$track_da + $track_pitch}]
set row_bottom [expr {$track_db + 0.6}]
set row_top [expr {$row_bottom + $finger_width}]
set bar_bottom [expr {$row_top + $leaf::gate_bar_gap}]
set track_ga [expr {$bar_bottom + $leaf::gate_bar_height + 0.55}]
set track_gb [expr {$track_ga + $track_pitch}]

load unit_pair -silent
box 0 0 0 0

# Draw a dummy finger tied to vss
# One metal1 plate covers its strips and its gate contact and runs down to the
# tap, so the dummy is shorted and LVS drops it.
proc dummy {x} {
    global row_bottom finger_width length bar_bottom
    set row [leaf::mos_row nmos $x $row_bottom $finger_width $length 1]
    set bar [leaf::gate_bar [dict get $row gates] $bar_bottom]
    leaf::rect metal1 $x 0 [dict get $row right] [lindex $bar 3]
    return [dict get $row right]
}

# Draw one matched device and tie its strips to the tracks
proc device {x source_track drain_track} {
    global row_bottom finger_width length fingers bar_bottom
    set row [leaf::mos_row nmos $x $row_bottom $finger_width $length $fingers]
    set index 0
    foreach xc [dict get $row strips] {
        set track [expr {$index % 2 == 0 ? $source_track : $drain_track}]
        leaf::rect metal1 [expr {$xc - 0.13}] $track [expr {$xc + 0.13}] [expr {$row_bottom + 0.1}]
        leaf::via $xc $track
        incr index
    }
    set bar [leaf::gate_bar [dict get $row gates] $bar_bottom]
    return [list [dict get $row right] $bar]
}

# Place dummies and devices
set x $margin
set x [expr {[dummy $x] + $island_gap}]
lassign [device $x $track_sa $track_da] x bar_a
set x [expr {$x + $island_gap}]
lassign [device $x $track_sb $track_db] x bar_b
set x [expr {$x + $island_gap}]
set x [dummy $x]
set width [expr {$x + $margin}]

# Tie gate bars to their tracks
foreach {bar track} [list $bar_a $track_ga $bar_b $track_gb] {
    lassign $bar x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    leaf::rect metal1 [expr {$xc - 0.13}] $y0 [expr {$xc + 0.13}] $track
    leaf::via $xc $track
}

# Draw full-width tracks and the tap
set half [expr {$track_height / 2.0}]
foreach {name track} [list sa $track_sa sb $track_sb da $track_da db $track_db ga $track_ga gb $track_gb] {
    leaf::rect metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
    leaf::pin $name metal2 0 [expr {$track - $half}] $width [expr {$track + $half}]
}
leaf::ptap 0 0 $width $tap_height
leaf::pin vss metal1 0.07 0.07 [expr {$width - 0.07}] [expr {$tap_height - 0.07}]

leaf::finish unit_pair
