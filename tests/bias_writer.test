# Bias writer tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer chain.tcl]
source [file join $root sizer bias.tcl]

set spec [spec::read [file join $root specs ifvga.tcl]]
chain::inputs $spec
set sizes [spec::read [file join $root build sizes ifvga.tcl] sizes]

# Build a chain result from the sizes file
# bias::size reads only the sections and the loop's reference at tt 27 C,
# here the chain bench's record of it.
proc chain_result {sizes reference} {
    set sections {}
    for {set index 1} {[dict exists $sizes section$index]} {incr index} {
        lappend sections [dict get $sizes section$index]
    }
    return [dict create chain [dict create sections $sections] results [dict create "tt 27" [dict create reference $reference]]]
}
set bench [spec::read [file join $root sizes chain_bench.tcl] bench]
set typical [dict get $bench tt_27 reference]
set result [chain_result $sizes $typical]
puts "  sizing the bias at the chain bench's tt 27 C reference of [format %.2f [expr {1e6 * $typical}]] uA"
set bias [bias::size $spec $result]
set lines [bias::netlist $bias]

# Read the instances of the netlist as name, cell and a dict of port to net
proc instances {lines} {
    set found {}
    foreach line $lines {
        if {![string match x* $line]} {
            continue
        }
        set words [split $line]
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        set ports [schematic::leaf_ports $cell]
        if {[llength $ports] != [llength $nets]} {
            error "bias test: $line has [llength $nets] nets for [llength $ports] ports"
        }
        set connections [dict create]
        foreach port $ports net $nets {
            dict set connections $port $net
        }
        lappend found [list [lindex $words 0] $cell $connections]
    }
    return $found
}
set instances [instances $lines]

# Find the instances of a cell with a port on a net
proc find {instances cell port net} {
    return [lmap instance $instances {
        lassign $instance name found connections
        expr {$found eq $cell && [dict get $connections $port] eq $net ? $name : [continue]}
    }]
}

test pmos-lines-clamped {every PMOS gate line has a pull-up to the supply that wake opens (D5)} -body {
    set lines [lsort -unique [lmap instance $instances {
        lassign $instance name cell connections
        expr {$cell eq "bias_pmos" ? [dict get $connections g] : [continue]}
    }]]
    set missing {}
    foreach line $lines {
        set clamps [lmap name [find $instances bias_pullup d $line] {
            set connections [lindex [lsearch -inline -index 0 $instances $name] 2]
            expr {[dict get $connections g] eq "wake" && [dict get $connections vdd] eq "supply" ? $name : [continue]}
        }]
        if {[llength $clamps] == 0} {
            lappend missing $line
        }
    }
    puts "  PMOS gate lines: $lines"
    expr {[llength $lines] > 0 && $missing eq {} ? "clamped" : "unclamped: $missing"}
} -result clamped

test nmos-lines-clamped {every NMOS gate line goes to vss in sleep (D5)} -body {
    set missing {}
    foreach line {ng nbias ncas} {
        set clamps [lmap name [find $instances bias_switch d $line] {
            set connections [lindex [lsearch -inline -index 0 $instances $name] 2]
            expr {[dict get $connections g] eq "sleep" && [dict get $connections s] eq "vss" ? $name : [continue]}
        }]
        if {[llength $clamps] == 0} {
            lappend missing $line
        }
    }
    expr {$missing eq {} ? "clamped" : "unclamped: $missing"}
} -result clamped

test diode-feed-opens {the PMOS diode's feed is a switch that wake closes (D5)} -body {
    set feeds [find $instances bias_feed d pcore]
    set connections [lindex [lsearch -inline -index 0 $instances [lindex $feeds 0]] 2]
    list [llength $feeds] [dict get $connections g] [dict get $connections s]
} -result {1 wake second}

test startup-switch {the start-up pull-down reaches vss only through a switch that wake closes (D14)} -body {
    set pulls [find $instances bias_switch d pcore]
    set pull [lindex [lsearch -inline -index 0 $instances xstartpull] 2]
    set source [dict get $pull s]
    set switches [find $instances bias_switch d $source]
    set switch [lindex [lsearch -inline -index 0 $instances [lindex $switches 0]] 2]
    list [llength $switches] [dict get $switch g] [dict get $switch s]
} -result {1 wake vss}

test startup-behind-header {the start-up resistor hangs on the supply behind the header (D14)} -body {
    set first [lindex [lsearch -inline -index 0 $instances xstartres1] 2]
    dict get $first a
} -result supply

