namespace eval guard_rings {
    # Gap limits (um). A closed ring has no break in its tap diffusion. Tap contacts may stand at
    # most 1 um apart: the drawn ring needs up to 0.4 um at its corners, where each band's contacts
    # stop 0.45 um short of its ends, and a wider gap leaves a run of ring tied through its
    # diffusion alone.
    variable diffusion_gap 0.0
    variable contact_gap 1.0

    # Magic types of the floorplan's row kinds, as Magic reads them back from GDS
    variable kinds {nmos nmos pmos pmos xres xpolyres mim mimcap}

    # Diffusion, contact and domain of each tap. A p-tap ring closes round the whole cell, an
    # n-tap ring round the devices of its own n-well.
    variable taps {
        p {psubdiff psubdiffcont cell}
        n {nsubdiff nsubdiffcont nwell}
    }

    variable scratch 0
}

# COMMAND

# Print one line per group and a verdict, then leave Magic: 0 pass, 1 fail, 2 error.
proc guard_rings::main {gds cell marks folder} {
    if {[catch {check $gds $cell $marks $folder} verdict]} {
        puts "guard_rings: error: [lindex [split $verdict \n] 0]"
        exit 2
    }
    puts "guard_rings: verdict $verdict"
    exit [expr {$verdict eq "pass" ? 0 : 1}]
}

proc guard_rings::check {gds cell marks folder} {
    variable kinds
    check_marks $cell $marks
    set layout [read_layout $gds $cell $folder]
    set verdict pass
    foreach mark $marks {
        lassign $mark tap net names
        set title "$tap-tap ring to $net around [join $names {, }]"

        # Devices of the guarded kinds
        set devices {}
        set missing {}
        foreach kind $names {
            set rects [rects_of $layout [dict get $kinds $kind]]
            if {[llength $rects] == 0} {
                lappend missing $kind
            }
            foreach rect $rects {
                lappend devices [list $kind $rect]
            }
        }
        if {[llength $missing]} {
            report $title fail "no [join $missing {, }] devices in $cell"
            set verdict fail
        }

        foreach group [groups $layout $tap $devices] {
            lassign $group where region members
            if {$region eq ""} {
                lassign [lindex $members 0] kind rect
                set result fail
                set detail "$kind at [place $rect] um lies $where"
            } else {
                lassign [check_group $layout $tap $net $region $members] result detail
            }
            report "$title $where" $result $detail
            if {$result ne "pass"} {
                set verdict fail
            }
        }
    }
    return $verdict
}

proc guard_rings::check_marks {cell marks} {
    variable kinds
    variable taps
    if {[llength $marks] == 0} {
        error "no guard marks for $cell"
    }
    foreach mark $marks {
        if {[llength $mark] != 3 || [llength [lindex $mark 2]] == 0} {
            error "guard mark '$mark' is not {tap net kinds}"
        }
        lassign $mark tap net names
        if {![dict exists $taps $tap]} {
            error "guard mark '$mark' names an unknown tap $tap"
        }
        foreach kind $names {
            if {![dict exists $kinds $kind]} {
                error "guard mark '$mark' names an unknown device kind $kind"
            }
        }
    }
}

proc guard_rings::report {title result detail} {
    puts "guard_rings: $title: $result: $detail"
}

# LAYOUT

# Read the GDS, flatten the cell, save the flat copy in the run folder, which becomes Magic's
# working folder, and read its rectangles back. The wells are then erased from the copy in
# memory, so that a ring counts as tied only through its wiring.
proc guard_rings::read_layout {gds cell folder} {
    set gds [file normalize $gds]
    if {![file exists $gds]} {
        error "no layout $gds"
    }
    if {![file readable $gds]} {
        error "layout $gds is not readable"
    }
    drc off
    cd $folder
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        error "layout $gds holds no cell $cell"
    }
    load $cell
    select top cell
    set flat ${cell}_flat
    flatten $flat
    load $flat
    file delete -force $flat.mag
    save $flat
    set rects [read_mag $flat.mag]
    if {[dict size $rects] == 0} {
        error "layout $gds holds no shapes in $cell"
    }

    set bbox {}
    dict for {type list} $rects {
        foreach rect $list {
            set bbox [expr {$bbox eq "" ? $rect : [cover $bbox $rect]}]
        }
    }

    select top cell
    erase nwell,pwell
    select clear
    variable unit [cif scale out]
    return [dict create flat $flat rects $rects bbox $bbox]
}

