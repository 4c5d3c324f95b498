namespace eval suksize::study {
    variable jitter_levels {0.005 0.01}
    variable jitter_record {samples 65536 settle 256 bin 307 amplitude -6.0 seed 1}
    variable jitter_tolerance 1.5   ;# dB between the model and the time-domain loop
    variable jitter_above 15.0      ;# dB of jitter noise over quantization noise for a decided test
    variable budget_jitter 10e-12   ;# s rms, the modulator's jitter row
    variable full_record {samples 4096 settle 256 bin 19}
    variable ladder {-4.0 -3.0 -2.0 -1.0}
    variable fallback -5.0
    variable longest_allowed 16     ;# equal decisions in a row
    variable sndr_limit 50.0
    variable scale_amplitude -3.0
    variable scale_points 7
    variable margin_amplitude -3.0  ;# the -4 dBFS row with 1 dB of margin
    variable row_amplitude -4.0
    variable sqnr_amplitude -6.0
    variable temperatures {}
    for {set temp -40} {$temp <= 125} {incr temp 5} {
        lappend temperatures $temp
    }
    variable rc_corners {{tt nom nom} {ll low low} {hh high high} {hl high low} {lh low high}}
    variable sweep {0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30}
    variable bisections 10
    variable range_tolerance 1e-9   ;# relative, for a peak that sets its own scaling
}

# LOOP AND DESIGN

proc suksize::study::loop_of {path} {
    set spec [suksize::loop::read $path]
    if {![dict exists $spec osr]} {
        suksize::fail "loop in $path gives no OSR; the studies need a synthesised loop"
    }
    return [list $spec [suksize::loop::run $spec]]
}

proc suksize::study::simulate {result settings} {
    return [suksize::sim::run $result [dict merge $suksize::sim::options $settings]]
}

proc suksize::study::spectrum_of {run osr} {
    set settings [dict get $run settings]
    return [suksize::spectrum::analyse [dict get $run bits] $osr [dict get $settings bin]]
}

# Full scale from the references and the input and DAC resistors
proc suksize::study::full_scale {design} {
    set vrefp [suksize::design::value $design {network vrefp}]
    set vrefn [suksize::design::value $design {network vrefn}]
    set r_in [suksize::design::value $design {network r_in}]
    set r_dac [suksize::design::value $design {network r_dac}]
    if {$vrefp <= $vrefn || $r_in <= 0 || $r_dac <= 0} {
        suksize::fail "full scale needs vrefp above vrefn and positive r_in and r_dac"
    }
    return [expr {($vrefp - $vrefn) * $r_in / $r_dac}]
}

# JITTER

# In-band noise of the DAC jitter error e(n) = [v(n) - v(n-1)] dT(n)/T, which is white:
# sigma2(dv) sigma2(dT) / (T^2 OSR), in units of the output.
proc suksize::study::jitter_predicted {sigma2_dv sigma osr} {
    return [expr {$sigma2_dv * $sigma * $sigma / $osr}]
}

# White noise counted over the noise bins, scaled to the whole band that the prediction covers
proc suksize::study::band_noise {figures power} {
    return [expr {$power * [dict get $figures edge] / double([dict get $figures noise_bins])}]
}

proc suksize::study::jitter_measured {clean jittered} {
    set extra [expr {[dict get $jittered noise] - [dict get $clean noise]}]
    if {$extra <= 0} {
        suksize::fail "the jittered run has no more in-band noise than the clean one, so the jitter noise is undecided"
    }
    return [band_noise $clean $extra]
}

# Verdict of one level: the difference in dB, or an error when the test cannot decide or fails.
proc suksize::study::jitter_verdict {predicted measured quantization} {
    variable jitter_tolerance
    variable jitter_above
    foreach {name value} [list predicted $predicted measured $measured quantization $quantization] {
        if {![string is double -strict $value] || $value <= 0} {
            suksize::fail "$name jitter noise must be a positive power, not '$value'"
        }
    }
    set above [expr {10.0 * log10($measured / $quantization)}]
    if {$above < $jitter_above} {
        suksize::fail "the jitter noise stands [format %.2f $above] dB above the quantization noise, less than $jitter_above dB, so the comparison is undecided"
    }
    set difference [expr {10.0 * log10($measured / $predicted)}]
    if {abs($difference) > $jitter_tolerance} {
        suksize::fail "measured jitter noise differs from the model by [format %.3f $difference] dB, more than $jitter_tolerance dB"
    }
    return [list $difference $above]
}