test vdd-devices {only the header and the sleep logic touch the pin supply (D5, D21)} -body {
    set touching [lsort -unique [lmap instance $instances {
        lassign $instance name cell connections
        expr {"vdd" in [dict values $connections] ? $cell : [continue]}
    }]]
    set logic [lsort [lmap instance $instances {
        lassign $instance name cell connections
        expr {"vdd" in [dict values $connections] && $cell ne "bias_header" ? $name : [continue]}
    }]]
    list $touching $logic
} -result {{bias_header bias_pullup} {xgateup xwakeup}}

test header-thick {the header is a thick-oxide PMOS with its source on the pin supply (D21)} -body {
    set text [ngspice::netlist [file join $root cells bias_header.spice]]
    set model [regexp -line {^xheader\s+d\s+g\s+s\s+s\s+sg13_hv_pmos\s} $text]
    set sources [lsort -unique [lmap instance $instances {
        lassign $instance name cell connections
        expr {$cell eq "bias_header" ? "[dict get $connections s] [dict get $connections d]" : [continue]}
    }]]
    list $model $sources
} -result {1 {{vdd supply}}}

# Size the header at the cell's limit
# The header gets the block current, the sections' budget and the bias's
# own current, over one unit's current, rounded up, and refuses more units
# than the cell holds. The sections' budget is set so that the block is
# 0.01 of a unit either side of the 40 units of the cell.
test header-inside "a block of [expr {$plan::most_header_units - 0.01}] header units' worth with the bias's own current gets $plan::most_header_units units" -body {
    set saved [dict get $spec section_current_ma]
    set unit [dict get $bias header_unit_current]
    set block [expr {($plan::most_header_units - 0.01) * $unit}]
    dict set spec section_current_ma [expr {1e3 * ($block - [dict get $bias own_current])}]
    set failed [catch {bias::size $spec $result} sized]
    dict set spec section_current_ma $saved
    puts [format "  %.4f mA of block, %.4f mA of it the bias's own, at %.1f uA a unit" \
        [expr {1e3 * $block}] [expr {1e3 * [dict get $bias own_current]}] [expr {1e6 * $unit}]]
    list $failed [expr {$failed ? $sized : [dict get $sized header_units]}]
} -result [list 0 $plan::most_header_units]

test header-past "a block of [expr {$plan::most_header_units + 0.01}] header units' worth with the bias's own current is refused" -body {
    set saved [dict get $spec section_current_ma]
    set unit [dict get $bias header_unit_current]
    set block [expr {($plan::most_header_units + 0.01) * $unit}]
    dict set spec section_current_ma [expr {1e3 * ($block - [dict get $bias own_current])}]
    set failed [catch {bias::size $spec $result} message]
    dict set spec section_current_ma $saved
    puts [format "  %.4f mA of block: %s" [expr {1e3 * $block}] $message]
    list $failed [string match "*[expr {$plan::most_header_units + 1}] header units are needed, over the $plan::most_header_units *" $message]
} -result {1 1}

# Write the cell of the sizing
# The runs below load the schematic that bias::cell_file writes from the
# sizing above, and a copy of it without its last header unit.
set cell_folder [run_folder bias_writer_cell]
file delete -force $cell_folder
set cell [bias::cell_file [file join $cell_folder bias.spice] $bias tests/bias_writer.test]
set handle [open $cell]
set text [read $handle]
close $handle
set last [dict get $bias header_units]
if {[regsub -line "^xheader$last\\s.*\n" $text {} fewer_text] != 1} {
    error "bias test: $cell holds no single line of header unit $last"
}
set fewer_folder [run_folder bias_writer_cell_fewer]
file delete -force $fewer_folder
set fewer_cell [emit::write_lines [file join $fewer_folder bias.spice] [list [string trimright $fewer_text]]]

# Fill the loaded deck at a point
# The deck's MOS sections follow the point's process and its resistor
# and capacitor sections the point's corners.
proc loaded_deck {conditions} {
    global root spec
    set parameters [dict create temp [dict get $conditions temp] supply [dict get $conditions supply] \
        load [expr {1e-3 * [spec::number $spec section_current_ma 0]}]]
    set mos mos_[dict get $conditions mos]
    set sections [dict create cornerMOSlv.lib $mos cornerMOShv.lib $mos \
        cornerRES.lib res_[dict get $conditions res] cornerCAP.lib cap_[dict get $conditions cap]]
    return [ngspice::fill [file join $root tests cases bias loaded.sp] $parameters $sections]
}

