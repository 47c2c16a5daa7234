# waveform measurements on ngspice wrdata output

source [file join [file dirname [info script]] .. tcl files.tcl]

namespace eval measure {}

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

# one edge of an output: the 50 % crossing after start and the 20 to 80 %
# transition around it, in the units of time
proc measure::edge {time wave low high sense start {lower 0.2} {middle 0.5} {upper 0.8}} {
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        fail "rails [list $low $high] give no swing"
    }
    set mid [cross $time $wave [expr {$low + $middle * $swing}] $sense $start]
    if {$sense eq "rise"} {
        set first [cross_before $time $wave [expr {$low + $lower * $swing}] rise $mid]
        set last [cross $time $wave [expr {$low + $upper * $swing}] rise $mid]
    } else {
        set first [cross_before $time $wave [expr {$low + $upper * $swing}] fall $mid]
        set last [cross $time $wave [expr {$low + $lower * $swing}] fall $mid]
    }
    return [dict create middle $mid transition [expr {$last - $first}]]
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
