# Chain bench

source [file join [file dirname [info script]] bench.tcl]

namespace eval chainbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches chain chain.sp]
    variable rhigh_deck [file join $root benches chain rhigh.sp]
    variable build [file join $root build chain]

    # Conditions of a point
    # temp, mos, res, cap and supply have no default.
    variable required {temp mos res cap supply}
    variable defaults [dict create header_drop 0.03 load_capacitance 150e-15 \
        input_capacitance 4.7e-12 input_resistance 5e5 coupling_capacitance 2e-12 \
        coupling_resistance 1e6 step 10e-3 wiring_capacitance 0.0]
    variable corners [dict create mos {tt ss ff} res {typ wcs bcs} cap {typ wcs bcs}]

    # Limits of the loop
    # The loop may leave at most loop_limit dB on the replica, and the
    # replica's DC step gain must sit within step_limit dB of its
    # small-signal gain at 1 MHz, or the step compresses the replica.
    variable loop_limit 0.01
    variable step_limit 0.02

    # Agreement of the deck's worst sink with the printed margins, V
    variable margin_agreement 1e-6

    # Gain codes
    variable codes 16

    # Figures of the finished runs, by label, and their faults
    variable results [dict create]
    variable faults [dict create]
    variable plans [dict create]
}

# Measure one rhigh in ngspice
# Returns the resistance of a direct operating point at res_typ, 27 C.
proc chainbench::rhigh_measure {geometry folder} {
    variable rhigh_deck
    set deck [ngspice::fill $rhigh_deck [dict create width [dict get $geometry w] \
        length [dict get $geometry l]]]
    set log [ngspice::run $folder $deck]
    return [dict get [ngspice::figures $log resistance] resistance]
}

# Check a dict argument
proc chainbench::dictionary {what value} {
    if {[catch {dict size $value}]} {
        error "chainbench: $what is not a dict: $value"
    }
    return $value
}

# Merge and check the conditions of one point
proc chainbench::conditions {label given} {
    variable required
    variable defaults
    variable corners
    dictionary "the conditions of point $label" $given
    dict for {key value} $given {
        if {$key ni $required && ![dict exists $defaults $key]} {
            error "chainbench: point $label has an unknown condition $key"
        }
    }
    foreach key $required {
        if {![dict exists $given $key]} {
            error "chainbench: point $label lacks the condition $key"
        }
    }
    set merged [dict merge $defaults $given]

    # Check the corner names
    dict for {key names} $corners {
        if {[dict get $merged $key] ni $names} {
            error "chainbench: point $label has $key '[dict get $merged $key]', not one of [join $names {, }]"
        }
    }

    # Check the numbers
    if {![spec::finite [dict get $merged temp]] || [dict get $merged temp] < -273} {
        error "chainbench: point $label has temp that is not a temperature: [dict get $merged temp]"
    }
    foreach key [concat supply [dict keys $defaults]] {
        set value [dict get $merged $key]
        set least [expr {$key in {header_drop wiring_capacitance} ? 0 : 1e-300}]
        if {![spec::finite $value] || $value < $least} {
            error "chainbench: point $label has $key that is not a number [expr {$least > 0 ? {above} : {at or above}}] 0: $value"
        }
    }
    if {[dict get $merged header_drop] >= [dict get $merged supply]} {
        error "chainbench: point $label has a header_drop of [dict get $merged header_drop] V, not below its supply"
    }
    return $merged
}

