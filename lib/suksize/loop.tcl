package require math::complexnumbers
package require math::polynomials
package require math::linearalgebra
package require math::special

namespace eval suksize::loop {
    namespace path ::math::complexnumbers
    variable keys {order osr hinf zeros form eld fs ntf_zeros ntf_poles ntf_numerator ntf_denominator hs_numerator}
    variable max_order 8
    variable pi [expr {acos(-1.0)}]
    variable circle_tolerance 1e-6 ;# |z| of a zero that still counts as on the unit circle
    variable match_tolerance 1e-9  ;# sampled-response residual, relative to the largest sample
}

# LOOP DESCRIPTION

proc suksize::loop::read {path} {
    variable keys
    set design [suksize::design::read $path {loop}]
    set loop [dict get $design loop]
    dict for {key value} $loop {
        if {$key ni $keys} {
            suksize::fail "loop in $path: unknown key '$key' (known: [join $keys {, }])"
        }
    }
    set name [file rootname [file tail $path]]
    if {[dict exists $design design]} {
        set name [dict get $design design]
    }

    set kinds {}
    if {[has_any $loop {order osr hinf zeros}]} {
        lappend kinds synthesis
    }
    if {[has_any $loop {ntf_zeros ntf_poles}]} {
        lappend kinds roots
    }
    if {[has_any $loop {ntf_numerator ntf_denominator}]} {
        lappend kinds factors
    }
    if {[dict exists $loop hs_numerator]} {
        lappend kinds filter
    }
    if {[llength $kinds] != 1} {
        suksize::fail "loop in $path must give exactly one of: order, osr, hinf and zeros; ntf_zeros and ntf_poles; ntf_numerator and ntf_denominator; hs_numerator"
    }
    set spec [dict create name $name file $path kind [lindex $kinds 0]]

    if {![dict exists $loop form]} {
        suksize::fail "loop in $path has no form (chain or ciff)"
    }
    set form [dict get $loop form]
    if {$form ni {chain ciff}} {
        suksize::fail "loop in $path: form must be chain or ciff, not '$form'"
    }
    dict set spec form $form
    if {![dict exists $loop eld]} {
        suksize::fail "loop in $path has no eld (excess loop delay in Ts; write 0 for none)"
    }
    set tau [suksize::number [dict get $loop eld] "loop eld"]
    if {$tau < 0 || $tau >= 1} {
        suksize::fail "loop in $path: eld must lie in \[0, 1) of Ts, not $tau"
    }
    dict set spec tau $tau

    set needed {synthesis {order osr hinf zeros} roots {ntf_zeros ntf_poles} factors {ntf_numerator ntf_denominator}}
    set kind [dict get $spec kind]
    foreach key [expr {[dict exists $needed $kind] ? [dict get $needed $kind] : {}}] {
        if {![dict exists $loop $key]} {
            suksize::fail "loop in $path: an NTF given by [join [dict get $needed $kind] {, }] needs '$key'"
        }
    }

    switch -- $kind {
        synthesis {
            dict set spec order [dict get $loop order]
            dict set spec osr [suksize::number [dict get $loop osr] "loop osr"]
            dict set spec hinf [suksize::number [dict get $loop hinf] "loop hinf"]
            dict set spec zeros [dict get $loop zeros]
        }
        roots {
            dict set spec ntf_zeros [parse_roots [dict get $loop ntf_zeros] ntf_zeros]
            dict set spec ntf_poles [parse_roots [dict get $loop ntf_poles] ntf_poles]
        }
        factors {
            dict set spec ntf_numerator [parse_factors [dict get $loop ntf_numerator] ntf_numerator]
            dict set spec ntf_denominator [parse_factors [dict get $loop ntf_denominator] ntf_denominator]
        }
        filter {
            if {$form ne "chain"} {
                suksize::fail "loop in $path: hs_numerator describes an integrator chain, so form must be chain"
            }
            set numerator {}
            foreach value [dict get $loop hs_numerator] {
                lappend numerator [suksize::number $value "hs_numerator coefficient"]
            }
            dict set spec hs_numerator $numerator
        }
    }
    return $spec
}

proc suksize::loop::has_any {loop keys} {
    foreach key $keys {
        if {[dict exists $loop $key]} {
            return 1
        }
    }
    return 0
}

