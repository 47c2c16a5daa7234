package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. arrays foxtdc__tdc16.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join [file dirname [info script]] cases arrays]

# instance lines of the netlist: name, nets in port order
proc netlist_instances {} {
    set instances [dict create]
    foreach line [split [tdc16::spice] \n] {
        if {[string index $line 0] eq "x"} {
            dict set instances [lindex $line 0] [lrange $line 1 end-1]
        }
    }
    return $instances
}

test tdc16-count "16 taps, flops and one-hot slices, the dummy tap and a tie" -body {
    llength [dict keys [netlist_instances]]
} -result 50

test tdc16-chain "tap i feeds tap i + 1 and flop i" -body {
    set instances [netlist_instances]
    set wrong {}
    for {set i 1} {$i < 16} {incr i} {
        set arrival [lindex [dict get $instances xtap[expr {$i - 1}]] 1]
        if {[lindex [dict get $instances xtap$i] 0] ne $arrival || [lindex [dict get $instances xflop[expr {$i - 1}]] 1] ne $arrival} {
            lappend wrong $i
        }
    }
    set wrong
} -result {}

# every pin on a net of the netlist, as instance/position
proc net_users {instances net} {
    set users {}
    dict for {instance nets} $instances {
        foreach position [lsearch -all -exact $nets $net] {
            lappend users $instance/$position
        }
    }
    return $users
}

test tdc16-dummy "tap 15 drives tap 16 and flop 15, and tap 16's output reaches no other pin" -body {
    set instances [netlist_instances]
    set arrival [lindex [dict get $instances xtap15] 1]
    set tail [lindex [dict get $instances xtap16] 1]
    list $arrival [lsort [net_users $instances $arrival]] $tail [net_users $instances $tail]
} -result {arrival15 {xflop15/1 xtap15/1 xtap16/0} tail xtap16/1}

test tdc16-encoder "one-hot slice i reads flop i and flop i + 1, the last one the tie's LO" -body {
    set instances [netlist_instances]
    list [lrange [dict get $instances xonehot3] 0 2] [lrange [dict get $instances xonehot15] 0 2] \
        [lrange [dict get $instances xtie0] 0 1]
} -result {{sampled3 sampled4 {H[3]}} {sampled15 LO {H[15]}} {HI LO}}

test tdc16-ports "ports in the order of the placement table" -body {
    lindex [regexp -inline -line {^\.subckt .*$} [tdc16::spice]] 0
} -result {.subckt foxtdc__tdc16 START STOP RESET_B H[0] H[1] H[2] H[3] H[4] H[5] H[6] H[7] H[8] H[9] H[10] H[11] H[12] H[13] H[14] H[15] VPWR VGND}

# the structural Verilog with the cell models under Icarus
proc model_delay {cell pattern} {
    set channel [open [file join $::root cells $cell $cell.v]]
    set text [read $channel]
    close $channel
    if {![regexp $pattern $text -> rise]} {
        return -code error "no delay in the model of $cell"
    }
    return $rise
}

proc run_column {delay} {
    set folder [file join $::root build test arrays]
    file mkdir $folder
    files::write [file join $folder foxtdc__tdc16.v] [tdc16::verilog]
    exec iverilog -g2012 -gspecify -I $::root -o [file join $folder column.vvp] \
        [file join $::cases tdc16_bench.v] [file join $folder foxtdc__tdc16.v] 2>@1
    set output [exec vvp -n [file join $folder column.vvp] +delay=$delay]
    if {![regexp {reset ([01]{16})} $output -> reset] || ![regexp {code ([01xz]{16})} $output -> code]} {
        return -code error "no code in the bench output: $output"
    }
    return [list $reset $code]
}

# capture point of bit i: i + 1 tap delays, then D's delay to the sampling point
proc capture {i} {
    set tap [model_delay foxtdc__dlytap_1 {\(A \+=> Y\) = \(([0-9.]+),}]
    set sample [model_delay foxtdc__sampff_1 {assign #\(([0-9.]+), [0-9.]+\) sampled}]
    return [expr {($i + 1) * $tap + $sample}]
}

test tdc16-verilog-late {a STOP after every tap reads H[15]} -body {
    run_column 10
} -result {0000000000000000 1000000000000000}

test tdc16-verilog-early "a STOP before START reads no H" -body {
    run_column -1
} -result {0000000000000000 0000000000000000}

test tdc16-verilog-middle {a STOP midway between the capture points of bits 4 and 5 reads H[4]} -body {
    run_column [format %.6f [expr {([capture 4] + [capture 5]) / 2.0}]]
} -result {0000000000000000 0000000000010000}

test tdc16-verilog-first {a STOP midway between the capture points of bits 0 and 1 reads H[0]} -body {
    run_column [format %.6f [expr {([capture 0] + [capture 1]) / 2.0}]]
} -result {0000000000000000 0000000000000001}
