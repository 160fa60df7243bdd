# Section writer and bench tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer bench.tcl]

# A design that the writer takes
set good {name good length 1.3e-7 units 2 low_units 1 rc 2000 re 230 re_low 700 bleed 0 cs 0}

# Corners of the study
set corners [dict create \
    ss95 {temp 95 mos ss res wcs supply 1.11 reference 54.6e-6} \
    tt27 {temp 27 mos tt res typ supply 1.17 reference 58.5e-6}]
set corner_names {ss95 {ss, 1.11 V, 95 C} tt27 {tt, 1.17 V, 27 C}}

# Study figures at ss, 95 C, res_wcs
set study_rc 2214
set study_re 254
set study_gain_db 6.0

# Write one line of an AC run's figures
proc report {label figures} {
    puts [format "bench: %s: gain %.3f dB at 1 MHz, %.3f dB at 70 MHz, roll-off %.3f dB, f3db %.0f MHz, level %.1f mV, sink margin %.1f mV, pair %.1f uA, supply %.1f uA" \
        $label [dict get $figures gain_1mhz_db] [dict get $figures gain_70mhz_db] \
        [dict get $figures rolloff_db] [expr {[dict get $figures f3db_hz] / 1e6}] \
        [expr {1e3 * [dict get $figures output_level]}] [expr {1e3 * [dict get $figures sink_margin]}] \
        [expr {1e6 * [dict get $figures pair_current]}] [expr {1e6 * [dict get $figures supply_current]}]]
}

# Read a file
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The writer's refusals

test schematic-missing {a design without a key is refused, naming it} -body {
    schematic::section [dict remove $::good re_low]
} -returnCodes error -result {schematic: design has no re_low}

test schematic-not-number {a key that is no number is refused} -body {
    schematic::section [dict replace $::good rc 2k]
} -returnCodes error -result {schematic: design good has rc that is not a number: 2k}

test schematic-units-whole {units that are not whole are refused} -body {
    schematic::section [dict replace $::good units 2.5]
} -returnCodes error -result {schematic: design good has units of 2.5, not a whole number of at least 1}

test schematic-low-units-whole {low_units that are not whole are refused} -body {
    schematic::section [dict replace $::good low_units 0.5]
} -returnCodes error -result {schematic: design good has low_units of 0.5, not a whole number of at least 1}

test schematic-low-units-zero {a section without a low sub-pair is refused} -body {
    schematic::section [dict replace $::good low_units 0]
} -returnCodes error -result {schematic: design good has low_units of 0, not a whole number of at least 1}

test schematic-low-over {low_units over units are refused} -body {
    schematic::section [dict replace $::good low_units 3]
} -returnCodes error -result {schematic: design good has low_units of 3 over its units of 2}

test schematic-length {a length that has no unit_pair variant is refused} -body {
    schematic::section [dict replace $::good length 1.8e-7]
} -returnCodes error -result {schematic: design good has length of 1.8e-7, not one of 1.3e-7, 2.5e-7, 5e-7}

test schematic-length-other-form {a length written another way is taken} -body {
    regexp -line {^xhighp1 .* l=0\.25u ng=2$} [schematic::section [dict replace $::good length 0.25e-6]]
} -result 1

test schematic-rc-small {a load too small for rppd is refused} -body {
    schematic::section [dict replace $::good rc 6.2]
} -returnCodes error -result {schematic: design good rc of 6.2 ohm is too small for rppd, whose least is 6.248 ohm at w 32u}

test schematic-re-small {a degeneration too small for rppd is refused} -body {
    schematic::section [dict replace $::good re 5]
} -returnCodes error -result {schematic: design good re of 5 ohm is too small for rppd, whose least is 6.248 ohm at w 32u}

test schematic-re-low-negative {a negative degeneration is refused} -body {
    schematic::section [dict replace $::good re_low -100]
} -returnCodes error -result {schematic: design good re_low of -100 ohm is too small for rppd, whose least is 6.248 ohm at w 32u}

test schematic-bleed-whole {a bleed that is not whole is refused} -body {
    schematic::section [dict replace $::good bleed 1.5]
} -returnCodes error -result {schematic: design good has bleed of 1.5, not a whole number of at least 0}

test schematic-cs-negative {a negative degeneration capacitor is refused} -body {
    schematic::section [dict replace $::good cs -1e-12]
} -returnCodes error -result {schematic: design good has cs of -1e-12 below 0}

