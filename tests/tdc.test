package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. benches tdc_function.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases tdc]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [string map [list $::root/ ""] $message]
    }
    return "no error"
}

proc picoseconds {values} {
    return [lmap value $values {format %.2f [expr {$value * 1e12}]}]
}

# sixteen capture points 100 ps apart from 150 ps, in s
proc even_points {} {
    set points {}
    for {set i 0} {$i < 16} {incr i} {
        lappend points [expr {150e-12 + $i * 100e-12}]
    }
    return $points
}

# case placement

test tdc-midpoints "underflow, 15 midpoints and overflow, half an LSB outside the ends" -body {
    set placed [tdc::midpoint_cases [even_points]]
    list [llength $placed] [lindex $placed 0 0] [picoseconds [lindex $placed 0 1]] \
        [lindex $placed 1 0] [picoseconds [lindex $placed 1 1]] \
        [lindex $placed end 0] [picoseconds [lindex $placed end 1]]
} -result {17 underflow 100.00 midpoint0 200.00 overflow 1700.00}

test tdc-midpoints-uneven "a midpoint follows its own pair of capture points" -body {
    set placed [tdc::midpoint_cases {100e-12 180e-12 300e-12} {1}]
    picoseconds [lmap case $placed {lindex $case 1}]
} -result {50.00 240.00 350.00}

test tdc-midpoints-short "the short list of the encoder bench" -body {
    lmap case [tdc::midpoint_cases [even_points] {0 7 14}] {lindex $case 0}
} -result {underflow midpoint0 midpoint7 midpoint14 overflow}

test tdc-midpoints-past-end "no midpoint after the last bit" -body {
    failure {tdc::midpoint_cases [even_points] {15}}
} -result {no midpoint after bit 15}

test tdc-generated-line "48 spacings inside the line, the same from the same seed" -body {
    set first [tdc::generated_cases [even_points] 1414 48]
    set second [tdc::generated_cases [even_points] 1414 48]
    set spacings [lmap case $first {lindex $case 1}]
    list [llength $first] [expr {$first eq $second}] \
        [expr {[tcl::mathfunc::min {*}$spacings] >= 100e-12}] [expr {[tcl::mathfunc::max {*}$spacings] < 1700e-12}]
} -result {48 1 1 1}

test tdc-generated-seed "another seed draws other spacings" -body {
    expr {[tdc::generated_cases [even_points] 1414 4] ne [tdc::generated_cases [even_points] 1415 4]}
} -result 1

test tdc-lsb-falling "capture points that do not rise along the line fail" -body {
    failure {tdc::lsb {300e-12 200e-12}}
} -result {the capture points do not rise along the line (300.00 to 200.00 ps)}

test tdc-capture "a capture point is D's arrival plus the flip point less STOP's delay" -body {
    picoseconds [tdc::capture_points {100e-12 190e-12} 60e-12 {0 5e-12}]
} -result {160.00 245.00}

test tdc-capture-count "arrivals and clock delays of different counts fail" -body {
    failure {tdc::capture_points {100e-12 190e-12} 60e-12 {0}}
} -result {2 arrivals against 1 clock delays}

# figures

test tdc-linearity "DNL and INL of one wide bin, in LSB" -body {
    # the ends give an LSB of 100 ps; bin 1 is 150 ps and bin 2 is 50 ps
    lmap value [tdc::linearity {0 100e-12 250e-12 300e-12}] {format %.3f $value}
} -result {0.500 0.500}

test tdc-offset-later "the largest model offset, found at the later bit" -body {
    lassign [tdc::model_offset {100e-12 210e-12 330e-12} {100e-12 200e-12 300e-12}] worst bit
    list [picoseconds $worst] $bit
} -result {30.00 2}

test tdc-offset-earlier "the largest model offset, found at the earlier bit and of either sign" -body {
    lassign [tdc::model_offset {70e-12 210e-12 310e-12} {100e-12 200e-12 300e-12}] worst bit
    list [picoseconds $worst] $bit
} -result {30.00 0}

test tdc-offset-count "model and column of different lengths fail" -body {
    failure {tdc::model_offset {1 2} {1}}
} -result {2 model capture points against 1 of the column}

# capture points 100 ps apart and taps that are 100 ps in the column
proc offset_case {taps sampling flip} {
    set arrivals {}
    set extracted {}
    set model {}
    set sum 0.0
    for {set i 0} {$i < 3} {incr i} {
        lappend arrivals [expr {100e-12 * ($i + 1)}]
        lappend extracted [expr {100e-12 * ($i + 1) + $flip}]
        set sum [expr {$sum + [lindex $taps $i]}]
        lappend model [expr {$sum + $sampling}]
    }
    set figures [tdc::offset_figures $model $extracted $taps $arrivals $sampling $flip]
    return [lmap key {mean_pct max_pct tap_error_pct} {format %.3f [dict get $figures $key]}]
}