proc suksize::study::jitter {path} {
    variable jitter_levels
    variable jitter_record
    variable budget_jitter
    lassign [loop_of $path] spec result
    set osr [dict get $spec osr]
    set design [suksize::design::read $path {loop}]
    set fs [suksize::design::value $design {loop fs}]
    set clean [simulate $result $jitter_record]
    set clean_spectrum [spectrum_of $clean $osr]
    set quantization [band_noise $clean_spectrum [dict get $clean_spectrum noise]]
    set lines [list [suksize::loop::line samples [dict get $jitter_record samples]] \
        [suksize::loop::line quantization_noise_dbfs [format %.3f [suksize::spectrum::dbfs $quantization]]] \
        [suksize::loop::line sigma2_dv [format %.6f [dict get $clean sigma2_dv]]]]
    foreach level $jitter_levels {
        set run [simulate $result [dict merge $jitter_record [dict create jitter $level]]]
        set jittered [spectrum_of $run $osr]
        set predicted [jitter_predicted [dict get $run sigma2_dv] $level $osr]
        set measured [jitter_measured $clean_spectrum $jittered]
        lassign [jitter_verdict $predicted $measured $quantization] difference above
        set tag [string map {. p} [format %g [expr {100.0 * $level}]]]pct
        lappend lines [suksize::loop::line jitter_${tag}_predicted_dbfs [format %.3f [suksize::spectrum::dbfs $predicted]]] \
            [suksize::loop::line jitter_${tag}_measured_dbfs [format %.3f [suksize::spectrum::dbfs $measured]]] \
            [suksize::loop::line jitter_${tag}_difference_db [format %.3f $difference]] \
            [suksize::loop::line jitter_${tag}_above_quantization_db [format %.2f $above]]
    }
    set budget [jitter_predicted [dict get $clean sigma2_dv] [expr {$budget_jitter * $fs}] $osr]
    lappend lines [suksize::loop::line jitter_10ps_predicted_dbfs [format %.3f [suksize::spectrum::dbfs $budget]]]
    return [join $lines \n]\n
}

proc suksize::study::jitter_main {args} {
    set path [design_argument jitter $args]
    set text [jitter $path]
    set name [dict get [suksize::loop::read $path] name]
    suksize::write_file [file join [suksize::build_dir $name] jitter.txt] $text
    puts -nonewline $text
}

# TRIM RESIDUAL

# R*C ratio of every kit corner and temperature, the code that the rule picks from it and the
# residual alpha = nominal RC / actual RC that remains.
proc suksize::study::residuals {design} {
    variable rc_corners
    variable temperatures
    set bank [suksize::trim::bank $design]
    set spread [suksize::trim::kit_spread]
    set reference [reference_capacitance $design]
    set rows {}
    foreach corner $rc_corners {
        lassign $corner name r_level c_level
        foreach temp $temperatures {
            set ratio [suksize::trim::rc_ratio $spread $r_level $c_level $temp $reference]
            set code [suksize::trim::code $bank $ratio]
            set alpha [expr {[dict get $bank c_nominal] / ($ratio * [suksize::trim::drawn $bank $code])}]
            lappend rows [dict create corner $name r $r_level c $c_level temp $temp ratio $ratio code $code alpha $alpha]
        }
    }
    return [list $rows $spread $bank]
}

# The spread is read for the capacitor that a gain of 1 would need. The scaled gains are larger
# capacitors, whose edges add less spread, and taking their own size would tie the study's
# ranges, and so the gains, to the gains themselves.
proc suksize::study::reference_capacitance {design} {
    return [dict get [suksize::trim::bank $design 1.0] c_nominal]
}

# The alpha that each calibrated code reaches when the temperature then moves by up to the
# design's window, in 1 degree steps inside -40 C to 125 C.
proc suksize::study::drifted {rows spread window} {
    set result {}
    foreach row $rows {
        set sheet [dict get $spread res [dict get $row r]]
        set start [dict get $row temp]
        set drift_start [suksize::trim::drift $spread $sheet $start]
        for {set temp [expr {max(-40, $start - $window)}]} {$temp <= min(125, $start + $window)} {incr temp} {
            lappend result [dict merge $row [dict create temp_run $temp \
                alpha [expr {[dict get $row alpha] * $drift_start / [suksize::trim::drift $spread $sheet $temp]}]]]
        }
    }
    return $result
}

# Extremes of alpha that the rule can leave between codes: a ratio just past a code's boundary
# leaves the code below it over the next one, and a ratio equal to a code's own leaves 1.
proc suksize::study::rule_bounds {bank} {
    set top [dict get $bank top]
    if {![string is integer -strict $top] || $top < 1} {
        suksize::fail "bank top code must be a whole number of at least 1, not '$top'"
    }
    foreach key {c_min c_unit} {
        if {![string is double -strict [dict get $bank $key]] || [dict get $bank $key] <= 0} {
            suksize::fail "bank $key must be a positive number, not '[dict get $bank $key]'"
        }
    }
    set low 1.0
    for {set code 1} {$code <= [dict get $bank top]} {incr code} {
        set low [expr {min($low, [suksize::trim::drawn $bank [expr {$code - 1}]] / [suksize::trim::drawn $bank $code])}]
    }
    return [list $low 1.0]
}

proc suksize::study::extremes {rows key} {
    set low {}
    set high {}
    foreach row $rows {
        set value [dict get $row $key]
        if {$low eq "" || $value < [dict get $low $key]} {
            set low $row
        }
        if {$high eq "" || $value > [dict get $high $key]} {
            set high $row
        }
    }
    return [list $low $high]
}

# SCALING

proc suksize::study::gain_of {design} {
    dict for {name ota} [dict get $design ota] {
        return [suksize::design::value $design [list ota $name gain_min]]
    }
    suksize::fail "design [dict get $design file] has no op-amp"
}

