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

cleanupTests
