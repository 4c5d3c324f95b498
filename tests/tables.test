package require tcltest
tcltest::configure {*}$argv

set tests_dir [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $tests_dir] lib]]
package require suksize

set cases [file join $tests_dir cases]

proc fixture {name} {
    return [suksize::tables::load_file [file join $::cases table_$name.csv]]
}

proc near {value expected {relative 1e-9}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    if {[dict get $options -errorcode] ne "SUKSIZE"} {
        return "not a suksize failure: $message"
    }
    if {![string match $pattern $message]} {
        return "unexpected message: $message"
    }
    return ok
}

set real_tables [file join $suksize::root build tables]
tcltest::testConstraint tables [file isdirectory $real_tables]
if {![tcltest::testConstraint tables]} {
    puts "tables.test: $real_tables is absent, so the tests against real tables are skipped (bin/suksize tables makes it)"
}

# TABLE LIMITS

tcltest::test tables-limit-1 {vgs just past the top fails} -body {
    fails {suksize::tables::point [fixture grid] 0.5 0.6001 0.5 0.2} {*vgs 0.6001*table_grid.csv*}
} -result ok

tcltest::test tables-limit-2 {vgs just below the bottom fails} -body {
    fails {suksize::tables::point [fixture grid] 0.5 0.1999 0.5 0.2} {*vgs 0.1999*table_grid.csv*}
} -result ok

tcltest::test tables-limit-3 {vds just past either end fails} -body {
    list \
        [fails {suksize::tables::point [fixture grid] 0.5 0.4 0.9001 0.2} {*vds 0.9001*}] \
        [fails {suksize::tables::point [fixture grid] 0.5 0.4 0.0999 0.2} {*vds 0.0999*}]
} -result {ok ok}

tcltest::test tables-limit-4 {vsb just past either end fails} -body {
    list \
        [fails {suksize::tables::point [fixture grid] 0.5 0.4 0.5 0.4001} {*vsb 0.4001*}] \
        [fails {suksize::tables::point [fixture grid] 0.5 0.4 0.5 -0.0001} {*vsb -0.0001*}]
} -result {ok ok}

tcltest::test tables-limit-5 {points just inside every limit pass} -body {
    set handle [fixture grid]
    set count 0
    foreach {vgs vds vsb} {0.5999 0.8999 0.3999 0.2001 0.1001 0.0001 0.2 0.1 0 0.6 0.9 0.4} {
        dict get [suksize::tables::point $handle 0.5 $vgs $vds $vsb] id_w
        incr count
    }
    set count
} -result 4

tcltest::test tables-limit-6 {a length that is not in the table fails} -body {
    fails {suksize::tables::point [fixture grid] 0.75 0.4 0.5 0.2} {*no length 0.75*}
} -result ok

tcltest::test tables-limit-7 {a single vds row accepts only its own value} -body {
    set handle [fixture peak_first]
    list \
        [dict get [suksize::tables::point $handle 0.5 0.3 0.9 0] gm_id] \
        [fails {suksize::tables::point $handle 0.5 0.3 0.9001 0} {*vds 0.9001*}]
} -result {20.0 ok}

# INTERPOLATION

tcltest::test tables-interpolate-1 {lengths are sorted} -body {
    suksize::tables::lengths [fixture grid]
} -result {0.5 1}

tcltest::test tables-interpolate-2 {grid points come back unchanged} -body {
    set point [suksize::tables::point [fixture grid] 1 0.4 0.9 0.4]
    lmap {name value} {id_w 2.5e-8 gm_id 25 gm_gds 130 ft_hz 4e6 cgg_w 4.4e-15 vth 0.66 vdsat 0.046} {
        near [dict get $point $name] $value
    }
} -result {1 1 1 1 1 1 1}

tcltest::test tables-interpolate-3 {each axis alone, midway} -body {
    set handle [fixture grid]
    lmap {vgs vds vsb} {0.5 0.1 0 0.4 0.5 0 0.4 0.1 0.2} {
        dict get [suksize::tables::point $handle 0.5 $vgs $vds $vsb] gm_id
    }
} -result {16.0 21.5 23.0}

