# Thesis layer tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer thesis.tcl]

set example_spec [file join $root specs thesis_example.tcl]
set fixture_path [file join $root tests fixtures thesis_example.txt]

# Read a fixture of figure, value, tolerance, unit and source
# A line that is not five fields, or whose value or tolerance is no number,
# is an error.
proc read_fixture {path} {
    if {![file readable $path]} {
        error "fixture: no fixture at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # Parse each line
    set fixture [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "fixture: $path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields name value tolerance unit source
        foreach {what text} [list value $value tolerance $tolerance] {
            if {![string is double -strict $text]} {
                error "fixture: $path line $number has a $what that is no number: $text"
            }
        }
        if {[dict exists $fixture $name]} {
            error "fixture: $path line $number repeats $name"
        }
        dict set fixture $name [list $value $tolerance $unit [string map {_ " "} $source]]
    }
    return $fixture
}

# Hold one computed figure against its fixture line
# Returns an empty string when it matches, else what is wrong.
proc compare_figure {figures name line} {
    lassign $line printed tolerance unit source
    if {![dict exists $figures $name]} {
        return "$name is in the fixture but not computed"
    }
    lassign [dict get $figures $name] value computed_unit computed_source
    if {$computed_unit ne $unit} {
        return "$name is computed in $computed_unit, the fixture has $unit"
    }
    if {$computed_source ne $source} {
        return "$name is computed from $computed_source, the fixture has $source"
    }
    if {abs($value - $printed) > $tolerance} {
        return [format "%s computed %.6g %s, printed %s +/- %s %s" \
            $name $value $unit $printed $tolerance $unit]
    }
    return ""
}

# List the figures that differ from the fixture or that only one side holds
proc mismatches {figures fixture} {
    set names {}
    dict for {name line} $fixture {
        set problem [compare_figure $figures $name $line]
        if {$problem ne ""} {
            puts "  mismatch: $problem"
            lappend names $name
        }
    }
    foreach name [dict keys $figures] {
        if {![dict exists $fixture $name]} {
            puts "  mismatch: $name is computed but not in the fixture"
            lappend names $name
        }
    }
    return $names
}

# Text of the example specification
proc case_spec {} {
    global example_spec
    set handle [open $example_spec]
    set text [read $handle]
    close $handle
    return $text
}

# Run the command line
# Returns the exit status and the output with stderr folded in.
proc run_command {args} {
    global root
    set script [file join $root bin veestepsizer]
    if {![catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind process status
    if {$kind ne "CHILDSTATUS"} {
        error "tests: $script did not run: $output"
    }

    # Drop the line that exec adds for a failed child
    return [list $status [regsub {\n?child process exited abnormally$} $output ""]]
}

# Work the example and the table, and read the fixture once
# Every figure is computed from specs/thesis_example.tcl and held against
# the printed one in tests/fixtures/thesis_example.txt, never read back.
puts "thesis: working the example and Table 3.1 from $example_spec"
set spec [spec::read $example_spec]
set figures [thesis::figures $spec]
set fixture [read_fixture $fixture_path]
puts "thesis: [dict size $figures] figures computed, [dict size $fixture] in the fixture"

# Figures of the worked example and Table 3.1
# Each figure is a test of its own, so that a printed figure that does not
# follow from the printed inputs is listed alone.

test thesis-figures {the computed figures and the fixture hold the same names} -body {
    list [lsort [dict keys $figures]] [lsort [dict keys $fixture]]
} -match glob -result [list [lsort [dict keys $fixture]] *]

dict for {name line} $fixture {
    test thesis-figure-$name "$name matches the thesis" -body [format {
        lassign [dict get $::figures %1$s] value unit source
        lassign [dict get $::fixture %1$s] printed tolerance
        puts [format "thesis: %%-34s %%10.5g computed, %%s +/- %%s %%s, %%s" \
            %1$s $value $printed $tolerance $unit $source]
        compare_figure $::figures %1$s [dict get $::fixture %1$s]
    } [list $name]] -result {}
}

# Equations the example does not use

test thesis-gain-round-trip {equation 3.9 gives back the gain that equation 3.13 sized for} -body {
    set impedance [thesis::output_impedance 845 70e6 0.60e-12]
    set intrinsic [thesis::intrinsic_resistance 1e-3 0.026]
    set degeneration [thesis::degeneration $impedance 15.849 1.0 $intrinsic]
    format %.4f [thesis::stage_gain $impedance $intrinsic 1.0 $degeneration]
} -result 15.8490

test thesis-rolloff-round-trip {equation 3.10 gives the allocation at the maximum resistor} -body {
    set load [thesis::collector_resistance 0.3 70e6 0.60e-12 0.2]
    format %.4f [thesis::rolloff_db [expr {$load * 1.2}] 70e6 0.60e-12]
} -result 0.3000

# Planted bug: the printed form of equation 3.12

test thesis-printed-tail {the printed form of equation 3.12 misses the low-state figures} -body {
    set folder [run_folder thesis_printed_tail]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root sizer thesis.tcl] [file join $root sizer spec.tcl] $folder
    puts "thesis: planting tests/cases/thesis_printed_tail.patch in $folder"
    exec patch --quiet [file join $folder thesis.tcl] [file join $root tests cases thesis_printed_tail.patch]

    # Work the example with the patched copy
    set child [interp create]
    $child eval [list source [file join $folder thesis.tcl]]
    set planted [$child eval [list thesis::example $spec]]
    interp delete $child
    puts [format "thesis: planted tail %.1f uA, Re %.1f ohm" \
        [lindex [dict get $planted tail_current_low] 0] [lindex [dict get $planted degeneration_low] 0]]

    # Show which figures it misses
    set missed [mismatches $planted $fixture]
    lmap name {tail_current_low degeneration_low load_resistor degeneration_high} {
        expr {$name in $missed}
    }
} -result {1 1 0 0}

# Stated followers of Table 3.1

test table-follower-garbled {a stage's I_EF that is no number is refused} -body {
    set garbled $spec
    dict set garbled table_follower_current_12 66uA
    thesis::figures $garbled
} -returnCodes error -result {spec: table_follower_current_12 is not a number: 66uA}

test table-follower-missing {a stage without its R_EF is refused} -body {
    set lacking $spec
    dict unset lacking table_follower_resistor_3
    thesis::figures $lacking
} -returnCodes error -result {spec: table_follower_resistor_3 is missing}

test table-follower-zero {a stage's I_EF of 0 is refused by equation 3.32} -body {
    set zero $spec
    dict set zero table_follower_current_6 0
    thesis::figures $zero
} -returnCodes error -result {thesis: follower current of 0 A is not above 0 A}

# Least and greatest gain of a row

test gain-bounds-low-first {unequal errors, the lower first, give the least and the greatest} -body {
    thesis::gain_bounds 12.0 {-0.5 0.25}
} -result {11.5 12.25}

test gain-bounds-high-first {unequal errors, the higher first, give the same bounds} -body {
    thesis::gain_bounds 12.0 {0.25 -0.5}
} -result {11.5 12.25}

test gain-bounds-none {a gain with no errors is refused} -body {
    thesis::gain_bounds 12.0 {}
} -returnCodes error -result {thesis: no errors to bound a gain of 12.0 dB}

test table-row-follower {the row's bounds move with the follower gain and its error} -body {
    set row [dict create load 845.0 impedance 825.0 gain_db 12.0 tails {740e-6 740e-6} \
        degenerations {753.0 136.0} follower_current 66e-6 follower_resistor 39e3]
    set worked [dict create]
    thesis::table_row worked [thesis::inputs $spec] $row
    set follower [lindex [dict get $worked table_follower_gain_12] 0]
    set error [lindex [dict get $worked table_gain_error_high_12] 0]
    puts [format "thesis: 12 dB row, follower %.4f dB, error %.3f dB" $follower $error]
    format "%.3f %.3f" [expr {[lindex [dict get $worked table_gain_least_high_12] 0] - 12.0}] \
        [expr {[lindex [dict get $worked table_gain_greatest_high_12] 0] - 12.0}]
} -result {-0.642 0.464}

# Limits of the equations

test thesis-tolerance-one {a resistor tolerance of 1 is refused} -body {
    thesis::collector_resistance 0.3 70e6 0.60e-12 1.0
} -returnCodes error -result {thesis: resistor tolerance of 1 is not at least 0 and below 1}

test thesis-tolerance-below-one {a resistor tolerance of 0.99 works} -body {
    format %.1f [thesis::collector_resistance 0.3 70e6 0.60e-12 0.99]
} -result 509.2

test thesis-tolerance-negative {a negative resistor tolerance is refused} -body {
    thesis::tail_current 0.5 845 -0.01
} -returnCodes error -result {thesis: resistor tolerance of -0.01 is not at least 0 and below 1}

test thesis-tolerance-zero {a resistor tolerance of 0 works} -body {
    format %.1f [expr {1e6 * [thesis::tail_current 0.5 845 0]}]
} -result 591.7

test thesis-tail-tolerance-one {a resistor tolerance of 1 is refused for the tail} -body {
    thesis::tail_current 0.5 845 1.0
} -returnCodes error -result {thesis: resistor tolerance of 1 is not at least 0 and below 1}

test thesis-frequency-zero {a frequency of 0 is refused} -body {
    thesis::collector_resistance 0.3 0 0.60e-12 0.2
} -returnCodes error -result {thesis: frequency of 0 Hz is not above 0 Hz}

test thesis-capacitance-zero {a capacitance of 0 is refused} -body {
    thesis::output_impedance 845 70e6 0
} -returnCodes error -result {thesis: capacitance of 0 F is not above 0 F}

test thesis-current-zero {a collector current of 0 is refused} -body {
    thesis::intrinsic_resistance 0 0.026
} -returnCodes error -result {thesis: collector current of 0 A is not above 0 A}

test thesis-follower-current-zero {a follower current of 0 is refused} -body {
    thesis::follower_gain_db 845 57 0.026 0 11e3
} -returnCodes error -result {thesis: follower current of 0 A is not above 0 A}

test thesis-follower-headroom {a supply that leaves the follower no headroom is refused} -body {
    thesis::follower_resistor 2.0 2e-3 845 0.2 0.8 0.3 198e-6
} -returnCodes error -result {thesis: follower headroom of -0.114 V is not above 0 V}

test thesis-degeneration-below-zero {a gain that leaves Re just below 0 is refused} -body {
    set impedance [thesis::output_impedance 845 70e6 0.60e-12]
    set limit [expr {$impedance / (1.0 + 26.0)}]
    thesis::degeneration $impedance [expr {$limit * 1.000001}] 1.0 26.0
} -returnCodes error -match glob -result {thesis: gain of 30.546* leaves a degeneration of -2.7e-05 ohm, below 0 ohm}

test thesis-degeneration-above-zero {a gain that leaves Re just above 0 works} -body {
    set impedance [thesis::output_impedance 845 70e6 0.60e-12]
    set limit [expr {$impedance / (1.0 + 26.0)}]
    set degeneration [thesis::degeneration $impedance [expr {$limit * 0.999999}] 1.0 26.0]
    expr {$degeneration > 0 && $degeneration < 1e-4}
} -result 1

test thesis-temperature-ratio {a coefficient that turns the gain over is refused} -body {
    thesis::temperature_error_db -0.02 60
} -returnCodes error -result {thesis: gain ratio over the temperature swing of -0.2 V/V is not above 0 V/V}

# Specification files

test spec-missing {a missing specification is an error} -body {
    spec::read [file join $root specs nowhere.tcl]
} -returnCodes error -match glob -result {spec: no specification at */specs/nowhere.tcl}

test spec-garbled {a specification that does not parse is an error} -body {
    spec::read [file join $root tests cases thesis_garbled.tcl]
} -returnCodes error -match glob -result {spec: *thesis_garbled.tcl is not valid Tcl: missing close-brace}

test spec-no-spec {a specification that sets no spec is an error} -body {
    spec::read [file join $root tests cases thesis_no_spec.tcl]
} -returnCodes error -match glob -result {spec: *thesis_no_spec.tcl sets no spec dict}

test spec-safe {a specification cannot open files} -body {
    set folder [run_folder spec_safe]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder opener.tcl]
    set handle [open $path w]
    puts $handle "dict set spec text \[read \[open $path\]\]"
    close $handle
    spec::read $path
} -returnCodes error -match glob -result {spec: *opener.tcl is not valid Tcl: invalid command name "open"}

test spec-not-number {an input that is no number is an error} -body {
    set garbled $spec
    dict set garbled load_capacitance 0.60pF
    thesis::example $garbled
} -returnCodes error -result {spec: load_capacitance is not a number: 0.60pF}

test spec-lacking {a specification that lacks one input is an error} -body {
    set lacking $spec
    dict unset lacking rolloff_db
    thesis::example $lacking
} -returnCodes error -result {spec: rolloff_db is missing}

test spec-table-garbled {a table gain that is no number is an error} -body {
    set garbled $spec
    dict set garbled table_gains_db {12 six 3}
    thesis::example $garbled
} -returnCodes error -result {spec: table_gains_db is not a number: six}

test spec-low-bound {a value at its low bound works, just below it fails} -body {
    list [spec::number {beta 1} beta 1] [catch {spec::number {beta 0.99} beta 1} message] $message
} -result {1 1 {spec: beta of 0.99 is below its lower bound 1}}

test spec-high-bound {a value just below its high bound works, at it fails} -body {
    list [spec::number {share 0.99} share 0 1] [catch {spec::number {share 1} share 0 1} message] $message
} -result {0.99 1 {spec: share of 1 is not below its upper bound 1}}

test spec-infinite {an infinite value is no number} -body {
    spec::number {frequency Inf} frequency
} -returnCodes error -result {spec: frequency is not a number: Inf}

# Fixture reader

test fixture-missing-line {a fixture that lacks a figure fails the comparison} -body {
    set folder [run_folder thesis_fixture]
    file delete -force $folder
    file mkdir $folder
    set handle [open $fixture_path]
    set text [read $handle]
    close $handle
    set path [file join $folder thesis_example.txt]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^output_impedance\s.*\n} $text ""]
    close $handle

    # Keep what the trimmed fixture adds to the full one's mismatches
    set full [mismatches $figures $fixture]
    lmap name [mismatches $figures [read_fixture $path]] {
        if {$name in $full} continue
        set name
    }
} -result output_impedance

