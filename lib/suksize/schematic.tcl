namespace eval suksize::schematic {
    variable cell ota

    # Pin name and offset of each kit symbol, unrotated, in the order xschem netlists them
    variable pins {
        nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pfet {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        xres {M {0 30} P {0 -30} B {-20 0}}
        mim  {c0 {0 -30} c1 {0 30}}
    }

    variable directions {
        VDD iopin VSS iopin INP ipin INN ipin OUTP opin OUTN opin VCM ipin IBN ipin
    }

    # Placement grid
    variable pitch_x 260
    variable pitch_y 260
    variable columns 8
    variable stub 20
    variable body_stub 60

    variable xschem_timeout 120
}

# COMMAND LINE

proc suksize::schematic::main {args} {
    variable cell
    set usage "usage: suksize schematic DESIGN ?-sizes FILE?"
    if {[llength $args] != 1 && [llength $args] != 3} {
        suksize::fail $usage
    }
    set sizes_file ""
    set args [lassign $args design_arg]
    if {[llength $args] == 2} {
        if {[lindex $args 0] ne "-sizes"} {
            suksize::fail $usage
        }
        set sizes_file [lindex $args 1]
    }

    set design [suksize::design::read [design_file $design_arg]]
    set dir [suksize::build_dir [dict get $design design] ota]
    if {$sizes_file eq ""} {
        set sizes_file [file join $dir sizes.tcl]
        if {![file exists $sizes_file]} {
            suksize::fail "no sizes in [relative $sizes_file]; run 'bin/suksize size $design_arg' or give -sizes FILE"
        }
    }
    set sizes [suksize::ota::read_sizes $sizes_file]

    set schematic [file join $dir $cell.sch]
    suksize::write_file $schematic [drawing $sizes]
    puts "wrote [relative $schematic]"

    set spice [netlist $schematic]
    set extras [check_netlist [suksize::read_file $spice] $sizes]
    puts "wrote [relative $spice]"
    dict for {model keys} $extras {
        puts "  $model: kit symbol adds [join $keys {, }]"
    }
}

# Accept a design file or the name of one under designs/.
proc suksize::schematic::design_file {name} {
    if {[file isfile $name]} {
        return $name
    }
    set candidate [file join $suksize::root designs $name.tcl]
    if {[file isfile $candidate]} {
        return $candidate
    }
    suksize::fail "design $name: neither a file nor designs/$name.tcl"
}

proc suksize::schematic::relative {path} {
    set path [file normalize $path]
    set root [file normalize $suksize::root]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# SIZES



# DRAWING

# Devices grouped per kind, matched pairs and A/B siblings kept together
proc suksize::schematic::groups {} {
    set kinds [dict create]
    foreach {name kind nets} $suksize::ota::devices {
        dict set kinds $name $kind
    }
    set partner [dict create]
    foreach pair $suksize::ota::matched {
        lassign $pair first second
        dict set partner $first $second
        dict set partner $second $first
    }
    dict for {name kind} $kinds {
        if {[regexp {^(.*)A$} $name -> stem] && [dict exists $kinds ${stem}B]
                && ![dict exists $partner $name]} {
            dict set partner $name ${stem}B
            dict set partner ${stem}B $name
        }
    }

    set result {}
    foreach kind {pfet nfet xres mim} {
        set placed {}
        set list {}
        dict for {name device_kind} $kinds {
            if {$device_kind ne $kind || $name in $placed} {
                continue
            }
            set group [list $name]
            if {[dict exists $partner $name]} {
                set other [dict get $partner $name]
                if {[dict get $kinds $other] eq $kind} {
                    lappend group $other
                }
            }
            lappend placed {*}$group
            lappend list $group
        }
        lappend result $kind $list
    }
    return $result
}

proc suksize::schematic::symbol {kind width} {
    set model [string map {sky130_fd_pr__ {}} [suksize::ota::kit_name $kind $width]]
    return [list sky130_fd_pr/$model.sym $model]
}

proc suksize::schematic::attributes {name size} {
    lassign [symbol [dict get $size kind] [dict get $size w]] path model
    set w [format %g [dict get $size w]]
    set l [format %g [dict get $size l]]
    switch -- [dict get $size kind] {
        nfet - pfet {
            set m [dict get $size m]
            return "name=$name L=$l W=$w nf=1 mult=$m model=$model spiceprefix=X"
        }
        xres {
            return "name=$name L=$l mult=1 model=$model spiceprefix=X"
        }
        mim {
            set m [dict get $size m]
            return "name=$name W=$w L=$l MF=$m model=$model spiceprefix=X"
        }
    }
}

# Stub wire from a pin, away from the symbol body, ending in a net label.
# Bulk stubs point right and run longer, so that their labels clear the size texts of
# the transistor symbols.
proc suksize::schematic::stub {x y dx dy net labels} {
    variable stub
    variable body_stub
    if {$dy < 0} {
        lassign [list 0 [expr {-$stub}] 1 0] sx sy rot flip
    } elseif {$dy > 0} {
        lassign [list 0 $stub 3 0] sx sy rot flip
    } elseif {$dx < 0} {
        lassign [list [expr {-$stub}] 0 0 0] sx sy rot flip
    } else {
        lassign [list $body_stub 0 0 1] sx sy rot flip
    }
    set x1 [expr {$x + $dx}]
    set y1 [expr {$y + $dy}]
    set x2 [expr {$x1 + $sx}]
    set y2 [expr {$y1 + $sy}]
    return [list \
        "N $x1 $y1 $x2 $y2 {lab=$net}" \
        "C {lab_pin.sym} $x2 $y2 $rot $flip {name=l$labels sig_type=std_logic lab=$net}"]
}

proc suksize::schematic::drawing {sizes} {
    variable pins
    variable directions
    variable pitch_x
    variable pitch_y
    variable columns

    # The version text is fixed, so that the file does not change with the xschem release.
    set lines {}
    lappend lines "v {xschem version=3.4.7 file_version=1.2}"
    lappend lines "T {Generated by bin/suksize schematic (lib/suksize/schematic.tcl). Do not edit; rebuild it.} -400 -240 0 0 0.4 0.4 {}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"

    # Ports in subcircuit order
    set y 0
    set count 0
    foreach port $suksize::ota::ports {
        if {![dict exists $directions $port]} {
            suksize::fail "no pin direction for op-amp port $port"
        }
        incr count
        lappend lines "C {[dict get $directions $port].sym} -400 $y 0 0 {name=p$count lab=$port}"
        incr y 40
    }

    # Devices
    set nets [dict create]
    foreach {name kind device_nets} $suksize::ota::devices {
        dict set nets $name $device_nets
    }
    set labels 0
    set row 0
    foreach {kind list} [groups] {
        if {[llength $list] == 0} {
            continue
        }
        set column 0
        foreach group $list {
            if {$column > 0 && $column + [llength $group] > $columns} {
                incr row
                set column 0
            }
            foreach name $group {
                set size [dict get $sizes $name]
                set x [expr {$column * $pitch_x}]
                set y [expr {$row * $pitch_y}]
                lassign [symbol $kind [dict get $size w]] path
                lappend lines "C {$path} $x $y 0 0 {[attributes $name $size]}"
                foreach {pin offset} [dict get $pins $kind] net [dict get $nets $name] {
                    lassign $offset dx dy
                    incr labels
                    lappend lines {*}[stub $x $y $dx $dy $net $labels]
                }
                incr column
            }
        }
        incr row
    }
    return [join $lines \n]\n
}

# NETLIST

# Netlist the schematic with xschem into NAME.spice beside it and return that path.
proc suksize::schematic::netlist {schematic} {
    variable xschem_timeout
    foreach tool {xschem timeout} {
        if {[auto_execok $tool] eq ""} {
            suksize::fail "$tool not found on PATH"
        }
    }
    set rcfile [file join [suksize::kit_dir] libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        suksize::fail "xschem setup $rcfile not readable"
    }

    # xschem keeps its user folder under HOME and may stop without it; create it, so that
    # a fresh HOME works too.
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        suksize::fail "HOME is not set; xschem needs it"
    }
    file mkdir [file join $::env(HOME) .xschem]

    set dir [file normalize [file dirname $schematic]]
    set name [file rootname [file tail $schematic]]
    set spice [file join $dir $name.spice]
    file delete $spice

    # top_is_subckt writes the top level as a live .subckt ... .ends block instead of a
    # commented one, and -r keeps tclreadline away from the redirected console.
    set command [list timeout $xschem_timeout xschem -n -s -q -x -r \
        --rcfile $rcfile --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $dir -N $name.spice [file join $dir [file tail $schematic]]]
    set failed [catch {exec {*}$command << "" 2>@1} output options]
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            suksize::fail "xschem timed out after $xschem_timeout s on [relative $schematic]"
        }
        suksize::fail "xschem failed on [relative $schematic]: [string trim $output]"
    }
    if {[regexp -line {^.*Symbol not found.*$} $output line]} {
        suksize::fail "xschem: [string trim $line]"
    }
    if {![file isfile $spice] || [file size $spice] == 0} {
        suksize::fail "xschem wrote no netlist [relative $spice]: [string trim $output]"
    }

    # xschem heads the netlist with the absolute schematic path; keep the file free of
    # machine paths by naming the schematic relative to the repository instead.
    set text [suksize::read_file $spice]
    regsub -line {^\*\* sch_path: .*$} $text "** sch_path: [relative $schematic]" text
    suksize::write_file $spice $text
    return $spice
}

