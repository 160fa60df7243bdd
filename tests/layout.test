# Built layout tests

# These read the GDS that `make leaf` wrote, and run extblock on copies, so
# the build is left as it was.

source [file join [file dirname [info script]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root layout leaf extblock.py]
set work [run_folder layout]
file mkdir $work

# Run extblock on a copy of one built cell
proc extblock_copy {cell} {
    global root python script work
    set copy [file join $work $cell.gds]
    file copy -force [file join $root build gds $cell.gds] $copy
    return [exec $python $script $copy 2>@1]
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

test built-missing {reading a cell that was never built fails} -body {
    built unit_pair_013
} -returnCodes error -match glob -result {*unit_pair_013.gds*}

test extblock-resistor {extblock covers the one resistor of unit_res} -body {
    extblock_copy unit_res
} -match glob -result {extblock: *unit_res.gds: 1 EXTBlock shapes}

test extblock-no-resistor {extblock refuses a layout with no resistor} -body {
    extblock_copy unit_pair
} -returnCodes error -match glob -result {*has no rppd body on PolyRes*}

test extblock-missing {extblock refuses a missing layout} -body {
    exec $python $script [file join $work nowhere.gds] 2>@1
} -returnCodes error -match glob -result {*Unable to open file*nowhere.gds*}

cleanupTests
