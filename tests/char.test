package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char run.tcl]

set cases [file join [file dirname [info script]] cases char]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# a ramp from low to high between t1 and t2, flat outside, 1 ps steps
proc ramp {low high t1 t2 stop} {
    set time {}
    set wave {}
    for {set i 0} {$i <= $stop} {incr i} {
        lappend time [expr {$i * 1e-12}]
        if {$i <= $t1} {
            lappend wave $low
        } elseif {$i >= $t2} {
            lappend wave $high
        } else {
            lappend wave [expr {$low + ($high - $low) * ($i - $t1) / double($t2 - $t1)}]
        }
    }
    return [list $time $wave]
}

set tt [dict create name tt_027C_1v80 process tt vdd 1.8 temp 27]

# crossings
test cross-rise "a rising ramp crosses half swing at its middle" -body {
    lassign [ramp 0 1.8 100 200 300] time wave
    near [measure::cross $time $wave 0.9 rise] 150e-12 1e-16
} -result 1

test cross-fall "a falling ramp crosses half swing at its middle" -body {
    lassign [ramp 1.8 0 100 200 300] time wave
    near [measure::cross $time $wave 0.9 fall] 150e-12 1e-16
} -result 1

test cross-wrong-sense "a rising ramp has no falling crossing" -body {
    lassign [ramp 0 1.8 100 200 300] time wave
    failure {measure::cross $time $wave 0.9 fall}
} -result {no falling crossing of 0.9 after -1e+99}

test cross-after-start "a crossing before the start time is not taken" -body {
    lassign [ramp 0 1.8 100 200 300] time wave
    failure {measure::cross $time $wave 0.9 rise 160e-12}
} -result {no rising crossing of 0.9 after 1.6e-10}

# an output that stops short of the 50 % point has no transition; the ramps
# move 1 % of the swing each ps from 100 ps, so 20 % falls at 120 ps, 50 %
# at 150 ps and the slew is 30 ps
test edge-just-inside "an edge that reaches 51 % of the swing gives its slew" -body {
    lassign [ramp 0 [expr {0.51 * 1.8}] 100 151 300] time wave
    set edge [measure::edge $time $wave 0 1.8 rise 0]
    list [near [dict get $edge middle] 150e-12 1e-16] [near [dict get $edge transition] 30e-12 1e-16]
} -result {1 1}

test edge-just-past "an edge that stops at 49 % of the swing fails" -body {
    lassign [ramp 0 [expr {0.49 * 1.8}] 100 149 300] time wave
    failure {measure::edge $time $wave 0 1.8 rise 0}
} -result {no rising crossing of 0.9 after 0}

test edge-fall-just-inside "a falling edge that reaches 49 % of the swing gives its slew" -body {
    lassign [ramp 1.8 [expr {0.49 * 1.8}] 100 151 300] time wave
    set edge [measure::edge $time $wave 0 1.8 fall 0]
    list [near [dict get $edge middle] 150e-12 1e-16] [near [dict get $edge transition] 30e-12 1e-16]
} -result {1 1}

test edge-fall-just-past "a falling edge that stops at 51 % of the swing fails" -body {
    lassign [ramp 1.8 [expr {0.51 * 1.8}] 100 149 300] time wave
    failure {measure::edge $time $wave 0 1.8 fall 0}
} -result {no falling crossing of 0.9 after 0}

test edge-no-start "an edge that starts above 20 % fails" -body {
    lassign [ramp 0.4 1.8 100 200 300] time wave
    failure {measure::edge $time $wave 0 1.8 rise 0}
} -result {no rising crossing of 0.36 before 1.357e-10}

test edge-fall-no-start "a falling edge that starts below 80 % fails" -body {
    lassign [ramp 1.4 0 100 200 300] time wave
    failure {measure::edge $time $wave 0 1.8 fall 0}
} -result {no falling crossing of 1.44 before 1.357e-10}

