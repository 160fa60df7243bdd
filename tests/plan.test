# Section floor plan tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root layout plan.tcl]

set sizes_path [file join $root build sizes ifvga.tcl]
set work [run_folder plan]
file delete -force $work
file mkdir $work

# Write a copy of the sizes file with one section entry changed
# The change is a pair of strings replaced in every section line.
proc sizes_case {name from to} {
    global sizes_path work
    set handle [open $sizes_path]
    set text [read $handle]
    close $handle
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "plan case $name: '$from' is not in the sizes file"
    }
    set path [file join $work $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    return $path
}

# Find the instances whose names match a pattern
proc instances {drawing pattern} {
    return [lmap instance [dict get $drawing instances] {
        expr {[string match $pattern [lindex $instance 0]] ? $instance : [continue]}
    }]
}

test design-6db {the 6db type reads its counts and networks} -body {
    set design [plan::design $sizes_path 6db]
    puts "  6db: $design"
    list [dict get $design units] [dict get $design low_units] [dict get $design makeup] [dict get $design pair]
} -result {2 1 1 unit_pair_130}

test design-3db {the 3db type has no make-up sinks} -body {
    dict get [plan::design $sizes_path 3db] makeup
} -result 0

test counts-6db {the 6db drawing places every leaf of its schematic, and dummies only beside them} -body {
    set drawing [plan::section [plan::design $sizes_path 6db]]
    set placed [dict create]
    foreach instance [dict get $drawing instances] {
        dict incr placed [lindex $instance 1]
    }
    set dummies 0
    foreach element [dict get $drawing elements] {
        if {[regexp {and ([0-9]+) dummies} [lindex $element 1] -> count]} {
            incr dummies $count
        }
    }
    set drawn [dict create]
    set handle [open [file join $root cells section_6db.spice]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^x\S+ .* (\S+)$} $line -> cell]} {
            dict incr drawn $cell
        }
    }
    close $handle
    dict incr drawn unit_res $dummies
    dict for {cell count} $placed {
        puts "  6db: $count $cell placed"
    }
    puts "  6db: $dummies of the unit_res are dummies"
    expr {[lsort -stride 2 $placed] eq [lsort -stride 2 $drawn] ? "equal" : "placed $placed, schematic and dummies $drawn"}
} -result equal

test common-centroid {the two high rows alternate their orientation} -body {
    set drawing [plan::section [plan::design $sizes_path 3db]]
    lmap instance [instances $drawing x*] {list [lindex $instance 0] [lindex $instance 4]}
} -result {{xhigh1 {}} {xhigh2 h} {xlow1 {}} {xlow2 h}}

test mirrored {every inp side element has an inn side twin mirrored about the axis} -body {
    set drawing [plan::section [plan::design $sizes_path 6db]]
    set boxes [dict create]
    foreach element [dict get $drawing elements] {
        dict set boxes [lindex $element 0] [lrange $element 2 5]
    }
    set unmatched {}
    dict for {name box} $boxes {
        if {![regexp {^(.*)p([0-9]*)$} $name -> stem number]} {
            continue
        }
        lassign $box x0 y0 x1 y1
        set twin [list [plan::grid [expr {-$x1}]] $y0 [plan::grid [expr {-$x0}]] $y1]
        if {![dict exists $boxes ${stem}n$number] || [dict get $boxes ${stem}n$number] ne $twin} {
            lappend unmatched $name
        }
    }
    list [llength [lsearch -all -regexp [dict keys $boxes] {p[0-9]*$}]] $unmatched
} -result {4 {}}

test pins {the drawing labels every port of the schematic once} -body {
    set drawing [plan::section [plan::design $sizes_path 6db]]
    lsort [lmap pin [dict get $drawing pins] {lindex $pin 0}]
} -result {gh gl inn inp nbias ncas outn outp pbias vdd vss}

test jogs-close {two metal4 wires 0.20 um apart are refused} -body {
    plan::check_jogs 6db {jogs {{10.0 0 5} {10.56 2 8}}}
} -returnCodes error -result {plan: section 6db has two metal4 wires too close at y 10.0 and 10.56}

test jogs-close-reversed {the same two wires listed the other way round are refused} -body {
    plan::check_jogs 6db {jogs {{10.56 2 8} {10.0 0 5}}}
} -returnCodes error -result {plan: section 6db has two metal4 wires too close at y 10.0 and 10.56}

