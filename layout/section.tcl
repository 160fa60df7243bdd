# Section tiler

# Draws one section cell from the leaf cells' GDS and the floor plan of
# layout/plan.tcl through layout/paint.tcl, and writes
# build/gds/<cell>.gds. The cell comes from SECTION_CELL and the sizes file
# from SECTION_SIZES, because Magic passes no arguments to a script. Magic ends a batch script with status 0 even when
# the script fails, so the build runs under a catch that exits 1.
if {![info exists env(SECTION_CELL)] || ![info exists env(SECTION_SIZES)]} {
    puts stderr "section: SECTION_CELL and SECTION_SIZES must name the cell and the sizes file"
    exit 1
}
set cell $env(SECTION_CELL)
set folder [file dirname [file normalize [info script]]]
set gds [file join [pwd] build gds]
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
