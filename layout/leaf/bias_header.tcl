# Bias header layout

source [file join [file dirname [info script]] draw.tcl]

# Thick-oxide rule set
# Each comment names the rule that its value holds, as the kit's KLayout deck
# names it, or says that the value is a project choice. The kit holds a
# thick-oxide device to the thin values of Cnt.f and Gat.c (its layout rules,
# its KLayout deck and Magic's deck agree), so only the gate length, the well
# and the implant round the gate grow, and leaf::mos_row draws the row.
# Magic writes the ThickGateOx marker itself, 0.27 um round every
# thick-oxide diffusion (TGO.a).
namespace eval leaf {
    variable hv_gate_length 0.40        ;# Least 3.3 V PFET length (Gat.a4)
    variable hv_well_enclosure 0.62     ;# NWell enclosure of P+Activ in ThickGateOx (NW.c1)
    variable hv_well_tie_enclosure 0.62 ;# NWell enclosure of its N+Activ tie in ThickGateOx (NW.e1)
    variable hv_tie_to_gate 0.43        ;# Gate to the well's N+Activ tie: pSD.i1 0.40 plus pSD.d1 0.03, as Magic checks it
    variable foreign_well_space 1.80    ;# PWell between NWells of different nets (NW.b1)
    variable tile_gap 0.05              ;# The tiler's gap between abutted cells, a project choice
    variable metal1_density 1.0         ;# mA per um of Metal1 over 0.36 um wide (JMAXM1, process spec 2.15: 11 years at 105 C)
    variable metal2_density 2.0         ;# mA per um of Metal2 over 0.3 um wide (JMAXM2, ibid.)
    variable via1_current 0.4           ;# mA per Via1 cut (JMAXVIA1, ibid.)
    variable current_margin 1.2         ;# Wire width over the least for electromigration, a project choice
    variable wide_metal1_space 0.22     ;# Metal1 space beside Metal1 over 0.3 um wide (M1.e)
}

# Give the unit sizes
proc leaf::bias_header_defaults {} {
    return {finger_width 10.0 length 0.4 fingers 20}
}

# Refuse an illegal unit size
# The finger count must be even, so that sources end the row on both sides
# and the well ties beside them join the source.
proc leaf::bias_header_check {parameters} {
    variable least_finger
    variable hv_gate_length
    check_least bias_header $parameters finger_width $least_finger Cnt.c
    check_least bias_header $parameters length $hv_gate_length Gat.a4
    check_fingers bias_header $parameters fingers
    if {[dict get $parameters fingers] % 2 != 0} {
        error "leaf: bias_header fingers is not even: [dict get $parameters fingers]"
    }
    return $parameters
}

# Round a width up to a whole number of 10 nm
# A width of 10 nm steps keeps both edges of a centred wire on the 5 nm grid.
proc leaf::bias_header_ceil {value} {
    return [expr {ceil($value * 100.0 - 1e-6) / 100.0}]
}

# Draw a well tie as tall as the row
# The tie is plain hvnsd, as tap_pullup's is plain nsd, since Magic writes an
# ntap with nBuLay under the whole well. Returns its centre.
proc leaf::bias_header_tie {x0 y0 y1} {
    variable contact
    variable diffusion_end
    set x1 [expr {$x0 + $contact + 2 * $diffusion_end}]
    rect hvnsd $x0 $y0 $x1 $y1
    contact hvnsc [expr {$x0 + $diffusion_end}] [expr {$y0 + $diffusion_end}] \
        [expr {$x1 - $diffusion_end}] [expr {$y1 - $diffusion_end}]
    return [expr {($x0 + $x1) / 2.0}]
}

# Tie a strip down to a track
# A metal1 strap of the given width runs from the bottom of the track to the
# top of the strip's contact, over the strip, and one via1 column fills the
# track. Magic cuts the column into as many 0.19 um cuts as fit.
proc leaf::bias_header_to_track {xc strap_width strip_top track_bottom track_top} {
    variable metal_endcap
    variable via_size
    set half [expr {$strap_width / 2.0}]
    rect metal1 [expr {$xc - $half}] $track_bottom [expr {$xc + $half}] $strip_top
    rect via1 [expr {$xc - $via_size / 2.0}] [expr {$track_bottom + $metal_endcap}] \
        [expr {$xc + $via_size / 2.0}] [expr {$track_top - $metal_endcap}]
}