# Read one section's sinks from its subcircuit
# Returns a dict of tailhigh, taillow, makeupp and makeupn, each the sorted
# unit numbers of that sink's instances. A section whose ports differ from
# schematic.tcl's, that has no tail sinks or that has a bleed, which this bench
# holds off, is refused.
proc chainbench::section_sinks {name texts} {
    set ports $schematic::section_ports
    set found ""
    dict for {path text} $texts {
        if {[regexp -nocase -line "^\\.subckt\\s+section_$name\\s+(.*)$" $text -> header]} {
            if {![regexp -nocase "\\.subckt\\s+section_$name\\s.*?\\.ends" $text body]} {
                error "chainbench: section_$name in $path has no .ends"
            }
            set found $path
            break
        }
    }
    if {$found eq ""} {
        error "chainbench: no chain file defines section_$name"
    }
    if {[string tolower [string trim $header]] ne $ports} {
        error "chainbench: section_$name in $found has ports '[string trim $header]', not '$ports'"
    }

    # Collect the sink instances
    set sinks [dict create tailhigh {} taillow {} makeupp {} makeupn {}]
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*xbleed} $line]} {
            error "chainbench: section_$name in $found has a bleed, and the bench ties pbias to the supply"
        }
        if {[regexp -nocase {^\s*x(tailhigh|taillow|makeupp|makeupn)([0-9]+)\s} $line -> kind unit]} {
            dict lappend sinks [string tolower $kind] $unit
        }
    }
    foreach kind {tailhigh taillow} {
        if {[llength [dict get $sinks $kind]] == 0} {
            error "chainbench: section_$name in $found has no x${kind} sinks"
        }
    }
    dict for {kind units} $sinks {
        dict set sinks $kind [lsort -integer -unique $units]
    }
    return $sinks
}

# Check a chain and plan its bench
# Returns a dict of sections (each with index, name, stage, coupled, input
# and output nodes), biases (vcm name to the fed section's index), sinks
# (the numbered sinks of every section and state), files and texts.
proc chainbench::plan {chain} {
    dictionary chain $chain
    foreach key {sections files replica target_db} {
        if {![dict exists $chain $key]} {
            error "chainbench: the chain has no $key"
        }
    }
    set target [dict get $chain target_db]
    if {![spec::finite $target] || $target <= 0} {
        error "chainbench: the chain's target_db is not a gain above 0 dB: $target"
    }

    # Read the files
    set texts [dict create]
    foreach path [dict get $chain files] {
        if {![file readable $path]} {
            error "chainbench: section file $path is missing"
        }
        set handle [open $path]
        dict set texts $path [read $handle]
        close $handle
    }
    if {[dict size $texts] == 0} {
        error "chainbench: the chain names no section files"
    }

    # Check the sections and name their nodes
    set sections {}
    set biases [dict create]
    set count [llength [dict get $chain sections]]
    if {$count == 0} {
        error "chainbench: the chain has no sections"
    }
    set index 0
    set inputs {inp inn}
    set types [dict create]
    foreach section [dict get $chain sections] {
        incr index
        dictionary "section $index" $section
        foreach key {name stage coupled} {
            if {![dict exists $section $key]} {
                error "chainbench: section $index has no $key"
            }
        }
        set name [dict get $section name]
        set stage [dict get $section stage]
        set coupled [dict get $section coupled]
        if {![regexp {^[a-z0-9_]+$} $name]} {
            error "chainbench: section $index has a name that is not lower-case letters, digits and _: '$name'"
        }
        if {$stage ni {1 2 3 4}} {
            error "chainbench: section $index has stage '$stage', not 1, 2, 3 or 4"
        }
        if {$coupled ni {0 1}} {
            error "chainbench: section $index has coupled '$coupled', not 0 or 1"
        }
        if {$index == 1 && $coupled} {
            error "chainbench: section 1 is coupled, and the input pins already have their coupling"
        }
        if {![dict exists $types $name]} {
            dict set types $name [section_sinks $name $texts]
        }
        if {$index == 1} {
            dict set biases vcm1 1
        } elseif {$coupled} {
            dict set biases vcm$index $index
            set inputs [list c${index}p c${index}n]
        }
        set outputs [expr {$index == $count ? {outp outn} : [list s${index}p s${index}n]}]
        lappend sections [dict create index $index name $name stage $stage coupled $coupled \
            inputs $inputs outputs $outputs]
        set inputs $outputs
    }
    set replica [dict get $chain replica]
    if {![regexp {^[a-z0-9_]+$} $replica]} {
        error "chainbench: the replica is not a section name: '$replica'"
    }
    if {![dict exists $types $replica]} {
        section_sinks $replica $texts
    }

    # Number every sink of every section and state
    set sinks {}
    set number 0
    foreach section $sections {
        set index [dict get $section index]
        set kinds [dict get $types [dict get $section name]]
        foreach {state kind} {high tailhigh low taillow low makeupp low makeupn} {
            foreach unit [dict get $kinds $kind] {
                incr number
                set instance x$kind$unit
                set drain [expr {$kind in {tailhigh taillow} ? "tap[string range $kind 4 end]" : "$kind$unit"}]
                lappend sinks [dict create number $number section $index state $state \
                    path xsection$index.$instance.xsink drain xsection$index.$drain \
                    figure margin_xsection${index}_$instance]
            }
        }
    }
    return [dict create sections $sections biases $biases sinks $sinks texts $texts \
        replica $replica target_db $target]
}

