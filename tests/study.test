package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

set design [suksize::design::read designs/ctdsm.tcl {design loop network ota scaling}]
set result [suksize::loop::run [suksize::loop::read designs/ctdsm.tcl]]

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

proc suksize_run {args} {
    set failed [catch {exec tclsh bin/suksize {*}$args 2>@1} output]
    return [list $failed $output]
}

# The design file with some of its text replaced, under a name of its own so that its build
# folder is not the design's
proc variant {name map} {
    set dir [file join build test study]
    file mkdir $dir
    set path [file join $dir $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [concat [list "design ctdsm" "design test_$name"] $map] \
        [suksize::read_file designs/ctdsm.tcl]]
    close $channel
    return $path
}

proc verdict {stable {fill 0.5}} {
    return [dict create stable $stable reasons [expr {$stable ? {} : {made up}}] fill $fill longest 5 sndr_db 60.0]
}

# Stable from 0.7 to 1.123 in alpha
proc window_trial {alpha} {
    return [verdict [expr {$alpha >= 0.7 && $alpha <= 1.123}]]
}

proc ladder_trial {last amplitude} {
    return [verdict [expr {$amplitude <= $last}]]
}

# JITTER MODEL

test jitter-budget-hand "10 ps at 64 MHz with sigma2(dv) = 2.58 and OSR 32 is -71.8 dBFS" -body {
    set predicted [suksize::study::jitter_predicted 2.58 [expr {10e-12 * 64e6}] 32]
    near [suksize::spectrum::dbfs $predicted] -71.8 0.05
} -result 1

test jitter-verdict-inside "1.49 dB either way passes" -body {
    set codes {}
    foreach measured [list [expr {10 ** 0.149}] [expr {10 ** -0.149}]] {
        lappend codes [catch {suksize::study::jitter_verdict 1.0 $measured 0.01}]
    }
    set codes
} -result {0 0}

test jitter-verdict-past "1.51 dB either way fails" -body {
    set codes {}
    foreach measured [list [expr {10 ** 0.151}] [expr {10 ** -0.151}]] {
        lappend codes [catch {suksize::study::jitter_verdict 1.0 $measured 0.01} message]
        lappend codes [string match "*more than 1.5 dB*" $message]
    }
    set codes
} -result {1 1 1 1}

test jitter-verdict-undecided "jitter noise 14.99 dB over quantization is undecided, 15.01 dB is not" -body {
    set low [catch {suksize::study::jitter_verdict 1.0 1.0 [expr {10 ** -1.499}]} message]
    set ok [catch {suksize::study::jitter_verdict 1.0 1.0 [expr {10 ** -1.501}]}]
    list $low [string match "*undecided*" $message] $ok
} -result {1 1 0}

test jitter-verdict-garbled "a power that is not a number or not positive fails" -body {
    list [catch {suksize::study::jitter_verdict 1.0 abc 0.01}] [catch {suksize::study::jitter_verdict 0.0 1.0 0.01}]
} -result {1 1}

test jitter-measured-hand "the extra noise is scaled from the counted bins to the band" -body {
    set clean [dict create noise 1e-6 edge 1024 noise_bins 1019]
    set jittered [dict create noise 3e-6]
    near [suksize::study::jitter_measured $clean $jittered] [expr {2e-6 * 1024 / 1019.0}] 1e-18
} -result 1

test jitter-measured-less "a jittered run with less noise than the clean one is undecided" -body {
    suksize::study::jitter_measured [dict create noise 2e-6 edge 1024 noise_bins 1019] [dict create noise 1e-6]
} -returnCodes error -match glob -result {*undecided*}

test jitter-no-osr "a loop without an OSR cannot be studied" -body {
    lassign [suksize_run jitter tests/cases/persian.tcl] failed output
    list $failed [string match "*gives no OSR*" $output]
} -result {1 1}

# PICKING THE WORST

test extremes-order "least and greatest are found in either order" -body {
    set rows [list [dict create alpha 0.9] [dict create alpha 1.1] [dict create alpha 1.0]]
    lassign [suksize::study::extremes $rows alpha] low high
    lassign [suksize::study::extremes [lreverse $rows] alpha] low2 high2
    list [dict get $low alpha] [dict get $high alpha] [dict get $low2 alpha] [dict get $high2 alpha]
} -result {0.9 1.1 0.9 1.1}