# Run the loaded cell at every point and crossing
# Each run keeps the current from vdd, the header's drop and the ncas
# feed's VSD and Vdsat.
set loaded_figures [dict create]
proc keep_loaded {name folder log} {
    global loaded_figures
    set figures [ngspice::figures $log {supply_current header_drop feed_vsd feed_vdsat}]
    dict for {figure value} $figures {
        if {!($value > 0 && $value < Inf)} {
            error "bias test: run in $folder gives $figure $value, not a positive number"
        }
    }
    dict set loaded_figures $name $figures
}
set points [dict merge [chain::points $spec] [chain::crossings $spec]]
set inputs [concat [list $cell] [schematic::leaf_files]]
set loaded_runs {}
set names [dict create]
dict for {label conditions} $points {
    set name [string map {{ } _} $label]
    dict set names $label $name
    lappend loaded_runs [dict create name $name folder [run_folder bias_writer_loaded_$name] \
        deck [loaded_deck $conditions] inputs $inputs]
}
puts "bias_writer: tests/cases/bias/loaded.sp on the written cell at [llength $loaded_runs] points on 2 workers"
flush stdout
set loaded_failed [ngspice::run_all $loaded_runs 2 keep_loaded]

test loaded-run {the loaded cell runs at every point and crossing} -body {
    puts "  [llength $loaded_runs] runs in [run_folder bias_writer_loaded_*], [llength $loaded_failed] failed"
    set loaded_failed
} -result {}

# Hold the header count against the simulation
# At the header's point the written cell must keep its drop within the
# specification's while it passes the sections' budget and its own
# current, and with one unit fewer it must not, so the count is the least
# that holds the drop.
set header_label [join $bias::header_point " "]
set header_drop [spec::number $spec header_drop 0 0.2]

test header-count "the header's units hold the drop within [expr {1e3 * $header_drop}] mV at $header_label C with the sections' budget and the bias's own current" -body {
    set figures [dict get $loaded_figures [dict get $names $header_label]]
    set load [expr {1e-3 * [spec::number $spec section_current_ma 0]}]
    puts [format "  %d units: %.2f mV drop passing %.3f mA, %.3f mA of it the bias's own, the tool's own %.3f mA" \
        [dict get $bias header_units] [expr {1e3 * [dict get $figures header_drop]}] \
        [expr {1e3 * [dict get $figures supply_current]}] [expr {1e3 * ([dict get $figures supply_current] - $load)}] \
        [expr {1e3 * [dict get $bias own_current]}]]
    expr {[dict get $figures header_drop] <= $header_drop}
} -result 1

test header-count-fewer "one header unit fewer lets the drop past [expr {1e3 * $header_drop}] mV at $header_label C" -body {
    set folder [run_folder bias_writer_header_fewer]
    set deck [loaded_deck [dict get $points $header_label]]
    set log [ngspice::run $folder $deck 1 [concat [list $fewer_cell] [schematic::leaf_files]]]
    set figures [ngspice::figures $log {supply_current header_drop}]
    puts [format "  %d units: %.2f mV drop passing %.3f mA" [expr {[dict get $bias header_units] - 1}] \
        [expr {1e3 * [dict get $figures header_drop]}] [expr {1e3 * [dict get $figures supply_current]}]]
    expr {[dict get $figures header_drop] > $header_drop}
} -result 1

# Scale the core current at the binding point until the chosen count loses
# The ncas feed has least room at the ss with res_bcs crossing at 95 C,
# and less as the current falls, since the replica's levels rise. A
# bisection on the scale of the core's current there puts the cases below
# 1 % either side of the margin's zero for the chosen count of units.
set crossing [dict create crossing [dict get [chain::crossings $spec] ss_res_bcs_95]]
set replica [structure::replica [dict get $result chain]]
set base [dict get $bias cores ss_res_bcs_95 current]
set count [dict get $bias pmos_units]
proc scaled {scale} {
    global base
    return [dict create crossing [dict create current [expr {$scale * $base}]]]
}
set low 0.3
set high 1.0
if {[bias::pmos_margin $replica $crossing [scaled $low] $count] >= 0
        || [bias::pmos_margin $replica $crossing [scaled $high] $count] < 0} {
    error "bias test: the margin of $count units does not cross zero between [set low] and [set high] times the current"
}
for {set step 0} {$step < 30} {incr step} {
    set middle [expr {($low + $high) / 2.0}]
    if {[bias::pmos_margin $replica $crossing [scaled $middle] $count] < 0} {
        set low $middle
    } else {
        set high $middle
    }
}
set edge [expr {($low + $high) / 2.0}]
puts [format "  %d units keep the ncas feed saturated down to %.3f times the core current at ss_res_bcs_95" $count $edge]

test pmos-past {a current 1 % under the edge leaves the chosen count short of saturation} -body {
    set saved $plan::most_pmos_units
    set plan::most_pmos_units $count
    set failed [catch {bias::pmos_units $replica $crossing [scaled [expr {0.99 * $edge}]]} message]
    set plan::most_pmos_units $saved
    list $failed [string match "*$count bias_pmos units a branch leave the ncas feed * short of saturation" $message]
} -result {1 1}