# Each state is scaled so that its largest peak at -3 dBFS, over seven points across the
# operating alpha and the nominal loop, fills the design's share of the linear range. The rest
# of the range covers the spread of a peak from one record to the next.
proc suksize::study::scale {design result alpha_low alpha_high} {
    variable full_record
    variable scale_amplitude
    variable scale_points
    set swing [suksize::design::value $design {scaling swing}]
    set fill [suksize::design::value $design {scaling fill}]
    set full_scale [full_scale $design]
    if {$swing <= 0} {
        suksize::fail "scaling swing must be positive, not $swing"
    }
    if {$fill <= 0 || $fill > 1} {
        suksize::fail "scaling fill must lie in (0, 1\], not $fill"
    }
    set gain_db [gain_of $design]
    set alphas [list 1.0]
    for {set index 0} {$index < $scale_points} {incr index} {
        lappend alphas [expr {$alpha_low + $index * ($alpha_high - $alpha_low) / ($scale_points - 1)}]
    }
    set reference {}
    set runs {}
    foreach alpha [lsort -real $alphas] {
        set run [simulate $result [dict merge $full_record [dict create amplitude $scale_amplitude alpha $alpha gain_db $gain_db]]]
        lappend runs $alpha [dict get $run peaks]
        if {$reference eq ""} {
            set reference [dict get $run peaks]
        } else {
            set reference [lmap a $reference b [dict get $run peaks] {expr {max($a, $b)}}]
        }
    }
    set limit [expr {$swing / $full_scale}]
    set factors [lmap peak $reference {expr {$fill * $limit / $peak}}]
    set limits [lmap peak $reference {expr {$peak / $fill}}]
    return [dict create reference $reference factors $factors limits $limits limit $limit swing $swing fill $fill \
        full_scale $full_scale gain_db $gain_db runs $runs coefficients [scaled_coefficients $result $factors]]
}

# Coefficients of the scaled loop. The states become s_i x_i, so each integrator's input weight
# gains s_i / s_j and each feed-forward weight loses s_i.
proc suksize::study::scaled_coefficients {result factors} {
    set order [llength $factors]
    set model [suksize::loop::ct_model [dict get $result zeros] [dict get $result form]]
    set matrix [dict get $model A]
    set coefficients [dict create c1 [lindex $factors 0]]
    for {set row 1} {$row < $order} {incr row} {
        dict set coefficients c[expr {$row + 1}] [expr {[lindex $factors $row] / [lindex $factors [expr {$row - 1}]]}]
    }
    for {set row 0} {$row < $order} {incr row} {
        for {set column [expr {$row + 1}]} {$column < $order} {incr column} {
            set value [lindex $matrix $row $column]
            if {$value != 0} {
                dict set coefficients g[expr {$row + 1}][expr {$column + 1}] \
                    [expr {-$value * [lindex $factors $row] / [lindex $factors $column]}]
            }
        }
    }
    set index 0
    foreach value [dict get $result a] factor $factors {
        dict set coefficients a[incr index] [expr {$value / $factor}]
    }
    dict set coefficients k0 [dict get $result k0_eld]
    return $coefficients
}

# STABILITY

# A record is stable when every state stays inside its linear range, no more than 16 equal
# decisions follow each other and the SNDR meets the specification's 50 dB.
proc suksize::study::stability {run figures limits} {
    variable longest_allowed
    variable sndr_limit
    variable range_tolerance
    set reasons {}
    set fill 0.0
    set index 0
    foreach peak [dict get $run peaks] limit $limits {
        incr index
        set ratio [expr {$peak / $limit}]
        set fill [expr {max($fill, $ratio)}]
        if {$ratio > 1.0 + $range_tolerance} {
            lappend reasons "x$index at [format %.3f $ratio] of its range"
        }
    }
    if {[dict get $run longest] > $longest_allowed} {
        lappend reasons "[dict get $run longest] equal decisions in a row"
    }
    if {[dict get $figures sndr_db] < $sndr_limit} {
        lappend reasons "SNDR [format %.2f [dict get $figures sndr_db]] dB"
    }
    return [dict create stable [expr {[llength $reasons] == 0}] reasons $reasons fill $fill \
        longest [dict get $run longest] sndr_db [dict get $figures sndr_db]]
}

proc suksize::study::try_amplitude {result osr limits alpha gain_db amplitude} {
    return [try $result $osr $limits $amplitude $alpha $gain_db]
}

proc suksize::study::try_alpha {result osr limits amplitude gain_db alpha} {
    return [try $result $osr $limits $amplitude $alpha $gain_db]
}

proc suksize::study::try {result osr limits amplitude alpha gain_db} {
    variable full_record
    set run [simulate $result [dict merge $full_record [dict create amplitude $amplitude alpha $alpha gain_db $gain_db]]]
    return [stability $run [spectrum_of $run $osr] $limits]
}

