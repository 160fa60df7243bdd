# Section floor plan

source [file join [file dirname [file normalize [info script]]] leaf unit_pair.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] sizer spec.tcl]

namespace eval plan {
    # Leaf frames
    # The drawn width of each leaf and the centres of its full-width metal2
    # tracks, as the leaf scripts draw them. tests/layout.test holds them
    # against the built cells. A track's height is 0.36 um unless heights
    # gives it, and a leaf's top is its highest track's unless top gives it.
    variable frames {
        unit_pair_130 {width 6.26 tracks {sa 1.2 sb 1.8 da 2.4 db 3.0 ga 9.7 gb 10.3}}
        unit_pair     {width 8.48 tracks {sa 1.2 sb 1.8 da 2.4 db 3.0 ga 9.7 gb 10.3}}
        tail_switch   {width 8.64 tracks {d 1.2 bias 1.8 en 9.1 enb 9.7}}
        tap_pullup    {width 1.87 tracks {vss 0.3 d 1.2 vdd 1.8 g 3.8}}
        unit_res      {width 2.0}
        bias_switch    {width 1.43 tracks {vss 0.3 d 1.2 s 1.8 g 3.1}}
        bias_feed      {width 1.43 tracks {vss 0.3 d 1.2 s 1.8 g 4.8}}
        bias_capacitor {width 11.3 tracks {vss 0.3 d 1.2 s 1.8 g 12.8}}
        bias_pmos      {width 3.74 tracks {vss 0.3 d 1.2 vdd 1.8 g 12.8}}
        bias_pullup    {width 2.35 tracks {vss 0.3 d 1.2 vdd 1.8 g 3.1}}
        bias_trickle   {width 11.85 tracks {vss 0.3 d 1.2 vdd 1.8 g 3.1}}
        bias_header    {width 21.66 tracks {vss 0.3 d 2.22 s 4.86 g 16.88} heights {d 2.4 s 2.4}}
        bias_rhigh     {width 78.965 tracks {vss 0.3 a 1.2 b 1.8} top 3.1}
    }

    # unit_res heads and tap
    # Head a is on top, head b below, and the tap under both.
    variable head_left 0.52
    variable head_right 1.48
    variable head_top {2.15 2.41}
    variable head_bottom {-0.41 -0.15}
    variable resistor_tap {-1.8 -1.2}
    variable resistor_top 2.43

    # Tap of the MOS leaves
    variable mos_tap {0.0 0.6}

    # Floor plan limits
    variable most_units 4
    variable most_segments 32
    variable most_groups 6
    variable tails_a_row 2

    # Spacing, each a project choice
    # The tile gap keeps the tap cuts of neighbouring leaves 0.19 um apart,
    # over the 0.18 um of Cnt.b, since every leaf cuts its tap 0.07 um from
    # its edge. A turn strap runs beside a head, on a tab of its bar, and an
    # array's end takes its via stack at the head's centre, clear of both.
    variable tile_gap 0.05
    variable pair_pitch 10.7
    variable tail_pitch 10.4
    variable resistor_pitch 5.2
    variable band_gap 1.0
    variable makeup_gap 3.0
    variable pullup_gap 1.5
    variable riser_clearance 0.56
    variable riser_pitch 0.8
    variable wing_gap 0.6
    variable track_half 0.18
    variable pad_half 0.24
    variable turn_tabs {top 0.34 bottom 1.66}
    variable stub_height 0.5
}

# Round to the 5 nm grid
proc plan::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Read a whole count
proc plan::count {owner what value least most} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $least} {
        error "plan: $owner $what is not a whole number of at least $least: $value"
    }
    set value [scan $value %d]
    if {$value > $most} {
        error "plan: $owner $what of $value does not fit the floor plan, which holds at most $most"
    }
    return $value
}

