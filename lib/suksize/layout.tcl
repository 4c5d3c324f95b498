namespace eval suksize::layout {
    # The cell that the procs below draw, set by bind: its name, ports, devices, floorplan,
    # guard rings and wiring hints (see a cell file for what each one means).
    variable cell ""
    variable ports {}
    variable outputs {}
    variable devices {}
    variable floorplan {}
    variable guards {}
    variable drains_up {}
    variable split {}
    variable turned {}
    variable column {}
    variable mirrored {}
    variable quiet {}
    variable balance 0
    variable quarter {}
    variable subcells {}

    # Fold limits (um)
    variable row_limit 28.0
    variable segment_limit 10.0

    # Wiring and spacing (um). The MiM top plate's via 3 drops cap_drop below the bottom plate, which
    # keeps its metal 3 beyond the 1.2 um and 1.34 um that capm.2b and capm.11 ask of unrelated metal 3.
    # The kit alternates the gate contacts of a two-finger unit shorter than paired_length.
    variable rules {
        supplies {VDD VSS}
        stub_width 0.26
        track_width 0.28
        track_pitch 0.56
        supply_slots 2
        quiet_space 1.0
        trunk_width 0.34
        supply_trunk_width 0.9
        trunk_space 0.56
        quiet_trunk_space 1.5
        channel_clear 0.3
        stub_reach 0.18
        strap_length 0.3
        paired_length 0.26
        unit_gap 0.34
        group_gap 1.2
        segment_gap 0.8
        resistor_gap 1.6
        cap_gap 3.0
        tap_width 0.29
        tap_seam 1.7
        ring_offset 1.2
        well_overhang 0.35
        well_clear 1.5
        cap_stub_width 0.42
        cap_drop 2.0
        label_length 0.8
        block_gap 2.0
        strap_clear 1.0
        strap_space 0.6
    }

    variable magic_timeout 900
}

# COMMAND LINE

# A cell built around others is drawn after them, since it places their GDS.
proc suksize::layout::main {args} {
    lassign [suksize::cell::from_command layout $args] design cells
    set first {}
    set last {}
    foreach entry $cells {
        lassign $entry type cell
        suksize::cell::instance $type $design $cell
        if {[llength [suksize::cell::subcells $type]]} {
            lappend last $entry
        } else {
            lappend first $entry
        }
    }
    foreach entry [concat $first $last] {
        lassign $entry type cell dir sizes
        suksize::cell::instance $type $design $cell
        bind $type $cell
        set script [file join $dir ${cell}_layout.tcl]
        suksize::write_file $script [magic_script $sizes [views $design]]
        run_magic $dir [file tail $script]
        puts "wrote [suksize::relative [file join $dir $cell.gds]] and [suksize::relative [file join $dir $cell.mag]]"
    }
}

# Point the procs below at one cell.
proc suksize::layout::bind {type {name ""}} {
    variable cell [expr {$name eq "" ? $type : $name}]
    variable ports [suksize::cell::get $type ports]
    variable outputs {}
    dict for {port direction} [suksize::cell::get $type directions] {
        if {$direction eq "opin"} {
            lappend outputs $port
        }
    }
    variable devices [suksize::cell::get $type devices]
    variable floorplan [suksize::cell::get $type floorplan]
    variable guards [suksize::cell::get $type guards]
    variable subcells [suksize::cell::subcells $type]
    dict for {key value} [suksize::cell::wiring $type] {
        variable $key $value
    }
}

# Subcells of the bound cell as drawn: {instance cell gds dir ports nets}, where ports are the
# subcell's own and nets those of this cell that they meet. Each must have been drawn already.
proc suksize::layout::views {design} {
    variable cell
    variable subcells
    set result {}
    foreach {instance name nets} $subcells {
        set type ""
        foreach entry [suksize::cell::of_design $design] {
            if {[lindex $entry 1] eq $name} {
                set type [lindex $entry 0]
            }
        }
        if {$type eq ""} {
            suksize::fail "$cell places $name as $instance, and design [dict get $design file] has no cell $name"
        }
        set ports [suksize::cell::get $type ports]
        if {[llength $ports] != [llength $nets]} {
            suksize::fail "$cell wires [llength $nets] nets to $instance, and $name has [llength $ports] ports"
        }
        set dir [file join $suksize::root build [dict get $design design] $name]
        set gds [file join $dir $name.gds]
        if {![file isfile $gds]} {
            suksize::fail "$cell is drawn around $name, and [suksize::relative $gds] does not exist; run 'bin/suksize layout [dict get $design file] $name' first"
        }
        lappend result [list $instance $name [file normalize $gds] ../$name $ports $nets]
    }
    return $result
}

# FLOORPLAN

proc suksize::layout::device_nets {name} {
    variable cell
    variable devices
    foreach {device kind nets} $devices {
        if {$device eq $name} {
            return [list $kind $nets]
        }
    }
    suksize::fail "the floorplan of $cell names $name, which the cell does not have"
}

proc suksize::layout::number_tag {value} {
    return [string map {. p} [format %g $value]]
}

# Fingers per unit: two about a shared drain, else one
proc suksize::layout::fingers {name sizes} {
    variable rules
    set size [dict get $sizes $name]
    if {[dict get $size kind] ni {nfet pfet}} {
        return 1
    }
    lassign [lindex [device_nets $name] 1] drain gate source
    if {$drain eq $gate && $gate eq $source} {
        return 1
    }
    if {[dict get $size m] % 2 == 0 && [dict get $size l] >= [dict get $rules paired_length]} {
        return 2
    }
    return 1
}

proc suksize::layout::unit_count {name sizes} {
    return [expr {[dict get $sizes $name m] / [fingers $name $sizes]}]
}

# Unit cell, kit device, parameters, segment count and fingers
proc suksize::layout::unit_of {name sizes} {
    variable cell
    variable segment_limit
    set size [dict get $sizes $name]
    set kind [dict get $size kind]
    set w [dict get $size w]
    set l [dict get $size l]
    set device [suksize::cell::kit_name $kind $w]
    switch -- $kind {
        nfet - pfet {
            set count [fingers $name $sizes]
            set unit ${cell}_${kind}_w[number_tag $w]_l[number_tag $l]_f$count
            set parameters [list w $w l $l m 1 nf $count guard 0]
            return [list $unit $device $parameters 1 $count]
        }
        xres {
            # An odd count puts the two ends on opposite sides of the row
            set segments [expr {max(1, int(ceil($l / $segment_limit - 1e-9)))}]
            set segments [expr {$segments + 1 - $segments % 2}]
            set length [format %.3f [expr {round($l / $segments / 0.005) * 0.005}]]
            set unit ${cell}_xres_w[number_tag $w]_l[number_tag $length]
            set parameters [list w $w l $length m 1 nx 1 guard 0]
            return [list $unit $device $parameters $segments 1]
        }
        mim {
            set unit ${cell}_mim_w[number_tag $w]_l[number_tag $l]
            set parameters [list w $w l $l nx 1 ny 1]
            return [list $unit $device $parameters 1 1]
        }
    }
}

# Estimated unit pitch: the kit draws one finger l + 0.58 um wide and two 2 l + 0.87 um
proc suksize::layout::unit_pitch {name sizes} {
    variable rules
    set l [dict get $sizes $name l]
    set width [expr {[fingers $name $sizes] == 2 ? 2 * $l + 0.87 : $l + 0.58}]
    return [expr {$width + [dict get $rules unit_gap]}]
}

# Interleaved pair rows
proc suksize::layout::interleave {first second count rows} {
    set per_row [expr {2 * int(ceil(double($count) / $rows))}]
    set left [expr {2 * $count}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set units [expr {min($per_row, $left)}]
        incr left -$units
        lassign [expr {$row % 2 ? [list $second $first] : [list $first $second]}] a b
        set sequence {}
        for {set index 0} {$index < $units} {incr index} {
            lappend sequence [expr {($index % 4 == 0 || $index % 4 == 3) ? $a : $b}]
        }
        lappend result $sequence
    }
    return $result
}

