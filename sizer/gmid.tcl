# gm/ID tables

source [file join [file dirname [info script]] ngspice.tcl]

# Read kit parameters with the characterisation's reader
source [file join [file dirname [info script]] characterise.tcl]

namespace eval gmid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches gmid sweep.sp]
    variable build [file join $root build gmid]

    # Devices and their prefixes in the sweep data
    variable devices [dict create sg13_lv_nmos nmos sg13_lv_pmos pmos]

    # Kit mismatch parameters of the length step behind dl_id
    variable length_parameters [dict create \
        sg13_lv_nmos sg13g2_lv_nmos_dl_mm \
        sg13_lv_pmos sg13g2_lv_pmos_dl_mm]

    # Sweep grid
    # Lengths in um, the voltage axes as start, stop and step in V. VSB runs
    # to 0.8 V because a low-gain section's source sits near 0.7 V at tt.
    variable corners {tt ss ff}
    variable temperatures {-25 27 95}
    variable grid [dict create \
        l {0.13 0.25 0.5 1 2} \
        vgs {0 1.2 0.025} \
        vds {0.05 1.2 0.05} \
        vsb {0 0.8 0.1}]

    # Table layout
    variable axes {l vsb vds vgs}
    variable quantities {gm_id id_w gds_id gmb_gm cgg_w cgd_w cdd_w vdsat gamma flicker_hz dl_id}
    variable units [dict create l m vgs V vds V vsb V gm_id 1/V id_w A/m \
        gds_id 1/V gmb_gm 1 cgg_w F/m cgd_w F/m cdd_w F/m \
        vdsat V gamma 1 flicker_hz Hz dl_id 1]
}

# Read the finger of the leaf cells
proc gmid::leaf_finger {} {
    variable root
    foreach cell {unit_pair tail_switch} {
        source [file join $root layout leaf $cell.tcl]
    }
    return [finger [leaf::unit_pair_defaults] [leaf::tail_switch_defaults]]
}

# Take the finger that the unit pair and the tail sink share
# The tables hold only for one finger width, so cells that disagree stop
# the sweep. Returns the finger width in um and the pair's finger count.
proc gmid::finger {pair sink} {
    set width [dict get $pair finger_width]
    set sink_width [dict get $sink sink_finger_width]
    if {$sink_width != $width} {
        error "gmid: unit_pair fingers are $width um but tail_switch sink fingers are\
            $sink_width um; the tables need one finger width"
    }
    return [list $width [dict get $pair fingers]]
}

# List the values of a voltage axis
proc gmid::axis_values {name range} {
    if {[llength $range] != 3} {
        error "gmid: $name needs start, stop and step, not '$range'"
    }
    lassign $range start stop step
    foreach value $range {
        if {![string is double -strict $value]} {
            error "gmid: $name has a value that is no number: '$value'"
        }
    }
    if {$step <= 0 || $stop < $start} {
        error "gmid: $name must rise from $start to $stop by a positive step, not $step"
    }
    set count [expr {round(($stop - $start) / $step)}]
    if {abs($start + $count * $step - $stop) > 1e-9} {
        error "gmid: $name step $step does not reach $stop from $start"
    }
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.6g [expr {$start + $index * $step}]]
    }
    return $values
}

# Read the kit's length mismatch step of each device
# Returns a dict of device to the step in m, the sigma of the drawn length
# that the kit's mismatch models draw once per instance.
proc gmid::length_steps {} {
    variable length_parameters
    set steps [dict create]
    dict for {device name} $length_parameters {
        set step [characterise::kit_value sg13g2_moslv_mismatch.lib $name]
        if {!($step > 0)} {
            error "gmid: the kit's $name of $step m is no positive length step"
        }
        dict set steps $device $step
    }
    return $steps
}

# List the cells of a sweep
# A cell is one length in um and one VSB in V, named cell_<index> in grid
# order with L slowest, as the table rows run.
proc gmid::cells {lengths vsb} {
    set cells {}
    foreach length $lengths {
        foreach value $vsb {
            lappend cells [dict create name cell_[llength $cells] length $length vsb $value]
        }
    }
    return $cells
}

