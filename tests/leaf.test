# Leaf cell characterisation tests

source [file join [file dirname [info script]] common.tcl]

set extracted [file join $root build extracted]
set tolerance $characterise::tolerance

# Report one measured figure against its hand figure
proc report {cell what measured hand unit} {
    puts [format "%s: %s %.4g %s measured, %.4g %s by hand, %+.2f %%" \
        $cell $what $measured $unit $hand $unit [expr {100 * ($measured / $hand - 1)}]]
}

# Scale a hand figure so that the measured one lies just past the tolerance
proc just_past {measured tolerance} {
    return [expr {$measured / (1.0 + $tolerance + 0.001)}]
}

test unit_res-hand {unit_res matches sheet resistance times squares plus heads} -body {
    set ::resistor [characterise::unit_res [file join $extracted unit_res.spice] [run_folder unit_res]]
    report unit_res resistance [dict get $::resistor measured] [dict get $::resistor hand] ohm
    characterise::within [dict get $::resistor measured] [dict get $::resistor hand] \
        [dict get $tolerance unit_res] "unit_res resistance"
    return ok
} -result ok

test unit_res-past {unit_res just past its tolerance fails} -body {
    set measured [dict get $::resistor measured]
    characterise::within $measured [just_past $measured [dict get $tolerance unit_res]] \
        [dict get $tolerance unit_res] "unit_res resistance"
} -returnCodes error -match glob -result {characterise: unit_res resistance is * past the 3.00 % tolerance}

test unit_res-conditions {unit_res runs at the corner and temperature it is given} -body {
    set folder [run_folder unit_res_wcs]
    set result [characterise::unit_res [file join $extracted unit_res.spice] $folder {temp 95 res wcs}]
    set handle [open [file join $folder deck.sp]]
    set deck [read $handle]
    close $handle
    list [regexp -line {^\.lib cornerRES\.lib res_wcs$} $deck] \
        [regexp -line {^Doing analysis at TEMP = 95\.0+ } [ngspice::read_log $folder]] \
        [format %.1f [dict get $result hand]]
} -result {1 1 642.0}

test unit_res-missing {unit_res without its netlist fails} -body {
    characterise::unit_res [file join $extracted nowhere unit_res.spice] [run_folder unit_res_missing]
} -returnCodes error -match glob -result {ngspice: no netlist at *}

test tail_switch-on {tail_switch on current follows its mirror ratio} -body {
    set ::sink [characterise::tail_switch [file join $extracted tail_switch.spice] [run_folder tail_switch]]
    report tail_switch "on current" [dict get $::sink on] [dict get $::sink hand] A
    characterise::within [dict get $::sink on] [dict get $::sink hand] \
        [dict get $tolerance tail_switch_on] "tail_switch on current"
    return ok
} -result ok

test tail_switch-off {tail_switch off current is a leak against its mirror ratio} -body {
    set limit [expr {[dict get $tolerance tail_switch_off] * [dict get $::sink hand]}]
    puts [format "tail_switch: off current %.3g A against a limit of %.3g A" [dict get $::sink off] $limit]
    characterise::below [dict get $::sink off] $limit "tail_switch off current"
    return ok
} -result ok

test tail_switch-on-past {tail_switch on current just past its tolerance fails} -body {
    set measured [dict get $::sink on]
    characterise::within $measured [just_past $measured [dict get $tolerance tail_switch_on]] \
        [dict get $tolerance tail_switch_on] "tail_switch on current"
} -returnCodes error -match glob -result {characterise: tail_switch on current is * past the 2.00 % tolerance}

test tail_switch-off-past {tail_switch off current just over its limit fails} -body {
    set off [dict get $::sink off]
    characterise::below $off [expr {$off / 1.001}] "tail_switch off current"
} -returnCodes error -match glob -result {characterise: tail_switch off current is *, over its limit of *}

test tail_switch-missing {tail_switch without its netlist fails} -body {
    characterise::tail_switch [file join $extracted nowhere tail_switch.spice] [run_folder tail_switch_missing]
} -returnCodes error -match glob -result {ngspice: no netlist at *}

test tap_pullup-on {tap_pullup on current matches its schematic device} -body {
    set ::pullup [characterise::tap_pullup [file join $extracted tap_pullup.spice] [run_folder tap_pullup]]
    report tap_pullup "on current at [dict get $::pullup drain] V" [dict get $::pullup on] \
        [dict get $::pullup hand] A
    characterise::within [dict get $::pullup on] [dict get $::pullup hand] \
        [dict get $tolerance tap_pullup_on] "tap_pullup on current"
    return ok
} -result ok

