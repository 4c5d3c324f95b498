namespace eval suksize::cells::ota {
    namespace path ::suksize::size

    variable ports {VDD VSS INP INN OUTP OUTN VCM IBN}
    variable directions {
        VDD iopin VSS iopin INP ipin INN ipin OUTP opin OUTN opin VCM ipin IBN ipin
    }

    # name kind nets; nets are d g s b for transistors, r0 r1 sub for resistors, top bottom for MiM
    variable devices {
        MB   nfet {IBN IBN VSS VSS}
        M0A  nfet {sa IBN VSS VSS}
        M0B  nfet {sb IBN VSS VSS}
        RD   xres {sa sb VSS}
        M1A  nfet {o1a INP sa VSS}
        M1B  nfet {o1b INN sb VSS}
        MD1  nfet {VSS VSS VSS VSS}
        M3A  pfet {o1a cm1 VDD VDD}
        M3B  pfet {o1b cm1 VDD VDD}
        R1A  xres {o1a cm1 VSS}
        R1B  xres {o1b cm1 VSS}
        CMA  mim  {o1a cm1}
        CMB  mim  {o1b cm1}
        M5A  pfet {OUTP o1a VDD VDD}
        M5B  pfet {OUTN o1b VDD VDD}
        M4A  pfet {d4a o1b VDD VDD}
        M4B  pfet {d4b o1a VDD VDD}
        M14A nfet {d4a d4a VSS VSS}
        M14B nfet {d4b d4b VSS VSS}
        M15A nfet {OUTP d4a VSS VSS}
        M15B nfet {OUTN d4b VSS VSS}
        M6A  nfet {OUTP ncm VSS VSS}
        M6B  nfet {OUTN ncm VSS VSS}
        RZA  xres {o1a za VSS}
        RZB  xres {o1b zb VSS}
        CCA  mim  {za OUTP}
        CCB  mim  {zb OUTN}
        RCA  xres {OUTP cms VSS}
        RCB  xres {OUTN cms VSS}
        CSA  mim  {OUTP cms}
        CSB  mim  {OUTN cms}
        M9   nfet {tail2 IBN VSS VSS}
        M7   nfet {d7 cms tail2 VSS}
        M8   nfet {d8 VCM tail2 VSS}
        M10  pfet {d7 d7 VDD VDD}
        M11  pfet {d8 d8 VDD VDD}
        M12  pfet {ncm d7 VDD VDD}
        M13  nfet {ncm ncm VSS VSS}
    }

    # Pairs that must match; the layout draws them interleaved.
    variable matched {{M0A M0B} {M1A M1B} {M3A M3B} {M5A M5B} {M4A M4B} {M14A M14B} {M15A M15B}
        {M6A M6B} {M7 M8} {M10 M11}}

    # Sizing choices; a design may override any of them in its ota section.
    variable choices {
        l_pair 0.5   gm_id_pair 22
        l_load 0.25  gm_id_second 10
        l_sink 0.5   gm_id_sink 10
        l_mirror 0.5  gm_id_mirror 8
        l_bias 0.5   gm_id_bias 18
        l_cmfb 0.5   gm_id_cmfb 18  gm_id_diode 10
        c_comp 0.23e-12  c_input 0.25e-12
        slew_margin 1.9  ugb_margin 1.9  pole_ratio 1.3  zero_factor 4.5  zero_factor_max 5.0
        ab_share 0.6  replica_ratio 0.4  load_units 4  step_slew 1  size_kick 1  start_bench 1
        first_gain 700  sense_ratio 6  sense_cap 0.1e-12  cm_cap 0.1e-12
        wiring_stage1 50e-15  wiring_output 80e-15  wiring_source 150e-15  wiring_input 60e-15
        w_unit_max 5  w_bias_max 9  w_total_max 2000  bias_units 2  cmfb_units 2
        iterations 8
    }

    # Rows from the bottom up, groups left to right. quad: rows ABBA and BAAB with dummies at
    # both ends; pair: ABBA; mirror: units split evenly about the group's centre; series: as listed.
    # A group that folds takes an even number of rows, and each two of them face each other across
    # one shared channel: the upper one is turned over and set half a unit along.
    variable floorplan {
        {nmos {mirror M0A M0B M9 MB}}
        {nmos {pair M7 M8} {mirror M13} {pair M14A M14B} {pair M15A M15B}}
        {nmos {quad M1A M1B MD1}}
        {xres {series RZA R1A RCA RD RCB R1B RZB}}
        {nmos {pair M6A M6B}}
        {pmos {pair M4A M4B} {pair M5A M5B} {pair M3A M3B}}
        {pmos {pair M10 M11} {mirror M12}}
        {mim  {series CSA CMA CCA CCB CMB CSB}}
    }

    # Guard rings as {tap net row kinds}, checked by rules/guard_rings.tcl. A p-tap ring encloses
    # the whole cell; each n-well has an n-tap ring of its own round the devices in it.
    variable guards {
        {p VSS {nmos xres mim pmos}}
        {n VDD {pmos}}
    }

    # drains_up: transistors whose drains go up in their group's first row; the others' go down.
    # split: those that take their gates and sources to the other side, the rest their gates
    # alone, so that the stage-1 and output nodes share no channel with the tail or a supply.
    # turned: resistors drawn with their second terminal at the bottom.
    # column: the trunk column from the cell's edge in, where * stands for the inner nets that
    # need a trunk. The supplies shield the inputs from each other and from the outputs.
    # mirrored: the second net of each pair takes the same place in a column on the right, and
    # the B halves of series groups are drawn mirrored, so that matched nets route alike.
    # quiet: nets kept further from their neighbours, on tracks and trunks.
    # quarter: the pair's split tails bring two source nets to its gate side, so each source strip
    # that does not get the track next to its row climbs over it on metal 3, and the drain and
    # sources meet the facing row in one channel, where its units sit a quarter unit along.
    variable wiring {
        drains_up {M1A M1B MD1 M6A M6B M5A M5B M4A M4B M15A M15B}
        split     {M1A M1B MD1 M6A M6B M3A M3B M15A M15B}
        turned    {RCA RCB}
        column    {INP VDD INN VSS IBN VCM * OUTP za o1a}
        mirrored  {OUTP OUTN za zb o1a o1b sa sb d4a d4b}
        quiet     {o1a o1b OUTP OUTN za zb}
        quarter   {M1A M1B MD1}
    }

    variable bench_names {ota_ac ota_noise ota_op ota_slew ota_kick ota_start}

    # Slew bench: an inverting stage of gain -1 around VCM, stepped by step_v a side at 20 ns
    # and back at 70 ns. Each output's slope is read between 20 % and 80 % of its own settled step.
    variable slew {step_v 0.4 rise 50e-12 at 20e-9 back 70e-9 stop 120e-9}

    # Common-mode kick: a charge into both virtual grounds in one nanosecond. The time step
    # resolves an op-amp of step_ugb; a slower one takes a longer step in proportion, up to 3 times.
    variable kick {charge 1e-15 at 20e-9 settle 70e-9 stop 120e-9 step 20e-12 step_ugb 96e6}

    # Start-up: supply, VCM and bias ramp together, then the last window is read.
    variable start {ramp 1e-6 stop 3e-6 window 0.5e-6}
}

