# Chain over corners

source [file join [file dirname [info script]] structure.tcl]
source [file join [file dirname [info script]] units.tcl]

namespace eval chain {
    # Temperatures at each locked corner
    variable temperatures {-25 27 95}

    # Gain codes
    variable codes 16

    # Centring passes
    variable passes 8
    variable settle 0.005

    # Sizes keys of the chosen structure
    variable structure_keys {form length gm_id coupling noise_multiple low}
    variable request_keys {gain_db length units x k low cs_ratio stage coupled}
}

# Read the budgets and limits
# The plan's budgets come from the specification, the binding limits from
# the locked file that it names.
proc chain::inputs {spec} {
    set inputs [structure::inputs $spec]
    foreach key {input_capacitance input_resistance calibration_share_db rounding_share_db level_step step_db} {
        dict set inputs $key [spec::number $spec $key 0]
    }

    # Take the extracted wiring into the MOS form
    # Every small-signal view of the chain reads mosform::wiring, so the
    # specification's figure replaces the study's allowance there.
    dict set inputs wiring_capacitance [spec::number $spec wiring_capacitance 0]
    set mosform::wiring [dict get $inputs wiring_capacitance]
    set specs [dict get [spec::limits $spec] specs]
    dict set inputs gain_error_db [spec::number [dict get $specs gain_error] max 0]
    dict set inputs step_min_db [spec::number [dict get $specs gain_step] min 0]
    dict set inputs step_max_db [spec::number [dict get $specs gain_step] max 0]
    dict set inputs droop_db [spec::number [dict get $specs droop] max 0]
    dict set inputs supply_current_ma [spec::number [dict get $specs supply_current] max 0]
    dict set inputs sleep_current_ua [spec::number [dict get $specs sleep_current] max 0]

    # Draw the bias resistors
    # Each rhigh puts its end's area and perimeter capacitance on the node
    # that it biases, a coupling pair's far side or an input pin.
    foreach {key resistance} [list coupling [dict get $inputs coupling_resistance] \
            input [dict get $inputs input_resistance]] {
        set geometry [schematic::rhigh_geometry $resistance $key]
        dict set inputs ${key}_rhigh $geometry
        dict set inputs ${key}_rhigh_capacitance [schematic::rhigh_capacitance $geometry]
    }
    return $inputs
}

# Coupling network of a point
# The cmim follows the kit's capacitor corner, whose area and perimeter
# terms scale alike by cap_cpara, the far side carries the rhigh's end, and
# each rhigh follows the resistor corner and the temperature, which at
# res_bcs and 95 C leaves it near two thirds of its value.
proc chain::coupling_inputs {inputs conditions} {
    variable capacitor_factors
    set corner [dict get $conditions cap]
    if {![info exists capacitor_factors] || ![dict exists $capacitor_factors $corner]} {
        dict set capacitor_factors $corner [characterise::kit_value cornerCAP.lib cap_cpara [list lib cap_$corner]]
    }
    set factor [dict get $capacitor_factors $corner]
    dict set inputs coupling_capacitance [expr {[dict get $inputs coupling_capacitance] * $factor}]
    dict set inputs coupling_shunt [dict get $inputs coupling_rhigh_capacitance]
    foreach key {coupling input} {
        dict set inputs ${key}_resistance [schematic::rhigh_at [dict get $inputs ${key}_rhigh] \
            [dict get $conditions res] [dict get $conditions temp]]
    }
    return $inputs
}

# List the checked points
# Every locked corner at each of the temperatures, labelled "corner temp".
proc chain::points {spec} {
    variable temperatures
    set points [dict create]
    foreach corner [dict keys [dict get [spec::limits $spec] corners]] {
        foreach temperature $temperatures {
            dict set points "$corner $temperature" [mosform::point $corner $temperature $spec]
        }
    }
    return $points
}

