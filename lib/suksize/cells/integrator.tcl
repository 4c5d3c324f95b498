namespace eval suksize::cells::integrator {
    namespace path ::suksize::size

    # Set for each instance by configure
    variable ports {}
    variable directions {}
    variable devices {}
    variable matched {}
    variable floorplan {}
    variable guards {
        {p VSS {nmos xres mim pmos}}
        {n VDD {pmos}}
    }
    variable wiring {}
    variable subcells {}

    # Op-amp pins in the order of its ports, as the integrator wires them
    variable ota_nets {VDD VSS vgp vgn OUTP OUTN VCM IBN}

    # Small devices: shunt switches that hold an idle unit's plate at VCM, the trim drivers and
    # the transmission gates to TP and TN.
    variable small {
        shunt  {kind nfet w 0.84 l 0.15 m 1}
        driver_n {kind nfet w 0.84 l 0.15 m 1}
        driver_p {kind pfet w 1.68 l 0.15 m 1}
        gate_n {kind nfet w 2.0 l 0.15 m 1}
        gate_p {kind pfet w 4.0 l 0.15 m 1}
    }

    variable bench_kinds {ac ramp}

    # Ramp bench: the inputs move to their steepest values from 'at', in 'rise' where they step,
    # and the virtual grounds are read until the outputs have moved by 'reach' of the range.
    variable ramp {at 5e-9 rise 50e-12 reach 0.9}

    # AC bench: the calibration code and the frequency at which the switch poles are read
    variable calibration {code 3 probe 1e6}
}

# INSTANCE

# Electrical description of one integrator from its design section: gains, resistors, bank,
# the second resistor pair and the load on its outputs.
proc suksize::cells::integrator::network {design name} {
    if {![dict exists $design integrator $name]} {
        suksize::fail "design [dict get $design file] has no integrator $name"
    }
    set spec [dict get $design integrator $name]
    set what "integrator $name"
    foreach key {ota gain r_input load r_sum} {
        if {![dict exists $spec $key]} {
            suksize::fail "$what lacks $key"
        }
    }
    set gain [coefficient $design $spec gain $what]
    if {![dict exists $design ota [dict get $spec ota]]} {
        suksize::fail "$what is built around ota [dict get $spec ota], which the design lacks"
    }
    set load [dict get $spec load]
    if {![string is list $load] || [llength $load] != 2 || [lindex $load 1] ni {input resonator}} {
        suksize::fail "$what load must be {INTEGRATOR input|resonator}, not '$load'"
    }
    set r_input [suksize::size::require $spec r_input $what]
    set r_sum [suksize::size::require $spec r_sum $what]
    foreach {key value} [list r_input $r_input r_sum $r_sum] {
        if {$value <= 0} {
            suksize::fail "$what $key must be positive, not $value"
        }
    }
    set fs [suksize::design::value $design {loop fs}]

    # a second pair into the virtual grounds: the DAC or the resonator
    set second ""
    set r_second ""
    foreach kind {dac resonator} {
        if {[dict exists $spec $kind]} {
            if {$second ne ""} {
                suksize::fail "$what has both a dac and a resonator pair"
            }
            set second $kind
            set r_second [expr {$r_input * $gain / [coefficient $design $spec $kind $what]}]
        }
    }
    set test 0
    if {[dict exists $spec test]} {
        set test [dict get $spec test]
        if {$test ni {0 1}} {
            suksize::fail "$what test must be 0 or 1, not '$test'"
        }
    }

    set bank [suksize::trim::bank $design $gain $r_input]
    check_bank $bank $what [dict get $spec gain] $gain
    return [dict create name $name ota [dict get $spec ota] gain $gain r_input $r_input \
        second $second r_second $r_second test $test bank $bank r_sum $r_sum \
        load [dict get $spec load] fs $fs]
}

proc suksize::cells::integrator::coefficient {design spec key what} {
    set name [dict get $spec $key]
    if {![dict exists $design coefficients $name]} {
        suksize::fail "$what takes its $key from coefficient $name, which the design's coefficients block lacks"
    }
    set value [suksize::design::value $design [list coefficients $name]]
    if {$value <= 0} {
        suksize::fail "$what: coefficient $name must be positive, not $value"
    }
    return $value
}

