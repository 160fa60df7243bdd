# Extracted section tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer extracted.tcl]

# Set the issue's tolerances
set gain_tolerance 0.3
set pole_tolerance 0.10

# Netlists under test
# The extracted netlists that `signoff extract signoff/ifvga.toml
# section_<type>` writes. Pointing this at cells runs the same tests on the
# schematics.
set netlist_folder [file join $root build extracted]

# ngspice runs at a time
set workers 4

set spec [spec::read [file join $root specs ifvga.tcl]]
set spec_wiring [spec::number $spec wiring_capacitance 0]
set sizes_path [file join $root build sizes ifvga.tcl]
set predicted [spec::read [file join $root build sizes ifvga_predicted.tcl] predicted]
set types [extracted::designs $sizes_path $spec]
set points [dict create tt_27 {tt 27} ss_wcs_95 {ss_wcs 95}]

# Judge gaps at the tolerances
test gap-gain-past {a gain 0.31 dB over its prediction fails} -body {
    lindex [extracted::gap gain 6.0 6.31 $gain_tolerance] 1
} -result 0

test gap-gain-past-under {a gain 0.31 dB under its prediction fails} -body {
    lindex [extracted::gap gain 6.0 5.69 $gain_tolerance] 1
} -result 0

test gap-gain-inside {a gain 0.29 dB from its prediction passes} -body {
    lindex [extracted::gap gain 6.0 6.29 $gain_tolerance] 1
} -result 1

test gap-pole-past {a prediction 10.5 % over the run's pole fails} -body {
    lindex [extracted::gap pole 1.105e9 1e9 $pole_tolerance] 1
} -result 0

test gap-pole-past-under {a prediction 10.5 % under the run's pole fails} -body {
    lindex [extracted::gap pole 0.895e9 1e9 $pole_tolerance] 1
} -result 0

test gap-pole-inside {a prediction 9.5 % over the run's pole passes} -body {
    lindex [extracted::gap pole 1.095e9 1e9 $pole_tolerance] 1
} -result 1

test gap-not-number {a simulated gain that is no number fails} -body {
    extracted::gap gain 6.0 nan $gain_tolerance
} -returnCodes error -result {extracted: the simulated gain is not a finite number: nan}

test gap-pole-zero {a pole of 0 Hz fails} -body {
    extracted::gap pole 1e9 0 $pole_tolerance
} -returnCodes error -result {extracted: a pole must be above 0 Hz, not 1e9 predicted and 0 simulated}

# Read the deck's output
test read-good {the figures of a whole log are read} -body {
    dict get [extracted::read_ac [case_text extracted_good.txt] cases] f3db_hz
} -result 9.954637e+08

test read-garbled {a garbled figure fails} -body {
    extracted::read_ac [case_text extracted_garbled.txt] cases
} -returnCodes error -result {extracted: run in cases: figure gain_70mhz_db is not a number: 6.11x320e+00}

test read-missing {a missing figure fails} -body {
    extracted::read_ac [regsub -line {^tail_vds = .*$} [case_text extracted_good.txt] {}] cases
} -returnCodes error -result {extracted: run in cases: figure tail_vds is missing from the output}

test read-empty {an empty output fails} -body {
    extracted::read_ac "" cases
} -returnCodes error -result {extracted: run in cases: figure gain_1mhz_db is missing from the output}

test read-twice {a figure printed twice fails} -body {
    extracted::read_ac "[case_text extracted_good.txt]\nf3db_hz = 1e9\n" cases
} -returnCodes error -result {extracted: run in cases: figure f3db_hz is printed twice}

test read-nan {a figure that is not finite fails} -body {
    extracted::read_ac [case_text extracted_nan.txt] cases
} -returnCodes error -result {extracted: run in cases: figure tail_vds is not a finite number: nan}

test read-no-corner {a gain that never falls 3 dB fails} -body {
    extracted::read_ac [case_text extracted_no_corner.txt] cases
} -returnCodes error -result {extracted: run in cases: the gain never falls 3 dB below its 1 MHz value below 10 GHz}

