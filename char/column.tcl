#!/usr/bin/env tclsh
# a tap of the TDC column against its Liberty model:
#   tclsh char/column.tcl CORNER LIB REPORT

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] verilog.tcl]

namespace eval column {
    variable tap foxtdc__dlytap_1
    variable flop foxtdc__sampff_1
    variable length 8
    variable probe 4
    # sixteen taps may drift a tenth of a bin
    variable bound 0.006
}

proc column::fail {message} {
    return -code error -errorcode {COLUMN} $message
}

# Each tap drives the next tap and a flop's D, with STOP low and RESET_B
# high, as the column holds them while START runs down the line.
proc column::deck {corner} {
    variable tap
    variable flop
    variable length
    variable probe
    set vdd [dict get $corner vdd]
    set lines [list "* foxtdc column of $length delay taps, each with a sampling flop, at [dict get $corner name]" \
        [spice::header $corner [spice::models]] ".include [spice::netlist $tap]" ".include [spice::netlist $flop]"]
    lappend lines "vpwr vpwr 0 $vdd" "vstop stop 0 0" "vreset reset_b 0 $vdd"
    lappend lines "vin n0 0 pwl(0 0 0.5n 0 0.52n $vdd 3n $vdd 3.02n 0)"
    for {set i 1} {$i <= $length} {incr i} {
        lappend lines "xtap$i n[expr {$i - 1}] n$i vpwr 0 $tap"
        lappend lines "xflop$i stop n$i reset_b q$i vpwr 0 $flop"
    }
    lappend lines ".control" "tran 1p 6n 0 $spice::max_step" \
        "wrdata column.txt v(n[expr {$probe - 1}]) v(n$probe)" \
        "echo foxtdc run complete" ".endc" ".end"
    return [join $lines \n]
}

proc column::simulate {corner folder} {
    set vdd [dict get $corner vdd]
    spice::run $folder [deck $corner]
    lassign [measure::read_wrdata [file join $folder column.txt] 2] time input output
    set found {}
    foreach {edge start} {rise 0 fall 2.9e-9} {
        set in [measure::edge $time $input 0 $vdd $edge $start]
        set out [measure::edge $time $output 0 $vdd $edge [dict get $in middle]]
        dict set found $edge [dict create slew [dict get $in transition] \
            delay [expr {[dict get $out middle] - [dict get $in middle]}]]
    }
    return $found
}

# the model's delay: the table at the slew where the tap's transition into
# A plus D repeats, as the model carries it from tap to tap, in s
proc column::model {lib} {
    variable tap
    variable flop
    set tree [libread::read_file $lib]
    if {[catch {libread::child $tree cell $tap} cell]} {
        fail "[file tail $lib] has no cell $tap"
    }
    if {[catch {libread::child [libread::child $tree cell $flop] pin D} data]} {
        fail "[file tail $lib] has no $flop D"
    }
    set timing [verilog::timing_of [libread::child $cell pin Y] A combinational]
    set found {}
    foreach edge {rise fall} {
        set load [verilog::column_load $tree $data $edge]
        set slew [verilog::column_slew $tree $data $edge]
        set groups [libread::children $timing cell_$edge]
        if {[llength $groups] != 1} {
            fail "$tap has [llength $groups] cell_$edge tables"
        }
        set delay [libread::interpolate [libread::table [lindex $groups 0]] $slew $load]
        dict set found $edge [dict create slew [expr {$slew * 1e-9}] delay [expr {$delay * 1e-9}] load [expr {$load * 1e-12}]]
    }
    return $found
}

# error is model less column over column; the worst is the larger in size
proc column::compare {measured predicted} {
    variable bound
    set rows {}
    set worst ""
    foreach edge {rise fall} {
        set simulated [dict get $measured $edge delay]
        set modelled [dict get $predicted $edge delay]
        if {![string is double -strict $simulated] || $simulated <= 0} {
            fail "the column gives a $edge delay of '$simulated'"
        }
        set error [expr {($modelled - $simulated) / $simulated}]
        dict set rows $edge [dict create column $simulated model $modelled error $error \
            column_slew [dict get $measured $edge slew] model_slew [dict get $predicted $edge slew]]
        if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
            set worst [dict create edge $edge error $error]
        }
    }
    return [dict create rows $rows worst $worst bound $bound]
}

proc column::within {comparison} {
    return [expr {abs([dict get $comparison worst error]) <= [dict get $comparison bound]}]
}

proc column::report {corner_name comparison} {
    set lines [list "foxtdc__dlytap_1 in the column at $corner_name: the Liberty model at its own slew and A plus D, against the fourth tap of eight, each with a flop on its output"]
    lappend lines [format "%-6s %12s %12s %12s %12s %9s" edge "column ps" "model ps" "slew ps" "model slew" "error %"]
    dict for {edge row} [dict get $comparison rows] {
        lappend lines [format "%-6s %12.2f %12.2f %12.2f %12.2f %9.3f" $edge \
            [expr {[dict get $row column] * 1e12}] [expr {[dict get $row model] * 1e12}] \
            [expr {[dict get $row column_slew] * 1e12}] [expr {[dict get $row model_slew] * 1e12}] \
            [expr {100 * [dict get $row error]}]]
    }
    set worst [dict get $comparison worst]
    lappend lines [format "worst tap error %.3f %% (%s); bound %.3f %%" \
        [expr {100 * [dict get $worst error]}] [dict get $worst edge] [expr {100 * [dict get $comparison bound]}]]
    lappend lines "within the bound: [expr {[within $comparison] ? "yes" : "no"}]"
    return [join $lines \n]
}

proc column::read_report {path} {
    set text [files::read $path "column report"]
    if {![regexp -line {^worst tap error (-?[0-9.]+) % \((rise|fall)\); bound ([0-9.]+) %$} $text -> worst edge bound]} {
        fail "[file tail $path] gives no worst tap error and bound"
    }
    if {![regexp -line {^within the bound: (yes|no)$} $text -> verdict]} {
        fail "[file tail $path] gives no verdict"
    }
    if {($verdict eq "yes") != (abs($worst) <= $bound)} {
        fail "[file tail $path] says '$verdict' for an error of $worst % against $bound %"
    }
    return [dict create worst $worst edge $edge bound $bound within [expr {$verdict eq "yes"}]]
}

proc column::run {corner_name lib folder} {
    set corner [corners::get $corner_name]
    return [compare [simulate $corner $folder] [model $lib]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/column.tcl CORNER LIB REPORT"
        exit 2
    }
    lassign $argv corner lib out
    set folder [file join $spice::root build char run $corner column]
    if {[catch {
        set text [column::report $corner [column::run $corner $lib $folder]]
    } message]} {
        puts stderr "column: $corner: $message"
        exit 1
    }
    files::write $out $text\n
    puts $text
}