# Every code's capacitors must be drawable from single MiM plates; a coefficient whose bank
# needs smaller or larger plates than the kit allows has no code that reaches it.
proc suksize::cells::integrator::check_bank {bank what name gain} {
    set top [dict get $bank top]
    set smallest [dict get $bank c_unit]
    set largest [expr {max([dict get $bank c_min], ($top + 1) / 2 * [dict get $bank c_unit])}]
    set low [mim_value {w 2.0 l 2.0}]
    set high [mim_value {w 30.0 l 30.0}]
    if {$smallest < $low || $largest > $high} {
        suksize::fail [format "%s: no code of a drawable bank reaches coefficient %s = %g: it needs a fixed part of %.1f fF, a smallest unit of %.2f fF and a largest of %.1f fF, and the kit's MiM plates hold %.1f to %.0f fF" \
            $what $name $gain [expr {[dict get $bank c_min] * 1e15}] [expr {$smallest * 1e15}] \
            [expr {($top + 1) / 2 * [dict get $bank c_unit] * 1e15}] [expr {$low * 1e15}] [expr {$high * 1e15}]]
    }
}

# Resistance that each output drives to VCM: the next stage's pair and the summing resistor
proc suksize::cells::integrator::output_load {design name} {
    set net [network $design $name]
    lassign [dict get $net load] next pair
    set other [network $design $next]
    if {$pair eq "input"} {
        set r_next [dict get $other r_input]
    } elseif {[dict get $other second] eq "resonator"} {
        set r_next [dict get $other r_second]
    } else {
        suksize::fail "integrator $name drives the resonator pair of $next, which has none"
    }
    set r_sum [dict get $net r_sum]
    return [expr {$r_next * $r_sum / ($r_next + $r_sum)}]
}

