namespace eval suksize::trim {
    # res_xhigh_po temperature coefficients of the kit's body model, about 25 C at 2000 ohm/sq.
    # ngspice drops them, because the body is a voltage-dependent expression, so we apply them.
    variable tc1 -2.47e-3
    variable tc2 2.7e-6
    variable tnom 25.0
    variable nominal_temp 27.0
    variable sample_side 10.0
    variable code_tolerance 1e-9 ;# of a unit, so that a code's own ratio picks that code
}

# BANK

# Drawn capacitance of an integrator for every code: the smallest code serves the highest R*C
# product and the largest code the lowest. The first integrator's gain and input resistor are
# the defaults.
proc suksize::trim::bank {design {c1 ""} {r_in ""}} {
    set fs [suksize::design::value $design {loop fs}]
    if {$r_in eq ""} {
        set r_in [suksize::design::value $design {network r_in}]
    } elseif {[suksize::number $r_in "input resistor"] <= 0} {
        suksize::fail "input resistor must be positive, not $r_in"
    }
    if {$c1 ne ""} {
        set c1 [suksize::number $c1 "c1"]
        if {$c1 <= 0} {
            suksize::fail "c1 must be positive, not $c1"
        }
    } elseif {[dict exists $design coefficients c1]} {
        set c1 [suksize::design::value $design {coefficients c1}]
    } else {
        set c1 1.0
    }
    set rc_low [suksize::design::value $design {network rc_low}]
    set rc_high [suksize::design::value $design {network rc_high}]
    set bits [suksize::design::value $design {network trim_bits}]
    if {$rc_low <= 0 || $rc_high <= $rc_low} {
        suksize::fail "trim range needs 0 < rc_low < rc_high, not $rc_low and $rc_high"
    }
    if {$bits != int($bits) || $bits < 1 || $bits > 8} {
        suksize::fail "trim_bits must be a whole number from 1 to 8, not $bits"
    }
    set bits [expr {int($bits)}]
    set c_nominal [expr {1.0 / ($fs * $c1 * $r_in)}]
    set c_min [expr {$c_nominal / $rc_high}]
    set c_max [expr {$c_nominal / $rc_low}]
    set top [expr {(1 << $bits) - 1}]
    return [dict create c_nominal $c_nominal c_min $c_min c_unit [expr {($c_max - $c_min) / $top}] \
        top $top r_in $r_in]
}

proc suksize::trim::drawn {bank code} {
    return [expr {[dict get $bank c_min] + $code * [dict get $bank c_unit]}]
}

