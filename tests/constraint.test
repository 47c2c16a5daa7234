package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char spice.tcl]
source [file join [file dirname [info script]] .. char waveform.tcl]
source [file join [file dirname [info script]] .. char constraint.tcl]

set cases [file join [file dirname [info script]] cases char]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# bisection on a probe that passes at and above a step
proc above {step value} {
    return [expr {$value >= $step}]
}

proc counted {step value} {
    incr ::probes
    return [expr {$value >= $step}]
}

set where "foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns"

test bisect-step "a step at 37.4 ps is found within 1 ps, on its passing side" -body {
    set found [constraint::bisect {above 37.4e-12} -500e-12 1000e-12 $where]
    list [expr {$found >= 37.4e-12}] [expr {$found - 37.4e-12 <= 1e-12}]
} -result {1 1}

test bisect-step-negative "a step at -12.6 ps is found within 1 ps, on its passing side" -body {
    set found [constraint::bisect {above -12.6e-12} -500e-12 1000e-12 $where]
    list [expr {$found >= -12.6e-12}] [expr {$found + 12.6e-12 <= 1e-12}]
} -result {1 1}

# 1.5 ns down to 1 ps takes 11 halvings, and the two ends are probed first
test bisect-count "the search probes both ends and then halves 11 times" -body {
    set ::probes 0
    constraint::bisect {counted 37.4e-12} -500e-12 1000e-12 $where
    set ::probes
} -result 13

test bisect-just-enough "11 steps are enough for a bracket of 1.5 ns" -body {
    set found [constraint::bisect {above 37.4e-12} -500e-12 1000e-12 $where 1e-12 11]
    expr {$found - 37.4e-12 <= 1e-12 && $found >= 37.4e-12}
} -result 1

test bisect-too-few "10 steps are not, and the arc, point and corner are named" -body {
    failure {constraint::bisect {above 37.4e-12} -500e-12 1000e-12 $where 1e-12 10}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: no convergence to 1.0 ps in 10 steps, still between 36.1 ps and 37.6 ps}