# 20 to 80 % of the 81 % ramp is 60 ps
test edge-shares-given "shares given to an edge replace the transition's own" -body {
    lassign [ramp 0 [expr {0.81 * 1.8}] 100 181 300] time wave
    near [dict get [measure::edge $time $wave 0 1.8 rise 0 {0.2 0.8}] transition] 60e-12 1e-16
} -result 1

test edge-shares-falling "shares that do not rise fail" -body {
    lassign [ramp 0 1.8 100 200 300] time wave
    failure {measure::edge $time $wave 0 1.8 rise 0 {0.5 0.2}}
} -result {transition shares 0.5 0.2 do not rise inside the swing}

test edge-shares-outside "shares that reach a rail fail" -body {
    lassign [ramp 0 1.8 100 200 300] time wave
    list [failure {measure::edge $time $wave 0 1.8 rise 0 {0 0.5}}] [failure {measure::edge $time $wave 0 1.8 rise 0 {0.2 1}}]
} -result {{transition shares 0 0.5 do not rise inside the swing} {transition shares 0.2 1 do not rise inside the swing}}

# integrals: hand values
test integral-ramp "the integral of a 1 A ramp over 100 ps is 50 pC" -body {
    lassign [ramp 0 1 100 200 300] time wave
    near [measure::integral $time $wave 100e-12 200e-12] 50e-12 1e-18
} -result 1

test integral-outside "an integral past the end of the run fails" -body {
    lassign [ramp 0 1 100 200 300] time wave
    failure {measure::integral $time $wave 100e-12 400e-12}
} -result {integration window 100e-12 400e-12 lies outside the run}

test settled-just-inside "a level 0.9 % off is settled at 1 %" -body {
    lassign [ramp 1.8 1.8 0 1 10] time wave
    measure::settled $time $wave [expr {1.8 * 1.009}] 0.018 0 10e-12
} -result 1

test settled-just-past "a level 1.1 % off is not settled at 1 %" -body {
    lassign [ramp 1.8 1.8 0 1 10] time wave
    failure {measure::settled $time $wave [expr {1.8 * 1.011}] 0.018 0 10e-12}
} -result {not settled to 1.82 at 0 (1.8)}

# wrdata files
test wrdata-missing "a missing wrdata file fails" -body {
    failure {measure::read_wrdata [file join $cases nothing.txt] 4}
} -match glob -result {no wrdata file *nothing.txt}

test wrdata-nan "a NaN in a wrdata file fails" -body {
    failure {measure::read_wrdata [file join $cases nan.txt] 4}
} -result {nan.txt:4: 'nan' is not a finite number}

test wrdata-columns "a short line of a wrdata file fails" -body {
    failure {measure::read_wrdata [file join $cases columns.txt] 4}
} -result {columns.txt:3: 6 columns, expected 8}

test wrdata-backwards "time that runs backwards fails" -body {
    failure {measure::read_wrdata [file join $cases backwards.txt] 4}
} -result {backwards.txt:4: time runs backwards}

# ngspice logs
test log-error "an error line in a log fails with the run named" -body {
    failure {spice::check_log [file join $cases error.out]}
} -result {cases/char/error.out: Error: no such vector v(yy)}

test log-cut "a log that ends before its last line fails" -body {
    failure {spice::check_log [file join $cases cut.out]}
} -result {cases/char/cut.out ends before the run is complete}

test log-missing "a missing log fails" -body {
    failure {spice::check_log [file join $cases none.out]}
} -match glob -result {no ngspice log *none.out}

test log-meas-failed "a failed measure is an error" -body {
    spice::log_errors "tran_delay            failed!\nError: measure  tran_delay failed"
} -result {{Error: measure  tran_delay failed}}

# leakage from a log
test leakage-garbled "a garbled leakage value fails with cell, corner and state" -body {
    set text [files::read [file join $cases garbled.out] log]
    failure {char::leakage_tables foxtdc__tie $tt $text}
} -result {foxtdc__tie tt_027C_1v80 leakage in state : leak0 = '1.2e-1x' is not a finite number}

test leakage-missing "a missing leakage value fails" -body {
    set text [files::read [file join $cases missing.out] log]
    failure {char::leakage_tables foxtdc__tie $tt $text}
} -result {foxtdc__tie tt_027C_1v80 leakage in state : no value of leak0 in the log}

