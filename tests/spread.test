# Offset and noise run tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer spread.tcl]

# Study section and its conditions
# The 6 dB section of studies/structure-candidates.md at tt 27 C. The input
# level is 0.73 V rather than 0.70 V, because at 0.70 V the first section's
# tail sits at 0.192 V against the sink's vdss of 0.160 V, 18 mV short of
# the 50 mV margin. At 0.72 V it is still 2 mV short, and at 0.73 V it has
# 57 mV.
set study {name study length 1.3e-7 units 2 low_units 1 rc 1986 re 228 re_low 700
    bleed 0 cs 0}
set conditions {mos tt res typ cap typ supply 1.17 temp 27 reference 58.5e-6
    cascode 0.7 bleed_reference 0 input_level 0.73 state high}

# Hand figures
# Pair VGS sigma of one unit at L 0.13 um, gm/ID 12, and rppd sigma of a
# 2 um segment, from doc/leaf_exploration.md tables 4 and 6. The segment
# sigma is scaled with the square root of the length, which the table
# follows within 6 %. gm/ID is the study's 15 at tt, gamma a long-channel
# 0.8, and each section's gain 6 dB.
set pair_sigma 5.76e-3
set segment_sigma 0.0122
set segment_length 2e-6
set unit_current 58.5e-6
set gm_id 15
set gamma 0.8
set section_gain [expr {10 ** (6 / 20.0)}]
set boltzmann 1.380649e-23

# Bounds of the hand checks
set sanity 2.0
set source_tolerance 0.01

# Input offset sigma of one section by hand
proc hand_input_offset {design} {
    global pair_sigma segment_sigma segment_length unit_current section_gain
    set units [dict get $design units]
    set rc [dict get $design rc]
    set length [dict get [schematic::rppd_geometry $rc] l]
    set pair [expr {$pair_sigma / sqrt($units)}]
    set resistor [expr {$segment_sigma * sqrt($segment_length / $length)}]
    set load [expr {sqrt(2) * $resistor * $units * $unit_current * $rc / $section_gain}]
    return [expr {hypot($pair, $load)}]
}

# Output offset sigma of each section of an equal chain by hand
proc hand_chain {design count} {
    global section_gain
    set input [hand_input_offset $design]
    set sigmas {}
    set sum 0.0
    for {set index 1} {$index <= $count} {incr index} {
        set sum [expr {($sum + $input ** 2) * $section_gain ** 2}]
        lappend sigmas [expr {sqrt($sum)}]
    }
    return $sigmas
}

# Noise resistance of one section by hand
proc hand_noise_resistance {design} {
    global gm_id gamma unit_current
    set gm [expr {$gm_id * [dict get $design units] * $unit_current}]
    set re [dict get $design re]
    set rc [dict get $design rc]
    set degenerated [expr {$gm / (1 + $gm * $re)}]
    return [expr {2 * ($gamma / $gm + $re + 1 / ($degenerated ** 2 * $rc))}]
}

# Check a measured figure against its hand figure
proc sane {measured hand} {
    global sanity
    set ratio [expr {$measured / $hand}]
    return [expr {$ratio <= $sanity && $ratio >= 1 / $sanity}]
}

# Run with a case deck in place of a bench
proc with_deck {bench case script} {
    global root
    set saved $spread::decks
    dict set spread::decks $bench [file join $root tests cases $case]
    set status [catch {uplevel 1 $script} result]
    set spread::decks $saved
    return -code $status $result
}

# Read the failed run names out of an offset error
proc failed_runs {message} {
    if {![regexp {^spread: offset runs failed: (.*)$} $message -> names]} {
        error "not an offset run failure: $message"
    }
    return $names
}

test hand-figures {the hand figures of the study section} -body {
    list [format %.2f [expr {1e3 * [hand_input_offset $study]}]] \
        [lmap sigma [hand_chain $study 3] {format %.1f [expr {1e3 * $sigma}]}] \
        [format %.0f [hand_noise_resistance $study]]
} -result {4.20 {8.4 18.7 38.3} 2009}

