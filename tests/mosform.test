# MOS form tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer mosform.tcl]

set spec [spec::read [file join $root specs ifvga.tcl]]
set hot [mosform::point ss_wcs 95 $spec]
set typical [mosform::point tt 27 $spec]

# Resistor model against the kit
# A second simulation: one rppd at the corner and temperature in ngspice.
proc simulated_resistance {name width length res temp} {
    set deck [ngspice::fill [file join $::root tests cases rppd_point.sp] \
        [dict create width $width length $length temp $temp] [dict create cornerRES.lib res_$res]]
    set log [ngspice::run [run_folder mosform_$name] $deck]
    return [dict get [ngspice::figures $log resistance] resistance]
}

test resistance-typical {the rppd model gives the unit_res segment at res_typ 27 C} -body {
    set model [mosform::resistance 1e-6 2e-6 typ 27]
    set simulated [simulated_resistance typical 1u 2u typ 27]
    puts "  model [format %.2f $model] ohm, ngspice [format %.2f $simulated] ohm"
    expr {abs($model / $simulated - 1.0) < 0.002}
} -result 1

test resistance-hot {the rppd model follows the sheet and head coefficients to res_wcs 95 C} -body {
    set model [mosform::resistance 1e-6 7.5e-6 wcs 95]
    set simulated [simulated_resistance hot 1u 7.5u wcs 95]
    puts "  model [format %.2f $model] ohm, ngspice [format %.2f $simulated] ohm"
    expr {abs($model / $simulated - 1.0) < 0.002}
} -result 1

test resistance-cold {the rppd model holds at res_bcs -25 C} -body {
    set model [mosform::resistance 2e-6 1e-6 bcs -25]
    set simulated [simulated_resistance cold 2u 1u bcs -25]
    puts "  model [format %.2f $model] ohm, ngspice [format %.2f $simulated] ohm"
    expr {abs($model / $simulated - 1.0) < 0.002}
} -result 1

test nominal-round-trip {a nominal resistor reads its value at the corner to a grid step} -body {
    set nominal [mosform::nominal_for 2214.0 wcs 95]
    expr {abs([mosform::resistor_at $nominal wcs 95] - 2214.0) < 2.0}
} -result 1

test resistor-sigma {the unit segment's sigma is the exploration's 1.22 %} -body {
    format %.4f [mosform::resistor_sigma 583.8]
} -result 0.0122

# Gate voltage and unit current
test vgs-inverse {vgs_for returns the gate voltage whose density the table gives} -body {
    set table [dict get $typical sg13_lv_nmos]
    set vgs [mosform::vgs_for $table 1.3e-7 5.85 0.5 0.25]
    set density [gmid::lookup $table id_w [dict create l 1.3e-7 vgs $vgs vds 0.5 vsb 0.25]]
    expr {abs($density / 5.85 - 1.0) < 1e-6}
} -result 1

test vgs-negative {a density that is not positive fails} -body {
    mosform::vgs_for [dict get $typical sg13_lv_nmos] 1.3e-7 0.0 0.5 0.25
} -returnCodes error -match glob -result {*not positive*}

test unit-current {the unit current runs the pair unit at its gm/ID label} -body {
    set current [mosform::unit_current $typical 1.3e-7 15]
    set table [dict get $typical sg13_lv_nmos]
    set vgs [mosform::vgs_for $table 1.3e-7 [expr {$current / 10e-6}] 0.5 0.25]
    set vds $vgs
    set vgs [mosform::vgs_for $table 1.3e-7 [expr {$current / 10e-6}] $vds 0.25]
    puts "  [format %.2f [expr {$current * 1e6}]] uA a unit at gm/ID 15"
    format %.2f [gmid::lookup $table gm_id [dict create l 1.3e-7 vgs $vgs vds $vgs vsb 0.25]]
} -result 15.00