test leakage-wrong-level "an output off its function's level fails" -body {
    set text [files::read [file join $cases wrong_level.out] log]
    failure {char::leakage_tables foxtdc__tie $tt $text}
} -result {foxtdc__tie tt_027C_1v80: LO is 1.500 V in state , the function gives 0}

test leakage-floor-inside "leakage just inside the floor below zero is written as zero" -body {
    char::leakage_value -0.9e-15 here
} -result 0.0

test leakage-floor-past "leakage just past the floor below zero fails" -body {
    failure {char::leakage_value -1.1e-15 here}
} -result {here: leakage is negative (-1.1e-15 W)}

# delay measures from run files
test delay-nan "a NaN in a run file fails with cell, corner, arc, slew and load named" -body {
    set arc [lindex [cells::arcs foxtdc__dlytap_1] 0]
    set run [dict create file nan.txt slew 0.01 load 0.0005 first 1e-12 second 2e-12 stop 4e-12 lead 0 tail 0 load_f 1e-15]
    failure {char::delay_points foxtdc__dlytap_1 $tt $cases [list [list $arc {} [list $run]]]}
} -result {foxtdc__dlytap_1 tt_027C_1v80 A to Y (), slew 0.01 ns, load 0.0005 pF: nan.txt:4: 'nan' is not a finite number}

test delay-missing "a missing run file fails with cell, corner, arc, slew and load named" -body {
    set arc [lindex [cells::arcs foxtdc__dlytap_1] 0]
    set run [dict create file absent.txt slew 0.1225 load 0.01118 first 1e-12 second 2e-12 stop 4e-12 lead 0 tail 0 load_f 1e-15]
    failure {char::delay_points foxtdc__dlytap_1 $tt $cases [list [list $arc {} [list $run]]]}
} -match glob -result {foxtdc__dlytap_1 tt_027C_1v80 A to Y (), slew 0.1225 ns, load 0.01118 pF: no wrdata file *absent.txt}

# delay tables from the measures of the tap's runs; each entry is built
# from its own slew and load (ns and pF), so its place in the table shows
proc measured {slew load} {
    set sum [expr {$slew + $load}]
    return [dict create cell_rise [expr {$sum * 1e-9}] cell_fall [expr {($sum + 1) * 1e-9}] \
        rise_transition [expr {$sum * 1e-9}] fall_transition [expr {$sum * 1e-9}] \
        rise_power [expr {$sum * 1e-12}] fall_power [expr {$sum * 1e-12}] \
        rise_capacitance [expr {$sum * 1e-12}] fall_capacitance [expr {$sum * 2e-12}]]
}

proc tap_runs {slews loads} {
    set runs {}
    foreach point [char::grid $slews $loads] {
        lassign $point slew load
        lappend runs [list {A Y} "" $slew $load [measured $slew $load]]
    }
    return $runs
}

proc tap_tables {slews loads runs} {
    return [char::delay_tables foxtdc__dlytap_1 $::tt [cells::arcs foxtdc__dlytap_1] $runs $slews $loads]
}

test delay-tables-order "tables over 3 slews and 2 loads take each run at its own entry" -body {
    set runs [lreverse [tap_runs {0.01 0.02656 0.2} {0.001 0.004}]]
    set result [tap_tables {0.01 0.02656 0.2} {0.001 0.004} $runs]
    set arc [lindex [dict get $result arcs] 0]
    list [dict get $result slews] [dict get $arc loads] \
        [lmap entries [dict get $arc cell_rise] {lmap value $entries {format %.4g $value}}]
} -result {{0.01 0.02656 0.2} {0.001 0.004} {{0.011 0.014} {0.02756 0.03056} {0.201 0.204}}}