test offset-chain {a 40-sample three-section chain sits within a factor of two of the hand figure} -body {
    set start [clock milliseconds]
    set result [spread::offset [list $study $study $study] $conditions 40 1 4 \
        [run_folder spread_offset]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set hand [hand_chain $study 3]
    puts [format "offset: 40 samples on 4 workers in %.1f s" $seconds]
    puts [format "offset: output sigma %.2f mV, mean %.2f mV, hand %.2f mV" \
        [expr {1e3 * [dict get $result sigma]}] [expr {1e3 * [dict get $result mean]}] \
        [expr {1e3 * [lindex $hand end]}]]
    foreach measured [dict get $result section_sigmas] figure $hand index {1 2 3} {
        puts [format "offset: section %d output sigma %.2f mV, hand %.2f mV" $index \
            [expr {1e3 * $measured}] [expr {1e3 * $figure}]]
    }
    list [llength [dict get $result samples]] [lindex [dict get $result seeds] 0] \
        [lindex [dict get $result seeds] end] \
        [lmap measured [dict get $result section_sigmas] figure $hand {sane $measured $figure}]
} -result {40 1 40 {1 1 1}}

test offset-csv {the offset run keeps its samples as a CSV} -body {
    set handle [open [file join [run_folder spread_offset] offset_samples.csv]]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set last [split [lindex $rows end] ,]
    list [llength $rows] [lindex $rows 0] [lrange $last 0 1] \
        [expr {[lindex $last 2] == [lindex $last end]}]
} -result {41 sample,seed,output_v,section_1_v,section_2_v,section_3_v {39 40} 1}

test offset-seeds {two samples repeat with their seeds and change with others} -body {
    set first [spread::offset [list $study] $conditions 2 1 2 [run_folder spread_seed_first]]
    set again [spread::offset [list $study] $conditions 2 1 2 [run_folder spread_seed_again]]
    set other [spread::offset [list $study] $conditions 2 3 2 [run_folder spread_seed_other]]
    list [expr {[dict get $first samples] eq [dict get $again samples]}] \
        [expr {[dict get $first samples] eq [dict get $other samples]}]
} -result {1 0}

test offset-garbled {a run that prints a garbled output fails the call} -body {
    with_deck offset spread_garbled.sp {
        spread::offset [list $study] $conditions 2 1 2 [run_folder spread_garbled]
    }
} -returnCodes error -result {spread: offset runs failed: sample_0 sample_1}

test offset-missing {a run that prints no output fails the call} -body {
    with_deck offset spread_missing.sp {
        spread::offset [list $study] $conditions 2 1 2 [run_folder spread_missing]
    }
} -returnCodes error -result {spread: offset runs failed: sample_0 sample_1}

test offset-twice {the runs that print their output twice are the ones named} -body {
    set folder [run_folder spread_twice]
    catch {
        with_deck offset spread_twice.sp {
            spread::offset [list $study] $conditions 8 1 4 $folder
        }
    } message
    set named [failed_runs $message]

    # Find the runs whose draw was above zero
    set expected {}
    for {set index 0} {$index < 8} {incr index} {
        set log [ngspice::read_log [file join $folder sample_$index]]
        if {[regexp -line {^draw_value = (\S+)} $log -> draw] && $draw > 0} {
            lappend expected sample_$index
        }
    }
    list [expr {$named eq $expected}] [expr {[llength $named] > 0 && [llength $named] < 8}]
} -result {1 1}

test offset-nokit {a run that ngspice fails on the section nokit fails the call} -body {
    with_deck offset spread_nokit.sp {
        spread::offset [list $study] $conditions 2 1 2 [run_folder spread_nokit]
    }
} -returnCodes error -result {spread: offset runs failed: sample_0 sample_1}

test offset-zero-samples {a sample count of zero fails} -body {
    spread::offset [list $study] $conditions 0 1 4
} -returnCodes error -result {spread: samples must be a whole number of at least 2, not '0'}

test offset-one-sample {one sample, just short of a sigma, fails} -body {
    spread::offset [list $study] $conditions 1 1 4
} -returnCodes error -result {spread: samples must be a whole number of at least 2, not '1'}

test offset-fraction {a sample count that is not whole fails} -body {
    spread::offset [list $study] $conditions 2.5 1 4
} -returnCodes error -result {spread: samples must be a whole number of at least 2, not '2.5'}

test offset-word {a sample count that is no number fails} -body {
    spread::offset [list $study] $conditions forty 1 4
} -returnCodes error -result {spread: samples must be a whole number of at least 2, not 'forty'}

test offset-seed-zero {a seed base of zero fails} -body {
    spread::offset [list $study] $conditions 40 0 4
} -returnCodes error -result {spread: seed_base must be a whole number of at least 1, not '0'}

test offset-workers {a worker count of zero fails} -body {
    spread::offset [list $study] $conditions 40 1 0
} -returnCodes error -result {ngspice: workers must be a whole number of at least 1, not '0'}

test offset-no-designs {an empty chain fails} -body {
    spread::offset {} $conditions 40 1 4
} -returnCodes error -result {spread: no section designs given}

test offset-bad-design {a design that emit refuses fails before any run} -body {
    spread::offset [list [dict replace $study length 3e-7]] $conditions 2 1 2 \
        [run_folder spread_bad_design]
} -returnCodes error -result {schematic: design study has length of 3e-7, not one of 1.3e-7, 2.5e-7, 5e-7}

test conditions-nokit {a MOS corner the kit lacks fails} -body {
    spread::check_conditions [dict replace $conditions mos nokit]
} -returnCodes error -result {spread: mos must be one of tt, ss, ff, not 'nokit'}

test conditions-missing {conditions without a reference fail} -body {
    spread::check_conditions [dict remove $conditions reference]
} -returnCodes error -result {spread: the conditions lack reference}

test conditions-unknown {an unknown condition fails} -body {
    spread::check_conditions [dict replace $conditions corner ss]
} -returnCodes error -result {spread: unknown condition corner}

test conditions-garbled {a garbled supply fails} -body {
    spread::check_conditions [dict replace $conditions supply 1.1x7]
} -returnCodes error -result {bench: supply is not a number: 1.1x7}

test conditions-zero-reference {a reference of zero fails} -body {
    spread::check_conditions [dict replace $conditions reference 0]
} -returnCodes error -result {spread: reference must be above 0, not 0}

test conditions-low-state {the low state is refused} -body {
    spread::check_conditions [dict replace $conditions state low]
} -returnCodes error -result {spread: the offset and noise benches run the high state, not 'low'}

test conditions-not-dict {conditions that are no dict fail} -body {
    spread::check_conditions {mos tt res}
} -returnCodes error -result {spread: conditions is not a dict: mos tt res}

test bleed-without-reference {a bleed without a bleed reference fails} -body {
    spread::bleed_length [list $study [dict replace $study name bled bleed 2]] $conditions
} -returnCodes error -result {spread: a design has a bleed and the bleed reference is 0}

test bleed-reference-alone {a bleed reference without a bleed fails} -body {
    spread::bleed_length [list $study] [dict replace $conditions bleed_reference 10e-6]
} -returnCodes error -result {spread: the bleed reference is 10e-6 A and no design has a bleed}

test bleed-length {a bleed length that emit does not draw fails} -body {
    spread::bleed_length [list [dict replace $study bleed 2 bleed_l 2e-6]] \
        [dict replace $conditions bleed_reference 10e-6]
} -returnCodes error -result {spread: design study asks for a bleed_l of 2e-6 m, and schematic.tcl draws the bleed at 1e-6 m}

test bleed-length-given {a bleed at emit's length passes} -body {
    spread::bleed_length [list [dict replace $study bleed 2 bleed_l 1e-6]] \
        [dict replace $conditions bleed_reference 10e-6]
} -result 1e-6

test chain-nodes {a chain passes each section's outputs to the next} -body {
    spread::chain [list $study [dict replace $study name last]]
} -result {* section chain
xsection1 inp inn s1p s1n vdd 0 nbias ncas pbias gh gl section_study
xsection2 s1p s1n outp outn vdd 0 nbias ncas pbias gh gl section_last
}

test statistics-orders {mean and sigma are the same in both orders} -body {
    list [lmap value [spread::statistics {1 2 3 7}] {format %.4f $value}] \
        [lmap value [spread::statistics {7 3 2 1}] {format %.4f $value}]
} -result {{3.2500 2.6300} {3.2500 2.6300}}

test load-section-low {a load section in its low state gets its own state lines} -body {
    lindex [spread::load $study [list section $study state low]] 0
} -result {* section under test and its load
xdut inp inn outp outn vdd 0 nbias ncas pbias gh gl section_study
xload outp outn loadp loadn vdd 0 nbias ncas pbias loadgh loadgl section_study
vloadgh loadgh 0 0
vloadgl loadgl 0 {supply}
cloadp loadp 0 150e-15
cloadn loadn 0 150e-15
}

test load-garbled {a load of an unknown kind fails} -body {
    spread::load $study {resistance 50}
} -returnCodes error -result {bench: load must be {}, {capacitance C} or {section design state high|low}, not: resistance 50}

test conditions-infinite {an infinite supply fails} -body {
    spread::check_conditions [dict replace $conditions supply Inf]
} -returnCodes error -result {bench: supply is not a number: Inf}

test load-zero-capacitance {a load capacitance of zero fails} -body {
    spread::load $study {capacitance 0}
} -returnCodes error -result {bench: load capacitance must be above 0, not 0}

test load-bad-state {a load section in no known state fails} -body {
    spread::load $study [list section $study state middle]
} -returnCodes error -result {bench: load state must be high or low, not 'middle'}

test noise-self-load {the noise of a section loaded by itself sits within a factor of two of the hand figure} -body {
    set result [spread::noise $study $conditions [list section $study state high] \
        [run_folder spread_noise]]
    set hand [hand_noise_resistance $study]
    set kelvin [expr {[dict get $conditions temp] + 273.15}]
    set resistance [expr {[dict get $result input_noise_70mhz] ** 2 / (4 * $boltzmann * $kelvin)}]
    puts [format "noise: input %.3f nV/sqrt(Hz), output %.3f nV/sqrt(Hz), gain %.3f at 70 MHz" \
        [expr {1e9 * [dict get $result input_noise_70mhz]}] \
        [expr {1e9 * [dict get $result output_noise_70mhz]}] [dict get $result gain_70mhz]]
    puts [format "noise: noise resistance %.0f ohm, hand %.0f ohm" \
        [dict get $result noise_resistance] $hand]
    list [sane [dict get $result noise_resistance] $hand] \
        [expr {abs($resistance / [dict get $result noise_resistance] - 1) < 1e-5}]
} -result {1 1}

test noise-source-removed {the noiseless source leaves out exactly 4kT of 100 ohm} -body {
    set own [spread::noise $study $conditions [list section $study state high] \
        [run_folder spread_noise_own]]
    set total [spread::noise_run $study $conditions [list section $study state high] \
        [run_folder spread_noise_total] 1]
    set kelvin [expr {[dict get $conditions temp] + 273.15}]
    set source [expr {4 * $boltzmann * $kelvin * 2 * $spread::source_resistance}]
    set removed [expr {sqrt([dict get $total input_noise_70mhz] ** 2 - $source)}]
    puts [format "noise: with the source %.4f nV/sqrt(Hz), less 4kT 100 ohm %.4f, noiseless source %.4f" \
        [expr {1e9 * [dict get $total input_noise_70mhz]}] [expr {1e9 * $removed}] \
        [expr {1e9 * [dict get $own input_noise_70mhz]}]]
    expr {abs($removed / [dict get $own input_noise_70mhz] - 1) < $source_tolerance}
} -result 1

test noise-capacitance {a capacitive load lowers the gain at 70 MHz} -body {
    set open [spread::noise $study $conditions {} [run_folder spread_noise_open]]
    set loaded [spread::noise $study $conditions {capacitance 1e-12} [run_folder spread_noise_loaded]]
    expr {[dict get $loaded gain_70mhz] < [dict get $open gain_70mhz]}
} -result 1

test noise-frequency-inside {a figure read 900 Hz from 70 MHz passes} -body {
    with_deck noise spread_noise_near.sp {
        dict get [spread::noise $study $conditions {} [run_folder spread_noise_near]] noise_resistance
    }
} -result 2.172000e+03

test noise-frequency-outside {a figure read 1100 Hz from 70 MHz fails} -body {
    with_deck noise spread_noise_off.sp {
        spread::noise $study $conditions {} [run_folder spread_noise_off]
    }
} -returnCodes error -result {spread: the noise run read its figures at 7.000110e+07 Hz, not 70e6 Hz}

test noise-missing {a noise run without its noise resistance fails} -body {
    with_deck noise spread_noise_missing.sp {
        spread::noise $study $conditions {} [run_folder spread_noise_missing]
    }
} -returnCodes error -result {ngspice: figure noise_resistance is missing from the output}

cleanupTests
