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
#       includes tail_switch.spice and the leaf cells of any design in leaf
#       form by their bare names, so a run folder holds them beside it. A
#       name given twice with the same design is written once, and with
#       different designs is an error. Returns the path.
#
#   emit::cell_file path design source
#       Writes one section cell in leaf form, whose first line says that
#       this writer wrote it from source. Returns the path.
#
#   emit::leaf_files
#       The schematics of every leaf cell in cells/, for a run folder.
#
#   emit::rhigh_geometry resistance, emit::rhigh_at geometry corner temp,
#   emit::rhigh_capacitance geometry
#       The rhigh of bar 0 for a bias resistance, its value at a resistor
#       corner and temperature, and the capacitance of one of its ends.
#
#   emit::chain_sizes_file, emit::chain_predictions, emit::chain_report
#       The sizes file, the predictions and the sizing report of a chain
#       that chain::size returned.
#
# A design rounded by sizer/units.tcl carries a resistors key and is written
# in leaf form, from leaf-cell subcircuits only. Each high or low pair unit
# is then one unit_pair cell x<sub><i> holding both sides, each resistor a
# unit_res network x<name>_<group>_<segment>, each make-up sink pair's
# cascodes one unit_pair xcascode<i>, and each pull-up a tap_pullup
# xpull<sub>. The sinks keep the names below. A design in leaf form may have
# no bleed and no degeneration capacitor, which no leaf cell holds.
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
source [file join [file dirname [info script]] spec.tcl]

namespace eval emit {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Keys of a design, in the order they are checked
    variable keys {name length units low_units rc re re_low bleed cs}

    # Ports of every section subcircuit
    variable section_ports {inp inn outp outn vdd vss nbias ncas pbias gh gl}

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

    # rhigh, bar 0
    # The kit's narrowest body keeps the bias resistors' area and
    # capacitance least. The model narrows the drawn width by 80 nm, 40 nm
    # in its subcircuit and its card's xw of -0.04 um. Lengths go on the
    # 5 nm grid, and the kit draws no body shorter than 0.5 um.
    variable rhigh_width 0.5e-6
    variable rhigh_min_length 0.5e-6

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
    if {![spec::finite $resistance]} {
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

# Read the rhigh card of the kit
# Returns the sheet resistance at res_typ, the head's rzspec and the
# narrowing of the drawn width, all in SI units.
proc emit::rhigh_card {} {
    variable rhigh_card
    if {[info exists rhigh_card]} {
        return $rhigh_card
    }
    set sheet [characterise::kit_value cornerRES.lib rsh_rhigh {lib res_typ}]
    set head [characterise::kit_value resistors_mod.lib rzspec {subckt rhigh}]
    set card_offset [expr {[characterise::kit_value resistors_mod.lib xw {subckt rhigh}] * 1e-6}]

    # Read the subcircuit's own width offset
    set path [file join $characterise::models resistors_mod.lib]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase {\.subckt\s+rhigh\s.*?\.ends} $text body]
            || ![regexp -nocase {weff\s*=\s*w\s*([-+])\s*([0-9.eE+-]+)} $body -> sign size]
            || ![string is double -strict $size]} {
        error "emit: $path has no weff offset in its rhigh subcircuit"
    }
    set subckt_offset [expr {$sign eq "-" ? -$size : $size}]
    set rhigh_card [list $sheet $head [expr {$subckt_offset + $card_offset}]]
    return $rhigh_card
}

# Geometry of one rhigh of bar 0
# R = rsh l / (w + widening) + 2 rzspec / w at res_typ, 27 C, where the
# widening is the card's narrowing and so below 0.
proc emit::rhigh_geometry {resistance {what resistance}} {
    variable rhigh_width
    variable rhigh_min_length
    variable grid
    if {![spec::finite $resistance] || $resistance <= 0} {
        error "emit: $what is not a resistance above 0: $resistance"
    }
    lassign [rhigh_card] sheet head widening
    set width $rhigh_width
    set length [expr {($resistance - 2.0 * $head / $width) * ($width + $widening) / $sheet}]
    set length [expr {$grid * round($length / $grid)}]
    if {$length < $rhigh_min_length - $grid / 2} {
        set least [expr {$sheet * $rhigh_min_length / ($width + $widening) + 2.0 * $head / $width}]
        error [format "emit: %s of %.6g ohm is too small for rhigh, whose least is %.4g ohm at w %s" \
            $what $resistance $least [emit::microns $width]]
    }
    set realised [expr {$sheet * $length / ($width + $widening) + 2.0 * $head / $width}]
    return [dict create w $width l $length resistance $realised]
}

# Value of an rhigh at a resistor corner and temperature
# The body follows the corner's sheet and the card's tc1 and tc2, and the
# heads tc1rc and tc2rc.
proc emit::rhigh_at {geometry corner temperature} {
    variable rhigh_temperature
    if {![info exists rhigh_temperature]} {
        set path [file join $characterise::models resistors_mod.lib]
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regexp -nocase {\.model\s+rmod_rhigh\s.*?(?=\.model|\.subckt|$)} $text card]} {
            error "emit: $path has no model rmod_rhigh"
        }
        set rhigh_temperature [dict create]
        foreach name {tc1 tc2 tc1rc tc2rc} {
            if {![regexp -nocase "\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" $card -> value]} {
                error "emit: model rmod_rhigh in $path has no $name"
            }
            dict set rhigh_temperature $name $value
        }
    }
    lassign [rhigh_card] - head widening
    set sheet [characterise::kit_value cornerRES.lib rsh_rhigh [list lib res_$corner]]
    set rise [expr {$temperature - 27.0}]
    dict with rhigh_temperature {}
    set width [dict get $geometry w]
    set body [expr {$sheet * [dict get $geometry l] / ($width + $widening) * (1.0 + $tc1 * $rise + $tc2 * $rise ** 2)}]
    set heads [expr {2.0 * $head / $width * (1.0 + $tc1rc * $rise + $tc2rc * $rise ** 2)}]
    return [expr {$body + $heads}]
}