test jogs-apart {two metal4 wires 0.22 um apart pass} -body {
    plan::check_jogs 6db {jogs {{10.0 0 5} {10.58 2 8}}}
} -result {}

test jogs-beside {two metal4 wires at one height but 0.22 um apart along it pass} -body {
    plan::check_jogs 6db {jogs {{10.0 0 5} {10.0 5.58 8}}}
} -result {}

test units-past {five units a side do not fit the floor plan} -body {
    plan::design [sizes_case units5 "units 2 low_units" "units 5 low_units"] 6db
} -returnCodes error -result {plan: section 6db units of 5 does not fit the floor plan, which holds at most 4}

test low-units-past {more low units than units do not fit} -body {
    plan::design [sizes_case low3 "low_units 1" "low_units 3"] 6db
} -returnCodes error -result {plan: section 6db low_units of 3 does not fit the floor plan, which holds at most 2}

# Groups of the 6db type as sized, for cases that change them
set sized [plan::design $sizes_path 6db]
set rc_groups [dict get $sized networks rc]
set re_groups [dict get $sized networks re]
set rc_total [tcl::mathop::+ {*}$rc_groups]

# Give a network's text in the sizes file
proc network_text {key groups} {
    return "$key \{groups \{$groups\}"
}

# Give the rc groups with the first one grown to a total
proc grown {total} {
    global rc_groups rc_total
    return [lreplace $rc_groups 0 0 [expr {[lindex $rc_groups 0] + $total - $rc_total}]]
}

test segments-past {an rc of seven groups does not fit} -body {
    set groups [concat $rc_groups [lrepeat [expr {7 - [llength $rc_groups]}] 1]]
    plan::design [sizes_case groups7 [network_text rc $rc_groups] [network_text rc $groups]] 6db
} -returnCodes error -result {plan: section 6db rc groups of 7 does not fit the floor plan, which holds at most 6}

test segments-total {an rc of 33 segments does not fit} -body {
    plan::design [sizes_case total33 [network_text rc $rc_groups] [network_text rc [grown 33]]] 6db
} -returnCodes error -result {plan: section 6db rc segments of 33 does not fit the floor plan, which holds at most 32}

test segments-last {an rc of exactly 32 segments fits} -body {
    set design [plan::design [sizes_case total32 [network_text rc $rc_groups] [network_text rc [grown 32]]] 6db]
    expr {[dict get $design networks rc] eq [grown 32]}
} -result 1

test garbled-units {a garbled unit count fails} -body {
    plan::design [sizes_case garbled "units 2 low_units" "units 2x low_units"] 6db
} -returnCodes error -result {plan: section 6db units is not a whole number of at least 1: 2x}

test garbled-group {a garbled group count fails} -body {
    set garbled [lreplace $re_groups 1 1 five]
    plan::design [sizes_case group [network_text re $re_groups] [network_text re $garbled]] 6db
} -returnCodes error -result {plan: section 6db re group is not a whole number of at least 1: five}

test zero-units {no units at all fail} -body {
    plan::design [sizes_case zero "units 2 low_units" "units 0 low_units"] 6db
} -returnCodes error -result {plan: section 6db units is not a whole number of at least 1: 0}

test missing-sizes {a missing sizes file fails} -body {
    plan::design [file join $work nowhere.tcl] 6db
} -returnCodes error -match glob -result {plan: no sizes file at *nowhere.tcl}

test broken-sizes {a sizes file that does not read fails} -body {
    set path [file join $work broken.tcl]
    set handle [open $path w]
    puts $handle "dict set sizes section1 \{name 6db"
    close $handle
    plan::design $path 6db
} -returnCodes error -match glob -result {plan: the sizes file *broken.tcl does not read: *}

test missing-type {a type that the sizes file lacks fails} -body {
    plan::design $sizes_path 12db
} -returnCodes error -match glob -result {plan: the sizes file * has no section of type 12db}

test magic-refusal {the Magic tiler stops with status 1 and one line on a missing sizes file} -body {
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set code [catch {
        exec env SECTION_CELL=section_6db SECTION_SIZES=[file join $work nowhere.tcl] \
            magic -dnull -noconsole -rcfile $magicrc [file join $root layout section.tcl] 2>@1
    } output]
    set lines [lsearch -all -inline [split $output \n] section:*]
    list $code $lines
} -match glob -result {1 {{section: section_6db failed: plan: no sizes file at *nowhere.tcl}}}

cleanupTests
