package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char run.tcl]
source [file join [file dirname [info script]] .. char capture.tcl]

set cases [file join [file dirname [info script]] cases capture]
set tt [corners::get tt_027C_1v80]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# a tree in place of the project's build: the delay results of the column,
# the corner's edges, a model library and the flop's ports
proc fake_root {name {results {foxtdc__dlytap_1 foxtdc__sampff_1}}} {
    set root [file normalize [file join build test capture $name]]
    file delete -force $root
    set char [file join $root build char tt_027C_1v80]
    foreach folder [list $char [file join $root build edges] [file join $root build models] [file join $root build extracted]] {
        file mkdir $folder
    }
    foreach cell $results {
        file copy [file join $::cases $cell.delay] $char
    }
    # setup and hold at the column's D slews and CLK 0.06124 ns: the rise
    # is searched from -22 ps to 82 ps, the fall from -42 ps to 52 ps
    foreach group {setup_rise setup_fall hold_rise hold_fall} {
        file copy [file join $::cases foxtdc__sampff_1.$group] $char
    }
    file copy [file join $::cases edges.data] [file join $root build edges tt_027C_1v80.data]
    file copy [file join $::cases foxtdc__sampff_1.spice] [file join $root build extracted]
    files::write [file join $root build models foxtdc.lib.spice] "* never read\n"
    set ::saved_root $spice::root
    set spice::root $root
    return $root
}

proc root_restored {} {
    set spice::root $::saved_root
}

# a flop in place of ngspice: Q ends at the new value where D's 50 % point
# leads the trial's clock edge by at least the step of its edge, and at the
# old one otherwise; a level given holds Q there instead
proc fake_spice {steps {level ""}} {
    set ::fake [dict create steps $steps level $level asked {} opened {} closed {}]
    foreach name {open_session ask close_session} {
        rename spice::$name spice::real_$name
    }
    proc spice::open_session {folder deck} {
        files::write [file join $folder run.sp] $deck\n
        dict lappend ::fake opened $folder
        return $folder
    }
    proc spice::ask {session commands} {
        fake_run $session $commands
    }
    proc spice::close_session {session} {
        dict lappend ::fake closed $session
    }
}

proc real_spice {} {
    foreach name {open_session ask close_session} {
        rename spice::$name {}
        rename spice::real_$name spice::$name
    }
}

proc fake_run {folder commands} {
    dict lappend ::fake asked $commands
    if {![regexp {^alter @vsampff_d\[pwl\] = \[ (.*) \]$} [lindex $commands 0] -> pairs]} {
        error "no D source in '[lindex $commands 0]'"
    }
    set vdd 1.8
    set half [expr {0.5 * $vdd}]
    set points {}
    foreach {time volts} $pairs {
        lappend points [list $time $volts]
    }
    set sense [expr {[lindex $points 0 1] < $half ? "rise" : "fall"}]
    set crossing ""
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        lassign $before t1 v1
        lassign $after t2 v2
        if {$v1 != $v2 && ($v1 - $half) * ($v2 - $half) <= 0} {
            set crossing [expr {$t1 + ($half - $v1) * ($t2 - $t1) / ($v2 - $v1)}]
            break
        }
    }
    if {$crossing eq ""} {
        error "D never crosses half the supply in '$pairs'"
    }
    set lead [expr {$aperture::sample - $crossing}]
    set new [expr {$sense eq "rise"}]
    set stored [expr {$lead >= [dict get $::fake steps $sense] ? $new : !$new}]
    set level [expr {$stored * $vdd}]
    if {[dict get $::fake level] ne ""} {
        set level [dict get $::fake level]
        if {$level eq "none"} {
            return
        }
    }
    set lines {}
    for {set i 0} {$i <= 16} {incr i} {
        lappend lines "[expr {$i * 0.5e-9}] $level"
    }
    files::write [file join $folder trial.txt] [join $lines \n]\n
}

# the slews that capture::group sets before its probes: the column's D
# slews of the delay results in cases/capture (0.0528 and 0.03 ns) and the
# model's CLK slew
proc probe_slews {} {
    set aperture::data_slews {rise 0.0528e-9 fall 0.03e-9}
    set aperture::clock_slew 0.06124e-9
}

