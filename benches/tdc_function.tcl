#!/usr/bin/env tclsh
# TDC function bench, run by signoff at each corner on the extracted column:
#   tclsh benches/tdc_function.tcl [-short]

set bench_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $bench_root char aperture.tcl]
source [file join $bench_root char capture.tcl]
source [file join $bench_root benches bench.tcl]

namespace eval tdc {
    variable root $::bench_root
    variable bits 16
    variable seed 1414
    variable generated 48
    # the encoder fault's bench: underflow, three midpoints and overflow
    variable short_midpoints {0 7 14}
    variable cases_per_session 6
    variable cases_per_batch 3

    # Cases within near_share of an LSB of a capture point are near. Each
    # runs alone from the operating point at the near settings and waits
    # near_settle before its read, because its flop may stay near its balance
    # point for nanoseconds and the case before it can move the capture
    # point by a few ps. Far cases run in sessions at looser settings,
    # trapezoidal at reltol 5e-4 with device bypass and a 7 ps step, whose
    # error on the arrival run (case_integration_ps) must stay under a third
    # of that distance. The arrival run itself uses the characteriser's
    # settings.
    variable near_options "klu method=trap reltol=1e-4 chgtol=1e-16"
    variable near_step 5e-12
    variable far_options "klu method=trap reltol=5e-4 chgtol=1e-16 bypass=1"
    variable far_step 7e-12
    # processor time of a simulated second at the near settings against the
    # far ones, for ordering the jobs only
    variable near_cost 1.8

    # STOP is the corner's rising tap edge at the CLK slew at which the
    # Verilog writer reads the flop's sampling delay
    variable stop_slew [expr {[dict get $verilog::array_slews clock] * 1e-9}]

    # schedule, s; RESET_B is released at reset_release, and the first
    # START waits the recovery time after it
    variable reset_release 0.2e-9
    variable hold 0.1e-9
    variable start_low 0.3e-9
    variable reset_width 0.3e-9
    variable margin 0.1e-9
    # A flop's master that held a 1 needs STOP low for about 1.2 ns at
    # ss_n40C_1v60 before it captures as it does alone, and a RESET_B
    # released 0.1 ns before STOP moved the flip point by 6 ps there (flop
    # alone, D rising at the column's slew).
    variable recovery 0.6e-9
    variable stop_low_least 1.2e-9
    variable first [expr {$reset_release + $recovery}]
    # every H must stand within band of one rail over the window before the read
    variable band 0.1
    variable window 50e-12
    variable settle_factor 1.5
    # A case this share of an LSB from a capture point may leave a flop
    # near its balance point for nanoseconds, so it waits near_settle
    # before its read.
    variable near_share 0.1
    variable near_settle 6e-9

    variable resolution 0.5e-12
    # second simulation: bit 8 at ss_n40C_1v60, probes per round spread over the cores
    variable check_corner ss_n40C_1v60
    variable check_bit 8
    variable check_probes 2
    variable check_rounds 8
}

proc tdc::fail {message} {
    return -code error -errorcode {TDC} $message
}

interp alias {} tdc::ps {} aperture::ps

interp alias {} tdc::environment {} bench::environment

# cores this process may use; signoff sets OMP_NUM_THREADS to 1 for the
# simulator, which nproc would report
proc tdc::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# signoff runs the four corners side by side, so each takes a quarter
proc tdc::workers {} {
    return [expr {max(1, [cores] / 4)}]
}

# capture points and their figures

# the least STOP spacing at which flop i stores a 1: D's arrival after
# START, plus the flop's flip point, less STOP's delay to the flop's CLK
proc tdc::capture_points {arrivals flip clocks} {
    if {[llength $arrivals] != [llength $clocks] || [llength $arrivals] < 2} {
        fail "[llength $arrivals] arrivals against [llength $clocks] clock delays"
    }
    set points {}
    foreach arrival $arrivals clock $clocks {
        lappend points [expr {$arrival + $flip - $clock}]
    }
    return $points
}

proc tdc::lsb {points} {
    set count [llength $points]
    if {$count < 2} {
        fail "an LSB needs two capture points"
    }
    set lsb [expr {([lindex $points end] - [lindex $points 0]) / double($count - 1)}]
    if {$lsb <= 0} {
        fail "the capture points do not rise along the line ([ps [lindex $points 0]] to [ps [lindex $points end]] ps)"
    }
    return $lsb
}

# the greatest DNL and INL, in LSB, against the line through the end points
proc tdc::linearity {points} {
    set lsb [lsb $points]
    set first [lindex $points 0]
    set dnl 0.0
    set inl 0.0
    set previous ""
    set index 0
    foreach point $points {
        if {$previous ne ""} {
            set dnl [expr {max($dnl, abs(($point - $previous) / $lsb - 1.0))}]
        }
        set inl [expr {max($inl, abs(($point - $first) / $lsb - $index))}]
        set previous $point
        incr index
    }
    return [list $dnl $inl]
}

# the largest distance between a capture point of the model and of the column
proc tdc::model_offset {model extracted} {
    if {[llength $model] != [llength $extracted] || ![llength $model]} {
        fail "[llength $model] model capture points against [llength $extracted] of the column"
    }
    set worst 0.0
    set bit 0
    set at 0
    foreach a $model b $extracted {
        if {abs($a - $b) > $worst} {
            set worst [expr {abs($a - $b)}]
            set at $bit
        }
        incr bit
    }
    return [list $worst $at]
}

