# Thesis layer

source [file join [file dirname [info script]] spec.tcl]

namespace eval thesis {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Printed units as multiples of SI
    variable scales [dict create ohm 1 kohm 1e3 uA 1e-6 mA 1e-3 V/V 1 dB 1 ppm/C 1e-6 ppm/K 1e-6]
}

# Fail unless a quantity is above zero
proc thesis::positive {quantity value unit} {
    if {!($value > 0)} {
        error [format "thesis: %s of %.6g %s is not above 0 %s" $quantity $value $unit $unit]
    }
}

# Fail unless a fraction lies in [0, 1)
proc thesis::fraction {quantity value} {
    if {!($value >= 0 && $value < 1)} {
        error [format "thesis: %s of %.6g is not at least 0 and below 1" $quantity $value]
    }
}

# Intrinsic emitter resistance 1/gm
# From gm = Ic / VT of section 3.1.3, for one transistor of the pair.
proc thesis::intrinsic_resistance {collector_current thermal_voltage} {
    positive "collector current" $collector_current A
    positive "thermal voltage" $thermal_voltage V
    return [expr {double($thermal_voltage) / $collector_current}]
}

# Equation 3.6, transconductance Gm
# Equation 3.3 without the source and base resistance.
proc thesis::transconductance {intrinsic emitter_resistance degeneration} {
    return [expr {1.0 / ($intrinsic + $emitter_resistance + $degeneration)}]
}

# Equation 3.8, differential input impedance
# Zi is that of equation 3.5, which takes beta for the beta + 1 of equation
# 3.2, as the worked example of equation 3.21 does.
proc thesis::input_impedance {beta intrinsic emitter_resistance degeneration} {
    return [expr {2.0 * ($beta * $intrinsic + ($emitter_resistance + $degeneration) * $beta)}]
}

# Equation 3.7, output impedance Rc || ZL
proc thesis::output_impedance {collector_resistance frequency capacitance} {
    positive "collector resistance" $collector_resistance ohm
    positive frequency $frequency Hz
    positive capacitance $capacitance F
    set susceptance [expr {2.0 * acos(-1) * $frequency * $capacitance}]
    return [expr {1.0 / hypot(1.0 / $collector_resistance, $susceptance)}]
}

# Equation 3.9, stage voltage gain
proc thesis::stage_gain {output_impedance intrinsic emitter_resistance degeneration} {
    return [expr {$output_impedance * [transconductance $intrinsic $emitter_resistance $degeneration]}]
}

# Equation 3.10, roll-off of the load pole
# Equation 3.10 is printed with f alone. Take 2 pi f, as equation 3.11 does.
proc thesis::rolloff_db {collector_resistance frequency capacitance} {
    positive frequency $frequency Hz
    positive capacitance $capacitance F
    set product [expr {2.0 * acos(-1) * $frequency * $collector_resistance * $capacitance}]
    return [expr {10.0 * log10($product * $product + 1.0)}]
}

# Equation 3.11, collector resistance
# The pole is placed for the maximum resistor, Rc (1 + epsilon_R).
proc thesis::collector_resistance {rolloff_db frequency capacitance tolerance} {
    positive "roll-off allocation" $rolloff_db dB
    positive frequency $frequency Hz
    positive capacitance $capacitance F
    fraction "resistor tolerance" $tolerance
    return [expr {sqrt(pow(10.0, $rolloff_db / 10.0) - 1.0)
        / (2.0 * acos(-1) * $frequency * $capacitance * (1.0 + $tolerance))}]
}

# Equation 3.12, tail current for the output swing
# Divide by the minimum resistor, Rc (1 - epsilon_R), as the worked example
# of equation 3.17 does, not by the Rc (1 + epsilon_R) that section 3.1.2
# prints (design review D7). The printed form gives 493 uA for 740 uA and
# leaves the swing short at the low resistor corner.
proc thesis::tail_current {swing collector_resistance tolerance} {
    positive "output swing" $swing V
    positive "collector resistance" $collector_resistance ohm
    fraction "resistor tolerance" $tolerance
    return [expr {$swing / ($collector_resistance * (1.0 - $tolerance))}]
}

