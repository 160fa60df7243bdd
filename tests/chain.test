# Chain tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer chain.tcl]

set spec [spec::read [file join $root specs ifvga.tcl]]
set inputs [chain::inputs $spec]

# Worst pick
test worst-first {the least margin is the worst when it comes first} -body {
    chain::worst {{-0.010 hot} {0.020 cold}}
} -result {-0.010 hot}

test worst-second {the least margin is the worst when it comes second} -body {
    chain::worst {{0.020 cold} {-0.010 hot}}
} -result {-0.010 hot}

test worst-empty {no figures to pick from fails} -body {
    chain::worst {}
} -returnCodes error -result {chain: no figures to pick the worst from}

# Checks on made-up figures
# A point of 16 codes whose gain is exactly 3 dB a code, with no mismatch,
# a small current, no droop and no offset, which passes every check. Each
# test then moves one figure just past or just inside its limit.
proc figures {} {
    set codes [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set codes $code [dict create gain_70_db [expr {3.0 * $code}] gain_1_db [expr {3.0 * $code}] \
            current 1e-3 mismatch_db 0.0 reasons {} headroom {} sections {}]
    }
    return [dict create reference 5e-5 codes $codes offsets [dict create reasons {} output 0.0] level_steps {0.0}]
}

proc refusals {label result} {
    return [chain::checks [dict create sections {{name 6db stage 1}}] $::inputs [dict create $label $result]]
}

test checks-clean {the made-up point passes every check} -body {
    refusals {tt 27} [figures]
} -result {}

# Move every code's gain by the same error, so the steps stay 3 dB
proc shifted {error} {
    set result [figures]
    for {set code 0} {$code < 16} {incr code} {
        dict set result codes $code gain_70_db [expr {3.0 * $code + $error}]
        dict set result codes $code gain_1_db [expr {3.0 * $code + $error}]
    }
    return $result
}

test gain-error-past {a gain error just past the limit with the calibration share is refused at every code} -body {
    set refusals [refusals {tt 27} [shifted [expr {[dict get $inputs gain_error_db] - [dict get $inputs calibration_share_db] + 0.001}]]]
    list [llength $refusals] [lindex $refusals 0]
} -result {16 {tt 27 C, code 0: gain error 1.10 dB, with 0.00 dB of three-sigma mismatch and the 0.40 dB calibration share 0.00 dB over 1.50 dB}}

test gain-error-below {a gain error just past the limit on the low side is refused too} -body {
    llength [refusals {tt 27} [shifted [expr {[dict get $inputs calibration_share_db] - [dict get $inputs gain_error_db] - 0.001}]]]
} -result 16

test gain-error-inside {a gain error just inside the limit passes} -body {
    refusals {tt 27} [shifted [expr {[dict get $inputs gain_error_db] - [dict get $inputs calibration_share_db] - 0.001}]]
} -result {}

# Move codes 8 to 15 by the same change, so only the step from 7 to 8 moves
proc stepped {change} {
    set result [figures]
    for {set code 8} {$code < 16} {incr code} {
        dict set result codes $code gain_70_db [expr {3.0 * $code + $change}]
        dict set result codes $code gain_1_db [expr {3.0 * $code + $change}]
    }
    return $result
}

test step-past {a step just under 2 dB is refused} -body {
    refusals {tt 27} [stepped -1.001]
} -result {{tt 27 C: step from code 7 to 8 is 2.00 dB, outside 2.0 to 4.0 dB}}

test step-inside {a step just over 2 dB passes} -body {
    refusals {tt 27} [stepped -0.999]
} -result {}

test step-past-above {a step of 4.001 dB is refused} -body {
    refusals {tt 27} [stepped 1.001]
} -result {{tt 27 C: step from code 7 to 8 is 4.00 dB, outside 2.0 to 4.0 dB}}

test step-inside-above {a step of 3.999 dB passes} -body {
    refusals {tt 27} [stepped 0.999]
} -result {}

test current-past {a code whose sections draw just over their share is refused} -body {
    set result [figures]
    dict set result codes 15 current [expr {[dict get $inputs section_current_ma] * 1e-3 + 1e-6}]
    refusals {tt 27} $result
} -match glob -result {{tt 27 C, code 15: the sections draw 4.00 mA, 0.00 mA over their 4.00 mA}}

