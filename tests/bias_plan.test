# Bias floor plan tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root layout bias_plan.tcl]

set sizes_path [file join $root build sizes ifvga_bias.tcl]
set work [run_folder bias_plan]
file delete -force $work
file mkdir $work

# Write a copy of the sizes file with one line replaced
proc sizes_case {name key value} {
    global sizes_path work
    set handle [open $sizes_path]
    set lines [split [read $handle] \n]
    close $handle
    set index [lsearch -regexp $lines "^dict set bias $key "]
    if {$index < 0} {
        error "bias plan case $name: the sizes file sets no $key"
    }
    if {$value eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index "dict set bias $key $value"]
    }
    set path [file join $work $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# Count the instances of each cell in a list of {name cell} pairs
proc cell_counts {pairs} {
    set counts [dict create]
    foreach pair $pairs {
        dict incr counts [lindex $pair 1]
    }
    return [lsort -stride 2 $counts]
}

# Read the instances of the written schematic
proc schematic_pairs {} {
    global root
    set text [ngspice::netlist [file join $root cells bias.spice]]
    set pairs {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+)\s.*\s(\S+)$} $line -> name cell]} {
            lappend pairs [list $name $cell]
        }
    }
    return $pairs
}

set drawing [plan::bias [plan::bias_design $sizes_path]]
puts "  bias cell [lrange [dict get $drawing bounds] 2 3] um with [llength [dict get $drawing instances]] leaf cells"

test counts {the drawing places every leaf of the schematic, and unit_res dummies only beside them} -body {
    set drawn [cell_counts [lmap instance [dict get $drawing instances] {lrange $instance 0 1}]]
    set written [cell_counts [schematic_pairs]]
    set differences {}
    dict for {cell count} $written {
        set placed [expr {[dict exists $drawn $cell] ? [dict get $drawn $cell] : 0}]
        if {$cell eq "unit_res" ? $placed < $count : $placed != $count} {
            lappend differences "$cell $placed drawn against $count written"
        }
    }
    foreach cell [dict keys $drawn] {
        if {![dict exists $written $cell]} {
            lappend differences "$cell drawn but not written"
        }
    }
    set differences
} -result {}

test pins {the drawing labels every port of the schematic once} -body {
    lsort [lmap pin [dict get $drawing pins] {lindex $pin 0}]
} -result {inn inp nbias ncas pcore sleep supply vcm1 vcm2 vdd vss}

# Check the riser and bus widths of one power net
# The net's bus is the metal4 wire under its pin, and its risers are the
# metal3 wires that end on the bus's top edge within its length. Every
# column that uses the net needs one riser.
proc power_faults {drawing design net width} {
    set pins [lsearch -all -inline -index 0 [dict get $drawing pins] $net]
    if {[llength $pins] != 1} {
        return [list "$net has [llength $pins] pins"]
    }
    lassign [lindex $pins 0] - - px0 py0 px1 py1
    set x [expr {($px0 + $px1) / 2.0}]
    set y [expr {($py0 + $py1) / 2.0}]

    # Find the bus under the pin
    set buses [lmap shape [dict get $drawing shapes] {
        lassign $shape layer x0 y0 x1 y1
        expr {$layer eq "metal4" && $x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1 ? $shape : [continue]}
    }]
    if {[llength $buses] != 1} {
        return [list "$net has [llength $buses] metal4 wires under its pin"]
    }
    lassign [lindex $buses 0] - bus_x0 bus_y0 bus_x1 bus_y1

    # Find the risers that end on it
    set risers [lmap shape [dict get $drawing shapes] {
        lassign $shape layer x0 y0 x1 y1
        set centre [expr {($x0 + $x1) / 2.0}]
        expr {$layer eq "metal3" && $y1 == $bus_y1 && $bus_x0 <= $centre && $centre <= $bus_x1 ? $shape : [continue]}
    }]
    set widths [lmap riser $risers {
        lassign $riser - x0 - x1
        format %.2f [expr {$x1 - $x0}]
    }]
    set columns 0
    foreach {column place items} [plan::bias_columns $design] {
        if {$net in [plan::column_nets $items]} {
            incr columns
        }
    }
    set bus [format %.2f [expr {$bus_y1 - $bus_y0}]]
    puts "bias_plan: $net risers [join $widths { }] um in $columns columns, bus $bus um"

    set faults {}
    if {[llength $widths] != $columns} {
        lappend faults "$net has [llength $widths] risers in $columns columns"
    }
    foreach riser $widths {
        if {$riser != [format %.2f $width]} {
            lappend faults "$net has a $riser um riser"
        }
    }
    if {$bus != [format %.2f $width]} {
        lappend faults "$net has a $bus um bus"
    }
    return $faults
}

test power-risers {every column that uses vdd or supply has a 2.4 um metal3 riser of that net} -body {
    set design [plan::bias_design $sizes_path]
    set faults {}
    foreach net $plan::power_nets {
        lappend faults {*}[power_faults $drawing $design $net $plan::power_width]
    }
    list $plan::power_nets $plan::power_width $faults
} -result {{vdd supply} 2.4 {}}

test power-risers-narrow {a supply drawn as a signal net fails} -body {
    set design [plan::bias_design $sizes_path]
    set saved $plan::power_nets
    set plan::power_nets {vdd}
    try {
        set narrow [plan::bias $design]
    } finally {
        set plan::power_nets $saved
    }
    power_faults $narrow $design supply 2.4
} -match glob -result {{supply has a 0.36 um riser}*{supply has a 0.36 um bus}}

test header-last {40 header units, the cell's most, are planned} -body {
    dict get [plan::bias_design [sizes_case header_last header_units 40]] header_units
} -result 40

test header-past {41 header units are refused} -body {
    plan::bias_design [sizes_case header_past header_units 41]
} -returnCodes error -result {plan: bias header_units of 41 does not fit the floor plan, which holds at most 40}

test pmos-garbled {a garbled mirror count fails} -body {
    plan::bias_design [sizes_case pmos_garbled pmos_units 3x]
} -returnCodes error -result {plan: bias pmos_units is not a whole number of at least 1: 3x}

test network-groups {a core network of seven groups is refused} -body {
    set core [spec::read $sizes_path bias]
    set network [dict get $core core]
    dict set network network groups {9 8 4 2 1 1 1}
    plan::bias_design [sizes_case network_groups core [list $network]]
} -returnCodes error -result {plan: bias network core has 7 groups, not 1 to 6}

test missing-key {a sizes file without its capacitor count fails} -body {
    plan::bias_design [sizes_case missing_key timer_capacitors ""]
} -returnCodes error -match glob -result {plan: *missing_key.tcl sets no timer_capacitors}

test missing-sizes {a missing sizes file fails} -body {
    plan::bias_design [file join $work nowhere.tcl]
} -returnCodes error -match glob -result {spec: no specification at *nowhere.tcl}

test magic-refusal {the Magic tiler stops with status 1 and one line on a missing sizes file} -body {
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set code [catch {
        exec env BIAS_SIZES=[file join $work nowhere.tcl] \
            magic -dnull -noconsole -rcfile $magicrc [file join $root layout bias.tcl] 2>@1
    } output]
    set lines [lsearch -all -inline [split $output \n] bias:*]
    list $code $lines
} -match glob -result {1 {{bias: failed: spec: no specification at *nowhere.tcl}}}

cleanupTests