proc suksize::layout::mirror {names counts} {
    set left {}
    set middle {}
    foreach name $names {
        set count [dict get $counts $name]
        lappend left {*}[lrepeat [expr {$count / 2}] $name]
        if {$count % 2} {
            lappend middle $name
        }
    }
    return [concat $left $middle [lreverse $left]]
}

# Fold onto one row or an even number of rows, so that the rows' alternating starts cancel.
proc suksize::layout::fold {width limit} {
    set rows [expr {max(1, int(ceil($width / $limit)))}]
    return [expr {$rows == 1 ? 1 : $rows + $rows % 2}]
}

# Mirror rows, units shared out evenly
proc suksize::layout::mirror_rows {names sizes limit} {
    set width 0.0
    foreach name $names {
        set width [expr {$width + [unit_count $name $sizes] * [unit_pitch $name $sizes]}]
    }
    set rows [fold $width $limit]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set counts [dict create]
        foreach name $names {
            set units [unit_count $name $sizes]
            dict set counts $name [expr {$units / $rows + ($row < $units % $rows)}]
        }
        lappend result [mirror $names $counts]
    }
    return $result
}

proc suksize::layout::matched_count {first second sizes} {
    set count [dict get $sizes $first m]
    if {[dict get $sizes $second m] != $count} {
        suksize::fail "matched pair $first and $second need the same m, not $count and [dict get $sizes $second m]"
    }
    return [unit_count $first $sizes]
}

proc suksize::layout::pair_rows {first second sizes limit} {
    set count [matched_count $first $second $sizes]
    set pitch [expr {max([unit_pitch $first $sizes], [unit_pitch $second $sizes])}]
    return [interleave $first $second $count [fold [expr {2 * $count * $pitch}] $limit]]
}

# Rows of the cross-quad: at least two
proc suksize::layout::quad_fold {first sizes limit} {
    set width [expr {2 * [unit_count $first $sizes] * [unit_pitch $first $sizes]}]
    return [expr {max(2, [fold $width $limit])}]
}

proc suksize::layout::quad_rows {first second dummy sizes limit} {
    set count [matched_count $first $second $sizes]
    set rows [quad_fold $first $sizes $limit]
    set ends [expr {2 * $rows}]
    set dummies [dict get $sizes $dummy m]
    if {$dummies < $ends} {
        suksize::fail "$dummy has m $dummies; the cross-quad of $first and $second needs at least $ends dummies, one at each end of its $rows rows"
    }
    set result {}
    set index 0
    foreach sequence [interleave $first $second $count $rows] {
        set here {}
        foreach end {left right} {
            dict set here $end [expr {$dummies / $ends + ($index < $dummies % $ends)}]
            incr index
        }
        lappend result [concat [lrepeat [dict get $here left] $dummy] $sequence [lrepeat [dict get $here right] $dummy]]
    }
    return $result
}

# Dummies that the cross-quad needs: one single finger at each end of each of its rows
proc suksize::layout::quad_dummies {type first sizes} {
    bind $type
    return [expr {2 * [quad_fold $first $sizes [fixed_width $sizes]]}]
}

# Widest row that cannot fold; the kit's MiM cell is about 1.9 um wider than its plate
proc suksize::layout::fixed_width {sizes} {
    variable floorplan
    variable rules
    variable row_limit
    set widest $row_limit
    foreach row_spec $floorplan {
        set groups [lassign $row_spec kind]
        if {$kind ni {xres mim}} {
            continue
        }
        set width 0.0
        foreach group $groups {
            foreach name [lrange $group 1 end] {
                set size [dict get $sizes $name]
                if {$kind eq "mim"} {
                    set width [expr {$width + [dict get $size w] + 1.9 + [dict get $rules cap_gap]}]
                } else {
                    set segments [lindex [unit_of $name $sizes] 3]
                    set width [expr {$width + $segments * ([dict get $size w] + [dict get $rules segment_gap]) \
                        + [dict get $rules resistor_gap]}]
                }
            }
        }
        set widest [expr {max($widest, $width)}]
    }
    return $widest
}

# Rows of elements: transistor units, whole resistors, capacitors. A row that shares its lower
# channel with the row below is marked shared; lower and upper index the channels.
proc suksize::layout::plan {sizes} {
    variable floorplan
    variable rules
    variable quarter
    set limit [fixed_width $sizes]
    set rows {}
    set placed {}
    set group_index 0
    foreach row_spec $floorplan {
        set groups [lassign $row_spec kind]
        set built {}
        foreach group $groups {
            set names [lassign $group style]
            switch -- $style {
                quad   { set sequences [quad_rows {*}$names $sizes $limit] }
                pair   { set sequences [pair_rows {*}$names $sizes $limit] }
                mirror { set sequences [mirror_rows $names $sizes $limit] }
                series { set sequences [list $names] }
                default { suksize::fail "unknown floorplan group $style" }
            }
            lappend placed {*}$names
            # A group that folds onto several rows opens that many rows; later groups join the last one.
            set inner [dict get $rules [dict get {nmos unit_gap pmos unit_gap xres resistor_gap mim cap_gap} $kind]]
            set outer [dict get $rules [expr {$kind eq "mim" ? "cap_gap" : "group_gap"}]]
            # A group that joins a turned row is turned with it.
            set base [expr {[llength $built] ? [dict get [lindex $built end] shared] : 0}]
            set index 0
            foreach sequence $sequences {
                set turn [expr {($base + $index) % 2}]
                if {$index > 0 || [llength $built] == 0} {
                    lappend built [dict create kind $kind well [expr {$kind eq "pmos"}] shared $turn elements {}]
                }
                set row [lindex $built end]
                set elements [dict get $row elements]
                set gap [expr {[llength $elements] ? $outer : 0.0}]
                # Second half mirrored
                set half [expr {$style eq "series" ? ([llength $sequence] + 1) / 2 : [llength $sequence]}]
                set position 0
                foreach name $sequence {
                    set element [element $kind $name $sizes $gap $turn $group_index]
                    dict set element mirror [expr {$position >= $half}]
                    dict set element quarter [expr {$name in $quarter}]
                    lappend elements $element
                    set gap $inner
                    incr position
                }
                dict set row elements $elements
                lset built end $row
                incr index
            }
            incr group_index
        }
        lappend rows {*}$built
    }
    variable devices
    foreach {name kind nets} $devices {
        if {$name ni $placed} {
            suksize::fail "the floorplan does not place $name"
        }
    }

    # Channel indices
    set result {}
    set count 0
    foreach row $rows {
        if {![dict get $row shared] || $count == 0} {
            incr count
        }
        dict set row lower [expr {$count - 1}]
        dict set row upper $count
        incr count
        lappend result $row
    }
    return $result
}

