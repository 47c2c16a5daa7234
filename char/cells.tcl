# cells that the characteriser knows, their functions and table indexes

namespace eval cells {
    # input slew, ns, from 20 % to 50 % of the swing: geometric from 0.005
    # to 0.75, which spans the same edges as 0.01 to 1.5 from 20 % to 80 %
    variable slews {0.005 0.01152 0.02656 0.06124 0.1411 0.3254 0.75}

    # pin capacitance is the charge up to the input's 50 % point over half
    # the swing, at this entry of the slew index (a tap's own edge in the
    # column takes 13 ps to 31 ps) into the lightest load; the receiving
    # stage starts to switch before its input reaches half swing, so the
    # charge grows with the edge time
    variable capacitance_slew 2

    # data and clock slew of the constraint tables, ns: three of the index;
    # 0.06124 is STOP's edge as the model takes it, about 150 ps from 20 %
    # to 80 %
    variable constraint_slews {0.01152 0.06124 0.1411}

    # the slews of a D edge in the setup and hold tables of a flop whose D
    # a tap drives in the column: these, and the tap's output edge in the
    # column, where the Verilog writer reads them
    variable data_slews {0.005 0.1411}

    # column: a cell that the TDC column chains names the receivers that
    # each of its outputs drives there (the next tap's A and a flop's D),
    # and its delay tables carry an entry at that load and at the slews
    # where its transition table into it repeats; a flop names the cell
    # that drives its D there, and its D setup and hold tables take those
    # slews (cells::data_slews)
    #
    # loads are geometric from 0.5 fF to the greatest load of each output,
    # which is set from its drive; ohms is a rough output resistance that
    # sizes the time left for the output to settle
    variable table {
        foxtdc__dlytap_1 {
            inputs {A}
            outputs {
                Y {function A max_load 0.25 ohms 4000}
            }
            groups {delay leakage}
            model_point {2 2}
            column {receivers {foxtdc__dlytap_1 A foxtdc__sampff_1 D}}
        }
        foxtdc__sampff_1 {
            inputs {CLK D RESET_B}
            outputs {
                Q {function IQ max_load 0.11 ohms 12000}
            }
            storage {clock CLK data D clear RESET_B output Q}
            groups {
                delay clear leakage setup_rise setup_fall hold_rise hold_fall
                recovery removal clock_high clock_low reset_low capture
            }
            model_point {3 2}
            column {driver foxtdc__dlytap_1}
        }
        foxtdc__th2oh_1 {
            inputs {T TN}
            outputs {
                H {function T&!TN max_load 0.055 ohms 40000}
            }
            groups {delay leakage}
            model_point {2 2}
        }
        foxtdc__tie {
            inputs {}
            outputs {
                HI {function 1}
                LO {function 0}
            }
            groups {leakage}
        }
        foxtdc__welltap {
            inputs {}
            outputs {}
            groups {}
            reason "well and substrate taps only, no device and no signal pin"
        }
    }
}

proc cells::fail {message} {
    return -code error -errorcode {CELLS} $message
}

proc cells::names {} {
    variable table
    return [dict keys $table]
}

proc cells::get {cell} {
    variable table
    if {![dict exists $table $cell]} {
        fail "the characteriser knows no cell '$cell'"
    }
    return [dict get $table $cell]
}

proc cells::loads {max_load} {
    set least 0.0005
    if {$max_load <= $least} {
        fail "greatest load $max_load pF is not above $least pF"
    }
    set ratio [expr {pow($max_load / $least, 1.0 / 6)}]
    set loads {}
    for {set i 0} {$i < 7} {incr i} {
        lappend loads [format %.4g [expr {$least * pow($ratio, $i)}]]
    }
    lset loads end $max_load
    return $loads
}

# a Liberty function of 0/1 pin values; operators ! & | ^ and parentheses
proc cells::evaluate {function values} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!&|^()]|\S} $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    fail "function '$function' names '$token', which has no value"
                }
                append expression "([dict get $values $token] ? 1 : 0)"
            }
            {^[01]$} { append expression $token }
            {^!$} { append expression "!" }
            {^&$} { append expression " && " }
            {^\|$} { append expression " || " }
            {^\^$} { append expression " ^ " }
            {^[()]$} { append expression $token }
            default { fail "function '$function' holds '$token'" }
        }
    }
    if {$expression eq ""} {
        fail "empty function"
    }
    if {[catch {expr $expression} result]} {
        fail "function '$function' cannot be evaluated"
    }
    return [expr {$result ? 1 : 0}]
}

# every assignment of 0/1 to the pins, first pin the most significant
proc cells::states {pins} {
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set i 0} {$i < $count} {incr i} {
            dict set state [lindex $pins $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Liberty 'when' text of a state
proc cells::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# arcs from each input to each output that it can switch: the side states
# that let it, and the sense
proc cells::arcs {cell} {
    set description [get $cell]
    set inputs [dict get $description inputs]
    set arcs {}
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        dict for {output properties} [dict get $description outputs] {
            set function [dict get $properties function]
            set sides {}
            set senses {}
            foreach side [states $others] {
                set low [evaluate $function [dict merge $side [list $input 0]]]
                set high [evaluate $function [dict merge $side [list $input 1]]]
                if {$low == $high} {
                    continue
                }
                lappend sides $side
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
            if {![llength $sides]} {
                continue
            }
            set sense [lsort -unique $senses]
            if {[llength $sense] != 1} {
                fail "$cell: $input to $output is not unate, which the characteriser does not handle"
            }
            lappend arcs [dict create input $input output $output sense $sense sides $sides]
        }
    }
    return $arcs
}

# the make jobs: CELL.GROUP for every group of every cell
proc cells::jobs {} {
    set jobs {}
    foreach cell [names] {
        foreach group [dict get [get $cell] groups] {
            lappend jobs $cell.$group
        }
    }
    return $jobs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [join [cells::jobs] " "]
}