test tdc-offset-slow-taps "model taps 1 % slow: offsets of 0, 1 and 2 ps" -body {
    offset_case {100e-12 101e-12 101e-12} 50e-12 50e-12
} -result {1.000 2.000 1.000}

test tdc-offset-fast-taps "model taps 1 % fast read as a negative tap error and the same offsets" -body {
    offset_case {100e-12 99e-12 99e-12} 50e-12 50e-12
} -result {1.000 2.000 -1.000}

test tdc-offset-flop "a flop model that samples 5 ps late moves every point and no tap" -body {
    set figures [offset_case {100e-12 100e-12 100e-12} 55e-12 50e-12]
    lappend figures [picoseconds [dict get [tdc::offset_figures {0 1e-10} {0 1e-10} {5e-11 5e-11} {5e-11 1e-10} 55e-12 50e-12] flop_error]]
} -result {5.000 5.000 0.000 5.00}

test tdc-offset-taps-count "model taps against a different number of arrivals fail" -body {
    failure {tdc::offset_figures {1e-10 2e-10} {1e-10 2e-10} {1e-10} {1e-10 2e-10} 0 0}
} -result {1 model taps against 2 arrivals}

test tdc-offset-column-tap "a column tap that does not advance fails" -body {
    failure {tdc::offset_figures {1e-10 2e-10} {1e-10 2e-10} {1e-10 1e-10} {1e-10 1e-10} 0 0}
} -result {the column's tap 1 has a delay of 0.00 ps}

# the code of a case

proc rails {code vdd} {
    set values {}
    foreach bit [lreverse [split $code ""]] {
        lappend values [expr {$bit ? $vdd : 0.0}]
    }
    return $values
}

test tdc-code "settled H read as the one-hot code, H\[15\] first" -body {
    set values [rails 0000000000010000 1.8]
    tdc::code_of $values $values 1.8 "case"
} -result 0000000000010000

test tdc-code-near-rail "an H within 10 % of its rail reads as that rail" -body {
    set lows [rails 0000000000000001 1.8]
    set highs $lows
    lset lows 0 1.63
    lset highs 1 0.17
    tdc::code_of $lows $highs 1.8 "case"
} -result 0000000000000001

test tdc-code-unsettled "an H just past 10 % of a rail fails the run" -body {
    set lows [rails 0000000000000001 1.8]
    set highs $lows
    lset highs 3 0.19
    failure {tdc::code_of $lows $highs 1.8 "midpoint2"}
} -result {midpoint2: H[3] lies between 0.000 V and 0.190 V, so it has not settled}

test tdc-code-moving "an H that crosses from one rail to the other in the window fails" -body {
    set lows [rails 0000000000000000 1.8]
    set highs [rails 0000000000000100 1.8]
    failure {tdc::code_of $lows $highs 1.8 "midpoint2"}
} -result {midpoint2: H[2] lies between 0.000 V and 1.800 V, so it has not settled}

test tdc-code-missing "fifteen H values fail" -body {
    set values [lrange [rails 0000000000000000 1.8] 1 end]
    failure {tdc::code_of $values $values 1.8 "overflow"}
} -result {overflow: 15 and 15 H values, not 16}

test tdc-code-garbled "an H that is no number fails" -body {
    set values [rails 0000000000000000 1.8]
    lset values 5 nan(0x8000)
    failure {tdc::code_of $values $values 1.8 "overflow"}
} -result {overflow: H[5] reads 'nan(0x8000)'}

test tdc-stored-between "a flop's Q between the rails fails the bisection" -body {
    failure {tdc::stored_bit 0.5 0.9 1.6 "probe"}
} -result {probe: Q lies between 0.500 V and 0.900 V, so it has not settled}

# the ngspice measures of the arrival run

# the knee rises from 20 to 50 % in 6 ps and the ramp falls in 3 ps; STOP
# takes the model's CLK slew of 61.24 ps
test tdc-slews-start "START takes the transition of the stored edges, STOP the clock slew" -body {
    set slews [tdc::slews [waveform::shapes [file join $root tests cases setup edges_knee.data]]]
    picoseconds [lmap key {start_rise start_fall reset stop_rise stop_fall} {dict get $slews $key}]
} -result {6.00 3.00 6.00 61.24 61.24}

test tdc-arrival-levels "the arrival run times its slews from 20 to 50 % of the supply" -body {
    set text [join [tdc::arrival_measures 1.8 1e-9 2e-9 3e-9] \n]
    lmap name {start_lo start_mid start_hi stop_lo stop_hi a15_lo a15_hi} {
        lindex [regexp -inline -line "^meas tran $name when \\S+=(\\S+) rise=1$" $text] 1
    }
} -result {0.36 0.9 0.9 0.36 0.9 0.36 0.9}

proc arrival_text {} {
    return [files::read [file join $::cases arrival.txt] "arrival measures"]
}

test tdc-arrival-figures "arrivals from START's 50 % point, and the overflow code" -body {
    set figures [tdc::arrival_figures [arrival_text] 1.8]
    list [llength [dict get $figures arrivals]] [dict get $figures code] \
        [expr {[lindex [dict get $figures arrivals] 1] > [lindex [dict get $figures arrivals] 0]}]
} -result {16 1000000000000000 1}

test tdc-arrival-missing "a missing measure line fails" -body {
    set text [regsub -line {^a7_mid\s*=.*$} [arrival_text] ""]
    failure {tdc::arrival_figures $text 1.8}
} -result {no value of a7_mid in the log}

test tdc-arrival-garbled "a garbled measure value fails" -body {
    set text [regsub -line {^(f3\s*=\s*)\S+} [arrival_text] {\1failed}]
    failure {tdc::arrival_figures $text 1.8}
} -result {f3 = 'failed' is not a finite number}

test tdc-log-error "an ngspice error in a log fails it" -body {
    set folder [file join $root build test tdc log]
    file mkdir $folder
    files::write [file join $folder run.log] "[arrival_text]\nError: measure  a3_mid  :  out of interval\nfoxtdc run complete\n"
    failure {spice::check_log [file join $folder run.log]}
} -result {tdc/log/run.log: Error: measure  a3_mid  :  out of interval}

# schedule

test tdc-schedule-line "the next STOP waits until START's fall has left the line" -body {
    set planned [tdc::schedule {100e-12 100e-12} [dict create settle 0.5e-9 line 1.5e-9]]
    lassign $planned first second
    picoseconds [expr {[dict get $second stop] - [dict get $first fall]}]
} -result 1500.00

test tdc-schedule-reset "a long spacing waits for RESET_B's release and recovery" -body {
    set planned [tdc::schedule {100e-12 1400e-12} [dict create settle 1.5e-9 line 1.5e-9]]
    lassign $planned first second
    list [picoseconds [expr {[dict get $second start] - [dict get $first fall]}]] \
        [picoseconds [expr {[dict get $second stop] - [dict get $first release]}]]
} -result {900.00 600.00}

test tdc-schedule-negative "a spacing that is not positive fails" -body {
    failure {tdc::schedule {100e-12 -5e-12} [dict create settle 0.5e-9 line 1.5e-9]}
} -result {spacing '-5e-12' is not a positive time}

test tdc-schedule-settle "a schedule without a settle time fails" -body {
    failure {tdc::schedule {100e-12} [dict create line 1.5e-9]}
} -result {the schedule needs a positive settle}

# the model's views

test tdc-sdf-taps "rising tap delays in tap order, whatever the SDF's order" -body {
    set saved $tdc::bits
    set tdc::bits 2
    set found [picoseconds [tdc::sdf_taps [files::read [file join $cases column.sdf] SDF]]]
    set tdc::bits $saved
    set found
} -result {90.00 91.00}

test tdc-sdf-missing "an SDF without a tap's delay fails" -body {
    failure {tdc::sdf_taps [files::read [file join $cases column.sdf] SDF]}
} -result {the SDF has no delay of tap2}

test tdc-sdf-icarus "the header entries that Icarus cannot read are dropped" -body {
    set text [tdc::sdf_for_icarus [files::read [file join $cases column.sdf] SDF]]
    list [regexp {VOLTAGE|PROCESS|TEMPERATURE} $text] [regexp {TIMESCALE 1ns} $text]
} -result {0 1}

test tdc-sampling "the flop model samples D its rise delay less the clock's lag after the edge" -body {
    picoseconds [list [tdc::model_sampling "assign #(0.061358, 0.037887) sampled = D;"] \
        [tdc::model_sampling "assign #(0.071358, 0.0) sampled = D;\nassign #0.010000 sampling = CLK;"]]
} -result {61.36 61.36}

test tdc-sampling-missing "a flop model without a sampling delay fails" -body {
    failure {tdc::model_sampling "assign sampled = D;"}
} -result {the flop model has no sampling delay of D}

test tdc-model-points "model capture points add the taps and the sampling delay" -body {
    picoseconds [tdc::model_points {90e-12 91e-12 92e-12} 60e-12]
} -result {150.00 241.00 333.00}

test tdc-plain-netlist "the power pins and directives leave the column's Verilog" -body {
    tdc::plain_netlist "`timescale 1ns / 1ps\nmodule a (X\n`ifdef USE_POWER_PINS\n    , VPWR\n`endif\n);\nendmodule"
} -result "module a (X\n);\nendmodule"

test tdc-plain-netlist-open "an ifdef without its endif fails" -body {
    failure {tdc::plain_netlist "module a (X\n`ifdef USE_POWER_PINS\n    , VPWR\n);"}
} -result {the column's Verilog has an `ifdef without its `endif}

# the model under Icarus: a spacing just past a model capture point stores
# that bit, and one just short of it does not

proc model_run {corner spacings} {
    set folder [file join $::root build test tdc $corner]
    file mkdir $folder
    set context [dict create corner $corner dir $folder vdd 1.8]
    set shapes [waveform::shapes [file join $::root char edges $corner.data]]
    set named {}
    set index 0
    foreach spacing $spacings {
        lappend named [list case$index $spacing]
        incr index
    }
    return [tdc::model $context [tdc::slews $shapes] $named [dict create settle 1e-9 line 1.8e-9]]
}

test tdc-model-capture "the Icarus model flips within 0.02 ps of its own capture points" -body {
    set points [dict get [model_run tt_125C_1v80 {1e-9}] points]
    set spacings {}
    foreach bit {0 8 15} {
        lappend spacings [expr {[lindex $points $bit] - 0.02e-12}] [expr {[lindex $points $bit] + 0.02e-12}]
    }
    dict get [model_run tt_125C_1v80 $spacings] codes
} -result {0000000000000000 0000000000000001 0000000010000000 0000000100000000 0100000000000000 1000000000000000}

test tdc-model-corner "the model of each corner carries that corner's sampling delay" -body {
    set folder [file join $root build test tdc ss_125C_1v60]
    model_run ss_125C_1v60 {1e-9}
    set text [files::read [file join $folder model foxtdc__sampff_1.v] "flop model"]
    list [regexp {Liberty of ss_125C_1v60} $text] [expr {[tdc::model_sampling $text] > 61.4e-12}]
} -result {1 1}

# misses file

test tdc-misses-replace "a corner's run replaces its own lines and keeps the others'" -body {
    set path [file join $root build test tdc misses.txt]
    file delete $path
    tdc::write_misses $path tt_125C_1v80 {{generated3 500e-12 0000000000000100 0000000000001000}}
    tdc::write_misses $path ss_125C_1v60 {{generated9 700e-12 0000000000010000 0000000000001000}}
    tdc::write_misses $path tt_125C_1v80 {}
    lmap line [split [string trim [files::read $path misses]] \n] {
        if {[string match "#*" $line]} continue
        lrange $line 0 2
    }
} -result {{ss_125C_1v60 generated9 700.00}}

test tdc-misses-columns "a miss names its corner, case, spacing and both codes" -body {
    tdc::miss_lines tt_n40C_1v80 {{generated0 123.456e-12 0000000000000010 0000000000000001}}
} -result {{tt_n40C_1v80   generated0      123.46 0000000000000010 0000000000000001}}

test tdc-misses-locked "a misses file whose lock stays taken fails" -body {
    set path [file join $root build test tdc locked.txt]
    close [open $path.lock w]
    set message [failure {tdc::write_misses $path tt_125C_1v80 {} 3}]
    file delete $path.lock
    set message
} -result {build/test/tdc/locked.txt.lock stays taken after 3 tries}

# bisection of STOP on the column, with a stand-in for the column runs

proc bisect_with {threshold {flaky ""}} {
    rename tdc::column_cases tdc::real_column_cases
    proc tdc::column_cases {context shapes timing cases settings} [string map [list THRESHOLD $threshold FLAKY [list $flaky]] {
        if {![dict get $settings alone] || [dict get $settings check] != 8} {
            error "the probes must run alone and read flop 8"
        }
        set results [dict create]
        foreach case $cases {
            lassign $case name spacing
            set stored [expr {$spacing >= THRESHOLD}]
            if {FLAKY ne "" && $spacing > FLAKY} {
                set stored 0
            }
            dict set results $name [dict create code "" stored $stored]
        }
        return [dict create cases $results history {}]
    }]
    set status [catch {tdc::bisect_column {dir /tmp} {} {} 8 0 100e-12} result]
    rename tdc::column_cases ""
    rename tdc::real_column_cases tdc::column_cases
    if {$status} {
        return [string map [list $::root/ ""] $result]
    }
    lassign $result low high
    return [list [picoseconds $low] [picoseconds $high] [expr {$high - $low <= 0.5e-12}]]
}

test tdc-bisect-low "the bisection closes on a point near the bracket's low end" -body {
    bisect_with 3.3e-12
} -result {3.29 3.70 1}

test tdc-bisect-high "the bisection closes on a point near the bracket's high end" -body {
    bisect_with 96.7e-12
} -result {96.30 96.71 1}

test tdc-bisect-inconsistent "a bit stored early and lost later fails" -body {
    bisect_with 30e-12 60e-12
} -result {bit 8 is stored at one spacing and lost at a later one, between 33.33 and 66.67 ps}

test tdc-environment "a run outside signoff fails" -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set message [failure {tdc::environment}]
    array set env $saved
    set message
} -result {SIGNOFF_CORNER is not set; signoff runs this bench}

test tdc-schedule-stop-low "STOP stays low long enough for its edges not to overlap" -body {
    set shapes [waveform::shapes [file join $root char edges tt_125C_1v80.data]]
    set timing [dict create settle 1.1e-9 line 1.44e-9 stop_low [tdc::stop_low $shapes]]
    set planned [tdc::schedule {100e-12 195e-12 1500e-12 150e-12} $timing]
    set edges [tdc::edges $planned [tdc::slews $shapes]]
    string length [waveform::pairs $shapes 0 1.8 0 [dict get $edges stop]]
} -match regexp -result {^[0-9]+$}

# at tt_125C_1v80 STOP's fall at 61.24 ps ends 361 ps after its middle and
# its rise starts 117 ps before its own; the line of 1.4 ns and a recovery
# of 0.1 ns put the next rise 400 ps after the fall
test tdc-schedule-stop-overlap "without that wait, and with a short recovery, STOP's edges overlap" -body {
    set shapes [waveform::shapes [file join $root char edges tt_125C_1v80.data]]
    set saved $tdc::recovery
    set tdc::recovery 0.1e-9
    set planned [tdc::schedule {100e-12 195e-12} [dict create settle 1.1e-9 line 1.4e-9]]
    set tdc::recovery $saved
    set edges [tdc::edges $planned [tdc::slews $shapes]]
    string range [failure {waveform::pairs $shapes 0 1.8 0 [dict get $edges stop]}] 0 12
} -result {edges overlap}

test tdc-schedule-stop-least "STOP stays low for at least 1.2 ns before the next case" -body {
    set shapes [waveform::shapes [file join $root char edges tt_125C_1v80.data]]
    set planned [tdc::schedule {100e-12 1500e-12} [dict create settle 1.1e-9 line 1.44e-9 stop_low [tdc::stop_low $shapes]]]
    lassign $planned first second
    picoseconds [expr {[dict get $second stop] - [dict get $first read]}]
} -result 1200.00

test tdc-schedule-near "a case within a tenth of an LSB of a capture point waits longer for its read" -body {
    set timing [dict create settle 1e-9 line 1.5e-9 points {200e-12 300e-12} near 10e-12 near_settle 6e-9]
    lmap case [tdc::schedule {209e-12 211e-12 291e-12 250e-12} $timing] {
        picoseconds [expr {[dict get $case read] - [dict get $case stop]}]
    }
} -result {6000.00 1000.00 6000.00 1000.00}

test tdc-cpu-minutes "the processor time counts a child that has ended" -body {
    set before [tdc::cpu_minutes]
    exec sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done}
    expr {[tdc::cpu_minutes] > $before}
} -result 1

