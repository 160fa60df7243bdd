# Size command tests

source [file join [file dirname [info script]] common.tcl]

set work [run_folder size_planted]
set tree [file join $work tree]
set out [file join $work out]
set doc [file join $work doc]
file delete -force $work
file mkdir $tree

# Copy the tree and link the built tables
# The bias sizing runs the header bench of benches/, so that is copied too.
foreach folder {sizer bin specs sizes layout cells signoff benches} {
    file copy [file join $root $folder] [file join $tree $folder]
}
file mkdir [file join $tree build]
file link -symbolic [file join $tree build gmid] [file join $root build gmid]

# Plant the error in the report writer
puts "size: planting tests/cases/size_report_error.patch in $tree"
exec patch --quiet [file join $tree sizer reports.tcl] [file join $root tests cases size_report_error.patch]

# Seed the earlier outputs
# Each file is copied alone, since a copied folder could be a link into
# the build. Every file gets the time stamp of 2001-09-09, so that a file
# written again with the same text still shows.
foreach {from to} [list [file join $root build sizes] [file join $out sizes] \
        [file join $root build cells] [file join $out cells]] {
    file mkdir $to
    foreach path [glob -directory $from *] {
        file copy $path $to
    }
}
file mkdir $doc
file copy [file join $root doc sizing_report.md] $doc
set stamp 1000000000

# Read every file of the output folders with its time stamp
# Hidden files count, so that no temporary file escapes.
proc outputs {} {
    global out doc
    set files [dict create]
    foreach folder [list $out [file join $out sizes] [file join $out cells] $doc] {
        foreach path [lsort [glob -nocomplain -directory $folder * .*]] {
            if {[file tail $path] in {. ..} || [file isdirectory $path]} {
                continue
            }
            set handle [open $path rb]
            dict set files $path [list [file mtime $path] [read $handle]]
            close $handle
        }
    }
    return $files
}

foreach path [dict keys [outputs]] {
    file mtime $path $stamp
}
set before [outputs]
puts "size: seeded [dict size $before] outputs in $work"

# Run the planted size command
set errors [file join $work size.stderr]
set command [list tclsh [file join $tree bin veestepsizer] size [file join $tree specs ifvga.tcl] \
    -out $out -report [file join $doc sizing_report.md] -workers 2]
puts "size: running [join $command]"
set pipe [open |[concat $command [list 2> $errors]]]
while {[gets $pipe line] >= 0} {
    puts "  $line"
}
if {[catch {close $pipe} message details]} {
    set code [dict get $details -errorcode]
    set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
} else {
    set status 0
}
set handle [open $errors]
set error_lines [split [string trimright [read $handle] \n] \n]
close $handle
set after [outputs]
puts "size: status $status, [llength $error_lines] lines on the error stream, [dict size $after] files after the run"

test size-planted-seeded {the earlier outputs hold the sizes, predictions, bias sizes, schematics and report} -body {
    lsort [lmap path [dict keys $before] {file tail $path}]
} -match glob -result {bias.spice ifvga.tcl ifvga_bias.tcl ifvga_predicted.tcl section_*.spice sizing_report.md}

test size-planted-status {an error in the report writer stops the size command with a non-zero status} -body {
    expr {[string is integer -strict $status] && $status != 0}
} -result 1

test size-planted-message {the size command prints the error as one line starting size:} -body {
    puts "size: error stream [join $error_lines { | }]"
    list [llength $error_lines] [lindex $error_lines 0]
} -match glob -result {1 {size: reports: the report writer stops*}}

test size-planted-outputs {every earlier output keeps its text byte for byte and its time stamp} -body {
    set changed {}
    dict for {path entry} $before {
        if {![dict exists $after $path]} {
            lappend changed "[file tail $path] is gone"
        } elseif {[lindex [dict get $after $path] 1] ne [lindex $entry 1]} {
            lappend changed "[file tail $path] has other text"
        } elseif {[lindex [dict get $after $path] 0] != $stamp} {
            lappend changed "[file tail $path] was written again"
        }
    }
    set changed
} -result {}

test size-planted-temporaries {no temporary or other new file is left in the output folders} -body {
    lmap path [dict keys $after] {
        expr {[dict exists $before $path] ? [continue] : [file tail $path]}
    }
} -result {}

cleanupTests
