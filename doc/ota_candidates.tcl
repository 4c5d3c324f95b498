#!/usr/bin/env tclsh
# Writes doc/ota_candidates.md: tclsh doc/ota_candidates.tcl OUTPUT
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require suksize
cd $root

# CANDIDATES
# Currents are per uA of bias; widths are a side's total in um. The Miller candidate is the
# op-amp as committed before the class-AB stage; the other two share the chosen first stage.
set sizes [suksize::cell::read_sizes ota build/ctdsm/ota/sizes.tcl]
proc total {sizes device} {
    expr {[dict get $sizes $device w] * [dict get $sizes $device m]}
}
proc value_of {sizes device} {
    set size [dict get $sizes $device]
    if {[dict get $size kind] eq "mim"} {
        return [suksize::size::mim_value $size]
    }
    return [suksize::size::xres_value [dict get $size w] [dict get $size l]]
}
set unit [expr {1.0 / [dict get $sizes MB m]}]
set pair [expr {$unit * [dict get $sizes M0A m]}]
set second [expr {$pair * [dict get $sizes M5A m] / [dict get $sizes M3A m]}]
set replica [expr {$pair * [dict get $sizes M4A m] / [dict get $sizes M3A m]}]
set mirror [expr {double([dict get $sizes M15A m]) / [dict get $sizes M14A m]}]
set chosen [dict create \
    pair $pair pair_w [total $sizes M1A] pair_l [dict get $sizes M1A l] rd [value_of $sizes RD] \
    cc [value_of $sizes CCA] rz [value_of $sizes RZA] \
    second $second second_w [total $sizes M5A] second_l [dict get $sizes M5A l] \
    sink [expr {$second - $replica * $mirror}] replica $replica replica_w [total $sizes M4A] mirror $mirror \
    other [expr {$unit * [dict get $sizes M9 m] * 1.5}]]
set class_a [dict merge $chosen [dict create sink $second replica 0.0 mirror 0.0]]
set miller [dict create pair 3.0 pair_w [expr {16 * 3.83}] pair_l 0.5 rd 0.0 cc 0.651e-12 rz 2710.0 \
    second 10.5 second_w [expr {14 * 4.17}] second_l 0.35 sink 10.5 replica 0.0 replica_w 0.0 mirror 0.0 other 1.5]
set candidates [list "Miller, class A" $miller "Split tail, class A" $class_a "Split tail, class AB" $chosen]

# LOAD
set design [suksize::design::read designs/ctdsm.tcl]
set setup [suksize::cells::ota::setup $design]
set bank [dict get $setup bank]
set r_load [dict get $setup load r_load]
set c_input [dict get $suksize::cells::ota::choices c_input]
set parasitic 0.18e-12
set resistor_current [expr {0.4 / $r_load + 0.4 / 50e3}]

