namespace eval suksize::cells::comparator {
    namespace path ::suksize::size

    variable ports {VDD VSS INP INN CLK IBN Q QB}
    variable directions {
        VDD iopin VSS iopin INP ipin INN ipin CLK ipin IBN ipin Q opin QB opin
    }

    # name kind nets; nets are d g s b for transistors, r0 r1 sub for resistors
    variable devices {
        C1N  nfet {ckb CLK VSS VSS}
        C1P  pfet {ckb CLK VDD VDD}
        C2N  nfet {ck ckb VSS VSS}
        C2P  pfet {ck ckb VDD VDD}
        MB   nfet {IBN IBN VSS VSS}
        MT   nfet {tail IBN VSS VSS}
        M1A  nfet {pa INP tail VSS}
        M1B  nfet {pb INN tail VSS}
        MD1  nfet {VSS VSS VSS VSS}
        RA   xres {VDD pa VSS}
        RB   xres {VDD pb VSS}
        L0   nfet {cs ck VSS VSS}
        L1A  nfet {xp pa cs VSS}
        L1B  nfet {xn pb cs VSS}
        MD2  nfet {VSS VSS VSS VSS}
        L2A  nfet {outp outn xp VSS}
        L2B  nfet {outn outp xn VSS}
        L3A  pfet {outp outn VDD VDD}
        L3B  pfet {outn outp VDD VDD}
        S1   pfet {outp ck VDD VDD}
        S2   pfet {outn ck VDD VDD}
        S3   pfet {xp ck VDD VDD}
        S4   pfet {xn ck VDD VDD}
        I1N  nfet {r outp VSS VSS}
        I1P  pfet {r outp VDD VDD}
        I2N  nfet {s outn VSS VSS}
        I2P  pfet {s outn VDD VDD}
        N1P1 pfet {n1 r VDD VDD}
        N1P2 pfet {d db n1 VDD}
        N1N1 nfet {d r VSS VSS}
        N1N2 nfet {d db VSS VSS}
        N2P1 pfet {n2 s VDD VDD}
        N2P2 pfet {db d n2 VDD}
        N2N1 nfet {db s VSS VSS}
        N2N2 nfet {db d VSS VSS}
        F1N  nfet {d ck m1 VSS}
        F1P  pfet {d ckb m1 VDD}
        F2N  nfet {m2 m1 VSS VSS}
        F2P  pfet {m2 m1 VDD VDD}
        F3N  nfet {m3 m2 VSS VSS}
        F3P  pfet {m3 m2 VDD VDD}
        F4N  nfet {m3 ckb m1 VSS}
        F4P  pfet {m3 ck m1 VDD}
        F5N  nfet {m2 ckb s1 VSS}
        F5P  pfet {m2 ck s1 VDD}
        F6N  nfet {m3 ckb s2 VSS}
        F6P  pfet {m3 ck s2 VDD}
        K1N  nfet {s2 s1 VSS VSS}
        K1P  pfet {s2 s1 VDD VDD}
        K2N  nfet {s1 s2 VSS VSS}
        K2P  pfet {s1 s2 VDD VDD}
        QN   nfet {Q s1 VSS VSS}
        QP   pfet {Q s1 VDD VDD}
        QBN  nfet {QB s2 VSS VSS}
        QBP  pfet {QB s2 VDD VDD}
    }

    # Pairs that must match; the layout draws them interleaved.
    variable matched {
        {M1A M1B} {RA RB} {L1A L1B} {L2A L2B} {L3A L3B} {S1 S2} {S3 S4} {I1N I2N} {I1P I2P}
        {N1P1 N2P1} {N1P2 N2P2} {N1N1 N2N1} {N1N2 N2N2} {F5N F6N} {F5P F6P} {K1N K2N} {K1P K2P}
        {QN QBN} {QP QBP}
    }

