# Report writer tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer chain.tcl]
source [file join $root sizer reports.tcl]

set spec [spec::read [file join $root specs ifvga.tcl]]
set inputs [chain::inputs $spec]

# Section rows of the report
# One state whose predicted and simulated sink margins differ, in both
# orders, so that each column shows its own figure.
proc section_row {predicted simulated} {
    set row [dict create name six state high ceiling 1.37 \
        design {units 2 low_units 1 length 1.3e-7 k 0} \
        operating {unit 109e-6 load 2214.0 degeneration 254.0} \
        predicted [dict create gain_70mhz_db 6.02 rolloff_db 0.061 sink_margin $predicted] \
        simulated [dict create gain_70mhz_db 5.98 rolloff_db 0.065 sink_margin $simulated]]
    set text [reports::section_row $row]
    puts "reports: $text"
    return $text
}

test row-margins {a predicted sink margin of 49 mV and a simulated one of 51 mV show as 49 / 51} -body {
    string trim [lindex [split [string trim [section_row 0.049 0.051] |] |] end]
} -result {49 / 51}

test row-margins-reversed {a predicted sink margin of 51 mV and a simulated one of 49 mV show as 51 / 49} -body {
    string trim [lindex [split [string trim [section_row 0.051 0.049] |] |] end]
} -result {51 / 49}

test row-whole {the row gives the sub-pair width, current, resistors, alpha, k, ceiling, gains and roll-offs} -body {
    section_row 0.049 0.051
} -result {| six | high | 20 | 0.13 | 218.0 | 2214 | 254 | 0.50 | 0.00 | 1.37 | 6.02 / 5.98 | 0.061 / 0.065 | 49 / 51 |}

# Chain bench lines of the report
# A made-up record of one point whose gain is exactly 3 dB a code, inside
# every locked limit, with its worst sink just either side of the margin.
proc bench_record {margin} {
    set codes [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set codes $code [dict create gain_70mhz_db [expr {3.0 * $code}] idd_ma 1.0]
    }
    return [dict create case [dict create command "bin/veestepsizer chain-bench -points ci" codes $codes \
        steps [lrepeat 15 3.0] droop_db 0.3 worst_margin $margin worst_sink xsection8.xtaillow1.xsink]]
}

proc bench_misses {margin} {
    set misses [lsearch -all -inline [reports::chain_bench_lines $::inputs {} [bench_record $margin]] "- *"]
    puts "reports: worst sink at [expr {$margin * 1e3}] mV: $misses"
    return $misses
}

test bench-margin-short {a worst sink 1 mV under the margin is listed with how far short it is} -body {
    bench_misses 0.049
} -result {{- headroom at case: xsection8.xtaillow1.xsink has 49 mV of VDS over Vdsat, 1 mV short of 50 mV}}

test bench-margin-inside {a worst sink 1 mV over the margin is not listed} -body {
    bench_misses 0.051
} -result {}

cleanupTests