test unit-current-unreached {a gm/ID the device cannot reach fails} -body {
    mosform::unit_current $typical 1.3e-7 45
} -returnCodes error -match glob -result {*gm/ID 45 is not reached*}

# Thesis equations in MOS form
test equation-3.11 {the largest load holds the roll-off share with the other conductance} -body {
    set load [mosform::load_for_rolloff 0.1 70e6 100e-15 1e-4]
    set pole [expr {(1.0 / $load + 1e-4) / (2.0 * acos(-1) * 100e-15)}]
    format %.4f [expr {10.0 * log10(1.0 + (70e6 / $pole) ** 2)}]
} -result 0.1000

test equation-3.11-none {a conductance that alone misses the share leaves no load} -body {
    mosform::load_for_rolloff 0.1 70e6 100e-15 1.0
} -result 0.0

test equation-3.12 {the swing current divides by the minimum resistor as the thesis example does} -body {
    format %.4g [mosform::current_for_swing 0.5 845.0 0.2]
} -result 0.0007396

test equation-3.13 {Re from the gain puts the half circuit back at its gain} -body {
    set gm 1.8e-3
    set gmb 0.3e-3
    set gds 0.1e-3
    set conductance 5e-4
    set re [mosform::degeneration_for 2.0 $gm $gmb $gds $conductance]
    format %.6f [expr {$gm / ((1.0 + ($gm + $gmb + $gds) * $re) * $conductance + $gds)}]
} -result 2.000000

test equation-3.13-negative {a gain above the ceiling leaves Re below 0 and fails} -body {
    mosform::degeneration_for 5.0 1.8e-3 0.3e-3 0.1e-3 5e-4
} -returnCodes error -match glob -result {*below 0*}

test equation-3.15 {the tracking error takes both resistors' sigma over two sides} -body {
    set design {rc 583.8 re 583.8}
    set view {gm 1e-3 gmb 0.0 degeneration 583.8}
    set x 0.5838
    set sigma [expr {sqrt((0.0122 ** 2 + ($x / (1.0 + $x) * 0.0122) ** 2) / 2.0)}]
    expr {abs([mosform::tracking_error_db $design $view] - 20.0 * log10(1.0 + $sigma)) < 1e-9}
} -result 1

# Half circuit
test response-dc {the DC response is the half-circuit formula} -body {
    set view {gm 2e-3 gmb 0.4e-3 gds 0.1e-3 degeneration 200.0 conductance 5e-4 capacitance 50e-15 cs 0.0}
    lassign [mosform::response $view {0.0 0.0} 0.0] real imaginary
    format %.6f [expr {$real - 2e-3 / ((1.0 + 2.5e-3 * 200.0) * 5e-4 + 1e-4)}]
} -result 0.000000

test pole-single {the 3 dB frequency of a single pole is G over 2 pi C} -body {
    set view {gm 2e-3 gmb 0.0 gds 0.0 degeneration 0.0 conductance 5e-4 capacitance 100e-15 cs 0.0}
    format %.4g [mosform::pole $view 0.0]
} -result 7.958e+08

test input-admittance {the input admittance is Cgs bootstrapped plus Cgd times one plus the gain} -body {
    set view {gm 2e-3 gmb 0.0 degeneration 250.0 cs 0.0 gate_source 20e-15 gate_drain 10e-15 gate_other 5e-15}
    lassign [mosform::input_admittance $view {2.0 0.0} 1e6] real imaginary
    format %.4g [expr {$imaginary / (2.0 * acos(-1) * 1e6)}]
} -result 4.833e-14

# Transfer figures
# A tanh transfer has a known slope loss and chord loss.
proc tanh_points {} {
    set points {}
    for {set step -300} {$step <= 300} {incr step} {
        set x [expr {$step / 100.0}]
        lappend points [list $x [expr {tanh($x)}]]
    }
    return $points
}

