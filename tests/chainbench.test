# Chain bench tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer chainbench.tcl]

# Two-section chain of a section skeleton
# Stages 1 and 3, with a coupling pair ahead of the second section.
set skeleton [file join $root tests cases chainbench_section.spice]
set two [dict create sections {{name case stage 1 coupled 0} {name case stage 3 coupled 1}} \
    files [list $skeleton] replica case target_db 6.4]
set typical {temp 27 mos tt res typ cap typ supply 1.2}

# Tolerance of the rhigh geometry against ngspice
set rhigh_tolerance 0.005

# Read the figures of a case log of the two-section chain
proc case_figures {name} {
    global two
    set plan [chainbench::plan $two]
    return [ngspice::figures [case_text $name] [chainbench::figure_names $plan]]
}

# Judge case figures with some of them replaced
proc judge_with {changes} {
    global two
    set figures [dict merge [case_figures chainbench_good.txt] $changes]
    return [chainbench::judge case $figures [chainbench::plan $two]]
}

# Lines of a generated file between two patterns
proc block {text first last} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $first]
    set end [lsearch -exact -start $start $lines $last]
    return [lrange $lines $start $end]
}

test condition-unknown {an unknown condition fails and names the point} -body {
    chainbench::run $two [dict create tt [dict merge $typical {vdd 1.2}]] 1 [run_folder chainbench_unknown]
} -returnCodes error -result {chainbench: point tt has an unknown condition vdd}

test condition-missing {a point without its temperature fails} -body {
    chainbench::run $two {tt {mos tt res typ cap typ supply 1.2}} 1 [run_folder chainbench_unknown]
} -returnCodes error -result {chainbench: point tt lacks the condition temp}

test condition-corner {a model section of a kit that is not here fails} -body {
    chainbench::run $two [dict create tt [dict merge $typical {mos nokit}]] 1 [run_folder chainbench_unknown]
} -returnCodes error -result {chainbench: point tt has mos 'nokit', not one of tt, ss, ff}

test condition-header {a header drop as large as the supply fails} -body {
    chainbench::run $two [dict create tt [dict merge $typical {header_drop 1.2}]] 1 [run_folder chainbench_unknown]
} -returnCodes error -result {chainbench: point tt has a header_drop of 1.2 V, not below its supply}

test condition-word {a step that is no number fails} -body {
    chainbench::run $two [dict create tt [dict merge $typical {step ten}]] 1 [run_folder chainbench_unknown]
} -returnCodes error -result {chainbench: point tt has step that is not a number above 0: ten}

test section-file-missing {a missing section file fails and names the file} -body {
    set chain [dict replace $two files [list [file join $root tests cases chainbench_nofile.spice]]]
    chainbench::run $chain [dict create tt $typical] 1 [run_folder chainbench_missing]
} -returnCodes error -result "chainbench: section file [file join $root tests cases chainbench_nofile.spice] is missing"

test section-undefined {a replica that no file defines fails} -body {
    chainbench::plan [dict replace $two replica other]
} -returnCodes error -result {chainbench: no chain file defines section_other}

test section-bleed {a section with a bleed fails, since the bench holds pbias at the supply} -body {
    set path [file join $root tests cases chainbench_bleed.spice]
    chainbench::plan [dict create sections {{name bleed stage 1 coupled 0}} files [list $path] \
        replica bleed target_db 6.4]
} -returnCodes error -match glob -result {chainbench: section_bleed in */chainbench_bleed.spice has a bleed, and the bench ties pbias to the supply}

test section-ports {a section whose ports differ from the writer's fails} -body {
    set path [file join $root tests cases chainbench_ports.spice]
    chainbench::plan [dict create sections {{name ports stage 1 coupled 0}} files [list $path] \
        replica ports target_db 6.4]
} -returnCodes error -match glob -result {chainbench: section_ports in */chainbench_ports.spice has ports 'inp inn outp outn vdd vss nbias ncas gh gl', not *}

test section-first-coupled {a coupling pair ahead of the first section fails} -body {
    chainbench::plan [dict replace $two sections {{name case stage 1 coupled 1}}]
} -returnCodes error -result {chainbench: section 1 is coupled, and the input pins already have their coupling}

test section-stage {a stage outside 1 to 4 fails} -body {
    chainbench::plan [dict replace $two sections {{name case stage 5 coupled 0}}]
} -returnCodes error -result {chainbench: section 1 has stage '5', not 1, 2, 3 or 4}

test netlist-coupling {the cmim and rhigh pairs sit ahead of the second section only} -body {
    set text [chainbench::netlist [chainbench::plan $two]]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+|vcm\d+)\s+(\S+)\s+(\S+)\s+(?:\S+\s+)?(cap_cmim|rhigh|\{level_start\})} $line -> name a b cell]} {
            lappend found [list $name $a $b $cell]
        }
    }
    set found
} -result {{xcouplep2 s1p c2p cap_cmim} {xcouplen2 s1n c2n cap_cmim} {xbiasp2 c2p bias2 rhigh} {xbiasn2 c2n bias2 rhigh} {vcm2 bias2 0 {{level_start}}}}

