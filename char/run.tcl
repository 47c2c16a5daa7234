#!/usr/bin/env tclsh
# one group of arcs of one cell at one corner: tclsh char/run.tcl CELL GROUP CORNER OUT

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] flop.tcl]
source [file join [file dirname [info script]] point.tcl]

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable gap 50e-12
    variable settle_floor 0.5e-9
    variable settle_time_constants 6
    variable settle_tolerance 0.01
    variable leakage_floor 1e-15
}

proc char::fail {message} {
    return -code error -errorcode {CHAR} $message
}

# port order of the extracted subcircuit
proc char::ports {cell} {
    set path [spice::netlist $cell]
    set text [files::read $path "extracted netlist"]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        fail "$cell: no .subckt line in [file tail $path]"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc char::node {port} {
    return [string tolower $port]
}

# a control line that holds an input source at volts
proc char::hold {pin volts} {
    return "alter @v[node $pin]\[pwl\] = \[ 0 $volts 1 $volts \]"
}

# circuit around the cell: supplies, a source on every input, a load on
# every output; sources and loads are altered run by run
proc char::circuit {cell corner title} {
    set vdd [dict get $corner vdd]
    set description [cells::get $cell]
    set ports [ports $cell]
    foreach port [concat [dict get $description inputs] [dict keys [dict get $description outputs]] VPWR VGND] {
        if {$port ni $ports} {
            fail "$cell: port $port is not in the extracted netlist"
        }
    }
    if {[llength $ports] != [llength [dict get $description inputs]] + [dict size [dict get $description outputs]] + 2} {
        fail "$cell: the extracted netlist has ports [join $ports { }], the characteriser knows others"
    }
    set lines [list "* $title" [spice::header $corner [spice::models]] ".include [spice::netlist $cell]"]
    lappend lines "vvpwr vpwr 0 $vdd" "vvgnd vgnd 0 0"
    foreach input [dict get $description inputs] {
        lappend lines "v[node $input] [node $input] 0 pwl(0 0 1 0)"
    }
    foreach output [dict keys [dict get $description outputs]] {
        lappend lines "c[node $output] [node $output] 0 1f"
    }
    set instance "xdut"
    foreach port $ports {
        append instance " [node $port]"
    }
    lappend lines "$instance $cell"
    return $lines
}

# the runs of one arc and side state: input up then down, at each point
# {slew load} (ns, pF); returns {runs plan} where plan says what each run
# file holds
proc char::delay_runs {cell corner shapes arc side prefix points} {
    variable gap
    variable settle_floor
    variable settle_time_constants
    set vdd [dict get $corner vdd]
    set description [cells::get $cell]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set properties [dict get $description outputs $output]
    set commands {}
    set plan {}
    foreach pin [dict keys $side] {
        lappend commands [hold $pin [expr {[dict get $side $pin] ? $vdd : 0}]]
    }
    set number 0
    foreach point $points {
        lassign $point slew load
        set slew_s [expr {$slew * 1e-9}]
        lassign [waveform::lead [dict get $shapes rise] $slew_s] lead_rise tail_rise
        lassign [waveform::lead [dict get $shapes fall] $slew_s] lead_fall tail_fall
        set load_f [expr {$load * 1e-12}]
        set settle [expr {$settle_floor + $settle_time_constants * [dict get $properties ohms] * $load_f}]
        set first [expr {$gap + $lead_rise}]
        set second [expr {$first + $tail_rise + $settle + $gap + $lead_fall}]
        set stop [expr {$second + $tail_fall + $settle}]
        foreach name {first second stop} {
            set $name [expr {round([set $name] * 1e15) * 1e-15}]
        }
        set pairs [waveform::pairs $shapes 0 $vdd 0 [list [list rise $first $slew_s] [list fall $second $slew_s]]]
        set file "${prefix}_$number.txt"
        lappend commands "alter @v[node $input]\[pwl\] = \[ $pairs \]"
        foreach other [dict keys [dict get $description outputs]] {
            lappend commands "alter c[node $other] = $load_f"
        }
        lappend commands "tran 1p [format %.15g $stop] 0 [format %.6g $spice::max_step]"
        lappend commands "wrdata $file v([node $input]) v([node $output]) i(vvpwr) i(v[node $input])"
        lappend commands "destroy all"
        lappend plan [dict create file $file slew $slew load $load first $first second $second stop $stop \
            lead_rise $lead_rise lead_fall $lead_fall load_f $load_f]
        incr number
    }
    return [list $commands $plan]
}

# measure one run file of an arc
proc char::delay_point {folder run sense vdd} {
    variable settle_tolerance
    variable gap
    lassign [measure::read_wrdata [file join $folder [dict get $run file]] 4] time input output supply source
    dict with run {}
    if {[lindex $time end] < $stop - 1e-12} {
        fail "the run ends at [format %.4g [lindex $time end]] s, before [format %.4g $stop] s"
    }
    set stop [lindex $time end]
    set in_rise [measure::cross $time $input [expr {0.5 * $vdd}] rise 0]
    set in_fall [measure::cross $time $input [expr {0.5 * $vdd}] fall $in_rise]
    set out_first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set out_second [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
    set start_level [expr {$sense eq "positive_unate" ? 0.0 : $vdd}]
    set end_first [expr {$second - $lead_fall}]
    set tolerance [expr {$settle_tolerance * $vdd}]

    measure::settled $time $output $start_level $tolerance 0 [expr {$first - $lead_rise}]
    set one [measure::edge $time $output 0 $vdd $out_first [expr {$first - $lead_rise}]]
    measure::settled $time $output [expr {$vdd - $start_level}] $tolerance [expr {$end_first - $gap}] $end_first
    set two [measure::edge $time $output 0 $vdd $out_second $end_first]
    measure::settled $time $output $start_level $tolerance [expr {$stop - $gap}] $stop

    # supply energy of each edge, less what stays flowing once settled
    set window_one [list [expr {$first - $lead_rise}] $end_first]
    set window_two [list $end_first $stop]
    set energy {}
    set charge {}
    foreach window [list $window_one $window_two] middle [list $in_rise $in_fall] {
        lassign $window t1 t2
        set standing [measure::at $time $supply $t2]
        set drawn [expr {-$vdd * ([measure::integral $time $supply $t1 $t2] - $standing * ($t2 - $t1))}]
        lappend energy $drawn
        lappend charge [expr {-[measure::integral $time $source $t1 $middle]}]
    }
    set load_energy [expr {$load_f * $vdd * $vdd}]
    if {$out_first eq "rise"} {
        set rise_energy [expr {[lindex $energy 0] - $load_energy}]
        set fall_energy [lindex $energy 1]
    } else {
        set rise_energy [expr {[lindex $energy 1] - $load_energy}]
        set fall_energy [lindex $energy 0]
    }
    set result [dict create]
    dict set result [expr {$out_first eq "rise" ? "cell_rise" : "cell_fall"}] [expr {[dict get $one middle] - $in_rise}]
    dict set result [expr {$out_first eq "rise" ? "rise_transition" : "fall_transition"}] [dict get $one transition]
    dict set result [expr {$out_second eq "rise" ? "cell_rise" : "cell_fall"}] [expr {[dict get $two middle] - $in_fall}]
    dict set result [expr {$out_second eq "rise" ? "rise_transition" : "fall_transition"}] [dict get $two transition]
    dict set result rise_power $rise_energy
    dict set result fall_power $fall_energy
    dict set result rise_capacitance [expr {[lindex $charge 0] / (0.5 * $vdd)}]
    dict set result fall_capacitance [expr {-[lindex $charge 1] / (0.5 * $vdd)}]
    return $result
}

# per table entry, the side state with the greatest delay; its slew and
# energy go with it
proc char::slowest {by_side} {
    if {![llength $by_side]} {
        fail "no side state to choose from"
    }
    set merged [lindex $by_side 0]
    foreach tables [lrange $by_side 1 end] {
        foreach {delay companions} {cell_rise {rise_transition rise_power} cell_fall {fall_transition fall_power}} {
            set rows [llength [dict get $merged $delay]]
            for {set i 0} {$i < $rows} {incr i} {
                set columns [llength [lindex [dict get $merged $delay] $i]]
                for {set j 0} {$j < $columns} {incr j} {
                    if {[lindex [dict get $tables $delay] $i $j] > [lindex [dict get $merged $delay] $i $j]} {
                        foreach key [list $delay {*}$companions] {
                            set table [dict get $merged $key]
                            lset table $i $j [lindex [dict get $tables $key] $i $j]
                            dict set merged $key $table
                        }
                    }
                }
            }
        }
    }
    return $merged
}

proc char::delay_group {cell corner folder} {
    set arcs [cells::arcs $cell]
    if {![llength $arcs]} {
        fail "$cell has no arc for a delay group"
    }
    set slews $cells::slews
    set loads [output_loads $cell]
    set result [delay_pass $cell $corner [file join $folder grid] $arcs [grid $slews $loads] $slews $loads]
    set description [cells::get $cell]
    if {![dict exists $description column receivers]} {
        return [dict remove $result runs]
    }
    # the entries at the column's point, from the grid's tables
    set receivers [dict get $description column receivers]
    set results [dict create $cell $result]
    foreach {other pin} $receivers {
        if {$other ne $cell} {
            dict set results $other [point::result [file join $spice::root build char [dict get $corner name] $other.delay]]
        }
    }
    set column [point::column $result $receivers $results]
    set added_slews [lmap edge {rise fall} {point::entry [dict get $column $edge slew]}]
    set added_load [point::entry [expr {0.5 * ([dict get $column rise load] + [dict get $column fall load])}]]
    set all_slews [point::with $slews $added_slews]
    set all_loads [point::with $loads [list $added_load]]
    set extra {}
    foreach point [grid $all_slews $all_loads] {
        lassign $point slew load
        if {[lsearch -exact -real $slews $slew] < 0 || [lsearch -exact -real $loads $load] < 0} {
            lappend extra $point
        }
    }
    set runs [concat [dict get $result runs] [dict get [delay_pass $cell $corner [file join $folder column] $arcs $extra $all_slews $all_loads] runs]]
    return [delay_tables $cell $corner $arcs $runs $all_slews $all_loads]
}

# the loads of a cell's one output, pF
proc char::output_loads {cell} {
    set outputs [dict get [cells::get $cell] outputs]
    set loads {}
    dict for {output properties} $outputs {
        lappend loads [cells::loads [dict get $properties max_load]]
    }
    if {[llength [lsort -unique $loads]] != 1} {
        fail "$cell has outputs with different loads, which the delay group does not handle"
    }
    return [lindex $loads 0]
}

# every point {slew load} of an index, slew by slew
proc char::grid {slews loads} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# one ngspice run of points of every arc and side state; its tables over
# the index, where every point of the index has been run
proc char::delay_pass {cell corner folder arcs points slews loads} {
    set shapes [waveform::shapes [waveform::built [dict get $corner name]]]
    set lines [circuit $cell $corner "foxtdc characterisation: $cell delay at [dict get $corner name]"]
    set plans {}
    lappend lines ".control"
    set index 0
    foreach arc $arcs {
        foreach side [dict get $arc sides] {
            lassign [delay_runs $cell $corner $shapes $arc $side arc$index $points] commands plan
            lappend lines {*}$commands
            lappend plans [list $arc $side $plan]
            incr index
        }
    }
    lappend lines "echo foxtdc run complete" ".endc" ".end"
    spice::run $folder [join $lines \n]
    set runs [delay_points $cell $corner $folder $plans]
    if {[llength $points] != [llength $slews] * [llength $loads]} {
        return [dict create runs $runs]
    }
    return [dict merge [delay_tables $cell $corner $arcs $runs $slews $loads] [dict create runs $runs]]
}

# the measures of every run: {key side slew load point}
proc char::delay_points {cell corner folder plans} {
    set vdd [dict get $corner vdd]
    set found {}
    foreach entry $plans {
        lassign $entry arc side plan
        set key [list [dict get $arc input] [dict get $arc output]]
        foreach run $plan {
            if {[catch {delay_point $folder $run [dict get $arc sense] $vdd} point]} {
                fail "$cell [dict get $corner name] [dict get $arc input] to [dict get $arc output] ([cells::when $side]),\
                    slew [dict get $run slew] ns, load [dict get $run load] pF: $point"
            }
            lappend found [list $key [cells::when $side] [dict get $run slew] [dict get $run load] $point]
        }
    }
    return $found
}

# tables of every arc over slews and loads from the measures of its runs;
# every point of the index must have been run for every side state
proc char::delay_tables {cell corner arcs runs slews loads} {
    set result [dict create cell $cell corner [dict get $corner name] group delay slews $slews arcs {}]
    set measured [dict create]
    foreach run $runs {
        lassign $run key side slew load point
        dict set measured $key $side [list $slew $load] $point
    }
    foreach arc $arcs {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set key [list $input $output]
        set shaped {}
        foreach side [dict get $arc sides] {
            set when [cells::when $side]
            set square [dict create]
            foreach slew $slews {
                set row [dict create]
                foreach load $loads {
                    if {![dict exists $measured $key $when [list $slew $load]]} {
                        fail "$cell [dict get $corner name] $input to $output ($when): no run at slew $slew ns, load $load pF"
                    }
                    dict for {name value} [dict get $measured $key $when [list $slew $load]] {
                        dict lappend row $name $value
                    }
                }
                dict for {name values} $row {
                    dict lappend square $name $values
                }
            }
            lappend shaped $square
        }
        set chosen [slowest $shaped]
        set arc_result [dict create input $input output $output sense [dict get $arc sense] loads $loads]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            dict set arc_result $name [scale [dict get $chosen $name] 1e9]
        }
        foreach name {rise_power fall_power} {
            dict set arc_result $name [scale [dict get $chosen $name] 1e12]
        }
        set at [lsearch -exact -real $slews [lindex $cells::slews $cells::capacitance_slew]]
        if {$at < 0} {
            fail "$cell [dict get $corner name]: the slew index lacks [lindex $cells::slews $cells::capacitance_slew] ns, where capacitance is taken"
        }
        foreach name {rise_capacitance fall_capacitance} {
            dict set arc_result $name [expr {[lindex [dict get $chosen $name] $at 0] * 1e12}]
        }
        dict lappend result arcs $arc_result
    }
    return $result
}

proc char::scale {rows factor} {
    set scaled {}
    foreach row $rows {
        set line {}
        foreach value $row {
            lappend line [expr {$value * $factor}]
        }
        lappend scaled $line
    }
    return $scaled
}

# static power from VPWR in every input state, at a gmin far below the
# leakage; outputs are checked against the function
proc char::leakage_group {cell corner folder} {
    set vdd [dict get $corner vdd]
    set description [cells::get $cell]
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set lines [circuit $cell $corner "foxtdc characterisation: $cell leakage at [dict get $corner name]"]
    lappend lines ".option gmin=1e-15 abstol=1e-18"
    set states [cells::states $inputs]

    # a cell with no input holds its outputs by feedback, so the operating
    # point starts from the levels of its function
    if {![llength $inputs]} {
        set nodeset {}
        dict for {output properties} $outputs {
            set level [cells::evaluate [dict get $properties function] {}]
            lappend nodeset "v([node $output])=[expr {$level ? $vdd : 0}]"
        }
        if {[llength $nodeset]} {
            lappend lines ".nodeset [join $nodeset { }]"
        }
    }

    lappend lines ".control"
    set index 0
    foreach state $states {
        dict for {pin value} $state {
            lappend lines [hold $pin [expr {$value ? $vdd : 0}]]
        }
        lappend lines "op" "let leak$index = -$vdd*i(vvpwr)" "print leak$index"
        set k 0
        dict for {output properties} $outputs {
            lappend lines "let out${index}_$k = v([node $output])" "print out${index}_$k"
            incr k
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines "echo foxtdc run complete" ".endc" ".end"
    set log [spice::run $folder [join $lines \n]]
    return [leakage_tables $cell $corner [spice::check_log $log]]
}

# leakage of every state from the log, with the outputs checked
proc char::leakage_tables {cell corner text} {
    set vdd [dict get $corner vdd]
    set description [cells::get $cell]
    set outputs [dict get $description outputs]
    set states [cells::states [dict get $description inputs]]
    set result [dict create cell $cell corner [dict get $corner name] group leakage states {}]
    set index 0
    foreach state $states {
        set names [list leak$index]
        for {set k 0} {$k < [dict size $outputs]} {incr k} {
            lappend names out${index}_$k
        }
        if {[catch {spice::values $text $names} values]} {
            fail "$cell [dict get $corner name] leakage in state [cells::when $state]: $values"
        }
        set k 0
        dict for {output properties} $outputs {
            set want [cells::evaluate [dict get $properties function] $state]
            set level [dict get $values out${index}_$k]
            if {abs($level - ($want ? $vdd : 0)) > 0.1 * $vdd} {
                fail "$cell [dict get $corner name]: $output is [format %.3f $level] V in state [cells::when $state], the function gives $want"
            }
            incr k
        }
        set watts [leakage_value [dict get $values leak$index] "$cell [dict get $corner name] state [cells::when $state]"]
        dict lappend result states [dict create when [cells::when $state] value [expr {$watts * 1e9}]]
        incr index
    }
    return $result
}

# a cell with no path between its rails leaks less than the solver can
# resolve, so values within the floor of zero are written as zero
proc char::leakage_value {watts where} {
    variable leakage_floor
    if {![string is double -strict $watts]} {
        fail "$where: leakage '$watts' is no number"
    }
    if {$watts < -$leakage_floor} {
        fail "$where: leakage is negative ([format %.3g $watts] W)"
    }
    if {$watts < $leakage_floor} {
        return 0.0
    }
    return $watts
}

proc char::run_group {cell group corner_name out} {
    set corner [corners::get $corner_name]
    set folder [file join $spice::root build char run $corner_name $cell.$group]
    file delete -force $folder
    if {$group ni [dict get [cells::get $cell] groups]} {
        fail "$cell has no group '$group'"
    }
    if {[dict exists [cells::get $cell] storage]} {
        switch -- $group {
            delay - clear { set result [flop::delay_group $cell $group $corner $folder] }
            leakage { set result [flop::leakage_group $cell $corner $folder] }
            capture {
                uplevel #0 [list source [file join $char::here capture.tcl]]
                set result [capture::group $cell $corner $folder]
            }
            default { set result [flop::constraint_group $cell $group $corner $folder] }
        }
    } else {
        switch -- $group {
            delay { set result [delay_group $cell $corner $folder] }
            leakage { set result [leakage_group $cell $corner $folder] }
            default { fail "unknown group '$group'" }
        }
    }
    files::write $out $result\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh char/run.tcl CELL GROUP CORNER OUT"
        exit 2
    }
    lassign $argv cell group corner out
    if {[catch {char::run_group $cell $group $corner $out} message]} {
        puts stderr "char: $cell $group $corner: $message"
        exit 1
    }
}
