# Leaf cell characterisation

# Each leaf cell's extracted netlist is simulated and held against one hand
# calculation from the kit's own model figures and the cell's schematic
# sizes. The tolerances are given here once.

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

    # Supply from the block's specification
    source [file join $root specs ifvga.tcl]
    variable supply [dict get $spec supply]

    # Tolerances of the three checks
    variable tolerance [dict create \
        unit_res 0.03 \
        tail_switch_on 0.02 \
        tail_switch_off 0.001 \
        unit_pair_sigma 0.12]

    # Bench conditions
    variable probe_volts 0.1
    variable sink_current 66e-6
    variable pair_current 61e-6
    variable pair_samples 400
    variable pair_seed 7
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

# Measure unit_res and its hand figure
# The hand figure is the kit's sheet resistance times the squares plus the
# two heads, each rzspec over the width, as the kit's rppd model states them.
proc characterise::unit_res {netlist folder} {
    variable probe_volts
    set text [ngspice::netlist $netlist]
    set deck [join [list \
        "unit_res resistance" \
        ".lib cornerRES.lib res_typ" \
        $text \
        "xdut a 0 0 unit_res" \
        "vprobe a 0 $probe_volts" \
        ".control" \
        "op" \
        "let resistance = $probe_volts / (-i(vprobe))" \
        "print resistance" \
        ".endc" \
        ".end"] \n]
    set log [ngspice::run $folder $deck]
    set measured [dict get [ngspice::figures $log resistance] resistance]

    # Hand figure from the kit
    set sizes [schematic_sizes unit_res xbody]
    set sheet [kit_value cornerRES.lib rsh_rppd {lib res_typ}]
    set head [kit_value resistors_mod.lib rzspec {subckt rppd}]
    set squares [expr {[dict get $sizes l] / [dict get $sizes w]}]
    set hand [expr {$sheet * $squares + 2 * $head / [dict get $sizes w]}]
    return [dict create measured $measured hand $hand squares $squares]
}

# Measure tail_switch on and off against a mirror reference
# The reference diode has the sink's finger width and length and twice its
# fingers, so the hand figure of the on current is half the reference. The
# sink's drain follows the diode's voltage, so both sit at one VDS.
proc characterise::tail_switch {netlist folder} {
    variable sink_current
    variable supply
    set text [ngspice::netlist $netlist]
    set sizes [schematic_sizes tail_switch xsink]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set fingers [dict get $sizes ng]
    set reference [expr {2 * $sink_current}]
    set deck [join [list \
        "tail_switch mirror" \
        ".lib cornerMOSlv.lib mos_tt" \
        $text \
        "vdd vdd 0 $supply" \
        "iref vdd bias $reference" \
        "xref bias bias 0 0 sg13_lv_nmos w=[expr {2 * $w}] l=$l ng=[expr {2 * $fingers}]" \
        "edrain drive 0 bias 0 1" \
        "vsense drive d 0" \
        "xdut d bias en enb 0 tail_switch" \
        "ven en 0 $supply" \
        "venb enb 0 0" \
        ".control" \
        "op" \
        "let on_current = i(vsense)" \
        "print on_current" \
        "alter ven dc = 0" \
        "alter venb dc = $supply" \
        "op" \
        "let off_current = i(vsense)" \
        "print off_current" \
        ".endc" \
        ".end"] \n]
    set log [ngspice::run $folder $deck]
    set figures [ngspice::figures $log {on_current off_current}]
    set ratio [expr {$w / (2.0 * $w)}]
    return [dict create \
        on [dict get $figures on_current] \
        off [dict get $figures off_current] \
        hand [expr {$ratio * $reference}] \
        ratio $ratio]
}

# Measure unit_pair VGS match and its hand sigma
# Each of many copies runs both devices as diodes at one current, and the
# spread of their gate voltage difference is the match. The kit draws every
# device's mismatch once while the deck is parsed, so the copies are the
# samples. The hand sigma is Pelgrom's law with the kit's coefficients, using
# ID/gm from a one percent current step on the nominal model.
proc characterise::unit_pair {netlist folder} {
    variable pair_current
    variable supply
    variable pair_samples
    variable pair_seed
    set text [ngspice::netlist $netlist]

    # Run the samples
    set lines [list "unit_pair match" ".lib cornerMOSlv.lib mos_tt_mismatch" $text "vdd vdd 0 $supply"]
    set controls [list ".control" "op"]
    for {set index 1} {$index <= $pair_samples} {incr index} {
        lappend lines "ia$index vdd a$index $pair_current" "ib$index vdd b$index $pair_current"
        lappend lines "x$index a$index a$index 0 b$index b$index 0 0 unit_pair"
        lappend controls "let match$index = v(a$index) - v(b$index)" "print match$index"
    }
    set deck [join [concat $lines $controls [list ".endc" ".end"]] \n]
    set log [ngspice::run [file join $folder samples] $deck $pair_seed]
    set names {}
    for {set index 1} {$index <= $pair_samples} {incr index} {
        lappend names match$index
    }
    set figures [ngspice::figures $log $names]
    set measured [sigma [dict values $figures]]

    # Read ID/gm on the nominal model
    set step [expr {1.01 * $pair_current}]
    set deck [join [list \
        "unit_pair bias" ".lib cornerMOSlv.lib mos_tt" $text "vdd vdd 0 $supply" \
        "ia vdd a $pair_current" "ib vdd b $step" \
        "xdut a a 0 b b 0 0 unit_pair" \
        ".control" "op" "let overdrive = (v(b) - v(a)) / 0.01" "print overdrive" ".endc" ".end"] \n]
    set log [ngspice::run [file join $folder nominal] $deck]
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
    return [dict create measured $measured hand $hand overdrive $overdrive samples $pair_samples]
}
