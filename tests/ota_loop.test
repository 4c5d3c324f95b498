package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

set design [suksize::design::read designs/ctdsm.tcl]
set setup [suksize::cells::ota::setup $design]
set deck [suksize::cells::ota::deck ota_ac $setup]
set work [file join build test ota_loop]
file delete -force $work
set corner {tt 27 1.8 nom nom}

proc loop_figures {name text netlist} {
    global corner work
    return [suksize::figures_of_run $name $work $text $corner $netlist]
}

proc suksize::figures_of_run {name work text corner netlist} {
    return [suksize::spice::figures_of $name [file join $work $name] \
        [suksize::benches::standalone $text $corner [file normalize $netlist]]]
}

# The same stand-in with the loop opened at its inputs: the probe becomes the drive, and each
# virtual ground carries a copy of the input capacitance, which is exact for the stand-in.
proc opened {text} {
    set text [string map {
        "VZP inp ap dc 0 ac 0.5" "VZP inp vcm dc 0 ac 0.5\nCRA ap 0 0.3p"
        "VZN inn an dc 0 ac 0.5 180" "VZN inn vcm dc 0 ac 0.5 180\nCRB an 0 0.3p"
    } $text]
    set start [string first "\nac dec" $text]
    set stop [string first ".endc" $text]
    set control {
ac dec 40 10 10g
let loop = -(v(ap)-v(an))/(v(inp)-v(inn))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_hz when loop_db=0 fall=last
meas ac phase_loop find loop_phase when loop_db=0 fall=last
let loop_mhz = loop_hz/1e6
let pm_deg = 180+phase_loop
echo "loop_mhz = $&loop_mhz"
echo "pm_deg = $&pm_deg"
}
    return "[string range $text 0 $start]$control[string range $text $stop end]"
}

# BENCH AGAINST A SECOND SIMULATION

test loop-double-injection "the probed loop gain equals the opened loop's on a linear stand-in" -body {
    set probed [loop_figures probed $deck tests/cases/ota_standin.spice]
    set opened [loop_figures opened [opened $deck] tests/cases/ota_standin.spice]
    list [expr {abs([dict get $probed loop_mhz] / [dict get $opened loop_mhz] - 1) < 0.005}] \
        [expr {abs([dict get $probed pm_deg] - [dict get $opened pm_deg]) < 0.5}] \
        [expr {[dict get $probed ugb_mhz] > [dict get $probed loop_mhz]}]
} -result {1 1 1}

test loop-voltage-alone "the voltage injection alone misses the stand-in's loop by more than the bench's tolerance" -body {
    set text [string map {"let loop = (voltage_loop*current_loop-1)/(voltage_loop+current_loop+2)" "let loop = voltage_loop"} $deck]
    set voltage [loop_figures voltage $text tests/cases/ota_standin.spice]
    set opened [loop_figures opened2 [opened $deck] tests/cases/ota_standin.spice]
    expr {abs([dict get $voltage loop_mhz] / [dict get $opened loop_mhz] - 1) > 0.005
        || abs([dict get $voltage pm_deg] - [dict get $opened pm_deg]) > 0.5}
} -result 1

test loop-positive "a stand-in whose output sense is inverted shows no phase margin" -body {
    set inverted [loop_figures inverted $deck tests/cases/ota_standin_inverted.spice]
    expr {![dict exists $inverted pm_deg] || [dict get $inverted pm_deg] < 0 || [dict get $inverted pm_deg] > 180}
} -result 1

cleanupTests
