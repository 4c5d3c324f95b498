package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
suksize::layout::bind ota

# FIXTURES

set command [file join $root bin suksize]
set design [file join $root tests cases layout_design.tcl]
set probe [file join $root tests cases ota_sizes_probe.tcl]
set large [file join $root tests cases layout_sizes_large.tcl]
set folded [file join $root tests cases layout_sizes_folded.tcl]
set scratch [suksize::build_dir test layout]
set output [file join $root build layout_test ota]

proc run_layout {args} {
    set status [catch {exec [info nameofexecutable] $::command layout $::design {*}$args 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    return [list $status $text]
}

proc sizes_file {name text} {
    set path [file join $::scratch $name]
    suksize::write_file $path $text
    return $path
}

proc edited_sizes {name change} {
    set sizes [suksize::read_file $::probe]
    foreach {path value} $change {
        if {$value eq "-"} {
            dict unset sizes {*}$path
        } else {
            dict set sizes {*}$path $value
        }
    }
    set lines {}
    dict for {device entry} $sizes {
        lappend lines [list $device $entry]
    }
    return [sizes_file $name [join $lines \n]\n]
}

proc fingers {row args} {
    set result {}
    foreach name $args {
        foreach element [dict get $row elements] {
            if {[dict get $element device] eq $name} {
                lappend result [dict get $element fingers]
                break
            }
        }
    }
    return $result
}

proc sequence {row} {
    set names {}
    foreach element [dict get $row elements] {
        lappend names [dict get $element device]
    }
    return $names
}

set probe_sizes [suksize::cell::read_sizes ota $probe]

# SIZES FILE

test layout-1.1 {a missing sizes file fails and names the file} -body {
    run_layout -sizes [file join $scratch absent.tcl]
} -match glob -result {1 {suksize: error: sizes file */absent.tcl does not exist}}

test layout-1.2 {a garbled sizes file fails with a clear error} -body {
    run_layout -sizes [sizes_file garbled.tcl "MB \{kind nfet w 4\nM0"]
} -match glob -result {1 {suksize: error: sizes file * is not a list of name {kind .. w .. l .. m ..} pairs}}

test layout-1.3 {a device missing from the sizes is named} -body {
    run_layout -sizes [edited_sizes missing.tcl {M5B -}]
} -match glob -result {1 {suksize: error: * no entry for device M5B}}

test layout-1.4 {a width that is not a number is named} -body {
    run_layout -sizes [edited_sizes text.tcl {{M7 w} wide}]
} -match glob -result {1 {suksize: error: * w of M7 is not a number: 'wide'}}

test layout-1.5 {a resistor width outside the kit fails} -body {
    run_layout -sizes [edited_sizes width.tcl {{RZA w} 1.0}]
} -match glob -result {1 {suksize: error: *RZA: res_xhigh_po has no width 1.0 um}}

test layout-1.6 {too few dummies for the cross-quad fail and name the dummy} -body {
    run_layout -sizes [edited_sizes dummies.tcl {{MD1 m} 2}]
} -match glob -result {1 {suksize: error: MD1 has m 2; the cross-quad of M1A and M1B needs at least 4 dummies*}}

test layout-1.7 {a matched pair of unequal m fails} -body {
    run_layout -sizes [edited_sizes unequal.tcl {{M6B m} 6}]
} -match glob -result {1 {suksize: error: matched pair M6A and M6B need the same m, not 8 and 6}}

test layout-1.8 {a wrong option is refused} -body {
    run_layout -size $probe
} -result {1 {suksize: error: usage: suksize layout DESIGN ?CELL? ?-sizes FILE?}}

# FLOORPLAN

test layout-2.1 {the input pair is a cross-quad of two-finger units with a dummy at each row end} -body {
    set rows {}
    foreach row [suksize::layout::plan $probe_sizes] {
        if {"M1A" in [sequence $row]} {
            lappend rows $row
        }
    }
    list [sequence [lindex $rows 0]] [sequence [lindex $rows 1]] [fingers [lindex $rows 0] M1A MD1]
} -result {{MD1 M1A M1B MD1} {MD1 M1B M1A MD1} {2 1}}

test layout-2.2 {matched loads are interleaved} -body {
    set result {}
    foreach row [suksize::layout::plan $probe_sizes] {
        foreach pair {{M6A M6B} {M3A M3B}} {
            set names [lmap name [sequence $row] {expr {$name in $pair ? $name : [continue]}}]
            if {[llength $names]} {
                lappend result $names
            }
        }
    }
    set result
} -result {{M6A M6B M6B M6A M6A M6B M6B M6A} {M3A M3B M3B M3A}}

test layout-2.3 {every device is placed with all its fingers} -body {
    set count [dict create]
    foreach row [suksize::layout::plan $probe_sizes] {
        foreach element [dict get $row elements] {
            dict incr count [dict get $element device] [dict get $element fingers]
        }
    }
    set wrong {}
    dict for {name size} $probe_sizes {
        set units [expr {[dict get $size kind] in {nfet pfet} ? [dict get $size m] : 1}]
        if {![dict exists $count $name] || [dict get $count $name] != $units} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test layout-2.4 {a long resistor is cut into an odd number of segments that add up to its length} -body {
    lassign [suksize::layout::unit_of R1A $probe_sizes] unit generator parameters segments
    list $generator $segments [expr {$segments * [dict get $parameters l]}]
} -result {sky130_fd_pr__res_xhigh_po_0p35 7 70.0}

test layout-2.5 {an odd count, a short gate or a tied dummy keeps single-finger units} -body {
    set sizes [dict merge $probe_sizes {M13 {kind nfet w 4 l 0.5 m 3} M7 {kind nfet w 4 l 0.15 m 2}}]
    lmap name {M0A M13 M7 MD1} {suksize::layout::fingers $name $sizes}
} -result {2 1 1 1}

test layout-2.6 {the dummies that the sizer asks for fill every row end of the cross-quad} -body {
    set result {}
    foreach m {4 16 48} {
        set sizes [dict merge $probe_sizes [list M1A [list kind nfet w 5 l 0.5 m $m] M1B [list kind nfet w 5 l 0.5 m $m]]]
        dict set sizes MD1 m [suksize::layout::quad_dummies ota M1A $sizes]
        set ends 0
        foreach row [suksize::layout::plan $sizes] {
            set names [sequence $row]
            if {"M1A" in $names} {
                incr ends [expr {[lindex $names 0] eq "MD1"}]
                incr ends [expr {[lindex $names end] eq "MD1"}]
            }
        }
        lappend result [expr {$ends == [dict get $sizes MD1 m]}]
    }
    set result
} -result {1 1 1}

# CHANNELS

test layout-3.1 {the stage-1 nodes share no channel with the tail or a supply, the outputs none with the tail or an input} -body {
    set wrong {}
    foreach sizes [list $probe_sizes [suksize::cell::read_sizes ota $large] [suksize::cell::read_sizes ota $folded]] {
        foreach tracks [suksize::layout::channels [suksize::layout::plan $sizes]] {
            foreach {nets others} {{o1a o1b} {tail VSS VDD} {OUTP OUTN} {tail INP INN}} {
                foreach net $nets {
                    foreach other $others {
                        if {$net in $tracks && $other in $tracks} {
                            lappend wrong $net/$other
                        }
                    }
                }
            }
        }
    }
    lsort -unique $wrong
} -result {}

test layout-3.2 {a net that reaches a channel on metal 2 takes the track next to its row} -body {
    suksize::layout::channel_tracks {{o1a m1} {tail m2} {INP m1}} {{VDD m2} {o1a m1} {cm1 m1}}
} -result {tail INP o1a cm1 VDD}

test layout-3.3 {of two metal-2 nets from one row the first takes the track next to the row and the other an inner one} -body {
    list [suksize::layout::channel_tracks {{sa m2} {sb m2} {INP m1}} {}] [suksize::layout::channel_tracks {} {{sa m2} {sb m2} {INP m1}}]
} -result {{sa sb INP} {INP sb sa}}

test layout-3.4 {the right trunk column mirrors the left for the second nets of matched pairs} -body {
    suksize::layout::right_column
} -result {OUTN zb o1b}

# MAGIC SCRIPT

set script [suksize::layout::magic_script $probe_sizes]

test layout-4.1 {the script draws a p-tap ring round the whole and an n-tap ring round the n-well} -body {
    list [regexp {\n\s*ring p 0\.0 0\.0 } $script] [regexp {\n\s*ring n } $script] \
        [regexp {tap_band \$well} $script] [regexp {rect nwell } $script]
} -result {1 1 1 1}

test layout-4.2 {the script labels every port on metal 3 in the port order} -body {
    list [regexp {\nset ports \{([^\}]*)\}} $script -> ports] $ports \
        [regexp {label \$net n m3\s+port make \$index} $script]
} -result [list 1 [suksize::cell::get ota ports] 1]

test layout-4.3 {every device is drawn by a kit generator} -body {
    regexp {\nset units \{\n(.*?)\n\}\n} $script -> units
    set generators {}
    foreach {unit spec} $units {
        lappend generators [lindex $spec 0]
    }
    list [lsort -unique $generators] [regexp {sky130::\$\{generator\}_draw} $script]
} -result {{sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_5p73} 1}

# MAGIC FAILURE

test layout-5.1 {a failing Magic ends the command with an error and no layout} -body {
    set bin [file join $scratch fake_bin]
    file mkdir $bin
    suksize::write_file [file join $bin magic] "#!/bin/sh\necho 'magic: broken on purpose'\nexit 3\n"
    file attributes [file join $bin magic] -permissions 0755
    set status [catch {exec env PATH=$bin:$::env(PATH) [info nameofexecutable] $command layout $design \
        -sizes $probe 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    list $status $text [file exists [file join $output ota.gds]]
} -match glob -result {1 {suksize: error: Magic failed (exit 3) on build/layout_test/ota/ota_layout.tcl; see build/layout_test/ota/ota_layout.log} 0}

# BALANCED TRACKS

test balanced-pair-outside "a mirrored pair takes the outer tracks, other nets the middle" -body {
    set saved $suksize::layout::mirrored
    set suksize::layout::mirrored {outp outn xp xn}
    set result [suksize::layout::balanced {a outp ck outn b}]
    set suksize::layout::mirrored $saved
    set result
} -result {outp a ck b outn}

test balanced-pair-reversed "a pair met second half first is placed the same way round" -body {
    set saved $suksize::layout::mirrored
    set suksize::layout::mirrored {outp outn xp xn}
    set result [suksize::layout::balanced {xn outn ck outp xp}]
    set suksize::layout::mirrored $saved
    set result
} -result {xn outn ck outp xp}

test balanced-half-pair "a net whose partner is not in the channel stays in the middle" -body {
    set saved $suksize::layout::mirrored
    set suksize::layout::mirrored {outp outn}
    set result [suksize::layout::balanced {outp ck}]
    set suksize::layout::mirrored $saved
    set result
} -result {outp ck}

cleanupTests
