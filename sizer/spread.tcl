# Offset and noise runs

source [file join [file dirname [info script]] bench.tcl]

namespace eval spread {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build spread]
    variable decks [dict create \
        offset [file join $root benches section offset.sp] \
        noise [file join $root benches section noise.sp]]

    # Bench conditions and their corner names
    variable condition_keys {mos res cap supply temp reference cascode
        bleed_reference input_level}
    variable corners [dict create mos {tt ss ff} res {typ wcs bcs} cap {typ wcs bcs}]

    # Bench figures
    # The noise deck prints its frequency to seven figures, 10 Hz at 70 MHz,
    # and its sweep's neighbours lie 1 MHz away, so 1 kHz tells them apart.
    variable output_load 150e-15
    variable source_resistance 50
    variable noise_frequency 70e6
    variable frequency_tolerance 1e3

    # Figures of the finished offset runs, by run name
    variable offset_figures [dict create]
    variable offset_names {}
}

# Check a count that must be a whole number
proc spread::whole {what value least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "spread: $what must be a whole number of at least $least, not '$value'"
    }
    return $value
}

# Check a dict argument
proc spread::dictionary {what value} {
    if {[catch {dict size $value}]} {
        error "spread: $what is not a dict: $value"
    }
    return $value
}

# Check the bench conditions
# Both benches run the high state, so a state other than high is refused
# rather than quietly run in the high state.
proc spread::check_conditions {conditions} {
    variable condition_keys
    variable corners
    dictionary conditions $conditions
    foreach key $condition_keys {
        if {![dict exists $conditions $key]} {
            error "spread: the conditions lack $key"
        }
    }
    dict for {key value} $conditions {
        if {$key ni $condition_keys && $key ne "state"} {
            error "spread: unknown condition $key"
        }
    }

    # Check the corner names
    dict for {key names} $corners {
        set name [dict get $conditions $key]
        if {$name ni $names} {
            error "spread: $key must be one of [join $names {, }], not '$name'"
        }
    }

    # Check the numbers
    bench::number temp [dict get $conditions temp]
    foreach key {supply reference} {
        if {[bench::number $key [dict get $conditions $key]] <= 0} {
            error "spread: $key must be above 0, not [dict get $conditions $key]"
        }
    }
    foreach key {cascode bleed_reference input_level} {
        if {[bench::number $key [dict get $conditions $key]] < 0} {
            error "spread: $key must not be below 0, not [dict get $conditions $key]"
        }
    }
    if {[dict exists $conditions state] && [dict get $conditions state] ne "high"} {
        error "spread: the offset and noise benches run the high state, not '[dict get $conditions state]'"
    }
    return $conditions
}

# Check the designs of one bench
# schematic.tcl checks each design's sizes, so only the list and the names that
# the bench places are checked here.
proc spread::check_designs {designs} {
    if {[llength $designs] == 0} {
        error "spread: no section designs given"
    }
    foreach design $designs {
        dictionary design $design
        if {![dict exists $design name]} {
            error "spread: a design has no name: $design"
        }
    }
    return $designs
}

# Check the bleed against its reference
# schematic.tcl draws every bleed finger at its own fixed length and the bench
# makes pbias from one such finger, so a design that asks for another
# bleed_l is refused. A bleed needs a bleed reference and the reverse.
proc spread::bleed_length {designs conditions} {
    set length $schematic::bleed_length
    set bleeds 0
    foreach design $designs {
        set name [dict get $design name]
        set fingers [expr {[dict exists $design bleed] ? [dict get $design bleed] : 0}]
        whole "bleed of $name" $fingers 0
        if {$fingers == 0} {
            continue
        }
        incr bleeds
        if {[dict exists $design bleed_l]} {
            set asked [bench::number "bleed_l of $name" [dict get $design bleed_l]]
            if {abs($asked - $length) > 1e-12} {
                error "spread: design $name asks for a bleed_l of $asked m, and schematic.tcl draws the bleed at $length m"
            }
        }
    }
    set reference [dict get $conditions bleed_reference]
    if {$bleeds > 0 && $reference == 0} {
        error "spread: a design has a bleed and the bleed reference is 0"
    }
    if {$bleeds == 0 && $reference > 0} {
        error "spread: the bleed reference is $reference A and no design has a bleed"
    }
    return $length
}

