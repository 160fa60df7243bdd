# Section tiler

# Draws one section cell from the leaf cells' GDS and the floor plan of
# layout/plan.tcl, and writes build/gds/<cell>.gds. The cell comes from
# SECTION_CELL and the sizes file from SECTION_SIZES, because Magic passes no
# arguments to a script. Magic ends a batch script with status 0 even when
# the script fails, so the build runs under a catch that exits 1.
if {![info exists env(SECTION_CELL)] || ![info exists env(SECTION_SIZES)]} {
    puts stderr "section: SECTION_CELL and SECTION_SIZES must name the cell and the sizes file"
    exit 1
}
set cell $env(SECTION_CELL)
set folder [file dirname [file normalize [info script]]]
set gds [file join [pwd] build gds]
if {[catch {
    # Plan the cell
    source [file join $folder plan.tcl]
    if {![regexp {^section_(.+)$} $cell -> type]} {
        error "section: $cell is not named section_<type>"
    }
    set drawing [plan::section [plan::design $env(SECTION_SIZES) $type]]

    # Read the leaves as they were built
    # Read-only cells keep every layer of their GDS, the EXTBlock that
    # extblock.py adds to unit_res among them.
    drc off
    gds readonly true
    gds rescale false
    foreach leaf [plan::leaves $drawing] {
        set path [file join $gds $leaf.gds]
        if {![file exists $path]} {
            error "section: the leaf $leaf is not built at $path"
        }
        gds read $path
    }

    # Place the leaves
    load $cell -silent
    foreach instance [dict get $drawing instances] {
        lassign $instance name leaf x y orient
        box ${x}um ${y}um ${x}um ${y}um
        if {$orient eq ""} {
            getcell $leaf child 0 0
        } else {
            getcell $leaf $orient child 0 0
        }
        identify $name
    }

    # Paint the straps, tracks and risers
    foreach shape [dict get $drawing shapes] {
        lassign $shape layer x0 y0 x1 y1
        box ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }

    # Paint the vias with their pads
    # A 0.26 um box makes one 0.19 um cut, and the 0.36 um pads overhang it
    # by the 0.05 um endcap on every side.
    set layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach via [dict get $drawing vias] {
        lassign $via kind x y
        foreach pad [dict get $layers $kind] {
            box [expr {$x - 0.18}]um [expr {$y - 0.18}]um [expr {$x + 0.18}]um [expr {$y + 0.18}]um
            paint $pad
        }
        box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
        paint $kind
    }

    # Label the pins
    foreach pin [dict get $drawing pins] {
        lassign $pin name layer x0 y0 x1 y1
        box ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        port make
    }

    # Write the GDS
    select top cell
    file mkdir $gds
    gds write [file join $gds $cell.gds]
    puts "section: wrote build/gds/$cell.gds with [llength [dict get $drawing instances]] leaf cells"
} message]} {
    puts stderr "section: $cell failed: $message"
    exit 1
}
exit 0
