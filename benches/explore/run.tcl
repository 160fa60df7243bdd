# Leaf cell exploration

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    sizer ngspice.tcl]

namespace eval explore {
    variable here [file dirname [file normalize [info script]]]
    variable build [file join [file dirname [file dirname $here]] build explore]

    # Unit finger in um and pair current
    variable unit_finger 5
    variable pair_current 150e-6

    # Figures that each deck prints
    variable figures [dict create \
        finger.sp {idw_n45 idw_n50 idw_p1 idw_p2} \
        device.sp {vgs gm_id id_w gds_id gm_gds vdsat cgg_op_w cgd_op_w overlap_w
            cgg_w ft_ghz cgd_w cdd_w knee} \
        mismatch.sp {gm_id id_w sigma_id_pct kit_id_pct length_part_pct sigma_vgs_mv kit_vgs_mv} \
        resistor.sp {resistance squares hand hand_error_pct} \
        resistor_mismatch.sp {resistance sigma_r_pct mean_shift_pct}]

    # Figures of the finished runs
    variable results [dict create]
    variable decks [dict create]
}

# Read the worker count from the arguments
proc explore::workers {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/explore/run.tcl ?workers?"
    }
    if {[llength $arguments] == 0} {
        return 2
    }
    return [ngspice::workers [lindex $arguments 0]]
}

# Name a run by its figures, with p for the decimal point
proc explore::tag {value} {
    return [string map {. p} $value]
}

# Fill a deck for one run
# Returns the run as ngspice::run_all takes it. A deck that is missing or
# lacks a parameter fails here, before any run starts.
proc explore::prepare_run {name deck parameters} {
    variable here
    variable build
    set text [ngspice::fill [file join $here $deck] $parameters]
    return [dict create name $name folder [file join $build $name] deck $text \
        figures [file tail $deck]]
}

# Run a list of runs, at most workers at a time
# Each run is {name deck parameters}. Returns the names of the failed runs;
# the figures of the others land in results, keyed by run name.
proc explore::run_all {runs workers} {
    variable decks [dict create]
    set prepared {}
    set failed {}
    foreach run $runs {
        lassign $run name deck parameters
        if {[catch {prepare_run $name $deck $parameters} prepared_run]} {
            puts "explore: $name failed: $prepared_run"
            lappend failed $name
            continue
        }
        dict set decks $name [dict get $prepared_run figures]
        lappend prepared $prepared_run
    }
    if {[llength $prepared] == 0} {
        return $failed
    }
    return [concat $failed [ngspice::run_all $prepared $workers \
        [namespace current]::read_figures]]
}

# Read the figures that a run's deck prints
# A figure that is missing, printed twice or not a number fails the run.
proc explore::read_figures {name folder log} {
    variable decks
    variable figures
    variable results
    set deck [dict get $decks $name]
    if {![dict exists $figures $deck]} {
        error "explore: deck $deck has no list of figures"
    }
    dict set results $name [ngspice::figures $log [dict get $figures $deck]]
}

# Read one figure of one run
proc explore::figure {name key} {
    variable results
    if {![dict exists $results $name $key]} {
        error "explore: run $name printed no $key"
    }
    return [dict get $results $name $key]
}

# List the phase one runs
proc explore::phase_one {} {
    variable unit_finger
    set runs {}
    foreach finger {1 2 5 10 20 40 80} {
        lappend runs [list finger_[tag $finger] finger.sp \
            [dict create finger ${finger}u fingers [expr {80 / $finger}]]]
    }
    foreach length {0.13 0.25 0.5 1 2} {
        lappend runs [list pair_L[tag $length] device.sp \
            [dict create length ${length}u finger ${unit_finger}u fingers 2 \
                 vds 0.35 vsb 0.15 target 12]]
    }
    foreach finger {2 10} {
        lappend runs [list pair_fw[tag $finger] device.sp \
            [dict create length 0.5u finger ${finger}u fingers 2 \
                 vds 0.35 vsb 0.15 target 12]]
    }
    foreach length {0.5 1 2} {
        foreach target {10 12} {
            lappend runs [list sink_L[tag $length]_g$target device.sp \
                [dict create length ${length}u finger ${unit_finger}u fingers 2 \
                     vds 0.25 vsb 0 target $target]]
        }
    }
    foreach length {1 2 4} {
        lappend runs [list res_l$length resistor.sp \
            [dict create width 1u length ${length}u]]
        lappend runs [list resmm_l$length resistor_mismatch.sp \
            [dict create width 1u length ${length}u]]
    }
    return $runs
}

