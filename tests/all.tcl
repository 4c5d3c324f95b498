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

# LISTED MISSES
set misses [file join $here misses.txt]
if {[file exists $misses]} {
    puts "\n==== listed misses"
    set channel [open $misses r]
    set lines [split [read $channel] \n]
    close $channel
    set env(SUKSIZE_MISSES) 1
    foreach line $lines {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set reason [lassign $line file name]
        catch {exec [info nameofexecutable] [file join $here $file] -match $name 2>@1} output
        if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> passed failures] && $passed + $failures == 1} {
            set outcome [expr {$failures ? "still fails" : "passes now"}]
        } else {
            set outcome "did not run"
        }
        puts "$file $name: $outcome ([join $reason])"
    }
    unset env(SUKSIZE_MISSES)
}

puts ""
if {[llength $broken] > 0} {
    puts "FAILED: [join $broken {, }]"
    exit 1
}
puts "all [llength $files] test files passed"