# At vgs 0.45, vds 0.5, vsb 0.3 the fractions are 1/4, 1/2 and 3/4. For gm_id:
# vgs 0.4: vsb 0 gives 22 + (21 - 22)/2 = 21.5, vsb 0.4 gives 23.5, so 21.5 + 2 * 3/4 = 23.0;
# vgs 0.6: 9.5 and 12.5, so 11.75; at vgs 0.45: 23 + (11.75 - 23)/4 = 20.1875. gm_gds gives 46.375.
# id_w goes the same way in its logarithm: at vgs 0.4, sqrt(1e-7 * 1.5e-7) = 1.2247e-7 and
# sqrt(3e-8 * 5e-8) = 3.8730e-8 give 1.2247e-7^(1/4) * 3.8730e-8^(3/4) = 5.1647e-8; at vgs 0.6
# the same gives 1.4922e-6; at vgs 0.45, 5.1647e-8^(3/4) * 1.4922e-6^(1/4) = 1.19740e-7.
tcltest::test tables-interpolate-4 {all three axes together} -body {
    set point [suksize::tables::point [fixture grid] 0.5 0.45 0.5 0.3]
    list \
        [near [dict get $point gm_id] 20.1875] \
        [near [dict get $point gm_gds] 46.375] \
        [near [dict get $point id_w] 1.19740e-7 1e-5]
} -result {1 1 1}

# PEAK AND INVERSE

tcltest::test tables-peak-1 {the greater of two humps, first one higher} -body {
    suksize::tables::max_gm_id [fixture peak_first] 0.5 0.9 0
} -result {gm_id 31.0 vgs 0.2}

tcltest::test tables-peak-2 {the greater of two humps, second one higher} -body {
    suksize::tables::max_gm_id [fixture peak_second] 0.5 0.9 0
} -result {gm_id 31.0 vgs 0.4}

tcltest::test tables-peak-3 {gm_id is searched only above the peak} -body {
    list \
        [near [suksize::tables::vgs_for [fixture peak_first] 0.5 gm_id 25 0.9 0] [expr {0.2 + 0.1 * 6 / 11.0}]] \
        [near [suksize::tables::vgs_for [fixture peak_second] 0.5 gm_id 25 0.9 0] [expr {0.4 + 0.1 * 6 / 26.0}]]
} -result {1 1}

tcltest::test tables-inverse-1 {vgs for id_w and gm_id between grid points} -body {
    set handle [fixture grid]
    list \
        [near [suksize::tables::vgs_for $handle 0.5 id_w [expr {sqrt(1e-7 * 2e-6)}] 0.1 0] 0.5] \
        [near [suksize::tables::vgs_for $handle 0.5 gm_id 16 0.1 0] 0.5]
} -result {1 1}

tcltest::test tables-inverse-6 {point at the vgs found gives the target back} -body {
    set handle [fixture grid]
    lmap {quantity value} {id_w 3e-7 gm_id 17} {
        set vgs [suksize::tables::vgs_for $handle 0.5 $quantity $value 0.5 0.3]
        near [dict get [suksize::tables::point $handle 0.5 $vgs 0.5 0.3] $quantity] $value
    }
} -result {1 1}

tcltest::test tables-inverse-2 {targets at the ends of the curve are reached} -body {
    set handle [fixture grid]
    lmap {quantity value} {id_w 1e-9 id_w 2e-6 gm_id 28 gm_id 10} {
        format %.6g [suksize::tables::vgs_for $handle 0.5 $quantity $value 0.1 0]
    }
} -result {0.2 0.6 0.2 0.6}

tcltest::test tables-inverse-3 {id_w just past either end of the curve fails} -body {
    set handle [fixture grid]
    list \
        [fails {suksize::tables::vgs_for $handle 0.5 id_w 2.0001e-6 0.1 0} {id_w 2.0001e-06 is out of reach*table_grid.csv*}] \
        [fails {suksize::tables::vgs_for $handle 0.5 id_w 0.9999e-9 0.1 0} {id_w 9.999e-10 is out of reach*}]
} -result {ok ok}

