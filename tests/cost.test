package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

set setup [suksize::cost::setup [suksize::design::read designs/ctdsm.tcl]]
set netlist tests/cases/cost_ota.spice

proc suksize_run {args} {
    set failed [catch {exec tclsh bin/suksize {*}$args 2>@1} output]
    return [list $failed $output]
}

proc lines_matching {text pattern} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found $line
        }
    }
    return $found
}

proc waves {name} {
    return [suksize::cost::read_waves tests/cases/cost_waves_$name.txt]
}

proc rounded {worst} {
    lassign $worst volts output time
    return [list [format %.4f [expr {$volts * 1e3}]] $output [format %.3g [expr {$time * 1e9}]]]
}

# DECK

test deck-stages "three op-amp instances, each with its own bias sink" -body {
    set deck [suksize::cost::deck $setup $netlist limit200 1]
    list [lines_matching $deck {^XA\d}] [llength [lines_matching $deck {^IB\d vdd ibn\d 1e-05$}]]
} -result {{{XA1 vdd 0 s1p s1n x1p x1n vcm ibn1 ota} {XA2 vdd 0 s2p s2n x2p x2n vcm ibn2 ota} {XA3 vdd 0 s3p s3n x3p x3n vcm ibn3 ota}} 3}

test deck-chain "each integrator reads the previous one's outputs" -body {
    set deck [suksize::cost::deck $setup $netlist limit200 1]
    list [llength [lines_matching $deck {^XR2\dP x1p s2p 0 }]] [llength [lines_matching $deck {^XR3\dN x2n s3n 0 }]] \
        [llength [lines_matching $deck {^XC\d[PN] s\d[np] x\d[pn] sky130_fd_pr__cap_mim_m3_1 }]]
} -result {1 1 6}

test deck-corner "ss models at 125 C and a 1.62 V supply" -body {
    set deck [suksize::cost::deck $setup $netlist te 1]
    list [llength [lines_matching $deck {parameters_fet_ss\.spice$}]] [lines_matching $deck {^\.temp }] \
        [lines_matching $deck {^VDD }]
} -result {1 {{.temp 125}} {{VDD vdd 0 1.62}}}

test deck-steps "each step control writes its own tran line" -body {
    lmap step {limit50 limit200 te} {
        lines_matching [suksize::cost::deck $setup $netlist $step 2] {^tran }
    }
} -result {{{tran 50p 2u 0 50p}} {{tran 200p 2u 0 200p}} {{tran 0.5n 2u}}}

test deck-options "every step control states the same simulator options" -body {
    lsort -unique [lmap step {limit50 limit200 te} {
        lines_matching [suksize::cost::deck $setup $netlist $step 1] {^\.option }
    }]
} -result {{{.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7}}}

