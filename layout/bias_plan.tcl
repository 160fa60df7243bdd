# Bias floor plan

source [file join [file dirname [file normalize [info script]]] plan.tcl]

namespace eval plan {
    # Spacing, each a project choice
    # The stack gap keeps a leaf's top track and the next leaf's tap and
    # wells apart, and the wire space keeps risers and buses at the metal
    # spacing of the kit's M2.b to M4.b with room to spare.
    variable stack_gap 0.8
    variable column_gap 1.0
    variable bus_gap 1.0
    variable bias_per_row 8
    variable wire_space 0.44

    # Power nets
    # The header passes the block's 4.4 mA from vdd to supply. The kit's
    # metal2 to metal4 carry 2 mA/um, so their risers and buses are 2.4 um
    # wide and meet each landing with an array of vias.
    variable power_nets {vdd supply}
    variable power_width 2.4
    variable via_pitch 0.5

    # Floor plan limits
    # The sizing refuses a bias past them too.
    variable most_header_units 40
    variable most_pmos_units 8
}

# Read the bias sizes
proc plan::bias_design {path} {
    variable most_header_units
    variable most_pmos_units
    set sizes [spec::read $path bias]
    foreach key {pmos_units header_units input_units startup_units timer_capacitors level_sinks pair core_pair core rc re} {
        if {![dict exists $sizes $key]} {
            error "plan: $path sets no $key"
        }
    }
    set counts [dict create]
    foreach {key most} [list pmos_units $most_pmos_units header_units $most_header_units input_units 4 \
            startup_units 8 timer_capacitors 8 level_sinks 4] {
        dict set counts $key [count bias $key [dict get $sizes $key] 1 $most]
    }
    set networks [dict create core [dict get $sizes core network groups] \
        rc [dict get $sizes rc] re [dict get $sizes re]]
    dict for {key groups} $networks {
        if {[llength $groups] < 1 || [llength $groups] > 6} {
            error "plan: bias network $key has [llength $groups] groups, not 1 to 6"
        }
        foreach parallel $groups {
            count "bias network" "$key group" $parallel 1 32
        }
    }
    foreach key {pair core_pair} {
        set $key [dict get $sizes $key]
        if {![dict exists $plan::frames [set $key]]} {
            error "plan: bias $key cell [set $key] has no frame"
        }
    }
    return [dict merge $counts [dict create networks $networks pair $pair core_pair $core_pair]]
}