proc suksize::layout::element {kind name sizes gap turn group} {
    variable drains_up
    variable split
    variable turned
    variable rules
    lassign [device_nets $name] device_kind nets
    set expected [dict get {nmos nfet pmos pfet xres xres mim mim} $kind]
    if {$device_kind ne $expected} {
        suksize::fail "the floorplan puts $name ($device_kind) in a $kind row"
    }
    lassign [unit_of $name $sizes] unit generator parameters segments count
    set element [dict create device $name unit $unit generator $generator parameters $parameters \
        segments $segments fingers $count gap $gap group $group]
    set other {up down down up}
    switch -- $device_kind {
        nfet - pfet {
            lassign $nets drain gate source body
            set supply [expr {$device_kind eq "nfet" ? "VSS" : "VDD"}]
            if {$body ne $supply} {
                suksize::fail "$name has its body on $body; the layout ties every $device_kind body to $supply"
            }
            set drain_side [expr {$name in $drains_up ? "up" : "down"}]
            set gate_side [dict get $other $drain_side]
            set source_side [expr {$name in $split ? $gate_side : $drain_side}]
            set tie [expr {$drain eq $gate && $gate eq $source}]
            if {$tie} {
                set drain_side $gate_side
                set source_side $gate_side
            }
            if {$turn} {
                foreach side {drain_side source_side gate_side} {
                    set $side [dict get $other [set $side]]
                }
            }

            # Strips left to right; one on the gate's side reaches its track on metal 2 past the gate contact.
            set strips {}
            set pairs [expr {$count == 1 ? [list $drain $drain_side $source $source_side] \
                : [list $source $source_side $drain $drain_side $source $source_side]}]
            foreach {net side} $pairs {
                lappend strips [list $net $side [expr {$side eq $gate_side && !$tie ? "m2" : "m1"}]]
            }

            # Short metal-1 straps on the strips, at the end their stubs leave from. The contact runs
            # w less 0.12 um and the kit's shortest strap is 0.17 um; a strip with no room for both
            # keeps the full strap, as an anchored one would overrun its far end. The kit's outer
            # strips of a two-finger unit are its drains, the shared one its source.
            set contact [expr {[dict get $sizes $name w] - 0.12}]
            set strap [dict get $rules strap_length]
            lassign [expr {$count == 1 ? [list $drain_side $source_side] : [list $source_side $drain_side]}] \
                kit_drain kit_source
            if {$contact - 0.17 > $strap} {
                set cover [format %.1f [expr {100.0 * $strap / $contact}]]
                set kit_drain [dict get {up - down +} $kit_drain]$cover
                set kit_source [dict get {up - down +} $kit_source]$cover
            } else {
                set kit_drain 100
                set kit_source 100
            }
            dict lappend element parameters topc [expr {$gate_side eq "up"}] botc [expr {$gate_side eq "down"}] \
                viadrn $kit_drain viasrc $kit_source
            set code [string index $drain_side 0][string index $source_side 0][string index $gate_side 0]
            dict set element unit ${unit}_$code
            dict set element strips $strips
            dict set element gate [list $gate $gate_side]
            dict set element tie $tie
        }
        xres {
            lassign $nets first second body
            if {$body ne "VSS"} {
                suksize::fail "$name has its body on $body; the layout puts every resistor over the VSS substrate"
            }
            dict set element ends [expr {$name in $turned ? [list $second $first] : [list $first $second]}]
        }
        mim {
            lassign $nets top bottom
            dict set element plates [list $top $bottom]
        }
    }
    return $element
}

# Terminals of an element as {net side layer}
proc suksize::layout::pins {element} {
    set result {}
    switch -glob -- [dict get $element generator] {
        *fet* {
            lassign [dict get $element gate] gate side
            if {[dict get $element tie]} {
                return [list [list $gate $side m1]]
            }
            set result [dict get $element strips]
            lappend result [list $gate $side m1]
        }
        *res* {
            lassign [dict get $element ends] bottom top
            set result [list [list $bottom down m1] [list $top up m1]]
        }
        *mim* {
            lassign [dict get $element plates] top bottom
            set result [list [list $top down m3] [list $bottom down m3]]
        }
    }
    return $result
}

# Tracks of one channel, bottom up, from the pins of the row below and of the row above. The
# first net that reaches the channel on metal 2 takes the track next to its row, and any other
# climbs over that track on metal 3; nets of both rows sit in the middle.
proc suksize::layout::channel_tracks {from_below from_above} {
    foreach side {below above} pins [list $from_below $from_above] {
        set edge($side) ""
        set rest($side) {}
        foreach pin $pins {
            lassign $pin net layer
            if {$layer eq "m2" && $edge($side) eq ""} {
                set edge($side) $net
            }
        }
        foreach pin $pins {
            set net [lindex $pin 0]
            if {$net ne $edge($side) && $net ni $rest($side)} {
                lappend rest($side) $net
            }
        }
    }
    set shared {}
    set lower {}
    foreach net $rest(below) {
        if {$net in $rest(above)} {
            lappend shared $net
        } elseif {$net ne $edge(above)} {
            lappend lower $net
        }
    }
    set upper {}
    foreach net $rest(above) {
        if {$net ni $shared && $net ne $edge(below)} {
            lappend upper $net
        }
    }
    variable balance
    if {$balance} {
        set lower [balanced $lower]
        set shared [balanced $shared]
        set upper [balanced $upper]
    }
    set tracks {}
    if {$edge(below) ne ""} {
        lappend tracks $edge(below)
    }
    lappend tracks {*}$lower {*}$shared {*}[lreverse $upper]
    if {$edge(above) ne ""} {
        lappend tracks $edge(above)
    }
    return $tracks
}

# Tracks of one group in a balanced cell: the two nets of each mirrored pair at equal
# distances from the group's middle, the other nets in the middle, so that a clock or supply
# track lies as close to one half of a pair as to the other.
proc suksize::layout::balanced {nets} {
    variable mirrored
    set outer {}
    set inner {}
    set middle {}
    foreach net $nets {
        if {$net in $outer || $net in $inner} {
            continue
        }
        set other ""
        foreach {first second} $mirrored {
            if {$net eq $first} {
                set other $second
            } elseif {$net eq $second} {
                set other $first
            }
        }
        if {$other ne "" && $other in $nets} {
            lappend outer $net
            set inner [linsert $inner 0 $other]
        } else {
            lappend middle $net
        }
    }
    return [concat $outer $middle $inner]
}

# Tracks of every channel, bottom up
proc suksize::layout::channels {rows} {
    set count [expr {[dict get [lindex $rows end] upper] + 1}]
    set from_below [lrepeat $count {}]
    set from_above [lrepeat $count {}]
    foreach row $rows {
        foreach element [dict get $row elements] {
            foreach pin [pins $element] {
                lassign $pin net side layer
                if {$side eq "up"} {
                    set index [dict get $row upper]
                    lset from_below $index [linsert [lindex $from_below $index] end [list $net $layer]]
                } else {
                    set index [dict get $row lower]
                    lset from_above $index [linsert [lindex $from_above $index] end [list $net $layer]]
                }
            }
        }
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [channel_tracks [lindex $from_below $index] [lindex $from_above $index]]
    }
    return $result
}

# Trunk columns, each from the cell's edge in: nets with more than one track, and every port
proc suksize::layout::right_column {} {
    variable column
    variable mirrored
    set result {}
    foreach net $column {
        if {[dict exists $mirrored $net]} {
            lappend result [dict get $mirrored $net]
        }
    }
    return $result
}

proc suksize::layout::trunks {channels} {
    variable column
    set right_column [right_column]
    variable ports
    foreach port $ports {
        if {$port ni $column && $port ni $right_column} {
            suksize::fail "port $port has no place in the layout's trunk columns"
        }
    }
    set seen [dict create]
    foreach tracks $channels {
        foreach net $tracks {
            dict incr seen $net
        }
    }
    set inner {}
    dict for {net count} $seen {
        if {$count > 1 && $net ni $column && $net ni $right_column} {
            lappend inner $net
        }
    }
    set result {}
    foreach listed [list $column $right_column] {
        set nets {}
        foreach net $listed {
            if {$net eq "*"} {
                lappend nets {*}$inner
            } elseif {[dict exists $seen $net] || $net in $ports} {
                lappend nets $net
            }
        }
        lappend result $nets
    }
    return $result
}

# Rows with a net of the right column are centred, and so is a shared block they belong to.
proc suksize::layout::centre_rows {rows} {
    set right_column [right_column]
    set result {}
    set block {}
    foreach row [concat $rows [list [dict create shared 0]]] {
        if {!([dict exists $row shared] && [dict get $row shared] && [llength $block])} {
            set centred 0
            foreach member $block {
                foreach element [dict get $member elements] {
                    foreach pin [pins $element] {
                        if {[lindex $pin 0] in $right_column} {
                            set centred 1
                        }
                    }
                }
            }
            foreach member $block {
                lappend result [dict replace $member centred $centred]
            }
            set block {}
        }
        lappend block $row
    }
    return $result
}

# MAGIC SCRIPT

proc suksize::layout::units {rows} {
    set units [dict create]
    foreach row $rows {
        foreach element [dict get $row elements] {
            dict set units [dict get $element unit] [list [dict get $element generator] [dict get $element parameters]]
        }
    }
    return $units
}