# Capacitance that one end of an rhigh puts on its node
# The kit's rhigh subcircuit hangs half the body's area, with its head, and
# its whole perimeter on each terminal at cax and cpx, so a 1 Mohm bias
# resistor adds about 15 fF to a coupling pair's far side.
proc emit::rhigh_capacitance {geometry} {
    set area [characterise::kit_value resistors_mod.lib cax {subckt rhigh}]
    set perimeter [characterise::kit_value resistors_mod.lib cpx {subckt rhigh}]
    set head [characterise::kit_value resistors_mod.lib lhead {subckt rhigh}]
    set width [dict get $geometry w]
    set length [dict get $geometry l]
    set microns [expr {0.5 * ($length + $head) * $width * 1e12}]
    set edge [expr {($length + $head + $width) * 1e6}]
    return [expr {$area * $microns + $perimeter * $edge}]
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
    if {![regexp {^[a-z0-9][a-z0-9_]*$} $name]} {
        error "emit: name must be lower-case letters, digits and _, not '$name'"
    }

    # Numbers
    foreach key [lrange $keys 1 end] {
        set value [dict get $design $key]
        if {![spec::finite $value]} {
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
# A design rounded to leaf cells is written from leaf cells only.
proc emit::section {design} {
    variable bleed_finger
    variable pullup
    variable keys
    set design [check $design]
    if {[dict exists $design resistors]} {
        return [leaf_section $design]
    }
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
    lappend lines ".subckt section_$name [join $emit::section_ports]"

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

# Write a file of lines
# Makes its folder first. Returns the path. While a run stages its files,
# the lines go to the path's temporary file beside it instead, and
# emit::commit renames that over the path.
proc emit::write_lines {path lines} {
    variable staged
    file mkdir [file dirname $path]
    set target $path
    if {[info exists staged]} {
        set target [temporary $path]
        dict set staged $path $target
    }
    set handle [open $target w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Temporary file of a path
proc emit::temporary {path} {
    return $path.partial
}

# Stage the files that write_lines writes from here on
proc emit::stage {} {
    variable staged
    set staged [dict create]
}

# Rename the staged files over their paths
proc emit::commit {} {
    variable staged
    dict for {path target} $staged {
        file rename -force $target $path
    }
    unset staged
}

# Delete the staged files
# The files already at the paths stay as they were.
proc emit::discard {} {
    variable staged
    if {[info exists staged]} {
        dict for {path target} $staged {
            file delete $target
        }
        unset staged
    }
}

# Ports of a leaf cell, from its schematic
proc emit::leaf_ports {cell} {
    variable root
    variable ports
    if {![info exists ports] || ![dict exists $ports $cell]} {
        set path [file join $root cells $cell.spice]
        set text [ngspice::netlist $path]
        if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> names]} {
            error "emit: $path does not define $cell"
        }
        dict set ports $cell [string trim $names]
    }
    return [dict get $ports $cell]
}

# Write one leaf cell instance
# The connections are a dict of port to net, and every port of the cell
# must be given.
proc emit::leaf_line {instance cell connections} {
    set nets {}
    foreach port [leaf_ports $cell] {
        if {![dict exists $connections $port]} {
            error "emit: instance $instance of $cell has no net for port $port"
        }
        lappend nets [dict get $connections $port]
    }
    if {[llength $nets] != [dict size $connections]} {
        error "emit: instance $instance names a port that $cell lacks"
    }
    return "$instance [join $nets] $cell"
}

# Write one unit_res network
# The groups run in series from a to b, each its segments in parallel.
proc emit::network_lines {instance a b network} {
    set lines {}
    set groups [dict get $network groups]
    set count [llength $groups]
    set from $a
    set index 0
    foreach parallel $groups {
        incr index
        set to [expr {$index == $count ? $b : "${instance}_$index"}]
        for {set segment 1} {$segment <= $parallel} {incr segment} {
            lappend lines [leaf_line ${instance}_${index}_$segment unit_res [dict create a $from b $to vss vss]]
        }
        set from $to
    }
    return $lines
}

# Leaf cells that a leaf-form section uses
proc emit::leaf_cells {design} {
    set cells [list [pair_cell [dict get $design length]] unit_res tail_switch tap_pullup]
    if {[dict get $design units] > [dict get $design low_units]} {
        lappend cells unit_pair
    }
    return [lsort -unique $cells]
}

# Pair cell of a length
# The leaf tables give the cells, unit_pair at its default length and each
# of its variants at the length that the variant sets.
proc emit::pair_cell {length} {
    variable root
    if {[info commands ::leaf::unit_pair_cell] eq ""} {
        uplevel #0 [list source [file join $root layout leaf unit_pair.tcl]]
    }
    if {[catch {::leaf::unit_pair_cell [expr {$length * 1e6}]} cell]} {
        error [format "emit: no unit_pair cell is drawn at L %s" [microns $length]]
    }
    return $cell
}

# Write one section from leaf cells only
# Each unit_pair holds one pair unit a side, device a on the inp side. Each
# make-up sink pair shares one unit_pair as its two cascodes. The bleed and
# the degeneration capacitor have no leaf cell, so a design with either is
# refused.
proc emit::leaf_section {design} {
    foreach key {name length units low_units bleed cs} {
        set $key [dict get $design $key]
    }
    if {$bleed != 0 || $cs != 0} {
        error "emit: design $name has a bleed or a degeneration capacitor, which no leaf cell holds"
    }
    foreach key {rc re re_low} {
        if {![dict exists $design resistors $key groups]} {
            error "emit: design $name has no unit_res network for $key"
        }
    }
    set pair [pair_cell $length]
    set units [expr {int(round($units))}]
    set low_units [expr {int(round($low_units))}]
    set makeup [expr {$units - $low_units}]
    set networks [dict get $design resistors]

    set lines {}
    lappend lines "* section $name from leaf cells"
    lappend lines [format "* length %s, units %d, low_units %d, rc %s, re %s, re_low %s unit_res groups" \
        [microns $length] $units $low_units [join [dict get $networks rc groups] +] \
        [join [dict get $networks re groups] +] [join [dict get $networks re_low groups] +]]
    lappend lines ".subckt section_$name [join $emit::section_ports]"

    # Sub-pairs with their degeneration and tails
    foreach {sub count degeneration on off} [list high $units re gh gl low $low_units re_low gl gh] {
        lappend lines "* $sub sub-pair, $count unit[expr {$count == 1 ? {} : {s}}] a side"
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines [leaf_line x$sub$i $pair [dict create da outp ga inp sa source${sub}p \
                db outn gb inn sb source${sub}n vss vss]]
        }
        foreach side {p n} {
            lappend lines {*}[network_lines xdegen$sub$side source$sub$side tap$sub \
                [dict get $networks $degeneration]]
        }
        lappend lines "* $sub tail, [expr {2 * $count}] sink units"
        for {set i 1} {$i <= 2 * $count} {incr i} {
            lappend lines [leaf_line xtail$sub$i tail_switch [dict create d tap$sub bias nbias en $on enb $off vss vss]]
        }
        lappend lines [leaf_line xpull$sub tap_pullup [dict create d tap$sub g $on vdd vdd vss vss]]
        lappend lines ""
    }

    # Make-up sinks, on in the low state
    if {$makeup > 0} {
        lappend lines "* make-up sinks with their cascodes, $makeup unit[expr {$makeup == 1 ? {} : {s}}] a side"
        for {set i 1} {$i <= $makeup} {incr i} {
            foreach side {p n} {
                lappend lines [leaf_line xmakeup$side$i tail_switch [dict create d makeup$side$i bias nbias \
                    en gl enb gh vss vss]]
            }
            lappend lines [leaf_line xcascode$i unit_pair [dict create da outp ga ncas sa makeupp$i \
                db outn gb ncas sb makeupn$i vss vss]]
        }
        lappend lines ""
    }

    # Loads
    lappend lines "* loads"
    foreach side {p n} {
        lappend lines {*}[network_lines xload$side vdd out$side [dict get $networks rc]]
    }
    lappend lines ".ends section_$name"
    return [join $lines \n]
}

# Write one leaf-form section cell
# The file holds one subcircuit and includes the leaf cells it uses by bare
# name, so a run folder or an LVS run holds them beside it.
proc emit::cell_file {path design source} {
    set text [section $design]
    if {![dict exists $design resistors]} {
        error "emit: design [dict get $design name] is not rounded to leaf cells"
    }
    set lines [list "* section_[dict get $design name], written by sizer/emit.tcl from $source; do not edit"]
    foreach cell [leaf_cells $design] {
        lappend lines ".include $cell.spice"
    }
    return [write_lines $path [concat $lines [list "" $text]]]
}

# Schematics of every leaf cell
# Every cells/*.spice but the section and bias cells that the writers put
# there.
proc emit::leaf_files {} {
    variable root
    set files [lsort [lmap path [glob -directory [file join $root cells] *.spice] {
        set name [file tail $path]
        expr {[string match section_* $name] || $name eq "bias.spice" ? [continue] : $path}
    }]]
    if {[llength $files] == 0} {
        error "emit: no leaf cell schematics in [file join $root cells]"
    }
    return $files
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
    set cells {tail_switch}
    foreach design $designs {
        if {[dict exists $design resistors]} {
            lappend cells {*}[leaf_cells $design]
        }
    }
    set lines [list "* Sections written by sizer/emit.tcl"]
    foreach cell [lsort -unique $cells] {
        lappend lines ".include $cell.spice"
    }
    return [write_lines $path [concat $lines [list "" [join $texts "\n\n"]]]]
}

# Write the sizes file of a chosen chain
# The file is Tcl that sets one sizes dict, read back by spec::read with
# the name sizes. Each section keeps the request that sized it, so a test
# can size it again and hold the result against the file.
proc emit::sizes_file {path chain command} {
    set lines [list "# ifvga sizes" \
        "" \
        "# Generated by sizer/emit.tcl from the structure study. Do not edit it by" \
        "# hand; `$command` writes it again." \
        "dict set sizes form [list [dict get $chain form]]" \
        "dict set sizes length [dict get $chain length]" \
        "dict set sizes gm_id [dict get $chain gm_id]" \
        "dict set sizes coupling [dict get $chain coupling]" \
        "dict set sizes noise_multiple [expr {[dict exists $chain noise_multiple] ? [dict get $chain noise_multiple] : 1}]" \
        "dict set sizes low [expr {[dict exists $chain low] ? [dict get $chain low] : {least}}]" \
        "dict set sizes reference [format %.6g [dict get $chain reference]]" \
        "" \
        "# Sections in signal order"]
    set index 0
    foreach design [dict get $chain sections] {
        incr index
        set section [dict create]
        foreach key {name stage coupled gain_db length units low_units rc re re_low bleed cs k x low cs_ratio} {
            set value [dict get $design $key]
            dict set section $key [expr {[string is double -strict $value] && $key in {rc re re_low cs} ?
                [format %.6g $value] : $value}]
        }
        lappend lines "dict set sizes section$index [list $section]"
    }
    return [write_lines $path $lines]
}

# Format a figure or a dash for one that does not apply
proc emit::figure {format value} {
    if {![spec::finite $value]} {
        return "n/a"
    }
    return [format $format $value]
}

# Write the sizing report
proc emit::report {path data} {
    dict with data {}
    set inputs_frequency [format %g [expr {[dict get $inputs frequency] / 1e6}]]
    set passing [expr {[llength [dict get $chosen binding]] == 0}]
    set lines {}
    lappend lines "# Structure study of ifvga" ""
    lappend lines "This report is generated by sizer/emit.tcl. Do not edit it by hand; \`$command\` writes it again, from specs/ifvga.tcl and the gm/ID tables in build/gmid. The run took $seconds s." ""

    # Chosen structure
    lappend lines "## Chosen structure" ""
    if {$passing} {
        lappend lines "The chain will use [structure::describe $chosen]. It is the structure that meets every binding budget below at the least current among the candidates that meet the most stretch rows." ""
    } else {
        lappend lines "No candidate meets every binding budget. The best miss is [structure::describe $chosen], which misses as follows." ""
        foreach reason [dict get $chosen binding] {
            lappend lines "- $reason"
        }
        lappend lines ""
    }
    set stages [lmap stage [dict get $chosen form] {join $stage " + "}]
    lappend lines "| Figure | Chosen | Budget |" "|---|---|---|"
    lappend lines "| Sections of stages 1, 2, 3 and 4 (dB) | [join $stages { / }] | 24 / 12 / 6 / 3 |"
    lappend lines "| Pair length, gm/ID label at tt 27 C | [format {%.2f um, %s} [expr {[dict get $chosen length] * 1e6}] [dict get $chosen gm_id]] | |"
    lappend lines "| Droop at code 15, ss_wcs 95 C | [figure %.2f [dict get $summary droop]] dB | [dict get $inputs droop_allocation_db] dB |"
    lappend lines "| Droop at code 15, ss_wcs -25 C | [figure %.2f [dict get $summary droop_cold]] dB | [dict get $inputs droop_allocation_db] dB |"
    lappend lines "| Spread of the code 15 gain at $inputs_frequency MHz over the points | +/-[figure %.2f [dict get $chosen spread]] dB | [dict get $inputs gain_error_share_db] dB |"
    lappend lines "| Code 15 gain at $inputs_frequency MHz less its DC gain, ss_wcs 95 C (D24) | [figure %.2f [dict get $summary signal_against_dc]] dB | carried by the replica target |"
    lappend lines "| Output offset sigma of the DC-coupled part, worst point | [figure %.1f [expr {[dict get $chosen offset] * 1e3}]] mV | [dict get $inputs offset_sigma_mv] mV |"
    lappend lines "| Largest three-sigma input offset over linear range (D25) | [figure %.2f [dict get $summary linear]] | 1 |"
    lappend lines "| Sections the gain loop governs at code 15 | [dict get $summary governed] | |"
    lappend lines "| Smallest ceiling over target, high and low states | [figure %.2f [dict get $summary ceiling_high]] and [figure %.2f [dict get $summary ceiling_low]] | 1.3 |"
    lappend lines "| Smallest sink margin, high and low states, ss_wcs 95 C | [figure %.0f [expr {[dict get $summary margin_high] * 1e3}]] and [figure %.0f [expr {[dict get $summary margin_low] * 1e3}]] mV | 0 mV |"
    lappend lines "| Lowest section pole and largest roll-off, ss_wcs 95 C | [figure %.0f [expr {[dict get $summary pole] / 1e6}]] MHz and [figure %.3f [dict get $summary rolloff]] dB | [figure %.3f [expr {[dict get $inputs droop_allocation_db] / [dict get $summary governed]}]] dB a section |"
    lappend lines "| Current of the sections, worst point | [figure %.2f [expr {[dict get $chosen current] * 1e3}]] mA | [dict get $inputs section_current_ma] mA |"
    lappend lines "| Area of the sections, estimate from leaf cells | [figure %.3f [expr {[dict get $chosen area] / 1e6}]] mm2 | |"
    set compression [dict get $chosen compression]
    set noise [dict get $chosen noise]
    lappend lines "| Output at 1 dB compression, codes 0 and 15, tt 27 C (stretch) | [figure %.2f [lindex $compression 0]] and [figure %.2f [lindex $compression 1]] Vpp | [dict get $inputs compression_vpp] Vpp |"
    lappend lines "| Noise figure at code 15, tt 27 C (stretch) | [expr {$noise eq {} ? {n/a} : [figure %.1f [dict get $noise figure_db]]}] dB | [dict get $inputs noise_figure_db] dB |"
    lappend lines ""
    if {[llength [dict get $chosen stretch]] > 0} {
        lappend lines "The stretch rows that the chosen structure misses are printed here with the best it reaches." ""
        foreach reason [dict get $chosen stretch] {
            lappend lines "- $reason"
        }
        lappend lines ""
    }
    lappend lines {*}[best_stretch $chains $inputs]

    # Sections
    lappend lines "## Sections of the chosen structure" ""
    lappend lines "Each state is shown at ss_wcs 95 C with the reference that the gain loop sets there, loaded by the next section in its high state or by the block's load. The predicted columns are the MOS form for the bench's own circuit, which has no wiring, and the simulated columns are the AC bench benches/section/ac.sp run on the section netlist with its real mirrored sinks. W is the width a side of the state's sub-pair." ""
    lappend lines "| Section | State | W (um) | L (um) | Current a side (uA) | Rc (ohm) | Re (ohm) | alpha | k | Ceiling over target | Gain at $inputs_frequency MHz, predicted / simulated (dB) | Roll-off, predicted / simulated (dB) | Sink VDS margin, predicted / simulated (mV) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines [section_row $row]
    }
    lappend lines ""

    # Offsets of the chosen sections
    lappend lines "## Offsets of the chosen sections" ""
    lappend lines "Each section's own input offset sigma comes from its pair, Re, Rc and bleed. Its DC run adds the offsets of the sections before it, each multiplied by the gains between, and three times that sum must stay inside the section's linear range for a 0.1 dB loss (D25). The table gives each section at the point where that ratio is worst." ""
    lappend lines "| Section | Point | Own sigma (mV) | Three-sigma at its input (mV) | Linear range (mV) |" "|---|---|---|---|---|"
    set index 0
    foreach design [dict get $chosen sections] {
        set worst ""
        dict for {label result} [dict get $chosen results] {
            set offsets [dict get $result offsets]
            set ratio [expr {3.0 * [lindex [dict get $offsets accumulated] $index] / [lindex [dict get $offsets ranges] $index]}]
            if {$worst eq "" || $ratio > [lindex $worst 0]} {
                set worst [list $ratio $label [lindex [dict get $offsets own] $index] \
                    [lindex [dict get $offsets accumulated] $index] [lindex [dict get $offsets ranges] $index]]
            }
        }
        lassign $worst ratio label own accumulated range
        incr index
        lappend lines [format "| %d, %s | %s | %.2f | %.1f | %.1f |" $index [dict get $design name] $label \
            [expr {$own * 1e3}] [expr {3e3 * $accumulated}] [expr {$range * 1e3}]]
    }
    lappend lines ""
    return [report_candidates $path $lines $data]
}

# Row of one section state in the study report
# The row holds the state's design, operating point and ceiling with the
# predicted and simulated figures of its AC bench.
proc emit::section_row {row} {
    dict with row {}
    set units [expr {$state eq "high" ? [dict get $design units] : [dict get $design low_units]}]
    return [format "| %s | %s | %d | %.2f | %.1f | %.0f | %.0f | %.2f | %.2f | %.2f | %.2f / %.2f | %.3f / %.3f | %.0f / %.0f |" \
        $name $state [expr {$units * 10}] [expr {[dict get $design length] * 1e6}] \
        [expr {$units * [dict get $operating unit] * 1e6}] [dict get $operating load] \
        [dict get $operating degeneration] [expr {double([dict get $design low_units]) / [dict get $design units]}] \
        [dict get $design k] $ceiling [dict get $predicted gain_70mhz_db] [dict get $simulated gain_70mhz_db] \
        [dict get $predicted rolloff_db] [dict get $simulated rolloff_db] \
        [expr {[dict get $predicted sink_margin] * 1e3}] [expr {[dict get $simulated sink_margin] * 1e3}]]
}

# Best stretch figures of the chains that meet every binding check
proc emit::best_stretch {chains inputs} {
    set best [dict create]
    foreach chain $chains {
        if {[llength [dict get $chain sections]] == 0 || [llength [dict get $chain binding]] > 0} {
            continue
        }
        set compression [dict get $chain compression]
        set noise [dict get $chain noise]
        foreach {key value better} [list code0 [lindex $compression 0] max code15 [lindex $compression 1] max \
                noise [expr {$noise eq {} ? {} : [dict get $noise figure_db]}] min] {
            if {$value eq ""} {
                continue
            }
            if {![dict exists $best $key] || ($better eq "max" ? $value > [lindex [dict get $best $key] 0]
                    : $value < [lindex [dict get $best $key] 0])} {
                dict set best $key [list $value [structure::describe $chain]]
            }
        }
    }
    if {[dict size $best] == 0} {
        return {}
    }
    set lines [list "Among all chains that meet every binding check, the best stretch figures are these, each with the chain that reaches it." "" \
        "| Stretch row | Best reached | Limit | Chain |" "|---|---|---|---|"]
    foreach {key label format limit} [list code0 "Compression at code 0" "%.2f Vpp" "[dict get $inputs compression_vpp] Vpp" \
            code15 "Compression at code 15" "%.2f Vpp" "[dict get $inputs compression_vpp] Vpp" \
            noise "Noise figure at code 15" "%.1f dB" "[dict get $inputs noise_figure_db] dB"] {
        if {[dict exists $best $key]} {
            lassign [dict get $best $key] value chain
            lappend lines [format "| %s | $format | %s | %s |" $label $value $limit $chain]
        }
    }
    lappend lines ""
    return $lines
}

# Section types at the design point
# Each gain, pair length and gm/ID label shows how many of its swept types
# pass their screen and, for the rest, the reason that stops the most, with
# its figures written as n.
proc emit::section_types {screens} {
    set groups [dict create]
    dict for {key entry} $screens {
        lassign $key length gm_id gain
        lassign $entry design reasons
        set group [list $gain $length $gm_id]
        dict lappend groups $group $reasons
    }
    set lines [list "## Section types at the design point" "" \
        "The study sizes every swept type of each gain at ss_wcs 95 C and screens it alone, in a chain of its equal. A type passes when it reaches its gain, holds the ceiling rule and every margin in both states and keeps its roll-off within the equal share of the droop for the stage form it serves. The share here is that of the form with the most sections, so a type that passes for a shorter form may show as held back. The commonest reason names what stops the types that do not pass, with its figures written as n." "" \
        "| Gain (dB) | L (um) | gm/ID | Types | Passing | Commonest reason |" "|---|---|---|---|---|---|"]
    foreach group [lsort -index 0 -real [lsort -index 1 -real [lsort -index 2 -real [dict keys $groups]]]] {
        lassign $group gain length gm_id
        set counts [dict create]
        set passing 0
        foreach reasons [dict get $groups $group] {
            if {[llength $reasons] == 0} {
                incr passing
                continue
            }
            set first [regsub -all {(^|[^a-z])-?[0-9]+(\.[0-9]+)?} [lindex $reasons 0] {\1n}]
            dict incr counts $first
        }
        set commonest ""
        dict for {reason count} $counts {
            if {$commonest eq "" || $count > [lindex $commonest 1]} {
                set commonest [list $reason $count]
            }
        }
        lappend lines [format "| %s | %.2f | %s | %d | %d | %s |" $gain [expr {$length * 1e6}] $gm_id \
            [llength [dict get $groups $group]] $passing [string map {| /} [lindex $commonest 0]]]
    }
    lappend lines ""
    return $lines
}

# Finish the report with the candidates and the shared points
proc emit::report_candidates {path lines data} {
    dict with data {}
    set frequency [format %g [expr {[dict get $inputs frequency] / 1e6}]]

    lappend lines {*}[section_types $screens]

    # Candidate table
    lappend lines "## Candidates" ""
    lappend lines "Every chain that the study weighed is below, best first, by the order that picks the chosen one. Current is the sections' current at the worst point. The gain, its loss against DC (D24), the droop, the poles, the roll-offs, the ceilings and the sink margins are at ss_wcs 95 C, and the pole takes the next input as its capacitance at $frequency MHz. Spread is that of the code 15 gain at $frequency MHz over the points, offset is the output sigma of the DC-coupled part at its worst point, and the offset ratio is the worst section's three-sigma input offset over its 0.1 dB linear range (D25) at any point. Every section in the path is governed by the gain loop at code 15. Compression and noise are read only for chains that meet every binding budget. The first miss of each chain that misses is named, with the count of its misses." ""
    lappend lines "| | Structure | Current (mA) | Gain at $frequency MHz, code 15, ss_wcs 95 C (dB) | Gain at $frequency MHz less DC (dB) | Droop (dB) | Spread (dB) | Lowest pole (MHz) | Largest roll-off (dB) | Ceilings, high and low | Sink margins, high and low (mV) | Offset (mV) | Worst three-sigma offset over linear range | Governed sections | Compression, codes 0 and 15 (Vpp) | Noise figure (dB) | Area (mm2) | Misses | First miss |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set rank 0
    set skipped [dict create]
    foreach chain $chains {
        if {[llength [dict get $chain sections]] == 0} {
            dict incr skipped [lindex [dict get $chain binding] 0]
            continue
        }
        incr rank
        set mark [expr {$rank == 1 ? "chosen" : $rank}]
        set compression [dict get $chain compression]
        set noise [dict get $chain noise]
        if {[dict exists $chain results hot] && [dict exists $chain results cold] && [dict exists $chain results typical]} {
            set figures [structure::summary $chain $inputs]
            set hot [dict get $chain results hot high]
            set columns [list [figure %.2f [dict get $hot gain_signal_db]] [figure %.2f [dict get $figures signal_against_dc]] \
                [figure %.2f [dict get $figures droop]] [figure %.2f [dict get $chain spread]] \
                [figure %.0f [expr {[dict get $figures pole] / 1e6}]] [figure %.3f [dict get $figures rolloff]] \
                "[figure %.2f [dict get $figures ceiling_high]] and [figure %.2f [dict get $figures ceiling_low]]" \
                "[figure %.0f [expr {[dict get $figures margin_high] * 1e3}]] and [figure %.0f [expr {[dict get $figures margin_low] * 1e3}]]" \
                [figure %.1f [expr {[dict get $chain offset] * 1e3}]] [figure %.2f [dict get $figures linear]] \
                [dict get $figures governed]]
        } else {
            set columns [lrepeat 11 n/a]
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %d | %s |" $mark [structure::describe $chain] \
            [figure %.2f [expr {[dict get $chain current] * 1e3}]] [join $columns " | "] \
            [expr {[llength $compression] == 2 ? "[figure %.2f [lindex $compression 0]] and [figure %.2f [lindex $compression 1]]" : "n/a"}] \
            [expr {$noise eq {} ? "n/a" : [figure %.1f [dict get $noise figure_db]]}] \
            [figure %.3f [expr {[dict get $chain area] / 1e6}]] [llength [dict get $chain binding]] \
            [expr {[llength [dict get $chain binding]] ? [string map {| /} [lindex [dict get $chain binding] 0]] : ""}]]
    }
    lappend lines ""
    if {[dict size $skipped] > 0} {
        lappend lines "These stage forms had a section gain with no design that passes its screen at the design point, so no chain of them was weighed. The count is of pair lengths, gm/ID labels and stage forms." ""
        lappend lines "| Reason | Count |" "|---|---|"
        dict for {reason count} $skipped {
            lappend lines "| $reason | $count |"
        }
        lappend lines ""
    }

    # Shared points
    lappend lines "## Points shared with the kit studies" ""
    lappend lines "The kit studies beside the plan sized these sections too. Their figures are a check on the tool, not its input. The tool's figures are its screen at ss_wcs 95 C, with 10 fF of wiring and the next equal section in its worse state as load, or the block's load. The AC run is benches/section/ac.sp on the tool's own design with its real mirrored sinks and no wiring, and the prediction beside it is the MOS form for that same circuit. Where the tool and a study differ by more than 10 %, or 0.3 dB, the verdict says which is right and why." ""
    lappend lines "| Section | Figure | Study | Tool | Prediction for the AC run | AC run | Verdict |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach point $shared {
        set name [dict get $point name]
        if {[dict exists $point failed]} {
            lappend lines "| $name | all | | [dict get $point failed] | | | The tool could not size it |"
            continue
        }
        dict with point {}
        foreach {key label unit} {pole "Pole" MHz rolloff "Roll-off at 70 MHz" dB ceiling_high "High-state ceiling" "" \
                margin_high "High-state sink margin" mV ceiling_low "Low-state ceiling" "" margin_low "Low-state sink margin" mV \
                current "Current of the section" uA rc "Rc" ohm re "Re" ohm} {
            if {![dict exists $study $key]} {
                continue
            }
            set tool_value [expr {[dict exists $tool $key] ? [dict get $tool $key] : "n/a"}]
            set study_value [dict get $study $key]
            set predicted_value ""
            set simulated_value ""
            if {$key eq "pole"} {
                set predicted_value [figure %.0f [expr {[dict get $predicted f3db_hz] / 1e6}]]
                set simulated_value [figure %.0f [expr {[dict get $simulated f3db_hz] / 1e6}]]
            } elseif {$key eq "rolloff"} {
                set predicted_value [figure %.3f [dict get $predicted rolloff_db]]
                set simulated_value [figure %.3f [dict get $simulated rolloff_db]]
            } elseif {$key eq "margin_high"} {
                set predicted_value [figure %.0f [expr {[dict get $predicted sink_margin] * 1e3}]]
                set simulated_value [figure %.0f [expr {[dict get $simulated sink_margin] * 1e3}]]
            } elseif {$key eq "margin_low" && [dict exists $point low_predicted]} {
                set predicted_value [figure %.0f [expr {[dict get $point low_predicted sink_margin] * 1e3}]]
                set simulated_value [figure %.0f [expr {[dict get $point low_simulated sink_margin] * 1e3}]]
            }
            set verdict [verdict $name $key $tool_value $study_value $predicted_value $simulated_value]
            set format [dict get {MHz %.0f dB %.2f "" %.2f mV %.0f uA %.0f ohm %.0f} $unit]
            lappend lines [format "| %s | %s%s | %s | %s | %s | %s | %s |" $name $label \
                [expr {$unit eq "" ? "" : " ($unit)"}] [figure $format $study_value] [figure $format $tool_value] \
                $predicted_value $simulated_value $verdict]
        }
    }
    lappend lines ""
    lappend lines {*}[notes]

    return [write_lines $path $lines]
}

# Verdict on one shared figure
# Within 10 % (0.03 dB on a roll-off under 0.3 dB) the two agree. Otherwise
# the AC run decides where it measured the figure. No run here repeats the
# studies' own benches, so the report never says what moved a study's
# figure.
proc emit::verdict {name key tool study predicted simulated} {
    if {![string is double -strict $tool] || $tool != $tool} {
        return "The tool has no figure"
    }
    if {$key eq "rolloff"} {
        set agree [expr {abs($tool - $study) <= 0.3 && abs($tool - $study) <= max(0.1 * abs($study), 0.03)}]
    } else {
        set agree [expr {abs($tool - $study) <= 0.1 * abs($study)}]
    }
    if {$agree} {
        return "Agree"
    }
    if {$simulated ne "" && $predicted ne ""} {
        if {abs($predicted - $simulated) <= max(0.1 * abs($simulated), 0.03)} {
            return [format "The tool is right: for the AC run's own circuit it predicts %s against %s. The study's bench was not run here, so what moved its figure is not shown" $predicted $simulated]
        }
        return [format "Open: the tool predicts %s for the AC run's own circuit, which gives %s" $predicted $simulated]
    }
    return "Open: no run here measures this figure"
}

# Notes of the report
proc emit::notes {} {
    return [list "## How the study weighs a chain" "" \
        "Each section is sized at ss_wcs 95 C, with the reference that the gain loop sets there from the gm/ID label at tt 27 C. The load rises until the high state reaches its gain or its sink or bleed margin runs out, so the drop limit comes from the tables. The low sub-pair takes the fewest units whose ceiling is 5 % over the 1.3 rule, or all units, and its Re comes from equation 3.13 at 0 dB. A chain is then weighed at each study point of the specification, ss_wcs -25 C, ss_wcs 95 C, tt 27 C and ff_bcs 95 C, each with the reference at which the highest-gain section's replica holds its DC gain. Levels run forward from each bias, which is the section's own level in a chain of equal sections, and loads run backward from the block's load, each the next input's admittance with its own complex gain." "" \
        "The binding checks are the ceiling rule and the sink, cascode and bleed margins of every section in both states, each output level at or above its input level, each section's roll-off within an equal share of the droop allocation, the droop at code 15, the spread of the code 15 gain at 70 MHz, the output offset sigma of the DC-coupled part that ends at the output, each section's three-sigma input offset within its 0.1 dB linear range and the sections' current within their share of the supply current. The compression and noise figures are stretch rows. They rank only chains that meet every binding check, with the compression read from the sections' static transfers in cascade, so without memory." "" \
        "The area is an estimate from the leaf cells' signoff areas, the resistors' bodies and cmim at 1.5 fF/um2, before any tiling. The supply current counts the sections only, without the bias core, the replica, the header and the input bias." ""]
}

# Write the sizes file of a sized chain
# The file is Tcl that sets one sizes dict, read back by spec::read with the
# name sizes. The chain bench reads each section's name, stage and coupling
# and the replica's name and target from it.
proc emit::chain_sizes_file {path result command} {
    set chain [dict get $result chain]
    set centre [dict get $result centre]
    set lines [list "# Chain sizes" "" \
        "# Generated by sizer/emit.tcl. Do not edit it by hand; \`$command\` writes it" \
        "# again. Resistances are in ohm at res_typ and 27 C, each with its unit_res" \
        "# network." \
        "dict set sizes form [list [dict get $chain form]]" \
        "dict set sizes length [dict get $chain length]" \
        "dict set sizes gm_id [dict get $chain gm_id]" \
        "dict set sizes coupling [dict get $chain coupling]" \
        "dict set sizes reference [format %.6g [dict get $chain reference]]" \
        "dict set sizes replica [dict get $centre replica]" \
        "dict set sizes target_db [format %.6f [dict get $centre target_db]]" \
        "dict set sizes raise_db [format %.9g [dict get $centre raises high]]" \
        "dict set sizes raise_low_db [format %.9g [dict get $centre raises low]]" \
        "" "# Sections in signal order"]
    set index 0
    foreach design [dict get $chain sections] {
        incr index
        set section [dict create]
        foreach key {name stage coupled gain_db length units low_units rc re re_low bleed cs k x low} {
            set value [dict get $design $key]
            dict set section $key [expr {$key in {rc re re_low} ? [format %.6g $value] : $value}]
        }
        foreach key {rc re re_low} {
            dict set section resistors $key [dict filter [dict get $design resistors $key] key groups segments w l]
        }
        lappend lines "dict set sizes section$index [list $section]"
    }
    return [write_lines $path $lines]
}

# Read a generated record, or nothing where it is missing
proc emit::record {path name} {
    if {![file exists $path]} {
        return {}
    }
    return [spec::read $path $name]
}

# Write the chain's sizing report
proc emit::chain_report {path result data} {
    variable root
    dict with data {}
    set inputs [dict get $result inputs]
    set chain [dict get $result chain]
    set ideal [dict get $result ideal]
    set centre [dict get $result centre]
    set results [dict get $result results]
    set refusals [dict get $result refusals]
    set frequency [format %g [expr {[dict get $inputs frequency] / 1e6}]]
    set lines {}
    lappend lines "# Sizing report of ifvga" ""
    lappend lines "This report is generated by sizer/emit.tcl. Do not edit it by hand; \`$command\` writes it again from $spec, the structure in $sizes and the gm/ID tables in build/gmid. The run took [format %.0f $seconds] s[expr {$sweep > 0 ? [format {, of which the table sweep took %.0f s} $sweep] : {, with the tables already swept}}]." ""

    # Design
    lappend lines "## Design" ""
    lappend lines "The chain is [structure::describe $chain]. Its section types are sized again from the tables at [dict get $inputs design_point], rounded to leaf cells and checked at every locked corner at -25, 27 and 95 C with the reference that the gain loop sets at each. The loop's replica is the [dict get $centre replica] section's high state, held at [format %.3f [dict get $centre target_db]] dB, its gain raised by [format %.3f [dict get $centre raises high]] dB so that the code 15 gain at $frequency MHz averages 45 dB over the points (D24). Each low state is raised by [format %.3f [dict get $centre raises low]] dB so that code 0 averages 0 dB. The raises settled in [dict get $centre passes] passes." ""
    lappend lines [format "Each section output carries %.0f fF of wiring, the specification's wiring_capacitance. It is the largest node of the tiled and extracted cells, a section's own output wiring with the next section's input wiring, where the structure study allowed %.0f fF." \
        [expr {[dict get $inputs wiring_capacitance] * 1e15}] [expr {$mosform::allowance * 1e15}]] ""
    if {[llength $refusals] == 0} {
        lappend lines "The chain meets every check at every point." ""
    } else {
        lappend lines "The chain is refused on [llength $refusals] checks. Each names the point, the code or section and the margin." ""
        foreach refusal $refusals {
            lappend lines "- [string map {| /} $refusal]"
        }
        lappend lines ""
    }

    # Section types
    lappend lines "## Section types" ""
    lappend lines "Each resistor is a chain of unit_res groups in series, each group its segments in parallel, written as the parallel counts of the groups. A 2 um segment is [format %.1f [dict get [units::segment] resistance]] ohm at res_typ and 27 C. The rounding error of a state is its gain after rounding less its gain before, both at [dict get $inputs design_point] with the loop's reference, and each state's share is [format %.3f [dict get $result rounding share]] dB, the rounding share over the sections of a code's path." ""
    lappend lines "| Type | x | Units a side, high and low | Rc (ohm) | Re (ohm) | Re low (ohm) | Rc groups | Re groups | Re low groups | Rounding error, high and low (dB) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    dict for {name design} [chain::types $chain] {
        set errors [dict get $result rounding errors $name]
        lappend lines [format "| %s | %.1f | %d and %d | %.1f | %.1f | %.1f | %s | %s | %s | %+.4f and %+.4f |" $name \
            [dict get $design x] [dict get $design units] [dict get $design low_units] \
            [dict get $design rc] [dict get $design re] [dict get $design re_low] \
            [join [dict get $design resistors rc groups] +] [join [dict get $design resistors re groups] +] \
            [join [dict get $design resistors re_low groups] +] [dict get $errors high] [dict get $errors low]]
    }
    lappend lines ""
    lappend lines "The study chose these types in $sizes. The table gives the study's values beside the ones sized again here, before rounding." ""
    lappend lines "| Type | Study x, Rc, Re, Re low (ohm) | Sized here |" "|---|---|---|"
    dict for {name study} [dict get $ideal study] {
        set design [dict get [chain::types $ideal] $name]
        lappend lines [format "| %s | %.1f, %.1f, %.1f, %.1f | %.1f, %.1f, %.1f, %.1f |" $name \
            [dict get $study x] [dict get $study rc] [dict get $study re] [dict get $study re_low] \
            [dict get $design x] [dict get $design rc] [dict get $design re] [dict get $design re_low]]
    }
    lappend lines ""

    lappend lines {*}[chain_points $inputs $results]
    lappend lines {*}[chain_codes $inputs $results]
    lappend lines {*}[chain_budgets $inputs $chain $results]
    lappend lines {*}[chain_headroom $chain $results]
    lappend lines {*}[chain_bench_lines $inputs $results [record [file join $root sizes chain_bench.tcl] bench]]
    lappend lines {*}[floor_plan_lines [dict get $data plans]]
    if {[dict exists $data bias]} {
        lappend lines {*}[dict get $data bias]
    }
    lappend lines {*}[speed_lines [record [file join $root sizes speed.tcl] speed]]

    return [write_lines $path $lines]
}

# Floor plan of each section type
# plans holds each type's drawing from layout/plan.tcl, or the reason the
# floor plan refused it.
proc emit::floor_plan_lines {plans} {
    set lines [list "## Floor plans" "" \
        "`make sections` tiles each section type with layout/section.tcl from the unit counts of the sizes file, and `make pictures` renders it to build/section_<type>.png. The tables come from the floor plan of layout/plan.tcl, which the tiler draws. Each cell is symmetric about x = 0 with the inp side on the left, and y starts at the bottom of the tail rows. Each area is that of the element's box." ""]
    dict for {type drawing} $plans {
        lappend lines "### Section $type" ""
        if {[dict exists $drawing refused]} {
            lappend lines "The floor plan refuses this type: [dict get $drawing refused]" ""
            continue
        }
        lassign [dict get $drawing bounds] x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        set covered 0.0
        set rows {}
        foreach element [dict get $drawing elements] {
            lassign $element name holds ex0 ey0 ex1 ey1
            set element_area [expr {($ex1 - $ex0) * ($ey1 - $ey0)}]
            set covered [expr {$covered + $element_area}]
            lappend rows [format "| %s | %s | %.2f to %.2f | %.2f to %.2f | %.1f |" $name $holds \
                $ex0 $ex1 $ey0 $ey1 $element_area]
        }
        lappend lines [format "The cell is %.1f um wide and %.1f um high, %.0f um2, and its elements cover %.0f um2 of it." \
            [expr {$x1 - $x0}] [expr {$y1 - $y0}] $area $covered] ""
        lappend lines "| Element | Holds | x (um) | y (um) | Area (um2) |" "|---|---|---|---|---|"
        lappend lines {*}$rows ""
    }
    return $lines
}

# Reason a point has no full figures, or nothing
proc emit::point_failure {result} {
    if {[dict exists $result failed]} {
        return [dict get $result failed]
    }
    dict for {code figures} [dict get $result codes] {
        if {[dict exists $figures failed]} {
            return "code $code: [dict get $figures failed]"
        }
    }
    return ""
}

# Name of a point for the report
# A locked point is its corner and temperature, a crossing its own name.
proc emit::place {label result} {
    if {[dict exists $result crossing]} {
        return "crossing $label"
    }
    return "$label C"
}

# Figures of each point
proc emit::chain_points {inputs results} {
    set frequency [format %g [expr {[dict get $inputs frequency] / 1e6}]]
    set lines [list "## Points" "" \
        "Each point is a locked corner at one temperature, or a crossing of the specification, which answers to the headroom and section checks only, with the section supply [format %.0f [expr {[dict get $inputs header_drop] * 1e3}]] mV under the corner's supply for the header. The gain error adds the worst code's error at $frequency MHz, its three-sigma mismatch from equation 3.15 over the sections of its path and the calibration share of [dict get $inputs calibration_share_db] dB, against [dict get $inputs gain_error_db] dB. The droop is at code 15, 1 MHz against $frequency MHz, from the driver's source, with the input coupling of [format %.1f [expr {[dict get $inputs input_capacitance] * 1e12}]] pF. The offset is the output sigma of the DC-coupled part behind the last coupling pair. The headroom is the least margin of any active sink over Vdsat and [format %.0f [expr {$mosform::margin * 1e3}]] mV." "" \
        "| Point | Reference (uA) | Worst gain error and its code (dB) | With mismatch and calibration (dB) | Steps, least and greatest (dB) | Droop (dB) | Sections' current, greatest (mA) | Output offset sigma (mV) | Least sink margin (mV) | Largest level step between states (mV) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    dict for {label result} $results {
        set failure [point_failure $result]
        if {$failure ne ""} {
            lappend lines "| [place $label $result] | [string map {| /} $failure] | | | | | | | | |"
            continue
        }
        set errors {}
        set totals {}
        set steps {}
        set currents {}
        set margins {}
        dict for {code figures} [dict get $result codes] {
            set error [expr {[dict get $figures gain_70_db] - $code * [dict get $inputs step_db]}]
            lappend errors [list [expr {-abs($error)}] $error $code]
            lappend totals [expr {abs($error) + [dict get $figures mismatch_db] + [dict get $inputs calibration_share_db]}]
            if {$code > 0} {
                lappend steps [expr {[dict get $figures gain_70_db] - [dict get $result codes [expr {$code - 1}] gain_70_db]}]
            }
            lappend currents [dict get $figures current]
            foreach section [dict get $figures sections] {
                lappend margins [dict get $section margin]
            }
        }
        lassign [chain::worst $errors] - error code
        set figures [dict get $result codes 15]
        set steps_mv [lmap step [dict get $result level_steps] {expr {abs($step) * 1e3}}]
        lappend lines [format "| %s | %.1f | %+.2f at code %d | %.2f | %.2f and %.2f | %.2f | %.2f | %.1f | %.0f | %.1f |" [place $label $result] \
            [expr {[dict get $result reference] * 1e6}] $error $code [tcl::mathfunc::max {*}$totals] \
            [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps] \
            [expr {[dict get $figures gain_1_db] - [dict get $figures gain_70_db]}] \
            [expr {[tcl::mathfunc::max {*}$currents] * 1e3}] [expr {[dict get $result offsets output] * 1e3}] \
            [expr {[tcl::mathfunc::min {*}$margins] * 1e3}] [tcl::mathfunc::max {*}$steps_mv]]
    }
    lappend lines ""
    return $lines
}

# Gain of every code at every point
proc emit::chain_codes {inputs results} {
    set frequency [format %g [expr {[dict get $inputs frequency] / 1e6}]]
    set labels [dict keys $results]
    set lines [list "## Gain of every code" "" \
        "The tool's gain at $frequency MHz in dB from the driver's source, at every code and point." "" \
        "| Code | [join [lmap label $labels {place $label [dict get $results $label]}] { | }] |" \
        "|---|[string repeat ---| [llength $labels]]"]
    for {set code 0} {$code < $chain::codes} {incr code} {
        set cells {}
        foreach label $labels {
            if {[point_failure [dict get $results $label]] ne ""} {
                lappend cells n/a
            } else {
                lappend cells [format %.2f [dict get $results $label codes $code gain_70_db]]
            }
        }
        lappend lines "| $code | [join $cells { | }] |"
    }
    lappend lines ""
    return $lines
}

# How the budgets split over the sections
proc emit::chain_budgets {inputs chain results} {
    set frequency [format %g [expr {[dict get $inputs frequency] / 1e6}]]
    set point [join [dict get $inputs design_point]]
    set lines [list "## Budgets over the sections" "" \
        "The table splits the code 15 figures at $point C over the sections. The gain is each section's at $frequency MHz with the coupling pair ahead of it, against its nominal gain, so the column sums to the code's gain error less the input coupling's loss. The roll-off is each section's loss from 1 MHz to $frequency MHz and its coupling loss, which together make the droop. The offset columns give each section's own input offset sigma and the sigma at its input from its DC-coupled run against its linear range (D25). The sections sit behind the header, so in sleep they draw only what the header leaks, which the bias's sleep budget carries." "" \
        "| Section | Stage | Gain less nominal (dB) | Roll-off and coupling loss (dB) | Current (uA) | Own offset sigma (mV) | Three-sigma at its input (mV) | Linear range (mV) |" \
        "|---|---|---|---|---|---|---|---|"]
    if {![dict exists $results $point] || [point_failure [dict get $results $point]] ne ""} {
        return [concat $lines [list "" "The design point has no figures." ""]]
    }
    set result [dict get $results $point]
    set figures [dict get $result codes 15]
    set offsets [dict get $result offsets]
    set index 0
    foreach design [dict get $chain sections] section [dict get $figures sections] \
            own [dict get $offsets own] accumulated [dict get $offsets accumulated] range [dict get $offsets ranges] {
        incr index
        set nominal [dict get $design gain_db]
        set signal [expr {[dict get $section gain_signal_db] - [dict get $section coupling_loss_db]}]
        lappend lines [format "| %d, %s | %d | %+.3f | %.3f | %.1f | %.2f | %.1f | %.1f |" $index [dict get $design name] \
            [dict get $design stage] [expr {$signal - $nominal}] \
            [expr {[dict get $section gain_db] - $signal}] [expr {[dict get $section current] * 1e6}] \
            [expr {$own * 1e3}] [expr {3e3 * $accumulated}] [expr {$range * 1e3}]]
    }
    lappend lines "| input coupling | | [format %+.3f [expr {-[dict get $figures input_loss_db]}]] | | | | | |"
    lappend lines ""
    return $lines
}

# Headroom of every DC-coupled boundary
proc emit::chain_headroom {chain results} {
    set lines [list "## Headroom" "" \
        "The drop that a section may take across its load is the section supply less what the next section needs under its input: its VGS at its VSB, its centre-tap drop and its sink's Vdsat with 50 mV. The table gives each DC-coupled boundary at the code and point where its margin is least." "" \
        "| Driving section | Point | Code | Drop (mV) | Allowed (mV) | Margin (mV) |" "|---|---|---|---|---|---|"]
    set boundaries [dict create]
    dict for {label result} $results {
        if {[dict exists $result failed]} {
            continue
        }
        dict for {code figures} [dict get $result codes] {
            foreach boundary [dict get $figures headroom] {
                dict lappend boundaries [dict get $boundary index] [list [dict get $boundary margin] $label $code $boundary]
            }
        }
    }
    dict for {index items} $boundaries {
        lassign [chain::worst $items] margin label code boundary
        lappend lines [format "| %s | %s | %d | %.0f | %.0f | %+.0f |" [chain::where $chain $index] [place $label [dict get $results $label]] $code \
            [expr {[dict get $boundary drop] * 1e3}] [expr {[dict get $boundary allowed] * 1e3}] [expr {$margin * 1e3}]]
    }
    lappend lines ""
    return $lines
}

# Chain bench figures against the tool's
# The record is what `bin/veestepsizer chain-bench` wrote into
# sizes/chain_bench.tcl. Each of its points is held against the locked
# limits, and against the tool where the tool has the same point.
proc emit::chain_bench_lines {inputs results bench} {
    set frequency [format %g [expr {[dict get $inputs frequency] / 1e6}]]
    set lines [list "## Chain bench" ""]
    if {[dict size $bench] == 0} {
        return [concat $lines [list "No chain bench record is in sizes/chain_bench.tcl, so the schematic chain is not shown here." ""]]
    }
    lappend lines "The chain bench benches/chain/ runs the four stages from the written section netlists with the real cmim and rhigh coupling, the specification's wiring to ground on each section output, the locked load and the sinks' reference set by an ideal error amplifier around the replica, at the target above. Its figures are recorded in sizes/chain_bench.tcl with the command that ran each point. The gain error is the bench's gain at $frequency MHz less 3 dB times the code, the sink margin is VDS less Vdsat of the worst active sink, which must be at least [format %.0f [expr {$mosform::margin * 1e3}]] mV, and the last column is the largest gap between the bench's gain and the tool's at the same point, where the tool has one. Both carry [format %.0f [expr {[dict get $inputs wiring_capacitance] * 1e15}]] fF of wiring on each section output, and the tool's droop carries the cmim's bottom plate too, which the schematic lacks." ""
    lappend lines "| Point | Command | Worst gain error and its code (dB) | Steps, least and greatest (dB) | Droop (dB) | Current, greatest code (mA) | Worst sink VDS less Vdsat (mV) | Largest gap to the tool (dB) |" \
        "|---|---|---|---|---|---|---|---|"
    set misses {}
    dict for {label figures} $bench {
        set errors {}
        set currents {}
        set gaps {}
        set key $label
        if {![dict exists $results $label] && [regexp {^(.*)_(m?[0-9]+)$} $label -> corner temperature]} {
            set key "$corner [string map {m -} $temperature]"
        }
        dict for {code values} [dict get $figures codes] {
            set error [expr {[dict get $values gain_70mhz_db] - $code * [dict get $inputs step_db]}]
            lappend errors [list [expr {-abs($error)}] $error $code]
            lappend currents [dict get $values idd_ma]
            if {[dict exists $results $key codes $code]} {
                lappend gaps [expr {abs([dict get $values gain_70mhz_db] - [dict get $results $key codes $code gain_70_db])}]
            }
        }
        lassign [chain::worst $errors] - error code
        set steps [dict get $figures steps]
        set least [tcl::mathfunc::min {*}$steps]
        set greatest [tcl::mathfunc::max {*}$steps]
        set current [tcl::mathfunc::max {*}$currents]
        set margin [dict get $figures worst_margin]
        lappend lines [format "| %s | `%s` | %+.2f at code %d | %.2f and %.2f | %.2f | %.2f | %.0f (%s) | %s |" $label \
            [dict get $figures command] $error $code \
            $least $greatest [dict get $figures droop_db] $current [expr {$margin * 1e3}] [dict get $figures worst_sink] \
            [expr {[llength $gaps] ? [format %.2f [tcl::mathfunc::max {*}$gaps]] : "no tool point"}]]
        if {abs($error) > [dict get $inputs gain_error_db]} {
            lappend misses [format "gain_error at %s, code %d: %+.2f dB, %.2f dB past %.1f dB" $label $code $error \
                [expr {abs($error) - [dict get $inputs gain_error_db]}] [dict get $inputs gain_error_db]]
        }
        if {$least < [dict get $inputs step_min_db] || $greatest > [dict get $inputs step_max_db]} {
            lappend misses [format "gain_step at %s: %.2f to %.2f dB against %.1f to %.1f dB" $label $least $greatest \
                [dict get $inputs step_min_db] [dict get $inputs step_max_db]]
        }
        if {[dict get $figures droop_db] > [dict get $inputs droop_db]} {
            lappend misses [format "droop at %s: %.2f dB, %.2f dB past %.1f dB" $label [dict get $figures droop_db] \
                [expr {[dict get $figures droop_db] - [dict get $inputs droop_db]}] [dict get $inputs droop_db]]
        }
        if {$current > [dict get $inputs supply_current_ma]} {
            lappend misses [format "supply_current at %s: %.2f mA past %.1f mA" $label $current [dict get $inputs supply_current_ma]]
        }
        if {$margin < $mosform::margin} {
            lappend misses [format "headroom at %s: %s has %.0f mV of VDS over Vdsat, %.0f mV short of %.0f mV" $label \
                [dict get $figures worst_sink] [expr {$margin * 1e3}] [expr {($mosform::margin - $margin) * 1e3}] \
                [expr {$mosform::margin * 1e3}]]
        }
    }
    lappend lines ""

    # Gain of every code in the bench
    set labels [dict keys $bench]
    lappend lines "The bench's gain at $frequency MHz in dB, at every code and recorded point, from the commands in the table above." "" \
        "| Code | [join $labels { | }] |" "|---|[string repeat ---| [llength $labels]]"
    for {set code 0} {$code < $chain::codes} {incr code} {
        set cells [lmap label $labels {format %.2f [dict get $bench $label codes $code gain_70mhz_db]}]
        lappend lines "| $code | [join $cells { | }] |"
    }
    lappend lines ""
    if {[llength $misses] == 0} {
        lappend lines "The schematic chain meets the gain_error, gain_step, droop and supply_current limits and every sink's headroom at every recorded point. The current counts the sections only, without the bias, the replica and the header." ""
    } else {
        lappend lines "The schematic chain misses these limits at the recorded points. The current counts the sections only." ""
        foreach miss $misses {
            lappend lines "- $miss"
        }
        lappend lines ""
    }
    return $lines
}

# Speed figures of `make bench`
proc emit::speed_lines {speed} {
    set lines [list "## Speed" ""]
    if {[dict size $speed] == 0} {
        return [concat $lines [list "No speed record is in sizes/speed.tcl, so the tool's speed is not shown here." ""]]
    }
    lappend lines "These benchmarks come from `[dict get $speed command]`, recorded in sizes/speed.tcl[expr {[dict exists $speed machine] ? " on [dict get $speed machine]" : ""}]. They are figures to watch, not timed tests." ""
    lappend lines "| Figure | Value |" "|---|---|"
    dict for {key value} $speed {
        if {$key in {command machine}} {
            continue
        }
        lappend lines "| [string map {_ { }} $key] | [string map {| /} $value] |"
    }
    lappend lines ""
    return $lines
}

# Write the chain's predictions at every point
# The tests hold them against the chain bench. Each point gives the gain
# of every code at the signal frequency and at 1 MHz in dB, the droop in
# dB, the current of every code in A, the output offset sigma in V and the
# loop's reference in A.
proc emit::chain_predictions {path result command} {
    set lines [list "# Chain predictions" "" \
        "# Generated by sizer/emit.tcl. Do not edit it by hand; \`$command\` writes it" \
        "# again."]
    dict for {label point} [dict get $result results] {
        set failure [point_failure $point]
        if {$failure ne ""} {
            lappend lines "dict set predicted [list $label] [list [dict create failed $failure]]"
            continue
        }
        set codes [dict get $point codes]
        set figures [dict create \
            gain_70 [lmap code [dict keys $codes] {format %.4f [dict get $codes $code gain_70_db]}] \
            gain_1 [lmap code [dict keys $codes] {format %.4f [dict get $codes $code gain_1_db]}] \
            droop_db [format %.4f [expr {[dict get $codes 15 gain_1_db] - [dict get $codes 15 gain_70_db]}]] \
            current [lmap code [dict keys $codes] {format %.6g [dict get $codes $code current]}] \
            offset [format %.6g [dict get $point offsets output]] \
            reference [format %.6g [dict get $point reference]]]
        lappend lines "dict set predicted [list $label] [list $figures]"
    }
    return [write_lines $path $lines]
}