# One candidate at one condition, from the tables at the pair's and the output devices' densities.
# A slewing output's PMOS, or its replica, sees its gate pulled to 0.25 V, where the pair's drain
# enters triode; an edge is the lesser of the first stage's current into Cc and what the output
# stage drives into C1, Cc and the wiring beyond the resistors' current.
proc figures {candidate process temp rc_factor cap_factor ibias} {
    global bank c_input parasitic resistor_current
    set corner [list $process $temp 1.62]
    set n [suksize::size::handle nfet_01v8 $corner]
    set p [suksize::size::handle pfet_01v8 $corner]
    set drift [suksize::trim::resistor_drift $temp]
    set scale [expr {$ibias * 1e6}]

    set id [expr {[dict get $candidate pair] * $ibias}]
    set pair_l [dict get $candidate pair_l]
    set vgs [suksize::tables::vgs_for $n $pair_l id_w [expr {$id / [dict get $candidate pair_w]}] 0.4 0.2]
    set gm [expr {$id * [dict get [suksize::tables::point $n $pair_l $vgs 0.4 0.2] gm_id]}]
    set rd [expr {[dict get $candidate rd] * $rc_factor * $drift}]
    set big_gm [expr {$gm / (1 + $gm * $rd / 2)}]
    set cc [expr {[dict get $candidate cc] * $cap_factor}]
    set ugb [expr {$big_gm / (2 * acos(-1) * $cc)}]

    set ratio [expr {$rc_factor * $drift * $cap_factor}]
    set c1 [expr {[suksize::trim::drawn $bank [suksize::trim::code $bank $ratio]] * $cap_factor}]
    set c_out [expr {$c1 + $cc + $parasitic}]
    set i5 [expr {[dict get $candidate second] * $ibias}]
    set sink [expr {[dict get $candidate sink] * $ibias}]
    set second_l [dict get $candidate second_l]
    set strong [dict get [suksize::tables::point $p $second_l [expr {1.62 - 0.25}] 0.4 0] id_w]
    set source [expr {$strong * [dict get $candidate second_w]}]
    set pushed [expr {$strong * [dict get $candidate replica_w] * [dict get $candidate mirror]}]
    set first_stage [expr {$id / $cc}]
    set rise [expr {min($first_stage, ($source - $sink - $resistor_current) / $c_out)}]
    set fall [expr {min($first_stage, ($sink + $pushed - $resistor_current) / $c_out)}]

    set gm5 [expr {$i5 * [dict get [suksize::tables::point $p $second_l \
        [suksize::tables::vgs_for $p $second_l id_w [expr {$i5 / [dict get $candidate second_w]}] 0.8 0] 0.8 0] gm_id]}]
    set gm_out [expr {$gm5 * (1 + [dict get $candidate replica] * [dict get $candidate mirror] / [dict get $candidate second])}]
    set c_eff [expr {$c1 * $c_input / ($c1 + $c_input) + $parasitic}]
    set omega [expr {2 * acos(-1) * $ugb}]
    set p2 [expr {$gm_out / $c_eff}]
    set rz [expr {[dict get $candidate rz] * $rc_factor * $drift - 1 / $gm_out}]
    set lead [expr {$rz > 0 ? atan($omega * $cc * $rz) : -atan(-$omega * $cc * $rz)}]
    set pm [expr {90 - atan($omega / $p2) * 180 / acos(-1) + $lead * 180 / acos(-1)}]
    set current [expr {$ibias + 2 * $id + 2 * $i5 + 2 * [dict get $candidate replica] * $ibias + [dict get $candidate other] * $ibias}]
    return [list [expr {$rise / 1e6}] [expr {$fall / 1e6}] [expr {$ugb / 1e6}] $pm [expr {$current * 1e6}]]
}

# TABLE
set lines [list "| Candidate | Condition | Bias (uA) | Rising edges (V/us) | Falling edges (V/us) | UGB (MHz) | PM (deg) | Current (uA) |" \
    "|---|---|---|---|---|---|---|---|"]
foreach {name candidate} $candidates {
    foreach {label process temp rc cap} {"ss, -40 C, 1.62 V" ss -40 0.85 0.89 "ss, 125 C, 1.62 V" ss 125 0.85 0.89 "tt, 125 C, 1.62 V" tt 125 1.0 1.0} {
        foreach ibias {7e-6 13e-6} {
            lassign [figures $candidate $process $temp $rc $cap $ibias] rise fall ugb pm current
            lappend lines [format "| %s | %s | %.0f | %.0f | %.0f | %.0f | %.0f | %.0f |" $name $label [expr {$ibias * 1e6}] \
                $rise $fall $ugb $pm $current]
        }
    }
}
set text "# Op-amp candidates from the tables\n\nThis table is generated by `doc/ota_candidates.tcl` from the gm/ID tables and the sizes of the build (`build/ctdsm/ota/sizes.tcl`), and is rebuilt and compared by sign-off. Do not edit it by hand. `doc/ota.md` describes the candidates and the estimate.\n\n[join $lines \n]\n"
suksize::write_file [lindex $argv 0] $text
puts "wrote [lindex $argv 0]"