# Rectangles of a saved cell by type, in internal units
proc guard_rings::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![string match "magic\n*" $text]} {
        error "$path is not a Magic cell"
    }
    if {[regexp -line {^use } $text]} {
        error "$path still holds subcells"
    }
    set rects [dict create]
    set type ""
    foreach line [split $text \n] {
        if {[string match "rect *" $line]} {
            if {[scan $line "rect %d %d %d %d%c" x0 y0 x1 y1 extra] != 4} {
                error "$path has a rect line that cannot be read: $line"
            }
            dict lappend rects $type [list $x0 $y0 $x1 $y1]
        } elseif {[string match "<< * >>" $line]} {
            set type [string range $line 3 end-3]
        }
    }
    return $rects
}

proc guard_rings::rects_of {layout type} {
    set rects [dict get $layout rects]
    return [expr {[dict exists $rects $type] ? [dict get $rects $type] : {}}]
}

proc guard_rings::cover {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

proc guard_rings::overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

proc guard_rings::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# Centre of a rectangle in um
proc guard_rings::place {rect} {
    variable unit
    lassign $rect x0 y0 x1 y1
    return [format "%.3f %.3f" [expr {($x0 + $x1) / 2.0 * $unit}] [expr {($y0 + $y1) / 2.0 * $unit}]]
}

# Half a limit in internal units
proc guard_rings::half {limit} {
    variable unit
    set steps [expr {$limit / 2.0 / $unit}]
    if {abs($steps - round($steps)) > 1e-3} {
        error "half of the $limit um limit is not a whole number of grid steps"
    }
    return [expr {round($steps)}]
}

# Union of rectangles, each grown by grow units, as Magic merges them in a scratch cell
proc guard_rings::union {rects grow} {
    variable scratch
    set name guard_union[incr scratch]
    cellname create $name
    load $name
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        box values [expr {$x0 - $grow}]i [expr {$y0 - $grow}]i [expr {$x1 + $grow}]i [expr {$y1 + $grow}]i
        paint metal5
    }
    file delete -force $name.mag
    save $name
    set merged [read_mag $name.mag]
    return [expr {[dict exists $merged metal5] ? [dict get $merged metal5] : {}}]
}

# GROUPS

# Groups of one mark as {where region devices}. A p tap guards every device within the cell;
# an n tap guards the devices of each n-well, and a device outside every n-well makes a group
# with no region.
proc guard_rings::groups {layout tap devices} {
    variable taps
    set domain [lindex [dict get $taps $tap] 2]
    if {[llength $devices] == 0} {
        return {}
    }
    if {$domain eq "cell"} {
        return [list [list "in the cell" [list [dict get $layout bbox]] $devices]]
    }

    set result {}
    set left $devices
    foreach well [regions [rects_of $layout $domain]] {
        set inside {}
        set outside {}
        foreach device $left {
            set within 0
            foreach rect $well {
                if {[overlap $rect [lindex $device 1]]} {
                    set within 1
                    break
                }
            }
            if {$within} {
                lappend inside $device
            } else {
                lappend outside $device
            }
        }
        set left $outside
        if {[llength $inside]} {
            set corner [lindex $well 0]
            foreach rect $well {
                set corner [cover $corner $rect]
            }
            lassign $corner x0 y0
            lappend result [list "in the $domain at [place [list $x0 $y0 $x0 $y0]] um" $well $inside]
        }
    }
    if {[llength $left]} {
        lappend result [list "outside every $domain" "" $left]
    }
    return $result
}