test keep-garbled {a finished run whose output is garbled fails its job} -body {
    extracted::keep garbled cases [case_text extracted_garbled.txt]
} -returnCodes error -result {extracted: run in cases: figure gain_70mhz_db is not a number: 6.11x320e+00}

# Check the netlists
test netlist-missing {a missing netlist fails} -body {
    extracted::netlist [file join $root build tests no_such_folder section_6db.spice] 6db
} -returnCodes error -match glob -result {extracted: no netlist of section_6db at */build/tests/no_such_folder/section_6db.spice}

test netlist-ports {a netlist whose ports differ from emit's fails} -body {
    extracted::netlist [file join $root tests cases extracted_ports.spice] 6db
} -returnCodes error -match glob -result {extracted: section_6db in */extracted_ports.spice has ports 'inn inp outp outn vdd vss nbias ncas pbias gh gl', not 'inp inn outp outn vdd vss nbias ncas pbias gh gl'}

test netlist-no-tap {a netlist that names no taplow net fails} -body {
    extracted::netlist [file join $root tests cases extracted_no_tap.spice] 6db
} -returnCodes error -match glob -result {extracted: section_6db in */extracted_no_tap.spice names no net taplow, which the deck reads}

test netlist-other-cell {a netlist of another cell fails} -body {
    extracted::netlist [file join $root cells section_3db.spice] 6db
} -returnCodes error -match glob -result {extracted: */cells/section_3db.spice defines no section_6db that ends in .ends}

test netlist-continued {a flat netlist with its ports continued is taken} -body {
    file tail [extracted::netlist [file join $root tests cases extracted_continued.spice] 6db]
} -result extracted_continued.spice

test netlist-schematics {both section schematics are taken} -body {
    lmap type {6db 3db} {file tail [extracted::netlist [file join $root cells section_$type.spice] $type]}
} -result {section_6db.spice section_3db.spice}

# Read the wiring of a cell
test wiring-hand {the port wiring of a case cell is its hand sum} -body {
    set wiring [extracted::port_wiring [file join $root tests cases extracted_wiring.spice] 6db]
    list [format %.3f [expr {[dict get $wiring output] * 1e15}]] [format %.3f [expr {[dict get $wiring input] * 1e15}]]
} -result {2.750 3.750}