test stability-fill-edge "a peak 2e-9 past its range fails, 5e-10 past does not" -body {
    set run [dict create peaks {1.0 1.0} longest 5]
    set good [suksize::study::stability $run [dict create sndr_db 60.0] [list 1.0 [expr {1.0 / (1 + 5e-10)}]]]
    set bad [suksize::study::stability $run [dict create sndr_db 60.0] [list 1.0 [expr {1.0 / (1 + 2e-9)}]]]
    list [dict get $good stable] [dict get $bad stable] [string match "x2 *" [lindex [dict get $bad reasons] 0]]
} -result {1 0 1}

test stability-run-edge "16 equal decisions in a row pass, 17 fail" -body {
    set figures [dict create sndr_db 60.0]
    list [dict get [suksize::study::stability [dict create peaks {0.5} longest 16] $figures {1.0}] stable] \
        [dict get [suksize::study::stability [dict create peaks {0.5} longest 17] $figures {1.0}] stable]
} -result {1 0}

test stability-sndr-edge "50 dB passes, 49.99 dB fails" -body {
    set run [dict create peaks {0.5} longest 5]
    list [dict get [suksize::study::stability $run [dict create sndr_db 50.0] {1.0}] stable] \
        [dict get [suksize::study::stability $run [dict create sndr_db 49.99] {1.0}] stable]
} -result {1 0}

test stability-fill-order "the fill is the greatest state's share in either order" -body {
    set figures [dict create sndr_db 60.0]
    set first [suksize::study::stability [dict create peaks {0.3 0.8} longest 5] $figures {1.0 1.0}]
    set second [suksize::study::stability [dict create peaks {0.8 0.3} longest 5] $figures {1.0 1.0}]
    list [dict get $first fill] [dict get $second fill]
} -result {0.8 0.8}

# LADDER AND STABLE RANGE

test msa-ladder "the ladder gives its last stable step and stops at the first unstable one" -body {
    lassign [suksize::study::msa {ladder_trial -1.0}] all steps_all
    lassign [suksize::study::msa {ladder_trial -3.0}] three steps
    list $all $three [llength $steps] [lindex $steps 4]
} -result {-1.0 -3.0 6 -2.0}

test msa-fallback "an unstable -4 dBFS step falls back to -5 dBFS" -body {
    lassign [suksize::study::msa {ladder_trial -5.0}] value steps
    list $value [expr {[llength $steps] / 2}]
} -result {-5.0 2}

test msa-unstable "a loop unstable at -5 dBFS gives an error, not a figure" -body {
    suksize::study::msa {ladder_trial -6.0}
} -returnCodes error -match glob -result {*unstable at -5.0 dBFS*}

test stable-range-bisected "the edges are found within the bisection's step" -body {
    set verdicts [dict create]
    foreach alpha $suksize::study::sweep {
        dict set verdicts $alpha [window_trial $alpha]
    }
    lassign [suksize::study::stable_range window_trial $verdicts] low high
    list [near [lindex $low 0] 0.7 1e-9] [lindex $low 1] [near [lindex $high 0] 1.123 [expr {0.05 / 1024}]] [lindex $high 1]
} -result {1 closed 1 closed}

test stable-range-open "a range that reaches the end of the sweep is marked open" -body {
    set verdicts [dict create 0.90 [verdict 1] 1.00 [verdict 1] 1.10 [verdict 1]]
    lassign [suksize::study::stable_range window_trial $verdicts] low high
    list $low $high
} -result {{0.90 open} {1.10 open}}

test stable-range-nominal "a loop unstable at alpha = 1 has no stable range" -body {
    suksize::study::stable_range window_trial [dict create 0.90 [verdict 1] 1.00 [verdict 0] 1.10 [verdict 1]]
} -returnCodes error -match glob -result {*nominal loop is unstable*}

test within-edges "an operating range just past either edge is not inside" -body {
    set range {{0.7 closed} {1.1 closed}}
    list [suksize::study::within $range 0.7 1.1] [suksize::study::within $range 0.699999 1.1] \
        [suksize::study::within $range 0.7 1.100001]
} -result {1 0 0}