# Write the chain netlist
proc chainbench::netlist {plan} {
    set sections [dict get $plan sections]
    set lines [list "* Chain of [llength $sections] sections, written by sizer/chainbench.tcl"]
    set coupled {}
    foreach section $sections {
        if {[dict get $section coupled]} {
            lappend coupled [dict get $section index]
        }
    }
    if {[llength $coupled] > 0} {
        set noun [expr {[llength $coupled] == 1 ? "section" : "sections"}]
        lappend lines "* coupling pairs ahead of $noun [join $coupled {, }]"
    }
    foreach path [dict keys [dict get $plan texts]] {
        lappend lines ".include [file tail $path]"
    }
    lappend lines ""
    foreach section $sections {
        dict with section {}
        lassign $inputs inp inn
        lassign $outputs outp outn

        # Coupling pair ahead of the section
        if {$coupled} {
            set previous [dict get [lindex $sections [expr {$index - 2}]] outputs]
            lappend lines "* coupling pair ahead of section $index, biased to vcm$index" \
                "xcouplep$index [lindex $previous 0] $inp cap_cmim w={coupling_side} l={coupling_side}" \
                "xcouplen$index [lindex $previous 1] $inn cap_cmim w={coupling_side} l={coupling_side}" \
                "xbiasp$index $inp bias$index 0 rhigh w={coupling_width} l={coupling_length} b=0" \
                "xbiasn$index $inn bias$index 0 rhigh w={coupling_width} l={coupling_length} b=0" \
                "vcm$index bias$index 0 {level_start}" ""
        }

        # Section and its cascode replica
        # The replica's source follows the tap of the active sub-pair, which
        # the stage's gate lines pick.
        lappend lines "* section $index, stage $stage, section_$name, with the tiled cells' wiring" \
            "xsection$index $inp $inn $outp $outn vsection 0 nbias cascode$index vsection gh$stage gl$stage section_$name" \
            "cwirep$index $outp 0 {wiring_capacitance}" \
            "cwiren$index $outn 0 {wiring_capacitance}" \
            "fcascode$index bias cascode$index vsense 1" \
            "xcascode$index cascode$index cascode$index cascodesource$index 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng={cascode_ng}" \
            "ecascodesource$index cascodesource$index 0 vol='(v(gh$stage) * v(xsection$index.taphigh) + v(gl$stage) * v(xsection$index.taplow)) / (v(gh$stage) + v(gl$stage))'" \
            ""
    }
    return [join $lines \n]
}

# Write the control lines of one level pass
# Each vcm<k> moves to the output level of section k, and shift keeps the
# largest move.
proc chainbench::levels_control {plan} {
    set lines [list "* Bias levels of one pass, written by sizer/chainbench.tcl"]
    dict for {source index} [dict get $plan biases] {
        set section [lindex [dict get $plan sections] [expr {$index - 1}]]
        lassign [dict get $section outputs] outp outn
        lappend lines "* $source at the output level of section $index" \
            "let level = (v($outp) + v($outn)) / 2" \
            "if abs(level - v(bias$index)) > shift" \
            "  let shift = abs(level - v(bias$index))" \
            "end" \
            "alter $source dc = \$&level"
    }
    return [join $lines \n]
}

