# the groups of a flip-flop with a clear: clock-to-Q and clear-to-Q tables,
# leakage in every stored state, and one group for each constraint

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] constraint.tcl]
source [file join [file dirname [info script]] point.tcl]

namespace eval flop {
    # edges that set a state up, and the time after each: an edge of the
    # clock or the clear can switch Q, which takes up to 0.5 ns at
    # ss_n40C_1v60
    variable quick 50e-12
    variable spacing 0.4e-9
    variable switching 1e-9
    variable gap 50e-12
    variable settle_floor 0.5e-9
    variable output_floor 1e-9
    variable settle_time_constants 6
    variable settle_tolerance 0.01

    # a constraint trial runs this long after its last edge
    variable settle 1e-9
    # a constraint met this amply gives the settled delay
    variable far 2e-9
    variable bracket {-0.5e-9 1e-9}
    variable pulse_bracket {0 1e-9}
    # grid steps across the first bracket of a search that starts from the
    # plane through three neighbours, and of one that starts from a lone
    # neighbour or from zero
    variable plane_span 2
    variable neighbour_span 32

    # Each group names its two edges, the second the constraint after the
    # first. A trial starts from the levels given and takes the set-up edges
    # at the quick slew, then the two edges. Q must then end at expected,
    # timed from the edge that timed names (0 or 1), or stand at expected
    # where timed is empty. A group of several cases takes the greatest.
    variable kinds {
        setup_rise {
            edges {{D rise constrained} {CLK rise related}}
            cases {{start {CLK 0 D 0 RESET_B 0} set_up {{RESET_B rise}} expected 1 timed 1}}
        }
        setup_fall {
            edges {{D fall constrained} {CLK rise related}}
            cases {{start {CLK 0 D 1 RESET_B 1} set_up {{CLK rise} {CLK fall}} expected 0 timed 1}}
        }
        hold_rise {
            edges {{CLK rise related} {D rise constrained}}
            cases {{start {CLK 0 D 1 RESET_B 1} set_up {{CLK rise} {CLK fall} {D fall}} expected 0 timed 0}}
        }
        hold_fall {
            edges {{CLK rise related} {D fall constrained}}
            cases {{start {CLK 0 D 1 RESET_B 0} set_up {{RESET_B rise}} expected 1 timed 0}}
        }
        recovery {
            edges {{RESET_B rise constrained} {CLK rise related}}
            cases {{start {CLK 0 D 1 RESET_B 0} set_up {} expected 1 timed 1}}
        }
        removal {
            edges {{CLK rise related} {RESET_B rise constrained}}
            cases {{start {CLK 0 D 1 RESET_B 0} set_up {} expected 0 timed {}}}
        }
        clock_high {
            edges {{CLK rise related} {CLK fall related}}
            cases {
                {name "Q rising" start {CLK 0 D 1 RESET_B 0} set_up {{RESET_B rise}} expected 1 timed 0}
                {name "Q falling" start {CLK 0 D 1 RESET_B 1} set_up {{CLK rise} {CLK fall} {D fall}} expected 0 timed 0}
            }
        }
        clock_low {
            edges {{CLK fall related} {CLK rise related}}
            cases {
                {name "Q rising" start {CLK 0 D 0 RESET_B 0} set_up {{RESET_B rise} {CLK rise} {D rise}} expected 1 timed 1}
                {name "Q falling" start {CLK 0 D 1 RESET_B 1} set_up {{CLK rise} {D fall}} expected 0 timed 1}
            }
        }
        reset_low {
            edges {{RESET_B fall related} {RESET_B rise related}}
            cases {
                {name "CLK low" start {CLK 0 D 1 RESET_B 1} set_up {{CLK rise} {CLK fall}} expected 0 timed 0}
                {name "CLK high" start {CLK 0 D 1 RESET_B 1} set_up {{CLK rise}} expected 0 timed 0}
            }
        }
    }
}

proc flop::fail {message} {
    return -code error -errorcode {FLOP} $message
}

proc flop::greatest {values} {
    if {![llength $values]} {
        fail "no value to choose from"
    }
    set found [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value > $found} {
            set found $value
        }
    }
    return $found
}

proc flop::kind {group} {
    variable kinds
    if {![dict exists $kinds $group]} {
        fail "unknown constraint group '$group'"
    }
    return [dict get $kinds $group]
}

