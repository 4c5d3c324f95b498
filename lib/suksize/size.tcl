namespace eval suksize::size {
    variable mim_density 2e-15
    # drain capacitance per um of width (overlap and junction), for the pole estimate only
    variable drain_c_w 0.85e-15
    variable mim_growth 0.15
    variable xres_sheet 2000.0
    variable xres_widths {5.73 2.85 1.41 0.69 0.35}
}

# SMALL HELPERS

proc suksize::size::grid {value {step 0.01}} {
    return [format %.2f [expr {round($value / $step) * $step}]]
}

proc suksize::size::corner_name {corner} {
    lassign $corner process temp vdd res cap ibias
    set name "$process, $temp C, $vdd V"
    if {$res ne ""} {
        append name ", res $res, cap $cap"
    }
    if {$ibias ne ""} {
        append name [format ", %g uA" [expr {$ibias * 1e6}]]
    }
    return $name
}

proc suksize::size::handle {device corner} {
    lassign $corner process temp
    return [suksize::tables::load $device $process $temp]
}

# Resistance of a res_xhigh_po bar from the kit's body and head equations at nominal sheet resistance.
proc suksize::size::xres_value {width length} {
    variable xres_sheet
    set effective_width [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    set head [expr {188.2 / ($effective_width + 1.41)}]
    return [expr {$xres_sheet * ($length - 0.0592) / $effective_width + 2 * $head}]
}

# Large values take the narrowest bar, to save area. Small ones take the widest bar that is
# still 1 um long, so that the contact heads stay a minor part of the value.
proc suksize::size::xres_size {resistance} {
    variable xres_widths
    set widths $xres_widths
    if {$resistance >= 20e3} {
        set widths [lreverse $xres_widths]
    }
    foreach width $widths {
        set head_only [xres_value $width 0.0592]
        if {$resistance <= $head_only} {
            continue
        }
        set effective_width [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
        set length [expr {($resistance - $head_only) * $effective_width / 2000.0 + 0.0592}]
        if {$length >= 1.0} {
            return [dict create kind xres w $width l [grid $length]]
        }
    }
    suksize::fail "no res_xhigh_po bar gives [format %.3g $resistance] ohm"
}

proc suksize::size::mim_size {capacitance} {
    variable mim_density
    variable mim_growth
    set side [expr {sqrt($capacitance / $mim_density) - $mim_growth}]
    if {$side < 2.0} {
        suksize::fail "MiM capacitor of [format %.3g $capacitance] F is below the 2 um minimum side"
    }
    return [dict create kind mim w [grid $side] l [grid $side] m 1]
}

proc suksize::size::mim_value {size} {
    variable mim_density
    variable mim_growth
    return [expr {$mim_density * ([dict get $size w] + $mim_growth) * ([dict get $size l] + $mim_growth)}]
}

# Unit width for a current at a given gm/ID, checked against the kit minimum.
proc suksize::size::unit_width {table length gm_id current vds vsb what} {
    set vgs [suksize::tables::vgs_for $table $length gm_id $gm_id $vds $vsb]
    set density [dict get [suksize::tables::point $table $length $vgs $vds $vsb] id_w]
    set width [grid [expr {$current / $density}]]
    if {$width < 0.42} {
        suksize::fail "$what needs a unit width of [format %.3f $width] um, below the 0.42 um minimum"
    }
    return $width
}

# SATURATION

# margins: dict device -> {vds vdsat}. Returns the devices below the limit, worst first.
proc suksize::size::check_margins {margins limit} {
    if {![string is double -strict $limit]} {
        suksize::fail "saturation limit is not a number: '$limit'"
    }
    if {[dict size $margins] == 0} {
        suksize::fail "no saturation margins to check"
    }
    set failing {}
    dict for {device entry} $margins {
        if {[llength $entry] != 2} {
            suksize::fail "saturation entry of $device is not {vds vdsat}: '$entry'"
        }
        lassign $entry vds vdsat
        set vds [suksize::number $vds "Vds of $device"]
        set vdsat [suksize::number $vdsat "Vdsat of $device"]
        set margin [expr {$vds - $vdsat}]
        if {$margin < $limit} {
            lappend failing [list $device $margin]
        }
    }
    return [lsort -real -index 1 $failing]
}

proc suksize::size::worst_margin {margins} {
    set worst {}
    dict for {device entry} $margins {
        lassign $entry vds vdsat
        set margin [expr {$vds - $vdsat}]
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $device $margin]
        }
    }
    return $worst
}