test schematic-cs-small {a degeneration capacitor too small for cap_cmim is refused} -body {
    schematic::section [dict replace $::good cs 1e-15]
} -returnCodes error -result {schematic: design good cs of 1e-15 F is too small for cap_cmim, whose least side is 2u}

test schematic-bleed-length {a bleed length that is no length is refused} -body {
    schematic::section [dict replace $::good bleed 2 bleed_l 0.1e-6]
} -returnCodes error -result {schematic: design good has bleed_l of 0.1e-6, not a length in m of at least 1.3e-7}

test schematic-name {a name that is no netlist name is refused} -body {
    schematic::section [dict replace $::good name "Good one"]
} -returnCodes error -result {schematic: name must be lower-case letters, digits and _, not 'Good one'}

test schematic-twice {two different designs under one name are refused} -body {
    schematic::section_file [file join [run_folder bench_twice] section.spice] \
        [list $::good [dict replace $::good rc 2100]]
} -returnCodes error -result {schematic: two different designs are named good}

test schematic-same-twice {one design given twice is written once} -body {
    set path [schematic::section_file [file join [run_folder bench_same] section.spice] [list $::good $::good]]
    regexp -all -line {^\.subckt section_good } [slurp $path]
} -result 1

test rppd-unit {the unit_res segment comes back as w 1 um, l 2 um} -body {
    set geometry [schematic::rppd_geometry 583.834]
    format "%.3g %.3g %.2f" [dict get $geometry w] [dict get $geometry l] [dict get $geometry resistance]
} -result {1e-06 2e-06 583.83}

test rppd-wider {a resistance whose body is under 2 um at 1 um goes to a wider bar} -body {
    set geometry [schematic::rppd_geometry 150]
    list [format %.3g [dict get $geometry w]] [expr {[dict get $geometry l] >= 2e-6}] \
        [expr {abs([dict get $geometry resistance] - 150) < 1}]
} -result {4e-06 1 1}

test rppd-body-edge {the narrowest width whose body reaches 2 um is taken, not the next} -body {
    set body [expr {(2e-6 + 1e-6 + 12e-9) * 260.0 / 1e-6 + 70.0}]
    list [dict get [schematic::rppd_geometry [expr {$body - 260.0 * 1.5e-6 / 1e-6}]] w] [dict get [schematic::rppd_geometry $body] w]
} -result {2e-6 1e-6}

test rppd-shortest {a resistance too small for a 2 um body at 32 um takes the widest bar} -body {
    set geometry [schematic::rppd_geometry 12]
    list [format %.3g [dict get $geometry w]] [expr {[dict get $geometry l] < 2e-6 && [dict get $geometry l] >= 0.5e-6}]
} -result {3.2e-05 1}

# A netlist that ngspice parses

test schematic-parses {a section with every part runs to an operating point in ngspice} -body {
    set design {name full length 2.5e-7 units 3 low_units 1 rc 1800 re 250 re_low 600 bleed 2 cs 0.3e-12}
    set folder [run_folder bench_parse]
    set staging [run_folder bench_parse.staging]
    set netlist [schematic::section_file [file join $staging section.spice] [list $design]]
    set deck [bench::place [case_text bench_parse.sp] xdut section_full]
    set log [ngspice::run $folder $deck 1 [concat [schematic::leaf_files] [list $netlist]]]
    set text [slurp $netlist]
    set figures [ngspice::figures $log {output_level supply_current}]
    list [regexp -all -line {^xtailhigh\d+ } $text] [regexp -all -line {^xmakeup[pn]\d+ } $text] \
        [regexp -all -line {^xbleed[pn] } $text] [regexp -all -line {^xcs } $text] \
        [expr {[dict get $figures output_level] > 0.5 && [dict get $figures output_level] < 1.17}]
} -cleanup {
    file delete -force [run_folder bench_parse.staging]
} -result {6 4 2 1 1}

# Resistors of the study at ss, 95 C, res_wcs