# a pulse has both its edges on one pin
proc flop::is_pulse {group} {
    set edges [dict get [kind $group] edges]
    return [expr {[lindex $edges 0 0] eq [lindex $edges 1 0]}]
}

# the least load of the output's index, at which every constraint is found
proc flop::constraint_load {cell} {
    set description [cells::get $cell]
    set output [dict get $description storage output]
    return [expr {[lindex [cells::loads [dict get $description outputs $output max_load]] 0] * 1e-12}]
}

# the time to leave after a set-up edge
proc flop::wait {cell pin sense} {
    variable spacing
    variable switching
    set storage [dict get [cells::get $cell] storage]
    if {($pin eq [dict get $storage clock] && $sense eq "rise") || ($pin eq [dict get $storage clear] && $sense eq "fall")} {
        return $switching
    }
    return $spacing
}

# the sources of one trial, as {sources {pin pairs} watch timed stop}:
# slews holds the slew of the related and the constrained edge in seconds
proc flop::trial {cell corner shapes case edges slews value} {
    variable quick
    variable spacing
    variable settle
    set vdd [dict get $corner vdd]
    set events {}
    set time $spacing
    foreach step [dict get $case set_up] {
        lappend events [list {*}$step $time $quick]
        set time [expr {$time + [wait $cell {*}$step]}]
    }

    # the two edges, the earlier starting once the set-up has settled
    set offsets [list 0.0 $value]
    set earliest ""
    foreach edge $edges offset $offsets {
        set slew [dict get $slews [lindex $edge 2]]
        set lead [lindex [waveform::lead [dict get $shapes [lindex $edge 1]] $slew] 0]
        set begin [expr {$offset - $lead}]
        if {$earliest eq "" || $begin < $earliest} {
            set earliest $begin
        }
    }
    set watch $time
    set shift [expr {$watch - $earliest}]
    set middles {}
    set last 0.0
    foreach edge $edges offset $offsets {
        lassign $edge pin sense kind
        set slew [dict get $slews $kind]
        set middle [expr {$offset + $shift}]
        lappend middles $middle
        lappend events [list $pin $sense $middle $slew]
        set tail [lindex [waveform::lead [dict get $shapes $sense] $slew] 1]
        set last [expr {max($last, $middle + $tail)}]
    }

    set sources {}
    dict for {pin level} [dict get $case start] {
        set own {}
        foreach event [lsort -real -index 2 $events] {
            lassign $event name sense middle slew
            if {$name eq $pin} {
                lappend own [list $sense $middle $slew]
            }
        }
        dict set sources $pin [waveform::summed $shapes 0 $vdd $level $own]
    }
    set timed [dict get $case timed]
    set result [dict create sources $sources watch $watch stop [expr {$last + $settle}] timed ""]
    if {$timed ne ""} {
        dict set result timed [lindex $middles $timed]
    }
    return $result
}

# run one trial in the session and judge Q; settled is empty in the run
# that measures it
proc flop::run_trial {session folder cell corner shapes case edges slews value settled} {
    set vdd [dict get $corner vdd]
    set trial [trial $cell $corner $shapes $case $edges $slews $value]
    set commands {}
    dict for {pin pairs} [dict get $trial sources] {
        lappend commands "alter @v[string tolower $pin]\[pwl\] = \[ $pairs \]"
    }
    set begin [expr {[dict get $trial watch] - 0.1e-9}]
    lappend commands "tran 1p [format %.12g [dict get $trial stop]] [format %.12g $begin] [format %.6g $spice::max_step]"
    lappend commands "wrdata step.txt v([char::node [dict get [cells::get $cell] storage output]])" "destroy all"
    set path [file join $folder step.txt]
    file delete $path
    spice::ask $session $commands
    lassign [measure::read_wrdata $path 1] time wave
    if {[lindex $time end] < [dict get $trial stop] - 1e-12} {
        fail "the trial ends at [constraint::ps [lindex $time end]], before [constraint::ps [dict get $trial stop]]"
    }
    return [constraint::judge $time $wave $vdd [dict get $case expected] [dict get $trial watch] [dict get $trial timed] $settled]
}

# a trial's verdict and its margin
proc flop::probe {session folder cell corner shapes case edges slews settled value} {
    set judged [run_trial $session $folder $cell $corner $shapes $case $edges $slews $value $settled]
    return [list [dict get $judged pass] [constraint::margin $judged $settled]]
}