# Read the first section of a type from a sizes file
# Returns the unit counts, the groups of each network and the pair cell.
proc plan::design {path type} {
    variable most_units
    variable most_segments
    variable most_groups
    if {![file exists $path]} {
        error "plan: no sizes file at $path"
    }
    if {[catch {spec::read $path sizes} sizes]} {
        error "plan: the sizes file $path does not read: $sizes"
    }

    # Find the first section of the type
    set design ""
    set index 1
    while {[dict exists $sizes section$index]} {
        set section [dict get $sizes section$index]
        if {[dict exists $section name] && [dict get $section name] eq $type} {
            set design $section
            break
        }
        incr index
    }
    if {$design eq ""} {
        error "plan: the sizes file $path has no section of type $type"
    }
    foreach key {length units low_units bleed cs resistors} {
        if {![dict exists $design $key]} {
            error "plan: section $type in $path has no $key"
        }
    }
    if {[dict get $design bleed] != 0 || [dict get $design cs] != 0} {
        error "plan: section $type has a bleed or a degeneration capacitor, which the floor plan does not hold"
    }

    # Check the counts
    set units [count "section $type" units [dict get $design units] 1 $most_units]
    set low_units [count "section $type" low_units [dict get $design low_units] 1 $units]
    set networks [dict create]
    foreach key {re re_low rc} {
        if {![dict exists $design resistors $key groups]} {
            error "plan: section $type has no unit_res network for $key"
        }
        set groups [lmap parallel [dict get $design resistors $key groups] {
            count "section $type" "$key group" $parallel 1 $most_segments
        }]
        count "section $type" "$key groups" [llength $groups] 1 $most_groups
        count "section $type" "$key segments" [tcl::mathop::+ {*}$groups] 1 $most_segments
        dict set networks $key $groups
    }

    # Name the pair cell
    set length [dict get $design length]
    if {![string is double -strict $length]} {
        error "plan: section $type length is not a number: $length"
    }
    set pair [::leaf::unit_pair_cell [expr {$length * 1e6}]]
    return [dict create type $type units $units low_units $low_units \
        makeup [expr {$units - $low_units}] networks $networks pair $pair]
}

# Width of a leaf
proc plan::width {cell} {
    variable frames
    return [dict get $frames $cell width]
}

# Height of a MOS leaf to the top of its highest track
proc plan::height {cell} {
    variable frames
    variable track_half
    return [expr {[tcl::mathfunc::max {*}[dict values [dict get $frames $cell tracks]]] + $track_half}]
}

# Track centre of a leaf placed at y
proc plan::track {cell name y} {
    variable frames
    return [expr {$y + [dict get $frames $cell tracks $name]}]
}

# Add a rectangle
proc plan::rect {drawing_name layer x0 y0 x1 y1} {
    upvar $drawing_name drawing
    dict lappend drawing shapes [list $layer [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]]
}

# Add a via with its pads
proc plan::via {drawing_name kind x y} {
    upvar $drawing_name drawing
    dict lappend drawing vias [list $kind [grid $x] [grid $y]]
}

# Add a via stack from metal1 up to a metal
# Each metal between two vias is widened to 0.48 um, since one 0.36 um pad
# falls short of the 0.144 um2 least area of the kit's M2.d and M3.d.
proc plan::stack {drawing_name x y top} {
    variable track_half
    variable pad_half
    upvar $drawing_name drawing
    set kinds [dict get {metal3 {via1 via2} metal4 {via1 via2 via3}} $top]
    foreach kind $kinds {
        via drawing $kind $x $y
    }
    foreach layer [lrange {metal2 metal3} 0 [expr {[llength $kinds] - 2}]] {
        rect drawing $layer [expr {$x - $pad_half}] [expr {$y - $track_half}] \
            [expr {$x + $pad_half}] [expr {$y + $track_half}]
    }
}

# Add a leaf instance
# Orientation h mirrors the leaf about its origin's vertical line.
proc plan::place {drawing_name name cell x y {orient ""}} {
    upvar $drawing_name drawing
    dict lappend drawing instances [list $name $cell [grid $x] [grid $y] $orient]
}

# Add a pin label on a square of a wire
proc plan::pin {drawing_name name layer x y} {
    variable track_half
    upvar $drawing_name drawing
    dict lappend drawing pins [list $name $layer [grid [expr {$x - $track_half}]] [grid [expr {$y - $track_half}]] \
        [grid [expr {$x + $track_half}]] [grid [expr {$y + $track_half}]]]
}

