# Section netlist writer

# Writes the SPICE netlist of a section from its design dict, so that a bench
# can hold the sizing layer's predictions against a simulation with real
# mirrored sinks. A section is the thesis's dual gain state pair in MOS form
# (doc/ifvga.md, architecture "The section"). The writer refuses a design
# that it cannot write exactly, naming the key.
#
# Interface
#
#   emit::rppd_geometry resistance
#       The rppd of bar 0 that has the resistance in ohm at res_typ and
#       27 C. Returns a dict of w and l in metres and resistance, the value
#       that the rounded length gives. The width is the narrowest of
#       emit::rppd_widths whose body is at least the unit segment's 2 um,
#       or the widest when none is, down to the kit's 0.5 um minimum.
#
#   emit::section design
#       The text of one .subckt section_<name> with the ports
#           inp inn outp outn vdd vss nbias ncas pbias gh gl
#       inp, inn     differential input, gates of both sub-pairs
#       outp, outn   differential output, drains of both sub-pairs;
#                    outp is the drain of the devices whose gate is inp
#       vdd          the section's supply, behind the header
#       vss          ground and substrate
#       nbias        gate line of every tail and make-up sink (tail_switch)
#       ncas         gate line of the make-up sinks' cascodes
#       pbias        gate line of the PMOS bleed, unused without bleed
#       gh, gl       state lines, gh high for the high state and gl high for
#                    the low state, never both
#
#   emit::section_file path designs
#       Writes the sections of a list of designs into one file, which
#       includes tail_switch.spice by its bare name, so a run folder holds
#       both. A name given twice with the same design is written once, and
#       with different designs is an error. Returns the path.
#
# Design keys, all numbers in SI units but name:
#
#   name       subcircuit name after "section_", lower-case letters, digits
#              and _
#   length     pair length in m, 1.3e-7, 2.5e-7 or 5e-7
#   units      pair units a side in the high sub-pair, whole, at least 1
#   low_units  pair units a side in the low sub-pair, whole, 1 to units
#   rc         load resistance a side in ohm at res_typ, 27 C
#   re         degeneration of the high sub-pair, each source to its centre
#              tap, in ohm at res_typ, 27 C
#   re_low     the same for the low sub-pair
#   bleed      PMOS bleed fingers a side, 10 um each, whole, 0 for none
#   cs         differential capacitance across the high sub-pair's
#              degeneration in F (cap_cmim, cap_typ), 0 for none
#
# and one optional key:
#
#   bleed_l    length of the bleed fingers in m, emit::bleed_length where
#              it is not given, at least emit::bleed_min_length
#
# Other keys, such as the sizing layer's predictions, are left alone.
#
# Instances, for benches that read a device:
#
#   xhighp<i>, xhighn<i>        high pair units on inp and inn, i = 1..units
#   xdegenhighp, xdegenhighn    high degeneration, source to taphigh
#   xtailhigh<i>                high tail sinks on taphigh, i = 1..2 units
#   xlowp<i>, xlown<i>          low pair units, i = 1..low_units
#   xdegenlowp, xdegenlown      low degeneration, source to taplow
#   xtaillow<i>                 low tail sinks on taplow, i = 1..2 low_units
#   xmakeupp<i>, xmakeupn<i>    make-up sinks, i = 1..units - low_units
#   xcascodep<i>, xcascoden<i>  their cascodes, drain on outp or outn
#   xpullhigh, xpulllow         PMOS pull-ups of the centre taps
#   xbleedp, xbleedn            bleed, where bleed is above 0
#   xcs                         degeneration capacitor, where cs is above 0
#   xloadp, xloadn              loads, vdd to outp and outn
#
# Every pair unit device is one sink's worth of current: each sub-pair's tail
# has a tail_switch for every unit device, and the make-up sinks carry the
# units the low sub-pair lacks, so the load current is the same in both
# states.

source [file join [file dirname [info script]] characterise.tcl]

namespace eval emit {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Keys of a design, in the order they are checked
    variable keys {name length units low_units rc re re_low bleed cs}

