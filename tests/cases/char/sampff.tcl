#!/usr/bin/env tclsh
# writes the test Liberty files of the flop in this folder (sampff*.lib,
# column*.lib):
# tclsh sampff.tcl
#
# The D tables are 3 by 3 as the writer makes them, and entry (1, 1) is
# the D slew at which the tests read a flop without a tap (0.05313 ns) and
# the model's CLK slew (0.06124 ns), so the window of a D rise runs from
# 0.019 to 0.041 ns before the clock there (hold -0.019 ns, setup 0.041 ns)
# and that of a D fall from -0.008 to 0.052 ns. The D pin carries capture
# offsets of 0.027 ns (rise) and 0.035 ns (fall) unless a file says
# otherwise.

# entry (i, j) is base + step_1 (i - 1) + step_2 (j - 1)
proc constraint {kind template base step_1 step_2} {
    set rows {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            lappend row [format %.4f [expr {$base + $step_1 * ($i - 1) + $step_2 * ($j - 1)}]]
        }
        lappend rows "\"[join $row {, }]\""
    }
    set text "                $kind (\"$template\") \{\n"
    append text "                    index_1(\"0.005, 0.05313, 0.1411\");\n"
    append text "                    index_2(\"0.01152, 0.06124, 0.1411\");\n"
    append text "                    values([join $rows ", \\\n                        "]);\n"
    append text "                \}\n"
    return $text
}

# cell_rise entry (i, j) is 0.1ij and cell_fall 0.2ij, clear 0.3ij
proc delay {kind base} {
    set rows {}
    for {set i 0} {$i < 7} {incr i} {
        set row {}
        for {set j 0} {$j < 7} {incr j} {
            lappend row [format %.3f [expr {$base + 0.01 * $i + 0.001 * $j}]]
        }
        lappend rows "\"[join $row {, }]\""
    }
    set text "                $kind (\"delay_7x7\") \{\n"
    append text "                    index_1(\"0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5\");\n"
    append text "                    index_2(\"0.0005, 0.001321, 0.00349, 0.00922, 0.02436, 0.06435, 0.17\");\n"
    append text "                    values([join $rows ", \\\n                        "]);\n"
    append text "                \}\n"
    return $text
}

# entry (i, j) is base + slope times the slew plus 2 ns/pF times the load
proc linear {kind base slope} {
    set slews {0.01 0.02305 0.05313 0.1225 0.2823 0.6507 1.5}
    set loads {0.0005 0.001321 0.00349 0.00922 0.02436 0.06435 0.17}
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [format %.7f [expr {$base + $slope * $slew + 2.0 * $load}]]
        }
        lappend rows "\"[join $row {, }]\""
    }
    set text "                $kind (\"delay_7x7\") \{\n"
    append text "                    index_1(\"[join $slews {, }]\");\n"
    append text "                    index_2(\"[join $loads {, }]\");\n"
    append text "                    values([join $rows ", \\\n                        "]);\n"
    append text "                \}\n"
    return $text
}

# a tap whose transitions into A plus D (5 fF rise, 3 fF fall) repeat at
# 0.060 ns (rise) and 0.034667 ns (fall), where its linear delays are
# 0.072 ns and 0.052933 ns; with rise slope -1 a rise never settles, and
# entry delays are the tables of delay above
proc tap {rise_slope delays} {
    set text "    cell (\"foxtdc__dlytap_1\") \{\n"
    append text "        pin (A) \{\n            direction : input;\n"
    append text "            rise_capacitance : 0.003;\n            fall_capacitance : 0.002;\n        \}\n"
    append text "        pin (Y) \{\n            direction : output;\n            function : \"A\";\n"
    append text "            timing () \{\n                related_pin : \"A\";\n                timing_sense : positive_unate;\n                timing_type : combinational;\n"
    set base [expr {$rise_slope < 0 ? 0.1 : 0.02}]
    if {$delays eq "entries"} {
        append text [delay cell_rise 0.1] [linear rise_transition $base $rise_slope]
        append text [delay cell_fall 0.2] [linear fall_transition 0.02 0.25]
    } else {
        append text [linear cell_rise 0.05 0.2] [linear rise_transition $base $rise_slope]
        append text [linear cell_fall 0.04 0.2] [linear fall_transition 0.02 0.25]
    }
    append text "            \}\n        \}\n    \}\n"
    return $text
}

