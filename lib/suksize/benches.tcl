namespace eval suksize::benches {
    variable names {ota_ac ota_noise ota_op}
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
        ibias [suksize::design::value $design {ota ota ibias}]]
}

# DECKS

proc suksize::benches::fixture {setup} {
    set load [dict get $setup load]
    set map [list @CL@ [format %.4g [dict get $load c_load]] @RL@ [format %.4g [dict get $load r_load]] \
        @IB@ [format %.4g [dict get $setup ibias]]]
    return [string map $map {
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IB vdd ibn @IB@
XDUT vdd 0 inp inn outp outn vcm ibn ota

* start the operating point at mid-supply; without it a cold fast corner can settle railed
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(fa)={vdd/2} v(fb)={vdd/2}

* 1 Tohm from every node to ground keeps gmin stepping away from the resistor models' overflow
.option rshunt=1e12

* DC feedback only; the inductors open the loop above a fraction of a hertz
LFA outp fa 1e12
LFB outn fb 1e12
RFA fa vcm 1e9 noisy=0
RFB fb vcm 1e9 noisy=0
VIN vin 0 dc 0 ac 1
EINP inp vcm vol='v(fb)-v(vcm)+v(vin)/2'
EINN inn vcm vol='v(fa)-v(vcm)-v(vin)/2'

* first integrator load, set to the corner's trim code below
RLA outp vcm @RL@ noisy=0
RLB outn vcm @RL@ noisy=0
CLA outp vcm @CL@
CLB outn vcm @CL@
}]
}

proc suksize::benches::deck {name setup} {
    set body [fixture $setup]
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
        default {
            suksize::fail "unknown bench $name"
        }
    }
    return "$title\n$body\n.control\n$trim\n$control.endc\n.end\n"
}

# The same deck with models, temperature, supply and netlist, for runs of our own.
proc suksize::benches::standalone {body corner netlist} {
    lassign $corner process temp vdd res cap
    if {$res eq ""} {
        set res nom
        set cap nom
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
