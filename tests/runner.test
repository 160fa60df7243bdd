# Test runner tests

source [file join [file dirname [info script]] common.tcl]

# Run the runner on a case folder and keep its status and counts
proc run_cases {name} {
    global root
    set status [catch {exec tclsh [file join $root tests run.tcl] [file join $root tests cases runner $name]} output]
    set counts [lsearch -inline -regexp -all [split $output \n] {^tests: \d+ passed}]
    return [list $status [lindex $counts end]]
}

test runner-listed {a failing test listed as a miss does not fail the run} -body {
    run_cases listed
} -result {0 {tests: 1 passed, 0 failed}}

test runner-unlisted {a failing test not listed fails the run} -body {
    run_cases unlisted
} -result {1 {tests: 1 passed, 1 failed}}

test runner-crash {a file that dies before its summary fails the run} -body {
    lindex [run_cases crash] 0
} -result 1

test runner-reasonless {a miss without its reason fails the run} -body {
    exec tclsh [file join $root tests run.tcl] [file join $root tests cases runner reasonless]
} -returnCodes error -match glob -result {*has a miss without its reason: sample-fail*}

cleanupTests
