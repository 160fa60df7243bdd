# Drawing painter

namespace eval paint {}

# Paint a drawing as a cell and write its GDS
proc paint::cell {cell drawing gds} {
    # Read the leaves as they were built
    # Read-only leaf cells keep every layer of their GDS, among them the
    # EXTBlock that extblock.py adds.
    drc off
    gds readonly true
    gds rescale false
    foreach leaf [plan::leaves $drawing] {
        set path [file join $gds $leaf.gds]
        if {![file exists $path]} {
            error "paint: the leaf $leaf is not built at $path"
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
}
