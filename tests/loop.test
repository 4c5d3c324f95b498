package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

set pi [expr {acos(-1.0)}]

proc worst_gap {first second} {
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

proc loop_file {name body} {
    set dir [file join [tcltest::temporaryDirectory] build test loop]
    file mkdir $dir
    set path [file join $dir $name.tcl]
    set channel [open $path w]
    puts $channel "loop {\n$body\n}"
    close $channel
    return $path
}

proc synthesis_file {name order osr hinf {tau 0.5} {zeros optimised}} {
    return [loop_file $name "order $order\nosr $osr\nhinf $hinf\nzeros $zeros\nform ciff\neld $tau"]
}

proc run_file {path} {
    suksize::loop::run [suksize::loop::read $path]
}

proc roots_spec {zeros poles} {
    dict create kind roots form chain tau 0.5 ntf_zeros $zeros ntf_poles $poles
}

proc suksize_loop {args} {
    if {[catch {exec tclsh bin/suksize loop {*}$args 2>@1} output]} {
        return [list 1 [regsub {\nchild process exited abnormally$} $output {}]]
    }
    return [list 0 $output]
}

set persian_hs [dict get [run_file tests/cases/persian_hs.tcl] k]
set persian [run_file tests/cases/persian.tcl]

# DELAY COMPENSATION

test eld-solve-matches-closed-form "the general solve equals the closed form on both Persian chains" -body {
    set zeros [lrepeat 3 {1.0 0.0}]
    set model [suksize::loop::ct_model $zeros chain]
    set worst 0.0
    foreach k [list $persian_hs [dict get $persian k]] {
        lassign [suksize::loop::ntf_of_chain $k] - poles
        set target [suksize::loop::lz_response [suksize::loop::poly_from_roots $zeros] \
            [suksize::loop::poly_from_roots $poles] 20]
        foreach tau {0.1 0.5 0.9} {
            lassign [suksize::loop::eld_closed_form $k $tau] closed closed_direct
            lassign [suksize::loop::match $model $tau $target] solved solved_direct
            set worst [expr {max($worst, [worst_gap $closed $solved], abs($closed_direct - $solved_direct))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test eld-paper-arithmetic "the closed form on the printed H(s) gives 2.226, 2.8045 and 1.1384" -body {
    lassign [suksize::loop::eld_closed_form $persian_hs 0.5] k_eld k0
    list [format %.4f [lindex $k_eld 0]] [format %.4f [lindex $k_eld 1]] [format %.4f [lindex $k_eld 2]] [format %.4f $k0]
} -result {2.8045 2.2260 0.6920 1.1384}

test eld-zero-delay "no delay leaves the coefficients and no direct path" -body {
    lassign [suksize::loop::eld_closed_form $persian_hs 0.0] k_eld k0
    list [worst_gap $k_eld $persian_hs] $k0
} -result {0.0 0.0}

test eld-fourth-order "a fourth-order chain solve follows the Taylor shift of H(s)" -body {
    set result [run_file [loop_file chain4 "order 4\nosr 32\nhinf 1.5\nzeros dc\nform chain\neld 0.3"]]
    set k [dict get $result k]
    set tau 0.3
    set expected {}
    for {set j 0} {$j < 4} {incr j} {
        set sum 0.0
        for {set m $j} {$m < 4} {incr m} {
            set power [expr {$m - $j}]
            set factorial 1
            for {set i 2} {$i <= $power} {incr i} {
                set factorial [expr {$factorial * $i}]
            }
            set sum [expr {$sum + [lindex $k $m] * $tau ** $power / $factorial}]
        }
        lappend expected $sum
    }
    set direct 0.0
    for {set m 0} {$m < 4} {incr m} {
        set factorial 1
        for {set i 2} {$i <= $m + 1} {incr i} {
            set factorial [expr {$factorial * $i}]
        }
        set direct [expr {$direct + [lindex $k $m] * $tau ** ($m + 1) / $factorial}]
    }
    list [expr {[worst_gap $expected [dict get $result k_eld]] < 1e-9}] \
        [expr {abs($direct - [dict get $result k0_eld]) < 1e-9}]
} -result {1 1}

test eld-closed-form-order "the closed form refuses a fourth-order chain" -body {
    suksize::loop::eld_closed_form {1 1 1 1} 0.5
} -returnCodes error -match glob -result {*up to third order*}

# MAPPING

test chain-round-trip "H(s) found from the printed NTF maps back to its poles" -body {
    lassign [suksize::loop::ntf_of_chain [dict get $persian k]] - poles
    set gaps {}
    foreach pole [suksize::loop::sort_roots $poles] expected [dict get $persian poles] {
        lappend gaps [expr {hypot([lindex $pole 0] - [lindex $expected 0], [lindex $pole 1] - [lindex $expected 1])}]
    }
    expr {[tcl::mathfunc::max {*}$gaps] < 1e-9}
} -result 1

test ciff-numerator "the CIFF numerator is k1 = a1, k2 = a2, k3 = a3 + a1 g" -body {
    set result [run_file designs/ctdsm.tcl]
    lassign [dict get $result a] a1 a2 a3
    set g [lindex [dict get $result gains] 0]
    expr {[worst_gap [dict get $result k_eld] [list $a1 $a2 [expr {$a3 + $a1 * $g}]]] < 1e-12}
} -result 1

test ciff-resonator "the resonator gain is the square of the zero frequency" -body {
    set result [run_file designs/ctdsm.tcl]
    set angle [expr {sqrt(3.0 / 5.0) * $pi / 32.0}]
    expr {abs([lindex [dict get $result gains] 0] - $angle * $angle) < 1e-15}
} -result 1

proc ctdsm_target {} {
    lassign [suksize::loop::synthesize 3 32 1.5 optimised] zeros poles
    set model [suksize::loop::ct_model $zeros ciff]
    set target [suksize::loop::lz_response [suksize::loop::poly_from_roots $zeros] \
        [suksize::loop::poly_from_roots $poles] 20]
    return [list $model $target]
}

test match-just-past-tolerance "a target off by 2e-9 of its largest sample is refused" -body {
    lassign [ctdsm_target] model target
    set scale [tcl::mathfunc::max {*}$target]
    lset target 10 [expr {[lindex $target 10] + 2e-9 * $scale}]
    suksize::loop::match $model 0.5 $target
} -returnCodes error -match glob -result {*cannot match this NTF*}

test match-inside-tolerance "a target off by 5e-10 of its largest sample is matched" -body {
    lassign [ctdsm_target] model target
    set scale [tcl::mathfunc::max {*}$target]
    lset target 10 [expr {[lindex $target 10] + 5e-10 * $scale}]
    llength [lindex [suksize::loop::match $model 0.5 $target] 0]
} -result 3

test match-wrong-model "an integrator chain cannot match an NTF with a resonator" -body {
    lassign [ctdsm_target] - target
    suksize::loop::match [suksize::loop::ct_model [lrepeat 3 {1.0 0.0}] chain] 0.5 $target
} -returnCodes error -match glob -result {*cannot match this NTF*}

test zero-off-circle "a zero 2e-6 off the unit circle is refused" -body {
    suksize::loop::ct_model [list {1.000002 0.0} {1.0 0.0}] ciff
} -returnCodes error -match glob -result {*off the unit circle*}

test zero-near-circle "a zero 5e-7 off the unit circle is accepted" -body {
    dict get [suksize::loop::ct_model [list {1.0000005 0.0} {1.0 0.0}] ciff] order
} -result 2

test zero-at-nyquist "a zero at z = -1 is refused" -body {
    suksize::loop::ct_model [list {1.0 0.0} {-1.0 0.0}] ciff
} -returnCodes error -match glob -result {*z = -1*}

# SYNTHESIS

test synthesis-zeros "third-order optimised zeros sit at DC and +-sqrt(3/5) pi/OSR" -body {
    lassign [suksize::loop::synthesize 3 32 1.5 optimised] zeros poles
    set angle [expr {sqrt(3.0 / 5.0) * $pi / 32.0}]
    set expected [list {1.0 0.0} [list [expr {cos($angle)}] [expr {sin($angle)}]] [list [expr {cos($angle)}] [expr {-sin($angle)}]]]
    set gaps {}
    foreach zero [suksize::loop::sort_roots $zeros] want $expected {
        lappend gaps [expr {hypot([lindex $zero 0] - [lindex $want 0], [lindex $zero 1] - [lindex $want 1])}]
    }
    expr {[tcl::mathfunc::max {*}$gaps] < 1e-15}
} -result 1

test synthesis-legendre "fifth-order positions are the Legendre roots in closed form" -body {
    set inner [expr {sqrt(5.0 - 2.0 * sqrt(10.0 / 7.0)) / 3.0}]
    set outer [expr {sqrt(5.0 + 2.0 * sqrt(10.0 / 7.0)) / 3.0}]
    expr {[worst_gap [suksize::loop::legendre_roots 5] [list 0.0 $inner [expr {-$inner}] $outer [expr {-$outer}]]] < 1e-14}
} -result 1

test synthesis-first-order "a first-order NTF with hinf 1.5 has its pole at 2/1.5 - 1" -body {
    lassign [suksize::loop::synthesize 1 64 1.5 dc] zeros poles
    expr {abs([lindex $poles 0 0] - 1.0 / 3.0) < 1e-12}
} -result 1

test synthesis-hinf "the design NTF peaks at hinf within 0.5 %, with poles inside the circle" -body {
    lassign [suksize::loop::synthesize 3 32 1.5 optimised] zeros poles
    set largest 0.0
    foreach pole $poles {
        set largest [expr {max($largest, hypot([lindex $pole 0], [lindex $pole 1]))}]
    }
    list [expr {abs([suksize::loop::hinf_of $zeros $poles] / 1.5 - 1) < 0.005}] [expr {$largest < 1}] \
        [expr {abs([suksize::loop::gain_at $zeros $poles -1.0 0.0] - 1.5) < 1e-9}]
} -result {1 1 1}

test synthesis-monic "NTF(inf) is 1: both polynomials are monic" -body {
    lassign [suksize::loop::synthesize 4 16 2 optimised] zeros poles
    list [lindex [suksize::loop::poly_from_roots $zeros] 0] [lindex [suksize::loop::poly_from_roots $poles] 0]
} -result {1.0 1.0}

test synthesis-ceiling "hinf just under the FIR ceiling is reached, just over is refused" -body {
    lassign [suksize::loop::synthesize 3 32 1.5 optimised] zeros -
    set ceiling [suksize::loop::gain_at $zeros {} -1.0 0.0]
    lassign [suksize::loop::synthesize 3 32 [expr {$ceiling * 0.999}] optimised] zeros poles
    list [expr {abs([suksize::loop::gain_at $zeros $poles -1.0 0.0] / ($ceiling * 0.999) - 1) < 1e-9}] \
        [catch {suksize::loop::synthesize 3 32 [expr {$ceiling * 1.000001}] optimised}]
} -result {1 1}

test synthesis-limits-pass "order 8, osr 1.01, hinf 1.0001 and eld 0 or 0.999999 are accepted" -body {
    set results {}
    foreach {name order osr hinf tau} {a 8 32 1.5 0.5 b 3 1.01 1.01 0.5 c 3 32 1.0001 0.5 d 3 32 1.5 0 e 3 32 1.5 0.999999} {
        lappend results [dict get [run_file [synthesis_file limit_$name $order $osr $hinf $tau]] order]
    }
    set results
} -result {8 3 3 3 3}

# With dc zeros and the poles at the low end of the search, next to z = 1, an eighth-order NTF
# already has |NTF(-1)| = 1 + 8.1e-8, so a target of 1 + 7e-8 cannot be reached.
test synthesis-too-close "hinf 1.00000007 is too close to 1 for an eighth-order NTF with dc zeros" -body {
    suksize::loop::synthesize 8 32 1.00000007 dc
} -returnCodes error -result {hinf 1.00000007 is too close to 1 for order 8}

test synthesis-limits-fail "order 9 or 2.5, osr 1, hinf 1, eld -1e-9 or 1 are refused" -body {
    set codes {}
    foreach {name order osr hinf tau} {a 9 32 1.5 0.5 b 2.5 32 1.5 0.5 c 3 1 1.5 0.5 d 3 32 1 0.5 e 3 32 1.5 -1e-9 f 3 32 1.5 1} {
        lappend codes [catch {run_file [synthesis_file past_$name $order $osr $hinf $tau]}]
    }
    set codes
} -result {1 1 1 1 1 1}

# LARGEST GAIN

proc dense_peak {zeros poles} {
    global pi
    set best 0.0
    for {set index 0} {$index <= 200000} {incr index} {
        set angle [expr {$pi * $index / 200000.0}]
        set best [expr {max($best, [suksize::loop::gain_at $zeros $poles [expr {cos($angle)}] [expr {sin($angle)}]])}]
    }
    return $best
}

proc mirrored {roots} {
    set result {}
    foreach root $roots {
        lappend result [list [expr {-[lindex $root 0]}] [expr {-[lindex $root 1]}]]
    }
    return $result
}

test hinf-both-ends "a peak near z = -1 and the same peak mirrored to z = 1 give one H-infinity" -body {
    lassign [suksize::loop::synthesize 3 32 1.5 optimised] zeros poles
    set high_end [suksize::loop::hinf_of $zeros $poles]
    set low_end [suksize::loop::hinf_of [mirrored $zeros] [mirrored $poles]]
    list [expr {abs($high_end - $low_end) < 1e-9}] [expr {abs($high_end / [dense_peak $zeros $poles] - 1) < 1e-9}]
} -result {1 1}

test hinf-mid-band "a resonant pole pair at 1 rad peaks where a dense sweep finds it" -body {
    set zeros [list {1.0 0.0} {1.0 0.0}]
    set poles [list [list [expr {0.9 * cos(1.0)}] [expr {0.9 * sin(1.0)}]] [list [expr {0.9 * cos(1.0)}] [expr {-0.9 * sin(1.0)}]]]
    expr {abs([suksize::loop::hinf_of $zeros $poles] / [dense_peak $zeros $poles] - 1) < 1e-9}
} -result 1

# The narrow resonance lies midway between two points of the coarse grid, and a broad one at
# 2.5 rad draws a search over the whole half circle away from it.
test hinf-narrow-peak "a resonance at radius 0.999 peaks where a dense sweep finds it" -body {
    set zeros [lrepeat 4 {1.0 0.0}]
    set poles {}
    foreach {radius angle} [list 0.999 [expr {$pi * 326.5 / 2048}] 0.7 2.5] {
        lappend poles [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]] \
            [list [expr {$radius * cos($angle)}] [expr {-$radius * sin($angle)}]]
    }
    set ratio [expr {[suksize::loop::hinf_of $zeros $poles] / [dense_peak $zeros $poles]}]
    expr {$ratio >= 1 && $ratio < 1 + 1e-4}
} -result 1

# NTF GIVEN AS ROOTS OR FACTORS

test poles-outside-first "a pole outside the circle is refused when listed first" -body {
    suksize::loop::run [roots_spec {1 1 1} {{1.0001 0.0} {0.5 0.0} {0.2 0.0}}]
} -returnCodes error -match glob -result {*outside the unit circle*}

test poles-outside-last "a pole outside the circle is refused when listed last" -body {
    suksize::loop::run [roots_spec {1 1 1} {{0.5 0.0} {0.2 0.0} {1.0001 0.0}}]
} -returnCodes error -match glob -result {*outside the unit circle*}

test poles-on-circle "a pole on the circle is refused, one at 0.999 is accepted" -body {
    list [catch {suksize::loop::run [roots_spec {{1 0} {1 0}} {{1.0 0.0} {0.5 0.0}}]}] \
        [dict get [suksize::loop::run [roots_spec {{1.0 0.0} {1.0 0.0}} {{0.999 0.0} {0.5 0.0}}]] order]
} -result {1 2}

test roots-match-factors "the Persian NTF as roots gives the same H(s) as its factors" -body {
    set im [expr {sqrt(0.0576 - 0.0143 * 0.0143)}]
    set result [suksize::loop::run [roots_spec [lrepeat 3 {1.0 0.0}] [list {0.157 0.0} [list 0.0143 $im] [list 0.0143 -$im]]]]
    expr {[worst_gap [dict get $result k] [dict get $persian k]] < 1e-12}
} -result 1

test factors-at-infinity "NTF(inf) 2e-9 off 1 is refused, 5e-10 off is accepted" -body {
    set spec [dict create kind factors form chain tau 0.5 ntf_denominator {{1 -0.157} {1 -0.0286 0.0576}}]
    dict set spec ntf_numerator {{1.000000002 -1.000000002} {1 -1} {1 -1}}
    set past [catch {suksize::loop::run $spec} message]
    dict set spec ntf_numerator {{1.0000000005 -1.0000000005} {1 -1} {1 -1}}
    list $past [string match *non-causal* $message] [dict get [suksize::loop::run $spec] order]
} -result {1 1 3}

test factors-expanded "an expanded (z - 1)^3 gives the same H(s) as three factors" -body {
    set spec [dict create kind factors form chain tau 0.5 ntf_numerator {{1 -3 3 -1}} \
        ntf_denominator {{1 -0.157} {1 -0.0286 0.0576}}]
    expr {[worst_gap [dict get [suksize::loop::run $spec] k] [dict get $persian k]] < 1e-12}
} -result 1

test poly-roots-quartic "roots of (z - 0.5)(z + 0.3)(z^2 - 0.2z + 0.5) are found" -body {
    set coefficients [suksize::loop::poly_from_factors {{1 -0.5} {1 0.3} {1 -0.2 0.5}}]
    set found [suksize::loop::sort_roots [suksize::loop::poly_roots $coefficients]]
    set im [expr {sqrt(0.49)}]
    set expected [suksize::loop::sort_roots [list {0.5 0.0} {-0.3 0.0} [list 0.1 $im] [list 0.1 -$im]]]
    set gaps {}
    foreach root $found want $expected {
        lappend gaps [expr {hypot([lindex $root 0] - [lindex $want 0], [lindex $root 1] - [lindex $want 1])}]
    }
    expr {[tcl::mathfunc::max {*}$gaps] < 1e-10}
} -result 1

test poly-roots-small-product "roots of z^2 + 0.5z + 1e-12 keep their full precision" -body {
    lassign [suksize::loop::sort_roots [suksize::loop::poly_roots {1 0.5 1e-12}]] small large
    list [expr {abs([lindex $large 0] / (-0.5 + 2.000000000008e-12) - 1) < 1e-12}] \
        [expr {abs([lindex $small 0] / -2.000000000008e-12 - 1) < 1e-12}]
} -result {1 1}

# COMMAND

test command-persian "the Persian NTF prints every figure and writes the same lines" -body {
    lassign [suksize_loop tests/cases/persian.tcl] code output
    set figures [suksize::figures $output]
    set written [suksize::read_file build/persian/loop.txt]
    list $code [dict size $figures] [expr {"$output\n" eq $written}] \
        [format %.4f [dict get $figures k2_eld]] [format %.4f [dict get $figures k0_eld]]
} -result {0 22 1 2.2572 1.1251}

test command-ctdsm "the design file prints its CIFF coefficients" -body {
    lassign [suksize_loop designs/ctdsm.tcl] code output
    set figures [suksize::figures $output]
    list $code {*}[lmap name {a1 a2 a3 g k0} {format %.3f [dict get $figures $name]}]
} -result {0 0.795 0.260 0.040 0.006 0.366}

foreach {case pattern} {
    order0 {*order must be a whole number*}
    osr1 {*osr must be above 1*}
    hinf1 {*hinf must be above 1*}
    hinf_ceiling {*cannot be reached*}
    order9 {*order must be a whole number*}
    unstable {*outside the unit circle*}
    noncausal {*non-causal*}
    improper {*non-causal*}
    tau_negative {*eld must lie in*}
    tau_one {*eld must lie in*}
    garbled {*missing close-brace*}
    text {*not a number*}
    unknown_key {*unknown key 'delay'*}
    no_hinf {*needs 'hinf'*}
    chain_resonator {*form chain needs every NTF zero at DC*}
    unpaired {*conjugate pairs*}
    two_kinds {*exactly one of*}
} {
    test command-bad-$case "bad_loop_$case.tcl ends in a clear error and prints no figures" -body {
        lassign [suksize_loop tests/cases/bad_loop_$case.tcl] code output
        list $code [string match "suksize: error: $pattern" $output] [dict size [suksize::figures $output]]
    } -result {1 1 0}
}

test command-missing "a missing file ends in a clear error" -body {
    suksize_loop tests/cases/no_such_loop.tcl
} -result {1 {suksize: error: design file tests/cases/no_such_loop.tcl does not exist}}

test command-usage "no file is a usage error" -body {
    suksize_loop
} -match glob -result {1 {suksize: error: usage: suksize loop FILE*}}

cleanupTests