# Equation 3.13, degeneration resistor Re
proc thesis::degeneration {output_impedance gain emitter_resistance intrinsic} {
    positive gain $gain V/V
    set degeneration [expr {double($output_impedance) / $gain - $emitter_resistance - $intrinsic}]
    if {$degeneration < 0} {
        error [format "thesis: gain of %.6g leaves a degeneration of %.4g ohm, below 0 ohm" \
            $gain $degeneration]
    }
    return $degeneration
}

# Equation 3.14, gain temperature coefficient
proc thesis::gain_temperature_coefficient {output_impedance collector_resistance degeneration
        intrinsic emitter_resistance resistor_coefficient} {
    positive "collector resistance" $collector_resistance ohm
    set load_share [expr {pow(double($output_impedance) / $collector_resistance, 2)}]
    set degeneration_share [expr {double($degeneration) / ($intrinsic + $emitter_resistance + $degeneration)}]
    return [expr {($load_share - $degeneration_share) * $resistor_coefficient}]
}

# Equation 3.15, gain error from resistor tracking
proc thesis::tracking_error_db {gain degeneration collector_resistance tracking} {
    positive "collector resistance" $collector_resistance ohm
    fraction "resistor tracking" $tracking
    return [expr {20.0 * log10(1.0 + 0.5 * (1.0 + double($gain) * $degeneration / $collector_resistance) * $tracking)}]
}

# Equations 3.25, 3.26 and 3.40, gain change over the temperature swing
# Take the warm end of the swing, as the thesis does, and keep the sign of
# the coefficient. The cold end differs slightly, 0.326 dB against 0.314 dB
# for the 24 dB state.
proc thesis::temperature_change_db {coefficient swing} {
    set ratio [expr {1.0 + $swing * $coefficient}]
    positive "gain ratio over the temperature swing" $ratio V/V
    return [expr {20.0 * log10($ratio)}]
}

# Size of the gain change over the temperature swing
proc thesis::temperature_error_db {coefficient swing} {
    return [expr {abs([temperature_change_db $coefficient $swing])}]
}

# Equation 3.30, follower current for the load slew
# Equation 3.30 is printed with f alone. Take 2 pi f, as equation 3.36 does.
proc thesis::follower_current {capacitance frequency peak_swing} {
    positive "follower load capacitance" $capacitance F
    positive frequency $frequency Hz
    positive "follower peak swing" $peak_swing V
    return [expr {$capacitance * 2.0 * acos(-1) * $frequency * $peak_swing}]
}

# Equation 3.31, follower resistor at the worst case
proc thesis::follower_resistor {supply_min tail_max collector_resistance tolerance vbe_max vst_max current} {
    positive "maximum tail current" $tail_max A
    fraction "resistor tolerance" $tolerance
    positive "follower current" $current A
    set headroom [expr {$supply_min - $tail_max / 2.0 * $collector_resistance * (1.0 + $tolerance)
        - $vbe_max - $vst_max}]
    positive "follower headroom" $headroom V
    return [expr {$headroom / ($current * (1.0 + $tolerance))}]
}

# Equation 3.32, follower gain
proc thesis::follower_gain_db {collector_resistance beta thermal_voltage current resistor} {
    positive "follower current" $current A
    positive "follower resistor" $resistor ohm
    set loss [expr {($collector_resistance + double($beta) * $thermal_voltage / $current) / (($beta + 1.0) * $resistor)}]
    return [expr {20.0 * log10(1.0 / (1.0 + $loss))}]
}

# Equation 3.33, follower gain temperature coefficient
proc thesis::follower_temperature_coefficient {current resistor boltzmann charge} {
    positive "follower current" $current A
    positive "follower resistor" $resistor ohm
    positive "electron charge" $charge C
    return [expr {-double($boltzmann) / ($charge * $current * $resistor)}]
}

# Equation 3.34, follower input resistance
proc thesis::follower_input_resistance {beta thermal_voltage current resistor} {
    positive "follower current" $current A
    return [expr {double($beta) * $thermal_voltage / $current + $resistor * ($beta + 1.0)}]
}

# Equation 3.35, follower output resistance
proc thesis::follower_output_resistance {thermal_voltage current collector_resistance beta resistor} {
    positive "follower current" $current A
    positive "follower resistor" $resistor ohm
    set source [expr {double($thermal_voltage) / $current + $collector_resistance / (1.0 + $beta)}]
    return [expr {double($source) * $resistor / ($source + $resistor)}]
}

