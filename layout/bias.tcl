# Bias tiler

# Take the sizes file from BIAS_SIZES
# Magic passes no arguments to a script.
if {![info exists env(BIAS_SIZES)]} {
    puts stderr "bias: BIAS_SIZES must name the bias sizes file"
    exit 1
}
set folder [file dirname [file normalize [info script]]]
set gds [file join [pwd] build gds]

# Build under a catch that exits 1
# Magic ends a batch script with status 0 even when the script fails.
if {[catch {
    # Plan the cell
    source [file join $folder bias_plan.tcl]
    source [file join $folder paint.tcl]
    set drawing [plan::bias [plan::bias_design $env(BIAS_SIZES)]]

    # Paint the cell
    paint::cell bias $drawing $gds
    puts "bias: wrote build/gds/bias.gds with [llength [dict get $drawing instances]] leaf cells"
} message]} {
    puts stderr "bias: failed: $message"
    exit 1
}
exit 0
