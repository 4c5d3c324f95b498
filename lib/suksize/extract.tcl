namespace eval suksize::extract {
    variable magic_timeout 600
}

# COMMAND LINE

proc suksize::extract::main {args} {
    if {[llength $args] ni {1 2}} {
        suksize::fail "usage: suksize extract DESIGN ?CELL?"
    }
    lassign $args design_arg only
    set design [suksize::design::read [suksize::design_file $design_arg] {design}]
    set name [dict get $design design]
    foreach entry [suksize::cell::chosen $design $only] {
        lassign $entry type cell
        suksize::cell::instance $type $design $cell
        set dir [file join $suksize::root build $name $cell]
        set ports [suksize::cell::get $type ports]
        set result [cell $cell [file join $dir $cell.gds] $ports [file join $dir ${cell}_merged.spice]]
        puts [format "%s: %d devices merged from %d, %.1f fF of wiring; wrote %s" $cell \
            [dict get $result devices] [dict get $result drawn] [expr {[dict get $result farads] * 1e15}] \
            [suksize::relative [dict get $result path]]]
    }
}

# ONE CELL

# Extract CELL from GDS into OUTPUT with parallel devices merged; returns a dict of path,
# devices, drawn (devices before merging) and farads.
proc suksize::extract::cell {cell gds ports output} {
    file delete -force $output
    if {![file isfile $gds]} {
        suksize::fail "layout [suksize::relative $gds] does not exist"
    }
    set run [file join [file dirname $output] extract]
    file delete -force $run
    file mkdir $run
    set script [file join $run ${cell}_extract.tcl]
    suksize::write_file $script [magic_script $cell [file normalize $gds]]
    set log [run_magic $run [file tail $script]]

    set flat [file join $run ${cell}_flat]
    foreach suffix {.ext .spice} {
        if {![file exists $flat$suffix]} {
            suksize::fail "Magic wrote no [suksize::relative $flat$suffix]; see [suksize::relative $log]"
        }
    }
    set drawn [drawn_devices [suksize::read_file $flat.ext]]
    set merged [rewrite [suksize::read_file $flat.spice] ${cell}_flat $cell $ports]
    set source [suksize::relative $flat.spice]
    if {[dict get $merged devices] == 0} {
        suksize::fail "Magic found no devices in [suksize::relative $gds]; see [suksize::relative $log]"
    }
    if {[dict get $merged units] != $drawn} {
        suksize::fail "the merged devices of $source add up to [dict get $merged units], but Magic found $drawn; see [suksize::relative $log]"
    }

    set header "* $cell, extracted by Magic from [suksize::relative $gds] with parallel devices merged\n"
    append header "* written by bin/suksize extract; every device has mult equal to its m\n"
    suksize::write_file $output $header[dict get $merged text]
    return [dict create path $output devices [dict get $merged devices] drawn $drawn farads [dict get $merged farads]]
}

proc suksize::extract::drawn_devices {ext} {
    return [regexp -all -line {^device \S+ (?!Ignore|None)} $ext]
}

# MAGIC

proc suksize::extract::magic_script {cell gds} {
    set flat ${cell}_flat
    return [string map [list @CELL@ $cell @FLAT@ $flat @GDS@ [list $gds]] {# Merged extraction, written by bin/suksize extract; run in Magic with the sky130A rc file.

proc extract_merged {} {
    drc off
    gds read @GDS@
    if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
        error "the GDS holds no cell @CELL@"
    }
    load @CELL@
    select top cell
    flatten @FLAT@
    load @FLAT@
    select top cell

    # extraction, every capacitance kept
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # netlist, parallel devices merged
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge conservative
    ext2spice cthresh 0
    ext2spice -o @FLAT@.spice
}

if {[catch extract_merged message]} {
    puts stderr "extraction failed: $message"
    exit 1
}
exit 0
}]
}

proc suksize::extract::run_magic {dir script} {
    variable magic_timeout
    set log [file join $dir [file rootname $script].log]
    set code [suksize::run_magic $dir $script $log $magic_timeout]
    if {$code != 0} {
        set message "Magic failed (exit $code) on [suksize::relative [file join $dir $script]]"
        if {[file readable $log] && [regexp -line {^extraction failed: (.*)$} [suksize::read_file $log] -> reason]} {
            append message ": $reason"
        }
        suksize::fail "$message; see [suksize::relative $log]"
    }
    return $log
}

