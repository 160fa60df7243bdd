# Bias cell tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer chain.tcl]
source [file join $root sizer bias.tcl]
source [file join $root sizer leakage.tcl]

# Set the tolerances
# The study's table 1 gives two or three figures, so its rounding alone
# reaches 2.3 % at 0.022 nA/um. The sleep sum takes per-micrometre figures
# of wide fingers for the cell's narrow sleep logic, and the cell's header
# sees a few mV less than the full supply, so it holds to a factor only.
# An error of 3 % in gm R moves a section's gain by at most 0.26 dB, well
# inside D15's spread of -8.7 % to +7.2 % that the tool must follow. The
# report divides the core's current by the loop's reference and gives the
# trim range as the reciprocals of that ratio, so a current within 10 %
# holds each end of the range within 11 %.
set table_tolerance 0.03
set sum_factor 1.5
set gm_r_tolerance 0.03
set current_tolerance 0.10

# ngspice runs at a time
set workers 2

set spec [spec::read [file join $root specs ifvga.tcl]]
set bias [spec::read [file join $root build sizes ifvga_bias.tcl] bias]
set cell [file join $root cells bias.spice]
set inputs [concat [list $cell] [schematic::leaf_files]]

# Table 1 of the study at ff, 1.26 V and 95 C
# Each row is a device, L in um and the leakage in nA/um.
set study_rows {
    {sg13_lv_nmos 0.13 3.86} {sg13_lv_nmos 0.25 16.0} {sg13_lv_nmos 0.5 24.7} {sg13_lv_nmos 1 21.7}
    {sg13_lv_pmos 0.13 4.37} {sg13_lv_pmos 0.25 0.73} {sg13_lv_pmos 0.5 0.37} {sg13_lv_pmos 1 0.22}
    {sg13_hv_pmos 0.4 0.022} {sg13_hv_pmos 1 0.0042}}

# Pick the worst point
# Takes a dict of point to relative gap and returns the point whose gap
# is largest either way, with its gap.
proc worst_point {gaps} {
    if {[catch {dict size $gaps} size] || $size == 0} {
        error "bias test: no gaps to pick the worst point from: '$gaps'"
    }
    set worst ""
    dict for {label gap} $gaps {
        if {![spec::finite $gap]} {
            error "bias test: the gap at $label is no number: $gap"
        }
        if {$worst eq "" || abs($gap) > abs([dict get $gaps $worst])} {
            set worst $label
        }
    }
    return [list $worst [dict get $gaps $worst]]
}

# Fill a deck of the cell at a point
# The deck's MOS sections follow the point's process and its resistor
# and capacitor sections the point's corners.
proc point_deck {name conditions} {
    global root
    set parameters [dict create temp [dict get $conditions temp] supply [dict get $conditions supply]]
    set mos mos_[dict get $conditions mos]
    set sections [dict create cornerMOSlv.lib $mos cornerMOShv.lib $mos \
        cornerRES.lib res_[dict get $conditions res] cornerCAP.lib cap_[dict get $conditions cap]]
    return [ngspice::fill [file join $root tests cases bias $name.sp] $parameters $sections]
}

# Name a point's conditions
proc point_text {conditions} {
    return [format "mos_%s res_%s cap_%s, %g V, %g C" [dict get $conditions mos] [dict get $conditions res] \
        [dict get $conditions cap] [dict get $conditions supply] [dict get $conditions temp]]
}

# Pick the worst point
test worst-point-last {the largest gap is picked when it comes last} -body {
    worst_point {tt_27 0.01 ss_wcs_95 -0.02}
} -result {ss_wcs_95 -0.02}

test worst-point-first {the largest gap is picked when it comes first} -body {
    worst_point {ss_wcs_95 -0.02 tt_27 0.01}
} -result {ss_wcs_95 -0.02}

test worst-point-sign {a gap is weighed by its size, not its sign} -body {
    worst_point {tt_27 -0.015 ff_bcs_95 0.012}
} -result {tt_27 -0.015}

test worst-point-empty {an empty list of gaps fails} -body {
    worst_point {}
} -returnCodes error -result {bias test: no gaps to pick the worst point from: ''}

test worst-point-odd {a list that is no dict fails} -body {
    worst_point {tt_27 0.01 ss_wcs_95}
} -returnCodes error -result {bias test: no gaps to pick the worst point from: 'tt_27 0.01 ss_wcs_95'}

test worst-point-garbled {a gap that is no number fails} -body {
    worst_point {tt_27 0.01 ss_wcs_95 0.0x2}
} -returnCodes error -result {bias test: the gap at ss_wcs_95 is no number: 0.0x2}