    # Pair lengths that the leaf unit_pair variants are drawn at
    variable lengths {1.3e-7 2.5e-7 5e-7}

    # rppd, bar 0
    # Widths are the unit_res width and its doubles up to 32 um, a wider
    # body standing for unit_res segments in parallel. A body at least as
    # long as the unit_res segment's 2 um keeps the heads, whose temperature
    # coefficient is not the sheet's, a similar share of every resistor, so
    # the resistors of a section and of the replica follow temperature
    # alike. The kit draws no rppd
    # body shorter than 0.5 um (rppd_minL). The model widens the drawn width
    # by 12 nm, its subcircuit's 6 nm and its card's xw of 0.006 um
    # (doc/leaf_exploration.md, table 6). Lengths go on the 5 nm grid.
    variable rppd_widths {1e-6 2e-6 4e-6 8e-6 16e-6 32e-6}
    variable rppd_min_length 0.5e-6
    variable rppd_body 2e-6
    variable rppd_widening 12e-9
    variable grid 5e-9

    # cap_cmim, a square plate
    # Area and perimeter capacitance of the kit's cmim_core at cap_typ, in
    # F per m2 and F per m, and the smallest plate side of the kit's Magic
    # generator (cap_cmim wmin and lmin). The generator's largest side,
    # 30 um, is left to the tiler, which can split a larger plate.
    variable cmim_area 1.5e-3
    variable cmim_perimeter 40e-12
    variable cmim_min_side 2e-6

    # Devices that no leaf cell fixes yet
    # The bleed finger is the studies' 10 um at L 1 um, and the pull-up only
    # holds a centre tap against the off sinks' leakage.
    variable bleed_finger 10e-6
    variable bleed_length 1e-6
    variable bleed_min_length 1.3e-7
    variable pullup {w=1u l=0.13u ng=1}
}

# Write a length in microns for a netlist
proc emit::microns {metres} {
    set text [format %.4f [expr {$metres * 1e6}]]
    set text [string trimright [string trimright $text 0] .]
    return ${text}u
}

# Geometry of one rppd of bar 0
# R = rsh l / (w + 12 nm) + 2 rzspec / w at res_typ, 27 C.
proc emit::rppd_geometry {resistance {what resistance}} {
    variable rppd_widths
    variable rppd_min_length
    variable rppd_widening
    variable grid
    if {![string is double -strict $resistance] || [catch {expr {$resistance * 0.0 == 0.0}} finite] || !$finite} {
        error "emit: $what is not a number: $resistance"
    }
    variable rppd_card
    if {![info exists rppd_card]} {
        set rppd_card [list [characterise::kit_value cornerRES.lib rsh_rppd {lib res_typ}] \
            [characterise::kit_value resistors_mod.lib rzspec {subckt rppd}]]
    }
    lassign $rppd_card sheet head

    # Take the narrowest width whose body is a unit segment long
    # A resistor too small for that takes the widest width, whose body is
    # the longest, as long as the kit allows it.
    variable rppd_body
    set chosen ""
    foreach width $rppd_widths {
        set length [expr {($resistance - 2.0 * $head / $width) * ($width + $rppd_widening) / $sheet}]
        set length [expr {$grid * round($length / $grid)}]
        if {$length >= $rppd_body - $grid / 2} {
            set chosen [list $width $length]
            break
        }
    }
    if {$chosen eq "" && $length >= $rppd_min_length - $grid / 2} {
        set chosen [list $width $length]
    }
    if {$chosen ne ""} {
        lassign $chosen width length
        set realised [expr {$sheet * $length / ($width + $rppd_widening) + 2.0 * $head / $width}]
        return [dict create w $width l $length resistance $realised]
    }
    set width [lindex $rppd_widths end]
    set least [expr {$sheet * $rppd_min_length / ($width + $rppd_widening) + 2.0 * $head / $width}]
    error [format "emit: %s of %.6g ohm is too small for rppd, whose least is %.4g ohm at w %s" \
        $what $resistance $least [microns $width]]
}

