# the point at which the TDC column reads a tap's tables: the load of the
# receivers that a tap drives there (the next tap's A and a flop's D), and
# the slew at which the tap's transition table into that load repeats, as
# the Verilog model carries it from tap to tap

source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] cells.tcl]

namespace eval point {
    variable steps 50
    # ns; the iteration stops once a step moves the slew by less
    variable tolerance 1e-7
    # ns; an added entry this close to another is left out
    variable merge 0.0005
}

proc point::fail {message} {
    return -code error -errorcode {POINT} $message
}

# the slew, ns, at which a transition table {index_1 index_2 rows} into load
# gives back its input slew, iterated from start
proc point::fixed {table start load} {
    variable steps
    variable tolerance
    set slew $start
    for {set step 0} {$step < $steps} {incr step} {
        if {[catch {libread::interpolate $table $slew $load} next]} {
            fail "the slew iteration into [format %.4g $load] pF: $next"
        }
        if {![string is double -strict $next] || $next <= 0} {
            fail "the transition table gives '$next' at [format %.4g $slew] ns"
        }
        if {abs($next - $slew) < $tolerance} {
            return $next
        }
        set slew $next
    }
    fail "the slew into [format %.4g $load] pF has not settled in $steps steps"
}

# a pin capacitance of a characterised group's result, pF, as the Liberty
# writer takes it: a flop's from its pins, a combinational cell's the
# greatest over the arcs of that input
proc point::pin_capacitance {result pin edge where} {
    set value ""
    if {[dict exists $result pins $pin $edge]} {
        set value [dict get $result pins $pin $edge]
    } elseif {[dict exists $result arcs]} {
        foreach arc [dict get $result arcs] {
            if {[dict get $arc input] ne $pin || ![dict exists $arc ${edge}_capacitance]} {
                continue
            }
            set this [dict get $arc ${edge}_capacitance]
            if {![string is double -strict $this]} {
                fail "$where gives $pin a $edge capacitance of '$this'"
            }
            if {$value eq "" || $this > $value} {
                set value $this
            }
        }
    }
    if {![string is double -strict $value] || $value <= 0} {
        fail "$where gives $pin a $edge capacitance of '$value'"
    }
    return $value
}

# the receivers' load of each edge, pF, from results by cell name
proc point::load {receivers results} {
    set found {}
    foreach edge {rise fall} {
        set sum 0.0
        foreach {cell pin} $receivers {
            if {![dict exists $results $cell]} {
                fail "no delay result of $cell to give the load of $pin"
            }
            set sum [expr {$sum + [pin_capacitance [dict get $results $cell] $pin $edge "the delay result of $cell"]}]
        }
        dict set found $edge $sum
    }
    return $found
}

# the column's point of each edge from a cell's delay result (one arc):
# {rise {slew S load L} fall {...}} in ns and pF
proc point::column {result receivers results} {
    set loads [load $receivers $results]
    set arcs [dict get $result arcs]
    if {[llength $arcs] != 1} {
        fail "[llength $arcs] arcs, where the column's point needs one"
    }
    set arc [lindex $arcs 0]
    set index_1 [dict get $result slews]
    set index_2 [dict get $arc loads]
    set start [lindex $cells::slews $cells::capacitance_slew]
    set found {}
    foreach edge {rise fall} {
        set table [list $index_1 $index_2 [dict get $arc ${edge}_transition]]
        set load [dict get $loads $edge]
        dict set found $edge [dict create slew [fixed $table $start $load] load $load]
    }
    return $found
}

# a result file of the characteriser
proc point::result {path} {
    set text [files::read $path "characterisation result"]
    if {[catch {dict size $text}]} {
        fail "[file tail $path] is not a result"
    }
    return $text
}

# a value as an index entry takes it, to five figures
proc point::entry {value} {
    return [format %.5g $value]
}

# the slews of the column's D edges, ns, {rise S fall S}, from the delay
# results of a corner's folder, as index entries: where the Verilog writer
# reads a flop's constraints
proc point::data_slews {folder driver} {
    set description [cells::get $driver]
    set receivers [dict get $description column receivers]
    set results [dict create]
    foreach cell [lsort -unique [concat $driver [dict keys [dict create {*}$receivers]]]] {
        dict set results $cell [result [file join $folder $cell.delay]]
    }
    set found {}
    dict for {edge entry} [column [dict get $results $driver] $receivers $results] {
        dict set found $edge [entry [dict get $entry slew]]
    }
    return $found
}

# an index with values added in rising order; a value within merge of an
# entry is not added, because two runs so close would give a slope of
# noise between them
proc point::with {index values} {
    variable merge
    set all $index
    foreach value $values {
        set close 0
        foreach entry $all {
            if {abs($entry - $value) <= $merge * (1 + 1e-9)} {
                set close 1
            }
        }
        if {!$close} {
            lappend all $value
        }
    }
    return [lsort -real $all]
}