# Fail unless the netlist holds the op-amp exactly as suksize::ota::netlist draws it.
# Return, per model, the parameters the kit symbols add.
proc suksize::schematic::check_netlist {text sizes} {
    variable cell
    if {[regexp -line {^\*.*IS MISSING.*$} $text line]} {
        suksize::fail "xschem netlist: [string trim $line]"
    }
    if {![regexp -line "^\\.subckt $cell\\M" $text]} {
        suksize::fail "xschem netlist has no .subckt $cell"
    }
    set reference [parse_subckt [suksize::ota::netlist $sizes $cell] reference]
    set actual [parse_subckt $text "xschem netlist"]
    lassign [compare $reference $actual] differences extras
    if {[llength $differences] > 0} {
        suksize::fail "xschem netlist differs from the reference: [join $differences {; }]"
    }
    return $extras
}

# PARSING AND COMPARISON

# Split a SPICE subcircuit into cell, ports and devices {name {nets model params}}.
# Parameter names are lower case. Any line it does not understand fails.
proc suksize::schematic::parse_subckt {text source} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                suksize::fail "$source: continuation line without a start: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cell ""
    set ports {}
    set devices [dict create]
    set state before
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set tokens [regexp -all -inline {[^\s=']+='[^']*'|\S+} $line]
        set head [string tolower [lindex $tokens 0]]
        switch -- $state/$head {
            before/.subckt {
                set ports [lassign [lrange $tokens 1 end] cell]
                set state inside
            }
            inside/.ends {
                set state after
            }
            after/.end {}
            default {
                if {$state ne "inside" || [string match .* $head]} {
                    suksize::fail "$source: unexpected line: $line"
                }
                set name [lindex $tokens 0]
                set positional {}
                set params [dict create]
                foreach token [lrange $tokens 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                        dict set params [string tolower $key] [string trim $value ']
                    } elseif {[dict size $params] > 0} {
                        suksize::fail "$source: node after parameters: $line"
                    } else {
                        lappend positional $token
                    }
                }
                if {[llength $positional] < 2} {
                    suksize::fail "$source: device without nodes or model: $line"
                }
                if {[dict exists $devices $name]} {
                    suksize::fail "$source: device $name appears twice"
                }
                dict set devices $name [list [lrange $positional 0 end-1] \
                    [lindex $positional end] $params]
            }
        }
    }
    if {$state ne "after"} {
        suksize::fail "$source: no complete .subckt ... .ends block"
    }
    return [dict create cell $cell ports $ports devices $devices]
}