# Write the control lines that print the bias levels
proc chainbench::biases_control {plan} {
    set lines [list "* Bias levels, written by sizer/chainbench.tcl"]
    dict for {source index} [dict get $plan biases] {
        lappend lines "let bias_level_$source = v(bias$index)" "print bias_level_$source"
    }
    return [join $lines \n]
}

# Write the control lines that set the gate lines of each code
# Stage s follows bit 4 - s of the code, and high<s> tells the margins
# which sub-pair of a stage-s section is on.
proc chainbench::gates_control {} {
    variable codes
    set lines [list "* Gate lines of each code, written by sizer/chainbench.tcl"]
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines "if code = $code"
        foreach stage {1 2 3 4} {
            if {[state $stage $code] eq "high"} {
                lassign {{$&supply} 0 1} high_line low_line high
            } else {
                lassign {0 {$&supply} 0} high_line low_line high
            }
            lappend lines "  alter vgh$stage dc = $high_line" "  alter vgl$stage dc = $low_line" \
                "  let high$stage = $high"
        }
        lappend lines "end"
    }
    return [join $lines \n]
}

# Write the control lines of one code's sink margins
# The state of each section comes from its stage's high<s> vector, and
# code_least and code_sink keep the least margin and its sink's number.
proc chainbench::margins_control {plan} {
    set lines [list "* Sink margins of one code, written by sizer/chainbench.tcl"]
    foreach section [dict get $plan sections] {
        set index [dict get $section index]
        set stage [dict get $section stage]
        lappend lines "* section $index, stage $stage" "if high$stage > 0.5"
        foreach state {high low} {
            if {$state eq "low"} {
                lappend lines "else"
            }
            foreach sink [dict get $plan sinks] {
                if {[dict get $sink section] != $index || [dict get $sink state] ne $state} {
                    continue
                }
                set figure [dict get $sink figure]_c\$c
                lappend lines \
                    "  let margin = v([dict get $sink drain]) - @n.[dict get $sink path].nsg13_lv_nmos\[vdss\]" \
                    "  let $figure = margin" \
                    "  print $figure" \
                    "  if margin < code_least" \
                    "    let code_least = margin" \
                    "    let code_sink = [dict get $sink number]" \
                    "  end"
            }
        }
        lappend lines "end"
    }
    return [join $lines \n]
}

# State of a stage at a code
# Stage s follows bit 4 - s, so stage 1 follows g3 and stage 4 follows g0.
proc chainbench::state {stage code} {
    return [expr {($code >> (4 - $stage)) & 1 ? "high" : "low"}]
}

# Names of the figures that a point's log must hold
proc chainbench::figure_names {plan} {
    variable codes
    set names {reference replica_gain_db replica_error_db replica_ac_gain_db droop_db
        worst_margin worst_code worst_sink}
    foreach source [dict keys [dict get $plan biases]] {
        lappend names bias_level_$source
    }
    for {set code 0} {$code < $codes} {incr code} {
        foreach name {gain_70mhz_db gain_1mhz_db idd_ma idd_bias_ma sink_vds_vdsat_min} {
            lappend names ${name}_c$code
        }
        foreach sink [active_sinks $plan $code] {
            lappend names [dict get $sink figure]_c$code
        }
        if {$code < $codes - 1} {
            lappend names step_db_c$code
        }
    }
    return $names
}

# Sinks that a code turns on
proc chainbench::active_sinks {plan code} {
    set active {}
    foreach sink [dict get $plan sinks] {
        set section [lindex [dict get $plan sections] [expr {[dict get $sink section] - 1}]]
        if {[state [dict get $section stage] $code] eq [dict get $sink state]} {
            lappend active $sink
        }
    }
    return $active
}

# Least value of a dict, with its key
# The first key of equal values wins.
proc chainbench::least {values} {
    set key ""
    dict for {name value} $values {
        if {$key eq "" || $value < [dict get $values $key]} {
            set key $name
        }
    }
    if {$key eq ""} {
        error "chainbench: no values to take the least of"
    }
    return [list $key [dict get $values $key]]
}