proc suksize::layout::proc_text {name} {
    set arguments {}
    foreach argument [info args $name] {
        if {[info default $name $argument value]} {
            lappend arguments [list $argument $value]
        } else {
            lappend arguments $argument
        }
    }
    return "proc $name [list $arguments] {[info body $name]}\n"
}

proc suksize::layout::magic_script {sizes {views {}}} {
    variable cell
    variable subcells
    variable balance
    variable ports
    variable outputs
    variable rules
    variable quiet
    variable mirrored
    if {[llength $views] != [llength $subcells] / 3} {
        suksize::fail "$cell places [expr {[llength $subcells] / 3}] subcells, and the layout was given [llength $views]"
    }
    if {[llength $views] > 1} {
        suksize::fail "$cell places [llength $views] subcells; the layout draws one at most"
    }
    set rows [centre_rows [plan $sizes]]
    set channels [channels $rows]
    lassign [trunks $channels] left right
    set text "# Layout of $cell, written by bin/suksize layout; run in Magic with the sky130A rc file.\n\n"
    append text "namespace eval suksize::layout::magic [list [list variable rules [dict replace $rules quiet $quiet mirrored $mirrored balance $balance]]]\n\n"
    foreach name [lsort [info procs ::suksize::layout::magic::*]] {
        append text [proc_text $name] \n
    }
    append text "# UNIT CELLS\n"
    append text "set units {\n"
    dict for {unit spec} [units $rows] {
        append text "    [list $unit $spec]\n"
    }
    append text "}\n\n"
    append text "# ROWS FROM THE BOTTOM UP\n"
    append text "set rows {\n"
    foreach row $rows {
        set elements {}
        foreach element [dict get $row elements] {
            lappend elements [dict remove $element parameters]
        }
        dict set row elements $elements
        append text "    [list $row]\n"
    }
    append text "}\n\n"
    append text "# CHANNEL TRACKS FROM THE BOTTOM UP\n"
    append text "set channels {\n"
    foreach tracks $channels {
        append text "    [list $tracks]\n"
    }
    append text "}\n\n"
    append text "# TRUNKS AND PORTS\n"
    append text "set trunks [list [dict create left $left right $right]]\n"
    append text "set ports [list $ports]\n"
    append text "set outputs [list $outputs]\n\n"
    append text "# SUBCELLS\n"
    append text "set views {\n"
    foreach view $views {
        append text "    [list $view]\n"
    }
    append text "}\n\n"
    append text "# BUILD\n"
    append text "if {\[catch {suksize::layout::magic::build [list $cell] \$units \$rows \$channels \$trunks \$ports \$outputs \$views} message\]} {\n"
    append text "    puts stderr \"layout failed: \$message\"\n"
    append text "    puts stderr \$::errorInfo\n"
    append text "    exit 1\n"
    append text "}\n"
    append text "exit 0\n"
    return $text
}

proc suksize::layout::run_magic {dir script} {
    variable cell
    variable magic_timeout
    foreach stale [glob -nocomplain -directory $dir $cell.gds $cell.mag ${cell}_*.mag] {
        file delete -force $stale
    }
    set log [file join $dir ${cell}_layout.log]
    set code [suksize::run_magic $dir $script $log $magic_timeout]
    if {$code != 0} {
        set message "Magic failed (exit $code) on [suksize::relative [file join $dir $script]]"
        if {[file readable $log] && [regexp -line {^layout failed: (.*)$} [suksize::read_file $log] -> reason]} {
            append message ": $reason"
        }
        suksize::fail "$message; see [suksize::relative $log]"
    }
    foreach output [list $cell.gds $cell.mag] {
        if {![file exists [file join $dir $output]]} {
            suksize::fail "Magic wrote no [suksize::relative [file join $dir $output]]; see [suksize::relative $log]"
        }
    }
}

# MAGIC SIDE
# These procs run inside Magic: magic_script copies them into the script it writes.

namespace eval suksize::layout::magic {}

proc suksize::layout::magic::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc suksize::layout::magic::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc suksize::layout::magic::rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

# Centred on the grid, so that a via keeps its size
proc suksize::layout::magic::centred {layer x y width height} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Box values in um
proc suksize::layout::magic::microns {values} {
    set scale [cif scale out]
    set result {}
    foreach value $values {
        lappend result [snap [expr {$value * $scale}]]
    }
    return $result
}

proc suksize::layout::magic::area_of {type region} {
    lassign $region x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area $type
    set found [microns [select bbox]]
    select clear
    lassign $found a b c d
    if {$a < $x0 - 0.001 || $b < $y0 - 0.001 || $c > $x1 + 0.001 || $d > $y1 + 0.001 || $c - $a < 0.1} {
        error "no $type found in [cellname list self] within $region"
    }
    return $found
}

# VIAS

proc suksize::layout::magic::via1 {x y} {
    centred via1 $x $y 0.26 0.26
    centred m1 $x $y 0.26 0.36
    centred m2 $x $y 0.36 0.26
}

# Via 2 where a metal 3 line of width crosses a metal 2 track of height; wide crossings get an array.
proc suksize::layout::magic::via2 {x y {width 0.34} {height 0.28}} {
    set cut_width [expr {max(0.28, $width - 0.06)}]
    centred via2 $x $y $cut_width $height
    centred m2 $x $y [expr {$cut_width + 0.1}] $height
    centred m3 $x $y $width [expr {$height + 0.1}]
}

proc suksize::layout::magic::via3 {x y {width ""} {height ""}} {
    if {$width eq ""} {
        set width [rule cap_stub_width]
    }
    if {$height eq ""} {
        set height $width
    }
    centred via3 $x $y [expr {$width - 0.1}] [expr {$height - 0.1}]
    centred m3 $x $y $width $height
    centred m4 $x $y $width $height
}

# TAPS

# Tap band over a diffusion rectangle. Its contacts stop inset short of the ends, so that bands
# can cross without their contacts meeting.
proc suksize::layout::magic::tap_band {well x0 y0 x1 y1 {inset 0.45}} {
    lassign [expr {$well eq "n" ? {nsd nsc} : {psd psc}}] diffusion contact
    rect $diffusion $x0 $y0 $x1 $y1
    set along [expr {$x1 - $x0 >= $y1 - $y0}]
    if {$along} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set start $x0
        set stop $x1
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        set start $y0
        set stop $y1
    }
    foreach {layer from half} [list $contact $inset 0.085 li 0.0 0.085 mcon $inset 0.085 m1 0.0 0.115] {
        set a [expr {$start + $from}]
        set b [expr {$stop - $from}]
        if {$along} {
            rect $layer $a [expr {$middle - $half}] $b [expr {$middle + $half}]
        } else {
            rect $layer [expr {$middle - $half}] $a [expr {$middle + $half}] $b
        }
    }
}

