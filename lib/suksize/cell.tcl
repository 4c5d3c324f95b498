namespace eval suksize::cell {
    variable dir [file join $suksize::libdir cells]

    # What every cell file must define in its namespace suksize::cells::TYPE
    variable sections {
        variable ports
        variable directions
        variable devices
        variable matched
        variable floorplan
        variable guards
        variable wiring
        proc size
        proc benches
    }

    # Keys of a floorplan's wiring section, with the value an absent key takes
    variable wiring_keys {drains_up {} split {} turned {} column {} mirrored {} quiet {} balance 0 quarter {}}

    variable types {}
}

# LOADING

# Source a cell file into suksize::cells::TYPE and check its sections. A file that fails leaves
# no namespace behind, so no stage can pick up half a cell.
proc suksize::cell::load {path} {
    variable sections
    variable types
    set type [file rootname [file tail $path]]
    if {![regexp {^[a-z][a-z0-9_]*$} $type]} {
        suksize::fail "cell file $path: '$type' is not a cell name (lower case, digits and _)"
    }
    set space ::suksize::cells::$type
    if {[namespace exists $space]} {
        namespace delete $space
    }
    set types [lsearch -all -inline -not -exact $types $type]
    if {[catch {uplevel #0 [list source $path]} message]} {
        catch {namespace delete $space}
        suksize::fail "cell file $path: $message"
    }
    set missing {}
    foreach {kind name} $sections {
        set present [expr {$kind eq "variable" ? [info exists ${space}::$name] : [llength [info procs ${space}::$name]] == 1}]
        if {!$present} {
            lappend missing "$kind $name"
        }
    }
    if {[llength $missing]} {
        catch {namespace delete $space}
        suksize::fail "cell file $path lacks [join $missing {, }]"
    }
    lappend types $type
    if {[catch {check_definition $type} message]} {
        catch {namespace delete $space}
        set types [lrange $types 0 end-1]
        suksize::fail "cell file $path: $message"
    }
    return $type
}

proc suksize::cell::load_all {} {
    variable dir
    foreach path [lsort [glob -nocomplain -directory $dir *.tcl]] {
        load $path
    }
}

proc suksize::cell::check_definition {type} {
    variable wiring_keys
    set ports [get $type ports]
    set directions [get $type directions]
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "no pin direction for port $port"
        }
    }
    set names {}
    foreach {name kind nets} [get $type devices] {
        if {$kind ni {nfet pfet xres mim}} {
            error "device $name has unknown kind '$kind'"
        }
        set count [dict get {nfet 4 pfet 4 xres 3 mim 2} $kind]
        if {[llength $nets] != $count} {
            error "device $name ($kind) needs $count nets, not '$nets'"
        }
        if {$name in $names} {
            error "device $name is listed twice"
        }
        lappend names $name
    }
    foreach group [get $type matched] {
        foreach name $group {
            if {$name ni $names} {
                error "matched group '$group' names $name, which the cell lacks"
            }
        }
    }
    foreach key [dict keys [get $type wiring]] {
        if {![dict exists $wiring_keys $key]} {
            error "wiring has unknown key '$key'"
        }
    }
    foreach key {drains_up split turned quarter} {
        foreach name [dict get [wiring $type] $key] {
            if {$name ni $names} {
                error "wiring $key names $name, which the cell lacks"
            }
        }
    }

    # every device in the floorplan once, in a row of its kind
    set placed {}
    foreach row [get $type floorplan] {
        set groups [lassign $row kind]
        if {$kind ni {nmos pmos xres mim}} {
            error "floorplan row of unknown kind '$kind'"
        }
        foreach group $groups {
            set members [lassign $group style]
            if {$style ni {quad pair mirror series}} {
                error "floorplan group '$group' has unknown style '$style'"
            }
            foreach name $members {
                if {$name ni $names} {
                    error "floorplan names $name, which the cell lacks"
                }
                if {$name in $placed} {
                    error "floorplan places $name twice"
                }
                lappend placed $name
            }
        }
    }
    foreach name $names {
        if {$name ni $placed} {
            error "floorplan does not place $name"
        }
    }
}

# A cell file whose devices follow its design section defines configure, which sets its
# sections for one instance; the stages call this before they read them.
proc suksize::cell::instance {type design name} {
    if {![exists $type]} {
        suksize::fail "no cell file for '$type' under lib/suksize/cells"
    }
    if {[llength [info procs ::suksize::cells::${type}::configure]] == 0} {
        return
    }
    ::suksize::cells::${type}::configure $design $name
    if {[catch {check_definition $type} message]} {
        suksize::fail "$type $name: $message"
    }
}

