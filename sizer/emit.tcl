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
source [file join [file dirname [info script]] spec.tcl]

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
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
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
    lappend lines "# Sizing report of ifvga" ""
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
        dict with row {}
        set units [expr {$state eq "high" ? [dict get $design units] : [dict get $design low_units]}]
        lappend lines [format "| %s | %s | %d | %.2f | %.1f | %.0f | %.0f | %.2f | %.2f | %.2f | %.2f / %.2f | %.3f / %.3f | %.0f / %.0f |" \
            $name $state [expr {$units * 10}] [expr {[dict get $design length] * 1e6}] \
            [expr {$units * [dict get $operating unit] * 1e6}] [dict get $operating load] \
            [dict get $operating degeneration] [expr {double([dict get $design low_units]) / [dict get $design units]}] \
            [dict get $design k] $ceiling [dict get $predicted gain_70mhz_db] [dict get $simulated gain_70mhz_db] \
            [dict get $predicted rolloff_db] [dict get $simulated rolloff_db] \
            [expr {[dict get $predicted sink_margin] * 1e3}] [expr {[dict get $simulated sink_margin] * 1e3}]]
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

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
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
