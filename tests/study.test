# Structure study command tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer study.tcl]

# Chosen chain
# A form with no passing section type keeps a chain without sections.
set empty [dict create form {{6 6 6 6} {6 6} {6} {3}} sections {}]
set full [dict create form {{12 12} {6 6} {6} {3}} sections {{name 12db} {name 6db} {name 3db}}]

test chosen-empty-first {an empty chain ahead of a full one is passed over} -body {
    dict get [study::first_chain [list $empty $full]] form
} -result {{12 12} {6 6} {6} {3}}

test chosen-full-first {a full chain ahead of an empty one is taken} -body {
    dict get [study::first_chain [list $full $empty]] form
} -result {{12 12} {6 6} {6} {3}}

test chosen-first-of-two {of two full chains the first, the better, is taken} -body {
    set other [dict replace $full form {{6 6 6 6} {12} {6} {3}}]
    dict get [study::first_chain [list $empty $other $full]] form
} -result {{6 6 6 6} {12} {6} {3}}

test chosen-none {a study whose chains are all empty fails} -body {
    study::first_chain [list $empty $empty]
} -returnCodes error -result {study: no chain of the study has sections}

# Section rows of the report
# One state whose predicted and simulated sink margins differ, in both
# orders, so that each column shows its own figure.
proc section_row {predicted simulated} {
    set row [dict create name six state high ceiling 1.37 \
        design {units 2 low_units 1 length 1.3e-7 k 0} \
        operating {unit 109e-6 load 2214.0 degeneration 254.0} \
        predicted [dict create gain_70mhz_db 6.02 rolloff_db 0.061 sink_margin $predicted] \
        simulated [dict create gain_70mhz_db 5.98 rolloff_db 0.065 sink_margin $simulated]]
    set text [emit::section_row $row]
    puts "study: $text"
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

cleanupTests
