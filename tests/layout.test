# Built layout tests

source [file join [file dirname [info script]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root layout leaf extblock.py]
set work [run_folder layout]
file mkdir $work

# Change one layer of a GDS in place
# The change is clear, to drop the layer's shapes, shift dy, to move them up
# by dy um, or from layer datatype, to add the shapes of another layer.
set layer_editor {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
target = layout.layer(int(sys.argv[2]), int(sys.argv[3]))
change = sys.argv[4]
for cell in layout.each_cell():
    shapes = cell.shapes(target)
    if change == "clear":
        shapes.clear()
    elif change == "shift":
        shapes.transform(db.Trans(0, round(float(sys.argv[5]) / layout.dbu)))
    elif change == "from":
        shapes.insert(db.Region(cell.shapes(layout.layer(int(sys.argv[5]), int(sys.argv[6])))))
    else:
        sys.exit(f"layer editor: no change {change}")
layout.write(sys.argv[1])
}

# Copy one built cell without what extblock adds
# The build has already run extblock on the built cell, so the copy drops
# its EXTBlock (111/0) and nSD (7/0) before extblock runs on it again.
proc bare_copy {cell} {
    global root python work layer_editor
    set copy [file join $work $cell.gds]
    file copy -force [file join $root build gds $cell.gds] $copy
    foreach layer {111 7} {
        exec $python -c $layer_editor $copy $layer 0 clear 2>@1
    }
    return $copy
}

# Run extblock on a copy of one built cell
proc extblock_copy {cell} {
    global python script
    return [exec $python $script [bare_copy $cell] 2>@1]
}

# Read the resistor layers of a GDS
# The implant is the pSD (14/0) over the PolyRes (128/0) body, as extblock
# finds it. Areas are in um2.
set resistor_reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()
body = region(128)
extblock = region(111)
nsd = region(7)
implant = region(14).interacting(body)
area = layout.dbu ** 2
print("body %.4f uncovered %.4f extblock %d nsd %d apart %.4f" % (body.area() * area,
    (body - extblock).area() * area, extblock.count(), nsd.count(), (nsd ^ implant).area() * area))
}

# Check the resistor layers of a GDS that extblock wrote
# EXTBlock (111/0) must cover the body. Under rhigh nSD must be the very
# implant, and under rppd there must be no nSD.
proc resistor_layers {path model} {
    global python resistor_reader
    set figures [exec $python -c $resistor_reader $path 2>@1]
    set number {([0-9]+\.[0-9]+)}
    if {![regexp "^body $number uncovered $number extblock (\\d+) nsd (\\d+) apart $number\$" $figures \
            -> body uncovered extblock nsd apart]} {
        error "layout: the resistor reader printed '$figures' for $path"
    }
    puts "layout: [file tail $path] $model, $figures"
    set faults {}
    if {!($body > 0)} {
        lappend faults "no PolyRes body"
    }
    if {$extblock == 0} {
        lappend faults "no EXTBlock"
    } elseif {$uncovered > 0} {
        lappend faults "$uncovered um2 of the body outside EXTBlock"
    }
    if {$model eq "rhigh" && $nsd == 0} {
        lappend faults "no nSD"
    } elseif {$model eq "rhigh" && $apart > 0} {
        lappend faults "nSD and the implant $apart um2 apart"
    } elseif {$model eq "rppd" && $nsd > 0} {
        lappend faults "nSD under rppd"
    }
    return $faults
}

# Read a built cell's name, pins and gate lengths
# The gate is Activ (1/0) under GatPoly (5/0), and its x extent is the
# length because every leaf draws its fingers vertical.
set reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
pins = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            pins.add(shape.text_string)
activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
lengths = {round(gate.bbox().width() * layout.dbu, 3) for gate in (activ & poly).merged().each()}
print(top.name, "pins", *sorted(pins), "lengths", *sorted(lengths))
}

# Read one built cell
proc built {cell} {
    global root python reader
    return [exec $python -c $reader [file join $root build gds $cell.gds] 2>@1]
}

test unit_pair_130-built {unit_pair_130 is its own cell with the unit_pair pins at 0.13 um} -body {
    built unit_pair_130
} -result {unit_pair_130 pins da db ga gb sa sb vss lengths 0.13}

test unit_pair-built {unit_pair stays at 0.5 um beside its variant} -body {
    built unit_pair
} -result {unit_pair pins da db ga gb sa sb vss lengths 0.5}

test tap_pullup-built {tap_pullup has its four pins and a gate at 0.13 um} -body {
    built tap_pullup
} -result {tap_pullup pins d g vdd vss lengths 0.13}

# Read a built cell's frame
# The width is that of its tap, which runs the full cell, and each metal2
# pin gives the centre of a full-width track.
set frame_reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
tap = db.Region(top.begin_shapes_rec(layout.layer(40, 0))).merged()
widest = max(tap.each(), key=lambda polygon: polygon.bbox().width())
tracks = []
for shape in top.shapes(layout.layer(10, 25)).each():
    if shape.is_text():
        tracks.append("%s %.3f" % (shape.text_string, shape.text_dpos.y))
print("width %.3f" % (widest.bbox().width() * layout.dbu), "tracks", " ".join(sorted(tracks)))
}

# Give a frame of the floor plan in the reader's form
proc planned_frame {cell} {
    set frame [dict get $plan::frames $cell]
    set tracks {}
    if {[dict exists $frame tracks]} {
        dict for {name y} [dict get $frame tracks] {
            lappend tracks [format "%s %.3f" $name $y]
        }
    }
    return [string trimright "width [format %.3f [dict get $frame width]] tracks [join [lsort $tracks] { }]"]
}

