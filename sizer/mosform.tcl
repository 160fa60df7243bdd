# MOS form of the stage equations

source [file join [file dirname [info script]] gmid.tcl]
source [file join [file dirname [info script]] schematic.tcl]
source [file join [file dirname [info script]] spec.tcl]

namespace eval mosform {
    # Leaf devices
    # A pair unit is one device a side of 2 fingers of 5 um, the sink unit
    # is the tail_switch sink of 4 fingers at L 1 um, a cascode is one
    # unit_pair device at L 0.5 um and a bleed finger is 10 um of PMOS at
    # L 1 um, read from the tables' 5 um finger.
    variable pair_width 10e-6
    variable sink_width 20e-6
    variable sink_length 1e-6
    variable cascode_width 10e-6
    variable cascode_length 5e-7
    variable bleed_finger 10e-6
    variable bleed_length 1e-6

    # Sink and pair margins above Vdsat (design review D4)
    variable margin 0.05

    # Wiring on each output node
    # The kit study assumed 10 fF a node, and the structure study takes
    # that allowance. The chain replaces it with the specification's
    # wiring_capacitance, read from the extracted cells.
    variable allowance 10e-15
    variable wiring $allowance

    # Boltzmann constant
    variable boltzmann 1.380649e-23

    # Loaded tables and kit values
    variable tables [dict create]
    variable kit [dict create]
}

# Read one figure of the kit's rppd card
proc mosform::kit {name} {
    variable kit
    if {![dict exists $kit $name]} {
        switch -- $name {
            rsh_typ { set value [characterise::kit_value cornerRES.lib rsh_rppd {lib res_typ}] }
            rsh_wcs { set value [characterise::kit_value cornerRES.lib rsh_rppd {lib res_wcs}] }
            rsh_bcs { set value [characterise::kit_value cornerRES.lib rsh_rppd {lib res_bcs}] }
            default { set value [characterise::kit_value resistors_mod.lib $name {subckt rppd}] }
        }
        dict set kit $name $value
    }
    return [dict get $kit $name]
}

# Resistance of one rppd
# The card gives rsh l / (w + 12 nm), the subcircuit's 6 nm widening and
# the card's xw of 6 nm, and two heads of rzspec / w. The sheet follows tc1 and tc2 and the heads
# tc1rc, so a short segment moves less with temperature than a long one.
proc mosform::resistance {width length corner temperature} {
    set sheet [kit rsh_$corner]
    set widening [expr {0.006e-6 + [kit xw] * 1e-6}]
    set rise [expr {$temperature - 27.0}]
    set body [expr {$sheet * $length / ($width + $widening)
        * (1.0 + [kit tc1] * $rise + [kit tc2] * $rise * $rise)}]
    set heads [expr {2.0 * [kit rzspec] / $width * (1.0 + [kit tc1rc] * $rise)}]
    return [expr {$body + $heads}]
}

# Value of a design resistor at a corner and temperature
proc mosform::resistor_at {resistance corner temperature} {
    set geometry [schematic::rppd_geometry $resistance]
    return [resistance [dict get $geometry w] [dict get $geometry l] $corner $temperature]
}

# Value of a unit_res network at a corner and temperature
# The network is a series chain of groups of equal segments in parallel,
# as sizer/units.tcl builds it.
proc mosform::network_at {network corner temperature} {
    set sum 0.0
    foreach count [dict get $network groups] {
        set sum [expr {$sum + 1.0 / $count}]
    }
    return [expr {$sum * [resistance [dict get $network w] [dict get $network l] $corner $temperature]}]
}

# Value of one of a design's resistors
# A design rounded to leaf cells reads each resistor from its network.
proc mosform::design_resistor {design key corner temperature} {
    if {[dict exists $design resistors $key]} {
        return [network_at [dict get $design resistors $key] $corner $temperature]
    }
    return [resistor_at [dict get $design $key] $corner $temperature]
}

# Mismatch sigma of one of a design's resistors, relative
# Each segment of a network carries the unit_res sigma, and a group of k in
# parallel weighs each of its segments by 1/k.
proc mosform::design_sigma {design key} {
    if {![dict exists $design resistors $key]} {
        return [resistor_sigma [dict get $design $key]]
    }
    set network [dict get $design resistors $key]
    set unit [area_sigma [dict get $network w] [dict get $network l]]
    set sum 0.0
    set variance 0.0
    foreach count [dict get $network groups] {
        set sum [expr {$sum + 1.0 / $count}]
        set variance [expr {$variance + 1.0 / $count ** 3}]
    }
    return [expr {$unit * sqrt($variance) / $sum}]
}

# Nominal resistance that reads a value at a corner
# The writer puts lengths on the 5 nm grid, so the value is met to a grid
# step, about 1.3 ohm at 1 um width, and not closer.
proc mosform::nominal_for {value corner temperature} {
    set nominal $value
    for {set step 0} {$step < 12} {incr step} {
        set reached [resistor_at $nominal $corner $temperature]
        set nominal [expr {$nominal * $value / $reached}]
    }
    set reached [resistor_at $nominal $corner $temperature]
    if {abs($reached - $value) > 0.005 * $value + 2.0} {
        error [format "mosform: no nominal rppd reads %.6g ohm at res_%s %s C" $value $corner $temperature]
    }
    return $nominal
}

# Mismatch sigma of one rppd, relative
proc mosform::resistor_sigma {resistance} {
    set geometry [schematic::rppd_geometry $resistance]
    return [area_sigma [dict get $geometry w] [dict get $geometry l]]
}

# Mismatch sigma of an rppd body, relative
# Scale the 1.22 % that 512 samples gave for the unit_res segment, w 1 um
# and l 2 um (doc/leaf_exploration.md, table 6), by the square root of area.
proc mosform::area_sigma {width length} {
    return [expr {0.0122 * sqrt(2e-12 / ($width * $length))}]
}

