namespace eval suksize::sim {
    variable pi [expr {acos(-1.0)}]
    variable options {amplitude -6.0 samples 4096 settle 256 bin 19 jitter 0.0 seed 1 offset 0.0
        spur_dbfs {} spur_bin 0 alpha 1.0 gain_db {} out {}}
    variable max_samples 1048576
    variable series_floor 1e-17 ;# last term of the jitter series, relative to the first
}

# MODEL

# Continuous-time loop in units of Ts. Every integrator gain is multiplied by alpha (nominal RC
# over actual RC), and a finite op-amp gain turns each integrator into a leaky one whose leak
# is the sum of its input weights over the gain.
proc suksize::sim::model {result alpha gain_db} {
    set model [suksize::loop::ct_model [dict get $result zeros] [dict get $result form]]
    set order [dict get $model order]
    set matrix [math::linearalgebra::scale_mat $alpha [dict get $model A]]
    set input [math::linearalgebra::scale_vect $alpha [dict get $model B]]
    if {$gain_db ne ""} {
        set gain [expr {10.0 ** ($gain_db / 20.0)}]
        for {set row 0} {$row < $order} {incr row} {
            set weight [expr {2.0 * abs([lindex $input $row])}]
            foreach value [lindex $matrix $row] {
                set weight [expr {$weight + abs($value)}]
            }
            lset matrix $row $row [expr {[lindex $matrix $row $row] - $weight / $gain}]
        }
    }
    return [dict create order $order A $matrix B $input feed [dict get $result a] \
        k0 [dict get $result k0_eld] tau [dict get $result tau] alpha $alpha gain_db $gain_db]
}

# Augmented matrix of the states and the input tones. Each tone is a pair (s, c) that turns at
# its own frequency, so a sine input is integrated exactly as well.
proc suksize::sim::augmented {model tones} {
    set order [dict get $model order]
    set size [expr {$order + 2 * [llength $tones]}]
    set matrix [math::linearalgebra::mkMatrix $size $size 0.0]
    for {set row 0} {$row < $order} {incr row} {
        for {set column 0} {$column < $order} {incr column} {
            lset matrix $row $column [lindex [dict get $model A] $row $column]
        }
    }
    set column $order
    foreach tone $tones {
        lassign $tone amplitude omega
        for {set row 0} {$row < $order} {incr row} {
            lset matrix $row $column [expr {$amplitude * [lindex [dict get $model B] $row]}]
        }
        lset matrix $column [expr {$column + 1}] $omega
        lset matrix [expr {$column + 1}] $column [expr {-$omega}]
        incr column 2
    }
    return $matrix
}

# CODE GENERATION

# The step of one clock period is written out as Tcl with the model's numbers in it, so that a
# clock is a few compiled expressions rather than list arithmetic.
proc suksize::sim::product {matrix vector_names rows} {
    set terms {}
    foreach row $rows {
        set parts {}
        foreach value [lindex $matrix $row] name $vector_names {
            if {$value != 0} {
                lappend parts "[format %.17g $value]*\$$name"
            }
        }
        lappend terms [expr {[llength $parts] ? [join $parts +] : "0.0"}]
    }
    return $terms
}

proc suksize::sim::vector_terms {vector scale_name rows} {
    set terms {}
    foreach row $rows {
        set value [lindex $vector $row]
        lappend terms [expr {$value == 0 ? "0.0" : "[format %.17g $value]*\$$scale_name"}]
    }
    return $terms
}

proc suksize::sim::series_terms {vectors rows} {
    set terms {}
    foreach row $rows {
        set parts {}
        set index 0
        foreach vector $vectors {
            set value [lindex $vector $row]
            if {$value != 0} {
                lappend parts "[format %.17g $value]*\$p$index"
            }
            incr index
        }
        lappend terms [expr {[llength $parts] ? [join $parts +] : "0.0"}]
    }
    return $terms
}

# State at one instant of the clock as expressions: E(h)·w + F(h)·qb, plus F(a)·dq for an
# instant after the DAC edge, plus the jitter terms.
proc suksize::sim::reading {hold edge_integral late names rows} {
    lassign $hold transition integral
    set terms [lmap a [product $transition $names $rows] b [vector_terms $integral qb $rows] {string cat $a + $b}]
    if {[llength $edge_integral]} {
        set terms [lmap term $terms c [vector_terms $edge_integral dq $rows] {string cat $term + $c}]
    }
    if {[llength $late]} {
        set terms [lmap term $terms extra $late {expr {$extra eq "0.0" ? $term : "$term+$extra"}}]
    }
    return $terms
}

