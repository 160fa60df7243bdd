# Section tiler

# Take the cell from SECTION_CELL and the sizes file from SECTION_SIZES
# Magic passes no arguments to a script.
if {![info exists env(SECTION_CELL)] || ![info exists env(SECTION_SIZES)]} {
    puts stderr "section: SECTION_CELL and SECTION_SIZES must name the cell and the sizes file"
    exit 1
}
set cell $env(SECTION_CELL)
set folder [file dirname [file normalize [info script]]]
set gds [file join [pwd] build gds]

# Build under a catch that exits 1
# Magic ends a batch script with status 0 even when the script fails.
if {[catch {
    # Plan the cell
    source [file join $folder plan.tcl]
    source [file join $folder paint.tcl]
    if {![regexp {^section_(.+)$} $cell -> type]} {
        error "section: $cell is not named section_<type>"
    }
    set drawing [plan::section [plan::design $env(SECTION_SIZES) $type]]

    # Paint the cell
    paint::cell $cell $drawing $gds
    puts "section: wrote build/gds/$cell.gds with [llength [dict get $drawing instances]] leaf cells"
} message]} {
    puts stderr "section: $cell failed: $message"
    exit 1
}
exit 0
