package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

set design [suksize::design::read designs/ctdsm.tcl]
set bank [suksize::trim::bank $design]

proc ratio_for {code} {
    global bank
    return [expr {[dict get $bank c_nominal] / [suksize::trim::drawn $bank $code]}]
}

# BANK

test bank-hand "the bank spans C_nominal/1.5 to C_nominal/0.59 in 7 steps" -body {
    set c_nominal [expr {1.0 / (64e6 * 0.63625 * 50e3)}]
    list [expr {abs([dict get $bank c_min] / ($c_nominal / 1.5) - 1) < 1e-12}] \
        [expr {abs([suksize::trim::drawn $bank 7] / ($c_nominal / 0.59) - 1) < 1e-12}] \
        [dict get $bank top]
} -result {1 1 7}

test bank-reversed-range "rc_low above rc_high is refused" -body {
    set bad $design
    dict set bad network rc_low 1.6
    suksize::trim::bank $bad
} -returnCodes error -match glob -result {*0 < rc_low < rc_high*}

test bank-fraction-bits "a fractional bit count is refused" -body {
    set bad $design
    dict set bad network trim_bits 2.5
    suksize::trim::bank $bad
} -returnCodes error -match glob -result {*whole number*}

# CODE RULE

test code-nominal "each code's own ratio gives that code" -body {
    set codes {}
    for {set code 0} {$code <= 7} {incr code} {
        lappend codes [suksize::trim::code $bank [ratio_for $code]]
    }
    set codes
} -result {0 1 2 3 4 5 6 7}

test code-just-past-boundary "just below code 3's own ratio the code moves to 4, just above it stays" -body {
    set edge [ratio_for 3]
    list [suksize::trim::code $bank [expr {$edge * 1.0001}]] [suksize::trim::code $bank [expr {$edge * 0.9999}]]
} -result {3 4}

test code-never-fast "between two codes the rule takes the larger capacitance, so alpha stays at most 1" -body {
    set worst 0.0
    for {set step 0} {$step <= 200} {incr step} {
        set ratio [expr {0.59 + $step * (1.5 - 0.59) / 200}]
        set code [suksize::trim::code $bank $ratio]
        set worst [expr {max($worst, [dict get $bank c_nominal] / ($ratio * [suksize::trim::drawn $bank $code]))}]
    }
    expr {$worst <= 1.0 + 1e-9}
} -result 1

test code-clips-low-ratio "a ratio below the trim range takes the largest code" -body {
    suksize::trim::code $bank 0.3
} -result 7

test code-clips-high-ratio "a ratio above the trim range takes the smallest code" -body {
    suksize::trim::code $bank 3.0
} -result 0

test code-zero-ratio "a ratio of zero is refused" -body {
    suksize::trim::code $bank 0
} -returnCodes error -match glob -result {*must be positive*}

test code-garbled "a ratio that is not a number is refused" -body {
    suksize::trim::code $bank 0.8x
} -returnCodes error -match glob -result {*not a number*}

# TEMPERATURE DRIFT

test drift-hand "res_xhigh_po drift at 125 C and -40 C against the kit's TC1 and TC2" -body {
    set nominal [expr {1 - 2.47e-3 * 2 + 2.7e-6 * 4}]
    list [expr {abs([suksize::trim::resistor_drift 125] - (1 - 0.247 + 0.027) / $nominal) < 1e-9}] \
        [expr {abs([suksize::trim::resistor_drift -40] - (1 + 2.47e-3 * 65 + 2.7e-6 * 4225) / $nominal) < 1e-9}] \
        [expr {abs([suksize::trim::resistor_drift 27] - 1) < 1e-12}]
} -result {1 1 1}

# The benches apply the resistor drift themselves because ngspice drops it. Should a kit or
# simulator release start to apply it, the drift would count twice, and this test says so.
test kit-drops-drift "ngspice gives res_xhigh_po the same value at -40 C and 125 C" -body {
    set values {}
    foreach temp {-40 125} {
        set deck [join [list "* res_xhigh_po at $temp C" [suksize::spice::models tt] ".temp $temp" \
            "XR r 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10" "IR 0 r 1u" \
            ".control" "op" "let r_kohm = v(r)*1e3" {echo "r_kohm = $&r_kohm"} ".endc" ".end"] \n]
        set figures [suksize::spice::figures_of drift$temp [file join build test trim drift$temp] $deck]
        lappend values [dict get $figures r_kohm]
    }
    lassign $values cold hot
    expr {abs($hot / $cold - 1) < 0.005}
} -result 1

# BANK SWITCHES

# The largest unit of the scaled bank is 4 x 72.15 fF, 321.8 fF at high MiM density, so the pole
# at 5 fs asks 1/(2 pi 320 MHz 321.8 fF) = 1.545 kohm, 10 um x 10.7 kohm / 1.545 kohm = 69.2 um.
test switches-hand "the largest switch is 69.2 um wide, in 14 fingers of at most 5 um" -body {
    set scaled [suksize::trim::bank $design 0.63625]
    set switches [suksize::trim::switches $design $scaled]
    set largest [lindex $switches end]
    list [llength $switches] [dict get $largest m] \
        [expr {abs([dict get $largest w] * [dict get $largest m] / 69.2 - 1) < 0.005}]
} -result {3 14 1}

