namespace eval suksize::benches {
    variable names {ota_ac ota_noise ota_op ota_slew}

    # Slew bench: an inverting stage of gain -1 around VCM, stepped by step_v a side at 20 ns
    # and back at 70 ns. Each output's slope is read between 20 % and 80 % of its own settled step.
    variable slew {step_v 0.4 r_feedback 50e3 rise 50e-12 at 20e-9 back 70e-9 stop 120e-9}
}

# LOAD OF THE FIRST OP-AMP

# The integrating capacitor with the next integrator's input resistor and the a1 summing
# resistor in parallel. c_load is the largest trim code at high MiM density, for sizing;
# the benches set the code for each corner from the trim rule.
proc suksize::benches::ota_load {design} {
    set bank [suksize::trim::bank $design]
    set cap_high [suksize::design::value $design {network cap_high}]
    set r_next [suksize::design::value $design {network r_next}]
    set r_sum [suksize::design::value $design {network r_sum1}]
    foreach {name value} [list cap_high $cap_high r_next $r_next r_sum1 $r_sum] {
        if {$value <= 0} {
            suksize::fail "design value $name must be positive, not $value"
        }
    }
    set c_load [expr {[suksize::trim::drawn $bank [dict get $bank top]] * $cap_high}]
    set r_load [expr {$r_next * $r_sum / ($r_next + $r_sum)}]
    return [dict create c_load $c_load r_load $r_load]
}

proc suksize::benches::setup {design} {
    return [dict create load [ota_load $design] bank [suksize::trim::bank $design] \
        ibias [suksize::design::value $design {ota ota ibias}] \
        vcm [suksize::design::value $design {network vcm}]]
}

# DECKS

# Supply, bias and the op-amp, with the operating-point settings that every deck shares;
# around wraps the op-amp's own feedback and source between them and the load.
proc suksize::benches::surround {setup around} {
    set load [dict get $setup load]
    set map [list @CL@ [format %.4g [dict get $load c_load]] @RL@ [format %.4g [dict get $load r_load]] \
        @IB@ [format %.4g [dict get $setup ibias]] @VCM@ [format %.4g [dict get $setup vcm]]]
    return [string map $map [string map [list @AROUND@ $around] {
.param ibias=@IB@
VDD vdd 0 {vdd}
VCM vcm 0 @VCM@
IB vdd ibn {ibias}
XDUT vdd 0 inp inn outp outn vcm ibn ota

* 1 Tohm from every node to ground keeps the resistor models from overflowing. Operating points
* take source stepping, not gmin stepping: after the trim alter, gmin stepping settled in false
* states with an output above VDD or below VSS (mismatch sample 11 at tt, and ff, -40 C,
* 1.62 V in the slew bench).
.option rshunt=1e12 itl1=500 gminsteps=0
@AROUND@
* first integrator load, set to the corner's trim code below
RLA outp vcm @RL@ noisy=0
RLB outn vcm @RL@ noisy=0
CLA outp vcm @CL@
CLB outn vcm @CL@
}]]
}

proc suksize::benches::fixture {setup} {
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

proc suksize::benches::slew_fixture {setup} {
    variable slew
    set vcm [dict get $setup vcm]
    set step [dict get $slew step_v]
    set width [expr {[dict get $slew back] - [dict get $slew at]}]
    set map [list @RF@ [format %.4g [dict get $slew r_feedback]] @HIGH@ [format %.4g [expr {$vcm + $step}]] \
        @LOW@ [format %.4g [expr {$vcm - $step}]] @AT@ [format %.4g [dict get $slew at]] \
        @EDGE@ [format %.4g [dict get $slew rise]] @WIDTH@ [format %.4g $width]]
    return [surround $setup [string map $map {
.nodeset v(outp)=@VCM@ v(outn)=@VCM@

* inverting stage of gain -1; OUTN returns to INP and OUTP to INN
RFA outp inn @RF@ noisy=0
RFB outn inp @RF@ noisy=0
RSA sp inp @RF@ noisy=0
RSB sn inn @RF@ noisy=0
VSP sp 0 pulse(@VCM@ @HIGH@ @AT@ @EDGE@ @EDGE@ @WIDTH@ 1)
VSN sn 0 pulse(@VCM@ @LOW@ @AT@ @EDGE@ @EDGE@ @WIDTH@ 1)
}]]
}

# Slope of one output edge between 20 % and 80 % of its settled step, in V/us
proc suksize::benches::slew_edge {name node direction from before after} {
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

proc suksize::benches::slew_control {} {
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
        {echo "sr_rise_v_us = $&sr_rise_v_us"} \
        {echo "sr_fall_v_us = $&sr_fall_v_us"} \
        {echo "sr_v_us = $&sr_v_us"} \
        {echo "step_v = $&step_v"}
    return [join $lines \n]\n
}

proc suksize::benches::deck {name setup} {
    set body [expr {$name eq "ota_slew" ? [slew_fixture $setup] : [fixture $setup]}]
    append body [suksize::trim::bench_devices [dict get $setup bank]]
    set trim [suksize::trim::bench_control [dict get $setup bank] [dict get $setup load r_load] \
        {c_load cla c_load clb r_load rla r_load rlb}]
    switch -- $name {
        ota_ac {
            set title "* ota open-loop gain, unity-gain bandwidth and phase margin with the integrator load"
            set control {
ac dec 40 10 10g
let vod = v(outp)-v(outn)
let gdb = db(vod)
let phase = 180/pi*cph(vod)
meas ac gain_db find gdb at=100
meas ac ugb_hz when gdb=0
meas ac phase_ugb find phase when gdb=0
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180+phase_ugb
echo "ugb_mhz = $&ugb_mhz"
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
        default {
            suksize::fail "unknown bench $name"
        }
    }
    return "$title\n$body\n.control\n$trim\n$control.endc\n.end\n"
}

# The same deck with models, temperature, supply and netlist, for runs of our own.
proc suksize::benches::standalone {body corner netlist} {
    lassign $corner process temp vdd res cap ibias
    if {$res eq ""} {
        set res nom
        set cap nom
    }
    if {$ibias ne ""} {
        if {![regsub {\n\.param ibias=[^\n]*} $body "\n.param ibias=$ibias" body]} {
            suksize::fail "deck has no .param ibias line to set"
        }
    }
    set lines [split $body \n]
    set head [list [lindex $lines 0] \
        [suksize::spice::models $process $res $cap] \
        ".temp $temp" \
        ".param vdd=$vdd" \
        ".include [file normalize $netlist]"]
    return [join [concat $head [lrange $lines 1 end]] \n]
}

# COMMAND

proc suksize::benches::main {args} {
    if {[llength $args] != 1} {
        suksize::fail "usage: suksize benches DESIGN"
    }
    set design [suksize::design::read [lindex $args 0]]
    set name [dict get $design design]
    set setup [setup $design]
    set dir [suksize::build_dir $name benches]
    variable names
    foreach bench $names {
        suksize::write_file [file join $dir $bench.sp] [deck $bench $setup]
        puts "wrote [file join build $name benches $bench.sp]"
    }
}