    # Sizing choices; a design may override any of them in its comparator section.
    variable choices {
        l_bias 1.0  gm_id_bias 18  bias_units 5  tail_units 8  w_bias_max 5
        l_pair 0.15  gm_id_pair 22  w_unit_max 5
        preamp_gain 6
        l_latch 0.15  latch_ratio 1.5  input_ratio 2  tail_ratio 2  reset_width 0.5
        latch_fixed_c 15e-15
        w_logic_n 0.5  w_keeper 0.42  l_keeper 1.0
        output_fanout 6  output_ratio 2  logic_fanout 4  logic_wiring_c 45e-15
    }

    # Floorplan as in the op-amp's file: the analog half at the bottom (bias, preamplifier,
    # resistors, latch), the logic above it. The latch's rows are series rows whose second half
    # is drawn mirrored, so that every node of the latch sees the same wiring on both sides;
    # a capacitance mismatch of 2.5 fF on its internal nodes read as 9 mV of input offset.
    variable floorplan {
        {nmos {mirror MT MB}}
        {nmos {quad M1A M1B MD1}}
        {xres {series RA RB}}
        {nmos {quad L1A L1B MD2}}
        {nmos {series I1N L2A L0 L2B I2N}}
        {pmos {series I1P S3 S1 L3A L3B S2 S4 I2P}}
        {pmos {pair N1P1 N2P1} {pair N1P2 N2P2} {mirror C1P} {mirror C2P}}
        {nmos {pair N1N1 N2N1} {pair N1N2 N2N2} {mirror C1N} {mirror C2N}}
        {nmos {mirror F1N} {mirror F4N} {pair F5N F6N} {mirror F2N} {mirror F3N} {pair K1N K2N} {pair QN QBN}}
        {pmos {mirror F1P} {mirror F4P} {pair F5P F6P} {mirror F2P} {mirror F3P} {pair K1P K2P} {pair QP QBP}}
    }

    variable guards {
        {p VSS {nmos xres pmos}}
        {n VDD {pmos}}
    }

    # The two nets of each pair take mirrored trunks, and balance runs every other net's tracks
    # over both columns and places each pair symmetrically in its channel, so that the two
    # halves of the latch see the same wiring.
    variable wiring {
        drains_up {}
        split     {}
        turned    {}
        column    {INP VDD INN VSS IBN CLK * m2 s1 d r pa xp outp Q}
        mirrored  {pa pb xp xn outp outn r s d db m2 m3 s1 s2 Q QB}
        quiet     {INP INN pa pb}
        balance   1
    }

    variable bench_names {cmp_tran cmp_offset}

    # Stimulus of cmp_tran, differential volts a clock. The 1 mV steps follow full-scale
    # decisions of the other sign, which is where memory or hysteresis would show.
    variable warmup {0.4 -0.4}
    variable pattern {0.4 -0.001 0.001 -0.001 -0.4 0.001 -0.001 0.001}
    variable edge 100e-12
    variable step_delay 1e-9 ;# the input moves this long after a rising edge
    variable search {0.05 11} ;# threshold search: span either side in volts, halvings
}

# DESIGN SECTION

proc suksize::cells::comparator::spec {design name} {
    if {![dict exists $design comparator $name]} {
        suksize::fail "design [dict get $design file] has no comparator $name"
    }
    return [dict get $design comparator $name]
}

# What the comparator must meet, and where
proc suksize::cells::comparator::targets {design name} {
    variable choices
    set spec [spec $design $name]
    set targets [dict create]
    foreach key {ibias tau_max r_source c_node c_load headroom} {
        set value [suksize::size::require $spec $key comparator]
        if {$value <= 0} {
            suksize::fail "comparator $key must be positive, not $value"
        }
        dict set targets $key $value
    }
    foreach key {sizing_corner gain_corner verify_corners verify_ibias} {
        if {![dict exists $spec $key] || [llength [dict get $spec $key]] == 0} {
            suksize::fail "comparator section lacks $key"
        }
        dict set targets $key [dict get $spec $key]
    }
    foreach corner [concat [list [dict get $spec sizing_corner] [dict get $spec gain_corner]] [dict get $spec verify_corners]] {
        if {[llength $corner] != 5 || [lindex $corner 0] ni {tt ss ff sf fs}
                || ![string is double -strict [lindex $corner 1]] || ![string is double -strict [lindex $corner 2]]
                || [lindex $corner 3] ni {nom low high} || [lindex $corner 4] ni {nom low high}} {
            suksize::fail "comparator corner '$corner' is not {process temperature vdd res cap}"
        }
    }
    foreach value [dict get $targets verify_ibias] {
        if {[suksize::number $value "comparator bias current"] <= 0} {
            suksize::fail "comparator bias current must be positive, not $value"
        }
    }
    dict set targets vcm [suksize::design::value $design {network vcm}]
    dict set targets fs [suksize::design::value $design {loop fs}]
    dict set targets settings [suksize::size::settings $choices $spec comparator]
    return $targets
}