# Clock period n: sample the loop filter at nT, switch the DAC at nT + tau + dt(n), and advance
# to (n + 1)T. The states are read for their peaks at tau/2, tau, (1 + tau)/2 and 1. With the
# DAC step dq at time t_s, the state at time h > t_s gains F(h - t_s)·dq, and
# F(a - dt) = F(a) + E(a)·Q(-dt) with Q(h) = sum A^k B h^(k+1)/(k+1)!, which converges to
# rounding error over the few per cent of T that a jittered edge moves.
proc suksize::sim::compile {model tones jitter_bound} {
    variable series_floor
    set order [dict get $model order]
    set tau [dict get $model tau]
    set matrix [augmented $model $tones]
    set size [llength $matrix]
    set input [concat [dict get $model B] [lrepeat [expr {$size - $order}] 0.0]]
    set names {}
    for {set index 0} {$index < $size} {incr index} {
        lappend names w$index
    }
    set state_rows {}
    for {set index 0} {$index < $order} {incr index} {
        lappend state_rows $index
    }
    set all_rows {}
    for {set index 0} {$index < $size} {incr index} {
        lappend all_rows $index
    }

    set points [list [expr {$tau / 2.0}] $tau [expr {(1.0 + $tau) / 2.0}] 1.0]
    foreach point $points {
        lappend holds [suksize::loop::hold_of $matrix $input $point]
    }
    set after_edge [list [expr {(1.0 - $tau) / 2.0}] [expr {1.0 - $tau}]]
    foreach length $after_edge {
        lappend edge_holds [suksize::loop::hold_of $matrix $input $length]
    }

    # powers A^k B of the jitter series, and the same seen from the two points after the edge
    set series {}
    if {$jitter_bound > 0} {
        set norm [suksize::loop::row_norm $matrix]
        set count 1
        set term 1.0
        while {$term > $series_floor} {
            incr count
            set term [expr {$term * $norm * $jitter_bound / $count}]
            if {$count > 60} {
                suksize::fail "the jitter series does not converge for an edge moved by $jitter_bound of T"
            }
        }
        set power $input
        for {set index 0} {$index < $count} {incr index} {
            lappend series $power
            set power [math::linearalgebra::matmul $matrix $power]
        }
        foreach edge_hold $edge_holds {
            set seen {}
            foreach power $series {
                lappend seen [math::linearalgebra::matmul [lindex $edge_hold 0] $power]
            }
            lappend seen_series $seen
        }
    }

    set feed_parts {}
    foreach value [dict get $model feed] index $state_rows {
        lappend feed_parts "[format %.17g $value]*\$w$index"
    }
    set body "set y \[expr {[join $feed_parts +]-[format %.17g [dict get $model k0]]*\$vold}\]\n"
    append body "set vnew \[expr {\$y >= 0.0 ? 1 : -1}\]\n"
    append body "set qb \[expr {\$offset-\$vold}\]\n"
    append body "set dq \[expr {\$vold-\$vnew}\]\n"
    append body "set dt \[lindex \$jitter \$n\]\n"

    # series weights p_k = (-dt)^(k+1)/(k+1)!
    if {[llength $series]} {
        append body "if {\$dq != 0 && \$dt != 0.0} {\n"
        append body "set p0 \[expr {-\$dt}\]\n"
        for {set index 1} {$index < [llength $series]} {incr index} {
            append body "set p$index \[expr {\$p[expr {$index - 1}]*(-\$dt)/[expr {$index + 1}].0}\]\n"
        }
        append body "} else {\n"
        for {set index 0} {$index < [llength $series]} {incr index} {
            append body "set p$index 0.0\n"
        }
        append body "}\n"
    }

    # peaks at tau/2, tau and (1 + tau)/2
    set readings {}
    if {$tau > 0} {
        lappend readings [reading [lindex $holds 0] {} {} $names $state_rows]
        set late {}
        if {[llength $series]} {
            set late [lmap term [series_terms $series $state_rows] {string cat "(\$dt < 0.0 ? ($term)*\$dq : 0.0)"}]
        }
        lappend readings [reading [lindex $holds 1] {} $late $names $state_rows]
    }
    set late {}
    if {[llength $series]} {
        set late [lmap term [series_terms [lindex $seen_series 0] $state_rows] {string cat "($term)*\$dq"}]
    }
    lappend readings [reading [lindex $holds 2] [lindex $edge_holds 0 1] $late $names $state_rows]
    foreach terms $readings {
        foreach row $state_rows term $terms {
            append body "set r$row \[expr {abs($term)}\]\n"
            append body "if {\$r$row > \$peak$row} {set peak$row \$r$row}\n"
        }
    }

    # next sampling instant
    set late {}
    if {[llength $series]} {
        set late [lmap term [series_terms [lindex $seen_series 1] $all_rows] {
            expr {$term eq "0.0" ? "0.0" : "($term)*\$dq"}
        }]
    }
    foreach row $all_rows term [reading [lindex $holds 3] [lindex $edge_holds 1 1] $late $names $all_rows] {
        append body "set u$row \[expr {$term}\]\n"
    }
    foreach row $all_rows {
        append body "set w$row \$u$row\n"
    }
    foreach row $state_rows {
        append body "if {abs(\$w$row) > \$peak$row} {set peak$row \[expr {abs(\$w$row)}\]}\n"
    }
    for {set row 0} {$row < $order} {incr row} {
        append body "if {abs(\$w$row) > 1e12} {return -code error -errorcode SUKSIZE \"the loop diverged at clock \$n: state x[expr {$row + 1}] reached \$w$row\"}\n"
    }
    append body "set vold \$vnew\n"
    return [list $body $size $order]
}

