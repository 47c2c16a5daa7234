package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char drift.tcl]
source [file join [file dirname [info script]] .. char waveform.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc figures {rise_delay rise_slew fall_delay fall_slew} {
    return [dict create rise [dict create delay $rise_delay transition $rise_slew] \
        fall [dict create delay $fall_delay transition $fall_slew]]
}

set chain [figures 74.7e-12 36.0e-12 74.6e-12 23.3e-12]

# the worst drift, in both orders
test worst-rise "a larger rise drift is the worst" -body {
    set comparison [drift::compare [figures 70e-12 30e-12 70e-12 20e-12] [figures 76e-12 30e-12 72e-12 20e-12]]
    dict get $comparison worst edge
} -result rise

test worst-fall "a larger fall drift is the worst" -body {
    set comparison [drift::compare [figures 70e-12 30e-12 70e-12 20e-12] [figures 72e-12 30e-12 76e-12 20e-12]]
    dict get $comparison worst edge
} -result fall

test worst-size "a negative drift counts by its size" -body {
    set comparison [drift::compare [figures 70e-12 30e-12 70e-12 20e-12] [figures 72e-12 30e-12 64e-12 20e-12]]
    format "%s %.1f" [dict get $comparison worst edge] [expr {[dict get $comparison worst drift] * 1e12}]
} -result {fall -6.0}

test budget "half a 75 ps tap over 16 taps is 2.34 ps" -body {
    set comparison [drift::compare [figures 75e-12 30e-12 75e-12 20e-12] [figures 75e-12 30e-12 75e-12 20e-12]]
    format %.3f [expr {[dict get $comparison budget] * 1e12}]
} -result 2.344

# the budget, half a tap over 16 taps, just either side
test within-just-inside "a drift 0.01 ps under the budget is within it" -body {
    set comparison [drift::compare [figures 75e-12 30e-12 75e-12 20e-12] [figures 77.334e-12 30e-12 75e-12 20e-12]]
    list [format %.3f [expr {[dict get $comparison budget] * 1e12}]] [drift::within $comparison]
} -result {2.344 1}

test within-just-past "a drift 0.01 ps over the budget is not" -body {
    set comparison [drift::compare [figures 75e-12 30e-12 75e-12 20e-12] [figures 77.354e-12 30e-12 75e-12 20e-12]]
    drift::within $comparison
} -result 0

test report-garbled "a report with no worst drift line fails" -body {
    failure {drift::read_report tests/cases/char/drift_garbled.txt}
} -result {drift_garbled.txt gives no worst drift and budget}

test report-contradiction "a report whose verdict disagrees with its figures fails" -body {
    failure {drift::read_report tests/cases/char/drift_contradiction.txt}
} -result {drift_contradiction.txt says 'yes' for a drift of 3.50 ps against 2.33 ps}

test report-missing "a missing report fails" -body {
    failure {drift::read_report build/reports/tap_drift_ff_n40C_1v95.txt}
} -result {no drift report build/reports/tap_drift_ff_n40C_1v95.txt}

# every corner's report from make: sixteen taps of drift stay under half a tap
foreach corner [corners::names] {
    test budget-$corner "the drift at $corner is within half a tap over 16 taps" -body {
        dict get [drift::read_report build/reports/tap_drift_$corner.txt] within
    } -result 1
}

# the comparison must see a doubled table and swapped edges
test outside-same "a table equal to the chain is inside 10 %" -body {
    drift::outside [drift::compare $chain $chain] 0.10
} -result {}

test outside-double "a doubled delay table is outside 10 %" -body {
    drift::outside [drift::compare $chain [figures 149.4e-12 36.0e-12 149.2e-12 23.3e-12]] 0.10
} -result {{rise delay} {fall delay}}

test outside-swapped "rise and fall tables swapped are outside 10 %" -body {
    drift::outside [drift::compare $chain [figures 74.6e-12 23.3e-12 74.7e-12 36.0e-12]] 0.10
} -result {{rise transition} {fall transition}}

test outside-just-inside "a delay 9.9 % long is inside 10 %" -body {
    drift::outside [drift::compare $chain [figures [expr {74.7e-12 * 1.099}] 36.0e-12 74.6e-12 23.3e-12]] 0.10
} -result {}

test outside-just-past "a delay 10.1 % long is outside 10 %" -body {
    drift::outside [drift::compare $chain [figures [expr {74.7e-12 * 1.101}] 36.0e-12 74.6e-12 23.3e-12]] 0.10
} -result {{rise delay}}

test chain-garbled "a chain figure of zero fails" -body {
    failure {drift::compare [figures 0 36.0e-12 74.6e-12 23.3e-12] $chain}
} -result {the chain gives a rise delay of 0 s}

test table-missing "a missing Liberty file fails" -body {
    failure {drift::table lib/absent.lib $chain}
} -result {no Liberty file lib/absent.lib}

# second simulation: the fourth of eight chained extracted taps against the
# committed table at the typical corner
proc typical_chain {} {
    global typical_comparison
    if {![info exists typical_comparison]} {
        set typical_comparison [drift::run tt_027C_1v80 lib/foxtdc__tt_027C_1v80.lib [file join build test drift_tt]]
    }
    return $typical_comparison
}

test chain-against-table "the tap in a chain lies within 5 % of its table" -body {
    set comparison [typical_chain]
    puts [drift::report tt_027C_1v80 $comparison]
    drift::outside $comparison 0.05
} -result {}

# the stored edges come from the third of six chained taps, each with a
# flop's D on its output, so their 20 to 50 % times must be that tap's own
# transitions
test chain-against-edges "each stored edge has the transition of the flop-loaded chain within 0.5 ps" -body {
    set corner [corners::get tt_027C_1v80]
    lassign [waveform::tap_chain $corner [file join build test edges_tt] 6 {3} 1e-12 1] time wave
    set shapes [waveform::shapes char/edges/tt_027C_1v80.data]
    set found {}
    foreach {sense start} {rise 0 fall 2.9e-9} {
        set stored [expr {[waveform::transition [dict get $shapes $sense]] * 1e-12}]
        set chained [dict get [measure::edge $time $wave 0 [dict get $corner vdd] $sense $start] transition]
        lappend found [expr {abs($stored - $chained) < 0.5e-12}]
    }
    set found
} -result {1 1}
