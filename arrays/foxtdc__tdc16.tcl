#!/usr/bin/env tclsh
# logical netlist and structural Verilog of the TDC column, from its function
#   tclsh arrays/foxtdc__tdc16.tcl OUT_DIR

source [file join [file dirname [info script]] .. tcl files.tcl]

namespace eval tdc16 {
    variable name foxtdc__tdc16
    variable bits 16

    # instance, cell, and the nets on the cell's pins in port order
    variable pins {
        foxtdc__dlytap_1 {A Y}
        foxtdc__sampff_1 {CLK D RESET_B Q}
        foxtdc__th2oh_1 {T TN H}
        foxtdc__tie {HI LO}
    }
}

# tap i drives tap i + 1 and flop i; STOP clocks every flop; flop i's Q is
# T of one-hot slice i and TN of slice i - 1; the last TN is the tie's LO.
# Tap 16 is a dummy load on tap 15, and its output tail drives nothing. The
# welltaps hold no device and are left out.
proc tdc16::instances {} {
    variable bits
    set instances {}
    for {set i 0} {$i < $bits} {incr i} {
        set input [expr {$i == 0 ? "START" : "arrival[expr {$i - 1}]"}]
        set next [expr {$i == $bits - 1 ? "LO" : "sampled[expr {$i + 1}]"}]
        lappend instances [list tap$i foxtdc__dlytap_1 [list $input arrival$i]]
        lappend instances [list flop$i foxtdc__sampff_1 [list STOP arrival$i RESET_B sampled$i]]
        lappend instances [list onehot$i foxtdc__th2oh_1 [list sampled$i $next H\[$i\]]]
    }
    lappend instances [list tap$bits foxtdc__dlytap_1 [list arrival[expr {$bits - 1}] tail]]
    lappend instances [list tie0 foxtdc__tie {HI LO}]
    return $instances
}

proc tdc16::ports {} {
    variable bits
    set ports {START STOP RESET_B}
    for {set i 0} {$i < $bits} {incr i} {
        lappend ports H\[$i\]
    }
    return $ports
}

proc tdc16::spice {} {
    variable name
    set text "* $name: 16-tap delay-line TDC column, written by arrays/$name.tcl from its function\n\n"
    append text ".subckt $name [join [ports]] VPWR VGND\n"
    foreach instance [instances] {
        lassign $instance instance_name cell nets
        append text "x$instance_name [join $nets] VPWR VGND $cell\n"
    }
    append text ".ends $name\n"
    return $text
}

# bus nets of the netlist become vectors in Verilog
proc tdc16::verilog_net {net} {
    if {[regexp {^(arrival|sampled)([0-9]+)$} $net -> bus index]} {
        return "$bus\[$index\]"
    }
    return $net
}

proc tdc16::verilog {} {
    variable name
    variable bits
    variable pins
    set top [expr {$bits - 1}]
    set text "// written by arrays/$name.tcl from the function of the column\n"
    append text "`timescale 1ns / 1ps\n\n"
    append text "// the slices' models, found from the repository root (iverilog -I)\n"
    foreach cell [dict keys $pins] {
        append text "`include \"cells/$cell/$cell.v\"\n"
    }
    append text "\n"
    append text "module $name (START, STOP, RESET_B, H\n`ifdef USE_POWER_PINS\n    , VPWR, VGND\n`endif\n);\n"
    append text "    input START;\n    input STOP;\n    input RESET_B;\n    output \[$top:0\] H;\n"
    append text "`ifdef USE_POWER_PINS\n    inout VPWR;\n    inout VGND;\n`endif\n\n"
    append text "    wire \[$top:0\] arrival;\n    wire \[$top:0\] sampled;\n    wire tail;\n    wire HI;\n    wire LO;\n\n"
    foreach instance [instances] {
        lassign $instance instance_name cell nets
        set connections {}
        foreach pin [dict get $pins $cell] net $nets {
            lappend connections ".$pin\([verilog_net $net]\)"
        }
        append text "    $cell $instance_name ([join $connections {, }]\n"
        append text "`ifdef USE_POWER_PINS\n        , .VPWR(VPWR), .VGND(VGND)\n`endif\n    );\n"
    }
    append text "endmodule\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh arrays/foxtdc__tdc16.tcl OUT_DIR"
        exit 2
    }
    set folder [lindex $argv 0]
    files::write [file join $folder $tdc16::name.spice] [tdc16::spice]
    files::write [file join $folder $tdc16::name.v] [tdc16::verilog]
}
