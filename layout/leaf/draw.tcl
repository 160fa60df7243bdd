# Leaf drawing procedures

# Rule set
# Each comment names the rule that its value holds, as the kit's KLayout deck
# in libs.tech/klayout/tech/drc/rule_decks names it, or says that the value
# is a project choice.
namespace eval leaf {
    variable contact 0.16              ;# Cont width (Cnt.a)
    variable contact_to_gate 0.11      ;# Cont on Activ to GatPoly (Cnt.f)
    variable diffusion_end 0.07        ;# Activ enclosure of Cont (Cnt.c)
    variable poly_enclosure 0.07       ;# GatPoly enclosure of Cont (Cnt.d)
    variable poly_endcap 0.18          ;# GatPoly past Activ (Gat.c)
    variable metal_endcap 0.05         ;# Metal1 endcap over Cont (M1.c1)
    variable gate_length 0.13          ;# Least 1.2 V NFET length (Gat.a1)
    variable least_finger 0.30        ;# Least finger, Cont with Cnt.c on both sides
    variable gate_bar_gap 0.25         ;# Activ to gate bar, a project choice over Gat.c
    variable gate_bar_height 0.30      ;# Cont with Cnt.d above and below
    variable gate_bar_half_length 0.15 ;# Half of Cont with Cnt.d at both ends
    variable strap_half_width 0.13     ;# Half of Cont with M1.c1 on both sides
    variable strap_overlap 0.1         ;# Strap reach into the row, a project choice
    variable via_size 0.26             ;# Magic via1 box of one 0.19 cut (V1.a), a project choice
    variable resistor_width 0.50       ;# Least rppd width (Rppd.a)
    variable resistor_length 0.50      ;# Least rppd length, that of its SalBlock (Rppd.e)
    variable resistor_to_contact 0.20  ;# rppd body to head Cont, exact (Rppd.c)
    variable well_enclosure 0.31       ;# NWell enclosure of P+Activ (NW.c)
    variable well_tie_enclosure 0.24   ;# NWell enclosure of its N+Activ tie (NW.e)
    variable well_tie_gap 0.21         ;# P+Activ to N+Activ in NWell, pSD.c 0.18 plus pSD.d1 0.03
}

# Variants
# Give each variant the script that draws it and the sizes that differ from
# that script's defaults.
namespace eval leaf {
    variable folder [file dirname [file normalize [info script]]]
    variable variants {
        unit_pair_130 {script unit_pair sizes {length 0.13}}
        bias_feed {script bias_switch sizes {width 2.0 length 0.13}}
        bias_capacitor {script bias_switch sizes {width 10.0 length 10.0}}
        bias_pmos {script tap_pullup sizes {width 10.0 length 2.0}}
        bias_pullup {script tap_pullup sizes {width 0.3 length 0.5}}
        bias_trickle {script tap_pullup sizes {width 0.3 length 10.0}}
    }
}

# Give the script and sizes that draw a cell
# A variant takes its row of the table. Any other name must have a script of
# its own, which draws it at its defaults.
proc leaf::recipe {cell} {
    variable folder
    variable variants
    if {[dict exists $variants $cell]} {
        return [dict get $variants $cell]
    }
    if {![file exists [file join $folder $cell.tcl]]} {
        error "leaf: $cell is neither a variant nor a cell with a script"
    }
    return [dict create script $cell sizes {}]
}

# Merge a caller's sizes over a cell's defaults and check them
# A name that the defaults lack is an error, so a misspelt size never falls
# back to its default unseen.
proc leaf::parameters {cell sizes} {
    set defaults [${cell}_defaults]
    dict for {name value} $sizes {
        if {![dict exists $defaults $name]} {
            error "leaf: $cell has no parameter $name"
        }
    }
    return [${cell}_check [dict merge $defaults $sizes]]
}

# Refuse a value that is not a number
proc leaf::number {cell parameters name} {
    set value [dict get $parameters $name]
    if {![string is double -strict $value]} {
        error "leaf: $cell $name is not a number: $value"
    }
    return $value
}

# Refuse a size under the kit's minimum
proc leaf::check_least {cell parameters name least rule} {
    set value [number $cell $parameters $name]
    if {$value < $least} {
        error "leaf: $cell $name is under the kit's $least um minimum ($rule): $value"
    }
}

