namespace eval suksize::cost {
    variable kinds {schematic signoff merged}
    variable corner {ss 125 1.62 nom nom}

    # step control: tran arguments and a short description
    variable steps {
        limit50  {args {50p SPAN 0 50p} text "50 ps limit"}
        limit200 {args {200p SPAN 0 200p} text "200 ps limit"}
        te       {args {0.5n SPAN} text "truncation error alone, 0.5 ns print step"}
    }

    # Benchmark rows: netlist, step control, simulated span in us. The slow rows run a
    # shorter span, so that no run takes more than a few minutes.
    variable plan {
        {schematic limit50  2}
        {schematic limit200 5}
        {schematic te       5}
        {signoff   limit50  0.25}
        {merged    limit200 5}
        {merged    te       5}
    }
    variable comparisons {{schematic limit200 te} {merged limit200 te}}

    variable max_span 10.0 ;# us
    variable timeout 600   ;# s, a run that takes longer fails
    variable seed 7
    variable word {1 -1 -1 1 -1 1 1 -1}
    variable edge 50e-12
    variable tone_amplitude 1e-3 ;# V differential peak
    variable stage_ratio 2.0     ;# capacitance of the second and third integrators over the first's

    # Without a loop around them, the second integrator gathers a slow offset and the third
    # turns it into a ramp that reaches a rail within 3 us. A resistor of this many times
    # r_next across each of their capacitors holds both near VCM. Its pole lies near 2 MHz,
    # well below the clock, so the stages still integrate each word of the pattern.
    variable leak_ratio 2.0
    variable outputs {x1p x1n x2p x2n x3p x3n}

    # ngspice's defaults, written out so that every run states them
    variable options "method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7"
}

# NETLISTS

proc suksize::cost::netlist_path {kind name} {
    variable kinds
    switch -- $kind {
        schematic { set path [file join $suksize::root build $name ota ota.spice] }
        signoff   { set path [file join $suksize::root build extracted ota.spice] }
        merged    { set path [file join $suksize::root build $name ota ota_merged.spice] }
        default   { suksize::fail "unknown netlist kind '$kind'; use one of [join $kinds {, }]" }
    }
    set maker [dict get {
        schematic "make schematic"
        signoff "signoff extract tests/cases/extract_signoff.toml ota"
        merged "bin/suksize extract DESIGN"
    } $kind]
    if {![file readable $path]} {
        suksize::fail "no $kind netlist [suksize::relative $path]; it is made by '$maker'"
    }
    if {$kind eq "signoff"} {
        own_extraction $path $maker
    }
    return $path
}

# signoff extract writes the project's netlist to the same path when the configuration names one.
proc suksize::cost::own_extraction {path maker} {
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    if {[string match -nocase "*extracted by the project*" $first]} {
        suksize::fail "[suksize::relative $path] is the project's netlist, not signoff's own extraction; it is made by '$maker'"
    }
}

# Devices and capacitors of the op-amp subcircuit. Continuation lines are joined first.
proc suksize::cost::count {path} {
    set lines {}
    foreach line [split [suksize::read_file $path] \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set devices 0
    set capacitors 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[string tolower [lindex $words 1]] eq "ota"} {
                set ports [string toupper [lrange $words 2 end]]
                if {$ports ne [suksize::cell::get ota ports]} {
                    suksize::fail "[suksize::relative $path]: subcircuit ota has ports '[lrange $words 2 end]', not '[suksize::cell::get ota ports]'"
                }
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -- [string index $first 0] {
            x - m { incr devices }
            c { incr capacitors }
        }
    }
    if {!$found} {
        suksize::fail "[suksize::relative $path] holds no subcircuit ota"
    }
    if {$devices == 0} {
        suksize::fail "[suksize::relative $path]: subcircuit ota holds no devices"
    }
    return [dict create devices $devices capacitors $capacitors]
}

# STIMULUS