# Write a text file
proc spread::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Fill the deck parameters from the conditions
proc spread::parameters {conditions bleed_length} {
    set parameters [dict create]
    foreach key {temp supply reference cascode bleed_reference input_level} {
        dict set parameters $key [dict get $conditions $key]
    }
    dict set parameters bleed_length $bleed_length
    return $parameters
}

# Write the shared inputs of a bench
# The section netlist includes the leaf cells by their bare names, so their
# schematics go into each run folder beside it. Returns the input paths.
proc spread::inputs {folder designs instances name} {
    file mkdir $folder
    set netlist [file join $folder section.spice]
    schematic::section_file $netlist $designs
    ngspice::netlist $netlist
    set placement [write [file join $folder $name] $instances]
    return [concat [list $netlist $placement] [schematic::leaf_files]]
}

# Place a chain of sections
# Section k drives s<k>p and s<k>n, and the last one drives outp and outn.
proc spread::chain {designs} {
    set lines [list "* section chain"]
    set count [llength $designs]
    set inputs {inp inn}
    set index 0
    foreach design $designs {
        incr index
        set outputs [expr {$index == $count ? {outp outn} : [list s${index}p s${index}n]}]
        lappend lines [format "xsection%d %s %s vdd 0 nbias ncas pbias gh gl section_%s" \
            $index $inputs $outputs [dict get $design name]]
        set inputs $outputs
    }
    return "[join $lines \n]\n"
}

# Mean and sample standard deviation of a list
proc spread::statistics {values} {
    set sigma [characterise::sigma $values]
    return [list [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] $sigma]
}

# Keep the figures of one finished offset run
# Called by the runner, so an error here fails that run.
proc spread::keep_offset {name folder log} {
    variable offset_figures
    variable offset_names
    dict set offset_figures $name [ngspice::figures $log $offset_names]
}

# Run the offset Monte Carlo of a DC-coupled chain
# The kit's mismatch sections draw every device and resistor once a run, so
# each sample is one run with its own seed, seed_base + index. The sigma is
# taken about the samples' own mean. res_<res>_mismatch draws every rppd
# about one sigma rather than zero, a shift shared by every resistor, so it
# moves the output level and the gains slightly but not the spread.
# Returns a dict of samples, mean and sigma of the last output in V, the
# sigma of each section's output in chain order, the seeds and the CSV.
proc spread::offset {designs conditions samples seed_base workers {folder ""}} {
    variable build
    variable decks
    variable output_load
    variable offset_figures
    variable offset_names
    if {$folder eq ""} {
        set folder [file join $build offset]
    }

    # Check the arguments
    whole samples $samples 2
    whole seed_base $seed_base 1
    ngspice::workers $workers
    check_conditions $conditions
    check_designs $designs
    set length [bleed_length $designs $conditions]
    set count [llength $designs]

    # Write the netlist and the chain
    file delete -force $folder
    set inputs [inputs [file join $folder inputs] $designs [chain $designs] chain.spice]

    # Fill the deck
    set parameters [parameters $conditions $length]
    dict set parameters load $output_load
    dict set parameters sections $count
    set sections [dict create \
        cornerMOSlv.lib mos_[dict get $conditions mos]_mismatch \
        cornerRES.lib res_[dict get $conditions res]_mismatch \
        cornerCAP.lib cap_[dict get $conditions cap]]
    set deck [ngspice::fill [dict get $decks offset] $parameters $sections]

    # Run the samples
    set offset_names [list output]
    for {set index 1} {$index <= $count} {incr index} {
        lappend offset_names section_$index
    }
    set offset_figures [dict create]
    set runs {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend runs [dict create name sample_$index folder [file join $folder sample_$index] \
            deck $deck seed [expr {$seed_base + $index}] inputs $inputs]
    }
    puts "spread: $samples offset samples of a $count-section chain on $workers workers"
    flush stdout
    set failed [ngspice::run_all $runs $workers [namespace current]::keep_offset]
    if {[llength $failed] > 0} {
        error "spread: offset runs failed: [join [lsort -dictionary $failed] { }]"
    }

    # Gather the samples in seed order
    set columns [dict create]
    set rows [list [join [concat sample seed [lmap name $offset_names {string cat $name _v}]] ,]]
    for {set index 0} {$index < $samples} {incr index} {
        set figures [dict get $offset_figures sample_$index]
        set row [list $index [expr {$seed_base + $index}]]
        foreach name $offset_names {
            dict lappend columns $name [dict get $figures $name]
            lappend row [dict get $figures $name]
        }
        lappend rows [join $row ,]
    }
    set csv [write [file join $folder offset_samples.csv] "[join $rows \n]\n"]

    # Take the sigmas
    set outputs [dict get $columns output]
    set section_sigmas [lmap name [lrange $offset_names 1 end] {
        lindex [statistics [dict get $columns $name]] 1
    }]
    lassign [statistics $outputs] mean sigma
    puts [format "spread: output offset sigma %.3f mV, mean %.3f mV over %d samples" \
        [expr {1e3 * $sigma}] [expr {1e3 * $mean}] $samples]
    return [dict create samples $outputs mean $mean sigma $sigma \
        section_sigmas $section_sigmas seeds [lmap run $runs {dict get $run seed}] csv $csv]
}

