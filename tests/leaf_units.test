# Leaf unit size tests

source [file join [file dirname [info script]] common.tcl]

foreach cell {unit_pair tail_switch unit_res} {
    source [file join $root layout leaf $cell.tcl]
}
source [file join $root layout leaf tap_pullup.tcl]

test leaf-contract {each cell supplies its defaults, check and draw} -body {
    lmap cell {unit_pair tail_switch unit_res} {
        lmap step {defaults check draw} {
            llength [info procs ::leaf::${cell}_$step]
        }
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test unit_pair-defaults {unit_pair gives its unit sizes} -body {
    leaf::unit_pair_defaults
} -result {finger_width 5.0 length 0.5 fingers 2}

test tail_switch-defaults {tail_switch gives its unit sizes} -body {
    leaf::tail_switch_defaults
} -result {sink_finger_width 5.0 sink_length 1.0 sink_fingers 4 switch_width 1.0 switch_length 0.13}

test unit_res-defaults {unit_res gives its unit sizes} -body {
    leaf::unit_res_defaults
} -result {width 1.0 length 2.0}

test leaf-defaults-pass {the defaults of every cell pass their check} -body {
    lmap cell {unit_pair tail_switch unit_res} {
        expr {[leaf::parameters $cell {}] eq [leaf::${cell}_defaults]}
    }
} -result {1 1 1}

test unit_pair-merge {a caller's size replaces its default} -body {
    leaf::parameters unit_pair {fingers 4}
} -result {finger_width 5.0 length 0.5 fingers 4}

test unit_pair-unknown {a size the defaults lack fails} -body {
    leaf::parameters unit_pair {finger_widht 4.0}
} -returnCodes error -result {leaf: unit_pair has no parameter finger_widht}

test unit_pair-length-past {a length just under the 0.13 um minimum fails} -body {
    leaf::parameters unit_pair {length 0.125}
} -returnCodes error -result {leaf: unit_pair length is under the kit's 0.13 um minimum (Gat.a1): 0.125}

test unit_pair-length-inside {a length of 0.13 um passes} -body {
    dict get [leaf::parameters unit_pair {length 0.13}] length
} -result 0.13

# Give the merged and checked sizes of a variant
proc variant_parameters {cell} {
    set recipe [leaf::recipe $cell]
    return [leaf::parameters [dict get $recipe script] [dict get $recipe sizes]]
}

test variant-recipe {unit_pair_130 is drawn by the unit_pair script at 0.13 um} -body {
    leaf::recipe unit_pair_130
} -result {script unit_pair sizes {length 0.13}}

test variant-cell {a cell with a script of its own draws at its defaults} -body {
    leaf::recipe unit_res
} -result {script unit_res sizes {}}

test unit_pair_130-sizes {unit_pair_130 merges its length over the unit_pair defaults} -body {
    variant_parameters unit_pair_130
} -result {finger_width 5.0 length 0.13 fingers 2}

test variant-unknown {a name that is neither a variant nor a script fails} -body {
    leaf::recipe unit_pair_013
} -returnCodes error -result {leaf: unit_pair_013 is neither a variant nor a cell with a script}

test variant-length-past {a variant just under the 0.13 um minimum fails} -setup {
    set saved $leaf::variants
    dict set leaf::variants unit_pair_125 {script unit_pair sizes {length 0.125}}
} -body {
    variant_parameters unit_pair_125
} -cleanup {
    set leaf::variants $saved
} -returnCodes error -result {leaf: unit_pair length is under the kit's 0.13 um minimum (Gat.a1): 0.125}

test variant-size-unknown {a variant that changes a size its script lacks fails} -setup {
    set saved $leaf::variants
    dict set leaf::variants unit_pair_long {script unit_pair sizes {lenght 1.0}}
} -body {
    variant_parameters unit_pair_long
} -cleanup {
    set leaf::variants $saved
} -returnCodes error -result {leaf: unit_pair has no parameter lenght}

test variant-schematics {every variant has a hand-written schematic} -body {
    lmap cell [dict keys $leaf::variants] {
        expr {[file exists [file join $root cells $cell.spice]] ? $cell : "$cell has none"}
    }
} -result {unit_pair_130 bias_feed bias_capacitor bias_pmos bias_pullup bias_trickle}

test tail_switch-length-past {a switch length just under the minimum fails} -body {
    leaf::parameters tail_switch {switch_length 0.125}
} -returnCodes error -result {leaf: tail_switch switch_length is under the kit's 0.13 um minimum (Gat.a1): 0.125}

test unit_pair-fingers-zero {no fingers fails} -body {
    leaf::parameters unit_pair {fingers 0}
} -returnCodes error -result {leaf: unit_pair fingers is not a whole number of at least 1: 0}

test tail_switch-fingers-half {a fractional finger count fails} -body {
    leaf::parameters tail_switch {sink_fingers 1.5}
} -returnCodes error -result {leaf: tail_switch sink_fingers is not a whole number of at least 1: 1.5}

test unit_pair-fingers-octal {a finger count with a leading zero fails} -body {
    leaf::parameters unit_pair {fingers 010}
} -returnCodes error -result {leaf: unit_pair fingers is not a whole number of at least 1: 010}

test unit_pair-fingers-one {one finger passes} -body {
    dict get [leaf::parameters unit_pair {fingers 1}] fingers
} -result 1

test unit_pair-width-garbled {a garbled finger width fails} -body {
    leaf::parameters unit_pair {finger_width 5.0x}
} -returnCodes error -result {leaf: unit_pair finger_width is not a number: 5.0x}

test tail_switch-width-past {a finger just too narrow for its contacts fails} -body {
    leaf::parameters tail_switch {switch_width 0.295}
} -returnCodes error -result {leaf: tail_switch switch_width is under the kit's 0.30 um minimum (Cnt.c): 0.295}

test tail_switch-width-inside {a finger just wide enough for its contacts passes} -body {
    dict get [leaf::parameters tail_switch {switch_width 0.30}] switch_width
} -result 0.30

test unit_res-width-past {a resistor just under the 0.5 um width fails} -body {
    leaf::parameters unit_res {width 0.495}
} -returnCodes error -result {leaf: unit_res width is under the kit's 0.50 um minimum (Rppd.a): 0.495}

test unit_res-width-inside {a resistor of 0.5 um width passes} -body {
    dict get [leaf::parameters unit_res {width 0.5}] width
} -result 0.5

test unit_res-length-past {a resistor just under the 0.5 um length fails} -body {
    leaf::parameters unit_res {length 0.495}
} -returnCodes error -result {leaf: unit_res length is under the kit's 0.50 um minimum (Rppd.e): 0.495}

test unit_res-length-inside {a resistor of 0.5 um length passes} -body {
    dict get [leaf::parameters unit_res {length 0.5}] length
} -result 0.5

test unit_res-garbled {a garbled resistor length fails} -body {
    leaf::parameters unit_res {length 2.0um}
} -returnCodes error -result {leaf: unit_res length is not a number: 2.0um}

test tap_pullup-contract {tap_pullup supplies its defaults, check and draw} -body {
    lmap step {defaults check draw} {
        llength [info procs ::leaf::tap_pullup_$step]
    }
} -result {1 1 1}

test tap_pullup-defaults {tap_pullup gives its unit sizes, which pass their check} -body {
    list [leaf::tap_pullup_defaults] [expr {[leaf::parameters tap_pullup {}] eq [leaf::tap_pullup_defaults]}]
} -result {{width 1.0 length 0.13} 1}

test tap_pullup-length-past {a pull-up length just under 0.13 um fails} -body {
    leaf::parameters tap_pullup {length 0.125}
} -returnCodes error -result {leaf: tap_pullup length is under the kit's 0.13 um minimum (Gat.a1): 0.125}

test tap_pullup-width-garbled {a garbled pull-up width fails} -body {
    leaf::parameters tap_pullup {width 1.0u}
} -returnCodes error -result {leaf: tap_pullup width is not a number: 1.0u}

test tap_pullup-width-past {a pull-up just too narrow for its contacts fails} -body {
    leaf::parameters tap_pullup {width 0.295}
} -returnCodes error -result {leaf: tap_pullup width is under the kit's 0.30 um minimum (Cnt.c): 0.295}

cleanupTests