test current-inside {a code whose sections draw just under their share passes} -body {
    set result [figures]
    dict set result codes 15 current [expr {[dict get $inputs section_current_ma] * 1e-3 - 1e-6}]
    refusals {tt 27} $result
} -result {}

test droop-ss-past {a droop just over the allocation at ss_wcs is refused} -body {
    set result [figures]
    dict set result codes 15 gain_1_db [expr {45.0 + [dict get $inputs droop_allocation_db] + 0.001}]
    refusals {ss_wcs 95} $result
} -result {{ss_wcs 95 C: droop at code 15 is 0.80 dB, 0.00 dB over 0.80 dB}}

test droop-tt-inside {the same droop at tt is inside the locked 1 dB} -body {
    set result [figures]
    dict set result codes 15 gain_1_db [expr {45.0 + [dict get $inputs droop_allocation_db] + 0.001}]
    refusals {tt 95} $result
} -result {}

test offset-past {an output offset sigma just over its budget is refused} -body {
    set result [figures]
    dict set result offsets output [expr {[dict get $inputs offset_sigma_mv] * 1e-3 + 1e-6}]
    refusals {tt 27} $result
} -result {{tt 27 C: output offset sigma 14.0 mV, 0.0 mV over 14.0 mV}}

test offset-inside {an output offset sigma just under its budget passes} -body {
    set result [figures]
    dict set result offsets output [expr {[dict get $inputs offset_sigma_mv] * 1e-3 - 1e-6}]
    refusals {tt 27} $result
} -result {}

test level-step-past {an output level step just over 20 mV is refused} -body {
    set result [figures]
    dict set result level_steps [list [expr {[dict get $inputs level_step] + 1e-5}]]
    refusals {tt 27} $result
} -result {{tt 27 C: section 1 (stage 1, 6db) steps its output 20.0 mV between its states, over 20 mV}}

test level-step-inside {an output level step just under 20 mV passes} -body {
    set result [figures]
    dict set result level_steps [list [expr {[dict get $inputs level_step] - 1e-5}]]
    refusals {tt 27} $result
} -result {}

test level-step-down-past {an output level step just over 20 mV downwards is refused} -body {
    set result [figures]
    dict set result level_steps [list [expr {-[dict get $inputs level_step] - 1e-5}]]
    refusals {tt 27} $result
} -result {{tt 27 C: section 1 (stage 1, 6db) steps its output -20.0 mV between its states, over 20 mV}}

test level-step-down-inside {an output level step just under 20 mV downwards passes} -body {
    set result [figures]
    dict set result level_steps [list [expr {-[dict get $inputs level_step] + 1e-5}]]
    refusals {tt 27} $result
} -result {}

test headroom-worst-code {a boundary is refused at its worst code, whichever code comes first} -body {
    set result [figures]
    dict set result codes 3 headroom [list [dict create index 0 drop 0.300 allowed 0.295 margin -0.005]]
    dict set result codes 9 headroom [list [dict create index 0 drop 0.300 allowed 0.290 margin -0.010]]
    set first [refusals {tt 27} $result]
    dict set result codes 3 headroom [list [dict create index 0 drop 0.300 allowed 0.290 margin -0.010]]
    dict set result codes 9 headroom [list [dict create index 0 drop 0.300 allowed 0.295 margin -0.005]]
    list $first [refusals {tt 27} $result]
} -result {{{tt 27 C: section 1 (stage 1, 6db) drives section 2 with 300 mV across its load, 10 mV over the 290 mV it may take (code 9)}} {{tt 27 C: section 1 (stage 1, 6db) drives section 2 with 300 mV across its load, 10 mV over the 290 mV it may take (code 3)}}}

