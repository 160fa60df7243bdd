# Bias sizing and schematic

source [file join [file dirname [info script]] mosform.tcl]
source [file join [file dirname [info script]] units.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout bias_plan.tcl]

namespace eval bias {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Core
    # M2 over M1, the core's unit length, and the bias_pmos units of each
    # mirror branch that the sizing may choose between. The core runs on
    # the unit_pair devices at L 0.5 um and a PMOS mirror at L 2 um, since
    # M2's drain follows the supply and the pair unit's L 0.13 um moved gm R
    # with it by 13 % over the supply range in the tool.
    variable core_multiple 3
    variable core_length 5e-7
    variable pmos_width 10e-6
    variable pmos_length 2e-6
    variable feed_width 2e-6
    variable feed_length 0.13e-6
    variable most_passes 4

    # Level replicas
    # Each is one side of the replica section's high sub-pair with its two
    # devices' gates on their drains, over its share of the high tail.
    variable level_sinks 2

    # Input network and start-up, in bias_rhigh units
    # The start-up's sense is one pair of core units, which pulls kick down
    # far harder than the start-up resistor's microampere pulls it up.
    variable input_units 2
    variable startup_units 4

    # Precharge timer
    # A bias_trickle PMOS on pcore charges the bias_capacitor gates, so the
    # timer starts only once the core runs and holds the precharge for some
    # microseconds after it, past the end of a supply ramp.
    variable timer_capacitors 4

    # Header
    # Each bias_header unit holds 20 fingers of 10 um at L 0.4 um. The
    # count is sized at the point where the study found the drop largest.
    variable header_point {ss_wcs 95}
}

# Drain of M2 at a core current
# M2's drain sits under the PMOS diode's drain by the feed switch's drop,
# and at L 0.13 um M2's VGS moves with that level. Where the diode leaves
# the feed little VGS, the feed follows with its own VGS under the pin
# supply instead. Otherwise it runs in triode under the tables' least VDS,
# and its drop is the current times its resistance read at that VDS.
proc bias::core_drain {conditions current units} {
    variable pmos_width
    variable pmos_length
    variable feed_width
    variable feed_length
    set diode [mosform::diode_vgs [mosform::pmos $conditions] $pmos_length [expr {$current / ($units * $pmos_width)}]]
    set level [expr {[dict get $conditions vdd] - $diode}]
    set table [dict get $conditions sg13_lv_nmos]
    set least [lindex [dict get $table axes vds] 0]
    set highest [lindex [dict get $table axes vsb] end]
    set supply [dict get $conditions supply]

    # Read the feed as a follower
    set follower $level
    for {set step 0} {$step < 8} {incr step} {
        set vsb [expr {min(max($follower, 0.0), $highest)}]
        set follower [expr {$supply - [mosform::vgs_for $table $feed_length [expr {$current / $feed_width}] $least $vsb]}]
    }

    # Read the feed as a switch
    set point [dict create l $feed_length vgs [expr {$supply - $level}] vds $least \
        vsb [expr {min(max($level, 0.0), $highest)}]]
    set switch [expr {$level - $current * $least / ([gmid::lookup $table id_w $point] * $feed_width)}]
    return [expr {min(max($switch, $follower), $level)}]
}

# Solve the core at a point
# M1 runs the core current I as a diode, and M2's core_multiple units run
# I over their count with I R under their sources, so VGS1 = VGS2 + I R.
# Bisection on I in log steps. Returns the current, the VGS of M1, the
# core's R and gm R of the unit device M1.
proc bias::core_at {core conditions} {
    variable core_multiple
    set table [dict get $conditions sg13_lv_nmos]
    set units [dict get $core pmos_units]
    set length [dict get $core length]
    set width $mosform::pair_width
    set resistance [mosform::network_at [dict get $core network] [dict get $conditions res] [dict get $conditions temp]]
    set low [expr {log(1e-7)}]
    set high [expr {log(1e-3)}]
    for {set step 0} {$step < 60} {incr step} {
        set current [expr {exp(($low + $high) / 2.0)}]
        set first [mosform::diode_vgs $table $length [expr {$current / $width}]]
        set drop [expr {$current * $resistance}]
        if {$drop >= $first} {
            set high [expr {($low + $high) / 2.0}]
            continue
        }
        set drain [core_drain $conditions $current $units]
        set second [mosform::vgs_for $table $length [expr {$current / ($core_multiple * $width)}] \
            [expr {max($drain - $drop, 0.05)}] $drop]
        if {$second + $drop > $first} {
            set high [expr {($low + $high) / 2.0}]
        } else {
            set low [expr {($low + $high) / 2.0}]
        }
    }
    if {$high - $low > 1e-9} {
        error "bias: the core does not settle at [dict get $conditions corner] [dict get $conditions temp] C"
    }
    set current [expr {exp(($low + $high) / 2.0)}]
    set first [mosform::diode_vgs $table $length [expr {$current / $width}]]
    set unit [mosform::device $table $length $width $current $first 0.0]
    return [dict create current $current vgs $first resistance $resistance \
        gm_r [expr {[dict get $unit gm] * $resistance}]]
}