# Words of the Thue-Morse sequence with a pseudo-random sign each. The sum, first and second
# moments of every word are zero, so three ideal integrators return to where they started at
# each word boundary, and a random sequence of words keeps every state inside its swing.
proc suksize::cost::pattern {clocks} {
    variable seed
    variable word
    expr {srand($seed)}
    set bits {}
    while {[llength $bits] < $clocks} {
        set sign [expr {rand() < 0.5 ? -1 : 1}]
        foreach bit $word {
            lappend bits [expr {$sign * $bit}]
        }
    }
    return [lrange $bits 0 [expr {$clocks - 1}]]
}

proc suksize::cost::pwl {bits period low high} {
    variable edge
    set level [expr {[lindex $bits 0] > 0 ? $high : $low}]
    set points [list 0 $level]
    set index 0
    foreach bit [lrange $bits 1 end] {
        incr index
        set next [expr {$bit > 0 ? $high : $low}]
        if {$next != $level} {
            set time [expr {$index * $period}]
            lappend points [format %.10g $time] $level [format %.10g [expr {$time + $edge}]] $next
            set level $next
        }
    }
    set lines {}
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    return "PWL(\n[join $lines \n]\n+ )"
}

# DECK

proc suksize::cost::setup {design} {
    variable corner
    variable stage_ratio
    lassign $corner process temp vdd res cap
    set bank [suksize::trim::bank $design]
    set ratio [suksize::trim::rc_ratio [suksize::trim::kit_spread] $res $cap $temp [dict get $bank c_nominal]]
    set code [suksize::trim::code $bank $ratio]
    set c_first [suksize::trim::drawn $bank $code]
    set values [dict create corner $corner trim_code $code rc_ratio $ratio \
        c_first $c_first c_next [expr {$stage_ratio * $c_first}]]
    foreach {key path} {fs {loop fs} osr {loop osr} r_in {network r_in} r_dac {network r_dac}
            r_next {network r_next} vrefp {network vrefp} vrefn {network vrefn} ibias {ota ota ibias}} {
        dict set values $key [suksize::design::value $design $path]
    }
    if {[dict get $values vrefp] <= [dict get $values vrefn]} {
        suksize::fail "network vrefp must be above vrefn"
    }
    return $values
}

proc suksize::cost::check_step {step} {
    variable steps
    if {![dict exists $steps $step]} {
        suksize::fail "unknown step control '$step'; use one of [join [dict keys $steps] {, }]"
    }
}

proc suksize::cost::check_span {span} {
    variable max_span
    set span [suksize::number $span "span"]
    if {$span <= 0 || $span > $max_span} {
        suksize::fail "span must be above 0 and at most $max_span us, not $span"
    }
    return $span
}

