package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
suksize::layout::bind ota

# FIXTURES

set command [file join $root bin suksize]
set cases [file join $root tests cases]
set built [file join $root build ctdsm ota]
set scratch [file join $root build test guard]
set marks $suksize::layout::guards
file delete -force $scratch [file join $root build guard_test]
file mkdir $scratch

# The op-amp's layout script copied to its own folder, patched if asked, and drawn in Magic
proc draw {name {patch ""}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set script [file join $dir ota_layout.tcl]
    file copy -force [file join $::built ota_layout.tcl] $script
    if {$patch ne ""} {
        exec patch --batch --silent --no-backup-if-mismatch $script [file join $::cases $patch]
    }
    suksize::layout::run_magic $dir ota_layout.tcl
    return $dir
}

proc rule {gds {cell ota} {marks ""}} {
    if {$marks eq ""} {
        set marks $::marks
    }
    return [suksize::guard::run_rule $gds $cell $marks [file join [file dirname $gds] rule]]
}

# Verdict, then title and reasons of every failing group, or the message of a stopped rule
proc outcome {result} {
    set lines [list [dict get $result verdict]]
    foreach group [dict get $result groups] {
        lassign $group title verdict detail
        if {$verdict ne "pass"} {
            lappend lines "$title: $detail"
        }
    }
    if {[dict get $result verdict] eq "error"} {
        lappend lines [dict get $result message]
    }
    return $lines
}

proc drawn_rule {name patch} {
    return [outcome [rule [file join [draw $name $patch] ota.gds]]]
}

