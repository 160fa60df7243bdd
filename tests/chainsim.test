# Chain second simulation tests

# Holds the chain's predictions, which `bin/veestepsizer size` wrote into
# build/sizes/ifvga_predicted.tcl, against the chain bench on the written
# section netlists at tt 27 C and ss_wcs 95 C, and the predicted offset of
# the DC-coupled part against 40 mismatch samples at tt 27 C.

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer chainbench.tcl]
source [file join $root sizer chain.tcl]
source [file join $root sizer spread.tcl]

# Tolerances of the issue
set gain_tolerance 0.3
set droop_tolerance 0.1
set offset_tolerance 0.20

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

# Offset of the DC-coupled part
# The sections behind the last coupling pair, with the first one's input at
# its bias level and the reference that the loop sets at tt 27 C.
proc offset_error {samples tolerance} {
    global spec sizes_path predicted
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
    set tool [dict get $predicted {tt 27} offset]
    set error [expr {$tool / [dict get $measured sigma] - 1.0}]
    puts [format "chainsim: %d sections, offset %.1f mV predicted, %.1f mV over seeds 1 to %d, %+.1f %%" \
        [llength $run] [expr {$tool * 1e3}] [expr {[dict get $measured sigma] * 1e3}] $samples [expr {$error * 100}]]
    return [expr {abs($error) <= $tolerance}]
}

test offset-tt {the predicted offset sigma of the DC-coupled part is within 20 % of 40 samples at tt 27 C} -body {
    offset_error 40 $offset_tolerance
} -result 1

# Offset over more samples
# Forty samples leave the sigma about 11 % of sampling error, so 200 more
# tell a wrong prediction from an unlucky draw, within 10 %.
test offset-tt-many {the predicted offset sigma of the DC-coupled part is within 10 % of 200 samples at tt 27 C} -body {
    offset_error 200 0.10
} -result 1

cleanupTests