# Give the conditions of one corner and temperature
# The corner's process, supply and resistor corner come from the locked
# limits, and the section supply is the corner's less the header drop.
proc mosform::point {corner temperature spec} {
    set corners [dict get [spec::limits $spec] corners]
    if {![dict exists $corners $corner]} {
        error "mosform: corner $corner is not one of [join [dict keys $corners] {, }]"
    }
    set locked [dict get $corners $corner]
    set res [expr {[dict exists $locked res] ? [dict get $locked res] : "typ"}]
    set cap [expr {[dict exists $locked cap] ? [dict get $locked cap] : "typ"}]
    set conditions [dict create mos [dict get $locked process] res $res cap $cap \
        supply [spec::number $locked vdd 0] corner $corner temp $temperature]
    dict set conditions vdd [expr {[dict get $conditions supply] - [spec::number $spec header_drop 0 0.2]}]
    dict set conditions frequency [spec::number $spec frequency 0]
    dict set conditions sg13_lv_nmos [table sg13_lv_nmos [dict get $conditions mos] $temperature]
    return $conditions
}

# PMOS table of a point
# Only the bleed reads it, so it loads the first time a bleed asks.
proc mosform::pmos {conditions} {
    return [table sg13_lv_pmos [dict get $conditions mos] [dict get $conditions temp]]
}

# Load a table once
proc mosform::table {device corner temperature} {
    variable tables
    set key [list $device $corner $temperature]
    if {![dict exists $tables $key]} {
        dict set tables $key [gmid::table $device $corner $temperature]
    }
    return [dict get $tables $key]
}

# Gate voltage for a current density
# Newton steps on ln ID, whose slope in VGS is gm/ID, from a first guess.
proc mosform::vgs_for {table length density vds vsb {vgs 0.5}} {
    if {!($density > 0)} {
        error "mosform: current density $density A/m is not positive"
    }
    set target [expr {log($density)}]
    set high [lindex [dict get $table axes vgs] end]
    set point [dict create l $length vgs $vgs vds $vds vsb $vsb]
    for {set step 0} {$step < 40} {incr step} {
        dict set point vgs $vgs
        set reached [gmid::lookup $table id_w $point]
        set slope [gmid::lookup $table gm_id $point]
        set next [expr {min(max($vgs + ($target - log($reached)) / $slope, 0.0), $high)}]
        if {abs($next - $vgs) < 1e-7} {
            return $next
        }
        if {$next == $vgs} {
            error [format "mosform: %.4g A/m at L %.3g um needs a VGS off the table" \
                $density [expr {$length * 1e6}]]
        }
        set vgs $next
    }
    error [format "mosform: no VGS found for %.4g A/m at L %.3g um" $density [expr {$length * 1e6}]]
}

# Small-signal figures of one device
# Returns gm, gmb, gds, cgg, cgd and cdd for the given width and current,
# and its VGS and Vdsat. An off device, current 0, is read at VGS 0.
proc mosform::device {table length width current vds vsb {guess 0.5}} {
    set vds [expr {max($vds, [lindex [dict get $table axes vds] 0])}]
    set vsb [expr {max($vsb, 0.0)}]
    if {$current > 0} {
        set vgs [vgs_for $table $length [expr {$current / $width}] $vds $vsb $guess]
    } else {
        set vgs 0.0
    }
    set point [dict create l $length vgs $vgs vds $vds vsb $vsb]
    set figures [dict create vgs $vgs current $current]
    foreach quantity {gm_id gds_id gmb_gm cgg_w cgd_w cdd_w vdsat gamma flicker_hz dl_id} {
        dict set figures $quantity [gmid::lookup $table $quantity $point]
    }
    dict with figures {
        set gm [expr {$gm_id * $current}]
        set gmb [expr {$gmb_gm * $gm}]
        set gds [expr {$gds_id * $current}]
        set cgg [expr {$cgg_w * $width}]
        set cgd [expr {$cgd_w * $width}]
        set cdd [expr {$cdd_w * $width}]
    }
    foreach name {gm gmb gds cgg cgd cdd} {
        dict set figures $name [set $name]
    }
    return $figures
}

# Gate voltage of a diode-connected device
# VDS equals VGS, so the density's VGS is solved again at its own VDS.
proc mosform::diode_vgs {table length density} {
    set vgs 0.45
    for {set step 0} {$step < 30} {incr step} {
        set next [vgs_for $table $length $density $vgs 0.0 $vgs]
        if {abs($next - $vgs) < 1e-7} {
            return $next
        }
        set vgs $next
    }
    error [format "mosform: no diode VGS found for %.4g A/m at L %.3g um" $density [expr {$length * 1e6}]]
}

# Diode of the sink mirror
# The reference runs into one diode-connected sink unit. Returns its VGS
# and its ID/W, kept for each corner, temperature and reference.
proc mosform::diode {conditions reference} {
    variable sink_width
    variable sink_length
    variable diodes
    set key [list [dict get $conditions mos] [dict get $conditions temp] $reference]
    if {![info exists diodes] || ![dict exists $diodes $key]} {
        set table [dict get $conditions sg13_lv_nmos]
        set vgs [diode_vgs $table $sink_length [expr {$reference / $sink_width}]]
        dict set diodes $key [list $vgs [gmid::lookup $table id_w \
            [dict create l $sink_length vgs $vgs vds $vgs vsb 0.0]]]
    }
    return [dict get $diodes $key]
}

# Current of a mirrored sink unit at its own VDS
# The sink copies the diode's current scaled by ID at its VDS over ID at
# the diode's.
proc mosform::sink_current {conditions reference vds} {
    variable sink_length
    lassign [diode $conditions $reference] vgs density
    set table [dict get $conditions sg13_lv_nmos]
    set low [lindex [dict get $table axes vds] 0]
    if {$vds < $low} {
        error [format "mosform: sink VDS of %.3f V is under the table's %.3f V" $vds $low]
    }
    set point [dict create l $sink_length vgs $vgs vds $vds vsb 0.0]
    return [expr {$reference * [gmid::lookup $table id_w $point] / $density}]
}

