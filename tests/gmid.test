# gm/ID table tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer gmid.tcl]

set fixtures [file join $root tests fixtures gmid]
set width 10e-6

# Write a small table whose figures follow known formulas
# Over l 0.13 and 0.5 um, vsb 0 and 0.2, vds 0.4 and 0.6 and vgs 0.4 and
# 0.5 V. ID/W is exp(20 vgs) (1 + vds) with gm/ID 20, so that the cubic
# along VGS is exact, and Cgg/W is linear in every voltage.
proc synthetic_table {path {edit {}}} {
    set lines [list "# synthetic table" "device sg13_lv_nmos" "corner tt" "temperature 27" \
        "finger_width 5e-06" "fingers 2" \
        "columns l vsb vds vgs gm_id id_w gds_id gmb_gm cgg_w cgd_w cdd_w"]
    foreach l {1.3e-07 5e-07} {
        foreach vsb {0 0.2} {
            foreach vds {0.4 0.6} {
                foreach vgs {0.4 0.5} {
                    set id_w [expr {exp(20 * $vgs) * (1 + $vds)}]
                    set cgg_w [expr {1e-9 * (1 + $vgs + 2 * $vds + 3 * $vsb) * ($l > 2e-7 ? 2 : 1)}]
                    lappend lines [list $l $vsb $vds $vgs 20 [format %.9g $id_w] 1.5 0.1 \
                        [format %.9g $cgg_w] 5e-10 7e-10]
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
    global root
    set deck [ngspice::fill [file join $root benches gmid point.sp] \
        [dict create length ${length}u vgs $vgs vds $vds vsb $vsb]]
    set log [ngspice::run [run_folder gmid_$name] $deck]
    set names {}
    foreach device {nmos pmos} {
        foreach figure {id gm gds gmb cgg cgd cdd} {
            lappend names ${device}_$figure
        }
    }
    return [ngspice::figures $log $names]
}

# Compare a lookup with a direct point
# Returns each figure whose lookup is more than 1 % off, with its error.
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
        cgg [expr {$cgg_w * $width}] cgd [expr {$cgd_w * $width}] cdd [expr {$cdd_w * $width}]]
    set figures [direct ${prefix}_point $length $vgs $vds $vsb]
    set misses {}
    dict for {figure value} $looked {
        set error [expr {$value / [dict get $figures ${prefix}_$figure] - 1}]
        puts [format "    %s %s %+.3f %%" $device $figure [expr {100 * $error}]]
        if {abs($error) > 0.01} {
            lappend misses $figure [format %+.3f%% [expr {100 * $error}]]
        }
    }
    return $misses
}

test check-nmos {an nmos lookup off the grid matches a direct run within 1 %} -body {
    check_point sg13_lv_nmos nmos 0.13 0.4375 0.475 0.15
} -result {}

test check-pmos {a pmos lookup off the grid matches a direct run within 1 %} -body {
    check_point sg13_lv_pmos pmos 0.5 0.5625 0.525 0.05
} -result {}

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
} -returnCodes error -result {gmid: no quantity vth; the tables hold gm_id, id_w, gds_id, gmb_gm, cgg_w, cgd_w, cdd_w}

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
} -returnCodes error -match glob -result {gmid: *short.table line 8 has 10 values for 11 columns}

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
    puts $handle "columns l vsb vds vgs gm_id id_w gds_id gmb_gm cgg_w cgd_w cdd_w"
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

test runs-nokit {a corner that the kit lacks fails} -body {
    gmid::runs [dict merge [gmid::options {}] {corners nokit}] [run_folder gmid_runs] 5.0 2
} -returnCodes error -result {gmid: corner nokit is not one of tt, ss, ff}

test runs-temperature {a temperature that is no number fails} -body {
    gmid::runs [dict merge [gmid::options {}] {temperatures warm}] [run_folder gmid_runs] 5.0 2
} -returnCodes error -result {gmid: temperature 'warm' is no number}

test runs-length {a length that is not positive fails} -body {
    gmid::runs [dict merge [gmid::options {}] {l {0.13 -1}}] [run_folder gmid_runs] 5.0 2
} -returnCodes error -result {gmid: length '-1' is no positive number of um}

test runs-twice {a length named twice fails} -body {
    gmid::runs [dict merge [gmid::options {}] {l {0.13 0.5 0.13}}] [run_folder gmid_runs] 5.0 2
} -returnCodes error -result {gmid: l '0.13 0.5 0.13' names a value twice}

test runs-count {the full sweep is one run a corner, temperature and length} -body {
    set runs [gmid::runs [gmid::options {}] [run_folder gmid_runs] 5.0 2]
    list [llength $runs] [dict get [lindex $runs end] name] \
        [regexp -line {^\.lib cornerMOSlv\.lib mos_ff$} [dict get [lindex $runs end] deck]] \
        [regexp -line {^\.param temp = 95$} [dict get [lindex $runs end] deck]]
} -result {45 ff_95_2 1 1}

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
        set handle [open [file join $folder sweep_0] w]
        puts $handle $text
        close $handle
    }
    return $folder
}

# Give the header and one row of a sweep file
proc sweep_row {nmos_id_w} {
    set names {v-sweep v(d) v(b)}
    set values {0.5 0.5 -0.1}
    foreach device {nmos pmos} {
        foreach quantity $gmid::quantities {
            lappend names ${device}_$quantity
            lappend values [expr {$device eq "nmos" && $quantity eq "id_w" ? $nmos_id_w : 1.0}]
        }
    }
    return "$names\n$values"
}

test read-run {a run's rows come out with its length and the VSB as a magnitude} -body {
    dict get [gmid::read_run [sweep_case good [sweep_row 2.5]] 0.13] sg13_lv_nmos
} -result "1.3e-07 0.1 0.5 0.5 1 2.5 1 1 1 1 1\n"

test read-no-data {a run that wrote no sweep data fails} -body {
    gmid::read_run [sweep_case empty ""] 0.13
} -returnCodes error -match glob -result {gmid: run in *gmid_read_empty wrote no sweep data}

test read-no-current {a point with no drain current fails} -body {
    gmid::read_run [sweep_case zero [sweep_row 0.0]] 0.13
} -returnCodes error -match glob -result {gmid: *sweep_0 has a sg13_lv_nmos point at 1.3e-07 0.1 0.5 0.5 with no drain current}

test read-infinite {a quantity that is not finite fails} -body {
    gmid::read_run [sweep_case infinite [string map {{1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0} {1.0 Inf 1.0 1.0 1.0 1.0 1.0 1.0}} [sweep_row 2.5]]] 0.13
} -returnCodes error -match glob -result {gmid: *sweep_0 has a * point at * whose quantities are not finite}

test read-garbled {a sweep value that is no number fails} -body {
    gmid::read_run [sweep_case garbled [string map {2.5 2.5q} [sweep_row 2.5]]] 0.13
} -returnCodes error -match glob -result {ngspice: *sweep_0 line 2 has a value that is no number: 2.5q}

test command-usage {the command line without a command prints its usage} -body {
    list [catch {exec tclsh [file join $root bin veestepsizer]} message] [lindex [split $message \n] 0]
} -result {1 {usage: veestepsizer command ?options?}}

test command-workers {the tables command refuses a garbled worker count} -body {
    list [catch {exec tclsh [file join $root bin veestepsizer] tables -workers two} message] \
        [lindex [split $message \n] 0]
} -result {1 {ngspice: workers must be a whole number of at least 1, not 'two'}}

cleanupTests
