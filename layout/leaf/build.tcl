# Leaf cell build entry

# Magic ends a batch script with status 0 even when the script fails, so the
# cell script runs under a catch that turns any error into status 1. The cell
# comes from LEAF_CELL because Magic passes no arguments to a script.
set cell $env(LEAF_CELL)
if {[catch {source [file join [file dirname [info script]] $cell.tcl]} message]} {
    puts stderr "leaf: $cell failed: $message"
    exit 1
}
puts stderr "leaf: $cell wrote no layout"
exit 1