# A root is a real number or a {re im} pair.
proc suksize::loop::parse_roots {text what} {
    if {![string is list $text] || [llength $text] == 0} {
        suksize::fail "$what must be a list of roots, each a number or {re im}"
    }
    set roots {}
    foreach entry $text {
        switch -- [llength $entry] {
            1 { lappend roots [complex [suksize::number $entry "$what root"] 0.0] }
            2 {
                lassign $entry re im
                lappend roots [complex [suksize::number $re "$what real part"] [suksize::number $im "$what imaginary part"]]
            }
            default { suksize::fail "$what: root '$entry' is neither a number nor {re im}" }
        }
    }
    check_pairs $roots $what
    return $roots
}

# A factor is a polynomial in z, coefficients in descending powers.
proc suksize::loop::parse_factors {text what} {
    if {![string is list $text] || [llength $text] == 0} {
        suksize::fail "$what must be a list of factors, each a list of coefficients in descending powers of z"
    }
    set factors {}
    foreach factor $text {
        if {[llength $factor] < 2} {
            suksize::fail "$what: factor '$factor' needs at least two coefficients"
        }
        set coefficients {}
        foreach value $factor {
            lappend coefficients [suksize::number $value "$what coefficient"]
        }
        if {[lindex $coefficients 0] == 0} {
            suksize::fail "$what: factor '$factor' has a zero leading coefficient"
        }
        lappend factors $coefficients
    }
    return $factors
}

proc suksize::loop::check_pairs {roots what} {
    set unmatched {}
    foreach root $roots {
        if {[imag $root] == 0} {
            continue
        }
        set found 0
        foreach other $roots {
            if {abs([real $other] - [real $root]) <= 1e-9 && abs([imag $other] + [imag $root]) <= 1e-9} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend unmatched [format_complex $root]
        }
    }
    if {[llength $unmatched] > 0} {
        suksize::fail "$what: complex roots must come in conjugate pairs, and none matches [join $unmatched {, }]"
    }
}

# NTF SYNTHESIS

proc suksize::loop::synthesize {order osr hinf zero_kind} {
    variable max_order
    if {![string is integer -strict $order] || $order < 1 || $order > $max_order} {
        suksize::fail "order must be a whole number from 1 to $max_order, not '$order'"
    }
    if {$osr <= 1} {
        suksize::fail "osr must be above 1, not $osr"
    }
    if {$hinf <= 1} {
        suksize::fail "hinf must be above 1, not $hinf"
    }
    set zeros [optimal_zeros $order $osr $zero_kind]

    # With every pole at the origin the gain at z = -1 is the most that this family reaches.
    set ceiling [gain_at $zeros {} -1.0 0.0]
    if {$hinf >= $ceiling} {
        suksize::fail "hinf $hinf cannot be reached: an order-$order NTF with these zeros stops at [format %.4f $ceiling]"
    }

    # Bisect the flatness parameter on a log scale until |NTF(-1)| equals hinf.
    set low -60.0
    set high 30.0
    if {[gain_at $zeros [flat_poles $order [expr {10.0 ** $low}]] -1.0 0.0] >= $hinf} {
        suksize::fail "hinf $hinf is too close to 1 for order $order"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gain_at $zeros [flat_poles $order [expr {10.0 ** $middle}]] -1.0 0.0] > $hinf} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list $zeros [flat_poles $order [expr {10.0 ** (($low + $high) / 2.0)}]]]
}

proc suksize::loop::optimal_zeros {order osr kind} {
    variable pi
    switch -- $kind {
        dc {
            return [lrepeat $order [complex 1.0 0.0]]
        }
        optimised - optimized {
            set zeros {}
            foreach position [legendre_roots $order] {
                set angle [expr {$position * $pi / $osr}]
                lappend zeros [complex [expr {cos($angle)}] [expr {sin($angle)}]]
            }
            return $zeros
        }
        default {
            suksize::fail "zeros must be dc or optimised, not '$kind'"
        }
    }
}