# Least and greatest gain of a state
# Each error is a signed shift of the nominal gain in dB, so the order of
# the list does not matter.
proc thesis::gain_bounds {nominal_db errors_db} {
    if {[llength $errors_db] == 0} {
        error "thesis: no errors to bound a gain of $nominal_db dB"
    }
    return [list [expr {$nominal_db + [tcl::mathfunc::min {*}$errors_db]}] \
        [expr {$nominal_db + [tcl::mathfunc::max {*}$errors_db]}]]
}

# Read the example's inputs
proc thesis::inputs {spec} {
    set inputs [dict create]
    foreach key {frequency load_capacitance rolloff_db output_swing resistor_tolerance
            resistor_coefficient resistor_tracking emitter_resistance thermal_voltage
            boltzmann charge high_gain_db low_gain_db high_tail follower_capacitance
            follower_peak_swing supply_min vbe_max vst_max} {
        dict set inputs $key [spec::number $spec $key]
    }
    dict set inputs beta [spec::number $spec beta 1]
    dict set inputs temperature_swing [spec::number $spec temperature_swing 0]
    dict set inputs table_gains_db [spec::numbers $spec table_gains_db]
    return $inputs
}

# Round a figure to the step the thesis prints it at
# Return a double, since an integer Rc of 845 would turn 825 / 845 into an
# integer division that gives 0.
proc thesis::printed {value step} {
    return [expr {double(round($value / $step)) * $step}]
}

# Add one figure in the unit the thesis prints it in
proc thesis::add {figures_name name value unit source} {
    upvar 1 $figures_name figures
    variable scales
    dict set figures $name [list [expr {$value / [dict get $scales $unit]}] $unit $source]
}

# One figure of a figures dict in SI units
proc thesis::si {figures name} {
    variable scales
    lassign [dict get $figures $name] value unit
    return [expr {$value * [dict get $scales $unit]}]
}

