namespace eval suksize::ota {
    variable ports {VDD VSS INP INN OUTP OUTN VCM IBN}

    # name kind nets; nets are d g s b for transistors, r0 r1 sub for resistors, top bottom for MiM
    variable devices {
        MB   nfet {IBN IBN VSS VSS}
        M0   nfet {tail IBN VSS VSS}
        M1A  nfet {o1a INP tail VSS}
        M1B  nfet {o1b INN tail VSS}
        MD1  nfet {VSS VSS VSS VSS}
        M3A  pfet {o1a cm1 VDD VDD}
        M3B  pfet {o1b cm1 VDD VDD}
        R1A  xres {o1a cm1 VSS}
        R1B  xres {o1b cm1 VSS}
        M5A  pfet {OUTP o1a VDD VDD}
        M5B  pfet {OUTN o1b VDD VDD}
        M6A  nfet {OUTP ncm VSS VSS}
        M6B  nfet {OUTN ncm VSS VSS}
        RZA  xres {o1a za VSS}
        RZB  xres {o1b zb VSS}
        CCA  mim  {za OUTP}
        CCB  mim  {zb OUTN}
        RCA  xres {OUTP cms VSS}
        RCB  xres {OUTN cms VSS}
        CSA  mim  {OUTP cms}
        CSB  mim  {OUTN cms}
        M9   nfet {tail2 IBN VSS VSS}
        M7   nfet {d7 cms tail2 VSS}
        M8   nfet {d8 VCM tail2 VSS}
        M10  pfet {d7 d7 VDD VDD}
        M11  pfet {d8 d8 VDD VDD}
        M12  pfet {ncm d7 VDD VDD}
        M13  nfet {ncm ncm VSS VSS}
    }

    # Pairs that must match; the layout draws them interleaved.
    variable matched {{M1A M1B} {M3A M3B} {M5A M5B} {M6A M6B} {M7 M8} {M10 M11}}
}

proc suksize::ota::kit_name {kind width} {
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
proc suksize::ota::spice_line {name kind nets size} {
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

proc suksize::ota::netlist {sizes {cell ota}} {
    variable ports
    variable devices
    set lines [list ".subckt $cell [join $ports]"]
    foreach {name kind nets} $devices {
        if {![dict exists $sizes $name]} {
            suksize::fail "no size for $name"
        }
        lappend lines [spice_line $name $kind $nets [dict get $sizes $name]]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# SIZES FILE

# Arguments DESIGN ?-sizes FILE? of a stage that draws the op-amp: {design dir sizes}
proc suksize::ota::sizes_from_command {stage arguments} {
    set usage "usage: suksize $stage DESIGN ?-sizes FILE?"
    if {[llength $arguments] != 1 && [llength $arguments] != 3} {
        suksize::fail $usage
    }
    set rest [lassign $arguments design_arg]
    set sizes_file ""
    if {[llength $rest] == 2} {
        if {[lindex $rest 0] ne "-sizes"} {
            suksize::fail $usage
        }
        set sizes_file [lindex $rest 1]
    }
    set design [suksize::design::read [suksize::design_file $design_arg]]
    set dir [suksize::build_dir [dict get $design design] ota]
    if {$sizes_file eq ""} {
        set sizes_file [file join $dir sizes.tcl]
        if {![file exists $sizes_file]} {
            suksize::fail "no sizes in [suksize::relative $sizes_file]; run 'bin/suksize size $design_arg' or give -sizes FILE"
        }
    }
    return [list $design $dir [read_sizes $sizes_file]]
}

proc suksize::ota::read_sizes {path} {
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
    return [check_sizes $body "sizes file $path"]
}

proc suksize::ota::check_sizes {sizes source} {
    set checked [dict create]
    foreach {name kind nets} $suksize::ota::devices {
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
            suksize::fail "$source: device $name is not in the op-amp"
        }
    }
    return $checked
}
