# Leaf cell rounding tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer units.tcl]
source [file join $root sizer bench.tcl]
source [file join $root layout plan.tcl]

# Segment
test segment-hand {a unit_res segment reads rsh l / (w + 12 nm) plus two heads at res_typ, 27 C} -body {
    set expected [expr {260.0 * 2e-6 / 1.012e-6 + 2.0 * 35e-6 / 1e-6}]
    expr {abs([dict get [units::segment] resistance] - $expected) < 1e-6 * $expected}
} -result 1

# Nearest network
test resistor-exact {two and a half segments is two in series and a pair in parallel} -body {
    set unit [dict get [units::segment] resistance]
    set network [units::resistor [expr {2.5 * $unit}]]
    list [lsort -integer [dict get $network groups]] [dict get $network segments] \
        [expr {abs([dict get $network error]) < 1e-12}]
} -result {{1 1 2} 4 1}

test resistor-fewest {of equal networks the one with the fewest segments wins} -body {
    set unit [dict get [units::segment] resistance]
    dict get [units::resistor $unit] groups
} -result 1

test resistor-nearest {a value just above or just below one and a half segments takes that network} -body {
    set unit [dict get [units::segment] resistance]
    set above [units::resistor [expr {(1.5 + 1e-7) * $unit}]]
    set below [units::resistor [expr {(1.5 - 1e-7) * $unit}]]
    list [lsort -integer [dict get $above groups]] [lsort -integer [dict get $below groups]]
} -result {{1 2} {1 2}}

test resistor-corner {a network matched at wcs 95 C reads the value there} -body {
    set value 2600.0
    set network [units::resistor $value wcs 95]
    expr {abs([mosform::network_at $network wcs 95] - $value) / $value < 1e-3}
} -result 1

test resistor-negative {a negative resistance fails} -body {
    units::resistor -100
} -returnCodes error -result {units: a resistance must be a positive number of ohm, not '-100'}

test resistor-garbled {a garbled resistance fails} -body {
    units::resistor 2k2
} -returnCodes error -result {units: a resistance must be a positive number of ohm, not '2k2'}

# Network value and sigma
test network-series {four segments in series read four segments at any corner} -body {
    set segment [units::segment]
    set network [dict create groups {1 1 1 1} w [dict get $segment w] l [dict get $segment l]]
    expr {abs([mosform::network_at $network bcs -25]
        - 4.0 * [mosform::resistance [dict get $segment w] [dict get $segment l] bcs -25]) < 1e-9}
} -result 1

test network-sigma {four segments in parallel and four in series both halve the segment's sigma} -body {
    set segment [units::segment]
    set unit [mosform::resistor_sigma [dict get $segment resistance]]
    set parallel [dict create resistors [dict create rc [dict create groups 4 w 1e-6 l 2e-6]]]
    set series [dict create resistors [dict create rc [dict create groups {1 1 1 1} w 1e-6 l 2e-6]]]
    list [format %.4f [expr {[mosform::design_sigma $parallel rc] / $unit}]] \
        [format %.4f [expr {[mosform::design_sigma $series rc] / $unit}]]
} -result {0.5000 0.5000}

# Rounding a design
set design [dict create name six length 1.3e-7 units 2 low_units 1 rc 2368.5 re 357.3 re_low 858.1 bleed 0 cs 0]

test round-design {a design's resistors become networks within 0.3 % at res_typ, 27 C} -body {
    set rounded [units::round $design]
    set worst 0.0
    foreach key {rc re re_low} {
        set error [expr {abs([dict get $rounded $key] / [dict get $design $key] - 1.0)}]
        set worst [expr {max($worst, $error)}]
    }
    list [expr {$worst < 3e-3}] [lsort [dict keys [dict get $rounded resistors]]]
} -result {1 {rc re re_low}}

test round-bleed {a design with a bleed is refused, since no bleed cell is drawn} -body {
    units::round [dict replace $design bleed 2]
} -returnCodes error -result {units: design six has a bleed, which has no leaf cell yet}

