# Schematic writer

source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] emit.tcl]

namespace eval schematic {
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
proc schematic::microns {metres} {
    set text [format %.4f [expr {$metres * 1e6}]]
    set text [string trimright [string trimright $text 0] .]
    return ${text}u
}

# Geometry of one rppd of bar 0
# R = rsh l / (w + 12 nm) + 2 rzspec / w at res_typ, 27 C.
proc schematic::rppd_geometry {resistance {what resistance}} {
    variable rppd_widths
    variable rppd_min_length
    variable rppd_widening
    variable grid
    if {![spec::finite $resistance]} {
        error "schematic: $what is not a number: $resistance"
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
    error [format "schematic: %s of %.6g ohm is too small for rppd, whose least is %.4g ohm at w %s" \
        $what $resistance $least [microns $width]]
}

# Read the rhigh card of the kit
# Returns the sheet resistance at res_typ, the head's rzspec and the
# narrowing of the drawn width, all in SI units.
proc schematic::rhigh_card {} {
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
        error "schematic: $path has no weff offset in its rhigh subcircuit"
    }
    set subckt_offset [expr {$sign eq "-" ? -$size : $size}]
    set rhigh_card [list $sheet $head [expr {$subckt_offset + $card_offset}]]
    return $rhigh_card
}

# Geometry of one rhigh of bar 0
# R = rsh l / (w + widening) + 2 rzspec / w at res_typ, 27 C, where the
# widening is the card's narrowing and so below 0.
proc schematic::rhigh_geometry {resistance {what resistance}} {
    variable rhigh_width
    variable rhigh_min_length
    variable grid
    if {![spec::finite $resistance] || $resistance <= 0} {
        error "schematic: $what is not a resistance above 0: $resistance"
    }
    lassign [rhigh_card] sheet head widening
    set width $rhigh_width
    set length [expr {($resistance - 2.0 * $head / $width) * ($width + $widening) / $sheet}]
    set length [expr {$grid * round($length / $grid)}]
    if {$length < $rhigh_min_length - $grid / 2} {
        set least [expr {$sheet * $rhigh_min_length / ($width + $widening) + 2.0 * $head / $width}]
        error [format "schematic: %s of %.6g ohm is too small for rhigh, whose least is %.4g ohm at w %s" \
            $what $resistance $least [schematic::microns $width]]
    }
    set realised [expr {$sheet * $length / ($width + $widening) + 2.0 * $head / $width}]
    return [dict create w $width l $length resistance $realised]
}

# Value of an rhigh at a resistor corner and temperature
# The body follows the corner's sheet and the card's tc1 and tc2, and the
# heads tc1rc and tc2rc.
proc schematic::rhigh_at {geometry corner temperature} {
    variable rhigh_temperature
    if {![info exists rhigh_temperature]} {
        set path [file join $characterise::models resistors_mod.lib]
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regexp -nocase {\.model\s+rmod_rhigh\s.*?(?=\.model|\.subckt|$)} $text card]} {
            error "schematic: $path has no model rmod_rhigh"
        }
        set rhigh_temperature [dict create]
        foreach name {tc1 tc2 tc1rc tc2rc} {
            if {![regexp -nocase "\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" $card -> value]} {
                error "schematic: model rmod_rhigh in $path has no $name"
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
proc schematic::rhigh_capacitance {geometry} {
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
proc schematic::cmim_side {capacitance} {
    variable cmim_area
    variable cmim_perimeter
    variable cmim_min_side
    variable grid
    set b [expr {4.0 * $cmim_perimeter}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $cmim_area * $capacitance)) / (2.0 * $cmim_area)}]
    set side [expr {$grid * round($side / $grid)}]
    if {$side < $cmim_min_side} {
        error [format "schematic: cs of %.4g F is too small for cap_cmim, whose least side is %s" \
            $capacitance [microns $cmim_min_side]]
    }
    return $side
}

# Check a design
# Returns the design with its numbers as given. Each refusal names the key.
proc schematic::check {design} {
    variable keys
    variable lengths
    if {[catch {dict size $design}]} {
        error "schematic: a design must be a dict, not: $design"
    }
    foreach key $keys {
        if {![dict exists $design $key]} {
            error "schematic: design has no $key"
        }
    }
    set name [dict get $design name]
    if {![regexp {^[a-z0-9][a-z0-9_]*$} $name]} {
        error "schematic: name must be lower-case letters, digits and _, not '$name'"
    }

    # Numbers
    foreach key [lrange $keys 1 end] {
        set value [dict get $design $key]
        if {![spec::finite $value]} {
            error "schematic: design $name has $key that is not a number: $value"
        }
    }

    # Whole counts
    foreach {key least} {units 1 low_units 1 bleed 0} {
        set value [dict get $design $key]
        if {$value != round($value) || $value < $least} {
            error "schematic: design $name has $key of $value, not a whole number of at least $least"
        }
    }
    if {[dict get $design low_units] > [dict get $design units]} {
        error "schematic: design $name has low_units of [dict get $design low_units] over its units of [dict get $design units]"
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
        error "schematic: design $name has length of $length, not one of [join $lengths {, }]"
    }

    # Bleed length
    if {[dict exists $design bleed_l]} {
        variable bleed_min_length
        set value [dict get $design bleed_l]
        if {![string is double -strict $value] || !($value >= $bleed_min_length - 1e-12) || $value > 1e-3} {
            error "schematic: design $name has bleed_l of $value, not a length in m of at least $bleed_min_length"
        }
    }

    # Resistors and the capacitor
    foreach key {rc re re_low} {
        rppd_geometry [dict get $design $key] "design $name $key"
    }
    set cs [dict get $design cs]
    if {$cs < 0} {
        error "schematic: design $name has cs of $cs below 0"
    }
    if {$cs > 0} {
        if {[catch {cmim_side $cs} message]} {
            error "schematic: design $name [string range $message [string length "schematic: "] end]"
        }
    }
    return $design
}

# Length of a design's bleed fingers
proc schematic::bleed_finger_length {design} {
    variable bleed_length
    if {[dict exists $design bleed_l]} {
        return [dict get $design bleed_l]
    }
    return $bleed_length
}

# Write one rppd instance line
proc schematic::rppd_line {instance a b resistance} {
    set geometry [rppd_geometry $resistance]
    return [format "%s %s %s vss rppd w=%s l=%s b=0" $instance $a $b \
        [microns [dict get $geometry w]] [microns [dict get $geometry l]]]
}

# Write one section subcircuit
# A design rounded to leaf cells is written from leaf cells only.
proc schematic::section {design} {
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
    lappend lines ".subckt section_$name [join $schematic::section_ports]"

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

# Ports of a leaf cell, from its schematic
proc schematic::leaf_ports {cell} {
    variable root
    variable ports
    if {![info exists ports] || ![dict exists $ports $cell]} {
        set path [file join $root cells $cell.spice]
        set text [ngspice::netlist $path]
        if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> names]} {
            error "schematic: $path does not define $cell"
        }
        dict set ports $cell [string trim $names]
    }
    return [dict get $ports $cell]
}

