# Characterisation check tests

source [file join [file dirname [info script]] common.tcl]

test within-inside-high {just inside the tolerance above passes} -body {
    format %.4f [characterise::within 1.0299 1.0 0.03 figure]
} -result 0.0299

test within-past-high {just past the tolerance above fails} -body {
    characterise::within 1.0301 1.0 0.03 figure
} -returnCodes error -match glob -result {characterise: figure is 1.03 against 1, +3.01 % past the 3.00 % tolerance}

test within-inside-low {just inside the tolerance below passes} -body {
    format %.4f [characterise::within 0.9701 1.0 0.03 figure]
} -result -0.0299

test within-past-low {just past the tolerance below fails} -body {
    characterise::within 0.9699 1.0 0.03 figure
} -returnCodes error -match glob -result {characterise: figure is 0.9699 against 1, -3.01 % past*}

test within-garbled {a figure that is no number fails} -body {
    characterise::within 5.8e+0x2 590 0.03 resistance
} -returnCodes error -result {characterise: resistance has a value that is not a number: 5.8e+0x2}

test within-zero {an expected value of zero fails} -body {
    characterise::within 1e-9 0 0.03 current
} -returnCodes error -result {characterise: current has no expected value}

test below-inside {just under the limit passes} -body {
    characterise::below 0.999e-3 1e-3 off
} -result 0.999e-3

test below-past {just over the limit fails} -body {
    characterise::below 1.001e-3 1e-3 off
} -returnCodes error -result {characterise: off is 0.001001, over its limit of 0.001}

test below-garbled {a missing figure fails} -body {
    characterise::below {} 1e-3 off
} -returnCodes error -result {characterise: off has a value that is not a number: }

test sigma-orders {the sigma is the same in both orders} -body {
    list [format %.4f [characterise::sigma {1 2 3 7}]] [format %.4f [characterise::sigma {7 3 2 1}]]
} -result {2.6300 2.6300}

test sigma-one {a sigma of one value fails} -body {
    characterise::sigma 3.9e-3
} -returnCodes error -result {characterise: a sigma needs two values or more, not 1}

test kit-sections {the scope picks the right corner section} -body {
    list [characterise::kit_value cornerRES.lib rsh_rppd {lib res_bcs}] \
        [characterise::kit_value cornerRES.lib rsh_rppd {lib res_wcs}] \
        [characterise::kit_value cornerRES.lib rsh_rppd {lib res_typ}]
} -result {234.0 286.0 260.0}

test kit-subcircuit {the scope picks the rppd head among the resistors} -body {
    characterise::kit_value resistors_mod.lib rzspec {subckt rppd}
} -result 35e-6

test kit-missing-parameter {a parameter the kit lacks fails} -body {
    characterise::kit_value cornerRES.lib rsh_nokit {lib res_typ}
} -returnCodes error -result {characterise: cornerRES.lib has no parameter rsh_nokit}

test kit-missing-section {a section the kit lacks fails} -body {
    characterise::kit_value cornerRES.lib rsh_rppd {lib res_nokit}
} -returnCodes error -result {characterise: cornerRES.lib has no lib res_nokit}

test kit-missing-file {a model file the kit lacks fails} -body {
    characterise::kit_value nokit.lib rsh_rppd
} -returnCodes error -match glob -result {characterise: kit model file */nokit.lib is missing}

test schematic-sizes {the schematic gives the unit resistor's sizes} -body {
    set sizes [characterise::schematic_sizes unit_res xbody]
    list [dict get $sizes w] [dict get $sizes l] [dict get $sizes ng]
} -result {1e-6 2e-6 1}

test schematic-missing-instance {an instance the schematic lacks fails} -body {
    characterise::schematic_sizes unit_res xnone
} -returnCodes error -match glob -result {characterise: * has no instance xnone}

test merge-over {given conditions replace the defaults} -body {
    characterise::merge {temp 95 res wcs}
} -result {temp 95 mos tt res wcs}

test merge-unknown {an unknown condition fails} -body {
    characterise::merge {corner ss}
} -returnCodes error -result {characterise: unknown condition corner}

# Build a list of samples with a known sigma
proc samples {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$index % 2 ? 1e-3 : -1e-3}]
    }
    return $values
}

test sample-sigma {the kept samples give the printed sigma} -body {
    set values [samples 400]
    set printed [characterise::sigma $values]
    expr {[characterise::sample_sigma $values 400 $printed] == $printed}
} -result 1

test sample-sigma-past {a printed sigma just past the kept one fails} -body {
    set values [samples 400]
    characterise::sample_sigma $values 400 [expr {[characterise::sigma $values] * 1.000011}]
} -returnCodes error -result {characterise: the kept samples give a sigma of 0.00100125 and the deck printed 0.00100126}

test sample-sigma-short {a samples file one row short fails} -body {
    characterise::sample_sigma [samples 399] 400 1e-3
} -returnCodes error -result {characterise: the match bench kept 399 samples and printed a count of 400, not 400}

test sample-sigma-count {a printed count one short fails} -body {
    characterise::sample_sigma [samples 400] 399 1e-3
} -returnCodes error -result {characterise: the match bench kept 400 samples and printed a count of 399, not 400}

test write-samples {samples are written in millivolts with their numbers} -body {
    set path [file join [run_folder csv] samples.csv]
    file mkdir [file dirname $path]
    characterise::write_samples $path {1.5e-3 -2.25e-3}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text
} -result "sample,match_mv\n1,1.500000\n2,-2.250000\n"

cleanupTests