test netlist-sections {each section takes its inputs, outputs and its stage's gate lines} -body {
    set text [chainbench::netlist [chainbench::plan $two]]
    lmap line [split $text \n] {
        if {![string match xsection* $line]} {
            continue
        }
        set line
    }
} -result {{xsection1 inp inn s1p s1n vsection 0 nbias cascode1 vsection gh1 gl1 section_case} {xsection2 c2p c2n outp outn vsection 0 nbias cascode2 vsection gh3 gl3 section_case}}

test gates-code-2 {code 2 puts stage 3 high and the other stages low} -body {
    block [chainbench::gates_control] "if code = 2" end
} -result {{if code = 2} {  alter vgh1 dc = 0} {  alter vgl1 dc = $&supply} {  let high1 = 0} {  alter vgh2 dc = 0} {  alter vgl2 dc = $&supply} {  let high2 = 0} {  alter vgh3 dc = $&supply} {  alter vgl3 dc = 0} {  let high3 = 1} {  alter vgh4 dc = 0} {  alter vgl4 dc = $&supply} {  let high4 = 0} end}

test levels-sources {each bias source follows the output level of the section it feeds} -body {
    set text [chainbench::levels_control [chainbench::plan $two]]
    regexp -all -inline -line {^(?:let level = .*|alter .*)$} $text
} -result {{let level = (v(s1p) + v(s1n)) / 2} {alter vcm1 dc = $&level} {let level = (v(outp) + v(outn)) / 2} {alter vcm2 dc = $&level}}

test margins-low-state {a section's low state reads its low tail and make-up sinks} -body {
    set text [chainbench::margins_control [chainbench::plan $two]]
    set lines [block $text "* section 2, stage 3" end]
    set low [lrange $lines [lsearch -exact $lines else] end]
    regexp -all -inline -line {^  let margin = .*$} [join $low \n]
} -result {{  let margin = v(xsection2.taplow) - @n.xsection2.xtaillow1.xsink.nsg13_lv_nmos[vdss]} {  let margin = v(xsection2.taplow) - @n.xsection2.xtaillow2.xsink.nsg13_lv_nmos[vdss]} {  let margin = v(xsection2.makeupp1) - @n.xsection2.xmakeupp1.xsink.nsg13_lv_nmos[vdss]} {  let margin = v(xsection2.makeupn1) - @n.xsection2.xmakeupn1.xsink.nsg13_lv_nmos[vdss]}}

test read-good {a kept log gives 16 codes, 15 steps and the worst sink} -body {
    set result [chainbench::read_point case [case_text chainbench_good.txt] [chainbench::plan $two]]
    set codes [dict get $result codes]
    list [dict size $codes] [llength [dict get $result steps]] \
        [dict size [dict get $codes 2 margins]] [lsort [dict keys [dict get $codes 2 margins]]] \
        [dict keys [dict get $result bias_levels]] [dict get $result worst_sink] \
        [format %.4f [dict get $codes 10 gain_70mhz_db]]
} -result {16 15 8 {xsection1.xmakeupn1.xsink xsection1.xmakeupp1.xsink xsection1.xtaillow1.xsink xsection1.xtaillow2.xsink xsection2.xtailhigh1.xsink xsection2.xtailhigh2.xsink xsection2.xtailhigh3.xsink xsection2.xtailhigh4.xsink} {vcm1 vcm2} xsection2.xtaillow1.xsink 12.1498}

test read-garbled {a garbled figure fails and names the point and the figure} -body {
    chainbench::read_point case [case_text chainbench_garbled.txt] [chainbench::plan $two]
} -returnCodes error -result {chainbench: point case: figure gain_70mhz_db_c7 is not a number: 6.14O398e+00}

test read-nan {a figure that is not finite fails} -body {
    chainbench::read_point case [case_text chainbench_nan.txt] [chainbench::plan $two]
} -returnCodes error -result {chainbench: point case: figure reference is not a finite number: nan}

test read-missing {a missing figure fails} -body {
    chainbench::read_point case [case_text chainbench_missing.txt] [chainbench::plan $two]
} -returnCodes error -result {chainbench: point case: figure gain_1mhz_db_c15 is missing from the output}

test read-twice {a figure printed twice fails} -body {
    chainbench::read_point case [case_text chainbench_twice.txt] [chainbench::plan $two]
} -returnCodes error -result {chainbench: point case: figure droop_db is printed twice}