# Refuse a finger count that is not a whole number of at least 1
# The pattern also refuses a leading zero, which Tcl would read as octal.
proc leaf::check_fingers {cell parameters name} {
    set value [dict get $parameters $name]
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "leaf: $cell $name is not a whole number of at least 1: $value"
    }
}

# Refuse an illegal MOS finger width, length or finger count
# A device without a count of its own, such as a fixed switch, leaves
# fingers out.
proc leaf::check_mos {cell parameters width length {fingers ""}} {
    variable least_finger
    variable gate_length
    check_least $cell $parameters $width $least_finger Cnt.c
    check_least $cell $parameters $length $gate_length Gat.a1
    if {$fingers ne ""} {
        check_fingers $cell $parameters $fingers
    }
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
# The pads overhang the box by the metal1 endcap, which leaves 0.085 um round
# the 0.19 um cut, over the 0.05 um of V1.c1 and M2.c1.
proc leaf::via {x y} {
    variable via_size
    variable metal_endcap
    set half [expr {$via_size / 2.0}]
    set pad [expr {$half + $metal_endcap}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a metal1 strap over a strip from y0 to y1
proc leaf::strap {xc y0 y1} {
    variable strap_half_width
    rect metal1 [expr {$xc - $strap_half_width}] $y0 [expr {$xc + $strap_half_width}] $y1
}

# Strap a strip down to a track below its row
proc leaf::strip_to_track {row_bottom xc track} {
    variable strap_overlap
    strap $xc $track [expr {$row_bottom + $strap_overlap}]
    via $xc $track
}

# Magic types of each kind of MOS row
# Each kind gives its diffusion, its diffusion contact and its device. The
# kit holds a thick-oxide device to the thin values of Cnt.f and Gat.c, so
# a thick-oxide row differs only in its types, which Magic needs to write
# the ThickGateOx marker and to extract an sg13_hv_pmos.
namespace eval leaf {
    variable row_types {
        nmos {ndiff ndiffc nmos}
        pmos {pdiff pdiffc pmos}
        hvpmos {hvpdiff hvpdc hvpfet}
    }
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
    variable row_types

    if {![dict exists $row_types $kind]} {
        error "leaf: a MOS row is one of [join [dict keys $row_types] {, }], not $kind"
    }
    lassign [dict get $row_types $kind] diffusion cut device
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
        rect $device $g0 $y0 $g1 $y1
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
    variable gate_bar_half_length
    variable poly_enclosure
    variable contact
    variable metal_endcap
    set x0 [lindex $gates 0 0]
    set x1 [lindex $gates end 1]
    set centre [expr {($x0 + $x1) / 2.0}]
    set x0 [expr {min($x0, $centre - $gate_bar_half_length)}]
    set x1 [expr {max($x1, $centre + $gate_bar_half_length)}]
    set y1 [expr {$y + $gate_bar_height}]
    rect poly $x0 $y $x1 $y1

    # Cover the bar with one long contact, inset by the poly enclosure
    set inset [expr {($gate_bar_height - $contact) / 2.0}]
    set c0 [expr {$x0 + $poly_enclosure}]
    set c1 [expr {$x1 - $poly_enclosure}]
    contact polycont $c0 [expr {$y + $inset}] $c1 [expr {$y1 - $inset}]
    return [list [expr {$c0 - $metal_endcap}] [expr {$y + $inset - $metal_endcap}] \
        [expr {$c1 + $metal_endcap}] [expr {$y1 - $inset + $metal_endcap}]]
}

# Draw a substrate tap strip
# Returns the span of its contact as {x0 y0 x1 y1}, where the cell's vss pin
# goes.
proc leaf::ptap {x0 y0 x1 y1} {
    variable diffusion_end
    set span [list [expr {$x0 + $diffusion_end}] [expr {$y0 + $diffusion_end}] \
        [expr {$x1 - $diffusion_end}] [expr {$y1 - $diffusion_end}]]
    rect ptap $x0 $y0 $x1 $y1
    contact ptapc {*}$span
    return $span
}

# Check the cell with Magic's DRC and write its GDS
# Magic's own DRC runs first, so that a drawing slip stops the build here
# rather than in the kit's deck.
proc leaf::finish {cell} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        puts stderr [drc listall why]
        error "leaf: $cell has $errors Magic DRC errors"
    }
    set folder [file join [pwd] build gds]
    file mkdir $folder
    gds write [file join $folder $cell.gds]
    puts "leaf: wrote build/gds/$cell.gds"
}
