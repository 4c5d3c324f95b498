namespace eval suksize::guard {
    variable rule [file join $suksize::root rules guard_rings.tcl]
    variable magic_timeout 300
}

# COMMAND LINE

proc suksize::guard::main {args} {
    if {[llength $args] ni {1 2}} {
        suksize::fail "usage: suksize guard DESIGN ?CELL?"
    }
    lassign $args design_arg only
    set design [suksize::design::read [suksize::design_file $design_arg]]
    set failed {}
    foreach entry [suksize::cell::chosen $design $only] {
        lassign $entry type cell
        suksize::cell::instance $type $design $cell
        set dir [suksize::build_dir [dict get $design design] $cell]
        set gds [file join $dir $cell.gds]
        set result [run_rule $gds $cell [suksize::cell::get $type guards] [file join $dir guard]]
        set report [file join $dir guard_rings.txt]
        suksize::write_file $report [report $cell $gds $result]
        puts "wrote [suksize::relative $report]"
        switch -- [dict get $result verdict] {
            pass {}
            fail {
                set reasons {}
                foreach group [dict get $result groups] {
                    lassign $group title outcome detail
                    if {$outcome ne "pass"} {
                        lappend reasons "$title: $detail"
                    }
                }
                lappend failed "$cell ([join $reasons {; }])"
            }
            error {
                lappend failed "$cell (the rule stopped: [dict get $result message])"
            }
        }
    }
    if {[llength $failed]} {
        suksize::fail "guard-ring rule failed on [join $failed {, }]"
    }
}

# RULE IN MAGIC

# Run the rule on one cell in a fresh run folder: {verdict groups message log}, where verdict is
# pass, fail or error and each group is {title pass|fail detail}. Output that does not read as
# the rule's lines, or a verdict that disagrees with them, stops the command.
proc suksize::guard::run_rule {gds cell marks dir} {
    variable rule
    variable magic_timeout
    if {![file readable $rule]} {
        suksize::fail "guard-ring rule $rule not readable"
    }
    set dir [file normalize $dir]
    file delete -force $dir
    file mkdir $dir

    set script [file join $dir guard_rings_run.tcl]
    set text "# Guard-ring rule run, written by bin/suksize guard; run in Magic with the sky130A rc file.\n"
    append text "if {\[catch {source [list [file normalize $rule]]} message\]} {\n"
    append text "    puts \"guard_rings: error: \$message\"\n"
    append text "    exit 2\n"
    append text "}\n"
    append text "guard_rings::main [list [file normalize $gds] $cell $marks $dir]\n"
    suksize::write_file $script $text

    set log [file join $dir guard_rings.log]
    set code [suksize::run_magic $dir $script $log $magic_timeout]
    if {$code ni {0 1 2}} {
        suksize::fail "Magic failed (exit $code) on the guard-ring rule; see [suksize::relative $log]"
    }
    set result [parse [suksize::read_file $log] $log]
    dict set result log $log

    # Exit status and lines must agree
    set verdict [dict get $result verdict]
    set expected [dict get {pass 0 fail 1 error 2} $verdict]
    if {$code != $expected} {
        suksize::fail "the guard-ring rule printed verdict $verdict but left Magic with exit $code; see [suksize::relative $log]"
    }
    set outcomes [lmap group [dict get $result groups] {lindex $group 1}]
    if {$verdict eq "pass" && ([llength $outcomes] == 0 || "fail" in $outcomes)} {
        suksize::fail "the guard-ring rule passed without a passing line for every group; see [suksize::relative $log]"
    }
    if {$verdict eq "fail" && "fail" ni $outcomes} {
        suksize::fail "the guard-ring rule failed without naming a failing group; see [suksize::relative $log]"
    }
    return $result
}

# The rule's lines from a Magic log; Magic's own lines lack the prefix.
proc suksize::guard::parse {text log} {
    set groups {}
    set verdict ""
    set message ""
    foreach line [split $text \n] {
        if {![string match guard_rings:* $line]} {
            continue
        }
        if {$verdict ne ""} {
            suksize::fail "the guard-ring rule printed after its verdict: '$line'; see [suksize::relative $log]"
        }
        if {[regexp {^guard_rings: verdict (pass|fail)$} $line -> verdict]} {
            continue
        }
        if {[regexp {^guard_rings: error: (.+)$} $line -> message]} {
            set verdict error
        } elseif {[regexp {^guard_rings: ([^:]+): (pass|fail): (.+)$} $line -> title outcome detail]} {
            lappend groups [list $title $outcome $detail]
        } else {
            suksize::fail "unparsed line from the guard-ring rule: '$line'; see [suksize::relative $log]"
        }
    }
    if {$verdict eq ""} {
        suksize::fail "the guard-ring rule printed no verdict line; see [suksize::relative $log]"
    }
    return [dict create verdict $verdict groups $groups message $message]
}

# REPORT

proc suksize::guard::report {cell gds result} {
    variable rule
    set text "Guard rings of $cell, written by bin/suksize guard\n"
    append text "Rule: [suksize::relative $rule], run in Magic on [suksize::relative $gds]\n\n"
    foreach group [dict get $result groups] {
        lassign $group title outcome detail
        append text "$outcome  $title: $detail\n"
    }
    if {[dict get $result verdict] eq "error"} {
        append text "error  [dict get $result message]\n"
    }
    append text "\nVerdict: [dict get $result verdict]\n"
    return $text
}
