# Match sample histogram

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    sizer characterise.tcl]

namespace eval histogram {
    variable gnuplot gnuplot
    variable bins_per_sigma 3
}

# Read the samples of a CSV in millivolts
proc histogram::read_samples {path} {
    if {![file readable $path]} {
        error "histogram: no samples at $path"
    }
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $rows 0] ne "sample,match_mv"} {
        error "histogram: $path does not begin with the header sample,match_mv"
    }
    set values {}
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        lassign [split $row ,] index value
        if {[llength [split $row ,]] != 2 || ![string is integer -strict $index]
                || ![string is double -strict $value]} {
            error "histogram: $path line $number is not a sample number and a value: $row"
        }
        lappend values $value
    }
    return $values
}

# Draw the histogram
# The bins are a third of a sigma wide, and the normal curve is scaled to
# the sample count, so both share the count axis.
proc histogram::draw {values picture} {
    variable gnuplot
    variable bins_per_sigma
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sigma [characterise::sigma $values]
    set width [expr {$sigma / $bins_per_sigma}]

    # Write the samples and the script beside the picture
    set base [file rootname $picture]
    set handle [open $base.dat w]
    puts $handle [join $values \n]
    close $handle
    set script [join [list \
        "set terminal pngcairo size 640,400 font 'sans,10'" \
        "set output '$picture'" \
        "set xlabel 'gate voltage difference (mV)'" \
        "set ylabel 'samples per bin'" \
        [format "set title 'unit\\_pair match, %d samples, mean %.3f mV, sigma %.3f mV'" $count $mean $sigma] \
        "set style fill solid 0.5 border -1" \
        "set key top right" \
        [format "width = %.9g" $width] \
        [format "mean = %.9g" $mean] \
        [format "sigma = %.9g" $sigma] \
        "bin(x) = width * (floor(x / width) + 0.5)" \
        "normal(x) = $count * width * exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * sqrt(2 * pi))" \
        "set samples 200" \
        "set xrange \[mean - 4.5 * sigma:mean + 4.5 * sigma\]" \
        "plot '$base.dat' using (bin(\$1)):(1.0) smooth frequency with boxes title 'samples', \\" \
        "     normal(x) with lines linewidth 2 title 'normal, same mean and sigma'"] \n]
    set handle [open $base.gp w]
    puts $handle $script
    close $handle

    # Run gnuplot and check the picture
    file delete $picture
    if {[catch {exec $gnuplot $base.gp 2>@1} message]} {
        error "histogram: gnuplot failed on $base.gp: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "histogram: gnuplot wrote no picture at $picture"
    }
    file delete $base.dat $base.gp
    return [dict create count $count mean $mean sigma $sigma]
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/leaf/histogram.tcl samples.csv picture.png"
        exit 2
    }
    lassign $argv samples picture
    if {[catch {histogram::draw [histogram::read_samples $samples] $picture} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "histogram: %d samples, mean %.3f mV, sigma %.3f mV" \
        [dict get $result count] [dict get $result mean] [dict get $result sigma]]
    puts "histogram: wrote $picture"
}
