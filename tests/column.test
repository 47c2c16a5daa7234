package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char column.tcl]

set cases [file join [file dirname [info script]] cases char]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc delays {rise fall} {
    return [dict create rise [dict create delay $rise slew 50e-12] fall [dict create delay $fall slew 30e-12]]
}

set simulated [delays 100e-12 80e-12]

# the worst error, in both orders and by size
test column-worst-rise "a larger rise error is the worst" -body {
    dict get [column::compare $simulated [delays 101e-12 80.4e-12]] worst edge
} -result rise

test column-worst-fall "a larger fall error is the worst" -body {
    dict get [column::compare $simulated [delays 100.4e-12 80.8e-12]] worst edge
} -result fall

test column-worst-size "a negative error counts by its size" -body {
    set worst [dict get [column::compare $simulated [delays 100.5e-12 79.0e-12]] worst]
    format "%s %.3f" [dict get $worst edge] [expr {100 * [dict get $worst error]}]
} -result {fall -1.250}

# the bound, a tenth of a bin over sixteen taps, just either side
test column-just-inside "a model 0.599 % long is within the bound" -body {
    column::within [column::compare $simulated [delays 100.599e-12 80e-12]]
} -result 1

test column-just-past "a model 0.601 % long is not" -body {
    column::within [column::compare $simulated [delays 100.601e-12 80e-12]]
} -result 0

test column-just-past-short "a model 0.601 % short is not" -body {
    column::within [column::compare $simulated [delays 100e-12 [expr {80e-12 * (1 - 0.00601)}]]]
} -result 0

test column-zero "a column delay of zero fails" -body {
    failure {column::compare [delays 0 80e-12] $simulated}
} -result {the column gives a rise delay of '0'}

# the model from a library whose tap repeats its slews at 0.060 ns and
# 0.034667 ns, where its delays are 0.072 ns and 0.052933 ns
test column-model "the model reads the tap's delay at its own slew and A plus D" -body {
    set model [column::model [file join $cases column.lib]]
    lmap edge {rise fall} {format "%.3f %.3f %.2f" [expr {[dict get $model $edge delay] * 1e12}] \
        [expr {[dict get $model $edge slew] * 1e12}] [expr {[dict get $model $edge load] * 1e15}]}
} -result {{72.000 60.000 5.00} {52.933 34.667 3.00}}

test column-model-no-tap "a library without the tap fails" -body {
    failure {column::model [file join $cases sampff.lib]}
} -result {sampff.lib has no cell foxtdc__dlytap_1}

test column-model-missing "a missing library fails" -body {
    string match "no *column_nokit.lib*" [failure {column::model [file join $cases column_nokit.lib]}]
} -result 1

test column-report-garbled "a report with no readable worst error fails" -body {
    failure {column::read_report [file join $cases column_garbled.txt]}
} -result {column_garbled.txt gives no worst tap error and bound}

test column-report-contradiction "a report whose verdict disagrees with its figures fails" -body {
    failure {column::read_report [file join $cases column_contradiction.txt]}
} -result {column_contradiction.txt says 'yes' for an error of -1.339 % against 0.600 %}

test column-report-missing "a missing report fails" -body {
    failure {column::read_report build/reports/tap_column_nokit.txt}
} -result {no column report build/reports/tap_column_nokit.txt}

# every corner's report from make
foreach corner [corners::names] {
    test column-$corner "the tap's model at $corner lies within 0.6 % of the column" -body {
        dict get [column::read_report build/reports/tap_column_$corner.txt] within
    } -result 1
}