tcltest::test tables-inverse-4 {gm_id above the peak or below the curve end fails} -body {
    set handle [fixture grid]
    list \
        [fails {suksize::tables::vgs_for $handle 0.5 gm_id 28.01 0.1 0} {gm_id 28.01 is out of reach*}] \
        [fails {suksize::tables::vgs_for $handle 0.5 gm_id 9.99 0.1 0} {gm_id 9.99 is out of reach*}]
} -result {ok ok}

tcltest::test tables-inverse-5 {only id_w and gm_id can be inverted} -body {
    fails {suksize::tables::vgs_for [fixture grid] 0.5 vth 0.6 0.1 0} {*id_w or gm_id*vth*}
} -result ok

# BAD INPUT

tcltest::test tables-input-1 {a small valid table loads} -body {
    suksize::tables::lengths [fixture pair]
} -result 0.5

tcltest::test tables-input-2 {a missing file fails} -body {
    fails {fixture absent} {*table_absent.csv is missing*}
} -result ok

tcltest::test tables-input-3 {a corner without a table fails} -body {
    fails {suksize::tables::load nfet_01v8 zz 27} {*nfet_01v8, corner zz, 27 C*nfet_01v8_zz_27.csv is missing*}
} -result ok

tcltest::test tables-input-4 {an unknown device fails} -body {
    fails {suksize::tables::load nfet_99v9 tt 27} {*device 'nfet_99v9'*}
} -result ok

tcltest::test tables-input-5 {a non-numeric field fails} -body {
    fails {fixture bad_text} {*table_bad_text.csv line 3: gm_id is not a number: 'abc'}
} -result ok

tcltest::test tables-input-6 {a NaN field fails} -body {
    fails {fixture bad_nan} {*table_bad_nan.csv line 3: gm_id is not a number: 'nan'}
} -result ok

tcltest::test tables-input-7 {a row with a missing field fails} -body {
    fails {fixture bad_short} {*table_bad_short.csv line 3: 10 fields, header has 11}
} -result ok

tcltest::test tables-input-8 {a header without a needed column fails} -body {
    fails {fixture bad_header} {*table_bad_header.csv: header has no column 'vth'}
} -result ok

tcltest::test tables-input-9 {a grid with a hole fails} -body {
    fails {fixture bad_grid} {*table_bad_grid.csv: L 0.5 has 3 points*needs 4}
} -result ok

tcltest::test tables-input-10 {an unknown handle fails} -body {
    fails {suksize::tables::lengths table0} {*unknown gm/ID table handle 'table0'}
} -result ok

tcltest::test tables-input-11 {a table is read once} -body {
    expr {[fixture grid] eq [fixture grid]}
} -result 1

# REAL TABLES

