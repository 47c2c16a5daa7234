package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char verilog.tcl]
source [file join [file dirname [info script]] .. tech corners.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# index_1 and index_2 of the one table of kind in a timing group
proc index_of {timing kind} {
    set groups [libread::children $timing $kind]
    if {[llength $groups] != 1} {
        error "[llength $groups] $kind tables"
    }
    lrange [libread::table [lindex $groups 0]] 0 1
}

proc inside {index value} {
    expr {$value >= [lindex $index 0] && $value <= [lindex $index end]}
}

# every point at which the writer reads a table: the flop's setup and hold
# of each D edge at the column's slew and the model's CLK slew, and the
# tap's transition table at the slew and load where it repeats
proc read_points {tree} {
    set points {}
    set flop [libread::child $tree cell foxtdc__sampff_1]
    set data [libread::child $flop pin D]
    set clock [dict get $verilog::array_slews clock]
    foreach type {setup_rising hold_rising} {
        set timing [verilog::timing_of $data CLK $type]
        foreach edge {rise fall} {
            set slew [verilog::data_slew $tree $data $edge]
            lappend points [list "$type ${edge}_constraint" [index_of $timing ${edge}_constraint] $slew $clock]
        }
    }
    set tap [libread::child $tree cell foxtdc__dlytap_1]
    set timing [verilog::timing_of [libread::child $tap pin Y] A combinational]
    foreach edge {rise fall} {
        set slew [verilog::column_slew $tree $data $edge]
        set load [verilog::column_load $tree $data $edge]
        foreach kind [list cell_$edge ${edge}_transition] {
            lappend points [list "tap $kind" [index_of $timing $kind] $slew $load]
        }
    }
    return $points
}

proc outside_points {tree} {
    set found {}
    foreach point [read_points $tree] {
        lassign $point name index x y
        lassign $index index_1 index_2
        if {![inside $index_1 $x] || ![inside $index_2 $y]} {
            lappend found $name
        }
    }
    return $found
}

foreach corner [corners::names] {
    test read-points-$corner "every point at which the Verilog writer reads a table of $corner lies inside its index" -body {
        set tree [libread::read_file [file join $root lib foxtdc__$corner.lib]]
        list [llength [read_points $tree]] [outside_points $tree]
    } -result {8 {}}
}

# the lower end of the rising D's setup index moved just above the column's
# slew: the writer must refuse to read it. The setup and hold tables of a
# D edge share their index, so the first match in the text must lie in the
# setup group, and the entries below the new end are replaced by midpoints
# to keep the count of rows.
test read-point-just-outside "a D slew just below its setup index fails the writer" -body {
    set path [file join $root lib foxtdc__tt_027C_1v80.lib]
    set tree [libread::read_file $path]
    set data [libread::child [libread::child $tree cell foxtdc__sampff_1] pin D]
    set slew [verilog::data_slew $tree $data rise]
    set timing [verilog::timing_of $data CLK setup_rising]
    lassign [index_of $timing rise_constraint] index_1
    set text [files::read $path "Liberty"]
    set old "index_1(\"[join $index_1 {, }]\")"
    set first [string first $old $text]
    if {$first < 0} {
        error "no setup index [join $index_1 {, }] in the Liberty"
    }
    set types [regexp -all -inline {timing_type : \w+;} [string range $text 0 $first]]
    if {[lindex $types end] ne "timing_type : setup_rising;"} {
        error "the first index [join $index_1 {, }] lies after '[lindex $types end]'"
    }
    set low [format %.6g [expr {$slew * 1.0001}]]
    set moved {}
    foreach value [lrange $index_1 1 end] {
        if {$value > $low} {
            lappend moved $value
        }
    }
    while {[llength $moved] + 1 < [llength $index_1]} {
        set moved [linsert $moved 0 [format %.6g [expr {0.5 * ($low + [lindex $moved 0])}]]]
    }
    set moved [linsert $moved 0 $low]
    set text [string replace $text $first [expr {$first + [string length $old] - 1}] "index_1(\"[join $moved {, }]\")"]
    set tree [libread::parse $text]
    set data [libread::child [libread::child $tree cell foxtdc__sampff_1] pin D]
    list [outside_points $tree] [string match "*lies outside the index*" \
        [failure {verilog::constraint $tree [verilog::timing_of $data CLK setup_rising] rise_constraint $slew}]]
} -result {{{setup_rising rise_constraint}} 1}