# Optimal in-band zero positions, normalised to the band edge, are the roots of the Legendre
# polynomial of the order. Positive roots are polished by Newton's method and mirrored, so the
# pairs are exact conjugates and an odd order keeps an exact zero at DC.
proc suksize::loop::legendre_roots {order} {
    variable pi
    set polynomial [math::special::legendre $order]
    set derivative [math::polynomials::derivPolyn $polynomial]
    set positive {}
    for {set index 1} {$index <= $order / 2} {incr index} {
        set x [expr {cos($pi * ($index - 0.25) / ($order + 0.5))}]
        for {set step 0} {$step < 50} {incr step} {
            set x [expr {$x - [math::polynomials::evalPolyn $polynomial $x] / [math::polynomials::evalPolyn $derivative $x]}]
        }
        lappend positive $x
    }
    set roots {}
    if {$order % 2 == 1} {
        lappend roots 0.0
    }
    foreach x [lsort -real $positive] {
        lappend roots $x [expr {-$x}]
    }
    return $roots
}

# Poles of the maximally flat high-pass of the given order: the in-circle roots of
# p + 1/p = 2 (1 + c), with c = -x^(2/N)/2 exp(j (2k-1) pi/N).
proc suksize::loop::flat_poles {order x} {
    variable pi
    set radius [expr {-0.5 * $x ** (2.0 / $order)}]
    set poles {}
    for {set k 1} {$k <= $order / 2} {incr k} {
        set angle [expr {(2 * $k - 1) * $pi / $order}]
        set pole [inner_root [complex [expr {1.0 + $radius * cos($angle)}] [expr {$radius * sin($angle)}]]]
        lappend poles $pole [conj $pole]
    }
    if {$order % 2 == 1} {
        set middle [expr {1.0 - $radius}]
        lappend poles [complex [expr {$middle - sqrt($middle * $middle - 1.0)}] 0.0]
    }
    return $poles
}

proc suksize::loop::inner_root {middle} {
    set root [- $middle [sqrt [- [* $middle $middle] [complex 1.0 0.0]]]]
    if {[mod $root] > 1.0} {
        set root [/ [complex 1.0 0.0] $root]
    }
    return $root
}

# NTF EVALUATION

proc suksize::loop::gain_at {zeros poles re im} {
    set gain 1.0
    foreach zero $zeros {
        set gain [expr {$gain * hypot($re - [real $zero], $im - [imag $zero])}]
    }
    foreach pole $poles {
        set gain [expr {$gain / hypot($re - [real $pole], $im - [imag $pole])}]
    }
    return $gain
}

# Largest |NTF| on the unit circle: a grid, then a golden-section search around the best point.
proc suksize::loop::hinf_of {zeros poles} {
    variable pi
    set points 2048
    set best_angle 0.0
    set best 0.0
    for {set index 0} {$index <= $points} {incr index} {
        set angle [expr {$pi * $index / $points}]
        set gain [gain_at $zeros $poles [expr {cos($angle)}] [expr {sin($angle)}]]
        if {$gain > $best} {
            set best $gain
            set best_angle $angle
        }
    }
    set low [expr {max(0.0, $best_angle - $pi / $points)}]
    set high [expr {min($pi, $best_angle + $pi / $points)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set step 0} {$step < 60} {incr step} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[gain_at $zeros $poles [expr {cos($left)}] [expr {sin($left)}]]
                > [gain_at $zeros $poles [expr {cos($right)}] [expr {sin($right)}]]} {
            set high $right
        } else {
            set low $left
        }
    }
    set middle [expr {($low + $high) / 2.0}]
    return [expr {max($best, [gain_at $zeros $poles [expr {cos($middle)}] [expr {sin($middle)}]])}]
}

# POLYNOMIALS

# Real polynomial with the given roots, coefficients in descending powers, built from real
# linear and quadratic factors.
proc suksize::loop::poly_from_roots {roots} {
    set product [math::polynomials::polynomial 1.0]
    foreach root $roots {
        set re [real $root]
        set im [imag $root]
        if {$im == 0} {
            set factor [list [expr {-$re}] 1.0]
        } elseif {$im > 0} {
            set factor [list [expr {$re * $re + $im * $im}] [expr {-2.0 * $re}] 1.0]
        } else {
            continue
        }
        set product [math::polynomials::multPolyn $product [math::polynomials::polynomial $factor]]
    }
    return [lreverse [math::polynomials::allCoeffsPolyn $product]]
}