# Figures of a mirrored sink unit
# The tail sinks sit at the centre taps, the differential ground, so only
# their saturation and the make-up sinks' output conductance matter.
proc mosform::sink {conditions reference vds} {
    variable sink_length
    set current [sink_current $conditions $reference $vds]
    set vgs [lindex [diode $conditions $reference] 0]
    set table [dict get $conditions sg13_lv_nmos]
    set point [dict create l $sink_length vgs $vgs vds $vds vsb 0.0]
    return [dict create current $current vgs $vgs vds $vds \
        vdsat [gmid::lookup $table vdsat $point] \
        gds [expr {[gmid::lookup $table gds_id $point] * $current}]]
}

# Operating point of one state
# The state's sub-pair runs N units a side at the sinks' current, the other
# sub-pair is off with its centre tap at vdd, and in the low state the
# make-up sinks carry the rest at the low tail's VDS. Returns the levels,
# each device's figures and the currents. The input level is given, or
# "follow" for a chain of equal sections, whose input sits at its output.
proc mosform::operate {design conditions state reference input} {
    variable pair_width
    variable cascode_width
    variable cascode_length
    variable bleed_finger
    variable bleed_length
    variable margin
    set nmos [dict get $conditions sg13_lv_nmos]
    set vdd [dict get $conditions vdd]
    set res [dict get $conditions res]
    set temp [dict get $conditions temp]
    set length [dict get $design length]
    set units [dict get $design units]
    set low_units [dict get $design low_units]
    if {$state eq "high"} {
        set on $units
        set degeneration [design_resistor $design re $res $temp]
    } elseif {$state eq "low"} {
        set on $low_units
        set degeneration [design_resistor $design re_low $res $temp]
    } else {
        error "mosform: state $state is neither high nor low"
    }
    set load [design_resistor $design rc $res $temp]
    set bleed_fraction [dict get $design k]

    # Solve the levels
    # Iterate the unit current, the output level and the source level, since
    # each sets the others through the sink's and the pair's VDS.
    set tap 0.25
    set output [expr {$vdd - 0.2}]
    set source [expr {$output - 0.5}]
    set vgs 0.5
    set change Inf
    for {set step 0} {$step < 120} {incr step} {
        set unit [sink_current $conditions $reference [expr {max($tap, 0.05)}]]
        set bleed_current [expr {$bleed_fraction * $units * $unit}]
        set output_new [expr {$vdd - ($units * $unit - $bleed_current) * $load}]
        set level [expr {$input eq "follow" ? $output_new : $input}]
        set vgs [vgs_for $nmos $length [expr {$unit / $pair_width}] \
            [expr {max($output_new - $source, 0.05)}] [expr {max($source, 0.0)}] $vgs]
        set source_new [expr {$level - $vgs}]
        set tap_new [expr {$source_new - $on * $unit * $degeneration}]
        if {$tap_new < 0.05} {
            error [format "mosform: the %s state's centre tap falls to %.3f V" $state $tap_new]
        }
        set change [expr {max(abs($output_new - $output), abs($source_new - $source), abs($tap_new - $tap))}]

        # Damp the later steps
        # A high load with a bleed can swing the levels back and forth, so
        # after the first steps each one goes only half way.
        set weight [expr {$step < 20 ? 1.0 : 0.5}]
        set output [expr {$output + $weight * ($output_new - $output)}]
        set source [expr {$source + $weight * ($source_new - $source)}]
        set tap [expr {$tap + $weight * ($tap_new - $tap)}]
        if {$change < 1e-7} {
            break
        }
    }
    if {$change >= 1e-7} {
        error "mosform: the $state state's operating point did not settle"
    }
    set sink [sink $conditions $reference $tap]
    set pair [device $nmos $length [expr {$pair_width * $on}] [expr {$on * $unit}] \
        [expr {$output - $source}] $source $vgs]

    # Read the devices at the solved levels
    set off_units [expr {$state eq "high" ? $low_units : $units}]
    set off [device $nmos $length [expr {$pair_width * $off_units}] 0 $output 0]
    set makeup_units [expr {$units - $low_units}]
    set result [dict create state $state reference $reference unit $unit input $level \
        mos [dict get $conditions mos] temp $temp \
        output $output source $source tap $tap load $load degeneration $degeneration \
        pair $pair off $off sink $sink bleed_current $bleed_current \
        sink_margin [expr {$tap - [dict get $sink vdsat] - $margin}]]

    # Read the make-up cascodes
    # In the low state they carry the make-up current with the sinks at the
    # tail's VDS, so ncas is the tail VDS plus the cascode's VGS. In the high
    # state they hang on the output off.
    if {$makeup_units > 0} {
        if {$state eq "low"} {
            set cascode [device $nmos $cascode_length [expr {$cascode_width * $makeup_units}] \
                [expr {$makeup_units * $unit}] [expr {$output - $tap}] $tap]
            dict set result cascode_bias [expr {$tap + [dict get $cascode vgs]}]
            dict set result cascode_margin [expr {$output - $tap - [dict get $cascode vdsat] - $margin}]
            set makeup_conductance [expr {$makeup_units * [dict get $sink gds] * [dict get $cascode gds]
                / ([dict get $cascode gm] + [dict get $cascode gmb])}]
        } else {
            set cascode [device $nmos $cascode_length [expr {$cascode_width * $makeup_units}] 0 $output 0]
            set makeup_conductance 0.0
        }
        dict set result cascode $cascode
    } else {
        set makeup_conductance 0.0
        dict set result cascode [dict create cdd 0.0]
    }
    dict set result makeup_conductance $makeup_conductance
    if {![dict exists $result cascode_margin]} {
        dict set result cascode_margin Inf
    }

    # Read the bleed
    # Its fingers are the design's, so its VSG follows its current.
    set fingers [dict get $design bleed]
    if {$fingers > 0} {
        set drop [expr {$vdd - $output}]
        set pmos [pmos $conditions]
        set bleed [device $pmos $bleed_length [expr {$bleed_finger * $fingers}] \
            $bleed_current $drop 0]
        dict set result bleed $bleed
        dict set result bleed_margin [expr {$drop - [dict get $bleed vdsat] - $margin}]
        dict set result bleed_reference [bleed_reference $pmos $bleed_current $fingers $drop]
    } else {
        dict set result bleed [dict create gds 0.0 cdd 0.0 gm 0.0 gamma 0.0 flicker_hz 0.0 vdsat 0.0]
        dict set result bleed_margin Inf
        dict set result bleed_reference 0.0
    }
    return $result
}

