# waveform measurements on ngspice wrdata output

source [file join [file dirname [info script]] .. tcl files.tcl]

namespace eval measure {
    # a transition runs from 20 % to 50 % of its edge's swing: the first
    # half, whose charge the pin capacitances hold, so that a capacitor of
    # those capacitances and the real receivers give the same transition
    variable slew_shares {0.2 0.5}
}

proc measure::fail {message} {
    return -code error -errorcode {MEASURE} $message
}

# wrdata writes a time column before every vector; the columns are
# returned as {time {v1 ...} {v2 ...} ...} with one shared time list
proc measure::read_wrdata {path count} {
    set text [files::read $path "wrdata file"]
    set time {}
    set columns [lrepeat $count {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            fail "[file tail $path]:$number: [llength $words] columns, expected [expr {2 * $count}]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                fail "[file tail $path]:$number: '$word' is not a finite number"
            }
        }
        set now [lindex $words 0]
        if {[llength $time] && $now < [lindex $time end]} {
            fail "[file tail $path]:$number: time runs backwards"
        }
        lappend time $now
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [lindex $words [expr {2 * $i + 1}]]
        }
    }
    if {[llength $time] < 2} {
        fail "[file tail $path] holds no waveform"
    }
    return [list $time {*}$columns]
}

# first time after start that the wave passes level in the given sense
proc measure::cross {time wave level sense {start -1e99}} {
    set count [llength $time]
    if {$count != [llength $wave] || $count < 2} {
        fail "time and wave differ in length or are empty"
    }
    if {$sense ni {rise fall}} {
        fail "sense '$sense' is neither rise nor fall"
    }
    set previous_time [lindex $time 0]
    set previous [lindex $wave 0]
    for {set i 1} {$i < $count} {incr i} {
        set now [lindex $time $i]
        set value [lindex $wave $i]
        if {$now >= $start} {
            if {$sense eq "rise"} {
                set hit [expr {$previous < $level && $value >= $level}]
            } else {
                set hit [expr {$previous > $level && $value <= $level}]
            }
            if {$hit} {
                set at [expr {$previous_time + ($level - $previous) * ($now - $previous_time) / double($value - $previous)}]
                if {$at >= $start} {
                    return $at
                }
            }
        }
        set previous_time $now
        set previous $value
    }
    fail "no [expr {$sense eq "rise" ? "rising" : "falling"}] crossing of [format %.4g $level] after [format %.4g $start]"
}

# last time before stop that the wave passes level in the given sense
proc measure::cross_before {time wave level sense stop} {
    set found ""
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $time [expr {$i - 1}]]
        set now [lindex $time $i]
        if {$before > $stop} {
            break
        }
        set previous [lindex $wave [expr {$i - 1}]]
        set value [lindex $wave $i]
        if {$sense eq "rise"} {
            set hit [expr {$previous < $level && $value >= $level}]
        } else {
            set hit [expr {$previous > $level && $value <= $level}]
        }
        if {$hit} {
            set at [expr {$before + ($level - $previous) * ($now - $before) / double($value - $previous)}]
            if {$at <= $stop} {
                set found $at
            }
        }
    }
    if {$found eq ""} {
        fail "no [expr {$sense eq "rise" ? "rising" : "falling"}] crossing of [format %.4g $level] before [format %.4g $stop]"
    }
    return $found
}

# one edge of an output: the 50 % crossing after start and the transition
# around it, from the first to the second of shares of the swing completed
# (measure::slew_shares unless given), in the units of time
proc measure::edge {time wave low high sense start {shares ""}} {
    variable slew_shares
    if {$shares eq ""} {
        set shares $slew_shares
    }
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        fail "rails [list $low $high] give no swing"
    }
    lassign $shares first_share last_share
    if {!($first_share > 0 && $first_share < $last_share && $last_share < 1)} {
        fail "transition shares [list $first_share $last_share] do not rise inside the swing"
    }
    set mid [cross $time $wave [expr {$low + 0.5 * $swing}] $sense $start]
    set times {}
    foreach share [list $first_share $last_share] {
        set level [expr {$sense eq "rise" ? $low + $share * $swing : $high - $share * $swing}]
        if {$share < 0.5} {
            lappend times [cross_before $time $wave $level $sense $mid]
        } elseif {$share == 0.5} {
            lappend times $mid
        } else {
            lappend times [cross $time $wave $level $sense $mid]
        }
    }
    return [dict create middle $mid transition [expr {[lindex $times 1] - [lindex $times 0]}]]
}

# trapezoidal integral of wave from t1 to t2
proc measure::integral {time wave t1 t2} {
    if {$t2 <= $t1} {
        fail "empty integration window [list $t1 $t2]"
    }
    if {$t1 < [lindex $time 0] || $t2 > [lindex $time end]} {
        fail "integration window [list $t1 $t2] lies outside the run"
    }
    set sum 0.0
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set a [lindex $time [expr {$i - 1}]]
        set b [lindex $time $i]
        if {$b <= $t1 || $a >= $t2} {
            continue
        }
        set va [lindex $wave [expr {$i - 1}]]
        set vb [lindex $wave $i]
        set slope [expr {$b > $a ? ($vb - $va) / ($b - $a) : 0.0}]
        set from [expr {max($a, $t1)}]
        set to [expr {min($b, $t2)}]
        set at_from [expr {$va + $slope * ($from - $a)}]
        set at_to [expr {$va + $slope * ($to - $a)}]
        set sum [expr {$sum + 0.5 * ($at_from + $at_to) * ($to - $from)}]
    }
    return $sum
}

# value of the wave at time t, by linear interpolation
proc measure::at {time wave t} {
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        fail "time [format %.4g $t] lies outside the run"
    }
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set b [lindex $time $i]
        if {$b >= $t} {
            set a [lindex $time [expr {$i - 1}]]
            set va [lindex $wave [expr {$i - 1}]]
            set vb [lindex $wave $i]
            if {$b == $a} {
                return $vb
            }
            return [expr {$va + ($vb - $va) * ($t - $a) / ($b - $a)}]
        }
    }
    return [lindex $wave end]
}

# the wave must lie within tolerance of level over the window
proc measure::settled {time wave level tolerance t1 t2} {
    set count [llength $time]
    for {set i 0} {$i < $count} {incr i} {
        set now [lindex $time $i]
        if {$now < $t1 || $now > $t2} {
            continue
        }
        if {abs([lindex $wave $i] - $level) > $tolerance} {
            fail "not settled to [format %.4g $level] at [format %.4g $now] ([format %.4g [lindex $wave $i]])"
        }
    }
    return 1
}