# Add an element box for the report
# holds says which leaves the element is made of.
proc plan::element {drawing_name name holds x0 y0 x1 y1} {
    upvar $drawing_name drawing
    dict lappend drawing elements [list $name $holds [grid $x0] [grid $y0] [grid $x1] [grid $y1]]
}

# Add a vertical wire between two heights
proc plan::riser {drawing_name layer x y0 y1} {
    variable track_half
    upvar $drawing_name drawing
    rect drawing $layer [expr {$x - $track_half}] [expr {min($y0, $y1) - $track_half}] \
        [expr {$x + $track_half}] [expr {max($y0, $y1) + $track_half}]
}

# Add a horizontal wire between two x
proc plan::wire {drawing_name layer y x0 x1} {
    variable track_half
    upvar $drawing_name drawing
    rect drawing $layer [expr {min($x0, $x1) - $track_half}] [expr {$y - $track_half}] \
        [expr {max($x0, $x1) + $track_half}] [expr {$y + $track_half}]
    if {$layer eq "metal4"} {
        dict lappend drawing jogs [list [grid $y] [grid [expr {min($x0, $x1)}]] [grid [expr {max($x0, $x1)}]]]
    }
}

# Join a point of a resistor array to a metal3 riser at x
# The point takes a via stack to metal4, which runs over everything to the
# riser and drops onto it.
proc plan::reach {drawing_name point x} {
    upvar $drawing_name drawing
    lassign $point from y
    stack drawing $from $y metal4
    wire drawing metal4 $y $from $x
    via drawing via3 $x $y
}

# Land a metal2 track on a riser, carried out from a leaf's edge
proc plan::land {drawing_name y edge x} {
    upvar $drawing_name drawing
    wire drawing metal2 $y $edge $x
    via drawing via2 $x $y
}

# Run a metal1 tap strip from x0 to x1
# A vss riser within the strip takes a via stack on it.
proc plan::tap_strip {drawing_name y x0 x1 vss} {
    variable track_half
    upvar $drawing_name drawing
    set half [expr {$track_half + 0.1}]
    set left [expr {min($x0, $x1) - $half}]
    set right [expr {max($x0, $x1) + $half}]
    rect drawing metal1 $left [expr {$y - $half}] $right [expr {$y + $half}]
    foreach x [list [expr {-$vss}] $vss] {
        if {$x > $left && $x < $right} {
            stack drawing $x $y metal3
        }
    }
    dict lappend drawing vss_points $y
}

# Join the taps of a MOS row, its cells between left and right
proc plan::mos_tap {drawing_name y left right vss} {
    variable mos_tap
    upvar $drawing_name drawing
    lassign $mos_tap t0 t1
    rect drawing ptap $left [expr {$y + $t0}] $right [expr {$y + $t1}]
    tap_strip drawing [expr {$y + ($t0 + $t1) / 2.0}] [expr {-$vss}] $vss $vss
}