# Work the 24/0 dB example of sections 3.1.4 and 3.3.1
# Returns a dict of figure name to value, unit and source, each value in the
# unit the thesis prints. Each figure is rounded to the step the thesis
# prints before a later equation uses it. The text carries its figures on as
# printed, and equations 3.21, 3.23 and 3.38 come out as printed only that
# way.
proc thesis::example {spec} {
    set figures [dict create]

    # Unpack the inputs as variables named after their keys
    set inputs [inputs $spec]
    dict with inputs {}

    # Size the load resistor, equation 3.16
    set load [collector_resistance $rolloff_db $frequency $load_capacitance $resistor_tolerance]
    add figures load_resistor $load ohm 3.16
    set load [printed $load 1]

    # Set the low-state tail, equation 3.17
    set tail [tail_current $output_swing $load $resistor_tolerance]
    add figures tail_current_low $tail uA 3.17
    set tail [printed $tail 1e-6]

    # Size the low-state Re, equation 3.18
    # Keep Rc || ZL unrounded here. Equation 3.18 works it out in line, and
    # the 825 ohm printed later in equation 3.20 would give 754 ohm.
    set impedance [output_impedance $load $frequency $load_capacitance]
    set low_gain [printed [expr {pow(10.0, $low_gain_db / 20.0)}] 0.01]
    set low_intrinsic [intrinsic_resistance [expr {$tail / 2.0}] $thermal_voltage]
    set low [degeneration $impedance $low_gain $emitter_resistance $low_intrinsic]
    add figures degeneration_low $low ohm 3.18
    set low [printed $low 1]

    # Find the high-state gain, as equation 3.28 prints it
    set high_gain [expr {pow(10.0, $high_gain_db / 20.0)}]
    add figures gain_high $high_gain V/V 3.28
    set high_gain [printed $high_gain 0.01]

    # Size the high-state Re, equation 3.19
    set high_intrinsic [intrinsic_resistance [expr {$high_tail / 2.0}] $thermal_voltage]
    set high [degeneration $impedance $high_gain $emitter_resistance $high_intrinsic]
    add figures degeneration_high $high ohm 3.19
    set high [printed $high 1]

    # Report Rc || ZL, equation 3.20
    add figures output_impedance $impedance ohm 3.20
    set impedance [printed $impedance 1]

    # Find the high-state input impedance, equation 3.21
    set input [input_impedance $beta $high_intrinsic $emitter_resistance $high]
    add figures input_impedance $input ohm 3.21

    # Find the errors of each state, equations 3.23 to 3.28
    foreach state {low high} gain [list $low_gain $high_gain] degeneration [list $low $high] \
            intrinsic [list $low_intrinsic $high_intrinsic] equations {{3.23 3.25 3.27} {3.24 3.26 3.28}} {
        lassign $equations coefficient_equation temperature_equation tracking_equation

        # Find the temperature coefficient and error
        set coefficient [gain_temperature_coefficient $impedance $load $degeneration \
            $intrinsic $emitter_resistance $resistor_coefficient]
        add figures temperature_coefficient_$state $coefficient ppm/C $coefficient_equation
        set coefficient [printed $coefficient 1e-6]
        set temperature [temperature_error_db $coefficient $temperature_swing]
        add figures temperature_error_$state $temperature dB $temperature_equation
        set temperature [printed $temperature 0.001]

        # Find the tracking error
        set tracking [tracking_error_db $gain $degeneration $load $resistor_tracking]
        add figures tracking_error_$state $tracking dB $tracking_equation
        set tracking [printed $tracking 0.001]

        # Sum the errors as the text after equation 3.28 does
        add figures total_error_$state [expr {$rolloff_db + $temperature + $tracking}] dB "section 3.1.4"
    }

    # Size the follower current, equation 3.36
    set current [follower_current $follower_capacitance $frequency $follower_peak_swing]
    add figures follower_current $current uA 3.36
    set current [printed $current 1e-6]

    # Size the follower resistor, equation 3.37
    # The high-state tail is the largest, so it sets the worst case.
    set resistor [follower_resistor $supply_min $high_tail $load $resistor_tolerance \
        $vbe_max $vst_max $current]
    add figures follower_resistor $resistor kohm 3.37
    set resistor [printed $resistor 1e3]

    # Find the follower gain, equation 3.38
    set follower_gain [follower_gain_db $load $beta $thermal_voltage $current $resistor]
    add figures follower_gain $follower_gain dB 3.38

    # Find the follower temperature error, equations 3.39 and 3.40
    set coefficient [follower_temperature_coefficient $current $resistor $boltzmann $charge]
    add figures follower_temperature_coefficient $coefficient ppm/K 3.39
    set coefficient [printed $coefficient 1e-6]
    set temperature [temperature_error_db $coefficient $temperature_swing]
    add figures follower_temperature_error $temperature dB 3.40

    # Find the follower resistances, equations 3.41 and 3.42
    set input [follower_input_resistance $beta $thermal_voltage $current $resistor]
    add figures follower_input_resistance $input kohm 3.41
    set output [follower_output_resistance $thermal_voltage $current $load $beta $resistor]
    add figures follower_output_resistance $output ohm 3.42
    return $figures
}

# Re of one Table 3.1 stage, unrounded
# For a stage whose high state runs on the tail of equation 3.12, as the 12,
# 6 and 3 dB stages do. Round nothing, as the tool itself will work. Table
# 3.1 matches only this way. The 3 dB stage gives 512.3 ohm here but 512.6
# ohm from a load resistor first rounded to 845 ohm.
proc thesis::table_degeneration {spec gain_db} {
    set inputs [inputs $spec]
    dict with inputs {}

    # Size the stage from equation 3.11 on
    set load [collector_resistance $rolloff_db $frequency $load_capacitance $resistor_tolerance]
    set tail [tail_current $output_swing $load $resistor_tolerance]
    set impedance [output_impedance $load $frequency $load_capacitance]
    set intrinsic [intrinsic_resistance [expr {$tail / 2.0}] $thermal_voltage]
    return [degeneration $impedance [expr {pow(10.0, $gain_db / 20.0)}] $emitter_resistance $intrinsic]
}