# Largest step of the ladder that is stable, stopping at the first unstable step. When -4 dBFS
# is unstable one more record at -5 dBFS is tried, so that a miss still gives a figure. The
# trial is a command that takes the amplitude and returns a stability verdict.
proc suksize::study::msa {trial} {
    variable ladder
    variable fallback
    set steps {}
    set msa {}
    foreach amplitude $ladder {
        set verdict [{*}$trial $amplitude]
        lappend steps $amplitude $verdict
        if {![dict get $verdict stable]} {
            break
        }
        set msa $amplitude
    }
    if {$msa eq ""} {
        set verdict [{*}$trial $fallback]
        lappend steps $fallback $verdict
        if {![dict get $verdict stable]} {
            suksize::fail "the loop is unstable at $fallback dBFS: [join [dict get $verdict reasons] {, }]"
        }
        set msa $fallback
    }
    return [list $msa $steps]
}

# Edge of the stable range between a stable alpha and an unstable one, by bisection. The trial
# takes alpha.
proc suksize::study::edge {trial inside outside} {
    variable bisections
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {($inside + $outside) / 2.0}]
        if {[dict get [{*}$trial $middle] stable]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return $inside
}

# Stable range around alpha = 1: step outward through the sweep's verdicts to the first unstable
# alpha, then bisect. A range that reaches the end of the sweep is marked open.
proc suksize::study::stable_range {trial verdicts} {
    if {![dict exists $verdicts 1.00] || ![dict get $verdicts 1.00 stable]} {
        suksize::fail "the nominal loop is unstable"
    }
    set range {}
    foreach order {-decreasing -increasing} {
        set inside 1.00
        set outside {}
        foreach alpha [lsort -real $order [dict keys $verdicts]] {
            if {($order eq "-decreasing" && $alpha >= 1.0) || ($order eq "-increasing" && $alpha <= 1.0)} {
                continue
            }
            if {[dict get $verdicts $alpha stable]} {
                set inside $alpha
            } else {
                set outside $alpha
                break
            }
        }
        if {$outside eq ""} {
            lappend range [list $inside open]
        } else {
            lappend range [list [edge $trial $inside $outside] closed]
        }
    }
    return $range
}

# TEMPERATURE WINDOW

# A code set at one temperature drifts with the resistors alone, since the kit's MiM has no
# temperature coefficient. For every corner and calibration temperature the alpha is followed
# in 1 degree steps until it leaves the stable range.
proc suksize::study::temperature_window {rows spread low high} {
    set up {}
    set down {}
    foreach row $rows {
        set sheet [dict get $spread res [dict get $row r]]
        set start [dict get $row temp]
        set drift_start [suksize::trim::drift $spread $sheet $start]
        foreach direction {1 -1} {
            set temp $start
            set reached open
            while {1} {
                set next [expr {$temp + $direction}]
                if {$next > 125 || $next < -40} {
                    break
                }
                set alpha [expr {[dict get $row alpha] * $drift_start / [suksize::trim::drift $spread $sheet $next]}]
                if {$alpha < $low || $alpha > $high} {
                    set reached closed
                    break
                }
                set temp $next
            }
            if {$reached eq "closed"} {
                set change [expr {abs($temp - $start)}]
                if {$direction > 0} {
                    lappend up [list $change $row]
                } else {
                    lappend down [list $change $row]
                }
            }
        }
    }
    return [list [lindex [lsort -real -index 0 $up] 0] [lindex [lsort -real -index 0 $down] 0]]
}

# STUDY

# Whether the alphas from low to high lie inside a stable range
proc suksize::study::within {range low high} {
    lassign $range bottom top
    if {$low > $high} {
        suksize::fail "alpha range $low to $high is reversed"
    }
    return [expr {[lindex $bottom 0] <= $low && $high <= [lindex $top 0]}]
}

proc suksize::study::prepare {path} {
    lassign [loop_of $path] spec result
    set design [suksize::design::read $path {design loop network ota scaling}]
    set window [suksize::design::value $design {scaling window}]
    if {$window < 0 || $window != int($window)} {
        suksize::fail "scaling window must be a whole number of degrees, not $window"
    }
    set window [expr {int($window)}]
    lassign [residuals $design] rows spread bank
    lassign [extremes $rows alpha] low high
    lassign [extremes [drifted $rows $spread $window] alpha] run_low run_high
    set scaling [scale $design $result [dict get $run_low alpha] [dict get $run_high alpha]]
    return [dict create spec $spec result $result design $design rows $rows spread $spread bank $bank \
        low $low high $high run_low $run_low run_high $run_high window $window scaling $scaling osr [dict get $spec osr]]
}