test failed-code {a code without an operating point is refused with its reason} -body {
    set result [figures]
    dict set result codes 4 [dict create failed "mosform: the low state's centre tap falls to 0.040 V" headroom {}]
    refusals {tt 27} $result
} -result {{tt 27 C, code 4: mosform: the low state's centre tap falls to 0.040 V}}

test crossing-budgets {a crossing answers to its headroom and not to the locked rows} -body {
    set result [shifted 5.0]
    dict set result crossing 1
    dict set result codes 3 headroom [list [dict create index 0 drop 0.300 allowed 0.290 margin -0.010]]
    refusals ss_res_bcs_95 $result
} -result {{crossing ss_res_bcs_95: section 1 (stage 1, 6db) drives section 2 with 300 mV across its load, 10 mV over the 290 mV it may take (code 3)}}

test reasons-grouped {a section reason met at several codes is refused once with its codes} -body {
    set result [figures]
    foreach code {2 6} {
        dict set result codes $code reasons [list "section 1 (6 dB) low state: sink margin -3 mV"]
    }
    refusals {tt 27} $result
} -result {{tt 27 C, codes 2, 6: section 1 (6 dB) low state: sink margin -3 mV}}

# Crossings of the specification
test crossings-supply {a crossing's supply moves its section supply by the same header drop} -body {
    set points [chain::crossings [dict replace $spec crossings {hot_low {corner ff_bcs temp 95 supply 1.14}}]]
    set conditions [dict get $points hot_low]
    list [dict get $conditions corner] [dict get $conditions mos] [dict get $conditions res] \
        [format %.3f [dict get $conditions vdd]]
} -result {hot_low ff bcs 1.110}

test crossings-unknown {a crossing with an unknown key fails} -body {
    chain::crossings [dict replace $spec crossings {odd {corner tt temp 27 cap wcs}}]
} -returnCodes error -result {chain: crossing odd has the unknown key cap}

test crossings-no-corner {a crossing without its corner fails} -body {
    chain::crossings [dict replace $spec crossings {odd {temp 27}}]
} -returnCodes error -result {chain: crossing odd has no corner}

test crossings-res {a crossing with a resistor corner the kit lacks fails} -body {
    chain::crossings [dict replace $spec crossings {odd {corner tt temp 27 res worst}}]
} -returnCodes error -result {chain: crossing odd has res 'worst', not typ, wcs or bcs}

# Chosen chain
# The raises are those that `bin/veestepsizer size` settled on, from the
# sizes file that `make` wrote, so the chain here is the written one.
set sized [spec::read [file join $root build sizes ifvga.tcl] sizes]
set structure [spec::read [file join $root sizes ifvga.tcl] sizes]
set design_point [mosform::point ss_wcs 95 $spec]
set raises [dict create high [dict get $sized raise_db] low [dict get $sized raise_low_db]]
set ideal [chain::fit $spec $structure $inputs $raises $design_point 0]
set rounded [chain::round $ideal $design_point]
set target [dict get $sized target_db]

test sized-again {the chain sized again in the test equals the written sizes} -body {
    set differences {}
    foreach design [dict get $rounded sections] index {1 2 3 4 5 6 7 8} {
        set written [dict get $sized section$index]
        foreach key {rc re re_low} {
            if {abs([dict get $design $key] / [dict get $written $key] - 1.0) > 1e-5} {
                lappend differences "section$index $key"
            }
        }
    }
    set differences
} -result {}

# Headroom case of D4
# Section 7's load rises until its drop is 10 mV past what section 8 may
# take at ss_wcs 95 C in its worst code. The same chain must pass at -25 C.
proc boundary_margin {chain conditions} {
    set reference [structure::loop_reference $chain $conditions $::target]
    set margins {}
    for {set code 0} {$code < 16} {incr code} {
        foreach boundary [chain::headroom $chain $conditions $reference $code] {
            if {[dict get $boundary index] == 6} {
                lappend margins [dict get $boundary margin]
            }
        }
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc with_load {chain scale} {
    set sections [dict get $chain sections]
    set design [lindex $sections 6]
    set value [mosform::design_resistor $design rc typ 27]
    set design [dict remove $design resistors]
    foreach key {rc re re_low} {
        dict set design $key [mosform::design_resistor [lindex $sections 6] $key typ 27]
    }
    dict set design rc [expr {$value * $scale}]
    dict set design name 6db_heavy
    lset sections 6 $design
    dict set chain sections $sections
    return $chain
}

test headroom-hot-cold {a chain 10 mV past the headroom limit at 95 C is refused there and passes at -25 C (D4)} -body {
    set hot [mosform::point ss_wcs 95 $spec]
    set cold [mosform::point ss_wcs -25 $spec]
    set low 1.0
    set high 1.3
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[boundary_margin [with_load $rounded $middle] $hot] > -0.010} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set heavy [with_load $rounded $middle]
    set hot_refusals [lsearch -all -inline [chain::checks $heavy $inputs \
        [dict create {ss_wcs 95} [chain::point $heavy $inputs $hot $target]]] "*drives section 8*"]
    set cold_refusals [lsearch -all -inline [chain::checks $heavy $inputs \
        [dict create {ss_wcs -25} [chain::point $heavy $inputs $cold $target]]] "*drives section 8*"]
    puts "chain: section 7's load raised by [format %.2f [expr {($middle - 1.0) * 100}]] %, cold margin\
        [format %.0f [expr {[boundary_margin $heavy $cold] * 1e3}]] mV"
    list [llength $hot_refusals] [string match "*10 mV over*" [lindex $hot_refusals 0]] [llength $cold_refusals]
} -result {1 1 0}

# Degeneration case of D11
# A 6 dB high state at x = 1.86 without bleed, between a 6 dB section and
# the 3 dB section. Its load is what equation 3.13 needs for 6 dB with the
# pair's gm, gmb and gds at tt 27 C, as the review's case set it.
test wide-degeneration {a 6 dB high state at x = 1.86 without bleed is refused at tt (D11)} -body {
    set typical [mosform::point tt 27 $spec]
    set sections [dict get $rounded sections]
    set six [lindex $sections 4]
    set three [lindex $sections 7]
    set reference [structure::loop_reference $rounded $typical $target]
    set pair [mosform::device [dict get $typical sg13_lv_nmos] 1.3e-7 [expr {2 * $mosform::pair_width}] \
        [expr {2 * $reference}] 0.45 0.25]
    dict with pair {}
    set degeneration [expr {1.86 / $gm}]
    set load [expr {(1.0 + ($gm + $gmb + $gds) * $degeneration) / ($gm / 2.0 - $gds)}]
    set wide [dict remove $six resistors]
    foreach {key value} [list name 6db_wide x 1.86 rc [mosform::nominal_for $load typ 27] \
            re [mosform::nominal_for $degeneration typ 27] re_low [mosform::nominal_for $degeneration typ 27] \
            stage 3 coupled 0] {
        dict set wide $key $value
    }
    set chain [dict replace $rounded sections [list [dict replace $six coupled 1 stage 2] $wide [dict replace $three stage 4]]]
    set refusals [chain::checks $chain $inputs [dict create {tt 27} [chain::point $chain $inputs $typical $target]]]
    set found [lsearch -inline $refusals "*section 2 (stage 3, 6db_wide) drives section 3*"]
    puts "chain: Rc [format %.0f $load] ohm, Re [format %.0f $degeneration] ohm: $found"
    list [expr {$found ne ""}] [expr {abs([dict get $wide rc] * 2.0 * $reference - [regsub {.* with (\d+) mV .*} $found {\1}] * 1e-3) < 0.1}]
} -result {1 1}

# Linear range case of D25
# The 0.1 dB loss that sets each linear range is moved until the worst
# section's three-sigma input offset meets its range, and the chain is read
# 5 % either side of that loss.
test linear-range {a chain whose three-sigma input offset is just past a section's linear range is refused (D25)} -body {
    set typical [mosform::point tt 27 $spec]
    set reference [structure::loop_reference $rounded $typical $target]
    set evaluation [chain::code $rounded $inputs $typical $reference 15]
    set low 0.001
    set high 1.0
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set reasons [dict get [structure::offsets $rounded [dict replace $inputs linear_loss_db $middle] $evaluation] reasons]
        if {[llength $reasons] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set past [dict get [structure::offsets $rounded [dict replace $inputs linear_loss_db [expr {0.95 * $high}]] $evaluation] reasons]
    set inside [dict get [structure::offsets $rounded [dict replace $inputs linear_loss_db [expr {1.05 * $high}]] $evaluation] reasons]
    puts "chain: the worst section meets its range at a loss of [format %.3f $high] dB: [lindex $past 0]"
    list [expr {[llength $past] > 0}] [string match "*three-sigma input offset*linear range*" [lindex $past 0]] [llength $inside]
} -result {1 1 0}

# Rounding share
test rounding-share {a rounding share just under the worst state's error refuses it, one just over passes} -body {
    set errors [chain::rounding $ideal $rounded $inputs $design_point]
    set worst 0.0
    dict for {name states} [dict get $errors errors] {
        dict for {state error} $states {
            set worst [expr {max($worst, abs($error))}]
        }
    }
    set count [llength [dict get $rounded sections]]
    set tight [chain::rounding $ideal $rounded [dict replace $inputs rounding_share_db [expr {0.99 * $worst * $count}]] $design_point]
    set loose [chain::rounding $ideal $rounded [dict replace $inputs rounding_share_db [expr {1.01 * $worst * $count}]] $design_point]
    list [llength [dict get $tight refusals]] [llength [dict get $loose refusals]]
} -result {1 0}

# Bias resistors against ngspice
# One rhigh of the coupling pairs' 1 Mohm, its value at res_bcs and 95 C
# from an operating point and its end's capacitance from an AC run at
# 70 MHz, against schematic::rhigh_at and schematic::rhigh_capacitance.
test rhigh-ngspice {an rhigh's value at res_bcs 95 C and its end capacitance agree with ngspice} -body {
    set geometry [schematic::rhigh_geometry 1e6]
    set size "w=[schematic::microns [dict get $geometry w]] l=[schematic::microns [dict get $geometry l]] b=0"
    set deck [join [list "rhigh corner and capacitance" ".temp 95" ".lib cornerRES.lib res_bcs" \
        "vdc top 0 1" "xdc top 0 0 rhigh $size" "vac a 0 dc 0.8 ac 1" "vfar b 0 dc 0.8" "xac a b 0 rhigh $size" \
        ".control" "op" "let ohm = -1/i(vdc)" "print ohm" "ac lin 1 70e6 70e6" \
        "let farad = -imag(i(vac))/(2*pi*70e6)" "print farad" ".endc" ".end"] \n]
    set log [ngspice::run [run_folder chain_rhigh] $deck]
    set figures [ngspice::figures $log {ohm farad}]
    set value [schematic::rhigh_at $geometry bcs 95]
    set capacitance [schematic::rhigh_capacitance $geometry]
    puts [format "chain: rhigh %.0f ohm predicted, %.0f ohm simulated, end %.2f fF predicted, %.2f fF simulated" \
        $value [dict get $figures ohm] [expr {$capacitance * 1e15}] [expr {[dict get $figures farad] * 1e15}]]
    list [expr {abs($value / [dict get $figures ohm] - 1.0) < 1e-3}] \
        [expr {abs($capacitance / [dict get $figures farad] - 1.0) < 0.02}]
} -result {1 1}

# Bad inputs to the size command
# Each stops with one line on the error stream, a non-zero status and no
# file in its output folder or at its report path.
proc size_run {spec_path} {
    global root
    set folder [run_folder size_bad]
    set errors [run_folder size_bad.stderr]
    file delete -force $folder $errors
    file mkdir $folder
    set status [catch {exec tclsh [file join $root bin veestepsizer] size $spec_path \
        -out [file join $folder out] -report [file join $folder report.md] 2> $errors}]
    set handle [open $errors]
    set output [string trim [read $handle]]
    close $handle
    return [list $status [llength [split $output \n]] [llength [glob -nocomplain -directory $folder *]] $output]
}

# Write the specification without its input capacitor
# The case is the block's own specification less one line, so it follows
# every other change to that file.
proc incomplete_spec {} {
    global root
    set handle [open [file join $root specs ifvga.tcl]]
    set lines [split [read $handle] \n]
    close $handle
    return [join [lsearch -all -inline -not $lines "*spec input_capacitance*"] \n]
}

proc write_case {name text} {
    set path [file join [run_folder size_cases] $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test size-missing {a missing specification stops with one line and writes nothing} -body {
    lrange [size_run [file join $root tests cases no_such_spec.tcl]] 0 2
} -result {1 1 0}

test size-garbled {a specification that is not Tcl stops with one line and writes nothing} -body {
    lrange [size_run [file join $root tests cases size_garbled.tcl]] 0 2
} -result {1 1 0}

test size-incomplete {a specification without the input capacitor stops with one line naming it} -body {
    set result [size_run [write_case incomplete.tcl [incomplete_spec]]]
    list {*}[lrange $result 0 2] [string match "*input_capacitance*" [lindex $result 3]]
} -result {1 1 0 1}

test size-no-structure {a specification whose structure file is missing stops with one line} -body {
    set text [incomplete_spec]
    append text "\ndict set spec input_capacitance 4.7e-12\ndict set spec structure sizes/no_such_sizes.tcl\n"
    lrange [size_run [write_case no_structure.tcl $text]] 0 2
} -result {1 1 0}

cleanupTests