# Columns of the bias
# Each column has a name, a place and a list of items. A column placed
# right starts beyond every column so far, on the floor. A column placed
# above another starts on that column's top, right of its channel and of
# any column already above it, so that the lower column's risers pass by
# on the left. Each column is a list of items. A leaf item is {leaf name cell
# connections}, connections a dict of track to net, with vss implied. An
# array item is {array name groups from to}, a unit_res network from net
# from to net to.
proc plan::bias_columns {design} {
    set pair [dict get $design pair]
    set networks [dict get $design networks]

    # Logic, switches and clamps
    set logic {}
    foreach {name input output supply} {
        wake sleep wake vdd gate wake headergate vdd timed timer timed supply charge timed charge supply
    } {
        lappend logic [list leaf x${name}up bias_pullup [dict create d $output g $input vdd $supply]]
        lappend logic [list leaf x${name}down bias_switch [dict create d $output g $input s vss]]
    }
    lappend logic [list leaf xclamppcore bias_pullup {d pcore g wake vdd supply}]
    foreach line {ng nbias ncas} {
        lappend logic [list leaf xclamp$line bias_switch [dict create d $line g sleep s vss]]
    }
    lappend logic [list leaf xstartpull bias_switch {d pcore g kick s startsource}]
    lappend logic [list leaf xstartswitch bias_switch {d startsource g wake s vss}]
    lappend logic [list leaf xtimerclear bias_switch {d timer g sleep s vss}]
    lappend logic [list leaf xfeed bias_feed {d pcore g wake s second}]
    lappend logic [list leaf xchargep tap_pullup {d inp g charge vdd vcm1}]
    lappend logic [list leaf xchargen tap_pullup {d inn g charge vdd vcm1}]

    # Core pairs, level replicas and their sinks
    set core_pair [dict get $design core_pair]
    set core [list \
        [list leaf xcore1 $core_pair {da ng ga ng sa vss db second gb ng sb degeneration}] \
        [list leaf xcore2 $core_pair {da second ga ng sa degeneration db second gb ng sb degeneration}]]
    foreach level {1 2} {
        lappend core [list leaf xlevel$level $pair [dict create da vcm$level ga vcm$level sa levelsource$level \
            db vcm$level gb vcm$level sb levelsource$level]]
    }
    lappend core [list leaf xstartsense $core_pair {da kick ga ng sa vss db kick gb ng sb vss}]
    lappend core [list leaf xcascode unit_pair {da ncas ga ncas sa leveltap2 db vss gb vss sb vss}]
    lappend core [list leaf xreferencediode tail_switch {d nbias bias nbias en wake enb sleep}]
    foreach level {1 2} {
        for {set index 1} {$index <= [dict get $design level_sinks]} {incr index} {
            lappend core [list leaf xleveltail$level$index tail_switch \
                [dict create d leveltap$level bias nbias en wake enb sleep]]
        }
    }
    lappend core [list leaf xcascodetail tail_switch {d leveltap2 bias nbias en wake enb sleep}]

    # Mirror branches, the timer's charge and its capacitors
    # The diode and the nbias branch alternate in one column, and the core's
    # first branch and the ncas branch in another.
    set mirror {}
    set outputs {}
    for {set index 1} {$index <= [dict get $design pmos_units]} {incr index} {
        foreach {name drain column} {diode pcore mirror reference nbias mirror first ng outputs cascode ncas outputs} {
            lappend $column [list leaf xmirror$name$index bias_pmos [dict create d $drain g pcore vdd supply]]
        }
    }
    lappend outputs [list leaf xtimercharge bias_trickle {d timer g pcore vdd supply}]
    set timer {}
    for {set index 1} {$index <= [dict get $design timer_capacitors]} {incr index} {
        lappend timer [list leaf xtimercap$index bias_capacitor {d vss g timer s vss}]
    }

    # Resistor arrays
    set resistors [list [list array xcoreres [dict get $networks core] degeneration vss]]
    foreach level {1 2} {
        lappend resistors [list array xlevelload$level [dict get $networks rc] supply vcm$level]
        lappend resistors [list array xleveldegeneration$level [dict get $networks re] \
            levelsource$level leveltap$level]
    }

    # Resistor chains of bias_rhigh units
    set rhigh {}
    set input [dict get $design input_units]
    foreach {name from to count} [list startres supply kick [dict get $design startup_units] \
            inputp inp vcm1 $input inputn inn vcm1 $input] {
        for {set index 1} {$index <= $count} {incr index} {
            set a [expr {$index == 1 ? $from : "${name}_[expr {$index - 1}]"}]
            set b [expr {$index == $count ? $to : "${name}_$index"}]
            lappend rhigh [list leaf x$name$index bias_rhigh [dict create a $a b $b]]
        }
    }

    # Header units in two columns
    set headers {{} {}}
    for {set index 1} {$index <= [dict get $design header_units]} {incr index} {
        lset headers [expr {($index - 1) % 2}] end+1 \
            [list leaf xheader$index bias_header {d supply g headergate s vdd}]
    }
    return [list logic right $logic core right $core mirror right $mirror timer {above mirror} $timer \
        rhigh right $rhigh resistors {above rhigh} $resistors outputs {above rhigh} $outputs \
        header1 right [lindex $headers 0] header2 right [lindex $headers 1]]
}

# Nets of a column, vss first
proc plan::column_nets {items} {
    set nets {vss}
    foreach item $items {
        if {[lindex $item 0] eq "leaf"} {
            lappend nets {*}[dict values [lindex $item 3]]
        } else {
            lappend nets [lindex $item 3] [lindex $item 4]
        }
    }
    set ordered {}
    foreach net $nets {
        if {$net ni $ordered} {
            lappend ordered $net
        }
    }
    return $ordered
}

# Width of a net's riser and bus
proc plan::net_width {net} {
    variable power_nets
    variable power_width
    variable track_half
    return [expr {$net in $power_nets ? $power_width : 2 * $track_half}]
}