# Place the section under test and its load
# The load is {} for none, {capacitance C} for C from each output to ground,
# or {section design state high|low} for a section with its own state lines
# and 150 fF on each of its outputs, as in the AC bench. Returns the
# placement text and the designs it uses.
proc spread::load {design load} {
    variable output_load
    set lines [list "* section under test and its load" \
        "xdut inp inn outp outn vdd 0 nbias ncas pbias gh gl section_[dict get $design name]"]
    set designs [list $design]
    lassign [bench::load_form $load] kind value state
    if {$kind eq "capacitance"} {
        lappend lines "cloadp outp 0 $value" "cloadn outn 0 $value"
    } elseif {$kind eq "section"} {
        lassign [dict get {high {{{supply}} 0} low {0 {{supply}}}} $state] high low
        lappend lines \
            "xload outp outn loadp loadn vdd 0 nbias ncas pbias loadgh loadgl section_[dict get $value name]" \
            "vloadgh loadgh 0 $high" "vloadgl loadgl 0 $low" \
            "cloadp loadp 0 $output_load" "cloadn loadn 0 $output_load"
        lappend designs $value
    }
    return [list "[join $lines \n]\n" $designs]
}

# Run the noise bench of one section
# source_noise 0 makes the two 50 ohm source resistors noiseless, so the
# input-referred noise is the section's own; 1 keeps their 4kT 100 ohm in.
proc spread::noise_run {design conditions load folder source_noise} {
    variable decks
    variable source_resistance
    variable noise_frequency
    variable frequency_tolerance
    check_conditions $conditions
    check_designs [list $design]
    lassign [load $design $load] placement designs
    check_designs $designs
    set length [bleed_length $designs $conditions]

    # Write the netlist and the placement
    file delete -force $folder
    set inputs [inputs [file join $folder inputs] $designs $placement dut.spice]

    # Fill the deck and run it
    set parameters [parameters $conditions $length]
    dict set parameters rsource $source_resistance
    dict set parameters source_noise $source_noise
    set sections [dict create \
        cornerMOSlv.lib mos_[dict get $conditions mos] \
        cornerRES.lib res_[dict get $conditions res] \
        cornerCAP.lib cap_[dict get $conditions cap]]
    set deck [ngspice::fill [dict get $decks noise] $parameters $sections]
    puts "spread: noise run of section_[dict get $design name]"
    flush stdout
    set log [ngspice::run [file join $folder run] $deck 1 $inputs]
    set figures [ngspice::figures $log {noise_frequency input_noise_70mhz
        output_noise_70mhz gain_70mhz noise_resistance}]

    # Check the frequency point
    set frequency [dict get $figures noise_frequency]
    if {abs($frequency - $noise_frequency) > $frequency_tolerance} {
        error "spread: the noise run read its figures at $frequency Hz, not $noise_frequency Hz"
    }
    dict unset figures noise_frequency
    return $figures
}

# Run the input noise of one section
# Returns a dict of input_noise_70mhz and output_noise_70mhz in V/sqrt(Hz),
# gain_70mhz in V/V and noise_resistance in ohm at the run's temperature.
proc spread::noise {design conditions load {folder ""}} {
    variable build
    if {$folder eq ""} {
        set folder [file join $build noise]
    }
    set figures [noise_run $design $conditions $load $folder 0]
    puts [format "spread: input noise %.3f nV/sqrt(Hz), %.0f ohm, gain %.3f at 70 MHz" \
        [expr {1e9 * [dict get $figures input_noise_70mhz]}] \
        [dict get $figures noise_resistance] [dict get $figures gain_70mhz]]
    return $figures
}