# options: axes of the constraint template, setup_fall and hold_fall at
# entry (1, 1), offsets {rise fall} of the D pin, and rise_slope and delays
# of a tap, which is left out where rise_slope is empty
proc library {comment {options {}}} {
    set options [dict merge {axes {constrained_pin_transition related_pin_transition} setup_fall 0.052 hold_fall 0.008
        offsets {0.027 0.035} rise_slope "" delays linear} $options]
    dict with options {}
    lassign $axes first second
    lassign $offsets offset_rise offset_fall
    set text "/* written by sampff.tcl, $comment */\n"
    append text "library (\"foxtdc__tt_027C_1v80\") \{\n    time_unit : \"1ns\";\n"
    append text "    define (foxtdc_capture_offset_rise, pin, float);\n"
    append text "    define (foxtdc_capture_offset_fall, pin, float);\n"
    append text "    lu_table_template (\"constraint_3x3\") \{\n"
    append text "        variable_1 : $first;\n        variable_2 : $second;\n"
    append text "        index_1 (\"1, 2, 3\");\n        index_2 (\"1, 2, 3\");\n    \}\n"
    append text "    cell (\"foxtdc__sampff_1\") \{\n        area : 44.3904;\n"
    append text "        ff (IQ, IQN) \{\n            clocked_on : \"CLK\";\n            next_state : \"D\";\n            clear : \"!RESET_B\";\n        \}\n"
    append text "        pin (CLK) \{\n            direction : input;\n            clock : true;\n        \}\n"
    append text "        pin (D) \{\n            direction : input;\n"
    if {$rise_slope ne ""} {
        append text "            rise_capacitance : 0.002;\n            fall_capacitance : 0.001;\n"
    }
    append text "            foxtdc_capture_offset_rise : $offset_rise;\n"
    append text "            foxtdc_capture_offset_fall : $offset_fall;\n"
    append text "            timing () \{\n                related_pin : \"CLK\";\n                timing_type : setup_rising;\n"
    append text [constraint rise_constraint constraint_3x3 0.041 0.010 0.001]
    append text [constraint fall_constraint constraint_3x3 $setup_fall 0.020 0.002]
    append text "            \}\n"
    append text "            timing () \{\n                related_pin : \"CLK\";\n                timing_type : hold_rising;\n"
    append text [constraint rise_constraint constraint_3x3 -0.019 -0.010 0.001]
    append text [constraint fall_constraint constraint_3x3 $hold_fall -0.020 0.002]
    append text "            \}\n        \}\n"
    append text "        pin (RESET_B) \{\n            direction : input;\n        \}\n"
    append text "        pin (Q) \{\n            direction : output;\n            function : \"IQ\";\n"
    append text "            timing () \{\n                related_pin : \"CLK\";\n                timing_sense : non_unate;\n                timing_type : rising_edge;\n"
    append text [delay cell_rise 0.1] [delay cell_fall 0.2]
    append text "            \}\n"
    append text "            timing () \{\n                related_pin : \"RESET_B\";\n                timing_sense : positive_unate;\n                timing_type : clear;\n"
    append text [delay cell_fall 0.3]
    append text "            \}\n        \}\n    \}\n"
    if {$rise_slope ne ""} {
        append text [tap $rise_slope $delays]
    }
    append text "\}\n"
    return $text
}

proc write {file text} {
    set channel [open [file join [file dirname [info script]] $file] w]
    puts -nonewline $channel $text
    close $channel
}

write sampff.lib [library "D windows 0.019 to 0.041 ns (rise) and -0.008 to 0.052 ns (fall) before the clock"]
write sampff_axes.lib [library "the same with the axes of the constraint template exchanged" \
    {axes {related_pin_transition constrained_pin_transition}}]
write sampff_late.lib [library "a D fall window of -0.008 to 0.006 ns, its capture offset 0.001 ns after the clock" \
    {setup_fall 0.006 offsets {0.034 -0.001}}]
write sampff_hold.lib [library "a D fall hold of -0.030 ns, below that of a D rise" {hold_fall -0.030}]
write sampff_empty.lib [library "a D fall window of no width, setup 0.030 ns and hold -0.040 ns" {setup_fall 0.030 hold_fall -0.040}]
write column.lib [library "with a tap that drives D at 0.060 ns (rise) and 0.034667 ns (fall)" \
    {rise_slope 0.5 offsets {0.0415 -0.012}}]
write column_entries.lib [library "with that tap, its cell_rise entry (i, j) 0.1ij and cell_fall 0.2ij" \
    {rise_slope 0.5 offsets {0.0415 -0.012} delays entries}]
write column_swing.lib [library "with a tap whose rising slew swings and never settles" {rise_slope -1}]
