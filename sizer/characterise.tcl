# Leaf cell characterisation

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable benches [file join $root benches leaf]

    # Supply from the block's specification
    source [file join $root specs ifvga.tcl]
    variable supply [dict get $spec supply]

    # Tolerances of the checks
    variable tolerance [dict create \
        unit_res 0.03 \
        tail_switch_on 0.02 \
        tail_switch_off 0.001 \
        unit_pair_sigma 0.12]

    # Tolerance of the tap_pullup on current
    # The extracted device has the schematic's sizes and the junction areas
    # that the kit's subcircuit gives one finger, and the wiring capacitance
    # does not act at DC, so the two currents differ only by the solver. The
    # tolerance is ngspice's default reltol of 0.1 %.
    dict set tolerance tap_pullup_on 0.001

    # Bench conditions
    # The hand figures hold at the kit's nominal 27 C only.
    variable conditions [dict create temp 27 mos tt res typ]
    variable probe_volts 0.1
    variable sink_current 66e-6
    variable pair_current 61e-6
    variable pair_samples 400
    variable pair_seed 7

    # Pull-up bench
    # The section supply is the nominal supply behind the header, and the
    # drain is held at 1.0 V in both states.
    variable section_supply [expr {$supply - [dict get $spec header_drop]}]
    variable pullup_drain 1.0
}