proc suksize::loop::poly_from_factors {factors} {
    set product [math::polynomials::polynomial 1.0]
    foreach factor $factors {
        set product [math::polynomials::multPolyn $product [math::polynomials::polynomial [lreverse $factor]]]
    }
    return [lreverse [math::polynomials::allCoeffsPolyn $product]]
}

proc suksize::loop::roots_of_factors {factors} {
    set roots {}
    foreach factor $factors {
        lappend roots {*}[poly_roots $factor]
    }
    return $roots
}

# Roots of a real polynomial, coefficients in descending powers. Linear and quadratic ones are
# solved in closed form, others by Durand-Kerner with Newton polishing. Roots at z = 1 are
# divided out first, because a multiple root there, as in an expanded (z - 1)^3, would come
# out of the iteration only to about the cube root of the rounding error.
proc suksize::loop::poly_roots {coefficients} {
    set lead [lindex $coefficients 0]
    set monic {}
    foreach value $coefficients {
        lappend monic [expr {double($value) / $lead}]
    }
    set found {}
    while {[llength $monic] > 2} {
        set size 0.0
        set quotient {}
        set carry 0.0
        foreach value $monic {
            set size [expr {$size + abs($value)}]
            set carry [expr {$carry + $value}]
            lappend quotient $carry
        }
        if {abs([lindex $quotient end]) > 1e-12 * $size} {
            break
        }
        lappend found [complex 1.0 0.0]
        set monic [lrange $quotient 0 end-1]
    }
    if {[llength $found] > 0} {
        return [concat $found [poly_roots $monic]]
    }
    set degree [expr {[llength $monic] - 1}]
    if {$degree == 1} {
        return [list [complex [expr {-[lindex $monic 1]}] 0.0]]
    }
    if {$degree == 2} {
        lassign $monic - b c
        set discriminant [expr {$b * $b / 4.0 - $c}]
        if {$discriminant >= 0} {
            set root [expr {-$b / 2.0 - ($b >= 0 ? 1 : -1) * sqrt($discriminant)}]
            if {$root == 0} {
                return [list [complex 0.0 0.0] [complex [expr {-$b}] 0.0]]
            }
            return [list [complex $root 0.0] [complex [expr {$c / $root}] 0.0]]
        }
        set im [expr {sqrt(-$discriminant)}]
        return [list [complex [expr {-$b / 2.0}] $im] [complex [expr {-$b / 2.0}] [expr {-$im}]]]
    }

    set roots {}
    for {set index 0} {$index < $degree} {incr index} {
        lappend roots [pow [complex 0.4 0.9] [complex $index 0.0]]
    }
    for {set step 0} {$step < 500} {incr step} {
        set updated {}
        for {set index 0} {$index < $degree} {incr index} {
            set root [lindex $roots $index]
            set denominator [complex 1.0 0.0]
            for {set other 0} {$other < $degree} {incr other} {
                if {$other != $index} {
                    set denominator [* $denominator [- $root [lindex $roots $other]]]
                }
            }
            lappend updated [- $root [/ [horner $monic $root] $denominator]]
        }
        set roots $updated
    }
    set derivative {}
    for {set index 0} {$index < $degree} {incr index} {
        lappend derivative [expr {($degree - $index) * [lindex $monic $index]}]
    }
    set polished {}
    foreach root $roots {
        for {set step 0} {$step < 5} {incr step} {
            set slope [horner $derivative $root]
            if {[mod $slope] == 0} {
                break
            }
            set root [- $root [/ [horner $monic $root] $slope]]
        }
        lappend polished $root
    }
    return [real_pairs $polished]
}

proc suksize::loop::horner {coefficients z} {
    set value [complex 0.0 0.0]
    foreach coefficient $coefficients {
        set value [+ [* $value $z] [complex $coefficient 0.0]]
    }
    return $value
}