test pmos-inside {a current 1 % over the edge keeps the chosen count} -body {
    expr {[lindex [bias::pmos_units $replica $crossing [scaled [expr {1.01 * $edge}]]] 0] == $count}
} -result 1

test pmos-order {the least margin is taken whichever point comes first} -body {
    set both [dict create crossing [dict get $crossing crossing] cold [mosform::point ss_wcs -25 $spec]]
    set reversed [dict create cold [dict get $both cold] crossing [dict get $both crossing]]
    set currents [dict create crossing [dict get $bias cores ss_res_bcs_95] cold [dict get $bias cores "ss_wcs -25"]]
    set first [bias::pmos_margin $replica $both $currents $count]
    set second [bias::pmos_margin $replica $reversed $currents $count]
    set alone [bias::pmos_margin $replica $crossing [dict create crossing [dict get $currents crossing]] $count]
    expr {$first == $second && $first == $alone ? "least" : "$first $second $alone"}
} -result least

# Hold the ncas feed's margin against the simulation
# The feed of the written cell, loaded with the sections' budget, must keep
# its VSD over its simulated Vdsat and the margin at every point. The
# tool's margin at the point is printed beside it.
dict for {label conditions} $points {
    set name [dict get $names $label]
    test pmos-margin-$name "the chosen bias_pmos units keep the ncas feed [expr {round(1e3 * $mosform::margin)}] mV over its Vdsat at $label in simulation" -body {
        set figures [dict get $loaded_figures $name]
        set simulated [expr {[dict get $figures feed_vsd] - [dict get $figures feed_vdsat] - $mosform::margin}]
        set tool [bias::pmos_margin $replica [dict create $label $conditions] [dict get $bias cores] \
            [dict get $bias pmos_units]]
        puts [format "  %s: VSD %.1f mV, Vdsat %.1f mV, margin left %.1f mV simulated, %.1f mV in the tool" $label \
            [expr {1e3 * [dict get $figures feed_vsd]}] [expr {1e3 * [dict get $figures feed_vdsat]}] \
            [expr {1e3 * $simulated}] [expr {1e3 * $tool}]]
        expr {$simulated >= 0}
    } -result 1
}

test core-typical {the core runs the chain's tt 27 C reference at tt 27 C within the network's rounding} -body {
    set current [dict get $bias cores "tt 27" current]
    set error [expr {$current / $typical - 1.0}]
    puts [format "  core %.2f uA against %.2f uA, %+.2f %%" [expr {1e6 * $current}] [expr {1e6 * $typical}] \
        [expr {100 * $error}]]
    expr {abs($error) < 0.01}
} -result 1

test core-no-point {a chain result without its tt 27 C point is refused} -body {
    set broken [dict create chain [dict get $result chain] results [dict create "ss_wcs 95" {reference 5e-5}]]
    list [catch {bias::size $spec $broken} message] $message
} -result {1 {bias: the chain result holds no tt 27 C point}}

# Read the trim range of the report
# Two points whose cores run 0.8 and 1.2 times the loop's reference there,
# 40 uA against 50 uA at tt 27 C and 48 uA against 40 uA at ss_wcs 95 C, so
# the calibration trims from 1 / 1.2 = 0.833 to 1 / 0.8 = 1.250 times the
# core's current.
proc trim_line {cores} {
    global bias
    set result [dict create results [dict create "tt 27" {reference 50e-6} "ss_wcs 95" {reference 40e-6}]]
    set lines [bias::report_lines [dict replace $bias cores $cores] $result {refused {no floor plan in this test}}]
    set line [lsearch -inline -glob $lines "The calibration must trim*"]
    puts "  $line"
    return $line
}

test report-trim-forward {the trim range of the report runs between the reciprocals of the least and greatest ratio, least first} -body {
    trim_line {"tt 27" {current 40e-6 gm_r 0.79} "ss_wcs 95" {current 48e-6 gm_r 0.72}}
} -result {The calibration must trim the reference from 0.833 to 1.250 times the core's current.}

test report-trim-reversed {the trim range of the report runs between the reciprocals of the least and greatest ratio, greatest first} -body {
    trim_line {"ss_wcs 95" {current 48e-6 gm_r 0.72} "tt 27" {current 40e-6 gm_r 0.79}}
} -result {The calibration must trim the reference from 0.833 to 1.250 times the core's current.}

test written-equal {the committed bias schematic is the one the writer gives for the built sizes} -body {
    set built [file join $root build cells bias.spice]
    set handle [open $built]
    set text [read $handle]
    close $handle
    set handle [open [file join $root cells bias.spice]]
    set committed [read $handle]
    close $handle
    expr {$text eq $committed ? "equal" : "different"}
} -result equal

cleanupTests