proc run_guard {args} {
    set status [catch {exec [info nameofexecutable] $::command guard {*}$args 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    return [list $status $text]
}

proc stand_in {cell} {
    set saved $suksize::guard::rule
    set suksize::guard::rule [file join $::cases guard_rule_stand_in.tcl]
    set failed [catch {rule [file join $::scratch stand_in ota.gds] $cell} message]
    set suksize::guard::rule $saved
    return [list $failed $message]
}

# MARKS

test guard-1.1 {the p ring guards every row kind of the floorplan and the n ring the pmos rows} -body {
    set kinds [lsort -unique [lmap row $suksize::layout::floorplan {lindex $row 0}]]
    set result {}
    foreach mark $marks {
        lassign $mark tap net names
        lappend result $tap $net [expr {[lsort $names] eq $kinds ? "all" : $names}]
    }
    set result
} -result {p VSS all n VDD pmos}

test guard-1.2 {the test patches are drawn for a closed diffusion and a 1 um contact limit} -body {
    set interp [interp create]
    $interp eval [list source [file join $root rules guard_rings.tcl]]
    set limits [$interp eval {list $guard_rings::diffusion_gap $guard_rings::contact_gap}]
    interp delete $interp
    set limits
} -result {0.0 1.0}

# DRAWN RINGS

test guard-2.1 {the op-amp as drawn passes, from an unpatched copy of its layout script} -body {
    drawn_rule drawn ""
} -result {pass}

test guard-2.2 {a slit one grid step wide in the p ring's diffusion fails the p ring as open} -body {
    drawn_rule diffusion_gap guard_diffusion_gap.patch
} -match glob -result {fail {p-tap ring to VSS around * in the cell: tap diffusion open, * at * um reached from outside}}

test guard-2.3 {a missing p ring fails} -body {
    drawn_rule no_p_ring guard_no_p_ring.patch
} -match glob -result {fail {p-tap ring to VSS around * in the cell: tap diffusion open, *}}

test guard-2.4 {a missing n ring fails the n-well's group} -body {
    drawn_rule no_n_ring guard_no_n_ring.patch
} -match glob -result {fail {n-tap ring to VDD around pmos in the nwell at * um: tap diffusion open, pmos at * um reached from outside*}}

test guard-2.5 {a side of the p ring without contacts fails on its contacts alone} -body {
    drawn_rule side_contacts guard_side_contacts.patch
} -match glob -result {fail {p-tap ring to VSS around * in the cell: tap contacts more than 1.0 um apart, * at * um reached from outside}}

test guard-2.6 {a gap of 1.005 um between contact cuts fails} -body {
    drawn_rule contact_gap_wide guard_contact_gap_wide.patch
} -match glob -result {fail {p-tap ring to VSS around * in the cell: tap contacts more than 1.0 um apart, *}}

test guard-2.7 {a gap of 0.995 um between contact cuts passes} -body {
    drawn_rule contact_gap_narrow guard_contact_gap_narrow.patch
} -result {pass}

test guard-2.8 {a p ring that is not wired to VSS fails} -body {
    drawn_rule vss_untied guard_vss_untied.patch
} -match glob -result {fail {p-tap ring to VSS around * in the cell: ring at * um not tied to VSS}}

# INPUTS

test guard-3.1 {a missing layout stops the rule and names the file} -body {
    outcome [rule [file join $scratch missing ota.gds]]
} -match glob -result {error {no layout */build/test/guard/missing/ota.gds}}

test guard-3.2 {a text file in place of the GDS stops the rule} -body {
    set dir [file join $scratch garbled]
    file mkdir $dir
    file copy -force [file join $cases guard_garbled_gds.txt] [file join $dir ota.gds]
    outcome [rule [file join $dir ota.gds]]
} -match glob -result {error {layout */build/test/guard/garbled/ota.gds holds no cell ota}}

test guard-3.3 {a cell without devices of a guarded kind fails and names the kinds} -body {
    set dir [file join $scratch drawn]
    set unit [file rootname [lindex [lsort [glob -tails -directory $dir ota_nfet_*.mag]] 0]]
    set lines [outcome [rule [file join $dir ota.gds] $unit]]
    list [lindex $lines 0] \
        [expr {"p-tap ring to VSS around nmos, xres, mim, pmos: no xres, mim, pmos devices in $unit" in $lines}] \
        [expr {"n-tap ring to VDD around pmos: no pmos devices in $unit" in $lines}]
} -result {fail 1 1}

test guard-3.4 {a mark with an unknown device kind stops the rule} -body {
    outcome [rule [file join $scratch drawn ota.gds] ota {{p VSS {nmos bjt}}}]
} -result {error {guard mark 'p VSS {nmos bjt}' names an unknown device kind bjt}}

test guard-3.5 {a line from the rule that does not parse stops the command} -body {
    stand_in unparsed
} -match glob -result {1 {unparsed line from the guard-ring rule: 'guard_rings: the ring looks fine'; see *}}

test guard-3.6 {a rule that prints no verdict stops the command} -body {
    stand_in silent
} -match glob -result {1 {the guard-ring rule printed no verdict line; see *}}

test guard-3.7 {a verdict that disagrees with the rule's exit status stops the command} -body {
    stand_in disagreeing
} -match glob -result {1 {the guard-ring rule printed verdict pass but left Magic with exit 1; see *}}

# COMMAND LINE

test guard-4.1 {the command takes exactly one design} -body {
    run_guard
} -result {1 {suksize: error: usage: suksize guard DESIGN ?CELL?}}

test guard-4.2 {a design without a layout fails and names the missing file} -body {
    run_guard [file join $cases guard_design.tcl]
} -match glob -result {1 {wrote build/guard_test/ota/guard_rings.txt
suksize: error: guard-ring rule failed on ota (the rule stopped: no layout */build/guard_test/ota/ota.gds)}}

test guard-4.3 {a failing ring fails the command and is named in its report} -body {
    set dir [suksize::build_dir guard_test ota]
    file copy -force [file join $scratch vss_untied ota.gds] [file join $dir ota.gds]
    lassign [run_guard [file join $cases guard_design.tcl]] status text
    set report [suksize::read_file [file join $dir guard_rings.txt]]
    list $status [string match {*not tied to VSS*} $text] [regexp {\nfail  p-tap ring to VSS [^\n]*not tied to VSS} $report] \
        [string match "*\nVerdict: fail\n" $report]
} -result {1 1 1 1}

test guard-4.4 {the op-amp as built passes and its report says so} -body {
    set dir [suksize::build_dir guard_test ota]
    file copy -force [file join $built ota.gds] [file join $dir ota.gds]
    lassign [run_guard [file join $cases guard_design.tcl]] status text
    set report [suksize::read_file [file join $dir guard_rings.txt]]
    list $status $text [regexp -all {\npass  } $report] [string match "*\nVerdict: pass\n" $report]
} -result {0 {wrote build/guard_test/ota/guard_rings.txt} 2 1}

cleanupTests