test tap_pullup-off {tap_pullup off current is reported} -body {
    puts [format "tap_pullup: off current %.3g A with g at %.2f V and d at %.2f V" \
        [dict get $::pullup off] [dict get $::pullup supply] [dict get $::pullup drain]]
    string is double -strict [dict get $::pullup off]
} -result 1

# Give a hand figure that puts the measured one a share of the tolerance off
# The step of just_past is as large as this tolerance, so the pull-up's
# cases step by a share of it instead.
proc pullup_hand {share} {
    set measured [dict get $::pullup on]
    set tolerance_on [dict get $::tolerance tap_pullup_on]
    return [expr {$measured / (1.0 + $share * $tolerance_on)}]
}

test tap_pullup-on-past {tap_pullup on current just above its tolerance fails} -body {
    characterise::within [dict get $::pullup on] [pullup_hand 1.05] \
        [dict get $tolerance tap_pullup_on] "tap_pullup on current"
} -returnCodes error -match glob -result {characterise: tap_pullup on current is * +0.1[01] % past the 0.10 % tolerance}

test tap_pullup-on-below {tap_pullup on current just below its tolerance fails} -body {
    characterise::within [dict get $::pullup on] [pullup_hand -1.05] \
        [dict get $tolerance tap_pullup_on] "tap_pullup on current"
} -returnCodes error -match glob -result {characterise: tap_pullup on current is * -0.1[01] % past the 0.10 % tolerance}

test tap_pullup-on-inside {tap_pullup on current just inside its tolerance passes} -body {
    set relative [characterise::within [dict get $::pullup on] [pullup_hand -0.95] \
        [dict get $tolerance tap_pullup_on] "tap_pullup on current"]
    format %.5f $relative
} -result -0.00095

test tap_pullup-missing {tap_pullup without its netlist fails} -body {
    characterise::tap_pullup [file join $extracted nowhere tap_pullup.spice] [run_folder tap_pullup_missing]
} -returnCodes error -match glob -result {ngspice: no netlist at *}

test tap_pullup-garbled {tap_pullup with a netlist that holds no subcircuit fails} -body {
    characterise::tap_pullup [file join $root tests cases no_subcircuit.spice] [run_folder tap_pullup_garbled]
} -returnCodes error -match glob -result {ngspice: * holds no subcircuit}

test unit_pair-sigma {unit_pair VGS match agrees with the kit's mismatch sigma} -body {
    set ::pair [characterise::unit_pair [file join $extracted unit_pair.spice] [run_folder unit_pair]]
    report unit_pair "VGS sigma over [dict get $::pair samples] samples" \
        [expr {1e3 * [dict get $::pair measured]}] [expr {1e3 * [dict get $::pair hand]}] mV
    characterise::within [dict get $::pair measured] [dict get $::pair hand] \
        [dict get $tolerance unit_pair_sigma] "unit_pair VGS sigma"
    return ok
} -result ok

test unit_pair-kept {unit_pair keeps its samples as a CSV} -body {
    set handle [open [dict get $::pair csv]]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set values {}
    foreach row [lrange $rows 1 end] {
        lappend values [lindex [split $row ,] 1]
    }
    puts "unit_pair: [llength $values] samples kept in [dict get $::pair csv]"
    list [lindex $rows 0] [llength $values] \
        [expr {abs([characterise::sigma $values] / (1e3 * [dict get $::pair measured]) - 1) < 1e-6}]
} -result {sample,match_mv 400 1}

test unit_pair-past {unit_pair sigma just past its tolerance fails} -body {
    set measured [dict get $::pair measured]
    characterise::within $measured [just_past $measured [dict get $tolerance unit_pair_sigma]] \
        [dict get $tolerance unit_pair_sigma] "unit_pair VGS sigma"
} -returnCodes error -match glob -result {characterise: unit_pair VGS sigma is * past the 12.00 % tolerance}

test unit_pair-missing {unit_pair without its netlist fails} -body {
    characterise::unit_pair [file join $extracted nowhere unit_pair.spice] [run_folder unit_pair_missing]
} -returnCodes error -match glob -result {ngspice: no netlist at *}

cleanupTests