proc suksize::cost::deck {setup netlist step span} {
    variable steps
    variable outputs
    variable tone_amplitude
    variable leak_ratio
    variable options
    check_step $step
    set span [check_span $span]
    if {![file readable $netlist]} {
        suksize::fail "netlist $netlist not readable"
    }
    lassign [dict get $setup corner] process temp vdd res cap
    set fs [dict get $setup fs]
    set period [expr {1.0 / $fs}]
    set vcm [expr {([dict get $setup vrefp] + [dict get $setup vrefn]) / 2.0}]
    set clocks [expr {int(ceil($span * 1e-6 * $fs - 1e-9))}]
    set bits [pattern $clocks]
    set tone [expr {$fs / (2.0 * [dict get $setup osr])}]

    set lines [list [format "* three active-RC integrators around the op-amp, %g us, %g MHz clock, %s" \
        $span [expr {$fs / 1e6}] [dict get $steps $step text]]]
    lappend lines [suksize::spice::models $process $res $cap] ".temp $temp" \
        ".include [file normalize $netlist]" ""

    lappend lines "* SUPPLY AND BIAS" "VDD vdd 0 $vdd" "VCM vcm 0 [format %g $vcm]"
    foreach stage {1 2 3} {
        lappend lines [format "IB%d vdd ibn%d %g" $stage $stage [dict get $setup ibias]]
    }

    lappend lines "" "* DAC PATTERN AND TONE"
    lappend lines "VDACP dacp 0 [pwl $bits $period [dict get $setup vrefn] [dict get $setup vrefp]]"
    lappend lines "VDACN dacn 0 [pwl $bits $period [dict get $setup vrefp] [dict get $setup vrefn]]"
    lappend lines [format "VTONEP tonep 0 SIN(%g %g %g 0 0 90)" $vcm [expr {$tone_amplitude / 2}] $tone]
    lappend lines [format "VTONEN tonen 0 SIN(%g %g %g 0 0 90)" $vcm [expr {-$tone_amplitude / 2}] $tone]

    set c_first [suksize::size::mim_size [dict get $setup c_first]]
    set c_next [suksize::size::mim_size [dict get $setup c_next]]
    set ics {}
    foreach stage {1 2 3} {
        lappend lines "" "* INTEGRATOR $stage"
        if {$stage == 1} {
            set inputs [list dacp dacn [dict get $setup r_dac] tonep tonen [dict get $setup r_in]]
            set size $c_first
        } else {
            set previous [expr {$stage - 1}]
            set inputs [list x${previous}p x${previous}n [dict get $setup r_next]]
            set size $c_next
        }
        set index 0
        foreach {positive negative value} $inputs {
            set resistor [suksize::size::xres_size $value]
            incr index
            lappend lines [suksize::cell::spice_line R${stage}${index}P xres [list $positive s${stage}p 0] $resistor]
            lappend lines [suksize::cell::spice_line R${stage}${index}N xres [list $negative s${stage}n 0] $resistor]
        }
        lappend lines [suksize::cell::spice_line C${stage}P mim [list s${stage}n x${stage}p] $size]
        lappend lines [suksize::cell::spice_line C${stage}N mim [list s${stage}p x${stage}n] $size]
        if {$stage > 1} {
            set leak [suksize::size::xres_size [expr {$leak_ratio * [dict get $setup r_next]}]]
            lappend lines [suksize::cell::spice_line R${stage}LP xres [list s${stage}n x${stage}p 0] $leak]
            lappend lines [suksize::cell::spice_line R${stage}LN xres [list s${stage}p x${stage}n 0] $leak]
        }
        lappend lines "XA$stage vdd 0 s${stage}p s${stage}n x${stage}p x${stage}n vcm ibn$stage ota"
        foreach node [list s${stage}p s${stage}n x${stage}p x${stage}n] {
            lappend ics "v($node)=[format %g $vcm]"
        }
    }

    # Every integrator starts empty: inputs and outputs are held at VCM for the operating
    # point and released at time zero.
    lappend lines "" ".ic [join $ics]" ".option $options"

    set arguments [string map [list SPAN [format %gu $span]] [dict get $steps $step args]]
    lappend lines "" ".control" "tran $arguments" "let points = length(time)" {echo "points = $&points"}
    lappend lines "let span_us = time\[length(time)-1\]*1e6" {echo "span_us = $&span_us"}
    foreach node $outputs {
        foreach kind {max min} {
            lappend lines "meas tran ${node}_$kind $kind v($node)" "echo \"${node}_$kind = \$&${node}_$kind\""
        }
    }
    lappend lines "rusage trantime traniter"
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
    lappend lines "wrdata outputs.txt [join [lmap node $outputs {string cat v( $node )}]]"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# RUNS

# Run one deck in its own folder, with a wall-clock reading around ngspice alone.
proc suksize::cost::run {dir deck} {
    variable timeout
    variable outputs
    suksize::spice::check_tool
    foreach stale {outputs.txt run.log} {
        file delete -force [file join $dir $stale]
    }
    suksize::spice::prepare $dir $deck
    set here [pwd]
    cd $dir
    set start [clock milliseconds]
    set failed [catch {exec timeout $timeout ngspice -b deck.sp > run.log 2>@1} message options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    set log [file join $dir run.log]
    if {$failed} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code == 124} {
            suksize::fail "ngspice took more than $timeout s on [suksize::relative $dir]/deck.sp"
        }
        suksize::fail "ngspice failed (exit $code) on [suksize::relative $dir]/deck.sp; see [suksize::relative $log]"
    }
    set text [suksize::read_file $log]
    if {[set line [suksize::spice::fault $text]] ne ""} {
        suksize::fail "ngspice on [suksize::relative $dir]/deck.sp: $line"
    }
    set figures [suksize::figures $text]
    foreach {name label} {transient "Transient analysis time" iterations "Transient iterations"} {
        if {![regexp "$label = (\[0-9.eE+-\]+)" $text -> value] || ![string is double -strict $value]} {
            suksize::fail "ngspice printed no '$label' for [suksize::relative $dir]/deck.sp; see [suksize::relative $log]"
        }
        dict set figures $name $value
    }
    foreach name [concat points span_us [concat {*}[lmap node $outputs {list ${node}_max ${node}_min}]]] {
        if {![dict exists $figures $name]} {
            suksize::fail "ngspice printed no $name for [suksize::relative $dir]/deck.sp; see [suksize::relative $log]"
        }
    }
    dict set figures seconds $seconds
    return $figures
}