# Return {differences extras}: differences as sentences, extras as model -> parameter
# names present in ACTUAL but not in REFERENCE.
proc suksize::schematic::compare {reference actual} {
    set differences {}
    foreach key {cell ports} {
        if {[dict get $reference $key] ne [dict get $actual $key]} {
            lappend differences "$key [dict get $actual $key] instead of [dict get $reference $key]"
        }
    }

    set expected [dict get $reference devices]
    set found [dict get $actual devices]
    set extras [dict create]
    dict for {name entry} $expected {
        if {![dict exists $found $name]} {
            lappend differences "$name missing"
            continue
        }
        lassign $entry nets model params
        lassign [dict get $found $name] found_nets found_model found_params
        if {$found_nets ne $nets} {
            lappend differences "$name nodes $found_nets instead of $nets"
        }
        if {$found_model ne $model} {
            lappend differences "$name model $found_model instead of $model"
        }
        dict for {key value} $params {
            if {![dict exists $found_params $key]} {
                lappend differences "$name lacks $key"
                continue
            }
            set other [dict get $found_params $key]
            if {[string is double -strict $value] && [string is double -strict $other]} {
                set same [expr {abs($value - $other) <= 1e-9 * max(abs($value), abs($other))}]
            } else {
                set same [expr {$value eq $other}]
            }
            if {!$same} {
                lappend differences "$name $key=$other instead of $value"
            }
        }
        foreach key [dict keys $found_params] {
            if {![dict exists $params $key]} {
                set short [string map {sky130_fd_pr__ {}} $model]
                if {![dict exists $extras $short] || $key ni [dict get $extras $short]} {
                    dict lappend extras $short $key
                }
            }
        }
    }
    foreach name [dict keys $found] {
        if {![dict exists $expected $name]} {
            lappend differences "$name not in the reference"
        }
    }
    return [list $differences $extras]
}