test delay-tables-hole "an entry of the index with no run fails with its slew and load" -body {
    set runs [lsearch -all -inline -not -exact [tap_runs {0.01 0.02656 0.2} {0.001 0.004}] [list {A Y} "" 0.2 0.001 [measured 0.2 0.001]]]
    failure {tap_tables {0.01 0.02656 0.2} {0.001 0.004} $runs}
} -result {foxtdc__dlytap_1 tt_027C_1v80 A to Y (): no run at slew 0.2 ns, load 0.001 pF}

# capacitance is read at 0.02656 ns into the least load, 0.001 pF, so the
# rise capacitance is 0.02756 pF and the fall twice that, wherever 0.02656
# lies in the index
test delay-tables-capacitance "capacitance is read at the capacitance slew, with slews added before it" -body {
    set found {}
    foreach index {{0.01 0.02656 0.05} {0.01 0.015 0.02656 0.05}} {
        set arc [lindex [dict get [tap_tables $index {0.001 0.004} [tap_runs $index {0.001 0.004}]] arcs] 0]
        lappend found [format "%.6g %.6g" [dict get $arc rise_capacitance] [dict get $arc fall_capacitance]]
    }
    set found
} -result {{0.02756 0.05512} {0.02756 0.05512}}

test delay-tables-no-capacitance-slew "an index without the capacitance slew fails" -body {
    failure {tap_tables {0.01 0.05} {0.001 0.004} [tap_runs {0.01 0.05} {0.001 0.004}]}
} -result {foxtdc__dlytap_1 tt_027C_1v80: the slew index lacks 0.02656 ns, where capacitance is taken}

test grid-order "a grid runs load by load within each slew" -body {
    char::grid {0.01 0.05} {0.001 0.004}
} -result {{0.01 0.001} {0.01 0.004} {0.05 0.001} {0.05 0.004}}

# slowest side state: each entry from whichever state is slower
proc tables {delay slew} {
    return [dict create cell_rise [list [list $delay]] rise_transition [list [list $slew]] rise_power {{1}} \
        cell_fall {{0.1}} fall_transition {{0.1}} fall_power {{1}}]
}

test slowest-first "the slower state wins when it comes first" -body {
    set merged [char::slowest [list [tables 0.30 0.05] [tables 0.20 0.09]]]
    list [dict get $merged cell_rise] [dict get $merged rise_transition]
} -result {0.30 0.05}

test slowest-second "the slower state wins when it comes second" -body {
    set merged [char::slowest [list [tables 0.20 0.09] [tables 0.30 0.05]]]
    list [dict get $merged cell_rise] [dict get $merged rise_transition]
} -result {0.30 0.05}

test slowest-none "no side state fails" -body {
    failure {char::slowest {}}
} -result {no side state to choose from}

# functions and arcs
test evaluate-nand "a NAND evaluates by its truth table" -body {
    set out {}
    foreach state [cells::states {A B}] {
        lappend out [cells::evaluate "!(A & B)" $state]
    }
    set out
} -result {1 1 1 0}

test evaluate-garbled "a function with an unknown operator fails" -body {
    failure {cells::evaluate "A + B" {A 1 B 0}}
} -result {function 'A + B' holds '+'}

test evaluate-unknown-pin "a function naming a pin with no value fails" -body {
    failure {cells::evaluate "A & C" {A 1 B 0}}
} -result {function 'A & C' names 'C', which has no value}

test arcs-tap "the tap has one positive arc with no side pin" -body {
    set arc [lindex [cells::arcs foxtdc__dlytap_1] 0]
    list [dict get $arc input] [dict get $arc output] [dict get $arc sense] [dict get $arc sides]
} -result {A Y positive_unate {{}}}

test arcs-unknown-cell "an unknown cell fails" -body {
    failure {cells::arcs nokit__inv_1}
} -result {the characteriser knows no cell 'nokit__inv_1'}

test loads-geometric "loads run from 0.5 fF to the greatest load" -body {
    cells::loads 0.25
} -result {0.0005 0.001409 0.003969 0.01118 0.0315 0.08874 0.25}

test loads-too-small "a greatest load at the least load fails" -body {
    failure {cells::loads 0.0005}
} -result {greatest load 0.0005 pF is not above 0.0005 pF}