# Size the core resistor at tt 27 C
# R is the VGS difference over I at the chain's reference there, and the
# unit_res network nearest to it is drawn.
proc bias::core_resistor {length reference conditions units} {
    variable core_multiple
    set table [dict get $conditions sg13_lv_nmos]
    set width $mosform::pair_width
    set first [mosform::diode_vgs $table $length [expr {$reference / $width}]]
    set drain [core_drain $conditions $reference $units]
    set resistance [expr {0.2 / $reference}]
    for {set step 0} {$step < 60} {incr step} {
        set drop [expr {$reference * $resistance}]
        set second [mosform::vgs_for $table $length [expr {$reference / ($core_multiple * $width)}] \
            [expr {max($drain - $drop, 0.05)}] $drop]
        set next [expr {($first - $second) / $reference}]
        if {abs($next - $resistance) < 1e-6 * $resistance} {
            return $next
        }
        set resistance [expr {($resistance + $next) / 2.0}]
    }
    error "bias: no core resistor found for [format %.4g $reference] A"
}

# Levels of the bias lines at a point
# The replica section's high state at the core's current, its input on its
# own output, gives vcm and its tap, and ncas sits one cascode VGS over the
# tap at the core's current.
proc bias::levels {replica conditions current} {
    set operating [mosform::operate $replica $conditions high $current follow]
    set tap [dict get $operating tap]
    set cascode [mosform::device [dict get $conditions sg13_lv_nmos] $mosform::cascode_length \
        $mosform::cascode_width $current 0.4 $tap]
    return [dict create vcm [dict get $operating output] tap $tap \
        ncas [expr {$tap + [dict get $cascode vgs]}] sink_margin [dict get $operating sink_margin]]
}

# Headroom of the ncas feed at a count of mirror units
# The output device feeding ncas must keep its VSD over its Vdsat plus the
# margin. Returns the least margin over the points.
proc bias::pmos_margin {replica points cores count} {
    variable pmos_width
    variable pmos_length
    set worst Inf
    dict for {label conditions} $points {
        set current [dict get $cores $label current]
        set levels [levels $replica $conditions $current]
        set drop [expr {[dict get $conditions vdd] - [dict get $levels ncas]}]
        set device [mosform::device [mosform::pmos $conditions] $pmos_length [expr {$count * $pmos_width}] \
            $current $drop 0.0]
        set worst [expr {min($worst, $drop - [dict get $device vdsat] - $mosform::margin)}]
    }
    return $worst
}

# Least mirror units a branch that keep the ncas feed saturated
proc bias::pmos_units {replica points cores} {
    set most_pmos_units $plan::most_pmos_units
    for {set count 1} {$count <= $most_pmos_units} {incr count} {
        set worst [pmos_margin $replica $points $cores $count]
        if {$worst >= 0} {
            return [list $count $worst]
        }
    }
    error [format "bias: %d bias_pmos units a branch leave the ncas feed %.1f mV short of saturation" \
        $most_pmos_units [expr {-1e3 * $worst}]]
}

# Current of one header unit at the drop
proc bias::header_unit_current {spec} {
    variable root
    variable header_point
    lassign $header_point corner temperature
    set locked [dict get [spec::limits $spec] corners $corner]
    set folder [file join $root build bias header]
    file delete -force $folder
    set deck [ngspice::fill [file join $root benches bias header.sp] \
        [dict create temp $temperature supply [spec::number $locked vdd 0] \
            header_drop [spec::number $spec header_drop 0 0.2]] \
        [dict create cornerMOShv.lib mos_[dict get $locked process]]]
    set log [ngspice::run $folder $deck 1 [list [file join $root cells bias_header.spice]]]
    set current [expr {abs([dict get [ngspice::figures $log unit_current] unit_current])}]
    if {!($current > 0)} {
        error "bias: the header unit passes no current at its drop"
    }
    return $current
}

