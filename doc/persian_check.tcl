#!/usr/bin/env tclsh
# Writes the check of the Persian paper's printed figures: tclsh doc/persian_check.tcl OUTPUT
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/persian_check.tcl OUTPUT"
    exit 2
}
set output [lindex $argv 0]

# RECOMPUTATIONS

# Each recomputation starts from printed numbers, which the paper rounded. It is repeated at
# every corner of their rounding intervals, and a printed result is consistent when its own
# rounding interval meets the range that the corners give.

proc loop_figures {result} {
    set figures [dict create poles [dict get $result poles]]
    foreach name {k1 k2 k3} value [dict get $result k] {
        dict set figures $name $value
    }
    foreach name {k1_eld k2_eld k3_eld} value [dict get $result k_eld] {
        dict set figures $name $value
    }
    dict set figures k0_eld [dict get $result k0_eld]
    return $figures
}

proc chain_of_factors {numerator denominator} {
    loop_figures [suksize::loop::run [dict create kind factors form chain tau 0.5 \
        ntf_numerator $numerator ntf_denominator $denominator]]
}

# Equation (1): (z - 1)^3/((z - pole)(z^2 + linear z + constant))
proc from_ntf {pole linear constant} {
    set denominator [list [list 1.0 [expr {-$pole}]] [list 1.0 $linear $constant]]
    set figures [chain_of_factors {{1 -1} {1 -1} {1 -1}} $denominator]
    set bottom [suksize::loop::poly_from_factors $denominator]
    set top [suksize::loop::poly_from_factors {{1 -1} {1 -1} {1 -1}}]
    lassign [lmap n [lrange $top 1 end] d [lrange $bottom 1 end] {expr {$d - $n}}] lead b1 b0
    dict set figures lead $lead
    dict set figures b1 [expr {$b1 / $lead}]
    dict set figures b0 [expr {$b0 / $lead}]
    return $figures
}

# Equation (2): lead (z^2 + linear z + constant)/(z - 1)^3
proc from_lz {lead linear constant} {
    set denominator [list [list 1.0 [expr {-3.0 + $lead}] [expr {3.0 + $lead * $linear}] [expr {-1.0 + $lead * $constant}]]]
    set figures [chain_of_factors {{1 -1} {1 -1} {1 -1}} $denominator]
    dict set figures factored_s [expr {[dict get $figures k2] / [dict get $figures k1]}]
    dict set figures factored_constant [expr {[dict get $figures k3] / [dict get $figures k1]}]
    dict set figures factored_k3 [expr {1.778 * [dict get $figures k3] / [dict get $figures k1]}]
    return $figures
}

# Equation (4): (k1 s^2 + k2 s + k3)/s^3
proc from_hs {k1 k2 k3} {
    set figures [loop_figures [suksize::loop::run [dict create kind filter form chain tau 0.5 hs_numerator [list $k1 $k2 $k3]]]]
    dict set figures k0_printed_formula [expr {$k1 + $k2 * 0.125 + $k3 / 48.0}]
    return $figures
}

proc half_unit {printed} {
    if {[regexp {\.(\d+)$} $printed -> digits]} {
        return [expr {0.5 * 10.0 ** (-[string length $digits])}]
    }
    return 0.5
}

# Nominal figures and their range over the corners of the inputs' rounding
proc spread {command inputs} {
    set nominal [$command {*}$inputs]
    set low [dict create]
    set high [dict create]
    set count [llength $inputs]
    for {set corner 0} {$corner < (1 << $count)} {incr corner} {
        set moved {}
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex $inputs $index]
            set sign [expr {($corner >> $index) & 1 ? 1.0 : -1.0}]
            lappend moved [expr {$value + $sign * [half_unit $value]}]
        }
        dict for {name value} [$command {*}$moved] {
            if {$name eq "poles"} {
                continue
            }
            if {![dict exists $low $name] || $value < [dict get $low $name]} {
                dict set low $name $value
            }
            if {![dict exists $high $name] || $value > [dict get $high $name]} {
                dict set high $name $value
            }
        }
    }
    return [list $nominal $low $high]
}

set ntf [spread from_ntf {0.157 -0.0286 0.0576}]
set lz [spread from_lz {2.8717 -1.026 0.345}]
set hs [spread from_hs {1.778 1.88 0.692}]

proc figure {source name} {
    dict get [lindex $source 0] $name
}

# TABLE ROWS

proc row {quantity equation printed source name} {
    lassign $source nominal low high
    set value [dict get $nominal $name]
    set lowest [dict get $low $name]
    set highest [dict get $high $name]
    set half [half_unit $printed]
    set verdict consistent
    if {$printed + $half < $lowest - 1e-12 || $printed - $half > $highest + 1e-12} {
        set verdict inconsistent
    }
    return "| $quantity | $equation | $printed | [format %.4f $value] | [format %.4f $lowest] to [format %.4f $highest] | [format %+.4f [expr {$printed - $value}]] | $verdict |"
}

set header "| Quantity | Equation | Printed | Recomputed | Range from rounding | Printed − recomputed | Verdict |\n|---|---|---|---|---|---|---|"