# Draw the header in its well
proc leaf::bias_header_draw {parameters} {
    variable contact
    variable diffusion_end
    variable metal_endcap
    variable gate_bar_gap
    variable gate_bar_height
    variable strap_half_width
    variable well_tie_gap
    variable contact_to_gate
    variable hv_well_enclosure
    variable hv_well_tie_enclosure
    variable hv_tie_to_gate
    variable foreign_well_space
    variable tile_gap
    variable metal1_density
    variable metal2_density
    variable via1_current
    variable current_margin
    variable wide_metal1_space

    set finger_width [dict get $parameters finger_width]
    set fingers [dict get $parameters fingers]

    # Wire widths
    # The header carries the block's 4 mA supply current. All of it leaves
    # the cell on each of the tracks d and s, whose 0.36 um of metal2 would
    # hold 0.72 mA, so they are 2.4 um wide, which holds 4.8 mA at JMAXM2.
    # At 20 fingers each inner strip carries two fingers' share, 0.4 mA, over
    # the 0.36 mA that a metal1 wire under 0.36 um holds, so the straps are
    # 0.48 um wide, and each via1 column holds six cuts, over the two that
    # 0.4 mA needs at JMAXVIA1.
    set supply_current 4.0
    set strip_current [expr {2.0 * $supply_current / $fingers}]
    set track_height [bias_header_ceil [expr {$supply_current * $current_margin / $metal2_density}]]
    set strap_width [expr {max(2 * $strap_half_width,
        [bias_header_ceil [expr {$strip_current * $current_margin / $metal1_density}]])}]
    set least_cuts [expr {int(ceil($strip_current * $current_margin / $via1_current))}]

    # Floor plan
    # Rows from the bottom are the substrate tap under the full-width vss
    # track, the full-width tracks d and s, the diffusion row in its n-well
    # with a well tie at each end, and the full-width g track over the gate
    # bar. The tracks keep tap_pullup's pitch where they are 0.36 um wide,
    # and the wide ones keep its 0.24 um gap between tracks, which is M2.e's
    # space beside wide metal2. The diffusion row keeps tap_pullup's 0.42 um
    # over the s track. The well keeps NW.b1 from a neighbour's full-width
    # well on another net, such as tap_pullup's, across the tiler's gap.
    set tap_height 0.6
    set track_gap 0.24
    set track_to_row 0.42
    set pin_height 0.36
    set track_vss [expr {$tap_height / 2.0}]
    set d_bottom [expr {1.2 - $pin_height / 2.0}]
    set d_top [expr {$d_bottom + $track_height}]
    set s_bottom [expr {$d_top + $track_gap}]
    set s_top [expr {$s_bottom + $track_height}]
    set row_bottom [expr {$s_top + $track_to_row}]
    set row_top [expr {$row_bottom + $finger_width}]
    set bar_bottom [expr {$row_top + $gate_bar_gap}]
    set track_g [expr {$bar_bottom + $gate_bar_height / 2.0}]
    set strip_top [expr {$row_top - $diffusion_end + $metal_endcap}]
    set well_left [expr {$foreign_well_space - $tile_gap}]
    set tie_width [expr {$contact + 2 * $diffusion_end}]
    set strip_to_gate [expr {$diffusion_end + $contact + $contact_to_gate}]
    set tie_gap [expr {max($well_tie_gap, $hv_tie_to_gate - $strip_to_gate)}]
    set left_tie [expr {$well_left + $hv_well_tie_enclosure}]
    set row_left [expr {$left_tie + $tie_width + $tie_gap}]

    # Check that the straps fit between strips
    # Too few fingers for the current would widen the straps into each other.
    set strip_pitch [expr {$contact + 2 * $contact_to_gate + [dict get $parameters length]}]
    if {$strap_width > $strip_pitch - $wide_metal1_space + 1e-6} {
        error "leaf: bias_header straps of $strap_width um for $strip_current mA leave under M1.e's $wide_metal1_space um between strips"
    }

    # Check the via1 columns
    # Magic cuts a column of h um into floor((h - 0.01 + 0.22) / 0.41) cuts of
    # 0.19 um at 0.22 um space, with 5 nm of border.
    set column [expr {$track_height - 2 * $metal_endcap}]
    set cuts [expr {int(floor(($column - 0.01 + 0.22) / 0.41 + 1e-6))}]
    if {$cuts < $least_cuts} {
        error "leaf: bias_header via1 column holds $cuts cuts, under the $least_cuts that $strip_current mA needs"
    }

    # Draw the device
    # Strips alternate source and drain from a source at each end. Sources go
    # to s and drains to d.
    set row [mos_row hvpmos $row_left $row_bottom $finger_width \
        [dict get $parameters length] $fingers]
    set strips [dict get $row strips]
    set index 0
    foreach xc $strips {
        if {$index % 2 == 0} {
            bias_header_to_track $xc $strap_width $strip_top $s_bottom $s_top
        } else {
            bias_header_to_track $xc $strap_width $strip_top $d_bottom $d_top
        }
        incr index
    }

    # Tie the well to the sources at both ends
    # A metal1 plate as tall as the contacts' metal joins each tie to its
    # source strip, so that no notch is left between them.
    set right_tie [expr {[dict get $row right] + $tie_gap}]
    set plate_bottom [expr {$row_bottom + $diffusion_end - $metal_endcap}]
    set plate_top $strip_top
    set centre [bias_header_tie $left_tie $row_bottom $row_top]
    rect metal1 $centre $plate_bottom [lindex $strips 0] $plate_top
    set centre [bias_header_tie $right_tie $row_bottom $row_top]
    rect metal1 [lindex $strips end] $plate_bottom $centre $plate_top

    # Draw the well
    set well_right [expr {$right_tie + $tie_width + $hv_well_tie_enclosure}]
    set width [expr {$well_right + $well_left}]
    rect nwell $well_left [expr {$row_bottom - $hv_well_enclosure}] \
        $well_right [expr {$row_top + $hv_well_enclosure}]

    # Tie the gate bar to the track over it
    lassign [gate_bar [dict get $row gates] $bar_bottom] x0 y0 x1 y1
    via [expr {($x0 + $x1) / 2.0}] $track_g

    # Draw full-width tracks and the tap
    # The vss track sits over the tap and reaches it through one via.
    ptap 0 0 $width $tap_height
    via [expr {$width / 2.0}] $track_vss
    set half [expr {$pin_height / 2.0}]
    foreach {name y0 y1} [list vss [expr {$track_vss - $half}] [expr {$track_vss + $half}] \
            d $d_bottom $d_top s $s_bottom $s_top \
            g [expr {$track_g - $half}] [expr {$track_g + $half}]] {
        rect metal2 0 $y0 $width $y1
        pin $name metal2 0 $y0 $width $y1
    }
}