# Read the table files
test leakage-missing {a missing table file fails} -body {
    leakage::read [file join $root build tests nowhere leakage.table]
} -returnCodes error -match glob -result {leakage: no table at */build/tests/nowhere/leakage.table}

test leakage-garbled {a table value that is no number fails} -body {
    leakage::read [file join $root tests cases bias leakage_garbled.table]
} -returnCodes error -match glob -result {leakage: */leakage_garbled.table line 8 has a leakage that is no positive number: 1.60x2657e-02}

test leakage-short {a table row without its value fails} -body {
    leakage::read [file join $root tests cases bias leakage_short.table]
} -returnCodes error -match glob -result {leakage: */leakage_short.table line 8 has 2 fields, not 3}

test leakage-no-supply {a table without its supply line fails} -body {
    leakage::read [file join $root tests cases bias leakage_no_supply.table]
} -returnCodes error -match glob -result {leakage: */leakage_no_supply.table has no supply line}

test leakage-falling {a table whose lengths run back fails} -body {
    leakage::read [file join $root tests cases bias leakage_falling.table]
} -returnCodes error -match glob -result {leakage: */leakage_falling.table line 8 has sg13_lv_nmos at L 1.3e-07 m after 2.5e-07 m, so its lengths do not rise}

# Hold the table against the study
test leakage-study "the leakage per um at ff, 1.26 V and 95 C meets the study's table 1 within [expr {round($table_tolerance * 100)}] %" -body {
    set table [leakage::table ff 1.26 95]
    puts "  table: [leakage::path ff 1.26 95]"
    set past {}
    foreach row $study_rows {
        lassign $row device length study
        set swept [expr {[leakage::at $table $device [expr {$length * 1e-6}]] * 1e3}]
        set gap [expr {$swept / $study - 1.0}]
        puts [format "  %s L %g um: %.4g nA/um swept, %.4g nA/um in the study, %+.1f %%" \
            $device $length $swept $study [expr {$gap * 100}]]
        if {abs($gap) > $table_tolerance} {
            lappend past "$device L $length um"
        }
    }
    set past
} -result {}

# Refuse what the table lacks
set hot [mosform::point ff_bcs 95 $spec]

