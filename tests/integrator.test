package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint netlist [file exists [file join $root build ctdsm ota ota.spice]]
if {![testConstraint ngspice] || ![testConstraint netlist]} {
    puts "integrator.test: ngspice or build/ctdsm/ota/ota.spice is missing, so the bench runs are skipped (make schematic builds the netlist)"
}

set work [file join $root build test integrator]
file delete -force $work
file mkdir $work

set design [suksize::design::read designs/ctdsm.tcl]
set fs 64e6
set period [expr {1.0 / $fs}]
set pi [expr {acos(-1)}]

# Error code and message of a script that must fail, or "accepted"
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return [list [dict get $options -errorcode] $message]
}

proc changed {path value} {
    set copy $::design
    dict set copy {*}$path $value
    return $copy
}

proc near {value expected tolerance} {
    return [expr {abs($value / double($expected) - 1) < $tolerance}]
}

proc parallel {first second} {
    return [expr {$first * $second / double($first + $second)}]
}

# Exit status and last line of bin/suksize size, and which of sizes.tcl and sizing.md are left
proc run_size {path cell} {
    set status [catch {exec [info nameofexecutable] bin/suksize size $path $cell 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    set name [file rootname [file tail $path]]
    set left {}
    foreach file {sizes.tcl sizing.md} {
        lappend left [file exists [file join build $name $cell $file]]
    }
    return [list $status [lindex [split [string trim $text] \n] end] $left]
}

proc sizes_of {name} {
    return [dict get [suksize::cells::integrator::size $::design $name [file join $::work size]] sizes]
}

proc deck_line {deck pattern} {
    return [lsearch -inline -glob [split $deck \n] $pattern]
}

# BANK LIMITS

# The fixed part C_nominal/rc_high must fit a 30 um plate and the unit must fill a 2 um one, so
# with 50 kohm the gain must lie between these two.
set plate_low [suksize::size::mim_value {w 2.0 l 2.0}]
set plate_high [suksize::size::mim_value {w 30.0 l 30.0}]
set gain_least [expr {1.0 / ($fs * 50e3 * 1.50 * $plate_high)}]
set gain_most [expr {(1 / 0.59 - 1 / 1.50) / (7 * $fs * 50e3 * $plate_low)}]

test bank-gain-under-least "a gain 1 % under the least leaves a fixed part larger than any plate" -body {
    refusal {suksize::cells::integrator::network [changed {coefficients c1} [expr {0.99 * $gain_least}]] int1}
} -match glob -result {SUKSIZE {integrator int1: no code of a drawable bank reaches coefficient c1 = *}}

test bank-gain-over-least "a gain 1 % over the least is drawn, its fixed part on one plate" -body {
    set net [suksize::cells::integrator::network [changed {coefficients c1} [expr {1.01 * $gain_least}]] int1]
    set side [dict get [suksize::size::mim_size [dict get $net bank c_min]] w]
    expr {$side > 29.5 && $side <= 30.0}
} -result 1

test bank-gain-over-most "a gain 1 % over the most leaves a unit smaller than any plate" -body {
    refusal {suksize::cells::integrator::network [changed {coefficients c1} [expr {1.01 * $gain_most}]] int1}
} -match glob -result {SUKSIZE {integrator int1: no code of a drawable bank reaches coefficient c1 = *}}

test bank-gain-under-most "a gain 1 % under the most is drawn, its unit on a plate just over 2 um" -body {
    set net [suksize::cells::integrator::network [changed {coefficients c1} [expr {0.99 * $gain_most}]] int1]
    set side [dict get [suksize::size::mim_size [dict get $net bank c_unit]] w]
    expr {$side >= 2.0 && $side < 2.05}
} -result 1

test bank-fixed-part-largest "a fixed part over the plate is refused with units that fit" -body {
    refusal {suksize::cells::integrator::check_bank {c_min 1.9e-12 c_unit 0.1e-12 top 7} "integrator intx" c9 1.0}
} -match glob -result {SUKSIZE {integrator intx: no code * reaches coefficient c9 = 1:*}}

test bank-largest-unit-largest "a largest unit over the plate is refused with a fixed part that fits" -body {
    refusal {suksize::cells::integrator::check_bank {c_min 1.0e-12 c_unit 0.5e-12 top 7} "integrator intx" c9 1.0}
} -match glob -result {SUKSIZE {integrator intx: no code * reaches coefficient c9 = 1:*}}

test bank-both-fit "a fixed part and a largest unit that both fit are accepted" -body {
    suksize::cells::integrator::check_bank {c_min 1.8e-12 c_unit 0.45e-12 top 7} "integrator intx" c9 1.0
} -result {}

# SIZE COMMAND ON BAD DESIGNS

# Each bad design is tests/cases/integrator_layout.tcl with one change and a name of its own, so
# that its build folder is fresh. It is written as a file, because bin/suksize reads the design
# from the command line as a user's would be.
proc case_design {name edits} {
    global work
    set text [suksize::read_file tests/cases/integrator_layout.tcl]
    foreach {old new} [list "design integrator_layout\n" "design integrator_$name\n" {*}$edits] {
        if {[string first $old $text] < 0} {
            error "tests/cases/integrator_layout.tcl holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $work cases integrator_$name.tcl]
    suksize::write_file $path $text
    return $path
}

set c1_line "    c1 0.63625\n"
foreach {name edits cell message} [list \
    c1_low [list $c1_line "    c1 0.1135\n"] int1 {suksize: error: integrator int1: no code of a drawable bank reaches coefficient c1 = 0.1135: *} \
    c1_high [list $c1_line "    c1 5.02\n"] int1 {suksize: error: integrator int1: no code of a drawable bank reaches coefficient c1 = 5.02: *} \
    bits0 [list "    trim_bits 3\n" "    trim_bits 0\n"] int1 {suksize: error: trim_bits must be a whole number from 1 to 8, not 0*} \
    no_c3 [list "    c3 0.10410\n" ""] int3 {suksize: error: integrator int3 takes its gain from coefficient c3, which the design's coefficients block lacks} \
    no_gain [list "    gain c2\n" ""] int2 {suksize: error: integrator int2 lacks gain}] {
    test size-$name "bin/suksize size refuses the design with $name and leaves no sizes for $cell" -setup {
        file delete -force build/integrator_$name
    } -body {
        run_size [case_design $name $edits] $cell
    } -cleanup {
        file delete -force build/integrator_$name
    } -match glob -result [list 1 $message {0 0}]
}

test size-c1-inside "a c1 just over the least is sized and both files are written" -setup {
    file delete -force build/integrator_c1_inside
} -body {
    run_size [case_design c1_inside [list $c1_line "    c1 0.1158\n"]] int1
} -cleanup {
    file delete -force build/integrator_c1_inside
} -result {0 {wrote build/integrator_c1_inside/int1/sizes.tcl} {1 1}}

# A failed run must also remove what an earlier run wrote, or the later stages take it as current.
test size-stale-removed "a refused sizing leaves no earlier sizes.tcl or sizing.md behind" -setup {
    file delete -force build/integrator_c1_low
    foreach file {sizes.tcl sizing.md} {
        suksize::write_file [file join build integrator_c1_low int1 $file] "# earlier run\n"
    }
} -body {
    lindex [run_size [case_design c1_low [list $c1_line "    c1 0.1135\n"]] int1] 2
} -cleanup {
    file delete -force build/integrator_c1_low
} -result {0 0}

# MISSING AND GARBLED SECTIONS

test network-no-section "an integrator the design lacks is refused" -body {
    refusal {suksize::cells::integrator::network $design int9}
} -result {SUKSIZE {design designs/ctdsm.tcl has no integrator int9}}

test network-garbled-resistor "an input resistor written as 50k is refused" -body {
    refusal {suksize::cells::integrator::network [changed {integrator int1 r_input} 50k] int1}
} -result {SUKSIZE {integrator int1 value r_input is not a number: '50k'}}

test network-zero-resistor "an input resistor of zero is refused" -body {
    refusal {suksize::cells::integrator::network [changed {integrator int3 r_input} 0] int3}
} -match glob -result {SUKSIZE {integrator int3 r_input must be positive, not 0*}}

test network-garbled-coefficient "a coefficient written as 0.44x is refused" -body {
    refusal {suksize::cells::integrator::network [changed {coefficients c2} 0.44x] int2}
} -match glob -result {SUKSIZE {design value coefficients.c2 is not a number: '0.44x'}}

test network-negative-resonator "a negative resonator coefficient is refused" -body {
    refusal {suksize::cells::integrator::network [changed {coefficients g23} -0.05555] int2}
} -match glob -result {SUKSIZE {integrator int2: coefficient g23 must be positive, not -0.05555}}

test network-two-pairs "an integrator with both a DAC and a resonator pair is refused" -body {
    refusal {suksize::cells::integrator::network [changed {integrator int2 dac} c2] int2}
} -result {SUKSIZE {integrator int2 has both a dac and a resonator pair}}

test network-test-garbled "a test key other than 0 or 1 is refused" -body {
    refusal {suksize::cells::integrator::network [changed {integrator int1 test} yes] int1}
} -result {SUKSIZE {integrator int1 test must be 0 or 1, not 'yes'}}

test load-garbled "a load naming a pair other than input or resonator is refused" -body {
    refusal {suksize::cells::integrator::output_load [changed {integrator int1 load} {int2 feedback}] int1}
} -result {SUKSIZE {integrator int1 load must be {INTEGRATOR input|resonator}, not 'int2 feedback'}}

test load-no-resonator "a load on the resonator pair of an integrator without one is refused" -body {
    refusal {suksize::cells::integrator::output_load [changed {integrator int1 load} {int3 resonator}] int1}
} -result {SUKSIZE {integrator int1 drives the resonator pair of int3, which has none}}

# CONFIGURE

test configure-int1-ports "int1 has the DAC pair, three trim bits and the test pins" -body {
    suksize::cells::integrator::configure $design int1
    set directions [suksize::cell::get integrator directions]
    list [suksize::cell::get integrator ports] [lmap port {VDD OUTP TP TEST TRIM2} {dict get $directions $port}]
} -result {{VDD VSS VCM IBN INP INN DACP DACN OUTP OUTN TRIM0 TRIM1 TRIM2 TEST TP TN} {iopin opin opin ipin ipin}}

test configure-int2-ports "int2 has the resonator pair and no test pins" -body {
    suksize::cells::integrator::configure $design int2
    suksize::cell::get integrator ports
} -result {VDD VSS VCM IBN INP INN FBP FBN OUTP OUTN TRIM0 TRIM1 TRIM2}

test configure-int3-ports "int3 has neither a second pair nor test pins" -body {
    suksize::cells::integrator::configure $design int3
    suksize::cell::get integrator ports
} -result {VDD VSS VCM IBN INP INN OUTP OUTN TRIM0 TRIM1 TRIM2}

test configure-devices "the second pair and the test gates appear only where the section asks for them" -body {
    lmap name {int1 int2 int3} {
        suksize::cells::integrator::configure $design $name
        set names [lmap {device kind nets} [suksize::cell::get integrator devices] {set device}]
        list [llength $names] [lsort [lsearch -all -inline -regexp $names {^(RD|RF|TI|G[NP])}]]
    }
} -result {{50 {GNA GNB GPA GPB RDA1 RDA2 RDB1 RDB2 TIN TIP}} {44 {RFA1 RFA2 RFB1 RFB2}} {40 {}}}

test configure-definition "every instance passes the cell checks, each device placed once" -body {
    lmap name {int1 int2 int3} {suksize::cell::instance integrator $design $name}
} -result {{} {} {}}

test configure-no-state "int1 configured after int3 has int1's sections again" -body {
    set sections {ports directions devices matched floorplan wiring subcells}
    suksize::cells::integrator::configure $design int1
    set first [lmap section $sections {suksize::cell::get integrator $section}]
    suksize::cells::integrator::configure $design int3
    suksize::cells::integrator::configure $design int1
    expr {[lmap section $sections {suksize::cell::get integrator $section}] eq $first}
} -result 1

# HAND CALCULATIONS

test hand-capacitors "C_nominal is Ts/(gain R) for every integrator" -body {
    set drawn {}
    foreach {name gain resistor} {int1 0.63625 50e3 int2 0.44105 50e3 int3 0.10410 200e3} {
        set nominal [dict get [suksize::cells::integrator::network $design $name] bank c_nominal]
        lappend drawn [format %.1f [expr {$nominal * 1e15}]] [near $nominal [expr {$period / ($gain * $resistor)}] 1e-9]
    }
    set drawn
} -result {491.2 1 708.5 1 750.5 1}

test hand-resonator "int2's resonator resistor is Ts/(g23 C2)" -body {
    set net [suksize::cells::integrator::network $design int2]
    set hand [expr {$period / (0.05555 * [dict get $net bank c_nominal])}]
    list [format %.0f [expr {[dict get $net r_second] / 1e3}]] [near [dict get $net r_second] $hand 1e-9]
} -result {397 1}

test hand-dac "int1's DAC pair has the input's gain, so 50 kohm" -body {
    dict get [suksize::cells::integrator::network $design int1] r_second
} -result 50000.0

test hand-loads "each output drives the next pair and its summing resistor in parallel" -body {
    lmap name {int1 int2 int3} hand [list [parallel 50e3 100e3] [parallel 200e3 135e3] [parallel 397e3 92e3]] {
        near [suksize::cells::integrator::output_load $design $name] $hand 1e-3
    }
} -result {1 1 1}

foreach name {int1 int2 int3} {
    test hand-sizes-$name "the drawn resistors and plates of $name are within 1 % of their values" -body {
        set net [suksize::cells::integrator::configure $design $name]
        set bank [dict get $net bank]
        set sizes [sizes_of $name]
        set off {}
        dict for {device size} $sizes {
            switch -glob -- $device {
                RI?? - RX? { set value [expr {[dict get $net r_input] / 2}] }
                RD?? - RF?? { set value [expr {[dict get $net r_second] / 2}] }
                CF? { set value [dict get $bank c_min] }
                CX? { set value [dict get $bank c_unit] }
                CU?? { set value [expr {(1 << [string index $device 2]) * [dict get $bank c_unit]}] }
                default { continue }
            }
            set drawn [expr {[dict get $size kind] eq "xres"
                ? [suksize::size::xres_value [dict get $size w] [dict get $size l]] : [suksize::size::mim_value $size]}]
            if {![near $drawn $value 0.01]} {
                lappend off $device
            }
        }
        set switches [lmap bit {0 1 2} {dict remove [dict get $sizes S${bit}A] kind}]
        list $off [expr {$switches eq [suksize::trim::switches $design $bank]}]
    } -result {{} 1}
}

test report-codes "the sizing report lists the eight codes from C_nominal/rc_high up" -body {
    set report [dict get [suksize::cells::integrator::size $design int1 [file join $work size]] report]
    set rows [regexp -all -inline -line {^\| ([0-9]) \| ([0-9.]+) \|$} $report]
    list [expr {[llength $rows] / 3}] [lindex $rows 2] [lindex $rows end]
} -result {8 327.4 832.5}

# SWITCHES

# Each bit's switch, at the design's on-resistance for 10 um scaled to its width and with its
# unit at high MiM density, must leave the pole at switch_pole*fs or above.
foreach name {int1 int2 int3} {
    test switch-pole-$name "every bank switch of $name puts its pole at 5 fs or above" -body {
        set net [suksize::cells::integrator::network $design $name]
        set low {}
        set bit 0
        foreach switch [suksize::trim::switches $design [dict get $net bank]] {
            set ron [expr {10.7e3 * 10 / ([dict get $switch w] * [dict get $switch m])}]
            set unit [expr {(1 << $bit) * [dict get $net bank c_unit] * 1.115}]
            set pole [expr {1 / (2 * $pi * $ron * $unit)}]
            if {$pole < 5 * $fs} {
                lappend low [format "bit %d %.2f MHz" $bit [expr {$pole / 1e6}]]
            }
            incr bit
        }
        set low
    } -result {}
}

# NETLIST

test netlist-subcell "int2 instantiates ota2 on its virtual grounds" -body {
    suksize::cell::instance integrator $design int2
    set lines [split [suksize::cell::netlist integrator [sizes_of int2] int2] \n]
    list [lindex $lines 0] [llength [lsearch -all -exact $lines "XXA VDD VSS vgp vgn OUTP OUTN VCM IBN ota2"]]
} -result {{.subckt int2 VDD VSS VCM IBN INP INN FBP FBN OUTP OUTN TRIM0 TRIM1 TRIM2} 1}

test netlist-devices-once "the int2 netlist holds every device once and nothing else" -body {
    suksize::cell::instance integrator $design int2
    set lines [split [suksize::cell::netlist integrator [sizes_of int2] int2] \n]
    set counts {}
    foreach {device kind nets} [suksize::cell::get integrator devices] {
        set count [llength [lsearch -all -glob $lines "X$device *"]]
        if {$count != 1} {
            lappend counts $device $count
        }
    }
    list $counts [expr {[llength [lsearch -all -glob $lines X*]] - [llength [suksize::cell::get integrator devices]] / 3}]
} -result {{} 1}

test netlist-missing-size "a netlist without the size of one switch is refused" -body {
    suksize::cell::instance integrator $design int2
    refusal {suksize::cell::netlist integrator [dict remove [sizes_of int2] S1B] int2}
} -result {SUKSIZE {no size for S1B}}

# BENCH DECKS

test deck-ports "the XDUT line of both decks has each instance's ports in order, VSS at 0" -body {
    lmap name {int1 int2 int3} {
        set setup [suksize::cells::integrator::setup $design $name]
        lsort -unique [lmap kind {ac ramp} {deck_line [suksize::cells::integrator::deck $kind $setup] "XDUT *"}]
    }
} -result {{{XDUT vdd 0 vcm ibn inp inn dacp dacn outp outn trim0 trim1 trim2 test tp tn int1}} {{XDUT vdd 0 vcm ibn inp inn fbp fbn outp outn trim0 trim1 trim2 int2}} {{XDUT vdd 0 vcm ibn inp inn outp outn trim0 trim1 trim2 int3}}}

test deck-ramp-levels "int1 ramps full scale/2 and vrefp - vcm, the others half the swing" -body {
    lmap name {int1 int2 int3} {
        set deck [suksize::cells::integrator::deck ramp [suksize::cells::integrator::setup $design $name]]
        lmap source {VIP VSP} {
            set level {}
            regexp {pulse\(0 (\S+) } [deck_line $deck "$source *"] -> level
            set level
        }
    }
} -result {{0.4 0.4} {0.5 0.5} {0.5 {}}}

# The ramp runs 2.5 times the time the outputs need for 0.9 of the swing at C_nominal, after the
# 5 ns start; int3's small input current makes its ramp the slowest.
# int1's inputs step with the DAC; int2's and int3's ramp at the slope of the integrator before:
# 16 uA into 491.2 fF and 11.26 uA into 708.5 fF.
test deck-ramp-stop "the ramp's stop time follows the input current and rise, and grows for int3" -body {
    set stops {}
    foreach {name current rise} [list int1 [expr {0.4 / 50e3 + 0.4 / 50e3}] 50e-12 \
            int2 [expr {0.5 / 50e3 + 0.5 / 397e3}] [expr {0.5 / (16e-6 / 491.2e-15)}] \
            int3 [expr {0.5 / 200e3}] [expr {0.5 / ((0.5 / 50e3 + 0.5 / 397e3) / 708.5e-15)}]] {
        set setup [suksize::cells::integrator::setup $design $name]
        regexp -line {^tran \S+ (\S+)$} [suksize::cells::integrator::deck ramp $setup] -> stop
        set hand [expr {5e-9 + $rise + 2.5 * 0.9 * 0.5 * [dict get $setup bank c_nominal] / $current}]
        lappend stops $stop [near $stop $hand 2e-3]
    }
    lassign $stops int1 - int2 - int3
    list {*}[lmap {stop agrees} $stops {set agrees}] [expr {$int1 < $int2 && $int2 < $int3}]
} -result {1 1 1 1}

test deck-code-lines "code 5 sets the gates of bits 0 and 2 and clears bit 1" -body {
    suksize::cells::integrator::code_lines [suksize::cells::integrator::setup $design int2] 5
} -result {{alter vt0 dc = $level} {alter vt1 dc = 0} {alter vt2 dc = $level}}

test deck-ac-poles "the AC deck takes the least of all six switch poles" -body {
    set deck [suksize::cells::integrator::deck ac [suksize::cells::integrator::setup $design int1]]
    set line [deck_line $deck "let pole_mhz = *"]
    lsort [regexp -all -inline {pole_[0-9][ab]} $line]
} -result {pole_0a pole_0b pole_1a pole_1b pole_2a pole_2b}

test deck-unknown-kind "an unknown bench kind is refused" -body {
    refusal {suksize::cells::integrator::deck noise [suksize::cells::integrator::setup $design int3]}
} -result {SUKSIZE {unknown integrator bench noise}}

test setup-no-section "a bench for an integrator the design lacks is refused" -body {
    refusal {suksize::cells::integrator::setup $design int4}
} -result {SUKSIZE {design designs/ctdsm.tcl has no integrator int4}}

test setup-unknown-ota "a bench for an integrator around an op-amp the design lacks is refused" -body {
    refusal {suksize::cells::integrator::setup [changed {integrator int3 ota} ota9] int3}
} -match glob -result {SUKSIZE {integrator int3 is built around ota ota9, which the design lacks}}

# AC BENCH ON THE SCHEMATIC NETLIST

# int1 around the drawn first op-amp at tt, 27 C, 1.8 V. One ngspice run serves the three
# cases, and a second one measures the on-resistance of a 10/0.15 um switch at the same corner
# with its channel at VCM.
proc bench_figures {} {
    global work design bench
    if {![info exists bench]} {
        set start [clock milliseconds]
        set bench [list [catch {
            suksize::cell::instance integrator $design int1
            set sizes [sizes_of int1]
            set netlist [file join $work int1.spice]
            suksize::write_file $netlist [suksize::schematic::hierarchy $design integrator int1 $sizes]
            set deck [suksize::cells::integrator::deck ac [suksize::cells::integrator::setup $design int1]]
            set figures [suksize::spice::figures_of int1_ac [file join $work ac] \
                [suksize::benches::standalone $deck {tt 27 1.8} $netlist]]
            set switch [join [list "* bank switch on-resistance" [suksize::spice::models tt] ".temp 27" \
                "XS d g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0" \
                "VG g 0 1.8" "VS s 0 0.795" "VD d 0 0.805" \
                ".control" "op" "let ron = 0.01/(-i(vd))" {echo "ron = $&ron"} ".endc" ".end"] \n]
            dict set figures ron [dict get [suksize::spice::figures_of ron [file join $work ron] $switch] ron]
            dict create figures $figures sizes $sizes
        } result] $result]
        puts [format "integrator.test: int1 ac bench and switch run took %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]
    }
    lassign $bench failed result
    if {$failed} {
        error $result
    }
    return $result
}

proc drawn_c {sizes code} {
    set total [suksize::size::mim_value [dict get $sizes CFA]]
    for {set bit 0} {$bit < 3} {incr bit} {
        if {($code >> $bit) & 1} {
            set total [expr {$total + [suksize::size::mim_value [dict get $sizes CU${bit}A]]}]
        }
    }
    return $total
}

# The op-amp's finite gain slows the integrator by a few percent; 15 % still catches a factor of 2.
test bench-unity "int1's unity-gain frequency at the calibrated code is 1/(2 pi R C) within 15 %" -constraints {ngspice netlist} -body {
    set run [bench_figures]
    set sizes [dict get $run sizes]
    set figures [dict get $run figures]
    set code [expr {int([dict get $figures calibrated_code])}]
    set resistor [expr {2 * [suksize::size::xres_value [dict get $sizes RIA1 w] [dict get $sizes RIA1 l]]}]
    set hand [expr {1 / (2 * $pi * $resistor * [drawn_c $sizes $code]) / 1e6}]
    puts [format "int1 at code %d: unity %.3f MHz, hand %.3f MHz" $code [dict get $figures unity_mhz] $hand]
    near [dict get $figures unity_mhz] $hand 0.15
} -result 1

test bench-pole "int1's least switch pole is 1/(2 pi Ron C_unit) within a factor of 1.5" -constraints {ngspice netlist} -body {
    set run [bench_figures]
    set sizes [dict get $run sizes]
    set figures [dict get $run figures]
    set hand {}
    for {set bit 0} {$bit < 3} {incr bit} {
        set switch [dict get $sizes S${bit}A]
        set ron [expr {[dict get $figures ron] * 10 / ([dict get $switch w] * [dict get $switch m])}]
        lappend hand [expr {1 / (2 * $pi * $ron * [suksize::size::mim_value [dict get $sizes CU${bit}A]]) / 1e6}]
    }
    set hand [tcl::mathfunc::min {*}$hand]
    set ratio [expr {[dict get $figures pole_mhz] / $hand}]
    puts [format "int1 switch pole %.0f MHz, hand %.0f MHz" [dict get $figures pole_mhz] $hand]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

test bench-steps "every code of int1's bank lowers the unity-gain frequency" -constraints {ngspice netlist} -body {
    expr {int([dict get [bench_figures] figures bank_steps])}
} -result 7

# The virtual grounds follow the output slope over the op-amp's unity-gain frequency: on the
# steepest ramp, 16 uA a side into the code's capacitor, they part by 2*I/(C*2*pi*f_u), with f_u
# from the op-amp's own ac bench at the same corner. The pair's degeneration keeps this
# within 30 %, which still catches a factor of 2.
test bench-vg-hand "int1's virtual-ground swing is twice the output slope over 2 pi f_u within 30 %" -constraints {ngspice netlist} -body {
    suksize::cell::instance integrator $design int1
    set sizes [sizes_of int1]
    set netlist [file join $work int1.spice]
    suksize::write_file $netlist [suksize::schematic::hierarchy $design integrator int1 $sizes]
    set deck [suksize::cells::integrator::deck ramp [suksize::cells::integrator::setup $design int1]]
    set ramp [suksize::spice::figures_of int1_ramp [file join $work ramp] \
        [suksize::benches::standalone $deck {tt 27 1.8} $netlist]]
    set ota [suksize::spice::figures_of ota_ac [file join $work ota_ac] \
        [suksize::benches::standalone [suksize::cells::ota::deck ota_ac [suksize::cells::ota::setup $design ota]] \
        {tt 27 1.8} [file join $root build ctdsm ota ota.spice]]]
    set code [expr {int([dict get $ramp trim_code])}]
    set current [expr {0.4 / 50e3 + 0.4 / 50e3}]
    set hand [expr {2 * $current / [drawn_c $sizes $code] / (2 * $pi * [dict get $ota ugb_mhz] * 1e6) * 1e3}]
    puts [format "int1 ramp at code %d: virtual grounds %.1f mV, hand %.1f mV with f_u %.1f MHz" \
        $code [dict get $ramp vg_swing_mv] $hand [dict get $ota ugb_mhz]]
    near [dict get $ramp vg_swing_mv] $hand 0.3
} -result 1

# The bank switches conduct least at ss, -40 C, 1.62 V, and with low R and C the rule switches
# units in there. CI's corners reach that point only through the sign-off rows at -40 C, so
# every build runs it here too: every unit in, each switch's pole above 5 fs, the bank monotonic.
test bench-cold "at ss, -40 C, 1.62 V with low R and C the switch poles stay above 5 fs" -constraints {ngspice netlist} -body {
    suksize::cell::instance integrator $design int1
    set netlist [file join $work int1.spice]
    suksize::write_file $netlist [suksize::schematic::hierarchy $design integrator int1 [sizes_of int1]]
    set deck [suksize::cells::integrator::deck ac [suksize::cells::integrator::setup $design int1]]
    set figures [suksize::spice::figures_of int1_cold [file join $work cold] \
        [suksize::benches::standalone $deck {ss -40 1.62 low low} $netlist]]
    puts [format "int1 at ss, -40 C, 1.62 V, low R and C: code %d, least switch pole %.0f MHz" \
        [expr {int([dict get $figures calibrated_code])}] [dict get $figures pole_mhz]]
    list [expr {[dict get $figures pole_mhz] > 320}] [expr {int([dict get $figures bank_steps])}] \
        [expr {[dict get $figures calibrated_code] > 0}]
} -result {1 7 1}

# FEEDER

test feeder-chain "int2 is fed by int1 and int3 by int2" -body {
    lmap name {int2 int3} {suksize::cells::integrator::feeder $design $name}
} -result {int1 int2}

test feeder-none "int1, whose input pair no load names, is refused" -body {
    refusal {suksize::cells::integrator::feeder $design int1}
} -match glob -result {SUKSIZE {no integrator's load is the input pair of integrator int1*}}

test feeder-load-moved "int2 has no feeder once int1's load is int2's resonator pair" -body {
    refusal {suksize::cells::integrator::feeder [changed {integrator int1 load} {int2 resonator}] int2}
} -match glob -result {SUKSIZE {no integrator's load is the input pair of integrator int2*}}

test feeder-unknown "an integrator the design lacks is refused and named" -body {
    refusal {suksize::cells::integrator::feeder $design int9}
} -match glob -result {SUKSIZE {*int9*}}

# INSTANCES AND SUBCELLS

proc cell_state {type} {
    set state {}
    foreach name [lsort [info vars ::suksize::cells::${type}::*]] {
        lappend state $name [set $name]
    }
    return $state
}

test instance-no-configure "instance leaves the op-amp and the comparator, which have no configure proc, as they were" -body {
    set before [lmap type {ota comparator} {cell_state $type}]
    set returned [lmap {type name} {ota ota2 comparator comparator} {suksize::cell::instance $type $design $name}]
    list $returned [expr {[lmap type {ota comparator} {cell_state $type}] eq $before}]
} -result {{{} {}} 1}

test instance-unknown-type "instance on a type without a cell file is refused" -body {
    refusal {suksize::cell::instance amplifier $design int1}
} -match glob -result {SUKSIZE {*amplifier*}}

test subcells-comparator "the comparator has no subcells" -body {
    suksize::cell::subcells comparator
} -result {}

test subcells-int1 "int1 holds the first op-amp on its virtual grounds" -body {
    suksize::cell::instance integrator $design int1
    suksize::cell::subcells integrator
} -result {XA ota {VDD VSS vgp vgn OUTP OUTN VCM IBN}}

test subcells-follow-ota "int2 and int3 hold their own op-amps" -body {
    lmap name {int2 int3} {
        suksize::cell::instance integrator $design $name
        suksize::cell::subcells integrator
    }
} -result {{XA ota2 {VDD VSS vgp vgn OUTP OUTN VCM IBN}} {XA ota3 {VDD VSS vgp vgn OUTP OUTN VCM IBN}}}

test subcells-unknown-type "subcells of a type without a cell file is refused" -body {
    refusal {suksize::cell::subcells amplifier}
} -match glob -result {SUKSIZE {*amplifier*}}

cleanupTests