# List the crossings
# Each is a locked corner at one temperature with its supply or resistor
# corner replaced, labelled by its name in the specification.
proc chain::crossings {spec} {
    if {![dict exists $spec crossings]} {
        error "chain: the specification sets no crossings"
    }
    set points [dict create]
    dict for {name crossing} [dict get $spec crossings] {
        if {[catch {dict size $crossing}]} {
            error "chain: crossing $name is not a dict"
        }
        foreach key [dict keys $crossing] {
            if {$key ni {corner temp supply res}} {
                error "chain: crossing $name has the unknown key $key"
            }
        }
        foreach key {corner temp} {
            if {![dict exists $crossing $key]} {
                error "chain: crossing $name has no $key"
            }
        }
        set conditions [mosform::point [dict get $crossing corner] [spec::number $crossing temp] $spec]
        if {[dict exists $crossing supply]} {
            set supply [spec::number $crossing supply 0]
            dict set conditions vdd [expr {$supply - ([dict get $conditions supply] - [dict get $conditions vdd])}]
            dict set conditions supply $supply
        }
        if {[dict exists $crossing res]} {
            set res [dict get $crossing res]
            if {$res ni {typ wcs bcs}} {
                error "chain: crossing $name has res '$res', not typ, wcs or bcs"
            }
            dict set conditions res $res
        }

        # Name the crossing as its corner
        # The study's caches key each operating point by corner and
        # temperature, so a crossing must not share its locked corner's name.
        dict set conditions corner $name
        dict set points $name $conditions
    }
    return $points
}

# Read the chosen structure from a sizes dict
# Returns the structure's keys and the request of each section in signal
# order. A missing or garbled key stops with a line that names it.
proc chain::chosen {sizes} {
    variable structure_keys
    variable request_keys
    set chosen [dict create]
    foreach key $structure_keys {
        if {![dict exists $sizes $key]} {
            error "chain: the sizes set no $key"
        }
        dict set chosen $key [dict get $sizes $key]
    }
    foreach key {length gm_id noise_multiple} {
        spec::number $sizes $key 0
    }
    set requests {}
    for {set index 1} {[dict exists $sizes section$index]} {incr index} {
        set section [dict get $sizes section$index]
        if {[catch {dict size $section}]} {
            error "chain: section$index of the sizes is not a dict"
        }
        set request [dict create]
        foreach key $request_keys {
            if {![dict exists $section $key]} {
                error "chain: section$index of the sizes has no $key"
            }
            dict set request $key [dict get $section $key]
        }
        foreach key {gain_db length units x k cs_ratio stage} {
            spec::number $request $key 0
        }
        lappend requests $request
    }
    if {[llength $requests] == 0} {
        error "chain: the sizes hold no section1"
    }
    set stages [lsort -unique [lmap request $requests {dict get $request stage}]]
    if {$stages ne {1 2 3 4}} {
        error "chain: the sections serve stages [join $stages {, }], not 1 to 4"
    }
    dict set chosen requests $requests
    return $chosen
}

# Name a section type by its gain
# A first section sized apart for noise carries _input after its gain.
proc chain::section_name {gain first} {
    set name [string map {. p} [format %gdb $gain]]
    return [expr {$first ? "${name}_input" : $name}]
}

# Size the chosen structure again from the tables
# Each section type is sized at the design point with the reference that
# the loop sets there, as the study sized it, with its high state raised by
# raise_db and its low state by raise_low_db for the chain's loss at the
# signal frequency. The raise takes headroom, so a type whose screen fails
# at the study's degeneration steps down through the study's smaller ones.
# Returns the chain with the study's values of each type beside the new
# ones.
proc chain::build {spec sizes inputs {raises {high 0.0 low 0.0}} {ceilings {}}} {
    set chosen [chosen $sizes]
    set length [dict get $chosen length]
    set gm_id [dict get $chosen gm_id]
    set design_conditions [structure::conditions $spec [dict get $inputs design_point]]
    set typical [structure::conditions $spec {tt 27}]
    set reference [dict get [mosform::design_reference $typical $design_conditions $length $gm_id] reference]
    set share [expr {[dict get $inputs droop_allocation_db] / [llength [dict get $chosen requests]]}]

    set sized [dict create]
    set sections {}
    set study [dict create]
    set index 0
    foreach request [dict get $chosen requests] {
        set first [expr {$index == 0 && [dict get $chosen noise_multiple] > 1}]
        set name [section_name [dict get $request gain_db] $first]
        if {![dict exists $sized $name]} {
            set base [dict merge [dict remove $request stage coupled] \
                [dict create raise_db [dict get $raises high] raise_low_db [dict get $raises low]]]
            set ceiling [expr {[dict exists $ceilings $name] ? [dict get $ceilings $name] : Inf}]
            dict set sized $name [degenerate $name $base $inputs $design_conditions $reference $share $ceiling]
            dict set study $name [dict get $sizes section[expr {$index + 1}]]
        }
        set design [dict get $sized $name]
        dict set design name $name
        dict set design stage [dict get $request stage]
        dict set design coupled [dict get $request coupled]
        lappend sections $design
        incr index
    }
    return [dict create sections $sections form [dict get $chosen form] coupling [dict get $chosen coupling] \
        reference $reference length $length gm_id $gm_id noise_multiple [dict get $chosen noise_multiple] \
        low [dict get $chosen low] study $study raises $raises]
}

