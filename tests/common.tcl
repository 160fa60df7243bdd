# Test set-up

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer characterise.tcl]

# Give each run folder a fresh place under build
proc run_folder {name} {
    global root
    return [file join $root build tests $name]
}

# Read a case file
proc case_text {name} {
    global root
    set handle [open [file join $root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}