# Size the bias of a chain
proc bias::size {spec result} {
    variable core_multiple
    variable core_length
    variable input_units
    variable startup_units
    variable timer_capacitors
    variable most_passes
    variable header_point
    variable level_sinks
    set chain [dict get $result chain]
    set results [dict get $result results]
    if {![dict exists $results "tt 27"]} {
        error "bias: the chain result holds no tt 27 C point"
    }
    set replica [structure::replica $chain]
    set length $core_length

    # Size the core and its mirror together
    # The mirror's count sets M2's drain, and the core's currents at every
    # point set the count, so the two are sized again until the count
    # holds.
    set typical [mosform::point tt 27 $spec]
    set reference [dict get $results "tt 27" reference]
    set points [dict merge [chain::points $spec] [chain::crossings $spec]]
    set pmos_units 1
    for {set pass 1} {$pass <= $most_passes} {incr pass} {
        set wanted [core_resistor $length $reference $typical $pmos_units]
        set network [units::resistor $wanted]
        set core [dict create length $length multiple $core_multiple pmos_units $pmos_units wanted $wanted \
            network $network]
        set cores [dict create]
        dict for {label conditions} $points {
            dict set cores $label [core_at $core $conditions]
        }
        lassign [pmos_units $replica $points $cores] chosen pmos_margin
        if {$chosen == $pmos_units} {
            break
        }
        set pmos_units $chosen
    }
    if {$pass > $most_passes} {
        error "bias: the mirror count did not settle in $most_passes passes"
    }
    set typical_gm_r [dict get $cores "tt 27" gm_r]

    # Size the header for the sections' budget and the bias's own current
    # The bias draws the core's two branches, nbias, ncas and the two
    # level replicas' high tails.
    set hot [mosform::point {*}$header_point $spec]
    set core_hot [core_at $core $hot]
    set own [expr {(4 + 2 * $level_sinks) * [dict get $core_hot current]}]
    set block [expr {1e-3 * [spec::number $spec section_current_ma 0] + $own}]
    set unit_current [header_unit_current $spec]
    set header_units [expr {int(ceil($block / $unit_current))}]
    if {$header_units > $plan::most_header_units} {
        error "bias: $header_units header units are needed, over the $plan::most_header_units that the cell holds"
    }

    return [dict create core $core cores $cores typical_gm_r $typical_gm_r \
        input_units $input_units startup_units $startup_units timer_capacitors $timer_capacitors \
        level_sinks $level_sinks \
        pmos_units $pmos_units pmos_margin $pmos_margin \
        header_units $header_units header_current $block header_unit_current $unit_current own_current $own \
        replica [dict get $replica name] rc [dict get $replica resistors rc] re [dict get $replica resistors re] \
        pair [schematic::pair_cell [dict get $replica length]] core_pair [schematic::pair_cell $length]]
}

# Report lines of the bias
# The core's current and gm R at every point beside the reference that
# the gain loop sets there, whose ratio is the range that the calibration
# must trim.
proc bias::report_lines {bias result drawing} {
    set core [dict get $bias core]
    set lines [list "## Bias" ""]
    lappend lines [format "The bias cell holds the constant-gm core, the sink reference nbias, the cascode line ncas, the level replicas vcm1 and vcm2, the input network, the header and the sleep logic (doc/bias.md). The core is a beta multiplier of unit_pair devices at L %g um, M2 %d of them against M1's one, over an rppd network of %s unit_res groups, %.1f ohm at res_typ and 27 C. It is sized to run the loop's tt 27 C reference of %.2f uA. Its PMOS mirror runs %d bias_pmos units a branch at L %g um, which keep the ncas feed %.1f mV over its Vdsat and margin at the worst point." \
        [expr {1e6 * [dict get $core length]}] [dict get $core multiple] [join [dict get $core network groups] +] \
        [dict get $core network resistance] [expr {1e6 * [dict get $result results "tt 27" reference]}] \
        [dict get $bias pmos_units] [expr {1e6 * $bias::pmos_length}] [expr {1e3 * [dict get $bias pmos_margin]}]] ""
    lappend lines [format "The header is %d bias_header units, each passing %.0f uA within the header drop at %s C, for %.2f mA of sections' budget and bias current." \
        [dict get $bias header_units] [expr {1e6 * [dict get $bias header_unit_current]}] \
        [join $bias::header_point " "] [expr {1e3 * [dict get $bias header_current]}]] ""
    lappend lines "The table gives the core from the tables at every point, its gm R against tt 27 C, and the ratio of its current to the reference that the gain loop sets there. tests/bias.test holds the gm R and the core current against operating points of the cell." ""
    lappend lines "| Point | Core current (uA) | gm R of M1 | Against tt 27 C | Loop's reference (uA) | Core over loop |" "|---|---|---|---|---|---|"
    set typical [dict get $bias typical_gm_r]
    set least Inf
    set most -Inf
    dict for {label figures} [dict get $bias cores] {
        set loop [dict get $result results $label reference]
        set ratio [expr {[dict get $figures current] / $loop}]
        set least [expr {min($least, $ratio)}]
        set most [expr {max($most, $ratio)}]
        lappend lines [format "| %s | %.2f | %.4f | %+.2f %% | %.2f | %.3f |" $label [expr {1e6 * [dict get $figures current]}] \
            [dict get $figures gm_r] [expr {100 * ([dict get $figures gm_r] / $typical - 1)}] [expr {1e6 * $loop}] $ratio]
    }
    lappend lines "" [format "The calibration must trim the reference from %.3f to %.3f times the core's current." \
        [expr {1.0 / $most}] [expr {1.0 / $least}]] ""
    if {[dict exists $drawing refused]} {
        lappend lines "The bias floor plan is refused: [dict get $drawing refused]" ""
    } else {
        lassign [dict get $drawing bounds] x0 y0 x1 y1
        lappend lines [format "The floor plan of layout/bias_plan.tcl is %.1f by %.1f um, %.0f um2, with %d leaf cells." \
            [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}] [llength [dict get $drawing instances]]] ""
    }
    return $lines
}