# Ports, devices, floorplan and wiring of one instance
proc suksize::cells::integrator::configure {design name} {
    variable ports
    variable directions
    variable devices
    variable matched
    variable floorplan
    variable wiring
    variable subcells
    variable ota_nets
    set net [network $design $name]
    set second [dict get $net second]
    set bits [expr {int(log([dict get $net bank top] + 1) / log(2) + 0.5)}]

    set ports {VDD VSS VCM IBN INP INN}
    set second_ports [dict get {dac {DACP DACN} resonator {FBP FBN} {} {}} $second]
    lappend ports {*}$second_ports OUTP OUTN
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports TRIM$bit
    }
    if {[dict get $net test]} {
        lappend ports TEST TP TN
    }
    set directions {}
    foreach port $ports {
        dict set directions $port [expr {$port in {VDD VSS} ? "iopin" : ($port in {OUTP OUTN TP TN} ? "opin" : "ipin")}]
    }

    # input and second pairs, each resistor in two segments for the common centroid
    set devices {}
    set matched {}
    set pairs [list RI {INP INN}]
    if {$second ne ""} {
        lappend pairs [dict get {dac RD resonator RF} $second] $second_ports
    }
    set resistors {}
    foreach {prefix sources} $pairs {
        foreach side {A B} source $sources vg {vgp vgn} {
            set middle [string tolower $prefix$side]
            lappend devices ${prefix}${side}1 xres [list $source $middle VSS] ${prefix}${side}2 xres [list $middle $vg VSS]
        }
        lappend matched [list ${prefix}A1 ${prefix}B1] [list ${prefix}A2 ${prefix}B2]
        lappend resistors $prefix
    }
    lappend devices RX1 xres {VSS VSS VSS} RX2 xres {VSS VSS VSS}

    # fixed part and bank units from each output to the opposite virtual ground
    lappend devices CFA mim {vgp OUTN} CFB mim {vgn OUTP}
    lappend matched {CFA CFB}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend devices CU${bit}A mim [list u${bit}a OUTN] CU${bit}B mim [list u${bit}b OUTP]
        lappend matched [list CU${bit}A CU${bit}B]
    }
    lappend devices CX1 mim {VSS VSS} CX2 mim {VSS VSS}

    # series switches on the virtual grounds, shunts to VCM, two inverters a bit
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend devices S${bit}A nfet [list u${bit}a t$bit vgp VSS] S${bit}B nfet [list u${bit}b t$bit vgn VSS] \
            H${bit}A nfet [list u${bit}a n$bit VCM VSS] H${bit}B nfet [list u${bit}b n$bit VCM VSS] \
            DN${bit} nfet [list n$bit TRIM$bit VSS VSS] DP${bit} pfet [list n$bit TRIM$bit VDD VDD] \
            EN${bit} nfet [list t$bit n$bit VSS VSS] EP${bit} pfet [list t$bit n$bit VDD VDD]
        lappend matched [list S${bit}A S${bit}B] [list H${bit}A H${bit}B]
    }
    if {[dict get $net test]} {
        lappend devices TIN nfet {testb TEST VSS VSS} TIP pfet {testb TEST VDD VDD} \
            GNA nfet {TP TEST OUTP VSS} GPA pfet {TP testb OUTP VDD} \
            GNB nfet {TN TEST OUTN VSS} GPB pfet {TN testb OUTN VDD}
        lappend matched {GNA GNB} {GPA GPB}
    }

    # rows: switches, shunts and drivers, resistors interleaved ABBA between dummies, and the
    # capacitor halves interleaved between dummies
    set switches {nmos}
    set shunts {nmos}
    set drivers {pmos}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend switches [list pair S${bit}A S${bit}B]
        lappend shunts [list pair H${bit}A H${bit}B] [list series DN$bit EN$bit]
        lappend drivers [list series DP$bit EP$bit]
    }
    if {[dict get $net test]} {
        lappend shunts {pair GNA GNB} {series TIN}
        lappend drivers {pair GPA GPB} {series TIP}
    }
    set order {RX1}
    foreach prefix $resistors {
        lappend order ${prefix}A1 ${prefix}B1
    }
    foreach prefix [lreverse $resistors] {
        lappend order ${prefix}B2 ${prefix}A2
    }
    lappend order RX2
    set capacitors {CX1}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend capacitors [expr {$bit % 2 ? "CU${bit}B" : "CU${bit}A"}]
    }
    lappend capacitors CFA CFB
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend capacitors [expr {$bit % 2 ? "CU${bit}A" : "CU${bit}B"}]
    }
    lappend capacitors CX2
    set floorplan [list $switches $shunts [list xres [list series {*}$order]] [list mim [list series {*}$capacitors]] $drivers]

    # Second segments are turned, so that each resistor's middle node stays in one channel. The
    # column opens with the nets of the op-amp's first trunks in the op-amp's order, so that they
    # run straight down into it. The B nets of matched pairs take the right column.
    set turned {}
    foreach prefix $resistors {
        lappend turned ${prefix}A2 ${prefix}B2
    }
    set column {vgp VDD vgn VSS IBN VCM}
    set mirrored {}
    foreach {first second} [list INP INN {*}$second_ports] {
        lappend column $first
        lappend mirrored $first $second
    }
    set units {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend column TRIM$bit
        lappend units u${bit}a
        lappend mirrored u${bit}a u${bit}b
    }
    if {[dict get $net test]} {
        lappend column TEST TP
        lappend mirrored TP TN
    }
    lappend column * {*}$units OUTP
    lappend mirrored OUTP OUTN
    set wiring [dict create turned $turned column $column mirrored $mirrored]

    set subcells [list XA [dict get $net ota] $ota_nets]
    return $net
}

# SIZING