test loop-within {a loop that leaves 0.0099 dB either way passes} -body {
    list [dict get [judge_with {replica_error_db 0.0099}] replica_error_db] \
        [dict get [judge_with {replica_error_db -0.0099}] replica_error_db]
} -result {0.0099 -0.0099}

test loop-past {a loop that leaves 0.0101 dB fails} -body {
    judge_with {replica_error_db 0.0101}
} -returnCodes error -result {chainbench: point case: figure replica_error_db of 0.0101 dB is past the loop's 0.01 dB}

test loop-past-below {a loop that leaves -0.0101 dB fails} -body {
    judge_with {replica_error_db -0.0101}
} -returnCodes error -result {chainbench: point case: figure replica_error_db of -0.0101 dB is past the loop's 0.01 dB}

test step-within {a step gain 0.0199 dB from the 1 MHz gain passes} -body {
    dict get [judge_with {replica_gain_db 6.4 replica_ac_gain_db 6.3801}] replica_ac_gain_db
} -result 6.3801

test step-past {a step gain 0.0201 dB from the 1 MHz gain fails} -body {
    judge_with {replica_gain_db 6.4 replica_ac_gain_db 6.3799}
} -returnCodes error -result {chainbench: point case: figure replica_gain_db sits 0.0201 dB from replica_ac_gain_db, past 0.02 dB, so the step compresses the replica}

test step-past-above {a 1 MHz gain 0.0201 dB over the step gain fails} -body {
    judge_with {replica_gain_db 6.4 replica_ac_gain_db 6.4201}
} -returnCodes error -result {chainbench: point case: figure replica_gain_db sits -0.0201 dB from replica_ac_gain_db, past 0.02 dB, so the step compresses the replica}

test code-least-past {a printed code minimum 2 uV off the least margin fails} -body {
    set figures [case_figures chainbench_good.txt]
    judge_with [list sink_vds_vdsat_min_c3 [expr {[dict get $figures sink_vds_vdsat_min_c3] + 2e-6}]]
} -returnCodes error -match glob -result {chainbench: point case: figure sink_vds_vdsat_min_c3 of * V is not the least printed margin, * V}

test worst-past {a worst margin 2 uV over the least printed margin fails} -body {
    set figures [case_figures chainbench_good.txt]
    judge_with [list worst_margin [expr {[dict get $figures worst_margin] + 2e-6}]]
} -returnCodes error -match glob -result {chainbench: point case: figure worst_margin of * V at sink *, code *, is not the least printed margin, * V}

test worst-sink-other {a worst sink whose margin is not the least fails} -body {
    judge_with {worst_sink 1 worst_code 15}
} -returnCodes error -match glob -result {chainbench: point case: figure worst_margin of * V at sink 1, code 15, is not the least printed margin, * V}

test least-orders {the least of two unequal margins is found in both orders} -body {
    list [chainbench::least {a 0.12 b 0.11}] [chainbench::least {b 0.11 a 0.12}]
} -result {{b 0.11} {b 0.11}}

test least-empty {the least of no margins fails} -body {
    chainbench::least {}
} -returnCodes error -result {chainbench: no values to take the least of}

test points-ci {the ci points take their corners from the locked limits and the wiring from the specification} -body {
    set points [chainbench::points ci]
    list [dict keys $points] [dict get $points tt_27] [dict get $points ss_wcs_m25] [dict get $points ff_bcs_95]
} -result {{tt_27 ss_wcs_m25 ss_wcs_95 ff_bcs_m25 ff_bcs_95} {mos tt res typ cap typ supply 1.2 temp 27 wiring_capacitance 34e-15} {mos ss res wcs cap wcs supply 1.14 temp -25 wiring_capacitance 34e-15} {mos ff res bcs cap bcs supply 1.26 temp 95 wiring_capacitance 34e-15}}

test conditions-wiring-negative {a negative wiring fails} -body {
    chainbench::conditions wired {temp 27 mos tt res typ cap typ supply 1.2 wiring_capacitance -1e-15}
} -returnCodes error -result {chainbench: point wired has wiring_capacitance that is not a number at or above 0: -1e-15}

test conditions-wiring-zero {no wiring at all is taken} -body {
    dict get [chainbench::conditions wired {temp 27 mos tt res typ cap typ supply 1.2 wiring_capacitance 0}] wiring_capacitance
} -result 0

test points-crossings {the crossings cross the corners, supplies and temperatures} -body {
    set points [chainbench::points crossings]
    dict map {label conditions} $points {
        lmap key {mos res cap supply temp} {dict get $conditions $key}
    }
} -result {slow_cold_high_supply {ss wcs wcs 1.26 -25} fast_hot_low_supply {ff bcs bcs 1.14 95} ss_res_bcs_95 {ss bcs wcs 1.14 95} ff_res_wcs_m25 {ff wcs bcs 1.26 -25}}

test points-unknown {an unknown point set fails} -body {
    chainbench::points some
} -returnCodes error -result {chainbench: -points must be ci, crossings or all, not 'some'}

test options-unknown {an unknown option fails} -body {
    chainbench::options {-corner tt}
} -returnCodes error -result {chainbench: unknown option -corner}

test record-merge {a second record keeps the labels that it does not repeat} -body {
    set path [file join [run_folder chainbench_record] chain_bench.tcl]
    file delete -force $path
    chainbench::record $path ci {bin/veestepsizer chain-bench -points ci} {tt_27 {droop_db 0.3} ff_bcs_95 {droop_db 0.2}}
    chainbench::record $path crossings {bin/veestepsizer chain-bench -points crossings} {slow_cold {droop_db 0.4} tt_27 {droop_db 0.31}}
    set bench [spec::read $path bench]
    set handle [open $path]
    set third [lindex [split [read $handle] \n] 2]
    close $handle
    list [lsort [dict keys $bench]] [dict get $bench tt_27 droop_db] [dict get $bench tt_27 command] \
        [dict get $bench ff_bcs_95 command] $third
} -result {{ff_bcs_95 slow_cold tt_27} 0.31 {bin/veestepsizer chain-bench -points crossings} {bin/veestepsizer chain-bench -points ci} {# Written by `bin/veestepsizer chain-bench -points crossings`, do not edit. Each}}

# rhigh against a direct operating point
foreach resistance {5e5 1e6} {
    test rhigh-$resistance "the rhigh geometry of $resistance ohm meets ngspice within [expr {100 * $rhigh_tolerance}] %" -body {
        set geometry [schematic::rhigh_geometry $resistance]
        set measured [chainbench::rhigh_measure $geometry [run_folder chainbench_rhigh_$resistance]]
        set relative [expr {$measured / [dict get $geometry resistance] - 1.0}]
        puts [format "chainbench: rhigh w %s l %s: %.1f ohm by the card, %.1f ohm in ngspice, %+.4f %%" \
            [schematic::microns [dict get $geometry w]] [schematic::microns [dict get $geometry l]] \
            [dict get $geometry resistance] $measured [expr {100 * $relative}]]
        list [expr {abs($relative) <= $rhigh_tolerance}] \
            [expr {abs([dict get $geometry resistance] / $resistance - 1.0) < 1e-4}]
    } -result {1 1}
}

test rhigh-small {a resistance under the shortest rhigh body fails} -body {
    schematic::rhigh_geometry 1000
} -returnCodes error -result {schematic: resistance of 1000 ohm is too small for rhigh, whose least is 1939 ohm at w 0.5u}

# Stand-in chain
# The sizes file's sections, written by schematic.tcl, with six as the replica.
set standin_folder [run_folder chainbench_standin]
file delete -force $standin_folder
set sizes [spec::read [file join $root sizes ifvga.tcl] sizes]
set designs {}
set sections {}
for {set index 1} {[dict exists $sizes section$index]} {incr index} {
    set design [dict get $sizes section$index]
    dict set designs [dict get $design name] $design
    lappend sections [dict filter $design key name stage coupled]
}
set files {}
dict for {name design} $designs {
    lappend files [schematic::section_file [file join $standin_folder inputs section_$name.spice] [list $design]]
}
set standin [dict create sections $sections files $files replica six target_db 6.4]

test standin-typical {the stand-in chain at tt 27 C holds its loop, rises with the code and has every margin} -body {
    set start [clock milliseconds]
    set results [chainbench::run $standin [dict create tt_27 $typical] 2 $standin_folder]
    puts [format "chainbench: one point of the %d-section stand-in in %.1f s" [llength $sections] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    set result [dict get $results tt_27]
    set rising 1
    set previous -1e3
    set finite 1
    dict for {code figures} [dict get $result codes] {
        if {[dict get $figures gain_70mhz_db] <= $previous} {
            set rising 0
        }
        set previous [dict get $figures gain_70mhz_db]
        dict for {sink margin} [dict get $figures margins] {
            if {![spec::finite $margin]} {
                set finite 0
            }
        }
    }
    list [expr {abs([dict get $result replica_error_db]) < 0.01}] [dict size [dict get $result codes]] \
        $rising $finite
} -result {1 16 1 1}

test standin-unreachable {a replica target out of the loop's reach fails the run and names the point} -body {
    set six [lsearch -inline $files *section_six.spice]
    set chain [dict create sections {{name six stage 1 coupled 0} {name six stage 3 coupled 1}} \
        files [list $six] replica six target_db 20]
    chainbench::run $chain [dict create tt_27 $typical] 1 [run_folder chainbench_unreachable]
} -returnCodes error -match glob -result {chainbench: point tt_27: ngspice: run in * reported: Error: the replica loop and the bias levels did not settle in 40 passes}

cleanupTests