# Write one line of leaf cells
proc bias::leaf {lines_name instance cell connections} {
    upvar $lines_name lines
    lappend lines [schematic::leaf_line $instance $cell $connections]
}

# Write a series chain of bias_rhigh units
proc bias::rhigh_chain {lines_name prefix a b count} {
    upvar $lines_name lines
    set from $a
    for {set index 1} {$index <= $count} {incr index} {
        set to [expr {$index == $count ? $b : "${prefix}_$index"}]
        leaf lines x${prefix}$index bias_rhigh [dict create a $from b $to vss vss]
        set from $to
    }
}

# Write one inverter from a bias_pullup and a bias_switch
proc bias::inverter {lines_name prefix input output supply} {
    upvar $lines_name lines
    leaf lines x${prefix}up bias_pullup [dict create d $output g $input vdd $supply vss vss]
    leaf lines x${prefix}down bias_switch [dict create d $output g $input s vss vss vss]
}

# Write the bias subcircuit
proc bias::netlist {bias} {
    foreach key {input_units startup_units timer_capacitors level_sinks} {
        set $key [dict get $bias $key]
    }
    set pair [dict get $bias pair]
    set units [dict get $bias pmos_units]
    set lines [list ".subckt bias vdd vss sleep supply nbias ncas pcore vcm1 vcm2 inp inn"]

    # Sleep logic on the pin supply
    lappend lines "* sleep logic, on vdd"
    inverter lines wake sleep wake vdd
    inverter lines gate wake headergate vdd

    # Header
    lappend lines "* header, [dict get $bias header_units] bias_header units"
    for {set index 1} {$index <= [dict get $bias header_units]} {incr index} {
        leaf lines xheader$index bias_header [dict create d supply g headergate s vdd vss vss]
    }

    # Core
    lappend lines "* constant-gm core, M1 one unit and M2 [dict get $bias core multiple] units"
    set core_pair [dict get $bias core_pair]
    leaf lines xcore1 $core_pair [dict create da ng ga ng sa vss db second gb ng sb degeneration vss vss]
    leaf lines xcore2 $core_pair [dict create da second ga ng sa degeneration db second gb ng sb degeneration vss vss]
    set lines [concat $lines [schematic::network_lines xcoreres degeneration vss [dict get $bias core network]]]
    leaf lines xfeed bias_feed [dict create d pcore g wake s second vss vss]

    # PMOS mirror branches
    lappend lines "* mirror, $units bias_pmos units a branch"
    foreach {name drain} {first ng diode pcore reference nbias cascode ncas} {
        for {set index 1} {$index <= $units} {incr index} {
            leaf lines xmirror$name$index bias_pmos [dict create d $drain g pcore vdd supply vss vss]
        }
    }

    # Start-up
    lappend lines "* start-up behind its sleep switch"
    rhigh_chain lines startres supply kick $startup_units
    leaf lines xstartsense $core_pair [dict create da kick ga ng sa vss db kick gb ng sb vss vss vss]
    leaf lines xstartpull bias_switch [dict create d pcore g kick s startsource vss vss]
    leaf lines xstartswitch bias_switch [dict create d startsource g wake s vss vss vss]

    # Sleep clamps
    lappend lines "* sleep clamps"
    leaf lines xclamppcore bias_pullup [dict create d pcore g wake vdd supply vss vss]
    foreach line {ng nbias ncas} {
        leaf lines xclamp$line bias_switch [dict create d $line g sleep s vss vss vss]
    }

    # Sink reference
    lappend lines "* sink reference diode"
    leaf lines xreferencediode tail_switch [dict create d nbias bias nbias en wake enb sleep vss vss]

    # Level replicas
    foreach level {1 2} {
        lappend lines "* level replica vcm$level"
        set lines [concat $lines [schematic::network_lines xlevelload$level supply vcm$level [dict get $bias rc]]]
        leaf lines xlevel$level $pair [dict create da vcm$level ga vcm$level sa levelsource$level \
            db vcm$level gb vcm$level sb levelsource$level vss vss]
        set lines [concat $lines [schematic::network_lines xleveldegeneration$level levelsource$level leveltap$level \
            [dict get $bias re]]]
        for {set index 1} {$index <= $level_sinks} {incr index} {
            leaf lines xleveltail$level$index tail_switch [dict create d leveltap$level bias nbias en wake enb sleep vss vss]
        }
    }

    # Cascode line
    lappend lines "* cascode line on the vcm2 replica's tap, the second device a dummy"
    leaf lines xcascode unit_pair [dict create da ncas ga ncas sa leveltap2 db vss gb vss sb vss vss vss]
    leaf lines xcascodetail tail_switch [dict create d leveltap2 bias nbias en wake enb sleep vss vss]

    # Input network
    lappend lines "* input network to vcm1 with its precharge switches"
    rhigh_chain lines inputp inp vcm1 $input_units
    rhigh_chain lines inputn inn vcm1 $input_units
    leaf lines xchargep tap_pullup [dict create d inp g charge vdd vcm1 vss vss]
    leaf lines xchargen tap_pullup [dict create d inn g charge vdd vcm1 vss vss]

    # Precharge timer
    lappend lines "* precharge timer"
    leaf lines xtimercharge bias_trickle [dict create d timer g pcore vdd supply vss vss]
    for {set index 1} {$index <= $timer_capacitors} {incr index} {
        leaf lines xtimercap$index bias_capacitor [dict create d vss g timer s vss vss vss]
    }
    leaf lines xtimerclear bias_switch [dict create d timer g sleep s vss vss vss]
    inverter lines timed timer timed supply
    inverter lines charge timed charge supply

    lappend lines ".ends bias"
    return $lines
}

