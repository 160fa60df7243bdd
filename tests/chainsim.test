# Chain second simulation tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer chainbench.tcl]
source [file join $root sizer chain.tcl]
source [file join $root sizer spread.tcl]

# Tolerances of the issue
set gain_tolerance 0.3
set droop_tolerance 0.1
set offset_tolerance 0.20
set current_tolerance 0.05
set margin_tolerance 0.020

set spec [spec::read [file join $root specs ifvga.tcl]]
set sizes_path [file join $root build sizes ifvga.tcl]
set predicted [spec::read [file join $root build sizes ifvga_predicted.tcl] predicted]
set chain [chainbench::sized_chain $sizes_path [file join $root build cells]]

# Run the chain bench at both points
set points [dict filter [chainbench::points ci] key tt_27 ss_wcs_95]
puts "chainsim: chain bench at [join [dict keys $points] {, }]"
set started [clock seconds]
set bench [chainbench::run $chain $points 2 [run_folder chainsim]]
puts "chainsim: chain bench took [expr {[clock seconds] - $started}] s"

# Compare every code of one point
proc gaps {label key} {
    set tool [dict get $::predicted $key gain_70]
    set gaps {}
    for {set code 0} {$code < 16} {incr code} {
        set simulated [dict get $::bench $label codes $code gain_70mhz_db]
        lappend gaps [expr {[lindex $tool $code] - $simulated}]
    }
    puts "chainsim: $label tool less bench by code, dB: [join [lmap gap $gaps {format %+.3f $gap}] { }]"
    return $gaps
}

test gain-tt {the predicted gain of every code is within 0.3 dB of the chain bench at tt 27 C} -body {
    set worst [tcl::mathfunc::max {*}[lmap gap [gaps tt_27 {tt 27}] {expr {abs($gap)}}]]
    expr {$worst <= $gain_tolerance}
} -result 1

test gain-ss-hot {the predicted gain of every code is within 0.3 dB of the chain bench at ss_wcs 95 C} -body {
    set worst [tcl::mathfunc::max {*}[lmap gap [gaps ss_wcs_95 {ss_wcs 95}] {expr {abs($gap)}}]]
    expr {$worst <= $gain_tolerance}
} -result 1

test droop-tt {the predicted droop is within 0.1 dB of the chain bench at tt 27 C} -body {
    set tool [dict get $predicted {tt 27} droop_db]
    set simulated [dict get $bench tt_27 droop_db]
    puts [format "chainsim: droop at tt 27 C %.3f dB predicted, %.3f dB simulated" $tool $simulated]
    expr {abs($tool - $simulated) <= $droop_tolerance}
} -result 1

test droop-ss-hot {the predicted droop is within 0.1 dB of the chain bench at ss_wcs 95 C} -body {
    set tool [dict get $predicted {ss_wcs 95} droop_db]
    set simulated [dict get $bench ss_wcs_95 droop_db]
    puts [format "chainsim: droop at ss_wcs 95 C %.3f dB predicted, %.3f dB simulated" $tool $simulated]
    expr {abs($tool - $simulated) <= $droop_tolerance}
} -result 1

test reference-tt {the loop's reference in the bench is within 3 % of the tool's at tt 27 C} -body {
    set tool [dict get $predicted {tt 27} reference]
    set simulated [dict get $bench tt_27 reference]
    puts [format "chainsim: reference %.2f uA predicted, %.2f uA simulated" [expr {$tool * 1e6}] [expr {$simulated * 1e6}]]
    expr {abs($tool / $simulated - 1.0) <= 0.03}
} -result 1

# Current of the sections
# The worst relative gap over the codes of one point.
proc current_gap {label key} {
    set tool [dict get $::predicted $key current]
    set worst ""
    for {set code 0} {$code < 16} {incr code} {
        set simulated [expr {[dict get $::bench $label codes $code idd_ma] * 1e-3}]
        set gap [expr {[lindex $tool $code] / $simulated - 1.0}]
        if {$worst eq "" || abs($gap) > abs([lindex $worst 0])} {
            set worst [list $gap $code [lindex $tool $code] $simulated]
        }
    }
    lassign $worst gap code tool simulated
    puts [format "chainsim: %s sections' current, worst at code %d, %.3f mA predicted, %.3f mA simulated, %+.1f %%" \
        $label $code [expr {$tool * 1e3}] [expr {$simulated * 1e3}] [expr {$gap * 100}]]
    return $gap
}

test current-tt {the predicted current of every code is within 5 % of the chain bench at tt 27 C} -body {
    expr {abs([current_gap tt_27 {tt 27}]) <= $current_tolerance}
} -result 1

test current-ss-hot {the predicted current of every code is within 5 % of the chain bench at ss_wcs 95 C} -body {
    expr {abs([current_gap ss_wcs_95 {ss_wcs 95}]) <= $current_tolerance}
} -result 1