# Read a point's figures from its log
# Every figure must be printed once and be a finite number. The loop must
# leave at most loop_limit dB, the step gain must sit within step_limit dB of
# the 1 MHz gain, and the deck's worst sink must be the least printed margin.
proc chainbench::read_point {label log plan} {
    set names [figure_names $plan]
    if {[catch {ngspice::figures $log $names} figures]} {
        error "chainbench: point $label: [regsub {^ngspice: } $figures {}]"
    }
    dict for {name value} $figures {
        if {![spec::finite $value]} {
            error "chainbench: point $label: figure $name is not a finite number: $value"
        }
    }
    return [judge $label $figures $plan]
}

# Judge a point's figures and gather its result
proc chainbench::judge {label figures plan} {
    variable codes
    variable loop_limit
    variable step_limit
    variable margin_agreement

    # Check the loop
    set error_db [dict get $figures replica_error_db]
    if {abs($error_db) > $loop_limit} {
        error [format "chainbench: point %s: figure replica_error_db of %.4f dB is past the loop's %.2f dB" \
            $label $error_db $loop_limit]
    }
    set gap [expr {[dict get $figures replica_gain_db] - [dict get $figures replica_ac_gain_db]}]
    if {abs($gap) > $step_limit} {
        error [format "chainbench: point %s: figure replica_gain_db sits %.4f dB from replica_ac_gain_db, past %.2f dB, so the step compresses the replica" \
            $label $gap $step_limit]
    }

    # Gather each code
    set codes_result [dict create]
    set every [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        set margins [dict create]
        foreach sink [active_sinks $plan $code] {
            set value [dict get $figures [dict get $sink figure]_c$code]
            dict set margins [dict get $sink path] $value
            dict set every [list $code [dict get $sink number]] $value
        }
        set code_least [lindex [least $margins] 1]
        if {abs($code_least - [dict get $figures sink_vds_vdsat_min_c$code]) > $margin_agreement} {
            error [format "chainbench: point %s: figure sink_vds_vdsat_min_c%d of %.6g V is not the least printed margin, %.6g V" \
                $label $code [dict get $figures sink_vds_vdsat_min_c$code] $code_least]
        }
        dict set codes_result $code [dict create \
            gain_70mhz_db [dict get $figures gain_70mhz_db_c$code] \
            gain_1mhz_db [dict get $figures gain_1mhz_db_c$code] \
            idd_ma [dict get $figures idd_ma_c$code] \
            idd_bias_ma [dict get $figures idd_bias_ma_c$code] \
            margins $margins worst_margin $code_least]
    }

    # Hold the deck's worst sink against the printed margins
    # The deck picks it at full precision, so of margins equal in print it
    # may take a later one, and each must sit within margin_agreement of
    # the least.
    set least_margin [lindex [least $every] 1]
    set code [dict get $figures worst_code]
    set number [dict get $figures worst_sink]
    set key [list [expr {int($code)}] [expr {int($number)}]]
    if {$code != round($code) || $number != round($number) || ![dict exists $every $key]
            || abs([dict get $every $key] - $least_margin) > $margin_agreement
            || abs([dict get $figures worst_margin] - $least_margin) > $margin_agreement} {
        error [format "chainbench: point %s: figure worst_margin of %.6g V at sink %s, code %s, is not the least printed margin, %.6g V" \
            $label [dict get $figures worst_margin] $number $code $least_margin]
    }
    set sink [lindex [dict get $plan sinks] [expr {int($number) - 1}]]

    # Gather the chain's figures
    set steps {}
    for {set code 0} {$code < $codes - 1} {incr code} {
        lappend steps [dict get $figures step_db_c$code]
    }
    set levels [dict create]
    foreach source [dict keys [dict get $plan biases]] {
        dict set levels $source [dict get $figures bias_level_$source]
    }
    return [dict create codes $codes_result steps $steps droop_db [dict get $figures droop_db] \
        reference [dict get $figures reference] replica_gain_db [dict get $figures replica_gain_db] \
        replica_error_db $error_db replica_ac_gain_db [dict get $figures replica_ac_gain_db] \
        bias_levels $levels worst_margin [dict get $every $key] worst_sink [dict get $sink path] \
        worst_code [lindex $key 0]]
}

