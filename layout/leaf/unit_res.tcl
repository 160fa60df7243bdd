# Unit resistor layout

source [file join [file dirname [info script]] draw.tcl]

# Unit sizes
set width 1.0
set length 2.0

# Head geometry
# The contact sits 0.2 um from the body and the poly runs 0.07 um past it,
# which makes the 0.43 um head that the kit's rppd model calls lhead.
set head 0.43
set head_contact 0.20

# Floor plan
# The body is vertical with head a on top and head b below. The tap row sits
# far enough below head b that its implant keeps the kit's 0.31 um from the
# resistor's EXTBlock.
set margin 0.5
set cell_width [expr {$width + 2 * $margin}]
set tap_bottom -1.8
set tap_top -1.2

load unit_res -silent
box 0 0 0 0

# Draw body and heads
set x0 $margin
set x1 [expr {$margin + $width}]
leaf::rect rppd $x0 0 $x1 $length
leaf::rect poly $x0 $length $x1 [expr {$length + $head}]
leaf::rect poly $x0 [expr {-$head}] $x1 0

# Contact both heads
set c0 [expr {$x0 + 0.07}]
set c1 [expr {$x1 - 0.07}]
set top [expr {$length + $head_contact}]
set bottom [expr {-$head_contact}]
leaf::contact polycont $c0 $top $c1 [expr {$top + $leaf::contact}]
leaf::contact polycont $c0 [expr {$bottom - $leaf::contact}] $c1 $bottom

# Label heads and tap
set m0 [expr {$c0 - $leaf::metal_endcap}]
set m1 [expr {$c1 + $leaf::metal_endcap}]
leaf::pin a metal1 $m0 [expr {$top - $leaf::metal_endcap}] $m1 [expr {$top + $leaf::contact + $leaf::metal_endcap}]
leaf::pin b metal1 $m0 [expr {$bottom - $leaf::contact - $leaf::metal_endcap}] $m1 [expr {$bottom + $leaf::metal_endcap}]
leaf::ptap 0 $tap_bottom $cell_width $tap_top
leaf::pin vss metal1 0.07 [expr {$tap_bottom + 0.07}] [expr {$cell_width - 0.07}] [expr {$tap_top - 0.07}]

leaf::finish unit_res