# Touching rectangles gathered into regions
proc guard_rings::regions {rects} {
    set result {}
    set left $rects
    while {[llength $left]} {
        set region [list [lindex $left 0]]
        set left [lrange $left 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            set rest {}
            foreach rect $left {
                set joined 0
                foreach member $region {
                    if {[touch $rect $member]} {
                        set joined 1
                        break
                    }
                }
                if {$joined} {
                    lappend region $rect
                    set grown 1
                } else {
                    lappend rest $rect
                }
            }
            set left $rest
        }
        lappend result $region
    }
    return $result
}

# Pass or fail of one group, with its reasons or the ring's place
proc guard_rings::check_group {layout tap net region devices} {
    variable taps
    variable diffusion_gap
    variable contact_gap
    lassign [dict get $taps $tap] diffusion contact
    set tap_rects [concat [rects_of $layout $diffusion] [rects_of $layout $contact]]
    set contact_rects [rects_of $layout $contact]
    set diffusion_grow [half $diffusion_gap]
    set contact_grow [half $contact_gap]
    set margin [expr {max($diffusion_grow, $contact_grow) + 10}]
    lassign [dict get $layout bbox] x0 y0 x1 y1
    set frame [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
    set reasons {}

    # Tap diffusion
    set grid [grid $frame [union $tap_rects $diffusion_grow] $region]
    set reached [flood $grid [dict get $grid blocked]]
    set device [reached_device $grid $reached $devices]
    if {$device ne ""} {
        lassign $device kind rect
        lappend reasons "tap diffusion open, $kind at [place $rect] um reached from outside"
    }

    # Tap contacts
    set contact_grid [grid $frame [union $contact_rects $contact_grow] $region]
    set contact_device [reached_device $contact_grid [flood $contact_grid [dict get $contact_grid blocked]] $devices]
    if {$contact_device ne ""} {
        lassign $contact_device kind rect
        lappend reasons "tap contacts more than $contact_gap um apart, $kind at [place $rect] um reached from outside"
    }

    # Supply of the ring
    set where ""
    if {$device eq ""} {
        set ring [enclosing $grid $reached $devices]
        set where [ring_point $grid $ring [rects_of $layout $diffusion]]
        if {$where eq ""} {
            lappend reasons "no single piece of tap encloses the devices"
        } elseif {![tied $layout $diffusion $where $net]} {
            lappend reasons "ring at [place $where] um not tied to $net"
        }
    }

    if {[llength $reasons]} {
        return [list fail [join $reasons "; "]]
    }
    return [list pass "closed, contacts at most $contact_gap um apart, tied to $net at [place $where] um"]
}

# GRID

# Cells between the sorted edges of the frame and of the rectangles, marked blocked where tap
# covers them and inside where the region does
proc guard_rings::grid {frame blocking region} {
    set xs {}
    set ys {}
    foreach rect [concat [list $frame] $blocking $region] {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set grid [dict create xs [lsort -integer -unique $xs] ys [lsort -integer -unique $ys]]
    dict set grid nx [expr {[llength [dict get $grid xs]] - 1}]
    dict set grid ny [expr {[llength [dict get $grid ys]] - 1}]
    dict set grid blocked [cover_cells $grid $blocking]
    dict set grid inside [cover_cells $grid $region]
    return $grid
}

proc guard_rings::cover_cells {grid rects} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set nx [dict get $grid nx]
    set marks [lrepeat [expr {$nx * [dict get $grid ny]}] 0]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set i0 [lsearch -exact -sorted -integer $xs $x0]
        set i1 [lsearch -exact -sorted -integer $xs $x1]
        set j0 [lsearch -exact -sorted -integer $ys $y0]
        set j1 [lsearch -exact -sorted -integer $ys $y1]
        for {set j $j0} {$j < $j1} {incr j} {
            for {set i $i0} {$i < $i1} {incr i} {
                lset marks [expr {$j * $nx + $i}] 1
            }
        }
    }
    return $marks
}

# First and last cell that a span from low to high overlaps
proc guard_rings::span {edges low high} {
    set first [lsearch -sorted -integer -bisect $edges $low]
    set last [lsearch -sorted -integer -bisect $edges $high]
    if {[lindex $edges $last] == $high} {
        incr last -1
    }
    return [list $first $last]
}

