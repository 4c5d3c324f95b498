namespace eval suksize::benches {
    variable names {ota_ac ota_noise ota_op}
}

# LOAD OF THE FIRST OP-AMP

# The integrating capacitor at the largest trim code and high MiM density, with the next
# integrator's input resistor and the a1 summing resistor in parallel.
proc suksize::benches::ota_load {design} {
    set fs [suksize::design::value $design {loop fs}]
    set c1 1.0
    if {[dict exists $design coefficients c1]} {
        set c1 [suksize::design::value $design {coefficients c1}]
    }
    set r_in [suksize::design::value $design {network r_in}]
    set rc_low [suksize::design::value $design {network rc_low}]
    set cap_high [suksize::design::value $design {network cap_high}]
    set r_next [suksize::design::value $design {network r_next}]
    set r_sum [suksize::design::value $design {network r_sum1}]
    foreach {name value} [list fs $fs c1 $c1 r_in $r_in rc_low $rc_low cap_high $cap_high r_next $r_next r_sum1 $r_sum] {
        if {$value <= 0} {
            suksize::fail "design value $name must be positive, not $value"
        }
    }
    set c_nominal [expr {1.0 / ($fs * $c1 * $r_in)}]
    set c_load [expr {$c_nominal / $rc_low * $cap_high}]
    set r_load [expr {$r_next * $r_sum / ($r_next + $r_sum)}]
    return [dict create c_nominal $c_nominal c_load $c_load r_load $r_load]
}

# DECKS

proc suksize::benches::fixture {load ibias} {
    set cl [format %.4g [dict get $load c_load]]
    set rl [format %.4g [dict get $load r_load]]
    return [string map [list @CL@ $cl @RL@ $rl @IB@ [format %.4g $ibias]] {
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IB vdd ibn @IB@
XDUT vdd 0 inp inn outp outn vcm ibn ota

* DC feedback only; the inductors open the loop above a fraction of a hertz
LFA outp fa 1e12
LFB outn fb 1e12
RFA fa vcm 1e9 noisy=0
RFB fb vcm 1e9 noisy=0
VIN vin 0 dc 0 ac 1
EINP inp vcm vol='v(fb)-v(vcm)+v(vin)/2'
EINN inn vcm vol='v(fa)-v(vcm)-v(vin)/2'

* first integrator load
RLA outp vcm @RL@ noisy=0
RLB outn vcm @RL@ noisy=0
CLA outp vcm @CL@
CLB outn vcm @CL@
}]
}

proc suksize::benches::deck {name load ibias} {
    set fixture [fixture $load $ibias]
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
print ugb_mhz pm_deg
}
        }
        ota_noise {
            set title "* ota input-referred noise density at 1 MHz"
            set control {
noise v(outp,outn) vin lin 1 1e6 1e6
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
}
        }
        ota_op {
            set title "* ota operating point and supply current"
            set control {
op
let i_supply_ua = -i(vdd)*1e6
let vocm_mv = ((v(outp)+v(outn))/2-v(vcm))*1e3
let vod_mv = (v(outp)-v(outn))*1e3
print i_supply_ua vocm_mv vod_mv
}
        }
        default {
            suksize::fail "unknown bench $name"
        }
    }
    return "$title\n$fixture\n.control$control.endc\n.end\n"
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
    set load [ota_load $design]
    set ibias [suksize::design::value $design {ota ota ibias}]
    set dir [suksize::build_dir $name benches]
    variable names
    foreach bench $names {
        suksize::write_file [file join $dir $bench.sp] [deck $bench $load $ibias]
        puts "wrote [file join build $name benches $bench.sp]"
    }
}