set ntf_rows [list \
    [row "L(z) leading factor" (2) 2.8717 $ntf lead] \
    [row "L(z) numerator, z coefficient" (2) -1.026 $ntf b1] \
    [row "L(z) numerator, constant" (2) 0.345 $ntf b0] \
    [row "k1" "(3), (4)" 1.778 $ntf k1] \
    [row "k2" "(3), (4)" 1.88 $ntf k2] \
    [row "k3" "(3), (4)" 0.692 $ntf k3] \
    [row "k'3" (5) 0.692 $ntf k3_eld] \
    [row "k'2" (6) 2.226 $ntf k2_eld] \
    [row "k'1" (7) 2.8 $ntf k1_eld] \
    [row "k'0, direct path" (8) 1.138 $ntf k0_eld] \
    [row "k'2 in H'(s) and b2" (9) 1.226 $ntf k2_eld]]

set lz_rows [list \
    [row "k1" "(3), (4)" 1.778 $lz k1] \
    [row "k2" "(3), (4)" 1.88 $lz k2] \
    [row "k3, expanded form" (4) 0.692 $lz k3] \
    [row "s coefficient of the factored form" (3) 1.057 $lz factored_s] \
    [row "constant of the factored form" (3) 0.514 $lz factored_constant] \
    [row "k3 of the factored form, 1.778 × 0.514" (3) 0.914 $lz factored_k3]]

set hs_rows [list \
    [row "k'3" (5) 0.692 $hs k3_eld] \
    [row "k'2" (6) 2.226 $hs k2_eld] \
    [row "k'1" (7) 2.8 $hs k1_eld] \
    [row "k'0, direct path" (8) 1.138 $hs k0_eld] \
    [row "k'0 by the formula as printed in (8)" (8) 1.138 $hs k0_printed_formula] \
    [row "k'2 in H'(s) and b2" (9) 1.226 $hs k2_eld]]

proc pole_text {roots} {
    set parts {}
    foreach root $roots {
        set re [lindex $root 0]
        set im [lindex $root 1]
        if {$im == 0} {
            lappend parts [format %.4f $re]
        } elseif {$im > 0} {
            lappend parts [format "%.4f ± %.4fj" $re $im]
        }
    }
    return [join $parts {, }]
}

# DOCUMENT

set text "# Check against the Persian paper

This note is generated by `doc/persian_check.tcl` from the loop stage (`lib/suksize/loop.tcl`), and is rebuilt and compared by sign-off. Do not edit it by hand.

The paper \"Design of a wideband quadrature delta-sigma modulator for satellite positioning receivers\" (Shamsi and Liaghat, in Persian) derives its real third-order loop in the section on the real modulator's transfer function and compensates its excess loop delay in the section on compensating the real modulator. It prints the NTF in equation (1), L(z) = 1/NTF − 1 in (2), the impulse-invariant H(s) = (k1 s² + k2 s + k3)/s³ in (3) and (4), the coefficients for a delay of 0.5 Ts in (5) to (8), and the compensated H'(s) and path values in (9) and below it.

We recompute every printed value with the loop stage and list it beside the printed one. The paper rounds what it prints, so each recomputation is repeated at every corner of the rounding of its inputs (half a unit of the last printed digit), which gives the range in the tables. A printed value is consistent when its own rounding interval meets that range. No printed value is a pass mark. `tests/reference/test_loop.py` holds the loop stage to a scipy recomputation instead (1e−6 for H(s), 1e−9 for the delay compensation).

## From the printed NTF

Recomputed from equation (1), (z − 1)³/((z − 0.157)(z² − 0.0286z + 0.0576)), as `bin/suksize loop tests/cases/persian.tcl` does.

$header
[join $ntf_rows \n]

## From the printed L(z)

Recomputed from equation (2), 2.8717(z² − 1.026z + 0.345)/(z − 1)³.

$header
[join $lz_rows \n]

## From the printed H(s)

Recomputed from equation (4), (1.778s² + 1.88s + 0.692)/s³, as `bin/suksize loop tests/cases/persian_hs.tcl` does. Equations (5) to (8) start from this H(s), so this table checks the delay compensation against the paper.

$header
[join $hs_rows \n]

## Findings

- Equation (2) does not follow from equation (1). Its leading factor is 2.8717 where the printed NTF gives [format %.4f [figure $ntf lead]], and its numerator is z² − 1.026z + 0.345 where the NTF gives z² − [format %.4f [expr {-[figure $ntf b1]}]]z + [format %.4f [figure $ntf b0]]. The NTF that equation (2) implies has its poles at [pole_text [figure $lz poles]], against [pole_text [figure $ntf poles]] printed.
- Equation (3) follows from equation (2), not from equation (1). Mapped from equation (2), H(s) has k1 = [format %.4f [figure $lz k1]], k2 = [format %.4f [figure $lz k2]] and k3 = [format %.4f [figure $lz k3]], and the factored form 1.778(s² + 1.057s + 0.514) agrees with that within the rounding of equation (2).
- The expanded constant 0.692 in equations (3) and (4) is an arithmetic slip, because the factored form gives 1.778 × 0.514 = 0.914. Every later equation carries 0.692 on, so the paper's compensated coefficients belong to an H(s) whose NTF has its poles at [pole_text [figure $hs poles]].
- Equation (8) prints k'0 = k1 + k2 τ²/2 + k3 τ³/6 but evaluates k1 τ + k2 τ²/2 + k3 τ³/6, which is the right form. The formula as printed would give [format %.4f [figure $hs k0_printed_formula]].
- Equation (9) and the path value b2 print 1.226 where equation (6) gives 2.226.
- Equations (5) to (8) are right as evaluated. Applied to the printed H(s) they give k'2 = [format %.4f [figure $hs k2_eld]], k'1 = [format %.4f [figure $hs k1_eld]] (printed 2.8) and k'0 = [format %.4f [figure $hs k0_eld]] (printed 1.138).
"

suksize::write_file $output $text
