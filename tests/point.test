package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char point.tcl]

set cases [file join [file dirname [info script]] cases point]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# transition tables {index_1 index_2 rows}; linear is 0.02 + 0.5 S + 2 L ns,
# so into 0.005 pF it gives back its slew at 0.03 / 0.5 = 0.06 ns
set linear {{0.01 0.1 0.5} {0.001 0.01} {{0.027 0.045} {0.072 0.09} {0.272 0.29}}}
set swing {{0.01 0.29} {0.001 0.01} {{0.29 0.29} {0.01 0.01}}}
set steep {{0.01 0.1 0.5} {0.001 0.01} {{0.2 0.2} {0.4 0.4} {0.9 0.9}}}

# the fixed point of a transition table
test fixed-linear "a table linear in slew repeats at its hand value" -body {
    near [point::fixed $linear 0.02305 0.005] 0.06 1e-7
} -result 1

test fixed-far "a start at the far end of the index reaches the same slew" -body {
    near [point::fixed $linear 0.5 0.005] 0.06 1e-7
} -result 1

# from 0.01 ns each step halves the distance of 0.05 ns, and a step must
# move the slew by less than 1e-7 ns: the 19th moves it by 0.05 / 2^19,
# 9.5e-8 ns, and the 18th by 1.9e-7 ns
test fixed-steps-enough "19 steps are enough from 0.01 ns" -setup {
    set point::steps 19
} -body {
    near [point::fixed $linear 0.01 0.005] 0.06 1e-7
} -cleanup {
    set point::steps 50
} -result 1

test fixed-steps-too-few "18 steps are not" -setup {
    set point::steps 18
} -body {
    failure {point::fixed $linear 0.01 0.005}
} -cleanup {
    set point::steps 50
} -result {the slew into 0.005 pF has not settled in 18 steps}

# 0.3 - S swings between 0.05 and 0.25 ns about its fixed point
test fixed-swing "a table that never settles fails after 50 steps" -body {
    failure {point::fixed $swing 0.05 0.005}
} -result {the slew into 0.005 pF has not settled in 50 steps}

# 0.01 ns gives 0.2 ns, and 0.2 ns gives 0.525 ns, past the index
test fixed-outside-slew "a slew that leaves the index fails" -body {
    failure {point::fixed $steep 0.01 0.005}
} -result {the slew iteration into 0.005 pF: 0.525 lies outside the index 0.01 to 0.5}

test fixed-outside-load "a load outside the index fails" -body {
    failure {point::fixed $linear 0.02305 0.02}
} -result {the slew iteration into 0.02 pF: 0.02 lies outside the index 0.001 to 0.01}

test fixed-garbled "a table value that is no number fails" -body {
    set table $linear
    lset table 2 0 0 0.02x
    failure {point::fixed $table 0.01 0.001}
} -match glob -result {the slew iteration into 0.001 pF: *non-numeric*}

test fixed-negative "a table that gives a negative slew fails" -body {
    set table $linear
    lset table 2 0 0 -0.01
    failure {point::fixed $table 0.01 0.001}
} -result {the transition table gives '-0.01' at 0.01 ns}

# pin capacitances of delay results
set flop [dict create pins {CLK {rise 0.0014 fall 0.0013} D {rise 0.0012 fall 0.001}}]

proc capacitance_arc {input output rise fall} {
    return [dict create input $input output $output rise_capacitance $rise fall_capacitance $fall]
}

test pin-flop "a flop's capacitance comes from its pins" -body {
    lmap edge {rise fall} {point::pin_capacitance $flop D $edge here}
} -result {0.0012 0.001}

test pin-arcs "the greater capacitance of an input's arcs is taken, in both orders" -body {
    set arcs [list [capacitance_arc A Y 0.004 0.002] [capacitance_arc A Z 0.003 0.005] [capacitance_arc B Y 0.009 0.009]]
    set found {}
    foreach order [list $arcs [lreverse $arcs]] {
        set result [dict create arcs $order]
        lappend found [lmap edge {rise fall} {point::pin_capacitance $result A $edge here}]
    }
    set found
} -result {{0.004 0.005} {0.004 0.005}}

test pin-missing "a pin with no capacitance fails" -body {
    list [failure {point::pin_capacitance $flop RESET_B rise "the delay result of foxtdc__sampff_1"}] \
        [failure {point::pin_capacitance [dict create arcs [list [capacitance_arc B Y 0.009 0.009]]] A fall here}]
} -result {{the delay result of foxtdc__sampff_1 gives RESET_B a rise capacitance of ''} {here gives A a fall capacitance of ''}}

test pin-garbled "a capacitance that is no number or is negative fails" -body {
    set garbled $flop
    dict set garbled pins D rise 0.00x
    list [failure {point::pin_capacitance $garbled D rise here}] \
        [failure {point::pin_capacitance [dict create arcs [list [capacitance_arc A Y -0.001 0.002]]] A rise here}]
} -result {{here gives D a rise capacitance of '0.00x'} {here gives A a rise capacitance of '-0.001'}}

