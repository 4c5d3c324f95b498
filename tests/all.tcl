# Each test file runs in its own tclsh, and the summary line of each decides.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files under $here"
    exit 1
}

set broken {}
foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    set failed [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failures]} {
        lappend broken "$name: no tcltest summary"
        continue
    }
    if {$failures > 0 || $failed} {
        lappend broken "$name: $failures failed"
    }
}

puts ""
if {[llength $broken] > 0} {
    puts "FAILED: [join $broken {, }]"
    exit 1
}
puts "all [llength $files] test files passed"