proc suksize::study::trim_study {path} {
    variable sweep
    variable sqnr_amplitude
    variable row_amplitude
    variable margin_amplitude
    set prepared [prepare $path]
    dict with prepared {}
    set limits [dict get $scaling limits]
    set gain_db [dict get $scaling gain_db]

    foreach amplitude [list $sqnr_amplitude $row_amplitude $margin_amplitude] {
        foreach alpha $sweep {
            dict set verdicts $amplitude $alpha [try $result $osr $limits $amplitude $alpha $gain_db]
        }
    }
    set row_range [stable_range [list [namespace current]::try_alpha $result $osr $limits $row_amplitude $gain_db] \
        [dict get $verdicts $row_amplitude]]
    set margin_range [stable_range [list [namespace current]::try_alpha $result $osr $limits $margin_amplitude $gain_db] \
        [dict get $verdicts $margin_amplitude]]
    lassign $margin_range margin_low margin_high
    set alpha_low [dict get $low alpha]
    set alpha_high [dict get $high alpha]

    # the residual ends themselves, at the SQNR and margin amplitudes
    set ends {}
    foreach alpha [list $alpha_low $alpha_high] {
        lappend ends $alpha [dict create \
            sqnr [try $result $osr $limits $sqnr_amplitude $alpha $gain_db] \
            margin [try $result $osr $limits $margin_amplitude $alpha $gain_db]]
    }
    lassign [temperature_window $rows $spread [lindex $margin_low 0] [lindex $margin_high 0]] rise fall
    lassign [msa [list [namespace current]::try_amplitude $result $osr $limits 1.0 $gain_db]] msa steps

    set study [dict create prepared $prepared verdicts $verdicts row_range $row_range margin_range $margin_range \
        ends $ends rise $rise fall $fall msa $msa steps $steps]
    set inside [within $margin_range $alpha_low $alpha_high]
    foreach {alpha end} $ends {
        if {![dict get $end margin stable]} {
            set inside 0
        }
    }
    dict set study inside $inside
    dict set study window_inside [within $margin_range [dict get $run_low alpha] [dict get $run_high alpha]]
    dict set study rule_inside [within $margin_range {*}[rule_bounds $bank]]
    return $study
}

# REPORT

