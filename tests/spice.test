package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

set work [file join build test spice]
file delete -force $work

proc run_deck {name deck} {
    global work
    set dir [suksize::spice::prepare [file join $work $name] $deck]
    suksize::spice::run_all [list [list $name $dir]] 1 0
}

test spice-runs "a deck that prints a figure runs and its log is kept" -body {
    set logs [run_deck plain "* divider\nR1 a 0 1k\nR2 a b 1k\nV1 b 0 2\n.control\nop\nlet va = v(a)\necho \"va = \$&va\"\n.endc\n.end\n"]
    list [format %.3f [dict get [suksize::figures [dict get $logs plain]] va]] \
        [file exists [file join $work plain run.log]]
} -result {1.000 1}

test spice-timeout "a run that outlasts its time-out fails instead of stalling the batch" -setup {
    set saved $suksize::spice::run_timeout
    set suksize::spice::run_timeout 1
} -body {
    run_deck slow "* long transient\nR1 a 0 1k\nV1 a 0 sin(0 1 1meg)\n.control\ntran 1p 10m\n.endc\n.end\n"
} -cleanup {
    set suksize::spice::run_timeout $saved
} -returnCodes error -match glob -result {ngspice failed: slow: exit*}

test spice-error "a deck with a line that ngspice drops fails" -body {
    run_deck broken "* broken\nR1 a 0\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice failed: broken:*}

test spice-measure-error "a failed measure that later lines use voids the run" -body {
    run_deck measure "* no crossing\nR1 a 0 1k\nV1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\n.control\ntran 10p 30n\nmeas tran t1 when v(a)=2 cross=1\nlet late = t1*1e9\necho \"late = \$&late\"\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice failed: measure: error: Error*}

test spice-fault-line "an Error line is a fault, a word that only begins with Error is not" -body {
    list [suksize::spice::fault "x\nError: no such vector t1\n"] [suksize::spice::fault "Errors = 0\n"]
} -result {{Error: no such vector t1} {}}

cleanupTests
