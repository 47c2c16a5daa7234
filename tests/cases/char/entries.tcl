#!/usr/bin/env tclsh
# writes the test Liberty files of this folder: tclsh entries.tcl

proc table {kind base} {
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
    append text "                    index_2(\"0.0005, 0.001409, 0.003969, 0.01118, 0.0315, 0.08874, 0.25\");\n"
    append text "                    values([join $rows ", \\\n                        "]);\n"
    append text "                \}\n"
    return $text
}

proc library {comment name} {
    set text "/* written by entries.tcl, $comment */\n"
    append text "library (\"$name\") \{\n    time_unit : \"1ns\";\n    cell (\"foxtdc__dlytap_1\") \{\n"
    append text "        area : 44.3904;\n"
    append text "        pin (A) \{\n            direction : input;\n            capacitance : 0.0036;\n        \}\n"
    append text "        pin (Y) \{\n            direction : output;\n            function : \"A\";\n"
    append text "            timing () \{\n                related_pin : \"A\";\n                timing_sense : positive_unate;\n"
    append text [table cell_rise 0.1] [table cell_fall 0.2]
    append text "            \}\n        \}\n    \}\n\}\n"
    return $text
}

proc write {file text} {
    set channel [open [file join [file dirname [info script]] $file] w]
    puts -nonewline $channel $text
    close $channel
}

set text [library "cell_rise entry (i, j) is 0.1ij and cell_fall 0.2ij, counted from 0" foxtdc__tt_027C_1v80]
write entries.lib $text
write falling_index.lib [string map {"0.0005, 0.001409, 0.003969" "0.0005, 0.003969, 0.001409" "counted from 0" "counted from 0, with an index that does not rise"} $text]
write garbled.lib [string map {"function : \"A\";" "function : \"A\"" "counted from 0" "counted from 0, with a semicolon missing"} $text]
write other_corner.lib [library "the same tables in a library of another corner" foxtdc__ss_125C_1v60]