# Devices across the pin supply in sleep
# Everything else sits behind the header, whose drain falls to a few mV in
# sleep (studies/sleep-and-replica.md, section 2). The wake inverter's
# PMOS and the gate inverter's NMOS are off with the whole supply across
# them, and so is every header unit.
proc bias::sleeping {bias} {
    set header [characterise::schematic_sizes bias_header xheader]
    set pullup [characterise::schematic_sizes bias_pullup xpull]
    set switch [characterise::schematic_sizes bias_switch xswitch]
    return [list \
        [list sg13_hv_pmos [dict get $header w] [dict get $header l] [dict get $bias header_units]] \
        [list sg13_lv_pmos [dict get $pullup w] [dict get $pullup l] 1] \
        [list sg13_lv_nmos [dict get $switch w] [dict get $switch l] 1]]
}

# Leaf cells of the bias
proc bias::cells {bias} {
    return [lsort -unique [list [dict get $bias pair] [dict get $bias core_pair] unit_pair unit_res tail_switch \
        tap_pullup bias_switch bias_feed bias_capacitor bias_pmos bias_pullup bias_trickle bias_header bias_rhigh]]
}

# Write the bias cell file
proc bias::cell_file {path bias source} {
    set lines [list "* bias, written by sizer/bias.tcl from $source; do not edit"]
    foreach cell [cells $bias] {
        lappend lines ".include $cell.spice"
    }
    lappend lines ""
    return [emit::write_lines $path [concat $lines [netlist $bias]]]
}

# Write the bias sizes file
# The tiler reads the counts and networks from it.
proc bias::sizes_file {path bias command} {
    set lines [list "# Bias sizes" "" \
        "# Generated by sizer/bias.tcl. Do not edit it by hand; `$command` writes it" \
        "# again." ""]
    foreach key {pmos_units header_units input_units startup_units timer_capacitors level_sinks pair core_pair replica} {
        lappend lines "dict set bias $key [list [dict get $bias $key]]"
    }
    lappend lines "dict set bias core [list [dict get $bias core]]"
    lappend lines "dict set bias rc [list [dict get $bias rc groups]]"
    lappend lines "dict set bias re [list [dict get $bias re groups]]"
    return [emit::write_lines $path $lines]
}
