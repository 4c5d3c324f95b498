package require Tcl 8.6

namespace eval suksize {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

# ERRORS

proc suksize::fail {message} {
    return -code error -errorcode {SUKSIZE} $message
}

# KIT

proc suksize::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc suksize::kit_dir {} {
    set kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set kit $::env(PDK)
    }
    set dir [file join [pdk_root] $kit]
    if {![file isdirectory $dir]} {
        fail "process kit $kit not found under [pdk_root]"
    }
    return $dir
}

proc suksize::model_lib {} {
    set lib [file join [kit_dir] libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        fail "model library $lib not readable"
    }
    return $lib
}

# FILES

proc suksize::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write to a temporary name and rename, so that a failed run never leaves a half-written file.
proc suksize::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.part[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Accept a design file or the name of one under designs/.
proc suksize::design_file {name} {
    variable root
    if {[file isfile $name]} {
        return $name
    }
    if {[string match *.tcl $name] || [string first / $name] >= 0} {
        fail "design file $name does not exist"
    }
    set candidate [file join $root designs $name.tcl]
    if {[file isfile $candidate]} {
        return $candidate
    }
    fail "design $name: neither a file nor designs/$name.tcl"
}

proc suksize::relative {path} {
    variable root
    set path [file normalize $path]
    set top [file normalize $root]
    if {[string first $top/ $path] == 0} {
        return [string range $path [string length $top/] end]
    }
    return $path
}

proc suksize::build_dir {args} {
    variable root
    set dir [file join $root build {*}$args]
    file mkdir $dir
    return $dir
}

proc suksize::core_count {} {
    if {[info exists ::env(SUKSIZE_JOBS)] && [string is integer -strict $::env(SUKSIZE_JOBS)]} {
        return [expr {max(1, $::env(SUKSIZE_JOBS))}]
    }
    if {![catch {exec nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    return 1
}

# MAGIC

# Run a Magic script in its own folder with the kit's rc file, writing its output to log.
# Returns Magic's exit status; a time-out fails here, and every other status is the caller's.
proc suksize::run_magic {dir script log timeout} {
    set rc [file join [kit_dir] libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        fail "Magic rc file $rc not readable"
    }
    foreach tool {magic timeout} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found on PATH"
        }
    }
    set command [list timeout $timeout magic -dnull -noconsole -rcfile $rc [file tail $script]]
    set here [pwd]
    cd $dir
    set failed [catch {exec {*}$command < /dev/null > [file tail $log] 2>@1} message options]
    cd $here
    if {!$failed} {
        return 0
    }
    set code [lindex [dict get $options -errorcode] end]
    if {$code == 124} {
        fail "Magic took more than $timeout s on [relative [file join $dir [file tail $script]]]; see [relative $log]"
    }
    return $code
}

# NUMBERS

proc suksize::number {value what} {
    if {![string is double -strict $value]} {
        fail "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Parse 'name = number' lines as ngspice prints them.
proc suksize::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result [string tolower $name] [expr {double($value)}]
        }
    }
    return $result
}

foreach part {design cell spice loop sim spectrum tables trim study size schematic benches layout extract guard cost} {
    source [file join $suksize::libdir $part.tcl]
}
unset part
suksize::cell::load_all

package provide suksize 0.1