source [file join $root layout plan.tcl]
foreach cell [dict keys $plan::frames] {
    test frame-$cell "the floor plan's frame of $cell matches the built cell" -body {
        set built [string trimright [exec $python -c $frame_reader [file join $root build gds $cell.gds] 2>@1]]
        set planned [planned_frame $cell]
        puts "  $cell: $built"
        expr {$built eq $planned ? "match" : "built '$built' against planned '$planned'"}
    } -result match
}

test frame-unit_res-heads {the floor plan's unit_res heads are metal1 boxes of the built cell} -body {
    set reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
metal = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
for polygon in metal.each():
    box = polygon.bbox()
    print("%.3f %.3f %.3f %.3f" % (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu))
}
    set boxes [split [string trim [exec $python -c $reader [file join $root build gds unit_res.gds] 2>@1]] \n]
    set missing {}
    foreach heads [list $plan::head_top $plan::head_bottom] {
        set box [format "%.3f %.3f %.3f %.3f" $plan::head_left [lindex $heads 0] $plan::head_right [lindex $heads 1]]
        if {$box ni $boxes} {
            lappend missing $box
        }
    }
    set missing
} -result {}

# Read a built cell's box
set box_reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print("%.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))
}

foreach type {6db 3db} {
    test area-section_$type "the floor plan's area of section_$type is the built cell's within 2 %" -body {
        set drawing [plan::section [plan::design [file join $root build sizes ifvga.tcl] $type]]
        lassign [dict get $drawing bounds] x0 y0 x1 y1
        set planned [expr {($x1 - $x0) * ($y1 - $y0)}]
        lassign [exec $python -c $box_reader [file join $root build gds section_$type.gds] 2>@1] bx0 by0 bx1 by1
        set built [expr {($bx1 - $bx0) * ($by1 - $by0)}]
        puts [format "  section_%s: %.0f um2 planned, %.0f um2 built" $type $planned $built]
        expr {abs($planned / $built - 1.0) <= 0.02}
    } -result 1
}

test frame-changed {a frame one track off fails} -body {
    set built [exec $python -c $frame_reader [file join $root build gds tail_switch.gds] 2>@1]
    set saved $plan::frames
    dict set plan::frames tail_switch tracks en 9.2
    set planned [planned_frame tail_switch]
    set plan::frames $saved
    expr {$built eq $planned}
} -result 0

test built-missing {reading a cell that was never built fails} -body {
    built unit_pair_013
} -returnCodes error -match glob -result {*unit_pair_013.gds*}

test extblock-resistor {extblock covers the one resistor of unit_res} -body {
    extblock_copy unit_res
} -match glob -result {extblock: *unit_res.gds: 1 EXTBlock shapes}

test extblock-rhigh {extblock covers bias_rhigh's resistor and repeats its pSD as nSD} -body {
    extblock_copy bias_rhigh
} -match glob -result {extblock: *bias_rhigh.gds: 1 EXTBlock shapes, 1 nSD shapes for rhigh}

test extblock-resistor-layers {the GDS that extblock writes for unit_res has the body under EXTBlock and no nSD} -body {
    extblock_copy unit_res
    resistor_layers [file join $work unit_res.gds] rppd
} -result {}

test extblock-rhigh-layers {the GDS that extblock writes for bias_rhigh has the body under EXTBlock and nSD equal to its pSD} -body {
    extblock_copy bias_rhigh
    resistor_layers [file join $work bias_rhigh.gds] rhigh
} -result {}

test extblock-layers-missing {an rhigh GDS without EXTBlock and nSD fails} -body {
    resistor_layers [bare_copy bias_rhigh] rhigh
} -result {{no EXTBlock} {no nSD}}

test extblock-layers-uncovered {an EXTBlock moved 1 um off the body fails} -body {
    extblock_copy unit_res
    set path [file join $work unit_res.gds]
    exec $python -c $layer_editor $path 111 0 shift 1.0 2>@1
    resistor_layers $path rppd
} -match glob -result {{0.* um2 of the body outside EXTBlock}}

test extblock-layers-shifted {an nSD moved 0.1 um off the rhigh implant fails} -body {
    extblock_copy bias_rhigh
    set path [file join $work bias_rhigh.gds]
    exec $python -c $layer_editor $path 7 0 shift 0.1 2>@1
    resistor_layers $path rhigh
} -match glob -result {{nSD and the implant * um2 apart}}

test extblock-layers-rppd-nsd {an nSD over the rppd implant fails} -body {
    extblock_copy unit_res
    set path [file join $work unit_res.gds]
    exec $python -c $layer_editor $path 7 0 from 14 0 2>@1
    resistor_layers $path rppd
} -result {{nSD under rppd}}

test extblock-layers-garbled {a GDS that does not read fails} -body {
    set path [file join $work garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    resistor_layers $path rppd
} -returnCodes error -match glob -result {*garbled.gds*}

test extblock-no-schematic {extblock refuses a resistor cell whose schematic it cannot find} -body {
    set path [file join $work orphan_res.gds]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layout.top_cell().name = "orphan_res"
layout.write(sys.argv[2])
} [file join $root build gds unit_res.gds] $path
    exec $python $script $path 2>@1
} -returnCodes error -match glob -result {*has no schematic*orphan_res.spice*}

test extblock-no-resistor {extblock refuses a layout with no resistor} -body {
    extblock_copy unit_pair
} -returnCodes error -match glob -result {*has no rppd body on PolyRes*}

test extblock-missing {extblock refuses a missing layout} -body {
    exec $python $script [file join $work nowhere.gds] 2>@1
} -returnCodes error -match glob -result {*Unable to open file*nowhere.gds*}

cleanupTests