# SIZING

# Width of each of the latch's cross-coupled NMOS for a regeneration time constant tau at the
# metastable point (every node at vdd/2): tau = C / (gm_n + gm_p), with the node loaded by both
# devices' gates and its fixed load. The PMOS is latch_ratio times as wide.
proc suksize::cells::comparator::latch_width {targets corner} {
    set s [dict get $targets settings]
    lassign $corner process temp vdd
    set half [expr {$vdd / 2.0}]
    set length [dict get $s l_latch]
    set n [suksize::tables::point [handle nfet_01v8 $corner] $length $half $half 0]
    set p [suksize::tables::point [handle pfet_01v8 $corner] $length $half $half 0]
    set ratio [dict get $s latch_ratio]
    set gm_w [expr {[dict get $n gm_id] * [dict get $n id_w] + $ratio * [dict get $p gm_id] * [dict get $p id_w]}]
    set c_w [expr {[dict get $n cgg_w] + $ratio * [dict get $p cgg_w]}]
    set tau [dict get $targets tau_max]
    set spare [expr {$tau * $gm_w - $c_w}]
    if {$spare <= 0} {
        suksize::fail [format "no latch width reaches a regeneration time constant of %.0f ps at %s: its own gates alone give %.0f ps" \
            [expr {$tau * 1e12}] [corner_name $corner] [expr {$c_w / $gm_w * 1e12}]]
    }
    return [grid [expr {max(0.42, [dict get $s latch_fixed_c] / $spare)}]]
}