# Write each cell block of a deck once for every cell
# A block runs from a line "* begin cell" to the next "* end cell". Each
# copy renames cell_0 to its own cell and sets {length} in um and {vsb} in V.
# The marker lines themselves are left out.
proc gmid::expand {text cells path} {
    set lines {}
    set block {}
    set inside 0
    set blocks 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set marker [string trim $line]
        if {$marker eq "* begin cell"} {
            if {$inside} {
                error "gmid: $path line $number begins a cell block inside another"
            }
            set inside 1
            set block {}
        } elseif {$marker eq "* end cell"} {
            if {!$inside} {
                error "gmid: $path line $number ends a cell block that never began"
            }
            if {![string match *cell_0* [join $block \n]]} {
                error "gmid: the cell block that ends at $path line $number never names cell_0"
            }
            foreach cell $cells {
                set names [list cell_0 [dict get $cell name] \
                    "{length}" [dict get $cell length]u "{vsb}" [dict get $cell vsb]]
                foreach copy $block {
                    lappend lines [string map $names $copy]
                }
            }
            set inside 0
            incr blocks
        } elseif {$inside} {
            lappend block $line
        } else {
            lappend lines $line
        }
    }
    if {$inside} {
        error "gmid: $path has a cell block without its end"
    }
    if {$blocks == 0} {
        error "gmid: $path has no cell block"
    }
    return [join $lines \n]
}

# List the runs of a sweep
# Each run is one corner and temperature in its own folder and holds every
# cell of the grid, with the finger width in um and the finger count of the
# leaf cells. The longer copy of each device takes its length step from
# steps, a dict of device to metres.
proc gmid::runs {settings folder finger fingers steps} {
    variable deck
    variable corners
    variable devices
    set parameters [dict create]
    dict set parameters finger ${finger}u
    dict set parameters fingers $fingers
    dict for {device prefix} $devices {
        dict set parameters dl_$prefix [dict get $steps $device]
    }
    foreach axis {vgs vds} {
        set range [dict get $settings $axis]
        axis_values $axis $range
        foreach part {start stop step} value $range {
            dict set parameters ${axis}_$part $value
        }
    }
    set vsb [axis_values vsb [dict get $settings vsb]]
    foreach key {corners temperatures l} {
        set values [dict get $settings $key]
        if {[llength [lsort -unique $values]] != [llength $values]} {
            error "gmid: $key '$values' names a value twice"
        }
    }

    # Check the corners, temperatures and lengths
    foreach corner [dict get $settings corners] {
        if {$corner ni $corners} {
            error "gmid: corner $corner is not one of [join $corners {, }]"
        }
    }
    foreach temperature [dict get $settings temperatures] {
        if {![string is double -strict $temperature]} {
            error "gmid: temperature '$temperature' is no number"
        }
    }
    foreach length [dict get $settings l] {
        if {![string is double -strict $length] || $length <= 0} {
            error "gmid: length '$length' is no positive number of um"
        }
    }

    # Fill one deck for each corner and temperature
    set cells [cells [dict get $settings l] $vsb]
    set runs {}
    foreach corner [dict get $settings corners] {
        foreach temperature [dict get $settings temperatures] {
            dict set parameters temp $temperature
            set text [ngspice::fill $deck $parameters [dict create cornerMOSlv.lib mos_$corner]]
            set name [run_name $corner $temperature]
            lappend runs [dict create name $name folder [file join $folder runs $name] \
                deck [expand $text $cells $deck] \
                corner $corner temperature $temperature cells $cells]
        }
    }
    return $runs
}

# Name a run by its corner and temperature
proc gmid::run_name {corner temperature} {
    return [string map {. p - m} "${corner}_$temperature"]
}

# Name a table file
proc gmid::table_name {device corner temperature} {
    return "${device}_${corner}_[string map {- m} $temperature].table"
}

