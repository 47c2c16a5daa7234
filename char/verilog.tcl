#!/usr/bin/env tclsh
# Verilog models from the Liberty of the typical corner:
#   tclsh char/verilog.tcl LIB OUT_DIR

source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] cells.tcl]

namespace eval verilog {
    variable corner tt_027C_1v80
}

proc verilog::fail {message} {
    return -code error -errorcode {VERILOG} $message
}

# Liberty function to a Verilog expression
proc verilog::expression {function} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]} { append text $token }
            {^1$} { append text "1'b1" }
            {^0$} { append text "1'b0" }
            {^!$} { append text "~" }
            {^[&|^]$} { append text " $token " }
            {^[()]$} { append text $token }
            default { fail "function '$function' holds '$token'" }
        }
    }
    if {$text eq ""} {
        fail "empty function"
    }
    return $text
}

# the delay of an arc: its cell_rise and cell_fall at the cell's model point
proc verilog::delays {timing point} {
    lassign $point i j
    set found {}
    foreach kind {cell_rise cell_fall} {
        set groups [libread::children $timing $kind]
        if {[llength $groups] != 1} {
            fail "timing from [libread::attribute $timing related_pin] has [llength $groups] $kind tables"
        }
        lassign [libread::table [lindex $groups 0]] index_1 index_2 rows
        if {$i >= [llength $index_1] || $j >= [llength $index_2]} {
            fail "model point $point lies outside the $kind table"
        }
        lappend found [format %.6f [lindex $rows $i $j]]
    }
    return $found
}

proc verilog::module {cell_group} {
    set name [lindex [dict get $cell_group args] 0]
    set description [cells::get $name]
    set point ""
    if {[dict exists $description model_point]} {
        set point [dict get $description model_point]
    }
    set inputs {}
    set outputs {}
    set assigns {}
    set paths {}
    foreach pin [libread::children $cell_group pin] {
        set pin_name [lindex [dict get $pin args] 0]
        switch -- [libread::attribute $pin direction] {
            input { lappend inputs $pin_name }
            output {
                lappend outputs $pin_name
                lappend assigns "    assign $pin_name = [expression [libread::attribute $pin function]];"
                foreach timing [libread::children $pin timing] {
                    set related [libread::attribute $timing related_pin]
                    switch -- [libread::attribute $timing timing_sense] {
                        positive_unate { set polarity "+" }
                        negative_unate { set polarity "-" }
                        default { set polarity "" }
                    }
                    if {$point eq ""} {
                        fail "$name has an arc but no model point"
                    }
                    lassign [delays $timing $point] rise fall
                    lappend paths "        ($related ${polarity}=> $pin_name) = ($rise, $fall);"
                }
            }
            default { fail "$name: pin $pin_name has a direction the writer does not handle" }
        }
    }
    set ports [concat $inputs $outputs]
    set text "// written by char/verilog.tcl from the Liberty of $verilog::corner\n"
    append text "`timescale 1ns / 1ps\n"
    append text "`celldefine\n"
    append text "module $name ("
    append text [join $ports ", "]
    append text "\n`ifdef USE_POWER_PINS\n    [expr {[llength $ports] ? ", " : ""}]VPWR, VGND\n`endif\n);\n"
    foreach input $inputs {
        append text "    input $input;\n"
    }
    foreach output $outputs {
        append text "    output $output;\n"
    }
    append text "`ifdef USE_POWER_PINS\n    inout VPWR;\n    inout VGND;\n`endif\n"
    if {[llength $assigns]} {
        append text "\n[join $assigns \n]\n"
    }
    if {[llength $paths]} {
        append text "\n    // cell_rise and cell_fall of $verilog::corner at slew index [lindex $point 0], load index [lindex $point 1], counted from 0\n"
        append text "    specify\n[join $paths \n]\n    endspecify\n"
    }
    append text "endmodule\n`endcelldefine\n"
    return $text
}

proc verilog::write_all {lib folder} {
    variable corner
    set tree [libread::read_file $lib]
    if {[lindex [dict get $tree args] 0] ne "foxtdc__$corner"} {
        fail "[file tail $lib] is library [lindex [dict get $tree args] 0], the models come from foxtdc__$corner"
    }
    set written {}
    foreach cell_group [libread::children $tree cell] {
        set name [lindex [dict get $cell_group args] 0]
        if {[catch {module $cell_group} text]} {
            fail "[file tail $lib]: $name: $text"
        }
        files::write [file join $folder $name.v] $text
        lappend written $name
    }
    if {![llength $written]} {
        fail "[file tail $lib] holds no cell"
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIB OUT_DIR"
        exit 2
    }
    if {[catch {verilog::write_all {*}$argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
