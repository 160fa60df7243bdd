# Exploration driver tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root benches explore run.tcl]
set explore::build [run_folder explore]

test workers-default {no argument gives two workers} -body {
    explore::workers {}
} -result 2

test workers-given {a whole number of workers is taken} -body {
    explore::workers 4
} -result 4

test workers-zero {no workers at all fails} -body {
    explore::workers 0
} -returnCodes error -result {ngspice: workers must be a whole number of at least 1, not '0'}

test workers-garbled {a worker count that is no whole number fails} -body {
    explore::workers 2.5
} -returnCodes error -result {ngspice: workers must be a whole number of at least 1, not '2.5'}

test workers-extra {a second argument fails} -body {
    explore::workers {2 4}
} -returnCodes error -result {usage: tclsh benches/explore/run.tcl ?workers?}

test command-garbled {the command exits 2 on a garbled worker count} -body {
    list [catch {exec tclsh [file join $root benches explore run.tcl] two} message] $message
} -result {1 {ngspice: workers must be a whole number of at least 1, not 'two'}}

test prepare-run {a prepared run names its folder and holds the filled deck} -body {
    set run [explore::prepare_run res_l1 resistor.sp {length 1u}]
    list [file tail [dict get $run folder]] [regexp -line {^\.param length = 1u$} [dict get $run deck]] \
        [dict get $run figures]
} -result {res_l1 1 resistor.sp}

test prepare-missing-deck {a deck that is not there fails} -body {
    explore::prepare_run nowhere nowhere.sp {}
} -returnCodes error -match glob -result {ngspice: no deck at *benches/explore/nowhere.sp}

test prepare-missing-parameter {a parameter the deck lacks fails} -body {
    explore::prepare_run res_l1 resistor.sp {target 12}
} -returnCodes error -match glob -result {ngspice: deck *resistor.sp has 0 .param lines for target, not one}

test run-figures {a run reads every figure of its deck} -body {
    set failed [explore::run_all [list [list res_l2 resistor.sp {length 2u}]] 1]
    list $failed [format %.1f [explore::figure res_l2 resistance]] \
        [format %.1f [explore::figure res_l2 hand]]
} -result {{} 583.8 583.8}

test run-partial {a run that prints only some figures of its deck fails} -setup {
    set partial [file join $root tests cases explore_partial.sp]
    dict set explore::figures explore_partial.sp {resistance squares}
} -body {
    explore::run_all [list [list partial $partial {}]] 1
} -cleanup {
    dict unset explore::figures explore_partial.sp
} -result partial

test run-twice {a run that prints a figure twice fails} -setup {
    dict set explore::figures explore_twice.sp resistance
} -body {
    explore::run_all [list [list twice [file join $root tests cases explore_twice.sp] {}]] 1
} -cleanup {
    dict unset explore::figures explore_twice.sp
} -result twice

test run-unlisted {a run of a deck with no list of figures fails} -body {
    explore::run_all [list [list partial [file join $root tests cases explore_partial.sp] {}]] 1
} -result partial

test run-missing-deck {a run of a missing deck fails and the others go on} -body {
    explore::run_all [list [list gone nowhere.sp {}] [list res_l4 resistor.sp {length 4u}]] 2
} -result gone

test run-missing-alone {a lone run of a missing deck fails without waiting} -body {
    explore::run_all [list [list gone nowhere.sp {}]] 1
} -result gone

test figure-missing {a figure that no run printed fails} -body {
    explore::figure res_l2 knee
} -returnCodes error -result {explore: run res_l2 printed no knee}

cleanupTests