# Round-off leaves real roots with a tiny imaginary part and pairs slightly apart.
proc suksize::loop::real_pairs {roots} {
    set upper {}
    set lower {}
    set result {}
    foreach root $roots {
        if {abs([imag $root]) <= 1e-10 * max(1.0, [mod $root])} {
            lappend result [complex [real $root] 0.0]
        } elseif {[imag $root] > 0} {
            lappend upper $root
        } else {
            lappend lower $root
        }
    }
    if {[llength $upper] != [llength $lower]} {
        suksize::fail "roots of a real polynomial did not come in conjugate pairs"
    }
    foreach root $upper {
        set best -1
        set distance Inf
        for {set index 0} {$index < [llength $lower]} {incr index} {
            set gap [mod [- [conj $root] [lindex $lower $index]]]
            if {$gap < $distance} {
                set distance $gap
                set best $index
            }
        }
        set partner [lindex $lower $best]
        set lower [lreplace $lower $best $best]
        set re [expr {([real $root] + [real $partner]) / 2.0}]
        set im [expr {([imag $root] - [imag $partner]) / 2.0}]
        lappend result [complex $re $im] [complex $re [expr {-$im}]]
    }
    return $result
}

# Impulse response of L(z) = 1/NTF - 1 for samples 0 .. count.
proc suksize::loop::lz_response {numerator denominator count} {
    set order [expr {[llength $numerator] - 1}]
    set response {}
    for {set n 0} {$n <= $count} {incr n} {
        set value 0.0
        if {$n <= $order} {
            set value [expr {[lindex $denominator $n] - [lindex $numerator $n]}]
        }
        for {set k 1} {$k <= min($n, $order)} {incr k} {
            set value [expr {$value - [lindex $numerator $k] * [lindex $response [expr {$n - $k}]]}]
        }
        lappend response $value
    }
    return $response
}

# CONTINUOUS-TIME LOOP FILTER

# Unit integrators in cascade with the DAC into the first. For an odd order the first
# integrator stands alone, and the others pair into resonators x(i)' = x(i-1) - g x(i+1).
proc suksize::loop::ct_model {zeros form} {
    variable pi
    variable circle_tolerance
    set order [llength $zeros]
    set dc 0
    set angles {}
    foreach zero $zeros {
        set radius [mod $zero]
        if {abs($radius - 1.0) > $circle_tolerance} {
            suksize::fail "NTF zero [format_complex $zero] lies off the unit circle (|z| = [format %.6f $radius]); the loop filter has only integrators and resonators"
        }
        set angle [expr {atan2([imag $zero], [real $zero])}]
        if {abs($angle) >= $pi - 1e-9} {
            suksize::fail "NTF zero at z = -1 cannot be placed by an integrator or a resonator"
        }
        if {abs($angle) <= 1e-12} {
            incr dc
        } elseif {$angle > 0} {
            lappend angles $angle
        }
    }
    if {$form eq "chain" && [llength $angles] > 0} {
        suksize::fail "form chain needs every NTF zero at DC; zeros at other frequencies need form ciff"
    }

    set gains [lrepeat [expr {($dc - $order % 2) / 2}] 0.0]
    foreach angle [lsort -real $angles] {
        lappend gains [expr {$angle * $angle}]
    }
    set matrix [math::linearalgebra::mkMatrix $order $order 0.0]
    for {set index 1} {$index < $order} {incr index} {
        lset matrix $index [expr {$index - 1}] 1.0
    }
    set first [expr {$order % 2}]
    foreach gain $gains {
        lset matrix $first [expr {$first + 1}] [expr {-$gain}]
        incr first 2
    }
    set input [math::linearalgebra::mkVector $order 0.0]
    lset input 0 1.0
    return [dict create A $matrix B $input gains $gains order $order]
}

proc suksize::loop::row_norm {matrix} {
    set norm 0.0
    foreach row $matrix {
        set sum 0.0
        foreach value $row {
            set sum [expr {$sum + abs($value)}]
        }
        set norm [expr {max($norm, $sum)}]
    }
    return $norm
}

proc suksize::loop::expm {matrix} {
    set size [llength $matrix]
    set norm [row_norm $matrix]
    set squarings 0
    if {$norm > 0.5} {
        set squarings [expr {int(ceil(log($norm) / log(2.0))) + 1}]
    }
    set scaled [math::linearalgebra::scale_mat [expr {1.0 / 2.0 ** $squarings}] $matrix]
    set result [math::linearalgebra::mkIdentity $size]
    set term $result
    for {set k 1} {$k <= 30} {incr k} {
        set term [math::linearalgebra::scale_mat [expr {1.0 / $k}] [math::linearalgebra::matmul $term $scaled]]
        set result [math::linearalgebra::add_mat $result $term]
    }
    for {set step 0} {$step < $squarings} {incr step} {
        set result [math::linearalgebra::matmul $result $result]
    }
    return $result
}

