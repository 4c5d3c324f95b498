package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

set prepared [suksize::study::prepare designs/ctdsm.tcl]
set result [dict get $prepared result]
set osr [dict get $prepared osr]
set limits [dict get $prepared scaling limits]
set gain_db [dict get $prepared scaling gain_db]

# Extra DAC delay in Ts that the loop holds, 2.81 ns of flip-flop clock-to-output at 64 MHz
set delay_limit 0.18
set long_record {samples 65536 settle 256 bin 307}

# The loop as synthesised for its own delay, with the DAC edge a further extra Ts late.
# The direct path k0 stays a term in v(n-1), which is what the circuit samples as long as the
# edge comes before the next sampling instant.
proc delayed_model {result extra gain_db {alpha 1.0}} {
    set extra [suksize::number $extra "extra DAC delay"]
    if {!($extra >= 0.0)} {
        suksize::fail "extra DAC delay must not be negative, not $extra"
    }
    set tau [expr {[dict get $result tau] + $extra}]
    if {$tau >= 1.0} {
        suksize::fail "extra DAC delay $extra puts the edge at $tau of Ts, at or past the next sampling instant"
    }
    return [dict replace [suksize::sim::model $result $alpha $gain_db] tau $tau]
}

proc delayed_run {extra record amplitude {alpha 1.0}} {
    global result gain_db
    set settings [dict merge $suksize::sim::options $record [dict create amplitude $amplitude gain_db $gain_db]]
    return [suksize::sim::run_model [delayed_model $result $extra $gain_db $alpha] $settings]
}

# Verdict as suksize::study::try gives it, with the op-amp's gain
proc delayed_try {extra record amplitude {alpha 1.0}} {
    global osr limits
    set run [delayed_run $extra $record $amplitude $alpha]
    return [suksize::study::stability $run [suksize::study::spectrum_of $run $osr] $limits]
}

proc sqnr_loss {extra {record {}}} {
    if {$record eq ""} {
        set record $suksize::study::full_record
    }
    set amplitude $suksize::study::sqnr_amplitude
    set nominal [dict get [delayed_try 0.0 $record $amplitude] sndr_db]
    return [expr {$nominal - [dict get [delayed_try $extra $record $amplitude] sndr_db]}]
}

proc delayed_msa {extra {alpha 1.0}} {
    set trial [list delayed_try $extra $suksize::study::full_record]
    if {$alpha != 1.0} {
        set trial [list apply {{extra record alpha amplitude} {delayed_try $extra $record $amplitude $alpha}} \
            $extra $suksize::study::full_record $alpha]
    }
    return [lindex [suksize::study::msa $trial] 0]
}

# MODEL

test delay-none "with no extra delay the model gives the study's own record" -body {
    set record [dict merge $suksize::study::full_record [dict create amplitude -6.0 gain_db $gain_db]]
    set study [suksize::study::simulate $result $record]
    set delayed [delayed_run 0.0 $suksize::study::full_record -6.0]
    list [dict get $result tau] [expr {[dict get $study bits] eq [dict get $delayed bits]}]
} -result {0.5 1}

test delay-used "an edge 0.3 Ts late costs over 3 dB at -6 dBFS and x1 leaves its range" -body {
    set verdict [delayed_try 0.3 $suksize::study::full_record -6.0]
    list [expr {[sqnr_loss 0.3] > 3.0}] [dict get $verdict stable] \
        [string match "x1 *" [lindex [dict get $verdict reasons] 0]]
} -result {1 0 1}

# DELAY LIMIT

test delay-limit "at the limit the SQNR at -6 dBFS loses at most 1 dB and the MSA is still -3 dBFS" -body {
    list [expr {[sqnr_loss $delay_limit] <= 1.0}] [expr {[delayed_msa $delay_limit] >= -3.0}]
} -result {1 1}

test delay-limit-long "at the limit a 65536-sample record also loses at most 1 dB" -body {
    expr {[sqnr_loss $delay_limit $long_record] <= 1.0}
} -result 1

test delay-past-sqnr "0.19 Ts loses more than 1 dB at -6 dBFS" -body {
    expr {[sqnr_loss 0.19] > 1.0}
} -result 1

test delay-past-msa "at 0.2 Ts x1 leaves its range at every step of the ladder" -body {
    delayed_msa 0.2
} -returnCodes error -match glob -result {*unstable at -5.0 dBFS: x1 *}

# FAST END OF THE OPERATING RANGE
# The comparator's row holds the delay to 0.05 Ts, because at the fast end of the operating
# range (alpha 1.104 after a 40 C warming, doc/trim_study.md) the scaling leaves little room.

set fast_alpha [dict get $prepared run_high alpha]
set fast_limit 0.05

test delay-fast-limit "at the fast end of the operating range the loop is still stable to -3 dBFS at 0.05 Ts" -body {
    list [format %.3f $fast_alpha] [expr {[delayed_msa $fast_limit $fast_alpha] >= -3.0}]
} -result {1.104 1}

test delay-fast-past "at the fast end 0.10 Ts of extra delay loses the -3 dBFS step" -body {
    if {[catch {delayed_msa 0.10 $fast_alpha} msa]} {
        set msa -99
    }
    expr {$msa < -3.0}
} -result 1

# REFUSALS

test delay-garbled "a delay that is not a number is refused" -body {
    list [catch {delayed_model $result abc $gain_db} message] $message [catch {delayed_model $result {} $gain_db}]
} -result {1 {extra DAC delay is not a number: 'abc'} 1}

test delay-negative "a negative delay is refused, zero is not" -body {
    list [catch {delayed_model $result -0.01 $gain_db} message] [string match "*must not be negative*" $message] \
        [catch {delayed_model $result 0 $gain_db}]
} -result {1 1 0}

test delay-full-period "an edge at the next sampling instant is refused, just before it is not" -body {
    list [catch {delayed_model $result 0.5 $gain_db} message] [string match "*next sampling instant*" $message] \
        [catch {delayed_model $result 0.49 $gain_db}]
} -result {1 1 0}

cleanupTests
