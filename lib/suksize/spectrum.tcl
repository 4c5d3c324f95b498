package require math::fourier

namespace eval suksize::spectrum {
    variable pi [expr {acos(-1.0)}]
    variable first_bin 3      ;# bins 0 to 2 hold the window's spread of any DC offset
    variable min_noise_bins 8
    variable floor 1e-20      ;# noise below this share of the signal counts as none
    variable full_scale_power 0.5 ;# a full-scale sine of amplitude 1
}

# BITSTREAM FILES

# One decision a line, 1 or -1. Lines starting with '#' carry 'key = value' notes.
proc suksize::spectrum::read_bits {path} {
    if {![file exists $path]} {
        suksize::fail "bitstream $path does not exist"
    }
    set text [suksize::read_file $path]
    set bits {}
    set notes [dict create]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> key value]} {
                dict set notes $key $value
            }
            continue
        }
        switch -- $line {
            1 - +1 { lappend bits 1 }
            -1     { lappend bits -1 }
            default {
                suksize::fail "bitstream $path line $number: '$line' is not a decision (1 or -1)"
            }
        }
    }
    if {[llength $bits] == 0} {
        suksize::fail "bitstream $path holds no decisions"
    }
    return [list $bits $notes]
}

proc suksize::spectrum::write_bits {path bits notes} {
    set text "# suksize sim\n"
    dict for {key value} $notes {
        append text "# $key = $value\n"
    }
    append text [join $bits \n]\n
    suksize::write_file $path $text
}

# FFT

# Bins 0 .. last of the DFT of a real record whose length is a power of two. The record is
# packed into a complex one of half the length, which halves tcllib's FFT time.
proc suksize::spectrum::real_dft {values last} {
    variable pi
    set count [llength $values]
    set half [expr {$count / 2}]
    set packed {}
    foreach {even odd} $values {
        lappend packed [list $even $odd]
    }
    set folded [math::fourier::dft $packed]
    set result {}
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $folded [expr {$k % $half}]] ar ai
        lassign [lindex $folded [expr {($half - $k) % $half}]] br bi
        # even part (Z[k] + conj Z[half-k])/2, odd part (Z[k] - conj Z[half-k])/(2j)
        set er [expr {($ar + $br) / 2.0}]
        set ei [expr {($ai - $bi) / 2.0}]
        set or [expr {($ai + $bi) / 2.0}]
        set oi [expr {-($ar - $br) / 2.0}]
        set angle [expr {-2.0 * $pi * $k / $count}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        lappend result [list [expr {$er + $c * $or - $s * $oi}] [expr {$ei + $c * $oi + $s * $or}]]
    }
    return $result
}

# ANALYSIS

# Power in each bin up to the band edge, scaled so that a sine of amplitude A has A^2/2 over
# its three bins and white noise of variance s^2 has 2 s^2 / N in each bin.
proc suksize::spectrum::analyse {bits osr bin} {
    variable pi
    variable floor
    variable first_bin
    variable min_noise_bins
    set count [llength $bits]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        suksize::fail "the record holds $count decisions; it must hold a power of two, at least 16"
    }
    set osr [suksize::number $osr "OSR"]
    if {$osr <= 1} {
        suksize::fail "OSR must be above 1, not $osr"
    }
    if {![string is integer -strict $bin]} {
        suksize::fail "tone bin is not a whole number: '$bin'"
    }
    set edge [expr {int(floor($count / (2.0 * $osr)))}]
    if {$bin - 1 < $first_bin || $bin + 1 > $edge} {
        suksize::fail "tone bin $bin lies outside the band: its three bins must fall within $first_bin to $edge"
    }
    set noise_bins {}
    for {set k $first_bin} {$k <= $edge} {incr k} {
        if {abs($k - $bin) > 1} {
            lappend noise_bins $k
        }
    }
    if {[llength $noise_bins] < $min_noise_bins} {
        suksize::fail "the record of $count decisions is too short: its band up to bin $edge leaves [llength $noise_bins] noise bins, fewer than $min_noise_bins"
    }

    set windowed {}
    set window_sum 0.0
    set window_square 0.0
    set weighted 0.0
    set index 0
    foreach value $bits {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $count)}]
        lappend windowed [expr {$weight * $value}]
        set window_sum [expr {$window_sum + $weight}]
        set window_square [expr {$window_square + $weight * $weight}]
        set weighted [expr {$weighted + $weight * $value}]
        incr index
    }
    set scale [expr {2.0 / ($count * $window_square)}]
    set power {}
    foreach term [real_dft $windowed $edge] {
        lassign $term re im
        lappend power [expr {$scale * ($re * $re + $im * $im)}]
    }

    set signal 0.0
    foreach k [list [expr {$bin - 1}] $bin [expr {$bin + 1}]] {
        set signal [expr {$signal + [lindex $power $k]}]
    }
    set noise 0.0
    set spur 0.0
    set spur_bin 0
    foreach k $noise_bins {
        set value [lindex $power $k]
        set noise [expr {$noise + $value}]
        if {$value > $spur} {
            set spur $value
            set spur_bin $k
        }
    }
    if {$signal <= 0} {
        suksize::fail "the tone bins hold no power, so SNDR is undefined"
    }
    # rounding alone leaves about 1e-33 of the signal in the band
    if {$noise <= $floor * $signal || $spur <= 0} {
        suksize::fail "the band holds no noise above rounding, so SNDR is undefined"
    }
    return [dict create samples $count edge $edge noise_bins [llength $noise_bins] \
        signal $signal noise $noise tone [lindex $power $bin] spur $spur spur_bin $spur_bin \
        offset [expr {$weighted / $window_sum}] \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        sfdr_db [expr {10.0 * log10([lindex $power $bin] / $spur)}]]
}