test deck-extremes "every integrator output has its extremes printed and written" -body {
    set deck [suksize::cost::deck $setup $netlist te 1]
    list [llength [lines_matching $deck {^echo "x[123][pn]_(max|min) = }]] \
        [lines_matching $deck {^wrdata }]
} -result {12 {{wrdata outputs.txt v(x1p) v(x1n) v(x2p) v(x2n) v(x3p) v(x3n)}}}

test deck-pattern "the pattern is the same in every run and has as many ones as minus ones" -body {
    set first [suksize::cost::pattern 320]
    set second [suksize::cost::pattern 320]
    set sum 0
    foreach bit $first {
        incr sum $bit
    }
    list [expr {$first eq $second}] [llength $first] $sum
} -result {1 320 0}

test deck-unknown-step "an unknown step control is refused" -body {
    suksize::cost::deck $setup $netlist limit100 1
} -returnCodes error -match glob -result {*unknown step control 'limit100'*}

test deck-span-above "a span just above the limit is refused" -body {
    suksize::cost::deck $setup $netlist te [expr {$suksize::cost::max_span + 0.1}]
} -returnCodes error -match glob -result {*span must be above 0 and at most*}

test deck-span-zero "a span of zero is refused" -body {
    suksize::cost::deck $setup $netlist te 0
} -returnCodes error -match glob -result {*span must be above 0*}

test deck-missing-netlist "a netlist that does not exist is refused" -body {
    suksize::cost::deck $setup tests/cases/cost_none.spice te 1
} -returnCodes error -match glob -result {*not readable*}

# NETLISTS

test netlist-unknown-kind "an unknown netlist kind is refused" -body {
    suksize::cost::netlist_path lvs ctdsm
} -returnCodes error -match glob -result {*unknown netlist kind 'lvs'*}

test netlist-missing "a netlist kind whose file is not built is refused with its maker" -body {
    suksize::cost::netlist_path merged nodesign
} -returnCodes error -match glob -result {*no merged netlist build/nodesign/ota/ota_merged.spice*suksize extract*}

test netlist-project "the project's netlist written where signoff's own extraction belongs is refused" -body {
    suksize::cost::own_extraction tests/cases/cost_ota_project.spice maker
} -returnCodes error -match glob -result {*is the project's netlist, not signoff's own extraction*}

test netlist-own "signoff's own extraction is taken" -body {
    suksize::cost::own_extraction $netlist maker
} -result {}

test netlist-command-unknown "the command refuses an unknown netlist kind" -body {
    suksize_run cost designs/ctdsm.tcl --netlist lvs --step te --deck-only
} -match glob -result {1 *unknown netlist kind 'lvs'*}

test netlist-command-alone "the command refuses a netlist kind without a step control" -body {
    suksize_run cost designs/ctdsm.tcl --netlist merged
} -match glob -result {1 *--netlist and --step go together*}

test count-devices "devices and capacitors are counted across continuation lines" -body {
    suksize::cost::count $netlist
} -result {devices 3 capacitors 1}

test count-ports "a subcircuit with its ports in another order is refused" -body {
    suksize::cost::count tests/cases/cost_ota_ports.spice
} -returnCodes error -match glob -result {*has ports 'VDD VSS INN INP*}

test count-empty "a subcircuit without devices is refused" -body {
    suksize::cost::count tests/cases/cost_ota_empty.spice
} -returnCodes error -match glob -result {*holds no devices*}

test count-other "a netlist without subcircuit ota is refused" -body {
    suksize::cost::count tests/cases/cost_other.spice
} -returnCodes error -match glob -result {*holds no subcircuit ota*}

# COMPARISON

test compare-x2n "the larger difference wins when it is on the second output" -body {
    rounded [suksize::cost::compare [waves base] [waves x2n]]
} -result {3.0000 v(x2n) 2}

test compare-x1p "the larger difference wins when it is on the first output" -body {
    rounded [suksize::cost::compare [waves base] [waves x1p]]
} -result {3.0000 v(x1p) 1}

test compare-swapped "the runs give the same difference in either order" -body {
    list [rounded [suksize::cost::compare [waves x2n] [waves base]]] [rounded [suksize::cost::compare [waves x1p] [waves base]]]
} -result {{3.0000 v(x2n) 2} {3.0000 v(x1p) 1}}

test compare-between "a difference between the coarse run's points is found, and the longer run's tail is left out" -body {
    list [rounded [suksize::cost::compare [waves coarse] [waves fine]]] [rounded [suksize::cost::compare [waves fine] [waves coarse]]]
} -result {{5.0000 v(x1p) 1} {5.0000 v(x1p) 1}}

test compare-edges "read at the clock edges, the larger difference wins on either output" -body {
    list [rounded [suksize::cost::compare [waves base] [waves x2n] 1e-9]] [rounded [suksize::cost::compare [waves x1p] [waves base] 1e-9]] \
        [rounded [suksize::cost::compare [waves coarse] [waves fine] 1e-9]]
} -result {{3.0000 v(x2n) 2} {3.0000 v(x1p) 1} {5.0000 v(x1p) 1}}

test compare-edges-only "read at the clock edges, a difference between them is not seen" -body {
    rounded [suksize::cost::compare [waves base] [waves x1p] 2e-9]
} -result {2.0000 v(x2n) 2}

test compare-other "runs with different waveforms are refused" -body {
    suksize::cost::compare [waves base] [waves other]
} -returnCodes error -match glob -result {*different waveforms*}

test waves-garbled "a value that is not a finite number is refused" -body {
    waves garbled
} -returnCodes error -match glob -result {*line 3: 'nan' is not a finite number*}

test waves-short "a row with a value missing is refused" -body {
    waves short
} -returnCodes error -match glob -result {*line 3 has 2 values, not 3*}

test waves-missing "a missing waveform file is refused" -body {
    waves none
} -returnCodes error -match glob -result {*cannot read*}

# RUNS

test run-short "a short run on the schematic prints its figures and writes the six outputs" -body {
    set dir build/test/cost/short
    set figures [suksize::cost::run $dir [suksize::cost::deck $setup build/ctdsm/ota/ota.spice te 0.05]]
    set waves [suksize::cost::read_waves $dir/outputs.txt]
    list [expr {[dict get $figures points] > 10}] [expr {[dict get $figures seconds] > 0}] \
        [expr {abs([dict get $figures span_us] - 0.05) < 1e-9}] [dict keys $waves]
} -result {1 1 1 {time v(x1p) v(x1n) v(x2p) v(x2n) v(x3p) v(x3n)}}

test run-bad-model "a run whose op-amp has no model fails" -body {
    suksize::cost::run build/test/cost/nokit [suksize::cost::deck $setup tests/cases/cost_ota_nokit.spice te 0.05]
} -returnCodes error -match glob -result {ngspice *}

test run-dropped-line "a run in which ngspice drops a netlist line fails" -body {
    suksize::cost::run build/test/cost/dropped [suksize::cost::deck $setup tests/cases/cost_ota_dropped.spice te 0.05]
} -returnCodes error -match glob -result {ngspice on *not a valid resistor instance line, ignored*}

test run-timeout "a run that outlasts its time-out fails" -setup {
    set saved $suksize::cost::timeout
    set suksize::cost::timeout 1
} -body {
    suksize::cost::run build/test/cost/slow [suksize::cost::deck $setup build/ctdsm/ota/ota.spice limit50 2]
} -cleanup {
    set suksize::cost::timeout $saved
} -returnCodes error -match glob -result {ngspice took more than 1 s*}

cleanupTests