test fixture-garbled {a fixture value that is no number is refused} -body {
    read_fixture [file join $root tests cases thesis_fixture_garbled.txt]
} -returnCodes error -match glob -result {fixture: *thesis_fixture_garbled.txt line 5 has a value that is no number: 74O}

test fixture-short {a fixture line of four fields is refused} -body {
    read_fixture [file join $root tests cases thesis_fixture_short.txt]
} -returnCodes error -match glob -result {fixture: *thesis_fixture_short.txt line 5 has 4 fields, not 5}

test fixture-absent {a missing fixture is refused} -body {
    read_fixture [file join $root tests fixtures nowhere.txt]
} -returnCodes error -match glob -result {fixture: no fixture at */nowhere.txt}

# Command line

test command-example {thesis-example prints the table and exits 0} -body {
    lassign [run_command thesis-example] status output
    puts $output
    list $status [regexp -all -line {^[a-z_]+\s+-?[0-9.]+\s+\S+\s+\S.*$} $output] \
        [regexp -line {^load_resistor\s+844\.5\s+ohm\s+3\.16$} $output] \
        [regexp -all -line {^\d+/0 dB\s+844\.5\s} $output] \
        [regexp -line {^Total low-gain error -2\.456 dB, total high-gain error \+1\.684 dB} $output]
} -result {0 22 1 4 1}

test command-follower-missing {thesis-example with a stage's I_EF missing stops with one line} -body {
    set folder [run_folder thesis_follower]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder no_follower.tcl]
    set handle [open $path w]
    puts $handle [regsub -line {^dict set spec table_follower_current_6 .*$} [case_spec] ""]
    close $handle
    run_command thesis-example $path
} -result {1 {spec: table_follower_current_6 is missing}}

test command-missing-spec {thesis-example with a missing spec exits 1} -body {
    run_command thesis-example [file join $root specs nowhere.tcl]
} -match glob -result {1 {spec: no specification at */specs/nowhere.tcl}}

test command-usage {thesis-example with two specs exits 2} -body {
    run_command thesis-example one.tcl two.tcl
} -result {2 {usage: veestepsizer thesis-example ?spec?}}

cleanupTests