# Write one leaf cell instance
# The connections are a dict of port to net, and every port of the cell
# must be given.
proc schematic::leaf_line {instance cell connections} {
    set nets {}
    foreach port [leaf_ports $cell] {
        if {![dict exists $connections $port]} {
            error "schematic: instance $instance of $cell has no net for port $port"
        }
        lappend nets [dict get $connections $port]
    }
    if {[llength $nets] != [dict size $connections]} {
        error "schematic: instance $instance names a port that $cell lacks"
    }
    return "$instance [join $nets] $cell"
}

# Write one unit_res network
# The groups run in series from a to b, each its segments in parallel.
proc schematic::network_lines {instance a b network} {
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
proc schematic::leaf_cells {design} {
    set cells [list [pair_cell [dict get $design length]] unit_res tail_switch tap_pullup]
    if {[dict get $design units] > [dict get $design low_units]} {
        lappend cells unit_pair
    }
    return [lsort -unique $cells]
}

# Pair cell of a length
# The leaf tables give the cells, unit_pair at its default length and each
# of its variants at the length that the variant sets.
proc schematic::pair_cell {length} {
    variable root
    if {[info commands ::leaf::unit_pair_cell] eq ""} {
        uplevel #0 [list source [file join $root layout leaf unit_pair.tcl]]
    }
    if {[catch {::leaf::unit_pair_cell [expr {$length * 1e6}]} cell]} {
        error [format "schematic: no unit_pair cell is drawn at L %s" [microns $length]]
    }
    return $cell
}

# Write one section from leaf cells only
# Each unit_pair holds one pair unit a side, device a on the inp side. Each
# make-up sink pair shares one unit_pair as its two cascodes. The bleed and
# the degeneration capacitor have no leaf cell, so a design with either is
# refused.
proc schematic::leaf_section {design} {
    foreach key {name length units low_units bleed cs} {
        set $key [dict get $design $key]
    }
    if {$bleed != 0 || $cs != 0} {
        error "schematic: design $name has a bleed or a degeneration capacitor, which no leaf cell holds"
    }
    foreach key {rc re re_low} {
        if {![dict exists $design resistors $key groups]} {
            error "schematic: design $name has no unit_res network for $key"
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
    lappend lines ".subckt section_$name [join $schematic::section_ports]"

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
proc schematic::cell_file {path design source} {
    set text [section $design]
    if {![dict exists $design resistors]} {
        error "schematic: design [dict get $design name] is not rounded to leaf cells"
    }
    set lines [list "* section_[dict get $design name], written by sizer/schematic.tcl from $source; do not edit"]
    foreach cell [leaf_cells $design] {
        lappend lines ".include $cell.spice"
    }
    return [emit::write_lines $path [concat $lines [list "" $text]]]
}

# Schematics of every leaf cell
# Every cells/*.spice but the section and bias cells that the writers put
# there.
proc schematic::leaf_files {} {
    variable root
    set files [lsort [lmap path [glob -directory [file join $root cells] *.spice] {
        set name [file tail $path]
        expr {[string match section_* $name] || $name eq "bias.spice" ? [continue] : $path}
    }]]
    if {[llength $files] == 0} {
        error "schematic: no leaf cell schematics in [file join $root cells]"
    }
    return $files
}

# Write the sections of several designs into one file
proc schematic::section_file {path designs} {
    set written [dict create]
    set texts {}
    foreach design $designs {
        set text [section $design]
        set name [dict get $design name]
        if {[dict exists $written $name]} {
            if {[dict get $written $name] ne $text} {
                error "schematic: two different designs are named $name"
            }
            continue
        }
        dict set written $name $text
        lappend texts $text
    }
    if {[llength $texts] == 0} {
        error "schematic: no designs to write to $path"
    }
    set cells {tail_switch}
    foreach design $designs {
        if {[dict exists $design resistors]} {
            lappend cells {*}[leaf_cells $design]
        }
    }
    set lines [list "* Sections written by sizer/schematic.tcl"]
    foreach cell [lsort -unique $cells] {
        lappend lines ".include $cell.spice"
    }
    return [emit::write_lines $path [concat $lines [list "" [join $texts "\n\n"]]]]
}
