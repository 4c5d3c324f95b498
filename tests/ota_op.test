package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

# The op-amp as the flow built it: xschem's netlist and the sizer's sizes
set netlist build/ctdsm/ota/ota.spice
set sizes_file build/ctdsm/ota/sizes.tcl
foreach needed [list $netlist $sizes_file build/tables/done] {
    if {![file exists $needed]} {
        puts stderr "ota_op.test: $needed is missing; run make schematic first"
        exit 1
    }
}
set design [suksize::design::read designs/ctdsm.tcl]
set targets [suksize::cells::ota::targets $design]
set setup [suksize::cells::ota::setup $design]
set ibias [dict get $targets ibias]
set limit [dict get $targets sat_margin]
set sizes [suksize::read_file $sizes_file]
set work [file join build test ota_op]
file delete -force $work

proc margins_at {corner} {
    global netlist setup work
    return [suksize::cells::ota::simulated_margins $netlist $corner $setup [file join $work [join $corner _]]]
}

proc described {failing} {
    set words {}
    foreach entry $failing {
        lassign $entry device margin
        lappend words [format "%s %.0f mV" $device [expr {$margin * 1e3}]]
    }
    return [join $words ", "]
}

# Every transistor stays 50 mV into saturation where headroom is least (ss cold, low supply)
# and where the pair's Vds is least for an NMOS second stage (ff hot, high supply), with VCM
# at 0.8 V and at both ends of the bias. The tail is tightest at 13 uA.
foreach corner {{ss -40 1.62} {ff 125 1.98} {tt 27 1.8} {ss -40 1.62 {} {} 13e-6} {ss -40 1.62 {} {} 7e-6}
        {ff 125 1.98 {} {} 13e-6} {ff 125 1.98 {} {} 7e-6}} {
    test saturation-[join $corner _] "every transistor in saturation at [suksize::size::corner_name $corner]" -body {
        described [suksize::size::check_margins [margins_at $corner] $limit]
    } -result {}
}

# The table estimate of each margin against the simulated one, close enough to catch a
# swapped node or a factor of 2.
test table-against-simulation "table margins lie within 60 mV of the simulated ones at ss, -40 C, 1.62 V" -body {
    set corner {ss -40 1.62}
    set simulated [margins_at $corner]
    set estimated [suksize::cells::ota::table_margins $sizes [suksize::cells::ota::currents_of $sizes $ibias] $corner [dict get $targets vcm]]
    set far {}
    dict for {device entry} $estimated {
        lassign $entry vds vdsat
        lassign [dict get $simulated $device] sim_vds sim_vdsat
        set difference [expr {($vds - $vdsat) - ($sim_vds - $sim_vdsat)}]
        if {abs($difference) > 0.06} {
            lappend far [format "%s %+.0f mV" $device [expr {$difference * 1e3}]]
        }
    }
    join $far ", "
} -result {}

# The slew rate against I/C: with the pair switched, half the tail current charges each Miller
# capacitor, so each output moves at Itail/(2 Cc). The tail comes from the mirror ratio and the
# capacitor from the netlist's MiM size, at tt, 27 C, 1.8 V, 10 uA.
test slew-against-tail "the slew rate lies within 20 % of Itail/(2 Cc) from the netlist" -body {
    set tail [dict get [suksize::cells::ota::currents_of $sizes $ibias] M0]
    if {![regexp -line {^XCCA .*\mW=([0-9.]+) L=([0-9.]+)} [suksize::read_file $netlist] -> width length]} {
        error "no Miller capacitor CCA in $netlist"
    }
    set cc [suksize::size::mim_value [list w $width l $length]]
    set expected [expr {$tail / (2.0 * $cc) / 1e6}]
    set deck [suksize::benches::standalone [suksize::cells::ota::deck ota_slew $setup] {tt 27 1.8} $netlist]
    set dir [suksize::spice::prepare [file join $work slew] $deck]
    set figures [suksize::figures [dict get [suksize::spice::run_all [list [list slew $dir]] 1 0] slew]]
    set ratio [expr {[dict get $figures sr_v_us] / $expected}]
    puts [format "slew rate %.1f V/us against Itail/(2 Cc) = %.1f V/us (tail %.1f uA, Cc %.3f pF)" \
        [dict get $figures sr_v_us] $expected [expr {$tail * 1e6}] [expr {$cc * 1e12}]]
    expr {$ratio > 0.8 && $ratio < 1.25}
} -result 1

test missing-netlist "a missing netlist fails" -body {
    suksize::cells::ota::simulated_margins build/test/none.spice {tt 27 1.8} $setup [file join $work missing]
} -returnCodes error -match glob -result {*ngspice failed*}

cleanupTests