# Common source of a pair with its gates at VCM, with body effect: {source vgs}
proc suksize::size::source_node {table device sizes current vcm corner what} {
    set source 0.2
    for {set step 0} {$step < 6} {incr step} {
        set vgs [vgs_of $table $device $sizes $current 0.4 $source]
        set source [expr {$vcm - $vgs}]
        if {$source <= 0} {
            suksize::fail "$what needs [format %.3f $vgs] V of Vgs at [corner_name $corner], above VCM"
        }
    }
    return [list $source $vgs]
}

proc suksize::size::clip {vds} {
    return [expr {min(max($vds, 0.05), 1.8)}]
}

# Vgs of a device at its total drain current
proc suksize::size::vgs_of {table device sizes current vds vsb} {
    set size [dict get $sizes $device]
    set width [expr {[dict get $size w] * [dict get $size m]}]
    return [suksize::tables::vgs_for $table [dict get $size l] id_w [expr {$current / $width}] [clip $vds] $vsb]
}

proc suksize::size::vdsat_of {table device sizes vgs vds vsb} {
    set size [dict get $sizes $device]
    return [dict get [suksize::tables::point $table [dict get $size l] $vgs [clip $vds] $vsb] vdsat]
}

# CELL SECTIONS

# A cell's sizing choices with the design section's overrides
proc suksize::size::settings {choices spec what} {
    set settings $choices
    dict for {key value} $spec {
        if {[dict exists $choices $key]} {
            dict set settings $key [suksize::number $value "$what setting $key"]
        }
    }
    return $settings
}

proc suksize::size::require {spec key what} {
    if {![dict exists $spec $key]} {
        suksize::fail "$what section lacks $key"
    }
    return [suksize::number [dict get $spec $key] "$what value $key"]
}

# Worst of each figure over the corners, {value corner}; senses is a list of name min|max.
proc suksize::size::worst {results senses} {
    set worst [dict create]
    dict for {corner figures} $results {
        foreach {name sense} $senses {
            set value [dict get $figures $name]
            if {![dict exists $worst $name]
                    || ($sense eq "min" && $value < [lindex [dict get $worst $name] 0])
                    || ($sense eq "max" && $value > [lindex [dict get $worst $name] 0])} {
                dict set worst $name [list $value $corner]
            }
        }
    }
    return $worst
}

# REPORT

proc suksize::size::sizes_text {sizes} {
    set lines {}
    dict for {device size} $sizes {
        lappend lines [format "%-4s {%s}" $device $size]
    }
    return [join $lines \n]\n
}

# COMMAND

proc suksize::size::main {args} {
    if {[llength $args] ni {1 2}} {
        suksize::fail "usage: suksize size DESIGN ?CELL?"
    }
    lassign $args design_arg only
    set design [suksize::design::read [suksize::design_file $design_arg]]
    set name [dict get $design design]
    foreach entry [suksize::cell::chosen $design $only] {
        lassign $entry type cell
        set dir [suksize::build_dir $name $cell]
        foreach stale {sizes.tcl sizing.md} {
            file delete -force [file join $dir $stale]
        }
        suksize::cell::instance $type $design $cell
        set work [file join $dir size_runs]
        file delete -force $work
        set result [suksize::cell::call $type size $design $cell $work]
        set sizes [suksize::cell::check_sizes $type [dict get $result sizes] "sizes of $cell"]
        suksize::write_file [file join $dir sizing.md] [dict get $result report]
        suksize::write_file [file join $dir sizes.tcl] [sizes_text $sizes]
        puts "wrote [file join build $name $cell sizes.tcl]"
    }
}
