#!/usr/bin/env tclsh
# writes the Liberty files of this folder for tests/aperture.test: tclsh liberty.tcl
#
# Each constraint of foxtdc__sampff_1 D against CLK is linear in both slews,
# so interpolation is exact anywhere inside the index (ns):
#   setup rise 0.060 + 0.2 data + 0.1 clock, hold rise -0.030 + 0.1 data - 0.05 clock
#   setup fall 0.050 + 0.3 data + 0.1 clock, hold fall 0.020 + 0.1 data - 0.10 clock
# D carries capture offsets of 0.052 ns (rise) and 0.035 ns (fall).
# sampff.lib indexes the data slew first, as the Verilog writer asks;
# sampff_clock_first.lib indexes the clock slew first, as the kit does;
# sampff_no_hold.lib has no hold_rising group; sampff_no_pin.lib names the
# data pin DATA; sampff_garbled.lib has a letter O for the first 0 of a value;
# sampff_swapped.lib gives the rise's offset to the fall and the fall's to
# the rise; sampff_late_fall.lib has 0.090 ns for a fall, inside the window
# at a D slew of 0.2 ns and outside it at 0.02 ns; sampff_no_offset.lib has
# no offset of a fall; sampff_garbled_offset.lib has a letter O in it.

set here [file dirname [file normalize [info script]]]
set slews {0.01 0.1 0.5}
set constraints {
    setup_rising {rise {0.060 0.2 0.1} fall {0.050 0.3 0.1}}
    hold_rising {rise {-0.030 0.1 -0.05} fall {0.020 0.1 -0.10}}
}
set offsets {rise 0.052 fall 0.035}

proc value {terms data clock} {
    lassign $terms base per_data per_clock
    return [format %.6f [expr {$base + $per_data * $data + $per_clock * $clock}]]
}

# rows of index_1, columns of index_2
proc table {kind terms data_first} {
    global slews
    set rows {}
    foreach first $slews {
        set row {}
        foreach second $slews {
            if {$data_first} {
                lappend row [value $terms $first $second]
            } else {
                lappend row [value $terms $second $first]
            }
        }
        lappend rows "\"[join $row {, }]\""
    }
    set text "                ${kind}_constraint (\"constraint_3x3\") \{\n"
    append text "                    index_1(\"[join $slews {, }]\");\n"
    append text "                    index_2(\"[join $slews {, }]\");\n"
    append text "                    values([join $rows {, }]);\n"
    append text "                \}\n"
    return $text
}

proc library {name data_first types {pin D} {garble ""} {offsets ""}} {
    global constraints
    if {$offsets eq ""} {
        set offsets $::offsets
    }
    set variables [expr {$data_first ? {constrained_pin_transition related_pin_transition} : {related_pin_transition constrained_pin_transition}}]
    set text "/* written by tests/cases/aperture/liberty.tcl */\n"
    append text "library (\"foxtdc__tt_027C_1v80\") \{\n"
    append text "    time_unit : \"1ns\";\n"
    append text "    lu_table_template (\"constraint_3x3\") \{\n"
    append text "        variable_1 : [lindex $variables 0];\n"
    append text "        variable_2 : [lindex $variables 1];\n"
    append text "        index_1 (\"1, 2, 3\");\n"
    append text "        index_2 (\"1, 2, 3\");\n"
    append text "    \}\n"
    append text "    cell (\"foxtdc__sampff_1\") \{\n"
    append text "        pin (\"$pin\") \{\n"
    append text "            direction : input;\n"
    dict for {sense offset} $offsets {
        append text "            foxtdc_capture_offset_$sense : [format %.6f $offset];\n"
    }
    foreach type $types {
        append text "            timing () \{\n"
        append text "                related_pin : \"CLK\";\n"
        append text "                timing_type : $type;\n"
        foreach sense {rise fall} {
            append text [table $sense [dict get $constraints $type $sense] $data_first]
        }
        append text "            \}\n"
    }
    append text "        \}\n"
    append text "    \}\n"
    append text "\}\n"
    if {$garble ne ""} {
        lassign $garble from to
        set at [string first $from $text]
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    set channel [open [file join $::here $name] w]
    puts -nonewline $channel $text
    close $channel
}

library sampff.lib 1 {setup_rising hold_rising}
library sampff_clock_first.lib 0 {setup_rising hold_rising}
library sampff_no_hold.lib 1 {setup_rising}
library sampff_no_pin.lib 1 {setup_rising hold_rising} DATA
library sampff_garbled.lib 1 {setup_rising hold_rising} D {0.081000 O.081000}
library sampff_swapped.lib 1 {setup_rising hold_rising} D "" {rise 0.035 fall 0.052}
library sampff_late_fall.lib 1 {setup_rising hold_rising} D "" {rise 0.052 fall 0.090}
library sampff_no_offset.lib 1 {setup_rising hold_rising} D "" {rise 0.052}
library sampff_garbled_offset.lib 1 {setup_rising hold_rising} D {"fall : 0.035000" "fall : O.035000"}
