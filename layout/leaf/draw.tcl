# Leaf drawing procedures

# All coordinates are in microns on the 5 nm grid. The rule values below are
# the SG13G2 minimums that Magic's own contact rules and the kit's KLayout
# deck both accept, rounded up where the two differ.

namespace eval leaf {
    variable contact 0.16
    variable contact_to_gate 0.11
    variable diffusion_end 0.07
    variable poly_endcap 0.18
    variable metal_endcap 0.05
    variable gate_bar_gap 0.25
    variable gate_bar_height 0.30
    variable via_size 0.26
}

# Paint one rectangle
proc leaf::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Label one port on metal
proc leaf::pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# Paint a contact with metal1 over it
# Metal1 overhangs the contact by the endcap on every side, so that a cut at a
# corner always meets the kit's M1.c1 endcap rule.
proc leaf::contact {type x0 y0 x1 y1} {
    variable metal_endcap
    rect $type $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 - $metal_endcap}] [expr {$y0 - $metal_endcap}] \
        [expr {$x1 + $metal_endcap}] [expr {$y1 + $metal_endcap}]
}

# Paint a via1 with its metal pads
proc leaf::via {x y} {
    variable via_size
    variable metal_endcap
    set half [expr {$via_size / 2.0}]
    set pad [expr {$half + $metal_endcap}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a row of MOS fingers on one diffusion
# The row starts at x0 with its diffusion from y0 to y0 + width. Fingers
# alternate source and drain strips, so an even finger count puts a source
# strip at both ends. Returns a dict with the strip centres (strips), the gate
# spans (gates), the diffusion's right edge (right) and the top of the gate
# poly (top).
proc leaf::mos_row {kind x0 y0 width length fingers} {
    variable contact
    variable contact_to_gate
    variable diffusion_end
    variable poly_endcap
    variable gate_bar_gap

    set diffusion [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
    set cut [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
    set y1 [expr {$y0 + $width}]
    set poly_top [expr {$y1 + $gate_bar_gap}]

    # Collect strip and gate positions
    set strips {}
    set gates {}
    set x [expr {$x0 + $diffusion_end}]
    for {set finger 0} {$finger <= $fingers} {incr finger} {
        lappend strips [expr {$x + $contact / 2.0}]
        set x [expr {$x + $contact + $contact_to_gate}]
        if {$finger < $fingers} {
            lappend gates [list $x [expr {$x + $length}]]
            set x [expr {$x + $length + $contact_to_gate}]
        }
    }
    set right [expr {$x - $contact_to_gate + $diffusion_end}]

    # Paint diffusion and gates
    rect $diffusion $x0 $y0 $right $y1
    foreach gate $gates {
        lassign $gate g0 g1
        rect poly $g0 [expr {$y0 - $poly_endcap}] $g1 $y0
        rect $kind $g0 $y0 $g1 $y1
        rect poly $g0 $y1 $g1 $poly_top
    }

    # Paint source and drain contacts
    foreach xc $strips {
        contact $cut [expr {$xc - $contact / 2.0}] [expr {$y0 + $diffusion_end}] \
            [expr {$xc + $contact / 2.0}] [expr {$y1 - $diffusion_end}]
    }
    return [dict create strips $strips gates $gates right $right top $poly_top]
}

# Join gates with a poly bar and a contact above the row
# A bar over one short gate widens to hold its contact. Returns the metal1
# span of the bar contact as {x0 y0 x1 y1}.
proc leaf::gate_bar {gates y} {
    variable gate_bar_height
    variable contact
    variable metal_endcap
    set x0 [lindex $gates 0 0]
    set x1 [lindex $gates end 1]
    set centre [expr {($x0 + $x1) / 2.0}]
    set x0 [expr {min($x0, $centre - 0.15)}]
    set x1 [expr {max($x1, $centre + 0.15)}]
    set y1 [expr {$y + $gate_bar_height}]
    rect poly $x0 $y $x1 $y1

    # Cover the bar with one long contact, inset by the poly enclosure
    set inset [expr {($gate_bar_height - $contact) / 2.0}]
    set c0 [expr {$x0 + 0.07}]
    set c1 [expr {$x1 - 0.07}]
    contact polycont $c0 [expr {$y + $inset}] $c1 [expr {$y1 - $inset}]
    return [list [expr {$c0 - $metal_endcap}] [expr {$y + $inset - $metal_endcap}] \
        [expr {$c1 + $metal_endcap}] [expr {$y1 - $inset + $metal_endcap}]]
}

# Draw a substrate tap strip
proc leaf::ptap {x0 y0 x1 y1} {
    variable diffusion_end
    rect ptap $x0 $y0 $x1 $y1
    contact ptapc [expr {$x0 + $diffusion_end}] [expr {$y0 + $diffusion_end}] \
        [expr {$x1 - $diffusion_end}] [expr {$y1 - $diffusion_end}]
}

# Write the cell's GDS and stop
# Magic's own DRC runs first, so that a drawing slip stops the build here
# rather than in the kit's deck.
proc leaf::finish {cell} {
    set folder [file join [pwd] build gds]
    file mkdir $folder
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        puts stderr "leaf: $cell has $errors Magic DRC errors"
        puts stderr [drc listall why]
        exit 1
    }
    gds write [file join $folder $cell.gds]
    puts "leaf: wrote build/gds/$cell.gds"
    exit 0
}
