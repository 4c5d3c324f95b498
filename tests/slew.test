package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

set work [file join build test slew]
file delete -force $work

# The slew bench's control script on outputs drawn by sources: each output moves 0.4 V with a
# straight ramp at a known rate, so the script must read back exactly those rates.
proc ramp {node start high rise fall} {
    set settle 60e-9
    set at [dict get $suksize::cells::ota::slew at]
    set back [dict get $suksize::cells::ota::slew back]
    set points [list 0 $start $at $start [expr {$at + 0.4 / ($rise * 1e6)}] $high \
        $back $high [expr {$back + 0.4 / ($fall * 1e6)}] $start]
    return "V$node $node 0 pwl([join $points { }])"
}

# A common-mode bump rides on both outputs: up to high at 40 ns and down to low at 90 ns.
proc drawn {name outp outn {bump {0 0}}} {
    global work
    lassign $bump high low
    set deck "* slew measurement on drawn edges\nVCM vcm 0 0.8\n"
    append deck "VBUMPP outp rampp pwl(0 0 35n 0 40n $high 45n 0 85n 0 90n $low 95n 0)\n"
    append deck "VBUMPN outn rampn pwl(0 0 35n 0 40n $high 45n 0 85n 0 90n $low 95n 0)\n"
    append deck "[ramp rampp 0.8 1.2 {*}$outp]\n"
    append deck [string map {1.2 0.4} "[ramp rampn 0.8 1.2 {*}$outn]\n"]
    append deck ".control\n[suksize::cells::ota::slew_control].endc\n.end\n"
    set dir [file join $work $name]
    suksize::spice::prepare $dir $deck
    set figures [suksize::figures [dict get [suksize::spice::run_all [list [list $name $dir]] 1 0] $name]]
    foreach figure {sr_rise_v_us sr_fall_v_us sr_v_us excursion_mv} {
        if {![dict exists $figures $figure]} {
            error "no $figure"
        }
    }
    return $figures
}

proc measured {name outp outn} {
    set figures [drawn $name $outp $outn]
    return [lmap figure {sr_rise_v_us sr_fall_v_us sr_v_us} {format %.1f [dict get $figures $figure]}]
}

# outp rises at its first rate and falls at its second; outn falls first, then rises.
test slew-rising-slower "a slower rise is the least, read from either output" -body {
    list [measured rise_p {30 60} {60 60}] [measured rise_n {60 60} {60 30}]
} -result {{30.0 60.0 30.0} {30.0 60.0 30.0}}

test slew-falling-slower "a slower fall is the least, read from either output" -body {
    list [measured fall_p {60 30} {60 60}] [measured fall_n {60 60} {30 60}]
} -result {{60.0 30.0 30.0} {60.0 30.0 30.0}}

# OUTPUT COMMON MODE WHILE SLEWING

test excursion-up-larger "a rise of 60 mV outweighs a dip of 30 mV" -body {
    format %.1f [dict get [drawn bump_up {60 60} {60 60} {0.06 -0.03}] excursion_mv]
} -result 60.0

test excursion-down-larger "a dip of 60 mV outweighs a rise of 30 mV" -body {
    format %.1f [dict get [drawn bump_down {60 60} {60 60} {0.03 -0.06}] excursion_mv]
} -result 60.0

test excursion-flat "edges of equal rate leave no excursion" -body {
    format %.1f [dict get [drawn bump_none {60 60} {60 60}] excursion_mv]
} -result 0.0

test excursion-no-vcm "a deck without VCM gives no excursion" -body {
    set deck "* no vcm\n[ramp outp 0.8 1.2 60 60]\n[string map {1.2 0.4} [ramp outn 0.8 1.2 60 60]]\n"
    append deck ".control\n[suksize::cells::ota::slew_control].endc\n.end\n"
    set dir [file join $work no_vcm]
    suksize::spice::prepare $dir $deck
    catch {suksize::spice::run_all [list [list no_vcm $dir]] 1 0} log
    dict exists [suksize::figures $log] excursion_mv
} -result 0

test slew-no-step "an output that never steps gives no slew rate" -body {
    set deck "* no step\nVCM vcm 0 0.8\nVOUTP outp 0 0.8\nVOUTN outn 0 0.8\n.control\n[suksize::cells::ota::slew_control].endc\n.end\n"
    set dir [file join $work flat]
    suksize::spice::prepare $dir $deck
    catch {suksize::spice::run_all [list [list flat $dir]] 1 0} log
    dict exists [suksize::figures $log] sr_v_us
} -result 0

cleanupTests
