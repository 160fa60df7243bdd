# Off leakage tables

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval leakage {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches bias leakage.sp]
    variable build [file join $root build leakage]

    # Devices
    # Each has its polarity, the study's finger width in um and the swept
    # lengths in um. The lengths hold the study's rows and every length
    # that bias::sleeping names, with steps between them where the lv
    # devices' leakage bends. The deck loads the lv and hv model libraries
    # at the same corner for every device.
    variable devices [dict create \
        sg13_lv_nmos {pmos 0 finger 5 lengths {0.13 0.18 0.25 0.35 0.5 0.7 1}} \
        sg13_lv_pmos {pmos 1 finger 10 lengths {0.13 0.18 0.25 0.35 0.5 0.7 1}} \
        sg13_hv_pmos {pmos 1 finger 10 lengths {0.4 0.5 0.7 1}}]

    # ngspice runs at a time
    variable workers 2

    # Relative slack on a length at a table's ends
    # Lengths read from the schematics carry the rounding of their unit
    # scale, such as 1.3e-7 for 0.13u.
    variable slack 1e-9
}

# Name of a table file
proc leakage::path {corner supply temperature} {
    variable build
    return [file join $build [format "leakage_%s_%gV_%gC.table" $corner $supply $temperature]]
}

# Give the table at a point
# A table whose lengths differ from the devices' lists is stale and is
# swept again.
proc leakage::table {{corner ff} {supply 1.26} {temperature 95}} {
    check_point $corner $supply $temperature
    set path [path $corner $supply $temperature]
    if {[file exists $path]} {
        set table [read $path]
        if {[matches $table $corner $supply $temperature]} {
            return $table
        }
        puts "leakage: $path holds other lengths or another point and is swept again"
    }
    sweep $corner $supply $temperature $path
    return [read $path]
}

# Check the conditions of a table
proc leakage::check_point {corner supply temperature} {
    if {$corner ni {tt ss ff}} {
        error "leakage: corner '$corner' is not one of tt, ss, ff"
    }
    if {![string is double -strict $supply] || !($supply > 0 && $supply < 2)} {
        error "leakage: supply '$supply' is no voltage between 0 and 2 V"
    }
    if {![string is double -strict $temperature] || $temperature < -60 || $temperature > 150} {
        error "leakage: temperature '$temperature' is no temperature between -60 and 150 C"
    }
}

# Tell whether a table holds the point and the devices' lengths
proc leakage::matches {table corner supply temperature} {
    variable devices
    if {[dict get $table corner] ne $corner || [dict get $table supply] != $supply
            || [dict get $table temperature] != $temperature} {
        return 0
    }
    if {[lsort [dict keys [dict get $table devices]]] ne [lsort [dict keys $devices]]} {
        return 0
    }
    dict for {device entry} $devices {
        set wanted [lmap length [dict get $entry lengths] {expr {$length * 1e-6}}]
        set held [dict get $table devices $device lengths]
        if {[llength $wanted] != [llength $held]} {
            return 0
        }
        foreach a $wanted b $held {
            if {abs($a - $b) > 1e-12} {
                return 0
            }
        }
    }
    return 1
}

# List the runs of a sweep
# One run for each device and length, each in its own folder.
proc leakage::runs {corner supply temperature folder} {
    variable deck
    variable devices
    set runs {}
    dict for {device entry} $devices {
        foreach length [dict get $entry lengths] {
            set parameters [dict create temp $temperature supply $supply pmos [dict get $entry pmos] \
                width [dict get $entry finger]u length ${length}u]
            set sections [dict create cornerMOSlv.lib mos_$corner cornerMOShv.lib mos_$corner]
            set text [ngspice::fill $deck $parameters $sections]

            # Set the model of the device
            set count [regsub -all {(?n)^(xdevice(?:[ \t]+\S+){4}[ \t]+)\S+} $text "\\1$device" text]
            if {$count != 1} {
                error "leakage: deck $deck has $count xdevice lines, not one"
            }
            set name ${device}_$length
            lappend runs [dict create name $name folder [file join $folder $name] deck $text \
                device $device length $length]
        }
    }
    return $runs
}

# Keep the figure of one finished run
# Called by the runner, so an error here fails that run.
proc leakage::keep {name folder log} {
    variable swept
    set value [dict get [ngspice::figures $log leakage_per_m] leakage_per_m]
    if {!($value > 0 && $value < Inf)} {
        error "leakage: run in $folder gives a leakage of $value A/m, not a positive number"
    }
    dict set swept $name $value
}

# Sweep one table and write it
# A failed run stops the sweep before the table is written.
proc leakage::sweep {corner supply temperature path} {
    variable workers
    variable swept [dict create]
    set folder [file join [file dirname $path] runs [file rootname [file tail $path]]]
    set runs [runs $corner $supply $temperature $folder]
    puts "leakage: [llength $runs] runs at mos_$corner, $supply V and $temperature C on $workers workers"
    flush stdout
    set failed [ngspice::run_all $runs $workers [namespace current]::keep]
    if {[llength $failed] > 0} {
        error "leakage: [llength $failed] of [llength $runs] runs failed: [join $failed {, }];\
            their logs are in $folder"
    }

    # Write the rows through a spare file
    # A sweep stopped while writing then leaves no half table behind.
    set lines [list "# Off leakage per metre of width at mos_$corner, $supply V and $temperature C" \
        "# Written by sizer/leakage.tcl from benches/bias/leakage.sp" \
        "corner $corner" "supply $supply" "temperature $temperature" \
        "columns device length leakage_per_m"]
    foreach run $runs {
        lappend lines [format "%s %.6g %.6e" [dict get $run device] [expr {[dict get $run length] * 1e-6}] \
            [dict get $swept [dict get $run name]]]
    }
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.part $path
    puts "leakage: wrote $path"
    return $path
}