test wiring-garbled {a capacitor whose value does not read fails} -body {
    set path [file join [run_folder extracted_wiring] garbled.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [string map {1e-15 1e-15x} [case_text extracted_wiring.spice]]
    close $handle
    extracted::port_wiring $path 6db
} -returnCodes error -result {extracted: garbled.spice has a capacitor line that does not read: C0 outp vss 1e-15x}

test wiring-schematic {a schematic with no capacitors is no extracted netlist} -body {
    extracted::port_wiring [file join $root cells section_6db.spice] 6db
} -returnCodes error -result {extracted: section_6db.spice holds no capacitors, so it is no extracted netlist}

# Write a sizes case of section types in order, beside the case cells
proc wiring_case {name types} {
    global root
    set folder [run_folder extracted_wiring_$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root tests cases extracted_wiring.spice] [file join $folder section_6db.spice]
    file copy [file join $root tests cases extracted_wiring_3db.spice] [file join $folder section_3db.spice]
    set handle [open [file join $folder sizes.tcl] w]
    set index 0
    foreach type $types {
        puts $handle [list dict set sizes section[incr index] [list name $type]]
    }
    close $handle
    set result [extracted::node_wiring [file join $folder sizes.tcl] $folder]
    lassign [dict get $result worst] section wiring
    return [list $section [format %.3f [expr {$wiring * 1e15}]]]
}

test wiring-worst-last {the largest node is found when it comes last} -body {
    wiring_case last {6db 3db}
} -result {section2 5.000}

test wiring-worst-first {the largest node is found when it comes first} -body {
    wiring_case first {3db 6db}
} -result {section1 8.750}

# Fail the faulty jobs
# One job's netlist is missing and ngspice refuses the other's, and each
# must come back as a fault, never as figures.
test run-faults {a missing netlist and a failed run each fail their job} -body {
    set design [dict get $types 6db design]
    set point [structure::conditions $spec {tt 27}]
    set conditions [compare::conditions $point high [dict get $predicted {tt 27} reference] {bleed_reference 0}]
    set jobs {}
    foreach {name path} [list missing [file join $root build tests no_such_folder section_6db.spice] \
            broken [file join $root tests cases extracted_broken.spice]] {
        lappend jobs [dict create name $name netlist $path design $design conditions $conditions load {} \
            folder [run_folder extracted_fault_$name]]
    }
    set outcome [extracted::run $jobs 2]
    lmap name {missing broken} {
        list [catch {extracted::figures_of $outcome $name} message] $message
    }
} -match glob -result {{1 {extracted: no netlist of section_6db at */no_such_folder/section_6db.spice}} {1 {ngspice: run in */extracted_fault_broken reported: Error: unknown subckt: *no_such_cell}}}

# Check the designs behind the prediction
test designs-written {the rounded designs are the ones that the section schematics hold} -body {
    set stale {}
    dict for {type entry} $types {
        set handle [open [file join $root cells section_$type.spice]]
        set text [read $handle]
        close $handle
        if {[string first [schematic::section [dict get $entry design]] $text] < 0} {
            lappend stale $type
        }
    }
    set stale
} -result {}

test designs-reference {the rounded designs give the chain's loop reference at both points} -body {
    set sizes [spec::read $sizes_path sizes]
    set sections {}
    for {set index 1} {[dict exists $sizes section$index]} {incr index} {
        lappend sections [dict get $sizes section$index]
    }
    set chain [dict create sections $sections reference [dict get $sizes reference]]
    set errors {}
    dict for {label point} $points {
        set reference [structure::loop_reference $chain [structure::conditions $spec $point] \
            [dict get $sizes target_db]]
        set error [expr {$reference / [dict get $predicted $point reference] - 1.0}]
        puts [format "  %s: reference %.3f uA from the designs, %.3f uA predicted" $label \
            [expr {$reference * 1e6}] [expr {[dict get $predicted $point reference] * 1e6}]]
        lappend errors [expr {abs($error) <= 1e-4}]
    }
    set errors
} -result {1 1}

# Predict every state at both points
# The prediction is the MOS form of the bench's circuit with the
# specification's wiring on each section's output, as the chain's figures
# carry it.
# Each job's conditions take the section supply behind the header and the
# chain's loop reference at the point.
set expected [dict create]
set bare [dict create]
set jobs {}
dict for {label point} $points {
    set point_conditions [structure::conditions $spec $point]
    set reference [dict get $predicted $point reference]
    dict for {type entry} $types {
        foreach state {high low} {
            set name ${type}_${state}_$label
            set design [dict get $entry design]
            set load [dict get $entry load]
            set figures [compare::ac $design $point_conditions $state $reference $load $spec_wiring]
            dict set expected $name $figures
            dict set bare $name [compare::ac $design $point_conditions $state $reference $load]
            lappend jobs [dict create name $name netlist [file join $netlist_folder section_$type.spice] \
                design $design load $load folder [run_folder extracted_$name] \
                conditions [compare::conditions $point_conditions $state $reference [dict get $figures operating]]]
        }
    }
}

# Stand the schematic in for the cell with the measured wiring
# The 6db high state's schematic at tt 27 C carries the wiring that
# extracted::node_wiring reads on the chain's 6db to 6db node, so that its
# pole checks the wiring figure against the extracted run.
set node [extracted::node_wiring $sizes_path $netlist_folder]
set node_6db [lindex [lsearch -inline -index 0 [dict get $node nodes] section[dict get $types 6db place]] 1]
set entry [dict get $types 6db]
set point_conditions [structure::conditions $spec {tt 27}]
set reference [dict get $predicted {tt 27} reference]
lappend jobs [dict create name 6db_high_tt_27_wired netlist [file join $root cells section_6db.spice] \
    design [dict get $entry design] load [dict get $entry load] folder [run_folder extracted_6db_high_tt_27_wired] \
    wiring $node_6db conditions [compare::conditions $point_conditions high $reference \
        [dict get $expected 6db_high_tt_27 operating]]]

# Run every job
puts "extracted: netlists from $netlist_folder"
set started [clock milliseconds]
set outcome [extracted::run $jobs $workers]
puts [format "extracted: %d runs took %.1f s on %d workers" [llength $jobs] \
    [expr {([clock milliseconds] - $started) / 1000.0}] $workers]

# Find the highest-gain type
set highest ""
dict for {type entry} $types {
    if {$highest eq "" || [dict get $entry design gain_db] > [dict get $types $highest design gain_db]} {
        set highest $type
    }
}

# Hold the gain of every state
dict for {label point} $points {
    dict for {type entry} $types {
        foreach state {high low} {
            set name ${type}_${state}_$label
            test gain-$name "the $type section's $state state at $label meets the tool's gain at 70 MHz within $gain_tolerance dB" -body {
                set simulated [extracted::figures_of $outcome $name]
                set tool [dict get $expected $name]
                lassign [extracted::gap gain [dict get $tool gain_70mhz_db] [dict get $simulated gain_70mhz_db] \
                    $gain_tolerance] gap within
                puts [format "  %s %s %s: gain at 70 MHz %.3f dB predicted, %.3f dB simulated, %+.3f dB" \
                    $type $state $label [dict get $tool gain_70mhz_db] [dict get $simulated gain_70mhz_db] $gap]
                set within
            } -result 1
        }
    }
}

# Hold the pole of the highest-gain state
dict for {label point} $points {
    set name ${highest}_high_$label
    test pole-$name "the $highest section's high state at $label has its pole within [expr {round($pole_tolerance * 100)}] % of the tool's" -body {
        set simulated [extracted::figures_of $outcome $name]
        set tool [dict get $expected $name]
        lassign [extracted::gap pole [dict get $tool f3db_hz] [dict get $simulated f3db_hz] $pole_tolerance] gap within
        puts [format "  %s high %s: pole %.0f MHz predicted, %.0f MHz simulated, %+.1f %%, %.0f MHz predicted without wiring" \
            $highest $label [expr {[dict get $tool f3db_hz] / 1e6}] [expr {[dict get $simulated f3db_hz] / 1e6}] \
            [expr {$gap * 100}] [expr {[dict get $bare $name f3db_hz] / 1e6}]]
        set within
    } -result 1
}

# Check the wiring figure
test wiring-covered {the specification's wiring covers the extracted chain's largest node within 10 %} -body {
    lassign [dict get $node worst] section measured
    puts [format "  wiring: %.1f fF at %s's output, %.0f fF in the specification" \
        [expr {$measured * 1e15}] $section [expr {$spec_wiring * 1e15}]]
    list [expr {$measured <= $spec_wiring}] [expr {$spec_wiring <= 1.1 * $measured}]
} -result {1 1}

test wiring-stands-in {the schematic with the measured wiring has the extracted cell's pole within 10 %} -body {
    set wired [extracted::figures_of $outcome 6db_high_tt_27_wired]
    set simulated [extracted::figures_of $outcome 6db_high_tt_27]
    lassign [extracted::gap pole [dict get $wired f3db_hz] [dict get $simulated f3db_hz] $pole_tolerance] gap within
    puts [format "  6db high tt_27: pole %.0f MHz on the schematic with %.1f fF a side, %.0f MHz extracted, %+.1f %%" \
        [expr {[dict get $wired f3db_hz] / 1e6}] [expr {$node_6db * 1e15}] [expr {[dict get $simulated f3db_hz] / 1e6}] \
        [expr {$gap * 100}]]
    set within
} -result 1

cleanupTests