proc suksize::cells::integrator::size {design name work} {
    variable small
    set net [configure $design $name]
    set bank [dict get $net bank]
    set sizes [dict create]
    foreach {device kind nets} [suksize::cell::get integrator devices] {
        switch -glob -- $device {
            RI?? { dict set sizes $device [xres_size [expr {[dict get $net r_input] / 2.0}]] }
            RD?? - RF?? { dict set sizes $device [xres_size [expr {[dict get $net r_second] / 2.0}]] }
            RX? { dict set sizes $device [xres_size [expr {[dict get $net r_input] / 2.0}]] }
            CF? { dict set sizes $device [mim_size [dict get $bank c_min]] }
            CX? { dict set sizes $device [mim_size [dict get $bank c_unit]] }
            H* - DN* - EN* { dict set sizes $device [dict get $small [expr {[string match H* $device] ? "shunt" : "driver_n"}]] }
            DP* - EP* { dict set sizes $device [dict get $small driver_p] }
            TIN - GN? { dict set sizes $device [dict get $small gate_n] }
            TIP - GP? { dict set sizes $device [dict get $small gate_p] }
        }
    }
    set switches [suksize::trim::switches $design $bank]
    set bit 0
    foreach switch $switches {
        foreach side {A B} {
            dict set sizes CU$bit$side [mim_size [expr {(1 << $bit) * [dict get $bank c_unit]}]]
            dict set sizes S$bit$side [dict merge {kind nfet} $switch]
        }
        incr bit
    }
    return [dict create sizes $sizes report [report $net $sizes]]
}

proc suksize::cells::integrator::report {net sizes} {
    set bank [dict get $net bank]
    set lines [list "# Integrator [dict get $net name]" "" \
        "Generated by bin/suksize size. Input gain [format %.5f [dict get $net gain]] with [format %.1f [expr {[dict get $net r_input] / 1e3}]] kohm a side." ""]
    if {[dict get $net second] ne ""} {
        lappend lines [format "Second pair (%s): %.1f kohm a side." [dict get $net second] [expr {[dict get $net r_second] / 1e3}]] ""
    }
    lappend lines "| Code | Drawn C (fF) |" "|---|---|"
    for {set code 0} {$code <= [dict get $bank top]} {incr code} {
        lappend lines [format "| %d | %.1f |" $code [expr {[suksize::trim::drawn $bank $code] * 1e15}]]
    }
    lappend lines "" "| Device | Size |" "|---|---|"
    dict for {device size} $sizes {
        lappend lines "| $device | $size |"
    }
    return [join $lines \n]\n
}

# BENCHES

# Bench settings of one instance: its network, ports, load and the levels of its steepest ramp.
# The first integrator's steepest ramp is a full-scale input with the DAC pushing the same way,
# both stepping as the DAC does. A later integrator's inputs come from other integrators, which
# never step, so they ramp to the edges of the linear range, the resonator aiding, at the
# steepest slope of the integrator that feeds the input pair.
proc suksize::cells::integrator::setup {design name} {
    variable ramp
    set net [configure $design $name]
    variable ports
    set vcm [suksize::design::value $design {network vcm}]
    set half_swing [expr {[suksize::design::value $design {scaling swing}] / 2.0}]
    if {[dict get $net second] eq "dac"} {
        set vrefp [suksize::design::value $design {network vrefp}]
        set vrefn [suksize::design::value $design {network vrefn}]
        set input [expr {($vrefp - $vrefn) * [dict get $net r_input] / [dict get $net r_second] / 2.0}]
        set second [expr {$vrefp - $vcm}]
    } else {
        set input $half_swing
        set second $half_swing
    }
    set current [expr {$input / [dict get $net r_input]}]
    if {[dict get $net second] ne ""} {
        set current [expr {$current + $second / [dict get $net r_second]}]
    }
    set slope [expr {$current / [dict get $net bank c_nominal]}]
    set rise [dict get $ramp rise]
    if {[dict get $net second] ne "dac"} {
        set rise [expr {$input / [dict get [setup $design [feeder $design $name]] slope]}]
        configure $design $name
    }
    set bits [expr {int(log([dict get $net bank top] + 1) / log(2) + 0.5)}]
    return [dict merge $net [dict create ports $ports bits $bits vcm $vcm r_load [output_load $design $name] \
        input_step $input second_step $second half_swing $half_swing slope $slope rise $rise \
        ibias [suksize::design::value $design [list ota [dict get $net ota] ibias]]]]
}

