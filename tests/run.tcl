# Project test runner

# Take the test folder from the command line
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
if {[llength $argv] == 1} {
    set here [file normalize [lindex $argv 0]]
}

# Read the listed misses
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            close $handle
            error "tests: $path has a miss without its reason: $line"
        }
        dict set misses $name $reason
    }
    close $handle
    return $misses
}

# Run one test file and collect its results
proc run_file {path} {
    set results [dict create]
    set summary 0
    set pipe [open [list | tclsh $path 2>@1]]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set results $name pass
            puts "  pass $name"
        } elseif {[regexp {^==== (\S+) .*FAILED} $line -> name]} {
            if {![dict exists $results $name]} {
                puts "  FAIL $name"
            }
            dict set results $name fail
        } elseif {[regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $line]} {
            set summary 1
        } elseif {[regexp {^(----|====|\+\+\+\+)} $line]} {
            continue
        } elseif {$line ne ""} {
            puts "    $line"
        }
    }
    if {[catch {close $pipe} message] || !$summary} {
        dict set results "[file rootname [file tail $path]]-file" fail
        puts "  FAIL [file tail $path] ended before its summary"
    }
    return $results
}

set misses [read_misses [file join $here misses]]
set passed 0
set failed 0
set listed {}
set seen {}

# Run the files in name order
foreach path [lsort [glob -directory $here *.test]] {
    puts "tests: [file tail $path]"
    dict for {name result} [run_file $path] {
        lappend seen $name
        if {$result eq "pass"} {
            incr passed
        } elseif {[dict exists $misses $name]} {
            lappend listed $name
        } else {
            incr failed
        }
    }
}

# Report listed misses and stale entries
foreach name $listed {
    puts "tests: listed miss $name: [dict get $misses $name]"
}
dict for {name reason} $misses {
    if {$name ni $seen} {
        puts "tests: tests/misses names $name, which no test file ran"
        incr failed
    } elseif {$name ni $listed} {
        puts "tests: $name is listed as a miss but passes now; take it off tests/misses"
    }
}
puts "tests: [llength $listed] listed misses"
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