# Ring on centre lines
proc suksize::layout::magic::ring {well x0 y0 x1 y1} {
    set half [expr {[rule tap_width] / 2.0}]
    tap_band $well [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
    tap_band $well [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    tap_band $well [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
    tap_band $well [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
}


# UNIT CELLS

# Unit cell from the kit generator
proc suksize::layout::magic::make_unit {name generator parameters} {
    cellname create $name
    pushstack $name
    set drawn [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $drawn
    property library sky130
    property gencell $generator
    property parameters $drawn
    select top cell
    set bbox [microns [box values]]
    lassign $bbox x0 y0 x1 y1
    set shape [dict create bbox $bbox below 0.0]
    switch -glob -- $generator {
        *nfet* - *pfet* {
            set type [expr {[string match *nfet* $generator] ? "nfet" : "pfet"}]
            set contact [expr {$type eq "nfet" ? "ndc" : "pdc"}]
            lassign [area_of $type $bbox] cx0 cy0 cx1 cy1
            set fingers [dict get $drawn nf]

            # Strips, then gate contacts
            set step [expr {($x1 - $x0) / ($fingers + 1)}]
            set strips {}
            for {set index 0} {$index <= $fingers} {incr index} {
                set left [expr {$x0 + $index * $step}]
                lassign [area_of $contact [list $left $y0 [expr {$left + $step}] $y1]] sx0 sy0 sx1 sy1
                lappend strips [list [expr {($sx0 + $sx1) / 2.0}] $sy0 $sy1]
            }
            lassign [expr {[dict get $drawn topc] ? [list $cy1 $y1] : [list $y0 $cy0]}] low high
            set step [expr {($x1 - $x0) / $fingers}]
            set gates {}
            for {set index 0} {$index < $fingers} {incr index} {
                set left [expr {$x0 + $index * $step}]
                lassign [area_of pc [list $left $low [expr {$left + $step}] $high]] gx0 gy0 gx1 gy1
                lappend gates [list [expr {($gx0 + $gx1) / 2.0}] [expr {($gy0 + $gy1) / 2.0}]]
            }
            dict set shape strips $strips
            dict set shape gates $gates
        }
        *res* {
            set middle [expr {($y0 + $y1) / 2.0}]
            lassign [area_of xpc [list $x0 $y0 $x1 $middle]] bx0 by0 bx1 by1
            lassign [area_of xpc [list $x0 $middle $x1 $y1]] tx0 ty0 tx1 ty1
            dict set shape bottom [list [expr {($bx0 + $bx1) / 2.0}] [expr {($by0 + $by1) / 2.0}]]
            dict set shape top [list [expr {($tx0 + $tx1) / 2.0}] [expr {($ty0 + $ty1) / 2.0}]]
        }
        *mim* {
            dict set shape capacitor [area_of mimcap $bbox]
            dict set shape plate [area_of m3 $bbox]
            dict set shape below [expr {[rule cap_drop] + [rule cap_stub_width] / 2.0}]
        }
    }
    popstack
    return $shape
}

proc suksize::layout::magic::place {unit x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $unit child ll
}

# ELEMENTS

proc suksize::layout::magic::element_width {element} {
    variable shapes
    lassign [dict get $shapes [dict get $element unit] bbox] x0 y0 x1 y1
    set segments [dict get $element segments]
    return [expr {$segments * ($x1 - $x0) + ($segments - 1) * [rule segment_gap]}]
}

# Height with wiring room below
proc suksize::layout::magic::element_height {element} {
    variable shapes
    set shape [dict get $shapes [dict get $element unit]]
    lassign [dict get $shape bbox] x0 y0 x1 y1
    return [expr {$y1 - $y0 + [dict get $shape below]}]
}

# Place an element and return its pins as {net side x y layer}, where x y is the stub's start;
# with draw 0, only return the pins. A mirrored element keeps its terminals at the other hand.
proc suksize::layout::magic::draw_element {element x y {draw 1}} {
    variable shapes
    set unit [dict get $element unit]
    set shape [dict get $shapes $unit]
    lassign [dict get $shape bbox] x0 y0 x1 y1
    set y [expr {$y + [dict get $shape below]}]
    set dx [expr {$x - $x0}]
    set dy [expr {$y - $y0}]
    set half [expr {[rule stub_width] / 2.0}]
    set mirrored [expr {[dict exists $element mirror] && [dict get $element mirror]}]
    set result {}
    switch -glob -- [dict get $element generator] {
        *fet* {
            lassign [dict get $element gate] gate gate_side
            set gates {}
            foreach contact [dict get $shape gates] {
                lappend gates [expr {[lindex $contact 0] + $dx}]
            }
            set gx [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
            set gy [expr {[lindex [dict get $shape gates] 0 1] + $dy}]
            if {$draw} {
                place $unit $x $y
                if {[llength $gates] > 1} {
                    rect m1 [lindex $gates 0] [expr {$gy - $half}] [lindex $gates end] [expr {$gy + $half}]
                }
            }

            # A mirrored single-finger unit whose strips leave on one side swaps its drain and
            # source strips, so that the two halves of a series row route alike.
            set terminals [dict get $element strips]
            if {$mirrored && [llength $terminals] == 2 && [lindex $terminals 0 1] eq [lindex $terminals 1 1]} {
                set terminals [lreverse $terminals]
            }

            # A metal-2 stub leaves from a via at the strip's end, clear of the gate contact.
            set ends {}
            foreach strip [dict get $shape strips] terminal $terminals {
                lassign $strip sx sy0 sy1
                lassign $terminal net side layer
                set sx [expr {$sx + $dx}]
                set edge [expr {($side eq "up" ? $sy1 : $sy0) + $dy}]
                set inward [expr {$side eq "up" ? -1.0 : 1.0}]
                lappend ends [list $sx $edge $inward]
                if {$layer eq "m2"} {
                    set via_y [expr {$edge + 0.18 * $inward}]
                    if {$draw} {
                        via1 $sx $via_y
                    }
                    lappend result [list $net $side $sx $via_y m2]
                } else {
                    lappend result [list $net $side $sx [expr {$edge + 0.2 * $inward}] m1]
                }
            }

            # Tied dummy strap
            if {[dict get $element tie]} {
                lassign [lindex $ends 0] first edge inward
                set last [lindex $ends end 0]
                if {$draw} {
                    rect m1 [expr {$first - $half}] [expr {$gy - $half * $inward}] \
                        [expr {$last + $half}] [expr {$edge + 0.36 * $inward}]
                }
                return [list [list $gate $gate_side $gx $gy m1]]
            }
            lappend result [list $gate $gate_side $gx $gy m1]
        }
        *res* {
            set segments [dict get $element segments]
            set pitch [expr {$x1 - $x0 + [rule segment_gap]}]
            set heads {}
            for {set index 0} {$index < $segments} {incr index} {
                set offset [expr {($mirrored ? $segments - 1 - $index : $index) * $pitch}]
                if {$draw} {
                    place $unit [expr {$x + $offset}] $y
                }
                set here {}
                foreach end {bottom top} {
                    lassign [dict get $shape $end] hx hy
                    dict set here $end [list [expr {$hx + $dx + $offset}] [expr {$hy + $dy}]]
                }
                lappend heads $here
            }
            # Series joints, ends alternating
            for {set index 0} {$index < $segments - 1 && $draw} {incr index} {
                set end [expr {$index % 2 ? "bottom" : "top"}]
                lassign [dict get [lindex $heads $index] $end] ax ay
                lassign [dict get [lindex $heads $index+1] $end] bx by
                rect m1 $ax [expr {$ay - 0.15}] $bx [expr {$ay + 0.15}]
            }
            lassign [dict get $element ends] bottom top
            lassign [dict get [lindex $heads 0] bottom] fx fy
            lappend result [list $bottom down $fx $fy m1]
            lassign [dict get [lindex $heads end] top] lx ly
            lappend result [list $top up $lx $ly m1]
        }
        *mim* {
            lassign [dict get $shape capacitor] cx0 cy0 cx1 cy1
            lassign [dict get $shape plate] px0 py0 px1 py1
            lassign [dict get $element plates] top bottom
            set width [rule cap_stub_width]
            # Bottom plate at the outer side, nearer its trunk; top plate down to metal 3 at the inner side
            set top_x [expr {($mirrored ? $cx0 + 0.3 + $width / 2.0 : $cx1 - 0.3 - $width / 2.0) + $dx}]
            set bottom_x [expr {($mirrored ? $px1 - $width / 2.0 : $px0 + $width / 2.0) + $dx}]
            set via_y [expr {$py0 + $dy - [rule cap_drop]}]
            if {$draw} {
                place $unit $x $y
                rect m4 [expr {$top_x - $width / 2.0}] [expr {$via_y - $width / 2.0}] \
                    [expr {$top_x + $width / 2.0}] [expr {$cy0 + $dy + 1.0}]
                via3 $top_x $via_y
            }
            lappend result [list $top down $top_x $via_y m3]
            lappend result [list $bottom down $bottom_x [expr {$py0 + $dy + 0.2}] m3]
        }
    }
    return $result
}

# Stub from a pin to its track: metal 1 with a via 1 at the track, metal 2 from a via 1 at the
# pin, or a capacitor's metal 3 with a via 2 at the track
proc suksize::layout::magic::stub {pin to} {
    lassign $pin net side x y layer
    set reach [expr {$side eq "down" ? -[rule stub_reach] : [rule stub_reach]}]
    switch -- $layer {
        m1 {
            set half [expr {[rule stub_width] / 2.0}]
            rect m1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$to + $reach}]
            via1 $x $to
        }
        m2 {
            set half [expr {[rule stub_width] / 2.0}]
            rect m2 [expr {$x - $half}] $y [expr {$x + $half}] $to
        }
        m3 {
            set width [rule cap_stub_width]
            rect m3 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] [expr {$to + $reach}]
            via2 $x $to $width
        }
        m3hop {
            via2 $x $y
            rect m3 [expr {$x - 0.17}] [expr {min($y, $to)}] [expr {$x + 0.17}] [expr {max($y, $to)}]
            via2 $x $to
        }
    }
}

# CHANNELS

proc suksize::layout::magic::supply {net} {
    return [expr {$net in [rule supplies]}]
}

proc suksize::layout::magic::track_width {net} {
    return [expr {[supply $net] ? ([rule supply_slots] - 1) * [rule track_pitch] + [rule track_width] : [rule track_width]}]
}

proc suksize::layout::magic::track_gap {net other} {
    if {$net in [rule quiet] || $other in [rule quiet]} {
        return [rule quiet_space]
    }
    return [expr {[rule track_pitch] - [rule track_width]}]
}

proc suksize::layout::magic::trunk_width {net} {
    return [rule [expr {[supply $net] ? "supply_trunk_width" : "trunk_width"}]]
}

proc suksize::layout::magic::trunk_gap {net other} {
    if {$net in [rule quiet] || $other in [rule quiet]} {
        return [rule quiet_trunk_space]
    }
    return [rule trunk_space]
}

# Extent of a track, from its farthest stubs or its trunk
# In a balanced cell, a track that leaves for the left column runs on over the right column as
# well, so that it crosses the trunks of both halves of every mirrored pair alike.
proc suksize::layout::magic::track_extent {net xs} {
    variable trunk_x
    variable right_nets
    set from [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set to [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[dict exists $trunk_x $net]} {
        set edge [expr {[trunk_width $net] / 2.0 + 0.13}]
        if {$net in $right_nets} {
            set to [expr {[dict get $trunk_x $net] + $edge}]
        } else {
            set from [expr {[dict get $trunk_x $net] - $edge}]
            if {[rule balance] && [llength $right_nets] && [partner $net] eq ""} {
                set outer [tcl::mathfunc::max {*}[lmap other $right_nets {dict get $trunk_x $other}]]
                set to [expr {max($to, $outer + $edge)}]
            }
        }
    }
    return [list $from $to]
}

# The other net of a mirrored pair, or nothing
proc suksize::layout::magic::partner {net} {
    foreach {first second} [rule mirrored] {
        if {$net eq $first} {
            return $second
        }
        if {$net eq $second} {
            return $first
        }
    }
    return ""
}

# Lay a channel's tracks from base up and return its top. The two tracks of a mirrored pair
# share a level where they do not overlap.
proc suksize::layout::magic::lay_channel {index base} {
    variable channels
    variable track_y
    variable track_x
    set tracks [lindex $channels $index]
    set levels {}
    set taken {}
    for {set slot 0} {$slot < [llength $tracks]} {incr slot} {
        if {$slot in $taken} {
            continue
        }
        set level [list $slot]
        set other [lsearch -exact $tracks [partner [lindex $tracks $slot]]]
        if {$other > $slot} {
            lassign [track_extent [lindex $tracks $slot] [dict get $track_x $index,$slot]] a0 a1
            lassign [track_extent [lindex $tracks $other] [dict get $track_x $index,$other]] b0 b1
            if {$a1 + [rule quiet_space] < $b0 || $b1 + [rule quiet_space] < $a0} {
                lappend level $other
                lappend taken $other
            }
        }
        lappend levels $level
    }

    set ys [lrepeat [llength $tracks] 0.0]
    set y [expr {$base + [rule channel_clear]}]
    set previous {}
    foreach level $levels {
        set nets [lmap slot $level {lindex $tracks $slot}]
        set gap 0.0
        foreach above $nets {
            foreach below $previous {
                set gap [expr {max($gap, [track_gap $below $above])}]
            }
        }
        set y [expr {$y + $gap}]
        set width [tcl::mathfunc::max {*}[lmap net $nets {track_width $net}]]
        foreach slot $level {
            lset ys $slot [expr {$y + $width / 2.0}]
        }
        set y [expr {$y + $width}]
        set previous $nets
    }
    dict set track_y $index $ys
    return [expr {[llength $levels] ? $y + [rule channel_clear] : $base}]
}

# ROWS

# Places of a row's elements from its start, and its end. A shared row sets its own group half a
# unit along, so that its stubs fall between those of the row below, and a group that joins it
# starts past the row below. Where a unit takes its drain and its sources to one side, a half unit
# would stack the facing rows' strips, so a group that the cell marks quarter moves a quarter unit.
proc suksize::layout::magic::places {row below_end} {
    set elements [dict get $row elements]
    set group [dict get [lindex $elements 0] group]
    set shared [dict get $row shared]
    set x 0.0
    if {$shared} {
        set widest 0.0
        set fraction 2.0
        foreach element $elements {
            if {[dict get $element group] eq $group} {
                set widest [expr {max($widest, [element_width $element])}]
                if {[dict get $element quarter]} {
                    set fraction 4.0
                }
            }
        }
        set x [expr {($widest + [rule unit_gap]) / $fraction}]
    }
    set result {}
    foreach element $elements {
        if {[dict get $element group] ne $group} {
            set group [dict get $element group]
            if {$shared} {
                set x [expr {max($x, $below_end)}]
            }
        }
        set x [expr {$x + [dict get $element gap]}]
        lappend result $x
        set x [expr {$x + [element_width $element]}]
    }
    return [list $result $x]
}

# Stack the rows above the p-tap ring. A tap strip parts two rows in the same well unless they
# share a channel; an n-tap ring parts the n-well's rows from the others.
proc suksize::layout::magic::stack {rows} {
    variable row_y
    set transition [expr {[rule ring_offset] + [rule well_overhang] + [rule well_clear]}]
    set frame [dict create wells {} strips {}]
    set well_bottom ""
    set row_y {}
    set y 0.0
    set previous 0
    set first 1
    foreach row $rows {
        set well [dict get $row well]
        if {![dict get $row shared]} {
            if {$well != $previous} {
                set gap $transition
                if {$well} {
                    set well_bottom [expr {$y + $gap - [rule ring_offset]}]
                } else {
                    dict lappend frame wells [list $well_bottom [expr {$y + [rule ring_offset]}]]
                }
            } elseif {$first} {
                set gap [rule ring_offset]
            } else {
                set gap [rule tap_seam]
                dict lappend frame strips [list [expr {$well ? "n" : "p"}] [expr {$y + $gap / 2.0}]]
            }
            set y [lay_channel [dict get $row lower] [expr {$y + $gap}]]
        }
        lappend row_y $y
        set height 0.0
        foreach element [dict get $row elements] {
            set height [expr {max($height, [element_height $element])}]
        }
        set y [lay_channel [dict get $row upper] [expr {$y + $height}]]
        set previous $well
        set first 0
    }
    if {$previous} {
        dict lappend frame wells [list $well_bottom [expr {$y + [rule ring_offset]}]]
        set y [expr {$y + $transition}]
    } else {
        set y [expr {$y + [rule ring_offset]}]
    }
    dict set frame top $y
    return $frame
}

# Channel and slot of a pin's track: the lowest of its net from below, the highest from above
proc suksize::layout::magic::track_of {row net side} {
    variable channels
    set index [dict get $row [expr {$side eq "up" ? "upper" : "lower"}]]
    set slots [lsearch -all -exact [lindex $channels $index] $net]
    if {[llength $slots] == 0} {
        error "no track for $net in channel $index"
    }
    return [list $index [lindex $slots [expr {$side eq "up" ? 0 : "end"}]]]
}

# Elements and their stubs
proc suksize::layout::magic::draw_rows {rows origins places} {
    variable row_y
    variable track_y
    variable stubs [dict create]
    set hops {}
    foreach row $rows y $row_y origin $origins xs $places {
        foreach element [dict get $row elements] x $xs {
            foreach pin [draw_element $element [snap [expr {$origin + $x}]] $y] {
                lassign $pin net side stub_x stub_y layer
                lassign [track_of $row $net $side] index slot
                set to [lindex [dict get $track_y $index] $slot]
                set edge [expr {$side eq "up" ? 0 : [llength [dict get $track_y $index]] - 1}]
                if {$layer eq "m2" && $slot != $edge} {
                    set pin [lreplace $pin 4 4 m3hop]
                    lappend hops [list $index $net $stub_x [expr {min($stub_y, $to)}] [expr {max($stub_y, $to)}]]
                }
                stub $pin $to
                if {$layer ne "m2"} {
                    dict lappend stubs $index [list $stub_x [expr {min($stub_y, $to)}] [expr {max($stub_y, $to)}] $net $side]
                }
            }
        }
    }

    # Metal-3 hops of one net closer than the metal-3 spacing merge into one plate.
    foreach hop [lsort -real -index 2 $hops] {
        lassign $hop index net x low high
        set key $index,$net,$low,$high
        if {[info exists last($key)] && $x - $last($key) < 1.0} {
            rect m3 [expr {$last($key) - 0.17}] [expr {$low - 0.19}] [expr {$x + 0.17}] [expr {$high + 0.19}]
        }
        set last($key) $x
    }
}

# Stubs that enter a shared channel from both sides must not meet.
proc suksize::layout::magic::check_stubs {} {
    variable stubs
    set clear_x [expr {[rule stub_width] + 0.14}]
    set clear_y [expr {[rule stub_reach] + 0.14}]
    dict for {index list} $stubs {
        foreach a $list {
            lassign $a ax alow ahigh anet aside
            if {$aside ne "up"} {
                continue
            }
            foreach b $list {
                lassign $b bx blow bhigh bnet bside
                if {$bside eq "up" || $bnet eq $anet} {
                    continue
                }
                if {abs($ax - $bx) < $clear_x && $alow < $bhigh + $clear_y && $blow < $ahigh + $clear_y} {
                    error "stubs of $anet and $bnet meet at x [snap $ax] um in channel $index ([lsort -real -index 0 $list])"
                }
            }
        }
    }
}

# Tracks, each from its trunk to its farthest stub
# Each inner net is labelled on its first track, so that the extracted netlist keeps the
# schematic's names and benches can probe them.
proc suksize::layout::magic::draw_tracks {ports} {
    variable channels
    variable track_y
    variable track_x
    variable trunk_x
    variable trunk_y
    set labelled $ports
    dict for {key xs} $track_x {
        lassign [split $key ,] index slot
        set net [lindex $channels $index $slot]
        set y [lindex [dict get $track_y $index] $slot]
        set half [expr {[track_width $net] / 2.0}]
        lassign [track_extent $net $xs] from to
        if {[dict exists $trunk_x $net]} {
            via2 [dict get $trunk_x $net] $y [trunk_width $net] [expr {2 * $half}]
            dict lappend trunk_y $net $y
        }
        rect m2 $from [expr {$y - $half}] $to [expr {$y + $half}]
        if {$net ni $labelled} {
            label $net c m2
            lappend labelled $net
        }
    }
}

# Stub positions along each track, before the rows are stacked
proc suksize::layout::magic::track_stubs {rows origins places} {
    variable track_x [dict create]
    foreach row $rows origin $origins xs $places {
        foreach element [dict get $row elements] x $xs {
            foreach pin [draw_element $element [snap [expr {$origin + $x}]] 0.0 0] {
                lassign $pin net side stub_x
                dict lappend track_x [join [track_of $row $net $side] ,] $stub_x
            }
        }
    }
}

# SUPPLIES

proc suksize::layout::magic::rings {frame} {
    variable trunk_x
    variable trunk_y
    set right [dict get $frame right]
    set top [dict get $frame top]
    set half_tap [expr {[rule tap_width] / 2.0}]
    set half_track [expr {[rule track_width] / 2.0}]
    set well_left [expr {[dict get $frame rows_left] - [rule ring_offset]}]
    set well_right [expr {[dict get $frame rows_right] + [rule ring_offset]}]

    # each run of PMOS rows has a well and an n-tap ring of its own
    foreach region [dict get $frame wells] {
        lassign $region well_bottom well_top
        set overhang [rule well_overhang]
        rect nwell [expr {$well_left - $overhang}] [expr {$well_bottom - $overhang}] \
            [expr {$well_right + $overhang}] [expr {$well_top + $overhang}]
        ring n $well_left $well_bottom $well_right $well_top

        # VDD to the n-tap ring
        set vdd_x [dict get $trunk_x VDD]
        rect m2 [expr {$vdd_x - 0.3}] [expr {$well_bottom - $half_track}] \
            [expr {$well_left + 0.3}] [expr {$well_bottom + $half_track}]
        via2 $vdd_x $well_bottom
        via1 $well_left $well_bottom
        dict lappend trunk_y VDD $well_bottom
    }

    ring p 0.0 0.0 $right $top
    foreach strip [dict get $frame strips] {
        lassign $strip well y
        if {$well eq "n"} {
            tap_band n $well_left [expr {$y - $half_tap}] $well_right [expr {$y + $half_tap}]
        } else {
            tap_band p 0.0 [expr {$y - $half_tap}] $right [expr {$y + $half_tap}]
        }
    }

    # VSS to the p-tap ring
    set vss_x [dict get $trunk_x VSS]
    via1 $vss_x 0.0
    via2 $vss_x 0.5
    rect m2 [expr {$vss_x - 0.19}] -0.13 [expr {$vss_x + 0.19}] 0.64
    dict lappend trunk_y VSS 0.5
}

# TRUNKS AND PORTS

# Trunk centres of a column, from x on
proc suksize::layout::magic::column {nets x} {
    variable trunk_x
    set previous ""
    foreach net $nets {
        if {$previous ne ""} {
            set x [expr {$x + [trunk_gap $previous $net]}]
        }
        dict set trunk_x $net [expr {$x + [trunk_width $net] / 2.0}]
        set x [expr {$x + [trunk_width $net]}]
        set previous $net
    }
    return $x
}

proc suksize::layout::magic::trunks {nets ports port_top} {
    variable trunk_x
    variable trunk_y
    foreach net $nets {
        set half [expr {[trunk_width $net] / 2.0}]
        set x [dict get $trunk_x $net]
        set ys [dict get $trunk_y $net]
        set high [expr {$net in $ports ? $port_top : [tcl::mathfunc::max {*}$ys] + 0.3}]
        rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + $half}] $high
    }
}

proc suksize::layout::magic::ports {ports outputs port_top} {
    variable trunk_x
    set index 0
    foreach net $ports {
        incr index
        set half [expr {[trunk_width $net] / 2.0}]
        set x [dict get $trunk_x $net]
        rect m3 [expr {$x - $half}] [expr {$port_top - [rule label_length]}] [expr {$x + $half}] $port_top
        label $net n m3
        port make $index
        switch -- $net {
            VDD { port use power; port class inout }
            VSS { port use ground; port class inout }
            default { port use signal; port class [expr {$net in $outputs ? "output" : "input"}] }
        }
    }
}

# SUBCELLS

# Outer edges of the p-tap ring of a cell read from GDS and the boxes of its port labels, in um
proc suksize::layout::magic::port_boxes {name ports} {
    load $name
    select top cell
    if {[catch {area_of psd [microns [box values]]} ring]} {
        error "$name has no p-tap ring"
    }
    select clear
    select area labels
    set boxes [dict create]
    foreach text [setlabel text] box [setlabel box] {
        if {$text ni $ports} {
            continue
        }
        set box [microns $box]
        if {[dict exists $boxes $text] && [dict get $boxes $text] ne $box} {
            error "$name labels its port $text in two places"
        }
        dict set boxes $text $box
    }
    select clear
    foreach port $ports {
        if {![dict exists $boxes $port]} {
            error "$name has no label for its port $port"
        }
    }
    return [list $ring $boxes]
}

# Strap order from the bottom up. A riser from the subcell that would meet the trunk of another
# net coming down must end on a lower strap than that trunk.
proc suksize::layout::magic::strap_order {straps} {
    set pad [rule cap_stub_width]
    set count [llength $straps]
    set below [lrepeat $count {}]
    for {set a 0} {$a < $count} {incr a} {
        for {set b 0} {$b < $count} {incr b} {
            if {$a == $b} {
                continue
            }
            set riser [lindex $straps $a]
            set trunk [lindex $straps $b]
            set reach [expr {(max([dict get $riser from_width], $pad) + max([dict get $trunk to_width], $pad)) / 2.0 + 0.3}]
            if {abs([dict get $riser from] - [dict get $trunk to]) < $reach} {
                lset below $b [linsert [lindex $below $b] end $a]
            }
        }
    }
    set order {}
    set placed {}
    while {[llength $order] < $count} {
        set ready {}
        for {set index 0} {$index < $count} {incr index} {
            if {$index ni $placed && [llength [lmap other [lindex $below $index] {expr {$other in $placed ? [continue] : $other}}]] == 0} {
                lappend ready $index
            }
        }
        if {[llength $ready] == 0} {
            set left {}
            for {set index 0} {$index < $count} {incr index} {
                if {$index ni $placed} {
                    lappend left [dict get [lindex $straps $index] net]
                }
            }
            error "the straps of [join $left {, }] cross each other's risers"
        }
        foreach index $ready {
            lappend order [lindex $straps $index]
            lappend placed $index
        }
    }
    return $order
}

# Place a subcell under the rows with its left ring in line with theirs, and join each of its
# port trunks to the trunk of the same net. A trunk in the same place runs straight on, and the
# others meet on metal-4 straps in the gap between the two rings. The subcell must come from
# this engine, which labels each port at the top of its trunk.
proc suksize::layout::magic::join_subcell {cell view frame} {
    variable trunk_x
    variable trunk_y
    lassign $view instance name gds dir ports nets
    lassign [port_boxes $name $ports] ring boxes
    load $cell
    lassign $ring x0 y0 x1 y1
    set half_tap [expr {[rule tap_width] / 2.0}]
    set x_shift [expr {-$x0 - $half_tap}]

    # Straight runs and straps
    set straight {}
    set straps {}
    foreach port $ports net $nets {
        if {![dict exists $trunk_x $net]} {
            error "$instance meets $net, which has no trunk in $cell"
        }
        lassign [dict get $boxes $port] lx0 ly0 lx1 ly1
        set from [expr {$x_shift + ($lx0 + $lx1) / 2.0}]
        set from_width [expr {$lx1 - $lx0}]
        set to [dict get $trunk_x $net]
        if {abs($from - $to) < 0.003 && abs($from_width - [trunk_width $net]) < 0.003} {
            lappend straight $net $ly1
        } else {
            set height [expr {[supply $net] ? [rule supply_trunk_width] : [rule cap_stub_width]}]
            lappend straps [dict create net $net from $from from_width $from_width top $ly1 \
                to $to to_width [trunk_width $net] height $height]
        }
    }

    # Strap heights above the subcell's ring, then the gap
    set levels {}
    set y [rule strap_clear]
    foreach strap [strap_order $straps] {
        set height [dict get $strap height]
        lappend levels [dict replace $strap level [expr {$y + $height / 2.0}]]
        set y [expr {$y + $height + [rule strap_space]}]
    }
    set gap [snap [expr {max([rule block_gap], $y - [rule strap_space] + [rule strap_clear])}]]
    set gap_bottom [expr {-$half_tap - $gap}]
    set y_shift [expr {$gap_bottom - $y1}]

    box values [snap $x_shift]um [snap $y_shift]um [snap $x_shift]um [snap $y_shift]um
    getcell $name child 0 0
    identify $instance
    select clear
    cellname filepath $name $dir

    foreach {net top} $straight {
        dict lappend trunk_y $net [expr {$y_shift + $top}]
    }
    set pad [rule cap_stub_width]
    foreach strap $levels {
        dict with strap {}
        set y [expr {$gap_bottom + $level}]
        rect m3 [expr {$from - $from_width / 2.0}] [expr {$y_shift + $top - 0.3}] [expr {$from + $from_width / 2.0}] $y
        via3 $from $y [expr {max($from_width, $pad)}] $height
        via3 $to $y [expr {max($to_width, $pad)}] $height
        set half [expr {max(abs($from - $to) + $pad, 0.6) / 2.0}]
        set middle [expr {($from + $to) / 2.0}]
        rect m4 [expr {$middle - $half}] [expr {$y - $height / 2.0}] [expr {$middle + $half}] [expr {$y + $height / 2.0}]
        dict lappend trunk_y $net $y
    }

    # Tap bands across the gap make one p-tap ring of the two
    set subcell_ring [expr {$gap_bottom - $half_tap}]
    set right [expr {min([dict get $frame right], $x_shift + $x1 - $half_tap)}]
    foreach x [list 0.0 $right] {
        tap_band p [expr {$x - $half_tap}] $subcell_ring [expr {$x + $half_tap}] 0.0
    }
}

# TOP LEVEL

proc suksize::layout::magic::build {cell units rows channel_list trunks ports outputs {views {}}} {
    variable shapes [dict create]
    variable channels $channel_list
    variable track_y [dict create]
    variable trunk_x [dict create]
    variable trunk_y [dict create]
    variable right_nets [dict get $trunks right]

    # Subcells are read as read-only cells, so that their GDS is copied out unchanged.
    foreach view $views {
        lassign $view instance name gds
        gds readonly true
        gds read $gds
        gds readonly false
        if {$name ni [cellname list allcells]} {
            error "$gds holds no cell $name"
        }
    }
    load $cell -silent
    drc off
    dict for {unit spec} $units {
        dict set shapes $unit [make_unit $unit {*}$spec]
    }
    set transition [expr {[rule ring_offset] + [rule well_overhang] + [rule well_clear]}]

    # Left column and row places
    set rows_left [expr {[column [dict get $trunks left] [rule ring_offset]] + $transition}]
    set places {}
    set ends {}
    set below_end 0.0
    foreach row $rows {
        lassign [places $row $below_end] xs below_end
        lappend places $xs
        lappend ends $below_end
    }
    set width [tcl::mathfunc::max {*}$ends]
    set rows_right [expr {$rows_left + $width}]

    # Row origins, by blocks of shared rows
    set origins {}
    set block {}
    foreach row [concat $rows [list {shared 0}]] end [concat $ends 0.0] {
        if {![dict get $row shared] && [llength $block]} {
            set block_end [tcl::mathfunc::max {*}[lmap member $block {lindex $member 1}]]
            foreach member $block {
                lassign $member centred
                lappend origins [expr {$centred ? $rows_left + ($width - $block_end) / 2.0 : $rows_left}]
            }
            set block {}
        }
        if {[dict exists $row centred]} {
            lappend block [list [dict get $row centred] $end]
        }
    }

    # Right column, a quiet outer trunk kept off the ring
    set right [expr {$rows_right + $transition}]
    if {[llength $right_nets]} {
        set margin [expr {[lindex $right_nets 0] in [rule quiet] ? [rule quiet_trunk_space] : 0.0}]
        set right [expr {[column [lreverse $right_nets] $right] + [rule ring_offset] + $margin}]
    }

    track_stubs $rows $origins $places
    set frame [stack $rows]
    dict set frame rows_left $rows_left
    dict set frame rows_right $rows_right
    dict set frame right $right
    draw_rows $rows $origins $places
    check_stubs
    draw_tracks $ports
    rings $frame
    foreach view $views {
        join_subcell $cell $view $frame
    }
    set port_top [expr {[dict get $frame top] - [rule ring_offset]}]
    trunks [concat [dict get $trunks left] $right_nets] $ports $port_top
    ports $ports $outputs $port_top

    select top cell
    puts "layout bbox [join [microns [box values]] { }] um"
    writeall force $cell {*}[dict keys $units]
    gds write $cell
}