test pin-garbled-beside "a garbled capacitance fails beside a good arc of the same input, in both orders" -body {
    set arcs [list [capacitance_arc A Y 0.004 0.002] [capacitance_arc A Z +1x 0.005]]
    list [failure {point::pin_capacitance [dict create arcs $arcs] A rise here}] \
        [failure {point::pin_capacitance [dict create arcs [lreverse $arcs]] A rise here}]
} -match glob -result {{here *'+1x'} {here *'+1x'}}

# the column's load and point: the tap's A takes 0.002 pF on a rise and
# 0.0015 pF on a fall, the flop's D 0.0012 and 0.001 pF
set tap [dict create slews {0.01 0.1 0.5} arcs [list [dict merge [capacitance_arc A Y 0.002 0.0015] [dict create loads {0.001 0.01} \
    rise_transition [lindex $linear 2] fall_transition {{0.017 0.035} {0.062 0.08} {0.262 0.28}}]]]]
set receivers {foxtdc__dlytap_1 A foxtdc__sampff_1 D}
set results [dict create foxtdc__dlytap_1 $tap foxtdc__sampff_1 $flop]

test load-sum "the load of each edge is the sum of its receivers" -body {
    dict map {edge load} [point::load $receivers $results] {format %.6g $load}
} -result {rise 0.0032 fall 0.0025}

test load-missing "a receiver with no delay result fails" -body {
    failure {point::load $receivers [dict remove $results foxtdc__sampff_1]}
} -result {no delay result of foxtdc__sampff_1 to give the load of D}

# the rise repeats at (0.02 + 2 * 0.0032) / 0.5 = 0.0528 ns and the fall,
# 0.01 + 0.5 S + 2 L, at (0.01 + 2 * 0.0025) / 0.5 = 0.03 ns
test column-point "the column's point of each edge is its load and the slew that repeats there" -body {
    dict map {edge entry} [point::column $tap $receivers $results] {
        list [format %.5g [dict get $entry slew]] [format %.6g [dict get $entry load]]
    }
} -result {rise {0.0528 0.0032} fall {0.03 0.0025}}

test column-arcs "a result of two arcs has no column's point" -body {
    set two $tap
    dict lappend two arcs [lindex [dict get $tap arcs] 0]
    failure {point::column $two $receivers $results}
} -result {2 arcs, where the column's point needs one}

# an index with values added
test with-added "values are added in rising order" -body {
    list [point::with {0.01 0.2823} {0.0528}] [point::with {0.01 0.2823} {0.3 0.005 0.06}]
} -result {{0.01 0.0528 0.2823} {0.005 0.01 0.06 0.2823 0.3}}

test with-present "a value already in the index, or given twice, is taken once" -body {
    point::with {0.01 0.2823} {0.2823 0.28230 0.06 0.06}
} -result {0.01 0.06 0.2823}

# point::merge is 0.0005 ns
test with-merged "a value 0.00049 ns above or below an entry is left out" -body {
    list [point::with {0.01 0.1225 0.2823} {0.12299}] [point::with {0.01 0.1225 0.2823} {0.12201}]
} -result {{0.01 0.1225 0.2823} {0.01 0.1225 0.2823}}

test with-merged-limit "a value exactly 0.0005 ns above or below an entry is left out" -body {
    list [point::with {0.01 0.05313 0.1225 0.2823} {0.1230 0.05363}] [point::with {0.01 0.05313 0.1225 0.2823} {0.1220 0.05263}]
} -result {{0.01 0.05313 0.1225 0.2823} {0.01 0.05313 0.1225 0.2823}}

test with-apart "a value 0.0006 ns above or below an entry is added" -body {
    list [point::with {0.01 0.1225 0.2823} {0.1231}] [point::with {0.01 0.1225 0.2823} {0.1219}]
} -result {{0.01 0.1225 0.1231 0.2823} {0.01 0.1219 0.1225 0.2823}}

test with-added-close "a value added is an entry for the values after it" -body {
    point::with {0.01 0.2823} {0.0528 0.0531 0.0522}
} -result {0.01 0.0522 0.0528 0.2823}

# result files
test result-missing "a missing result file fails" -body {
    failure {point::result [file join $cases absent.delay]}
} -match glob -result {no characterisation result *absent.delay}

test result-cut "a result file cut short fails" -body {
    failure {point::result [file join $cases cut.delay]}
} -result {cut.delay is not a result}

test entry-five-figures "an added entry keeps five figures, so every job that reads it finds the same one" -body {
    list [point::entry 0.0194541234] [point::entry 0.00538364]
} -result {0.019454 0.0053836}
