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
set targets [suksize::size::targets $design]
set setup [suksize::benches::setup $design]
set ibias [dict get $targets ibias]
set limit [dict get $targets sat_margin]
set sizes [suksize::read_file $sizes_file]
set work [file join build test ota_op]
file delete -force $work

proc margins_at {corner} {
    global netlist setup work
    return [suksize::size::simulated_margins $netlist $corner $setup [file join $work [join $corner _]]]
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
# and where the pair's Vds is least for an NMOS second stage (ff hot, high supply).
foreach corner {{ss -40 1.62} {ff 125 1.98} {tt 27 1.8}} {
    test saturation-[join $corner _] "every transistor in saturation at [suksize::size::corner_name $corner]" -body {
        described [suksize::size::check_margins [margins_at $corner] $limit]
    } -result {}
}

# The table estimate of each margin against the simulated one, close enough to catch a
# swapped node or a factor of 2.
test table-against-simulation "table margins lie within 60 mV of the simulated ones at ss, -40 C, 1.62 V" -body {
    set corner {ss -40 1.62}
    set simulated [margins_at $corner]
    set estimated [suksize::size::table_margins $sizes [suksize::size::currents_of $sizes $ibias] $corner]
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

test missing-netlist "a missing netlist fails" -body {
    suksize::size::simulated_margins build/test/none.spice {tt 27 1.8} $setup [file join $work missing]
} -returnCodes error -match glob -result {*ngspice failed*}

cleanupTests
