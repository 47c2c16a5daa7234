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

# the value that bisect finds between low and high, and the slope of the
# margin there, searched from a start. With no start value the first bracket
# is low to high, and with no slope it is span grid steps wide around the
# start value. Otherwise the start's own grid step is probed first, and the
# other end of the bracket is placed where the line through its margin with
# the start's slope (margin lost per second) crosses zero, or half the span
# away where the margin is unknown. An end that does not hold is a known
# pass or fail, so it becomes the other end of a bracket twice as wide
# beyond it, up to low or high. The bracket is then narrowed to one grid
# step. Since every probe lies on bisect's grid, both searches end on the
# same value where Q worsens steadily.
proc constraint::search {probe low high start where {resolution ""} {steps ""}} {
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
    if {[catch {dict size $start}]} {
        fail "$where: the start '$start' is no dictionary"
    }
    set guess ""
    set span ""
    set slope ""
    foreach {key name} {value guess span span slope slope} {
        if {[dict exists $start $key]} {
            set $name [dict get $start $key]
        }
    }
    set count [grid $low $high $resolution]
    set spacing [expr {($high - $low) / $count}]
    set top_known 0
    set bottom_known 0
    set top_margin ""
    set bottom_margin ""
    set widened 0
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
        if {$slope ne "" && (![string is double -strict $slope] || $slope <= 0)} {
            fail "$where: the slope '$slope' is not a margin lost per second"
        }
        set centre [expr {min(max(round(($guess - $low) / $spacing), 0), $count)}]
        if {$slope eq ""} {
            set width [expr {min($span, $count)}]
            set bottom [expr {max(0, min($centre - $width / 2, $count - $width))}]
            set top [expr {$bottom + $width}]
        } else {
            lassign [reading $probe [at $low $high $count $centre] $where] pass margin
            set width [expr {max(1, $span / 2)}]
            if {$margin ne ""} {
                set zero [expr {$centre + $margin / ($slope * $spacing)}]
                set width [expr {$pass ? $centre - int(ceil($zero)) + 1 : int(ceil($zero)) - $centre}]
                set width [expr {min(max($width, 1), $count)}]
            }
            if {$pass} {
                if {$centre == 0} {
                    fail "$where: the bracket [ps $low] to [ps $high] holds no fail, since its lower end passes"
                }
                set top $centre
                set top_margin $margin
                set top_known 1
                set bottom [expr {max($top - $width, 0)}]
            } else {
                if {$centre == $count} {
                    fail "$where: the bracket [ps $low] to [ps $high] holds no pass, since its upper end fails"
                }
                set bottom $centre
                set bottom_margin $margin
                set bottom_known 1
                set top [expr {min($bottom + $width, $count)}]
            }
        }
    }

    # Move up until the upper end passes, then down until the lower end
    # fails. The first move goes to just past where the line through the
    # two margins crosses zero, where that lies beyond the end, and every
    # other doubles the bracket.
    while {!$top_known} {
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
        set next [expr {min($top + 2 * $width, $count)}]
        set zero [zero [list $bottom $bottom_margin] [list $top $top_margin]]
        if {$widened == 1 && $zero ne "" && $zero > $top} {
            set next [expr {min(int(ceil($zero)) + 1, $count)}]
        }
        set bottom_known 1
        set bottom $top
        set bottom_margin $top_margin
        set width [expr {$next - $bottom}]
        set top $next
    }
    while {!$bottom_known} {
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
        set next [expr {max($bottom - 2 * $width, 0)}]
        set zero [zero [list $top $top_margin] [list $bottom $bottom_margin]]
        if {$widened == 1 && $zero ne "" && $zero < $bottom - 1} {
            set next [expr {max(int(ceil($zero)) - 2, 0)}]
        }
        set top $bottom
        set top_margin $bottom_margin
        set width [expr {$top - $next}]
        set bottom $next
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

    set slope ""
    if {$bottom_margin ne "" && $top_margin ne ""} {
        set slope [expr {($bottom_margin - $top_margin) / $spacing}]
    }
    return [dict create value [at $low $high $count $top] slope $slope]
}

# where the line through two readings {step margin} crosses zero; empty
# where there are fewer than two, a margin is unknown or the line is flat
proc constraint::zero {args} {
    if {[llength $args] != 2} {
        return ""
    }
    lassign $args one two
    lassign $one first first_margin
    lassign $two second second_margin
    if {$first_margin eq "" || $second_margin eq "" || $first == $second || $first_margin == $second_margin} {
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
# passes: the log of Q's push-out over push_out. The push-out grows about
# exponentially as a constraint shrinks towards the flop's window, so the
# log runs nearly straight against the constraint. A Q no later than the
# settled delay, or one that did not cross, has no margin. Nor has a
# standing Q, because its glitch jumps from nothing to the whole swing
# within a picosecond or two.
proc constraint::margin {judged settled} {
    variable push_out
    if {[dict exists $judged glitch] || [dict get $judged delay] eq "" || $settled eq ""} {
        return ""
    }
    set pushed [expr {[dict get $judged delay] / $settled - 1}]
    if {$pushed <= 0} {
        return ""
    }
    return [expr {log($pushed / $push_out)}]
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