# State transition and input integral over a hold of length h, from exp([[A B] [0 0]] h).
proc suksize::loop::hold {model length} {
    return [hold_of [dict get $model A] [dict get $model B] $length]
}

proc suksize::loop::hold_of {matrix input length} {
    set size [llength $matrix]
    set augmented {}
    foreach row $matrix value $input {
        lappend augmented [concat $row $value]
    }
    lappend augmented [lrepeat [expr {$size + 1}] 0.0]
    set exponential [expm [math::linearalgebra::scale_mat $length $augmented]]
    set transition {}
    set integral {}
    for {set row 0} {$row < $size} {incr row} {
        lappend transition [lrange [lindex $exponential $row] 0 end-1]
        lappend integral [lindex $exponential $row end]
    }
    return [list $transition $integral]
}

# States at t = 0 .. count for an NRZ pulse on [tau, 1 + tau).
proc suksize::loop::pulse_states {model tau count} {
    set states [list [math::linearalgebra::mkVector [dict get $model order] 0.0]]
    lassign [hold $model 1.0] step whole
    if {$tau == 0} {
        set state $whole
    } else {
        lassign [hold $model [expr {1.0 - $tau}]] rest_transition rest_integral
        lassign [hold $model $tau] delay_transition delay_integral
        lappend states $rest_integral
        set ended [math::linearalgebra::add_vect [math::linearalgebra::matmul $delay_transition $rest_integral] $delay_integral]
        set state [math::linearalgebra::matmul $rest_transition $ended]
    }
    lappend states $state
    while {[llength $states] <= $count} {
        set state [math::linearalgebra::matmul $step $state]
        lappend states $state
    }
    return [lrange $states 0 $count]
}

# Feed-forward coefficients, and the direct path when tau > 0, whose sampled response to the
# delayed pulse equals the target. Least squares by SVD over the whole run, because with
# several low-frequency resonators the first few samples are nearly dependent.
proc suksize::loop::match {model tau target} {
    variable match_tolerance
    set count [expr {[llength $target] - 1}]
    set states [pulse_states $model $tau $count]
    set rows {}
    for {set n 1} {$n <= $count} {incr n} {
        set row [lindex $states $n]
        if {$tau > 0} {
            lappend row [expr {$n == 1 ? 1.0 : 0.0}]
        }
        lappend rows $row
    }
    if {[catch {least_squares $rows [lrange $target 1 end]} solution]} {
        suksize::fail "the loop filter cannot match this NTF: $solution"
    }
    set scale 1.0
    foreach value $target {
        set scale [expr {max($scale, abs($value))}]
    }
    set worst 0.0
    foreach row $rows value [lrange $target 1 end] {
        set worst [expr {max($worst, abs([math::linearalgebra::dotproduct $row $solution] - $value))}]
    }
    if {$worst > $match_tolerance * $scale} {
        suksize::fail "the loop filter cannot match this NTF: its sampled pulse response is off by [format %.3g $worst] of [format %.3g $scale]"
    }
    if {$tau > 0} {
        return [list [lrange $solution 0 end-1] [lindex $solution end]]
    }
    return [list $solution 0.0]
}

# tcllib reads a one-column matrix as a vector, so a single unknown is solved here.
proc suksize::loop::least_squares {rows values} {
    if {[llength [lindex $rows 0]] > 1} {
        return [math::linearalgebra::leastSquaresSVD $rows $values]
    }
    set product 0.0
    set norm 0.0
    foreach row $rows value $values {
        set product [expr {$product + $row * $value}]
        set norm [expr {$norm + $row * $row}]
    }
    if {$norm == 0} {
        error "the sampled pulse response is zero"
    }
    return [list [expr {$product / $norm}]]
}