# RUN

# Gaussian edge shifts in units of T, by Box-Muller from Tcl's seeded generator, so the same
# seed gives the same sequence in every run and only its scale changes with sigma.
proc suksize::sim::normals {count seed} {
    expr {srand($seed)}
    set values {}
    set pi [expr {acos(-1.0)}]
    while {[llength $values] < $count} {
        set first [expr {1.0 - rand()}]
        set second [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos(2.0 * $pi * $second)}] [expr {$radius * sin(2.0 * $pi * $second)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

proc suksize::sim::run {result settings} {
    if {[dict get $settings alpha] <= 0} {
        suksize::fail "alpha must be positive, not [dict get $settings alpha]"
    }
    return [run_model [model $result [dict get $settings alpha] [dict get $settings gain_db]] $settings]
}

proc suksize::sim::run_model {model settings} {
    variable pi
    variable max_samples
    set samples [dict get $settings samples]
    set settle [dict get $settings settle]
    set bin [dict get $settings bin]
    set sigma [dict get $settings jitter]
    if {$samples != int($samples) || $samples < 16 || $samples > $max_samples} {
        suksize::fail "samples must be a whole number from 16 to $max_samples, not $samples"
    }
    if {$settle != int($settle) || $settle < 0} {
        suksize::fail "settle must be a whole number of clocks, not $settle"
    }
    if {$bin != int($bin) || $bin < 1 || $bin >= $samples / 2} {
        suksize::fail "tone bin must be a whole number from 1 to [expr {int($samples) / 2 - 1}], not $bin"
    }
    if {$sigma < 0} {
        suksize::fail "jitter must not be negative, not $sigma"
    }
    set samples [expr {int($samples)}]
    set settle [expr {int($settle)}]
    set total [expr {$samples + $settle}]
    set tau [dict get $model tau]

    set tones {}
    lappend tones [list [expr {10.0 ** ([dict get $settings amplitude] / 20.0)}] [expr {2.0 * $pi * $bin / $samples}]]
    if {[dict get $settings spur_dbfs] ne ""} {
        set spur_bin [dict get $settings spur_bin]
        if {$spur_bin != int($spur_bin) || $spur_bin < 1 || $spur_bin >= $samples / 2 || $spur_bin == $bin} {
            suksize::fail "spur bin must be a whole number from 1 to [expr {$samples / 2 - 1}] other than the tone's, not $spur_bin"
        }
        lappend tones [list [expr {10.0 ** ([dict get $settings spur_dbfs] / 20.0)}] [expr {2.0 * $pi * $spur_bin / $samples}]]
    }

    # an edge may move by half the time to the nearer sampling instant
    set bound [expr {min($tau, 1.0 - $tau) / 2.0}]
    if {$sigma > 0} {
        if {$bound <= 0} {
            suksize::fail "jitter needs an excess loop delay inside (0, 1) of Ts"
        }
        set jitter {}
        foreach value [normals $total [dict get $settings seed]] {
            set shift [expr {$sigma * $value}]
            if {abs($shift) >= $bound} {
                suksize::fail "a DAC edge moved by [format %.4g $shift] of T, beyond the $bound that keeps it between sampling instants"
            }
            lappend jitter $shift
        }
    } else {
        set bound 0.0
        set jitter [lrepeat $total 0.0]
    }

    lassign [compile $model $tones $bound] step size order
    set setup "set offset [format %.17g [dict get $settings offset]]\nset vold 1\n"
    for {set row 0} {$row < $size} {incr row} {
        append setup "set w$row 0.0\n"
    }
    # tone pairs start at sin = 0, cos = 1
    for {set row $order} {$row < $size} {incr row 2} {
        append setup "set w[expr {$row + 1}] 1.0\n"
    }
    set reset {}
    set peak_names {}
    for {set row 0} {$row < $order} {incr row} {
        append setup "set peak$row 0.0\n"
        append reset "set peak$row 0.0\n"
        lappend peak_names "\$peak$row"
    }
    set loop "$setup
set bits {}
for {set n 0} {\$n < $total} {incr n} {
if {\$n == $settle} {
$reset}
$step
if {\$n >= $settle} {lappend bits \$vnew}
}
return \[list \$bits \[list [join $peak_names]\]\]
"
    proc [namespace current]::stepper {jitter} $loop
    lassign [stepper $jitter] bits peaks
    rename [namespace current]::stepper {}
    return [dict create bits $bits peaks $peaks longest [longest_run $bits] sigma2_dv [sigma2_dv $bits] \
        model $model settings $settings]
}

proc suksize::sim::longest_run {bits} {
    set longest 0
    set length 0
    set last {}
    foreach bit $bits {
        if {$bit == $last} {
            incr length
        } else {
            set length 1
            set last $bit
        }
        set longest [expr {max($longest, $length)}]
    }
    return $longest
}

# Mean of (v(n) - v(n-1))^2 over the record
proc suksize::sim::sigma2_dv {bits} {
    set sum 0.0
    set last [lindex $bits 0]
    foreach bit [lrange $bits 1 end] {
        set sum [expr {$sum + ($bit - $last) ** 2}]
        set last $bit
    }
    return [expr {$sum / max(1, [llength $bits] - 1)}]
}

# COMMAND

proc suksize::sim::parse_options {arguments usage} {
    variable options
    set settings $options
    if {[llength $arguments] % 2 != 0} {
        suksize::fail $usage
    }
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $key]} {
            suksize::fail "unknown option $option; $usage"
        }
        if {$key in {samples settle bin seed spur_bin}} {
            if {![string is integer -strict $value]} {
                suksize::fail "option $option needs a whole number, not '$value'"
            }
        } elseif {$key ne "out" && ($key ni {spur_dbfs gain_db} || $value ne "")} {
            set value [suksize::number $value "option $option"]
        }
        dict set settings $key $value
    }
    return $settings
}