# Fill the deck of one point
proc chainbench::fill {plan conditions} {
    variable deck
    dict with conditions {}
    set input [schematic::rhigh_geometry $input_resistance input_resistance]
    set coupling [schematic::rhigh_geometry $coupling_resistance coupling_resistance]
    set cascode [characterise::schematic_sizes unit_pair xa]
    set parameters [dict create temp $temp supply $supply header_drop $header_drop \
        load_capacitance $load_capacitance input_capacitance $input_capacitance \
        wiring_capacitance $wiring_capacitance \
        input_width [dict get $input w] input_length [dict get $input l] \
        coupling_width [dict get $coupling w] coupling_length [dict get $coupling l] \
        coupling_side [schematic::cmim_side $coupling_capacitance] step $step \
        target_db [dict get $plan target_db] \
        cascode_w [dict get $cascode w] cascode_l [dict get $cascode l] \
        cascode_ng [expr {int([dict get $cascode ng])}]]
    set sections [dict create cornerMOSlv.lib mos_$mos cornerRES.lib res_$res cornerCAP.lib cap_$cap]
    set text [ngspice::fill $deck $parameters $sections]
    return [bench::place $text xreplica section_[dict get $plan replica]]
}

# Write the generated inputs of one point
# Returns every input of the run folder: the section files, the leaf cells
# of cells/ and the generated chain files.
proc chainbench::inputs {plan staging} {
    file delete -force $staging
    file mkdir $staging
    set paths [concat [dict keys [dict get $plan texts]] [schematic::leaf_files]]
    foreach {name text} [list chain.spice [netlist $plan] chain_levels.spice [levels_control $plan] \
            chain_gates.spice [gates_control] chain_margins.spice [margins_control $plan] chain_biases.spice [biases_control $plan]] {
        lappend paths [emit::write_lines [file join $staging $name] [list $text]]
    }
    return $paths
}

# Keep the figures of one finished run
# Called by the runner, so an error here fails that run.
proc chainbench::keep {label folder log} {
    variable results
    variable faults
    variable plans
    if {[catch {read_point $label $log [dict get $plans $label]} result]} {
        dict set faults $label $result
        error $result
    }
    dict set results $label $result
    table $label $result
}

# Print a point's codes as a table
proc chainbench::table {label result} {
    puts [format "chainbench: %s, reference %.2f uA, replica %.4f dB (error %+.4f dB), droop %.3f dB" \
        $label [expr {1e6 * [dict get $result reference]}] [dict get $result replica_gain_db] \
        [dict get $result replica_error_db] [dict get $result droop_db]]
    puts [format "  %4s %10s %10s %8s %8s %8s %9s" code "70 MHz dB" "1 MHz dB" "step dB" "idd mA" "bias mA" "margin mV"]
    set steps [dict get $result steps]
    dict for {code figures} [dict get $result codes] {
        set step ""
        if {$code < [llength $steps]} {
            set step [format %.3f [lindex $steps $code]]
        }
        puts [format "  %4d %10.3f %10.3f %8s %8.3f %8.3f %9.1f" $code [dict get $figures gain_70mhz_db] \
            [dict get $figures gain_1mhz_db] $step [dict get $figures idd_ma] [dict get $figures idd_bias_ma] \
            [expr {1e3 * [dict get $figures worst_margin]}]]
    }
    puts [format "  worst sink %s at code %d, %.1f mV" [dict get $result worst_sink] \
        [dict get $result worst_code] [expr {1e3 * [dict get $result worst_margin]}]]
    flush stdout
}