# Read one table file
# A missing file, a missing or garbled header line, a short row, a value
# that is no positive number and lengths that do not rise are errors.
proc leakage::read {path} {
    if {![file readable $path]} {
        error "leakage: no table at $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    # Read the header
    set table [dict create devices {}]
    set number 0
    set columns 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {!$columns} {
            if {![regexp {^(corner|supply|temperature|columns)\s+(.+)$} $line -> key value]} {
                error "leakage: $path line $number is no header line: $line"
            }
            if {$key eq "columns"} {
                if {$value ne "device length leakage_per_m"} {
                    error "leakage: $path has columns '$value', not 'device length leakage_per_m'"
                }
                set columns 1
                foreach key {corner supply temperature} {
                    if {![dict exists $table $key]} {
                        error "leakage: $path has no $key line"
                    }
                }
                continue
            }
            if {$key ne "corner" && ![string is double -strict $value]} {
                error "leakage: $path line $number gives $key '$value', not a number"
            }
            dict set table $key $value
            continue
        }

        # Read one row
        if {[llength $line] != 3} {
            error "leakage: $path line $number has [llength $line] fields, not 3"
        }
        lassign $line device length value
        foreach {what figure} [list length $length leakage $value] {
            if {![string is double -strict $figure] || !($figure > 0 && $figure < Inf)} {
                error "leakage: $path line $number has a $what that is no positive number: $figure"
            }
        }
        if {![dict exists $table devices $device]} {
            dict set table devices $device {lengths {} values {}}
        }
        set entry [dict get $table devices $device]
        set last [lindex [dict get $entry lengths] end]
        if {$last ne "" && $length <= $last} {
            error "leakage: $path line $number has $device at L $length m after $last m, so its lengths do not rise"
        }
        dict lappend entry lengths $length
        dict lappend entry values $value
        dict set table devices $device $entry
    }
    if {!$columns} {
        error "leakage: $path has no columns line"
    }
    if {[dict size [dict get $table devices]] == 0} {
        error "leakage: $path has no rows"
    }
    return $table
}

# Give one device's leakage per metre at a length
# Interpolate the logarithm of the leakage linearly in L between the
# table's neighbours. A length outside the table is refused, never
# extrapolated, and so is a device that the table lacks.
proc leakage::at {table device length} {
    variable slack
    set where "mos_[dict get $table corner], [dict get $table supply] V and [dict get $table temperature] C"
    if {![dict exists $table devices $device]} {
        error "leakage: the table at $where holds no $device, only\
            [join [dict keys [dict get $table devices]] {, }]"
    }
    if {![string is double -strict $length] || !($length > 0)} {
        error "leakage: L '$length' of $device is no positive length"
    }
    set lengths [dict get $table devices $device lengths]
    set values [dict get $table devices $device values]
    set first [lindex $lengths 0]
    set last [lindex $lengths end]
    if {$length < $first * (1 - $slack) || $length > $last * (1 + $slack)} {
        error [format "leakage: L %.4g um of %s lies outside the table's %.4g to %.4g um at %s" \
            [expr {$length * 1e6}] $device [expr {$first * 1e6}] [expr {$last * 1e6}] $where]
    }
    if {[llength $lengths] == 1} {
        return [lindex $values 0]
    }

    # Find the neighbours
    # Clamp the length into the table first, since the slack lets it past
    # an end by a rounding step.
    set length [expr {min(max($length, $first), $last)}]
    set index 0
    while {$index < [llength $lengths] - 2 && $length > [lindex $lengths $index+1]} {
        incr index
    }
    set low [lindex $lengths $index]
    set high [lindex $lengths $index+1]
    set share [expr {($length - $low) / ($high - $low)}]
    return [expr {exp((1 - $share) * log([lindex $values $index]) + $share * log([lindex $values $index+1]))}]
}

# Sum the sleep current of devices at a point
# Each device is a name, its width and length in m and its count, as
# bias::sleeping lists them. The point is a conditions dict with mos,
# supply and temp, as mosform::point gives.
proc leakage::sum {devices point} {
    foreach key {mos supply temp} {
        if {![dict exists $point $key]} {
            error "leakage: the point gives no $key"
        }
    }
    set table [table [dict get $point mos] [dict get $point supply] [dict get $point temp]]
    set total 0.0
    foreach entry $devices {
        if {[llength $entry] != 4} {
            error "leakage: '$entry' is not a device name, width, length and count"
        }
        lassign $entry device width length count
        if {![string is double -strict $width] || !($width > 0)} {
            error "leakage: width '$width' of $device is no positive width"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "leakage: count '$count' of $device is no whole number of at least 1"
        }
        set total [expr {$total + [at $table $device $length] * $width * $count}]
    }
    return $total
}