# Read the quantities of one run
# Returns a dict of device to the table lines of the run, one row a line of
# the axes and the quantities, with the cells in grid order. Text keeps a
# whole sweep's rows small. Each cell's file must hold points rows, one for
# each VGS and VDS. A missing or garbled file, a quantity that is not a
# finite number, a point with no drain current, or a noise figure that is
# not positive is an error.
proc gmid::read_run {folder cells points} {
    variable devices
    set names [sweep_names]
    set patterns [dict create]
    dict for {device prefix} $devices {
        dict set patterns $device [row_pattern $names $prefix $points]
    }
    set rows [dict create]
    foreach cell $cells {
        set path [file join $folder sweep_[dict get $cell name]]
        set where "[dict get $cell name] at L [dict get $cell length] um and VSB [dict get $cell vsb] V"
        if {![file exists $path]} {
            error "gmid: run in $folder wrote no sweep data for $where"
        }
        set values [read_cell $path $names $points]
        set l [format %.6g [expr {[dict get $cell length] * 1e-6}]]
        set vsb [format %.6g [dict get $cell vsb]]

        # Format the rows of both devices
        # One format call turns the file's rows into table rows, and a
        # value that is no number makes it fail.
        set texts [dict create]
        set clean [expr {![regexp -nocase {nan|inf} $values]}]
        dict for {device pattern} $patterns {
            if {!$clean || [catch {format $pattern $l $vsb {*}$values} text]
                || ![positive $values $names [dict get $devices $device]]} {
                check_points $path $values $names $l $vsb
                error "gmid: $path failed a check that the point by point check did not find"
            }
            dict set texts $device $text
        }
        dict for {device text} $texts {
            dict append rows $device $text
        }
    }
    return $rows
}

# Name the columns of a sweep file
proc gmid::sweep_names {} {
    variable devices
    variable quantities
    set names {v-sweep v(d)}
    dict for {device prefix} $devices {
        foreach quantity $quantities {
            lappend names ${prefix}_$quantity
        }
    }
    return $names
}

# Write the format pattern of one device's table rows
# The pattern takes L, VSB and then the values of a sweep file row by row,
# and picks each table column's value by its position.
proc gmid::row_pattern {names prefix points} {
    variable quantities
    set width [llength $names]
    set positions [list [lsearch -exact $names v(d)] [lsearch -exact $names v-sweep]]
    foreach quantity $quantities {
        lappend positions [lsearch -exact $names ${prefix}_$quantity]
    }
    set pattern ""
    for {set row 0} {$row < $points} {incr row} {
        append pattern {%1$s %2$s}
        foreach position $positions {
            append pattern " %[expr {3 + $row * $width + $position}]\$.6g"
        }
        append pattern \n
    }
    return $pattern
}

# Read one cell's sweep file
# Returns the values row by row as one list. The header must name the
# columns in order, and the file must hold points rows of one value a
# column.
proc gmid::read_cell {path names points} {
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    if {$text eq ""} {
        error "gmid: $path is empty"
    }
    set end [string first \n $text]
    if {$end < 0} {
        set end [string length $text]
    }
    set header [string range $text 0 [expr {$end - 1}]]
    if {[catch {lrange $header 0 end} header]} {
        error "gmid: $path has a header that is no list of column names"
    }
    foreach name $names column $header {
        if {$name eq ""} {
            error "gmid: $path has a column $column that the sweep does not write"
        }
        if {$column ne $name} {
            if {$name ni $header} {
                error "gmid: $path has no column $name"
            }
            error "gmid: $path has the column $column where $name belongs"
        }
    }
    set values [string range $text [expr {$end + 1}] end]
    set count [regexp -all {\n} $values]
    if {$values ne ""} {
        incr count
    }
    if {$count != $points} {
        error "gmid: $path has $count of the $points rows of the VGS and VDS grid"
    }
    if {[catch {llength $values} length]} {
        error "gmid: $path holds rows that are no lists of values"
    }
    if {$length != $points * [llength $names]} {
        error "gmid: $path holds $length values for $points rows of [llength $names] columns"
    }
    return $values
}

