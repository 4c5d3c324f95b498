package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

set pi [expr {acos(-1.0)}]
set result [suksize::loop::run [suksize::loop::read designs/ctdsm.tcl]]

proc settings {args} {
    return [dict merge $suksize::sim::options [dict create {*}$args]]
}

proc suksize_run {args} {
    set failed [catch {exec tclsh bin/suksize {*}$args 2>@1} output]
    return [list $failed $output]
}

proc scratch {name} {
    set dir [file join build test sim]
    file mkdir $dir
    return [file join $dir $name]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Sine of amplitude A at bin k over N points, plus optional extra tones {amplitude bin} and a constant
proc tones {count parts {constant 0.0}} {
    global pi
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value $constant
        foreach {amplitude bin} $parts {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count)}]
        }
        lappend values $value
    }
    return $values
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# TIME-DOMAIN LOOP

test sim-runs "a record of the design's loop gives the planning run's SQNR and sigma2(dv)" -body {
    set run [suksize::sim::run $result [settings samples 8192 bin 37]]
    set figures [suksize::spectrum::analyse [dict get $run bits] 32 37]
    list [llength [dict get $run bits]] [near [dict get $figures sndr_db] 67.5 1.5] \
        [near [dict get $run sigma2_dv] 2.58 0.1]
} -result {8192 1 1}

test sim-same-seed "the same seed gives the same jittered record, another seed another" -body {
    set first [suksize::sim::run $result [settings samples 1024 bin 5 jitter 0.01 seed 3]]
    set second [suksize::sim::run $result [settings samples 1024 bin 5 jitter 0.01 seed 3]]
    set third [suksize::sim::run $result [settings samples 1024 bin 5 jitter 0.01 seed 4]]
    list [expr {[dict get $first bits] eq [dict get $second bits]}] [expr {[dict get $first bits] eq [dict get $third bits]}]
} -result {1 0}

test sim-no-jitter-zero "a jitter of zero gives the same record as no jitter" -body {
    set first [suksize::sim::run $result [settings samples 1024 bin 5]]
    set second [suksize::sim::run $result [settings samples 1024 bin 5 jitter 0.0 seed 9]]
    expr {[dict get $first bits] eq [dict get $second bits]}
} -result 1

test sim-alpha-faster "integrators 10 % fast raise every state's peak at -3 dBFS" -body {
    set nominal [suksize::sim::run $result [settings amplitude -3.0]]
    set fast [suksize::sim::run $result [settings amplitude -3.0 alpha 1.1]]
    lmap a [dict get $nominal peaks] b [dict get $fast peaks] {expr {$b > $a}}
} -result {1 1 1}

test sim-leak "a finite op-amp gain adds its leak to each diagonal term" -body {
    set model [suksize::sim::model $result 1.0 40.0]
    set ideal [suksize::sim::model $result 1.0 {}]
    set g [lindex [dict get $result gains] 0]
    # row weights: x1 has input and DAC (2), x2 has x1 and g*x3, x3 has x2
    list [near [lindex [dict get $model A] 0 0] -0.02 1e-12] \
        [near [lindex [dict get $model A] 1 1] [expr {-(1 + $g) / 100.0}] 1e-12] \
        [near [lindex [dict get $model A] 2 2] -0.01 1e-12] [lindex [dict get $ideal A] 0 0]
} -result {1 1 1 0.0}

test sim-jitter-bound "an edge moved past a quarter period is refused, a small jitter is not" -body {
    set big [catch {suksize::sim::run $result [settings samples 1024 bin 5 jitter 0.1]} message]
    set small [catch {suksize::sim::run $result [settings samples 1024 bin 5 jitter 0.02]}]
    list $big [string match "*beyond the 0.25*" $message] $small
} -result {1 1 0}

test sim-jitter-no-delay "jitter in a loop without excess delay is refused" -body {
    set chain [suksize::loop::run [suksize::loop::read tests/cases/loop_order3_dc.tcl]]
    set zero [dict replace $chain tau 0.0]
    suksize::sim::run $zero [settings samples 64 bin 3 jitter 0.001]
} -returnCodes error -match glob -result {*needs an excess loop delay*}

test sim-samples-bounds "15 samples are refused and 16 are not" -body {
    set low [catch {suksize::sim::run $result [settings samples 15 bin 3]}]
    set ok [catch {suksize::sim::run $result [settings samples 16 bin 3]}]
    list $low $ok
} -result {1 0}

test sim-bin-bounds "a tone at N/2 is refused and at N/2 - 1 is not" -body {
    set high [catch {suksize::sim::run $result [settings samples 64 bin 32]}]
    set ok [catch {suksize::sim::run $result [settings samples 64 bin 31]}]
    list $high $ok
} -result {1 0}