# Size one type at the largest degeneration that passes its screen
# The study's degeneration comes first, then its smaller ones, none above
# the ceiling.
proc chain::degenerate {name request inputs conditions reference share ceiling} {
    set study [dict get $request x]
    set choices [lsort -real -decreasing -unique [lmap x [concat $study $structure::degenerations] {
        expr {$x <= $study && $x <= $ceiling ? $x : [continue]}
    }]]
    set reasons {}
    foreach x $choices {
        if {[catch {structure::section [dict replace $request x $x] $inputs $conditions $reference} design]} {
            lappend reasons "x $x: $design"
            continue
        }
        set failed [structure::screen $design $share]
        if {[llength $failed] == 0} {
            return $design
        }
        lappend reasons "x $x: [join $failed {, }]"
    }
    error "chain: no degeneration sizes the $name section: [join $reasons {; }]"
}

# Size the types until every boundary holds at the design point
# A type that its driver leaves too little headroom in some code is sized
# again at the next smaller degeneration, which takes less drop under its
# input. The section screen reads each type in a chain of its equal, so
# only this pass sees a type fed from the output level of another. The
# boundaries are read with the rounded chain at the loop's reference, as
# the points will read them.
proc chain::fit {spec sizes inputs raises conditions progress} {
    variable codes
    set ceilings [dict create]
    while 1 {
        set chain [build $spec $sizes $inputs $raises $ceilings]
        set rounded [round $chain $conditions]
        set reference [structure::loop_reference $rounded $conditions]
        set short [dict create]
        for {set code 0} {$code < $codes} {incr code} {
            foreach boundary [headroom $rounded $conditions $reference $code] {
                if {[dict get $boundary margin] < 0} {
                    set driven [lindex [dict get $chain sections] [expr {[dict get $boundary index] + 1}]]
                    dict set short [dict get $driven name] [dict get $driven x]
                }
            }
        }
        if {[dict size $short] == 0} {
            return $chain
        }
        dict for {name x} $short {
            dict set ceilings $name [expr {$x - 1e-9}]
            if {$progress} {
                puts "chain: the $name section lacks headroom at x $x, sized again below it"
            }
        }
    }
}

# Round every section type to leaf cells
proc chain::round {chain {conditions {res typ temp 27}}} {
    set rounded [dict create]
    set sections {}
    foreach design [dict get $chain sections] {
        set name [dict get $design name]
        if {![dict exists $rounded $name]} {
            dict set rounded $name [units::round $design $conditions]
        }
        lappend sections [dict merge [dict get $rounded $name] \
            [dict create stage [dict get $design stage] coupled [dict get $design coupled]]]
    }
    dict set chain sections $sections
    return $chain
}

# Distinct section types of a chain, by name
proc chain::types {chain} {
    set types [dict create]
    foreach design [dict get $chain sections] {
        if {![dict exists $types [dict get $design name]]} {
            dict set types [dict get $design name] $design
        }
    }
    return $types
}

# Gain error that the rounding leaves
# Each chain is read at the design point with its own loop reference, all
# high and all low, so the error of each type and state is its gain after
# rounding less its gain before. The share of each state is the rounding
# share over the number of sections in a code's path. Returns a dict of
# errors, type to state to dB, the share and the refusals.
proc chain::rounding {ideal rounded inputs conditions} {
    set count [llength [dict get $ideal sections]]
    set share [expr {[dict get $inputs rounding_share_db] / $count}]
    set gains [dict create]
    foreach label {ideal rounded} chain [list $ideal $rounded] {
        set reference [structure::loop_reference $chain $conditions]
        foreach code {15 0} state {high low} {
            set evaluation [structure::evaluate $chain [coupling_inputs $inputs $conditions] $conditions $reference $code]
            foreach design [dict get $chain sections] figure [dict get $evaluation sections] {
                dict set gains $label [dict get $design name] $state [dict get $figure gain_db]
            }
        }
    }
    set errors [dict create]
    set refusals {}
    dict for {name states} [dict get $gains rounded] {
        dict for {state gain} $states {
            set error [expr {$gain - [dict get $gains ideal $name $state]}]
            dict set errors $name $state $error
            if {abs($error) > $share} {
                lappend refusals [format "the %s section's %s state: rounding to unit_res leaves %.3f dB, over its %.3f dB share" \
                    $name $state $error $share]
            }
        }
    }
    return [dict create errors $errors share $share refusals $refusals]
}