# SIZING

# Read and check what the op-amp must meet.
proc suksize::cells::ota::targets {design {name ota}} {
    variable choices
    set spec [dict get $design ota $name]
    set targets [dict create]
    foreach key {ugb_min pm_min gain_min noise_max current_max slew_min excursion_max cm_decay_max pair_gm_id_min sat_margin ibias} {
        dict set targets $key [suksize::size::require $spec $key ota]
    }
    foreach key {ugb_min gain_min noise_max current_max slew_min excursion_max cm_decay_max pair_gm_id_min ibias} {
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
    set spread [suksize::design::value $design {network vcm_spread}]
    if {$spread < 0 || $spread >= 0.5} {
        suksize::fail "network vcm_spread must be from 0 to 0.5, not $spread"
    }
    dict set targets vcm_range [lmap factor [list [expr {1 - $spread}] 1 [expr {1 + $spread}]] {
        expr {[dict get $targets vcm] * $factor}
    }]
    dict set targets cap_high [suksize::design::value $design {network cap_high}]
    dict set targets settings [suksize::size::settings $choices $spec ota]
    return $targets
}

# Split every unit wider than the limit into equal fingers, keeping each mirror group's ratios.
# The bias mirror has its own, wider limit, because its units are many and carry no signal.
proc suksize::cells::ota::split_units {sizes limit {bias_limit ""}} {
    if {$bias_limit eq ""} {
        set bias_limit $limit
    }
    set groups {{MB M0A M0B M9} {M1A M1B MD1} {M3A M3B M5A M5B M4A M4B} {M14A M14B M15A M15B}
        {M6A M6B M13} {M7 M8} {M10 M11 M12}}
    foreach group $groups {
        set limit_here [expr {$group eq {MB M0A M0B M9} ? $bias_limit : $limit}]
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

# Drain current of every transistor as the mirrors set it, from the sizes alone.
proc suksize::cells::ota::currents_of {sizes ibias} {
    foreach device {MB M0A M9 M3A M5A M4A M14A M15A M6A M13 M10 M12} {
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
    set pair [expr {$ibias * [dict get $m M0A] / [dict get $m MB]}]
    set tail2 [expr {$ibias * [dict get $m M9] / [dict get $m MB]}]
    set second [expr {$pair * [dict get $m M5A] / [dict get $m M3A]}]
    set replica [expr {$pair * [dict get $m M4A] / [dict get $m M3A]}]
    set class_ab [expr {$replica * [dict get $m M15A] / [dict get $m M14A]}]
    set cmfb [expr {$tail2 / 2.0}]
    set mirror [expr {$cmfb * [dict get $m M12] / [dict get $m M10]}]
    set sink [expr {$mirror * [dict get $m M6A] / [dict get $m M13]}]
    return [dict create MB $ibias M0A $pair M0B $pair M9 $tail2 \
        M1A $pair M1B $pair M3A $pair M3B $pair M5A $second M5B $second \
        M4A $replica M4B $replica M14A $replica M14B $replica M15A $class_ab M15B $class_ab \
        M7 $cmfb M8 $cmfb M10 $cmfb M11 $cmfb M12 $mirror M13 $mirror M6A $sink M6B $sink]
}

# Differential input at which the split-tail pair has moved a fraction of each half's current
# to the other half: the degeneration takes fraction*I0*RD, and the pair's Vgs difference, in
# weak inversion at gm/ID, takes 2/gm_id*atanh(fraction). RD is scaled by res_factor for the
# kit's resistor corner.
proc suksize::cells::ota::steering_input {sizes ibias fraction gm_id res_factor} {
    foreach {name value} [list fraction $fraction gm/ID $gm_id "resistor factor" $res_factor "bias current" $ibias] {
        suksize::number $value $name
    }
    if {$fraction <= 0 || $fraction >= 1} {
        suksize::fail "steered fraction must be between 0 and 1, not $fraction"
    }
    if {$gm_id <= 0 || $res_factor <= 0 || $ibias <= 0} {
        suksize::fail "gm/ID, resistor factor and bias current must be positive, not $gm_id, $res_factor and $ibias"
    }
    if {![dict exists $sizes RD w] || ![dict exists $sizes RD l]} {
        suksize::fail "sizes lack the degeneration resistor RD"
    }
    set pair [dict get [currents_of $sizes $ibias] M0A]
    set rd [expr {[xres_value [dict get $sizes RD w] [dict get $sizes RD l]] * $res_factor}]
    return [expr {$fraction * $pair * $rd + 1.0 / $gm_id * log((1 + $fraction) / (1 - $fraction))}]
}

# Node voltages of the op-amp at one corner from the tables, and each device's Vds and Vdsat.
proc suksize::cells::ota::table_margins {sizes currents corner vcm} {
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
    dict set margins M0A [list $tail [vdsat_of $n M0A $sizes $vgs_bias $tail 0]]
    dict set margins M0B [dict get $margins M0A]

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
    set vgs6 [vgs_of $n M6A $sizes [dict get $currents M6A] $vcm 0]
    dict set margins M6A [list $vcm [vdsat_of $n M6A $sizes $vgs6 $vcm 0]]
    dict set margins M6B [dict get $margins M6A]
    dict set margins M13 [list $vgs13 [vdsat_of $n M13 $sizes $vgs13 $vgs13 0]]

    # class-AB sink: the replica shares the second stage's gate, its diode sets the sink's gate
    set vgs14 [vgs_of $n M14A $sizes [dict get $currents M14A] 0.6 0]
    dict set margins M14A [list $vgs14 [vdsat_of $n M14A $sizes $vgs14 $vgs14 0]]
    dict set margins M14B [dict get $margins M14A]
    set vsd4 [expr {$vdd - $vgs14}]
    dict set margins M4A [list $vsd4 [vdsat_of $p M4A $sizes $vsg3 $vsd4 0]]
    dict set margins M4B [dict get $margins M4A]
    dict set margins M15A [list $vcm [vdsat_of $n M15A $sizes $vgs14 $vcm 0]]
    dict set margins M15B [dict get $margins M15A]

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

# gm/ID of a device at a current density, at the least of the given corners
proc suksize::cells::ota::least_gm_id {device length density corners vds vsb} {
    set least {}
    foreach corner $corners {
        set table [handle $device $corner]
        set value [dict get [suksize::tables::point $table $length \
            [suksize::tables::vgs_for $table $length id_w $density $vds $vsb] $vds $vsb] gm_id]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

# One pass from the tables at the low end of the bias, hot, with the MiM high.
#  - The Miller capacitor is a choice; the half tail charges it at the slew rate with a margin.
#  - The pair's gm at that current must reach the unity-gain frequency with its margin, and the
#    resistor between the split tails takes away what it has beyond that. The resistor is drawn
#    for its value at high sheet resistance and 125 C, the slowest case.
#  - The second stage's gm, PMOS and class-AB sink together, puts the non-dominant pole at
#    pole_ratio times the unity-gain frequency, with the integrator's C1 in series with the
#    virtual ground's capacitance as its load.
proc suksize::cells::ota::first_cut {targets load} {
    set s [dict get $targets settings]
    set corner [dict get $targets sizing_corner]
    set n [handle nfet_01v8 $corner]
    set p [handle pfet_01v8 $corner]
    set ibias [dict get $targets ibias]
    set low_ratio [expr {[dict get $targets ibias_low] / $ibias}]
    set cap_high [dict get $targets cap_high]
    set temp [lindex $corner 1]
    set hot_corners [list [list ss $temp] [list ff $temp]]

    # input pair density from its gm/ID at the nominal corner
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
    set gm_id_hot [least_gm_id nfet_01v8 $l_pair [expr {$density * $low_ratio}] $hot_corners 0.4 0.2]

    # half tail from the slew rate, or from the unity-gain frequency where that asks more
    set c_comp [dict get $s c_comp]
    set c_high [expr {$c_comp * $cap_high}]
    set bias_units [expr {int([dict get $s bias_units])}]
    set unit [expr {$ibias / $bias_units}]
    set gm_needed [expr {2 * acos(-1) * [dict get $targets ugb_min] * [dict get $s ugb_margin] * $c_high}]
    set i_slew [expr {[dict get $targets slew_min] * [dict get $s slew_margin] * $c_high / $low_ratio}]
    set i_ugb [expr {1.05 * $gm_needed / $gm_id_hot / $low_ratio}]
    set half_units [expr {int(ceil(max($i_slew, $i_ugb) / $unit - 1e-9))}]
    set i0 [expr {$half_units * $unit}]
    set gm1_low [expr {$gm_id_hot * $i0 * $low_ratio}]
    set r_slow [expr {1.15 * [suksize::trim::resistor_drift $temp]}]
    set r_degeneration [expr {2 * (1 / $gm_needed - 1 / $gm1_low) / $r_slow}]

    set width [expr {$i0 / $density}]
    set w_max [dict get $s w_unit_max]
    set pair_units [expr {4 * int(ceil($width / (4.0 * $w_max)))}]
    set w_pair [grid [expr {$width / $pair_units}]]
    if {$width > [dict get $s w_total_max]} {
        suksize::fail "input pair needs [format %.0f $width] um, above the [dict get $s w_total_max] um limit"
    }

    set sizes [dict create]
    set w_bias [unit_width $n [dict get $s l_bias] [dict get $s gm_id_bias] $unit 0.25 0 "bias mirror"]
    dict set sizes MB [list kind nfet w $w_bias l [dict get $s l_bias] m $bias_units]
    foreach device {M0A M0B} {
        dict set sizes $device [list kind nfet w $w_bias l [dict get $s l_bias] m $half_units]
    }
    foreach device {M1A M1B} {
        dict set sizes $device [list kind nfet w $w_pair l $l_pair m $pair_units]
    }
    dict set sizes MD1 [list kind nfet w $w_pair l $l_pair m 4]
    dict set sizes RD [xres_size $r_degeneration]

    # second stage: solve p2 = pole_ratio * omega for gm5 (1 + ab_share), the class-AB sink
    # adding its share of gm5 from the opposite stage-1 node. The unity-gain margin stays with
    # the first stage, and the phase margin steers the pole ratio alone.
    set omega [expr {2 * acos(-1) * [dict get $targets ugb_min]}]
    set pole_ratio [dict get $s pole_ratio]
    set ab_share [dict get $s ab_share]
    set l_load [dict get $s l_load]
    set gm_id5 [dict get $s gm_id_second]
    set vsg5 [suksize::tables::vgs_for $p $l_load gm_id $gm_id5 0.8 0]
    set point5 [suksize::tables::point $p $l_load $vsg5 0.8 0]
    set drain_c_w $suksize::size::drain_c_w
    set c_one [expr {[dict get $load c_load] * [dict get $s c_input] / ([dict get $load c_load] + [dict get $s c_input])}]
    set c_pair [expr {$drain_c_w * $pair_units * $w_pair + [dict get $s wiring_stage1]}]
    set c_stage1 $c_pair
    set c_output [expr {$c_one + [dict get $s wiring_output] + [dict get $s sense_cap]}]
    set gm_out 0.0
    set converged 0
    for {set step 0} {$step < 40} {incr step} {
        set needed [expr {$pole_ratio * $omega * ($c_stage1 * $c_output + $c_stage1 * $c_comp + $c_output * $c_comp) / $c_comp}]
        if {abs($needed - $gm_out) < 1e-3 * $needed} {
            set converged 1
            break
        }
        set gm_out $needed
        set width5 [expr {$gm_out / (1 + $ab_share) / $gm_id5 / [dict get $point5 id_w]}]
        if {$width5 > [dict get $s w_total_max]} {
            break
        }
        set c_stage1 [expr {$c_pair + 1.1 * [dict get $point5 cgg_w] * $width5 * (1 + [dict get $s replica_ratio])}]
        set c_output [expr {$c_one + [dict get $s wiring_output] + [dict get $s sense_cap] + 2 * $drain_c_w * $width5}]
    }
    if {!$converged} {
        suksize::fail "no second stage reaches [format %.0f [expr {$omega / 2 / acos(-1) / 1e6}]] MHz with a pole ratio of [format %.2f $pole_ratio] at [corner_name $corner]: its gate load grows faster than its gm"
    }
    set i5 [expr {$gm_out / (1 + $ab_share) / $gm_id5 / $low_ratio}]

    # loads, second stage and replicas share one PMOS unit
    set load_units [expr {int([dict get $s load_units])}]
    set second_units [expr {max($load_units, int(round($i5 / $i0 * $load_units)))}]
    set i5 [expr {$second_units * $i0 / double($load_units)}]
    set w_p [grid [expr {$i0 / $load_units / [dict get $point5 id_w]}]]
    if {$w_p < 0.42} {
        suksize::fail "PMOS unit of [format %.2f $w_p] um is below the 0.42 um minimum"
    }
    set replica_units [expr {max(1, int(round($second_units * [dict get $s replica_ratio])))}]
    foreach {device units} [list M3A $load_units M3B $load_units M5A $second_units M5B $second_units \
            M4A $replica_units M4B $replica_units] {
        dict set sizes $device [list kind pfet w $w_p l $l_load m $units]
    }

    # class-AB mirror: the diode takes the replica's current at its gm/ID, the sink its share
    set i4 [expr {$replica_units * $i0 / double($load_units)}]
    set mirror_units 2
    set w_mirror [unit_width $n [dict get $s l_mirror] [dict get $s gm_id_mirror] [expr {$i4 / $mirror_units}] 0.6 0 "class-AB diode"]
    set sink_share [expr {max(1, int(round($ab_share * $i5 / $i4 * $mirror_units)))}]
    foreach {device units} [list M14A $mirror_units M14B $mirror_units M15A $sink_share M15B $sink_share] {
        dict set sizes $device [list kind nfet w $w_mirror l [dict get $s l_mirror] m $units]
    }
    set i15 [expr {$i4 * $sink_share / double($mirror_units)}]

    # output CMFB amplifier on a few bias units; its mirror feeds M13, which shares one unit
    # with the CMFB's share of the sink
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
    set sink_units [expr {max(1, int(round(($i5 - $i15) / $i7)))}]
    foreach device {M6A M6B} {
        dict set sizes $device [list kind nfet w $w_sink l [dict get $s l_sink] m $sink_units]
    }
    dict set sizes M13 [list kind nfet w $w_sink l [dict get $s l_sink] m 1]

    # passives
    set gm1 [expr {$gm1_low / $low_ratio}]
    set r1 [expr {[dict get $s first_gain] / $gm1}]
    set rz [expr {[dict get $s zero_factor] / ($gm_out / $low_ratio)}]
    set rc [expr {[dict get $s sense_ratio] * [dict get $load r_load]}]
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

    # The loads' common-mode feedback through R1A and R1B was slow enough for the output common
    # mode to ring after a full step at -40 C and 13 uA on the extracted layout; capacitors
    # across the resistors speed it up.
    foreach device {CMA CMB} {
        dict set sizes $device [mim_size [dict get $s cm_cap]]
    }

    set sizes [split_units $sizes $w_max [dict get $s w_bias_max]]
    dict set sizes MD1 m [suksize::layout::quad_dummies ota M1A $sizes]
    return [dict create sizes $sizes currents [currents_of $sizes $ibias]]
}

# SIMULATION OF A CANDIDATE

# The candidate with the layout's expected wiring capacitance added on its high-impedance
# stage-1 nodes and on its outputs.
proc suksize::cells::ota::candidate_netlist {sizes allowance {cell ota}} {
    lassign $allowance stage1 output source input
    foreach name {source input} {
        if {[set $name] eq ""} {
            set $name 0
        }
    }
    set text [suksize::cell::netlist ota $sizes $cell]
    set extra [format "CWA o1a VSS %g\nCWB o1b VSS %g\nCWP OUTP VSS %g\nCWN OUTN VSS %g\nCWSA sa VSS %g\nCWSB sb VSS %g\nCWIP INP VSS %g\nCWIN INN VSS %g\n.ends" \
        $stage1 $stage1 $output $output $source $source $input $input]
    return [regsub {\.ends[^\n]*\n?$} $text $extra]
}

proc suksize::cells::ota::simulate {netlist setup corners dir {benches {ota_ac ota_noise ota_op}}} {
    set runs {}
    foreach corner $corners {
        set tag [join $corner _]
        foreach bench $benches {
            set run_dir [file join $dir $tag $bench]
            suksize::spice::prepare $run_dir [suksize::benches::standalone [deck $bench $setup] $corner $netlist]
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
            lappend names {*}[dict get {ota_ac {gain_db ugb_mhz pm_deg} ota_noise vn_nv ota_op i_supply_ua
                ota_slew {sr_v_us excursion_mv} ota_kick cm_decay ota_start {i_start_ua ripple_start_mv}} $bench]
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

proc suksize::cells::ota::verify_corners {targets biases} {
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

# Vds and Vdsat of every transistor from an ngspice operating point of the netlist.
proc suksize::cells::ota::simulated_margins {netlist corner setup dir} {
    set transistors {}
    foreach {device kind nets} [suksize::cell::get ota devices] {
        if {$kind in {nfet pfet} && [lsort -unique $nets] ne "VSS"} {
            lappend transistors $device [suksize::cell::kit_name $kind 0]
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
    set body [deck ota_op $setup]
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

proc suksize::cells::ota::size {design name work} {
    set targets [targets $design $name]
    set setup [setup $design $name]
    set load [dict get $setup load]
    set s [dict get $targets settings]
    set corner [dict get $targets sizing_corner]
    set corners [verify_corners $targets [dict get $targets verify_ibias]]
    set allowance [list [dict get $s wiring_stage1] [dict get $s wiring_output] [dict get $s wiring_source] [dict get $s wiring_input]]
    set ugb_min [expr {[dict get $targets ugb_min] / 1e6}]
    set pm_min [dict get $targets pm_min]
    set slew_min [expr {[dict get $targets slew_min] / 1e6}]
    set history {}
    set senses {gain_db min ugb_mhz min pm_deg min vn_nv max i_supply_ua max}
    set benches {ota_ac ota_noise ota_op}
    set step_slew [expr {[dict get $s step_slew] != 0}]
    if {$step_slew} {
        lappend senses sr_v_us min excursion_mv max
        lappend benches ota_slew
    }
    if {[dict get $s size_kick] != 0} {
        lappend senses cm_decay max
        lappend benches ota_kick
    }

    for {set attempt 1} {$attempt <= int([dict get $s iterations])} {incr attempt} {
        dict set targets settings $s
        set cut [first_cut $targets $load]
        set dir [file join $work attempt$attempt]
        set netlist [file join $dir ota.spice]
        suksize::write_file $netlist [candidate_netlist [dict get $cut sizes] $allowance [dict get $setup name]]
        set results [simulate $netlist $setup $corners $dir $benches]
        set worst [suksize::size::worst $results $senses]
        lassign [dict get $worst ugb_mhz] ugb ugb_corner
        lassign [dict get $worst pm_deg] pm pm_corner
        set slew -
        set slew_text ""
        set short_slew 0
        if {$step_slew} {
            lassign [dict get $worst sr_v_us] slew slew_corner
            set slew_text [format "  least slew rate %.1f V/us (%s)" $slew [corner_name $slew_corner]]
            set short_slew [expr {$slew < 1.03 * $slew_min}]
        }
        lappend history [list $attempt [dict get $s ugb_margin] [dict get $s slew_margin] [dict get $s pole_ratio] \
            [dict get $s zero_factor] $ugb $pm $slew [lindex [dict get $worst gain_db] 0] [lindex [dict get $worst i_supply_ua] 0]]
        puts stderr [format "size: attempt %d  least UGB %.1f MHz (%s)  least PM %.1f deg (%s)%s  most current %.0f uA" \
            $attempt $ugb [corner_name $ugb_corner] $pm [corner_name $pm_corner] $slew_text \
            [lindex [dict get $worst i_supply_ua] 0]]
        set short_ugb [expr {$ugb < 1.03 * $ugb_min}]
        set short_pm [expr {$pm < $pm_min + 1.5}]
        if {!$short_ugb && !$short_pm && !$short_slew} {
            break
        }
        if {$short_ugb} {
            dict set s ugb_margin [expr {[dict get $s ugb_margin] * 1.05 * $ugb_min / $ugb}]
        }
        if {$short_slew} {
            dict set s slew_margin [expr {[dict get $s slew_margin] * 1.05 * $slew_min / $slew}]
        }
        # more lead from the zero first, then a faster second stage
        if {$short_pm && [dict get $s zero_factor] < [dict get $s zero_factor_max]} {
            dict set s zero_factor [expr {[dict get $s zero_factor] + 0.5}]
        } elseif {$short_pm} {
            dict set s pole_ratio [expr {[dict get $s pole_ratio] * 1.1}]
        }
    }
    if {$short_ugb || $short_pm || $short_slew} {
        suksize::fail [format "op-amp misses UGB %.0f MHz, PM %.0f deg or slew rate %.0f V/us after %d attempts (least %.1f MHz at %s, %.1f deg at %s%s)" \
            $ugb_min $pm_min $slew_min [llength $history] $ugb [corner_name $ugb_corner] \
            $pm [corner_name $pm_corner] [expr {$step_slew ? [format ", %.1f V/us at %s" $slew [corner_name $slew_corner]] : ""}]]
    }
    set checks [list \
            gain_db [dict get $targets gain_min] min 1 "gain of %.1f dB at %s is below %.0f dB" \
            vn_nv [dict get $targets noise_max] max 1e-9 "noise of %.1f nV/rtHz at 1 MHz at %s is above %.0f nV/rtHz" \
            i_supply_ua [dict get $targets current_max] max 1e-6 "current of %.0f uA at %s is above %.0f uA" \
            excursion_mv [dict get $targets excursion_max] max 1e-3 "output common-mode excursion of %.1f mV at %s is above %.0f mV" \
            cm_decay [dict get $targets cm_decay_max] max 1 "common mode keeps %.3f of its swing after a kick at %s, above %.3f"]
    foreach {figure limit sense scale text} $checks {
        if {($figure eq "excursion_mv" && !$step_slew) || ($figure eq "cm_decay" && [dict get $s size_kick] == 0)} {
            continue
        }
        lassign [dict get $worst $figure] value where
        if {($sense eq "min" && $value * $scale < $limit) || ($sense eq "max" && $value * $scale > $limit)} {
            suksize::fail [format "op-amp $text" $value [corner_name $where] [expr {$limit / $scale}]]
        }
    }

    # saturation at every corner and both ends of the bias from the tables
    set sizes [dict get $cut sizes]
    set saturation [dict create]
    foreach check [concat [list $corner] [dict get $targets check_corners]] {
        foreach ibias [list [dict get $targets ibias_low] [dict get $targets ibias_high]] {
            set at [list {*}[lrange $check 0 2] {} {} $ibias]
            set least {}
            foreach vcm [dict get $targets vcm_range] {
                set margins [table_margins $sizes [currents_of $sizes $ibias] $at $vcm]
                set failing [check_margins $margins [dict get $targets sat_margin]]
                if {[llength $failing] > 0} {
                    lassign [lindex $failing 0] device value
                    suksize::fail [format "%s leaves saturation at %s with VCM at %.3f V: Vds - Vdsat = %.0f mV, below %.0f mV" \
                        $device [corner_name $at] $vcm [expr {$value * 1e3}] [expr {[dict get $targets sat_margin] * 1e3}]]
                }
                if {$least eq "" || [lindex [worst_margin $margins] 1] < [lindex [worst_margin $least] 1]} {
                    set least $margins
                }
            }
            dict set saturation $at $least
        }
    }

    set result [dict create sizes $sizes currents [dict get $cut currents] \
        results $results worst $worst history $history saturation $saturation load $load corner $corner \
        allowance $allowance]
    dict set result report [report $result]
    return $result
}

proc suksize::cells::ota::report {result} {
    set load [dict get $result load]
    lassign [dict get $result allowance] stage1 output source input
    set lines [list "# Op-amp sizing" "" \
        "Generated by bin/suksize size from the schematic netlist with wiring allowances of\
[format %.0f [expr {$stage1 * 1e15}]] fF on each stage-1 node, [format %.0f [expr {$output * 1e15}]] fF on each output\
[format %.0f [expr {$source * 1e15}]] fF on each of the pair's sources and [format %.0f [expr {$input * 1e15}]] fF on each input." "" \
        [format "Largest C1: %.3f pF, and %.1f kohm per side at the outputs." [expr {[dict get $load c_load] * 1e12}] [expr {[dict get $load r_load] / 1e3}]] "" \
        "| Corner | Trim code | Gain (dB) | UGB (MHz) | PM (deg) | Noise (nV/rtHz) | Current (uA) | Slew rate (V/us) | Excursion (mV) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    dict for {corner figures} [dict get $result results] {
        set code [expr {[dict exists $figures trim_code] ? int([dict get $figures trim_code]) : "-"}]
        set slewing {}
        foreach name {sr_v_us excursion_mv} {
            lappend slewing [expr {[dict exists $figures $name] ? [format %.1f [dict get $figures $name]] : "-"}]
        }
        lappend lines [format "| %s | %s | %.1f | %.1f | %.1f | %.1f | %.0f | %s | %s |" [corner_name $corner] $code \
            [dict get $figures gain_db] [dict get $figures ugb_mhz] [dict get $figures pm_deg] \
            [dict get $figures vn_nv] [dict get $figures i_supply_ua] {*}$slewing]
    }
    lappend lines "" "| Attempt | UGB margin | Slew margin | Pole ratio | Zero factor | Least UGB (MHz) | Least PM (deg) | Least slew rate (V/us) | Least gain (dB) | Most current (uA) |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach entry [dict get $result history] {
        lassign $entry attempt margin slew_margin ratio zero ugb pm slew gain current
        if {$slew ne "-"} {
            set slew [format %.1f $slew]
        }
        lappend lines [format "| %d | %.3f | %.3f | %.2f | %.1f | %.1f | %.1f | %s | %.1f | %.0f |" $attempt $margin $slew_margin \
            $ratio $zero $ugb $pm $slew $gain $current]
    }
    lappend lines "" "| Corner | Worst device | Vds - Vdsat (mV) |" "|---|---|---|"
    dict for {corner margins} [dict get $result saturation] {
        lassign [worst_margin $margins] device value
        lappend lines [format "| %s | %s | %.0f |" [corner_name $corner] $device [expr {$value * 1e3}]]
    }
    return [join $lines \n]\n
}

# LOAD

# The integrating capacitor with the next integrator's pair and the summing resistor in
# parallel. c_load is the largest trim code at high MiM density, for sizing; the benches set
# the code for each corner from the trim rule.
proc suksize::cells::ota::ota_load {design {name ota}} {
    set setup [setup $design $name]
    return [dict get $setup load]
}

proc suksize::cells::ota::setup {design {name ota}} {
    if {![dict exists $design ota $name]} {
        suksize::fail "design [dict get $design file] has no ota $name"
    }
    set spec [dict get $design ota $name]
    if {![dict exists $spec integrator]} {
        suksize::fail "ota $name lacks integrator, the integrator whose load it is sized for"
    }
    set integrator [dict get $spec integrator]
    set net [suksize::cells::integrator::network $design $integrator]
    if {[dict get $net ota] ne $name} {
        suksize::fail "ota $name is sized for integrator $integrator, which is built around [dict get $net ota]"
    }
    set bank [dict get $net bank]
    set cap_high [suksize::design::value $design {network cap_high}]
    if {$cap_high <= 0} {
        suksize::fail "design value cap_high must be positive, not $cap_high"
    }
    set c_load [expr {[suksize::trim::drawn $bank [dict get $bank top]] * $cap_high}]
    set r_load [suksize::cells::integrator::output_load $design $integrator]
    variable kick
    set ugb [suksize::size::require $spec ugb_min "ota $name"]
    if {$ugb <= 0} {
        suksize::fail "ota $name ugb_min must be positive, not $ugb"
    }
    set kick_step [expr {[dict get $kick step] * min(3.0, max(1.0, [dict get $kick step_ugb] / $ugb))}]
    return [dict create name $name load [dict create c_load $c_load r_load $r_load r_feedback [dict get $net r_input]] bank $bank \
        kick_step $kick_step \
        switches [suksize::trim::switches $design $bank] r_dac [dict get $net r_second] second [dict get $net second] \
        ibias [suksize::size::require $spec ibias "ota $name"] \
        vcm [suksize::design::value $design {network vcm}]]
}

# BENCHES

# Supply, bias and the op-amp, with the operating-point settings that every deck shares;
# around wraps the op-amp's own feedback and source between them and the load.
proc suksize::cells::ota::surround {setup around {c1 grounded}} {
    set load [dict get $setup load]
    set map [list @CL@ [format %.4g [dict get $load c_load]] @RL@ [format %.4g [dict get $load r_load]] \
        @IB@ [format %.4g [dict get $setup ibias]] @VCM@ [format %.4g [dict get $setup vcm]] \
        @CELL@ [expr {[dict exists $setup name] ? [dict get $setup name] : "ota"}]]
    if {$c1 eq "integrator"} {
        set outputs {
* next stage and summing resistors
RLA outp vcm @RL@ noisy=0
RLB outn vcm @RL@ noisy=0
}
    } else {
        set outputs {
* first integrator load, set to the corner's trim code below
RLA outp vcm @RL@ noisy=0
RLB outn vcm @RL@ noisy=0
CLA outp vcm @CL@
CLB outn vcm @CL@
}
    }
    return [string map $map [string map [list @AROUND@ $around @OUTPUTS@ $outputs] {
.param ibias=@IB@
VDD vdd 0 {vdd}
VCM vcm 0 @VCM@
IB vdd ibn {ibias}
XDUT vdd 0 inp inn outp outn vcm ibn @CELL@

* 1 Tohm from every node to ground keeps the resistor models from overflowing. Operating points
* take source stepping, not gmin stepping: after the trim alter, gmin stepping settled in false
* states with an output above VDD or below VSS (mismatch sample 11 at tt, and ff, -40 C,
* 1.62 V in the slew bench).
.option rshunt=1e12 itl1=500 gminsteps=0
@AROUND@@OUTPUTS@}]]
}

proc suksize::cells::ota::fixture {setup} {
    return [surround $setup {
* start the operating point at VCM; without it a cold fast corner can settle railed
.nodeset v(outp)=@VCM@ v(outn)=@VCM@ v(fa)=@VCM@ v(fb)=@VCM@ v(inp)=@VCM@ v(inn)=@VCM@

* DC feedback only; the inductors open the loop above a fraction of a hertz. The feedback is
* limited to 0.3 V about VCM, because a copy of a railed output drives the pair out of its
* input range, and an operating point can then settle in that railed state.
LFA outp fa 1e12
LFB outn fb 1e12
RFA fa vcm 1e9 noisy=0
RFB fb vcm 1e9 noisy=0
VIN vin 0 dc 0 ac 1
EINP inp vcm vol='0.3*tanh((v(fb)-v(vcm))/0.3)+v(vin)/2'
EINN inn vcm vol='0.3*tanh((v(fa)-v(vcm))/0.3)-v(vin)/2'
}]
}

# Bank switches of one side: on the virtual ground vg, the units' plates on u<bit><side>
proc suksize::cells::ota::bank_switches {setup vg side} {
    set lines {}
    set bit 0
    foreach switch [dict get $setup switches] {
        lappend lines [suksize::cell::spice_line S$bit[string toupper $side] nfet [list $vg vb$bit u$bit$side 0] \
            [dict merge {kind nfet} $switch]]
        incr bit
    }
    return [join $lines \n]
}

# The first integrator around the op-amp, with its virtual grounds on vgp and vgn: input and DAC
# resistors into each virtual ground, and C1 from each output to the opposite virtual ground as
# drawn, a fixed part and binary units behind NMOS switches on the virtual-ground side. The input
# resistors come from sources, given as {p n}.
proc suksize::cells::ota::integrator_network {setup vgp vgn sources} {
    set bank [dict get $setup bank]
    lassign $sources sp sn
    set units {}
    set bit 0
    foreach switch [dict get $setup switches] {
        set value [format %.4g [expr {(1 << $bit) * [dict get $bank c_unit]}]]
        lappend units "CU${bit}A outn u${bit}a $value" "CU${bit}B outp u${bit}b $value" "VB$bit vb$bit 0 0"
        incr bit
    }
    set pair [dict get {dac DAC resonator resonator {} {}} [dict get $setup second]]
    set rda ""
    set rdb ""
    if {$pair ne ""} {
        set rda "RDA @VGP@ vcm @RDAC@ noisy=0\n"
        set rdb "RDB @VGN@ vcm @RDAC@ noisy=0\n"
    }
    set map [list @RIN@ [format %.4g [dict get $bank r_in]] \
        @CF@ [format %.4g [dict get $bank c_min]] @UNITS@ [join $units \n] @VGP@ $vgp @VGN@ $vgn \
        @SP@ $sp @SN@ $sn @SWITCHES@ [bank_switches $setup $vgp a]\n[bank_switches $setup $vgn b]]
    if {$pair ne ""} {
        lappend map @RDAC@ [format %.4g [dict get $setup r_dac]]
    }
    set title [expr {$pair eq "" ? "input resistors" : "input and $pair resistors"}]
    return [string map $map [string map [list @TITLE@ $title @RDA@ $rda @RDB@ $rdb] {
* @TITLE@
RINA @SP@ @VGP@ @RIN@ noisy=0
@RDA@RINB @SN@ @VGN@ @RIN@ noisy=0
@RDB@
* C1 of each side, switches on the virtual-ground side
CFA outn @VGP@ @CF@
CFB outp @VGN@ @CF@
@UNITS@
@SWITCHES@
}]]
}

# Loop gain: a differential probe breaks the loop between the virtual grounds and the op-amp's
# inputs, and inductors close it for the operating point alone.
proc suksize::cells::ota::integrator_fixture {setup} {
    return [surround $setup [string map [list @NETWORK@ [integrator_network $setup ap an {vcm vcm}]] {
.nodeset v(outp)=@VCM@ v(outn)=@VCM@ v(ap)=@VCM@ v(an)=@VCM@

* differential probe between the virtual grounds and the op-amp's inputs
VZP inp ap dc 0 ac 0.5
VZN inn an dc 0 ac 0.5 180
IZP 0 ap dc 0 ac 0
IZN 0 an dc 0 ac 0

* DC feedback only, in place of the modulator's DAC loop
LFA outn ap 1e12
LFB outp an 1e12
@NETWORK@}] integrator]
}

# Slew bench: the integrator with its input resistor's value across each C1 and a copy of C1
# across each input resistor, so that a step of step_v a side asks each output for a step of
# step_v at once and settles there. The step goes up at 'at' and back at 'back'.
proc suksize::cells::ota::slew_fixture {setup} {
    variable slew
    set vcm [dict get $setup vcm]
    set step [dict get $slew step_v]
    set width [expr {[dict get $slew back] - [dict get $slew at]}]
    set map [list @RF@ [format %.4g [dict get $setup bank r_in]] @HIGH@ [format %.4g [expr {$vcm + $step}]] \
        @LOW@ [format %.4g [expr {$vcm - $step}]] @AT@ [format %.4g [dict get $slew at]] \
        @EDGE@ [format %.4g [dict get $slew rise]] @WIDTH@ [format %.4g $width] \
        @CL@ [format %.4g [dict get $setup load c_load]] @NETWORK@ [integrator_network $setup inp inn {sp sn}]]
    return [surround $setup [string map $map {
.nodeset v(outp)=@VCM@ v(outn)=@VCM@ v(inp)=@VCM@ v(inn)=@VCM@

VSP sp 0 pulse(@VCM@ @HIGH@ @AT@ @EDGE@ @EDGE@ @WIDTH@ 1)
VSN sn 0 pulse(@VCM@ @LOW@ @AT@ @EDGE@ @EDGE@ @WIDTH@ 1)
RFA outn inp @RF@ noisy=0
RFB outp inn @RF@ noisy=0
CSA sp inp @CL@
CSB sn inn @CL@
@NETWORK@}] integrator]
}

# The integrator held at rest, with its input resistor's value across each C1 for its operating
# point; the common-mode kick and start-up benches probe its common-mode loops through it.
proc suksize::cells::ota::rest_fixture {setup} {
    set map [list @RF@ [format %.4g [dict get $setup bank r_in]] @NETWORK@ [integrator_network $setup inp inn {vcm vcm}]]
    return [surround $setup [string map $map {
.nodeset v(outp)=@VCM@ v(outn)=@VCM@ v(inp)=@VCM@ v(inn)=@VCM@

RFA outn inp @RF@ noisy=0
RFB outp inn @RF@ noisy=0
@NETWORK@}] integrator]
}

# Common-mode kick: kick_charge into each virtual ground at kick_at. The output common mode's
# swing from kick_at to settle_from against its swing from there to kick_stop.
proc suksize::cells::ota::kick_control {setup} {
    variable kick
    lassign [lmap key {at settle stop} {format %.4g [dict get $kick $key]}] at settle stop
    return [join [list \
        [format "tran %.3gp %s" [expr {[dict get $setup kick_step] * 1e12}] $stop] \
        "let output_cm = (v(outp)+v(outn))/2-v(vcm)" \
        "meas tran early_high max output_cm from=$at to=$settle" \
        "meas tran early_low min output_cm from=$at to=$settle" \
        "meas tran late_high max output_cm from=$settle to=$stop" \
        "meas tran late_low min output_cm from=$settle to=$stop" \
        "let kick_mv = 1e3*(early_high-early_low)" \
        "let cm_decay = (late_high-late_low)/(early_high-early_low)" \
        {echo "kick_mv = $&kick_mv"} \
        {echo "cm_decay = $&cm_decay"}] \n]\n
}

# Start-up: supply, VCM and bias ramp together from zero over ramp; the supply current and the
# output common mode are read over the last window of the run.
proc suksize::cells::ota::start_control {} {
    variable start
    lassign [lmap key {stop window} {dict get $start $key}] stop window
    set from [format %.4g [expr {$stop - $window}]]
    set stop [format %.4g $stop]
    return [join [list \
        "tran 2n $stop" \
        "let output_cm = (v(outp)+v(outn))/2-v(vcm)" \
        "let supply = -i(vdd)" \
        "meas tran supply_mean avg supply from=$from to=$stop" \
        "meas tran cm_mean avg output_cm from=$from to=$stop" \
        "meas tran cm_high max output_cm from=$from to=$stop" \
        "meas tran cm_low min output_cm from=$from to=$stop" \
        "let i_start_ua = 1e6*supply_mean" \
        "let vocm_start_mv = 1e3*cm_mean" \
        "let ripple_start_mv = 1e3*(cm_high-cm_low)" \
        {echo "i_start_ua = $&i_start_ua"} \
        {echo "vocm_start_mv = $&vocm_start_mv"} \
        {echo "ripple_start_mv = $&ripple_start_mv"}] \n]\n
}

# Slope of one output edge between 20 % and 80 % of its settled step, in V/us
proc suksize::cells::ota::slew_edge {name node direction from before after} {
    set lines [list \
        "meas tran ${name}_v0 find v($node) at=$before" \
        "meas tran ${name}_v1 find v($node) at=$after" \
        "let ${name}_low = ${name}_v0+0.2*(${name}_v1-${name}_v0)" \
        "let ${name}_high = ${name}_v0+0.8*(${name}_v1-${name}_v0)" \
        "meas tran ${name}_t0 when v($node)=\$&${name}_low $direction=1 td=$from" \
        "meas tran ${name}_t1 when v($node)=\$&${name}_high $direction=1 td=$from" \
        "let ${name}_sr = abs(0.6*(${name}_v1-${name}_v0)/(${name}_t1-${name}_t0))/1e6" \
        "let ${name}_step = abs(${name}_v1-${name}_v0)"]
    return [join $lines \n]
}

proc suksize::cells::ota::slew_control {} {
    variable slew
    set at [dict get $slew at]
    set back [dict get $slew back]
    set stop [dict get $slew stop]
    set before [format %.4g [expr {$at - 1e-9}]]
    set settled [format %.4g [expr {$back - 2e-9}]]
    set end [format %.4g [expr {$stop - 2e-9}]]
    set lines [list [format "tran 20p %.4g" $stop]]
    foreach {name node direction from v0 v1} [list \
            p_up outp rise $at $before $settled  n_down outn fall $at $before $settled \
            p_down outp fall $back $settled $end  n_up outn rise $back $settled $end] {
        lappend lines [slew_edge $name $node $direction [format %.4g $from] $v0 $v1]
    }
    lappend lines \
        "let sr_rise_v_us = min(p_up_sr, n_up_sr)" \
        "let sr_fall_v_us = min(p_down_sr, n_down_sr)" \
        "let sr_v_us = min(sr_rise_v_us, sr_fall_v_us)" \
        "let step_v = min(min(p_up_step, n_down_step), min(p_down_step, n_up_step))" \
        [format "let output_cm = (v(outp)+v(outn))/2-v(vcm)"] \
        [format "meas tran cm_high max output_cm from=%.4g to=%.4g" $at $stop] \
        [format "meas tran cm_low min output_cm from=%.4g to=%.4g" $at $stop] \
        "let excursion_mv = 1e3*max(abs(cm_high), abs(cm_low))" \
        {echo "excursion_mv = $&excursion_mv"} \
        {echo "sr_rise_v_us = $&sr_rise_v_us"} \
        {echo "sr_fall_v_us = $&sr_fall_v_us"} \
        {echo "sr_v_us = $&sr_v_us"} \
        {echo "step_v = $&step_v"}
    return [join $lines \n]\n
}

proc suksize::cells::ota::deck {name setup} {
    set bank [dict get $setup bank]
    variable kick
    variable start
    switch -- $name {
        ota_slew { set body [slew_fixture $setup] }
        ota_ac { set body [integrator_fixture $setup] }
        ota_kick {
            set current [format %.4g [expr {[dict get $kick charge] / 1e-9}]]
            set body [rest_fixture $setup]
            append body [format "* common-mode kick\nIKA 0 inp pulse(0 %s %.4g 0.1n 0.1n 0.9n 1)\nIKB 0 inn pulse(0 %s %.4g 0.1n 0.1n 0.9n 1)\n" \
                $current [dict get $kick at] $current [dict get $kick at]]
        }
        ota_start {
            set ramp [format %.4g [dict get $start ramp]]
            set body [string map [list "VDD vdd 0 {vdd}" "VDD vdd 0 pwl(0 0 $ramp {vdd})" \
                "VCM vcm 0 [format %.4g [dict get $setup vcm]]" "VCM vcm 0 pwl(0 0 $ramp [format %.4g [dict get $setup vcm]])" \
                "IB vdd ibn {ibias}" "IB vdd ibn pwl(0 0 $ramp {ibias})"] [rest_fixture $setup]]
        }
        default { set body [fixture $setup] }
    }
    append body [suksize::trim::bench_devices $bank]
    if {$name in {ota_ac ota_slew ota_kick ota_start}} {
        set loads {r_load rla r_load rlb r_input rina r_input rinb}
        if {[dict get $setup r_dac] ne ""} {
            lappend loads r_dac rda r_dac rdb
        }
        if {$name in {ota_kick ota_start}} {
            lappend loads r_input rfa r_input rfb
        }
        if {$name eq "ota_slew"} {
            lappend loads c_load csa c_load csb r_input rfa r_input rfb
        }
        set trim [suksize::trim::bench_control $bank [dict get $setup load r_load] $loads]
        set units {c_fixed cfa c_fixed cfb}
        for {set bit 0} {$bit < [llength [dict get $setup switches]]} {incr bit} {
            lappend units c_unit$bit cu${bit}a c_unit$bit cu${bit}b
        }
    } else {
        set trim [suksize::trim::bench_control $bank [dict get $setup load r_load] \
            {c_load cla c_load clb r_load rla r_load rlb}]
    }
    if {$name in {ota_ac ota_slew ota_kick ota_start}} {
        set resistors [format "let r_input = %.6g*r_ratio*drift" [dict get $bank r_in]]
        if {[dict get $setup r_dac] ne ""} {
            append resistors [format "\nlet r_dac = %.6g*r_ratio*drift" [dict get $setup r_dac]]
        }
        set at [string first "\nalter " $trim]
        set trim "[string range $trim 0 $at]$resistors\n[suksize::trim::bench_bank_control $bank \
            [dict get $setup switches] $units][string range $trim $at end]"
    }
    # The bank's gates follow the supply ramp, each at its bit's share of it.
    if {$name eq "ota_start"} {
        for {set bit 0} {$bit < [llength [dict get $setup switches]]} {incr bit} {
            set body [string map [list "VB$bit vb$bit 0 0" "EVB$bit vb$bit 0 vdd 0 0"] $body]
            set trim [string map [list "alter vb$bit dc = \$&gate$bit" "alter @evb$bit\[gain\] = \$&bit$bit"] $trim]
        }
    }
    switch -- $name {
        ota_ac {
            set title "* ota gain, unity-gain frequency and loop phase margin in the first integrator"
            set control {
ac dec 40 10 10g
set injected = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 40 10 10g

* loop gain from the voltage and current injections (Middlebrook's double injection)
let forward = {$injected}.v(inp)-{$injected}.v(inn)
let voltage_loop = -({$injected}.v(ap)-{$injected}.v(an))/forward
let into_inputs = (i(vzn)-i(vzp))/2
let current_loop = (0.5-into_inputs)/into_inputs
let loop = (voltage_loop*current_loop-1)/(voltage_loop+current_loop+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* the op-amp's own gain in place
let gain = ({$injected}.v(outp)-{$injected}.v(outn))/forward
let gdb = db(gain)
meas ac gain_db find gdb at=100
meas ac ugb_hz when gdb=0 fall=last
meas ac loop_hz when loop_db=0 fall=last
meas ac phase_loop find loop_phase when loop_db=0 fall=last
let ugb_mhz = ugb_hz/1e6
let loop_mhz = loop_hz/1e6
let pm_deg = 180+phase_loop
echo "ugb_mhz = $&ugb_mhz"
echo "loop_mhz = $&loop_mhz"
echo "pm_deg = $&pm_deg"
}
        }
        ota_noise {
            set title "* ota input-referred noise density at 1 MHz"
            set control {
noise v(outp,outn) vin lin 1 1e6 1e6
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
}
        }
        ota_op {
            set title "* ota operating point and supply current"
            set control {
op
let i_supply_ua = -i(vdd)*1e6
let vocm_mv = ((v(outp)+v(outn))/2-v(vcm))*1e3
let vos_mv = (v(outp)-v(outn))*1e3
echo "i_supply_ua = $&i_supply_ua"
echo "vocm_mv = $&vocm_mv"
echo "vos_mv = $&vos_mv"
}
        }
        ota_slew {
            set title "* ota slew rate on a large step with the integrator load"
            set control [slew_control]
        }
        ota_kick {
            set title "* ota common-mode loops: a common-mode kick into the integrator's virtual grounds"
            set control [kick_control $setup]
        }
        ota_start {
            set title "* ota start-up in the integrator with supply, VCM and bias ramped together"
            set control [start_control]
        }
        default {
            suksize::fail "unknown bench $name"
        }
    }
    return "$title\n$body\n.control\n$trim\n$control.endc\n.end\n"
}

# Every op-amp of the design gets the same benches, named after it: ota_ac, ota2_ac, ...
proc suksize::cells::ota::benches {design} {
    variable bench_names
    set decks [dict create]
    foreach name [suksize::cell::named $design ota] {
        set setup [setup $design $name]
        variable choices
        set settings [suksize::size::settings $choices [dict get $design ota $name] ota]
        foreach kind $bench_names {
            if {($kind eq "ota_slew" && [dict get $settings step_slew] == 0)
                    || ($kind eq "ota_start" && [dict get $settings start_bench] == 0)} {
                continue
            }
            dict set decks $name[string range $kind 3 end] [deck $kind $setup]
        }
    }
    return $decks
}
