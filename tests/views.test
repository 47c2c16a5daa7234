package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char liberty.tcl]
source [file join [file dirname [info script]] .. char verilog.tcl]

set cases [file join [file dirname [info script]] cases char]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc timing_of {path} {
    set tree [libread::read_file $path]
    set pin [libread::child [libread::child $tree cell foxtdc__dlytap_1] pin Y]
    return [lindex [libread::children $pin timing] 0]
}

# which table entry each Verilog delay is
test verilog-entry "the tap's delays are entry (2, 2) of cell_rise and cell_fall" -body {
    set tree [libread::read_file [file join $cases entries.lib]]
    set text [verilog::module [libread::child $tree cell foxtdc__dlytap_1]]
    regexp -inline {\(A \+=> Y\) = \([^)]*\);} $text
} -result {{(A +=> Y) = (0.122000, 0.222000);}}

test verilog-entry-order "slew picks the row and load the column" -body {
    verilog::delays [timing_of [file join $cases entries.lib]] {1 3}
} -result {0.113000 0.213000}

test verilog-entry-outside "a model point past the table fails" -body {
    failure {verilog::delays [timing_of [file join $cases entries.lib]] {7 0}}
} -result {model point 7 0 lies outside the cell_rise table}

test verilog-corner "a Liberty of another corner is refused" -body {
    failure {verilog::write_all [file join $cases other_corner.lib] [file join build test verilog]}
} -result {other_corner.lib is library foxtdc__ss_125C_1v60, the models come from foxtdc__tt_027C_1v80}

