source [file join [file dirname [info script]] .. sample.tcl]