# One row of Table 3.1
# Takes a stage's figures as the table prints them, in SI units: the load
# and Rc || ZL, the tail and Re of each state, the high state's gain in dB
# and the follower. Adds the follower gain and each state's nominal, least
# and greatest gain and gain error, each rounded to the step the table
# prints before a later column uses it.
proc thesis::table_row {figures_name inputs stage} {
    upvar 1 $figures_name figures
    dict with inputs {}
    dict with stage {}
    set name [format %g $gain_db]

    # Find the follower gain and temperature change, equations 3.32 and 3.33
    set follower_gain [follower_gain_db $load $beta $thermal_voltage $follower_current $follower_resistor]
    add figures table_follower_gain_$name $follower_gain dB "Table 3.1"
    set follower_gain [printed $follower_gain 0.001]
    set coefficient [printed [follower_temperature_coefficient $follower_current $follower_resistor \
        $boltzmann $charge] 1e-6]
    set follower_change [printed [temperature_change_db $coefficient $temperature_swing] 0.001]

    # Bound each state's gain
    # The stage's and the follower's temperature changes add with their
    # signs, so the follower's negative coefficient takes some of the
    # stage's away. Table 3.1 matches only this way.
    foreach state {low high} state_db [list $low_gain_db $gain_db] tail $tails degeneration $degenerations {
        set gain [printed [expr {pow(10.0, $state_db / 20.0)}] 0.01]
        set intrinsic [intrinsic_resistance [expr {$tail / 2.0}] $thermal_voltage]
        set coefficient [printed [gain_temperature_coefficient $impedance $load $degeneration \
            $intrinsic $emitter_resistance $resistor_coefficient] 1e-6]
        set change [printed [temperature_change_db $coefficient $temperature_swing] 0.001]
        set tracking [printed [tracking_error_db $gain $degeneration $load $resistor_tracking] 0.001]
        set error [expr {$rolloff_db + abs($change + $follower_change) + $tracking}]
        lassign [gain_bounds $state_db [list [expr {$follower_gain - $error}] [expr {$follower_gain + $error}]]] \
            least greatest
        add figures table_gain_nominal_${state}_$name $state_db dB "Table 3.1"
        add figures table_gain_least_${state}_$name $least dB "Table 3.1"
        add figures table_gain_greatest_${state}_$name $greatest dB "Table 3.1"
        add figures table_gain_error_${state}_$name $error dB "Table 3.1"
    }
}

# Work Table 3.1 of section 3.4.2
# Takes the worked example's figures, whose 24/0 dB stage is the table's
# first row and whose 0 dB state every other row shares. The table states
# I_EF and R_EF of the 12/0, 6/0 and 3/0 dB rows, so those come from the
# specification. Returns a dict of figure name to value, unit and source.
proc thesis::table {spec example} {
    set inputs [inputs $spec]
    set figures [dict create]

    # Take the shared load as the example prints it
    set shared [dict create load [printed [si $example load_resistor] 1] \
        impedance [printed [si $example output_impedance] 1]]

    # List the stages
    # Each entry is the stage's high state, the tails and Re of both states
    # and the follower, unrounded as the table's columns show them.
    set low_tail [si $example tail_current_low]
    set low_degeneration [si $example degeneration_low]
    set stages [list [list [dict get $inputs high_gain_db] $low_tail [dict get $inputs high_tail] \
        $low_degeneration [si $example degeneration_high] \
        [si $example follower_current] [si $example follower_resistor]]]
    foreach gain_db [dict get $inputs table_gains_db] {
        set name [format %g $gain_db]
        lappend stages [list $gain_db $low_tail $low_tail $low_degeneration [table_degeneration $spec $gain_db] \
            [spec::number $spec table_follower_current_$name] [spec::number $spec table_follower_resistor_$name]]
    }

    # Work each row
    set least 0.0
    set greatest 0.0
    set nominal 0.0
    foreach stage $stages {
        lassign $stage gain_db tail_low tail_high degeneration_low degeneration_high current resistor
        set name [format %g $gain_db]

        # Add the columns the row takes from before
        add figures table_load_resistor_$name [si $example load_resistor] ohm "Table 3.1"
        add figures table_tail_low_$name $tail_low mA "Table 3.1"
        add figures table_tail_high_$name $tail_high mA "Table 3.1"
        add figures table_degeneration_low_$name $degeneration_low ohm "Table 3.1"
        add figures table_degeneration_high_$name $degeneration_high ohm "Table 3.1"
        add figures table_follower_current_$name $current uA "Table 3.1"
        add figures table_follower_resistor_$name $resistor kohm "Table 3.1"

        # Work the gain columns from the printed figures
        table_row figures $inputs [dict merge $shared [dict create gain_db $gain_db \
            tails [list [printed $tail_low 1e-6] [printed $tail_high 1e-6]] \
            degenerations [list [printed $degeneration_low 1] [printed $degeneration_high 1]] \
            follower_current [printed $current 1e-6] follower_resistor [printed $resistor 1e3]]]

        # Sum the high states as printed
        set nominal [expr {$nominal + $gain_db}]
        set least [expr {$least + [printed [value $figures table_gain_least_high_$name] 0.001]}]
        set greatest [expr {$greatest + [printed [value $figures table_gain_greatest_high_$name] 0.001]}]
    }

    # Find the block's total errors, section 3.4.2
    add figures table_total_low_error [expr {$least - $nominal}] dB "section 3.4.2"
    add figures table_total_high_error [expr {$greatest - $nominal}] dB "section 3.4.2"
    return $figures
}