# Run the bench at every point
proc chainbench::run {chain points workers {folder ""}} {
    variable build
    variable results
    variable faults
    variable plans
    if {$folder eq ""} {
        set folder $build
    }
    ngspice::workers $workers
    set plan [plan $chain]
    dictionary points $points
    if {[dict size $points] == 0} {
        error "chainbench: no points to run"
    }

    # Fill every point before any run starts
    set decks [dict create]
    dict for {label given} $points {
        if {![regexp {^[A-Za-z0-9_]+$} $label]} {
            error "chainbench: point label '$label' is not letters, digits and _"
        }
        dict set decks $label [fill $plan [conditions $label $given]]
    }
    set results [dict create]
    set faults [dict create]
    set plans [dict create]

    # Stage the inputs and run
    # The staged inputs go whether the runs pass or not.
    set staged {}
    set status [catch {
        set runs {}
        dict for {label deck} $decks {
            set staging [file join $folder $label.inputs]
            lappend staged $staging
            dict set plans $label $plan
            lappend runs [dict create name $label folder [file join $folder $label] deck $deck \
                inputs [inputs $plan $staging]]
        }
        puts "chainbench: [dict size $points] point[expr {[dict size $points] == 1 ? {} : {s}}] of a [llength [dict get $plan sections]]-section chain on $workers worker[expr {$workers == 1 ? {} : {s}}]"
        flush stdout
        set failed [ngspice::run_all $runs $workers [namespace current]::keep]
    } message]
    foreach staging $staged {
        file delete -force $staging
    }
    if {$status} {
        error $message
    }

    # Name the first fault of each failed point
    if {[llength $failed] > 0} {
        set messages {}
        foreach label [lsort $failed] {
            if {[dict exists $faults $label]} {
                lappend messages [dict get $faults $label]
                continue
            }
            set run_folder [file join $folder $label]
            if {[catch {ngspice::check_log $run_folder [ngspice::read_log $run_folder]} message]} {
                lappend messages "chainbench: point $label: $message"
            } else {
                lappend messages "chainbench: point $label: ngspice failed, see $run_folder/run.log"
            }
        }
        error [join $messages \n]
    }

    # Return the points in the order given, not the order they finished
    set ordered [dict create]
    foreach label [dict keys $points] {
        dict set ordered $label [dict get $results $label]
    }
    return $ordered
}

# Points of a named set
# The corners, supplies and resistor and capacitor corners come from the
# locked limits, and the temperature ends from the gain_error row's
# temperatures.
proc chainbench::points {set} {
    variable root
    set spec [spec::read [file join $root specs ifvga.tcl]]
    set wiring [spec::number $spec wiring_capacitance 0]
    set limits [spec::limits [dict create limits [file join $root signoff ifvga.limits.toml]]]
    set temperatures [dict get $limits specs gain_error at temp]
    set cold [tcl::mathfunc::min {*}$temperatures]
    set hot [tcl::mathfunc::max {*}$temperatures]
    foreach name {tt ss_wcs ff_bcs} {
        set corner [dict get $limits corners $name]
        set $name [dict create mos [dict get $corner process] \
            res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}] \
            cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}] \
            supply [dict get $corner vdd] temp [dict get $corner temp] wiring_capacitance $wiring]
    }
    set ci [dict create \
        tt_27 $tt \
        ss_wcs_m25 [dict replace $ss_wcs temp $cold] \
        ss_wcs_95 [dict replace $ss_wcs temp $hot] \
        ff_bcs_m25 [dict replace $ff_bcs temp $cold] \
        ff_bcs_95 [dict replace $ff_bcs temp $hot]]

    # Take the crossings from the specification
    # Each is a locked corner at a temperature with its supply or resistor
    # corner replaced, as sizer/chain.tcl reads them too.
    if {![dict exists $spec crossings]} {
        error "chainbench: specs/ifvga.tcl sets no crossings"
    }
    set crossings [dict create]
    dict for {name crossing} [dict get $spec crossings] {
        set corner [dict get $crossing corner]
        if {![info exists $corner] || $corner ni {tt ss_wcs ff_bcs}} {
            error "chainbench: crossing $name names the corner '$corner', not a locked one"
        }
        set conditions [dict replace [set $corner] temp [dict get $crossing temp]]
        foreach key {supply res} {
            if {[dict exists $crossing $key]} {
                dict set conditions $key [dict get $crossing $key]
            }
        }
        dict set crossings $name $conditions
    }
    switch -- $set {
        ci { return $ci }
        crossings { return $crossings }
        all { return [dict merge $ci $crossings] }
    }
    error "chainbench: -points must be ci, crossings or all, not '$set'"
}