test within-reversed "a reversed alpha range is refused" -body {
    suksize::study::within {{0.7 closed} {1.1 closed}} 1.0 0.9
} -returnCodes error -match glob -result {*reversed*}

# TRIM RESIDUAL AGAINST HAND CALCULATION

# hh at -40 C: 2300 ohm/sq with TC1 = -1.47e-3 - 5e-7 * 2300, and a 12.35 um square MiM at
# 2.23 fF/um2 growing by 0.245 um against 2 fF/um2 and 0.15 um.
test rc-ratio-hand "R*C at hh, -40 C against the kit's numbers typed in" -body {
    set spread [suksize::trim::kit_spread]
    set tc1_high [expr {-1.47e-3 - 5e-7 * 2300}]
    set tc1_nominal [expr {-1.47e-3 - 5e-7 * 2000}]
    set r [expr {2300.0 / 2000.0 * (1 + $tc1_high * -65 + 2.7e-6 * 4225) / (1 + $tc1_nominal * 2 + 2.7e-6 * 4)}]
    set c [expr {2.23e-15 * (12.35 + 0.245) ** 2 / 312.5e-15}]
    near [suksize::trim::rc_ratio $spread high high -40 312.5e-15] [expr {$r * $c}] 1e-9
} -result 1

test residual-hand "at tt and 27 C the ratio is 1, the code 3 and alpha 312.5/346.0" -body {
    lassign [suksize::study::residuals $design] rows
    foreach row $rows {
        if {[dict get $row corner] eq "tt" && [dict get $row temp] == 25} {
            set warm $row
        }
    }
    set bank [suksize::trim::bank $design]
    set ratio [dict get $warm ratio]
    list [dict get $warm code] [near [dict get $warm alpha] [expr {[dict get $bank c_nominal] / ($ratio * [suksize::trim::drawn $bank 3])}] 1e-12] \
        [near [expr {[dict get $bank c_nominal] / [suksize::trim::drawn $bank 3]}] [expr {312.5 / 346.0}] 0.001]
} -result {3 1 1}

test kit-missing "a kit that is not on the machine is refused" -body {
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) nokit
    set failed [catch {suksize::trim::kit_spread} message]
    set ::env(PDK) $saved
    list $failed [string match "*nokit not found*" $message]
} -result {1 1}

test kit-garbled "a kit parameter file without the sheet resistance is refused" -body {
    set top [file normalize [file join build test study pdk]]
    file delete -force $top
    set dir [file join $top nokit libs.tech combined]
    file mkdir [file join $dir continuous]
    set source [file join [suksize::kit_dir] libs.tech combined]
    file copy [file join $source sky130.lib.spice] $dir
    foreach level {low nom high} {
        file copy [file join $source continuous parameters_cap_$level.spice] [file join $dir continuous]
        set channel [open [file join $dir continuous parameters_res_$level.spice] w]
        puts $channel ".param sw_sky130_fd_pr__res_xhigh_po_rs = 2000 garbled"
        close $channel
    }
    set saved_root $::env(PDK_ROOT)
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK_ROOT) $top
    set ::env(PDK) nokit
    set failed [catch {suksize::trim::kit_spread} message]
    set ::env(PDK_ROOT) $saved_root
    set ::env(PDK) $saved
    list $failed [string match "*no sw_sky130_fd_pr__res_xhigh_po_rs*" $message]
} -result {1 1}

test window-hand "a code leaves the range after the hand-computed change, worst row in either order" -body {
    set spread [dict create res {nom 2000.0} tc1_offset -0.01 tc1_slope 0.0 tc2 0.0 tnom 25.0]
    # alpha = alpha0 / (1 - 0.01 dT): 1.0 reaches 1.1 after 9.09 C, 1.05 after 4.55 C; cooling to 0.8 takes 25 C
    set first [dict create r nom temp 25 alpha 1.0]
    set second [dict create r nom temp 25 alpha 1.05]
    lassign [suksize::study::temperature_window [list $first $second] $spread 0.8 1.1] rise fall
    lassign [suksize::study::temperature_window [list $second $first] $spread 0.8 1.1] rise2 fall2
    list [lindex $rise 0] [lindex $fall 0] [lindex $rise2 0] [lindex $fall2 0]
} -result {4 25 4 25}