# Fill a box with vias of one kind at the via pitch
# The box must hold one via's pads, 0.36 um, each way.
proc plan::via_array {drawing_name kind x0 y0 x1 y1} {
    variable via_pitch
    variable track_half
    upvar $drawing_name drawing
    set across [expr {int(floor(($x1 - $x0 - 2 * $track_half) / $via_pitch + 1e-6)) + 1}]
    set along [expr {int(floor(($y1 - $y0 - 2 * $track_half) / $via_pitch + 1e-6)) + 1}]
    set left [expr {($x0 + $x1) / 2.0 - ($across - 1) * $via_pitch / 2.0}]
    set bottom [expr {($y0 + $y1) / 2.0 - ($along - 1) * $via_pitch / 2.0}]
    for {set i 0} {$i < $across} {incr i} {
        for {set j 0} {$j < $along} {incr j} {
            via drawing $kind [expr {$left + $i * $via_pitch}] [expr {$bottom + $j * $via_pitch}]
        }
    }
}

# Land a track of a height on a riser of a width
proc plan::land_wide {drawing_name y height edge x width} {
    upvar $drawing_name drawing
    set half [expr {$height / 2.0}]
    rect drawing metal2 [expr {$x - $width / 2.0}] [expr {$y - $half}] $edge [expr {$y + $half}]
    via_array drawing via2 [expr {$x - $width / 2.0}] [expr {$y - $half}] [expr {$x + $width / 2.0}] [expr {$y + $half}]
}