# Read the chain that the size command wrote
proc chainbench::sized_chain {sizes_path cells_folder} {
    set sizes [spec::read $sizes_path sizes]
    foreach key {replica target_db section1} {
        if {![dict exists $sizes $key]} {
            error "chainbench: $sizes_path sets no $key"
        }
    }
    set sections {}
    set files {}
    for {set index 1} {[dict exists $sizes section$index]} {incr index} {
        set section [dict get $sizes section$index]
        foreach key {name stage coupled} {
            if {![dict exists $section $key]} {
                error "chainbench: section$index of $sizes_path has no $key"
            }
        }
        lappend sections [dict filter $section key name stage coupled]
        set path [file join $cells_folder section_[dict get $section name].spice]
        if {$path ni $files} {
            lappend files $path
        }
    }
    set replica [file join $cells_folder section_[dict get $sizes replica].spice]
    if {$replica ni $files} {
        lappend files $replica
    }
    return [dict create sections $sections files $files replica [dict get $sizes replica] \
        target_db [dict get $sizes target_db]]
}

# Write the record of the bench's figures
# Labels of an earlier record that this run did not repeat are kept.
proc chainbench::record {path set command results} {
    set kept [dict create]
    if {[file exists $path]} {
        set kept [spec::read $path bench]
    }
    dict for {label figures} $results {
        dict set results $label command $command
    }
    set merged [dict merge $kept $results]
    set lines [list "# Chain bench record" "" \
        "# Written by `bin/veestepsizer chain-bench -points $set`, do not edit. Each" \
        "# point keeps the command that ran it, and sizer/emit.tcl reads the record" \
        "# into doc/sizing_report.md." ]
    set earlier {}
    foreach label [dict keys $kept] {
        if {![dict exists $results $label]} {
            lappend earlier $label
        }
    }
    if {[llength $earlier] > 0} {
        lappend lines "# Kept from the earlier record: [join $earlier {, }]."
    }
    lappend lines ""
    dict for {label figures} $merged {
        lappend lines [list dict set bench $label $figures]
    }
    return [emit::write_lines $path $lines]
}

# Read the command's options
proc chainbench::options {arguments} {
    variable root
    set options [dict create -points ci -workers 2 \
        -sizes [file join $root build sizes ifvga.tcl] -cells [file join $root build cells] \
        -record [file join $root sizes chain_bench.tcl]]
    if {[llength $arguments] % 2 != 0} {
        error "chainbench: options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "chainbench: unknown option $name"
        }
        dict set options $name $value
    }
    ngspice::workers [dict get $options -workers]
    return $options
}

# Run the chain bench from the command line
proc chainbench::main {arguments} {
    if {[catch {options $arguments} options]} {
        puts stderr $options
        puts stderr "usage: veestepsizer chain-bench ?-points ci|crossings|all? ?-workers n? ?-sizes path? ?-cells folder? ?-record path?"
        return 2
    }
    set start [clock milliseconds]
    if {[catch {
        set points [points [dict get $options -points]]
        set chain [sized_chain [dict get $options -sizes] [dict get $options -cells]]
        set results [run $chain $points [dict get $options -workers]]
        set path [record [dict get $options -record] [dict get $options -points] \
            [concat bin/veestepsizer chain-bench $arguments] $results]
    } message]} {
        puts stderr $message
        return 1
    }
    puts [format "chainbench: %d points in %.0f s, written to %s" [dict size $results] \
        [expr {([clock milliseconds] - $start) / 1000.0}] $path]
    return 0
}