test drifted-hand "the operating alpha follows the resistor drift within the window" -body {
    set spread [dict create res {nom 2000.0} tc1_offset -0.01 tc1_slope 0.0 tc2 0.0 tnom 25.0]
    lassign [suksize::study::extremes [suksize::study::drifted [list [dict create r nom temp 25 alpha 1.0]] $spread 10] alpha] low high
    list [near [dict get $low alpha] [expr {1 / 1.1}] 1e-12] [dict get $low temp_run] \
        [near [dict get $high alpha] [expr {1 / 0.9}] 1e-12] [dict get $high temp_run]
} -result {1 15 1 35}

# RULE'S RANGE

test rule-bounds-design "the design's bank leaves alpha from C_min/(C_min + C_unit) to 1" -body {
    lassign [suksize::study::rule_bounds [suksize::trim::bank $design]] low high
    list [near $low [expr {(1 / 1.5) / ((1 / 1.5) + (1 / 0.59 - 1 / 1.5) / 7)}] 1e-12] [near $low 0.81944 5e-6] $high
} -result {1 1 1.0}

# drawn is linear in the code, so its least ratio is always at code 1. A stand-in that reads each
# code's capacitance from the bank gives the unequal steps that the search must also find.
proc stepped_bounds {capacitances} {
    rename ::suksize::trim::drawn ::suksize::trim::drawn_linear
    proc ::suksize::trim::drawn {bank code} {
        return [lindex [dict get $bank drawn] $code]
    }
    try {
        return [suksize::study::rule_bounds [dict create drawn $capacitances top [expr {[llength $capacitances] - 1}] \
            c_min [lindex $capacitances 0] c_unit [expr {[lindex $capacitances 1] - [lindex $capacitances 0]}]]]
    } finally {
        rename ::suksize::trim::drawn {}
        rename ::suksize::trim::drawn_linear ::suksize::trim::drawn
    }
}

test rule-bounds-steps "the least ratio is found at code 3 after 0.5, and at code 2 before 0.5" -body {
    lmap capacitances {{1.0 1.05 2.1 5.25} {1.0 1.05 2.625 5.25}} {
        lassign [stepped_bounds $capacitances] low high
        list [near $low 0.4 1e-12] $high
    }
} -result {{1 1.0} {1 1.0}}

test rule-bounds-no-unit "a bank without c_unit fails" -body {
    suksize::study::rule_bounds [dict remove [suksize::trim::bank $design] c_unit]
} -returnCodes error -match glob -result {*c_unit*}

# A top that is not a number compares as a string, which every code passes, so the search is
# run in an interpreter of its own with a command limit in place of a hang.
test rule-bounds-garbled-top "a bank whose top code is not a number is refused" -setup {
    interp create bounded
    bounded eval [list lappend auto_path [file join $root lib]]
    bounded eval {package require suksize}
} -body {
    interp limit bounded commands -value [expr {[bounded eval {info cmdcount}] + 100000}]
    list [catch {bounded eval [list suksize::study::rule_bounds [dict replace [suksize::trim::bank $design] top three]]} message] $message
} -cleanup {
    interp delete bounded
} -match glob -result {1 *top*}

test reference-capacitance-hand "the reference is 1/(64 MHz * 50 kohm), with or without the design's c1" -body {
    set full [suksize::design::read designs/ctdsm.tcl]
    set doubled $full
    dict set doubled coefficients c1 2.0
    lmap given [list $design $full $doubled] {
        near [suksize::study::reference_capacitance $given] 312.5e-15 1e-21
    }
} -result {1 1 1}

test reference-capacitance-resistor "the reference halves with a 100 kohm input resistor" -body {
    set changed $design
    dict set changed network r_in 100e3
    near [suksize::study::reference_capacitance $changed] 156.25e-15 1e-21
} -result 1

# SCALING

test full-scale-hand "full scale is (1.2 V - 0.4 V) * 50k / 50k" -body {
    near [suksize::study::full_scale $design] 0.8 1e-12
} -result 1