test switches-smaller-unit "halving the unit halves the switch" -body {
    set small [dict merge $bank [dict create c_unit [expr {[dict get $bank c_unit] / 2}]]]
    set full [lindex [suksize::trim::switches $design $bank] 0]
    set half [lindex [suksize::trim::switches $design $small] 0]
    expr {abs([dict get $half w] * [dict get $half m] / ([dict get $full w] * [dict get $full m]) - 0.5) < 0.01}
} -result 1

test switches-zero-ron "a switch resistance of zero is refused" -body {
    set bad $design
    dict set bad network switch_ron 0
    suksize::trim::switches $bad $bank
} -returnCodes error -match glob -result {design value switch_ron must be positive, not 0*}

test switches-missing "a design without the switch finger is refused" -body {
    set bad $design
    dict unset bad network switch_finger
    suksize::trim::switches $bad $bank
} -returnCodes error -match glob -result {design * lacks network.switch_finger}

# The design's switch resistance, measured: a 10/0.15 um nfet_01v8 with its gate at 1.62 V and
# its channel at 0.81 V, 10 mV across it, at ss and -40 C.
test switch-ron-measured "the kit's switch at ss, -40 C, 1.62 V is within 10 % of the design's 10.7 kohm" -body {
    set deck [join [list "* bank switch on-resistance" [suksize::spice::models ss] ".temp -40" \
        "XS d g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0" \
        "VG g 0 1.62" "VS s 0 0.805" "VD d 0 0.815" \
        ".control" "op" "let ron = 0.01/(-i(vd))" {echo "ron = $&ron"} ".endc" ".end"] \n]
    set dir [file join build test trim switch]
    set figures [suksize::spice::figures_of switch $dir $deck]
    expr {abs([dict get $figures ron] / [suksize::design::value $design {network switch_ron}] - 1) < 0.1}
} -result 1

# BENCH AGAINST A HAND CALCULATION

# At ss, 125 C with low resistors and MiM the kit gives 1700 ohm/sq with heads 12.5 % low, and
# 1.78 fF/um2 with 0.055 um of growth. The bench's code must be the rule's code for that ratio.
test bench-code-hand "the bench picks the rule's code at ss, 125 C, low RC" -body {
    set setup [suksize::cells::ota::setup $design]
    set dir [file join build test trim]
    file delete -force $dir
    set netlist [file join $dir ota.spice]
    suksize::write_file $netlist [suksize::cell::netlist ota [suksize::read_file tests/cases/ota_sizes_probe.tcl]]
    set deck [suksize::benches::standalone [suksize::cells::ota::deck ota_op $setup] {ss 125 1.62 low low} $netlist]
    set figures [suksize::spice::figures_of trim [file join $dir run] $deck]

    set resistor [suksize::size::xres_size 50e3]
    set width [dict get $resistor w]
    set effective [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    set head [expr {188.2 / ($effective + 1.41)}]
    set r_low [expr {1700.0 * ([dict get $resistor l] - 0.0592) / $effective + 2 * 0.875 * $head}]
    set r_nominal [expr {2000.0 * ([dict get $resistor l] - 0.0592) / $effective + 2 * $head}]
    set c_ratio [expr {1.78e-15 * 10.055 * 10.055 / (2e-15 * 10.15 * 10.15)}]
    set ratio [expr {$r_low / $r_nominal * [suksize::trim::resistor_drift 125] * $c_ratio}]
    list [expr {abs([dict get $figures rc_ratio] / $ratio - 1) < 0.005}] \
        [expr {int([dict get $figures trim_code])}] [suksize::trim::code $bank $ratio]
} -result [list 1 7 7]

# At tt and 27 C the ratio is 1, which needs 2.27 units: the rule takes 3, where rounding to
# the nearest unit would take 2, so the deck's rule and the tool's must agree on the sense.
test bench-code-nominal "the bench picks the rule's code at tt, 27 C" -body {
    set setup [suksize::cells::ota::setup $design]
    set dir [file join build test trim]
    set netlist [file join $dir ota.spice]
    suksize::write_file $netlist [suksize::cell::netlist ota [suksize::read_file tests/cases/ota_sizes_probe.tcl]]
    set deck [suksize::benches::standalone [suksize::cells::ota::deck ota_op $setup] {tt 27 1.8 nom nom} $netlist]
    set figures [suksize::spice::figures_of trim_nominal [file join $dir nominal] $deck]
    list [expr {abs([dict get $figures rc_ratio] - 1) < 0.01}] \
        [expr {int([dict get $figures trim_code])}] [suksize::trim::code $bank [dict get $figures rc_ratio]]
} -result [list 1 3 3]

cleanupTests
