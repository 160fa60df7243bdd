# Runner sample tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

test sample-pass {a test that passes} -body {
    expr {1 + 1}
} -result 2

test sample-fail {a test that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
