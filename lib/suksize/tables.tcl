package require csv

namespace eval suksize::tables {
    variable devices {nfet_01v8 pfet_01v8}
    variable corners {tt ss ff}
    variable temperatures {-40 27 125}
    variable lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2}
    variable width 5
    variable vgs_step 0.025
    variable vgs_stop 1.8
    variable vds_values {0.05 0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.2 1.5 1.8}
    variable vsb_values {0 0.2 0.4 0.6}
    variable quantities {id gm gds cgg vth vdsat}
    variable axes {l_um vsb vds vgs}
    variable outputs {id_w gm_id gm_gds ft_hz cgg_w vth vdsat}

    # These grow exponentially with VGS and VSB near and below threshold, so the reader keeps
    # and interpolates their logarithms; straight lines between grid points miss by about 5 %.
    variable logarithmic {id_w ft_hz}

    # Grid points closer than this count as the same voltage or length.
    variable tolerance 1e-9

    variable table
    array set table {}
    variable cache [dict create]
    variable count 0
}

# NAMES

proc suksize::tables::temperature_tag {temperature} {
    if {[regexp {^m([0-9]+)$} $temperature -> magnitude]} {
        return m$magnitude
    }
    set value [suksize::number $temperature "temperature"]
    if {$value != round($value)} {
        suksize::fail "temperature $temperature C is not a whole number"
    }
    set value [expr {int(round($value))}]
    if {$value < 0} {
        return m[expr {-$value}]
    }
    return $value
}

proc suksize::tables::table_file {device corner temperature} {
    variable devices
    if {$device ni $devices} {
        suksize::fail "no gm/ID table for device '$device' (known: $devices)"
    }
    set name ${device}_${corner}_[temperature_tag $temperature].csv
    return [file join $suksize::root build tables $name]
}

proc suksize::tables::model_name {device} {
    return sky130_fd_pr__$device
}

proc suksize::tables::vgs_values {} {
    variable vgs_step
    variable vgs_stop
    set count [expr {int(round($vgs_stop / $vgs_step))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.4g [expr {$index * $vgs_step}]]
    }
    return $values
}

proc suksize::tables::vector {index device quantity} {
    set model [model_name $device]
    return "@m.xm$index.m$model\[$quantity\]"
}

# SWEEP DECK