# Other cells that a cell instantiates, as {instance cell nets ...}
proc suksize::cell::subcells {type} {
    if {![exists $type]} {
        suksize::fail "no cell file for '$type' under lib/suksize/cells"
    }
    set space ::suksize::cells::$type
    if {![info exists ${space}::subcells]} {
        return {}
    }
    return [set ${space}::subcells]
}

proc suksize::cell::exists {type} {
    variable types
    return [expr {$type in $types}]
}

proc suksize::cell::get {type section} {
    if {![exists $type]} {
        suksize::fail "no cell file for '$type' under lib/suksize/cells"
    }
    return [set ::suksize::cells::${type}::$section]
}

proc suksize::cell::wiring {type} {
    variable wiring_keys
    return [dict merge $wiring_keys [get $type wiring]]
}

proc suksize::cell::call {type name args} {
    if {![exists $type]} {
        suksize::fail "no cell file for '$type' under lib/suksize/cells"
    }
    return [uplevel 1 [list ::suksize::cells::${type}::$name {*}$args]]
}

proc suksize::cell::types {} {
    variable types
    return $types
}

# DESIGN'S CELLS

# Cells that a design names, by type: {{type name} ...}
proc suksize::cell::of_design {design} {
    set result {}
    foreach type [types] {
        if {[dict exists $design $type]} {
            foreach name [dict keys [dict get $design $type]] {
                lappend result [list $type $name]
            }
        }
    }
    return $result
}

# Names of the design's cells of one type
proc suksize::cell::named {design type} {
    set names {}
    foreach entry [of_design $design] {
        if {[lindex $entry 0] eq $type} {
            lappend names [lindex $entry 1]
        }
    }
    return $names
}

# The design's cells that a stage works on: all of them, or the one named.
proc suksize::cell::chosen {design name} {
    set cells [of_design $design]
    if {[llength $cells] == 0} {
        suksize::fail "design [dict get $design file] names no cell"
    }
    if {$name eq ""} {
        return $cells
    }
    foreach entry $cells {
        if {[lindex $entry 1] eq $name} {
            return [list $entry]
        }
    }
    set names {}
    foreach entry $cells {
        lappend names [lindex $entry 1]
    }
    suksize::fail "design [dict get $design file] has no cell $name; it has [join $names {, }]"
}

# Arguments DESIGN ?CELL? ?-sizes FILE? of a stage that draws cells: the design and a list
# of {type name dir sizes}. -sizes takes exactly one cell.
proc suksize::cell::from_command {stage arguments} {
    set usage "usage: suksize $stage DESIGN ?CELL? ?-sizes FILE?"
    set sizes_file ""
    set position [lsearch -exact $arguments -sizes]
    if {$position >= 0} {
        if {$position != [llength $arguments] - 2} {
            suksize::fail $usage
        }
        set sizes_file [lindex $arguments end]
        set arguments [lrange $arguments 0 end-2]
    }
    if {[llength $arguments] ni {1 2}} {
        suksize::fail $usage
    }
    lassign $arguments design_arg name
    set design [suksize::design::read [suksize::design_file $design_arg]]
    set cells [chosen $design $name]
    if {$sizes_file ne "" && [llength $cells] != 1} {
        suksize::fail "-sizes takes one cell; name it: $usage"
    }
    set result {}
    foreach entry $cells {
        lassign $entry type cell
        instance $type $design $cell
        set dir [suksize::build_dir [dict get $design design] $cell]
        set path $sizes_file
        if {$path eq ""} {
            set path [file join $dir sizes.tcl]
            if {![file exists $path]} {
                suksize::fail "no sizes in [suksize::relative $path]; run 'bin/suksize size $design_arg $cell' or give -sizes FILE"
            }
        }
        lappend result [list $type $cell $dir [read_sizes $type $path]]
    }
    return [list $design $result]
}

# DEVICES

proc suksize::cell::kit_name {kind width} {
    switch -- $kind {
        nfet { return sky130_fd_pr__nfet_01v8 }
        pfet { return sky130_fd_pr__pfet_01v8 }
        mim  { return sky130_fd_pr__cap_mim_m3_1 }
        xres {
            set widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
            foreach {value tag} $widths {
                if {abs($width - $value) < 1e-6} {
                    return sky130_fd_pr__res_xhigh_po_$tag
                }
            }
            suksize::fail "res_xhigh_po has no width $width um"
        }
    }
    suksize::fail "unknown device kind $kind"
}