# The integrator whose outputs drive this one's input pair
proc suksize::cells::integrator::feeder {design name} {
    if {![dict exists $design integrator $name]} {
        suksize::fail "design [dict get $design file] has no integrator $name"
    }
    foreach other [dict keys [dict get $design integrator]] {
        if {[dict exists $design integrator $other load] && [dict get $design integrator $other load] eq [list $name input]} {
            return $other
        }
    }
    suksize::fail "no integrator's load is the input pair of integrator $name, so its ramp has no slope to follow"
}

# Supply, bias, the integrator, its load and the DC loop. 10 Mohm from each output to the far
# end of the opposite input resistor closes the loop for the operating point, and a large
# capacitor holds that end at AC and in transients, so the sources sit in series with it.
# Inductors in place of the resistors stalled the ramp's time step at ff, 125 C, 1.98 V, and a
# gigaohm let the junction leakage at 125 C pull the virtual grounds to 60 mV.
proc suksize::cells::integrator::surround {setup sources} {
    set pins {}
    foreach port [dict get $setup ports] {
        lappend pins [expr {$port eq "VSS" ? 0 : [string tolower $port]}]
    }
    set second {}
    if {[dict get $setup second] ne ""} {
        lassign [dict get {dac {dacp dacn} resonator {fbp fbn}} [dict get $setup second]] sp sn
        set second [dict get $sources second]
        set second "VSP $sp vcm [lindex $second 0]\nVSN $sn vcm [lindex $second 1]\n"
    }
    set gates {}
    for {set bit 0} {$bit < [dict get $setup bits]} {incr bit} {
        append gates "VT$bit trim$bit 0 0\n"
    }
    if {[dict get $setup test]} {
        append gates "VTEST test 0 0\n"
    }
    set vcm [format %.4g [dict get $setup vcm]]
    set map [list @IB@ [format %.4g [dict get $setup ibias]] @VCM@ $vcm @PINS@ [join $pins] \
        @CELL@ [dict get $setup name] @RL@ [format %.4g [dict get $setup r_load]] \
        @INP@ [lindex [dict get $sources input] 0] @INN@ [lindex [dict get $sources input] 1] \
        @SECOND@ $second @GATES@ $gates]
    return [string map $map {.param ibias=@IB@
VDD vdd 0 {vdd}
VCM vcm 0 @VCM@
IB vdd ibn {ibias}
XDUT @PINS@ @CELL@

* DC loop through the input resistors, open above a fraction of a hertz
RFA outn fa 1e7 noisy=0
RFB outp fb 1e7 noisy=0
CHA fa vcm 1
CHB fb vcm 1
VIP inp fa @INP@
VIN inn fb @INN@
@SECOND@
* trim and test levels, set by the control script
@GATES@
* next stage and summing resistors, set to the corner below
RLA outp vcm @RL@ noisy=0
RLB outn vcm @RL@ noisy=0

* Without the virtual grounds in the nodeset, source stepping settled int3 at ss, -40 C,
* 1.98 V, 13 uA in a false state with the stage-1 nodes below ground.
.nodeset v(outp)=@VCM@ v(outn)=@VCM@ v(fa)=@VCM@ v(fb)=@VCM@ v(xdut.vgp)=@VCM@ v(xdut.vgn)=@VCM@
.option rshunt=1e12 itl1=500 gminsteps=0
}]
}

# Gate levels of a code: VT0, VT1, ... at the supply for each bit that is set
proc suksize::cells::integrator::code_lines {setup code} {
    set lines {}
    for {set bit 0} {$bit < [dict get $setup bits]} {incr bit} {
        lappend lines [format "alter vt%d dc = %s" $bit [expr {($code >> $bit) & 1 ? "\$level" : "0"}]]
    }
    return $lines
}