# List the phase two runs at the phase one biases
# Each sink is sized for the current of one unit_pair device, so that the
# tail and make-up sink counts stay whole for any ratio of sub-pair units.
proc explore::phase_two {} {
    variable unit_finger
    variable sink_current
    variable sink_fingers
    set runs {}
    foreach length {0.13 0.25 0.5 1 2} {
        set source pair_L[tag $length]
        lappend runs [list pairmm_L[tag $length] mismatch.sp \
            [dict create length ${length}u finger ${unit_finger}u fingers 2 \
                 vgs [figure $source vgs] vds 0.35 vsb 0.15]]
    }
    set sink_current [expr {[figure pair_L0p5 id_w] * 2 * $unit_finger * 1e-6}]
    set sink_fingers [dict create]
    foreach length {0.5 1 2} {
        foreach target {10 12} {
            set source sink_L[tag $length]_g$target
            set per_finger [expr {[figure $source id_w] * $unit_finger * 1e-6}]
            set count [expr {max(1, round($sink_current / $per_finger))}]
            dict set sink_fingers $source $count
            lappend runs [list sinkmm_L[tag $length]_g$target mismatch.sp \
                [dict create length ${length}u finger ${unit_finger}u fingers $count \
                     vgs [figure $source vgs] vds 0.25 vsb 0]]
        }
    }
    return $runs
}

# Run both phases and write the tables
proc explore::main {arguments} {
    variable build
    if {[catch {workers $arguments} workers]} {
        puts stderr $workers
        return 2
    }
    set start [clock milliseconds]
    file mkdir $build
    set count 0
    foreach phase {phase_one phase_two} title {"Phase one" "Phase two"} {
        set runs [$phase]
        incr count [llength $runs]
        puts "$title: [llength $runs] runs on $workers workers"
        set failed [run_all $runs $workers]
        if {[llength $failed] > 0} {
            puts "explore: failed runs: [join $failed {, }]"
            puts "explore: their logs are in $build/<run>/run.log"
            return 1
        }
    }
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [report]
    puts ""
    puts $text
    puts ""
    puts [format "Ran %d runs on %d workers in %.0f s." $count $workers $elapsed]
    set handle [open [file join $build tables.md] w]
    puts $handle $text
    close $handle
    return 0
}