# NMOS switch of each bank unit, its width scaled from switch_ron for a pole at pole_ratio*fs
# with the unit at high MiM density. switch_ron is the on-resistance of a 10/0.15 um device at
# ss, -40 C, 1.62 V with its channel at VCM, the switch's slowest point.
proc suksize::trim::switches {design bank} {
    set fs [suksize::design::value $design {loop fs}]
    set ron [suksize::design::value $design {network switch_ron}]
    set ratio [suksize::design::value $design {network switch_pole}]
    set cap_high [suksize::design::value $design {network cap_high}]
    set finger [suksize::design::value $design {network switch_finger}]
    foreach {name value} [list switch_ron $ron switch_pole $ratio cap_high $cap_high switch_finger $finger] {
        if {$value <= 0} {
            suksize::fail "design value $name must be positive, not $value"
        }
    }
    set switches {}
    for {set bit 0} {(1 << $bit) <= [dict get $bank top]} {incr bit} {
        set unit [expr {(1 << $bit) * [dict get $bank c_unit] * $cap_high}]
        set width [expr {10.0 * $ron * 2 * acos(-1) * $ratio * $fs * $unit}]
        set fingers [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
        set finger_width [expr {ceil($width / $fingers / 0.01 - 1e-9) * 0.01}]
        lappend switches [dict create w [format %.2f $finger_width] l 0.15 m $fingers]
    }
    return $switches
}

# Code for a measured R*C product relative to nominal: the smallest capacitance that is at
# least the one needed. Integrators left fast drive the states toward overload, while slow ones
# only lose some SQNR, so the rule never rounds toward fast.
proc suksize::trim::code {bank ratio} {
    variable code_tolerance
    set ratio [suksize::number $ratio "R*C ratio"]
    if {$ratio <= 0} {
        suksize::fail "R*C ratio must be positive, not $ratio"
    }
    set needed [expr {[dict get $bank c_nominal] / $ratio}]
    set code [expr {int(ceil(($needed - [dict get $bank c_min]) / [dict get $bank c_unit] - $code_tolerance))}]
    return [expr {min(max($code, 0), [dict get $bank top])}]
}

# Resistance of res_xhigh_po at a temperature, relative to the nominal temperature
proc suksize::trim::resistor_drift {temp} {
    variable tc1
    variable tc2
    variable tnom
    variable nominal_temp
    set at [expr {$temp - $tnom}]
    set nominal [expr {$nominal_temp - $tnom}]
    return [expr {(1 + $tc1 * $at + $tc2 * $at * $at) / (1 + $tc1 * $nominal + $tc2 * $nominal * $nominal)}]
}

# BENCH PART

# Sample devices of the integrator and the control lines that pick the code from them, the way
# the tool's rule picks it, and set the load to that code's capacitance. r_load is the nominal
# resistive load; both loads follow the corner's resistor and MiM spread.
proc suksize::trim::bench_devices {bank} {
    variable sample_side
    set resistor [suksize::size::xres_size [dict get $bank r_in]]
    set model [suksize::cell::kit_name xres [dict get $resistor w]]
    return [format {* trim sample: an input resistor and a MiM unit of the integrator
XRSAMPLE rsample 0 0 %s L=%s
IRSAMPLE 0 rsample 1u
XCSAMPLE 0 0 sky130_fd_pr__cap_mim_m3_1 W=%g L=%g
BTEMP ctemp 0 V=temper
} $model [dict get $resistor l] $sample_side $sample_side]
}

proc suksize::trim::bench_control {bank r_load loads} {
    variable code_tolerance
    variable tc1
    variable tc2
    variable tnom
    variable nominal_temp
    variable sample_side
    set resistor [suksize::size::xres_size [dict get $bank r_in]]
    set r_nominal [suksize::size::xres_value [dict get $resistor w] [dict get $resistor l]]
    set c_nominal [suksize::size::mim_value [list w $sample_side l $sample_side]]
    set nominal [expr {$nominal_temp - $tnom}]
    set lines [list \
        "op" \
        [format "let r_ratio = v(rsample)/1e-6/%.6g" $r_nominal] \
        [format "let dt = v(ctemp)-%g" $tnom] \
        [format "let drift = (1+(%g)*dt+(%g)*dt*dt)/(%.9g)" $tc1 $tc2 [expr {1 + $tc1 * $nominal + $tc2 * $nominal * $nominal}]] \
        [format "let c_ratio = @c.xcsample.c1\[capacitance\]/%.6g" $c_nominal] \
        "let rc_ratio = r_ratio*drift*c_ratio" \
        [format "let trim_code = ceil((%.6g/rc_ratio-%.6g)/%.6g-%g)" \
            [dict get $bank c_nominal] [dict get $bank c_min] [dict get $bank c_unit] $code_tolerance] \
        "if trim_code lt 0" "let trim_code = 0" "end" \
        "if trim_code gt [dict get $bank top]" "let trim_code = [dict get $bank top]" "end" \
        [format "let c_load = (%.6g+trim_code*%.6g)*c_ratio" [dict get $bank c_min] [dict get $bank c_unit]] \
        [format "let r_load = %.6g*r_ratio*drift" $r_load]]
    foreach {kind device} $loads {
        lappend lines "alter $device = \$&$kind"
    }
    lappend lines {echo "trim_code = $&trim_code"} {echo "rc_ratio = $&rc_ratio"}
    return [join $lines \n]
}

# Bank units at the corner's MiM density and the gate level of each bit's switch for the code
# that bench_control picked; VB0, VB1, ... drive the gates.
proc suksize::trim::bench_bank_control {bank switches units} {
    set lines [list "let bank_vdd = v(vdd)" \
        [format "let c_fixed = %.6g*c_ratio" [dict get $bank c_min]] \
        "let code_left = trim_code"]
    for {set bit [expr {[llength $switches] - 1}]} {$bit >= 0} {incr bit -1} {
        set weight [expr {1 << $bit}]
        lappend lines "let bit$bit = floor(code_left/$weight)" "let code_left = code_left-$weight*bit$bit" \
            "let gate$bit = bit$bit*bank_vdd" "alter vb$bit dc = \$&gate$bit" \
            [format "let c_unit$bit = %.6g*c_ratio" [expr {$weight * [dict get $bank c_unit]}]]
    }
    foreach {kind device} $units {
        lappend lines "alter $device = \$&$kind"
    }
    return [join $lines \n]
}

# KIT SPREAD

# Sheet resistance of res_xhigh_po, its temperature coefficients and the MiM area and edge
# terms at the kit's low, nominal and high R and C corners, read from the kit's own model files.
proc suksize::trim::kit_spread {} {
    set dir [file join [suksize::kit_dir] libs.tech combined]
    set library [suksize::read_file [file join $dir sky130.lib.spice]]
    set factors [regexp -all -inline {corner_factor\s*=\s*([-+0-9.eE]+)} $library]
    if {[llength $factors] == 0} {
        suksize::fail "no corner_factor in [file join $dir sky130.lib.spice]"
    }
    foreach {- value} $factors {
        if {$value != 1} {
            suksize::fail "corner_factor $value in the kit's library; the spread is read for 1 only"
        }
    }
    set spread [dict create]
    foreach level {low nom high} {
        dict set spread res $level [corner_value [file join $dir continuous parameters_res_$level.spice] \
            sw_sky130_fd_pr__res_xhigh_po_rs]
        foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
            dict set spread $name $level [corner_value [file join $dir continuous parameters_cap_$level.spice] $name]
        }
    }
    set models [file join $dir continuous models_resistors.spice]
    set text [suksize::read_file $models]
    set start [string first "subckt  sky130_fd_pr__res_xhigh_po " $text]
    if {$start < 0} {
        set start [string first "subckt sky130_fd_pr__res_xhigh_po " $text]
    }
    set stop [string first ".ends sky130_fd_pr__res_xhigh_po" $text $start]
    if {$start < 0 || $stop < 0} {
        suksize::fail "no res_xhigh_po subcircuit in $models"
    }
    set body [string range $text $start $stop]
    if {![regexp {\.model\s+resbody\s+r\s+tc1\s*=\s*\{([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([-+][0-9.]+(?:[eE][-+]?[0-9]+)?)\*sw_sky130_fd_pr__res_xhigh_po_rs\}\s+tc2\s*=\s*([-+0-9.eE]+)\s+tnom\s*=\s*([-+0-9.eE]+)} \
            $body -> tc1_offset tc1_slope tc2 tnom]} {
        suksize::fail "res_xhigh_po body model in $models has no tc1, tc2 and tnom in the expected form"
    }
    foreach name {tc1_offset tc1_slope tc2 tnom} {
        dict set spread $name [suksize::number [set $name] "res_xhigh_po $name"]
    }
    return $spread
}

# A parameter written as {nominal+corner_factor*step}, at corner_factor 1
proc suksize::trim::corner_value {path name} {
    set text [suksize::read_file $path]
    if {![regexp "\\.param\\s+$name\\s*=\\s*\\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}" $text -> nominal step]} {
        suksize::fail "no $name written as {nominal+corner_factor*step} in $path"
    }
    return [expr {[suksize::number $nominal $name] + [suksize::number $step $name]}]
}

# R*C of a square MiM capacitor and a resistor body relative to tt at the nominal temperature,
# for one R level and one C level of the kit at one temperature. The resistor's end resistance
# and width bias and the capacitor's own temperature dependence (none in the kit) are left out.
proc suksize::trim::rc_ratio {spread r_level c_level temp capacitance} {
    variable nominal_temp
    set area_nominal [dict get $spread sw_cap_mim_ca nom]
    set edge_nominal [expr {[dict get $spread sw_cap_mim_dw nom] * 1e6}]
    set side [expr {sqrt($capacitance / $area_nominal) - $edge_nominal}]
    set c_ratio [expr {[dict get $spread sw_cap_mim_ca $c_level] * ($side + [dict get $spread sw_cap_mim_dw $c_level] * 1e6) ** 2
        / $capacitance}]
    set sheet [dict get $spread res $r_level]
    set sheet_nominal [dict get $spread res nom]
    set r_ratio [expr {$sheet / $sheet_nominal * [drift $spread $sheet $temp] / [drift $spread $sheet_nominal $nominal_temp]}]
    return [expr {$r_ratio * $c_ratio}]
}

proc suksize::trim::drift {spread sheet temp} {
    set tc1 [expr {[dict get $spread tc1_offset] + [dict get $spread tc1_slope] * $sheet}]
    set delta [expr {$temp - [dict get $spread tnom]}]
    return [expr {1.0 + $tc1 * $delta + [dict get $spread tc2] * $delta * $delta}]
}