# Least sink margin
# The predictions file holds no sink margin, so the chain is sized again
# with the written raises and read at the point with the written target,
# and its least margin over every section and code is taken as the sizing
# report takes it. Both margins are over the 50 mV that a sink keeps over
# Vdsat, so the bench's is its worst VDS less Vdsat less those 50 mV, and
# a sink short of them reads below 0.
set sized [spec::read $sizes_path sizes]
set inputs [chain::inputs $spec]
set design_point [mosform::point ss_wcs 95 $spec]
set raises [dict create high [dict get $sized raise_db] low [dict get $sized raise_low_db]]
set rounded [chain::round [chain::fit $spec [spec::read [file join $root sizes ifvga.tcl] sizes] $inputs $raises \
    $design_point 0] $design_point]

proc margin_gap {label corner temperature} {
    global rounded inputs spec sized bench
    set result [chain::point $rounded $inputs [mosform::point $corner $temperature $spec] [dict get $sized target_db]]
    set margins {}
    dict for {code figures} [dict get $result codes] {
        foreach section [dict get $figures sections] {
            lappend margins [dict get $section margin]
        }
    }
    set tool [tcl::mathfunc::min {*}$margins]
    set simulated [expr {[dict get $bench $label worst_margin] - $mosform::margin}]
    puts [format "chainsim: %s least sink margin over %.0f mV, %+.1f mV predicted, %+.1f mV simulated at %s" \
        $label [expr {$mosform::margin * 1e3}] [expr {$tool * 1e3}] [expr {$simulated * 1e3}] \
        [dict get $bench $label worst_sink]]
    return [expr {$tool - $simulated}]
}

test margin-tt {the predicted least sink margin is within 20 mV of the chain bench at tt 27 C} -body {
    expr {abs([margin_gap tt_27 tt 27]) <= $margin_tolerance}
} -result 1

test margin-ss-hot {the predicted least sink margin is within 20 mV of the chain bench at ss_wcs 95 C} -body {
    expr {abs([margin_gap ss_wcs_95 ss_wcs 95]) <= $margin_tolerance}
} -result 1

# Offset of the DC-coupled part
# The sections behind the last coupling pair, with the first one's input at
# its bias level and the reference that the loop sets at tt 27 C. Each
# count of samples runs once, and the tests of the same count share it.
proc offset_sigma {samples} {
    global spec sizes_path predicted offset_runs
    if {[dict exists $offset_runs $samples]} {
        return [dict get $offset_runs $samples]
    }
    set sizes [spec::read $sizes_path sizes]
    set run {}
    for {set index 1} {[dict exists $sizes section$index]} {incr index} {
        set design [dict get $sizes section$index]
        if {[dict get $design coupled]} {
            set run {}
        }
        lappend run $design
    }
    set typical [mosform::point tt 27 $spec]
    set reference [dict get $predicted {tt 27} reference]
    set level [structure::bias_level [lindex $run 0] $typical $reference]
    set conditions [dict create mos tt res typ cap typ supply [dict get $typical vdd] temp 27 \
        reference $reference cascode 0.7 bleed_reference 0 input_level $level]
    set measured [spread::offset $run $conditions $samples 1 2 [run_folder chainsim_offset_$samples]]
    set sigma [dict get $measured sigma]
    puts [format "chainsim: %d sections, offset %.1f mV over seeds 1 to %d" [llength $run] [expr {$sigma * 1e3}] $samples]
    dict set offset_runs $samples $sigma
    return $sigma
}
set offset_runs [dict create]

# Error of the predicted offset sigma over the samples' sigma
proc offset_error {samples} {
    set tool [dict get $::predicted {tt 27} offset]
    set sigma [offset_sigma $samples]
    set error [expr {$tool / $sigma - 1.0}]
    puts [format "chainsim: offset %.1f mV predicted, %.1f mV over seeds 1 to %d, %+.1f %%" \
        [expr {$tool * 1e3}] [expr {$sigma * 1e3}] $samples [expr {$error * 100}]]
    return $error
}

# Offset over 40 samples, each side apart
# A prediction too low and one too high are told apart, so that a listed
# miss on one side leaves the other asserted.
test offset-tt-under {the predicted offset sigma of the DC-coupled part is not more than 20 % under 40 samples at tt 27 C} -body {
    expr {[offset_error 40] >= -$offset_tolerance}
} -result 1

test offset-tt-over {the predicted offset sigma of the DC-coupled part is not more than 20 % over 40 samples at tt 27 C} -body {
    expr {[offset_error 40] <= $offset_tolerance}
} -result 1

# Offset over more samples
# Forty samples leave the sigma about 11 % of sampling error, so 200 more
# tell a wrong prediction from an unlucky draw, within 10 %.
test offset-tt-many {the predicted offset sigma of the DC-coupled part is within 10 % of 200 samples at tt 27 C} -body {
    expr {abs([offset_error 200]) <= 0.10}
} -result 1

cleanupTests