# Numerator of C (sI - A)^-1 B in descending powers of s, by Leverrier's recursion.
proc suksize::loop::numerator {model feed} {
    set order [dict get $model order]
    set matrix [dict get $model A]
    set input [dict get $model B]
    set adjugate [math::linearalgebra::mkIdentity $order]
    set result {}
    for {set index 1} {$index <= $order} {incr index} {
        lappend result [math::linearalgebra::dotproduct $feed [math::linearalgebra::matmul $adjugate $input]]
        set product [math::linearalgebra::matmul $matrix $adjugate]
        set trace 0.0
        for {set diagonal 0} {$diagonal < $order} {incr diagonal} {
            set trace [expr {$trace + [lindex $product $diagonal $diagonal]}]
        }
        set adjugate [math::linearalgebra::add_mat $product \
            [math::linearalgebra::scale_mat [expr {-$trace / $index}] [math::linearalgebra::mkIdentity $order]]]
    }
    return $result
}

# EXCESS LOOP DELAY

# Closed form for an integrator chain up to third order, with tau in Ts.
proc suksize::loop::eld_closed_form {k tau} {
    set order [llength $k]
    if {$order > 3} {
        suksize::fail "the closed-form delay compensation covers chains up to third order"
    }
    lassign [concat $k [lrepeat [expr {3 - $order}] 0.0]] k1 k2 k3
    set k3_eld $k3
    set k2_eld [expr {$k2 + $k3 * $tau}]
    set k1_eld [expr {$k1 + $k2 * $tau + $k3 * $tau ** 2 / 2.0}]
    set k0_eld [expr {$k1 * $tau + $k2 * $tau ** 2 / 2.0 + $k3 * $tau ** 3 / 6.0}]
    return [list [lrange [list $k1_eld $k2_eld $k3_eld] 0 [expr {$order - 1}]] $k0_eld]
}

# NTF of an integrator chain given by H(s): the sampled pulse response is L(z) = b(z)/(z - 1)^N,
# so the NTF denominator is (z - 1)^N + b(z).
proc suksize::loop::ntf_of_chain {k} {
    set order [llength $k]
    set zeros [lrepeat $order [complex 1.0 0.0]]
    set numerator [poly_from_roots $zeros]
    set model [ct_model $zeros chain]
    set states [pulse_states $model 0.0 $order]
    set response {}
    foreach state $states {
        lappend response [math::linearalgebra::dotproduct $k $state]
    }
    set denominator [list 1.0]
    for {set n 1} {$n <= $order} {incr n} {
        set value [lindex $numerator $n]
        for {set j 0} {$j < $n} {incr j} {
            set value [expr {$value + [lindex $numerator $j] * [lindex $response [expr {$n - $j}]]}]
        }
        lappend denominator $value
    }
    return [list $zeros [poly_roots $denominator]]
}

# WHOLE LOOP

proc suksize::loop::run {spec} {
    variable max_order
    set result [dict create form [dict get $spec form] tau [dict get $spec tau] kind [dict get $spec kind]]
    switch -- [dict get $spec kind] {
        synthesis {
            lassign [synthesize [dict get $spec order] [dict get $spec osr] [dict get $spec hinf] [dict get $spec zeros]] zeros poles
            dict set result osr [dict get $spec osr]
            dict set result hinf_target [dict get $spec hinf]
        }
        roots {
            set zeros [dict get $spec ntf_zeros]
            set poles [dict get $spec ntf_poles]
            if {[llength $zeros] != [llength $poles]} {
                suksize::fail "NTF has [llength $zeros] zeros and [llength $poles] poles: unequal degrees make L(z) = 1/NTF - 1 non-causal"
            }
        }
        factors {
            set numerator [poly_from_factors [dict get $spec ntf_numerator]]
            set denominator [poly_from_factors [dict get $spec ntf_denominator]]
            if {[llength $numerator] != [llength $denominator]} {
                suksize::fail "NTF numerator has degree [expr {[llength $numerator] - 1}] and denominator [expr {[llength $denominator] - 1}]: unequal degrees make L(z) = 1/NTF - 1 non-causal"
            }
            set at_infinity [expr {[lindex $numerator 0] / [lindex $denominator 0]}]
            if {abs($at_infinity - 1.0) > 1e-9} {
                suksize::fail "NTF(inf) is [format %.6g $at_infinity], not 1: L(z) then has a delay-free path, so the loop is non-causal"
            }
            set zeros [roots_of_factors [dict get $spec ntf_numerator]]
            set poles [roots_of_factors [dict get $spec ntf_denominator]]
        }
        filter {
            set k [dict get $spec hs_numerator]
            if {[llength $k] < 1 || [llength $k] > $max_order} {
                suksize::fail "hs_numerator must have 1 to $max_order coefficients, not [llength $k]"
            }
            lassign [ntf_of_chain $k] zeros poles
        }
    }
    set order [llength $zeros]
    if {$order < 1 || $order > $max_order} {
        suksize::fail "NTF order must be 1 to $max_order, not $order"
    }
    foreach pole $poles {
        if {[mod $pole] >= 1.0} {
            suksize::fail "NTF pole [format_complex $pole] lies on or outside the unit circle (|p| = [format %.6f [mod $pole]]): the NTF is unstable"
        }
    }
    dict set result order $order
    dict set result zeros [sort_roots $zeros]
    dict set result poles [sort_roots $poles]
    dict set result hinf [hinf_of $zeros $poles]

    set model [ct_model $zeros [dict get $spec form]]
    set tau [dict get $spec tau]
    set target [lz_response [poly_from_roots $zeros] [poly_from_roots $poles] [expr {4 * $order + 8}]]
    if {[dict get $spec kind] ne "filter"} {
        lassign [match $model 0.0 $target] feed -
        set k [numerator $model $feed]
    }
    dict set result k $k

    if {[dict get $spec form] eq "chain" && $order <= 3} {
        lassign [eld_closed_form $k $tau] k_eld k0_eld
        set feed_eld $k_eld
    } else {
        lassign [match $model $tau $target] feed_eld k0_eld
        set k_eld [numerator $model $feed_eld]
    }
    dict set result k_eld $k_eld
    dict set result k0_eld $k0_eld
    dict set result a $feed_eld
    dict set result gains [dict get $model gains]
    return $result
}

