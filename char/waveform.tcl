#!/usr/bin/env tclsh
# input edges of every deck: the rising and the falling output edge of a
# chained foxtdc__dlytap_1, as the fraction of the transition completed

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval waveform {
    variable shares {0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98}
    variable ends {0.005 0.995}
    variable names {rise foxtdc_tap_rise fall foxtdc_tap_fall}
}

proc waveform::fail {message} {
    return -code error -errorcode {WAVEFORM} $message
}

# the shapes of a data file, as {rise POINTS fall POINTS}
proc waveform::shapes {path} {
    set text [files::read $path "edge data"]
    set found {}
    foreach {number line} [files::lines $text] {
        if {[catch {llength $line} count] || $count != 2 || [lindex $line 0] ni {rise fall}} {
            fail "[file tail $path]:$number: cannot read '$line'"
        }
        lassign $line sense points
        if {[dict exists $found $sense]} {
            fail "[file tail $path]:$number: a second $sense edge"
        }
        if {[catch {check $points} message]} {
            fail "[file tail $path]:$number: $message"
        }
        dict set found $sense $points
    }
    foreach sense {rise fall} {
        if {![dict exists $found $sense]} {
            fail "[file tail $path] has no $sense edge"
        }
    }
    return $found
}

# from completion 0 to 1, time and completion strictly increasing
proc waveform::check {points} {
    if {[llength $points] < 2} {
        fail "a waveform needs at least two points"
    }
    set last_time ""
    set last_share ""
    foreach point $points {
        if {[llength $point] != 2} {
            fail "waveform point '$point' is not a time and a share"
        }
        lassign $point time share
        if {![string is double -strict $time] || ![string is double -strict $share]} {
            fail "waveform point '$point' is not numeric"
        }
        if {$last_time ne "" && ($time <= $last_time || $share <= $last_share)} {
            fail "waveform point '$point' does not rise after '$last_time $last_share'"
        }
        set last_time $time
        set last_share $share
    }
    if {[lindex $points 0 1] != 0 || [lindex $points end 1] != 1} {
        fail "a waveform runs from share 0 to share 1"
    }
}

# time at which the piecewise linear waveform reaches share
proc waveform::time_of {points share} {
    set previous ""
    foreach point $points {
        lassign $point time value
        if {$value >= $share} {
            if {$previous eq ""} {
                return $time
            }
            lassign $previous t0 s0
            return [expr {$t0 + ($share - $s0) * ($time - $t0) / ($value - $s0)}]
        }
        set previous $point
    }
    fail "waveform never reaches share $share"
}

# times of the shape scaled so that its transition (measure::slew_shares,
# 20 % to 50 % of the swing) takes slew, with the 50 % point at middle
proc waveform::scaled {points slew middle} {
    if {$slew <= 0} {
        fail "slew $slew is not positive"
    }
    set scale [expr {$slew / [transition $points]}]
    set t50 [time_of $points 0.5]
    set times {}
    foreach point $points {
        lappend times [expr {$middle + ([lindex $point 0] - $t50) * $scale}]
    }
    return $times
}

# the time that a shape takes over its transition, in its own units
proc waveform::transition {points} {
    lassign $measure::slew_shares first last
    return [expr {[time_of $points $last] - [time_of $points $first]}]
}

# PWL pairs {time volts} of one edge; a falling edge completes its share
# of the swing downwards
proc waveform::edge {points slew sense middle low high} {
    set pairs {}
    foreach at [scaled $points $slew $middle] point $points {
        set share [lindex $point 1]
        if {$sense eq "rise"} {
            set volts [expr {$low + $share * ($high - $low)}]
        } else {
            set volts [expr {$high - $share * ($high - $low)}]
        }
        lappend pairs [list $at $volts]
    }
    return $pairs
}

# time from the first point of an edge to its 50 % point, and to its last
proc waveform::lead {points slew} {
    set times [scaled $points $slew 0]
    return [list [expr {-[lindex $times 0]}] [lindex $times end]]
}

# a PWL source from a start level and a list of edges {sense middle slew}
proc waveform::pwl {shapes low high start edges} {
    return "pwl([pairs $shapes $low $high $start $edges])"
}

# the time and volts pairs of such a source, as ngspice takes them
proc waveform::pairs {shapes low high start edges} {
    set level $start
    set pairs [list [list 0 [expr {$level ? $high : $low}]]]
    foreach edge $edges {
        lassign $edge sense middle slew
        if {($sense eq "rise") == $level} {
            fail "edge $sense at $middle does not change the level"
        }
        foreach pair [edge [dict get $shapes $sense] $slew $sense $middle $low $high] {
            if {[lindex $pair 0] <= [lindex $pairs end 0]} {
                fail "edges overlap at [lindex $pair 0]"
            }
            lappend pairs $pair
        }
        set level [expr {!$level}]
    }
    set text {}
    foreach pair $pairs {
        lappend text [format "%.9g %.6g" {*}$pair]
    }
    return [join $text]
}