# the model's capture points against the column's, as shares of the LSB,
# and the two errors that make them apart: the SDF's tap delays against the
# column's arrivals (taps after the first, whose input is START's ideal
# edge), and the flop model's sampling delay against the flip point
proc tdc::offset_figures {model extracted taps arrivals sampling flip} {
    lassign [model_offset $model $extracted] worst
    set lsb [lsb $extracted]
    set sum 0.0
    foreach a $model b $extracted {
        set sum [expr {$sum + abs($a - $b)}]
    }
    if {[llength $taps] != [llength $arrivals] || [llength $taps] < 2} {
        fail "[llength $taps] model taps against [llength $arrivals] arrivals"
    }
    set errors {}
    for {set i 1} {$i < [llength $taps]} {incr i} {
        set column [expr {[lindex $arrivals $i] - [lindex $arrivals [expr {$i - 1}]]}]
        if {$column <= 0} {
            fail "the column's tap $i has a delay of [ps $column] ps"
        }
        lappend errors [expr {([lindex $taps $i] - $column) / $column}]
    }
    set tap_error [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
    return [dict create \
        mean_pct [expr {100.0 * $sum / [llength $model] / $lsb}] \
        max_pct [expr {100.0 * $worst / $lsb}] \
        tap_error_pct [expr {100.0 * $tap_error}] \
        flop_error [expr {$sampling - $flip}]]
}

# underflow half an LSB before the first capture point, the midpoints
# between neighbours, overflow half an LSB after the last
proc tdc::midpoint_cases {points {midpoints ""}} {
    set lsb [lsb $points]
    set count [llength $points]
    if {$midpoints eq ""} {
        for {set i 0} {$i < $count - 1} {incr i} {
            lappend midpoints $i
        }
    }
    set cases [list [list underflow [expr {[lindex $points 0] - 0.5 * $lsb}]]]
    foreach i $midpoints {
        if {$i < 0 || $i >= $count - 1} {
            fail "no midpoint after bit $i"
        }
        lappend cases [list midpoint$i [expr {0.5 * ([lindex $points $i] + [lindex $points [expr {$i + 1}]])}]]
    }
    lappend cases [list overflow [expr {[lindex $points end] + 0.5 * $lsb}]]
    return $cases
}

# spacings drawn uniformly over the line, from half an LSB before the first
# capture point to half an LSB after the last; Tcl's rand is its own
# generator, so a seed gives the same draw on every host
proc tdc::generated_cases {points seed count} {
    set lsb [lsb $points]
    set low [expr {[lindex $points 0] - 0.5 * $lsb}]
    set span [expr {[llength $points] * $lsb}]
    expr {srand($seed)}
    set cases {}
    for {set k 0} {$k < $count} {incr k} {
        lappend cases [list generated$k [expr {$low + rand() * $span}]]
    }
    return $cases
}

# the one-hot code from the least and greatest value of each H over the
# window before the read; an H off both rails has not settled
proc tdc::code_of {lows highs vdd where} {
    variable band
    variable bits
    if {[llength $lows] != $bits || [llength $highs] != $bits} {
        fail "$where: [llength $lows] and [llength $highs] H values, not $bits"
    }
    set code ""
    set limit [expr {$band * $vdd}]
    for {set i 0} {$i < $bits} {incr i} {
        set low [lindex $lows $i]
        set high [lindex $highs $i]
        foreach value [list $low $high] {
            if {![string is double -strict $value]} {
                fail "$where: H\[$i\] reads '$value'"
            }
        }
        if {$high <= $limit && $low >= -$limit} {
            set code "0$code"
        } elseif {$low >= $vdd - $limit && $high <= $vdd + $limit} {
            set code "1$code"
        } else {
            fail "$where: H\[$i\] lies between [format %.3f $low] V and [format %.3f $high] V, so it has not settled"
        }
    }
    return $code
}

# schedule

# whether a spacing lies nearer than near to a capture point
proc tdc::near_case {spacing points near} {
    foreach point $points {
        if {abs($spacing - $point) < $near} {
            return 1
        }
    }
    return 0
}

# times of each case: START rises at start, STOP at stop, every H is read
# at read, STOP falls at clock_fall, START falls at fall, RESET_B is low from
# read to release. The next STOP waits until START's fall has left the line,
# until RESET_B has been released for the recovery time, and until STOP has
# been low for stop_low. A far case lowers STOP stop_high after its rise,
# once every Q has settled, and a near case at its read, because its flop
# may still be resolving.
proc tdc::schedule {spacings timing} {
    variable first
    variable hold
    variable start_low
    variable reset_width
    variable recovery
    foreach key {settle line} {
        if {![dict exists $timing $key] || ![string is double -strict [dict get $timing $key]] || [dict get $timing $key] <= 0} {
            fail "the schedule needs a positive $key"
        }
    }
    set settle [dict get $timing settle]
    set line [dict get $timing line]
    set stop_low 0.0
    if {[dict exists $timing stop_low]} {
        set stop_low [dict get $timing stop_low]
    }
    set stop_high ""
    if {[dict exists $timing stop_high]} {
        set stop_high [dict get $timing stop_high]
    }
    set points {}
    set near 0.0
    set near_settle 0.0
    if {[dict exists $timing points]} {
        set points [dict get $timing points]
        set near [dict get $timing near]
        set near_settle [dict get $timing near_settle]
    }
    set cases {}
    set start $first
    set previous ""
    foreach spacing $spacings {
        if {![string is double -strict $spacing] || $spacing <= 0} {
            fail "spacing '$spacing' is not a positive time"
        }
        if {$previous ne ""} {
            set start [expr {max([dict get $previous fall] + $start_low,
                [dict get $previous fall] + $line - $spacing,
                [dict get $previous release] + $recovery - $spacing,
                [dict get $previous clock_fall] + $stop_low - $spacing)}]
        }
        set stop [expr {$start + $spacing}]
        set wait $settle
        set near_flop [near_case $spacing $points $near]
        if {$near_flop} {
            set wait [expr {max($settle, $near_settle)}]
        }
        set read [expr {$stop + $wait}]
        set clock_fall $read
        if {$stop_high ne "" && !$near_flop} {
            set clock_fall [expr {min($read, $stop + $stop_high)}]
        }
        set case [dict create spacing $spacing start $start stop $stop read $read clock_fall $clock_fall \
            fall [expr {$stop + $hold}] release [expr {$read + $reset_width}]]
        lappend cases $case
        set previous $case
    }
    if {![llength $cases]} {
        fail "no case to schedule"
    }
    return $cases
}

# the end of a run, at the last read; the arrival run waits for START's
# fall to leave the line
proc tdc::end_time {cases {line 0}} {
    set last [lindex $cases end]
    return [expr {max([dict get $last read], [dict get $last fall] + $line)}]
}

# the edges {sense middle slew} of START, STOP and RESET_B over the cases;
# RESET_B starts low and is released before the first START
proc tdc::edges {cases slews} {
    variable reset_release
    dict with slews {}
    set start_edges {}
    set stop_edges {}
    set reset_edges [list [list rise $reset_release $reset]]
    set count [llength $cases]
    set index 0
    foreach case $cases {
        dict with case {}
        lappend start_edges [list rise $start $start_rise] [list fall $fall $start_fall]
        lappend stop_edges [list rise $stop $stop_rise] [list fall $clock_fall $stop_fall]
        lappend reset_edges [list fall $read $reset]
        incr index
        if {$index < $count} {
            lappend reset_edges [list rise $release $reset]
        }
    }
    return [dict create start $start_edges stop $stop_edges reset $reset_edges]
}

# ngspice decks of the column

proc tdc::column_instance {netlist} {
    variable bits
    set ports [aperture::ports $netlist foxtdc__tdc16]
    set nodes [dict create START start STOP stop RESET_B reset_b VPWR vpwr VGND 0]
    for {set i 0} {$i < $bits} {incr i} {
        dict set nodes H\[$i\] h$i
    }
    set line xcol
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            fail "foxtdc__tdc16 has a port $port that the bench does not drive"
        }
        append line " [dict get $nodes $port]"
    }
    if {[llength $ports] != [dict size $nodes]} {
        fail "foxtdc__tdc16 has ports [join $ports], the bench drives [join [dict keys $nodes]]"
    }
    return "$line foxtdc__tdc16"
}