# REPORT

proc suksize::loop::report {result} {
    set lines {}
    lappend lines [line order [dict get $result order]]
    if {[dict exists $result osr]} {
        lappend lines [line osr [dict get $result osr]] [line hinf_target [dict get $result hinf_target]]
    }
    lappend lines [line ntf_hinf [dict get $result hinf]]
    foreach kind {zero pole} key {zeros poles} {
        set index 0
        foreach root [dict get $result $key] {
            incr index
            lappend lines [line ntf_${kind}${index}_re [real $root]] [line ntf_${kind}${index}_im [imag $root]]
        }
    }
    set index 0
    foreach value [dict get $result k] {
        lappend lines [line k[incr index] $value]
    }
    lappend lines [line tau [dict get $result tau]]
    set index 0
    foreach value [dict get $result k_eld] {
        lappend lines [line k[incr index]_eld $value]
    }
    lappend lines [line k0_eld [dict get $result k0_eld]]
    if {[dict get $result form] eq "ciff"} {
        set index 0
        foreach value [dict get $result a] {
            lappend lines [line a[incr index] $value]
        }
        set gains [dict get $result gains]
        if {[llength $gains] == 1} {
            lappend lines [line g [lindex $gains 0]]
        } else {
            set index 0
            foreach value $gains {
                lappend lines [line g[incr index] $value]
            }
        }
        lappend lines [line k0 [dict get $result k0_eld]]
    }
    return [join $lines \n]\n
}

proc suksize::loop::line {name value} {
    set text [format %.12g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return "$name = $text"
}

proc suksize::loop::format_complex {root} {
    return [format "%.6g%+.6gj" [real $root] [imag $root]]
}

# Real roots first, then pairs by rising frequency, upper half first.
proc suksize::loop::sort_roots {roots} {
    set keyed {}
    foreach root $roots {
        lappend keyed [list [expr {abs([imag $root]) > 0}] [expr {abs(atan2([imag $root], [real $root]))}] [expr {-[imag $root]}] [real $root] $root]
    }
    set sorted {}
    foreach entry [lsort -integer -index 0 [lsort -real -index 1 [lsort -real -index 2 [lsort -real -decreasing -index 3 $keyed]]]] {
        lappend sorted [lindex $entry end]
    }
    return $sorted
}

# COMMAND

proc suksize::loop::main {args} {
    if {[llength $args] != 1} {
        suksize::fail "usage: suksize loop FILE"
    }
    set spec [read [suksize::design_file [lindex $args 0]]]
    set text [report [run $spec]]
    suksize::write_file [file join [suksize::build_dir [dict get $spec name]] loop.txt] $text
    puts -nonewline $text
}