proc suksize::cells::comparator::first_cut {targets} {
    set s [dict get $targets settings]
    set corner [dict get $targets sizing_corner]
    set n [handle nfet_01v8 $corner]
    set ibias [dict get $targets ibias]
    set sizes [dict create]

    # bias mirror and preamplifier tail
    set units [expr {int([dict get $s bias_units])}]
    set unit [expr {$ibias / $units}]
    set w_bias [unit_width $n [dict get $s l_bias] [dict get $s gm_id_bias] $unit 0.3 0 "bias mirror"]
    if {$w_bias > [dict get $s w_bias_max]} {
        suksize::fail "bias unit needs [format %.2f $w_bias] um, above the [dict get $s w_bias_max] um unit limit"
    }
    set tail_units [expr {int([dict get $s tail_units])}]
    dict set sizes MB [list kind nfet w $w_bias l [dict get $s l_bias] m $units]
    dict set sizes MT [list kind nfet w $w_bias l [dict get $s l_bias] m $tail_units]
    set half_tail [expr {$tail_units * $unit / 2.0}]

    # preamplifier pair in weak inversion, and its loads for the gain
    set l_pair [dict get $s l_pair]
    set gm_id [dict get $s gm_id_pair]
    set peak [dict get [suksize::tables::max_gm_id $n $l_pair 0.6 0.2] gm_id]
    if {$gm_id >= $peak} {
        suksize::fail [format "preamplifier gm/ID of %g S/A is not below the weak-inversion peak of %.1f S/A at %s" \
            $gm_id $peak [corner_name $corner]]
    }
    set width [expr {$half_tail / [dict get [suksize::tables::point $n $l_pair \
        [suksize::tables::vgs_for $n $l_pair gm_id $gm_id 0.6 0.2] 0.6 0.2] id_w]}]
    set pair_units [expr {max(2, 2 * int(ceil($width / (2.0 * [dict get $s w_unit_max]))))}]
    set w_pair [grid [expr {max(0.42, $width / $pair_units)}]]
    foreach device {M1A M1B} {
        dict set sizes $device [list kind nfet w $w_pair l $l_pair m $pair_units]
    }
    dict set sizes MD1 [list kind nfet w $w_pair l $l_pair m 2]
    set nominal [dict get $targets gain_corner]
    set n_nominal [handle nfet_01v8 $nominal]
    set density [expr {$half_tail / ($w_pair * $pair_units)}]
    set gm_id_nominal [dict get [suksize::tables::point $n_nominal $l_pair \
        [suksize::tables::vgs_for $n_nominal $l_pair id_w $density 0.6 0.2] 0.6 0.2] gm_id]
    set r_load [expr {[dict get $s preamp_gain] / ($gm_id_nominal * $half_tail)}]
    set drop [expr {1.3 * $half_tail * $r_load}]
    set vdd [lindex $corner 2]
    if {$vdd - $drop < [dict get $targets headroom]} {
        suksize::fail [format "preamplifier loads of %.0f kohm drop %.2f V at 1.3 times the tail, below the %.2f V that the latch input needs at %s" \
            [expr {$r_load / 1e3}] $drop [dict get $targets headroom] [corner_name $corner]]
    }
    foreach device {RA RB} {
        dict set sizes $device [xres_size $r_load]
    }

    # StrongARM latch
    set l_latch [dict get $s l_latch]
    set w_cross [latch_width $targets $corner]
    set w_cross_p [grid [expr {$w_cross * [dict get $s latch_ratio]}]]
    set w_input [grid [expr {$w_cross * [dict get $s input_ratio] / 2.0}]]
    foreach device {L2A L2B} {
        dict set sizes $device [list kind nfet w $w_cross l $l_latch m 1]
    }
    foreach device {L3A L3B} {
        dict set sizes $device [list kind pfet w $w_cross_p l $l_latch m 1]
    }
    foreach device {L1A L1B} {
        dict set sizes $device [list kind nfet w $w_input l $l_latch m 2]
    }
    dict set sizes MD2 [list kind nfet w $w_input l $l_latch m 2]
    dict set sizes L0 [list kind nfet w [grid [expr {$w_input * [dict get $s tail_ratio]}]] l $l_latch m 1]
    foreach device {S1 S2 S3 S4} {
        dict set sizes $device [list kind pfet w [dict get $s reset_width] l $l_latch m 1]
    }

    # logic at unit sizes, except the drivers of the long nets: the clock buffer, the slave
    # latch's gates and the output inverters. Each is sized for a fanout on its gates and the
    # wiring that the extracted layout gives its net.
    set w_n [dict get $s w_logic_n]
    foreach device {F1N F4N} {
        dict set sizes $device [list kind nfet w $w_n l 0.15 m 1]
    }
    foreach device {F1P F4P} {
        dict set sizes $device [list kind pfet w $w_n l 0.15 m 1]
    }
    foreach device {K1N K2N} {
        dict set sizes $device [list kind nfet w [dict get $s w_keeper] l [dict get $s l_keeper] m 1]
    }
    foreach device {K1P K2P} {
        dict set sizes $device [list kind pfet w [dict get $s w_keeper] l [dict get $s l_keeper] m 1]
    }
    set c_gate [dict get [suksize::tables::point $n 0.15 [lindex $corner 2] [lindex $corner 2] 0] cgg_w]
    set ratio [dict get $s output_ratio]
    set wiring [dict get $s logic_wiring_c]

    # output inverters, then the slave's gates and the inverters that drive them
    set w_out [driver [expr {[dict get $targets c_load] + $wiring}] [dict get $s output_fanout] $c_gate $ratio]
    set w_slave [driver [expr {$w_out * (1 + $ratio) * $c_gate + $wiring}] [dict get $s logic_fanout] $c_gate 1]
    set w_master [driver [expr {$w_slave * 2 * $c_gate + $wiring}] [dict get $s logic_fanout] $c_gate $ratio]
    foreach device {QN QBN QP QBP} kind {nfet nfet pfet pfet} width [list $w_out $w_out [grid [expr {$ratio * $w_out}]] [grid [expr {$ratio * $w_out}]]] {
        dict set sizes $device [list kind $kind w $width l 0.15 m 1]
    }
    foreach device {F5N F6N F5P F6P} kind {nfet nfet pfet pfet} {
        dict set sizes $device [list kind $kind w $w_slave l 0.15 m 1]
    }
    foreach device {F2N F3N F2P F3P} kind {nfet nfet pfet pfet} width [list $w_master $w_master [grid [expr {$ratio * $w_master}]] [grid [expr {$ratio * $w_master}]]] {
        dict set sizes $device [list kind $kind w $width l 0.15 m 1]
    }

    # SR latch: NOR gates with series PMOS that drive the master and each other, and the
    # inverters between it and the latch, which load the latch's outputs alike
    set w_nor [driver [expr {$c_gate * (2 * $w_n + 3 * $w_n) + $wiring}] [dict get $s logic_fanout] $c_gate 4]
    foreach device {N1N1 N1N2 N2N1 N2N2 N1P1 N1P2 N2P1 N2P2} kind {nfet nfet nfet nfet pfet pfet pfet pfet} {
        dict set sizes $device [list kind $kind w [expr {$kind eq "nfet" ? $w_nor : [grid [expr {min(5.0, 4 * $w_nor)}]]}] l 0.15 m 1]
    }
    set w_isolate [driver [expr {$c_gate * 5 * $w_nor + $wiring}] [dict get $s logic_fanout] $c_gate 1]
    foreach device {I1N I2N I1P I2P} kind {nfet nfet pfet pfet} {
        dict set sizes $device [list kind $kind w $w_isolate l 0.15 m 1]
    }

    # clock buffer: ck drives the latch's tail and resets and half of every transmission gate
    set ck_gates [expr {$c_gate * ([dict get $sizes L0 w] + 4 * [dict get $s reset_width] + 2 * $w_slave + 2 * $w_n) + $wiring}]
    set w_ck [driver $ck_gates [dict get $s logic_fanout] $c_gate $ratio]
    set w_ckb [driver [expr {$c_gate * (2 * $w_slave + 2 * $w_n + (1 + $ratio) * $w_ck) + $wiring}] [dict get $s logic_fanout] $c_gate $ratio]
    foreach device {C2N C2P C1N C1P} kind {nfet pfet nfet pfet} width [list $w_ck [grid [expr {$ratio * $w_ck}]] $w_ckb [grid [expr {$ratio * $w_ckb}]]] {
        dict set sizes $device [list kind $kind w $width l 0.15 m 1]
    }

    # dummies at both ends of every row of each cross-quad
    dict set sizes MD1 m [suksize::layout::quad_dummies comparator M1A $sizes]
    dict set sizes MD2 m [suksize::layout::quad_dummies comparator L1A $sizes]
    return $sizes
}