# the pairs of a source whose edges may overlap, as in a short pulse: each
# edge adds its share of the swing (a falling one takes it away), and the
# sum is held between the rails
proc waveform::summed {shapes low high start edges} {
    set level $start
    set parts {}
    set times [list 0.0]
    foreach edge $edges {
        lassign $edge sense middle slew
        if {($sense eq "rise") == $level} {
            fail "edge $sense at $middle does not change the level"
        }
        set points {}
        foreach at [scaled [dict get $shapes $sense] $slew $middle] point [dict get $shapes $sense] {
            set at [expr {round($at * 1e16) * 1e-16}]
            lappend points [list $at [lindex $point 1]]
            lappend times $at
        }
        lappend parts [list [expr {$sense eq "rise" ? 1 : -1}] $points]
        set level [expr {!$level}]
    }
    set text {}
    foreach time [lsort -real -unique $times] {
        if {$time < 0} {
            fail "an edge starts before time zero, at $time"
        }
        set share [expr {$start ? 1.0 : 0.0}]
        foreach part $parts {
            lassign $part sign points
            set share [expr {$share + $sign * [share_at $points $time]}]
        }
        set share [expr {min(1.0, max(0.0, $share))}]
        lappend text [format "%.9g %.6g" $time [expr {$low + $share * ($high - $low)}]]
    }
    return [join $text]
}

# the share that an edge of time and share points has made at time
proc waveform::share_at {points time} {
    if {$time <= [lindex $points 0 0]} {
        return 0.0
    }
    set previous ""
    foreach point $points {
        lassign $point at share
        if {$time <= $at} {
            lassign $previous t0 s0
            return [expr {$s0 + ($share - $s0) * ($time - $t0) / ($at - $t0)}]
        }
        set previous $point
    }
    return 1.0
}

# sample a measured edge, given as completion from 0 to 1 of the swing,
# at the shares of the data file
proc waveform::sample {time completion} {
    variable shares
    variable ends
    set mid [measure::cross $time $completion 0.5 rise]
    set start [measure::cross_before $time $completion [lindex $ends 0] rise $mid]
    set points [list [list 0.0 0]]
    foreach share $shares {
        if {$share < 0.5} {
            set at [measure::cross_before $time $completion $share rise $mid]
        } elseif {$share == 0.5} {
            set at $mid
        } else {
            set at [measure::cross $time $completion $share rise $mid]
        }
        lappend points [list [expr {($at - $start) * 1e12}] $share]
    }
    set stop [measure::cross $time $completion [lindex $ends 1] rise $mid]
    lappend points [list [expr {($stop - $start) * 1e12}] 1]
    set rounded {}
    foreach point $points {
        lappend rounded [list [format %.2f [lindex $point 0]] [lindex $point 1]]
    }
    check $rounded
    return $rounded
}

# built edges of a corner, which every deck of that corner reads
proc waveform::built {corner_name} {
    return [file join $spice::root build edges $corner_name.data]
}

# chain of five taps as in the TDC column, each tap's output also on a
# flop's D (STOP low, RESET_B high); the output of the third tap, which
# drives a tap and a flop as every tap of the column does, gives both edges
proc waveform::measure_chain {corner folder} {
    set vdd [dict get $corner vdd]
    lassign [tap_chain $corner $folder 5 {3} 1e-12 1 4.5e-9] time wave

    set shapes {}
    foreach {sense from to} {rise 0 2.9e-9 fall 2.9e-9 4.5e-9} {
        set part_time {}
        set part {}
        foreach t $time v $wave {
            if {$t >= $from && $t <= $to} {
                lappend part_time $t
                lappend part [expr {$sense eq "rise" ? $v / $vdd : ($vdd - $v) / $vdd}]
            }
        }
        dict set shapes $sense [sample $part_time $part]
    }
    return $shapes
}

# extracted delay taps in a chain, driven by a fast rise at 0.5 ns and a
# fast fall at 3 ns, with a foxtdc__sampff_1 on every tap output where flops
# is true; returns the time and the waves at the given tap outputs
proc waveform::tap_chain {corner folder length outputs max_step {flops 0} {stop 6e-9}} {
    set vdd [dict get $corner vdd]
    set lines [list "* foxtdc chain of $length delay taps at [dict get $corner name]" [spice::header $corner [spice::models]]]
    lappend lines ".include [spice::netlist foxtdc__dlytap_1]"
    if {$flops} {
        lappend lines ".include [spice::netlist foxtdc__sampff_1]" "vstop stop 0 0" "vreset reset_b 0 $vdd"
    }
    lappend lines "vpwr vpwr 0 $vdd"
    lappend lines "vin n0 0 pwl(0 0 0.5n 0 0.52n $vdd 3n $vdd 3.02n 0)"
    for {set i 1} {$i <= $length} {incr i} {
        lappend lines "x$i n[expr {$i - 1}] n$i vpwr 0 foxtdc__dlytap_1"
        if {$flops} {
            lappend lines "xflop$i stop n$i reset_b q$i vpwr 0 foxtdc__sampff_1"
        }
    }
    set probes [lmap output $outputs {string cat v(n $output )}]
    lappend lines ".control" "tran 1p [format %.6g $stop] 0 $max_step" "wrdata chain.txt [join $probes]" \
        "echo foxtdc run complete" ".endc" ".end"
    spice::run $folder [join $lines \n]
    return [measure::read_wrdata [file join $folder chain.txt] [llength $outputs]]
}

proc waveform::data_text {corner_name shapes} {
    set text "# written by tclsh char/waveform.tcl: the output edges of the third of five chained\n"
    append text "# foxtdc__dlytap_1, each with a foxtdc__sampff_1 on its output as in the TDC column,\n"
    append text "# at $corner_name, in ps from 0.5 % to 99.5 % of the transition\n"
    foreach sense {rise fall} {
        append text "$sense [list [dict get $shapes $sense]]\n"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/waveform.tcl CORNER OUT"
        exit 2
    }
    lassign $argv corner_name out
    set folder [file join $spice::root build char run $corner_name waveform]
    if {[catch {waveform::data_text $corner_name [waveform::measure_chain [corners::get $corner_name] $folder]} text]} {
        puts stderr "waveform: $corner_name: $text"
        exit 1
    }
    files::write $out $text
}