# Work the example and Table 3.1
proc thesis::figures {spec} {
    set example [example $spec]
    return [dict merge $example [table $spec $example]]
}

# Print Table 3.1 in the thesis's own layout
# Each stage takes two lines, its 0 dB state and its high state.
proc thesis::print_table {figures} {
    set columns "%-8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %10s"
    puts [format $columns Stage Rc I_tail Re I_EF R_EF A_V,EF A_V,nom A_V,min A_V,max dA_V]
    puts [format $columns "" ohm mA ohm uA kohm dB dB dB dB dB]
    foreach key [dict keys $figures table_load_resistor_*] {
        set name [string range $key [string length table_load_resistor_] end]

        # Print the 0 dB state with the stage's own columns
        set row [list "$name/0 dB" [format %.1f [value $figures $key]]]
        lappend row [format %.4f [value $figures table_tail_low_$name]] \
            [format %.1f [value $figures table_degeneration_low_$name]] \
            [format %.1f [value $figures table_follower_current_$name]] \
            [format %.2f [value $figures table_follower_resistor_$name]] \
            [format %+.3f [value $figures table_follower_gain_$name]]
        puts [format $columns {*}[concat $row [gain_columns $figures low $name]]]

        # Print the high state
        set row [list "" "" [format %.4f [value $figures table_tail_high_$name]] \
            [format %.1f [value $figures table_degeneration_high_$name]] "" "" ""]
        puts [format $columns {*}[concat $row [gain_columns $figures high $name]]]
    }
    puts ""
    puts [format "Total low-gain error %+.3f dB, total high-gain error %+.3f dB (section 3.4.2)" \
        [value $figures table_total_low_error] [value $figures table_total_high_error]]
}

# Value of one figure in its printed unit
proc thesis::value {figures name} {
    return [lindex [dict get $figures $name] 0]
}

# Gain columns of one state of a Table 3.1 row
proc thesis::gain_columns {figures state name} {
    set columns {}
    foreach column {nominal least greatest} {
        lappend columns [format %+.3f [value $figures table_gain_${column}_${state}_$name]]
    }
    lappend columns [format +/-%.3f [value $figures table_gain_error_${state}_$name]]
    return $columns
}

# Run the thesis-example command
# Returns 0 with the table printed, 1 with the error on stderr and 2 with
# the usage line.
proc thesis::main {arguments} {
    variable root
    if {[llength $arguments] > 1} {
        puts stderr "usage: veestepsizer thesis-example ?spec?"
        return 2
    }
    set path [file join $root specs thesis_example.tcl]
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    }

    # Work the example and the table
    if {[catch {figures [spec::read $path]} figures]} {
        puts stderr $figures
        return 1
    }

    # Print the example
    # Name a specification inside the work tree from its top.
    set shown [file normalize $path]
    if {[string first $root/ $shown] == 0} {
        set shown [string range $shown [string length $root/] end]
    }
    puts "Worked 24/0 dB example of the thesis, sections 3.1.4 and 3.3.1"
    puts "Inputs from $shown"
    puts ""
    puts [format "%-34s %12s  %-6s %s" figure value unit equation]
    dict for {name figure} [dict filter $figures script {name figure} {expr {![string match table_* $name]}}] {
        lassign $figure value unit source
        puts [format "%-34s %12.5g  %-6s %s" $name $value $unit $source]
    }

    # Print Table 3.1
    puts ""
    puts "Table 3.1 of section 3.4.2, resistor values and gains of the four stages"
    puts ""
    print_table $figures
    return 0
}