test sum-short {a length below the table fails} -body {
    leakage::sum {{sg13_lv_nmos 0.3e-6 0.1e-6 1}} $hot
} -returnCodes error -result {leakage: L 0.1 um of sg13_lv_nmos lies outside the table's 0.13 to 1 um at mos_ff, 1.26 V and 95 C}

test sum-long {a length above the table fails} -body {
    leakage::sum {{sg13_hv_pmos 200e-6 2e-6 1}} $hot
} -returnCodes error -result {leakage: L 2 um of sg13_hv_pmos lies outside the table's 0.4 to 1 um at mos_ff, 1.26 V and 95 C}

test sum-no-device {a device that the table lacks fails} -body {
    leakage::sum {{sg13_hv_nmos 10e-6 0.45e-6 1}} $hot
} -returnCodes error -result {leakage: the table at mos_ff, 1.26 V and 95 C holds no sg13_hv_nmos, only sg13_lv_nmos, sg13_lv_pmos, sg13_hv_pmos}

test sum-garbled {a device entry without its count fails} -body {
    leakage::sum {{sg13_hv_pmos 200e-6 0.4e-6}} $hot
} -returnCodes error -result {leakage: 'sg13_hv_pmos 200e-6 0.4e-6' is not a device name, width, length and count}

# Sum by hand
test sum-hand {the sum of header units is their width times the table's figure} -body {
    set table [leakage::table ff 1.26 95]
    set sum [leakage::sum {{sg13_hv_pmos 200e-6 0.4e-6 16} {sg13_lv_nmos 0.3e-6 0.13e-6 1}} $hot]
    set hand [expr {16 * 200e-6 * [leakage::at $table sg13_hv_pmos 0.4e-6] \
        + 0.3e-6 * [leakage::at $table sg13_lv_nmos 0.13e-6]}]
    puts [format "  sum %.4g nA, by hand %.4g nA" [expr {$sum * 1e9}] [expr {$hand * 1e9}]]
    expr {abs($sum / $hand - 1.0) < 1e-9}
} -result 1

test sum-between {a length between two rows reads between their figures} -body {
    set table [leakage::table ff 1.26 95]
    set low [leakage::at $table sg13_lv_pmos 0.25e-6]
    set high [leakage::at $table sg13_lv_pmos 0.35e-6]
    set middle [leakage::at $table sg13_lv_pmos 0.3e-6]
    puts [format "  sg13_lv_pmos: %.4g, %.4g and %.4g nA/um at L 0.25, 0.3 and 0.35 um" \
        [expr {$low * 1e3}] [expr {$middle * 1e3}] [expr {$high * 1e3}]]
    list [expr {$middle < $low}] [expr {$middle > $high}]
} -result {1 1}

# Check the cell against the sizes
# Count the core's network groups, the header units and the pair cell
# that the cell holds.
test cell-sizes {cells/bias.spice holds the core network, header units and pair of the sizes file} -body {
    set text [ngspice::netlist $cell]
    set groups {}
    for {set group 1} {[regexp -line "^xcoreres_${group}_1\\s" $text]} {incr group} {
        lappend groups [regexp -all -line "^xcoreres_${group}_\\d+\\s" $text]
    }
    set header [regexp -all -line {^xheader\d+\s} $text]
    regexp -line {^xcore1\s.*\s(\S+)$} $text -> pair
    puts "  $cell: core groups $groups, $header header units, core pair $pair"
    list [expr {$groups eq [dict get $bias core network groups]}] [expr {$header == [dict get $bias header_units]}] \
        [expr {$pair eq [dict get $bias core_pair]}]
} -result {1 1 1}

# Run the cell in sleep at a point
# Returns the current drawn from vdd and the internal supply.
proc sleep_run {label conditions} {
    global inputs
    set folder [run_folder bias_sleep_$label]
    puts "  sleep: tests/cases/bias/sleep.sp on cells/bias.spice at [point_text $conditions] in $folder"
    set log [ngspice::run $folder [point_deck sleep $conditions] 1 $inputs]
    set figures [ngspice::figures $log {sleep_current internal_supply}]
    set current [dict get $figures sleep_current]
    if {!($current > 0 && $current < Inf)} {
        error "bias test: the cell in sleep at $label draws $current A from vdd, not a positive current"
    }
    return $figures
}

# Hold the sleep sum
set sleeping [bias::sleeping $bias]
puts "bias: devices across the pin supply in sleep: $sleeping"

test sleep-ff "the tool's sleep sum at ff_bcs 95 C is within a factor of $sum_factor of the cell's operating point" -body {
    set simulated [sleep_run ff_bcs_95 $hot]
    set sum [leakage::sum $sleeping $hot]
    set ratio [expr {$sum / [dict get $simulated sleep_current]}]
    puts [format "  ff_bcs 95 C: sleep current %.4g nA simulated, %.4g nA summed, ratio %.3f, internal supply %.2f mV" \
        [expr {[dict get $simulated sleep_current] * 1e9}] [expr {$sum * 1e9}] $ratio \
        [expr {[dict get $simulated internal_supply] * 1e3}]]
    list [expr {$ratio <= $sum_factor}] [expr {$ratio >= 1.0 / $sum_factor}]
} -result {1 1}

test sleep-tt "the tool's sleep sum at tt 27 C is within a factor of $sum_factor of the cell's operating point" -body {
    set typical [mosform::point tt 27 $spec]
    set simulated [sleep_run tt_27 $typical]
    set sum [leakage::sum $sleeping $typical]
    set ratio [expr {$sum / [dict get $simulated sleep_current]}]
    puts [format "  tt 27 C: sleep current %.4g nA simulated, %.4g nA summed, ratio %.3f, internal supply %.3f mV" \
        [expr {[dict get $simulated sleep_current] * 1e9}] [expr {$sum * 1e9}] $ratio \
        [expr {[dict get $simulated internal_supply] * 1e3}]]
    list [expr {$ratio <= $sum_factor}] [expr {$ratio >= 1.0 / $sum_factor}]
} -result {1 1}

# Run the core at every point and crossing
# Each run keeps M1's current and gm, the core resistor's voltage and
# current and M2's drain, and a core that sits near zero current has not
# started.
set core_figures [dict create]
proc keep_core {name folder log} {
    global core_figures
    set figures [ngspice::figures $log {core_current core_gm resistor_voltage resistor_current second_drain}]
    dict for {figure value} $figures {
        if {!($value > 0 && $value < Inf)} {
            error "bias test: run in $folder gives $figure $value, not a positive number"
        }
    }
    if {[dict get $figures core_current] < 1e-6} {
        error "bias test: run in $folder has the core at [dict get $figures core_current] A, so it has not started"
    }
    dict set core_figures $name $figures
}

set core_points [dict merge [chain::points $spec] [chain::crossings $spec]]
set core_runs {}
set names [dict create]
dict for {label conditions} $core_points {
    set name [string map {{ } _} $label]
    dict set names $label $name
    lappend core_runs [dict create name $name folder [run_folder bias_core_$name] deck [point_deck core $conditions] \
        inputs $inputs]
}
puts "bias: tests/cases/bias/core.sp on cells/bias.spice at [llength $core_runs] points on $workers workers"
flush stdout
set core_failed [ngspice::run_all $core_runs $workers keep_core]

test core-run {the core runs and starts at every point and crossing} -body {
    puts "  [llength $core_runs] runs in [run_folder bias_core_*], [llength $core_failed] failed"
    set core_failed
} -result {}

# Compare the core with the tool at a point
# The simulated R is the core resistor's voltage over M2's current, and
# the prediction is bias::core_at's at the point's conditions. M2's VDS
# is printed beside it, the simulated one against bias::core_drain's less
# the resistor's drop, at the tool's current.
proc core_row {label} {
    global core_points core_figures names bias
    set conditions [dict get $core_points $label]
    set figures [dict get $core_figures [dict get $names $label]]
    set resistance [expr {[dict get $figures resistor_voltage] / [dict get $figures resistor_current]}]
    set predicted [bias::core_at [dict get $bias core] $conditions]
    return [dict create simulated [expr {[dict get $figures core_gm] * $resistance}] \
        predicted [dict get $predicted gm_r] resistance $resistance current [dict get $figures core_current] \
        predicted_resistance [dict get $predicted resistance] predicted_current [dict get $predicted current] \
        drain [expr {[dict get $figures second_drain] - [dict get $figures resistor_voltage]}] \
        predicted_drain [expr {[bias::core_drain $conditions [dict get $predicted current] \
            [dict get $bias core pmos_units]] - [dict get $predicted current] * [dict get $predicted resistance]}]]
}

# Hold gm R of the core's unit device
# One test a point, each printing its point against tt 27 C.
set gm_r_gaps [dict create]
puts "bias: gm R of M1 at each point against tt 27 C"
puts "  point                   gm R sim  vs tt 27   gm R tool  vs tt 27   gap       I1 sim/tool (uA)  R sim/tool (ohm)   VDS2 sim/tool (V)"
dict for {label conditions} $core_points {
    test core-gm-r-[dict get $names $label] "the tool's gm R of M1 at $label is within [expr {round($gm_r_tolerance * 100)}] % of the simulated one" -body {
        set row [core_row $label]
        set typical [core_row "tt 27"]
        set gap [expr {[dict get $row predicted] / [dict get $row simulated] - 1.0}]
        dict set gm_r_gaps $label $gap
        puts [format "  %-22s  %.4f   %+6.2f %%   %.4f     %+6.2f %%   %+6.2f %%  %6.2f / %6.2f   %6.1f / %6.1f   %.3f / %.3f" \
            $label [dict get $row simulated] \
            [expr {100 * ([dict get $row simulated] / [dict get $typical simulated] - 1.0)}] \
            [dict get $row predicted] [expr {100 * ([dict get $row predicted] / [dict get $typical predicted] - 1.0)}] \
            [expr {100 * $gap}] [expr {[dict get $row current] * 1e6}] [expr {[dict get $row predicted_current] * 1e6}] \
            [dict get $row resistance] [dict get $row predicted_resistance] \
            [dict get $row drain] [dict get $row predicted_drain]]
        expr {abs($gap) <= $gm_r_tolerance}
    } -result 1
}

# Name the worst point
if {[dict size $gm_r_gaps] > 0} {
    lassign [worst_point $gm_r_gaps] worst gap
    puts [format "bias: worst gm R point %s, the tool %+.2f %% from the simulation" $worst [expr {100 * $gap}]]
}

# Hold the core's current
# The simulated current is M1's, from the same runs, and the tool's is
# bias::core_at's at the point's conditions.
dict for {label conditions} $core_points {
    test core-current-[dict get $names $label] "the tool's core current at $label is within [expr {round($current_tolerance * 100)}] % of the simulated one" -body {
        set row [core_row $label]
        set gap [expr {[dict get $row predicted_current] / [dict get $row current] - 1.0}]
        puts [format "  %s: core current %.2f uA simulated, %.2f uA in the tool, %+.2f %%" $label \
            [expr {[dict get $row current] * 1e6}] [expr {[dict get $row predicted_current] * 1e6}] [expr {100 * $gap}]]
        expr {abs($gap) <= $current_tolerance}
    } -result 1
}

cleanupTests
