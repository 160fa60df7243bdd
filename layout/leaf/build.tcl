# Leaf cell build entry

# Take the cell from LEAF_CELL
# Magic passes no arguments to a script.
if {![info exists env(LEAF_CELL)]} {
    puts stderr "leaf: LEAF_CELL names no cell to build"
    exit 1
}
set cell $env(LEAF_CELL)
set folder [file dirname [info script]]

# Build under a catch that turns any error into status 1
# Magic ends a batch script with status 0 even when the script fails.
if {[catch {
    # Find the script and sizes of the cell
    source [file join $folder draw.tcl]
    set recipe [leaf::recipe $cell]
    set script [dict get $recipe script]

    # Read the script's procedures
    source [file join $folder $script.tcl]

    # Merge and check the unit sizes
    set parameters [leaf::parameters $script [dict get $recipe sizes]]
    puts "leaf: $cell drawn by $script at $parameters"

    # Draw into a fresh cell named after the cell, not the script
    load $cell -silent
    box 0 0 0 0
    leaf::${script}_draw $parameters

    # Check and write the GDS
    leaf::finish $cell
} message]} {
    puts stderr "leaf: $cell failed: $message"
    exit 1
}
exit 0
