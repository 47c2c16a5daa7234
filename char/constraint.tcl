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
    # a search from a guess may widen its bracket this many times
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
# The bracket starts span grid steps wide around the guess, or is low to high
# where there is no guess. An end that does not hold is a known pass or
# fail, so it becomes the other end of a bracket twice as wide beyond it, up
# to low or high. The bracket is then narrowed to one grid step, at the
# point where the margins of its ends put the criterion where both are known
# and at the middle otherwise. Since every probe lies on bisect's grid, both
# searches end on the same value where Q worsens steadily.
proc constraint::search {probe low high guess span where {resolution ""} {steps ""}} {
    variable widenings
    if {$resolution eq ""} {
        set resolution $constraint::resolution
    }
    if {$steps eq ""} {
        set steps $constraint::steps
    }
    if {$low >= $high} {
        fail "$where: the bracket [ps $low] to [ps $high] is empty"
    }
    set count [grid $low $high $resolution]
    if {$guess eq ""} {
        set bottom 0
        set top $count
        set width $count
    } else {
        if {![string is double -strict $guess]} {
            fail "$where: the guess '$guess' is no time"
        }
        if {![string is integer -strict $span] || $span < 1} {
            fail "$where: the span '$span' is not a count of grid steps"
        }
        set width [expr {min($span, $count)}]
        set centre [expr {round(($guess - $low) * $count / ($high - $low))}]
        set bottom [expr {max(0, min($centre - $width / 2, $count - $width))}]
        set top [expr {$bottom + $width}]
    }

    # move up until the upper end passes, then down until the lower end fails
    set widened 0
    set failing 0
    while {1} {
        lassign [reading $probe [at $low $high $count $top] $where] pass top_margin
        if {$pass} {
            break
        }
        if {$top == $count} {
            fail "$where: the bracket [ps $low] to [ps $high] holds no pass, since its upper end fails"
        }
        if {$widened >= $widenings} {
            fail "$where: no pass in $widenings widenings from [ps $guess], the last bracket ending at [ps [at $low $high $count $top]]"
        }
        incr widened
        set failing 1
        set bottom $top
        set bottom_margin $top_margin
        set width [expr {2 * $width}]
        set top [expr {min($bottom + $width, $count)}]
    }
    while {!$failing} {
        lassign [reading $probe [at $low $high $count $bottom] $where] pass bottom_margin
        if {!$pass} {
            break
        }
        if {$bottom == 0} {
            fail "$where: the bracket [ps $low] to [ps $high] holds no fail, since its lower end passes"
        }
        if {$widened >= $widenings} {
            fail "$where: no fail in $widenings widenings from [ps $guess], the last bracket starting at [ps [at $low $high $count $bottom]]"
        }
        incr widened
        set top $bottom
        set top_margin $bottom_margin
        set width [expr {2 * $width}]
        set bottom [expr {max($top - $width, 0)}]
    }

    # The line through the last two margins, or else through those of the
    # ends, sets the next point. It is not taken where two steps running
    # have not halved the bracket, and only while halving could still finish
    # within steps, so the search converges wherever bisect does.
    set taken 0
    set widths [lrepeat 2 [expr {2 * ($top - $bottom)}]]
    set recent {}
    foreach {step margin} [list $bottom $bottom_margin $top $top_margin] {
        if {$margin ne ""} {
            lappend recent [list $step $margin]
        }
    }
    while {$top - $bottom > 1} {
        if {$taken >= $steps} {
            fail "$where: no convergence to [ps $resolution] in $steps steps, still between\
                [ps [at $low $high $count $bottom]] and [ps [at $low $high $count $top]]"
        }
        incr taken
        set width [expr {$top - $bottom}]
        set point [expr {($bottom + $top) / 2}]
        if {2 * $width <= [lindex $widths end-1] && $taken + [halvings [expr {$width - 1}]] <= $steps} {
            set lines [list [lrange $recent end-1 end]]
            if {$bottom_margin ne "" && $top_margin ne ""} {
                lappend lines [list [list $bottom $bottom_margin] [list $top $top_margin]]
            }
            foreach line $lines {
                set zero [zero {*}$line]
                if {$zero ne "" && $zero > $bottom && $zero <= $top} {
                    set point [expr {min(max(round($zero), $bottom + 1), $top - 1)}]
                    break
                }
            }
        }
        lassign [reading $probe [at $low $high $count $point] $where] pass margin
        if {$pass} {
            set top $point
            set top_margin $margin
        } else {
            set bottom $point
            set bottom_margin $margin
        }
        if {$margin ne ""} {
            lappend recent [list $point $margin]
        }
        lappend widths $width
    }
    return [at $low $high $count $top]
}

# where the line through two readings {step margin} crosses zero; empty
# where there are fewer than two or the line is flat
proc constraint::zero {args} {
    if {[llength $args] != 2} {
        return ""
    }
    lassign $args one two
    lassign $one first first_margin
    lassign $two second second_margin
    if {$first == $second || $first_margin == $second_margin} {
        return ""
    }
    return [expr {$first + ($second - $first) * $first_margin / double($first_margin - $second_margin)}]
}

# halvings that take a bracket of count grid steps down to one
proc constraint::halvings {count} {
    set found 0
    while {$count > 1} {
        set count [expr {($count + 1) / 2}]
        incr found
    }
    return $found
}

# a probe's verdict and its margin, how far the trial lies from the
# criterion (below zero for a pass); a margin whose sign disagrees with the
# verdict, or none, is given as empty
proc constraint::reading {probe value where} {
    set result [{*}$probe $value]
    lassign $result pass margin
    if {[llength $result] ni {1 2} || $pass ni {0 1}} {
        fail "$where: the probe at [ps $value] gave '$result', neither a pass nor a fail"
    }
    if {$margin ne "" && ![string is double -strict $margin]} {
        fail "$where: the probe at [ps $value] gave the margin '$margin', which is no number"
    }
    if {$margin ne "" && ($pass ? $margin > 0 : $margin <= 0)} {
        set margin ""
    }
    return [list $pass $margin]
}

# how far a judged trial lies from the criterion, below zero where it
# passes: the delay's share of the settled delay less 1 + push_out. A Q that
# did not cross has none. Nor has a standing Q, because its glitch jumps
# from nothing to the whole swing within a picosecond or two.
proc constraint::margin {judged settled} {
    variable push_out
    if {[dict exists $judged glitch] || [dict get $judged delay] eq "" || $settled eq ""} {
        return ""
    }
    return [expr {[dict get $judged delay] / $settled - 1 - $push_out}]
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