# NETLIST

# Magic's netlist of the flat cell, renamed to CELL with the ports in the schematic's order and
# mult set to m on every device. Returns a dict of text, devices, units (m summed) and farads.
# Magic lists the capacitors in an order that changes from run to run, so they are sorted by
# their nodes and renumbered.
proc suksize::extract::rewrite {text flat cell ports} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set result {}
    set devices 0
    set units 0
    set farads 0.0
    set capacitors {}
    set opened 0
    set closed 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match "\\**" $first]} {
            lappend result $line
        } elseif {$first eq ".subckt"} {
            if {$opened || [lindex $words 1] ne $flat} {
                suksize::fail "unexpected subcircuit line in Magic's netlist: '$line'"
            }
            check_ports [lrange $words 2 end] $ports
            lappend result ".subckt $cell [join $ports]"
            set opened 1
        } elseif {$first eq ".ends"} {
            if {!$opened || $closed} {
                suksize::fail "unexpected .ends in Magic's netlist"
            }
            set index 0
            foreach capacitor [lsort -index 0 [lsort -index 1 $capacitors]] {
                lassign $capacitor nodes value
                lappend result "C$index $nodes $value"
                incr index
            }
            lappend result ".ends $cell"
            set closed 1
        } elseif {!$opened || $closed} {
            suksize::fail "line outside the subcircuit in Magic's netlist: '$line'"
        } elseif {[string match c* $first]} {
            set farads [expr {$farads + [capacitance $words $line]}]
            lappend capacitors [list [join [lsort [lrange $words 1 2]]] [lindex $words 3]]
        } elseif {[string match x* $first]} {
            lassign [device $words $line] text m
            lappend result $text
            incr devices
            incr units $m
        } else {
            suksize::fail "cannot read this line of Magic's netlist: '$line'"
        }
    }
    if {!$closed} {
        suksize::fail "Magic's netlist has no complete .subckt $flat"
    }
    return [dict create text [join $result \n]\n devices $devices units $units farads $farads]
}

proc suksize::extract::check_ports {found ports} {
    set missing [lmap port $ports {expr {$port in $found ? [continue] : $port}}]
    if {[llength $missing]} {
        suksize::fail "the layout has no port [join $missing {, }]: the extracted cell has [join $found]"
    }
    set extra [lmap port $found {expr {$port in $ports ? [continue] : $port}}]
    if {[llength $extra]} {
        suksize::fail "the layout has port [join $extra {, }], which the schematic lacks"
    }
}

# A device line, name nodes model key=value ..., with m and mult written as one count.
proc suksize::extract::device {words line} {
    set plain {}
    set values {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            lappend values [string tolower $key] $value
        } elseif {[string first = $word] >= 0 || [llength $values]} {
            suksize::fail "cannot read this device line of Magic's netlist: '$line'"
        } else {
            lappend plain $word
        }
    }
    if {[llength $plain] < 2} {
        suksize::fail "device line without nodes or model in Magic's netlist: '$line'"
    }
    set m 1
    set kept {}
    foreach {key value} $values {
        switch -- $key {
            m {
                if {![string is integer -strict $value] || $value < 1} {
                    suksize::fail "device line with m '$value', not a whole number of at least 1, in Magic's netlist: '$line'"
                }
                set m $value
            }
            mult {}
            default {
                lappend kept $key=$value
            }
        }
    }
    set text [join [concat [lindex $words 0] $plain $kept [list m=$m mult=$m]]]
    return [list $text $m]
}

proc suksize::extract::capacitance {words line} {
    if {[llength $words] < 4 || ([llength $words] > 4 && ![string match {$*} [lindex $words 4]])} {
        suksize::fail "cannot read this capacitor line of Magic's netlist: '$line'"
    }
    return [value [lindex $words 3] $line]
}

# A SPICE number with its scale suffix, in base units
proc suksize::extract::value {word line} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $word -> number suffix]} {
        suksize::fail "cannot read the value '$word' in Magic's netlist: '$line'"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}
