#!/usr/bin/env tclsh
# TDC function bench, run by signoff at each corner on the extracted column:
#   tclsh benches/tdc_function.tcl [-short]

set bench_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $bench_root char aperture.tcl]

namespace eval tdc {
    variable root $::bench_root
    variable bits 16
    variable seed 1414
    variable generated 48
    # the encoder fault's bench: underflow, three midpoints and overflow
    variable short_midpoints {0 7 14}
    variable cases_per_session 6

    # The cases use trapezoidal integration at ngspice's default truncation
    # tolerance, which takes under half the time points of the
    # characteriser's settings. The arrival run is made with both, and the
    # largest difference of an arrival is printed.
    variable case_options "klu method=trap reltol=1e-4 chgtol=1e-16"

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

proc tdc::environment {} {
    global env
    set context [dict create]
    foreach {key name} {corner SIGNOFF_CORNER dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST vdd SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; signoff runs this bench"
        }
        dict set context $key $env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $context $key]]} {
            fail "no $key file [dict get $context $key]"
        }
    }
    if {![string is double -strict [dict get $context vdd]] || [dict get $context vdd] <= 0} {
        fail "SIGNOFF_VDD '[dict get $context vdd]' is not a supply"
    }
    return $context
}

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

# times of each case: START rises at start, STOP at stop, every H is read
# at read, when STOP falls, START falls at fall, RESET_B is low from read to
# release. The next STOP waits until START's fall has left the line, until
# RESET_B has been released for the recovery time, and until STOP has been
# low for stop_low.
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
    set points {}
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
                [dict get $previous read] + $stop_low - $spacing)}]
        }
        set stop [expr {$start + $spacing}]
        set wait $settle
        foreach point $points {
            if {abs($spacing - $point) < $near} {
                set wait [expr {max($settle, $near_settle)}]
            }
        }
        set read [expr {$stop + $wait}]
        set case [dict create spacing $spacing start $start stop $stop read $read \
            fall [expr {$stop + $hold}] release [expr {$read + $reset_width}]]
        lappend cases $case
        set previous $case
    }
    if {![llength $cases]} {
        fail "no case to schedule"
    }
    return $cases
}