# a deck of runs {EDGES MEASURES STOP_TIME}, each a transient from the
# operating point; the sources of every run after the first are altered
proc tdc::column_deck {context title shapes runs options step} {
    set vdd [dict get $context vdd]
    set lines [list "* foxtdc tdc_function [dict get $context corner]: $title" \
        ".include [dict get $context header]" ".include [dict get $context netlist]" \
        ".option $options" "vvpwr vpwr 0 $vdd"]
    set edges [lindex $runs 0 0]
    foreach {source node} {start start stop stop reset reset_b} {
        lappend lines "v$source $node 0 [waveform::pwl $shapes 0 $vdd 0 [dict get $edges $source]]"
    }
    lappend lines [column_instance [dict get $context netlist]] ".control"
    set index 0
    foreach run $runs {
        lassign $run edges measures stop_time
        if {$index} {
            lappend lines "destroy all"
            foreach source {start stop reset} {
                lappend lines "alter @v$source\[pwl\] = \[ [waveform::pairs $shapes 0 $vdd 0 [dict get $edges $source]] \]"
            }
        }
        lappend lines "tran 1p [format %.6g $stop_time] 0 [format %.6g $step]"
        lappend lines {*}$measures
        incr index
    }
    lappend lines "echo foxtdc run complete" ".endc" ".end"
    return [join $lines \n]
}

# the read of every H of a case, and of flop check's Q where asked
proc tdc::read_measures {index case vdd {check ""}} {
    variable bits
    variable window
    set read [dict get $case read]
    set from [format %.6g [expr {$read - $window}]]
    set to [format %.6g $read]
    set lines {}
    for {set i 0} {$i < $bits} {incr i} {
        lappend lines "meas tran c${index}_lo$i min v(h$i) from=$from to=$to"
        lappend lines "meas tran c${index}_hi$i max v(h$i) from=$from to=$to"
    }
    if {$check ne ""} {
        lappend lines "meas tran c${index}_qlo min v(xcol.sampled$check) from=$from to=$to"
        lappend lines "meas tran c${index}_qhi max v(xcol.sampled$check) from=$from to=$to"
    }
    return $lines
}

# STOP's falling edge must end before its next rising edge begins, and the
# flops' masters must have settled
proc tdc::stop_low {shapes} {
    variable stop_slew
    variable margin
    variable stop_low_least
    set tail [lindex [waveform::lead [dict get $shapes fall] $stop_slew] 1]
    set lead [lindex [waveform::lead [dict get $shapes rise] $stop_slew] 0]
    return [expr {max($stop_low_least, $tail + $lead + $margin)}]
}

# a far case lowers STOP once every Q has settled, but never before STOP's
# rise has ended and its fall can begin
proc tdc::stop_high {shapes settle} {
    variable stop_slew
    variable margin
    variable settle_factor
    set tail [lindex [waveform::lead [dict get $shapes rise] $stop_slew] 1]
    set lead [lindex [waveform::lead [dict get $shapes fall] $stop_slew] 0]
    return [expr {max($settle_factor * $settle, $tail + $lead + $margin)}]
}

proc tdc::slews {shapes} {
    variable stop_slew
    set found [dict create stop_rise $stop_slew stop_fall $stop_slew]
    foreach sense {rise fall} {
        set points [dict get $shapes $sense]
        dict set found start_$sense [expr {[waveform::transition $points] * 1e-12}]
    }
    dict set found reset [dict get $found start_rise]
    return $found
}

# run jobs {NAME FOLDER DECK}, at most workers at once, one thread each
proc tdc::run_jobs {jobs workers} {
    set waiting $jobs
    set running [dict create]
    set failed {}
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $workers} {
            set waiting [lassign $waiting job]
            lassign $job name folder deck
            file mkdir $folder
            files::write [file join $folder .spiceinit] [join $spice::init \n]\n
            files::write [file join $folder run.sp] $deck\n
            set channel [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]
            fconfigure $channel -blocking 0
            dict set running $channel $name
            fileevent $channel readable [list tdc::job_done $channel]
        }
        vwait tdc::finished
        set channel $tdc::finished
        set name [dict get $running $channel]
        dict unset running $channel
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend failed "$name: ngspice ended with '[lindex [split $message \n] 0]'"
        }
    }
    if {[llength $failed]} {
        fail [lindex $failed 0]
    }
    set texts [dict create]
    foreach job $jobs {
        lassign $job name folder
        dict set texts $name [spice::check_log [file join $folder run.log]]
    }
    return $texts
}

proc tdc::job_done {channel} {
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        set tdc::finished $channel
    }
}

# the arrival run: one rising START down the whole line, STOP after it,
# and START's fall after that

proc tdc::arrival_measures {vdd start fall stop} {
    variable bits
    set lines {}
    lassign $measure::slew_shares first last
    foreach {name share} [list lo $first mid 0.5 hi $last] {
        set level [format %.6g [expr {$share * $vdd}]]
        lappend lines "meas tran start_$name when v(start)=$level rise=1"
        lappend lines "meas tran stop_$name when v(stop)=$level rise=1"
        for {set i 0} {$i < $bits} {incr i} {
            lappend lines "meas tran a${i}_$name when v(xcol.arrival$i)=$level rise=1"
        }
    }
    set level [format %.6g [expr {0.5 * $vdd}]]
    lappend lines "meas tran start_drop when v(start)=$level fall=1"
    for {set i 0} {$i < $bits} {incr i} {
        lappend lines "meas tran f$i when v(xcol.arrival$i)=$level fall=1"
    }
    set level [format %.6g [expr {0.9 * $vdd}]]
    lappend lines "meas tran q_settled when v(xcol.sampled[expr {$bits - 1}])=$level rise=1"
    return $lines
}