# The design resistance whose rppd has the target at a corner
# Three steps of the ratio of target to measured.
proc corner_resistance {target conditions name} {
    set nominal [expr {$target / 1.1}]
    for {set step 1} {$step <= 3} {incr step} {
        set geometry [schematic::rppd_geometry $nominal]
        set deck [ngspice::fill [file join $::root tests cases bench_rppd.sp] \
            [dict create temp [dict get $conditions temp] width [dict get $geometry w] length [dict get $geometry l]] \
            [dict create cornerRES.lib res_[dict get $conditions res]]]
        set log [ngspice::run [run_folder bench_rppd_${name}_$step] $deck]
        set measured [dict get [ngspice::figures $log resistance] resistance]
        set nominal [expr {$nominal * $target / $measured}]
    }
    return [list $nominal $measured]
}

test study-resistors {the study's Rc and Re are set for res_wcs, 95 C} -body {
    set conditions [dict get $::corners ss95]
    lassign [corner_resistance $::study_rc $conditions rc] rc rc_corner
    lassign [corner_resistance $::study_re $conditions re] re re_corner
    set ::study [dict create name study length 1.3e-7 units 2 low_units 1 \
        rc $rc re $re re_low 700 bleed 0 cs 0]
    puts [format "bench: study resistors rc %.1f ohm and re %.1f ohm at res_typ 27 C give %.1f and %.1f ohm at res_wcs 95 C" \
        $rc $re $rc_corner $re_corner]
    list [expr {abs($rc_corner / $::study_rc - 1) < 0.002}] [expr {abs($re_corner / $::study_re - 1) < 0.005}]
} -result {1 1}

# Low-state degeneration for 0 dB at ss, 95 C
# A secant search on the unloaded low state's 1 MHz gain, to 0.02 dB.
test study-re-low {a short search finds re_low for a 0 dB low state at ss, 95 C} -body {
    set conditions [dict merge [dict get $::corners ss95] {state low}]
    set points {}
    foreach re_low {600 800} {
        set figures [bench::ac [dict replace $::study re_low $re_low] $conditions {} \
            [run_folder bench_re_low_$re_low]]
        lappend points [list $re_low [dict get $figures gain_1mhz_db]]
    }
    for {set step 1} {$step <= 5} {incr step} {
        lassign [lindex $points end-1] x0 y0
        lassign [lindex $points end] x1 y1
        if {abs($y1) < 0.02} {
            break
        }
        set x2 [expr {$x1 - $y1 * ($x1 - $x0) / ($y1 - $y0)}]
        set figures [bench::ac [dict replace $::study re_low $x2] $conditions {} \
            [run_folder bench_re_low_search_$step]]
        lappend points [list $x2 [dict get $figures gain_1mhz_db]]
    }
    lassign [lindex $points end] re_low gain
    dict set ::study re_low $re_low
    puts [format "bench: re_low %.1f ohm gives %.3f dB in the low state at ss, 95 C, after %d runs" \
        $re_low $gain [llength $points]]
    expr {abs($gain) < 0.02}
} -result 1

# AC runs at both corners

# Run both states, open and loaded by a copy of the section in its high state
proc ac_corner {corner} {
    global study corners corner_names ac
    foreach state {high low} {
        foreach load {open loaded} {
            set conditions [dict merge [dict get $corners $corner] [list state $state]]
            set placed [expr {$load eq "open" ? {} : [list section $study state high]}]
            set started [clock milliseconds]
            set figures [bench::ac $study $conditions $placed [run_folder bench_ac_${corner}_${state}_$load]]
            set ac($corner,seconds) [expr {([clock milliseconds] - $started) / 1000.0}]
            set ac($corner,$state,$load) $figures
            report "study [dict get $corner_names $corner] $state state, $load" $figures
        }
    }
    return ok
}

# Check that every figure is a number
proc figures_present {corner} {
    global ac
    set names [concat $bench::ac_figures $bench::operating_figures]
    foreach state {high low} {
        foreach load {open loaded} {
            foreach name $names {
                set value [dict get $ac($corner,$state,$load) $name]
                if {![string is double -strict $value]} {
                    return "$corner $state $load $name is $value"
                }
            }
        }
    }
    return ok
}

# Print the level step between states and check the poles
proc level_step {corner} {
    global ac corner_names
    foreach load {open loaded} {
        set step [expr {[dict get $ac($corner,high,$load) output_level] - [dict get $ac($corner,low,$load) output_level]}]
        puts [format "bench: study %s, %s: level step high less low %+.2f mV" \
            [dict get $corner_names $corner] $load [expr {1e3 * $step}]]
    }
    return ok
}