# the end of a run; the arrival run waits for START's fall to leave the line
proc tdc::end_time {cases {line 0}} {
    set last [lindex $cases end]
    return [expr {max([dict get $last release], [dict get $last fall] + $line)}]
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
        lappend stop_edges [list rise $stop $stop_rise] [list fall $read $stop_fall]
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

proc tdc::column_deck {context title shapes edges measures stop_time options} {
    set vdd [dict get $context vdd]
    set lines [list "* foxtdc tdc_function [dict get $context corner]: $title" \
        ".include [dict get $context header]" ".include [dict get $context netlist]" \
        ".option $options" "vvpwr vpwr 0 $vdd"]
    foreach {source node} {start start stop stop reset reset_b} {
        lappend lines "v$source $node 0 [waveform::pwl $shapes 0 $vdd 0 [dict get $edges $source]]"
    }
    lappend lines [column_instance [dict get $context netlist]]
    lappend lines ".control" "tran 1p [format %.6g $stop_time] 0 [format %.6g $spice::max_step]"
    lappend lines {*}$measures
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

proc tdc::slews {shapes} {
    variable stop_slew
    set found [dict create stop_rise $stop_slew stop_fall $stop_slew]
    foreach sense {rise fall} {
        set points [dict get $shapes $sense]
        dict set found start_$sense [expr {([waveform::time_of $points 0.8] - [waveform::time_of $points 0.2]) * 1e-12}]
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
    foreach {name share} {lo 0.2 mid 0.5 hi 0.8} {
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
    variable case_options
    set vdd [dict get $context vdd]
    set cases [schedule [list [dict get $timing probe]] $timing]
    set case [lindex $cases 0]
    set edges [edges $cases [slews $shapes]]
    set measures [arrival_measures $vdd [dict get $case start] [dict get $case fall] [dict get $case stop]]
    lappend measures {*}[read_measures 0 $case $vdd]
    set jobs {}
    foreach {name options} [list arrival $spice::options arrival_cases $case_options] {
        set deck [column_deck $context "arrival run" $shapes $edges $measures [end_time $cases [dict get $timing line]] $options]
        lappend jobs [list $name [file join [dict get $context dir] $name] $deck]
    }
    set texts [run_jobs $jobs [workers]]
    set result [arrival_figures [dict get $texts arrival] $vdd]
    set other [arrival_figures [dict get $texts arrival_cases] $vdd]
    set worst 0.0
    foreach key {arrivals falls} {
        foreach a [dict get $result $key] b [dict get $other $key] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    dict set result integration $worst
    return $result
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

proc tdc::flip_probe {session folder shapes vdd lead} {
    set plan [aperture::trial $shapes flip rise $lead]
    set pairs [waveform::pairs $shapes 0 $vdd [dict get $plan start] [dict get $plan edges]]
    set file [file join $folder trial.txt]
    file delete $file
    spice::ask $session [list "alter @vsampff_d\[pwl\] = \[ $pairs \]" \
        "tran 1p [format %.6g $aperture::stop] 0 [format %.6g $spice::max_step]" \
        "wrdata trial.txt v(sampff_q)" "destroy all"]
    lassign [measure::read_wrdata $file 1] time q
    if {[catch {aperture::stored $time $q $vdd 1} stored]} {
        fail "flip point, D [ps $lead] ps before CLK: $stored"
    }
    return $stored
}

proc tdc::flip_point {context shapes data_slew tree} {
    variable resolution
    variable stop_slew
    set aperture::data_slew $data_slew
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

# cases on the column, split into sessions of a fixed count

proc tdc::column_cases {context shapes timing cases {check ""} {per_session ""}} {
    variable bits
    variable cases_per_session
    variable case_options
    if {$per_session eq ""} {
        set per_session $cases_per_session
    }
    set vdd [dict get $context vdd]
    set slews [slews $shapes]
    set jobs {}
    set sessions {}

    # Rising spacings within a session leave the flop nearest its capture
    # point holding a 0 from the case before, as in the flip-point search.
    set cases [lsort -real -index 1 $cases]
    for {set from 0} {$from < [llength $cases]} {incr from $per_session} {
        set part [lrange $cases $from [expr {$from + $per_session - 1}]]
        set planned [schedule [lmap case $part {lindex $case 1}] $timing]
        set measures {}
        set index 0
        foreach case $planned {
            lappend measures {*}[read_measures $index $case $vdd $check]
            incr index
        }
        set name session[llength $sessions]
        set deck [column_deck $context "cases [lindex $part 0 0] to [lindex $part end 0]" $shapes \
            [edges $planned $slews] $measures [end_time $planned] $case_options]
        lappend jobs [list $name [file join [dict get $context dir] $name] $deck]
        lappend sessions [list $name $part]
    }
    set texts [run_jobs $jobs [workers]]
    set codes [dict create]
    foreach session $sessions {
        lassign $session name part
        set index 0
        foreach case $part {
            lassign $case case_name spacing
            set names {}
            for {set i 0} {$i < $bits} {incr i} {
                lappend names c${index}_lo$i c${index}_hi$i
            }
            if {$check ne ""} {
                lappend names c${index}_qlo c${index}_qhi
            }
            set values [spice::values [dict get $texts $name] $names]
            set lows {}
            set highs {}
            for {set i 0} {$i < $bits} {incr i} {
                lappend lows [dict get $values c${index}_lo$i]
                lappend highs [dict get $values c${index}_hi$i]
            }
            set result [dict create code [code_of $lows $highs $vdd "$case_name at [ps $spacing] ps"]]
            if {$check ne ""} {
                dict set result stored [stored_bit [dict get $values c${index}_qlo] [dict get $values c${index}_qhi] $vdd \
                    "flop $check, $case_name at [ps $spacing] ps"]
            }
            dict set codes $case_name $result
            incr index
        }
    }
    return $codes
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
        lappend events [list $start "START = 1'b1;"] [list $stop "STOP = 1'b1;"] \
            [list $fall "START = 1'b0;"] [list $read "\$display(\"case $index %b\", H); STOP = 1'b0; RESET_B = 1'b0;"]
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
        set results [column_cases $round_context $shapes $timing $cases $bit 1]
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

# processor time of this process and of every child it has waited for
# (ngspice, OpenSTA, Icarus), in minutes, from /proc/self/stat
proc tdc::cpu_minutes {} {
    if {[catch {exec getconf CLK_TCK} rate]} {
        fail "cannot read the clock tick rate: $rate"
    }
    return [stat_minutes [files::read /proc/self/stat "process status"] $rate]
}

# utime, stime, cutime and cstime are fields 14 to 17 of a stat line, after
# the command name in parentheses
proc tdc::stat_minutes {text rate} {
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    set ticks [lrange $fields 11 14]
    if {[llength $ticks] != 4 || ![string is entier -strict $rate] || $rate <= 0} {
        fail "cannot read the processor time from '[string range $text 0 60]'"
    }
    foreach tick $ticks {
        if {![string is entier -strict $tick]} {
            fail "cannot read the processor time from '[string range $text 0 60]'"
        }
    }
    return [expr {([tcl::mathop::+ {*}$ticks]) / double($rate) / 60.0}]
}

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
    set timing [dict create settle $settle \
        line [expr {[lindex [dict get $arrival falls] end] + $margin}] stop_low [stop_low $shapes] \
        points $points near [expr {$near_share * $lsb}] near_settle $near_settle]

    puts "corner $corner: STOP rises in [ps [dict get $arrival stop_slew]] ps, D in [ps [lindex $data_slews 0]] to [ps [lindex $data_slews end]] ps"
    puts "flip point of foxtdc__sampff_1 alone at D slew [ps $data_slew] ps: D [ps $flip] ps before CLK"
    puts "capture points (ps): [lmap point $points {ps $point}]"
    puts "the arrival run reads H [dict get $arrival code]"
    puts "each case reads H [ps [dict get $timing settle]] ps after STOP; START's fall leaves the line in [ps [dict get $timing line]] ps"

    if {$short} {
        set cases [midpoint_cases $points $short_midpoints]
        set draws {}
    } else {
        set cases [midpoint_cases $points]
        set draws [generated_cases $points $seed $generated]
        puts "seed $seed, $generated spacings drawn over [ps [expr {[lindex $points 0] - 0.5 * $lsb}]] to [ps [expr {[lindex $points end] + 0.5 * $lsb}]] ps"
    }
    set all [concat $cases $draws]

    set extracted [column_cases $context $shapes $timing $all]
    set model [model $context $slews $all $timing]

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
    puts "case_integration_ps = [format %.3f [expr {[dict get $arrival integration] * 1e12}]]"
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