proc tdc::arrivals {context shapes timing} {
    variable far_options
    variable far_step
    set vdd [dict get $context vdd]
    set cases [schedule [list [dict get $timing probe]] $timing]
    set case [lindex $cases 0]
    set edges [edges $cases [slews $shapes]]
    set measures [arrival_measures $vdd [dict get $case start] [dict get $case fall] [dict get $case stop]]
    lappend measures {*}[read_measures 0 $case $vdd]
    set run [list $edges $measures [end_time $cases [dict get $timing line]]]
    set jobs {}
    foreach {name options step} [list arrival $spice::options $spice::max_step arrival_far $far_options $far_step] {
        set deck [column_deck $context "arrival run" $shapes [list $run] $options $step]
        lappend jobs [list $name [file join [dict get $context dir] $name] $deck]
    }
    set texts [run_jobs $jobs [workers]]
    set result [arrival_figures [dict get $texts arrival] $vdd]
    dict set result integration [integration_error $result [arrival_figures [dict get $texts arrival_far] $vdd]]
    return $result
}

# the largest difference of a rising or falling arrival between two runs
proc tdc::integration_error {reference other} {
    set worst 0.0
    foreach key {arrivals falls} {
        if {[llength [dict get $reference $key]] != [llength [dict get $other $key]]} {
            fail "the arrival runs give [llength [dict get $reference $key]] and [llength [dict get $other $key]] $key"
        }
        foreach a [dict get $reference $key] b [dict get $other $key] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    return $worst
}

proc tdc::arrival_figures {text vdd} {
    variable bits
    set names {start_lo start_mid start_hi stop_lo stop_mid stop_hi start_drop q_settled}
    for {set i 0} {$i < $bits} {incr i} {
        lappend names a${i}_lo a${i}_mid a${i}_hi f$i c0_lo$i c0_hi$i
    }
    set values [spice::values $text $names]
    set lows {}
    set highs {}
    set result [dict create]
    for {set i 0} {$i < $bits} {incr i} {
        lappend lows [dict get $values c0_lo$i]
        lappend highs [dict get $values c0_hi$i]
        dict lappend result arrivals [expr {[dict get $values a${i}_mid] - [dict get $values start_mid]}]
        dict lappend result data_slews [expr {[dict get $values a${i}_hi] - [dict get $values a${i}_lo]}]
        dict lappend result falls [expr {[dict get $values f$i] - [dict get $values start_drop]}]
        # every CLK pin is on the STOP net, which the ideal source drives
        dict lappend result clocks 0.0
    }
    dict set result stop_slew [expr {[dict get $values stop_hi] - [dict get $values stop_lo]}]
    dict set result stop_at [expr {[dict get $values stop_mid] - [dict get $values start_mid]}]
    dict set result settle [expr {[dict get $values q_settled] - [dict get $values stop_mid]}]
    dict set result code [code_of $lows $highs $vdd "arrival run"]
    return $result
}

# the one-hot slice's rising delay from T, at its model point, from the
# corner's Liberty; the arrival run times the flops, and an encoder that does
# not work must still give a schedule
proc tdc::onehot_delay {tree} {
    set cell [libread::child $tree cell foxtdc__th2oh_1]
    set timing [verilog::timing_of [libread::child $cell pin H] T combinational]
    set point [dict get [cells::get foxtdc__th2oh_1] model_point]
    return [expr {[verilog::cell_delay $timing cell_rise $point] * 1e-9}]
}

# flip point of the extracted flop alone, by the search of char/aperture.tcl
# at the column's D slew and STOP's edge

proc tdc::q_load {tree} {
    set cell [libread::child $tree cell foxtdc__th2oh_1]
    set total 0.0
    foreach pin {T TN} {
        set value [libread::attribute [libread::child $cell pin $pin] capacitance]
        if {![string is double -strict $value]} {
            fail "[lindex [dict get $tree args] 0]: foxtdc__th2oh_1 $pin has no capacitance"
        }
        set total [expr {$total + $value}]
    }
    # Liberty capacitances are in pF
    return [expr {$total * 1e-12}]
}

proc tdc::flip_deck {context shapes load} {
    set vdd [dict get $context vdd]
    set netlist [spice::netlist foxtdc__sampff_1]
    set lines [list "* foxtdc tdc_function [dict get $context corner]: flip point of foxtdc__sampff_1" \
        ".include [dict get $context header]" ".include $netlist" ".option $spice::options" \
        "vvpwr vpwr 0 $vdd" "vsampff_clk sampff_clk 0 pwl([aperture::clock_pairs $shapes $vdd])" \
        "vsampff_d sampff_d 0 pwl(0 0 1 0)" "csampff_q sampff_q 0 $load" \
        [aperture::instance foxtdc__sampff_1 sampff [aperture::ports $netlist foxtdc__sampff_1]] ".end"]
    return [join $lines \n]
}

# the capture job's trial of a rising D
proc tdc::flip_probe {session folder shapes vdd lead} {
    if {[catch {capture::probe $session $folder $shapes $vdd rise $lead} stored]} {
        fail "flip point, $stored"
    }
    return $stored
}

proc tdc::flip_point {context shapes data_slew tree} {
    variable resolution
    variable stop_slew
    # only a rising D is searched here
    set aperture::data_slews [dict create rise $data_slew fall $data_slew]
    set aperture::clock_slew $stop_slew
    set folder [file join [dict get $context dir] flip]
    file mkdir $folder
    set session [spice::open_session $folder [flip_deck $context $shapes [q_load $tree]]]
    lassign $aperture::bracket low high
    set probe [list tdc::flip_probe $session $folder $shapes [dict get $context vdd]]
    if {[catch {constraint::bisect $probe $low $high "flip point of foxtdc__sampff_1" $resolution 16} flip options]} {
        catch {spice::close_session $session}
        return -options $options $flip
    }
    spice::close_session $session
    return $flip
}

# cases on the column

# the far and the near cases, each in rising spacing
proc tdc::classify {cases timing} {
    set points {}
    set near 0.0
    if {[dict exists $timing points]} {
        set points [dict get $timing points]
        set near [dict get $timing near]
    }
    set far_cases {}
    set near_cases {}
    foreach case [lsort -real -index 1 $cases] {
        if {[near_case [lindex $case 1] $points $near]} {
            lappend near_cases $case
        } else {
            lappend far_cases $case
        }
    }
    return [list $far_cases $near_cases]
}

# consecutive parts of a list, each at most size long
proc tdc::parts {items size} {
    if {$size < 1} {
        fail "parts of $size items"
    }
    set found {}
    for {set from 0} {$from < [llength $items]} {incr from $size} {
        lappend found [lrange $items $from [expr {$from + $size - 1}]]
    }
    return $found
}

# A job of the column. A session runs its cases one after the other in one
# transient; a batch runs each of its cases alone, a transient from the
# operating point each. Case k of a job is read as c<k>.
proc tdc::case_job {context shapes timing name kind cases options step check} {
    variable near_options
    variable near_cost
    if {$kind ni {session batch}} {
        fail "unknown job kind '$kind'"
    }
    set vdd [dict get $context vdd]
    set slews [slews $shapes]
    set runs {}
    switch -- $kind {
        session {
            set planned [schedule [lmap case $cases {lindex $case 1}] $timing]
            set measures {}
            set index 0
            foreach case $planned {
                lappend measures {*}[read_measures $index $case $vdd $check]
                incr index
            }
            lappend runs [list [edges $planned $slews] $measures [end_time $planned]]
        }
        batch {
            set index 0
            foreach case $cases {
                set planned [schedule [list [lindex $case 1]] $timing]
                lappend runs [list [edges $planned $slews] [read_measures $index [lindex $planned 0] $vdd $check] \
                    [end_time $planned]]
                incr index
            }
        }
    }
    set weight [expr {$options eq $near_options ? $near_cost : 1.0}]
    set cost 0.0
    foreach run $runs {
        set cost [expr {$cost + $weight * [lindex $run 2]}]
    }
    set deck [column_deck $context "$kind of [lindex $cases 0 0] to [lindex $cases end 0]" $shapes $runs $options $step]
    return [dict create name $name folder [file join [dict get $context dir] $name] deck $deck \
        kind $kind cases $cases cost $cost]
}

# the longest jobs first, so that the last ones to start are short
proc tdc::by_cost {jobs} {
    set pairs [lsort -real -decreasing -index 0 [lmap job $jobs {list [dict get $job cost] $job}]]
    return [lmap pair $pairs {lindex $pair 1}]
}

# Each case's code on the extracted column, with flop check's stored bit
# where asked. Far cases run in sessions of rising spacing, which leave the
# flop nearest its capture point holding a 0 from the case before, as in
# the flip-point search. Near cases, and every case where alone is set, run
# alone. With history set, the near cases also run in the far sessions in
# their place by spacing, and their codes there are returned apart, each
# with the case before it in its session.
proc tdc::column_cases {context shapes timing cases {settings {}}} {
    variable cases_per_session
    variable cases_per_batch
    variable near_options
    variable near_step
    variable far_options
    variable far_step
    set check ""
    set alone 0
    set history 0
    foreach key {check alone history} {
        if {[dict exists $settings $key]} {
            set $key [dict get $settings $key]
        }
    }
    lassign [classify $cases $timing] far_cases near_cases

    # batches small enough to spread over the workers
    set lone [expr {$alone ? [concat $far_cases $near_cases] : $near_cases}]
    set size [expr {max(1, min($cases_per_batch, int(ceil([llength $lone] / double([workers])))))}]

    set jobs {}
    if {$alone} {
        foreach part [parts $far_cases $size] {
            lappend jobs [case_job $context $shapes $timing far[llength $jobs] batch $part $far_options $far_step $check]
        }
    } else {
        set in_sessions $far_cases
        if {$history} {
            set in_sessions [lsort -real -index 1 [concat $far_cases $near_cases]]
        }
        foreach part [parts $in_sessions $cases_per_session] {
            lappend jobs [case_job $context $shapes $timing session[llength $jobs] session $part $far_options $far_step $check]
        }
    }
    foreach part [parts $near_cases $size] {
        lappend jobs [case_job $context $shapes $timing near[llength $jobs] batch $part $near_options $near_step $check]
    }
    set jobs [by_cost $jobs]
    set texts [run_jobs [lmap job $jobs {list [dict get $job name] [dict get $job folder] [dict get $job deck]}] [workers]]

    set near_names [lmap case $near_cases {lindex $case 0}]
    set codes [dict create]
    set readings [dict create]
    foreach job $jobs {
        set text [dict get $texts [dict get $job name]]
        set index 0
        set before ""
        foreach case [dict get $job cases] {
            set result [case_result $text $index $case [dict get $context vdd] $check]
            if {[dict get $job kind] eq "session" && [lindex $case 0] in $near_names} {
                dict set readings [lindex $case 0] [dict merge $result [dict create before $before spacing [lindex $case 1]]]
            } else {
                dict set codes [lindex $case 0] $result
            }
            set before $case
            incr index
        }
    }
    return [dict create cases $codes history $readings]
}

# the code of case index of a job's log, and flop check's stored bit
proc tdc::case_result {text index case vdd check} {
    variable bits
    lassign $case name spacing
    set names {}
    for {set i 0} {$i < $bits} {incr i} {
        lappend names c${index}_lo$i c${index}_hi$i
    }
    if {$check ne ""} {
        lappend names c${index}_qlo c${index}_qhi
    }
    set values [spice::values $text $names]
    set lows {}
    set highs {}
    for {set i 0} {$i < $bits} {incr i} {
        lappend lows [dict get $values c${index}_lo$i]
        lappend highs [dict get $values c${index}_hi$i]
    }
    set result [dict create code [code_of $lows $highs $vdd "$name at [ps $spacing] ps"]]
    if {$check ne ""} {
        dict set result stored [stored_bit [dict get $values c${index}_qlo] [dict get $values c${index}_qhi] $vdd \
            "flop $check, $name at [ps $spacing] ps"]
    }
    return $result
}

proc tdc::stored_bit {low high vdd where} {
    variable band
    set limit [expr {$band * $vdd}]
    if {$high <= $limit && $low >= -$limit} {
        return 0
    }
    if {$low >= $vdd - $limit && $high <= $vdd + $limit} {
        return 1
    }
    fail "$where: Q lies between [format %.3f $low] V and [format %.3f $high] V, so it has not settled"
}

# the Verilog model: the corner's cell models, an SDF from OpenSTA, Icarus

# the column's structural Verilog without its preprocessor lines, for
# OpenSTA and for Icarus with the corner's models
proc tdc::plain_netlist {text} {
    set lines {}
    set skipping 0
    foreach line [split $text \n] {
        set word [string trim $line]
        if {[string match "`ifdef USE_POWER_PINS*" $word]} {
            set skipping 1
            continue
        }
        if {$skipping} {
            if {[string match "`endif*" $word]} {
                set skipping 0
            }
            continue
        }
        if {[string match "`*" $word]} {
            continue
        }
        lappend lines $line
    }
    if {$skipping} {
        fail "the column's Verilog has an `ifdef without its `endif"
    }
    return [join $lines \n]
}

proc tdc::sdf_script {lib netlist sdf slews} {
    dict with slews {}
    set lines [list "read_liberty $lib" "read_verilog $netlist" "link_design foxtdc__tdc16"]
    foreach {port rise fall} [list START $start_rise $start_fall STOP $stop_rise $stop_fall RESET_B $reset $reset] {
        lappend lines "set_input_transition -rise [format %.6g [expr {$rise * 1e9}]] \[get_ports $port\]"
        lappend lines "set_input_transition -fall [format %.6g [expr {$fall * 1e9}]] \[get_ports $port\]"
    }
    lappend lines "write_sdf -include_typ -no_timestamp -no_version -digits 6 $sdf"
    return [join $lines \n]\n
}

# Icarus reads no VOLTAGE, PROCESS or TEMPERATURE entry of OpenSTA's header
proc tdc::sdf_for_icarus {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\((VOLTAGE|PROCESS|TEMPERATURE)\s} $line]} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# rising delay of each tap from the SDF, in s
proc tdc::sdf_taps {text} {
    variable bits
    set taps [dict create]
    foreach block [lrange [split [string map [list "(CELLTYPE " \x01] $text] \x01] 1 end] {
        if {![regexp {^"([^"]+)"\)\s*\(INSTANCE\s*([^)\s]*)\)} $block -> cell instance]} {
            fail "cannot read the SDF cell entry '[string range $block 0 40]'"
        }
        if {$cell ne "foxtdc__dlytap_1"} {
            continue
        }
        if {![regexp {\(IOPATH A Y \(([-0-9.e]+):([-0-9.e]+):([-0-9.e]+)\)} $block -> least typical greatest]} {
            fail "the SDF has no rising A to Y delay of $instance"
        }
        dict set taps $instance [expr {$typical * 1e-9}]
    }
    set found {}
    for {set i 0} {$i < $bits} {incr i} {
        if {![dict exists $taps tap$i]} {
            fail "the SDF has no delay of tap$i"
        }
        lappend found [dict get $taps tap$i]
    }
    return $found
}

# how far after D's edge the flop model samples, for a rising D, in s
proc tdc::model_sampling {text} {
    if {![regexp {assign #\(([0-9.]+), ([0-9.]+)\) sampled = D;} $text -> rise fall]} {
        fail "the flop model has no sampling delay of D"
    }
    set lag 0.0
    if {[regexp {assign #([0-9.]+) sampling = CLK;} $text -> lag]} {
    }
    return [expr {($rise - $lag) * 1e-9}]
}

proc tdc::model_points {taps sampling} {
    set points {}
    set sum 0.0
    foreach tap $taps {
        set sum [expr {$sum + $tap}]
        lappend points [expr {$sum + $sampling}]
    }
    return $points
}

# The model starts with every net at x, so its cases begin once START's low
# level has run down the line; ngspice starts from an operating point.
proc tdc::verilog_bench {cases {lead_in 20e-9}} {
    variable reset_release
    set events {}
    lappend events [list $reset_release "RESET_B = 1'b1;"]
    set index 0
    set count [llength $cases]
    foreach case $cases {
        dict with case {}
        lappend events [list $start "START = 1'b1;"] [list $stop "STOP = 1'b1;"] [list $fall "START = 1'b0;"]
        if {$clock_fall < $read} {
            lappend events [list $clock_fall "STOP = 1'b0;"] [list $read "\$display(\"case $index %b\", H); RESET_B = 1'b0;"]
        } else {
            lappend events [list $read "\$display(\"case $index %b\", H); STOP = 1'b0; RESET_B = 1'b0;"]
        }
        incr index
        if {$index < $count} {
            lappend events [list $release "RESET_B = 1'b1;"]
        }
    }
    set events [lsort -real -index 0 $events]
    set lines {
        "`timescale 1ns / 1fs"
        "module tdc_function_bench;"
        "    reg START = 1'b0;"
        "    reg STOP = 1'b0;"
        "    reg RESET_B = 1'b0;"
        "    wire \[15:0\] H;"
        ""
        "    foxtdc__tdc16 column (.START(START), .STOP(STOP), .RESET_B(RESET_B), .H(H));"
        ""
        "    initial begin"
        "        \$sdf_annotate(\"column.sdf\", column);"
    }
    set now [expr {-$lead_in}]
    foreach event $events {
        lassign $event at action
        set delay [expr {($at - $now) * 1e9}]
        lappend lines "        #[format %.6f $delay] $action"
        set now $at
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    return [join $lines \n]\n
}

proc tdc::model_codes {folder output count} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        if {![regexp -line "^case $index (\\S+)\$" $output -> code]} {
            fail "the Icarus run printed no code of case $index"
        }
        if {![regexp {^[01]{16}$} $code]} {
            fail "the Icarus run gives case $index the code $code"
        }
        lappend codes $code
    }
    return $codes
}

# the model's codes of the cases, and its capture points
proc tdc::model {context slews cases timing} {
    variable root
    set corner [dict get $context corner]
    set folder [file join [dict get $context dir] model]
    file delete -force $folder
    file mkdir $folder
    set lib [file join $root lib foxtdc__$corner.lib]
    set cells [verilog::write_all $lib $folder $corner]

    set column [files::read [file join $root build arrays foxtdc__tdc16.v] "column Verilog"]
    files::write [file join $folder column.v] [plain_netlist $column]\n
    files::write [file join $folder sdf.tcl] [sdf_script $lib column.v column.sta.sdf $slews]
    if {[catch {exec sh -c "cd '$folder' && sta -no_init -exit sdf.tcl > sta.log 2>&1"} message]} {
        fail "OpenSTA failed: [lindex [split $message \n] 0]; see [file join $folder sta.log]"
    }
    set log [files::read [file join $folder sta.log] "OpenSTA log"]
    if {[regexp -line {^(Error|Warning).*$} $log line]} {
        fail "OpenSTA: $line"
    }
    set sdf [files::read [file join $folder column.sta.sdf] "SDF"]
    files::write [file join $folder column.sdf] [sdf_for_icarus $sdf]

    set planned [schedule [lmap case $cases {lindex $case 1}] $timing]
    files::write [file join $folder bench.v] [verilog_bench $planned]
    set sources [list bench.v column.v {*}[lmap cell $cells {string cat $cell .v}]]
    if {[catch {exec sh -c "cd '$folder' && iverilog -g2012 -gspecify -ginterconnect -o bench.vvp [join $sources] > iverilog.log 2>&1 && vvp -n bench.vvp > vvp.log 2>&1"} message]} {
        fail "Icarus failed: [lindex [split $message \n] 0]; see $folder"
    }
    set output [files::read [file join $folder vvp.log] "Icarus output"]
    foreach line [split $output \n] {
        if {[regexp {^SDF (ERROR|WARNING)} $line] && ![string match "*TIMINGCHECK not supported*" $line]} {
            fail "Icarus: $line"
        }
    }
    set taps [sdf_taps $sdf]
    set flop [files::read [file join $folder foxtdc__sampff_1.v] "flop model"]
    set sampling [model_sampling $flop]
    return [dict create codes [model_codes $folder $output [llength $cases]] \
        points [model_points $taps $sampling] taps $taps sampling $sampling]
}

# misses

proc tdc::miss_lines {corner misses} {
    set lines {}
    foreach miss $misses {
        lassign $miss name spacing extracted model
        lappend lines [format "%-14s %-12s %9.2f %s %s" $corner $name [expr {$spacing * 1e12}] $extracted $model]
    }
    return $lines
}

# build/reports/tdc_misses.txt holds the misses of every corner; each run
# replaces its own corner's lines, under a lock, because signoff runs the
# corners side by side
proc tdc::write_misses {path corner misses {tries 600}} {
    set lock $path.lock
    file mkdir [file dirname $path]
    set taken 0
    for {set try 0} {$try < $tries} {incr try} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            close $channel
            set taken 1
            break
        }
        after 100
    }
    if {!$taken} {
        fail "$lock stays taken after $tries tries"
    }
    set status [catch {
        set kept {}
        if {[file exists $path]} {
            foreach line [split [files::read $path "misses file"] \n] {
                if {$line eq "" || [string match "#*" $line] || [lindex $line 0] eq $corner} {
                    continue
                }
                lappend kept $line
            }
        }
        set lines [list "# generated cases of benches/tdc_function.tcl whose one-hot code differs from the model" \
            "# corner, case, STOP after START (ps), code of the extracted column, code of the model"]
        lappend lines {*}[lsort [concat $kept [miss_lines $corner $misses]]]
        files::write $path.new [join $lines \n]\n
        file rename -force $path.new $path
    } message options]
    file delete $lock
    if {$status} {
        return -options $options $message
    }
}

# second simulation: bisection of STOP on the whole column for one bit

proc tdc::bisect_column {context shapes timing bit low high} {
    variable check_probes
    variable check_rounds
    variable resolution
    for {set round 0} {$round < $check_rounds} {incr round} {
        if {$high - $low <= $resolution} {
            return [list $low $high $round]
        }
        set cases {}
        for {set k 1} {$k <= $check_probes} {incr k} {
            lappend cases [list probe${round}_$k [expr {$low + $k * ($high - $low) / ($check_probes + 1)}]]
        }
        set round_context [dict replace $context dir [file join [dict get $context dir] bisect$round]]
        set results [dict get [column_cases $round_context $shapes $timing $cases [dict create check $bit alone 1]] cases]
        foreach case $cases {
            lassign $case name spacing
            if {[dict get $results $name stored]} {
                set high [expr {min($high, $spacing)}]
            } else {
                set low [expr {max($low, $spacing)}]
            }
        }
        if {$low >= $high} {
            fail "bit $bit is stored at one spacing and lost at a later one, between [ps $high] and [ps $low] ps"
        }
    }
    if {$high - $low > $resolution} {
        fail "bit $bit is not bracketed to [ps $resolution] ps in $check_rounds rounds"
    }
    return [list $low $high $check_rounds]
}

# readings of a near case in its session against alone

# the bin of a one-hot code, H[15] down to H[0], -1 where no H is high
proc tdc::bin_of {code} {
    variable bits
    if {![regexp "^\[01\]{$bits}\$" $code]} {
        fail "'$code' is no code of $bits H"
    }
    set high [lsearch -all [split $code ""] 1]
    if {[llength $high] > 1} {
        fail "the code $code is not one-hot"
    }
    if {![llength $high]} {
        return -1
    }
    return [expr {$bits - 1 - [lindex $high 0]}]
}

# the largest difference in bins between a near case read in its session
# and alone, and the case where it lies; of cases with equal differences
# the one nearest a capture point is named
proc tdc::history_difference {readings codes points} {
    if {![dict size $readings]} {
        fail "no near case was read in a session"
    }
    set worst ""
    dict for {name reading} $readings {
        if {![dict exists $codes $name]} {
            fail "$name was read in a session and not alone"
        }
        set bins [expr {abs([bin_of [dict get $reading code]] - [bin_of [dict get $codes $name code]])}]
        set spacing [dict get $reading spacing]
        set distance [tcl::mathfunc::min {*}[lmap point $points {expr {abs($spacing - $point)}}]]
        set candidate [dict create name $name bins $bins distance $distance spacing $spacing]
        if {$worst eq "" || $bins > [dict get $worst bins]
                || ($bins == [dict get $worst bins] && $distance < [dict get $worst distance])} {
            set worst $candidate
        }
    }
    return $worst
}

# second simulation: the named case read again after the case before it
# in its session, the two alone in a session of their own
proc tdc::history_check {context shapes timing name readings} {
    variable far_options
    variable far_step
    set reading [dict get $readings $name]
    set cases [list [list $name [dict get $reading spacing]]]
    if {[dict get $reading before] ne ""} {
        set cases [linsert $cases 0 [dict get $reading before]]
    }
    set check_context [dict replace $context dir [file join [dict get $context dir] history]]
    set job [case_job $check_context $shapes $timing history session $cases $far_options $far_step ""]
    set texts [run_jobs [list [list history [dict get $job folder] [dict get $job deck]]] 1]
    set result [case_result [dict get $texts history] [expr {[llength $cases] - 1}] [lindex $cases end] [dict get $context vdd] ""]
    return [expr {abs([bin_of [dict get $result code]] - [bin_of [dict get $reading code]])}]
}

# processor time of this process and of every child it has waited for
# (ngspice, OpenSTA, Icarus), in minutes, from /proc/self/stat
interp alias {} tdc::cpu_minutes {} bench::cpu_minutes
interp alias {} tdc::stat_minutes {} bench::stat_minutes

# one corner

proc tdc::run {short} {
    variable root
    variable bits
    variable seed
    variable generated
    variable short_midpoints
    variable settle_factor
    variable near_share
    variable near_settle
    variable margin
    variable check_corner
    variable check_bit

    set context [environment]
    set corner [dict get $context corner]
    set vdd [dict get $context vdd]
    set shapes [waveform::shapes [file join $root char edges $corner.data]]
    set tree [libread::read_file [file join $root lib foxtdc__$corner.lib]]
    set slews [slews $shapes]

    # arrivals with STOP well after the line
    set guess [dict create settle 1.5e-9 line [expr {($bits + 1) * 0.2e-9}] probe [expr {($bits + 1) * 0.2e-9}]]
    set arrival [arrivals $context $shapes $guess]
    set data_slews [lsort -real [dict get $arrival data_slews]]
    set data_slew [lindex $data_slews [expr {[llength $data_slews] / 2}]]
    set flip [flip_point $context $shapes $data_slew $tree]
    set points [capture_points [dict get $arrival arrivals] $flip [dict get $arrival clocks]]
    set lsb [lsb $points]
    set settle [expr {$settle_factor * ([dict get $arrival settle] + [onehot_delay $tree])}]
    set timing [dict create settle $settle stop_high [stop_high $shapes [dict get $arrival settle]] \
        line [expr {[lindex [dict get $arrival falls] end] + $margin}] stop_low [stop_low $shapes] \
        points $points near [expr {$near_share * $lsb}] near_settle $near_settle]

    puts "corner $corner: STOP rises in [ps [dict get $arrival stop_slew]] ps, D in [ps [lindex $data_slews 0]] to [ps [lindex $data_slews end]] ps"
    puts "flip point of foxtdc__sampff_1 alone at D slew [ps $data_slew] ps: D [ps $flip] ps before CLK"
    puts "capture points (ps): [lmap point $points {ps $point}]"
    puts "the arrival run reads H [dict get $arrival code]"
    puts "each case reads H [ps [dict get $timing settle]] ps after STOP, and a far case lowers STOP [ps [dict get $timing stop_high]] ps after its rise; START's fall leaves the line in [ps [dict get $timing line]] ps"

    if {$short} {
        set cases [midpoint_cases $points $short_midpoints]
        set draws {}
    } else {
        set cases [midpoint_cases $points]
        set draws [generated_cases $points $seed $generated]
        puts "seed $seed, $generated spacings drawn over [ps [expr {[lindex $points 0] - 0.5 * $lsb}]] to [ps [expr {[lindex $points end] + 0.5 * $lsb}]] ps"
    }
    set all [concat $cases $draws]

    set history [expr {!$short && $corner eq $check_corner}]
    set runs [column_cases $context $shapes $timing $all [dict create history $history]]
    set extracted [dict get $runs cases]
    set model [model $context $slews $all $timing]
    lassign [classify $all $timing] far_cases near_cases
    puts "near cases, each run alone: [lmap case $near_cases {lindex $case 0}]"

    set mismatches 0
    set misses {}
    set correct 0
    foreach case $all code [dict get $model codes] {
        lassign $case name spacing
        set column [dict get $extracted $name code]
        set line [format "%-12s %9.2f ps  column %s  model %s" $name [expr {$spacing * 1e12}] $column $code]
        if {$column ne $code} {
            append line "  differ"
            if {[string match generated* $name]} {
                lappend misses [list $name $spacing $column $code]
            } else {
                incr mismatches
            }
        } elseif {[string match generated* $name]} {
            incr correct
        }
        puts $line
    }
    foreach line [miss_lines $corner $misses] {
        puts "miss $line"
    }
    if {!$short} {
        write_misses [file join $root build reports tdc_misses.txt] $corner $misses
    }

    lassign [linearity $points] dnl inl
    lassign [model_offset [dict get $model points] $points] offset offset_bit
    puts "model capture points (ps): [lmap point [dict get $model points] {ps $point}]"
    puts "largest model offset at bit $offset_bit"

    if {!$short && $corner eq $check_corner} {
        set low [expr {[lindex $points $check_bit] - 0.5 * $lsb}]
        set high [expr {[lindex $points $check_bit] + 0.5 * $lsb}]
        lassign [bisect_column $context $shapes $timing $check_bit $low $high] low high rounds
        set distance [expr {abs($high - [lindex $points $check_bit]) / $lsb}]
        puts "bisection of STOP on the column: bit $check_bit stored from [ps $high] ps, lost at [ps $low] ps, after $rounds rounds"
        puts "check_capture_ps = [ps [lindex $points $check_bit]]"
        puts "check_bisection_ps = [ps $high]"
        puts "check_distance_lsb = [format %.4f $distance]"

        set readings [dict get $runs history]
        dict for {name reading} $readings {
            puts [format "%-12s %9.2f ps  in its session %s  alone %s" $name [expr {[dict get $reading spacing] * 1e12}] \
                [dict get $reading code] [dict get $extracted $name code]]
        }
        set worst [history_difference $readings $extracted $points]
        set again [history_check $context $shapes $timing [dict get $worst name] $readings]
        puts "history_bins_max = [dict get $worst bins]"
        puts "history case: [dict get $worst name]"
        puts "history_check_bins = $again"
    }

    puts "mismatches = $mismatches"
    puts "cases = [llength $cases]"
    if {!$short} {
        puts "generated = [llength $draws]"
        puts "correct_pct = [format %.2f [expr {100.0 * $correct / [llength $draws]}]]"
        puts "seed = $seed"
    }
    puts "lsb_ps = [ps $lsb]"
    puts "dnl_max_lsb = [format %.4f $dnl]"
    puts "inl_max_lsb = [format %.4f $inl]"
    puts "model_offset_max_ps = [ps $offset]"
    set figures [offset_figures [dict get $model points] $points [dict get $model taps] \
        [dict get $arrival arrivals] [dict get $model sampling] $flip]
    puts "model_offset_max_pct = [format %.2f [dict get $figures max_pct]]"
    puts "model_offset_mean_pct = [format %.2f [dict get $figures mean_pct]]"
    puts "tap_error_pct = [format %.3f [dict get $figures tap_error_pct]]"
    puts "flop_offset_error_ps = [ps [dict get $figures flop_error]]"
    puts "flip_ps = [ps $flip]"
    puts "stop_slew_ps = [ps [dict get $arrival stop_slew]]"
    set near_distance [dict get $timing near]
    puts "near_cases = [llength $near_cases]"
    puts "near_distance_ps = [ps $near_distance]"
    puts "case_integration_ps = [format %.3f [expr {[dict get $arrival integration] * 1e12}]]"
    puts "integration_share = [format %.4f [expr {[dict get $arrival integration] / $near_distance}]]"
    puts "cpu_minutes = [format %.2f [cpu_minutes]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set short 0
    if {$argv eq "-short"} {
        set short 1
    } elseif {[llength $argv]} {
        puts stderr "usage: tclsh benches/tdc_function.tcl \[-short\]"
        exit 2
    }
    if {[catch {tdc::run $short} message]} {
        puts stderr "tdc_function: $message"
        exit 1
    }
}