test tdc-stat-minutes "processor ticks of this process and its children, past 32 bits when joined" -body {
    set line "4242 (tclsh) S 1 4242 4242 0 -1 4194304 900 0 0 0 1234 56 300000 4000 20 0 1 0 100 10000 500"
    format %.4f [tdc::stat_minutes $line 100]
} -result 50.8817

test tdc-stat-garbled "a stat line cut short fails" -body {
    failure {tdc::stat_minutes "4242 (tclsh) S 1 4242" 100}
} -result {cannot read the processor time from '4242 (tclsh) S 1 4242'}

test tdc-schedule-first "the first STOP of a session comes the recovery time after RESET_B's release" -body {
    set planned [tdc::schedule {50e-12} [dict create settle 1e-9 line 1.5e-9]]
    picoseconds [expr {[dict get [lindex $planned 0] stop] - $tdc::reset_release}]
} -result 650.00

test tdc-onehot-delay "the one-hot delay of the schedule is the T to H rise of the slice's model" -body {
    set tree [libread::read_file [file join $root lib foxtdc__tt_027C_1v80.lib]]
    set model [files::read [file join $root cells foxtdc__th2oh_1 foxtdc__th2oh_1.v] "one-hot model"]
    regexp {\(T \+=> H\) = \(([0-9.]+),} $model -> rise
    expr {abs([tdc::onehot_delay $tree] - $rise * 1e-9) < 1e-15}
} -result 1

test tdc-q-load "Q's load is the T and TN capacitances of the one-hot slice" -body {
    set tree [libread::parse "library (small) { cell (foxtdc__th2oh_1) { pin (T) { capacitance : 0.0025 ; } pin (TN) { capacitance : 0.0035 ; } } }"]
    format %.2e [tdc::q_load $tree]
} -result 6.00e-15

test tdc-q-load-missing "a one-hot pin without a capacitance fails" -body {
    set tree [libread::parse "library (small) { cell (foxtdc__th2oh_1) { pin (T) { capacitance : 0.0025 ; } pin (TN) { direction : input ; } } }"]
    failure {tdc::q_load $tree}
} -result {pin (TN) has no capacitance}

# near and far cases

test tdc-near-inside "a spacing just inside the near distance of a capture point is near" -body {
    list [tdc::near_case 209.99e-12 {200e-12 300e-12} 10e-12] [tdc::near_case 290.01e-12 {200e-12 300e-12} 10e-12]
} -result {1 1}

test tdc-near-outside "a spacing just outside the near distance is far" -body {
    list [tdc::near_case 210.01e-12 {200e-12 300e-12} 10e-12] [tdc::near_case 289.99e-12 {200e-12 300e-12} 10e-12]
} -result {0 0}

test tdc-classify "cases split into far and near, each in rising spacing" -body {
    set timing [dict create points {200e-12 300e-12} near 10e-12]
    lassign [tdc::classify {{c 305e-12} {a 250e-12} {b 195e-12} {d 100e-12}} $timing] far near
    list [lmap case $far {lindex $case 0}] [lmap case $near {lindex $case 0}]
} -result {{d a} {b c}}

test tdc-classify-no-points "without capture points every case is far" -body {
    lassign [tdc::classify {{a 250e-12} {b 195e-12}} [dict create settle 1e-9 line 1.5e-9]] far near
    list [llength $far] [llength $near]
} -result {2 0}

test tdc-parts "a list cut into parts of at most a size" -body {
    list [tdc::parts {a b c d e} 2] [tdc::parts {} 3] [failure {tdc::parts {a} 0}]
} -result {{{a b} {c d} e} {} {parts of 0 items}}

# the integration error of the far settings

proc arrival_pair {arrivals falls} {
    return [dict create arrivals $arrivals falls $falls]
}

test tdc-integration-worst "the largest difference is found in either run and either edge" -body {
    set reference [arrival_pair {100e-12 200e-12} {110e-12 210e-12}]
    list [picoseconds [tdc::integration_error $reference [arrival_pair {100.5e-12 201e-12} {110e-12 210e-12}]]] \
        [picoseconds [tdc::integration_error $reference [arrival_pair {101e-12 200.5e-12} {110e-12 210e-12}]]] \
        [picoseconds [tdc::integration_error $reference [arrival_pair {100e-12 200e-12} {112e-12 210e-12}]]] \
        [picoseconds [tdc::integration_error [arrival_pair {100e-12 200e-12} {112e-12 210e-12}] $reference]]
} -result {1.00 1.00 2.00 2.00}

test tdc-integration-short "runs with unequal counts of arrivals fail" -body {
    failure {tdc::integration_error [arrival_pair {1 2} {1 2}] [arrival_pair {1} {1 2}]}
} -result {the arrival runs give 2 and 1 arrivals}

# readings of near cases in a session and alone

test tdc-bin "the bin of a one-hot code, and -1 below the first capture point" -body {
    list [tdc::bin_of 0000000000000001] [tdc::bin_of 1000000000000000] [tdc::bin_of 0000000000000000] [tdc::bin_of 0000000100000000]
} -result {0 15 -1 8}

test tdc-bin-bubble "a code with two H high has no bin" -body {
    failure {tdc::bin_of 0000000110000000}
} -result {the code 0000000110000000 is not one-hot}

test tdc-bin-garbled "a code of fifteen H fails" -body {
    failure {tdc::bin_of 000000010000000}
} -result {'000000010000000' is no code of 16 H}

proc reading {code spacing} {
    return [dict create code $code spacing $spacing before ""]
}

test tdc-history-worst "the largest difference in bins is found whichever case comes first" -body {
    set points {200e-12 300e-12 400e-12}
    set alone [dict create a {code 0000000000000010} b {code 0000000000000100}]
    set first [dict create a [reading 0000000000000001 295e-12] b [reading 0000000000000100 395e-12]]
    set second [dict create b [reading 0000000000000100 395e-12] a [reading 0000000000000001 295e-12]]
    set worst [tdc::history_difference $first $alone $points]
    list [dict get $worst name] [dict get $worst bins] [picoseconds [dict get $worst distance]] \
        [dict get [tdc::history_difference $second $alone $points] name]
} -result {a 1 5.00 a}

test tdc-history-nearest "with equal differences the case nearest a capture point is named, in either order" -body {
    set points {200e-12 300e-12}
    set alone [dict create a {code 0000000000000010} b {code 0000000000000001}]
    set first [dict create a [reading 0000000000000010 296e-12] b [reading 0000000000000001 201e-12]]
    set second [dict create b [reading 0000000000000001 201e-12] a [reading 0000000000000010 296e-12]]
    list [dict get [tdc::history_difference $first $alone $points] name] [dict get [tdc::history_difference $second $alone $points] name]
} -result {b b}

test tdc-history-none "no near case read in a session fails" -body {
    failure {tdc::history_difference {} {} {200e-12}}
} -result {no near case was read in a session}

test tdc-history-not-alone "a near case read in a session and not alone fails" -body {
    failure {tdc::history_difference [dict create a [reading 0000000000000010 296e-12]] {} {300e-12}}
} -result {a was read in a session and not alone}

# decks and jobs of the column

proc deck_context {} {
    set netlist [file join $::cases column_ports.spice]
    return [dict create corner tt_125C_1v80 dir [file join $::root build test tdc jobs] header header.spice \
        netlist $netlist vdd 1.8]
}

# at tt_125C_1v80 STOP's rise at 122.5 ps ends 856 ps after its middle and
# its fall starts 238 ps before its own, so a case reads 1.2 ns after STOP
# rises, and STOP stays low for 1.2 ns as tdc::stop_low gives
proc job_timing {} {
    return [dict create settle 1.2e-9 line 1.5e-9 stop_low 1.2e-9 points {200e-12 300e-12} near 10e-12 near_settle 6e-9]
}

test tdc-deck-batch "a batch runs each case from the operating point, its sources altered" -body {
    set shapes [waveform::shapes [file join $root char edges tt_125C_1v80.data]]
    set job [tdc::case_job [deck_context] $shapes [job_timing] near0 batch {{a 205e-12} {b 296e-12}} \
        $tdc::near_options $tdc::near_step ""]
    set deck [dict get $job deck]
    list [regexp -all -line {^tran 1p } $deck] [regexp -all -line {^alter @vstart\[pwl\] = \[ } $deck] \
        [regexp -all -line {^destroy all$} $deck] [regexp -line {^\.option klu method=trap reltol=1e-4 } $deck] \
        [regexp -all -line {^meas tran c1_lo0 } $deck] [regexp -line {^tran 1p \S+ 0 5e-12$} $deck]
} -result {2 1 1 1 1 1}

test tdc-deck-session "a session runs its cases in one transient at the far settings" -body {
    set shapes [waveform::shapes [file join $root char edges tt_125C_1v80.data]]
    set job [tdc::case_job [deck_context] $shapes [job_timing] session0 session {{a 150e-12} {b 250e-12}} \
        $tdc::far_options $tdc::far_step ""]
    set deck [dict get $job deck]
    list [regexp -all -line {^tran 1p } $deck] [regexp -all -line {^alter } $deck] \
        [regexp -line {bypass=1$} $deck] [regexp -line {^tran 1p \S+ 0 7e-12$} $deck]
} -result {1 0 1 1}

test tdc-deck-kind "an unknown kind of job fails" -body {
    failure {tdc::case_job [deck_context] {} [job_timing] x0 pair {{a 150e-12}} $tdc::far_options $tdc::far_step ""}
} -result {unknown job kind 'pair'}

test tdc-job-cost "a near batch weighs more than a far session of the same simulated time" -body {
    set shapes [waveform::shapes [file join $root char edges tt_125C_1v80.data]]
    set near [tdc::case_job [deck_context] $shapes [job_timing] n batch {{a 205e-12}} $tdc::near_options $tdc::near_step ""]
    set far [tdc::case_job [deck_context] $shapes [job_timing] f batch {{a 205e-12}} $tdc::far_options $tdc::far_step ""]
    format %.2f [expr {[dict get $near cost] / [dict get $far cost]}]
} -result 1.80

test tdc-jobs-by-cost "jobs run longest first, whichever order they come in" -body {
    set jobs [list [dict create name a cost 2.0] [dict create name b cost 5.0] [dict create name c cost 1.0]]
    list [lmap job [tdc::by_cost $jobs] {dict get $job name}] [lmap job [tdc::by_cost [lreverse $jobs]] {dict get $job name}]
} -result {{b a c} {b a c}}

# the bookkeeping of the column runs, with a stand-in for ngspice whose
# batches read H[0] high and whose sessions read H[1] high

test tdc-column-bookkeeping "far cases in sessions, near cases alone, and near cases read again in the sessions" -setup {
    rename tdc::run_jobs tdc::real_run_jobs
    proc tdc::run_jobs {jobs workers} {
        set texts [dict create]
        foreach job $jobs {
            lassign $job name folder deck
            set text ""
            foreach {- index} [regexp -all -inline -line {^meas tran c(\d+)_lo0 } $deck] {
                # every H low but H[0] in a batch, H[1] in a session
                for {set i 0} {$i < 16} {incr i} {
                    set high [expr {($i == 0 && [string match near* $name]) || ($i == 1 && [string match session* $name])}]
                    set level [expr {$high ? 1.8 : 0.0}]
                    append text "c${index}_lo$i = $level\nc${index}_hi$i = $level\n"
                }
            }
            dict set texts $name $text
        }
        return $texts
    }
} -body {
    set shapes [waveform::shapes [file join $root char edges tt_125C_1v80.data]]
    set planned {{far1 150e-12} {near1 205e-12} {far2 250e-12} {near2 296e-12}}
    set result [tdc::column_cases [deck_context] $shapes [job_timing] $planned [dict create history 1]]
    set codes [dict get $result cases]
    set readings [dict get $result history]
    list [lsort [dict keys $codes]] [dict get $codes near1 code] [dict get $codes far2 code] \
        [lsort [dict keys $readings]] [dict get $readings near2 code] [dict get $readings near2 before]
} -cleanup {
    rename tdc::run_jobs ""
    rename tdc::real_run_jobs tdc::run_jobs
} -result {{far1 far2 near1 near2} 0000000000000001 0000000000000010 {near1 near2} 0000000000000010 {far2 250e-12}}

# STOP's fall in a far case

test tdc-schedule-stop-high "a far case lowers STOP once every Q has settled, a near case at its read" -body {
    set timing [dict create settle 1e-9 line 1.5e-9 stop_high 0.6e-9 points {200e-12 300e-12} near 10e-12 near_settle 6e-9]
    lmap case [tdc::schedule {250e-12 295e-12} $timing] {
        picoseconds [list [expr {[dict get $case clock_fall] - [dict get $case stop]}] [expr {[dict get $case read] - [dict get $case stop]}]]
    }
} -result {{600.00 1000.00} {6000.00 6000.00}}

test tdc-schedule-stop-high-long "a stop_high past the read leaves STOP high until the read" -body {
    set planned [tdc::schedule {250e-12} [dict create settle 1e-9 line 1.5e-9 stop_high 1.2e-9]]
    picoseconds [expr {[dict get [lindex $planned 0] clock_fall] - [dict get [lindex $planned 0] read]}]
} -result 0.00

test tdc-schedule-stop-low-early "the next STOP counts its low time from the early fall" -body {
    set timing [dict create settle 0.5e-9 line 0.5e-9 stop_low 1.2e-9 stop_high 0.4e-9]
    lassign [tdc::schedule {100e-12 100e-12} $timing] first second
    list [picoseconds [expr {[dict get $second stop] - [dict get $first clock_fall]}]] \
        [picoseconds [expr {[dict get $second stop] - [dict get $first release]}]]
} -result {1200.00 800.00}

test tdc-verilog-stop-early "the model's bench lowers STOP at the early fall and reads at the read" -body {
    set planned [tdc::schedule {250e-12} [dict create settle 1e-9 line 1.5e-9 stop_high 0.6e-9]]
    set text [tdc::verilog_bench $planned]
    list [regexp -line {^\s+#[0-9.]+ STOP = 1'b0;$} $text] [regexp -line {display\("case 0 %b", H\); RESET_B = 1'b0;$} $text]
} -result {1 1}

test tdc-verilog-stop-at-read "without an early fall STOP falls with the read, as before" -body {
    set planned [tdc::schedule {250e-12} [dict create settle 1e-9 line 1.5e-9]]
    regexp -line {display\("case 0 %b", H\); STOP = 1'b0; RESET_B = 1'b0;$} [tdc::verilog_bench $planned]
} -result 1