# AC deck: the unity-gain frequency at every code, read 100 points a decade about the nominal;
# the code that the rule picks from the effective time constant at the calibration code; the
# switch poles with every unit in, each from the voltage across its switch against the voltage
# across its unit at the probe frequency.
proc suksize::cells::integrator::ac_control {setup} {
    variable calibration
    set bank [dict get $setup bank]
    set top [dict get $bank top]
    set nominal [expr {[dict get $setup gain] * [dict get $setup fs] / (2 * acos(-1))}]
    set from [format %.4g [expr {$nominal / 4}]]
    set to [format %.4g [expr {$nominal * 4}]]
    set lines [list "let supply = v(vdd)" "set level = \$&supply"]
    for {set code 0} {$code <= $top} {incr code} {
        lappend lines {*}[code_lines $setup $code] \
            "ac dec 100 $from $to" \
            "let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))" \
            "meas ac unity when gain_db=0 fall=1" \
            "set code$code = \$curplot"
    }

    # switch poles, in the plot of the last code
    set probe [format %.4g [dict get $calibration probe]]
    lappend lines [format "ac lin 1 %s %s" $probe $probe]
    set poles {}
    for {set bit 0} {$bit < [dict get $setup bits]} {incr bit} {
        foreach side {a b} vg {vgp vgn} out {outn outp} {
            set unit xdut.u$bit$side
            lappend lines "let ratio_$bit$side = mag(v($unit)-v(xdut.$vg))/mag(v($out)-v($unit))" \
                "let pole_$bit$side = $probe/ratio_$bit$side/1e6"
            lappend poles pole_$bit$side
        }
    }
    set least [lindex $poles 0]
    foreach pole [lrange $poles 1 end] {
        set least "min($least, $pole)"
    }
    lappend lines "let pole_mhz = $least"

    # unity-gain frequencies of the codes, steps and the calibration
    for {set code 0} {$code <= $top} {incr code} {
        lappend lines "let f$code = {\$code$code}.unity"
    }
    lappend lines "let bank_steps = 0" "let least_step_pct = 100"
    for {set code 1} {$code <= $top} {incr code} {
        set previous [expr {$code - 1}]
        lappend lines "if f$code < f$previous" "let bank_steps = bank_steps+1" "end" \
            "let step_pct = 100*(f$previous-f$code)/f$previous" \
            "if step_pct < least_step_pct" "let least_step_pct = step_pct" "end"
    }
    # two passes, as a calibration would make them: from the calibration code, then again
    # from the code that the first pass picked, because the op-amp's share of the time
    # constant changes with the load
    lappend lines "let code_now = [dict get $calibration code]"
    foreach pass {1 2} {
        lappend lines "let f_code = f0" "let c_code = [format %.6g [dict get $bank c_min]]"
        for {set code 1} {$code <= $top} {incr code} {
            lappend lines "if code_now = $code" "let f_code = f$code" \
                "let c_code = [format %.6g [suksize::trim::drawn $bank $code]]" "end"
        }
        lappend lines \
            [format "let ratio_eff = %.6g*%.6g/(c_code*f_code)" $nominal [dict get $bank c_nominal]] \
            [format "let code_now = ceil((%.6g/ratio_eff-%.6g)/%.6g-%g)" [dict get $bank c_nominal] [dict get $bank c_min] \
                [dict get $bank c_unit] $suksize::trim::code_tolerance] \
            "if code_now lt 0" "let code_now = 0" "end" \
            "if code_now gt $top" "let code_now = $top" "end"
    }
    lappend lines "let calibrated_code = code_now" "let f_code = f0"
    for {set code 1} {$code <= $top} {incr code} {
        lappend lines "if calibrated_code = $code" "let f_code = f$code" "end"
    }
    lappend lines [format "let alpha = f_code/%.6g" $nominal] \
        "let unity_mhz = f_code/1e6" \
        {echo "calibrated_code = $&calibrated_code"} \
        {echo "ratio_eff = $&ratio_eff"} \
        {echo "unity_mhz = $&unity_mhz"} \
        {echo "alpha = $&alpha"} \
        {echo "bank_steps = $&bank_steps"} \
        {echo "least_step_pct = $&least_step_pct"} \
        {echo "pole_mhz = $&pole_mhz"}
    return [join $lines \n]\n
}