# Draw the bias
proc plan::bias {design} {
    variable riser_clearance
    variable track_half
    variable pad_half
    variable stack_gap
    variable column_gap
    variable bus_gap
    variable wire_space
    variable power_nets
    variable bias_per_row
    variable resistor_pitch
    variable resistor_tap
    variable resistor_top
    variable mos_tap

    set drawing [dict create instances {} shapes {} vias {} pins {} elements {} vss_points {} jogs {}]
    set columns [bias_columns $design]
    set next 0.0
    set tops {}
    set risers [dict create]
    set placed [dict create]

    foreach {column place items} $columns {
        # Find the column's corner
        if {$place eq "right"} {
            set left $next
            set y 0.0
        } else {
            set below [lindex $place 1]
            lassign [dict get $placed $below] left y
        }
        # Lay out the channel
        set nets [column_nets $items]
        set channel [dict create]
        set edge [expr {$left + $riser_clearance - $track_half}]
        foreach net $nets {
            set width [net_width $net]
            dict set channel $net [expr {$edge + $width / 2.0}]
            set edge [expr {$edge + $width + $wire_space}]
        }
        set body [expr {$edge - $wire_space + $riser_clearance - $track_half}]
        set vss [dict get $channel vss]
        set points [dict create]
        set vss_points {}
        set right $body

        # Stack the items
        foreach item $items {
            if {[lindex $item 0] eq "leaf"} {
                lassign $item kind name cell connections
                set frame [dict get $plan::frames $cell]
                set width [dict get $frame width]
                place drawing $name $cell $body $y
                dict for {track net} $connections {
                    if {![dict exists $frame tracks $track]} {
                        error "plan: bias leaf $cell has no track $track"
                    }
                    set track_y [expr {$y + [dict get $frame tracks $track]}]
                    set height [expr {[dict exists $frame heights $track] ? [dict get $frame heights $track] : 2 * $track_half}]
                    if {$net in $power_nets} {
                        land_wide drawing $track_y $height [expr {$body + $track_half}] [dict get $channel $net] \
                            [net_width $net]
                    } else {
                        land drawing $track_y [expr {$body + $track_half}] [dict get $channel $net]
                    }

                    # Keep the landing's whole height on the riser
                    set reach [expr {$height / 2.0 - $track_half}]
                    dict lappend points $net [expr {$track_y - $reach}] [expr {$track_y + $reach}]
                }

                # Tie the tap to the vss riser
                set tap_y [expr {$y + ([lindex $mos_tap 0] + [lindex $mos_tap 1]) / 2.0}]
                rect drawing metal1 [expr {$vss - $pad_half}] [expr {$tap_y - $track_half}] \
                    [expr {$body + 0.5}] [expr {$tap_y + $track_half}]
                stack drawing $vss $tap_y metal3
                lappend vss_points $tap_y

                if {[dict exists $frame top]} {
                    set top [expr {$y + [dict get $frame top]}]
                } else {
                    set top [expr {$y + [tcl::mathfunc::max {*}[dict values [dict get $frame tracks]]] + $track_half}]
                }
                element drawing $name "1 $cell" $body $y [expr {$body + $width}] $top
                set right [expr {max($right, $body + $width)}]
                set y [expr {$top + $stack_gap}]
            } else {
                lassign $item kind name groups from to
                set count [array_rows $groups $bias_per_row]
                set rows {}
                for {set index 0} {$index < $count} {incr index} {
                    lappend rows [expr {$y - [lindex $resistor_tap 0] + $index * $resistor_pitch}]
                }
                set before [llength [dict get $drawing vss_points]]
                lassign [array drawing $name $groups n $body $rows $bias_per_row $vss] first last
                lappend vss_points {*}[lrange [dict get $drawing vss_points] $before end]
                foreach end [list $first $last] net [list $from $to] {
                    reach drawing $end [dict get $channel $net]
                    dict lappend points $net [lindex $end 1]
                }
                set right [expr {max($right, [column_left n $body [expr {$bias_per_row + 1}]] + [width unit_res])}]
                set y [expr {[lindex $rows end] + $resistor_top + $stack_gap}]
            }
        }

        # Keep the column's risers
        set landed [expr {[dict exists $points vss] ? [dict get $points vss] : {}}]
        dict set points vss [concat $landed $vss_points]
        foreach net $nets {
            dict lappend risers $net [list $column [dict get $channel $net] [dict get $points $net]]
        }
        dict set vss_columns $column [list $vss $vss_points]
        lappend tops $y

        # Give the next columns their corners
        dict set placed $column [list $body $y]
        if {$place ne "right"} {
            dict set placed $below [list [expr {$right + $column_gap}] [lindex [dict get $placed $below] 1]]
        }
        set next [expr {max($next, $right + $column_gap)}]
    }

    # Join close substrate stacks
    # Two stacks closer than a wire's spacing are joined on metal1 and
    # metal2, since they would break M1.b and M2.b apart.
    dict for {column entry} $vss_columns {
        lassign $entry x points
        set points [lsort -real -unique $points]
        foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
            if {$upper - $lower < 2 * $track_half + 0.3} {
                foreach layer {metal1 metal2} {
                    rect drawing $layer [expr {$x - $pad_half}] $lower [expr {$x + $pad_half}] $upper
                }
            }
        }
    }

    # Draw the risers and buses
    # Each net's buses sit in the order of their first column, one pitch
    # apart above the tallest column.
    set bus_edge [expr {[tcl::mathfunc::max {*}$tops] + $bus_gap}]
    set ports {vdd vss sleep supply nbias ncas pcore vcm1 vcm2 inp inn}
    dict for {net entries} $risers {
        set xs [lmap entry $entries {lindex $entry 1}]

        # Keep a net of one column on its riser
        if {[llength $entries] == 1 && $net ni $ports} {
            lassign [lindex $entries 0] column x ys
            riser drawing metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            continue
        }

        # Run the others up to their bus
        set width [net_width $net]
        set half [expr {$width / 2.0}]
        set bus_y [expr {$bus_edge + $half}]
        foreach entry $entries {
            lassign $entry column x ys
            rect drawing metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $track_half}] \
                [expr {$x + $half}] [expr {$bus_y + $half}]
            via_array drawing via3 [expr {$x - $half}] [expr {$bus_y - $half}] [expr {$x + $half}] [expr {$bus_y + $half}]
        }
        set first [tcl::mathfunc::min {*}$xs]
        set last [expr {max([tcl::mathfunc::max {*}$xs], $first + 1.0)}]
        rect drawing metal4 [expr {$first - $half}] [expr {$bus_y - $half}] [expr {$last + $half}] [expr {$bus_y + $half}]
        if {$net in $ports} {
            pin drawing $net metal4 $first $bus_y
        }
        set bus_edge [expr {$bus_y + $half + $wire_space}]
    }
    foreach port $ports {
        if {![dict exists $risers $port]} {
            error "plan: the bias drawing has no net for its port $port"
        }
    }

    # Bounds
    set top [expr {$bus_edge - $wire_space}]
    dict set drawing bounds [list 0.0 0.0 [grid [expr {$next - $column_gap}]] [grid $top]]
    check_jogs bias $drawing
    dict unset drawing vss_points
    dict unset drawing jogs
    return $drawing
}
