# setup, hold, recovery, removal and pulse width: the criterion that Q must
# meet, and a bisection on it

source [file join [file dirname [info script]] measure.tcl]

namespace eval constraint {
    # Q reaches 50 % within the settled delay plus this share of it
    variable push_out 0.1
    # an output must end, and a standing one stay, this near its rail
    variable band 0.1
    variable resolution 1e-12
    variable steps 16
    # a search from a guess starts this many grid steps wide, and may widen
    # its bracket this many times
    variable span 8
    variable widenings 10
}

proc constraint::fail {message} {
    return -code error -errorcode {CONSTRAINT} $message
}

proc constraint::ps {seconds} {
    return "[format %.1f [expr {$seconds * 1e12}]] ps"
}

# the least value that passes, to within resolution, between low (which
# must fail) and high (which must pass); probe is a command prefix that
# takes a value and returns 1 for a pass and 0 for a fail
proc constraint::bisect {probe low high where {resolution ""} {steps ""}} {
    if {$resolution eq ""} {
        set resolution $constraint::resolution
    }
    if {$steps eq ""} {
        set steps $constraint::steps
    }
    if {$low >= $high} {
        fail "$where: the bracket [ps $low] to [ps $high] is empty"
    }
    if {![verdict $probe $high $where]} {
        fail "$where: the bracket [ps $low] to [ps $high] holds no pass, since its upper end fails"
    }
    if {[verdict $probe $low $where]} {
        fail "$where: the bracket [ps $low] to [ps $high] holds no fail, since its lower end passes"
    }
    set count 0
    while {$high - $low > $resolution} {
        if {$count >= $steps} {
            fail "$where: no convergence to [ps $resolution] in $steps steps, still between [ps $low] and [ps $high]"
        }
        incr count
        set middle [expr {0.5 * ($low + $high)}]
        if {[verdict $probe $middle $where]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# the count of grid steps across a bracket: bisect halves low to high down
# to one of them, so every value it probes lies on the grid
proc constraint::grid {low high resolution} {
    set count 1
    while {($high - $low) / $count > $resolution} {
        set count [expr {2 * $count}]
    }
    return $count
}

# the value at a step of the grid, reached by the halvings that bisect would
# make, so that both give the same number to the last bit
proc constraint::at {low high count step} {
    set bottom 0
    set top $count
    while {1} {
        if {$step == $bottom} {
            return $low
        }
        if {$step == $top} {
            return $high
        }
        set middle [expr {($bottom + $top) / 2}]
        set value [expr {0.5 * ($low + $high)}]
        if {$step == $middle} {
            return $value
        }
        if {$step < $middle} {
            set top $middle
            set high $value
        } else {
            set bottom $middle
            set low $value
        }
    }
}

# the value that bisect finds between low and high, searched from a guess.
# The bracket starts span grid steps wide around the guess. An end that does
# not hold is a known pass or fail, so it becomes the other end of a bracket
# twice as wide beyond it, up to low or high. Since every probe lies on
# bisect's grid, both searches end on the same value where Q worsens steadily.
proc constraint::search {probe low high guess where {resolution ""} {steps ""}} {
    variable span
    variable widenings
    if {$resolution eq ""} {
        set resolution $constraint::resolution
    }
    if {$guess eq ""} {
        return [bisect $probe $low $high $where $resolution $steps]
    }
    if {$steps eq ""} {
        set steps $constraint::steps
    }
    if {$low >= $high} {
        fail "$where: the bracket [ps $low] to [ps $high] is empty"
    }
    if {![string is double -strict $guess]} {
        fail "$where: the guess '$guess' is no time"
    }
    set count [grid $low $high $resolution]
    set spacing [expr {($high - $low) / $count}]
    set width [expr {min($span, $count)}]
    set centre [expr {round(($guess - $low) / $spacing)}]
    set bottom [expr {max(0, min($centre - $width / 2, $count - $width))}]
    set top [expr {$bottom + $width}]

    # move up until the upper end passes, then down until the lower end fails
    set widened 0
    set failing 0
    while {![verdict $probe [at $low $high $count $top] $where]} {
        if {$top == $count} {
            fail "$where: the bracket [ps $low] to [ps $high] holds no pass, since its upper end fails"
        }
        if {$widened >= $widenings} {
            fail "$where: no pass in $widenings widenings from [ps $guess], the last bracket ending at [ps [at $low $high $count $top]]"
        }
        incr widened
        set failing 1
        set bottom $top
        set width [expr {2 * $width}]
        set top [expr {min($bottom + $width, $count)}]
    }
    while {!$failing && [verdict $probe [at $low $high $count $bottom] $where]} {
        if {$bottom == 0} {
            fail "$where: the bracket [ps $low] to [ps $high] holds no fail, since its lower end passes"
        }
        if {$widened >= $widenings} {
            fail "$where: no fail in $widenings widenings from [ps $guess], the last bracket starting at [ps [at $low $high $count $bottom]]"
        }
        incr widened
        set top $bottom
        set width [expr {2 * $width}]
        set bottom [expr {max($top - $width, 0)}]
    }

    set halvings 0
    while {$top - $bottom > 1} {
        if {$halvings >= $steps} {
            fail "$where: no convergence to [ps $resolution] in $steps steps, still between\
                [ps [at $low $high $count $bottom]] and [ps [at $low $high $count $top]]"
        }
        incr halvings
        set middle [expr {($bottom + $top) / 2}]
        if {[verdict $probe [at $low $high $count $middle] $where]} {
            set top $middle
        } else {
            set bottom $middle
        }
    }
    return [at $low $high $count $top]
}

proc constraint::verdict {probe value where} {
    set result [{*}$probe $value]
    if {$result ni {0 1}} {
        fail "$where: the probe at [ps $value] gave '$result', neither a pass nor a fail"
    }
    return $result
}

# whether Q meets the criterion in a trial; Q starts at the other rail
# from expected, or at expected where it must stand (timed is then empty),
# and is watched from the start of the first edge of the trial; timed is
# the 50 % time of the edge that Q is timed from and settled the delay of
# the same edge with the inputs long settled, which is empty in the run
# that measures it
proc constraint::judge {time wave vdd expected watch {timed ""} {settled ""}} {
    variable push_out
    variable band
    if {$expected ni {0 1}} {
        fail "expected level '$expected' is neither 0 nor 1"
    }
    set rail [expr {$expected ? $vdd : 0.0}]
    set start_rail [expr {$timed eq "" ? $rail : $vdd - $rail}]
    set tolerance [expr {$band * $vdd}]
    if {$watch <= [lindex $time 0] || $watch >= [lindex $time end]} {
        fail "the watch from [ps $watch] lies outside the run"
    }

    # the trial starts from the state it was set up for
    foreach t $time v $wave {
        if {$t > $watch} {
            break
        }
        if {abs($v - $start_rail) > $tolerance} {
            fail "Q stands at [format %.3f $v] V at [ps $t], before the trial, not at [format %.3g $start_rail] V"
        }
    }

    set end [lindex $wave end]
    if {$timed eq ""} {
        set glitch 0.0
        foreach t $time v $wave {
            if {$t >= $watch} {
                set glitch [expr {max($glitch, abs($v - $rail) / $vdd)}]
            }
        }
        return [dict create pass [expr {$glitch <= $band}] glitch $glitch end $end]
    }

    if {$settled ne "" && (![string is double -strict $settled] || $settled <= 0)} {
        fail "the settled delay '$settled' is not a positive time"
    }
    set sense [expr {$expected ? "rise" : "fall"}]
    if {[catch {measure::cross_before $time $wave [expr {0.5 * $vdd}] $sense [lindex $time end]} crossing] || $crossing < $watch} {
        set crossing ""
    }
    set ends [expr {abs($end - $rail) <= $tolerance}]
    if {$crossing eq ""} {
        return [dict create pass 0 delay "" end $end]
    }
    set delay [expr {$crossing - $timed}]
    set pass [expr {$ends && ($settled eq "" || $delay <= (1 + $push_out) * $settled)}]
    return [dict create pass $pass delay $delay end $end]
}