# NMOS width of an inverter or gate driving load farads at a fanout, with its PMOS ratio
# times as wide; at least the kit's minimum and at most the finger limit.
proc suksize::cells::comparator::driver {load fanout c_gate ratio} {
    return [grid [expr {min(5.0, max(0.42, $load / ($fanout * $c_gate * (1 + $ratio))))}]]
}

# CHECK BY SIMULATION

proc suksize::cells::comparator::simulate {netlist setup corners dir} {
    set runs {}
    foreach corner $corners {
        set tag [join $corner _]
        set run_dir [file join $dir $tag]
        suksize::spice::prepare $run_dir [suksize::benches::standalone [deck cmp_tran $setup] $corner $netlist]
        lappend runs [list $tag $run_dir]
    }
    set logs [suksize::spice::run_all $runs 0 0]
    set results [dict create]
    foreach corner $corners {
        set tag [join $corner _]
        set figures [suksize::figures [dict get $logs $tag]]
        foreach name {t_decide_ns right t_dac_ns kick_mv residue_mv i_supply_ua} {
            if {![dict exists $figures $name]} {
                suksize::fail "comparator bench at [corner_name $corner] printed no $name (see [file join $dir $tag])"
            }
        }
        dict set results $corner $figures
    }
    return $results
}

proc suksize::cells::comparator::size {design name work} {
    variable pattern
    set targets [targets $design $name]
    set sizes [suksize::cell::check_sizes comparator [first_cut $targets] "comparator sizing"]
    set netlist [file join $work comparator.spice]
    suksize::write_file $netlist [suksize::cell::netlist comparator $sizes]
    set setup [setup $design $name]
    set corners {}
    foreach corner [dict get $targets verify_corners] {
        foreach ibias [dict get $targets verify_ibias] {
            lappend corners [list {*}$corner $ibias]
        }
    }
    set results [simulate $netlist $setup $corners $work]
    set worst [suksize::size::worst $results {t_decide_ns max right min t_dac_ns max kick_mv max residue_mv max i_supply_ua max}]
    set pattern_count [llength $pattern]
    lassign [dict get $worst right] right where
    if {$right < $pattern_count} {
        suksize::fail [format "comparator decides %d of %d cycles right at %s (see %s)" \
            [expr {int($right)}] $pattern_count [corner_name $where] [suksize::relative $work]]
    }
    set result [dict create sizes $sizes results $results worst $worst targets $targets]
    dict set result report [report $result]
    return $result
}