# Reference of one bleed finger's diode
# The bleed mirrors a diode of one finger at VSD = VSG, so the reference
# that gives the bleed its current at the drop is scaled by ID at the
# diode's VSD over ID at the drop.
proc mosform::bleed_reference {table current fingers drop} {
    variable bleed_finger
    variable bleed_length
    set share [expr {$current / $fingers}]
    set reference $share
    for {set step 0} {$step < 30} {incr step} {
        set vsg [diode_vgs $table $bleed_length [expr {$reference / $bleed_finger}]]
        set point [dict create l $bleed_length vgs $vsg vds $vsg vsb 0.0]
        set ratio [expr {[gmid::lookup $table id_w [dict replace $point vds [expr {max($drop, 0.05)}]]]
            / [gmid::lookup $table id_w $point]}]
        set next [expr {$share / $ratio}]
        if {abs($next - $reference) < 1e-6 * $reference} {
            return $next
        }
        set reference $next
    }
    error "mosform: no bleed reference found for [expr {$current * 1e6}] uA"
}

# Small-signal view of one state
# Returns the half-circuit figures, the output node's conductance and
# capacitance without the next section, and the input capacitance that this
# state puts on the section before it.
proc mosform::small_signal {design operating {wiring ""}} {
    if {$wiring eq ""} {
        set wiring $mosform::wiring
    }
    set pair [dict get $operating pair]
    set off [dict get $operating off]
    set gm [dict get $pair gm]
    set gmb [dict get $pair gmb]
    set gds [dict get $pair gds]
    set degeneration [dict get $operating degeneration]
    set bleed [dict get $operating bleed]
    set conductance [expr {1.0 / [dict get $operating load] + [dict get $bleed gds]
        + [dict get $operating makeup_conductance]}]
    set capacitance [expr {[dict get $pair cdd] + [dict get $off cdd]
        + [dict get [dict get $operating cascode] cdd] + [dict get $bleed cdd] + $wiring}]
    set gain [expr {$gm / ((1.0 + ($gm + $gmb + $gds) * $degeneration) * $conductance + $gds)}]

    # Input capacitance for the section before
    # The on sub-pair's Cgs is bootstrapped by its degeneration and its Cgd
    # is multiplied by the gain. The off sub-pair offers its overlaps.
    set cgs [expr {[dict get $pair cgg] - [dict get $pair cgd]}]
    set input [expr {$cgs / (1.0 + ($gm + $gmb) * $degeneration) + (1.0 + $gain) * [dict get $pair cgd]
        + [dict get $off cgg] - [dict get $off cgd] + (1.0 + $gain) * [dict get $off cgd]}]
    set ceiling [expr {$gm / (1.0 / [dict get $operating load] + $gds + [dict get $bleed gds]
        + [dict get $operating makeup_conductance])}]
    return [dict create gm $gm gmb $gmb gds $gds degeneration $degeneration \
        conductance $conductance capacitance $capacitance gain $gain \
        input_capacitance $input ceiling $ceiling cs [dict get $design cs] \
        gate_source $cgs gate_drain [expr {[dict get $pair cgd] + [dict get $off cgd]}] \
        gate_other [expr {[dict get $off cgg] - [dict get $off cgd]}]]
}

# Complex product and quotient
proc mosform::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc mosform::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Half-circuit gain at one frequency
# Av = gm / ((1 + (gm + gmb + gds) Ze) (YL + Y) + gds) with YL = G + s CL
# of the section's own node, Y the admittance of what it drives and Ze the
# degeneration in parallel with twice the differential Cs. The plan writes
# s CL outside the product, but the half circuit puts it inside, with the
# load conductance. Returns the complex gain, real and positive at DC for
# the inverting half circuit.
proc mosform::response {view admittance frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    dict with view {}
    set own [list [expr {$conductance + [lindex $admittance 0]}] \
        [expr {$omega * $capacitance + [lindex $admittance 1]}]]
    set impedance [degeneration_impedance $view $omega]
    set factor [multiply [list [expr {$gm + $gmb + $gds}] 0.0] $impedance]
    set denominator [multiply [list [expr {1.0 + [lindex $factor 0]}] [lindex $factor 1]] $own]
    lset denominator 0 [expr {[lindex $denominator 0] + $gds}]
    return [divide [list $gm 0.0] $denominator]
}

# Degeneration with its capacitor at one angular frequency
proc mosform::degeneration_impedance {view omega} {
    set degeneration [dict get $view degeneration]
    return [divide [list $degeneration 0.0] [list 1.0 [expr {$omega * 2.0 * [dict get $view cs] * $degeneration}]]]
}

# Input admittance of a state at one frequency
# Cgs is bootstrapped by the degeneration and the gate-drain capacitance of
# both sub-pairs carries the Miller current of the state's complex gain, so
# the load's own roll-off adds a real part that grows with frequency.
proc mosform::input_admittance {view gain frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set impedance [degeneration_impedance $view $omega]
    set boot [multiply [list [expr {[dict get $view gm] + [dict get $view gmb]}] 0.0] $impedance]
    set source [divide [list 0.0 [expr {$omega * [dict get $view gate_source]}]] \
        [list [expr {1.0 + [lindex $boot 0]}] [lindex $boot 1]]]
    set miller [multiply [list 0.0 [expr {$omega * [dict get $view gate_drain]}]] \
        [list [expr {1.0 + [lindex $gain 0]}] [lindex $gain 1]]]
    return [list [expr {[lindex $source 0] + [lindex $miller 0]}] \
        [expr {[lindex $source 1] + [lindex $miller 1] + $omega * [dict get $view gate_other]}]]
}