# The PMOS sources are wired reversed, so that the swept values are VSG, VSD and VBS as
# positive numbers, like VGS, VDS and VSB of the NMOS.
proc suksize::tables::deck {device corner temperature} {
    variable lengths
    variable width
    variable vgs_step
    variable vgs_stop
    variable vds_values
    variable vsb_values
    variable quantities

    set model [model_name $device]
    set lines [list \
        "* gm/ID sweep of $model, corner $corner, $temperature C" \
        [suksize::spice::models $corner] \
        ".temp $temperature"]
    if {$device eq "pfet_01v8"} {
        lappend lines "vd 0 d dc 0" "vg 0 g dc 0" "vb b 0 dc 0"
    } else {
        lappend lines "vd d 0 dc 0" "vg g 0 dc 0" "vb 0 b dc 0"
    }
    lappend lines "vs s 0 dc 0"
    set index 0
    foreach length $lengths {
        lappend lines "xm$index d g s b $model l=$length w=$width nf=1"
        incr index
    }

    # Writing v(d) and v(b) lets the reader check each file against its bias.
    set vectors {v(d) v(b)}
    for {set index 0} {$index < [llength $lengths]} {incr index} {
        foreach quantity $quantities {
            lappend vectors [vector $index $device $quantity]
        }
    }
    lappend lines .control "save [join $vectors]" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    set vsb_index 0
    foreach vsb $vsb_values {
        lappend lines "alter vb dc = $vsb"
        set vds_index 0
        foreach vds $vds_values {
            lappend lines \
                "alter vd dc = $vds" \
                "dc vg 0 $vgs_stop $vgs_step" \
                "wrdata [sweep_file $vsb_index $vds_index] [join $vectors]" \
                "destroy"
            incr vds_index
        }
        incr vsb_index
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc suksize::tables::sweep_file {vsb_index vds_index} {
    return sweep_${vsb_index}_$vds_index.txt
}

# SWEEP RESULTS

# Read one wrdata file: {names rows}, each row a list of numbers in the order of names.
proc suksize::tables::read_sweep {path} {
    if {![file exists $path]} {
        suksize::fail "ngspice wrote no sweep file $path"
    }
    set lines [split [string trim [suksize::read_file $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "v-sweep"} {
        suksize::fail "sweep file $path has no vector names in its first line"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            suksize::fail "sweep file $path line $number: [llength $fields] fields, [llength $names] names"
        }
        if {![regexp {^[-+0-9.eE \t]*$} $line] || [catch {tcl::mathop::+ {*}$fields}]} {
            suksize::fail "sweep file $path line $number is not a row of numbers"
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

proc suksize::tables::sweep_column {path names name} {
    set column [lsearch -exact $names $name]
    if {$column < 0} {
        suksize::fail "sweep file $path has no vector $name"
    }
    return $column
}

proc suksize::tables::table_rows {device dir} {
    variable lengths
    variable width
    variable vds_values
    variable vsb_values
    variable quantities

    set pi [expr {acos(-1)}]
    set vgs_list [vgs_values]
    set pfet [expr {$device eq "pfet_01v8"}]
    set polarity [expr {$pfet ? -1 : 1}]

    set vsb_index 0
    foreach vsb $vsb_values {
        set vds_index 0
        foreach vds $vds_values {
            set path [file join $dir [sweep_file $vsb_index $vds_index]]
            lassign [read_sweep $path] names sweep
            if {[llength $sweep] != [llength $vgs_list]} {
                suksize::fail "sweep file $path has [llength $sweep] rows, expected [llength $vgs_list]"
            }
            set drain_column [sweep_column $path $names v(d)]
            set body_column [sweep_column $path $names v(b)]
            set columns {}
            for {set index 0} {$index < [llength $lengths]} {incr index} {
                set group {}
                foreach quantity $quantities {
                    lappend group [sweep_column $path $names [vector $index $device $quantity]]
                }
                lappend columns $group
            }

            foreach row $sweep vgs $vgs_list {
                set drain [expr {$polarity * [lindex $row $drain_column]}]
                set body [expr {-$polarity * [lindex $row $body_column]}]
                if {abs([lindex $row 0] - $vgs) > 1e-6
                        || abs($drain - $vds) > 1e-6 || abs($body - $vsb) > 1e-6} {
                    suksize::fail "sweep file $path: bias does not match vgs $vgs, vds $vds, vsb $vsb"
                }
                set index 0
                foreach length $lengths group $columns {
                    lassign [lmap column $group {lindex $row $column}] id gm gds cgg vth vdsat
                    if {$pfet} {
                        set id [expr {abs($id)}]
                        set vth [expr {abs($vth)}]
                        set vdsat [expr {abs($vdsat)}]
                    }
                    if {$id <= 0 || $gm <= 0 || $gds <= 0 || $cgg <= 0} {
                        suksize::fail "$device L $length vgs $vgs vds $vds vsb $vsb: id $id, gm $gm, gds $gds, cgg $cgg must be positive"
                    }
                    set point($index,$vsb_index,$vds_index,$vgs) [format "%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g" \
                        [expr {$id / $width}] \
                        [expr {$gm / $id}] \
                        [expr {$gm / $gds}] \
                        [expr {$gm / (2 * $pi * $cgg)}] \
                        [expr {$cgg / $width}] \
                        $vth $vdsat]
                    incr index
                }
            }
            incr vds_index
        }
        incr vsb_index
    }

    # Rows by length, then VSB, VDS and VGS
    set rows {}
    set index 0
    foreach length $lengths {
        set vsb_index 0
        foreach vsb $vsb_values {
            set vds_index 0
            foreach vds $vds_values {
                foreach vgs $vgs_list {
                    lappend rows [concat $length $vsb $vds $vgs [split $point($index,$vsb_index,$vds_index,$vgs) ,]]
                }
                incr vds_index
            }
            incr vsb_index
        }
        incr index
    }
    return $rows
}

proc suksize::tables::write_table {path rows} {
    variable axes
    variable outputs
    set lines [list [csv::join [concat $axes $outputs]]]
    foreach row $rows {
        lappend lines [csv::join $row]
    }
    suksize::write_file $path "[join $lines \n]\n"
}

# STAGE

proc suksize::tables::main {args} {
    variable devices
    variable corners
    variable temperatures
    if {[llength $args] > 0} {
        suksize::fail "tables takes no arguments, got: $args"
    }
    suksize::spice::check_tool

    set runs {}
    foreach device $devices {
        foreach corner $corners {
            foreach temperature $temperatures {
                set name ${device}_${corner}_[temperature_tag $temperature]
                set dir [suksize::build_dir tables run $name]

                # Old sweep files go first, so that a sweep ngspice skipped cannot be read.
                foreach stale [glob -nocomplain -directory $dir sweep_*.txt] {
                    file delete $stale
                }
                suksize::spice::prepare $dir [deck $device $corner $temperature]
                lappend runs [list $name $dir $device $corner $temperature]
            }
        }
    }
    set jobs [suksize::core_count]
    puts "tables: [llength $runs] ngspice runs, $jobs at once"
    set started [clock milliseconds]
    suksize::spice::run_all [lmap run $runs {lrange $run 0 1}] $jobs

    foreach run $runs {
        lassign $run name dir device corner temperature
        set path [table_file $device $corner $temperature]
        write_table $path [table_rows $device $dir]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "tables: %d tables written to %s in %.0f s" \
        [llength $runs] [file join build tables] $seconds]
}

# READER

proc suksize::tables::load {device corner temperature} {
    set path [table_file $device $corner $temperature]
    if {![file exists $path]} {
        suksize::fail "no gm/ID table for $device, corner $corner, $temperature C: $path is missing (run bin/suksize tables)"
    }
    return [load_file $path]
}

# Tables are cached by file, and read again when the file changes.
proc suksize::tables::load_file {path} {
    variable cache
    variable table
    variable count
    set path [file normalize $path]
    if {![file exists $path]} {
        suksize::fail "gm/ID table $path is missing"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $cache $path]} {
        lassign [dict get $cache $path] old_stamp handle
        if {$old_stamp eq $stamp} {
            return $handle
        }
        array unset table $handle,*
        dict unset cache $path
    }
    set handle table[incr count]
    if {[catch {parse $handle $path} message options]} {
        array unset table $handle,*
        return -options $options $message
    }
    dict set cache $path [list $stamp $handle]
    return $handle
}

proc suksize::tables::split_line {line} {
    if {[string first \" $line] < 0} {
        return [split $line ,]
    }
    return [csv::split $line]
}

proc suksize::tables::parse {handle path} {
    variable axes
    variable outputs
    variable table

    set lines [split [suksize::read_file $path] \n]
    set header [lmap name [split_line [lindex $lines 0]] {string trim $name}]
    set columns {}
    foreach name [concat $axes $outputs] {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            suksize::fail "gm/ID table $path: header has no column '$name'"
        }
        lappend columns $column
    }

    # Rows
    set width [llength $header]
    set names [concat $axes $outputs]
    set ordered [expr {$columns eq [lsearch -all $header *] && $width == [llength $names]}]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split_line $line]
        if {[llength $fields] != $width} {
            suksize::fail "gm/ID table $path line $number: [llength $fields] fields, header has $width"
        }
        if {[string first " " $line] >= 0} {
            set fields [lmap field $fields {string trim $field}]
        }

        # One sum checks a whole row; NaN and Inf are kept out by the letters they need.
        if {![regexp {^[-+0-9.eE,]*$} [join $fields ,]] || [catch {tcl::mathop::+ {*}$fields}]} {
            foreach field $fields name $header {
                if {![string is double -strict $field] || [regexp -nocase {[a-df-z]} $field]} {
                    suksize::fail "gm/ID table $path line $number: $name is not a number: '$field'"
                }
            }
            suksize::fail "gm/ID table $path line $number is not a row of numbers"
        }
        if {!$ordered} {
            set fields [lmap column $columns {lindex $fields $column}]
        }
        lassign [lrange $fields 4 end] id_w gm_id gm_gds ft_hz cgg_w vth vdsat
        if {$id_w <= 0 || $ft_hz <= 0} {
            suksize::fail "gm/ID table $path line $number: id_w $id_w and ft_hz $ft_hz must be positive"
        }
        lappend rows [concat [scan [join [lrange $fields 0 3] ,] %g,%g,%g,%g] \
            [expr {log($id_w)}] $gm_id $gm_gds [expr {log($ft_hz)}] $cgg_w $vth $vdsat]
    }
    if {[llength $rows] == 0} {
        suksize::fail "gm/ID table $path has no rows"
    }

    # Grid axes of every length
    foreach row $rows {
        lassign $row length vsb vds vgs
        lappend seen($length,vsb) $vsb
        lappend seen($length,vds) $vds
        lappend seen($length,vgs) $vgs
    }
    set lengths [lsort -real -unique [lmap row $rows {lindex $row 0}]]
    set table($handle,file) $path
    set table($handle,lengths) $lengths
    foreach length $lengths {
        foreach axis {vsb vds vgs} {
            set values [lsort -real -unique $seen($length,$axis)]
            set table($handle,$length,$axis) $values
            set position 0
            foreach value $values {
                set place($length,$axis,$value) $position
                incr position
            }
        }
    }

    # Values on the grid
    foreach row $rows {
        set values [lassign $row length vsb vds vgs]
        set key $length,$place($length,vsb,$vsb),$place($length,vds,$vds),$place($length,vgs,$vgs)
        if {[info exists table($handle,$key)]} {
            suksize::fail "gm/ID table $path: point L $length vsb $vsb vds $vds vgs $vgs appears twice"
        }
        set table($handle,$key) $values
        incr found($length)
    }
    foreach length $lengths {
        set expected 1
        foreach axis {vsb vds vgs} {
            set expected [expr {$expected * [llength $table($handle,$length,$axis)]}]
        }
        if {$found($length) != $expected} {
            suksize::fail "gm/ID table $path: L $length has $found($length) points, its vsb x vds x vgs grid needs $expected"
        }
    }
}

proc suksize::tables::check_handle {handle} {
    variable table
    if {![info exists table($handle,file)]} {
        suksize::fail "unknown gm/ID table handle '$handle'"
    }
    return $table($handle,file)
}

proc suksize::tables::lengths {handle} {
    variable table
    check_handle $handle
    return [lmap length $table($handle,lengths) {format %.6g $length}]
}

proc suksize::tables::find_length {handle length} {
    variable table
    variable tolerance
    set path [check_handle $handle]
    set value [suksize::number $length "length"]
    foreach candidate $table($handle,lengths) {
        if {abs($candidate - $value) <= $tolerance} {
            return $candidate
        }
    }
    suksize::fail "gm/ID table $path has no length $length um (lengths: [lengths $handle])"
}

# Returns {lower upper fraction} of the grid interval holding the value.
proc suksize::tables::bracket {handle length axis value} {
    variable table
    variable tolerance
    set path $table($handle,file)
    set grid $table($handle,$length,$axis)
    set value [suksize::number $value $axis]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$value < $first - $tolerance || $value > $last + $tolerance} {
        suksize::fail "$axis $value V lies outside gm/ID table $path (L $length: $first to $last V)"
    }
    if {[llength $grid] == 1} {
        return {0 0 0.0}
    }
    set value [expr {min(max($value, $first), $last)}]
    set upper 1
    while {$upper < [llength $grid] - 1 && [lindex $grid $upper] < $value} {
        incr upper
    }
    set lower [expr {$upper - 1}]
    set low [lindex $grid $lower]
    set high [lindex $grid $upper]
    return [list $lower $upper [expr {($value - $low) / ($high - $low)}]]
}

proc suksize::tables::mix {first second fraction} {
    lmap a $first b $second {expr {$a + ($b - $a) * $fraction}}
}

# Values at one VGS grid index, bilinear in VSB and VDS
proc suksize::tables::blend {handle length vsb_bracket vds_bracket vgs_index} {
    variable table
    lassign $vsb_bracket s0 s1 fs
    lassign $vds_bracket d0 d1 fd
    set low [mix $table($handle,$length,$s0,$d0,$vgs_index) $table($handle,$length,$s0,$d1,$vgs_index) $fd]
    set high [mix $table($handle,$length,$s1,$d0,$vgs_index) $table($handle,$length,$s1,$d1,$vgs_index) $fd]
    return [mix $low $high $fs]
}

proc suksize::tables::point {handle length vgs vds vsb} {
    variable outputs
    variable logarithmic
    check_handle $handle
    set length [find_length $handle $length]
    set vsb_bracket [bracket $handle $length vsb $vsb]
    set vds_bracket [bracket $handle $length vds $vds]
    lassign [bracket $handle $length vgs $vgs] g0 g1 fg
    set values [mix \
        [blend $handle $length $vsb_bracket $vds_bracket $g0] \
        [blend $handle $length $vsb_bracket $vds_bracket $g1] $fg]
    set result [dict create]
    foreach name $outputs value $values {
        if {$name in $logarithmic} {
            set value [expr {exp($value)}]
        }
        dict set result $name $value
    }
    return $result
}

# One quantity along the VGS grid at the given VDS and VSB: {vgs_list value_list}
proc suksize::tables::curve {handle length quantity vds vsb} {
    variable table
    variable outputs
    set column [lsearch -exact $outputs $quantity]
    set vsb_bracket [bracket $handle $length vsb $vsb]
    set vds_bracket [bracket $handle $length vds $vds]
    set grid $table($handle,$length,vgs)
    set values {}
    for {set index 0} {$index < [llength $grid]} {incr index} {
        lappend values [lindex [blend $handle $length $vsb_bracket $vds_bracket $index] $column]
    }
    return [list $grid $values]
}

proc suksize::tables::peak_index {values} {
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

proc suksize::tables::max_gm_id {handle length vds vsb} {
    check_handle $handle
    set length [find_length $handle $length]
    lassign [curve $handle $length gm_id $vds $vsb] grid values
    set best [peak_index $values]
    return [dict create gm_id [lindex $values $best] vgs [lindex $grid $best]]
}

# id_w is searched upward from the lowest VGS, gm_id downward from its peak. Both become
# rising levels: log(id_w), as the tables keep it, and -gm_id.
proc suksize::tables::vgs_for {handle length quantity value vds vsb} {
    set path [check_handle $handle]
    if {$quantity ni {id_w gm_id}} {
        suksize::fail "vgs_for needs id_w or gm_id, not '$quantity'"
    }
    set length [find_length $handle $length]
    set target [suksize::number $value $quantity]
    lassign [curve $handle $length $quantity $vds $vsb] grid values
    if {$quantity eq "id_w"} {
        if {$target <= 0} {
            suksize::fail "id_w $target is out of reach in gm/ID table $path: it must be positive"
        }
        set start 0
        set levels $values
        set goal [expr {log($target)}]
        set shown [lmap level $values {expr {exp($level)}}]
    } else {
        set start [peak_index $values]
        set levels [lmap level $values {expr {-$level}}]
        set goal [expr {-$target}]
        set shown $values
    }

    if {[lindex $levels $start] == $goal} {
        return [lindex $grid $start]
    }
    for {set index $start} {$index < [llength $grid] - 1} {incr index} {
        set next [expr {$index + 1}]
        set low [lindex $levels $index]
        set high [lindex $levels $next]
        if {$low <= $goal && $goal <= $high} {
            set vgs_low [lindex $grid $index]
            if {$high == $low} {
                return $vgs_low
            }
            set vgs_high [lindex $grid $next]
            return [expr {$vgs_low + ($vgs_high - $vgs_low) * ($goal - $low) / ($high - $low)}]
        }
    }
    set span [lrange $shown $start end]
    suksize::fail [format "%s %g is out of reach in gm/ID table %s at L %s, vds %s, vsb %s (%g to %g for vgs %s to %s)" \
        $quantity $target $path $length $vds $vsb \
        [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] \
        [lindex $grid $start] [lindex $grid end]]
}