# Ratio of the input coupling at one frequency
# The driver's capacitor into the pin, biased through rhigh, loaded by the
# chain's input admittance and the rhigh's end. The driver's capacitor has
# no bottom plate on the block.
proc chain::input_ratio {inputs admittance frequency} {
    set network [dict create coupling_capacitance [dict get $inputs input_capacitance] \
        coupling_resistance [dict get $inputs input_resistance] coupling_parasitic 0.0 \
        coupling_shunt [dict get $inputs input_rhigh_capacitance]]
    return [structure::magnitude [lindex [structure::coupling $network $admittance $frequency] 1]]
}

# Read one code at one point
# Returns the evaluation with the gains at the signal frequency and at
# 1 MHz from the driver's source, the input coupling included.
proc chain::code {chain inputs conditions reference code} {
    set inputs [coupling_inputs $inputs $conditions]
    set evaluation [structure::evaluate $chain $inputs $conditions $reference $code]
    set signal [input_ratio $inputs [dict get $evaluation input_signal] [dict get $inputs frequency]]
    set low [input_ratio $inputs [dict get $evaluation input_reference] 1e6]
    dict set evaluation input_loss_db [expr {-20.0 * log10($signal)}]
    dict set evaluation gain_70_db [expr {[dict get $evaluation gain_signal_db] + 20.0 * log10($signal)}]
    dict set evaluation gain_1_db [expr {[dict get $evaluation gain_reference_db] + 20.0 * log10($low)}]
    return $evaluation
}

# Centre the chain's gain at the signal frequency
# Reads codes 15 and 0 at every point with the loop's target at the
# replica's sized gain. Returns the mean gain of each code at the signal
# frequency and the change of each state's raise that puts the means on
# their nominal gains, split evenly over the sections of the path (D24).
proc chain::centre {chain inputs points} {
    set replica [structure::replica $chain]
    set target [expr {[dict get $replica gain_db] + [dict get $replica raise_db]}]
    set count [llength [dict get $chain sections]]
    set nominal [expr {15 * [dict get $inputs step_db]}]
    set gains [dict create 15 {} 0 {}]
    set dcs {}
    dict for {label conditions} $points {
        set reference [structure::loop_reference $chain $conditions $target]
        foreach code {15 0} {
            set evaluation [code $chain $inputs $conditions $reference $code]
            dict lappend gains $code [dict get $evaluation gain_70_db]
            if {$code == 15} {
                lappend dcs [dict get $evaluation gain_db]
            }
        }
    }
    set means [dict map {code values} $gains {expr {[tcl::mathop::+ {*}$values] / [llength $values]}}]
    return [dict create target_db $target mean_15_db [dict get $means 15] mean_0_db [dict get $means 0] \
        mean_dc_15_db [expr {[tcl::mathop::+ {*}$dcs] / [llength $dcs]}] \
        change_high [expr {($nominal - [dict get $means 15]) / $count}] \
        change_low [expr {-[dict get $means 0] / $count}] replica [dict get $replica name]]
}

# Output level of a state, read at a level that works
# A driving section whose own tap fails at its level is read with its
# input at the supply, which moves its output only through its sinks' VDS.
proc chain::output_level {design conditions state reference level} {
    if {[catch {structure::operating $design $conditions $state $reference $level} found]} {
        return [dict get [mosform::operate $design $conditions $state $reference [dict get $conditions vdd]] output]
    }
    return [dict get [lindex $found 0] output]
}