test verilog-expression "Liberty operators become Verilog ones" -body {
    verilog::expression "!(T & !TN) | 0"
} -result {~(T & ~TN) | 1'b0}

test verilog-expression-garbled "an unknown operator fails" -body {
    failure {verilog::expression "A * B"}
} -result {function 'A * B' holds '*'}

# the reader
test libread-garbled "a missing semicolon fails with its line" -body {
    failure {libread::read_file [file join $cases garbled.lib]}
} -result {garbled.lib: line 13: '(' inside the value of function}

test libread-falling-index "an index that does not rise fails" -body {
    failure {libread::table [lindex [libread::children [timing_of [file join $cases falling_index.lib]] cell_rise] 0]}
} -result {cell_rise table has an index that does not rise: 0.0005, 0.003969, 0.001409, 0.01118, 0.0315, 0.08874, 0.25}

test libread-missing "a missing Liberty file fails" -body {
    failure {libread::read_file [file join $cases absent.lib]}
} -match glob -result {no Liberty file *absent.lib}

test libread-unended "a group that never ends fails" -body {
    failure {libread::parse "library (x) \{ cell (y) \{ area : 1; \}"}
} -result {group library (x) never ends}

# interpolation against the arithmetic: entry (i, j) is 0.1 + 0.01 i + 0.001 j
test interpolate-grid "a grid point gives its entry" -body {
    set table [libread::table [lindex [libread::children [timing_of [file join $cases entries.lib]] cell_rise] 0]]
    format %.6f [libread::interpolate $table 0.1225 0.01118]
} -result 0.133000

test interpolate-between "halfway in slew and load gives the mean of four entries" -body {
    set table [libread::table [lindex [libread::children [timing_of [file join $cases entries.lib]] cell_rise] 0]]
    format %.6f [libread::interpolate $table [expr {(0.1225 + 0.2823) / 2}] [expr {(0.01118 + 0.0315) / 2}]]
} -result 0.138500

test interpolate-outside "a load past the table fails" -body {
    set table [libread::table [lindex [libread::children [timing_of [file join $cases entries.lib]] cell_rise] 0]]
    failure {libread::interpolate $table 0.1 0.3}
} -result {0.3 lies outside the index 0.0005 to 0.25}

# the writer
test index-falling "an index that does not rise fails" -body {
    failure {liberty::check_index "foxtdc__dlytap_1 at tt_027C_1v80: A to Y index_2" {0.0005 0.004 0.0014}}
} -result {foxtdc__dlytap_1 at tt_027C_1v80: A to Y index_2 does not rise: 0.0005, 0.004, 0.0014}

test table-nan "a NaN in a table fails with cell, corner and arc named" -body {
    failure {liberty::table "    " cell_rise delay_7x7 {0.01 0.1} {0.001 0.01} {{0.05 0.06} {0.07 NaN}} "foxtdc__dlytap_1 at tt_027C_1v80: A to Y"}
} -result {foxtdc__dlytap_1 at tt_027C_1v80: A to Y cell_rise: 'NaN' is not a finite number}

test table-short-row "a short row fails" -body {
    failure {liberty::table "    " cell_rise delay_7x7 {0.01 0.1} {0.001 0.01} {{0.05 0.06} {0.07}} "foxtdc__dlytap_1 at tt_027C_1v80: A to Y"}
} -result {foxtdc__dlytap_1 at tt_027C_1v80: A to Y cell_rise has a row of 1 for 2 loads}

# the greater capacitance of the arcs of a pin, in both orders
proc arc {input rise fall} {
    return [dict create input $input rise_capacitance $rise fall_capacitance $fall]
}

test capacitance-first "the greater rise capacitance wins when it comes first" -body {
    liberty::pin_capacitance [list [arc A 0.004 0.002] [arc A 0.003 0.005]] A here
} -result {0.004 0.005}

test capacitance-second "the greater rise capacitance wins when it comes second" -body {
    liberty::pin_capacitance [list [arc A 0.003 0.005] [arc A 0.004 0.002]] A here
} -result {0.004 0.005}

test capacitance-other-pin "arcs of other inputs are not counted" -body {
    liberty::pin_capacitance [list [arc B 0.009 0.009] [arc A 0.003 0.005]] A here
} -result {0.003 0.005}

test capacitance-none "an input with no arc fails" -body {
    failure {liberty::pin_capacitance [list [arc B 0.009 0.009]] A here}
} -result {here input A has no arc, so no capacitance}

test capacitance-negative "a negative charge over swing fails" -body {
    failure {liberty::pin_capacitance [list [arc A -0.001 0.002]] A here}
} -result {here A has a rise capacitance of '-0.001'}

# committed views against the cell scripts
test liberty-area "the committed Liberty gives the drawn area of every cell" -body {
    set tree [libread::read_file lib/foxtdc__tt_027C_1v80.lib]
    set wrong {}
    foreach cell [cells::names] {
        set drawn [liberty::drawn $cell]
        set area [libread::attribute [libread::child $tree cell $cell] area]
        if {abs($area - [dict get $drawn width] * [dict get $drawn height]) > 1e-4} {
            lappend wrong $cell
        }
    }
    set wrong
} -result {}

# the tie holds each output through a device whose drain and source are
# on the same rail, so it carries no static current at any corner
test tie-leakage "the tie leaks nothing at any corner" -body {
    set found {}
    foreach corner [corners::names] {
        set tree [libread::read_file lib/foxtdc__$corner.lib]
        lappend found [libread::attribute [libread::child $tree cell foxtdc__tie] cell_leakage_power]
    }
    lsort -unique $found
} -result 0

# expected from the arithmetic of the knee: its rise makes 20 to 80 % in
# 18 units, so at 0.01 ns its three points lie at 0, 10 and 30 units of
# 0.01 / 18 ns
test driver-waveform-rows "a driver waveform row is the shape scaled to its slew" -body {
    set text [liberty::driver_waveforms [waveform::shapes tests/cases/setup/edges_knee.data]]
    regexp {driver_waveform_name : "foxtdc_tap_rise";\n\s*index_1\([^)]*\);\n\s*index_2\(("[^"]*")\);\n\s*values\(("[^"]*")} $text -> shares first
    list $shares $first
} -result {{"0, 0.5, 1"} {"0, 0.005555556, 0.01666667"}}

# signoff falls back to a straight ramp where a cell names a waveform that
# its library lacks, and nothing else reports it
test driver-waveform-names "every driver waveform that a cell names is in its own Liberty" -body {
    set unknown {}
    foreach corner [corners::names] {
        lappend unknown {*}[liberty::unknown_waveforms [libread::read_file lib/foxtdc__$corner.lib]]
    }
    set unknown
} -result {}

test driver-waveform-names-typo "a misspelt waveform name on a pin is found" -body {
    liberty::unknown_waveforms [libread::parse "library (x) \{ normalized_driver_waveform (t) \{ driver_waveform_name : \"foxtdc_tap_fall\"; \}
        cell (c) \{ pin (A) \{ driver_waveform_fall : \"foxtdc_tap_fal\"; \} \} \}"]
} -result {{c foxtdc_tap_fal}}