proc suksize::spectrum::dbfs {power} {
    variable full_scale_power
    return [expr {10.0 * log10($power / $full_scale_power)}]
}

proc suksize::spectrum::report {figures full_scale} {
    set lines {}
    foreach name {sndr_db sfdr_db} {
        lappend lines [suksize::loop::line $name [format %.3f [dict get $figures $name]]]
    }
    lappend lines [suksize::loop::line signal_dbfs [format %.3f [dbfs [dict get $figures signal]]]]
    lappend lines [suksize::loop::line noise_dbfs [format %.3f [dbfs [dict get $figures noise]]]]
    lappend lines [suksize::loop::line spur_bin [dict get $figures spur_bin]]
    if {$full_scale eq ""} {
        lappend lines [suksize::loop::line offset_fs [format %.6g [dict get $figures offset]]]
    } else {
        lappend lines [suksize::loop::line offset_mv [format %.6g [expr {1000.0 * $full_scale * [dict get $figures offset]}]]]
    }
    return [join $lines \n]\n
}

# COMMAND

# OSR and the tone bin come from the options or from the file's notes, and must agree where
# both give them.
proc suksize::spectrum::main {args} {
    set usage "usage: suksize spectrum BITS \[-osr OSR\] \[-bin BIN\] \[-fullscale VOLTS\]"
    if {[llength $args] < 1 || [llength $args] % 2 != 1} {
        suksize::fail $usage
    }
    set args [lassign $args path]
    set given [dict create]
    foreach {option value} $args {
        switch -- $option {
            -osr       { dict set given osr $value }
            -bin       { dict set given tone_bin $value }
            -fullscale { dict set given full_scale $value }
            default    { suksize::fail "unknown option $option; $usage" }
        }
    }
    lassign [read_bits $path] bits notes
    foreach key {osr tone_bin} {
        if {[dict exists $given $key] && [dict exists $notes $key]
                && [suksize::number [dict get $given $key] $key] != [suksize::number [dict get $notes $key] "$key in $path"]} {
            suksize::fail "$key [dict get $given $key] differs from the [dict get $notes $key] noted in $path"
        }
        if {![dict exists $given $key]} {
            if {![dict exists $notes $key]} {
                suksize::fail "$path notes no $key, so give it as an option; $usage"
            }
            dict set given $key [dict get $notes $key]
        }
    }
    set full_scale ""
    if {[dict exists $given full_scale]} {
        set full_scale [suksize::number [dict get $given full_scale] "full scale"]
        if {$full_scale <= 0} {
            suksize::fail "full scale must be positive, not $full_scale"
        }
    }
    set figures [analyse $bits [dict get $given osr] [dict get $given tone_bin]]
    puts -nonewline [report $figures $full_scale]
}