# What a section needs under its input
# VGS at its VSB, its centre-tap drop and its sink's Vdsat with the margin.
# A section whose tap fails at its input is read at its own level instead.
proc chain::needs {design conditions state reference level} {
    if {[catch {structure::operating $design $conditions $state $reference $level} found]} {
        set operating [mosform::operate $design $conditions $state $reference follow]
    } else {
        set operating [lindex $found 0]
    }
    return [expr {[dict get $operating pair vgs] + [dict get $operating source] - [dict get $operating tap]
        + [dict get $operating sink vdsat] + $mosform::margin}]
}

# Headroom of each DC-coupled boundary at one code
# The drop that a section may take across Rc is the section supply less
# what the next section needs under its input. Returns a list of dicts of
# index (the driving section, from 0), drop, allowed and margin in V.
proc chain::headroom {chain conditions reference code} {
    set sections [dict get $chain sections]
    set vdd [dict get $conditions vdd]
    set boundaries {}
    set level ""
    set index 0
    foreach design $sections {
        set state [structure::state_of [dict get $design stage] $code]
        if {$level eq "" || [dict get $design coupled]} {
            set level [structure::bias_level $design $conditions $reference]
        } else {
            set needs [needs $design $conditions $state $reference $level]
            set allowed [expr {$vdd - $needs}]
            set drop [expr {$vdd - $level}]
            lappend boundaries [dict create index [expr {$index - 1}] drop $drop allowed $allowed \
                margin [expr {$allowed - $drop}]]
        }
        set level [output_level $design $conditions $state $reference $level]
        incr index
    }
    return $boundaries
}

# Output level step between the states of each section
# Both states are read at the section's input level of code 15.
proc chain::level_steps {chain conditions reference evaluation} {
    set steps {}
    foreach design [dict get $chain sections] figure [dict get $evaluation sections] {
        set level [dict get $figure operating input]
        set high [mosform::operate $design $conditions high $reference $level]
        set low [mosform::operate $design $conditions low $reference $level]
        lappend steps [expr {[dict get $high output] - [dict get $low output]}]
    }
    return $steps
}

# Three-sigma gain mismatch of a code's path
# Each section adds the tracking error of its state's Rc and Re (equation
# 3.15), and the sections are independent.
proc chain::mismatch {chain evaluation} {
    set variance 0.0
    foreach design [dict get $chain sections] figure [dict get $evaluation sections] {
        set key [expr {[dict get $figure state] eq "high" ? "re" : "re_low"}]
        set sigma [mosform::tracking_error_db $design [dict get $figure view] $key]
        set variance [expr {$variance + $sigma ** 2}]
    }
    return [expr {3.0 * sqrt($variance)}]
}

# Read a chain at one point
# Returns the loop's reference, each code's figures, the offsets at code
# 15, the level steps and the headroom of every boundary at every code, or
# a dict with only failed when the loop has no reference. A code whose
# sections have no operating point keeps its headroom and the reason.
proc chain::point {chain inputs conditions target} {
    variable codes
    if {[catch {structure::loop_reference $chain $conditions $target} reference]} {
        return [dict create failed $reference]
    }
    set result [dict create reference $reference]
    for {set code 0} {$code < $codes} {incr code} {
        set headroom [headroom $chain $conditions $reference $code]
        if {[catch {code $chain $inputs $conditions $reference $code} evaluation]} {
            dict set result codes $code [dict create failed $evaluation headroom $headroom]
            continue
        }
        set sections {}
        foreach design [dict get $chain sections] figure [dict get $evaluation sections] {
            lappend sections [dict create state [dict get $figure state] gain_db [dict get $figure gain_db] \
                gain_signal_db [dict get $figure gain_signal_db] coupling_loss_db [dict get $figure coupling_loss_db] \
                margin [dict get $figure margin] output [dict get $figure operating output] \
                input [dict get $figure operating input] \
                current [structure::section_current $design [dict get $figure operating]]]
        }
        dict set result codes $code [dict create gain_70_db [dict get $evaluation gain_70_db] \
            gain_1_db [dict get $evaluation gain_1_db] gain_dc_db [dict get $evaluation gain_db] \
            input_loss_db [dict get $evaluation input_loss_db] current [dict get $evaluation current] \
            mismatch_db [mismatch $chain $evaluation] reasons [dict get $evaluation reasons] \
            sections $sections headroom $headroom]
        if {$code == 15} {
            set offsets [structure::offsets $chain $inputs $evaluation]
            dict set result offsets $offsets
            dict set result level_steps [level_steps $chain $conditions $reference $evaluation]
        }
    }
    return $result
}