# SPICE line of one device from its size entry
proc suksize::cell::spice_line {name kind nets size} {
    set model [kit_name $kind [dict get $size w]]
    switch -- $kind {
        nfet - pfet {
            # the kit symbol's diffusion geometry, so that our runs and xschem's netlist agree
            set geometry {ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0}
            return [format "X%s %s %s L=%g W=%g nf=1 %s mult=%d m=%d" $name [join $nets] $model \
                [dict get $size l] [dict get $size w] $geometry [dict get $size m] [dict get $size m]]
        }
        xres {
            return [format "X%s %s %s L=%g mult=1 m=1" $name [join $nets] $model [dict get $size l]]
        }
        mim {
            return [format "X%s %s %s W=%g L=%g m=%d" $name [join $nets] $model \
                [dict get $size w] [dict get $size l] [dict get $size m]]
        }
    }
}

proc suksize::cell::netlist {type sizes {name ""}} {
    if {$name eq ""} {
        set name $type
    }
    set lines [list ".subckt $name [join [get $type ports]]"]
    foreach {device kind nets} [get $type devices] {
        if {![dict exists $sizes $device]} {
            suksize::fail "no size for $device"
        }
        lappend lines [spice_line $device $kind $nets [dict get $sizes $device]]
    }
    foreach {instance cell nets} [subcells $type] {
        lappend lines "X$instance [join $nets] $cell"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# SIZES FILE

proc suksize::cell::read_sizes {type path} {
    if {![file exists $path]} {
        suksize::fail "sizes file $path does not exist"
    }
    set lines {}
    foreach line [split [suksize::read_file $path] \n] {
        if {![string match #* [string trimleft $line]]} {
            lappend lines $line
        }
    }
    set body [join $lines \n]
    if {![string is list $body] || [llength $body] % 2 != 0} {
        suksize::fail "sizes file $path is not a list of name {kind .. w .. l .. m ..} pairs"
    }
    return [check_sizes $type $body "sizes file $path"]
}

proc suksize::cell::check_sizes {type sizes source} {
    set checked [dict create]
    foreach {name kind nets} [get $type devices] {
        if {![dict exists $sizes $name]} {
            suksize::fail "$source: no entry for device $name"
        }
        set entry [dict get $sizes $name]
        if {![string is list $entry] || [llength $entry] % 2 != 0} {
            suksize::fail "$source: entry of $name is not a key value list"
        }
        if {![dict exists $entry kind] || [dict get $entry kind] ne $kind} {
            suksize::fail "$source: $name must be of kind $kind"
        }
        set size [dict create kind $kind]
        foreach key {w l} {
            if {![dict exists $entry $key]} {
                suksize::fail "$source: $name has no $key"
            }
            set value [suksize::number [dict get $entry $key] "$source: $key of $name"]
            if {$value <= 0} {
                suksize::fail "$source: $key of $name must be positive"
            }
            dict set size $key $value
        }
        set m 1
        if {[dict exists $entry m]} {
            set m [dict get $entry m]
            if {![string is integer -strict $m] || $m < 1} {
                suksize::fail "$source: m of $name must be a whole number of at least 1"
            }
        }
        dict set size m $m
        switch -- $kind {
            nfet - pfet {
                if {[dict get $size w] < 0.42 || [dict get $size l] < 0.15} {
                    suksize::fail "$source: $name is below the kit's 0.42 um width or 0.15 um length"
                }
            }
            xres {
                if {[catch {kit_name xres [dict get $size w]} message]} {
                    suksize::fail "$source: $name: $message"
                }
                if {[dict get $size l] < 0.5} {
                    suksize::fail "$source: resistor $name is shorter than the kit's 0.5 um"
                }
                if {$m != 1} {
                    suksize::fail "$source: resistor $name must have m 1"
                }
            }
            mim {
                foreach key {w l} {
                    set value [dict get $size $key]
                    if {$value < 2.0 || $value > 30.0} {
                        suksize::fail "$source: $key of $name is outside the kit's 2 to 30 um"
                    }
                }
                if {$m != 1} {
                    suksize::fail "$source: capacitor $name must have m 1"
                }
            }
        }
        dict set checked $name $size
    }
    foreach name [dict keys $sizes] {
        if {![dict exists $checked $name]} {
            suksize::fail "$source: device $name is not in cell $type"
        }
    }
    return $checked
}