# the slews of the constrained edge of a group, ns: a D edge of a flop whose
# D a tap drives in the column takes its index from the slew of that edge
# in the column, read from the delay results of the corner's folder, where
# the Verilog writer reads the table; every other edge the constraint slews
proc flop::constrained_slews {cell group folder} {
    set description [cells::get $cell]
    set constrained [lsearch -inline -index 2 [dict get [kind $group] edges] constrained]
    if {$constrained eq "" || ![dict exists $description column driver]} {
        return $cells::constraint_slews
    }
    lassign $constrained pin sense
    if {$pin ne [dict get $description storage data]} {
        return $cells::constraint_slews
    }
    set slews [point::data_slews $folder [dict get $description column driver]]
    set slew [dict get $slews $sense]
    set least [lindex $cells::data_slews 0]
    set greatest [lindex $cells::data_slews end]
    if {$slew <= $least || $slew >= $greatest} {
        fail "the column's D $sense slew $slew ns lies outside $least to $greatest ns"
    }
    return [point::with $cells::data_slews [list $slew]]
}

# the points of a group: {constrained related} slews in ns, or related only
proc flop::points {group {constrained_slews ""}} {
    if {$constrained_slews eq ""} {
        set constrained_slews $cells::constraint_slews
    }
    set points {}
    if {[is_pulse $group]} {
        foreach related $cells::constraint_slews {
            lappend points [list $related $related]
        }
        return $points
    }
    foreach constrained $constrained_slews {
        foreach related $cells::constraint_slews {
            lappend points [list $constrained $related]
        }
    }
    return $points
}

# the place of a search in its table as {case row column}: a table's entries
# by constrained and related slew, a pulse's by slew and case
proc flop::entry {group point case} {
    if {[is_pulse $group]} {
        return [list 0 $point $case]
    }
    set count [llength $cells::constraint_slews]
    return [list $case [expr {$point / $count}] [expr {$point % $count}]]
}

# the value that a search starts from and the span of its first bracket:
# the plane through the three neighbours found before it, else the one
# neighbour in its row or column, else zero, within 0.6 ns of which every
# constraint of the flop lies
proc flop::guess {searched entry} {
    variable plane_span
    variable neighbour_span
    lassign $entry case row column
    set left [list $case $row [expr {$column - 1}]]
    set up [list $case [expr {$row - 1}] $column]
    set diagonal [list $case [expr {$row - 1}] [expr {$column - 1}]]
    if {[dict exists $searched $left] && [dict exists $searched $up] && [dict exists $searched $diagonal]} {
        return [dict create value [expr {[dict get $searched $left] + [dict get $searched $up] - [dict get $searched $diagonal]}] \
            span $plane_span]
    }
    foreach neighbour [list $left $up] {
        if {[dict exists $searched $neighbour]} {
            return [dict create value [dict get $searched $neighbour] span $neighbour_span]
        }
    }
    return [dict create value 0 span $neighbour_span]
}