# Pick the worst of several figures
# Each item is a list whose first element is its margin, and the least
# margin is the worst. Of equal margins the first given wins.
proc chain::worst {items} {
    set worst ""
    foreach item $items {
        if {$worst eq "" || [lindex $item 0] < [lindex $worst 0]} {
            set worst $item
        }
    }
    if {$worst eq ""} {
        error "chain: no figures to pick the worst from"
    }
    return $worst
}

# Name a section for a refusal
proc chain::where {chain index} {
    set design [lindex [dict get $chain sections] $index]
    return "section [expr {$index + 1}] (stage [dict get $design stage], [dict get $design name])"
}

# Check a chain's figures
# Returns the refusals, each naming the section or code, the point and the
# margin. The droop allocation binds at ss_wcs and the locked droop limit
# everywhere.
proc chain::checks {chain inputs results} {
    set refusals {}
    set count [llength [dict get $chain sections]]
    dict for {label result} $results {
        set place [expr {[dict exists $result crossing] ? "crossing $label" : "$label C"}]
        if {[dict exists $result failed]} {
            lappend refusals "$place: [dict get $result failed]"
            continue
        }

        # Check the headroom of every boundary
        set boundaries [dict create]
        dict for {code figures} [dict get $result codes] {
            foreach boundary [dict get $figures headroom] {
                dict lappend boundaries [dict get $boundary index] [list [dict get $boundary margin] $code $boundary]
            }
        }
        dict for {index items} $boundaries {
            lassign [worst $items] margin code boundary
            if {$margin < 0} {
                lappend refusals [format "%s: %s drives %s with %.0f mV across its load, %.0f mV over the %.0f mV it may take (code %d)" \
                    $place [where $chain $index] "section [expr {$index + 2}]" [expr {[dict get $boundary drop] * 1e3}] \
                    [expr {-$margin * 1e3}] [expr {[dict get $boundary allowed] * 1e3}] $code]
            }
        }

        # Check each code's gain, current and the section reasons
        # A crossing answers to the headroom and the section checks only,
        # since the locked rows hold at the locked corners.
        set failed 0
        dict for {code figures} [dict get $result codes] {
            if {[dict exists $figures failed]} {
                lappend refusals "$place, code $code: [dict get $figures failed]"
                incr failed
            }
        }
        if {$failed > 0} {
            continue
        }
        set crossing [dict exists $result crossing]
        set reasons [dict create]
        dict for {code figures} [dict get $result codes] {
            foreach reason [dict get $figures reasons] {
                dict lappend reasons $reason $code
            }
        }
        dict for {reason codes} $reasons {
            set noun [expr {[llength $codes] == 1 ? "code" : "codes"}]
            lappend refusals "$place, $noun [join $codes {, }]: $reason"
        }
        dict for {code figures} [dict get $result codes] {
            if {$crossing} {
                continue
            }
            set error [expr {[dict get $figures gain_70_db] - $code * [dict get $inputs step_db]}]
            set total [expr {abs($error) + [dict get $figures mismatch_db] + [dict get $inputs calibration_share_db]}]
            if {$total > [dict get $inputs gain_error_db]} {
                lappend refusals [format "%s, code %d: gain error %.2f dB, with %.2f dB of three-sigma mismatch and the %.2f dB calibration share %.2f dB over %.2f dB" \
                    $place $code $error [dict get $figures mismatch_db] [dict get $inputs calibration_share_db] \
                    [expr {$total - [dict get $inputs gain_error_db]}] [dict get $inputs gain_error_db]]
            }
            if {$code > 0} {
                set step [expr {[dict get $figures gain_70_db] - [dict get $result codes [expr {$code - 1}] gain_70_db]}]
                if {$step < [dict get $inputs step_min_db] || $step > [dict get $inputs step_max_db]} {
                    lappend refusals [format "%s: step from code %d to %d is %.2f dB, outside %.1f to %.1f dB" \
                        $place [expr {$code - 1}] $code $step [dict get $inputs step_min_db] [dict get $inputs step_max_db]]
                }
            }
            set budget [expr {[dict get $inputs section_current_ma] * 1e-3}]
            if {[dict get $figures current] > $budget} {
                lappend refusals [format "%s, code %d: the sections draw %.2f mA, %.2f mA over their %.2f mA" \
                    $place $code [expr {[dict get $figures current] * 1e3}] \
                    [expr {([dict get $figures current] - $budget) * 1e3}] [expr {$budget * 1e3}]]
            }
        }

        if {$crossing} {
            continue
        }

        # Check the droop
        set figures [dict get $result codes 15]
        set droop [expr {[dict get $figures gain_1_db] - [dict get $figures gain_70_db]}]
        set limit [expr {[string match ss_wcs* $label] ? [dict get $inputs droop_allocation_db] : [dict get $inputs droop_db]}]
        if {$droop > $limit} {
            lappend refusals [format "%s: droop at code 15 is %.2f dB, %.2f dB over %.2f dB" \
                $place $droop [expr {$droop - $limit}] $limit]
        }

        # Check the offsets and the level steps
        set offsets [dict get $result offsets]
        foreach reason [dict get $offsets reasons] {
            lappend refusals "$place: $reason"
        }
        set budget [expr {[dict get $inputs offset_sigma_mv] * 1e-3}]
        if {[dict get $offsets output] > $budget} {
            lappend refusals [format "%s: output offset sigma %.1f mV, %.1f mV over %.1f mV" $place \
                [expr {[dict get $offsets output] * 1e3}] [expr {([dict get $offsets output] - $budget) * 1e3}] \
                [expr {$budget * 1e3}]]
        }
        set index 0
        foreach step [dict get $result level_steps] {
            if {abs($step) > [dict get $inputs level_step]} {
                lappend refusals [format "%s: %s steps its output %.1f mV between its states, over %.0f mV" \
                    $place [where $chain $index] [expr {$step * 1e3}] [expr {[dict get $inputs level_step] * 1e3}]]
            }
            incr index
        }
    }
    return $refusals
}

