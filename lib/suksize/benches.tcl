namespace eval suksize::benches {}

# DECKS

# The same deck with models, temperature, supply and netlist, for runs of our own.
proc suksize::benches::standalone {body corner netlist} {
    lassign $corner process temp vdd res cap ibias
    if {$res eq ""} {
        set res nom
        set cap nom
    }
    if {$ibias ne ""} {
        if {![regsub {\n\.param ibias=[^\n]*} $body "\n.param ibias=$ibias" body]} {
            suksize::fail "deck has no .param ibias line to set"
        }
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
    set design [suksize::design::read [suksize::design_file [lindex $args 0]]]
    set name [dict get $design design]
    set decks [dict create]
    set types [lsort -unique [lmap entry [suksize::cell::of_design $design] {lindex $entry 0}]]
    foreach type $types {
        dict for {bench text} [suksize::cell::call $type benches $design] {
            if {[dict exists $decks $bench]} {
                suksize::fail "two cells write a bench named $bench"
            }
            dict set decks $bench $text
        }
    }
    set dir [suksize::build_dir $name benches]
    dict for {bench text} $decks {
        suksize::write_file [file join $dir $bench.sp] $text
        puts "wrote [file join build $name benches $bench.sp]"
    }
}