test round-capacitor {a design with a degeneration capacitor is refused} -body {
    units::round [dict replace $design cs 1e-13]
} -returnCodes error -result {units: design six has a degeneration capacitor, which has no leaf cell}

test round-length {a pair length with no unit_pair cell is refused} -body {
    units::round [dict replace $design length 2.5e-7]
} -returnCodes error -result {schematic: no unit_pair cell is drawn at L 0.25u}

test round-length-under {a pair length of 0.129 um, just under the unit_pair_130 cell, is refused} -body {
    units::round [dict replace $design length 1.29e-7]
} -returnCodes error -result {schematic: no unit_pair cell is drawn at L 0.129u}

test round-length-least {a pair length of 0.13 um takes the unit_pair_130 cell} -body {
    schematic::pair_cell [dict get [units::round [dict replace $design length 1.3e-7]] length]
} -result unit_pair_130

test round-missing {a design without re_low is refused} -body {
    units::round [dict remove $design re_low]
} -returnCodes error -result {units: design has no re_low}

test round-units {a fractional unit count is refused} -body {
    units::round [dict replace $design units 1.5]
} -returnCodes error -result {units: design six has units of '1.5', not a whole count of at least 1}

# Most units of the floor plan
# Four units a side are the most that layout/plan.tcl holds. The rounded
# section goes into a sizes file of its own, which the floor plan reads.
test round-units-most {a section of four units a side is rounded and fits the floor plan} -body {
    set rounded [units::round [dict replace $design units 4]]
    set path [file join [run_folder units_most] sizes.tcl]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [list dict set sizes section1 $rounded]
    close $handle
    set planned [plan::design $path six]
    puts "units: four units a side planned as $planned"
    list [dict get $planned units] [dict get $planned low_units] [dict get $planned makeup]
} -result {4 1 3}

# Leaf-form netlist
test leaf-section {a rounded section is written from leaf cells only} -body {
    set text [schematic::section [units::round $design]]
    set cells [lsort -unique [regexp -all -inline -line {\S+$} [join [lmap line [split $text \n] {
        expr {[string match x* $line] ? $line : [continue]}
    }] \n]]]
    set cells
} -result {tail_switch tap_pullup unit_pair unit_pair_130 unit_res}

test leaf-ports {each leaf instance has as many nets as its cell has ports} -body {
    set text [schematic::section [units::round $design]]
    set wrong {}
    foreach line [split $text \n] {
        if {![string match x* $line]} {
            continue
        }
        set cell [lindex $line end]
        if {[llength $line] - 2 != [llength [schematic::leaf_ports $cell]]} {
            lappend wrong $line
        }
    }
    set wrong
} -result {}

test leaf-bleed {the leaf writer refuses a bleed} -body {
    set rounded [units::round $design]
    schematic::section [dict replace $rounded bleed 1]
} -returnCodes error -result {schematic: design six has a bleed or a degeneration capacitor, which no leaf cell holds}

# Second simulation of a network
# An operating point of the written network in ngspice, at res_typ 27 C and
# at res_wcs 95 C, against mosform::network_at.
test network-ngspice {the written unit_res network reads its predicted value in ngspice} -body {
    set network [units::resistor 856.98]
    set lines [schematic::network_lines xr top 0 $network]
    set folder [run_folder units_network]
    set results {}
    foreach {corner temperature} {typ 27 wcs 95} {
        set deck [join [list "unit_res network" ".temp $temperature" ".lib cornerRES.lib res_$corner" \
            ".include unit_res.spice" "vtop top 0 1" "vss vss 0 0" [string map {" vss unit_res" " 0 unit_res"} [join $lines \n]] \
            ".control" "op" "let ohm = -1/i(vtop)" "print ohm" ".endc" ".end"] \n]
        set log [ngspice::run $folder/$corner $deck 1 [list [file join $root cells unit_res.spice]]]
        set measured [dict get [ngspice::figures $log {ohm}] ohm]
        set predicted [mosform::network_at $network $corner $temperature]
        lappend results [expr {abs($measured / $predicted - 1.0) < 2e-3}]
    }
    set results
} -result {1 1}

cleanupTests