test bisect-no-pass "a bracket whose upper end fails holds no pass" -body {
    failure {constraint::bisect {above 2e-9} -500e-12 1000e-12 $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the bracket -500.0 ps to 1000.0 ps holds no pass, since its upper end fails}

test bisect-no-fail "a bracket whose lower end passes holds no fail" -body {
    failure {constraint::bisect {above -1e-9} -500e-12 1000e-12 $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the bracket -500.0 ps to 1000.0 ps holds no fail, since its lower end passes}

test bisect-empty "a bracket whose ends are exchanged fails" -body {
    failure {constraint::bisect {above 37.4e-12} 1000e-12 -500e-12 $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the bracket 1000.0 ps to -500.0 ps is empty}

# searches from a start, against bisect over the same bracket; the grid
# steps of -500 to 1000 ps are 0.732 ps
proc start {guess span {slope ""}} {
    set start [dict create value $guess span $span]
    if {$slope ne ""} {
        dict set start slope $slope
    }
    return $start
}

proc searched {step start} {
    set ::probes 0
    set found [dict get [constraint::search [list counted $step] -500e-12 1000e-12 $start $::where] value]
    return [list [expr {$found == [constraint::bisect [list above $step] -500e-12 1000e-12 $::where]}] $::probes]
}

test search-no-start "with no start the search is bisect's" -body {
    searched 37.4e-12 {}
} -result {1 13}

# the bracket of 2 steps around 37.0 ps runs from 36.1 ps (fails) to
# 37.6 ps (passes), and its middle 36.9 ps fails
test search-holds "a bracket of 2 steps around the step probes its ends and halves once" -body {
    searched 37.4e-12 [start 37.0e-12 2]
} -result {1 3}

# around 30 ps the bracket runs from 27.3 to 33.2 ps; 33.2 ps fails, so
# the next runs to 44.9 ps, which passes, and 16 steps remain
test search-upper-fails "an upper end that fails becomes the lower end of a bracket twice as wide" -body {
    searched 37.4e-12 [start 30e-12 8]
} -result {1 6}

# around 45 ps the bracket runs from 42.0 to 47.9 ps; both pass, so the
# next starts at 30.3 ps, which fails, and 16 steps remain
test search-lower-passes "a lower end that passes becomes the upper end of a bracket twice as wide" -body {
    searched 37.4e-12 [start 45e-12 8]
} -result {1 7}

test search-far "a start 600 ps off widens step by step and ends on bisect's value" -body {
    searched 637.4e-12 [start 37.4e-12 8]
} -result {1 16}

test search-every-step "steps across the bracket give bisect's value to the last bit" -body {
    set differ 0
    for {set i 0} {$i < 150} {incr i} {
        set step [expr {-499e-12 + $i * 9.97e-12}]
        foreach offset {-203e-12 -9e-12 0 4e-12 77e-12} {
            set found [constraint::search [list above $step] -500e-12 1000e-12 [start [expr {$step + $offset}] 8] $where]
            if {[dict get $found value] != [constraint::bisect [list above $step] -500e-12 1000e-12 $where]} {
                incr differ
            }
        }
    }
    set differ
} -result 0

test search-no-pass "a widened bracket that reaches a failing upper end holds no pass" -body {
    failure {constraint::search {above 2e-9} -500e-12 1000e-12 [start 900e-12 8] $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the bracket -500.0 ps to 1000.0 ps holds no pass, since its upper end fails}

test search-no-fail "a widened bracket that reaches a passing lower end holds no fail" -body {
    failure {constraint::search {above -1e-9} -500e-12 1000e-12 [start -400e-12 8] $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the bracket -500.0 ps to 1000.0 ps holds no fail, since its lower end passes}

test search-start-at-end "a start at the upper end that fails holds no pass" -body {
    failure {constraint::search {above 2e-9} -500e-12 1000e-12 [start 1200e-12 8] $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the bracket -500.0 ps to 1000.0 ps holds no pass, since its upper end fails}

# around 0 with a span of 2 steps, upper ends at 1.0, 3.9, 9.8, 21.5 and
# 44.9 ps take 4 widenings to pass a step at 40 ps
test search-widenings-enough "4 widenings are enough to reach a step 40 ps above the start" -body {
    set constraint::widenings 4
    lindex [searched 40e-12 [start 0 2]] 0
} -cleanup {
    set constraint::widenings 10
} -result 1

test search-widenings-past "3 widenings are not, and the last bracket is named" -body {
    set constraint::widenings 3
    failure {constraint::search {above 40e-12} -500e-12 1000e-12 [start 0 2] $where}
} -cleanup {
    set constraint::widenings 10
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: no pass in 3 widenings from 0.0 ps, the last bracket ending at 21.5 ps}

test search-widenings-down "4 widenings are enough for a lower end that keeps passing" -body {
    set constraint::widenings 4
    lindex [searched -40e-12 [start 0 2]] 0
} -cleanup {
    set constraint::widenings 10
} -result 1

test search-widenings-past-down "and 3 are not" -body {
    set constraint::widenings 3
    failure {constraint::search {above -40e-12} -500e-12 1000e-12 [start 0 2] $where}
} -cleanup {
    set constraint::widenings 10
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: no fail in 3 widenings from 0.0 ps, the last bracket starting at -21.0 ps}

test search-just-enough "the bracket of 32 steps that it widens to needs 5 halvings" -body {
    set found [constraint::search {above 40e-12} -500e-12 1000e-12 [start 0 2] $where 1e-12 5]
    expr {[dict get $found value] == [constraint::bisect {above 40e-12} -500e-12 1000e-12 $where]}
} -result 1

test search-too-few "and 4 are not enough" -body {
    failure {constraint::search {above 40e-12} -500e-12 1000e-12 [start 0 2] $where 1e-12 4}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: no convergence to 1.0 ps in 4 steps, still between 39.1 ps and 40.5 ps}

test search-garbled-start "a start that is no dictionary fails" -body {
    failure {constraint::search {above 0} -500e-12 1000e-12 37ps $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the start '37ps' is no dictionary}

test search-garbled-guess "a guess that is no time fails" -body {
    failure {constraint::search {above 0} -500e-12 1000e-12 [start 37ps 8] $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the guess '37ps' is no time}

test search-garbled-span "a span that is no count of steps fails" -body {
    failure {constraint::search {above 0} -500e-12 1000e-12 [start 0 0] $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the span '0' is not a count of grid steps}

test search-garbled-slope "a slope that is not above zero fails" -body {
    list [failure {constraint::search {above 0} -500e-12 1000e-12 [start 0 8 steep] $where}] \
        [failure {constraint::search {above 0} -500e-12 1000e-12 [start 0 8 -1e10] $where}]
} -result {{foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the slope 'steep' is not a margin lost per second} {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the slope '-1e10' is not a margin lost per second}}

test search-empty "a search whose bracket ends are exchanged fails" -body {
    failure {constraint::search {above 0} 1000e-12 -500e-12 [start 0 8] $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the bracket 1000.0 ps to -500.0 ps is empty}

# probes that give a margin as well: one that falls 0.01 for each ps
# above the step, and one that is flat far above the step and gives no
# margin well below it, as the flop's delay does
proc sloped {step value} {
    incr ::probes
    return [list [expr {$value >= $step}] [expr {($step - $value) / 100e-12}]]
}

proc bent {step value} {
    incr ::probes
    set above [expr {($value - $step) / 1e-12}]
    if {$above >= 0} {
        return [list 1 [expr {-0.1 * (1 - exp(-$above / 40.0))}]]
    }
    if {$above < -60} {
        return 0
    }
    return [list 0 [expr {-0.003 * $above + 2e-5 * $above * $above}]]
}

proc sloped_search {start} {
    set ::probes 0
    set found [constraint::search {sloped 37.4e-12} -500e-12 1000e-12 $start $::where]
    list [expr {[dict get $found value] == [constraint::bisect {above 37.4e-12} -500e-12 1000e-12 $::where]}] $::probes \
        [format %.4g [dict get $found slope]]
}

# from -500 ps (margin 5.374) and 1000 ps (-9.626) the line through the
# margins puts the criterion at step 733.7, and 734 passes; the next line
# puts it at 733.7 again, so its lower neighbour 733 is taken and fails
test search-margins "margins on a line give the step in 4 probes, and their slope" -body {
    sloped_search {}
} -result {1 4 1e+10}

# with a slope the start's own step is probed first: 20.0 ps fails by
# 0.174, which the slope of 0.01 a ps puts 23.7 steps short of the
# criterion, so 734 is probed next and passes
test search-slope "a start's margin and slope place the other end, and 3 probes do" -body {
    sloped_search [start 20e-12 8 1e10]
} -result {1 3 1e+10}

# a slope four times too steep puts the other end 6 steps away, at 24.4 ps,
# which fails; the line through the two margins puts the criterion at step
# 733.7, so 735 is probed and passes, and two probes close the bracket
test search-slope-short "an end that a wrong slope places short is moved by the line through both margins" -body {
    sloped_search [start 20e-12 8 4e10]
} -result {1 5 1e+10}

# with no slope the bracket runs from 17.1 to 23.0 ps; 23.0 ps and 34.7 ps
# fail, 58.1 ps passes, and the line through the margins closes it in two
test search-no-slope "with no slope the margins narrow the bracket" -body {
    sloped_search [start 20e-12 8]
} -result {1 5 1e+10}

test search-margins-wrong "margins whose sign disagrees with the verdict are not used" -body {
    set ::probes 0
    set found [constraint::search {apply {{value} {incr ::probes; list [expr {$value >= 37.4e-12}] [expr {($value - 37.4e-12) / 100e-12}]}}} \
        -500e-12 1000e-12 {} $where]
    list [expr {[dict get $found value] == [constraint::bisect {above 37.4e-12} -500e-12 1000e-12 $where]}] $::probes [dict get $found slope]
} -result {1 13 {}}

test search-margins-bent "bent margins, with none well below the step, give bisect's value at every step" -body {
    set differ 0
    set most 0
    for {set i 0} {$i < 150} {incr i} {
        set step [expr {-499e-12 + $i * 9.97e-12}]
        foreach start [list {} [start [expr {$step - 51e-12}] 16 3e9] [start [expr {$step + 3e-12}] 2 3e9] [start [expr {$step + 88e-12}] 16]] {
            set ::probes 0
            set found [constraint::search [list bent $step] -500e-12 1000e-12 $start $where]
            if {[dict get $found value] != [constraint::bisect [list above $step] -500e-12 1000e-12 $where]} {
                incr differ
            }
            set most [expr {max($most, $::probes)}]
        }
    }
    list $differ [expr {$most <= 2 + 16}]
} -result {0 1}

test search-margin-garbled "a margin that is no number fails" -body {
    failure {constraint::search {apply {{value} {list [expr {$value >= 0}] 0.1x}}} -500e-12 1000e-12 {} $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the probe at 1000.0 ps gave the margin '0.1x', which is no number}

test search-reading-garbled "a probe that gives three words fails" -body {
    failure {constraint::search {apply {{value} {list 1 -0.1 late}}} -500e-12 1000e-12 {} $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the probe at 1000.0 ps gave '1 -0.1 late', neither a pass nor a fail}

test margin-late "a Q pushed out 15 % against 10 % allowed lies log 1.5 past the criterion" -body {
    format %.4f [constraint::margin {pass 0 delay 115e-12 end 1.8} 100e-12]
} -result 0.4055

test margin-early "a Q pushed out 5 % lies log 0.5 short of it" -body {
    format %.4f [constraint::margin {pass 1 delay 105e-12 end 1.8} 100e-12]
} -result -0.6931

test margin-settled "a Q no later than the settled delay has no margin" -body {
    list [constraint::margin {pass 1 delay 100e-12 end 1.8} 100e-12] [constraint::margin {pass 1 delay 99.9e-12 end 1.8} 100e-12]
} -result {{} {}}

test margin-glitch "a standing Q has no margin" -body {
    list [constraint::margin {pass 0 glitch 0.35 end 0} ""] [constraint::margin {pass 1 glitch 0.02 end 0} ""]
} -result {{} {}}

test margin-no-crossing "a Q that never crossed has no margin" -body {
    constraint::margin {pass 0 delay {} end 0} 100e-12
} -result {}

test halvings-count "brackets of 1, 2, 3, 32 and 33 steps take 0, 1, 2, 5 and 6 halvings" -body {
    lmap count {1 2 3 32 33} {constraint::halvings $count}
} -result {0 1 2 5 6}

test grid-count "1.5 ns is 2048 steps of 1 ps or less, and 1 ns 1024" -body {
    list [constraint::grid -500e-12 1000e-12 1e-12] [constraint::grid 0 1e-9 1e-12]
} -result {2048 1024}

proc undecided {value} {
    return ""
}

test bisect-undecided "a probe that gives neither a pass nor a fail stops the search" -body {
    failure {constraint::bisect undecided -500e-12 1000e-12 $where}
} -result {foxtdc__sampff_1 setup_rise at tt_027C_1v80, D slew 0.1225 ns, CLK slew 0.02305 ns: the probe at 1000.0 ps gave '', neither a pass nor a fail}

test bisect-probe-error "an error of the probe stops the search" -body {
    failure {constraint::bisect {error "ngspice gave up"} -500e-12 1000e-12 $where}
} -result {ngspice gave up}

# the criterion on the waveforms of tests/cases/char/criterion.tcl: edge at
# 1 ns, settled delay 180 ps, so Q must reach 50 % by 198 ps
proc judged {name expected {timed 1e-9} {settled 180e-12}} {
    lassign [measure::read_wrdata [file join $::cases criterion_$name.txt] 1] time wave
    return [constraint::judge $time $wave 1.8 $expected 0.9e-9 $timed $settled]
}

proc rounded {result} {
    set out {}
    dict for {key value} $result {
        lappend out $key [expr {$value eq "" ? "" : [format %.4g $value]}]
    }
    return $out
}

test judge-rise-inside "Q rising at 197.5 ps passes" -body {
    rounded [judged rise_inside 1]
} -result {pass 1 delay 1.975e-10 end 1.8}

test judge-rise-outside "Q rising at 198.5 ps fails" -body {
    rounded [judged rise_outside 1]
} -result {pass 0 delay 1.985e-10 end 1.8}

test judge-fall-inside "Q falling at 197.5 ps passes" -body {
    rounded [judged fall_inside 0]
} -result {pass 1 delay 1.975e-10 end 0}

test judge-fall-outside "Q falling at 198.5 ps fails" -body {
    rounded [judged fall_outside 0]
} -result {pass 0 delay 1.985e-10 end 0}

test judge-end-inside "Q ending 9.5 % below its rail passes" -body {
    dict get [judged end_inside 1] pass
} -result 1

test judge-end-outside "Q ending 10.5 % below its rail fails" -body {
    dict get [judged end_outside 1] pass
} -result 0

# the second rise runs from 0.2 V at 1.45 ns to 1.8 V at 1.55 ns, so it
# passes 0.9 V at 1.45 + 0.1 * 0.7 / 1.6 ns
test judge-back "Q that returns past 50 % is timed by its last crossing" -body {
    rounded [judged back 1]
} -result {pass 0 delay 4.937e-10 end 1.8}

test judge-dip "Q that dips to 61 % keeps its first crossing" -body {
    rounded [judged dip 1]
} -result {pass 1 delay 1.5e-10 end 1.8}

test judge-never "Q that never moves fails" -body {
    rounded [judged never 1]
} -result {pass 0 delay {} end 0}

test judge-wrong-sense "a rising Q does not meet a falling expectation" -body {
    failure {judged rise_inside 0}
} -result {Q stands at 0.000 V at 0.0 ps, before the trial, not at 1.8 V}

test judge-stand-inside "a standing Q that moves 9.9 % of the swing passes" -body {
    rounded [judged stand_inside 0 {} {}]
} -result {pass 1 glitch 0.099 end 0}

test judge-stand-outside "a standing Q that moves 10.1 % of the swing fails" -body {
    rounded [judged stand_outside 0 {} {}]
} -result {pass 0 glitch 0.101 end 0}

test judge-unset "Q off its starting level before the trial is an error, not a fail" -body {
    failure {judged unset 1}
} -result {Q stands at 0.540 V at 0.0 ps, before the trial, not at 0 V}

test judge-settled-run "with no settled delay the run gives its own delay" -body {
    rounded [judged end_inside 1 1e-9 {}]
} -result {pass 1 delay 1.5e-10 end 1.629}

test judge-settled-garbled "a settled delay that is no time fails" -body {
    failure {judged rise_inside 1 1e-9 -180e-12}
} -result {the settled delay '-180e-12' is not a positive time}

test judge-watch-outside "a watch past the run fails" -body {
    lassign [measure::read_wrdata [file join $cases criterion_rise_inside.txt] 1] time wave
    failure {constraint::judge $time $wave 1.8 1 4e-9 1e-9 180e-12}
} -result {the watch from 4000.0 ps lies outside the run}

# session output, read up to the marker
proc session_file {name marker} {
    set channel [open [file join $::cases $name]]
    set status [catch {spice::read_until $channel $marker session} result]
    close $channel
    return [expr {$status ? "error: $result" : [llength $result]}]
}

test session-good "the lines up to the marker line are returned" -body {
    session_file session_good.out foxtdc_marker_2
} -result 8

test session-cut "a marker only inside the command echo is no marker" -body {
    session_file session_cut.out foxtdc_marker_2
} -result {error: session: the session output ends before foxtdc_marker_2}

test session-missing "output that never gives the marker fails" -body {
    session_file session_good.out foxtdc_marker_3
} -result {error: session: the session output ends before foxtdc_marker_3}

test session-aborted "an aborted analysis before the marker fails" -body {
    session_file session_aborted.out foxtdc_marker_2
} -result {error: session: doAnalyses: TRAN:  Timestep too small; time = 1.02e-09, timestep = 1.25e-22: trouble with node "xdut.m"}

test session-stale "an earlier marker does not end the read" -body {
    session_file session_stale.out foxtdc_marker_2
} -result 6

# a live session on a deck with no device models, which loads at once
set rc_folder [file join build test session]
set rc_deck [join {
    "* foxtdc session test"
    "vin in 0 pwl(0 0 100p 0 110p 1)"
    "r1 in out 1k"
    "c1 out 0 100f"
    ".end"
} \n]

test session-steps "a session runs two steps and closes" -body {
    set session [spice::open_session $rc_folder $rc_deck]
    set ends {}
    foreach stop {1n 2n} {
        file delete [file join $rc_folder step.txt]
        spice::ask $session [list "tran 1p $stop" "wrdata step.txt v(out)" "destroy all"]
        lassign [measure::read_wrdata [file join $rc_folder step.txt] 1] time wave
        lappend ends [format %.3g [lindex $time end]] [expr {[lindex $wave end] > 0.99}]
    }
    spice::close_session $session
    set ends
} -result {1e-09 1 2e-09 1}

test session-refused "a command that ngspice refuses fails with its line" -body {
    set session [spice::open_session $rc_folder $rc_deck]
    set message [failure {spice::ask $session {"alter @vnone[pwl] = [ 0 0 1n 1 ]"}}]
    spice::close_session $session
    set message
} -result {test/session: Error: no such device or model name vnone}

test session-ended "ngspice that quits before the marker fails" -body {
    set session [spice::open_session $rc_folder $rc_deck]
    set message [failure {spice::ask $session {quit}}]
    catch {spice::close_session $session}
    set message
} -result {test/session: the session output ends before foxtdc_marker_2}

test session-bad-deck "a deck that ngspice cannot read fails as the session opens" -body {
    failure {spice::open_session $rc_folder "* foxtdc session test\nr1 in\n.end"}
} -match glob -result {test/session: *}

# sources whose edges may overlap
set knee [waveform::shapes [file join [file dirname [info script]] cases setup edges_knee.data]]

proc levels {text} {
    set values {}
    foreach {time volts} $text {
        lappend values [format %.4g $time] [format %.4g $volts]
    }
    return $values
}

test summed-apart "edges far apart give the same source as pairs" -body {
    set edges {{rise 1e-9 18e-12} {fall 2e-9 18e-12}}
    expr {[levels [waveform::summed $knee 0 1.8 0 $edges]] eq [levels [waveform::pairs $knee 0 1.8 0 $edges]]}
} -result 1

# at 18 ps the knee rise has its points at 70, 100 and 160 ps (shares 0,
# 0.5 and 1) and the straight fall runs from 75 to 135 ps, so at 75 ps the
# sum is 1/12, at 100 ps 0.5 - 5/12, and from 135 ps on the fall has taken
# more than the rise has made
test summed-overlap "a pulse shorter than its edges is their sum" -body {
    levels [waveform::summed $knee 0 1 0 {{rise 100e-12 18e-12} {fall 105e-12 18e-12}}]
} -result {0 0 7e-11 0 7.5e-11 0.08333 1e-10 0.08333 1.35e-10 0 1.6e-10 0}

test summed-clipped "a sum is held between the rails" -body {
    set values [levels [waveform::summed $knee 0 1 1 {{fall 100e-12 18e-12} {rise 101e-12 18e-12}}]]
    expr {max(0, [tcl::mathfunc::max {*}[dict values $values]]) <= 1}
} -result 1

test summed-same-sense "two rising edges in a row fail" -body {
    failure {waveform::summed $knee 0 1 0 {{rise 100e-12 18e-12} {rise 300e-12 18e-12}}}
} -result {edge rise at 300e-12 does not change the level}

test summed-before-zero "an edge that would start before time zero fails" -body {
    failure {waveform::summed $knee 0 1 0 {{rise 5e-12 18e-12}}}
} -match glob -result {an edge starts before time zero, at *}

# the flop's groups
source [file join [file dirname [info script]] .. char run.tcl]

test greatest-first "the greater case wins when it comes first" -body {
    flop::greatest {80e-12 75e-12}
} -result 80e-12

test greatest-second "the greater case wins when it comes second" -body {
    flop::greatest {75e-12 80e-12}
} -result 80e-12

test greatest-negative "the greater of two negative values is the nearer to zero" -body {
    flop::greatest {-40e-12 -35e-12}
} -result -35e-12

test greatest-none "no case to choose from fails" -body {
    failure {flop::greatest {}}
} -result {no value to choose from}

set tt [dict create name tt_027C_1v80 process tt vdd 1.8 temp 27]
set slews [dict create constrained 18e-12 related 36e-12]

# middles of the edges of a pin in a PWL: the times where it passes 50 %
proc middles {pairs} {
    set found {}
    set times {}
    set volts {}
    foreach {t v} $pairs {
        lappend times $t
        lappend volts $v
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set a [lindex $volts [expr {$i - 1}]]
        set b [lindex $volts $i]
        if {($a - 0.9) * ($b - 0.9) < 0 || ($b == 0.9 && $a != 0.9)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [format %.1f [expr {1e12 * ($t0 + (0.9 - $a) * ($t1 - $t0) / ($b - $a))}]]
        }
    }
    return $found
}

# the set-up edge at 0.4 ns puts the watch at 0.8 ns; at 18 ps the data's
# knee rise begins 30 ps before its middle, and at 36 ps the clock's 60 ps
# before its own, 50 ps later, so the data starts 20 ps first
test trial-setup "a setup trial puts the clock the setup after the data, by their 50 % points" -body {
    set kind [flop::kind setup_rise]
    set trial [flop::trial foxtdc__sampff_1 $tt $knee [lindex [dict get $kind cases] 0] [dict get $kind edges] $slews 50e-12]
    set d [middles [dict get $trial sources D]]
    set clk [middles [dict get $trial sources CLK]]
    list [format %.1f [expr {[lindex $clk 0] - [lindex $d 0]}]] [format %.1f [expr {1e12 * [dict get $trial timed]}]] $clk
} -result {50.0 880.0 880.0}

# the set-up edges at 0.4, 1.4 and 1.8 ns (1 ns after the clock's rise and
# 0.4 ns after the others) put the watch at 2.2 ns; the data's knee rise
# begins 30 ps before its middle at 18 ps, 80 ps before the clock's, whose
# own begins 60 ps before it
test trial-hold-negative "a negative hold puts the data first, and the watch at its start" -body {
    set kind [flop::kind hold_rise]
    set trial [flop::trial foxtdc__sampff_1 $tt $knee [lindex [dict get $kind cases] 0] [dict get $kind edges] $slews -50e-12]
    set d [middles [dict get $trial sources D]]
    set clk [middles [dict get $trial sources CLK]]
    list [format %.1f [expr {[lindex $d end] - [lindex $clk end]}]] [format %.1f [expr {1e12 * [dict get $trial watch]}]] \
        [format %.1f [lindex $clk end]] [format %.1f [expr {1e12 * [dict get $trial timed]}]]
} -result {-50.0 2200.0 2280.0 2280.0}

# with no set-up edge the watch is at 0.4 ns, and the clock's rise at 36 ps
# begins 60 ps before its middle
test trial-removal "a removal trial watches a standing Q" -body {
    set kind [flop::kind removal]
    set trial [flop::trial foxtdc__sampff_1 $tt $knee [lindex [dict get $kind cases] 0] [dict get $kind edges] $slews 100e-12]
    list [middles [dict get $trial sources CLK]] [middles [dict get $trial sources RESET_B]] [dict get $trial timed]
} -result {460.0 560.0 {}}

test trial-pulse "a pulse of 5 ps is the sum of its edges and never reaches 50 %" -body {
    set kind [flop::kind clock_high]
    set trial [flop::trial foxtdc__sampff_1 $tt $knee [lindex [dict get $kind cases] 0] [dict get $kind edges] $slews 5e-12]
    set volts {}
    foreach {time level} [dict get $trial sources CLK] {
        lappend volts $level
    }
    list [llength [middles [dict get $trial sources CLK]]] [expr {[tcl::mathfunc::max {*}$volts] > 0}]
} -result {0 1}

test wait-switching "the clock's rise and the clear's fall are given the time of a switching Q" -body {
    lmap step {{CLK rise} {CLK fall} {D rise} {D fall} {RESET_B rise} {RESET_B fall}} {flop::wait foxtdc__sampff_1 {*}$step}
} -result {1e-9 0.4e-9 0.4e-9 0.4e-9 0.4e-9 1e-9}

test kind-unknown "an unknown constraint group fails" -body {
    failure {flop::kind setup_sideways}
} -result {unknown constraint group 'setup_sideways'}

test run-unknown-group "a group that the cell does not have fails" -body {
    failure {char::run_group foxtdc__sampff_1 setup_sideways tt_027C_1v80 build/test/none}
} -result {foxtdc__sampff_1 has no group 'setup_sideways'}

# where each search lies, and the guess it starts from
test entry-table "a table's entries lie by data slew, then clock slew" -body {
    lmap point {0 2 3 8} {flop::entry setup_rise $point 0}
} -result {{0 0 0} {0 0 2} {0 1 0} {0 2 2}}

test entry-pulse "a pulse's entries lie by slew and case" -body {
    list [flop::entry clock_high 0 1] [flop::entry clock_high 2 0]
} -result {{0 0 1} {0 2 0}}

test guess-none "the first entry starts from zero" -body {
    flop::guess {} {0 0 0}
} -result {value 0 span 32}

test guess-plane "three neighbours give the plane through them" -body {
    set searched {{0 0 0} 100e-12 {0 0 1} 70e-12 {0 1 0} 140e-12}
    set start [flop::guess $searched {0 1 1}]
    list [format %.1f [expr {[dict get $start value] * 1e12}]] [dict get $start span]
} -result {110.0 2}

test guess-left "a lone neighbour in the row is taken" -body {
    flop::guess {{0 0 0} 100e-12} {0 0 1}
} -result {value 100e-12 span 32}

test guess-up "a lone neighbour in the column is taken" -body {
    flop::guess {{0 0 0} 100e-12} {0 1 0}
} -result {value 100e-12 span 32}

test guess-left-first "with no diagonal the neighbour in the row wins over the one above" -body {
    flop::guess {{0 1 0} 60e-12 {0 0 1} 90e-12} {0 1 1}
} -result {value 60e-12 span 32}

test guess-left-first-other "and so it does with the two values the other way round" -body {
    flop::guess {{0 1 0} 90e-12 {0 0 1} 60e-12} {0 1 1}
} -result {value 90e-12 span 32}

test guess-other-case "a neighbour of another case of a table is not taken" -body {
    flop::guess {{0 0 0} 100e-12} {1 0 1}
} -result {value 0 span 32}

test constraint-load "constraints are found at the least load of Q's index" -body {
    format %.3g [flop::constraint_load foxtdc__sampff_1]
} -result 5e-16

test points-table "a 3 by 3 table runs over data slew, then clock slew" -body {
    lrange [flop::points setup_rise] 0 3
} -result {{0.01152 0.01152} {0.01152 0.06124} {0.01152 0.1411} {0.06124 0.01152}}

test points-pulse "a pulse width runs over the slews of its own pin" -body {
    flop::points clock_low
} -result {{0.01152 0.01152} {0.06124 0.06124} {0.1411 0.1411}}

test points-constrained "a table runs over the constrained slews that it is given" -body {
    set points [flop::points setup_rise {0.01 0.0528 0.1225 0.2823}]
    list [llength $points] [lrange $points 2 3] [lindex $points end]
} -result {12 {{0.01 0.1411} {0.0528 0.01152}} {0.2823 0.1411}}

test points-pulse-constrained "a pulse width keeps the slews of its own pin" -body {
    flop::points clock_low {0.01 0.0528 0.1225 0.2823}
} -result {{0.01152 0.01152} {0.06124 0.06124} {0.1411 0.1411}}

# the D slews of the column from delay results written here: the tap's
# transition is B + 0.5 S + 2 L ns, B 0.02 ns on a rise and 0.01 ns on a
# fall unless given, and the tap's A and the flop's D load it with
# 0.0032 pF on a rise and 0.0025 pF on a fall, so the slews repeat at
# 2 (B + 2 L): 0.0528 and 0.03 ns
proc tap_transition {base} {
    set rows {}
    foreach slew {0.002 0.1 0.5} {
        lappend rows [lmap load {0.001 0.01} {expr {$base + 0.5 * $slew + 2 * $load}}]
    }
    return $rows
}

proc column_results {folder {cells {foxtdc__dlytap_1 foxtdc__sampff_1}} {bases {0.02 0.01}}} {
    file delete -force $folder
    file mkdir $folder
    lassign $bases rise fall
    set arc [dict create input A output Y sense positive_unate loads {0.001 0.01} \
        rise_transition [tap_transition $rise] fall_transition [tap_transition $fall] \
        rise_capacitance 0.002 fall_capacitance 0.0015]
    set results [dict create \
        foxtdc__dlytap_1 [dict create cell foxtdc__dlytap_1 group delay slews {0.002 0.1 0.5} arcs [list $arc]] \
        foxtdc__sampff_1 [dict create cell foxtdc__sampff_1 group delay slews $cells::slews arcs {} \
            pins {CLK {rise 0.0014 fall 0.0013} D {rise 0.0012 fall 0.001}}]]
    foreach cell $cells {
        files::write [file join $folder $cell.delay] [dict get $results $cell]
    }
    return $folder
}

test constrained-slews-column "a D group of the flop takes the column's slew of its own D edge" -body {
    set folder [column_results [file join build test constrained column]]
    lmap group {setup_rise setup_fall hold_rise hold_fall} {flop::constrained_slews foxtdc__sampff_1 $group $folder}
} -result {{0.005 0.0528 0.1411} {0.005 0.03 0.1411} {0.005 0.0528 0.1411} {0.005 0.03 0.1411}}

# a rise base of 0.06415 ns repeats at 2 (0.06415 + 0.0064) = 0.1411 ns, the
# top of cells::data_slews, and a fall base of -0.00255 ns at
# 2 (-0.00255 + 0.005) = 0.0049 ns, 0.1 ps below its bottom; the iteration
# comes down from 0.02656 ns and stops 1e-7 ns above it
test constrained-slews-top "a column's slew at the top of the D slews fails" -body {
    set folder [column_results [file join build test constrained top] {foxtdc__dlytap_1 foxtdc__sampff_1} {0.06415 0.01}]
    list [failure {flop::constrained_slews foxtdc__sampff_1 setup_rise $folder}] [flop::constrained_slews foxtdc__sampff_1 hold_fall $folder]
} -result {{the column's D rise slew 0.1411 ns lies outside 0.005 to 0.1411 ns} {0.005 0.03 0.1411}}

test constrained-slews-below "a column's slew just below the D slews fails" -body {
    set folder [column_results [file join build test constrained below] {foxtdc__dlytap_1 foxtdc__sampff_1} {0.02 -0.00255}]
    list [failure {flop::constrained_slews foxtdc__sampff_1 hold_fall $folder}] [flop::constrained_slews foxtdc__sampff_1 hold_rise $folder]
} -result {{the column's D fall slew 0.0049001 ns lies outside 0.005 to 0.1411 ns} {0.005 0.0528 0.1411}}

test constrained-slews-other-pin "groups that constrain another pin, and pulses, keep the constraint slews" -body {
    set folder [file join build test constrained absent]
    lmap group {recovery removal clock_high reset_low} {flop::constrained_slews foxtdc__sampff_1 $group $folder}
} -result {{0.01152 0.06124 0.1411} {0.01152 0.06124 0.1411} {0.01152 0.06124 0.1411} {0.01152 0.06124 0.1411}}

test constrained-slews-no-driver "a flop that names no driver of D keeps the constraint slews" -setup {
    set saved_cells $cells::table
    dict unset cells::table foxtdc__sampff_1 column
} -body {
    flop::constrained_slews foxtdc__sampff_1 setup_rise [file join build test constrained absent]
} -cleanup {
    set cells::table $saved_cells
} -result {0.01152 0.06124 0.1411}

test constrained-slews-missing "a missing delay result of the flop fails" -body {
    set folder [column_results [file join build test constrained missing] foxtdc__dlytap_1]
    failure {flop::constrained_slews foxtdc__sampff_1 setup_rise $folder}
} -match glob -result {no characterisation result *missing/foxtdc__sampff_1.delay}

# leakage states and the edges that reach them
test leakage-states "a clear that is asserted allows only Q at 0" -body {
    set states [flop::leakage_states foxtdc__sampff_1]
    list [llength $states] [cells::when [lindex $states 0]] [cells::when [lindex $states end]]
} -result {12 !CLK&!D&!RESET_B&!Q CLK&D&RESET_B&Q}

test leakage-edges "Q is clocked in, then data and clear move to the state" -body {
    set plan [flop::leakage_edges foxtdc__sampff_1 {CLK 0 D 0 RESET_B 0 Q 0}]
    list [dict get $plan start] [lmap edge [dict get $plan edges] {lrange $edge 0 1}]
} -result {{CLK 0 D 0 RESET_B 1} {{CLK rise} {CLK fall} {RESET_B fall}}}

test leakage-edges-data "data that differs from Q moves after the clock" -body {
    set plan [flop::leakage_edges foxtdc__sampff_1 {CLK 1 D 0 RESET_B 1 Q 1}]
    list [dict get $plan start] [lmap edge [dict get $plan edges] {lrange $edge 0 1}]
} -result {{CLK 0 D 1 RESET_B 1} {{CLK rise} {D fall}}}

test leakage-flop-garbled "a garbled leakage of a state fails with cell, corner and state" -body {
    failure {flop::leakage_tables foxtdc__sampff_1 $tt {{CLK 0 D 0 RESET_B 0 Q 0}} "leak0 = 1.2e-1x\nout0 = 0.0"}
} -result {foxtdc__sampff_1 tt_027C_1v80 leakage in state !CLK&!D&!RESET_B&!Q: leak0 = '1.2e-1x' is not a finite number}

test leakage-flop-state-lost "a Q that the operating point lost fails" -body {
    failure {flop::leakage_tables foxtdc__sampff_1 $tt {{CLK 1 D 1 RESET_B 1 Q 1}} "leak0 = 1.0e-12\nout0 = 1.52"}
} -result {foxtdc__sampff_1 tt_027C_1v80 leakage in state CLK&D&RESET_B&Q: Q is 1.520 V, the state holds 1}

test leakage-flop-stepping "an operating point reached by gmin stepping fails" -body {
    failure {flop::held here "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nleak0 = 1e-12"}
} -result {here: the operating point did not converge from the stored states (Note: Starting dynamic gmin stepping)}

test leakage-flop-source-stepping "an operating point reached by source stepping fails" -body {
    failure {flop::held here "Warning: source stepping failed\nleak0 = 1e-12"}
} -result {here: the operating point did not converge from the stored states (Warning: source stepping failed)}

test leakage-flop-direct "an operating point with no stepping holds its states" -body {
    flop::held here "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nleak0 = 1e-12"
} -result 1

test leakage-flop-level-past "a Q 0.181 V off its rail, just past 10 % of 1.8 V, is not" -body {
    failure {flop::leakage_tables foxtdc__sampff_1 $tt {{CLK 1 D 1 RESET_B 1 Q 1}} "leak0 = 1.0e-12\nout0 = 1.619"}
} -result {foxtdc__sampff_1 tt_027C_1v80 leakage in state CLK&D&RESET_B&Q: Q is 1.619 V, the state holds 1}

test leakage-flop-level-inside "a Q 0.17 V off its rail is the state" -body {
    dict get [lindex [dict get [flop::leakage_tables foxtdc__sampff_1 $tt {{CLK 1 D 1 RESET_B 1 Q 1}} "leak0 = 1.0e-12\nout0 = 1.63"] states] 0] when
} -result {CLK&D&RESET_B&Q}

test delay-flop-missing "a missing run file of the flop fails with cell, group, corner, slew and load" -body {
    set run [dict create file absent.txt slew 2 load 4 layout {windows {} stop 1e-9} load_f 1e-15]
    failure {flop::delay_tables foxtdc__sampff_1 clear $tt $cases [list $run]}
} -match glob -result {foxtdc__sampff_1 clear tt_027C_1v80, slew 0.02656 ns, load index 4: no wrdata file *absent.txt}

test delay-flop-unknown "an unknown delay group fails" -body {
    failure {flop::run_of preset}
} -result {unknown delay group 'preset'}

# each delay run times Q on the edges it lists, and Q's levels cover every edge
test delay-flop-runs "the clock run times a rise and a fall of Q, the clear run a fall" -body {
    set found {}
    foreach group {delay clear} {
        set run [flop::run_of $group]
        lappend found [dict get $run arcs] [expr {[llength [dict get $run levels]] == [llength [dict get $run edges]]}]
    }
    set found
} -result {{1 rise 4 fall} 1 {1 fall} 1}