proc flop::constraint_group {cell group corner folder} {
    variable far
    set kind [kind $group]
    set pulse [is_pulse $group]
    set edges [dict get $kind edges]
    set shapes [waveform::shapes [waveform::built [dict get $corner name]]]
    set constrained_slews [constrained_slews $cell $group [file join $spice::root build char [dict get $corner name]]]
    set load [constraint_load $cell]
    set output [string tolower [dict get [cells::get $cell] storage output]]
    set lines [char::circuit $cell $corner "foxtdc characterisation: $cell $group at [dict get $corner name]"]
    lappend lines ".option noinit" ".end"
    set session [spice::open_session $folder [join $lines \n]]

    set status [catch {
        spice::ask $session [list "alter c$output = $load"]
        set values {}
        set details {}
        set searched {}
        set slope ""
        set index 0
        foreach point [points $group $constrained_slews] {
            lassign $point constrained related
            set slews [dict create constrained [expr {$constrained * 1e-9}] related [expr {$related * 1e-9}]]
            set related_pin [lindex [lsearch -inline -index 2 $edges related] 0]
            set place "$cell $group at [dict get $corner name], "
            if {$pulse} {
                append place "$related_pin slew $related ns"
            } else {
                set constrained_pin [lindex [lsearch -inline -index 2 $edges constrained] 0]
                append place "$constrained_pin slew $constrained ns, $related_pin slew $related ns"
            }
            set found_by_case {}
            set number 0
            foreach case [dict get $kind cases] {
                set where $place
                if {[dict exists $case name]} {
                    append where " ([dict get $case name])"
                }
                set settled ""
                if {[dict get $case timed] ne ""} {
                    if {[catch {run_trial $session $folder $cell $corner $shapes $case $edges $slews $far ""} reference]} {
                        fail "$where, settled run: $reference"
                    }
                    if {![dict get $reference pass]} {
                        fail "$where: Q does not end at [dict get $case expected] with the inputs long settled"
                    }
                    set settled [dict get $reference delay]
                }
                set bracket [expr {$pulse ? $flop::pulse_bracket : $flop::bracket}]
                set entry [entry $group $index $number]
                set start [guess $searched $entry]
                if {$slope ne ""} {
                    dict set start slope $slope
                }
                if {[catch {constraint::search [list flop::probe $session $folder $cell $corner $shapes $case $edges $slews $settled] \
                        {*}$bracket $start $where} result]} {
                    if {[string match "$where*" $result]} {
                        fail $result
                    }
                    fail "$where: $result"
                }
                set found [dict get $result value]
                if {[dict get $result slope] ne ""} {
                    set slope [dict get $result slope]
                }
                dict set searched $entry $found
                lappend details [dict create point $point expected [dict get $case expected] settled $settled value $found]
                lappend found_by_case $found
                incr number
            }
            lappend values [expr {[greatest $found_by_case] * 1e9}]
            incr index
        }
    } message options]
    set closed [catch {spice::close_session $session} closing]
    if {$status} {
        return -options $options $message
    }
    if {$closed} {
        fail "$cell $group at [dict get $corner name]: $closing"
    }

    set result [dict create cell $cell corner [dict get $corner name] group $group load [expr {$load * 1e12}] \
        slews $cells::constraint_slews details $details]
    if {$pulse} {
        dict set result values $values
    } else {
        dict set result constrained_slews $constrained_slews
        set rows {}
        set count [llength $cells::constraint_slews]
        for {set i 0} {$i < [llength $constrained_slews]} {incr i} {
            lappend rows [lrange $values [expr {$count * $i}] [expr {$count * $i + $count - 1}]]
        }
        dict set result values $rows
    }
    return $result
}

# the runs of the delay groups: from the start levels, edges {pin sense
# slew settle}, where slew is "table" for the slew of the point, "fast"
# for the least of the index and "pin" for the slew at which a pin's
# capacitance is taken, and settle is "output" after an edge that
# switches Q; levels gives Q once each edge has settled, arcs the edges
# that are timed and charges the edges whose charge gives a capacitance.
# The clock's arc and the clear's each need two edges of Q, so they run as
# two jobs to keep each near half a minute.
namespace eval flop {
    variable runs {
        delay {
            start {CLK 0 D 1 RESET_B 0}
            edges {
                {RESET_B rise fast short}
                {CLK rise table output}
                {CLK fall pin short}
                {D fall pin short}
                {CLK rise table output}
                {D rise pin short}
            }
            levels {0 1 1 1 0 0}
            arcs {1 rise 4 fall}
            charges {1 CLK rise 2 CLK fall 5 D rise 3 D fall}
        }
        clear {
            start {CLK 0 D 1 RESET_B 1}
            edges {
                {CLK rise fast output}
                {RESET_B fall table output}
                {RESET_B rise pin short}
            }
            levels {1 0 0}
            arcs {1 fall}
            charges {2 RESET_B rise 1 RESET_B fall}
        }
    }
}

proc flop::run_of {group} {
    variable runs
    if {![dict exists $runs $group]} {
        fail "unknown delay group '$group'"
    }
    return [dict get $runs $group]
}

