#!/usr/bin/env tclsh
# a tap in a chain of taps against its Liberty table:
#   tclsh char/drift.tcl CORNER LIB REPORT ?TOLERANCE?

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] waveform.tcl]

namespace eval drift {
    variable cell foxtdc__dlytap_1
    variable length 8
    variable probe 4
    variable taps_in_line 16
}

proc drift::fail {message} {
    return -code error -errorcode {DRIFT} $message
}

# delay and slews of the probed tap for an input rise and an input fall
proc drift::chain {corner folder} {
    variable length
    variable probe
    set vdd [dict get $corner vdd]
    lassign [waveform::tap_chain $corner $folder $length [list [expr {$probe - 1}] $probe] $spice::max_step] time input output
    set found {}
    foreach {edge start} {rise 0 fall 2.9e-9} {
        set in [measure::edge $time $input 0 $vdd $edge $start]
        set out [measure::edge $time $output 0 $vdd $edge [dict get $in middle]]
        dict set found $edge [dict create slew [dict get $in transition] \
            delay [expr {[dict get $out middle] - [dict get $in middle]}] \
            transition [dict get $out transition]]
    }
    return $found
}

# the table's delay and slew at the chain's input slew and at the input
# capacitance of the next tap, in seconds
proc drift::table {lib measured} {
    variable cell
    set tree [libread::read_file $lib]
    set group [libread::child $tree cell $cell]
    set input [libread::child $group pin A]
    set output [libread::child $group pin Y]
    set timing [lindex [libread::children $output timing] 0]
    if {$timing eq ""} {
        fail "$cell has no timing in [file tail $lib]"
    }
    set found {}
    foreach edge {rise fall} {
        set load [libread::attribute $input ${edge}_capacitance]
        set slew [expr {[dict get $measured $edge slew] * 1e9}]
        foreach kind [list cell_$edge ${edge}_transition] {
            set groups [libread::children $timing $kind]
            if {[llength $groups] != 1} {
                fail "$cell has [llength $groups] $kind tables in [file tail $lib]"
            }
            set $kind [libread::interpolate [libread::table [lindex $groups 0]] $slew $load]
        }
        set delay [set cell_$edge]
        set transition [set ${edge}_transition]
        dict set found $edge [dict create load $load delay [expr {$delay * 1e-9}] transition [expr {$transition * 1e-9}]]
    }
    return $found
}

# drift is table less chain; the worst is the larger in size
proc drift::compare {measured predicted} {
    variable taps_in_line
    set rows {}
    set worst ""
    foreach edge {rise fall} {
        foreach key {delay transition} {
            set chain [dict get $measured $edge $key]
            set model [dict get $predicted $edge $key]
            if {$chain <= 0} {
                fail "the chain gives a $edge $key of [format %.4g $chain] s"
            }
            set difference [expr {$model - $chain}]
            dict set rows $edge $key [dict create chain $chain table $model drift $difference ratio [expr {$model / $chain}]]
            if {$key eq "delay" && ($worst eq "" || abs($difference) > abs([dict get $worst drift]))} {
                set worst [dict create edge $edge drift $difference]
            }
        }
    }
    set tap [expr {0.5 * ([dict get $measured rise delay] + [dict get $measured fall delay])}]
    set budget [expr {0.5 * $tap / $taps_in_line}]
    return [dict create rows $rows worst $worst tap $tap budget $budget]
}

# figures whose table value lies more than tolerance (a share) from the chain
proc drift::outside {comparison tolerance} {
    set found {}
    dict for {edge figures} [dict get $comparison rows] {
        dict for {key row} $figures {
            if {abs([dict get $row ratio] - 1.0) > $tolerance} {
                lappend found "$edge $key"
            }
        }
    }
    return $found
}

proc drift::report {corner_name comparison} {
    set lines [list "per-tap drift of foxtdc__dlytap_1 at $corner_name: Liberty table less the fourth tap of a chain of eight"]
    lappend lines [format "%-6s %-10s %10s %10s %10s %8s" edge figure "chain ps" "table ps" "drift ps" ratio]
    dict for {edge figures} [dict get $comparison rows] {
        dict for {key row} $figures {
            lappend lines [format "%-6s %-10s %10.2f %10.2f %10.2f %8.4f" $edge $key \
                [expr {[dict get $row chain] * 1e12}] [expr {[dict get $row table] * 1e12}] \
                [expr {[dict get $row drift] * 1e12}] [dict get $row ratio]]
        }
    }
    set worst [dict get $comparison worst]
    lappend lines [format "worst delay drift %.2f ps (%s); half a tap over %d taps is %.2f ps" \
        [expr {[dict get $worst drift] * 1e12}] [dict get $worst edge] $drift::taps_in_line [expr {[dict get $comparison budget] * 1e12}]]
    lappend lines "within that budget: [expr {[within $comparison] ? "yes" : "no"}]"
    return [join $lines \n]
}

proc drift::within {comparison} {
    return [expr {abs([dict get $comparison worst drift]) <= [dict get $comparison budget]}]
}

# worst drift and budget, in ps, of a written report
proc drift::read_report {path} {
    set text [files::read $path "drift report"]
    if {![regexp -line {^worst delay drift (-?[0-9.]+) ps \((rise|fall)\); half a tap over [0-9]+ taps is ([0-9.]+) ps$} $text -> worst edge budget]} {
        fail "[file tail $path] gives no worst drift and budget"
    }
    if {![regexp -line {^within that budget: (yes|no)$} $text -> verdict]} {
        fail "[file tail $path] gives no verdict"
    }
    if {($verdict eq "yes") != (abs($worst) <= $budget)} {
        fail "[file tail $path] says '$verdict' for a drift of $worst ps against $budget ps"
    }
    return [dict create worst $worst edge $edge budget $budget within [expr {$verdict eq "yes"}]]
}

proc drift::run {corner_name lib folder} {
    set corner [corners::get $corner_name]
    set measured [chain $corner $folder]
    return [compare $measured [table $lib $measured]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh char/drift.tcl CORNER LIB REPORT ?TOLERANCE?"
        exit 2
    }
    lassign $argv corner lib out tolerance
    set folder [file join $spice::root build char run $corner drift]
    if {[catch {
        set comparison [drift::run $corner $lib $folder]
        set text [drift::report $corner $comparison]
    } message]} {
        puts stderr "drift: $corner: $message"
        exit 1
    }
    files::write $out $text\n
    puts $text
    if {$tolerance ne ""} {
        set outside [drift::outside $comparison $tolerance]
        if {[llength $outside]} {
            puts stderr "drift: $corner: outside [format %g [expr {100 * $tolerance}]] % of the chain: [join $outside {, }]"
            exit 1
        }
    }
}
