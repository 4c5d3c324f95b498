package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize

# FIXTURES

set command [file join $root bin suksize]
set design_file [file join $root tests cases integrator_layout.tcl]
set ota_sizes [file join $root tests cases ota_sizes_probe.tcl]
set int1_sizes [file join $root tests cases integrator_layout_sizes.tcl]
set output [file join $root build integrator_layout]
set design [suksize::design::read $design_file]

proc run {args} {
    set status [catch {exec [info nameofexecutable] $::command {*}$args 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    return [list $status $text]
}

proc draw_ota {} {
    run layout $::design_file ota -sizes $::ota_sizes
}

proc labels {path} {
    set names {}
    foreach line [split [suksize::read_file $path] \n] {
        if {[string match rlabel* $line] || [string match flabel* $line]} {
            lappend names [lindex $line end]
        }
    }
    return $names
}

proc bound_int1 {} {
    suksize::cell::instance integrator $::design int1
    suksize::layout::bind integrator int1
    return [suksize::cell::read_sizes integrator $::int1_sizes]
}

proc sequence {row} {
    lmap element [dict get $row elements] {dict get $element device}
}

# Magic-side procs read their rules from a variable that the layout script sets
namespace eval suksize::layout::magic [list variable rules $suksize::layout::rules]

proc strap {net from to} {
    dict create net $net from $from from_width 0.34 to $to to_width 0.34
}

# FLOORPLAN

test integrator-layout-1.1 {resistors and capacitors keep their mirrored order with dummies at both ends} -body {
    set sizes [bound_int1]
    set result {}
    foreach row [suksize::layout::plan $sizes] {
        if {[dict get $row kind] in {xres mim}} {
            lappend result [sequence $row]
        }
    }
    set result
} -result {{RX1 RIA1 RIB1 RDA1 RDB1 RDB2 RDA2 RIB2 RIA2 RX2} {CX1 CU2A CU1B CU0A CFA CFB CU0B CU1A CU2B CX2}}

test integrator-layout-1.2 {the trunk column opens with the op-amp's nets in the op-amp's own order} -body {
    set sizes [bound_int1]
    lassign [suksize::layout::trunks [suksize::layout::channels [suksize::layout::plan $sizes]]] left right
    list [lrange $left 0 5] [expr {"OUTN" in $right}]
} -result {{vgp VDD vgn VSS IBN VCM} 1}

test integrator-layout-1.3 {a riser that meets the trunk of another net ends on a lower strap} -body {
    lmap strap [suksize::layout::magic::strap_order [list [strap OUTN 40.0 20.0] [strap OUTP 20.2 60.0]]] {dict get $strap net}
} -result {OUTP OUTN}

test integrator-layout-1.4 {straps whose risers meet each other's trunks fail and name both nets} -body {
    suksize::layout::magic::strap_order [list [strap OUTN 40.0 20.0] [strap OUTP 20.2 40.1]]
} -returnCodes error -result {the straps of OUTN, OUTP cross each other's risers}

# SUBCELL VIEWS

test integrator-layout-2.1 {an integrator whose op-amp has no layout fails and names the missing GDS} -setup {
    file delete -force [file join $output ota] [file join $output int1]
} -body {
    list {*}[run layout $design_file int1 -sizes $int1_sizes] [file exists [file join $output int1 int1.gds]]
} -match glob -result {1 {suksize: error: int1 is drawn around ota, and build/integrator_layout/ota/ota.gds does not exist; run 'bin/suksize layout * ota' first} 0}

test integrator-layout-2.2 {an op-amp GDS that holds no op-amp fails with the reason} -setup {
    file delete -force [file join $output int1]
    suksize::write_file [file join $output ota ota.gds] "not a layout\n"
} -body {
    list {*}[run layout $design_file int1 -sizes $int1_sizes] [file exists [file join $output int1 int1.gds]]
} -match glob -result {1 {suksize: error: Magic failed (exit 1) on build/integrator_layout/int1/int1_layout.tcl: */build/integrator_layout/ota/ota.gds holds no cell ota; see build/integrator_layout/int1/int1_layout.log} 0}

test integrator-layout-2.3 {a cell that names a subcell the design lacks is refused} -body {
    set sizes [bound_int1]
    set suksize::layout::subcells {XA ota9 {VDD VSS vgp vgn OUTP OUTN VCM IBN}}
    catch {suksize::layout::views $design} message
    set message
} -result {int1 places ota9 as XA, and design */integrator_layout.tcl has no cell ota9} -match glob

# DRAWN

test integrator-layout-3.1 {the integrator places the op-amp's GDS as XA and labels its ports and probed nets} -setup {
    file delete -force [file join $output int1]
    draw_ota
} -body {
    set status [run layout $design_file int1 -sizes $int1_sizes]
    set mag [file join $output int1 int1.mag]
    set found [labels $mag]
    set wanted [concat [suksize::cell::get integrator ports] {vgp vgn u0a u0b u1a u1b u2a u2b}]
    list [lindex $status 0] [file exists [file join $output int1 int1.gds]] \
        [regexp {\nuse ota +XA \.\./ota\n} [suksize::read_file $mag]] \
        [lmap net $wanted {expr {$net in $found ? [continue] : $net}}]
} -result {0 1 1 {}}

test integrator-layout-3.2 {the merged extraction keeps the schematic's port order and the probed names} -setup {
    if {![file exists [file join $output int1 int1.gds]]} {
        draw_ota
        run layout $design_file int1 -sizes $int1_sizes
    }
} -body {
    set status [run extract $design_file int1]
    set text [suksize::read_file [file join $output int1 int1_merged.spice]]
    regexp -line {^\.subckt int1 (.*)$} $text -> ports
    list [lindex $status 0] [expr {$ports eq [suksize::cell::get integrator ports]}] \
        [lmap net {vgp vgn u0a u2b} {regexp " $net " $text}]
} -result {0 1 {1 1 1 1}}

file delete -force $output
cleanupTests
