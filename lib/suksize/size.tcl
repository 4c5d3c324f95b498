namespace eval suksize::size {
    # Sizing choices; a design may override any of them in its ota section.
    variable choices {
        l_pair 0.5   gm_id_pair 21
        l_load 0.35  gm_id_second 10
        l_sink 0.5   gm_id_sink 10
        l_bias 0.5   gm_id_bias 18
        l_cmfb 0.5   gm_id_cmfb 18  gm_id_diode 10
        pole_ratio 1.0  cc_ratio 1.0  ugb_margin 1.3
        first_gain 250  sense_ratio 6  sense_cap 0.1e-12  zero_factor 2  zero_factor_max 2.5
        wiring_stage1 50e-15  wiring_output 80e-15
        w_unit_max 5  w_bias_max 12  w_total_max 2000  bias_units 2  cmfb_units 2
        iterations 8
    }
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

# Split every unit wider than the limit into equal fingers, keeping each mirror group's ratios.
# The bias mirror has its own, wider limit, because its units are many and carry no signal.
proc suksize::size::split_units {sizes limit {bias_limit ""}} {
    if {$bias_limit eq ""} {
        set bias_limit $limit
    }
    set groups {{MB M0 M9} {M1A M1B MD1} {M3A M3B M5A M5B} {M6A M6B M13} {M7 M8} {M10 M11 M12}}
    foreach group $groups {
        set limit_here [expr {$group eq {MB M0 M9} ? $bias_limit : $limit}]
        set width [dict get $sizes [lindex $group 0] w]
        set fingers [expr {int(ceil(double($width) / $limit_here - 1e-9))}]
        if {$fingers <= 1} {
            continue
        }
        foreach device $group {
            dict set sizes $device w [grid [expr {double($width) / $fingers}]]
            dict set sizes $device m [expr {[dict get $sizes $device m] * $fingers}]
        }
    }
    return $sizes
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

# Node voltages of the op-amp at one corner from the tables, and each device's Vds and Vdsat.
proc suksize::size::table_margins {sizes currents corner vcm} {
    lassign $corner process temp vdd
    set n [handle nfet_01v8 $corner]
    set p [handle pfet_01v8 $corner]
    set vcm [suksize::number $vcm "VCM"]
    set margins [dict create]

    # bias diode and mirrors
    set vgs_bias [vgs_of $n MB $sizes [dict get $currents MB] 0.6 0]
    set vdsat_bias [dict get [suksize::tables::point $n [dict get $sizes MB l] $vgs_bias $vgs_bias 0] vdsat]
    dict set margins MB [list $vgs_bias $vdsat_bias]

    # input pair and tail, with body effect
    lassign [source_node $n M1A $sizes [dict get $currents M1A] $vcm $corner "input pair"] tail vgs1
    dict set margins M0 [list $tail [vdsat_of $n M0 $sizes $vgs_bias $tail 0]]

    # first-stage loads set the stage-1 output
    set vsg3 [vgs_of $p M3A $sizes [dict get $currents M3A] 0.9 0]
    set stage1 [expr {$vdd - $vsg3}]
    dict set margins M3A [list $vsg3 [vdsat_of $p M3A $sizes $vsg3 $vsg3 0]]
    dict set margins M3B [dict get $margins M3A]
    set vds1 [expr {$stage1 - $tail}]
    dict set margins M1A [list $vds1 [vdsat_of $n M1A $sizes $vgs1 [clip $vds1] $tail]]
    dict set margins M1B [dict get $margins M1A]

    # second stage with the output at VCM
    set vsd5 [expr {$vdd - $vcm}]
    dict set margins M5A [list $vsd5 [vdsat_of $p M5A $sizes $vsg3 $vsd5 0]]
    dict set margins M5B [dict get $margins M5A]
    set vgs13 [vgs_of $n M13 $sizes [dict get $currents M13] 0.6 0]
    set vgs6 [vgs_of $n M6A $sizes [dict get $currents M5A] $vcm 0]
    dict set margins M6A [list $vcm [vdsat_of $n M6A $sizes $vgs6 $vcm 0]]
    dict set margins M6B [dict get $margins M6A]
    dict set margins M13 [list $vgs13 [vdsat_of $n M13 $sizes $vgs13 $vgs13 0]]

    # output CMFB
    lassign [source_node $n M7 $sizes [dict get $currents M7] $vcm $corner "CMFB pair"] tail2 vgs7
    dict set margins M9 [list $tail2 [vdsat_of $n M9 $sizes $vgs_bias $tail2 0]]
    set vsg10 [vgs_of $p M10 $sizes [dict get $currents M10] 0.9 0]
    dict set margins M10 [list $vsg10 [vdsat_of $p M10 $sizes $vsg10 $vsg10 0]]
    dict set margins M11 [dict get $margins M10]
    set vds7 [expr {$vdd - $vsg10 - $tail2}]
    dict set margins M7 [list $vds7 [vdsat_of $n M7 $sizes $vgs7 [clip $vds7] $tail2]]
    dict set margins M8 [dict get $margins M7]
    set vsd12 [expr {$vdd - $vgs13}]
    dict set margins M12 [list $vsd12 [vdsat_of $p M12 $sizes $vsg10 $vsd12 0]]
    return $margins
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

# Drain current of every transistor as the mirrors set it, from the sizes alone.
proc suksize::size::currents_of {sizes ibias} {
    foreach device {MB M0 M9 M3A M5A M6A M13 M10 M12} {
        if {![dict exists $sizes $device m]} {
            suksize::fail "sizes lack $device"
        }
    }
    set m [dict create]
    foreach device [dict keys $sizes] {
        if {[dict exists $sizes $device m]} {
            dict set m $device [dict get $sizes $device m]
        }
    }
    set tail [expr {$ibias * [dict get $m M0] / [dict get $m MB]}]
    set tail2 [expr {$ibias * [dict get $m M9] / [dict get $m MB]}]
    set pair [expr {$tail / 2.0}]
    set second [expr {$pair * [dict get $m M5A] / [dict get $m M3A]}]
    set cmfb [expr {$tail2 / 2.0}]
    set mirror [expr {$cmfb * [dict get $m M12] / [dict get $m M10]}]
    return [dict create MB $ibias M0 $tail M9 $tail2 \
        M1A $pair M1B $pair M3A $pair M3B $pair M5A $second M5B $second \
        M7 $cmfb M8 $cmfb M10 $cmfb M11 $cmfb M12 $mirror M13 $mirror \
        M6A [expr {$mirror * [dict get $m M6A] / [dict get $m M13]}] \
        M6B [expr {$mirror * [dict get $m M6A] / [dict get $m M13]}]]
}

# Vds and Vdsat of every transistor from an ngspice operating point of the netlist.
proc suksize::size::simulated_margins {netlist corner setup dir} {
    set transistors {}
    foreach {device kind nets} $suksize::ota::devices {
        if {$kind in {nfet pfet} && [lsort -unique $nets] ne "VSS"} {
            lappend transistors $device [suksize::ota::kit_name $kind 0]
        }
    }
    set control "op\n"
    foreach {device model} $transistors {
        set name [string tolower $device]
        foreach quantity {vds vdsat} {
            append control "let ${name}_$quantity = abs(@m.xdut.x$name.m$model\[$quantity\])\n"
        }
        append control "print ${name}_vds ${name}_vdsat\n"
    }
    set body [suksize::benches::deck ota_op $setup]
    regsub {\nop\nlet i_supply_ua.*\.endc} $body "\n$control.endc" body
    set figures [suksize::spice::figures_of op_[join [lrange $corner 0 2] _] $dir \
        [suksize::benches::standalone $body $corner $netlist]]
    set margins [dict create]
    foreach {device model} $transistors {
        set name [string tolower $device]
        foreach quantity {vds vdsat} {
            if {![dict exists $figures ${name}_$quantity]} {
                suksize::fail "operating point at [corner_name $corner] printed no $quantity for $device (see $dir)"
            }
        }
        dict set margins $device [list [dict get $figures ${name}_vds] [dict get $figures ${name}_vdsat]]
    }
    return $margins
}

# SIZING

proc suksize::size::settings {spec} {
    variable choices
    set settings $choices
    dict for {key value} $spec {
        if {[dict exists $choices $key]} {
            dict set settings $key [suksize::number $value "ota setting $key"]
        }
    }
    return $settings
}

proc suksize::size::require {spec key} {
    if {![dict exists $spec $key]} {
        suksize::fail "ota section lacks $key"
    }
    return [suksize::number [dict get $spec $key] "ota value $key"]
}

# Read and check what the op-amp must meet.
proc suksize::size::targets {design} {
    set spec [lindex [dict get $design ota] 1]
    set targets [dict create]
    foreach key {ugb_min pm_min gain_min noise_max current_max pair_gm_id_min sat_margin ibias} {
        dict set targets $key [require $spec $key]
    }
    foreach key {ugb_min gain_min noise_max current_max pair_gm_id_min ibias} {
        if {[dict get $targets $key] <= 0} {
            suksize::fail "ota $key must be positive"
        }
    }
    set pm [dict get $targets pm_min]
    if {$pm <= 0 || $pm >= 90} {
        suksize::fail "a phase margin of $pm degrees cannot be met by a two-stage Miller op-amp"
    }
    foreach key {sizing_corner pair_gm_id_corner check_corners} {
        if {![dict exists $spec $key]} {
            suksize::fail "ota section lacks $key"
        }
    }
    set corners [list [dict get $spec sizing_corner] [dict get $spec pair_gm_id_corner] {*}[dict get $spec check_corners]]
    foreach corner $corners {
        if {[llength $corner] ni {3 5} || [lindex $corner 0] ni {tt ss ff}
                || ![string is double -strict [lindex $corner 1]] || ![string is double -strict [lindex $corner 2]]
                || ([llength $corner] == 5 && ([lindex $corner 3] ni {nom low high} || [lindex $corner 4] ni {nom low high}))} {
            suksize::fail "corner '$corner' is not {tt|ss|ff temperature vdd ?res cap?}"
        }
    }
    dict set targets sizing_corner [dict get $spec sizing_corner]
    if {![dict exists $spec pair_gm_id_corner]} {
        suksize::fail "ota section lacks pair_gm_id_corner"
    }
    dict set targets pair_gm_id_corner [dict get $spec pair_gm_id_corner]
    dict set targets check_corners [dict get $spec check_corners]
    foreach key {verify_processes verify_temps verify_vdds verify_ibias} {
        if {![dict exists $spec $key] || [llength [dict get $spec $key]] == 0} {
            suksize::fail "ota section lacks $key"
        }
        dict set targets $key [dict get $spec $key]
    }
    foreach process [dict get $targets verify_processes] {
        if {[llength $process] != 3 || [lindex $process 0] ni {tt ss ff sf fs}
                || [lindex $process 1] ni {nom low high} || [lindex $process 2] ni {nom low high}} {
            suksize::fail "verify process '$process' is not {process res cap}"
        }
    }
    foreach value [concat [dict get $targets verify_temps] [dict get $targets verify_vdds]] {
        suksize::number $value "verify temperature or supply"
    }
    foreach value [dict get $targets verify_ibias] {
        if {[suksize::number $value "verify bias current"] <= 0} {
            suksize::fail "verify bias current must be positive, not $value"
        }
    }
    set ibias [dict get $targets ibias]
    set low [tcl::mathfunc::min {*}[dict get $targets verify_ibias]]
    set high [tcl::mathfunc::max {*}[dict get $targets verify_ibias]]
    if {$low > $ibias || $high < $ibias} {
        suksize::fail "verify bias currents [dict get $targets verify_ibias] do not hold the nominal $ibias"
    }
    dict set targets ibias_low $low
    dict set targets ibias_high $high
    dict set targets vcm [suksize::design::value $design {network vcm}]
    dict set targets settings [settings $spec]
    return $targets
}

# One pass from the tables: sizes and currents for a unity-gain frequency and pole ratio.
proc suksize::size::first_cut {targets load omega pole_ratio} {
    set s [dict get $targets settings]
    set corner [dict get $targets sizing_corner]
    set n [handle nfet_01v8 $corner]
    set p [handle pfet_01v8 $corner]
    set c_load [dict get $load c_load]
    set r_load [dict get $load r_load]
    set ibias [dict get $targets ibias]

    # input pair: its current density gives the required gm/ID at the nominal corner, and
    # the sizing corner's gm/ID at that density sets the current
    set l_pair [dict get $s l_pair]
    set gm_id [dict get $s gm_id_pair]
    set nominal [dict get $targets pair_gm_id_corner]
    set n_nominal [handle nfet_01v8 $nominal]
    set peak [dict get [suksize::tables::max_gm_id $n_nominal $l_pair 0.4 0.2] gm_id]
    if {$gm_id < [dict get $targets pair_gm_id_min]} {
        suksize::fail "input pair gm/ID of $gm_id S/A is below the required [dict get $targets pair_gm_id_min] S/A"
    }
    if {$gm_id > $peak} {
        suksize::fail "input pair gm/ID of $gm_id S/A is above the weak-inversion peak of [format %.1f $peak] S/A at [corner_name $nominal]"
    }
    set density [dict get [suksize::tables::point $n_nominal $l_pair \
        [suksize::tables::vgs_for $n_nominal $l_pair gm_id $gm_id 0.4 0.2] 0.4 0.2] id_w]
    set gm_id_here [dict get [suksize::tables::point $n $l_pair \
        [suksize::tables::vgs_for $n $l_pair id_w $density 0.4 0.2] 0.4 0.2] gm_id]
    set c_comp [expr {[dict get $s cc_ratio] * $c_load}]
    set gm1 [expr {$omega * $c_comp}]

    # tail current in whole bias units
    set bias_units [expr {int([dict get $s bias_units])}]
    set unit [expr {$ibias / $bias_units}]
    set tail_units [expr {max(2, 2 * int(ceil($gm1 / $gm_id_here / $unit)))}]
    set i1 [expr {$tail_units * $unit / 2.0}]
    set gm1 [expr {$gm_id_here * $i1}]
    set c_comp [expr {$gm1 / $omega}]

    set width [expr {$i1 / $density}]
    set w_max [dict get $s w_unit_max]
    set pair_units [expr {4 * int(ceil($width / (4.0 * $w_max)))}]
    set w_pair [grid [expr {$width / $pair_units}]]
    if {$width > [dict get $s w_total_max]} {
        suksize::fail "input pair needs [format %.0f $width] um, above the [dict get $s w_total_max] um limit"
    }

    set sizes [dict create]
    set w_bias [unit_width $n [dict get $s l_bias] [dict get $s gm_id_bias] $unit 0.25 0 "bias mirror"]
    dict set sizes MB [list kind nfet w $w_bias l [dict get $s l_bias] m $bias_units]
    dict set sizes M0 [list kind nfet w $w_bias l [dict get $s l_bias] m $tail_units]
    dict set sizes M1A [list kind nfet w $w_pair l $l_pair m $pair_units]
    dict set sizes M1B [list kind nfet w $w_pair l $l_pair m $pair_units]
    dict set sizes MD1 [list kind nfet w $w_pair l $l_pair m 4]

    # second stage: solve p2 = pole_ratio * omega with the stage-1 node loaded by M5's gate
    set l_load [dict get $s l_load]
    set gm_id5 [dict get $s gm_id_second]
    set vsg5 [suksize::tables::vgs_for $p $l_load gm_id $gm_id5 0.8 0]
    set point5 [suksize::tables::point $p $l_load $vsg5 0.8 0]
    variable drain_c_w
    set c_pair [expr {$drain_c_w * $pair_units * $w_pair + [dict get $s wiring_stage1]}]
    set c_stage1 $c_pair
    set c_output [expr {$c_load + [dict get $s wiring_output] + [dict get $s sense_cap]}]
    set gm5 0.0
    set converged 0
    for {set step 0} {$step < 40} {incr step} {
        set needed [expr {$pole_ratio * $omega * ($c_stage1 * $c_output + $c_stage1 * $c_comp + $c_output * $c_comp) / $c_comp}]
        if {abs($needed - $gm5) < 1e-3 * $needed} {
            set converged 1
            break
        }
        set gm5 $needed
        set width5 [expr {$gm5 / $gm_id5 / [dict get $point5 id_w]}]
        if {$width5 > [dict get $s w_total_max]} {
            break
        }
        set c_stage1 [expr {$c_pair + 1.1 * [dict get $point5 cgg_w] * $width5}]
        set c_output [expr {$c_load + [dict get $s wiring_output] + [dict get $s sense_cap] + 2 * $drain_c_w * $width5}]
    }
    if {!$converged} {
        suksize::fail "no second stage reaches [format %.0f [expr {$omega / 2 / acos(-1) / 1e6}]] MHz with a pole ratio of [format %.2f $pole_ratio] at [corner_name $corner]: its gate load grows faster than its gm"
    }
    set i5 [expr {$gm5 / $gm_id5}]

    # loads and second stage share one unit, so M5 mirrors M3
    set load_units 2
    set second_units [expr {max($load_units, int(round($i5 / $i1 * $load_units)))}]
    set i5 [expr {$second_units * $i1 / double($load_units)}]
    set w_p [grid [expr {$i1 / $load_units / [dict get $point5 id_w]}]]
    if {$w_p < 0.42} {
        suksize::fail "PMOS unit of [format %.2f $w_p] um is below the 0.42 um minimum"
    }
    foreach device {M3A M3B} {
        dict set sizes $device [list kind pfet w $w_p l $l_load m $load_units]
    }
    foreach device {M5A M5B} {
        dict set sizes $device [list kind pfet w $w_p l $l_load m $second_units]
    }

    # output CMFB amplifier on a few bias units; its mirror feeds M13, which shares one unit
    # with the sinks, so the sinks carry the second-stage current at balance
    set cmfb_units [expr {int([dict get $s cmfb_units])}]
    set i7 [expr {$cmfb_units * $unit / 2.0}]
    dict set sizes M9 [list kind nfet w $w_bias l [dict get $s l_bias] m $cmfb_units]
    set w_cmfb [unit_width $n [dict get $s l_cmfb] [dict get $s gm_id_cmfb] [expr {$i7 / 2.0}] 0.4 0.2 "CMFB pair"]
    foreach device {M7 M8} {
        dict set sizes $device [list kind nfet w $w_cmfb l [dict get $s l_cmfb] m 2]
    }
    set w_diode [unit_width $p [dict get $s l_cmfb] [dict get $s gm_id_diode] [expr {$i7 / 2.0}] 0.9 0 "CMFB diode"]
    foreach device {M10 M11 M12} {
        dict set sizes $device [list kind pfet w $w_diode l [dict get $s l_cmfb] m 2]
    }
    set w_sink [unit_width $n [dict get $s l_sink] [dict get $s gm_id_sink] $i7 0.8 0 "second-stage sink"]
    set sink_units [expr {max(1, int(round($i5 / $i7)))}]
    foreach device {M6A M6B} {
        dict set sizes $device [list kind nfet w $w_sink l [dict get $s l_sink] m $sink_units]
    }
    dict set sizes M13 [list kind nfet w $w_sink l [dict get $s l_sink] m 1]

    # passives
    set r1 [expr {[dict get $s first_gain] / $gm1}]
    set rz [expr {[dict get $s zero_factor] / ($gm_id5 * $i5)}]
    set rc [expr {[dict get $s sense_ratio] * $r_load}]
    foreach {pair value} [list {R1A R1B} $r1 {RZA RZB} $rz {RCA RCB} $rc] {
        foreach device $pair {
            dict set sizes $device [xres_size $value]
        }
    }
    foreach device {CCA CCB} {
        dict set sizes $device [mim_size $c_comp]
    }

    # The sense resistors and the CMFB pair's gates put a pole in the common-mode loop, near
    # 16 MHz with the sense net's wiring; capacitors across the resistors take it out.
    foreach device {CSA CSB} {
        dict set sizes $device [mim_size [dict get $s sense_cap]]
    }

    set sizes [split_units $sizes $w_max [dict get $s w_bias_max]]
    dict set sizes MD1 m [suksize::layout::quad_dummies $sizes]
    return [dict create sizes $sizes currents [currents_of $sizes $ibias]]
}

# SIMULATION OF A CANDIDATE

# The candidate with the layout's expected wiring capacitance added on its high-impedance
# stage-1 nodes and on its outputs.
proc suksize::size::candidate_netlist {sizes allowance} {
    lassign $allowance stage1 output
    set text [suksize::ota::netlist $sizes]
    set extra [format "CWA o1a VSS %g\nCWB o1b VSS %g\nCWP OUTP VSS %g\nCWN OUTN VSS %g\n.ends" \
        $stage1 $stage1 $output $output]
    return [regsub {\.ends[^\n]*\n?$} $text $extra]
}

proc suksize::size::simulate {netlist setup corners dir {benches {ota_ac ota_noise ota_op}}} {
    set runs {}
    foreach corner $corners {
        set tag [join $corner _]
        foreach bench $benches {
            set run_dir [file join $dir $tag $bench]
            suksize::spice::prepare $run_dir [suksize::benches::standalone [suksize::benches::deck $bench $setup] $corner $netlist]
            lappend runs [list $tag/$bench $run_dir]
        }
    }
    set logs [suksize::spice::run_all $runs 0 0]
    set results [dict create]
    foreach corner $corners {
        set tag [join $corner _]
        set figures [dict create]
        set names {}
        foreach bench $benches {
            set figures [dict merge $figures [suksize::figures [dict get $logs $tag/$bench]]]
            lappend names {*}[dict get {ota_ac {gain_db ugb_mhz pm_deg} ota_noise vn_nv ota_op i_supply_ua ota_slew sr_v_us} $bench]
        }
        foreach name $names {
            if {![dict exists $figures $name]} {
                suksize::fail "bench run at [corner_name $corner] printed no $name (see [file join $dir $tag])"
            }
        }
        dict set results $corner $figures
    }
    return $results
}

# Worst of each figure over the corners: {value corner}
proc suksize::size::worst {results} {
    set worst [dict create]
    dict for {corner figures} $results {
        foreach {name sense} {gain_db min ugb_mhz min pm_deg min vn_nv max i_supply_ua max} {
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

proc suksize::size::verify_corners {targets biases} {
    set corners {}
    foreach process [dict get $targets verify_processes] {
        foreach temp [dict get $targets verify_temps] {
            foreach vdd [dict get $targets verify_vdds] {
                foreach ibias $biases {
                    lassign $process name res cap
                    lappend corners [list $name $temp $vdd $res $cap $ibias]
                }
            }
        }
    }
    return $corners
}

proc suksize::size::size_ota {design work} {
    set targets [targets $design]
    set setup [suksize::benches::setup $design]
    set load [dict get $setup load]
    set s [dict get $targets settings]
    set corner [dict get $targets sizing_corner]
    set corners [verify_corners $targets [list [dict get $targets ibias]]]
    set allowance [list [dict get $s wiring_stage1] [dict get $s wiring_output]]
    set ugb_min [dict get $targets ugb_min]
    set pm_min [dict get $targets pm_min]
    set margin [dict get $s ugb_margin]
    set pole_ratio [dict get $s pole_ratio]
    set zero_factor [dict get $s zero_factor]
    set history {}

    for {set attempt 1} {$attempt <= int([dict get $s iterations])} {incr attempt} {
        set omega [expr {2 * acos(-1) * $ugb_min * $margin}]
        dict set targets settings zero_factor $zero_factor
        set cut [first_cut $targets $load $omega $pole_ratio]
        set dir [file join $work attempt$attempt]
        set netlist [file join $dir ota.spice]
        suksize::write_file $netlist [candidate_netlist [dict get $cut sizes] $allowance]
        set results [simulate $netlist $setup $corners $dir]
        set worst [worst $results]
        lassign [dict get $worst ugb_mhz] ugb ugb_corner
        lassign [dict get $worst pm_deg] pm pm_corner
        set ugb [expr {$ugb * 1e6}]
        lappend history [list $attempt $margin $pole_ratio $zero_factor $ugb $pm [lindex [dict get $worst gain_db] 0] \
            [lindex [dict get $worst i_supply_ua] 0]]
        puts stderr [format "size: attempt %d  least UGB %.1f MHz (%s)  least PM %.1f deg (%s)  most current %.0f uA" \
            $attempt [expr {$ugb / 1e6}] [corner_name $ugb_corner] $pm [corner_name $pm_corner] \
            [lindex [dict get $worst i_supply_ua] 0]]
        set short_ugb [expr {$ugb < 1.05 * $ugb_min}]
        set short_pm [expr {$pm < $pm_min + 3}]
        if {!$short_ugb && !$short_pm} {
            break
        }
        if {$short_ugb} {
            set margin [expr {$margin * 1.08 * $ugb_min / $ugb}]
        }
        # more lead from the zero first, then a faster second stage
        if {$short_pm && $zero_factor < [dict get $s zero_factor_max]} {
            set zero_factor [expr {$zero_factor + 0.5}]
        } elseif {$short_pm} {
            set pole_ratio [expr {$pole_ratio * 1.2}]
        }
    }
    if {$short_ugb || $short_pm} {
        suksize::fail [format "op-amp misses UGB %.0f MHz or PM %.0f deg after %d attempts (least %.1f MHz at %s, %.1f deg at %s)" \
            [expr {$ugb_min / 1e6}] $pm_min [llength $history] [expr {$ugb / 1e6}] [corner_name $ugb_corner] \
            $pm [corner_name $pm_corner]]
    }
    lassign [dict get $worst gain_db] gain where
    if {$gain < [dict get $targets gain_min]} {
        suksize::fail [format "op-amp gain of %.1f dB at %s is below %.0f dB" $gain [corner_name $where] [dict get $targets gain_min]]
    }
    lassign [dict get $worst vn_nv] noise where
    if {$noise * 1e-9 > [dict get $targets noise_max]} {
        suksize::fail [format "op-amp noise of %.1f nV/rtHz at 1 MHz at %s is above %.0f nV/rtHz" $noise [corner_name $where] [expr {[dict get $targets noise_max] * 1e9}]]
    }
    lassign [dict get $worst i_supply_ua] current where
    if {$current * 1e-6 > [dict get $targets current_max]} {
        suksize::fail [format "op-amp draws %.0f uA at %s, above %.0f uA" $current [corner_name $where] [expr {[dict get $targets current_max] * 1e6}]]
    }

    # saturation at every corner and both ends of the bias from the tables
    set sizes [dict get $cut sizes]
    set saturation [dict create]
    foreach check [concat [list $corner] [dict get $targets check_corners]] {
        foreach ibias [list [dict get $targets ibias_low] [dict get $targets ibias_high]] {
            set at [list {*}[lrange $check 0 2] {} {} $ibias]
            set margins [table_margins $sizes [currents_of $sizes $ibias] $at [dict get $targets vcm]]
            set failing [check_margins $margins [dict get $targets sat_margin]]
            if {[llength $failing] > 0} {
                lassign [lindex $failing 0] device value
                suksize::fail [format "%s leaves saturation at %s: Vds - Vdsat = %.0f mV, below %.0f mV" \
                    $device [corner_name $at] [expr {$value * 1e3}] [expr {[dict get $targets sat_margin] * 1e3}]]
            }
            dict set saturation $at $margins
        }
    }
    # The bias ends and the slew rate are simulated once for the report; they do not steer the sizing.
    set spread [verify_corners $targets [dict get $targets verify_ibias]]
    set results [simulate $netlist $setup $spread [file join $work spread] {ota_ac ota_noise ota_op ota_slew}]

    return [dict create sizes $sizes currents [dict get $cut currents] \
        results $results worst $worst history $history saturation $saturation load $load corner $corner \
        allowance $allowance]
}

# REPORT

proc suksize::size::sizes_text {sizes} {
    set lines {}
    dict for {device size} $sizes {
        lappend lines [format "%-4s {%s}" $device $size]
    }
    return [join $lines \n]\n
}

proc suksize::size::report {result} {
    set load [dict get $result load]
    lassign [dict get $result allowance] stage1 output
    set lines [list "# Op-amp sizing" "" \
        "Generated by bin/suksize size from the schematic netlist with wiring allowances of\
[format %.0f [expr {$stage1 * 1e15}]] fF on each stage-1 node and [format %.0f [expr {$output * 1e15}]] fF on each output." "" \
        [format "Largest load: %.3f pF and %.1f kohm per side." [expr {[dict get $load c_load] * 1e12}] [expr {[dict get $load r_load] / 1e3}]] "" \
        "| Corner | Trim code | Gain (dB) | UGB (MHz) | PM (deg) | Noise (nV/rtHz) | Current (uA) | Slew rate (V/us) |" \
        "|---|---|---|---|---|---|---|---|"]
    dict for {corner figures} [dict get $result results] {
        set code [expr {[dict exists $figures trim_code] ? int([dict get $figures trim_code]) : "-"}]
        set slew [expr {[dict exists $figures sr_v_us] ? [format %.1f [dict get $figures sr_v_us]] : "-"}]
        lappend lines [format "| %s | %s | %.1f | %.1f | %.1f | %.1f | %.0f | %s |" [corner_name $corner] $code \
            [dict get $figures gain_db] [dict get $figures ugb_mhz] [dict get $figures pm_deg] \
            [dict get $figures vn_nv] [dict get $figures i_supply_ua] $slew]
    }
    lappend lines "" "| Attempt | UGB margin | Pole ratio | Zero factor | Least UGB (MHz) | Least PM (deg) | Least gain (dB) | Most current (uA) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach entry [dict get $result history] {
        lassign $entry attempt margin ratio zero ugb pm gain current
        lappend lines [format "| %d | %.3f | %.2f | %.1f | %.1f | %.1f | %.1f | %.0f |" $attempt $margin $ratio $zero \
            [expr {$ugb / 1e6}] $pm $gain $current]
    }
    lappend lines "" "| Corner | Worst device | Vds - Vdsat (mV) |" "|---|---|---|"
    dict for {corner margins} [dict get $result saturation] {
        lassign [worst_margin $margins] device value
        lappend lines [format "| %s | %s | %.0f |" [corner_name $corner] $device [expr {$value * 1e3}]]
    }
    return [join $lines \n]\n
}

# COMMAND

proc suksize::size::main {args} {
    if {[llength $args] != 1} {
        suksize::fail "usage: suksize size DESIGN"
    }
    set design [suksize::design::read [lindex $args 0]]
    set name [dict get $design design]
    set dir [suksize::build_dir $name ota]
    foreach stale {sizes.tcl sizing.md} {
        file delete -force [file join $dir $stale]
    }
    set work [file join $dir size_runs]
    file delete -force $work
    set result [size_ota $design $work]
    suksize::write_file [file join $dir sizing.md] [report $result]
    suksize::write_file [file join $dir sizes.tcl] [sizes_text [dict get $result sizes]]
    puts "wrote [file join build $name ota sizes.tcl]"
}
