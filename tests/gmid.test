# gm/ID table tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer gmid.tcl]

set fixtures [file join $root tests fixtures gmid]
set width 10e-6

# Tolerances of the check points
# The lookup holds gamma to 2 %. It takes the flicker corner, which grows
# with the current, as a straight line along VGS, and so gets 5 %. The
# noise run adds the gate resistance's own noise to the drain noise, up to
# 0.6 % at L 0.13 um.
set tolerances [dict create figure 0.01 gamma 0.02 flicker_hz 0.05 noise 0.01]

# Frequencies of the check points' noise run in Hz
set noise_frequencies [dict create low 1e3 high 1e8]

# Write a small table whose figures follow known formulas
# Over l 0.13 and 0.5 um, vsb 0 and 0.2, vds 0.4 and 0.6 and vgs 0.4 and
# 0.5 V. ID/W is exp(20 vgs) (1 + vds) with gm/ID 20, so that the cubic
# along VGS is exact. Cgg/W, Vdsat and gamma are linear in every voltage.
proc synthetic_table {path {edit {}}} {
    set lines [list "# synthetic table" "device sg13_lv_nmos" "corner tt" "temperature 27" \
        "finger_width 5e-06" "fingers 2" "columns [concat $gmid::axes $gmid::quantities]"]
    foreach l {1.3e-07 5e-07} {
        foreach vsb {0 0.2} {
            foreach vds {0.4 0.6} {
                foreach vgs {0.4 0.5} {
                    set id_w [expr {exp(20 * $vgs) * (1 + $vds)}]
                    set cgg_w [expr {1e-9 * (1 + $vgs + 2 * $vds + 3 * $vsb) * ($l > 2e-7 ? 2 : 1)}]
                    set vdsat [expr {0.1 + 0.5 * ($vgs - 0.4) + 0.05 * $vsb}]
                    set gamma [expr {0.8 + 0.25 * $vds + 0.5 * $vsb - 0.2 * $vgs}]
                    lappend lines [list $l $vsb $vds $vgs 20 [format %.9g $id_w] 1.5 0.1 \
                        [format %.9g $cgg_w] 5e-10 7e-10 [format %.9g $vdsat] [format %.9g $gamma] \
                        1e6 -0.01]
                }
            }
        }
    }
    set text [join $lines \n]
    foreach {from to} $edit {
        set text [string map [list $from $to] $text]
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Load the synthetic table, edited where asked
proc synthetic {name {edit {}}} {
    return [gmid::load [synthetic_table [file join [run_folder gmid_cases] $name.table] $edit]]
}

# Read one device point from the point deck
proc direct {name length vgs vds vsb} {
    global root noise_frequencies
    set deck [ngspice::fill [file join $root benches gmid point.sp] \
        [dict create length ${length}u vgs $vgs vds $vds vsb $vsb \
            low_frequency [dict get $noise_frequencies low] \
            high_frequency [dict get $noise_frequencies high]]]
    set log [ngspice::run [run_folder gmid_$name] $deck]
    set names {}
    foreach device {nmos pmos} {
        foreach figure {id gm gds gmb cgg cgd cdd vdsat gamma sid sfl noise_low noise_high} {
            lappend names ${device}_$figure
        }
    }
    return [ngspice::figures $log $names]
}

# Judge looked up figures against direct ones
# Returns each figure whose error passes its tolerance, with the error.
proc judge {device prefix looked figures} {
    global tolerances
    set misses {}
    dict for {figure value} $looked {
        set error [expr {$value / [dict get $figures ${prefix}_$figure] - 1}]
        set limit figure
        foreach key [list $figure [lindex [split $figure _] 0]] {
            if {[dict exists $tolerances $key]} {
                set limit $key
                break
            }
        }
        puts [format "    %s %s %+.3f %%" $device $figure [expr {100 * $error}]]
        if {abs($error) > [dict get $tolerances $limit]} {
            lappend misses $figure [format %+.3f%% [expr {100 * $error}]]
        }
    }
    return $misses
}

# Compare a lookup with a direct point
# The direct flicker corner is the operating point's sfl / sid.
proc check_point {device prefix length vgs vds vsb} {
    global fixtures width
    set table [gmid::table $device tt 27 $fixtures]
    set point [dict create l [expr {$length * 1e-6}] vgs $vgs vds $vds vsb $vsb]
    foreach quantity $gmid::quantities {
        set $quantity [gmid::lookup $table $quantity $point]
    }
    set current [expr {$id_w * $width}]
    set looked [dict create id $current gm [expr {$gm_id * $current}] \
        gds [expr {$gds_id * $current}] gmb [expr {$gmb_gm * $gm_id * $current}] \
        cgg [expr {$cgg_w * $width}] cgd [expr {$cgd_w * $width}] cdd [expr {$cdd_w * $width}] \
        vdsat $vdsat gamma $gamma flicker_hz $flicker_hz]
    set figures [direct ${prefix}_point $length $vgs $vds $vsb]
    dict set figures ${prefix}_flicker_hz \
        [expr {[dict get $figures ${prefix}_sfl] / [dict get $figures ${prefix}_sid]}]
    return [judge $device $prefix $looked $figures]
}

# Check sfl as the flicker noise at 1 Hz
# The noise run's drain noise at each frequency f must be
# sid (1 + sfl / sid / f), with sid and sfl from the same run's operating
# point.
proc check_noise {device prefix length vgs vds vsb} {
    global noise_frequencies
    set figures [direct ${prefix}_noise $length $vgs $vds $vsb]
    set sid [dict get $figures ${prefix}_sid]
    set sfl [dict get $figures ${prefix}_sfl]
    set expected [dict create]
    dict for {band frequency} $noise_frequencies {
        dict set expected noise_$band [expr {$sid * (1 + $sfl / $sid / $frequency)}]
    }
    return [judge $device $prefix $expected $figures]
}

test check-nmos {an nmos lookup off the grid matches a direct run within its tolerances} -body {
    check_point sg13_lv_nmos nmos 0.13 0.4375 0.475 0.15
} -result {}

test check-pmos {a pmos lookup off the grid matches a direct run within its tolerances} -body {
    check_point sg13_lv_pmos pmos 0.5 0.5625 0.525 0.05
} -result {}

test noise-nmos {the nmos drain noise is sid plus sfl over f} -body {
    check_noise sg13_lv_nmos nmos 0.13 0.4375 0.475 0.15
} -result {}

test noise-pmos {the pmos drain noise is sid plus sfl over f} -body {
    check_noise sg13_lv_pmos pmos 0.5 0.5625 0.525 0.05
} -result {}

test judge-figure-within {a figure 0.99 % off passes} -body {
    judge sg13_lv_nmos nmos {gds 1.0099} {nmos_gds 1.0}
} -result {}

test judge-figure-past {a figure 1.01 % off fails} -body {
    judge sg13_lv_nmos nmos {gds 1.0101} {nmos_gds 1.0}
} -result {gds +1.010%}

test judge-gamma-within {a gamma 1.99 % off passes} -body {
    judge sg13_lv_nmos nmos {gamma 0.9801} {nmos_gamma 1.0}
} -result {}

test judge-gamma-past {a gamma 2.01 % off fails} -body {
    judge sg13_lv_nmos nmos {gamma 0.9799} {nmos_gamma 1.0}
} -result {gamma -2.010%}

test judge-flicker-past {a flicker corner 5.01 % off fails} -body {
    judge sg13_lv_pmos pmos {flicker_hz 1.0501e6} {pmos_flicker_hz 1e6}
} -result {flicker_hz +5.010%}

test judge-noise-past {a drain noise 1.01 % off fails} -body {
    judge sg13_lv_pmos pmos {noise_high 1.0101e-23} {pmos_noise_high 1e-23}
} -result {noise_high +1.010%}

test fixture-again {the fixture's own command writes the same tables again} -body {
    set folder [run_folder gmid_again]
    file delete -force $folder
    set status [gmid::main [list -corners tt -temperatures 27 -lengths {0.13 0.25 0.5} \
        -vgs {0.35 0.65 0.025} -vds {0.4 0.6 0.05} -vsb {0 0.2 0.1} -out $folder]]
    set differences {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set texts {}
        foreach path [list [file join $fixtures ${device}_tt_27.table] [file join $folder ${device}_tt_27.table]] {
            set handle [open $path]
            lappend texts [lsearch -all -inline -not [split [read $handle] \n] #*]
            close $handle
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            lappend differences $device
        }
    }
    list $status $differences
} -result {0 {}}

test lookup-grid {a lookup on a grid point gives the table's value} -body {
    set table [gmid::table sg13_lv_nmos tt 27 $fixtures]
    gmid::lookup $table gm_id {l 2.5e-7 vgs 0.5 vds 0.5 vsb 0.1}
} -result [lindex [regexp -inline -line {^2\.5e-07 0\.1 0\.5 0\.5 (\S+)} \
    [read [open [file join $root tests fixtures gmid sg13_lv_nmos_tt_27.table]]]] 1]

test lookup-linear {a linear quantity interpolates exactly between grid points} -body {
    set table [synthetic linear]
    format %.6e [gmid::lookup $table cgg_w {l 1.3e-7 vgs 0.425 vds 0.55 vsb 0.05}]
} -result [format %.6e [expr {1e-9 * (1 + 0.425 + 2 * 0.55 + 3 * 0.05)}]]

test lookup-current {ID/W follows its exponential between VGS points} -body {
    set table [synthetic current]
    format %.6e [gmid::lookup $table id_w {l 5e-7 vgs 0.4625 vds 0.4 vsb 0.2}]
} -result [format %.6e [expr {exp(20 * 0.4625) * 1.4}]]

test lookup-top {a lookup at the top of an axis works} -body {
    set table [synthetic top]
    format %.6e [gmid::lookup $table cgg_w {l 5e-7 vgs 0.5 vds 0.6 vsb 0.2}]
} -result [format %.6e [expr {2e-9 * (1 + 0.5 + 1.2 + 0.6)}]]

test lookup-within-slack {a lookup a rounding step past the top still works} -body {
    set table [synthetic slack]
    format %.6e [gmid::lookup $table cgg_w {l 5e-7 vgs 0.5000000000001 vds 0.6 vsb 0.2}]
} -result [format %.6e [expr {2e-9 * (1 + 0.5 + 1.2 + 0.6)}]]

test lookup-above-vgs {a VGS just above the grid fails and names the bound} -body {
    gmid::lookup [synthetic above] gm_id {l 1.3e-7 vgs 0.501 vds 0.5 vsb 0.1}
} -returnCodes error -result {gmid: vgs 0.501 is above the grid's greatest vgs of 0.5 in sg13_lv_nmos tt 27 C}

test lookup-below-vgs {a VGS just below the grid fails and names the bound} -body {
    gmid::lookup [synthetic below] gm_id {l 1.3e-7 vgs 0.399 vds 0.5 vsb 0.1}
} -returnCodes error -result {gmid: vgs 0.399 is below the grid's least vgs of 0.4 in sg13_lv_nmos tt 27 C}

test lookup-above-vds {a VDS above the grid fails and names the bound} -body {
    gmid::lookup [synthetic vds] gds_id {l 1.3e-7 vgs 0.45 vds 0.61 vsb 0.1}
} -returnCodes error -result {gmid: vds 0.61 is above the grid's greatest vds of 0.6 in sg13_lv_nmos tt 27 C}

test lookup-below-vsb {a VSB below the grid fails and names the bound} -body {
    gmid::lookup [synthetic vsb] gmb_gm {l 1.3e-7 vgs 0.45 vds 0.5 vsb -0.01}
} -returnCodes error -result {gmid: vsb -0.01 is below the grid's least vsb of 0 in sg13_lv_nmos tt 27 C}

test lookup-long {a length above the grid fails and names the bound} -body {
    gmid::lookup [synthetic long] gm_id {l 2e-6 vgs 0.45 vds 0.5 vsb 0.1}
} -returnCodes error -result {gmid: l 2e-6 is above the grid's greatest l of 5e-07 in sg13_lv_nmos tt 27 C}

test lookup-between-lengths {a length between grid lengths fails} -body {
    gmid::lookup [synthetic between] gm_id {l 2.5e-7 vgs 0.45 vds 0.5 vsb 0.1}
} -returnCodes error -result {gmid: l 2.5e-7 is not one of the grid's lengths 1.3e-07, 5e-07 in sg13_lv_nmos tt 27 C}

test lookup-quantity {a quantity that the tables lack fails} -body {
    gmid::lookup [synthetic quantity] vth {l 1.3e-7 vgs 0.45 vds 0.5 vsb 0.1}
} -returnCodes error -result {gmid: no quantity vth; the tables hold gm_id, id_w, gds_id, gmb_gm, cgg_w, cgd_w, cdd_w, vdsat, gamma, flicker_hz, dl_id}

test lookup-vdsat {Vdsat interpolates linearly like the other figures} -body {
    set table [synthetic vdsat]
    format %.6e [gmid::lookup $table vdsat {l 5e-7 vgs 0.4625 vds 0.45 vsb 0.05}]
} -result [format %.6e [expr {0.1 + 0.5 * 0.0625 + 0.05 * 0.05}]]

test lookup-gamma {gamma interpolates linearly like the other figures} -body {
    set table [synthetic gamma]
    format %.6e [gmid::lookup $table gamma {l 1.3e-7 vgs 0.425 vds 0.55 vsb 0.15}]
} -result [format %.6e [expr {0.8 + 0.25 * 0.55 + 0.5 * 0.15 - 0.2 * 0.425}]]

test lookup-length-step {dl_id reads back from the table} -body {
    gmid::lookup [synthetic length_step] dl_id {l 5e-7 vgs 0.45 vds 0.5 vsb 0.1}
} -result -0.01

test lookup-missing-axis {a point without VSB fails} -body {
    gmid::lookup [synthetic axis] gm_id {l 1.3e-7 vgs 0.45 vds 0.5}
} -returnCodes error -result {gmid: lookup of gm_id needs vsb}

test lookup-extra-axis {a point with an axis the tables lack fails} -body {
    gmid::lookup [synthetic extra] gm_id {l 1.3e-7 vgs 0.45 vds 0.5 vsb 0.1 vbs 0.1}
} -returnCodes error -result {gmid: lookup of gm_id has no axis vbs}

test lookup-garbled {a point value that is no number fails} -body {
    gmid::lookup [synthetic garbled_point] gm_id {l 1.3e-7 vgs 0.4x5 vds 0.5 vsb 0.1}
} -returnCodes error -result {gmid: lookup of gm_id has vgs '0.4x5', no number}

test load-missing {a table that is not there fails} -body {
    gmid::load [file join [run_folder gmid_cases] nowhere.table]
} -returnCodes error -match glob -result {gmid: no table at *nowhere.table}

test load-garbled {a table value that is no number fails} -body {
    synthetic garbled {{1.5 0.1} {1.5x 0.1}}
} -returnCodes error -match glob -result {gmid: *garbled.table line 8 has a value that is no number: 1.5x}

test load-short {a table row with a value missing fails} -body {
    synthetic short {{5e-10 7e-10} 5e-10}
} -returnCodes error -match glob -result {gmid: *short.table line 8 has 14 values for 15 columns}

test load-no-length-step {a table without the dl_id column fails} -body {
    gmid::load [file join $root tests cases gmid_no_dl_id.table]
} -returnCodes error -match glob -result {gmid: *gmid_no_dl_id.table line 7 has columns l vsb vds vgs gm_id id_w gds_id gmb_gm cgg_w cgd_w cdd_w vdsat gamma flicker_hz, not * flicker_hz dl_id}

test load-garbled-gamma {a table whose gamma is no number fails} -body {
    gmid::load [file join $root tests cases gmid_garbled_gamma.table]
} -returnCodes error -match glob -result {gmid: *gmid_garbled_gamma.table line 9 has a value that is no number: 0.8o1}

test load-short-row {a table row without its dl_id value fails} -body {
    gmid::load [file join $root tests cases gmid_short_row.table]
} -returnCodes error -match glob -result {gmid: *gmid_short_row.table line 8 has 14 values for 15 columns}

test load-gap {a table with a grid point missing fails} -body {
    synthetic gap [list "\n5e-07 0.2 0.6 0.5 20" "\n#"]
} -returnCodes error -match glob -result {gmid: *gap.table has 15 rows but its axes make a grid of 16}

test load-order {a table with two rows swapped fails} -body {
    synthetic order {{1.3e-07 0 0.4 0.4 } {1.3e-07 0 0.4 0.5 } {1.3e-07 0 0.4 0.5 20 1} {1.3e-07 0 0.4 0.4 20 1}}
} -returnCodes error -match glob -result {gmid: *order.table line 8 is at 1.3e-07 0 0.4 0.5, where the grid expects 1.3e-07 0 0.4 0.4}

test load-columns {a table with its columns in another order fails} -body {
    synthetic columns {{vds vgs gm_id} {vgs vds gm_id}}
} -returnCodes error -match glob -result {gmid: *columns.table line 7 has columns l vsb vgs vds gm_id *}

test load-device {a table without its device line fails} -body {
    synthetic device {{device sg13_lv_nmos} {}}
} -returnCodes error -match glob -result {gmid: *device.table has no device line}

test load-empty {a table without rows fails} -body {
    set path [file join [run_folder gmid_cases] empty.table]
    set handle [open $path w]
    puts $handle "device sg13_lv_nmos\ncorner tt\ntemperature 27\nfinger_width 5e-06\nfingers 2"
    puts $handle "columns [concat $gmid::axes $gmid::quantities]"
    close $handle
    gmid::load $path
} -returnCodes error -match glob -result {gmid: *empty.table has no rows}

test table-nokit {a device that is not in the tables fails} -body {
    gmid::table nokit_nmos tt 27 $fixtures
} -returnCodes error -result {gmid: device nokit_nmos is not one of sg13_lv_nmos, sg13_lv_pmos}

test table-missing {a corner that was not swept fails and says how to sweep it} -body {
    gmid::table sg13_lv_nmos ss 95 $fixtures
} -returnCodes error -match glob -result {gmid: no table of sg13_lv_nmos at ss and 95 C in *; bin/veestepsizer tables sweeps them}

test table-mislabelled {a table file that holds another corner fails} -body {
    set folder [run_folder gmid_mislabelled]
    file mkdir $folder
    file copy -force [file join $fixtures sg13_lv_nmos_tt_27.table] [file join $folder sg13_lv_nmos_ff_27.table]
    gmid::table sg13_lv_nmos ff 27 $folder
} -returnCodes error -match glob -result {gmid: *sg13_lv_nmos_ff_27.table holds corner tt, not ff}

test finger-pair-wider {a pair finger wider than the sink's fails} -body {
    gmid::finger {finger_width 10.0 fingers 1} {sink_finger_width 5.0}
} -returnCodes error -result {gmid: unit_pair fingers are 10.0 um but tail_switch sink fingers are 5.0 um; the tables need one finger width}

test finger-sink-wider {a sink finger wider than the pair's fails} -body {
    gmid::finger {finger_width 5.0 fingers 2} {sink_finger_width 10.0}
} -returnCodes error -result {gmid: unit_pair fingers are 5.0 um but tail_switch sink fingers are 10.0 um; the tables need one finger width}

test finger-leaf {the leaf cells give one 5 um finger and two fingers} -body {
    gmid::leaf_finger
} -result {5.0 2}

test axis-values {a voltage axis lists its steps} -body {
    gmid::axis_values vds {0.4 0.6 0.05}
} -result {0.4 0.45 0.5 0.55 0.6}

test axis-short {an axis step that misses its stop fails} -body {
    gmid::axis_values vgs {0 1.2 0.07}
} -returnCodes error -result {gmid: vgs step 0.07 does not reach 1.2 from 0}

test axis-falling {an axis that falls fails} -body {
    gmid::axis_values vgs {1.2 0 0.1}
} -returnCodes error -result {gmid: vgs must rise from 1.2 to 0 by a positive step, not 0.1}

test axis-garbled {an axis with a value that is no number fails} -body {
    gmid::axis_values vsb {0 0.6 x}
} -returnCodes error -result {gmid: vsb has a value that is no number: 'x'}

test axis-two {an axis with two values fails} -body {
    gmid::axis_values vsb {0 0.6}
} -returnCodes error -result {gmid: vsb needs start, stop and step, not '0 0.6'}

# Kit length steps of the sweep
set steps [dict create sg13_lv_nmos 2e-9 sg13_lv_pmos 2e-9]

test length-steps {the kit gives a 2 nm length step for both devices} -body {
    gmid::length_steps
} -result {sg13_lv_nmos 2e-9 sg13_lv_pmos 2e-9}

test length-steps-nokit {a length step that the kit lacks fails} -setup {
    set kept $gmid::length_parameters
    dict set gmid::length_parameters sg13_lv_pmos nokit_dl_mm
} -body {
    gmid::length_steps
} -cleanup {
    set gmid::length_parameters $kept
} -returnCodes error -result {characterise: sg13g2_moslv_mismatch.lib has no parameter nokit_dl_mm}

test runs-nokit {a corner that the kit lacks fails} -body {
    gmid::runs [dict merge [gmid::options {}] {corners nokit}] [run_folder gmid_runs] 5.0 2 $steps
} -returnCodes error -result {gmid: corner nokit is not one of tt, ss, ff}

test runs-temperature {a temperature that is no number fails} -body {
    gmid::runs [dict merge [gmid::options {}] {temperatures warm}] [run_folder gmid_runs] 5.0 2 $steps
} -returnCodes error -result {gmid: temperature 'warm' is no number}

test runs-length {a length that is not positive fails} -body {
    gmid::runs [dict merge [gmid::options {}] {l {0.13 -1}}] [run_folder gmid_runs] 5.0 2 $steps
} -returnCodes error -result {gmid: length '-1' is no positive number of um}

test runs-twice {a length named twice fails} -body {
    gmid::runs [dict merge [gmid::options {}] {l {0.13 0.5 0.13}}] [run_folder gmid_runs] 5.0 2 $steps
} -returnCodes error -result {gmid: l '0.13 0.5 0.13' names a value twice}

test runs-count {the full sweep is one run a corner and temperature} -body {
    set runs [gmid::runs [gmid::options {}] [run_folder gmid_runs] 5.0 2 $steps]
    list [llength $runs] [dict get [lindex $runs end] name] \
        [regexp -line {^\.lib cornerMOSlv\.lib mos_ff$} [dict get [lindex $runs end] deck]] \
        [regexp -line {^\.param temp = 95$} [dict get [lindex $runs end] deck]] \
        [regexp -line {^\.param dl_pmos = 2e-9$} [dict get [lindex $runs end] deck]]
} -result {9 ff_95 1 1 1}

test options-workers {a worker count that is no whole number fails} -body {
    gmid::options {-workers 2.5}
} -returnCodes error -result {ngspice: workers must be a whole number of at least 1, not '2.5'}

test options-no-workers {no workers at all fails} -body {
    gmid::options {-workers 0}
} -returnCodes error -result {ngspice: workers must be a whole number of at least 1, not '0'}

test options-unknown {an unknown option fails} -body {
    gmid::options {-devices nokit}
} -returnCodes error -match glob -result {gmid: unknown option -devices; the options are *}

test options-odd {an option without its value fails} -body {
    gmid::options {-workers}
} -returnCodes error -result {gmid: options come in pairs, not '-workers'}

# Write one sweep file of a run
proc sweep_case {name text} {
    set folder [run_folder gmid_read_$name]
    file delete -force $folder
    file mkdir $folder
    if {$text ne ""} {
        set handle [open [file join $folder sweep_cell_0] w]
        puts $handle $text
        close $handle
    }
    return $folder
}

# Give the header and one row of a sweep file
# Every nmos quantity is 1.0 but ID/W, which is 2.5, and those that
# changes, a dict of quantity to value, sets.
proc sweep_row {{changes {}}} {
    set names {v-sweep v(d)}
    set values {0.5 0.5}
    set nmos [dict merge [dict create id_w 2.5] $changes]
    foreach device {nmos pmos} {
        foreach quantity $gmid::quantities {
            lappend names ${device}_$quantity
            if {$device eq "nmos" && [dict exists $nmos $quantity]} {
                lappend values [dict get $nmos $quantity]
            } else {
                lappend values 1.0
            }
        }
    }
    return "$names\n$values"
}

# Read the one cell of a sweep case, at L 0.13 um and VSB 0.1 V
proc read_case {folder {points 1}} {
    return [gmid::read_run $folder [list [dict create name cell_0 length 0.13 vsb 0.1]] $points]
}

test read-run {a run's rows come out with the cell's length and VSB} -body {
    dict get [read_case [sweep_case good [sweep_row {gamma 0.8 dl_id -0.02}]]] sg13_lv_nmos
} -result "1.3e-07 0.1 0.5 0.5 1 2.5 1 1 1 1 1 1 0.8 1 -0.02\n"

test read-no-data {a run that wrote no sweep data fails} -body {
    read_case [sweep_case empty ""]
} -returnCodes error -match glob -result {gmid: run in *gmid_read_empty wrote no sweep data for cell_0 at L 0.13 um and VSB 0.1 V}

test read-no-current {a point with no drain current fails} -body {
    read_case [sweep_case zero [sweep_row {id_w 0.0}]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has a sg13_lv_nmos point at 1.3e-07 0.1 0.5 0.5 with no drain current}

test read-infinite {a quantity that is not finite fails} -body {
    read_case [sweep_case infinite [sweep_row {cgg_w Inf}]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has a sg13_lv_nmos point at * whose quantities are not finite}

test read-length-step-infinite {a dl_id that is not finite fails} -body {
    read_case [sweep_case length_step [sweep_row {dl_id -Inf}]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has a sg13_lv_nmos point at * whose quantities are not finite}

test read-vdsat-nan {a Vdsat that is no number at all fails} -body {
    read_case [sweep_case vdsat [sweep_row {vdsat NaN}]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has a sg13_lv_nmos point at * whose quantities are not finite}

test read-gamma-zero {a gamma of zero fails} -body {
    read_case [sweep_case gamma [sweep_row {gamma 0.0}]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has a sg13_lv_nmos point at 1.3e-07 0.1 0.5 0.5 with a noise figure that is not positive: gamma 0.0, flicker_hz 1.0}

test read-flicker-negative {a negative flicker corner fails} -body {
    read_case [sweep_case flicker [sweep_row {flicker_hz -3e5}]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has a sg13_lv_nmos point at 1.3e-07 0.1 0.5 0.5 with a noise figure that is not positive: gamma 1.0, flicker_hz -3e5}

test read-no-gamma {a sweep file without the pmos gamma column fails} -body {
    file copy -force [file join $root tests cases gmid_cell_no_gamma.data] \
        [file join [sweep_case no_gamma ""] sweep_cell_0]
    read_case [run_folder gmid_read_no_gamma] 2
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has no column pmos_gamma}

test read-garbled-flicker {a sweep file whose flicker corner is no number fails} -body {
    file copy -force [file join $root tests cases gmid_cell_garbled_flicker.data] \
        [file join [sweep_case garbled_flicker ""] sweep_cell_0]
    read_case [run_folder gmid_read_garbled_flicker] 2
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 line 2 has a value that is no number: 1.2e+06x}

test read-garbled {a sweep value that is no number fails} -body {
    read_case [sweep_case garbled [string map {2.5 2.5q} [sweep_row]]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 line 2 has a value that is no number: 2.5q}

test read-empty-file {an empty sweep file fails} -body {
    read_case [sweep_case empty_file " "]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 is empty}

test read-short-file {a sweep file that stops a row early fails} -body {
    read_case [sweep_case short_file [sweep_row]] 2
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has 1 of the 2 rows of the VGS and VDS grid}

test read-missing-value {a sweep row with a value missing fails} -body {
    read_case [sweep_case missing_value [regsub { 1\.0$} [sweep_row] {}]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 holds 23 values for 1 rows of 24 columns}

test read-column-order {a sweep file with two columns swapped fails} -body {
    read_case [sweep_case column_order [string map {{nmos_gm_id nmos_id_w} {nmos_id_w nmos_gm_id}} [sweep_row]]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has the column nmos_id_w where nmos_gm_id belongs}

test read-extra-column {a sweep file with a column the sweep does not write fails} -body {
    set text [sweep_row]
    read_case [sweep_case extra_column [string map [list pmos_dl_id "pmos_dl_id v(b)" "\n0.5 " "\n-0.1 0.5 "] $text]]
} -returnCodes error -match glob -result {gmid: *sweep_cell_0 has a column v(b) that the sweep does not write}

test read-cells {the rows of two cells come out in grid order, each with its own length and VSB} -body {
    set folder [sweep_case cells [sweep_row]]
    file copy [file join $folder sweep_cell_0] [file join $folder sweep_cell_1]
    set cells [list [dict create name cell_0 length 0.13 vsb 0] [dict create name cell_1 length 0.5 vsb 0.2]]
    lmap row [split [string trim [dict get [gmid::read_run $folder $cells 1] sg13_lv_pmos]] \n] {
        lrange $row 0 1
    }
} -result {{1.3e-07 0} {5e-07 0.2}}

test read-cell-missing {a run without the file of its second cell fails and names the cell} -body {
    set folder [sweep_case cell_missing [sweep_row]]
    set cells [list [dict create name cell_0 length 0.13 vsb 0] [dict create name cell_1 length 0.13 vsb 0.1]]
    gmid::read_run $folder $cells 1
} -returnCodes error -match glob -result {gmid: run in *gmid_read_cell_missing wrote no sweep data for cell_1 at L 0.13 um and VSB 0.1 V}

test collect-later {a finished run is read once the runner waits again} -setup {
    set gmid::unread {}
    set gmid::unreadable [dict create]
    set gmid::collected [dict create]
    set gmid::cells_of [dict create good [list [dict create name cell_0 length 0.13 vsb 0.1]]]
    set gmid::points 1
} -body {
    gmid::collect good [sweep_case later [sweep_row]] {}
    set before [dict size $gmid::collected]
    update idletasks
    list $before [dict keys $gmid::collected] $gmid::unread
} -result {0 good {}}

test collect-unreadable {a run whose data fails a check is kept as unreadable} -setup {
    set gmid::unread {}
    set gmid::unreadable [dict create]
    set gmid::collected [dict create]
    set gmid::cells_of [dict create bad [list [dict create name cell_0 length 0.13 vsb 0.1]]]
    set gmid::points 1
} -body {
    gmid::collect bad [sweep_case unreadable [sweep_row {id_w 0.0}]] {}
    after cancel gmid::read_unread
    gmid::read_unread
    list [dict keys $gmid::unreadable] [dict keys $gmid::collected]
} -result {bad {}}

# Count what a deck holds for each cell
# Returns the cell instances, their distinct pairs of length and VSB, for
# each device kind the cells whose ID the deck names, and the cells whose
# data the deck writes.
proc deck_counts {deck} {
    set lines [regexp -all -inline -line {^xcell_\d+ d g dp gp cell length=\S+ vsb=\S+$} $deck]
    set pairs [lsort -unique [lmap line $lines {lrange $line 6 7}]]
    set counts [list [llength $lines] [llength $pairs]]
    foreach device {xn.nsg13_lv_nmos xnl.nsg13_lv_nmos xp.nsg13_lv_pmos xpl.nsg13_lv_pmos} {
        set pattern "@n\\.xcell_\\d+\\.[string map {. \\.} $device]\\\[ids\\\]"
        lappend counts [llength [lsort -unique [regexp -all -inline $pattern $deck]]]
    }
    lappend counts [regexp -all -line {^wrdata sweep_cell_\d+ v\(d\)$} $deck]
    return $counts
}

test deck-cells {a run's deck holds one cell for each length and VSB, with every device kind in each} -body {
    set run [lindex [gmid::runs [gmid::options {}] [run_folder gmid_runs] 5.0 2 $steps] 0]
    set deck [dict get $run deck]
    list [deck_counts $deck] [regexp -all -line {^\* (begin|end) cell$} $deck] \
        [regexp -all -line {^x(n|nl|p|pl) \S+ \S+ 0 b[np] sg13_lv_[np]mos } $deck]
} -result {{45 45 45 45 45 45 45} 0 4}

test deck-by-hand {the sweep deck as written holds its one cell} -body {
    set handle [open [file join $root benches gmid sweep.sp]]
    set deck [read $handle]
    close $handle
    deck_counts [string map {{length={length} vsb={vsb}} {length=0.5u vsb=0.1}} $deck]
} -result {1 1 1 1 1 1 1}

test expand-cells {each cell block is written once for each cell} -body {
    gmid::expand "title\n* begin cell\nx_cell_0 {length} {vsb}\n* end cell\n.end" \
        [gmid::cells {0.13 2} {0 0.1}] case.sp
} -result "title\nx_cell_0 0.13u 0\nx_cell_1 0.13u 0.1\nx_cell_2 2u 0\nx_cell_3 2u 0.1\n.end"

test expand-no-block {a deck without a cell block fails} -body {
    gmid::expand "title\n.end" [gmid::cells 0.13 0] case.sp
} -returnCodes error -result {gmid: case.sp has no cell block}

test expand-open {a cell block without its end fails} -body {
    gmid::expand "title\n* begin cell\nxcell_0\n.end" [gmid::cells 0.13 0] case.sp
} -returnCodes error -result {gmid: case.sp has a cell block without its end}

test expand-end-first {an end of a cell block that never began fails} -body {
    gmid::expand "title\n* end cell\n.end" [gmid::cells 0.13 0] case.sp
} -returnCodes error -result {gmid: case.sp line 2 ends a cell block that never began}

test expand-nested {a cell block inside another fails} -body {
    gmid::expand "title\n* begin cell\n* begin cell\n.end" [gmid::cells 0.13 0] case.sp
} -returnCodes error -result {gmid: case.sp line 3 begins a cell block inside another}

test expand-unnamed {a cell block that never names cell_0 fails} -body {
    gmid::expand "title\n* begin cell\nxn d g 0 0 nmos\n* end cell\n.end" [gmid::cells 0.13 0] case.sp
} -returnCodes error -result {gmid: the cell block that ends at case.sp line 4 never names cell_0}

test command-usage {the command line without a command prints its usage} -body {
    list [catch {exec tclsh [file join $root bin veestepsizer]} message] [lindex [split $message \n] 0]
} -result {1 {usage: veestepsizer command ?options?}}

test command-workers {the tables command refuses a garbled worker count} -body {
    list [catch {exec tclsh [file join $root bin veestepsizer] tables -workers two} message] \
        [lindex [split $message \n] 0]
} -result {1 {ngspice: workers must be a whole number of at least 1, not 'two'}}

cleanupTests