# Size a chain and check it over the points
# The raises start at 0 and each pass sizes the types again with the
# changes that centre codes 15 and 0, until both move less than the
# settle figure. Stops with one line on a missing or garbled input. Returns
# a dict of the ideal chain, the rounded chain, the rounding errors, the
# centring, each point's figures and the refusals.
proc chain::size {spec sizes {progress 1}} {
    variable passes
    variable settle
    set inputs [inputs $spec]
    set points [points $spec]
    set crossings [crossings $spec]
    set design_conditions [structure::conditions $spec [dict get $inputs design_point]]
    if {$progress} {
        puts "chain: sizing [llength [dict get [chosen $sizes] requests]] sections at [dict get $inputs design_point]"
    }
    set raises [dict create high 0.0 low 0.0]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set ideal [fit $spec $sizes $inputs $raises $design_conditions $progress]
        set rounded [round $ideal $design_conditions]
        set centre [centre $rounded $inputs $points]
        if {$progress} {
            puts [format "chain: pass %d, raises %.3f and %.3f dB, codes 15 and 0 at %.3f and %.3f dB on average" \
                $pass [dict get $raises high] [dict get $raises low] [dict get $centre mean_15_db] [dict get $centre mean_0_db]]
        }
        if {abs([dict get $centre change_high]) < $settle && abs([dict get $centre change_low]) < $settle} {
            break
        }
        dict set raises high [expr {[dict get $raises high] + [dict get $centre change_high]}]
        dict set raises low [expr {[dict get $raises low] + [dict get $centre change_low]}]
    }
    if {$pass > $passes} {
        error [format "chain: the raises did not settle in %d passes, last changes %.4f and %.4f dB" \
            $passes [dict get $centre change_high] [dict get $centre change_low]]
    }
    set rounding [rounding $ideal $rounded $inputs $design_conditions]
    dict set centre passes $pass
    dict set centre raises $raises

    # Read every point and crossing
    set results [dict create]
    dict for {label conditions} $points {
        dict set results $label [point $rounded $inputs $conditions [dict get $centre target_db]]
        if {$progress} {
            puts "chain: $label C read at 16 codes"
        }
    }
    dict for {label conditions} $crossings {
        set result [point $rounded $inputs $conditions [dict get $centre target_db]]
        dict set result crossing 1
        dict set results $label $result
        if {$progress} {
            puts "chain: crossing $label read at 16 codes"
        }
    }
    set refusals [concat [dict get $rounding refusals] [checks $rounded $inputs $results]]
    return [dict create inputs $inputs ideal $ideal chain $rounded rounding $rounding centre $centre \
        results $results refusals $refusals]
}
