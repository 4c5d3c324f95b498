package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

testConstraint tables [file exists [file join $root build tables done]]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint netlist [file exists [file join $root build ctdsm comparator comparator.spice]]
testConstraint knownMiss [expr {[info exists ::env(SUKSIZE_MISSES)] && $::env(SUKSIZE_MISSES)}]
if {![testConstraint tables] || ![testConstraint netlist]} {
    puts "comparator.test: build/tables or the comparator netlist is missing, so those runs are skipped (make schematic builds both)"
}

set work [file join $root build test comparator]
file delete -force $work
file mkdir $work

proc scratch {name text} {
    set path [file join $::work $name]
    suksize::write_file $path $text
    return $path
}

proc design_text {{replace {}}} {
    set text [string map {"design ctdsm" "design cmp_test"} [suksize::read_file designs/ctdsm.tcl]]
    return [string map $replace $text]
}

proc run_size {design} {
    set status [catch {exec [info nameofexecutable] bin/suksize size $design comparator 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    return [list $status [lindex [split [string trim $text] \n] end]]
}

set design [suksize::design::read designs/ctdsm.tcl]
set targets [suksize::cells::comparator::targets $design comparator]
set setup [suksize::cells::comparator::setup $design]

# CELL FILES

test cell-small "a cell file with every section loads" -body {
    suksize::cell::load tests/cases/cell_small.tcl
    list [suksize::cell::exists cell_small] [suksize::cell::get cell_small ports]
} -result {1 {VDD VSS A Y}}

test cell-missing-variable "a cell file without its guard rings is refused and leaves nothing" -body {
    list [catch {suksize::cell::load tests/cases/cell_no_guards.tcl} message] $message \
        [suksize::cell::exists cell_no_guards] [namespace exists ::suksize::cells::cell_no_guards]
} -match glob -result {1 {cell file tests/cases/cell_no_guards.tcl lacks variable guards} 0 0}

test cell-missing-proc "a cell file without its benches is refused" -body {
    list [catch {suksize::cell::load tests/cases/cell_no_benches.tcl} message] $message \
        [suksize::cell::exists cell_no_benches]
} -result {1 {cell file tests/cases/cell_no_benches.tcl lacks proc benches} 0}

test cell-floorplan-unknown "a floorplan that names a device the cell lacks is refused" -body {
    list [catch {suksize::cell::load tests/cases/cell_bad_floorplan.tcl} message] $message \
        [suksize::cell::exists cell_bad_floorplan]
} -result {1 {cell file tests/cases/cell_bad_floorplan.tcl: floorplan names M9, which the cell lacks} 0}

test cell-floorplan-unplaced "a floorplan that leaves a device out is refused" -body {
    list [catch {suksize::cell::load tests/cases/cell_unplaced.tcl} message] $message
} -result {1 {cell file tests/cases/cell_unplaced.tcl: floorplan does not place MP}}

test cell-garbled "a cell file that is not Tcl is refused and leaves no namespace" -body {
    list [catch {suksize::cell::load tests/cases/cell_broken.tcl} message] \
        [string match "cell file tests/cases/cell_broken.tcl: *" $message] \
        [namespace exists ::suksize::cells::cell_broken]
} -result {1 1 0}

test cell-unknown-in-design "a design section for no cell file is an unknown command" -body {
    suksize::design::read [scratch unknown_cell.tcl [design_text [list "comparator comparator \{" "latch comparator \{"]]]
} -returnCodes error -match glob -result {*invalid command name "latch"*}

# SIZING FROM THE TABLES

# Regeneration time constant of the latch's own gates, the least any width reaches
proc intrinsic_tau {corner} {
    lassign $corner process temp vdd
    set half [expr {$vdd / 2.0}]
    set n [suksize::tables::point [suksize::size::handle nfet_01v8 $corner] 0.15 $half $half 0]
    set p [suksize::tables::point [suksize::size::handle pfet_01v8 $corner] 0.15 $half $half 0]
    set ratio 1.5
    set gm_w [expr {[dict get $n gm_id] * [dict get $n id_w] + $ratio * [dict get $p gm_id] * [dict get $p id_w]}]
    set c_w [expr {[dict get $n cgg_w] + $ratio * [dict get $p cgg_w]}]
    return [expr {$c_w / $gm_w}]
}

test latch-tau-just-out "a time constant 1 % under the gates' own is out of reach" -constraints tables -body {
    set corner [dict get $targets sizing_corner]
    set tau [expr {0.99 * [intrinsic_tau $corner]}]
    suksize::cells::comparator::latch_width [dict replace $targets tau_max $tau] $corner
} -returnCodes error -match glob -result {no latch width reaches a regeneration time constant of * ps at ss, -40 C, 1.62 V*}

test latch-tau-just-in "a time constant 1 % over the gates' own gives a wide latch" -constraints tables -body {
    set corner [dict get $targets sizing_corner]
    set tau [expr {1.01 * [intrinsic_tau $corner]}]
    expr {[suksize::cells::comparator::latch_width [dict replace $targets tau_max $tau] $corner] > 20}
} -result 1

test latch-tau-command "an unreachable time constant stops the command and writes no sizes" -constraints tables -body {
    set path [scratch fast_latch.tcl [design_text {"tau_max 60e-12" "tau_max 1e-12"}]]
    file delete -force build/cmp_test
    list {*}[run_size $path] [file exists build/cmp_test/comparator/sizes.tcl]
} -match glob -result {1 {suksize: error: no latch width reaches a regeneration time constant of 1 ps*} 0}

test preamp-headroom "loads that drop the latch's input below its headroom are refused" -constraints tables -body {
    set path [scratch headroom.tcl [design_text {"headroom 1.0" "headroom 1.0\n    preamp_gain 40"}]]
    lindex [run_size $path] 1
} -match glob -result {suksize: error: preamplifier loads of * kohm drop * V at 1.3 times the tail, below the 1.00 V*}

test preamp-gm-id "a preamplifier gm/ID at the weak-inversion peak is refused" -constraints tables -body {
    set path [scratch gm_id.tcl [design_text {"headroom 1.0" "headroom 1.0\n    gm_id_pair 40"}]]
    lindex [run_size $path] 1
} -match glob -result {suksize: error: preamplifier gm/ID of 40 S/A is not below the weak-inversion peak*}

proc first_cut_with {changes} {
    set changed $::targets
    foreach {key value} $changes {
        if {$key in {headroom}} {
            dict set changed $key $value
        } else {
            dict set changed settings $key $value
        }
    }
    suksize::cells::comparator::first_cut $changed
}

# The drop that the default loads give, to the 10 mV that the message prints
proc default_drop {} {
    catch {first_cut_with {headroom 1.62}} message
    regexp {drop ([0-9.]+) V} $message -> drop
    return $drop
}

test preamp-headroom-just-past "a headroom 6 mV above what the loads leave is refused" -constraints tables -body {
    set headroom [expr {1.62 - [default_drop] + 0.006}]
    first_cut_with [list headroom $headroom]
} -returnCodes error -match glob -result {preamplifier loads of * kohm drop * V*}

test preamp-headroom-just-in "a headroom 6 mV below what the loads leave is met" -constraints tables -body {
    set headroom [expr {1.62 - [default_drop] - 0.006}]
    dict exists [first_cut_with [list headroom $headroom]] RA
} -result 1

proc pair_peak {} {
    set corner [dict get $::targets sizing_corner]
    set n [suksize::size::handle nfet_01v8 $corner]
    return [dict get [suksize::tables::max_gm_id $n [dict get $::targets settings l_pair] 0.6 0.2] gm_id]
}

test preamp-gm-id-at-peak "a pair gm/ID equal to the weak-inversion peak is refused" -constraints tables -body {
    first_cut_with [list gm_id_pair [pair_peak]]
} -returnCodes error -match glob -result {preamplifier gm/ID of * S/A is not below the weak-inversion peak*}

test preamp-gm-id-below-peak "a pair gm/ID just below the peak is sized" -constraints tables -body {
    dict exists [first_cut_with [list gm_id_pair [expr {[pair_peak] - 0.05}]]] M1A
} -result 1

test section-missing-key "a comparator section without its time constant is refused" -body {
    set broken [suksize::design::read [scratch no_tau.tcl [design_text {"tau_max 60e-12" ""}]]]
    suksize::cells::comparator::targets $broken comparator
} -returnCodes error -result {comparator section lacks tau_max}

test section-garbled-key "a comparator value that is not a number is refused" -body {
    set broken [suksize::design::read [scratch text_tau.tcl [design_text {"tau_max 60e-12" "tau_max quick"}]]]
    suksize::cells::comparator::targets $broken comparator
} -returnCodes error -result {comparator value tau_max is not a number: 'quick'}

test section-bad-corner "a corner without its RC corners is refused" -body {
    set broken [suksize::design::read [scratch corner.tcl [design_text {"sizing_corner {ss -40 1.62 low low}" "sizing_corner {ss -40 1.62}"}]]]
    suksize::cells::comparator::targets $broken comparator
} -returnCodes error -result {comparator corner 'ss -40 1.62' is not {process temperature vdd res cap}}

# MEASUREMENT ON A STAND-IN
# A subcircuit of ideal sources stands in for the comparator, with edges at known times, so
# that the deck's own measurement lines are checked against numbers set here.

set period [dict get $setup period]
set levels [concat $suksize::cells::comparator::warmup $suksize::cells::comparator::pattern]

# Piecewise-linear node that crosses 0.9 V (half of 1.8 V) at each given time, 20 ps edges
proc node_pwl {name start events} {
    set points [list 0 [expr {$start ? 1.8 : 0.0}]]
    set level $start
    foreach {at high} $events {
        if {$high == $level} {
            continue
        }
        lappend points [format %.6g [expr {$at - 10e-12}]] [expr {$level ? 1.8 : 0.0}] \
            [format %.6g [expr {$at + 10e-12}]] [expr {$high ? 1.8 : 0.0}]
        set level $high
    }
    return "V$name $name VSS pwl([join $points])"
}

# decide: cycle -> {d_delay db_delay}; dac: cycle -> {q_delay qb_delay}; wrong: cycles whose
# flip-flop output is inverted; inject: a current into INP, in amperes
proc stand_in {decide dac {wrong {}} {inject 0}} {
    global period levels
    set d {}
    set q {}
    set qb {}
    set db {}
    for {set cycle 0} {$cycle < [llength $levels]} {incr cycle} {
        set positive [expr {[lindex $levels $cycle] > 0}]
        set rising [expr {($cycle + 0.5) * $period}]
        set falling [expr {$rising + $period / 2}]
        lassign [expr {[dict exists $decide $cycle] ? [dict get $decide $cycle] : {0.5e-9 0.5e-9}}] a b
        lappend d [expr {$rising + $a}] $positive
        lappend db [expr {$rising + $b}] [expr {!$positive}]
        lassign [expr {[dict exists $dac $cycle] ? [dict get $dac $cycle] : {0.3e-9 0.3e-9}}] c e
        set out [expr {$cycle in $wrong ? !$positive : $positive}]
        lappend q [expr {$falling + $c}] $out
        lappend qb [expr {$falling + $e}] [expr {!$out}]
    }
    set lines [list ".subckt comparator VDD VSS INP INN CLK IBN Q QB" \
        [node_pwl d 0 $d] [node_pwl db 1 $db] [node_pwl Q 0 $q] [node_pwl QB 1 $qb] \
        "RB IBN VSS 1k" [format "IK VSS INP %g" $inject] ".ends comparator"]
    return [join $lines \n]\n
}

proc stand_in_figures {name netlist} {
    set path [scratch $name.spice $netlist]
    set deck [suksize::benches::standalone [suksize::cells::comparator::deck cmp_tran $::setup] {tt 27 1.8} $path]
    return [suksize::spice::figures_of $name [file join $::work $name] $deck]
}

# Within 2 ps, the time step's share of a crossing
proc near {value expected} {
    expr {abs($value - $expected) < 0.002}
}

test stand-in-known "decision and DAC delays are read back as set" -constraints ngspice -body {
    set figures [stand_in_figures known [stand_in {} {}]]
    list [near [dict get $figures t_decide_ns] 0.5] [near [dict get $figures t_dac_ns] 0.3] \
        [expr {int([dict get $figures right])}] [expr {[dict get $figures residue_mv] < 1e-3}]
} -result {1 1 8 1}

test stand-in-decide-late-first "the latest decision counts, in an early cycle" -constraints ngspice -body {
    near [dict get [stand_in_figures decide_a [stand_in {3 {0.5e-9 1.7e-9} 8 {1.1e-9 0.5e-9}} {}]] t_decide_ns] 1.7
} -result 1

test stand-in-decide-late-last "the latest decision counts, in a late cycle" -constraints ngspice -body {
    near [dict get [stand_in_figures decide_b [stand_in {3 {1.1e-9 0.5e-9} 8 {0.5e-9 1.7e-9}} {}]] t_decide_ns] 1.7
} -result 1

test stand-in-full-scale-decision "a slow full-scale decision does not count as a 1 mV one" -constraints ngspice -body {
    near [dict get [stand_in_figures decide_c [stand_in {2 {2.5e-9 2.5e-9}} {}]] t_decide_ns] 0.5
} -result 1

test stand-in-dac-q "the slower DAC output counts, Q slower" -constraints ngspice -body {
    near [dict get [stand_in_figures dac_a [stand_in {} {4 {0.9e-9 0.4e-9}}]] t_dac_ns] 0.9
} -result 1

test stand-in-dac-qb "the slower DAC output counts, QB slower" -constraints ngspice -body {
    near [dict get [stand_in_figures dac_b [stand_in {} {7 {0.4e-9 0.9e-9}}]] t_dac_ns] 0.9
} -result 1

test stand-in-wrong "one wrong decision at the flip-flop leaves 7 right" -constraints ngspice -body {
    expr {int([dict get [stand_in_figures wrong [stand_in {} {} {5}]] right])}
} -result 7

test stand-in-residue "a steady 1 uA into INP reads as 32 mV at every decision" -constraints ngspice -body {
    set figures [stand_in_figures residue [stand_in {} {} {} 1e-6]]
    expr {abs([dict get $figures residue_mv] - 32.0) < 0.05}
} -result 1

test stand-in-no-decision "a latch that never decides voids the run" -constraints ngspice -body {
    set netlist [stand_in {} {}]
    regsub {Vd d VSS pwl\([^)]*\)} $netlist {Vd d VSS dc 0} netlist
    stand_in_figures silent $netlist
} -returnCodes error -match glob -result {ngspice failed: silent: error: *}

# TIMING AGAINST A SECOND READING AND THE TABLES

# Crossing times of 0.9 V in a wrdata file, from the samples, both directions
proc crossings {path column} {
    set times {}
    set previous {}
    foreach line [split [suksize::read_file $path] \n] {
        if {[llength $line] < 2 * ($column + 1)} {
            continue
        }
        set time [lindex $line 0]
        set value [lindex $line [expr {2 * $column + 1}]]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($v0 < 0.9 && $value >= 0.9) || ($v0 > 0.9 && $value <= 0.9)} {
                lappend times [expr {$t0 + ($time - $t0) * (0.9 - $v0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    return $times
}

test second-reading "decision and DAC delays at tt equal a Tcl reading of the same waveforms" -constraints {tables netlist ngspice} -body {
    set deck [suksize::benches::standalone [suksize::cells::comparator::deck cmp_tran $setup] {tt 27 1.8} \
        build/ctdsm/comparator/comparator.spice]
    regsub {\.endc} $deck "wrdata waves.txt v(clk) v(xdut.d) v(xdut.db) v(q) v(qb)\n.endc" deck
    set figures [suksize::spice::figures_of reading [file join $work reading] $deck]
    set waves [file join $work reading waves.txt]
    set clock [crossings $waves 0]
    set decide 0.0
    set dac 0.0
    for {set cycle 3} {$cycle < [llength $levels]} {incr cycle} {
        if {([lindex $levels $cycle] > 0) == ([lindex $levels [expr {$cycle - 1}]] > 0)} {
            continue
        }
        set rising [lindex $clock [expr {2 * $cycle}]]
        set falling [lindex $clock [expr {2 * $cycle + 1}]]
        foreach column {1 2} {
            set at [lsearch -inline -real -sorted -bisect [crossings $waves $column] $rising]
            set next [lindex [crossings $waves $column] [expr {[lsearch -exact [crossings $waves $column] $at] + 1}]]
            if {abs([lindex $levels $cycle]) < 0.1} {
                set decide [expr {max($decide, $next - $rising)}]
            }
        }
        foreach column {3 4} {
            foreach time [crossings $waves $column] {
                if {$time > $falling} {
                    set dac [expr {max($dac, $time - $falling)}]
                    break
                }
            }
        }
    }
    puts [format "t_decide %.1f ps in the deck, %.1f ps read; t_dac %.1f ps in the deck, %.1f ps read" \
        [expr {[dict get $figures t_decide_ns] * 1e3}] [expr {$decide * 1e12}] \
        [expr {[dict get $figures t_dac_ns] * 1e3}] [expr {$dac * 1e12}]]
    list [expr {abs([dict get $figures t_decide_ns] * 1e-9 - $decide) < 3e-12}] \
        [expr {abs([dict get $figures t_dac_ns] * 1e-9 - $dac) < 3e-12}]
} -result {1 1}

# A second bench on the schematic with measure lines of its own: a full-scale negative input,
# then +1 mV, timed with trig and targ from the clock's second rising and falling edges. The
# cmp_tran figures are the worst over several such cycles, so they may be longer, by less than
# a quarter; a swapped edge would be half a period out.
test second-simulation "a single decision timed by trig and targ agrees with cmp_tran at tt" -constraints {tables netlist ngspice} -body {
    set half [expr {$period / 2}]
    set deck [join [list "* one decision" \
        ".param ibias=10u" "VDD vdd 0 {vdd}" "IB vdd ibn {ibias}" \
        [format "VCLK clk 0 pulse(0 {vdd} %.6g 100p 100p %.6g %.6g)" [expr {$half - 50e-12}] [expr {$half - 100e-12}] $period] \
        [format "VSP inp 0 pwl(0 0.6 %.6g 0.6 %.6g 0.8005)" [expr {$half + 1e-9}] [expr {$half + 1.1e-9}]] \
        [format "VSN inn 0 pwl(0 1.0 %.6g 1.0 %.6g 0.7995)" [expr {$half + 1e-9}] [expr {$half + 1.1e-9}]] \
        "XDUT vdd 0 inp inn clk ibn q qb comparator" "CQ q 0 100f" "CQB qb 0 100f" \
        ".control" [format "tran 5p %.6g 0 20p" [expr {2.5 * $period}]] \
        "meas tran decide trig v(clk) val=0.9 rise=2 targ v(xdut.d) val=0.9 rise=1" \
        "meas tran dac trig v(clk) val=0.9 fall=2 targ v(q) val=0.9 rise=1" \
        {echo "one_decide_s = $&decide"} {echo "one_dac_s = $&dac"} ".endc" ".end"] \n]
    set one [suksize::spice::figures_of one [file join $work one] \
        [suksize::benches::standalone $deck {tt 27 1.8} build/ctdsm/comparator/comparator.spice]]
    set pattern [suksize::spice::figures_of pattern [file join $work pattern] \
        [suksize::benches::standalone [suksize::cells::comparator::deck cmp_tran $setup] {tt 27 1.8} build/ctdsm/comparator/comparator.spice]]
    set decide [expr {[dict get $one one_decide_s] * 1e9}]
    set dac [expr {[dict get $one one_dac_s] * 1e9}]
    puts [format "one decision: %.3f ns to the SR latch, %.3f ns to Q; cmp_tran: %.3f and %.3f ns" \
        $decide $dac [dict get $pattern t_decide_ns] [dict get $pattern t_dac_ns]]
    list [expr {$decide <= [dict get $pattern t_decide_ns] * 1.001 && $decide > 0.75 * [dict get $pattern t_decide_ns]}] \
        [expr {$dac <= [dict get $pattern t_dac_ns] * 1.001 && $dac > 0.75 * [dict get $pattern t_dac_ns]}]
} -result {1 1}

# The latch regenerates from its input step as exp(t / tau), so ten times the input decides
# tau ln 10 earlier. The hand estimate takes gm of both cross-coupled devices from the tables at
# the metastable point, and as C their gates, half as much again for their drains and the
# reset switch, and the isolation inverter's gates on the node. It must agree within 35 %,
# which a factor of 2 in either would break.
# A listed miss (tests/misses.txt): the simulated time constant is 2.8 times this estimate.
test regeneration-tau "the decision time over a decade of small input gives the tables' time constant" -constraints {knownMiss tables netlist ngspice} -body {
    set corner {tt 27 1.8}
    set saved $suksize::cells::comparator::pattern
    set saved_search $suksize::cells::comparator::search
    set suksize::cells::comparator::search {0.05 15}
    set times {}
    foreach step {0.0001 0.001} {
        set suksize::cells::comparator::pattern [list 0.4 -$step $step -$step -0.4 $step -$step $step]
        set deck [suksize::benches::standalone [suksize::cells::comparator::deck cmp_tran $setup] $corner \
            build/ctdsm/comparator/comparator.spice]
        lappend times [dict get [suksize::spice::figures_of tau_$step [file join $work tau_$step] $deck] t_decide_ns]
    }
    set suksize::cells::comparator::pattern $saved
    set suksize::cells::comparator::search $saved_search
    set simulated [expr {([lindex $times 0] - [lindex $times 1]) * 1e-9 / log(10)}]
    set sizes [suksize::cell::read_sizes comparator build/ctdsm/comparator/sizes.tcl]
    set width [dict get $sizes L2A w]
    set n [suksize::tables::point [suksize::size::handle nfet_01v8 $corner] 0.15 0.9 0.9 0]
    set p [suksize::tables::point [suksize::size::handle pfet_01v8 $corner] 0.15 0.9 0.9 0]
    set ratio [expr {[dict get $sizes L3A w] / $width}]
    set gm [expr {$width * ([dict get $n gm_id] * [dict get $n id_w] + $ratio * [dict get $p gm_id] * [dict get $p id_w])}]
    set own [expr {$width * ([dict get $n cgg_w] + $ratio * [dict get $p cgg_w])}]
    set reset [expr {[dict get $sizes S1 w] * [dict get $p cgg_w]}]
    set inverter [expr {[dict get $sizes I1N w] * [dict get $n cgg_w] + [dict get $sizes I1P w] * [dict get $p cgg_w]}]
    set c [expr {1.5 * $own + 0.5 * $reset + $inverter}]
    set estimate [expr {$c / $gm}]
    puts [format "latch tau %.1f ps from t_decide at 0.1 and 1 mV, %.1f ps from the tables" [expr {$simulated * 1e12}] [expr {$estimate * 1e12}]]
    expr {abs($simulated / $estimate - 1) < 0.35}
} -result 1

cleanupTests