proc suksize::cells::comparator::report {result} {
    set lines [list "# Comparator sizing" "" \
        "Generated by bin/suksize size from the schematic netlist, without wiring." "" \
        "| Corner | Decision (ns) | Right | DAC delay (ns) | Kickback peak (mV) | Kickback at decision (mV) | Current (uA) |" \
        "|---|---|---|---|---|---|---|"]
    dict for {corner figures} [dict get $result results] {
        lappend lines [format "| %s | %.3f | %d | %.3f | %.3f | %.4f | %.1f |" [corner_name $corner] \
            [dict get $figures t_decide_ns] [expr {int([dict get $figures right])}] [dict get $figures t_dac_ns] \
            [dict get $figures kick_mv] [dict get $figures residue_mv] [dict get $figures i_supply_ua]]
    }
    lappend lines "" "| Figure | Worst | Corner |" "|---|---|---|"
    dict for {name entry} [dict get $result worst] {
        lassign $entry value corner
        lappend lines [format "| %s | %.4g | %s |" $name $value [corner_name $corner]]
    }
    return [join $lines \n]\n
}

# BENCHES

proc suksize::cells::comparator::setup {design {name comparator}} {
    set targets [targets $design $name]
    return [dict create ibias [dict get $targets ibias] vcm [dict get $targets vcm] \
        period [expr {1.0 / [dict get $targets fs]}] r_source [dict get $targets r_source] \
        c_node [dict get $targets c_node] c_load [dict get $targets c_load]]
}