# Tell whether a device's current and noise figures are all above zero
proc gmid::positive {values names prefix} {
    set width [llength $names]
    foreach quantity {id_w gamma flicker_hz} {
        set position [lsearch -exact $names ${prefix}_$quantity]
        set least [lindex [lsort -real -stride $width -index $position $values] $position]
        if {!($least > 0)} {
            return 0
        }
    }
    return 1
}

# Check a cell's points one by one
# Raises the first error in the order of the checks. This is the slow way,
# taken only when the fast checks of read_run find a fault.
proc gmid::check_points {path values names l vsb} {
    variable devices
    variable quantities
    set width [llength $names]
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "gmid: $path line [expr {$index / $width + 2}] has a value that is no number: $value"
        }
        incr index
    }
    dict for {device prefix} $devices {
        for {set start 0} {$start < [llength $values]} {incr start $width} {
            set row [lrange $values $start [expr {$start + $width - 1}]]
            set point [list $l $vsb [format %.6g [lindex $row [lsearch -exact $names v(d)]]] \
                [format %.6g [lindex $row [lsearch -exact $names v-sweep]]]]
            foreach quantity $quantities {
                set $quantity [lindex $row [lsearch -exact $names ${prefix}_$quantity]]
            }
            if {!($id_w > 0 && $id_w < Inf) || $gm_id != $gm_id || abs($gm_id) == Inf} {
                error "gmid: $path has a $device point at $point with no drain current"
            }
            foreach quantity $quantities {
                set value [set $quantity]
                if {$value != $value || abs($value) == Inf} {
                    error "gmid: $path has a $device point at $point whose quantities are not finite"
                }
            }
            if {!($gamma > 0 && $flicker_hz > 0)} {
                error "gmid: $path has a $device point at $point with a noise figure that is\
                    not positive: gamma $gamma, flicker_hz $flicker_hz"
            }
        }
    }
}

# Write one table
proc gmid::write_table {path device corner temperature finger fingers step rows command} {
    variable axes
    variable quantities
    variable units
    variable length_parameters
    set header {}
    foreach column [concat $axes $quantities] {
        lappend header "$column ([dict get $units $column])"
    }
    set handle [open $path w]
    puts $handle "# gm/ID table of $device at mos_$corner and $temperature C"
    puts $handle "# Written by sizer/gmid.tcl from benches/gmid/sweep.sp with the command"
    puts $handle "# $command"
    puts $handle "# Columns: [join $header {, }]"
    puts $handle "# dl_id is ID(L + dl) / ID(L) - 1 with dl $step m, the kit's\
        [dict get $length_parameters $device] in sg13g2_moslv_mismatch.lib"
    puts $handle "device $device"
    puts $handle "corner $corner"
    puts $handle "temperature $temperature"
    puts $handle "finger_width [format %.6g [expr {$finger * 1e-6}]]"
    puts $handle "fingers $fingers"
    puts $handle "columns [concat $axes $quantities]"
    puts -nonewline $handle $rows
    close $handle
}

# Sweep the tables
# Returns the paths of the tables written. Each run's data is read once
# ngspice has finished it, while the next runs go on. A failed run stops
# the sweep before any table is written.
proc gmid::sweep {settings folder workers command} {
    variable collected [dict create]
    variable unread {}
    variable unreadable [dict create]
    variable cells_of [dict create]
    variable points [expr {[llength [axis_values vgs [dict get $settings vgs]]] \
        * [llength [axis_values vds [dict get $settings vds]]]}]
    lassign [leaf_finger] finger fingers
    set steps [length_steps]
    set runs [runs $settings $folder $finger $fingers $steps]
    puts "tables: [llength $runs] runs on $workers workers into $folder"
    foreach run $runs {
        dict set cells_of [dict get $run name] [dict get $run cells]
    }
    file mkdir $folder
    set failed [ngspice::run_all $runs $workers [namespace current]::collect]

    # Read the runs that are still unread
    after cancel [namespace current]::read_unread
    read_unread
    set failed [concat $failed [dict keys $unreadable]]
    if {[llength $failed] > 0} {
        error "gmid: [llength $failed] of [llength $runs] runs failed: [join $failed {, }];\
            their logs are in [file join $folder runs]"
    }

    # Write the tables of each run
    set paths {}
    foreach run $runs {
        dict for {device rows} [dict get $collected [dict get $run name]] {
            set corner [dict get $run corner]
            set temperature [dict get $run temperature]
            set path [file join $folder [table_name $device $corner $temperature]]
            write_table $path $device $corner $temperature $finger $fingers \
                [dict get $steps $device] $rows $command
            lappend paths $path
        }
    }
    return $paths
}