proc poles_lower {corner} {
    global ac
    set result {}
    foreach state {high low} {
        lappend result [expr {[dict get $ac($corner,$state,loaded) f3db_hz] < [dict get $ac($corner,$state,open) f3db_hz]}]
    }
    return $result
}

test ac-tt-runs {the AC bench runs the study section at tt, 27 C} -body {
    ac_corner tt27
    puts [format "bench: one AC run took %.2f s" $::ac(tt27,seconds)]
    figures_present tt27
} -result ok

test ac-tt-poles {a copy of the section as load lowers the pole at tt, 27 C} -body {
    poles_lower tt27
} -result {1 1}

test ac-tt-step {the level step between the states is printed at tt, 27 C} -body {
    level_step tt27
} -result ok

test ac-ss-runs {the AC bench runs the study section at ss, 95 C} -body {
    ac_corner ss95
    figures_present ss95
} -result ok

test ac-ss-poles {a copy of the section as load lowers the pole at ss, 95 C} -body {
    poles_lower ss95
} -result {1 1}

test ac-ss-step {the level step between the states is printed at ss, 95 C} -body {
    level_step ss95
} -result ok

# A sanity check against the study, not a specification
test ac-ss-study-gain {the high state is within 1 dB of the study's 6 dB at ss, 95 C} -body {
    set gain [dict get $::ac(ss95,high,loaded) gain_1mhz_db]
    expr {abs($gain - $::study_gain_db) <= 1.0}
} -result 1

test ac-capacitance {a capacitive load lowers the pole} -body {
    set conditions [dict merge [dict get $::corners tt27] {state high}]
    set figures [bench::ac $::study $conditions {capacitance 150e-15} [run_folder bench_ac_tt27_high_cap]]
    report "study tt, 1.17 V, 27 C high state, 150 fF" $figures
    expr {[dict get $figures f3db_hz] < [dict get $::ac(tt27,high,open) f3db_hz]}
} -result 1

# Transfer of the low state

test transfer-low {the transfer bench finds the low state's 1 dB compression at tt, 27 C} -body {
    set folder [run_folder bench_transfer_tt27_low]
    set conditions [dict merge [dict get $::corners tt27] {state low}]
    set figures [bench::transfer $::study $conditions $folder]
    puts [format "bench: study tt, 1.17 V, 27 C low state: slope %.4f V/V, 1 dB compression at %.1f mV in, %.1f mV out, %s side first, sink margin %.1f mV" \
        [dict get $figures slope_gain] [expr {1e3 * [dict get $figures compression_input_v]}] \
        [expr {1e3 * [dict get $figures compression_output_v]}] [dict get $figures compression_side] \
        [expr {1e3 * [dict get $figures sink_margin]}]]
    set curve [ngspice::columns [file join $folder transfer.data] {v-sweep vout}]
    set inputs [dict get $curve v-sweep]
    set steps [expr {([lindex $inputs end] - [lindex $inputs 0]) / ([llength $inputs] - 1)}]
    list [format %.3f [lindex $inputs 0]] [format %.3f [lindex $inputs end]] [expr {$steps <= 2e-3}] \
        [expr {[dict get $figures compression_input_v] > 0 && [dict get $figures compression_input_v] < 0.6}] \
        [file exists [file join $folder compression.txt]]
} -result {-0.600 0.600 1 1 1}

test transfer-slope-low {the low state's slope at zero input is its 1 MHz AC gain} -body {
    set figures [ngspice::figures [slurp [file join [run_folder bench_transfer_tt27_low] compression.txt]] \
        slope_gain]
    set slope_db [expr {20 * log10(abs([dict get $figures slope_gain]))}]
    expr {abs($slope_db - [dict get $::ac(tt27,low,open) gain_1mhz_db]) < 0.05}
} -result 1

test transfer-high {the transfer bench runs the high state, whose slope is its 1 MHz AC gain} -body {
    set conditions [dict merge [dict get $::corners tt27] {state high}]
    set high [bench::transfer $::study $conditions [run_folder bench_transfer_tt27_high]]
    puts [format "bench: study tt, 1.17 V, 27 C high state: slope %.4f V/V, 1 dB compression at %.1f mV in, %.1f mV out, %s side first" \
        [dict get $high slope_gain] [expr {1e3 * [dict get $high compression_input_v]}] \
        [expr {1e3 * [dict get $high compression_output_v]}] [dict get $high compression_side]]
    set slope_db [expr {20 * log10(abs([dict get $high slope_gain]))}]
    expr {abs($slope_db - [dict get $::ac(tt27,high,open) gain_1mhz_db]) < 0.05}
} -result 1