# Supply, bias, clock, the summing network's source resistance and node capacitance, and the
# DAC switches' gates as the load.
proc suksize::cells::comparator::surround {setup sources} {
    variable edge
    set period [dict get $setup period]
    set map [list @IB@ [format %.4g [dict get $setup ibias]] @RS@ [format %.4g [dict get $setup r_source]] \
        @CN@ [format %.4g [dict get $setup c_node]] @CL@ [format %.4g [dict get $setup c_load]] \
        @EDGE@ [format %.4g $edge] @RISE@ [format %.6g [expr {$period / 2 - $edge / 2}]] \
        @HIGH@ [format %.6g [expr {$period / 2 - $edge}]] @PERIOD@ [format %.6g $period] @SOURCES@ $sources]
    return [string map $map {
.param ibias=@IB@
VDD vdd 0 {vdd}
IB vdd ibn {ibias}

* clock: rising edges cross vdd/2 at (k + 1/2) periods, falling edges at whole periods
VCLK clk 0 pulse(0 {vdd} @RISE@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
@SOURCES@
RSP sp inp @RS@
RSN sn inn @RS@
CNP inp 0 @CN@
CNN inn 0 @CN@
XDUT vdd 0 inp inn clk ibn q qb comparator
CQ q 0 @CL@
CQB qb 0 @CL@
.option rshunt=1e12
}]
}

# Differential pwl sources about VCM for a list of levels, one a clock. Level k holds from
# step_delay after rising edge k - 1 to step_delay after rising edge k. The levels are taken
# about the comparator's own threshold vos, and gain scales them (0 while vos is searched).
proc suksize::cells::comparator::pattern_sources {setup levels} {
    variable step_delay
    set period [dict get $setup period]
    set vcm [format %.6g [dict get $setup vcm]]
    set rise 100e-12
    foreach side {p n} sign {+ -} {
        set points [list 0 "{${vcm}${sign}(gain*([lindex $levels 0])+vos)/2}"]
        for {set index 1} {$index < [llength $levels]} {incr index} {
            set at [expr {($index - 0.5) * $period + $step_delay}]
            lappend points [format %.6g $at] "{${vcm}${sign}(gain*([lindex $levels [expr {$index - 1}]])+vos)/2}" \
                [format %.6g [expr {$at + $rise}]] "{${vcm}${sign}(gain*([lindex $levels $index])+vos)/2}"
        }
        lappend sources "VS$side s$side 0 pwl([join $points])"
    }
    return ".param gain=1 vos=0\n[join $sources \n]"
}

# Search of the threshold: each step is a fresh run to the first falling edge at one input,
# read at the flip-flop. A positive decision puts the threshold below the input. The
# mismatch sample stays the same across alterparam and reset.
proc suksize::cells::comparator::bisection {setup} {
    variable search
    lassign $search span steps
    set period [dict get $setup period]
    set stop [format %.6g [expr {1.3 * $period}]]
    set sample [format %.6g [expr {1.25 * $period}]]
    set lines [list "set lo = -$span" "set hi = $span" "alterparam gain = 0"]
    for {set step 0} {$step < $steps} {incr step} {
        lappend lines \
            "let middle = (\$lo+\$hi)/2" \
            "set middle = \"\$&middle\"" \
            "alterparam vos = \$middle" \
            "reset" \
            "tran 5p $stop 0 20p" \
            "meas tran q_step find v(q) at=$sample" \
            "if q_step gt v(vdd)\[0\]/2" \
            "set hi = \"\$middle\"" \
            "else" \
            "set lo = \"\$middle\"" \
            "end"
    }
    lappend lines "let vos_found = (\$lo+\$hi)/2" "let vos_mv = vos_found*1e3" {echo "vos_mv = $&vos_mv"}
    return $lines
}

# Control lines of cmp_tran. Cycle k decides at its rising edge, (k + 1/2) periods, and the
# flip-flop passes it on at the falling edge half a period later.
proc suksize::cells::comparator::tran_control {setup} {
    variable warmup
    variable pattern
    set period [dict get $setup period]
    set levels [concat $warmup $pattern]
    set first [llength $warmup]
    set cycles [llength $levels]
    set stop [expr {($cycles + 1.5) * $period}]
    set lines [bisection $setup]
    lappend lines "set found = \"\$&vos_found\"" "alterparam gain = 1" "alterparam vos = \$found" "reset" \
        [format "tran 5p %.6g 0 20p" $stop] "let vhalf = v(vdd)\[0\]/2" "let vd = v(inp)-v(inn)-(\$found)"
    set decide {}
    set delay {}
    set kick {}
    set residue {}
    lappend lines "let right = 0"
    for {set cycle $first} {$cycle < $cycles} {incr cycle} {
        set level [lindex $levels $cycle]
        set previous [lindex $levels $cycle-1]
        set rising [expr {($cycle + 0.5) * $period}]
        set falling [expr {$rising + $period / 2}]
        set r [format %.6g $rising]
        set f [format %.6g $falling]

        # decision settled in the SR latch: the later of its two outputs
        if {($level > 0) != ($previous > 0)} {
            foreach node {d db} {
                lappend lines "meas tran t${cycle}_$node when v(xdut.$node)=\$&vhalf cross=1 td=$r"
            }
            if {abs($level) < 0.1} {
                lappend decide "(max(t${cycle}_d,t${cycle}_db)-$r)"
            }
            foreach node {q qb} {
                lappend lines "meas tran u${cycle}_$node when v($node)=\$&vhalf cross=1 td=$f"
                lappend delay "(u${cycle}_$node-$f)"
            }
        }

        # the flip-flop's output through the next high phase
        set sample [format %.6g [expr {$falling + $period * 0.75}]]
        lappend lines "meas tran q$cycle find v(q) at=$sample"
        lappend lines "let right = right + [expr {$level > 0 ? "(q$cycle gt vhalf)" : "(q$cycle lt vhalf)"}]"

        # kickback at the summing node: what is left of it at the decision, long after the
        # input settled, and its peak round both clock edges from the value just before
        set before [format %.6g [expr {$rising - 50e-12}]]
        lappend lines \
            "meas tran v$cycle find vd at=$before" \
            "let w$cycle = abs(v$cycle-($level))"
        lappend residue "w$cycle"
        foreach {name from to} [list e$cycle [expr {$rising - 0.3e-9}] [expr {$rising + 0.9e-9}] \
                r$cycle [expr {$falling - 0.3e-9}] [expr {$falling + 1.5e-9}]] {
            set from [format %.6g $from]
            set to [format %.6g $to]
            lappend lines \
                "meas tran ${name}_0 find vd at=$from" \
                "meas tran ${name}_hi max vd from=$from to=$to" \
                "meas tran ${name}_lo min vd from=$from to=$to" \
                "let ${name}_k = max(${name}_hi-${name}_0, ${name}_0-${name}_lo)"
            lappend kick "${name}_k"
        }
    }
    set start [format %.6g [expr {($first + 0.5) * $period}]]
    set end [format %.6g [expr {($cycles - 0.5) * $period}]]
    lappend lines "meas tran i_mean avg i(vdd) from=$start to=$end"
    foreach {name terms scale} [list t_decide_ns $decide 1e9 t_dac_ns $delay 1e9 kick_mv $kick 1e3 residue_mv $residue 1e3] {
        lappend lines {*}[greatest $name $terms $scale]
    }
    lappend lines \
        "let i_supply_ua = -i_mean*1e6" \
        {echo "t_decide_ns = $&t_decide_ns"} \
        {echo "right = $&right"} \
        {echo "t_dac_ns = $&t_dac_ns"} \
        {echo "kick_mv = $&kick_mv"} \
        {echo "residue_mv = $&residue_mv"} \
        {echo "i_supply_ua = $&i_supply_ua"}
    return [join $lines \n]\n
}

# Lines that set name to the greatest of the terms times scale. Each takes one term, because
# ngspice parses nested function calls in a time that grows steeply with the depth: fourteen
# nested max() took over three minutes.
proc suksize::cells::comparator::greatest {name terms scale} {
    set lines [list "let $name = [lindex $terms 0]"]
    foreach term [lrange $terms 1 end] {
        lappend lines "let $name = max($name, $term)"
    }
    lappend lines "let $name = $name*$scale"
    return $lines
}

proc suksize::cells::comparator::deck {name setup} {
    variable warmup
    variable pattern
    switch -- $name {
        cmp_tran {
            set title "* comparator decision, memory, kickback, DAC delay and current at the clock rate"
            set sources [pattern_sources $setup [concat $warmup $pattern]]
            set control [tran_control $setup]
        }
        cmp_offset {
            set title "* comparator input offset by bisection"
            set sources [pattern_sources $setup {0}]
            set control [join [bisection $setup] \n]\n
        }
        default {
            suksize::fail "unknown bench $name"
        }
    }
    return "$title\n[surround $setup $sources]\n.control\n$control.endc\n.end\n"
}

proc suksize::cells::comparator::benches {design} {
    variable bench_names
    set decks [dict create]
    foreach name [suksize::cell::named $design comparator] {
        set setup [setup $design $name]
        foreach bench $bench_names {
            dict set decks $bench [deck $bench $setup]
        }
    }
    return $decks
}
