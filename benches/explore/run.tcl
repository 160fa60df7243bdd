# Leaf cell exploration

# Usage: tclsh benches/explore/run.tcl ?workers?
# Runs the decks beside this file in ngspice, one run folder each under
# build/explore, and prints the result tables.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set buildDir [file join $root build explore]

# Read the worker count
set workers 2
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/explore/run.tcl ?workers?"
    exit 2
}
if {[llength $argv] == 1} {
    set workers [lindex $argv 0]
    if {![string is integer -strict $workers] || $workers < 1} {
        puts stderr "workers must be a whole number of at least 1, not '$workers'"
        exit 2
    }
}

# Find the kit
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set. Set it to the folder that holds ihp-sg13g2."
    exit 2
}
set env(PDK) ihp-sg13g2
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} {
    puts stderr "cannot read $spiceinit"
    exit 2
}

# Set the unit finger in um and the pair current
set unitFinger 5
set pairCurrent 150e-6

# Name a run by its figures, with p for the decimal point
proc tag {value} {
    return [string map {. p} $value]
}

# List the phase one runs
set phaseOne {}
foreach finger {1 2 5 10 20 40 80} {
    lappend phaseOne [list finger_[tag $finger] finger.sp \
        [dict create finger ${finger}u fingers [expr {80 / $finger}]]]
}
foreach length {0.13 0.25 0.5 1 2} {
    lappend phaseOne [list pair_L[tag $length] device.sp \
        [dict create length ${length}u finger ${unitFinger}u fingers 2 \
             vds 0.35 vsb 0.15 target 12]]
}
foreach finger {2 10} {
    lappend phaseOne [list pair_fw[tag $finger] device.sp \
        [dict create length 0.5u finger ${finger}u fingers 2 \
             vds 0.35 vsb 0.15 target 12]]
}
foreach length {0.5 1 2} {
    foreach target {10 12} {
        lappend phaseOne [list sink_L[tag $length]_g$target device.sp \
            [dict create length ${length}u finger ${unitFinger}u fingers 2 \
                 vds 0.25 vsb 0 target $target]]
    }
}
foreach length {1 2 4} {
    lappend phaseOne [list res_l$length resistor.sp \
        [dict create width 1u length ${length}u]]
    lappend phaseOne [list resmm_l$length resistor_mismatch.sp \
        [dict create width 1u length ${length}u]]
}

# Copy a deck into its run folder with its parameters set
# Each parameter replaces the value of the deck's own .param line, so the
# deck keeps running by hand with its defaults.
proc prepareRun {name deck parameters} {
    global here buildDir spiceinit
    set folder [file join $buildDir $name]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    set channel [open [file join $here $deck]]
    set text [read $channel]
    close $channel
    dict for {key value} $parameters {
        set pattern "(?n)^\\.param $key = \\S+$"
        if {![regsub $pattern $text ".param $key = $value" text]} {
            error "deck $deck has no .param $key"
        }
    }
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Pull name = number lines out of ngspice output
proc readFigures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} \
                 $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Run a list of runs, at most $workers at a time
# Results land in the global dict results, keyed by run name.
proc runAll {runs} {
    global workers pending active finished total
    set pending $runs
    set active 0
    set finished 0
    set total [llength $runs]
    while {[llength $pending] > 0 || $active > 0} {
        while {$active < $workers && [llength $pending] > 0} {
            startRun [lindex $pending 0]
            set pending [lrange $pending 1 end]
        }
        vwait active
    }
}

# Start one ngspice run in its folder
proc startRun {run} {
    global root active output started
    lassign $run name deck parameters
    set folder [prepareRun $name $deck $parameters]
    cd $folder
    set channel [open |[list ngspice -b $deck 2>@1] r]
    cd $root
    fconfigure $channel -blocking 0
    set output($name) ""
    set started($name) [clock milliseconds]
    fileevent $channel readable [list collectRun $channel $name $folder]
    incr active
}

# Collect output and report a finished run
proc collectRun {channel name folder} {
    global active finished total output started results failed
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "failed ($message)"
    }
    set log [open [file join $folder ngspice.log] w]
    puts -nonewline $log $output($name)
    close $log
    set figures [readFigures $output($name)]
    if {$status eq "ok" && [regexp -line {^Error} $output($name)]} {
        set status "failed (ngspice error, see $folder/ngspice.log)"
    }
    if {$status ne "ok"} {
        lappend failed $name
    }
    dict set results $name $figures
    incr finished
    set seconds [expr {([clock milliseconds] - $started($name)) / 1000.0}]
    puts [format {[%2d/%2d] %-16s %-4s %5.1f s} $finished $total $name $status $seconds]
    flush stdout
    incr active -1
}

# Read one figure of one run
proc figure {name key} {
    global results
    if {![dict exists $results $name $key]} {
        error "run $name printed no $key"
    }
    return [dict get $results $name $key]
}

# Stop with the logs named if any run failed
proc stopOnFailures {} {
    global failed buildDir
    if {[llength $failed] > 0} {
        puts "Failed runs: [join $failed {, }]"
        puts "Their logs are in $buildDir/<run>/ngspice.log"
        exit 1
    }
}

set results [dict create]
set failed {}
set startTime [clock milliseconds]
file mkdir $buildDir
puts "Phase one: [llength $phaseOne] runs on $workers workers"
runAll $phaseOne
stopOnFailures

# Sample mismatch at the phase one biases
set phaseTwo {}
foreach length {0.13 0.25 0.5 1 2} {
    set source pair_L[tag $length]
    lappend phaseTwo [list pairmm_L[tag $length] mismatch.sp \
        [dict create length ${length}u finger ${unitFinger}u fingers 2 \
             vgs [figure $source vgs] vds 0.35 vsb 0.15]]
}

# Size each sink for the current of one unit_pair device
# Matching the two unit currents keeps the tail and make-up sink counts
# whole for any ratio of sub-pair units.
set sinkCurrent [expr {[figure pair_L0p5 id_w] * 2 * $unitFinger * 1e-6}]
set sinkFingers [dict create]
foreach length {0.5 1 2} {
    foreach target {10 12} {
        set source sink_L[tag $length]_g$target
        set perFinger [expr {[figure $source id_w] * $unitFinger * 1e-6}]
        set count [expr {max(1, round($sinkCurrent / $perFinger))}]
        dict set sinkFingers $source $count
        lappend phaseTwo [list sinkmm_L[tag $length]_g$target mismatch.sp \
            [dict create length ${length}u finger ${unitFinger}u fingers $count \
                 vgs [figure $source vgs] vds 0.25 vsb 0]]
    }
}
puts "Phase two: [llength $phaseTwo] runs on $workers workers"
runAll $phaseTwo
stopOnFailures
set elapsed [expr {([clock milliseconds] - $startTime) / 1000.0}]

# Format a Markdown table
proc table {header rows} {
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
    set width [expr {$pairCurrent / [figure $name id_w] * 1e6}]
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
        set count [dict get $sinkFingers $name]
        set current [expr {[figure $name id_w] * $count * $unitFinger}]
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
 The sink has the whole fingers nearest [format %.0f [expr {$sinkCurrent * 1e6}]] uA,\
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

# Print and keep the tables
set text [join $report \n\n]
puts ""
puts $text
puts ""
puts [format "Ran %d runs on %d workers in %.0f s." \
    [expr {[llength $phaseOne] + [llength $phaseTwo]}] $workers $elapsed]
set channel [open [file join $buildDir tables.md] w]
puts $channel $text
close $channel