# Format a Markdown table
proc explore::table {header rows} {
    set lines [list "| [join $header { | }] |"]
    set rule {}
    foreach column $header {
        lappend rule ---
    }
    lappend lines "|[join $rule |]|"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Write the result tables
proc explore::report {} {
    variable pair_current
    variable sink_current
    variable sink_fingers
    variable unit_finger
    set report {}

    # Tabulate ID/W against finger width
    set rows {}
    foreach finger {1 2 5 10 20 40 80} {
        set name finger_[tag $finger]
        lappend rows [list $finger [expr {80 / $finger}] \
            [format %.2f [figure $name idw_n45]] [format %.2f [figure $name idw_n50]] \
            [format %.3f [figure $name idw_p1]] [format %.3f [figure $name idw_p2]]]
    }
    lappend report "Table 1. ID/W in uA/um against finger width, 80 um total width, tt, 27 C.\
     The nmos has L 0.5 um and VDS 0.3 V. The pmos has VSG 0.5 V and VSD 0.3 V."
    lappend report [table {{finger um} fingers {nmos VGS 0.45} {nmos VGS 0.5} \
        {pmos L 1} {pmos L 2}} $rows]

    # Tabulate the pair device against L
    set rows {}
    foreach length {0.13 0.25 0.5 1 2} {
        set name pair_L[tag $length]
        set width [expr {$pair_current / [figure $name id_w] * 1e6}]
        lappend rows [list $length [format %.3f [figure $name vgs]] \
            [format %.2f [figure $name id_w]] [format %.2f [figure $name gds_id]] \
            [format %.1f [figure $name gm_gds]] [format %.2f [figure $name cgg_w]] \
            [format %.2f [figure $name cgg_op_w]] [format %.2f [figure $name overlap_w]] \
            [format %.2f [figure $name cgd_w]] [format %.2f [figure $name cgd_op_w]] \
            [format %.2f [figure $name cdd_w]] [format %.2f [figure $name ft_ghz]] \
            [format %.1f $width] [format %.1f [expr {$width * $length}]]]
    }
    lappend report "Table 2. Pair device at gm/ID 12, VDS 0.35 V, VSB 0.15 V, 2 fingers of 5 um, tt, 27 C.\
     Capacitances are in fF/um from a 10 MHz AC run, except the op columns,\
     which are the operating point's cgg, cgdol plus cgsol, and cgd.\
     W and area are for 150 uA a device."
    lappend report [table {{L um} {VGS V} {ID/W uA/um} {gds/ID 1/V} gm/gds {Cgg/W} \
        {op Cgg/W} {op overlap/W} {Cgd/W} {op Cgd/W} {Cdd/W} {fT GHz} {W um} {area um2}} $rows]

    # Tabulate the pair device against finger width
    set rows {}
    foreach {finger name} {2 pair_fw2 5 pair_L0p5 10 pair_fw10} {
        lappend rows [list $finger [format %.3f [figure $name vgs]] \
            [format %.2f [figure $name id_w]] [format %.2f [figure $name gds_id]] \
            [format %.2f [figure $name cgg_w]] [format %.2f [figure $name cdd_w]] \
            [format %.2f [figure $name ft_ghz]]]
    }
    lappend report "Table 3. Pair device at L 0.5 um against finger width, same bias as table 2."
    lappend report [table {{finger um} {VGS V} {ID/W uA/um} {gds/ID 1/V} {Cgg/W} \
        {Cdd/W} {fT GHz}} $rows]

    # Tabulate the pair mismatch
    set rows {}
    foreach length {0.13 0.25 0.5 1 2} {
        set name pairmm_L[tag $length]
        lappend rows [list $length [format %.2f [expr {10 * $length}]] \
            [format %.2f [figure $name gm_id]] [format %.2f [figure $name id_w]] \
            [format %.2f [figure $name sigma_id_pct]] [format %.2f [figure $name kit_id_pct]] \
            [format %.2f [figure $name length_part_pct]] \
            [format %.2f [figure $name sigma_vgs_mv]] [format %.2f [figure $name kit_vgs_mv]]]
    }
    lappend report "Table 4. Mismatch of one unit device (2 fingers of 5 um) at the bias of table 2, 512 samples, seed 1.\
     Sigma ID is per device in percent. Sigma VGS is for a pair of such devices in mV.\
     Length part is the ID change for one 2 nm sigma of L, drawn once per instance."
    lappend report [table {{L um} {W L um2} gm/ID {ID/W uA/um} {sigma ID} {kit sigma ID} \
        {length part} {sigma VGS pair} {kit sigma VGS pair}} $rows]

    # Tabulate the sink against L and gm/ID
    set rows {}
    foreach length {0.5 1 2} {
        foreach target {10 12} {
            set name sink_L[tag $length]_g$target
            set count [dict get $sink_fingers $name]
            set current [expr {[figure $name id_w] * $count * $unit_finger}]
            set samples sinkmm_L[tag $length]_g$target
            lappend rows [list $length $target [format %.3f [figure $name vgs]] \
                [format %.3f [figure $name vdsat]] [format %.3f [figure $name knee]] \
                [format %.2f [figure $name gds_id]] [format %.2f [figure $name id_w]] \
                $count [format %.0f $current] \
                [format %.2f [figure $samples sigma_id_pct]] \
                [format %.2f [figure $samples kit_id_pct]]]
        }
    }
    lappend report "Table 5. Sink at VDS 0.25 V, VSB 0, 5 um fingers, tt, 27 C. Vdsat is the model's vdss.\
     Knee is the VDS where ID falls 5 % below the saturation line through 0.6 V.\
     The sink has the whole fingers nearest [format %.0f [expr {$sink_current * 1e6}]] uA,\
     the current of one unit_pair device at L 0.5 um in table 2.\
     Its sigma ID (512 samples, seed 1) is in percent."
    lappend report [table {{L um} gm/ID {VGS V} {Vdsat V} {knee V} {gds/ID 1/V} \
        {ID/W uA/um} fingers {ID uA} {sigma ID} {kit sigma ID}} $rows]

    # Tabulate the rppd segment
    set rows {}
    foreach length {1 2 4} {
        set typical [figure res_l$length resistance]
        set section [figure resmm_l$length resistance]
        lappend rows [list $length [format %.1f $typical] [format %.1f [figure res_l$length hand]] \
            [format %.3f [figure res_l$length hand_error_pct]] [format %.1f $section] \
            [format %.2f [expr {100 * ($section - $typical) / $typical}]] \
            [format %.2f [figure resmm_l$length sigma_r_pct]]]
    }
    lappend report "Table 6. One rppd segment, w 1 um, bar 0, at 0.1 V, 27 C, in ohm.\
     Hand is 260 ohm/sq times l/(w + 12 nm) plus two 35 ohm heads. The mismatch section's\
     segment has mismatch off. Sigma R is from 512 samples, seed 1, in percent."
    lappend report [table {{l um} {res_typ} hand {difference %} {res_typ_mismatch} \
        {shift %} {sigma R}} $rows]

    return [join $report \n\n]
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [explore::main $argv]
}