# Ramp deck: the steepest ramp at the code that the rule picks from the R*C samples; the
# virtual grounds' largest difference from the step until the outputs have moved by 'reach'
# of the linear range.
proc suksize::cells::integrator::ramp_control {setup} {
    variable ramp
    set bank [dict get $setup bank]
    set current [expr {[dict get $setup input_step] / [dict get $setup r_input]}]
    if {[dict get $setup second] ne ""} {
        set current [expr {$current + [dict get $setup second_step] / [dict get $setup r_second]}]
    }
    set reach [expr {[dict get $ramp reach] * 2 * [dict get $setup half_swing]}]
    set duration [expr {[dict get $ramp reach] * [dict get $setup half_swing] * [dict get $bank c_nominal] / $current}]
    set at [dict get $ramp at]
    set stop [expr {$at + [dict get $setup rise] + 2.5 * $duration}]
    set lines [list {*}[code_from_rule $setup] \
        [format "tran %.3gp %.4g" [expr {$stop / 1000 * 1e12}] $stop] \
        "let vg = v(xdut.vgp)-v(xdut.vgn)" \
        "let swing = v(outp)-v(outn)" \
        [format "meas tran t_reach when swing=%.4g rise=1" $reach] \
        [format "meas tran vg_high max vg from=%.4g to=t_reach" $at] \
        [format "meas tran vg_low min vg from=%.4g to=t_reach" $at] \
        "let vg_swing_mv = 1e3*max(abs(vg_high), abs(vg_low))" \
        [format "let slope_v_us = %.4g/(t_reach-%.4g)/2e6" $reach $at] \
        {echo "vg_swing_mv = $&vg_swing_mv"} \
        {echo "slope_v_us = $&slope_v_us"}]
    return [join $lines \n]\n
}

# The code from the R*C samples, as the op-amp benches pick it, and its gate levels
proc suksize::cells::integrator::code_from_rule {setup} {
    set lines [list "let level = v(vdd)" "let code_left = trim_code"]
    for {set bit [expr {[dict get $setup bits] - 1}]} {$bit >= 0} {incr bit -1} {
        set weight [expr {1 << $bit}]
        lappend lines "let bit$bit = floor(code_left/$weight)" "let code_left = code_left-$weight*bit$bit" \
            "let gate$bit = bit$bit*level" "alter vt$bit dc = \$&gate$bit"
    }
    return $lines
}

proc suksize::cells::integrator::deck {kind setup} {
    variable ramp
    set name [dict get $setup name]
    set bank [dict get $setup bank]
    set loads {r_load rla r_load rlb}
    switch -- $kind {
        ac {
            set title "* $name unity-gain frequency at the calibrated code, bank steps and switch poles"
            set sources [dict create input {{dc 0 ac 0.5} {dc 0 ac 0.5 180}} second {0 0}]
            set control [ac_control $setup]
        }
        ramp {
            set title "* $name virtual-ground swing on its steepest ramp"
            set at [format %.4g [dict get $ramp at]]
            set edge [format %.4g [dict get $setup rise]]
            set pulses {}
            foreach key {input_step second_step} {
                set level [format %.4g [dict get $setup $key]]
                lappend pulses [list "pulse(0 $level $at $edge $edge 1 2)" "pulse(0 -$level $at $edge $edge 1 2)"]
            }
            set sources [dict create input [lindex $pulses 0] second [lindex $pulses 1]]
            set control [ramp_control $setup]
        }
        default {
            suksize::fail "unknown integrator bench $kind"
        }
    }
    set body [surround $setup $sources]
    append body [suksize::trim::bench_devices $bank]
    set trim [suksize::trim::bench_control $bank [dict get $setup r_load] $loads]
    return "$title\n$body\n.control\n$trim\n$control.endc\n.end\n"
}

proc suksize::cells::integrator::benches {design} {
    variable bench_kinds
    set decks [dict create]
    foreach name [suksize::cell::named $design integrator] {
        set setup [setup $design $name]
        foreach kind $bench_kinds {
            dict set decks ${name}_$kind [deck $kind $setup]
        }
    }
    return $decks
}