# Compression on curves with a known answer

# A tanh curve, whose chord falls 1 dB at the root of tanh(x) / x = 10^(-1/20)
test compression-tanh {the compression point of a tanh curve is found} -body {
    set inputs {}
    set outputs {}
    for {set i -600} {$i <= 600} {incr i} {
        set x [expr {$i * 1e-3}]
        lappend inputs $x
        lappend outputs [expr {-2.0 * 0.2 * tanh($x / 0.2)}]
    }
    set low 0.01
    set high 10.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {tanh($middle) / $middle > 10 ** (-1 / 20.0)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set expected [expr {0.2 * $low}]
    set point [bench::compression $inputs $outputs]
    list [format %.4f [dict get $point slope_gain]] \
        [expr {abs([dict get $point compression_input_v] - $expected) < 1e-4}] \
        [expr {abs([dict get $point compression_output_v] - 2 * 0.2 * tanh($expected / 0.2)) < 2e-4}]
} -result {-2.0000 1 1}

test compression-none {a curve that never compresses by 1 dB fails} -body {
    set inputs {}
    set outputs {}
    for {set i -300} {$i <= 300} {incr i} {
        lappend inputs [expr {$i * 2e-3}]
        lappend outputs [expr {3.0 * $i * 2e-3}]
    }
    bench::compression $inputs $outputs
} -returnCodes error -result {bench: the transfer curve never falls 1 dB under its slope inside +/-0.6 V}

# The reader

test read-good {the AC reader takes a log with every figure} -body {
    dict get [bench::read_ac [case_text bench_good.txt] cases] f3db_hz
} -result 3.812022e+09

test read-garbled {a garbled figure in a log fails the reader} -body {
    bench::read_ac [case_text bench_garbled.txt] cases
} -returnCodes error -result {bench: run in cases: ngspice: figure gain_70mhz_db is not a number: 6.07x833e+00}

test read-no-corner {a log without a 3 dB point fails the reader} -body {
    bench::read_ac [case_text bench_no_corner.txt] cases
} -returnCodes error -result {bench: run in cases: the gain never falls 3 dB below its 1 MHz value below 10 GHz}

test read-missing {a log without a figure fails the reader} -body {
    bench::read_ac [regsub -line {^tail_vdsat = .*$} [case_text bench_good.txt] {}] cases
} -returnCodes error -result {bench: run in cases: ngspice: figure tail_vdsat is missing from the output}

test explain-corner {ngspice's failed 3 dB measure reads as no 3 dB point} -body {
    bench::explain cases {ngspice: run in cases reported: Error: measure  corner  when(WHEN) : out of interval}
} -result {bench: run in cases: the gain never falls 3 dB below its 1 MHz value below 10 GHz}

# The bench's refusals

test bench-condition {an unknown condition is refused} -body {
    bench::ac $::good {corner ss} {} [run_folder bench_refused]
} -returnCodes error -result {bench: unknown condition corner}

test bench-state {a state that is neither high nor low is refused} -body {
    bench::ac $::good {state mid} {} [run_folder bench_refused]
} -returnCodes error -result {bench: state must be high or low, not 'mid'}

test bench-load {a load of another form is refused} -body {
    bench::ac $::good {} {resistance 1000} [run_folder bench_refused]
} -returnCodes error -result {bench: load must be {}, {capacitance C} or {section design state high|low}, not: resistance 1000}

test bench-load-zero {a load capacitance of zero is refused, as the noise bench refuses it} -body {
    bench::ac $::good {} {capacitance 0} [run_folder bench_refused]
} -returnCodes error -result {bench: load capacitance must be above 0, not 0}

test bench-load-state {a section load in no state is refused} -body {
    bench::ac $::good {} [list section $::good state off] [run_folder bench_refused]
} -returnCodes error -result {bench: load state must be high or low, not 'off'}

test bench-load-design {a section load with a bad design is refused by the writer} -body {
    bench::ac $::good {} [list section [dict remove $::good cs] state high] [run_folder bench_refused]
} -returnCodes error -result {schematic: design has no cs}

cleanupTests