# Side of the square cap_cmim plate that has a capacitance
# C = area s^2 + perimeter 4 s at cap_typ.
proc emit::cmim_side {capacitance} {
    variable cmim_area
    variable cmim_perimeter
    variable cmim_min_side
    variable grid
    set b [expr {4.0 * $cmim_perimeter}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $cmim_area * $capacitance)) / (2.0 * $cmim_area)}]
    set side [expr {$grid * round($side / $grid)}]
    if {$side < $cmim_min_side} {
        error [format "emit: cs of %.4g F is too small for cap_cmim, whose least side is %s" \
            $capacitance [microns $cmim_min_side]]
    }
    return $side
}

# Check a design
# Returns the design with its numbers as given. Each refusal names the key.
proc emit::check {design} {
    variable keys
    variable lengths
    if {[catch {dict size $design}]} {
        error "emit: a design must be a dict, not: $design"
    }
    foreach key $keys {
        if {![dict exists $design $key]} {
            error "emit: design has no $key"
        }
    }
    set name [dict get $design name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "emit: name must be lower-case letters, digits and _, starting with a letter, not '$name'"
    }

    # Numbers
    foreach key [lrange $keys 1 end] {
        set value [dict get $design $key]
        if {![string is double -strict $value] || [catch {expr {$value * 0.0 == 0.0}} finite] || !$finite} {
            error "emit: design $name has $key that is not a number: $value"
        }
    }

    # Whole counts
    foreach {key least} {units 1 low_units 1 bleed 0} {
        set value [dict get $design $key]
        if {$value != round($value) || $value < $least} {
            error "emit: design $name has $key of $value, not a whole number of at least $least"
        }
    }
    if {[dict get $design low_units] > [dict get $design units]} {
        error "emit: design $name has low_units of [dict get $design low_units] over its units of [dict get $design units]"
    }

    # Length
    set length [dict get $design length]
    set known 0
    foreach allowed $lengths {
        if {abs($length - $allowed) < 1e-12} {
            set known 1
        }
    }
    if {!$known} {
        error "emit: design $name has length of $length, not one of [join $lengths {, }]"
    }

    # Bleed length
    if {[dict exists $design bleed_l]} {
        variable bleed_min_length
        set value [dict get $design bleed_l]
        if {![string is double -strict $value] || !($value >= $bleed_min_length - 1e-12) || $value > 1e-3} {
            error "emit: design $name has bleed_l of $value, not a length in m of at least $bleed_min_length"
        }
    }

    # Resistors and the capacitor
    foreach key {rc re re_low} {
        rppd_geometry [dict get $design $key] "design $name $key"
    }
    set cs [dict get $design cs]
    if {$cs < 0} {
        error "emit: design $name has cs of $cs below 0"
    }
    if {$cs > 0} {
        if {[catch {cmim_side $cs} message]} {
            error "emit: design $name [string range $message 6 end]"
        }
    }
    return $design
}

# Length of a design's bleed fingers
proc emit::bleed_finger_length {design} {
    variable bleed_length
    if {[dict exists $design bleed_l]} {
        return [dict get $design bleed_l]
    }
    return $bleed_length
}

# Write one rppd instance line
proc emit::rppd_line {instance a b resistance} {
    set geometry [rppd_geometry $resistance]
    return [format "%s %s %s vss rppd w=%s l=%s b=0" $instance $a $b \
        [microns [dict get $geometry w]] [microns [dict get $geometry l]]]
}

