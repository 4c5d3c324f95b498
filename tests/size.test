package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suksize
cd $root

testConstraint tables [file exists [file join $root build tables done]]
if {![testConstraint tables]} {
    puts "size.test: build/tables is missing, so the sizing runs are skipped (make tables builds it)"
}

proc scratch {name text} {
    set dir [file join [tcltest::temporaryDirectory] build test size]
    file mkdir $dir
    set path [file join $dir $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc design_text {{replace {}}} {
    return [string map $replace [suksize::read_file designs/ctdsm.tcl]]
}

# SATURATION MARGIN CHECK

test margins-just-past-limit "a margin 1 mV under the limit fails" -body {
    suksize::size::check_margins {M1A {0.200 0.151}} 0.05
} -match glob -result {{M1A 0.049*}}

test margins-just-inside-limit "a margin 1 mV over the limit passes" -body {
    suksize::size::check_margins {M1A {0.200 0.149}} 0.05
} -result {}

test margins-worst-first-a "the worst device comes first, given first" -body {
    lindex [suksize::size::check_margins {M0 {0.10 0.09} M9 {0.10 0.07}} 0.05] 0 0
} -result M0

test margins-worst-first-b "the worst device comes first, given last" -body {
    lindex [suksize::size::check_margins {M9 {0.10 0.07} M0 {0.10 0.09}} 0.05] 0 0
} -result M0

test worst-margin-a "least margin, smaller one first" -body {
    lindex [suksize::size::worst_margin {M7 {0.3 0.2} M8 {0.3 0.1}}] 0
} -result M7

test worst-margin-b "least margin, smaller one last" -body {
    lindex [suksize::size::worst_margin {M8 {0.3 0.1} M7 {0.3 0.2}}] 0
} -result M7

test margins-garbled "a non-numeric Vds fails" -body {
    suksize::size::check_margins {M1A {abc 0.1}} 0.05
} -returnCodes error -match glob -result {*Vds of M1A*}

test margins-short-entry "an entry without Vdsat fails" -body {
    suksize::size::check_margins {M1A {0.2}} 0.05
} -returnCodes error -match glob -result {*not {vds vdsat}*}

test margins-empty "no margins at all fails" -body {
    suksize::size::check_margins {} 0.05
} -returnCodes error -match glob -result {*no saturation margins*}

# WORST OVER CORNERS

proc corner_figures {gain ugb pm noise current} {
    return [dict create gain_db $gain ugb_mhz $ugb pm_deg $pm vn_nv $noise i_supply_ua $current]
}

test worst-first-corner "least and greatest taken from the first corner" -body {
    set worst [suksize::size::worst [dict create a [corner_figures 50 90 50 30 400] b [corner_figures 60 120 70 20 300]] {gain_db min ugb_mhz min pm_deg min vn_nv max i_supply_ua max}]
    list [lindex [dict get $worst gain_db] 1] [lindex [dict get $worst ugb_mhz] 1] [lindex [dict get $worst pm_deg] 1] \
        [lindex [dict get $worst vn_nv] 1] [lindex [dict get $worst i_supply_ua] 1]
} -result {a a a a a}

test worst-second-corner "least and greatest taken from the second corner" -body {
    set worst [suksize::size::worst [dict create a [corner_figures 60 120 70 20 300] b [corner_figures 50 90 50 30 400]] {gain_db min ugb_mhz min pm_deg min vn_nv max i_supply_ua max}]
    list [lindex [dict get $worst gain_db] 0] [lindex [dict get $worst ugb_mhz] 0] [lindex [dict get $worst pm_deg] 0] \
        [lindex [dict get $worst vn_nv] 0] [lindex [dict get $worst i_supply_ua] 0]
} -result {50 90 50 30 400}

test candidate-allowance "the candidate netlist carries the wiring allowance inside the subcircuit" -body {
    set text [suksize::cells::ota::candidate_netlist [suksize::read_file tests/cases/ota_sizes_probe.tcl] {1.2e-13 1e-13 1.5e-13 6e-14}]
    list [regexp {\nCWA o1a VSS 1.2e-13\n} $text] [regexp {\nCWN OUTN VSS 1e-13\n} $text] \
        [regexp {\nCWSB sb VSS 1.5e-13\n} $text] [regexp {\nCWIN INN VSS 6e-14\n\.ends\s*$} $text]
} -result {1 1 1 1}

# PASSIVES

test xres-hand "a 0.35 um bar of 100 squares is about 2000 ohm per square plus its heads" -body {
    set value [suksize::size::xres_value 0.35 35.0592]
    expr {abs($value / (2000.0 * 35 / 0.27115 + 2 * 188.2 / 1.68115) - 1) < 1e-4}
} -result 1

test xres-round-trip "xres_size gives the asked resistance within 1 %" -body {
    set size [suksize::size::xres_size 400e3]
    set value [suksize::size::xres_value [dict get $size w] [dict get $size l]]
    expr {abs($value / 400e3 - 1) < 0.01}
} -result 1

test xres-too-small "a resistance below the contact heads fails" -body {
    suksize::size::xres_size 10
} -returnCodes error -match glob -result {*no res_xhigh_po bar*}

test mim-hand "a 12 um square MiM holds 2 fF/um2 on its grown area" -body {
    set value [suksize::size::mim_value {w 12 l 12}]
    expr {abs($value - 2e-15 * 12.15 * 12.15) < 1e-18}
} -result 1

test mim-too-small "a capacitor below the minimum side fails" -body {
    suksize::size::mim_size 1e-15
} -returnCodes error -match glob -result {*2 um minimum*}

# STEERED INPUT

# The probe's M0A/MB of 6/2 gives each half 3 times the bias, and its RD is a 5.73/8 um bar.
set probe_rd [expr {2000.0 * (8 - 0.0592) / 5.674 + 2 * 188.2 / (5.674 + 1.41)}]

proc steering {fraction {gm_id 20} {ibias 10e-6} {res_factor 1.0}} {
    set sizes [suksize::read_file tests/cases/ota_sizes_probe.tcl]
    return [suksize::cells::ota::steering_input $sizes $ibias $fraction $gm_id $res_factor]
}

test steering-hand "half of 30 uA moved at gm/ID 20 takes 0.5*30 uA*RD + ln(3)/20" -body {
    expr {abs([steering 0.5] / (0.5 * 30e-6 * $probe_rd + log(3) / 20) - 1) < 1e-9}
} -result 1

test steering-corner "13 uA of bias, gm/ID 10 and RD at 1.2 times its value all enter the hand value" -body {
    set hand [expr {0.25 * 39e-6 * 1.2 * $probe_rd + log(1.25 / 0.75) / 10}]
    expr {abs([steering 0.25 10 13e-6 1.2] / $hand - 1) < 1e-9}
} -result 1

test steering-near-one "a fraction of 0.999 is accepted" -body {
    expr {abs([steering 0.999] / (0.999 * 30e-6 * $probe_rd + log(1.999 / 0.001) / 20) - 1) < 1e-9}
} -result 1

test steering-zero "a fraction of 0 is refused" -body {
    steering 0
} -returnCodes error -match glob -result {*between 0 and 1, not 0}

test steering-one "a fraction of 1 is refused" -body {
    steering 1
} -returnCodes error -match glob -result {*between 0 and 1, not 1}

test steering-no-rd "sizes without RD fail" -body {
    set sizes [dict remove [suksize::read_file tests/cases/ota_sizes_probe.tcl] RD]
    suksize::cells::ota::steering_input $sizes 10e-6 0.5 20 1.0
} -returnCodes error -match glob -result {*RD*}

# LOAD

test load-hand "the load is the largest trim code of the scaled C1 at high density with R_next parallel R_sum1" -body {
    set design [suksize::design::read designs/ctdsm.tcl]
    set load [suksize::cells::ota::ota_load $design]
    set c_expected [expr {1.0 / (64e6 * 0.63625 * 50e3) / 0.59 * 1.115}]
    list [expr {abs([dict get $load c_load] / $c_expected - 1) < 1e-9}] \
        [expr {abs([dict get $load r_load] - 50e3 * 100e3 / 150e3) < 1e-6}]
} -result {1 1}

# KICK BENCH TIME STEP

proc kick_step_ps {name {ugb ""}} {
    set design [suksize::design::read designs/ctdsm.tcl]
    if {$ugb ne ""} {
        dict set design ota $name ugb_min $ugb
    }
    return [format %.2f [expr {[dict get [suksize::cells::ota::setup $design $name] kick_step] * 1e12}]]
}

proc setup_refusal {change} {
    set design [suksize::design::read designs/ctdsm.tcl]
    foreach {path value} $change {
        if {$value eq "-"} {
            dict unset design {*}$path
        } else {
            dict set design {*}$path $value
        }
    }
    list [catch {suksize::cells::ota::setup $design ota2} message] $message
}

test kick-step-design "ota takes 20 ps and the 38 MHz ota2 and ota3 20 ps*96/38" -body {
    lmap name {ota ota2 ota3} {kick_step_ps $name}
} -result {20.00 50.53 50.53}

test kick-step-slower "a 48 MHz ota2 takes 40 ps, and 95 MHz just below ota's own a little over 20 ps" -body {
    list [kick_step_ps ota2 48e6] [kick_step_ps ota2 95e6]
} -result {40.00 20.21}

test kick-step-faster "a faster op-amp keeps 20 ps, just past 96 MHz and far past it" -body {
    list [kick_step_ps ota 97e6] [kick_step_ps ota2 500e6]
} -result {20.00 20.00}

test kick-step-cap "the step stops at 60 ps just under 32 MHz and below, and is 59.81 ps just above" -body {
    list [kick_step_ps ota2 32.1e6] [kick_step_ps ota2 31.9e6] [kick_step_ps ota3 1e6]
} -result {59.81 60.00 60.00}

test setup-no-integrator "an ota section without integrator is refused" -body {
    setup_refusal {{ota ota2 integrator} -}
} -result {1 {ota ota2 lacks integrator, the integrator whose load it is sized for}}

test setup-other-ota "an ota sized for an integrator built around another op-amp is refused" -body {
    setup_refusal {{ota ota2 integrator} int1}
} -result {1 {ota ota2 is sized for integrator int1, which is built around ota}}

test setup-no-ugb "an ota section without ugb_min is refused" -body {
    setup_refusal {{ota ota2 ugb_min} -}
} -match glob -result {1 {*lacks ugb_min}}

test setup-ugb-not-positive "a ugb_min of 0 or below is refused with ugb_min named" -body {
    lmap ugb {0 -38e6} {
        lassign [setup_refusal [list {ota ota2 ugb_min} $ugb]] failed message
        list $failed [string match *ugb_min* $message]
    }
} -result {{1 1} {1 1}}

# BENCH DECKS

test benches-names "ota2 and ota3 have no slew or start-up bench" -body {
    dict keys [suksize::cells::ota::benches [suksize::design::read designs/ctdsm.tcl]]
} -result {ota_ac ota_noise ota_op ota_slew ota_kick ota_start ota2_ac ota2_noise ota2_op ota2_kick ota3_ac ota3_noise ota3_op ota3_kick}

test benches-switched "step_slew 0 drops ota's slew bench and start_bench 1 gives ota2 one" -body {
    set design [suksize::design::read designs/ctdsm.tcl]
    dict set design ota ota step_slew 0
    dict set design ota ota2 start_bench 1
    set names [dict keys [suksize::cells::ota::benches $design]]
    list [expr {"ota_slew" in $names}] [expr {"ota_start" in $names}] [expr {"ota2_start" in $names}] [expr {"ota2_slew" in $names}]
} -result {0 1 1 0}

test benches-kick-step "the kick decks step at 20 ps for ota and 50.5 ps for ota2 and ota3" -body {
    set decks [suksize::cells::ota::benches [suksize::design::read designs/ctdsm.tcl]]
    lmap name {ota_kick ota2_kick ota3_kick} {
        lindex [regexp -line -inline {^tran \S+} [dict get $decks $name]] 0
    }
} -result {{tran 20p} {tran 50.5p} {tran 50.5p}}

# DESIGN FILE

test design-missing "a missing design file fails" -body {
    suksize::design::read [file join [tcltest::temporaryDirectory] nothing.tcl]
} -returnCodes error -match glob -result {*does not exist*}

test design-garbled "an unbalanced design file fails" -body {
    suksize::design::read [scratch garbled.tcl [string range [design_text] 0 end-3]]
} -returnCodes error -match glob -result {*design file*}

test design-unknown-command "a design file may only use design commands" -body {
    suksize::design::read [scratch unknown.tcl "[design_text]\nexec ls\n"]
} -returnCodes error -match glob -result {*invalid command name*}

test design-no-ota "a design without an ota section fails" -body {
    set text [design_text]
    set text [string range $text 0 [string first "# FIRST OP-AMP" $text]-1]
    suksize::design::read [scratch no_ota.tcl $text]
} -returnCodes error -match glob -result {*no 'ota' section*}

test targets-phase-margin "a phase margin of 90 degrees is refused" -body {
    suksize::cells::ota::targets [suksize::design::read [scratch pm.tcl [design_text {"pm_min 55" "pm_min 90"}]]]
} -returnCodes error -match glob -result {*phase margin of 90*}

test targets-corner "a garbled corner is refused" -body {
    suksize::cells::ota::targets [suksize::design::read [scratch corner.tcl [design_text {"{ss -40 1.62}" "{ss cold 1.62}"}]]]
} -returnCodes error -match glob -result {*is not*}

test targets-missing-key "a missing target is refused and named" -body {
    suksize::cells::ota::targets [suksize::design::read [scratch key.tcl [design_text {"noise_max 70e-9" ""}]]]
} -returnCodes error -match glob -result {*lacks noise_max*}

test targets-text "a target that is not a number is refused" -body {
    suksize::cells::ota::targets [suksize::design::read [scratch text.tcl [design_text {"ugb_min 96e6" "ugb_min fast"}]]]
} -returnCodes error -match glob -result {*ugb_min*not a number*}

test targets-bias-range "bias currents that leave out the nominal one are refused" -body {
    suksize::cells::ota::targets [suksize::design::read [scratch bias.tcl [design_text {"verify_ibias {7e-6 10e-6 13e-6}" "verify_ibias {11e-6 13e-6}"}]]]
} -returnCodes error -match glob -result {*do not hold the nominal*}

test targets-bias-negative "a bias current that is not positive is refused" -body {
    suksize::cells::ota::targets [suksize::design::read [scratch bias_negative.tcl [design_text {"verify_ibias {7e-6 10e-6 13e-6}" "verify_ibias {-7e-6 10e-6 13e-6}"}]]]
} -returnCodes error -match glob -result {*must be positive*}

test targets-bias-missing "a design without bias currents to verify is refused" -body {
    suksize::cells::ota::targets [suksize::design::read [scratch bias_missing.tcl [design_text {"verify_ibias {7e-6 10e-6 13e-6}" ""}]]]
} -returnCodes error -match glob -result {*lacks verify_ibias*}

test targets-bias-ends "the bias ends are the least and greatest in either order" -body {
    set a [suksize::cells::ota::targets [suksize::design::read [scratch bias_a.tcl [design_text {"verify_ibias {7e-6 10e-6 13e-6}" "verify_ibias {13e-6 10e-6 7e-6}"}]]]]
    set b [suksize::cells::ota::targets [suksize::design::read [scratch bias_b.tcl [design_text {"verify_ibias {7e-6 10e-6 13e-6}" "verify_ibias {10e-6 7e-6 13e-6}"}]]]]
    list [dict get $a ibias_low] [dict get $a ibias_high] [dict get $b ibias_low] [dict get $b ibias_high]
} -result {7e-6 13e-6 7e-6 13e-6}

test split-bias-limit "the bias mirror splits at its own limit and keeps its ratios" -body {
    set sizes {MB {kind nfet w 52.6 l 0.5 m 2} M0A {kind nfet w 52.6 l 0.5 m 6} M0B {kind nfet w 52.6 l 0.5 m 6}
        M9 {kind nfet w 52.6 l 0.5 m 2}
        M1A {kind nfet w 12 l 0.5 m 4} M1B {kind nfet w 12 l 0.5 m 4} MD1 {kind nfet w 12 l 0.5 m 4}
        M3A {kind pfet w 4 l 0.35 m 2} M3B {kind pfet w 4 l 0.35 m 2} M5A {kind pfet w 4 l 0.35 m 6}
        M5B {kind pfet w 4 l 0.35 m 6} M4A {kind pfet w 4 l 0.35 m 2} M4B {kind pfet w 4 l 0.35 m 2}
        M14A {kind nfet w 1 l 0.5 m 2} M14B {kind nfet w 1 l 0.5 m 2} M15A {kind nfet w 1 l 0.5 m 5}
        M15B {kind nfet w 1 l 0.5 m 5} M6A {kind nfet w 1 l 0.5 m 9} M6B {kind nfet w 1 l 0.5 m 9}
        M13 {kind nfet w 1 l 0.5 m 1} M7 {kind nfet w 4 l 0.5 m 2} M8 {kind nfet w 4 l 0.5 m 2}
        M10 {kind pfet w 2 l 0.5 m 2} M11 {kind pfet w 2 l 0.5 m 2} M12 {kind pfet w 2 l 0.5 m 2}}
    set split [suksize::cells::ota::split_units $sizes 5 12]
    lmap device {MB M0A M9 M1A MD1} {list [dict get $split $device w] [dict get $split $device m]}
} -result {{10.52 10} {10.52 30} {10.52 10} {4.00 12} {4.00 12}}

test corner-name-bias "a corner with a bias current names it in uA" -body {
    suksize::size::corner_name {ss 125 1.62 low low 7e-6}
} -result {ss, 125 C, 1.62 V, res low, cap low, 7 uA}

# SIZING FROM THE TABLES

test size-impossible-ugb "a unity-gain bandwidth of 5 GHz is refused and nothing is written" -constraints tables -body {
    set design [scratch fast.tcl [design_text {"ugb_min 96e6" "ugb_min 5e9" "design ctdsm" "design impossible"}]]
    set failed [catch {exec [info nameofexecutable] bin/suksize size $design 2>@1} output]
    list $failed [string match "*suksize: error:*" $output] [file exists build/impossible/ota/sizes.tcl]
} -cleanup {
    file delete -force build/impossible
} -result {1 1 0}

test size-impossible-gm-id "a pair gm/ID just above the weak-inversion peak is refused" -constraints tables -body {
    set length [dict get $suksize::cells::ota::choices l_pair]
    set peak [dict get [suksize::tables::max_gm_id [suksize::tables::load nfet_01v8 tt 27] $length 0.4 0.2] gm_id]
    set asked [format %.2f [expr {$peak + 0.05}]]
    set design [scratch gmid.tcl [design_text [list "pair_gm_id_min 18" "pair_gm_id_min 18\n    gm_id_pair $asked" "design ctdsm" "design gmid"]]]
    set failed [catch {exec [info nameofexecutable] bin/suksize size $design 2>@1} output]
    list $failed [string match "*above the weak-inversion peak*" $output]
} -cleanup {
    file delete -force build/gmid
} -result {1 1}

test size-low-gm-id "a pair gm/ID just below the required 18 S/A is refused" -constraints tables -body {
    set design [scratch lowgmid.tcl [design_text {"pair_gm_id_min 18" "pair_gm_id_min 18\n    gm_id_pair 17.95" "design ctdsm" "design lowgmid"}]]
    set failed [catch {exec [info nameofexecutable] bin/suksize size $design 2>@1} output]
    list $failed [string match "*below the required 18*" $output]
} -cleanup {
    file delete -force build/lowgmid
} -result {1 1}

test size-saturation-named "a margin nobody can meet is refused with the device named" -constraints tables -body {
    set design [scratch margin.tcl [design_text {"sat_margin 0.05" "sat_margin 0.9" "design ctdsm" "design margin"}]]
    set failed [catch {exec [info nameofexecutable] bin/suksize size $design 2>@1} output]
    list $failed [regexp {M[0-9A-Z]+ leaves saturation at} $output] [file exists build/margin/ota/sizes.tcl]
} -cleanup {
    file delete -force build/margin
} -result {1 1 0}

test size-current-named "a supply current limit below what the op-amp draws is refused" -constraints tables -body {
    set design [scratch current.tcl [design_text {"current_max 0.4e-3" "current_max 0.1e-3" "design ctdsm" "design current"}]]
    set failed [catch {exec [info nameofexecutable] bin/suksize size $design 2>@1} output]
    list $failed [regexp {op-amp current of [0-9]+ uA at .* is above 100 uA} $output] [file exists build/current/ota/sizes.tcl]
} -cleanup {
    file delete -force build/current
} -result {1 1 0}

cleanupTests