# Place a row of tail_switch cells centred on the axis
# Returns the left and right edges of the row.
proc plan::tail_row {drawing_name prefix first count y} {
    variable tile_gap
    upvar $drawing_name drawing
    set width [width tail_switch]
    set total [expr {$count * $width + ($count - 1) * $tile_gap}]
    set left [expr {-$total / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        place drawing $prefix[expr {$first + $index}] tail_switch [expr {$left + $index * ($width + $tile_gap)}] $y
    }
    return [list $left [expr {-$left}]]
}

# Left edge of a resistor column in a wing
# Column 0 is innermost, next to the channel.
proc plan::column_left {side inner column} {
    variable tile_gap
    set width [width unit_res]
    set offset [expr {$inner + $column * ($width + $tile_gap)}]
    return [expr {$side eq "p" ? -($offset + $width) : $offset}]
}

# Column of a segment
# Rows run inner to outer and back, so the series chain turns at the row
# ends. Column 0 and the last column of every row hold dummies.
proc plan::segment_column {index per_row} {
    set row [expr {$index / $per_row}]
    set place [expr {$index % $per_row}]
    if {$row % 2 == 0} {
        return [list $row [expr {1 + $place}]]
    }
    return [list $row [expr {$per_row - $place}]]
}

# Draw one unit_res array in a wing
# The groups of parallel segments run in series, and their bars alternate
# top and bottom. Rows holds each row's y in the order that the chain runs.
# Returns the points of the chain's first and last ends as {x y}.
proc plan::array {drawing_name prefix groups side inner rows per_row vss} {
    variable tile_gap
    variable head_left
    variable head_right
    variable head_top
    variable head_bottom
    variable resistor_tap
    variable resistor_top
    variable turn_tabs
    variable track_half
    upvar $drawing_name drawing
    set width [width unit_res]
    set columns [expr {$per_row + 2}]
    set segments [tcl::mathop::+ {*}$groups]

    # Mark the columns that hold segments
    for {set index 0} {$index < $segments} {incr index} {
        set used([segment_column $index $per_row]) 1
    }

    # Place every row full, dummies where no segment falls
    set row 0
    foreach y $rows {
        for {set column 0} {$column < $columns} {incr column} {
            set x [column_left $side $inner $column]
            place drawing ${prefix}_${row}_$column unit_res $x $y
            if {![info exists used([list $row $column])]} {
                rect drawing metal1 [expr {$x + $head_left}] [expr {$y + [lindex $resistor_tap 0] + 0.3}] \
                    [expr {$x + $head_right}] [expr {$y + [lindex $head_top 1]}]
            }
            if {$column > 0} {
                set gap_left [expr {min($x, [column_left $side $inner [expr {$column - 1}]]) + $width}]
                rect drawing ptap $gap_left [expr {$y + [lindex $resistor_tap 0]}] \
                    [expr {$gap_left + $tile_gap}] [expr {$y + [lindex $resistor_tap 1]}]
            }
        }
        set outer [column_left $side $inner [expr {$columns - 1}]]
        set edge [expr {$side eq "p" ? $outer : $outer + $width}]
        set tap_y [expr {$y + ([lindex $resistor_tap 0] + [lindex $resistor_tap 1]) / 2.0}]
        tap_strip drawing $tap_y $edge [expr {$side eq "p" ? -$vss : $vss}] $vss
        incr row
    }

    # Bar runs as {level first last}
    # Group g enters on top when g is even and leaves on the other side,
    # where its bar runs on over the next group.
    set ranges {}
    set first 0
    foreach parallel $groups {
        lappend ranges [list $first [expr {$first + $parallel - 1}]]
        incr first $parallel
    }
    set count [llength $groups]
    set runs [list [list top {*}[lindex $ranges 0]]]
    for {set group 0} {$group < $count} {incr group} {
        set level [expr {$group % 2 == 0 ? "bottom" : "top"}]
        set last [lindex $ranges [expr {min($group + 1, $count - 1)}] 1]
        lappend runs [list $level [lindex $ranges $group 0] $last]
    }

    # Paint each run row by row, with a strap at each turn
    foreach run $runs {
        lassign $run level from to
        set heads [expr {$level eq "top" ? $head_top : $head_bottom}]
        set bar_y [expr {([lindex $heads 0] + [lindex $heads 1]) / 2.0}]
        set tab [dict get $turn_tabs $level]
        if {$side eq "p"} {
            set tab [expr {$width - $tab}]
        }
        set pieces [dict create]
        for {set index $from} {$index <= $to} {incr index} {
            lassign [segment_column $index $per_row] row column
            dict lappend pieces $row $column
        }
        set previous ""
        dict for {row cells} $pieces {
            set y [lindex $rows $row]
            set x0 [tcl::mathfunc::min {*}[lmap column $cells {column_left $side $inner $column}]]
            set x1 [tcl::mathfunc::max {*}[lmap column $cells {column_left $side $inner $column}]]
            rect drawing metal1 [expr {$x0 + $head_left}] [expr {$y + [lindex $heads 0]}] \
                [expr {$x1 + $head_right}] [expr {$y + [lindex $heads 1]}]
            if {$previous ne ""} {
                lassign $previous previous_y turn
                set x [expr {[column_left $side $inner $turn] + $tab}]
                foreach strap_y [list [expr {$previous_y + $bar_y}] [expr {$y + $bar_y}]] {
                    via drawing via1 $x $strap_y
                }
                riser drawing metal2 $x [expr {$previous_y + $bar_y}] [expr {$y + $bar_y}]
            }
            set turn [lindex $cells end]
            set previous [list $y $turn]
        }
    }

    # Give the chain's ends at the centres of their heads
    set ends {}
    foreach index [list 0 [expr {$segments - 1}]] level [list top [lindex $runs end 0]] {
        lassign [segment_column $index $per_row] row column
        set heads [expr {$level eq "top" ? $head_top : $head_bottom}]
        lappend ends [list [expr {[column_left $side $inner $column] + $width / 2.0}] \
            [expr {[lindex $rows $row] + ([lindex $heads 0] + [lindex $heads 1]) / 2.0}]]
    }

    # Report the array
    set xs [list [column_left $side $inner 0] [column_left $side $inner [expr {$columns - 1}]]]
    set ys [lsort -real $rows]
    element drawing $prefix "$segments unit_res and [expr {[llength $rows] * $columns - $segments}] dummies" \
        [tcl::mathfunc::min {*}$xs] [expr {[lindex $ys 0] + [lindex $resistor_tap 0]}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $width}] [expr {[lindex $ys end] + $resistor_top}]
    return $ends
}

