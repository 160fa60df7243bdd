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

test fill-parameters {a fill sets a parameter and a model section} -body {
    set text [ngspice::fill [file join $root tests cases filled_deck.sp] \
        {temp 95 length 0.13u} {cornerMOSlv.lib mos_ss}]
    regexp -all -inline -line {^\.(?:param (?:temp|length)|lib cornerMOSlv\.lib) .*$} $text
} -result {{.param temp = 95} {.param length = 0.13u} {.lib cornerMOSlv.lib mos_ss}}

test fill-missing-parameter {a parameter the deck lacks is an error} -body {
    ngspice::fill [file join $root tests cases filled_deck.sp] {width 5u}
} -returnCodes error -match glob -result {ngspice: deck *filled_deck.sp has 0 .param lines for width, not one}

test fill-twice {a parameter the deck sets twice is an error} -body {
    ngspice::fill [file join $root tests cases filled_deck.sp] {twice 3}
} -returnCodes error -match glob -result {ngspice: deck *filled_deck.sp has 2 .param lines for twice, not one}

test fill-missing-section {a model file the deck does not load is an error} -body {
    ngspice::fill [file join $root tests cases filled_deck.sp] {} {cornerHBT.lib hbt_typ}
} -returnCodes error -match glob -result {ngspice: deck *filled_deck.sp has 0 .lib lines for cornerHBT.lib, not one}

test fill-section-twice {a model file the deck loads twice is an error} -body {
    ngspice::fill [file join $root tests cases filled_deck.sp] {} {cornerRES.lib res_bcs}
} -returnCodes error -match glob -result {ngspice: deck *filled_deck.sp has 2 .lib lines for cornerRES.lib, not one}

test fill-missing-deck {a deck that is not there is an error} -body {
    ngspice::fill [file join $root benches leaf nowhere.sp] {temp 27}
} -returnCodes error -match glob -result {ngspice: no deck at *nowhere.sp}

test columns-read {wrdata columns are read by name} -body {
    ngspice::columns [file join $root tests cases columns_good.data] match
} -result {match {1.17891599e-03 -5.98288614e-03 2.5e-03}}

test columns-missing-file {a data file that is not there is an error} -body {
    ngspice::columns [file join $root tests cases nowhere.data] match
} -returnCodes error -match glob -result {ngspice: no data at *nowhere.data}

test columns-missing-name {a column the file lacks is an error} -body {
    ngspice::columns [file join $root tests cases columns_good.data] current
} -returnCodes error -match glob -result {ngspice: *columns_good.data has no column current}

test columns-short {a row with a missing value is an error} -body {
    ngspice::columns [file join $root tests cases columns_short.data] match
} -returnCodes error -match glob -result {ngspice: *columns_short.data line 3 has 1 values for 2 columns}

test columns-garbled {a value that is no number is an error} -body {
    ngspice::columns [file join $root tests cases columns_garbled.data] match
} -returnCodes error -match glob -result {ngspice: *columns_garbled.data line 3 has a value that is no number: -5.9828861x4e-03}

test columns-empty {a file of names and no rows is an error} -body {
    ngspice::columns [file join $root tests cases columns_empty.data] match
} -returnCodes error -match glob -result {ngspice: *columns_empty.data has no rows}

test run-input {a deck includes a copied input by its bare name} -body {
    set log [ngspice::run [run_folder input] [join {
        "input" ".include divider.spice" "v1 a 0 1.2" "x1 a b divider"
        ".control" "op" "let divided = v(b)" "print divided" ".endc" ".end"} \n] 1 \
        [list [file join $root tests cases divider.spice]]]
    format %.4f [dict get [ngspice::figures $log divided] divided]
} -result 0.9000

test run-missing-input {a run whose input file is missing is an error} -body {
    ngspice::run [run_folder missing_input] "empty\n.end" 1 [list [file join $root build nowhere unit_res.spice]]
} -returnCodes error -match glob -result {ngspice: input *nowhere/unit_res.spice of the run in * is missing}

test run-input-twice {two inputs of one name are an error before anything is copied} -body {
    ngspice::run [run_folder input_twice] "empty\n.end" 1 \
        [list [file join $root tests cases divider.spice] [file join $root cells unit_res.spice] \
            [file join $root tests cases extracted_wiring.spice] [file join $root tests cases divider.spice]]
} -returnCodes error -match glob -result {ngspice: two inputs of the run in * are named divider.spice: */tests/cases/divider.spice and */tests/cases/divider.spice}

# Checks for the parallel runs
proc divider_deck {ratio} {
    return [join [list "divider" "v1 a 0 1.2" "r1 a b 1k" "r2 b 0 ${ratio}k" \
        ".control" "op" "let divided = v(b)" "print divided" ".endc" ".end"] \n]
}
proc keep_divided {name folder log} {
    global divided
    dict set divided $name [format %.4f [dict get [ngspice::figures $log divided] divided]]
}
proc refuse_second {name folder log} {
    if {$name eq "second"} {
        error "second run refused"
    }
}

test run-all-figures {parallel runs each read their own figures} -setup {
    set divided {}
} -body {
    set runs {}
    foreach {name ratio} {first 1 second 3 third 5} {
        lappend runs [dict create name $name folder [run_folder parallel_$name] deck [divider_deck $ratio]]
    }
    list [ngspice::run_all $runs 2 keep_divided] [lsort -stride 2 $divided]
} -result {{} {first 0.6000 second 0.9000 third 1.0000}}

test run-all-check {a run that its check refuses fails and the others pass} -body {
    set runs {}
    foreach {name ratio} {first 1 second 3} {
        lappend runs [dict create name $name folder [run_folder check_$name] deck [divider_deck $ratio]]
    }
    ngspice::run_all $runs 2 refuse_second
} -result second

test run-all-error {a run whose deck reports an error fails} -body {
    ngspice::run_all [list [dict create name nokit folder [run_folder parallel_nokit] \
        deck [case_text nokit_deck.sp]]] 1
} -result nokit

test run-all-missing-input {a run whose input is missing fails without waiting} -body {
    ngspice::run_all [list [dict create name lost folder [run_folder parallel_lost] \
        deck [divider_deck 1] inputs [list [file join $root build nowhere unit_res.spice]]]] 1
} -result lost

test run-all-workers {a worker count that is no whole number fails} -body {
    ngspice::run_all {} 1.5
} -returnCodes error -result {ngspice: workers must be a whole number of at least 1, not '1.5'}

test run-all-no-workers {no workers at all fails} -body {
    ngspice::run_all {} 0
} -returnCodes error -result {ngspice: workers must be a whole number of at least 1, not '0'}

cleanupTests
