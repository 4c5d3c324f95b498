namespace eval suksize::spice {
    variable running 0
    variable finished [dict create]
    variable run_timeout 900 ;# s, far above the slowest bench; a hung run fails instead of stalling the batch
}

# One folder and one thread for every ngspice run.
proc suksize::spice::prepare {dir deck} {
    file mkdir $dir
    suksize::write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    suksize::write_file [file join $dir deck.sp] $deck
    return $dir
}

proc suksize::spice::check_tool {} {
    foreach tool {ngspice timeout} {
        if {[auto_execok $tool] eq ""} {
            suksize::fail "$tool not found on PATH"
        }
    }
}

# Run every job {name dir} with at most $jobs at once. Returns a dict name -> log text.
# A run that exits non-zero or prints an error fails the whole call.
proc suksize::spice::run_all {runs {jobs 0} {progress 1}} {
    variable running
    variable finished
    check_tool
    if {$jobs < 1} {
        set jobs [suksize::core_count]
    }
    set finished [dict create]
    set running 0
    set queue $runs
    set total [llength $runs]
    set done 0
    set failures {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue run]
            lassign $run name dir
            start $name $dir
        }
        vwait suksize::spice::running
        foreach name [dict keys $finished] {
            if {[dict exists $finished $name reported] || ![dict exists $finished $name status]} {
                continue
            }
            dict set finished $name reported 1
            incr done
            set status [dict get $finished $name status]
            if {$progress} {
                puts stderr [format "ngspice %3d/%d %-28s %s" $done $total $name $status]
            }
            if {$status ne "ok"} {
                lappend failures "$name: $status"
            }
        }
    }
    if {[llength $failures] > 0} {
        suksize::fail "ngspice failed: [join $failures {; }]"
    }
    set logs [dict create]
    dict for {name entry} $finished {
        dict set logs $name [dict get $entry log]
    }
    return $logs
}

proc suksize::spice::start {name dir} {
    variable running
    variable finished
    variable run_timeout
    set here [pwd]
    cd $dir
    set channel [open "|timeout $run_timeout ngspice -b deck.sp 2>@1" r]
    cd $here
    fconfigure $channel -blocking 0
    dict set finished $name [dict create log "" dir $dir]
    fileevent $channel readable [list suksize::spice::collect $name $channel]
    incr running
}

# First line of an ngspice log that voids its run, or nothing. ngspice only warns when it drops
# a line that it cannot read, and runs on without it.
proc suksize::spice::fault {log} {
    if {[regexp -line {^(Error|ERROR)\y.*$|^.*(simulation aborted|could not find a valid modelname|Timestep too small|singular matrix).*$|^Warning: .*ignored.*$} $log line]} {
        return [string trim $line]
    }
    return ""
}

proc suksize::spice::collect {name channel} {
    variable running
    variable finished
    set chunk [read $channel]
    dict set finished $name log "[dict get $finished $name log]$chunk"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "exit: [lindex [split $message \n] end]"
    }
    set log [dict get $finished $name log]
    suksize::write_file [file join [dict get $finished $name dir] run.log] $log
    if {$status eq "ok" && [set line [fault $log]] ne ""} {
        set status "error: $line"
    }
    dict set finished $name status $status
    incr running -1
}

# Run one deck in its own folder and return the printed figures.
proc suksize::spice::figures_of {name dir deck} {
    prepare $dir $deck
    set logs [run_all [list [list $name $dir]] 1 0]
    return [suksize::figures [dict get $logs $name]]
}

# Model lines for a corner, composed from the kit's continuous models as its .lib sections do.
# Including the pieces loads in well under a second, where '.lib sky130.lib.spice' takes ten.
proc suksize::spice::models {process {res nom} {cap nom}} {
    if {$process ni {tt ss ff sf fs}} {
        suksize::fail "unknown process corner '$process'"
    }
    if {$res ni {nom low high} || $cap ni {nom low high}} {
        suksize::fail "resistor and capacitor corners must be nom, low or high, not '$res' and '$cap'"
    }
    set base [file join [suksize::kit_dir] libs.tech combined]
    if {![file isdirectory [file join $base continuous]]} {
        suksize::fail "kit models not found under $base"
    }
    set rescap "[dict get {nom typical low low high high} $res]__cap_[dict get {nom typical low low high high} $cap]"
    set lines {
        ".param MC_MM_SWITCH=0"
        ".param MC_PR_SWITCH=0"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
        ".param mismatch_factor=1"
    }
    foreach piece [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $base continuous $piece.spice]"
    }
    foreach piece [list corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${rescap}.spice rescap/res_${rescap}__lin.spice] {
        lappend lines ".include [file join $base $piece]"
    }
    foreach line $lines {
        if {[regexp {^\.include (.*)$} $line -> path] && ![file readable $path]} {
            suksize::fail "kit model file $path not readable"
        }
    }
    return [join $lines \n]
}