# Read one parameter out of a kit model file
# A scope such as "lib res_typ" or "subckt rppd" limits the search to that
# library section or subcircuit, since the files reuse parameter names.
proc characterise::kit_value {file name {scope ""}} {
    variable models
    set path [file join $models $file]
    if {![file readable $path]} {
        error "characterise: kit model file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Cut the text down to the scope
    if {$scope ne ""} {
        lassign $scope kind block
        set end [dict get {lib {\.ENDL} subckt {\.ends}} $kind]
        if {![regexp -nocase "\\.$kind\\s+$block\\s.*?$end" $text text]} {
            error "characterise: $file has no $kind $block"
        }
    }
    if {![regexp -nocase "(?:^|\[\\s+\])$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
        error "characterise: $file has no parameter $name"
    }
    return $value
}

# Read one instance's sizes from a schematic
# Returns a dict of w, l and ng in metres and fingers.
proc characterise::schematic_sizes {cell instance} {
    variable root
    set path [file join $root cells $cell.spice]
    set text [ngspice::netlist $path]
    if {![regexp -nocase -line "^$instance\\s+(.*)$" $text -> line]} {
        error "characterise: $path has no instance $instance"
    }
    set sizes [dict create ng 1]
    foreach key {w l ng} {
        if {[regexp -nocase "\\m$key=(\[0-9.\]+)(u?)" $line -> number scale]} {
            dict set sizes $key [expr {$scale eq "u" ? $number * 1e-6 : $number}]
        } elseif {$key ne "ng"} {
            error "characterise: $instance in $path has no $key"
        }
    }
    return $sizes
}

# Hold a figure against its expected value
# Returns the relative error; more than the tolerance either way is an error.
proc characterise::within {measured expected tolerance what} {
    foreach value [list $measured $expected $tolerance] {
        if {![string is double -strict $value]} {
            error "characterise: $what has a value that is not a number: $value"
        }
    }
    if {$expected == 0} {
        error "characterise: $what has no expected value"
    }
    set relative [expr {$measured / double($expected) - 1.0}]
    if {abs($relative) > $tolerance} {
        error [format "characterise: %s is %.4g against %.4g, %+.2f %% past the %.2f %% tolerance" \
            $what $measured $expected [expr {100 * $relative}] [expr {100 * $tolerance}]]
    }
    return $relative
}

# Hold a figure under a limit
proc characterise::below {measured limit what} {
    foreach value [list $measured $limit] {
        if {![string is double -strict $value]} {
            error "characterise: $what has a value that is not a number: $value"
        }
    }
    if {$measured > $limit} {
        error [format "characterise: %s is %.4g, over its limit of %.4g" $what $measured $limit]
    }
    return $measured
}

# Sample standard deviation of a list
proc characterise::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "characterise: a sigma needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Fill a leaf bench and run it
# The extracted netlist is copied into the run folder, where the deck
# includes it by the cell's name.
proc characterise::bench {name netlist folder parameters sections {seed 1}} {
    variable benches
    ngspice::netlist $netlist
    set deck [ngspice::fill [file join $benches $name.sp] $parameters $sections]
    return [ngspice::run $folder $deck $seed [list $netlist]]
}

# Merge a run's conditions over the defaults
proc characterise::merge {given} {
    variable conditions
    dict for {key value} $given {
        if {![dict exists $conditions $key]} {
            error "characterise: unknown condition $key"
        }
    }
    return [dict merge $conditions $given]
}

# Measure unit_res and its hand figure
# The hand figure is the kit's sheet resistance times the squares plus the
# two heads, each rzspec over the width, as the kit's rppd model states them.
proc characterise::unit_res {netlist folder {given {}}} {
    variable probe_volts
    set conditions [merge $given]
    set section res_[dict get $conditions res]
    set log [bench unit_res $netlist $folder \
        [dict create temp [dict get $conditions temp] probe $probe_volts] \
        [dict create cornerRES.lib $section]]
    set measured [dict get [ngspice::figures $log resistance] resistance]

    # Hand figure from the kit
    set sizes [schematic_sizes unit_res xbody]
    set sheet [kit_value cornerRES.lib rsh_rppd [list lib $section]]
    set head [kit_value resistors_mod.lib rzspec {subckt rppd}]
    set squares [expr {[dict get $sizes l] / [dict get $sizes w]}]
    set hand [expr {$sheet * $squares + 2 * $head / [dict get $sizes w]}]
    return [dict create measured $measured hand $hand squares $squares]
}

# Measure tail_switch on and off against a mirror reference
# The reference diode has the sink's finger width and length and twice its
# fingers, so the hand figure of the on current is half the reference.
proc characterise::tail_switch {netlist folder {given {}}} {
    variable sink_current
    variable supply
    set conditions [merge $given]
    set sizes [schematic_sizes tail_switch xsink]
    set fingers [dict get $sizes ng]
    set reference [expr {2 * $sink_current}]
    set log [bench tail_switch $netlist $folder \
        [dict create temp [dict get $conditions temp] supply $supply reference $reference \
            finger_width [expr {[dict get $sizes w] / $fingers}] length [dict get $sizes l] \
            fingers $fingers] \
        [dict create cornerMOSlv.lib mos_[dict get $conditions mos]]]
    set figures [ngspice::figures $log {on_current off_current}]
    set ratio 0.5
    return [dict create \
        on [dict get $figures on_current] \
        off [dict get $figures off_current] \
        hand [expr {$ratio * $reference}] \
        ratio $ratio]
}

# Measure unit_pair VGS match and its hand sigma
# The match bench runs many copies of the cell, whose gate voltage
# differences are the samples, and keeps them. The hand sigma is Pelgrom's law
# with the kit's coefficients, using ID/gm from the bias bench's one percent
# current step on the nominal model.
proc characterise::unit_pair {netlist folder {given {}}} {
    variable pair_current
    variable supply
    variable pair_samples
    variable pair_seed
    set conditions [merge $given]
    set parameters [dict create temp [dict get $conditions temp] supply $supply current $pair_current]
    set corner mos_[dict get $conditions mos]

    # Run the samples
    set samples_folder [file join $folder samples]
    set log [bench unit_pair_match $netlist $samples_folder $parameters \
        [dict create cornerMOSlv.lib ${corner}_mismatch] $pair_seed]
    set figures [ngspice::figures $log {sample_count match_sigma}]
    set matches [dict get [ngspice::columns [file join $samples_folder samples.data] match] match]
    set measured [sample_sigma $matches [dict get $figures sample_count] [dict get $figures match_sigma]]
    write_samples [file join $samples_folder samples.csv] $matches

    # Read ID/gm on the nominal model
    set log [bench unit_pair_bias $netlist [file join $folder nominal] $parameters \
        [dict create cornerMOSlv.lib $corner]]
    set overdrive [dict get [ngspice::figures $log overdrive] overdrive]

    # Hand sigma from the kit's coefficients
    set sizes [schematic_sizes unit_pair xa]
    set w [expr {[dict get $sizes w] * 1e6}]
    set l [expr {[dict get $sizes l] * 1e6}]
    set fingers [dict get $sizes ng]
    set threshold [kit_value sg13g2_moslv_mismatch.lib sg13g2_lv_nmos_delvto_mm]
    set mobility [kit_value sg13g2_moslv_mismatch.lib sg13g2_lv_nmos_factuo_mm]
    set width_step [expr {[kit_value sg13g2_moslv_mismatch.lib sg13g2_lv_nmos_dw_mm] * 1e6}]
    set length_step [expr {[kit_value sg13g2_moslv_mismatch.lib sg13g2_lv_nmos_dl_mm] * 1e6}]
    set finger_width [expr {$w / $fingers}]
    set device_threshold [expr {$threshold / sqrt($w * $l)}]
    set device_current [expr {sqrt($mobility ** 2 / ($w * $l) \
        + (($width_step / $finger_width) ** 2 + ($length_step / $l) ** 2) / $fingers)}]
    set hand [expr {sqrt(2.0) * sqrt($device_threshold ** 2 + ($overdrive * $device_current) ** 2)}]
    return [dict create measured $measured hand $hand overdrive $overdrive samples $pair_samples \
        csv [file join $samples_folder samples.csv]]
}

# Take the sigma of the kept samples
# The samples file must hold every sample, and its sigma must be the one the
# deck printed, so the kept data is the data behind the figure.
proc characterise::sample_sigma {values count printed} {
    variable pair_samples
    if {[llength $values] != $pair_samples || $count != $pair_samples} {
        error "characterise: the match bench kept [llength $values] samples and printed a count of $count, not $pair_samples"
    }
    set measured [sigma $values]
    if {abs($measured - $printed) > 1e-5 * abs($printed)} {
        error [format "characterise: the kept samples give a sigma of %.6g and the deck printed %.6g" \
            $measured $printed]
    }
    return $measured
}

# Write samples as a CSV in millivolts
proc characterise::write_samples {path values} {
    set handle [open $path w]
    puts $handle "sample,match_mv"
    set index 0
    foreach value $values {
        incr index
        puts $handle [format "%d,%.6f" $index [expr {1e3 * $value}]]
    }
    close $handle
}

# Measure tap_pullup on and off against its schematic device
# The hand figure of the on current is an operating point of a bare
# sg13_lv_pmos of the schematic's sizes in the same deck, at the same drain
# and gate voltages.
proc characterise::tap_pullup {netlist folder {given {}}} {
    variable section_supply
    variable pullup_drain
    set conditions [merge $given]
    set sizes [schematic_sizes tap_pullup xpull]
    set log [bench tap_pullup $netlist $folder \
        [dict create temp [dict get $conditions temp] supply $section_supply drain $pullup_drain \
            width [dict get $sizes w] length [dict get $sizes l] fingers [dict get $sizes ng]] \
        [dict create cornerMOSlv.lib mos_[dict get $conditions mos]]]
    set figures [ngspice::figures $log {on_current schematic_current off_current}]
    return [dict create \
        on [dict get $figures on_current] \
        off [dict get $figures off_current] \
        hand [dict get $figures schematic_current] \
        supply $section_supply \
        drain $pullup_drain]
}