# Take a finished run for the sweep
# Reading a run's data takes seconds, so the run is only noted here and
# read once the runner has started the next run and waits again. Reading
# here would hold the worker until the data was read.
proc gmid::collect {name folder log} {
    variable unread
    lappend unread $name $folder
    after cancel [namespace current]::read_unread
    after idle [namespace current]::read_unread
}

# Read the noted runs
# A run whose data fails a check is printed and kept as unreadable, and
# the sweep fails it once every run has finished.
proc gmid::read_unread {} {
    variable unread
    variable unreadable
    variable collected
    variable cells_of
    variable points
    while {[llength $unread] > 0} {
        set unread [lassign $unread name folder]
        if {[catch {read_run $folder [dict get $cells_of $name] $points} rows]} {
            puts "tables: $name failed: $rows"
            flush stdout
            dict set unreadable $name $rows
        } else {
            dict set collected $name $rows
        }
    }
}

# Load one table
# The rows must cover the whole grid in order, so a missing, repeated or
# garbled row is an error and never a gap that the lookup bridges.
proc gmid::load {path} {
    variable axes
    variable quantities
    if {![file readable $path]} {
        error "gmid: no table at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set table [dict create path $path]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set key [lindex $line 0]
        if {$key in {device corner temperature finger_width fingers}} {
            dict set table $key [lindex $line 1]
        } elseif {$key eq "columns"} {
            if {[lrange $line 1 end] ne [concat $axes $quantities]} {
                error "gmid: $path line $number has columns [lrange $line 1 end],\
                    not [concat $axes $quantities]"
            }
            dict set table columns 1
        } else {
            if {[llength $line] != [llength [concat $axes $quantities]]} {
                error "gmid: $path line $number has [llength $line] values for\
                    [llength [concat $axes $quantities]] columns"
            }
            foreach value $line {
                if {![string is double -strict $value]} {
                    error "gmid: $path line $number has a value that is no number: $value"
                }
            }
            lappend rows [list $number $line]
        }
    }
    foreach key {device corner temperature finger_width fingers columns} {
        if {![dict exists $table $key]} {
            error "gmid: $path has no $key line"
        }
    }
    if {[llength $rows] == 0} {
        error "gmid: $path has no rows"
    }

    # Find the axes
    set sizes {}
    foreach axis $axes column {0 1 2 3} {
        set values [lsort -real -unique [lmap row $rows {lindex $row 1 $column}]]
        dict set table axes $axis $values
        lappend sizes [llength $values]
    }

    # Check that the rows fill the grid in order
    set expected 1
    foreach size $sizes {
        set expected [expr {$expected * $size}]
    }
    if {[llength $rows] != $expected} {
        error "gmid: $path has [llength $rows] rows but its axes make a grid of $expected"
    }
    set index 0
    foreach l [dict get $table axes l] {
        foreach vsb [dict get $table axes vsb] {
            foreach vds [dict get $table axes vds] {
                foreach vgs [dict get $table axes vgs] {
                    lassign [lindex $rows $index] number row
                    if {![same_point [lrange $row 0 3] [list $l $vsb $vds $vgs]]} {
                        error "gmid: $path line $number is at [lrange $row 0 3], where the grid\
                            expects $l $vsb $vds $vgs"
                    }
                    incr index
                }
            }
        }
    }

    # Keep each quantity as one list in grid order
    set column [llength $axes]
    foreach quantity $quantities {
        dict set table data $quantity [lmap row $rows {lindex $row 1 $column}]
        incr column
    }
    return $table
}