proc suksize::sim::main {args} {
    set usage "usage: suksize sim FILE \[-amplitude DBFS\] \[-samples N\] \[-settle N\] \[-bin K\] \[-jitter SIGMA_OVER_T\] \[-seed S\] \[-offset FS\] \[-spur_dbfs DBFS -spur_bin K\] \[-alpha A\] \[-gain_db DB\] \[-out PATH\]"
    if {[llength $args] < 1} {
        suksize::fail $usage
    }
    set args [lassign $args path]
    set settings [parse_options $args $usage]
    set spec [suksize::loop::read [suksize::design_file $path]]
    set result [suksize::loop::run $spec]
    set run [run $result $settings]

    set out [dict get $settings out]
    if {$out eq ""} {
        set out [file join [suksize::build_dir [dict get $spec name] sim] bits.txt]
    }
    set notes [dict create]
    if {[dict exists $spec osr]} {
        dict set notes osr [dict get $spec osr]
    }
    foreach key {bin samples settle amplitude jitter seed offset alpha} note {tone_bin samples settle amplitude_dbfs jitter seed offset alpha} {
        dict set notes $note [dict get $settings $key]
    }
    if {[dict get $settings spur_dbfs] ne ""} {
        dict set notes spur_dbfs [dict get $settings spur_dbfs]
        dict set notes spur_bin [dict get $settings spur_bin]
    }
    if {[dict get $settings gain_db] ne ""} {
        dict set notes gain_db [dict get $settings gain_db]
    }
    suksize::spectrum::write_bits $out [dict get $run bits] $notes

    set lines [list "bits = [suksize::relative $out]"]
    lappend lines [suksize::loop::line samples [llength [dict get $run bits]]]
    lappend lines [suksize::loop::line longest_run [dict get $run longest]]
    lappend lines [suksize::loop::line sigma2_dv [format %.6g [dict get $run sigma2_dv]]]
    set index 0
    foreach peak [dict get $run peaks] {
        lappend lines [suksize::loop::line peak_x[incr index] [format %.6g $peak]]
    }
    puts [join $lines \n]
}