test full-scale-bad "references in the wrong order are refused" -body {
    set bad $design
    dict set bad network vrefn 1.3
    suksize::study::full_scale $bad
} -returnCodes error -match glob -result {*vrefp above vrefn*}

test scale-bad-fill "a fill of 0 or above 1 is refused, and a negative swing" -body {
    set codes {}
    foreach {key value} {fill 0 fill 1.01 swing -1.0} {
        set bad $design
        dict set bad scaling $key $value
        lappend codes [catch {suksize::study::scale $bad $result 0.9 1.1}]
    }
    set codes
} -result {1 1 1}

test scale-bad-window "a fractional or negative window is refused" -body {
    set codes {}
    foreach value {2.5 -1} {
        lassign [suksize_run scale [variant window$value [list "window 40" "window $value"]]] failed output
        lappend codes [expr {$failed && [string match "*window must be*" $output]}]
    }
    set codes
} -result {1 1}

test scale-missing-section "a design without a scaling section is refused" -body {
    lassign [suksize_run scale [variant noscaling [list "scaling \{" "coefficients \{"]]] failed output
    list $failed [string match "*no 'scaling' section*" $output]
} -result {1 1}

# Second simulation: the scaled loop, built from the printed coefficients alone, must take the
# same decisions as the unscaled one, and its peaks must be the unscaled ones times the factors.
test scale-second-simulation "the scaled loop takes the same decisions with scaled peaks" -body {
    set factors {0.7 0.3 0.03}
    set c [suksize::study::scaled_coefficients $result $factors]
    set scaled [dict create order 3 tau [dict get $result tau] k0 [dict get $c k0] \
        A [list {0.0 0.0 0.0} [list [dict get $c c2] 0.0 [expr {-[dict get $c g23]}]] [list 0.0 [dict get $c c3] 0.0]] \
        B [list [dict get $c c1] 0.0 0.0] feed [list [dict get $c a1] [dict get $c a2] [dict get $c a3]]]
    set settings [dict merge $suksize::sim::options {samples 1024 bin 5 settle 64 amplitude -3.0}]
    set plain [suksize::sim::run $result $settings]
    set other [suksize::sim::run_model $scaled $settings]
    set agree 0
    foreach a [dict get $plain bits] b [dict get $other bits] {
        if {$a != $b} {
            break
        }
        incr agree
    }
    list [expr {$agree >= 1000}] \
        {*}[lmap p [dict get $plain peaks] q [dict get $other peaks] f $factors {near [expr {$q / ($p * $f)}] 1.0 1e-6}]
} -result {1 1 1 1}

# STUDY COMMANDS

test trim-refused "a calibration window of 120 C takes the operating range past the stable one" -body {
    lassign [suksize_run trim [variant window120 [list "window 40" "window 120"]]] failed output
    list $failed [string match "*operating range*is not inside the stable range*" $output]
} -result {1 1}

# A one-bit bank leaves the slowest corners near alpha = 0.4, where the SNDR is far below 50 dB.
test trim-refused-residual "a one-bit bank leaves a residual range that the loop cannot hold" -body {
    lassign [suksize_run trim [variant onebit [list "trim_bits 3" "trim_bits 1" "window 40" "window 0"]]] failed output
    list $failed [string match "*residual range*is not inside the stable range*" $output]
} -result {1 1}

test study-missing "every study command refuses a missing design file" -body {
    set codes {}
    foreach command {jitter scale msa trim} {
        lassign [suksize_run $command tests/cases/no_such_design.tcl] failed output
        lappend codes [expr {$failed && [string match "*does not exist*" $output]}]
    }
    set codes
} -result {1 1 1 1}

test study-garbled "every study command refuses a garbled design file" -body {
    set codes {}
    foreach command {jitter scale msa trim} {
        lassign [suksize_run $command tests/cases/bad_loop_garbled.tcl] failed output
        lappend codes [expr {$failed && [string match "suksize: error:*" $output]}]
    }
    set codes
} -result {1 1 1 1}

test trim-no-osr "a loop without an OSR cannot be studied" -body {
    lassign [suksize_run trim tests/cases/persian.tcl] failed output
    list $failed [string match "*gives no OSR*" $output]
} -result {1 1}

cleanupTests