# Compare two grid points number by number
proc gmid::same_point {first second} {
    foreach a $first b $second {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

# Load the table of one device, corner and temperature
proc gmid::table {device corner temperature {folder {}}} {
    variable build
    variable devices
    if {$folder eq ""} {
        set folder $build
    }
    if {![dict exists $devices $device]} {
        error "gmid: device $device is not one of [join [dict keys $devices] {, }]"
    }
    set path [file join $folder [table_name $device $corner $temperature]]
    if {![file readable $path]} {
        error "gmid: no table of $device at $corner and $temperature C in $folder;\
            bin/veestepsizer tables sweeps them"
    }
    set table [load $path]
    foreach {key value} [list device $device corner $corner temperature $temperature] {
        if {[dict get $table $key] ne $value} {
            error "gmid: $path holds $key [dict get $table $key], not $value"
        }
    }
    return $table
}

# Place a value on one axis
# Returns the lower grid index and the fraction towards the next one. A
# value off the grid's ends is an error that names the axis and the bound.
# A length must be one of the grid's own, since the device changes too much
# between grid lengths for any interpolation to hold.
proc gmid::bracket {table axis value} {
    set values [dict get $table axes $axis]
    set low [lindex $values 0]
    set high [lindex $values end]
    set slack [expr {1e-9 * max(abs($low), abs($high), 1e-12)}]
    set where "[dict get $table device] [dict get $table corner] [dict get $table temperature] C"
    if {$value < $low - $slack} {
        error "gmid: $axis $value is below the grid's least $axis of $low in $where"
    }
    if {$value > $high + $slack} {
        error "gmid: $axis $value is above the grid's greatest $axis of $high in $where"
    }

    # Find the grid step that holds the value
    set index 0
    while {$index < [llength $values] - 2 && $value > [lindex $values [expr {$index + 1}]]} {
        incr index
    }
    set lower [lindex $values $index]
    if {[llength $values] == 1 || abs($value - $lower) <= $slack} {
        return [list $index 0.0]
    }
    set upper [lindex $values [expr {$index + 1}]]
    if {abs($value - $upper) <= $slack} {
        return [list [expr {$index + 1}] 0.0]
    }
    if {$axis eq "l"} {
        error "gmid: l $value is not one of the grid's lengths [join $values {, }] in $where"
    }
    return [list $index [expr {double($value - $lower) / ($upper - $lower)}]]
}

# Look up one quantity at one point
# The point is a dict of l in m and vgs, vds and vsb in V. Between grid
# points the lookup interpolates linearly in VSB and VDS. Along VGS it
# interpolates each quantity linearly too, except ID/W, whose logarithm it
# takes as a cubic with gm/ID as its slope at both grid points, since
# d(ln ID)/dVGS is gm/ID. Near the nmos check point of tests/gmid.test that
# took the error in ID from 0.8 % for a straight line to below 0.1 %.
proc gmid::lookup {table quantity point} {
    variable axes
    variable quantities
    if {$quantity ni $quantities} {
        error "gmid: no quantity $quantity; the tables hold [join $quantities {, }]"
    }
    foreach axis $axes {
        if {![dict exists $point $axis]} {
            error "gmid: lookup of $quantity needs $axis"
        }
        if {![string is double -strict [dict get $point $axis]]} {
            error "gmid: lookup of $quantity has $axis '[dict get $point $axis]', no number"
        }
    }
    foreach key [dict keys $point] {
        if {$key ni $axes} {
            error "gmid: lookup of $quantity has no axis $key"
        }
    }

    # Bracket the point on each axis
    set strides [dict create]
    set stride 1
    foreach axis [lreverse $axes] {
        dict set strides $axis $stride
        set stride [expr {$stride * [llength [dict get $table axes $axis]]}]
    }
    foreach axis $axes {
        lassign [bracket $table $axis [dict get $point $axis]] lower($axis) fraction($axis)
    }

    # Weigh the grid points around the point in L, VSB and VDS
    set data [dict get $table data $quantity]
    set slopes [dict get $table data gm_id]
    set step [expr {[dict get $strides vgs]}]
    set base [expr {$lower(vgs) * $step}]
    set sum 0.0
    foreach {l_bit vsb_bit vds_bit} {0 0 0 0 0 1 0 1 0 0 1 1 1 0 0 1 0 1 1 1 0 1 1 1} {
        set weight 1.0
        set index $base
        foreach axis {l vsb vds} bit [list $l_bit $vsb_bit $vds_bit] {
            set weight [expr {$weight * ($bit ? $fraction($axis) : 1.0 - $fraction($axis))}]
            incr index [expr {($lower($axis) + $bit) * [dict get $strides $axis]}]
        }
        if {$weight == 0.0} {
            continue
        }
        set sum [expr {$sum + $weight * [along_vgs $table $data $slopes $index $step \
            $fraction(vgs) [expr {$quantity eq "id_w"}]]}]
    }
    if {$quantity eq "id_w"} {
        return [expr {exp($sum)}]
    }
    return $sum
}

# Interpolate along VGS from one grid point
# Returns the logarithm for ID/W, the value itself for the rest.
proc gmid::along_vgs {table data slopes index step fraction logarithmic} {
    set first [lindex $data $index]
    if {$logarithmic} {
        set first [expr {log($first)}]
    }
    if {$fraction == 0.0} {
        return $first
    }
    set second [lindex $data [expr {$index + $step}]]
    if {!$logarithmic} {
        return [expr {$first + $fraction * ($second - $first)}]
    }

    # Cubic Hermite in ln ID with the gm/ID slopes
    set second [expr {log($second)}]
    set gates [dict get $table axes vgs]
    set position [expr {($index / $step) % [llength $gates]}]
    set width [expr {[lindex $gates [expr {$position + 1}]] - [lindex $gates $position]}]
    set t $fraction
    set first_slope [expr {[lindex $slopes $index] * $width}]
    set second_slope [expr {[lindex $slopes [expr {$index + $step}]] * $width}]
    return [expr {(2*$t**3 - 3*$t**2 + 1) * $first + ($t**3 - 2*$t**2 + $t) * $first_slope
        + (-2*$t**3 + 3*$t**2) * $second + ($t**3 - $t**2) * $second_slope}]
}

# Read the command's options
proc gmid::options {arguments} {
    variable build
    variable corners
    variable temperatures
    variable grid
    set settings [dict merge $grid [dict create corners $corners temperatures $temperatures \
        workers 2 out $build]]
    set names {-corners corners -temperatures temperatures -lengths l -vgs vgs -vds vds \
        -vsb vsb -workers workers -out out}
    if {[llength $arguments] % 2} {
        error "gmid: options come in pairs, not '$arguments'"
    }
    foreach {option value} $arguments {
        if {![dict exists $names $option]} {
            error "gmid: unknown option $option; the options are [join [dict keys $names] {, }]"
        }
        dict set settings [dict get $names $option] $value
    }
    ngspice::workers [dict get $settings workers]
    return $settings
}

# Sweep the tables from the command line
proc gmid::main {arguments} {
    if {[catch {options $arguments} settings]} {
        puts stderr $settings
        puts stderr "usage: veestepsizer tables ?-workers n? ?-corners list? ?-temperatures list?\
            ?-lengths list? ?-vgs {start stop step}? ?-vds ...? ?-vsb ...? ?-out folder?"
        return 2
    }
    set folder [file normalize [dict get $settings out]]
    set workers [dict get $settings workers]
    set command [concat bin/veestepsizer tables $arguments]
    set start [clock milliseconds]
    if {[catch {
        set paths [sweep $settings $folder $workers $command]
    } message]} {
        puts stderr $message
        return 1
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach path $paths {
        puts "tables: wrote [file tail $path]"
    }
    puts [format "tables: %d tables on %d workers in %.0f s" [llength $paths] $workers $seconds]
    return 0
}
