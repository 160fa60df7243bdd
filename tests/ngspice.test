# ngspice runner tests

source [file join [file dirname [info script]] common.tcl]

test figures-read {a figure line gives its number} -body {
    ngspice::figures "x\nresistance = 5.838353e+02\n" resistance
} -result {resistance 5.838353e+02}

test figures-missing {a figure that was not printed is an error} -body {
    ngspice::figures "on_current = 4e-05\n" {on_current off_current}
} -returnCodes error -result {ngspice: figure off_current is missing from the output}

test figures-garbled {a figure that is no number is an error} -body {
    ngspice::figures [case_text garbled_figures.txt] resistance
} -returnCodes error -result {ngspice: figure resistance is not a number: 5.838353e+0x2}

test figures-twice {a figure printed twice is an error} -body {
    ngspice::figures [case_text garbled_figures.txt] off_current
} -returnCodes error -result {ngspice: figure off_current is printed twice}

test netlist-missing {a missing netlist is an error} -body {
    ngspice::netlist [file join $root build nowhere unit_res.spice]
} -returnCodes error -match glob -result {ngspice: no netlist at *unit_res.spice}

test netlist-garbled {a netlist with no subcircuit is an error} -body {
    ngspice::netlist [file join $root tests cases no_subcircuit.spice]
} -returnCodes error -match glob -result {ngspice: * holds no subcircuit}

test run-nokit {a deck that names a kit not on this machine fails} -body {
    ngspice::run [run_folder nokit] [case_text nokit_deck.sp]
} -returnCodes error -match glob -result {ngspice: run in * reported: *}

test run-figures {a plain deck runs and prints its figure} -body {
    set log [ngspice::run [run_folder divider] [join {
        "divider" "v1 a 0 1.2" "r1 a b 1k" "r2 b 0 3k"
        ".control" "op" "let divided = v(b)" "print divided" ".endc" ".end"} \n]]
    format %.4f [dict get [ngspice::figures $log divided] divided]
} -result 0.9000

test run-seed {one seed gives one draw and another seed another} -body {
    set deck [join {
        "seeded draw" ".param draw = agauss(0, 1, 1)" "v1 a 0 {draw}" "r1 a 0 1k"
        ".control" "op" "let drawn = v(a)" "print drawn" ".endc" ".end"} \n]
    set draws {}
    foreach {name seed} {first 7 second 7 third 8} {
        set log [ngspice::run [run_folder seed_$name] $deck $seed]
        lappend draws [dict get [ngspice::figures $log drawn] drawn]
    }
    list [expr {[lindex $draws 0] == [lindex $draws 1]}] [expr {[lindex $draws 0] == [lindex $draws 2]}]
} -result {1 0}

cleanupTests
