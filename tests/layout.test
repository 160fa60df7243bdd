# Layout post-process tests

# These run on the GDS that `make leaf` wrote, copied, so the build is left
# as it was.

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
