#!/usr/bin/env tclsh
# writes the Q waveforms of this folder (criterion_*.txt) for the tests of
# the constraint criterion, as ngspice wrdata files of one vector, which
# cannot hold a comment: tclsh criterion.tcl
#
# Each runs from 0 to 3 ns at 1.8 V, with a row every 50 ps and one at
# every corner of the wave, so interpolation between rows is exact. The
# trial is watched from 0.9 ns and Q is timed from an edge at 1.0 ns whose
# settled delay is 180 ps, so Q must reach 50 % by 1.198 ns.

set vdd 1.8

# a wave of straight pieces through the points {ns volts}, flat at both ends
proc wave {points} {
    set picoseconds {}
    for {set i 0} {$i <= 60} {incr i} {
        lappend picoseconds [expr {$i * 50}]
    }
    foreach point $points {
        lappend picoseconds [expr {round([lindex $point 0] * 1000)}]
    }
    set rows {}
    foreach ps [lsort -integer -unique $picoseconds] {
        set t [expr {$ps * 1e-3}]
        set v [lindex $points end 1]
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            lassign $a t0 v0
            lassign $b t1 v1
            if {$t <= $t0} {
                set v $v0
                break
            }
            if {$t <= $t1} {
                set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend rows [format " %.10e  %.10e" [expr {$t * 1e-9}] $v]
    }
    return $rows
}

proc write {file points} {
    set channel [open [file join [file dirname [info script]] criterion_$file.txt] w]
    puts $channel [join [wave $points] \n]
    close $channel
}

# Q rises through 50 % at 1.1975 ns (197.5 ps) and at 1.1985 ns (198.5 ps)
write rise_inside [list {0 0} {1.147 0} [list 1.248 $vdd]]
write rise_outside [list {0 0} {1.148 0} [list 1.249 $vdd]]

# the same for a falling Q
write fall_inside [list [list 0 $vdd] [list 1.147 $vdd] {1.248 0}]
write fall_outside [list [list 0 $vdd] [list 1.148 $vdd] {1.249 0}]

# Q in time, then drooping to 9.5 % and to 10.5 % below its rail at the end
write end_inside [list {0 0} {1.1 0} [list 1.2 $vdd] [list 2.0 $vdd] [list 2.5 [expr {0.905 * $vdd}]]]
write end_outside [list {0 0} {1.1 0} [list 1.2 $vdd] [list 2.0 $vdd] [list 2.5 [expr {0.895 * $vdd}]]]

# Q in time, then back below 50 % and up again at 1.5 ns
write back [list {0 0} {1.1 0} [list 1.2 $vdd] [list 1.3 $vdd] {1.35 0.2} {1.45 0.2} [list 1.55 $vdd]]

# Q in time, then a dip to 61 % that never reaches 50 %
write dip [list {0 0} {1.1 0} [list 1.2 $vdd] [list 1.3 $vdd] {1.35 1.1} {1.45 1.1} [list 1.55 $vdd]]

# Q never rises
write never {{0 0} {3 0}}

# a standing Q with a bump of 9.9 % and of 10.1 % of the swing
write stand_inside [list {0 0} {1.2 0} [list 1.3 [expr {0.099 * $vdd}]] {1.4 0}]
write stand_outside [list {0 0} {1.2 0} [list 1.3 [expr {0.101 * $vdd}]] {1.4 0}]

# Q at 30 % before the trial, which the set-up should have left at 0
write unset [list [list 0 [expr {0.3 * $vdd}]] [list 0.95 [expr {0.3 * $vdd}]] {0.96 0} {1.147 0} [list 1.248 $vdd]]