test sim-bad-settings "negative settling, alpha of zero, negative jitter and a spur on the tone are refused" -body {
    set codes {}
    foreach bad {{settle -1} {alpha 0.0} {jitter -0.001} {spur_dbfs -40 spur_bin 19}} {
        lappend codes [catch {suksize::sim::run $result [settings {*}$bad]}]
    }
    set codes
} -result {1 1 1 1}

test sim-diverged "a loop whose integrators run four times fast is reported as diverged or fails its record" -body {
    set run [catch {suksize::sim::run $result [settings amplitude -1.0 alpha 4.0]} message]
    if {!$run} {
        set figures [suksize::spectrum::analyse [dict get $message bits] 32 19]
        expr {[dict get $figures sndr_db] < 50 || [dict get $message longest] > 16}
    } else {
        string match "*diverged*" $message
    }
} -result 1

test sim-longest-run "the longest run of equal decisions is found at either end" -body {
    list [suksize::sim::longest_run {1 1 1 -1 1 -1}] [suksize::sim::longest_run {1 -1 1 -1 -1 -1 -1}]
} -result {3 4}

test sim-sigma2-hand "sigma2(dv) of 1 -1 -1 1 is (4 + 0 + 4)/3" -body {
    near [suksize::sim::sigma2_dv {1 -1 -1 1}] [expr {8.0 / 3.0}] 1e-12
} -result 1

test sim-normals "the edge shifts have zero mean and unit variance" -body {
    set values [suksize::sim::normals 65536 1]
    set sum 0.0
    set square 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set square [expr {$square + $value * $value}]
    }
    list [near [expr {$sum / 65536}] 0.0 0.02] [near [expr {$square / 65536}] 1.0 0.02]
} -result {1 1}

test sim-command "the command writes the bitstream with its notes" -body {
    set out [scratch cmd_bits.txt]
    lassign [suksize_run sim designs/ctdsm.tcl -samples 1024 -bin 5 -settle 64 -out $out] failed output
    lassign [suksize::spectrum::read_bits $out] bits notes
    list $failed [llength $bits] [dict get $notes tone_bin] [dict get $notes osr] [regexp {peak_x3 = } $output]
} -result {0 1024 5 32.0 1}

test sim-command-garbled "an option that is not a number, a fractional count and an unknown option are refused" -body {
    set codes {}
    foreach bad {{-amplitude loud} {-samples 1024.5} {-level 3} {-samples}} {
        lassign [suksize_run sim designs/ctdsm.tcl {*}$bad] failed output
        lappend codes [expr {$failed && [string match "suksize: error:*" $output]}]
    }
    set codes
} -result {1 1 1 1}

test sim-command-missing "a missing design file is refused" -body {
    lassign [suksize_run sim tests/cases/no_such_design.tcl] failed output
    list $failed [string match "*does not exist*" $output]
} -result {1 1}

# SPECTRUM AGAINST HAND CALCULATION

test spectrum-tone-hand "a tone of amplitude 0.5 and a spur 40 dB below give 40 dB SNDR and SFDR" -body {
    set figures [suksize::spectrum::analyse [tones 1024 {0.5 5 0.005 11}] 32 5]
    list [near [dict get $figures sndr_db] 40.0 1e-6] [near [dict get $figures sfdr_db] 40.0 1e-6] \
        [near [dict get $figures signal] 0.125 1e-9] [dict get $figures spur_bin]
} -result {1 1 1 11}

# A constant lands in bins 0 to 2, which the noise leaves out, and is read as the offset.
test spectrum-offset "a DC term of 0.01 is reported as offset and leaves the SNDR alone" -body {
    set plain [suksize::spectrum::analyse [tones 1024 {0.5 5 0.005 11}] 32 5]
    set shifted [suksize::spectrum::analyse [tones 1024 {0.5 5 0.005 11} 0.01] 32 5]
    list [near [dict get $shifted offset] 0.01 1e-12] [near [dict get $plain offset] 0.0 1e-12] \
        [near [dict get $shifted sndr_db] [dict get $plain sndr_db] 1e-9]
} -result {1 1 1}

# The sum over 1019 Hann bins has a spread of about 0.19 dB (neighbouring bins are correlated),
# so the bound is three times that.
test spectrum-white-noise "white noise of variance s2 gives 2 s2/N a bin on average" -body {
    expr {srand(5)}
    set values {}
    for {set n 0} {$n < 4096} {incr n} {
        lappend values [expr {0.5 * sin(2.0 * $pi * 19 * $n / 4096) + 0.01 * (rand() - 0.5) * sqrt(12.0)}]
    }
    set figures [suksize::spectrum::analyse $values 2 19]
    set expected [expr {1e-4 * 2.0 / 4096 * [dict get $figures noise_bins]}]
    near [expr {10 * log10([dict get $figures noise] / $expected)}] 0.0 0.6
} -result 1