proc probe_folder {name} {
    set folder [file join build test capture $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc probe {folder sense lead} {
    capture::probe $folder $folder [waveform::shapes [file join $::cases edges.data]] 1.8 $sense $lead
}

# the group's checks before any run
test capture-no-driver "a cell that names no driver of its D has no capture offset" -body {
    failure {capture::group foxtdc__dlytap_1 $tt [file join build test capture tap]}
} -result {foxtdc__dlytap_1 names no driver of its D in the column}

test capture-run-tap "the tap has no capture group to run" -setup {
    fake_root run_tap
} -body {
    failure {char::run_group foxtdc__dlytap_1 capture tt_027C_1v80 [file join $spice::root tap.capture]}
} -cleanup root_restored -result {foxtdc__dlytap_1 has no group 'capture'}

test capture-no-tap-result "a corner without the tap's delay result fails before ngspice starts" -setup {
    fake_root no_tap foxtdc__sampff_1
    fake_spice {rise 37.4e-12 fall -12.6e-12}
} -body {
    list [failure {capture::group foxtdc__sampff_1 $tt [file join $spice::root run]}] [dict get $::fake opened]
} -cleanup {
    real_spice
    root_restored
} -match glob -result {{no characterisation result */build/char/tt_027C_1v80/foxtdc__dlytap_1.delay} {}}

# the deck
test capture-deck "the deck holds the flop, its CLK, a D to alter and Q's load" -setup {
    fake_root deck
} -body {
    set aperture::clock_slew 0.05313e-9
    set lines [split [capture::deck foxtdc__sampff_1 $tt] \n]
    list [lindex $lines 0] [lindex $lines end] [lsearch -all -inline -regexp $lines {^(\.lib|\.include|vsampff_d|csampff_q|xsampff) }]
} -cleanup root_restored -match glob -result {{\* foxtdc characterisation: foxtdc__sampff_1 capture offset at tt_027C_1v80} .end {{.lib */build/models/foxtdc.lib.spice tt} {.include */build/extracted/foxtdc__sampff_1.spice} {vsampff_d sampff_d 0 pwl(0 0 1 0)} {csampff_q sampff_q 0 5e-15} {xsampff sampff_clk sampff_d vpwr 0 0 vpwr vpwr sampff_q foxtdc__sampff_1}}}

# the probe on the fake flop, whose steps lie at 37.4 ps (rise) and
# -12.6 ps (fall)
test capture-probe-commands "a probe alters D, runs and writes Q" -setup {
    probe_slews
    fake_spice {rise 37.4e-12 fall -12.6e-12}
} -body {
    probe [probe_folder commands] rise 50e-12
    lrange [lindex [dict get $::fake asked] 0] 1 end
} -cleanup real_spice -result [list "tran 1p 8e-09 0 [format %.6g $spice::max_step]" "wrdata trial.txt v(sampff_q)" "destroy all"]

test capture-probe-rise "a D rise 0.1 ps past its step is stored and 0.1 ps short of it is not" -setup {
    probe_slews
    fake_spice {rise 37.4e-12 fall -12.6e-12}
} -body {
    set folder [probe_folder rise]
    list [probe $folder rise 37.5e-12] [probe $folder rise 37.3e-12]
} -cleanup real_spice -result {1 0}

test capture-probe-fall "a D fall 0.1 ps past its step is stored and 0.1 ps short of it is not" -setup {
    probe_slews
    fake_spice {rise 37.4e-12 fall -12.6e-12}
} -body {
    set folder [probe_folder fall]
    list [probe $folder fall -12.5e-12] [probe $folder fall -12.7e-12]
} -cleanup real_spice -result {1 0}

test capture-probe-undecided "a Q between the rails fails with the lead named" -setup {
    probe_slews
    fake_spice {rise 37.4e-12 fall -12.6e-12} 0.9
} -body {
    failure {probe [probe_folder undecided] rise 37.4e-12}
} -cleanup real_spice -result {D 37.40 ps before CLK: Q is at 0.900 V at 7500.00 ps, between the rails, so the stored value is undecided}

test capture-probe-stale "a run that writes no Q fails, though an earlier one left its own" -setup {
    probe_slews
    fake_spice {rise 37.4e-12 fall -12.6e-12}
} -body {
    set folder [probe_folder stale]
    probe $folder rise 50e-12
    dict set ::fake level none
    failure {probe $folder rise 50e-12}
} -cleanup real_spice -match glob -result {no wrdata file *stale/trial.txt}

test capture-probe-no-slew "a probe with no D slew of its edge fails" -setup {
    set aperture::data_slews {rise 0.0528e-9}
    fake_spice {rise 37.4e-12 fall -12.6e-12}
} -body {
    failure {probe [probe_folder no_slew] fall 0}
} -cleanup real_spice -result {no D slew of a fall edge}

# the whole group on the fake flop
test capture-group "the offsets lie within 0.1 ps past each step, with the slews they were found at" -setup {
    fake_root group
    fake_spice {rise 37.4e-12 fall -12.6e-12}
} -body {
    set result [capture::group foxtdc__sampff_1 $tt [file join $spice::root run]]
    set rise [dict get $result offsets rise]
    set fall [dict get $result offsets fall]
    list [expr {$rise >= 0.0374 - 1e-12 && $rise - 0.0374 <= 0.0001}] [expr {$fall >= -0.0126 - 1e-12 && $fall + 0.0126 <= 0.0001}] \
        [dict remove $result offsets] [llength [dict get $::fake opened]] [expr {[dict get $::fake closed] eq [dict get $::fake opened]}]
} -cleanup {
    real_spice
    root_restored
} -result {1 1 {cell foxtdc__sampff_1 corner tt_027C_1v80 group capture data_slews {rise 0.0528 fall 0.03} clock_slew 0.06124 load 0.005} 1 1}

test capture-group-no-pass "a flop that never stores in the bracket fails with its edge, slews and corner, and its session is closed" -setup {
    fake_root no_pass
    fake_spice {rise 1e-9 fall -12.6e-12}
} -body {
    list [failure {capture::group foxtdc__sampff_1 $tt [file join $spice::root run]}] [llength [dict get $::fake closed]]
} -cleanup {
    real_spice
    root_restored
} -result {{foxtdc__sampff_1 capture offset of a D rise at tt_027C_1v80, D slew 0.0528 ns, CLK slew 0.06124 ns: the bracket -22.0 ps to 82.0 ps holds no pass, since its upper end fails} 1}

# the window bounds the search: a step 0.1 ps past the setup plus margin
# (82 ps) is outside it, one just inside is found
test capture-group-window-inside "a step just inside the widened window is found" -setup {
    fake_root window_inside
    fake_spice {rise 81.9e-12 fall -41.9e-12}
} -body {
    set result [capture::group foxtdc__sampff_1 $tt [file join $spice::root run]]
    list [expr {abs([dict get $result offsets rise] - 0.0819) <= 0.0001}] [expr {abs([dict get $result offsets fall] + 0.0419) <= 0.0001}]
} -cleanup {
    real_spice
    root_restored
} -result {1 1}

test capture-group-window-past "a fall step just past the hold side of its window fails" -setup {
    fake_root window_past
    fake_spice {rise 37.4e-12 fall -42.1e-12}
} -body {
    failure {capture::group foxtdc__sampff_1 $tt [file join $spice::root run]}
} -cleanup {
    real_spice
    root_restored
} -match glob -result {*D fall*the bracket -42.0 ps to 52.0 ps holds no fail, since its lower end passes}

test capture-group-no-hold "a missing hold result fails before any trial" -setup {
    fake_root no_hold
    file delete [file join $spice::root build char tt_027C_1v80 foxtdc__sampff_1.hold_rise]
    fake_spice {rise 37.4e-12 fall -12.6e-12}
} -body {
    list [failure {capture::group foxtdc__sampff_1 $tt [file join $spice::root run]}] [llength [dict get $::fake asked]]
} -cleanup {
    real_spice
    root_restored
} -match glob -result {{*foxtdc__sampff_1.hold_rise*} 0}

test capture-group-garbled-setup "a setup result without the column's D slew fails" -setup {
    fake_root garbled_setup
    files::write [file join $spice::root build char tt_027C_1v80 foxtdc__sampff_1.setup_fall] \
        "cell foxtdc__sampff_1 group setup_fall slews {0.01152 0.06124 0.1411} constrained_slews {0.005 0.04 0.1411} values {{1 1 1} {1 1 1} {1 1 1}}\n"
    fake_spice {rise 37.4e-12 fall -12.6e-12}
} -body {
    failure {capture::group foxtdc__sampff_1 $tt [file join $spice::root run]}
} -cleanup {
    real_spice
    root_restored
} -result {foxtdc__sampff_1.setup_fall has no entry at D 0.03 ns and CLK 0.06124 ns}

test capture-group-undecided "an undecided Q fails with the D edge and corner named, and its session is closed" -setup {
    fake_root undecided
    fake_spice {rise 37.4e-12 fall -12.6e-12} 0.9
} -body {
    list [failure {capture::group foxtdc__sampff_1 $tt [file join $spice::root run]}] [llength [dict get $::fake closed]]
} -cleanup {
    real_spice
    root_restored
} -match glob -result {{*D rise*tt_027C_1v80*: D 82.00 ps before CLK: Q is at 0.900 V at 7500.00 ps, between the rails, so the stored value is undecided} 1}