# WAVEFORMS

# Tcl reads nan and inf as doubles, and expr refuses them.
proc suksize::cost::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs(double($value)) < 1e300}} small] && $small}]
}

# Columns of a wrdata file written with one time scale and vector names: a dict of name -> values.
proc suksize::cost::read_waves {path} {
    set text [suksize::read_file $path]
    set rows [split [string trim $text] \n]
    if {[llength $rows] < 3} {
        suksize::fail "[suksize::relative $path] holds fewer than two time points"
    }
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        suksize::fail "[suksize::relative $path] does not begin with a header 'time v(...) ...'"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $names]} {
            suksize::fail "[suksize::relative $path] line $number has [llength $values] values, not [llength $names]"
        }
        set index 0
        foreach value $values {
            if {![finite $value]} {
                suksize::fail "[suksize::relative $path] line $number: '$value' is not a finite number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set last -Inf
    foreach time [lindex $columns 0] {
        if {$time < $last} {
            suksize::fail "[suksize::relative $path]: time runs backwards at $time s"
        }
        set last $time
    }
    set waves [dict create]
    foreach name $names column $columns {
        if {[dict exists $waves $name]} {
            suksize::fail "[suksize::relative $path] names $name twice"
        }
        dict set waves $name $column
    }
    return $waves
}

# Value of a waveform at each of the sorted instants, interpolated linearly.
proc suksize::cost::resample {times values instants} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach instant $instants {
        while {$index < $last - 1 && [lindex $times $index+1] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$t1 <= $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Largest difference between two runs on every shared waveform, over the time both cover:
# {difference name time}. The runs are read at the time points of each run in turn, or at
# the given instants.
proc suksize::cost::compare {first second {period 0}} {
    set names [lrange [dict keys $first] 1 end]
    if {$names ne [lrange [dict keys $second] 1 end]} {
        suksize::fail "the two runs hold different waveforms: '$names' and '[lrange [dict keys $second] 1 end]'"
    }
    set end [expr {min([lindex [dict get $first time] end], [lindex [dict get $second time] end])}]
    set worst [list -1.0 {} {}]
    if {$period > 0} {
        set instants {}
        for {set count 1} {$count * $period <= $end * (1 + 1e-9)} {incr count} {
            lappend instants [expr {min($count * $period, $end)}]
        }
        if {[llength $instants] == 0} {
            suksize::fail "the runs end before the first instant at $period s"
        }
        foreach name $names {
            set readings [resample [dict get $second time] [dict get $second $name] $instants]
            foreach instant $instants value [resample [dict get $first time] [dict get $first $name] $instants] reading $readings {
                set difference [expr {abs($value - $reading)}]
                if {$difference > [lindex $worst 0]} {
                    set worst [list $difference $name $instant]
                }
            }
        }
        return $worst
    }
    foreach {here there} [list $first $second $second $first] {
        set instants {}
        foreach time [dict get $here time] {
            if {$time <= $end} {
                lappend instants $time
            }
        }
        foreach name $names {
            set other [resample [dict get $there time] [dict get $there $name] $instants]
            foreach instant $instants value [lrange [dict get $here $name] 0 [llength $instants]-1] reading $other {
                set difference [expr {abs($value - $reading)}]
                if {$difference > [lindex $worst 0]} {
                    set worst [list $difference $name $instant]
                }
            }
        }
    }
    return $worst
}

# REPORT

proc suksize::cost::machine {} {
    set cores [expr {[catch {exec nproc} count] ? "unknown" : $count}]
    set model unknown
    if {![catch {suksize::read_file /proc/cpuinfo} text] && [regexp -line {^model name\s*:\s*(.*)$} $text -> name]} {
        set model [string trim $name]
    }
    return [dict create cores $cores model $model]
}

proc suksize::cost::load_average {} {
    if {[catch {suksize::read_file /proc/loadavg} text]} {
        return "not readable"
    }
    return [join [lrange $text 0 2] " / "]
}

proc suksize::cost::commit {} {
    if {[catch {exec git -C $suksize::root rev-parse --short HEAD} head]} {
        return "not a git checkout"
    }
    if {![catch {exec git -C $suksize::root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append head " with uncommitted changes"
    }
    return $head
}

proc suksize::cost::swing {figures vcm} {
    variable outputs
    set largest 0.0
    foreach node $outputs {
        foreach kind {max min} {
            set largest [expr {max($largest, abs([dict get $figures ${node}_$kind] - $vcm))}]
        }
    }
    return $largest
}

proc suksize::cost::report {setup rows differences machine loads commit} {
    variable steps
    lassign [dict get $setup corner] process temp vdd res cap
    set vcm [expr {([dict get $setup vrefp] + [dict get $setup vrefn]) / 2.0}]
    set lines [list "# Transient cost of three integrators" ""]
    lappend lines "Written by bin/suksize cost at commit $commit." ""
    lappend lines [format "Corner %s, %g C, %g V, R %s, C %s. Trim code %d, first integrator %.4g pF, second and third %.4g pF." \
        $process $temp $vdd $res $cap [dict get $setup trim_code] [expr {[dict get $setup c_first] * 1e12}] \
        [expr {[dict get $setup c_next] * 1e12}]] ""
    lappend lines "| Netlist | Devices per op-amp | Wiring capacitors | Step control | Span (us) | Time points | Iterations | Transient (s) | Wall (s) | s per simulated us | Largest excursion from VCM (mV) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        dict with row {
            lappend lines [format "| %s | %d | %d | %s | %g | %d | %d | %.1f | %.1f | %.1f | %.0f |" $netlist $devices $capacitors \
                [dict get $steps $step text] $span [expr {int([dict get $figures points])}] [dict get $figures iterations] \
                [dict get $figures transient] [dict get $figures seconds] [expr {[dict get $figures seconds] / $span}] \
                [expr {1e3 * [swing $figures $vcm]}]]
        }
    }
    lappend lines "" "| Netlist | Runs compared | Read at | Largest difference (mV) | Output | Time (us) |" "|---|---|---|---|---|---|"
    foreach difference $differences {
        dict with difference {
            lappend lines [format "| %s | %s and %s | %s | %.3f | %s | %.4f |" $netlist [dict get $steps $first text] \
                [dict get $steps $second text] $where [expr {$volts * 1e3}] $output [expr {$time * 1e6}]]
        }
    }
    lappend lines "" [format "Machine: %s cores, %s. Load average (1, 5, 15 min) %s before the runs and %s after." \
        [dict get $machine cores] [dict get $machine model] [lindex $loads 0] [lindex $loads 1]]
    return [join $lines \n]\n
}

# COMMAND

proc suksize::cost::parse {arguments usage} {
    if {[llength $arguments] < 1} {
        suksize::fail $usage
    }
    set options [dict create netlist "" step "" span "" deck_only 0]
    set rest [lassign $arguments design]
    while {[llength $rest] > 0} {
        set rest [lassign $rest option]
        switch -- $option {
            --netlist - --step - --span {
                if {[llength $rest] == 0} {
                    suksize::fail "option $option needs a value; $usage"
                }
                set rest [lassign $rest value]
                dict set options [string range $option 2 end] $value
            }
            --deck-only {
                dict set options deck_only 1
            }
            default {
                suksize::fail "unknown option $option; $usage"
            }
        }
    }
    if {([dict get $options netlist] eq "") != ([dict get $options step] eq "")} {
        suksize::fail "--netlist and --step go together; $usage"
    }
    if {[dict get $options netlist] eq "" && ([dict get $options span] ne "" || [dict get $options deck_only])} {
        suksize::fail "--span and --deck-only need --netlist and --step; $usage"
    }
    return [list $design $options]
}

proc suksize::cost::main {args} {
    variable plan
    variable comparisons
    set usage "usage: suksize cost DESIGN \[--netlist schematic|signoff|merged --step limit50|limit200|te \[--span US\] \[--deck-only\]\]"
    lassign [parse $args $usage] design_arg options
    set design [suksize::design::read [suksize::design_file $design_arg]]
    set name [dict get $design design]
    set setup [setup $design]
    set top [suksize::build_dir $name cost]

    # one run or deck
    if {[dict get $options netlist] ne ""} {
        set netlist [dict get $options netlist]
        set step [dict get $options step]
        check_step $step
        set span [expr {[dict get $options span] eq "" ? 1.0 : [dict get $options span]}]
        set path [netlist_path $netlist $name]
        set text [deck $setup $path $step $span]
        set dir [file join $top ${netlist}_$step]
        if {[dict get $options deck_only]} {
            suksize::write_file [file join $dir deck.sp] $text
            puts "wrote [suksize::relative [file join $dir deck.sp]]"
            return
        }
        set figures [run $dir $text]
        puts [format "%s, %s: %g us in %.1f s (transient %.1f s), %.1f s per us, %d time points" $netlist $step $span \
            [dict get $figures seconds] [dict get $figures transient] [expr {[dict get $figures seconds] / $span}] [expr {int([dict get $figures points])}]]
        return
    }

    # the whole plan: every netlist is checked and copied before the first run
    set counts [dict create]
    set paths [dict create]
    foreach row $plan {
        lassign $row netlist step span
        if {![dict exists $counts $netlist]} {
            set copy [file join $top ota_$netlist.spice]
            suksize::write_file $copy [suksize::read_file [netlist_path $netlist $name]]
            dict set paths $netlist $copy
            dict set counts $netlist [count $copy]
        }
    }
    set loads [list [load_average]]
    set rows {}
    set results [dict create]
    foreach row $plan {
        lassign $row netlist step span
        set dir [file join $top ${netlist}_$step]
        set figures [run $dir [deck $setup [dict get $paths $netlist] $step $span]]
        if {abs([dict get $figures span_us] - $span) > 1e-6 * $span} {
            suksize::fail "$netlist, $step stopped at [dict get $figures span_us] us of $span"
        }
        puts stderr [format "cost: %-9s %-8s %4g us %7.1f s" $netlist $step $span [dict get $figures seconds]]
        dict set results $netlist,$step [file join $dir outputs.txt]
        lappend rows [dict create netlist $netlist step $step span $span figures $figures \
            devices [dict get $counts $netlist devices] capacitors [dict get $counts $netlist capacitors]]
    }
    lappend loads [load_average]

    set differences {}
    foreach comparison $comparisons {
        lassign $comparison netlist first second
        set waves [lmap step [list $first $second] {read_waves [dict get $results $netlist,$step]}]
        foreach where {"every clock edge" "every time point"} period [list [expr {1.0 / [dict get $setup fs]}] 0] {
            lassign [compare {*}$waves $period] volts output time
            lappend differences [dict create netlist $netlist first $first second $second where $where \
                volts $volts output $output time $time]
        }
    }

    set path [file join $top cost.md]
    suksize::write_file $path [report $setup $rows $differences [machine] $loads [commit]]
    puts "wrote [suksize::relative $path]"
}