# One ngspice operating point of single W = 5 um devices, printed as @m vectors.
proc operating_point {} {
    global operating_values
    if {[info exists operating_values]} {
        return $operating_values
    }
    set deck [join [list \
        "* table check" \
        ".lib [suksize::model_lib] tt" \
        ".temp 27" \
        "vdd vdd 0 1.8" \
        "vdn1 dn1 0 0.9" "vgn1 gn1 0 0.7" \
        "xn1 dn1 gn1 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1" \
        "vsn2 sn2 0 0.4" "vdn2 dn2 0 1.3" "vgn2 gn2 0 1.1" \
        "xn2 dn2 gn2 sn2 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1" \
        "vdn3 dn3 0 1.05" "vgn3 gn3 0 0.7125" "vbn3 bn3 0 -0.1" \
        "xn3 dn3 gn3 0 bn3 sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1" \
        "vdp1 dp1 0 0.9" "vgp1 gp1 0 0.6" \
        "xp1 dp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=1" \
        "vsp2 sp2 0 1.4" "vdp2 dp2 0 0.5" "vgp2 gp2 0 0.2" \
        "xp2 dp2 gp2 sp2 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=1" \
        .control op] \n]
    foreach instance {xn1 xn2 xn3 xp1 xp2} {
        set model [expr {[string match xn* $instance] ? "nfet_01v8" : "pfet_01v8"}]
        foreach quantity {id gm} {
            append deck "\nprint @m.$instance.msky130_fd_pr__$model\[$quantity\]"
        }
    }
    append deck "\n.endc\n.end\n"
    set dir [suksize::build_dir tests tables_op]
    suksize::spice::prepare $dir $deck
    set log [dict get [suksize::spice::run_all [list [list tables_op $dir]] 1 0] tables_op]
    set values [dict create]
    foreach {line instance quantity value} [regexp -all -inline -line \
            {^@m\.(x\w+)\.m\w+\[(\w+)\]\s*=\s*(\S+)$} $log] {
        dict set values $instance $quantity [expr {abs($value)}]
    }
    if {[dict size $values] != 5} {
        error "ngspice printed [dict size $values] of 5 devices:\n$log"
    }
    set operating_values $values
    return $values
}

# Returns {id_ratio gm_ratio} of table over ngspice.
proc compare_point {instance device length vgs vds vsb} {
    set point [suksize::tables::point [suksize::tables::load $device tt 27] $length $vgs $vds $vsb]
    set id [expr {5 * [dict get $point id_w]}]
    set gm [expr {$id * [dict get $point gm_id]}]
    set spice [dict get [operating_point] $instance]
    return [list [expr {$id / [dict get $spice id]}] [expr {$gm / [dict get $spice gm]}]]
}

proc within {ratios tolerance} {
    foreach ratio $ratios {
        if {abs($ratio - 1) > $tolerance} {
            return "off by [format %.3g [expr {100 * ($ratio - 1)}]] %: $ratios"
        }
    }
    return ok
}

tcltest::test tables-real-1 {nfet table point matches an ngspice operating point} -constraints tables -body {
    within [compare_point xn1 nfet_01v8 0.5 0.7 0.9 0] 0.01
} -result ok

tcltest::test tables-real-2 {nfet with source above body matches ngspice} -constraints tables -body {
    within [compare_point xn2 nfet_01v8 0.5 0.7 0.9 0.4] 0.01
} -result ok

tcltest::test tables-real-3 {pfet with source at VDD matches ngspice} -constraints tables -body {
    list \
        [within [compare_point xp1 pfet_01v8 0.5 1.2 0.9 0] 0.01] \
        [within [compare_point xp2 pfet_01v8 0.5 1.2 0.9 0.4] 0.01]
} -result {ok ok}

tcltest::test tables-real-4 {a point between grid lines stays close to ngspice} -constraints tables -body {
    within [compare_point xn3 nfet_01v8 0.5 0.7125 1.05 0.1] 0.02
} -result ok

# The weak-inversion peak of gm/ID is 1/(n UT); n outside 1.1 to 1.6 means a wrong scale or
# a table simulated at another temperature.
tcltest::test tables-real-5 {gm/ID peak against 1/(n kT/q)} -constraints tables -body {
    set report {}
    foreach device {nfet_01v8 pfet_01v8} {
        set previous Inf
        foreach temperature {-40 27 125} {
            set handle [suksize::tables::load $device tt $temperature]
            set peak [dict get [suksize::tables::max_gm_id $handle 1 0.9 0] gm_id]
            set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
            set slope [expr {1 / ($peak * $thermal)}]
            if {$slope < 1.1 || $slope > 1.6 || $peak >= $previous} {
                lappend report [format "%s %s C: peak %.2f S/A, n %.3f" $device $temperature $peak $slope]
            }
            set previous $peak
        }
    }
    join $report \n
} -result {}

set failed [expr {$tcltest::numTests(Failed) > 0}]
tcltest::cleanupTests
if {$failed} {
    exit 1
}
