# Match histogram tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root benches leaf histogram.tcl]

set folder [run_folder histogram]
file mkdir $folder

# Read the first bytes of a file
proc signature {path} {
    set handle [open $path rb]
    set bytes [read $handle 4]
    close $handle
    return [binary encode hex $bytes]
}

test histogram-draw {a histogram of four samples gives their mean and sigma} -body {
    set picture [file join $folder four.png]
    set result [histogram::draw [histogram::read_samples [file join $root tests cases match_samples.csv]] $picture]
    puts [format "histogram: mean %.4f mV and sigma %.4f mV, by hand 2.5000 and 1.2910" \
        [dict get $result mean] [dict get $result sigma]]
    list [dict get $result count] [format %.4f [dict get $result mean]] \
        [format %.4f [dict get $result sigma]] [signature $picture] [glob -nocomplain -directory $folder four.*]
} -result [list 4 2.5000 1.2910 89504e47 [file join $folder four.png]]

test histogram-missing {a samples file that is not there fails} -body {
    histogram::read_samples [file join $root tests cases nowhere.csv]
} -returnCodes error -match glob -result {histogram: no samples at *nowhere.csv}

test histogram-header {a samples file in other units fails} -body {
    histogram::read_samples [file join $root tests cases match_header.csv]
} -returnCodes error -match glob -result {histogram: *match_header.csv does not begin with the header sample,match_mv}

test histogram-garbled {a sample that is no number fails} -body {
    histogram::read_samples [file join $root tests cases match_garbled.csv]
} -returnCodes error -match glob -result {histogram: *match_garbled.csv line 3 is not a sample number and a value: 2,4.0x}

test histogram-single {one sample has no sigma and fails} -body {
    histogram::draw [histogram::read_samples [file join $root tests cases match_single.csv]] \
        [file join $folder single.png]
} -returnCodes error -result {characterise: a sigma needs two values or more, not 1}

test histogram-no-gnuplot {a missing gnuplot fails} -body {
    set histogram::gnuplot no-such-gnuplot
    histogram::draw {1.0 2.0 3.0} [file join $folder missing.png]
} -cleanup {
    set histogram::gnuplot gnuplot
} -returnCodes error -match glob -result {histogram: gnuplot failed on *missing.gp: *}

test histogram-usage {the command refuses a missing argument} -body {
    exec tclsh [file join $root benches leaf histogram.tcl] [file join $root tests cases match_samples.csv]
} -returnCodes error -result {usage: tclsh benches/leaf/histogram.tcl samples.csv picture.png}

cleanupTests
