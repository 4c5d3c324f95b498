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

# Class-AB quiescent current against the mirror ratios: the replica carries M4A/M3A of the
# pair's current, the sink M15A/M14A of that, and the CMFB's sink the rest of the second stage's
# current, at tt, 27 C, 1.8 V, 10 uA.
test class-ab-rest "the class-AB sink and the CMFB sink carry their mirror ratios' currents within 15 %" -body {
    set hand [suksize::cells::ota::currents_of $sizes $ibias]
    set body [suksize::cells::ota::deck ota_op $setup]
    set lines "op\n"
    foreach {device model} {m15a nfet m6a nfet m5a pfet m4a pfet} {
        append lines "let i_$device = abs(@m.xdut.x$device.msky130_fd_pr__${model}_01v8\[id\])*1e6\necho \"i_$device = \$&i_$device\"\n"
    }
    set from [string first "\nop\nlet i_supply_ua" $body]
    set body "[string range $body 0 $from]$lines[string range $body [string first .endc $body] end]"
    set figures [suksize::spice::figures_of rest [file join $work rest] [suksize::benches::standalone $body {tt 27 1.8} $netlist]]
    set far {}
    foreach device {M15A M6A M5A M4A} {
        set simulated [dict get $figures i_[string tolower $device]]
        set expected [expr {[dict get $hand $device] * 1e6}]
        puts [format "%s %.1f uA against %.1f uA from the mirror ratios" $device $simulated $expected]
        if {abs($simulated / $expected - 1) > 0.15} {
            lappend far $device
        }
    }
    set far
} -result {}

# The excursion figure against a reading of the same waveforms in Tcl
test excursion-against-waveform "the slew bench's excursion equals the largest output common mode read from its waveforms" -body {
    set body [suksize::cells::ota::deck ota_slew $setup]
    set data [file normalize [file join $work excursion wave.txt]]
    set body [string map [list "\n.endc" "\nwrdata $data v(outp) v(outn) v(vcm)\n.endc"] $body]
    set figures [suksize::spice::figures_of excursion [file join $work excursion] [suksize::benches::standalone $body {tt 27 1.8} $netlist]]
    set at [dict get $suksize::cells::ota::slew at]
    set largest 0.0
    foreach line [split [string trim [suksize::read_file $data]] \n] {
        lassign $line time outp - outn - vcm
        if {$time >= $at} {
            set largest [expr {max($largest, abs(($outp + $outn) / 2 - $vcm))}]
        }
    }
    puts [format "excursion %.2f mV in the deck, %.2f mV from the waveforms" [dict get $figures excursion_mv] [expr {$largest * 1e3}]]
    expr {abs([dict get $figures excursion_mv] - $largest * 1e3) < 0.5}
} -result 1

test missing-netlist "a missing netlist fails" -body {
    suksize::cells::ota::simulated_margins build/test/none.spice {tt 27 1.8} $setup [file join $work missing]
} -returnCodes error -match glob -result {*ngspice failed*}

cleanupTests
