# Structure study command tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root sizer study.tcl]

# Chosen chain
# A form with no passing section type keeps a chain without sections.
set empty [dict create form {{6 6 6 6} {6 6} {6} {3}} sections {}]
set full [dict create form {{12 12} {6 6} {6} {3}} sections {{name 12db} {name 6db} {name 3db}}]

test chosen-empty-first {an empty chain ahead of a full one is passed over} -body {
    dict get [study::first_chain [list $empty $full]] form
} -result {{12 12} {6 6} {6} {3}}

test chosen-full-first {a full chain ahead of an empty one is taken} -body {
    dict get [study::first_chain [list $full $empty]] form
} -result {{12 12} {6 6} {6} {3}}

test chosen-first-of-two {of two full chains the first, the better, is taken} -body {
    set other [dict replace $full form {{6 6 6 6} {12} {6} {3}}]
    dict get [study::first_chain [list $empty $other $full]] form
} -result {{6 6 6 6} {12} {6} {3}}

test chosen-none {a study whose chains are all empty fails} -body {
    study::first_chain [list $empty $empty]
} -returnCodes error -result {study: no chain of the study has sections}

cleanupTests
