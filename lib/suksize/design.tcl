namespace eval suksize::design {}

# A design file is Tcl, read in a safe interpreter that knows only the design commands.
proc suksize::design::read {path {required {design loop network ota}}} {
    if {![file exists $path]} {
        suksize::fail "design file $path does not exist"
    }
    set text [suksize::read_file $path]
    set interp [interp create -safe]
    set design [dict create file $path]
    foreach command [concat {design loop coefficients network scaling} [suksize::cell::types]] {
        $interp alias $command suksize::design::collect $command
    }
    variable collected [dict create]
    set failed [catch {$interp eval $text} message]
    interp delete $interp
    if {$failed} {
        suksize::fail "design file $path: $message"
    }
    set design [dict merge $design $collected]
    foreach section $required {
        if {![dict exists $design $section]} {
            suksize::fail "design file $path has no '$section' section"
        }
    }
    return $design
}

proc suksize::design::collect {command args} {
    variable collected
    switch -- $command {
        design {
            if {[llength $args] != 1} {
                error "usage: design NAME"
            }
            dict set collected design [lindex $args 0]
        }
        loop - coefficients - network - scaling {
            if {[llength $args] != 1} {
                error "usage: $command {key value ...}"
            }
            dict set collected $command [check_pairs $command [lindex $args 0]]
        }
        default {
            if {[llength $args] != 2} {
                error "usage: $command NAME {key value ...}"
            }
            lassign $args name body
            if {[dict exists $collected $command $name]} {
                error "$command $name is given twice"
            }
            dict set collected $command $name [check_pairs $command $body]
        }
    }
    return
}

proc suksize::design::check_pairs {section body} {
    if {[catch {llength $body} count] || $count % 2 != 0} {
        error "section '$section' is not a list of key value pairs"
    }
    return [dict create {*}$body]
}

# Fetch a number from a section, with a clear message when it is missing or not numeric.
proc suksize::design::value {design path} {
    if {![dict exists $design {*}$path]} {
        suksize::fail "design [dict get $design file] lacks [join $path .]"
    }
    return [suksize::number [dict get $design {*}$path] "design value [join $path .]"]
}