# the times of a delay run at one slew and load: for every edge its
# window {start middle end slew}, and the stop
proc flop::delay_layout {group shapes ohms slew load} {
    variable gap
    variable settle_floor
    variable output_floor
    variable settle_time_constants
    set fast [expr {[lindex $cells::slews 0] * 1e-9}]
    set time 0.0
    set windows {}
    foreach edge [dict get [run_of $group] edges] {
        lassign $edge pin sense kind after
        switch -- $kind {
            table { set edge_slew $slew }
            pin { set edge_slew [expr {[lindex $cells::slews $cells::capacitance_slew] * 1e-9}] }
            default { set edge_slew $fast }
        }
        lassign [waveform::lead [dict get $shapes $sense] $edge_slew] lead tail
        set start [expr {$time + $gap}]
        set middle [expr {round(($start + $lead) * 1e15) * 1e-15}]
        set settle [expr {$after eq "output" ? $output_floor + $settle_time_constants * $ohms * $load : $settle_floor}]
        set end [expr {round(($middle + $tail + $settle) * 1e15) * 1e-15}]
        lappend windows [list $start $middle $end $edge_slew]
        set time $end
    }
    return [dict create windows $windows stop $time]
}

proc flop::delay_group {cell group corner folder} {
    set vdd [dict get $corner vdd]
    set description [cells::get $cell]
    set output [dict get $description storage output]
    set properties [dict get $description outputs $output]
    set loads [cells::loads [dict get $properties max_load]]
    set shapes [waveform::shapes [waveform::built [dict get $corner name]]]
    set run [run_of $group]
    set lines [char::circuit $cell $corner "foxtdc characterisation: $cell $group at [dict get $corner name]"]
    lappend lines ".control"
    set probes [list v([char::node $output]) i(vvpwr)]
    foreach input [dict get $description inputs] {
        lappend probes i(v[char::node $input])
    }
    set plan {}
    set s 0
    foreach slew $cells::slews {
        set l 0
        foreach load $loads {
            set layout [delay_layout $group $shapes [dict get $properties ohms] [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
            dict for {pin level} [dict get $run start] {
                set own {}
                foreach edge [dict get $run edges] window [dict get $layout windows] {
                    if {[lindex $edge 0] eq $pin} {
                        lappend own [list [lindex $edge 1] [lindex $window 1] [lindex $window 3]]
                    }
                }
                lappend lines "alter @v[char::node $pin]\[pwl\] = \[ [waveform::summed $shapes 0 $vdd $level $own] \]"
            }
            set file "${group}_${s}_${l}.txt"
            lappend lines "alter c[char::node $output] = [expr {$load * 1e-12}]"
            lappend lines "tran 1p [format %.15g [dict get $layout stop]] 0 [format %.6g $spice::max_step]"
            lappend lines "wrdata $file [join $probes]"
            lappend lines "destroy all"
            lappend plan [dict create file $file slew $s load $l layout $layout load_f [expr {$load * 1e-12}]]
            incr l
        }
        incr s
    }
    lappend lines "echo foxtdc run complete" ".endc" ".end"
    spice::run $folder [join $lines \n]
    return [delay_tables $cell $group $corner $folder $plan]
}

# every figure of one delay run: for each timed edge of Q its delay,
# transition and energy, and for each input edge its charge over swing
proc flop::delay_point {group folder run inputs vdd} {
    variable settle_tolerance
    set columns [measure::read_wrdata [file join $folder [dict get $run file]] [expr {2 + [llength $inputs]}]]
    lassign $columns time q supply
    set sources {}
    foreach input $inputs wave [lrange $columns 3 end] {
        dict set sources $input $wave
    }
    set layout [dict get $run layout]
    set stop [dict get $layout stop]
    if {[lindex $time end] < $stop - 1e-12} {
        fail "the run ends at [format %.4g [lindex $time end]] s, before [format %.4g $stop] s"
    }
    set windows {}
    foreach window [dict get $layout windows] {
        lset window 2 [expr {min([lindex $window 2], [lindex $time end])}]
        lappend windows $window
    }
    set tolerance [expr {$settle_tolerance * $vdd}]
    set description [run_of $group]

    # Q at its rail once each edge has settled
    foreach window $windows level [dict get $description levels] {
        lassign $window start middle end
        measure::settled $time $q [expr {$level * $vdd}] $tolerance [expr {$end - $flop::gap}] $end
    }

    set result [dict create]
    foreach {index sense} [dict get $description arcs] {
        lassign [lindex $windows $index] start middle end
        set edge [measure::edge $time $q 0 $vdd $sense $start]
        dict set result ${sense}_delay [expr {[dict get $edge middle] - $middle}]
        dict set result ${sense}_transition [dict get $edge transition]
        set standing [measure::at $time $supply $end]
        set energy [expr {-$vdd * ([measure::integral $time $supply $start $end] - $standing * ($end - $start))}]
        if {$sense eq "rise"} {
            set energy [expr {$energy - [dict get $run load_f] * $vdd * $vdd}]
        }
        dict set result ${sense}_energy $energy
    }
    foreach {index pin sense} [dict get $description charges] {
        lassign [lindex $windows $index] start middle end
        set charge [expr {-[measure::integral $time [dict get $sources $pin] $start $middle]}]
        dict set result ${pin}_$sense [expr {($sense eq "rise" ? $charge : -$charge) / (0.5 * $vdd)}]
    }
    return $result
}

# the arc of a delay group, from the clock (delay) or the clear, and the
# capacitance of the pins whose edges it ran
proc flop::delay_tables {cell group corner folder plan} {
    set vdd [dict get $corner vdd]
    set description [cells::get $cell]
    set output [dict get $description storage output]
    set values {}
    foreach run $plan {
        if {[catch {delay_point $group $folder $run [dict get $description inputs] $vdd} point]} {
            fail "$cell $group [dict get $corner name], slew [lindex $cells::slews [dict get $run slew]] ns,\
                load index [dict get $run load]: $point"
        }
        dict for {name value} $point {
            dict lappend values $name $value
        }
    }
    set tables {}
    dict for {name list} $values {
        set rows {}
        for {set i 0} {$i < 7} {incr i} {
            lappend rows [lrange $list [expr {7 * $i}] [expr {7 * $i + 6}]]
        }
        dict set tables $name $rows
    }
    set loads [cells::loads [dict get $description outputs $output max_load]]
    if {$group eq "delay"} {
        set arc [dict create input [dict get $description storage clock] output $output type rising_edge sense non_unate loads $loads]
    } else {
        set arc [dict create input [dict get $description storage clear] output $output type clear sense positive_unate loads $loads]
    }
    foreach {index sense} [dict get [run_of $group] arcs] {
        dict set arc cell_$sense [char::scale [dict get $tables ${sense}_delay] 1e9]
        dict set arc ${sense}_transition [char::scale [dict get $tables ${sense}_transition] 1e9]
        dict set arc ${sense}_power [char::scale [dict get $tables ${sense}_energy] 1e12]
    }

    set pins {}
    foreach {index pin sense} [dict get [run_of $group] charges] {
        dict set pins $pin $sense [expr {[lindex [dict get $tables ${pin}_$sense] $cells::capacitance_slew 0] * 1e12}]
    }
    return [dict create cell $cell corner [dict get $corner name] group $group slews $cells::slews \
        arcs [list $arc] pins $pins]
}

# every stored state: each input level, and Q where the clear allows both
proc flop::leakage_states {cell} {
    set description [cells::get $cell]
    set clear [dict get $description storage clear]
    set output [dict get $description storage output]
    set states {}
    foreach state [cells::states [dict get $description inputs]] {
        foreach level [expr {[dict get $state $clear] ? {0 1} : {0}}] {
            lappend states [dict merge $state [list $output $level]]
        }
    }
    return $states
}

# edges that leave the flop in a state: the clock takes Q's level, then
# the clock, data and clear move to theirs
proc flop::leakage_edges {cell state} {
    variable spacing
    variable quick
    set description [cells::get $cell]
    set clock [dict get $description storage clock]
    set data [dict get $description storage data]
    set clear [dict get $description storage clear]
    set q [dict get $state [dict get $description storage output]]
    set start [dict create $clock 0 $data $q $clear 1]
    set steps [list [list $clock rise]]
    if {![dict get $state $clock]} {
        lappend steps [list $clock fall]
    }
    if {[dict get $state $data] != $q} {
        lappend steps [list $data [expr {$q ? "fall" : "rise"}]]
    }
    if {![dict get $state $clear]} {
        lappend steps [list $clear fall]
    }
    set edges {}
    set time $spacing
    foreach step $steps {
        lappend edges [list {*}$step $time $quick]
        set time [expr {$time + [wait $cell {*}$step]}]
    }
    return [dict create start $start edges $edges stop [expr {$time + $spacing}]]
}

# static power from VPWR in every stored state: a transient leaves each copy
# of the cell in its state, and an operating point started from the node
# voltages at its end gives the leakage
proc flop::leakage_group {cell corner folder} {
    set vdd [dict get $corner vdd]
    set description [cells::get $cell]
    set output [dict get $description storage output]
    set shapes [waveform::shapes [waveform::built [dict get $corner name]]]
    set ports [char::ports $cell]
    set states [leakage_states $cell]

    # wrnodev leaves out nodes whose names hold a #, as Magic's do
    set netlist [file join $folder $cell.spice]
    files::write $netlist [string map {# _h} [files::read [spice::netlist $cell] "extracted netlist"]]

    set instance "xdut"
    foreach port $ports {
        append instance " [char::node $port]"
    }
    set load [constraint_load $cell]
    foreach phase {transient point} {
        set lines [list "* foxtdc characterisation: $cell leakage $phase at [dict get $corner name]" [spice::header $corner [spice::models]]]
        lappend lines ".include $netlist"
        set index 0
        set stop 0
        foreach state $states {
            set plan [leakage_edges $cell $state]
            set stop [expr {max($stop, [dict get $plan stop])}]
            lappend lines ".subckt state$index" "vvpwr vpwr 0 $vdd" "vvgnd vgnd 0 0"
            dict for {pin level} [dict get $plan start] {
                if {$phase eq "transient"} {
                    set own {}
                    foreach edge [dict get $plan edges] {
                        if {[lindex $edge 0] eq $pin} {
                            lappend own [lrange $edge 1 end]
                        }
                    }
                    lappend lines "v[char::node $pin] [char::node $pin] 0 pwl([waveform::summed $shapes 0 $vdd $level $own])"
                } else {
                    lappend lines "v[char::node $pin] [char::node $pin] 0 [expr {[dict get $state $pin] ? $vdd : 0}]"
                }
            }
            lappend lines "c[char::node $output] [char::node $output] 0 $load" "$instance $cell" ".ends" "x$index state$index"
            incr index
        }
        if {$phase eq "transient"} {
            lappend lines ".control" "tran 1p [format %.12g $stop] 0 [format %.6g $spice::max_step]" "wrnodev nodes.txt"
        } else {
            # with abstol 1e-18 ss_n40C_1v60 fell back to gmin stepping,
            # which starts afresh and loses the stored states
            lappend lines ".option gmin=1e-15 abstol=1e-15"
            foreach {- node volts} [regexp -all -inline -line {^\.ic v\((x\d+\.[^)\s]+)\) = (\S+)$} [files::read [file join $folder nodes.txt] "node voltages"]] {
                lappend lines ".nodeset v($node)=$volts"
            }
            lappend lines ".control" "op"
            for {set i 0} {$i < $index} {incr i} {
                lappend lines "let leak$i = -$vdd*i(v.x$i.vvpwr)" "print leak$i" "let out$i = v(x$i.[char::node $output])" "print out$i"
            }
        }
        lappend lines "echo foxtdc run complete" ".endc" ".end"
        set log [spice::run [file join $folder $phase] [join $lines \n]]
        if {$phase eq "transient"} {
            file rename -force [file join $folder $phase nodes.txt] [file join $folder nodes.txt]
        }
    }
    set text [spice::check_log $log]
    held "$cell [dict get $corner name] leakage" $text
    return [leakage_tables $cell $corner $states $text]
}

# an operating point that needed gmin or source stepping started afresh,
# so the states it holds are not those of the transient
proc flop::held {where text} {
    if {[regexp -line {^.*(gmin|source) stepping.*$} $text line]} {
        fail "$where: the operating point did not converge from the stored states ([string trim $line])"
    }
    return 1
}

proc flop::leakage_tables {cell corner states text} {
    set vdd [dict get $corner vdd]
    set output [dict get [cells::get $cell] storage output]
    set result [dict create cell $cell corner [dict get $corner name] group leakage states {}]
    set index 0
    foreach state $states {
        set where "$cell [dict get $corner name] leakage in state [cells::when $state]"
        if {[catch {spice::values $text [list leak$index out$index]} values]} {
            fail "$where: $values"
        }
        set want [dict get $state $output]
        set level [dict get $values out$index]
        if {abs($level - ($want ? $vdd : 0)) > 0.1 * $vdd} {
            fail "$where: $output is [format %.3f $level] V, the state holds $want"
        }
        set watts [char::leakage_value [dict get $values leak$index] $where]
        dict lappend result states [dict create when [cells::when $state] value [expr {$watts * 1e9}]]
        incr index
    }
    return $result
}