# Side neighbours of a cell, and with corners the diagonal ones too
proc guard_rings::neighbours {grid index {corners 0}} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set i [expr {$index % $nx}]
    set j [expr {$index / $nx}]
    set steps {{-1 0} {1 0} {0 -1} {0 1}}
    if {$corners} {
        lappend steps {-1 -1} {1 -1} {-1 1} {1 1}
    }
    set result {}
    foreach step $steps {
        lassign $step di dj
        set a [expr {$i + $di}]
        set b [expr {$j + $dj}]
        if {$a >= 0 && $a < $nx && $b >= 0 && $b < $ny} {
            lappend result [expr {$b * $nx + $a}]
        }
    }
    return $result
}

# Free cells reached from every free cell outside the region
proc guard_rings::flood {grid blocked} {
    set inside [dict get $grid inside]
    set reached [lrepeat [llength $blocked] 0]
    set queue {}
    set index 0
    foreach block $blocked within $inside {
        if {!$block && !$within} {
            lset reached $index 1
            lappend queue $index
        }
        incr index
    }
    set head 0
    while {$head < [llength $queue]} {
        set index [lindex $queue $head]
        incr head
        foreach next [neighbours $grid $index] {
            if {![lindex $reached $next] && ![lindex $blocked $next]} {
                lset reached $next 1
                lappend queue $next
            }
        }
    }
    return $reached
}

# First device that touches a reached cell, or nothing
proc guard_rings::reached_device {grid reached devices} {
    set nx [dict get $grid nx]
    foreach device $devices {
        lassign [lindex $device 1] x0 y0 x1 y1
        lassign [span [dict get $grid xs] $x0 $x1] i0 i1
        lassign [span [dict get $grid ys] $y0 $y1] j0 j1
        for {set j $j0} {$j <= $j1} {incr j} {
            for {set i $i0} {$i <= $i1} {incr i} {
                if {[lindex $reached [expr {$j * $nx + $i}]]} {
                    return $device
                }
            }
        }
    }
    return ""
}

# RING

# Cells of the piece of tap that alone keeps the flood off the devices, taken from the pieces
# that face the flooded cells. Pieces that meet at a corner count as one, as the flood cannot
# pass between them.
proc guard_rings::enclosing {grid reached devices} {
    set blocked [dict get $grid blocked]
    set seen [lrepeat [llength $blocked] 0]
    set index -1
    foreach block $blocked {
        incr index
        if {!$block || [lindex $seen $index]} {
            continue
        }
        set facing 0
        foreach next [neighbours $grid $index] {
            if {[lindex $reached $next]} {
                set facing 1
            }
        }
        if {!$facing} {
            continue
        }

        # Piece of tap, by side and corner neighbours
        set piece [lrepeat [llength $blocked] 0]
        lset piece $index 1
        lset seen $index 1
        set queue [list $index]
        set head 0
        while {$head < [llength $queue]} {
            set cell [lindex $queue $head]
            incr head
            foreach next [neighbours $grid $cell 1] {
                if {[lindex $blocked $next] && ![lindex $seen $next]} {
                    lset seen $next 1
                    lset piece $next 1
                    lappend queue $next
                }
            }
        }
        if {[reached_device $grid [flood $grid $piece] $devices] eq ""} {
            return $piece
        }
    }
    return ""
}

# A diffusion rectangle of the ring, or nothing
proc guard_rings::ring_point {grid ring rects} {
    if {$ring eq ""} {
        return ""
    }
    set nx [dict get $grid nx]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set i [lindex [span [dict get $grid xs] $x0 $x1] 0]
        set j [lindex [span [dict get $grid ys] $y0 $y1] 0]
        if {[lindex $ring [expr {$j * $nx + $i}]]} {
            return $rect
        }
    }
    return ""
}

# Whether the net of the diffusion under a rectangle carries the label
proc guard_rings::tied {layout diffusion rect net} {
    load [dict get $layout flat]
    lassign $rect x0 y0 x1 y1
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    select clear
    select net $diffusion
    set labels [lindex [what -list] 1]
    select clear
    foreach label $labels {
        if {[lindex $label 0] eq $net} {
            return 1
        }
    }
    return 0
}
