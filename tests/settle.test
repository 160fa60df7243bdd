# Bias settling and summary tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root benches bias settle.tcl]
source [file join $root benches bias summary.tcl]

set cases [file join $root tests cases settle]

# Run a script and return its exit status and output
proc run_script {script arguments} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root benches bias $script] {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Place a case in a run folder under the name a mode reads
proc run_case {name mode} {
    global cases
    set folder [run_folder settle_$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases $name.data] [file join $folder $mode.data]
    return $folder
}

# Report a measured settling time against its hand figure
proc report {name result hand} {
    puts [format "settle: %s %s %.4f us, by hand %.4f us" $name [dict get $result figure] \
        [dict get $result value] $hand]
}

# Settling times of every line, after the event, in us
proc line_times {result} {
    set times {}
    dict for {line found} [dict get $result signals] {
        lappend times $line [format %.4f [expr {1e6 * ([dict get $found time] - [dict get $result event])}]]
    }
    return $times
}

# settled.data: sleep falls at 2 us and every line but vcm1 steps from 0 V
# to its final value between 2 and 3 us. vcm1 reads 0.915 V at 4 us and
# 0.919 V at 5 us against 0.920 V final, so it enters its 2 mV band at
# 0.918 V, 4 + (0.918 - 0.915) / (0.919 - 0.915) = 4.75 us, and the wake
# time is 4.75 - 2 = 2.75 us. The event is the last sample with sleep
# still high, 2 us, which settle::measure gives in s.
test settle-hand {a settled wake gives the time worked out by hand} -body {
    set result [settle::measure [file join $cases settled.data] wake]
    report settled $result 2.75
    puts [format "settle: settled event %.4f us, by hand 2.0000 us" [expr {1e6 * [dict get $result event]}]]
    list [dict get $result figure] [format %.4f [dict get $result value]] [format %.4f [expr {1e6 * [dict get $result event]}]]
} -result {wake_us 2.7500 2.0000}

# nbias steps from 0 to 0.35 V between 2 and 3 us, so it enters its 1 mV
# band at 2 + 0.349 / 0.35 us, 0.9971 us after the fall of sleep.
test settle-lines {each line settles at its own time} -body {
    line_times [settle::measure [file join $cases settled.data] wake]
} -result {nbias 0.9971 ncas 0.9987 vcm1 2.7500 vcm2 0.9978 inp 0.9978 inn 0.9978 supply 0.9983}

test settle-command {the command prints the wake time of a run folder} -body {
    lindex [split [lindex [run_script settle.tcl [list wake [run_case settled wake]]] 1] \n] end
} -result {wake_us = 2.7500}

# startup.data: vdd ramps from 0 V at 0 us. supply reads 1.18 V at 3 us and
# 1.19 V from 4 us, so it enters its 2 mV band at 1.188 V, 3.8 us after the
# start of the ramp.
test settle-startup {a start-up counts from the start of the supply ramp} -body {
    set result [settle::measure [file join $cases startup.data] startup]
    report startup $result 3.8
    list [dict get $result figure] [format %.4f [dict get $result value]]
} -result {startup_us 3.8000}

# past.data is settled.data with nbias 1.01 mV over its final value at
# 15 us, inside the last 10 us of a run that ends at 22 us.
test settle-past {a line just past its band in the last 10 us fails} -body {
    settle::measure [file join $cases past.data] wake
} -returnCodes error -match glob -result {settle: nbias enters its 1 mV band only at 15.010 us, inside the last 10 us of *past.data, so the run cannot tell settled from still moving}

test settle-past-command {the command fails on a line past its band and prints no figure} -body {
    lassign [run_script settle.tcl [list wake [run_case past wake]]] status output
    list $status [regexp -line {^wake_us\s*=} $output] [llength [split $output \n]]
} -result {1 0 1}

# inside.data is settled.data with nbias 0.99 mV over its final value at
# 15 us, which its 1 mV band holds.
test settle-inside {a line just inside its band in the last 10 us is settled} -body {
    format %.4f [dict get [settle::measure [file join $cases inside.data] wake] value]
} -result 2.7500

# later_vcm1.data: ncas enters its band at 3 + 0.004 / 0.005 = 3.8 us and
# vcm1 at 5 + 0.008 / 0.010 = 5.8 us. later_ncas.data swaps the two
# times. Either way the later line sets the wake time, 3.8 us.
test settle-later-vcm1 {the later of two lines is picked when it comes last} -body {
    set result [settle::measure [file join $cases later_vcm1.data] wake]
    report later_vcm1 $result 3.8
    list [format %.4f [dict get $result value]] [dict get [line_times $result] ncas] [dict get [line_times $result] vcm1]
} -result {3.8000 1.8000 3.8000}

test settle-later-ncas {the later of two lines is picked when it comes first} -body {
    set result [settle::measure [file join $cases later_ncas.data] wake]
    report later_ncas $result 3.8
    list [format %.4f [dict get $result value]] [dict get [line_times $result] ncas] [dict get [line_times $result] vcm1]
} -result {3.8000 3.8000 1.8000}

test settle-missing {a data file that is not there fails} -body {
    settle::measure [file join $cases nowhere.data] wake
} -returnCodes error -match glob -result {settle: ngspice: no data at *nowhere.data}

test settle-missing-command {the command fails with status 1 on a folder without data} -body {
    set folder [run_folder settle_empty]
    file delete -force $folder
    file mkdir $folder
    lassign [run_script settle.tcl [list wake $folder]] status output
    list $status [string match {settle: ngspice: no data at *wake.data} $output]
} -result {1 1}

test settle-column {a file without the inn column fails} -body {
    settle::measure [file join $cases no_inn.data] wake
} -returnCodes error -match glob -result {settle: ngspice: *no_inn.data has no column v(inn)}

test settle-garbled {a value that is no number fails} -body {
    settle::measure [file join $cases garbled.data] wake
} -returnCodes error -match glob -result {settle: ngspice: *garbled.data line 9 has a value that is no number: 3.50000x0000e-01}

test settle-garbled-command {the command fails with status 1 on a garbled file} -body {
    lindex [run_script settle.tcl [list wake [run_case garbled wake]]] 0
} -result 1

test settle-short {a file of too few rows fails} -body {
    settle::measure [file join $cases short.data] wake
} -returnCodes error -match glob -result {settle: *short.data has 3 rows in its last 10 us, fewer than the 10 that show a line settled}

# ends_short.data: sleep is last high at 10.01 us and the run ends at
# 20 us, 9.99 us after the event, so the hold window of 10 us would reach
# back before the fall of sleep.
test settle-ends-short {a run that ends 9.99 us after the event fails} -body {
    settle::measure [file join $cases ends_short.data] wake
} -returnCodes error -match glob -result {settle: *ends_short.data ends 9.990 us after the fall of sleep, short of the 10 us that must show every line settled}

# ends_inside.data: sleep is last high at 9.99 us and every line steps to
# its final value by 9.995 us, in a run that ends at 20 us, 10.01 us after
# the event. ncas enters its 1 mV band last, at 0.779 / 0.78 of the step,
# 0.005 * 0.779 / 0.78 = 0.00499 us after the event.
test settle-ends-inside {a run that ends 10.01 us after the event is measured} -body {
    set result [settle::measure [file join $cases ends_inside.data] wake]
    report ends_inside $result 0.0050
    list [format %.4f [dict get $result value]] [format %.4f [expr {1e6 * [dict get $result event]}]]
} -result {0.0050 9.9900}

# time_repeated.data is settled.data with the row of 15 us at 14 us, the
# time of the row before it.
test settle-time-repeated {a time equal to the one before fails} -body {
    settle::measure [file join $cases time_repeated.data] wake
} -returnCodes error -match glob -result {settle: *time_repeated.data line 17 has a time that does not rise: 1.4000000000e-05}

test settle-no-event {a wake file whose sleep never falls fails} -body {
    settle::measure [file join $cases no_fall.data] wake
} -returnCodes error -match glob -result {settle: the sleep column of *no_fall.data never leaves its first value, so the run does not show the fall of sleep}

test settle-mode {an unknown mode fails} -body {
    settle::measure [file join $cases settled.data] sleep
} -returnCodes error -result {settle: the mode is one of wake, startup, not 'sleep'}

# values_forward.csv holds the worst wake time last, the worst start-up time
# first and the worst sleep current in the middle, and values_reversed.csv
# holds the same lines in the other order. values_forward.csv also holds a
# line of a row over samples, whose place is quoted around a comma, and the
# summary passes over it.
set worst_by_hand {wake_us {1.27 ff_bcs -25 us schematic} startup_us {38.5 ss_wcs -25 us schematic} isleep_ua {0.078 ff_bcs 95 uA schematic}}

test summary-forward {the worst of each figure is picked in one order} -body {
    summary::worst [summary::read_values [file join $cases values_forward.csv]]
} -result $worst_by_hand

test summary-reversed {the worst of each figure is picked in the other order} -body {
    summary::worst [summary::read_values [file join $cases values_reversed.csv]]
} -result $worst_by_hand

test summary-command {the command prints the table of the worst values} -body {
    lassign [run_script summary.tcl [list [file join $cases values_forward.csv]]] status output
    puts $output
    list $status [lrange [split $output \n] 3 end]
} -result {0 {{| wake_us | 1.27 | us | ff_bcs | -25 | schematic |} {| startup_us | 38.5 | us | ss_wcs | -25 | schematic |} {| isleep_ua | 0.078 | uA | ff_bcs | 95 | schematic |}}}

test summary-missing {a values file that is not there fails with status 1} -body {
    run_script summary.tcl [list [file join $cases nowhere.csv]]
} -match glob -result {1 {summary: no values at *nowhere.csv}}

test summary-figure {a values file without the sleep current fails with status 1} -body {
    run_script summary.tcl [list [file join $cases values_no_sleep.csv]]
} -result {1 {summary: no value of isleep_ua, row bias_sleep_current}}

test summary-garbled {a value that is no number fails with status 1} -body {
    run_script summary.tcl [list [file join $cases values_garbled.csv]]
} -match glob -result {1 {summary: *values_garbled.csv line 6 has a value that is no finite number: 31.2x}}

# values_header.csv holds the lines of values_forward.csv without its
# gain row, with the value and unit columns swapped in the header and in
# every line.
test summary-header {a values file with the unit before the value fails with status 1} -body {
    run_script summary.tcl [list [file join $cases values_header.csv]]
} -match glob -result {1 {summary: *values_header.csv does not begin with the header row,where,value,unit,netlist}}

# values_no_temperature.csv names no temperature in the place of its
# ff_bcs wake line.
test summary-temperature {a bias line without its temperature fails with status 1} -body {
    run_script summary.tcl [list [file join $cases values_no_temperature.csv]]
} -match glob -result {1 {summary: *values_no_temperature.csv line 4 names no corner and temperature: ff_bcs ccouple=10p}}

cleanupTests