test spectrum-spur-order "the greater of two spurs is found in either order" -body {
    set first [suksize::spectrum::analyse [tones 1024 {0.5 5 0.004 9 0.002 13}] 32 5]
    set second [suksize::spectrum::analyse [tones 1024 {0.5 5 0.002 9 0.004 13}] 32 5]
    list [dict get $first spur_bin] [dict get $second spur_bin]
} -result {9 13}

test spectrum-bin-low "a tone whose lower bin is 2 is refused, at bin 4 it is not" -body {
    set low [catch {suksize::spectrum::analyse [tones 1024 {0.5 3 0.001 11}] 32 3} message]
    set ok [catch {suksize::spectrum::analyse [tones 1024 {0.5 4 0.001 11}] 32 4}]
    list $low [string match "*outside the band*" $message] $ok
} -result {1 1 0}

test spectrum-bin-high "a tone whose upper bin passes the band edge is refused, one bin lower it is not" -body {
    set high [catch {suksize::spectrum::analyse [tones 1024 {0.5 16 0.001 11}] 32 16}]
    set ok [catch {suksize::spectrum::analyse [tones 1024 {0.5 15 0.001 11}] 32 15}]
    list $high $ok
} -result {1 0}

# With N = 1024 the band edge is bin 12 at OSR 42 (7 noise bins) and bin 13 at OSR 39 (8).
test spectrum-too-short "a record that leaves 7 noise bins is refused, 8 are enough" -body {
    set short [catch {suksize::spectrum::analyse [tones 1024 {0.5 5 0.001 11}] 42 5} message]
    set ok [catch {suksize::spectrum::analyse [tones 1024 {0.5 5 0.001 11}] 39 5}]
    list $short [string match "*too short*" $message] $ok
} -result {1 1 0}

test spectrum-length "a record that is not a power of two, or below 16, is refused" -body {
    list [catch {suksize::spectrum::analyse [tones 1000 {0.5 5}] 32 5}] [catch {suksize::spectrum::analyse [tones 8 {0.5 1}] 2 1}]
} -result {1 1}

test spectrum-silent "a record with no noise in the band is refused" -body {
    suksize::spectrum::analyse [tones 1024 {0.5 5}] 32 5
} -returnCodes error -match glob -result {*no noise*}

test spectrum-read-missing "a missing bitstream is refused" -body {
    suksize::spectrum::read_bits tests/cases/no_such_bits.txt
} -returnCodes error -match glob -result {*does not exist*}

test spectrum-read-garbled "a line that is not 1 or -1 is refused with its number" -body {
    suksize::spectrum::read_bits [write_text [scratch garbled.txt] "# osr = 32\n1\n-1\n0.5\n1\n"]
} -returnCodes error -match glob -result {*line 4*not a decision*}

test spectrum-read-zero "a 0 is not read as a decision" -body {
    suksize::spectrum::read_bits [write_text [scratch zero.txt] "1\n0\n"]
} -returnCodes error -match glob -result {*line 2*}

test spectrum-read-empty "a file without decisions is refused" -body {
    suksize::spectrum::read_bits [write_text [scratch empty.txt] "# osr = 32\n"]
} -returnCodes error -match glob -result {*no decisions*}

test spectrum-command-disagree "an OSR option that differs from the file's note is refused" -body {
    set out [scratch disagree.txt]
    suksize_run sim designs/ctdsm.tcl -samples 1024 -bin 5 -settle 64 -out $out
    lassign [suksize_run spectrum $out -osr 16] failed output
    list $failed [string match "*differs*" $output]
} -result {1 1}

test spectrum-command-no-osr "a bare bitstream without an OSR option is refused" -body {
    set path [write_text [scratch bare.txt] [join [lrepeat 512 "1\n-1"] \n]\n]
    lassign [suksize_run spectrum $path -bin 5] failed output
    list $failed [string match "*notes no osr*" $output]
} -result {1 1}

test spectrum-command-fullscale "the offset is printed in mV with a full scale and as a share without" -body {
    set out [scratch offset.txt]
    suksize_run sim designs/ctdsm.tcl -samples 1024 -bin 5 -settle 64 -offset 0.01 -out $out
    lassign [suksize_run spectrum $out -fullscale 0.8] failed with
    lassign [suksize_run spectrum $out] - without
    set millivolts [dict get [suksize::figures $with] offset_mv]
    set share [dict get [suksize::figures $without] offset_fs]
    list $failed [near $millivolts 8.0 0.16] [near [expr {$millivolts / 800.0}] $share 1e-9]
} -result {0 1 1}

cleanupTests