# Magnitude of the gain into a capacitance
proc mosform::gain_at {view load frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    lassign [response $view [list 0.0 [expr {$omega * $load}]] $frequency] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Frequency where the gain falls 3 dB under its DC value
proc mosform::pole {view load} {
    set target [expr {[gain_at $view $load 0.0] / sqrt(2.0)}]
    set low 1e6
    set high 1e12
    if {[gain_at $view $load $high] > $target} {
        error "mosform: the gain stays within 3 dB up to 1 THz"
    }
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[gain_at $view $load $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Evaluate one state against its next load
# Returns the operating point and small-signal view with the DC gain, the
# gain at the signal frequency, the roll-off in dB against 1 MHz, the pole
# and the ceiling, each for the given load capacitance.
proc mosform::state {design conditions state reference input load} {
    set operating [operate $design $conditions $state $reference $input]
    set view [small_signal $design $operating]
    set frequency [dict get $conditions frequency]
    set dc [gain_at $view $load 0.0]
    set reference_gain [gain_at $view $load 1e6]
    set signal [gain_at $view $load $frequency]
    return [dict merge $operating $view [dict create \
        load_capacitance $load \
        gain_db [expr {20.0 * log10($dc)}] \
        gain_1mhz_db [expr {20.0 * log10($reference_gain)}] \
        gain_signal_db [expr {20.0 * log10($signal)}] \
        rolloff_db [expr {20.0 * log10($reference_gain / $signal)}] \
        pole [pole $view $load]]]
}

# Equation 3.11 in MOS form, the largest load for a roll-off share
# The pole (1/Rc + g) / CL must hold the share at the signal frequency, with
# g the pair's degenerated, the bleed's and the make-up sinks' conductance.
# Returns the largest Rc, or 0 when g alone already misses the share.
proc mosform::load_for_rolloff {rolloff_db frequency capacitance conductance} {
    set needed [expr {2.0 * acos(-1) * $frequency * $capacitance / sqrt(pow(10.0, $rolloff_db / 10.0) - 1.0)}]
    if {$needed <= $conductance} {
        return 0.0
    }
    return [expr {1.0 / ($needed - $conductance)}]
}

# Equation 3.12 in MOS form, the current a side for a peak swing
# Divide by the minimum resistor, as the worked example does (D7).
proc mosform::current_for_swing {swing load tolerance} {
    return [expr {$swing / ($load * (1.0 - $tolerance))}]
}

# Equation 3.13 in MOS form, Re for a gain
# Solve gm Zo / (1 + (gm + gmb + gds) Re) = A with Zo = 1 / (G + gds'),
# where gds' = gds / (1 + (gm + gmb + gds) Re) also depends on Re.
proc mosform::degeneration_for {gain gm gmb gds conductance} {
    set total [expr {$gm + $gmb + $gds}]
    set factor [expr {($gm / $gain - $gds) / $conductance}]
    set degeneration [expr {($factor - 1.0) / $total}]
    if {$degeneration < 0} {
        error [format "mosform: a gain of %.4g leaves Re at %.4g ohm, below 0" $gain $degeneration]
    }
    return $degeneration
}

# Equation 3.15 in MOS form, gain error from Rc and Re tracking
# The gain moves with Rc / Re as far as the degeneration holds it, so the
# error takes the resistors' own mismatch for their areas, both sides.
proc mosform::tracking_error_db {design view {degeneration re}} {
    set x [expr {([dict get $view gm] + [dict get $view gmb]) * [dict get $view degeneration]}]
    set share [expr {$x / (1.0 + $x)}]
    set load_sigma [design_sigma $design rc]
    set degeneration_sigma [design_sigma $design $degeneration]
    set sigma [expr {sqrt(($load_sigma ** 2 + ($share * $degeneration_sigma) ** 2) / 2.0)}]
    return [expr {20.0 * log10(1.0 + $sigma)}]
}

# Unit current for a gm/ID
# The pair unit is read as a diode at its own VDS with 0.25 V under its
# source, as the kit study characterised it.
proc mosform::unit_current {conditions length gm_id} {
    variable pair_width
    set table [dict get $conditions sg13_lv_nmos]
    set low 0.0
    set high [lindex [dict get $table axes vgs] end]
    for {set step 0} {$step < 50} {incr step} {
        set vgs [expr {($low + $high) / 2.0}]
        set point [dict create l $length vgs $vgs vds [expr {max($vgs, 0.05)}] vsb 0.25]
        if {[gmid::lookup $table gm_id $point] > $gm_id} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    if {$high - $low > 1e-6 || $vgs < 0.05 || $vgs > [lindex [dict get $table axes vgs] end] - 0.05} {
        error "mosform: gm/ID $gm_id is not reached at L [expr {$length * 1e6}] um"
    }
    return [expr {[gmid::lookup $table id_w $point] * $pair_width}]
}

# Reference of the design point
# The gain loop holds gm Rc, so gm of a unit at the design point is its
# value at tt 27 C for the gm/ID label, divided by the rise of a long rppd
# from res_typ 27 C to the design point.
proc mosform::design_reference {typical design_point length gm_id} {
    variable pair_width
    set current [unit_current $typical $length $gm_id]
    set rise [expr {[resistance 1e-6 1e-4 [dict get $design_point res] [dict get $design_point temp]]
        / [resistance 1e-6 1e-4 typ 27]}]
    set wanted [expr {$gm_id * $current / $rise}]
    set table [dict get $design_point sg13_lv_nmos]
    set low [expr {0.2 * $current}]
    set high [expr {3.0 * $current}]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set figures [device $table $length $pair_width $middle 0.45 0.25]
        if {[dict get $figures gm] < $wanted} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create typical $current reference [expr {sqrt($low * $high)}] rise $rise]
}

# Bleed fingers for a drop
# The bleed must stay saturated, Vdsat at most the drop less the margin.
proc mosform::bleed_fingers {conditions current drop} {
    variable bleed_finger
    variable bleed_length
    variable margin
    if {$current <= 0} {
        return 0
    }
    set table [pmos $conditions]
    set room [expr {$drop - $margin}]
    set vds [expr {max($drop, 0.05)}]
    if {$room <= [gmid::lookup $table vdsat [dict create l $bleed_length vgs 0.0 vds $vds vsb 0.0]]} {
        error [format "mosform: a %.0f mV drop leaves no room to saturate the bleed" [expr {$drop * 1e3}]]
    }
    set low 0.0
    set high [lindex [dict get $table axes vgs] end]
    for {set step 0} {$step < 40} {incr step} {
        set vgs [expr {($low + $high) / 2.0}]
        if {[gmid::lookup $table vdsat [dict create l $bleed_length vgs $vgs vds $vds vsb 0.0]] < $room} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    set density [gmid::lookup $table id_w [dict create l $bleed_length vgs $low vds $vds vsb 0.0]]
    return [expr {int(ceil($current / ($density * $bleed_finger) - 1e-9))}]
}

# High state of a trial load
# Sets the degeneration for x at the gm of the last trial and the bleed for
# its drop, and returns the design, its operating point and its view, in a
# chain of equal sections. The caller carries gm from trial to trial, so the
# degeneration settles as the load narrows.
proc mosform::trial {design conditions reference load gm} {
    set res [dict get $conditions res]
    set temp [dict get $conditions temp]
    dict set design rc [nominal_for $load $res $temp]
    set units [dict get $design units]
    set bleed_current [expr {[dict get $design k] * $units * $reference}]
    set drop [expr {(1.0 - [dict get $design k]) * $units * $reference * $load}]
    dict set design bleed [bleed_fingers $conditions $bleed_current $drop]
    dict set design re [nominal_for [expr {[dict get $design x] / $gm}] $res $temp]
    set operating [operate $design $conditions high $reference follow]

    # Size the bleed again at its solved drop
    # The sinks carry a little more or less than the reference, which moves
    # the drop that the first sizing assumed.
    if {[dict get $design bleed] > 0} {
        set drop [expr {[dict get $conditions vdd] - [dict get $operating output]}]
        dict set design bleed [bleed_fingers $conditions [dict get $operating bleed_current] $drop]
        set operating [operate $design $conditions high $reference follow]
    }
    return [list $design $operating [small_signal $design $operating]]
}

# Size the high state at the design point
# The load rises until the high state reaches its gain or its sink or bleed
# margin runs out, which is the drop limit of D11 read from the tables.
# The gain is gain_db raised by raise_db where the request gives one, the
# chain's loss at the signal frequency (D24). Returns the design with the
# gain it reached and what limited it.
proc mosform::size_high {request conditions reference} {
    variable pair_width
    set design [dict merge {bleed 0 cs 0 k 0 raise_db 0 raise_low_db 0} $request]
    set target [expr {pow(10.0, ([dict get $design gain_db] + [dict get $design raise_db]) / 20.0)}]
    set units [dict get $design units]
    dict set design low_units $units
    dict set design re_low 1000.0
    set gm [dict get [device [dict get $conditions sg13_lv_nmos] [dict get $design length] \
        [expr {$pair_width * $units}] [expr {$units * $reference}] 0.45 0.25] gm]

    # Bracket the load
    # A small load leaves the levels so high that the pair's VSB runs off
    # the tables, so a trial that fails before any has worked only raises
    # the load.
    set low 100.0
    set high 100.0
    set worked 0
    while {$high < 50000.0} {
        set high [expr {$high * 1.5}]
        if {[catch {trial $design $conditions $reference $high $gm} outcome]} {
            if {$worked} {
                break
            }
            set low $high
            continue
        }
        set worked 1
        lassign $outcome trial_design operating view
        set gm [dict get $view gm]
        if {[dict get $operating sink_margin] < 0 || [dict get $operating bleed_margin] < 0
                || [dict get $view gain] >= $target} {
            break
        }
        set low $high
    }

    # Narrow to the gain or the limit
    while {$high - $low > 1e-4 * $high} {
        set middle [expr {($low + $high) / 2.0}]
        if {[catch {trial $design $conditions $reference $middle $gm} outcome]} {
            set high $middle
            continue
        }
        lassign $outcome trial_design operating view
        set gm [dict get $view gm]
        if {[dict get $operating sink_margin] < 0 || [dict get $operating bleed_margin] < 0
                || [dict get $view gain] > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }

    # Settle the degeneration at the chosen load
    for {set step 0} {$step < 3} {incr step} {
        if {[catch {trial $design $conditions $reference $low $gm} outcome]} {
            error "mosform: no load gives the [dict get $design gain_db] dB section an operating point"
        }
        lassign $outcome sized operating view
        set gm [dict get $view gm]
    }
    set reached [expr {20.0 * log10([dict get $view gain])}]
    dict set sized reached_db $reached
    dict set sized limit [expr {$reached < [dict get $design gain_db] + [dict get $design raise_db] - 0.01 ? "drop" : "gain"}]
    dict set sized re_low [dict get $sized re]
    return $sized
}

# Size the low state at the design point
# The low sub-pair takes the fewest units whose ceiling is at least the
# target, or all units when asked, and Re_low comes from equation 3.13 at
# 0 dB raised by raise_low_db.
proc mosform::size_low {design conditions reference target choice} {
    set units [dict get $design units]
    set res [dict get $conditions res]
    set temp [dict get $conditions temp]
    set counts [expr {$choice eq "full" ? $units : [range 1 $units]}]
    dict set design low_units $units
    foreach count $counts {
        dict set design low_units $count
        dict set design re_low [dict get $design re]
        if {[catch {operate $design $conditions low $reference follow} operating]} {
            continue
        }
        if {[dict get [small_signal $design $operating] ceiling] >= $target} {
            break
        }
    }
    # Settle Re_low with the levels it moves
    # Each step reads gm at the tap level that the last Re_low left. The
    # resistor's length lies on the 5 nm grid, so the steps can swing
    # between two grid values, and they stop when Re_low moves less than
    # 1 mohm or comes back to a value it had.
    set gain [expr {pow(10.0, [dict get $design raise_low_db] / 20.0)}]
    set settled 0
    set seen {}
    for {set step 0} {$step < 60} {incr step} {
        set operating [operate $design $conditions low $reference follow]
        set view [small_signal $design $operating]
        set wanted [degeneration_for $gain [dict get $view gm] [dict get $view gmb] [dict get $view gds] \
            [dict get $view conductance]]
        set next [nominal_for $wanted $res $temp]
        set change [expr {abs($next - [dict get $design re_low])}]
        dict set design re_low $next
        if {$change < 1e-3 || [format %.6g $next] in $seen} {
            set settled 1
            break
        }
        lappend seen [format %.6g $next]
    }
    if {!$settled} {
        error [format "mosform: Re_low of the %s dB section did not settle, last step %.3g ohm" \
            [dict get $design gain_db] $change]
    }
    dict set design low $choice
    return $design
}

# Whole numbers from first to last
proc mosform::range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# Input offset sigma of one state
# The pair's VGS sigma per unit device follows the kit's Pelgrom terms,
# delvto and factuo over the root of the area and dw per finger, with the
# length term taken from the tables' dl_id, since at L 0.13 um the kit's
# length step moves ID far more than dl / L. Re and Rc add their own
# mismatch through the current, and the bleed its current error through Rc.
# The centre-tap sink is common to both sides and adds nothing.
proc mosform::offset_sigma {design operating view} {
    variable pair_width
    variable bleed_finger
    variable bleed_length
    set pair [dict get $operating pair]
    set units [expr {[dict get $operating state] eq "high" ? [dict get $design units] : [dict get $design low_units]}]
    set area [expr {$pair_width * 1e6 * [dict get $design length] * 1e6}]
    set threshold [expr {[kit_mismatch nmos delvto] / sqrt($area)}]
    set relative [expr {sqrt([kit_mismatch nmos factuo] ** 2 / $area
        + ([kit_mismatch nmos dw] / 5e-6) ** 2 / 2.0 + [dict get $pair dl_id] ** 2)}]
    set device [expr {hypot($threshold, $relative / [dict get $pair gm_id])}]
    set pair_term [expr {sqrt(2.0) * $device / sqrt($units)}]
    set side [expr {$units * [dict get $operating unit]}]
    set degeneration_name [expr {[dict get $operating state] eq "high" ? "re" : "re_low"}]
    set degeneration_term [expr {sqrt(2.0) * $side * [dict get $operating degeneration]
        * [design_sigma $design $degeneration_name]}]
    set gain [dict get $view gain]
    set load_current [expr {[dict get $design units] * [dict get $operating unit] - [dict get $operating bleed_current]}]
    set load_term [expr {sqrt(2.0) * $load_current * [dict get $operating load]
        * [design_sigma $design rc] / $gain}]
    set bleed_term 0.0
    if {[dict get $design bleed] > 0} {
        set bleed [dict get $operating bleed]
        set bleed_area [expr {$bleed_finger * [dict get $design bleed] * 1e6 * $bleed_length * 1e6}]
        set bleed_relative [expr {hypot([kit_mismatch pmos delvto] / sqrt($bleed_area) * [dict get $bleed gm_id],
            [kit_mismatch pmos factuo] / sqrt($bleed_area))}]
        set bleed_term [expr {sqrt(2.0) * [dict get $operating bleed_current] * $bleed_relative
            * [dict get $operating load] / $gain}]
    }
    return [dict create sigma [expr {sqrt($pair_term ** 2 + $degeneration_term ** 2 + $load_term ** 2 + $bleed_term ** 2)}] \
        pair $pair_term degeneration $degeneration_term load $load_term bleed $bleed_term]
}

# Read one mismatch coefficient of the kit
proc mosform::kit_mismatch {device name} {
    variable kit
    set key ${device}_$name
    if {![dict exists $kit $key]} {
        dict set kit $key [characterise::kit_value sg13g2_moslv_mismatch.lib sg13g2_lv_${device}_${name}_mm]
    }
    return [dict get $kit $key]
}

# Input noise of one state at a frequency
# Returns the differential input noise density squared in V^2/Hz. The
# channel noise refers to the input through gm whatever the degeneration,
# Re adds its own thermal noise scaled by (gm + gmb) / gm, and the load and
# bleed noise currents refer through the degenerated transconductance.
proc mosform::input_noise {operating view frequency} {
    variable boltzmann
    set kt [expr {$boltzmann * ([dict get $operating temp] + 273.15)}]
    set pair [dict get $operating pair]
    set bleed [dict get $operating bleed]
    set gm [dict get $view gm]
    set gmb [dict get $view gmb]
    set degeneration [dict get $view degeneration]
    set transconductance [expr {$gm / (1.0 + ($gm + $gmb + [dict get $view gds]) * $degeneration)}]
    set channel [expr {4.0 * $kt * [dict get $pair gamma] * (1.0 + [dict get $pair flicker_hz] / $frequency) / $gm}]
    set resistor [expr {4.0 * $kt * $degeneration * (($gm + $gmb) / $gm) ** 2}]
    set output [expr {4.0 * $kt / [dict get $operating load]}]
    if {[dict get $bleed gm] > 0} {
        set output [expr {$output + 4.0 * $kt * [dict get $bleed gamma] * [dict get $bleed gm]
            * (1.0 + [dict get $bleed flicker_hz] / $frequency)}]
    }
    return [expr {2.0 * ($channel + $resistor + $output / $transconductance ** 2)}]
}

# DC transfer of one state
# Steers the tail between the two sides with the sink and its centre tap
# held and reads the input from each side's VGS and Re drop. Each side's
# VGS is read at its own VSB, the tap plus its Re drop, and its own VDS, its
# output less its source, so the body effect and the pair's output
# conductance come from the tables. The load is Rc with the bleed and the
# make-up sinks. Returns a list of input and output differential voltages,
# rising.
proc mosform::transfer {design operating view} {
    variable pair_width
    set units [expr {[dict get $operating state] eq "high" ? [dict get $design units] : [dict get $design low_units]}]
    set quiescent [expr {$units * [dict get $operating unit]}]
    set degeneration [dict get $operating degeneration]
    set table [table sg13_lv_nmos [dict get $operating mos] [dict get $operating temp]]
    set length [dict get $design length]
    set tap [dict get $operating tap]
    set output [dict get $operating output]
    set load [expr {1.0 / [dict get $view conductance]}]
    set points {}
    set guess_a [dict get $operating pair vgs]
    set guess_b $guess_a
    foreach step [range -60 60] {
        set share [expr {0.995 * tanh($step / 24.0) / tanh(2.5)}]
        set current_a [expr {$quiescent * (1.0 + $share)}]
        set current_b [expr {$quiescent * (1.0 - $share)}]
        set source_a [expr {$tap + $current_a * $degeneration}]
        set source_b [expr {$tap + $current_b * $degeneration}]
        set output_a [expr {$output - ($current_a - $quiescent) * $load}]
        set output_b [expr {$output - ($current_b - $quiescent) * $load}]
        set guess_a [vgs_for $table $length [expr {$current_a / ($units * $pair_width)}] \
            [within $table vds [expr {$output_a - $source_a}]] [within $table vsb $source_a] $guess_a]
        set guess_b [vgs_for $table $length [expr {$current_b / ($units * $pair_width)}] \
            [within $table vds [expr {$output_b - $source_b}]] [within $table vsb $source_b] $guess_b]
        lappend points [list [expr {$guess_a + $source_a - $guess_b - $source_b}] [expr {$output_b - $output_a}]]
    }
    return $points
}

# Hold a bias inside the table's grid
# A nearly cut-off side of a steered pair can see its drain above the supply
# range of the grid, where its VGS hardly matters, so its bias is held at
# the grid's edge there.
proc mosform::within {table axis value} {
    set values [dict get $table axes $axis]
    return [expr {min(max($value, [lindex $values 0]), [lindex $values end])}]
}

# Slope of a transfer at its centre
proc mosform::centre_slope {points} {
    set middle [expr {[llength $points] / 2}]
    lassign [lindex $points [expr {$middle - 1}]] x0 y0
    lassign [lindex $points [expr {$middle + 1}]] x1 y1
    return [expr {($y1 - $y0) / ($x1 - $x0)}]
}

# Linear range of a transfer
# Returns the least input magnitude, of either sign, at which the local
# slope falls a given loss in dB under the centre slope.
proc mosform::linear_range {points loss_db} {
    set centre [centre_slope $points]
    set floor [expr {$centre * pow(10.0, -$loss_db / 20.0)}]
    set middle [expr {[llength $points] / 2}]
    set ranges {}
    foreach direction {1 -1} {
        set found ""
        for {set index $middle} {$index + $direction >= 0 && $index + $direction < [llength $points]} {incr index $direction} {
            lassign [lindex $points $index] x0 y0
            lassign [lindex $points [expr {$index + $direction}]] x1 y1
            if {($y1 - $y0) / ($x1 - $x0) < $floor} {
                set found [expr {abs(($x0 + $x1) / 2.0)}]
                break
            }
        }
        if {$found eq ""} {
            error "mosform: the transfer never loses $loss_db dB of slope"
        }
        lappend ranges $found
    }
    return [tcl::mathfunc::min {*}$ranges]
}

# Chord compression of a transfer
# Returns the least input magnitude, of either sign, at which output over
# input falls a given loss in dB under the centre slope, and the output
# there, as a list.
proc mosform::compression {points loss_db} {
    set centre [centre_slope $points]
    set floor [expr {$centre * pow(10.0, -$loss_db / 20.0)}]
    set middle [expr {[llength $points] / 2}]
    set best ""
    foreach direction {1 -1} {
        set found ""
        for {set index [expr {$middle + $direction}]} {$index >= 0 && $index < [llength $points]} {incr index $direction} {
            lassign [lindex $points $index] x y
            if {$y / $x < $floor} {
                lassign [lindex $points [expr {$index - $direction}]] xp yp
                set before [expr {$yp / $xp - $floor}]
                set after [expr {$y / $x - $floor}]
                set fraction [expr {$index - $direction == $middle ? 1.0 : $before / ($before - $after)}]
                set found [list [expr {abs($xp + $fraction * ($x - $xp))}] [expr {abs($yp + $fraction * ($y - $yp))}]]
                break
            }
        }
        if {$found eq ""} {
            error "mosform: the transfer never compresses by $loss_db dB"
        }
        if {$best eq "" || [lindex $found 0] < [lindex $best 0]} {
            set best $found
        }
    }
    return $best
}

# Output of a transfer at one input
# Interpolates linearly and holds the end values beyond the sweep.
proc mosform::apply {points input} {
    set first [lindex $points 0]
    set last [lindex $points end]
    if {$input <= [lindex $first 0]} {
        return [lindex $first 1]
    }
    if {$input >= [lindex $last 0]} {
        return [lindex $last 1]
    }
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $input} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] x0 y0
    lassign [lindex $points $high] x1 y1
    return [expr {$y0 + ($input - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}