proc suksize::study::number {value digits} {
    set text [format %.${digits}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return [string map {- −} $text]
}

proc suksize::study::verdict_cells {verdict} {
    set cells [list [number [dict get $verdict fill] 3] [dict get $verdict longest] [number [dict get $verdict sndr_db] 1]]
    if {[dict get $verdict stable]} {
        lappend cells yes
    } else {
        lappend cells "no ([join [dict get $verdict reasons] {, }])"
    }
    return $cells
}

proc suksize::study::range_text {range} {
    lassign $range low high
    set text "[number [lindex $low 0] 3] to [number [lindex $high 0] 3]"
    if {[lindex $low 1] eq "open" || [lindex $high 1] eq "open"} {
        append text " (a bound marked by the end of the sweep is at least as wide)"
    }
    return $text
}

proc suksize::study::markdown {path study} {
    variable rc_corners
    variable sweep
    variable sqnr_amplitude
    variable row_amplitude
    variable margin_amplitude
    variable ladder
    variable longest_allowed
    variable sndr_limit
    variable full_record
    variable bisections
    set prepared [dict get $study prepared]
    dict with prepared {}
    set verdicts [dict get $study verdicts]
    set file [suksize::relative $path]
    set coefficients [dict get $scaling coefficients]
    set alpha_low [dict get $low alpha]
    set alpha_high [dict get $high alpha]
    set lines {}
    lappend lines "# Trim range study" ""
    lappend lines "This note is generated by `bin/suksize trim $file` (`lib/suksize/study.tcl`) and is rebuilt and compared by sign-off, so every figure in it comes from the run of that command on the committed sources. Do not edit it; rerun the command."
    lappend lines ""
    lappend lines "The integrators' time constants follow the product of the `res_xhigh_po` resistors and the `cap_mim_m3_1` capacitors. The first integrator's capacitor is a fixed part and a [expr {int(log([dict get $bank top] + 1) / log(2) + 0.5)}]-bit binary bank, and every integrator takes the code that the rule picks from the measured R·C ratio. We follow that ratio over the kit's corners and temperatures, find the residual error that the code leaves, and run the behavioural loop over a sweep of that error to find where it stays stable."
    lappend lines ""
    lappend lines "## RC spread" ""
    lappend lines "The spread is read from the kit's model files under `\$PDK_ROOT/sky130A/libs.tech/combined` at corner factor 1. The resistor body's sheet resistance is [number [dict get $spread res low] 0], [number [dict get $spread res nom] 0] and [number [dict get $spread res high] 0] Ω/sq at the low, nominal and high corners. Its temperature coefficients are TC1 = [format %.3g [dict get $spread tc1_offset]] [format %+.3g [dict get $spread tc1_slope]]·Rsheet per K and TC2 = [format %.3g [dict get $spread tc2]] per K² about [number [dict get $spread tnom] 0] °C. ngspice drops these coefficients for this model, because the body is a voltage-dependent expression, so the study applies them itself. The MiM area capacitance is [format %.3g [dict get $spread sw_cap_mim_ca low]], [format %.3g [dict get $spread sw_cap_mim_ca nom]] and [format %.3g [dict get $spread sw_cap_mim_ca high]] F/µm² with an edge growth of [number [expr {[dict get $spread sw_cap_mim_dw low] * 1e6}] 3], [number [expr {[dict get $spread sw_cap_mim_dw nom] * 1e6}] 3] and [number [expr {[dict get $spread sw_cap_mim_dw high] * 1e6}] 3] µm, and the kit gives it no temperature coefficient."
    lappend lines ""
    lappend lines "The ratio below is R·C relative to tt at 27 °C for one square capacitor of [number [expr {[reference_capacitance $design] * 1e15}] 1] fF, the first integrator's at a gain of 1. Its edge adds more spread than the larger capacitors of the scaled gains. The resistor's end resistance and width bias are left out."
    lappend lines ""
    lappend lines "| R, C corner | −40 °C | 27 °C | 125 °C | Least | Greatest |" "|---|---|---|---|---|---|"
    foreach corner $rc_corners {
        lassign $corner name r_level c_level
        set cells [list "$name (R $r_level, C $c_level)"]
        set subset {}
        foreach row $rows {
            if {[dict get $row corner] eq $name} {
                lappend subset $row
            }
        }
        foreach temp {-40 27 125} {
            lappend cells [number [suksize::trim::rc_ratio $spread $r_level $c_level $temp [reference_capacitance $design]] 3]
        }
        lassign [extremes $subset ratio] least greatest
        lappend cells [number [dict get $least ratio] 3] [number [dict get $greatest ratio] 3]
        lappend lines "| [join $cells { | }] |"
    }
    lassign [extremes $rows ratio] least greatest
    lappend lines ""
    lappend lines "Over the corners and −40 °C to 125 °C in 5 °C steps the ratio runs from [number [dict get $least ratio] 3] ([dict get $least corner], [number [dict get $least temp] 0] °C) to [number [dict get $greatest ratio] 3] ([dict get $greatest corner], [number [dict get $greatest temp] 0] °C)."
    lappend lines ""
    lappend lines "## Bank and rule" ""
    lappend lines "The bank is drawn for R·C ratios from [number [expr {[dict get $bank c_nominal] / [suksize::trim::drawn $bank [dict get $bank top]]}] 3] to [number [expr {[dict get $bank c_nominal] / [dict get $bank c_min]}] 3]. For a measured ratio the rule takes the smallest code whose drawn capacitance is at least C_nominal/ratio, code = ceil((C_nominal/ratio − C_min)/C_unit), held to 0 to [dict get $bank top]."
    lappend lines ""
    lappend lines "| Code | Drawn capacitance (fF) | Ratio it serves exactly |" "|---|---|---|"
    for {set code 0} {$code <= [dict get $bank top]} {incr code} {
        set drawn [suksize::trim::drawn $bank $code]
        lappend lines "| $code | [number [expr {$drawn * 1e15}] 1] | [number [expr {[dict get $bank c_nominal] / $drawn}] 3] |"
    }
    lappend lines ""
    lappend lines "## Residual error" ""
    lappend lines "With each corner and temperature trimmed by the rule, the residual α = nominal RC / trimmed RC runs from [number $alpha_low 3] ([dict get $low corner], [number [dict get $low temp] 0] °C, ratio [number [dict get $low ratio] 3], code [dict get $low code]) to [number $alpha_high 3] ([dict get $high corner], [number [dict get $high temp] 0] °C, ratio [number [dict get $high ratio] 3], code [dict get $high code]). An α above 1 means integrators that run fast."
    lassign [rule_bounds $bank] rule_low rule_high
    lappend lines "" "These are samples in 5 °C steps. Between them the rule can leave α anywhere from [number $rule_low 4], the fixed part over the fixed part and one unit, where a ratio lies just below [number [expr {[dict get $bank c_nominal] / [dict get $bank c_min]}] 3], up to [number $rule_high 4], where a ratio equals a code's own. The integrator rows take this range."
    lappend lines ""
    lappend lines "A code must then hold while the temperature moves by up to $window °C, the design's calibration window. Over that window α runs from [number [dict get $run_low alpha] 3] ([dict get $run_low corner], calibrated at [number [dict get $run_low temp] 0] °C, running at [number [dict get $run_low temp_run] 0] °C) to [number [dict get $run_high alpha] 3] ([dict get $run_high corner], calibrated at [number [dict get $run_high temp] 0] °C, running at [number [dict get $run_high temp_run] 0] °C). This is the operating range of α."
    lappend lines ""
    lappend lines "## Dynamic-range scaling" ""
    lappend lines "Each state is scaled so that its largest peak at −3 dBFS, over seven points across the operating range and the nominal loop, fills [number [dict get $scaling fill] 2] of the integrator's linear range of [number [dict get $scaling swing] 2] V differential peak. The linear range is [number [dict get $scaling limit] 3] of the [number [dict get $scaling full_scale] 2] V full scale, and the rest of it covers the spread of a peak from one record to the next. The op-amp's gain is the design's [number [dict get $scaling gain_db] 0] dB minimum, as a leak on every integrator. Peaks are in units of full scale before scaling, read four times a clock."
    lappend lines ""
    set order [llength [dict get $scaling factors]]
    set header "| α |"
    set rule "|---|"
    for {set index 1} {$index <= $order} {incr index} {
        append header " Peak of x$index |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach {alpha peaks} [dict get $scaling runs] {
        lappend lines "| [number $alpha 3] | [join [lmap peak $peaks {number $peak 3}] { | }] |"
    }
    lappend lines "| scale factor | [join [lmap factor [dict get $scaling factors] {number $factor 4}] { | }] |"
    lappend lines ""
    lappend lines "| Scaled coefficient | Value |" "|---|---|"
    dict for {name value} $coefficients {
        lappend lines "| $name | [number $value 5] |"
    }
    lappend lines ""
    lappend lines "Here c1 is the first integrator's input and DAC gain (Ts over Rin·C1), c2 and c3 are the gains from one integrator to the next, g23 is the resonator's feedback into the second integrator, a1 to a3 are the feed-forward weights and k0 the direct path."
    set stale {}
    dict for {name value} $coefficients {
        if {[dict exists $design coefficients $name]} {
            set given [suksize::design::value $design [list coefficients $name]]
            if {abs($given / $value - 1) > 1e-3} {
                lappend stale "$name = [number $given 5]"
            }
        }
    }
    if {[llength $stale]} {
        lappend lines "The design file's coefficients differ from these: [join $stale {, }]."
    } else {
        lappend lines "The design file's coefficients are these, to 0.1 %."
    }
    lappend lines ""
    lappend lines "## Sweep of the residual" ""
    lappend lines "Every integrator gain is multiplied by α. Each point is one record of [dict get $full_record samples] clocks after [dict get $full_record settle] settling clocks with the tone at bin [dict get $full_record bin], Hann window, noise from bin 3 to the band edge. A record is stable when every state stays inside its linear range (fill at most 1), no more than $longest_allowed equal decisions follow each other and the SNDR is at least [number $sndr_limit 0] dB."
    lappend lines ""
    lappend lines "| α | SQNR at [number $sqnr_amplitude 0] dBFS (dB) | Fill at [number $row_amplitude 0] dBFS | Run | SNDR (dB) | Stable | Fill at [number $margin_amplitude 0] dBFS | Run | SNDR (dB) | Stable |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach alpha $sweep {
        set cells [list $alpha [number [dict get [dict get $verdicts $sqnr_amplitude $alpha] sndr_db] 1]]
        lappend cells {*}[verdict_cells [dict get $verdicts $row_amplitude $alpha]]
        lappend cells {*}[verdict_cells [dict get $verdicts $margin_amplitude $alpha]]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""
    lappend lines "The stable range, each edge bisected $bisections times from the sweep, is α = [range_text [dict get $study row_range]] at [number $row_amplitude 0] dBFS and α = [range_text [dict get $study margin_range]] at [number $margin_amplitude 0] dBFS, the [number $row_amplitude 0] dBFS row with 1 dB of margin."
    lappend lines ""
    lappend lines "| Residual end | α | SQNR at [number $sqnr_amplitude 0] dBFS (dB) | Fill at [number $margin_amplitude 0] dBFS | Run | SNDR (dB) | Stable |" "|---|---|---|---|---|---|---|"
    foreach {alpha end} [dict get $study ends] label {least greatest} {
        lappend lines "| $label | [number $alpha 3] | [number [dict get $end sqnr sndr_db] 1] | [join [verdict_cells [dict get $end margin]] { | }] |"
    }
    lappend lines ""
    foreach key {inside rule_inside window_inside} label {"residual range" "rule's range" "operating range"} {
        if {[dict get $study $key]} {
            lappend lines "The $label lies inside the stable range with 1 dB of margin."
        } else {
            lappend lines "The $label does not lie inside the stable range with 1 dB of margin."
        }
    }
    lappend lines ""
    if {[dict get $study inside] && [dict get $study rule_inside] && [dict get $study window_inside]} {
        lappend lines "The design is accepted."
    } else {
        lappend lines "The design is refused."
    }
    lappend lines ""
    lappend lines "## Temperature window" ""
    lappend lines "A code set at one temperature drifts with the resistors alone. For every corner and calibration temperature above we follow α in 1 °C steps until it leaves the stable range at [number $margin_amplitude 0] dBFS."
    lappend lines ""
    foreach {label entry} [list rise [dict get $study rise] fall [dict get $study fall]] {
        if {$entry eq ""} {
            lappend lines "- No code leaves the range for any $label of temperature within −40 °C to 125 °C."
        } else {
            lassign $entry change row
            lappend lines "- A $label of [number $change 0] °C is the least that takes a code out of the range ([dict get $row corner], calibrated at [number [dict get $row temp] 0] °C)."
        }
    }
    lappend lines ""
    lappend lines "The datasheet will tell the user to calibrate at power-up and again after a change of $window °C, the window that the scaling allows for."
    lappend lines ""
    lappend lines "## Maximum stable amplitude" ""
    lappend lines "At α = 1 the ladder [join [lmap step $ladder {number $step 0}] {, }] dBFS, which stops at the first unstable step, gives [number [dict get $study msa] 0] dBFS."
    lappend lines ""
    lappend lines "| Amplitude (dBFS) | Fill | Run | SNDR (dB) | Stable |" "|---|---|---|---|---|"
    foreach {amplitude verdict} [dict get $study steps] {
        lappend lines "| [number $amplitude 0] | [join [verdict_cells $verdict] { | }] |"
    }
    lappend lines ""
    lappend lines "## Not modelled" ""
    lappend lines "- The op-amp's finite bandwidth. Its time-constant term, (1 + Rin/Rdac)/ωu, is part of what the calibration measures, and the extra delay is not in the loop."
    lappend lines "- Thermal and flicker noise, mismatch and the comparator's offset and delay."
    lappend lines "- Peaks between the four instants a clock at which the states are read."
    return [join $lines \n]\n
}

# COMMANDS

proc suksize::study::design_argument {command arguments} {
    if {[llength $arguments] != 1} {
        suksize::fail "usage: suksize $command FILE"
    }
    return [suksize::design_file [lindex $arguments 0]]
}

proc suksize::study::name_of {path} {
    return [dict get [suksize::loop::read $path] name]
}

proc suksize::study::trim_main {args} {
    set path [design_argument trim $args]
    set study [trim_study $path]
    set text [markdown $path $study]
    set out [file join [suksize::build_dir [name_of $path]] trim_study.md]
    suksize::write_file $out $text
    set prepared [dict get $study prepared]
    lassign [dict get $study margin_range] margin_low margin_high
    lassign [dict get $study row_range] row_low row_high
    set lines [list "study = [suksize::relative $out]" \
        [suksize::loop::line alpha_residual_low [format %.4f [dict get $prepared low alpha]]] \
        [suksize::loop::line alpha_residual_high [format %.4f [dict get $prepared high alpha]]] \
        [suksize::loop::line alpha_rule_low [format %.4f [lindex [rule_bounds [dict get $prepared bank]] 0]]] \
        [suksize::loop::line alpha_rule_high [format %.4f [lindex [rule_bounds [dict get $prepared bank]] 1]]] \
        [suksize::loop::line alpha_operating_low [format %.4f [dict get $prepared run_low alpha]]] \
        [suksize::loop::line alpha_operating_high [format %.4f [dict get $prepared run_high alpha]]] \
        [suksize::loop::line alpha_stable_low [format %.4f [lindex $row_low 0]]] \
        [suksize::loop::line alpha_stable_high [format %.4f [lindex $row_high 0]]] \
        [suksize::loop::line alpha_margin_low [format %.4f [lindex $margin_low 0]]] \
        [suksize::loop::line alpha_margin_high [format %.4f [lindex $margin_high 0]]] \
        [suksize::loop::line msa_dbfs [dict get $study msa]]]
    foreach {label entry} [list rise [dict get $study rise] fall [dict get $study fall]] {
        if {$entry ne ""} {
            lappend lines [suksize::loop::line temperature_${label}_c [lindex $entry 0]]
        }
    }
    puts [join $lines \n]
    if {![dict get $study inside]} {
        suksize::fail "the residual range [format %.4f [dict get $prepared low alpha]] to [format %.4f [dict get $prepared high alpha]] is not inside the stable range [format %.4f [lindex $margin_low 0]] to [format %.4f [lindex $margin_high 0]] with 1 dB of margin"
    }
    if {![dict get $study rule_inside]} {
        suksize::fail "the rule's range [join [lmap value [rule_bounds [dict get $prepared bank]] {format %.4f $value}] { to }] is not inside the stable range [format %.4f [lindex $margin_low 0]] to [format %.4f [lindex $margin_high 0]] with 1 dB of margin"
    }
    if {![dict get $study window_inside]} {
        suksize::fail "the operating range [format %.4f [dict get $prepared run_low alpha]] to [format %.4f [dict get $prepared run_high alpha]] over a [dict get $prepared window] C window is not inside the stable range [format %.4f [lindex $margin_low 0]] to [format %.4f [lindex $margin_high 0]] with 1 dB of margin"
    }
}

proc suksize::study::scale_main {args} {
    set path [design_argument scale $args]
    set prepared [prepare $path]
    set scaling [dict get $prepared scaling]
    set lines [list [suksize::loop::line alpha_low [format %.6f [dict get $prepared run_low alpha]]] \
        [suksize::loop::line alpha_high [format %.6f [dict get $prepared run_high alpha]]] \
        [suksize::loop::line swing_fs [format %.6f [dict get $scaling limit]]]]
    set index 0
    foreach peak [dict get $scaling reference] factor [dict get $scaling factors] {
        incr index
        lappend lines [suksize::loop::line peak_x$index [format %.6g $peak]] [suksize::loop::line scale_x$index [format %.6g $factor]]
    }
    dict for {name value} [dict get $scaling coefficients] {
        lappend lines [suksize::loop::line $name [format %.6g $value]]
    }
    set text [join $lines \n]\n
    suksize::write_file [file join [suksize::build_dir [name_of $path]] scale.txt] $text
    puts -nonewline $text
}

proc suksize::study::msa_main {args} {
    set path [design_argument msa $args]
    set prepared [prepare $path]
    set scaling [dict get $prepared scaling]
    lassign [msa [list [namespace current]::try_amplitude [dict get $prepared result] [dict get $prepared osr] \
        [dict get $scaling limits] 1.0 [dict get $scaling gain_db]]] value steps
    set lines {}
    foreach {amplitude verdict} $steps {
        set tag [string map {- m . p} [format %g $amplitude]]
        lappend lines [suksize::loop::line step_${tag}_fill [format %.4f [dict get $verdict fill]]] \
            [suksize::loop::line step_${tag}_longest_run [dict get $verdict longest]] \
            [suksize::loop::line step_${tag}_sndr_db [format %.3f [dict get $verdict sndr_db]]] \
            [suksize::loop::line step_${tag}_stable [dict get $verdict stable]]
    }
    lappend lines [suksize::loop::line msa_dbfs $value]
    puts [join $lines \n]
}