# Rows of an array at a count of segments a row
proc plan::array_rows {groups per_row} {
    return [expr {([tcl::mathop::+ {*}$groups] + $per_row - 1) / $per_row}]
}

# Check that no two metal4 wires touch
proc plan::check_jogs {type drawing} {
    variable track_half
    set jogs [lsort -real -index 0 [dict get $drawing jogs]]
    for {set i 0} {$i < [llength $jogs]} {incr i} {
        lassign [lindex $jogs $i] y x0 x1
        for {set j [expr {$i + 1}]} {$j < [llength $jogs]} {incr j} {
            lassign [lindex $jogs $j] other_y other_x0 other_x1
            if {$other_y - $y >= 2 * $track_half + 0.21} {
                break
            }
            if {$other_x0 - $track_half < $x1 + $track_half + 0.21 && $x0 - $track_half < $other_x1 + $track_half + 0.21} {
                error "plan: section $type has two metal4 wires too close at y $y and $other_y"
            }
        }
    }
}

# Draw a section
proc plan::section {design} {
    variable pair_pitch
    variable tail_pitch
    variable resistor_pitch
    variable band_gap
    variable makeup_gap
    variable pullup_gap
    variable riser_clearance
    variable riser_pitch
    variable wing_gap
    variable track_half
    variable stub_height
    variable resistor_tap
    variable resistor_top
    variable tails_a_row
    variable pad_half
    variable tile_gap

    set drawing [dict create instances {} shapes {} vias {} pins {} elements {} vss_points {} jogs {}]
    foreach key {type units low_units makeup networks pair} {
        set $key [dict get $design $key]
    }
    set tail_width [width tail_switch]
    set pullup_width [width tap_pullup]

    # Tail rows
    # Each sub-pair's sinks sit two to a row, its pull-up left of its first
    # row. Each make-up row holds one sink a side about a gap that the bias
    # and enable tracks bridge.
    set tail_rows {}
    foreach sub {high low} count [list $units $low_units] on {gh gl} off {gl gh} {
        set cells [expr {2 * $count}]
        for {set first 1} {$first <= $cells} {incr first $tails_a_row} {
            lappend tail_rows [list $sub $first [expr {min($tails_a_row, $cells - $first + 1)}] $on $off]
        }
    }
    set tail_half [expr {($tails_a_row * $tail_width + ($tails_a_row - 1) * $tile_gap) / 2.0}]
    set pullup_x [expr {-$tail_half - $pullup_gap - $pullup_width}]
    set centre_half [expr {max(-$pullup_x, $makeup > 0 ? $makeup_gap / 2.0 + $tail_width : 0)}]

    # Output and input risers beside the pair rows
    # They run only over the pair rows, so they sit inside the channel, a
    # free pitch between them to keep the input's Miller coupling small.
    set pair_half [expr {max([width $pair], $makeup > 0 ? [width unit_pair] : 0) / 2.0}]
    set channel(output) [expr {$pair_half + $riser_clearance}]
    set channel(input) [expr {$channel(output) + 2 * $riser_pitch}]

    # Channel risers, inner to outer
    set names {sourcehigh sourcelow}
    for {set index 1} {$index <= $makeup} {incr index} {
        lappend names makeup$index
    }
    lappend names taphigh taplow vdd vss
    set x [expr {$centre_half + $riser_clearance}]
    foreach name $names {
        set channel($name) $x
        set x [expr {$x + $riser_pitch}]
    }
    set wing_inner [expr {$channel(vss) + $track_half + $wing_gap}]
    set vss $channel(vss)
    set signals [concat {output input} [lrange $names 0 end-4]]

    # Draw the tail rows
    set y 0.0
    set centre_risers [dict create nbias {} gh {} gl {}]
    foreach row $tail_rows {
        lassign $row sub first count on off
        lassign [tail_row drawing tail$sub $first $count $y] left right
        foreach name {d bias en enb} {
            wire drawing metal2 [track tail_switch $name $y] [expr {$left + $track_half}] [expr {$right - $track_half}]
        }
        mos_tap drawing $y $left $right $vss
        dict lappend tail_boxes $sub [list $left $y $right [expr {$y + [height tail_switch]}]]

        # Carry the drain track to both tap risers
        set d_track [track tail_switch d $y]
        foreach sign {-1 1} {
            land drawing $d_track [expr {$sign * $right}] [expr {$sign * $channel(tap$sub)}]
        }
        lappend tap_points($sub) $d_track

        # Pull-up left of the sub-pair's first row
        if {$first == 1} {
            place drawing pull$sub tap_pullup $pullup_x $y
            element drawing pull$sub "1 tap_pullup" $pullup_x $y [expr {$pullup_x + $pullup_width}] \
                [expr {$y + [height tap_pullup]}]
            set pullup_centre [expr {$pullup_x + $pullup_width / 2.0}]
            set vdd_track [track tap_pullup vdd $y]
            land drawing $vdd_track $pullup_x [expr {-$channel(vdd)}]
            lappend vdd_points $vdd_track
            set en_track [track tail_switch en $y]
            wire drawing metal2 $en_track $pullup_centre [expr {$left + $track_half}]
            foreach point [list [track tap_pullup g $y] $en_track] {
                via drawing via2 $pullup_centre $point
            }
            riser drawing metal3 $pullup_centre [track tap_pullup g $y] $en_track
        }

        # Centre risers land on the bias and enable tracks
        dict lappend centre_risers nbias [track tail_switch bias $y]
        dict lappend centre_risers $on [track tail_switch en $y]
        dict lappend centre_risers $off [track tail_switch enb $y]
        set y [expr {$y + $tail_pitch}]
    }
    dict for {sub boxes} $tail_boxes {
        set x0 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
        set x1 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
        element drawing tail$sub "[expr {2 * ($sub eq "high" ? $units : $low_units)}] tail_switch" \
            $x0 [lindex $boxes 0 1] $x1 [lindex $boxes end 3]
    }

    # Make-up rows
    set inner [expr {$makeup_gap / 2.0}]
    set outer [expr {$inner + $tail_width}]
    for {set index 1} {$index <= $makeup} {incr index} {
        place drawing makeupp$index tail_switch [expr {-$outer}] $y
        place drawing makeupn$index tail_switch $outer $y h
        foreach name {bias en enb} {
            wire drawing metal2 [track tail_switch $name $y] [expr {-$outer + $track_half}] [expr {$outer - $track_half}]
        }
        mos_tap drawing $y [expr {-$outer}] $outer $vss
        set top [expr {$y + [height tail_switch]}]
        element drawing makeupp$index "1 tail_switch" [expr {-$outer}] $y [expr {-$inner}] $top
        element drawing makeupn$index "1 tail_switch" $inner $y $outer $top
        set d_track [track tail_switch d $y]
        foreach sign {-1 1} side {p n} {
            land drawing $d_track [expr {$sign * $outer}] [expr {$sign * $channel(makeup$index)}]
            lappend landing(makeup$index,$side) $d_track
        }
        dict lappend centre_risers nbias [track tail_switch bias $y]
        dict lappend centre_risers gl [track tail_switch en $y]
        dict lappend centre_risers gh [track tail_switch enb $y]
        set y [expr {$y + $tail_pitch}]
    }
    set tail_top [expr {$y - $tail_pitch + [height tail_switch]}]

    # Centre risers with their pins
    foreach name {gh nbias gl} x {-1.2 0.0 1.2} {
        set points [dict get $centre_risers $name]
        foreach point $points {
            via drawing via2 $x $point
        }
        set low [tcl::mathfunc::min {*}$points]
        riser drawing metal3 $x $low [tcl::mathfunc::max {*}$points]
        pin drawing $name metal3 $x $low
    }

    # Pair rows
    # Each sub-pair alternates its rows, device a on the left and then on
    # the right, so that two rows make an AB over BA common centroid. The a
    # tracks run out to the inp side's risers and the b tracks to the inn
    # side's.
    set y [expr {$tail_top + $band_gap}]
    set rows {}
    foreach sub {high low} count [list $units $low_units] {
        for {set index 1} {$index <= $count} {incr index} {
            lappend rows [list $sub$index $pair $sub [expr {$index % 2 == 0 ? "h" : ""}]]
        }
    }
    for {set index 1} {$index <= $makeup} {incr index} {
        lappend rows [list cascode$index unit_pair makeup$index ""]
    }
    set cascode_points {}
    foreach row $rows {
        lassign $row name cell role orient
        set width [width $cell]
        set half [expr {$width / 2.0}]
        place drawing x$name $cell [expr {$orient eq "h" ? $half : -$half}] $y $orient
        element drawing $name "1 $cell" [expr {-$half}] $y $half [expr {$y + [height $cell]}]
        mos_tap drawing $y [expr {-$half}] $half $vss

        # Carry the tracks to the risers
        if {[string match makeup* $role]} {
            set targets [list sa $role da output]
            foreach name {ga gb} {
                via drawing via2 0 [track $cell $name $y]
                lappend cascode_points [track $cell $name $y]
            }
        } else {
            set targets [list sa source$role da output ga input]
        }
        foreach {name net} $targets {
            foreach track [list $name [string map {a b} $name]] sign {-1 1} side {p n} {
                set track_y [track $cell $track $y]
                land drawing $track_y [expr {$sign * ($half - $track_half)}] [expr {$sign * $channel($net)}]
                lappend landing($net,$side) $track_y
            }
        }
        set y [expr {$y + $pair_pitch}]
    }
    set centre_top [expr {$y - $pair_pitch + [height $cell]}]

    # Wing rows
    # The arrays share one count of segments a row, the least that keeps
    # the wing within the centre column's height.
    set available [expr {int(floor(($centre_top + [lindex $resistor_tap 0] - $resistor_top) / $resistor_pitch)) + 1}]
    set per_row 1
    while {[array_rows [dict get $networks re] $per_row] + [array_rows [dict get $networks re_low] $per_row] \
            + [array_rows [dict get $networks rc] $per_row] > $available} {
        incr per_row
    }
    set base [expr {-[lindex $resistor_tap 0]}]
    set wing_rows {}
    foreach key {re re_low rc} {
        set count [array_rows [dict get $networks $key] $per_row]
        set ys {}
        for {set index 0} {$index < $count} {incr index} {
            lappend ys [expr {$base + ([llength $wing_rows] + $index) * $resistor_pitch}]
        }
        lappend wing_rows {*}$ys
        dict set array_rows $key $ys
    }

    # Draw the arrays
    # A degeneration chain starts at its top row, by the pair rows, and
    # ends at the bottom by the tails. A load starts at its bottom row with
    # the output and ends at the top with the supply.
    set wing_top [expr {[lindex $wing_rows end] + $resistor_top}]
    set vdd_y [expr {max($centre_top, $wing_top) + $band_gap}]
    foreach side {p n} sign {-1 1} {
        foreach key {re re_low} sub {high low} {
            lassign [array drawing degen$sub$side [dict get $networks $key] $side $wing_inner \
                [lreverse [dict get $array_rows $key]] $per_row $vss] source tap
            reach drawing $source [expr {$sign * $channel(source$sub)}]
            lappend landing(source$sub,$side) [lindex $source 1]
            reach drawing $tap [expr {$sign * $channel(tap$sub)}]
            lappend tap_points($sub,$side) [lindex $tap 1]
        }
        lassign [array drawing load$side [lreverse [dict get $networks rc]] $side $wing_inner \
            [dict get $array_rows rc] $per_row $vss] output supply
        reach drawing $output [expr {$sign * $channel(output)}]
        lappend landing(output,$side) [lindex $output 1]
        reach drawing $supply [expr {$sign * $channel(vdd)}]
        lappend supply_points($side) [lindex $supply 1]
    }

    # Signal risers with their pins
    foreach sign {-1 1} side {p n} {
        foreach net $signals {
            set points $landing($net,$side)
            riser drawing metal3 [expr {$sign * $channel($net)}] \
                [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
        }
        set points $landing(output,$side)
        pin drawing out$side metal3 [expr {$sign * $channel(output)}] [tcl::mathfunc::max {*}$points]
        set points $landing(input,$side)
        pin drawing in$side metal3 [expr {$sign * $channel(input)}] [tcl::mathfunc::min {*}$points]

        # Tap risers
        foreach sub {high low} {
            set points [concat $tap_points($sub) $tap_points($sub,$side)]
            riser drawing metal3 [expr {$sign * $channel(tap$sub)}] \
                [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
        }

        # Supply riser up to the supply bar
        set points [concat $supply_points($side) [list $vdd_y]]
        if {$side eq "p"} {
            lappend points {*}$vdd_points
        }
        riser drawing metal3 [expr {$sign * $channel(vdd)}] [tcl::mathfunc::min {*}$points] $vdd_y
        via drawing via3 [expr {$sign * $channel(vdd)}] $vdd_y
    }

    # Supply bar
    wire drawing metal4 $vdd_y [expr {-$channel(vdd)}] $channel(vdd)
    pin drawing vdd metal4 0 $vdd_y

    # Substrate risers
    # Two stacks closer than a wire's spacing are joined on metal1 and
    # metal2, since they would break M1.b and M2.b apart.
    set points [lsort -real -unique [dict get $drawing vss_points]]
    set bottom [lindex $points 0]
    foreach x [list [expr {-$vss}] $vss] {
        riser drawing metal3 $x $bottom [lindex $points end]
        foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
            if {$upper - $lower < 2 * $track_half + 0.3} {
                foreach layer {metal1 metal2} {
                    rect drawing $layer [expr {$x - $pad_half}] $lower [expr {$x + $pad_half}] $upper
                }
            }
        }
    }
    pin drawing vss metal3 [expr {-$vss}] $bottom

    # Cascode line, or a stub where the section has no cascode
    set stub_y [expr {-$band_gap - $stub_height}]
    if {$makeup > 0} {
        set low [tcl::mathfunc::min {*}$cascode_points]
        riser drawing metal3 0 $low [tcl::mathfunc::max {*}$cascode_points]
        pin drawing ncas metal3 0 $low
    } else {
        riser drawing metal3 -2.4 $stub_y [expr {$stub_y + $stub_height}]
        pin drawing ncas metal3 -2.4 $stub_y
    }

    # Bleed line stub
    # The section has no bleed, so pbias is a labelled stub of metal3.
    riser drawing metal3 2.4 $stub_y [expr {$stub_y + $stub_height}]
    pin drawing pbias metal3 2.4 $stub_y

    # Bounds
    set edge [expr {-[column_left p $wing_inner [expr {$per_row + 1}]]}]
    dict set drawing bounds [list [grid [expr {-$edge}]] [grid [expr {$stub_y - $track_half}]] \
        [grid $edge] [grid [expr {$vdd_y + $track_half}]]]
    dict set drawing per_row $per_row
    check_jogs $type $drawing
    dict unset drawing vss_points
    dict unset drawing jogs
    return $drawing
}

# Leaves that a drawing places
proc plan::leaves {drawing} {
    return [lsort -unique [lmap instance [dict get $drawing instances] {lindex $instance 1}]]
}