test linear-range-tanh {the 0.1 dB linear range of tanh is where sech squared falls 0.1 dB} -body {
    set cosh [expr {1.0 / sqrt(pow(10.0, -0.1 / 20.0))}]
    set hand [expr {log($cosh + sqrt($cosh * $cosh - 1.0))}]
    expr {abs([mosform::linear_range [tanh_points] 0.1] - $hand) < 0.01}
} -result 1

test compression-tanh {the 1 dB chord point of tanh is where tanh x over x falls 1 dB} -body {
    set low 0.1
    set high 2.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {tanh($middle) / $middle > pow(10.0, -1.0 / 20.0)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [mosform::compression [tanh_points] 1.0] input output
    expr {abs($input - $low) < 0.005 && abs($output - tanh($low)) < 0.005}
} -result 1

test compression-never {a straight transfer never compresses and fails} -body {
    mosform::compression [lmap step {-3 -2 -1 0 1 2 3} {list $step [expr {2.0 * $step}]}] 1.0
} -returnCodes error -match glob -result {*never compresses*}

test linear-range-never {a straight transfer has no linear range and fails} -body {
    mosform::linear_range [lmap step {-3 -2 -1 0 1 2 3} {list $step [expr {2.0 * $step}]}] 0.1
} -returnCodes error -match glob -result {*never loses*}

test apply-ends {a transfer holds its end values beyond its sweep} -body {
    set points {{-1 -2} {0 0} {1 2}}
    list [mosform::apply $points -5] [mosform::apply $points 0.5] [mosform::apply $points 5]
} -result {-2 1.0 2}

# Offset and noise against hand figures
test offset-pair-hand {the pair term is Pelgrom's law with the table's length term} -body {
    set design {units 2 low_units 1 length 1.3e-7 rc 2000.0 re 240.0 re_low 600.0 bleed 0}
    set operating {state high unit 58e-6 bleed_current 0.0 load 2000.0 degeneration 240.0
        pair {gm_id 15.0 dl_id 0.0257}}
    set view {gain 2.0}
    set figures [mosform::offset_sigma $design $operating $view]
    set threshold [expr {0.0039 / sqrt(10.0 * 0.13)}]
    set relative [expr {sqrt(0.005 ** 2 / 1.3 + (4e-9 / 5e-6) ** 2 / 2.0 + 0.0257 ** 2)}]
    set hand [expr {sqrt(2.0) * hypot($threshold, $relative / 15.0) / sqrt(2.0)}]
    expr {abs([dict get $figures pair] / $hand - 1.0) < 1e-9}
} -result 1

test noise-hand {the input noise adds channel, Re and load noise, both sides} -body {
    set kt [expr {$mosform::boltzmann * 300.15}]
    set operating {temp 27 load 2000.0 pair {gamma 0.8 flicker_hz 0.0} bleed {gm 0.0}}
    set view {gm 2e-3 gmb 0.0 gds 0.0 degeneration 200.0}
    set hand [expr {2.0 * (4.0 * $kt * 0.8 / 2e-3 + 4.0 * $kt * 200.0 + 4.0 * $kt / 2000.0 / (2e-3 / 1.4) ** 2)}]
    expr {abs([mosform::input_noise $operating $view 70e6] / $hand - 1.0) < 1e-9}
} -result 1

# Operating point refusals
test operate-state {a state that is neither high nor low fails} -body {
    mosform::operate {length 1.3e-7 units 2 low_units 1 rc 2000 re 240 re_low 600 bleed 0 k 0 cs 0} \
        $typical middle 58e-6 follow
} -returnCodes error -match glob -result {*state middle is neither high nor low*}

test operate-missing {a design without its load fails} -body {
    mosform::operate {length 1.3e-7 units 2 low_units 1 re 240 re_low 600 bleed 0 k 0 cs 0} \
        $typical high 58e-6 follow
} -returnCodes error -match glob -result {*rc*}

test point-corner {a corner the specification does not lock fails} -body {
    mosform::point nokit 27 $spec
} -returnCodes error -match glob -result {*corner nokit is not one of*}

cleanupTests