# Write one section subcircuit
proc emit::section {design} {
    variable bleed_finger
    variable pullup
    variable keys
    set design [check $design]
    foreach key $keys {
        set $key [dict get $design $key]
    }
    set units [expr {int(round($units))}]
    set low_units [expr {int(round($low_units))}]
    set bleed [expr {int(round($bleed))}]
    set bleed_l [bleed_finger_length $design]
    set makeup [expr {$units - $low_units}]

    # Unit devices
    # The pair unit is a unit_pair device at the design's length, and each
    # cascode a unit_pair device at the cell's own length.
    set unit [characterise::schematic_sizes unit_pair xa]
    set pair [format "w=%s l=%s ng=%d" [microns [dict get $unit w]] [microns $length] \
        [expr {int([dict get $unit ng])}]]
    set cascode [format "w=%s l=%s ng=%d" [microns [dict get $unit w]] \
        [microns [dict get $unit l]] [expr {int([dict get $unit ng])}]]

    set lines {}
    lappend lines "* section $name"
    lappend lines [format "* length %s, units %d, low_units %d, rc %.6g, re %.6g, re_low %.6g, bleed %d, cs %.6g" \
        [microns $length] $units $low_units $rc $re $re_low $bleed $cs]
    lappend lines ".subckt section_$name inp inn outp outn vdd vss nbias ncas pbias gh gl"

    # Sub-pairs with their degeneration and tails
    foreach {sub count re_value on off} [list high $units $re gh gl low $low_units $re_low gl gh] {
        lappend lines "* $sub sub-pair, $count unit[expr {$count == 1 ? {} : {s}}] a side"
        foreach {side gate drain} {p inp outp n inn outn} {
            for {set i 1} {$i <= $count} {incr i} {
                lappend lines "x$sub$side$i $drain $gate source$sub$side vss sg13_lv_nmos $pair"
            }
        }
        foreach side {p n} {
            lappend lines [rppd_line xdegen$sub$side source$sub$side tap$sub $re_value]
        }
        lappend lines "* $sub tail, [expr {2 * $count}] sink units"
        for {set i 1} {$i <= 2 * $count} {incr i} {
            lappend lines "xtail$sub$i tap$sub nbias $on $off vss tail_switch"
        }
        lappend lines ""
    }

    # Make-up sinks, on in the low state
    if {$makeup > 0} {
        lappend lines "* make-up sinks with their cascodes, $makeup unit[expr {$makeup == 1 ? {} : {s}}] a side"
        foreach {side drain} {p outp n outn} {
            for {set i 1} {$i <= $makeup} {incr i} {
                lappend lines "xmakeup$side$i makeup$side$i nbias gl gh vss tail_switch"
                lappend lines "xcascode$side$i $drain ncas makeup$side$i vss sg13_lv_nmos $cascode"
            }
        }
        lappend lines ""
    }

    # Centre-tap pull-ups, on while their sub-pair is off
    lappend lines "* centre-tap pull-ups"
    lappend lines "xpullhigh taphigh gh vdd vdd sg13_lv_pmos $pullup"
    lappend lines "xpulllow taplow gl vdd vdd sg13_lv_pmos $pullup"

    # Bleed and degeneration capacitor
    if {$bleed > 0} {
        lappend lines "* bleed, $bleed finger[expr {$bleed == 1 ? {} : {s}}] a side"
        foreach {side drain} {p outp n outn} {
            lappend lines [format "xbleed%s %s pbias vdd vdd sg13_lv_pmos w=%s l=%s ng=%d" $side $drain \
                [microns [expr {$bleed * $bleed_finger}]] [microns $bleed_l] $bleed]
        }
    }
    if {$cs > 0} {
        set side [cmim_side $cs]
        lappend lines "* degeneration capacitor"
        lappend lines [format "xcs sourcehighp sourcehighn cap_cmim w=%s l=%s" [microns $side] [microns $side]]
    }

    # Loads
    lappend lines "* loads"
    lappend lines [rppd_line xloadp vdd outp $rc]
    lappend lines [rppd_line xloadn vdd outn $rc]
    lappend lines ".ends section_$name"
    return [join $lines \n]
}

# Write the sections of several designs into one file
proc emit::section_file {path designs} {
    set written [dict create]
    set texts {}
    foreach design $designs {
        set text [section $design]
        set name [dict get $design name]
        if {[dict exists $written $name]} {
            if {[dict get $written $name] ne $text} {
                error "emit: two different designs are named $name"
            }
            continue
        }
        dict set written $name $text
        lappend texts $text
    }
    if {[llength $texts] == 0} {
        error "emit: no designs to write to $path"
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "* Sections written by sizer/emit.tcl"
    puts $handle ".include tail_switch.spice"
    puts $handle ""
    puts $handle [join $texts "\n\n"]
    close $handle
    return $path
}
