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

# which table entry each Verilog delay is; the tap is taken out of the
# column here, where its model point applies as for any other cell
proc tap_outside_column {} {
    set ::saved_cells $cells::table
    dict unset cells::table foxtdc__dlytap_1 column
}

proc cells_restored {} {
    set cells::table $::saved_cells
}

test verilog-entry "a cell outside the column takes entry (2, 2) of cell_rise and cell_fall" -setup tap_outside_column -cleanup cells_restored -body {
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

# expected from the arithmetic of the knee: its rise makes 20 to 50 % in
# 6 units, so at 0.005 ns its three points lie at 0, 10 and 30 units of
# 0.005 / 6 ns
test driver-waveform-rows "a driver waveform row is the shape scaled to its slew" -body {
    set text [liberty::driver_waveforms [waveform::shapes tests/cases/setup/edges_knee.data]]
    regexp {driver_waveform_name : "foxtdc_tap_rise";\n\s*index_1\([^)]*\);\n\s*index_2\(("[^"]*")\);\n\s*values\(("[^"]*")} $text -> shares first
    list $shares $first
} -result {{"0, 0.5, 1"} {"0, 0.008333333, 0.025"}}

# templates and thresholds of the header
proc template_indexes {text} {
    set tree [libread::parse "library (x) \{\n$text\}\n"]
    set found {}
    foreach group [dict get $tree groups] {
        lappend found [dict get $group type] [dict get $group args] \
            [llength [split [libread::attribute $group index_1] ,]] [llength [split [libread::attribute $group index_2] ,]]
    }
    return $found
}

test templates-sizes "each size gives a delay and an energy template of its own counts" -body {
    template_indexes [liberty::templates {9x8 7x7 9x8}]
} -result {lu_table_template delay_7x7 7 7 power_lut_template energy_7x7 7 7 lu_table_template delay_9x8 9 8 power_lut_template energy_9x8 9 8}

test templates-garbled "a size that is not two counts of at least 2 fails" -body {
    list [failure {liberty::templates {7x7 9by8}}] [failure {liberty::templates 1x7}]
} -result {{table size '9by8' is not two counts of at least 2} {table size '1x7' is not two counts of at least 2}}

test templates-constraint "constraint sizes give templates over the constrained pin's slew, then the related pin's" -body {
    set text [liberty::templates {7x7} {4x3 3x3 4x3}]
    set variables [regexp -all -inline {variable_[12] : \w+;} [lindex [regexp -inline {constraint_4x3[^\}]*\}} $text] 0]]
    list [template_indexes $text] $variables
} -result {{lu_table_template constraint_3x3 3 3 lu_table_template constraint_4x3 4 3 lu_table_template delay_7x7 7 7 power_lut_template energy_7x7 7 7} {{variable_1 : constrained_pin_transition;} {variable_2 : related_pin_transition;}}}

test templates-constraint-garbled "a constraint size that is not two counts of at least 2 fails" -body {
    list [failure {liberty::templates {7x7} {4x3 4by3}}] [failure {liberty::templates {7x7} {4x1}}]
} -result {{table size '4by3' is not two counts of at least 2} {table size '4x1' is not two counts of at least 2}}

test header-capture "the header declares both capture offsets as float attributes of a pin" -body {
    set text [liberty::header [dict create name tt_027C_1v80 process tt vdd 1.8 temp 27] \
        [waveform::shapes tests/cases/setup/edges_knee.data] {7x7} {4x3 3x3}]
    list [regexp -all -inline {define \([^)]*\);} $text] [regexp -all -inline {lu_table_template \("constraint_\w+"\)} $text]
} -result {{{define (foxtdc_capture_offset_rise, pin, float);} {define (foxtdc_capture_offset_fall, pin, float);}} {{lu_table_template ("constraint_3x3")} {lu_table_template ("constraint_4x3")}}}

test templates-size "a table of 9 slews and 8 loads takes the 9x8 templates" -body {
    liberty::size {0.01 0.02305 0.0301 0.0355 0.05313 0.1225 0.2823 0.6507 1.5} {0.0005 0.001409 0.003969 0.005 0.01118 0.0315 0.08874 0.25}
} -result 9x8

# a rise is timed from 20 to 50 % of the supply, a fall from 80 to 50 %
test thresholds-slew "the slew thresholds are 20 and 50 % on a rise, 50 and 80 % on a fall" -body {
    set found {}
    foreach {- name value} [regexp -all -inline {(slew_\w+) : ([0-9.]+);} [liberty::thresholds]] {
        lappend found $name $value
    }
    set found
} -result {slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 50 slew_upper_threshold_pct_rise 50 slew_upper_threshold_pct_fall 80}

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

# the flop as Liberty, from results written here
proc square {base} {
    set rows {}
    for {set i 0} {$i < 7} {incr i} {
        set row {}
        for {set j 0} {$j < 7} {incr j} {
            lappend row [expr {$base + 0.01 * $i + 0.001 * $j}]
        }
        lappend rows $row
    }
    return $rows
}

proc flop_results {} {
    set loads {0.0005 0.001321 0.00349 0.00922 0.02436 0.06435 0.17}
    set clocked [dict create input CLK output Q type rising_edge sense non_unate loads $loads \
        cell_rise [square 0.1] rise_transition [square 0.01] cell_fall [square 0.2] fall_transition [square 0.02] \
        rise_power [square 0.018] fall_power [square 0.019]]
    set cleared [dict create input RESET_B output Q type clear sense positive_unate loads $loads \
        cell_fall [square 0.3] fall_transition [square 0.03] fall_power [square 0.026]]
    set results [dict create delay [dict create slews $cells::slews arcs [list $clocked] \
        pins {CLK {rise 0.0014 fall 0.0013} D {rise 0.0012 fall 0.0011}}]]
    dict set results clear [dict create slews $cells::slews arcs [list $cleared] pins {RESET_B {rise 0.0023 fall 0.0024}}]
    dict set results leakage [dict create states {{when !CLK&!D&!RESET_B&!Q value 1.0} {when CLK&D&RESET_B&Q value 0.5}}]
    set base 0.01
    foreach group {setup_rise setup_fall hold_rise hold_fall} {
        set column [dict get {rise 0.0528 fall 0.03} [lindex [split $group _] 1]]
        dict set results $group [dict create slews $cells::constraint_slews \
            constrained_slews [point::with $cells::data_slews [list $column]] \
            values [list [list $base 0.02 0.03] {0.04 0.05 0.06} {0.07 0.08 0.09}]]
        set base [expr {$base + 0.001}]
    }
    foreach group {recovery removal} {
        dict set results $group [dict create slews $cells::constraint_slews \
            values [list [list $base 0.02 0.03] {0.04 0.05 0.06} {0.07 0.08 0.09}]]
        set base [expr {$base + 0.001}]
    }
    foreach group {clock_high clock_low reset_low} value {0.075 0.092 0.154} {
        dict set results $group [dict create slews $cells::constraint_slews values [list $value 0.15 0.3]]
    }
    dict set results capture [dict create cell foxtdc__sampff_1 corner tt_027C_1v80 group capture \
        offsets {rise 0.060498046874999996 fall 0.054150390624999996} data_slews {rise 0.0528 fall 0.03} \
        clock_slew 0.06124 load 0.005]
    return $results
}

# the flop's layout is drawn apart from its characterisation
proc drawn_flop {} {
    rename liberty::drawn liberty::drawn_from_script
    proc liberty::drawn {cell} {
        if {$cell eq "foxtdc__sampff_1"} {
            return {width 10.88 height 4.08 ports {CLK input D input RESET_B input Q output VPWR power VGND ground}}
        }
        return [liberty::drawn_from_script $cell]
    }
}

proc drawn_restored {} {
    rename liberty::drawn {}
    rename liberty::drawn_from_script liberty::drawn
}

proc flop_cell {results} {
    set text [liberty::cell foxtdc__sampff_1 [dict create name tt_027C_1v80 vdd 1.8 temp 27] $results]
    return [libread::child [libread::parse "library (x) \{\n$text\}\n"] cell foxtdc__sampff_1]
}

test liberty-flop-ff "the flop has an ff group clocked on CLK with an active-low clear" -setup drawn_flop -cleanup drawn_restored -body {
    set ff [libread::children [flop_cell [flop_results]] ff]
    list [dict get [lindex $ff 0] args] [libread::attribute [lindex $ff 0] clocked_on] \
        [libread::attribute [lindex $ff 0] next_state] [libread::attribute [lindex $ff 0] clear]
} -result {{IQ IQN} CLK D !RESET_B}

test liberty-flop-types "every pin carries its timing types" -setup drawn_flop -cleanup drawn_restored -body {
    set cell [flop_cell [flop_results]]
    set found {}
    foreach pin [libread::children $cell pin] {
        set types {}
        foreach timing [libread::children $pin timing] {
            lappend types "[libread::attribute $timing timing_type] [libread::attribute $timing related_pin]"
        }
        lappend found [lindex [dict get $pin args] 0] $types
    }
    set found
} -result {CLK {{min_pulse_width CLK}} D {{setup_rising CLK} {hold_rising CLK}} RESET_B {{recovery_rising CLK} {removal_rising CLK} {min_pulse_width RESET_B}} Q {{rising_edge CLK} {clear RESET_B}}}

# a D table takes the column's slew of its own edge between cells::data_slews
test liberty-flop-tables "setup, hold, recovery and removal are 3 by 3, each from its own group" -setup drawn_flop -cleanup drawn_restored -body {
    set cell [flop_cell [flop_results]]
    set found {}
    foreach {pin index kind template} {D 0 rise_constraint 3x3 D 0 fall_constraint 3x3 D 1 rise_constraint 3x3
            D 1 fall_constraint 3x3 RESET_B 0 rise_constraint 3x3 RESET_B 1 rise_constraint 3x3} {
        set timing [lindex [libread::children [libread::child $cell pin $pin] timing] $index]
        lassign [libread::table [libread::child $timing $kind constraint_$template]] index_1 index_2 rows
        lappend found [list $index_1 $index_2 [lindex $rows 0 0]]
    }
    join $found \n
} -result {{0.005 0.0528 0.1411} {0.01152 0.06124 0.1411} 0.01
{0.005 0.03 0.1411} {0.01152 0.06124 0.1411} 0.011
{0.005 0.0528 0.1411} {0.01152 0.06124 0.1411} 0.012
{0.005 0.03 0.1411} {0.01152 0.06124 0.1411} 0.013
{0.01152 0.06124 0.1411} {0.01152 0.06124 0.1411} 0.014
{0.01152 0.06124 0.1411} {0.01152 0.06124 0.1411} 0.015}

test liberty-flop-pulses "pulse widths are tables of the pin's own slew, high and low" -setup drawn_flop -cleanup drawn_restored -body {
    set cell [flop_cell [flop_results]]
    set found {}
    foreach {pin kind} {CLK rise_constraint CLK fall_constraint RESET_B fall_constraint} {
        foreach timing [libread::children [libread::child $cell pin $pin] timing] {
            if {[libread::attribute $timing timing_type] eq "min_pulse_width"} {
                set group [libread::child $timing $kind pulse_3]
                lappend found [join [libread::attribute $group index_1]] [join [libread::attribute $group values]]
            }
        }
    }
    set found
} -result {{0.01152, 0.06124, 0.1411} {0.075, 0.15, 0.3} {0.01152, 0.06124, 0.1411} {0.092, 0.15, 0.3} {0.01152, 0.06124, 0.1411} {0.154, 0.15, 0.3}}

test liberty-flop-clear "the clear arc has falling tables only" -setup drawn_flop -cleanup drawn_restored -body {
    set timing [lindex [libread::children [libread::child [flop_cell [flop_results]] pin Q] timing] 1]
    list [libread::attribute $timing timing_sense] [lmap group [dict get $timing groups] {dict get $group type}]
} -result {positive_unate {cell_fall fall_transition}}

test liberty-flop-nan "a NaN in a constraint fails with the group named" -setup drawn_flop -cleanup drawn_restored -body {
    set results [flop_results]
    dict set results hold_fall values {{0.01 0.02 0.03} {0.04 NaN 0.06} {0.07 0.08 0.09}}
    failure {flop_cell $results}
} -result {foxtdc__sampff_1 at tt_027C_1v80: hold_fall fall_constraint: 'NaN' is not a finite number}

test liberty-flop-short-table "a D table of 2 rows for its 3 slews fails" -setup drawn_flop -cleanup drawn_restored -body {
    set results [flop_results]
    dict set results setup_rise values {{0.01 0.02 0.03} {0.04 0.05 0.06}}
    failure {flop_cell $results}
} -result {foxtdc__sampff_1 at tt_027C_1v80: setup_rise rise_constraint has 2 rows for 3 slews}

test liberty-flop-short-pulse "a pulse table of two values for three slews fails" -setup drawn_flop -cleanup drawn_restored -body {
    set results [flop_results]
    dict set results clock_low values {0.09 0.15}
    failure {flop_cell $results}
} -result {foxtdc__sampff_1 at tt_027C_1v80: clock_low fall_constraint has 2 values for 3 slews}

test liberty-flop-missing "a constraint group with no result fails" -setup drawn_flop -cleanup drawn_restored -body {
    failure {flop_cell [dict remove [flop_results] removal]}
} -result {foxtdc__sampff_1 at tt_027C_1v80: no result of removal}

test liberty-flop-no-capture "a flop with a capture group and no capture result fails" -setup drawn_flop -cleanup drawn_restored -body {
    failure {flop_cell [dict remove [flop_results] capture]}
} -result {foxtdc__sampff_1 at tt_027C_1v80: no result of capture}

test liberty-flop-no-clear "a missing clear group fails" -setup drawn_flop -cleanup drawn_restored -body {
    failure {flop_cell [dict remove [flop_results] clear]}
} -result {foxtdc__sampff_1 at tt_027C_1v80: no result of clear}

test liberty-flop-capacitance "each input takes its capacitance from the group that ran its edges" -setup drawn_flop -cleanup drawn_restored -body {
    set cell [flop_cell [flop_results]]
    lmap pin {CLK D RESET_B} {libread::attribute [libread::child $cell pin $pin] capacitance}
} -result {0.0014 0.0012 0.0024}

test liberty-flop-no-capacitance "an input with no capacitance fails" -setup drawn_flop -cleanup drawn_restored -body {
    set results [flop_results]
    dict set results delay pins D rise 0
    failure {flop_cell $results}
} -result {foxtdc__sampff_1 at tt_027C_1v80: D has a rise capacitance of '0'}

# capture offsets on the D pin, written to 7 digits as every number
test liberty-flop-capture "D carries the capture offset of each edge, and no other pin does" -setup drawn_flop -cleanup drawn_restored -body {
    set cell [flop_cell [flop_results]]
    set found {}
    foreach pin [libread::children $cell pin] {
        foreach edge {rise fall} {
            if {![catch {libread::attribute $pin foxtdc_capture_offset_$edge} value]} {
                lappend found [lindex [dict get $pin args] 0] $edge $value
            }
        }
    }
    set found
} -result {D rise 0.06049805 D fall 0.05415039}

test capture-attributes "a capture result gives both attributes" -body {
    liberty::capture_attributes {offsets {rise 0.060498046874999996 fall -0.001}} "here:"
} -result {            foxtdc_capture_offset_rise : 0.06049805;
            foxtdc_capture_offset_fall : -0.001;
}

test capture-attributes-missing "a capture result without a fall offset fails" -body {
    failure {liberty::capture_attributes {offsets {rise 0.0605}} "foxtdc__sampff_1 at tt_027C_1v80:"}
} -result {foxtdc__sampff_1 at tt_027C_1v80: the capture result has no fall offset}

test capture-attributes-garbled "an offset that is no number fails" -body {
    list [failure {liberty::capture_attributes {offsets {rise 0.06O5 fall 0.0542}} "here:"}] \
        [failure {liberty::capture_attributes {offsets {rise 0.0605 fall {}}} "here:"}] \
        [failure {liberty::capture_attributes {offsets {rise 0.0605 fall NaN}} "here:"}]
} -result {{here: the capture offset of a D rise is '0.06O5'} {here: the capture offset of a D fall is ''} {here: the capture offset of a D fall is 'NaN'}}

# the flop fixtures have no tap, so D is read at 0.05313 ns, which with the
# model's CLK slew is entry (1, 1) of their D tables
proc data_slew_fixed {} {
    set ::saved_slews $verilog::array_slews
    dict set verilog::array_slews data 0.05313
}

proc data_slew_restored {} {
    set verilog::array_slews $::saved_slews
}

# verilog::offsets on a fixture whose capture offsets are replaced
proc offsets_of {lib rise fall} {
    set text [files::read [file join $::cases $lib] "test library"]
    set text [regsub {foxtdc_capture_offset_rise : [^;]*;} $text "foxtdc_capture_offset_rise : $rise;"]
    set text [regsub {foxtdc_capture_offset_fall : [^;]*;} $text "foxtdc_capture_offset_fall : $fall;"]
    set tree [libread::parse $text]
    verilog::offsets $tree [libread::child [libread::child $tree cell foxtdc__sampff_1] pin D] CLK
}

# sampff.lib puts a D rise's window at 0.019 to 0.041 ns and a D fall's at
# -0.008 to 0.052 ns; 0.1 ps is the resolution of the capture search
test verilog-offsets-rise-inside "a D rise offset 0.1 ps inside either end of its window is taken" -setup data_slew_fixed -cleanup data_slew_restored -body {
    list [offsets_of sampff.lib 0.0191 0.035] [offsets_of sampff.lib 0.0409 0.035]
} -result {{0.0191 0.035} {0.0409 0.035}}

test verilog-offsets-rise-outside "a D rise offset 0.1 ps past either end of its window fails" -setup data_slew_fixed -cleanup data_slew_restored -body {
    list [failure {offsets_of sampff.lib 0.0189 0.035}] [failure {offsets_of sampff.lib 0.0411 0.035}]
} -result {{the capture offset of a D rise, 0.018900 ns, lies outside its window 0.019000 to 0.041000 ns} {the capture offset of a D rise, 0.041100 ns, lies outside its window 0.019000 to 0.041000 ns}}

test verilog-offsets-fall-inside "a D fall offset 0.1 ps inside either end of its window is taken" -setup data_slew_fixed -cleanup data_slew_restored -body {
    list [offsets_of sampff.lib 0.027 -0.0079] [offsets_of sampff.lib 0.027 0.0519]
} -result {{0.027 -0.0079} {0.027 0.0519}}

test verilog-offsets-fall-outside "a D fall offset 0.1 ps past either end of its window fails" -setup data_slew_fixed -cleanup data_slew_restored -body {
    list [failure {offsets_of sampff.lib 0.027 -0.0081}] [failure {offsets_of sampff.lib 0.027 0.0521}]
} -result {{the capture offset of a D fall, -0.008100 ns, lies outside its window -0.008000 to 0.052000 ns} {the capture offset of a D fall, 0.052100 ns, lies outside its window -0.008000 to 0.052000 ns}}

test verilog-offsets-garbled "a capture offset that is no number fails" -setup data_slew_fixed -cleanup data_slew_restored -body {
    failure {offsets_of sampff.lib 0.027 0.O35}
} -result {pin D has a foxtdc_capture_offset_fall of '0.O35'}

test verilog-offsets-missing "a D pin without a capture offset fails" -setup data_slew_fixed -cleanup data_slew_restored -body {
    set text [files::read [file join $cases sampff.lib] "test library"]
    set tree [libread::parse [regsub {foxtdc_capture_offset_rise : [^;]*;} $text ""]]
    failure {verilog::offsets $tree [libread::child [libread::child $tree cell foxtdc__sampff_1] pin D] CLK}
} -result {pin (D) has no foxtdc_capture_offset_rise}

# hold undercuts setup for a D fall in sampff_empty.lib (setup 0.030 ns,
# hold -0.040 ns), so no offset lies inside its window
test verilog-flop-empty "a window whose hold undercuts its setup takes no offset" -setup data_slew_fixed -cleanup data_slew_restored -body {
    set tree [libread::read_file [file join $cases sampff_empty.lib]]
    failure {verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree}
} -result {the capture offset of a D fall, 0.035000 ns, lies outside its window 0.040000 to 0.030000 ns}

# the committed library with its offsets changed as a writer could get
# them wrong; every change must leave an offset outside its window
proc committed_offsets {change} {
    set path [file join lib foxtdc__tt_125C_1v80.lib]
    set text [files::read $path "Liberty"]
    set tree [libread::parse $text]
    set data [libread::child [libread::child $tree cell foxtdc__sampff_1] pin D]
    set rise [libread::attribute $data foxtdc_capture_offset_rise]
    set fall [libread::attribute $data foxtdc_capture_offset_fall]
    lassign [apply [list {rise fall} $change] $rise $fall] new_rise new_fall
    set text [string map [list "foxtdc_capture_offset_rise : $rise;" "foxtdc_capture_offset_rise : $new_rise;" \
        "foxtdc_capture_offset_fall : $fall;" "foxtdc_capture_offset_fall : $new_fall;"] $text]
    set tree [libread::parse $text]
    set data [libread::child [libread::child $tree cell foxtdc__sampff_1] pin D]
    if {[libread::attribute $data foxtdc_capture_offset_rise] ne $new_rise || [libread::attribute $data foxtdc_capture_offset_fall] ne $new_fall} {
        error "the offsets of $path were not replaced"
    }
    catch {verilog::offsets $tree $data CLK} found
    list [list $rise $fall] $found
}

proc outside_window {message} {
    string match "the capture offset of a D * lies outside its window *" $message
}

test verilog-offsets-committed "the committed offsets lie inside their windows" -body {
    lassign [committed_offsets {list $rise $fall}] offsets found
    expr {$found eq $offsets}
} -result 1

test verilog-offsets-committed-doubled "doubled offsets of the committed library fail" -body {
    outside_window [lindex [committed_offsets {list [expr {2 * $rise}] [expr {2 * $fall}]}] 1]
} -result 1

test verilog-offsets-committed-negated "negated offsets of the committed library fail" -body {
    outside_window [lindex [committed_offsets {list [expr {-$rise}] [expr {-$fall}]}] 1]
} -result 1

test verilog-offsets-committed-scaled "offsets of the committed library written in ps fail" -body {
    outside_window [lindex [committed_offsets {list [expr {1000 * $rise}] [expr {1000 * $fall}]}] 1]
} -result 1

test verilog-offsets-committed-swapped "offsets of the committed library swapped between rise and fall fail" -body {
    outside_window [lindex [committed_offsets {list $fall $rise}] 1]
} -result 1

test verilog-column-slew "D's slew is where the tap's transition into A and D repeats, each edge its own" -body {
    set tree [libread::read_file [file join $cases column.lib]]
    set data [libread::child [libread::child $tree cell foxtdc__sampff_1] pin D]
    lmap edge {rise fall} {format %.6f [verilog::column_slew $tree $data $edge]}
} -result {0.060000 0.034667}

# at the column's slews (0.060 and 0.034667 ns) the windows of column.lib
# run from 0.019781 to 0.041781 ns (rise, 0.0781 of the way from 0.05313
# to 0.1411 ns) and from -0.015672 to 0.044328 ns (fall, 0.6164 of the way
# from 0.005 to 0.05313 ns); its offsets of 0.0415 and -0.012 ns lie inside
# these and outside the windows at 0.05313 ns, and the fall's puts the
# clock 12 ps late, so a D rise waits 53.5 ps
test verilog-column-windows "the windows are read at the column's slews" -body {
    set tree [libread::read_file [file join $cases column.lib]]
    set text [verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree]
    data_slew_fixed
    set fixed [failure {verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree}]
    data_slew_restored
    list [lrange [regexp -inline {D slews ([^ ]+) and ([^ ]+) ns} $text] 1 end] [regexp -inline {assign #\([^)]*\) sampled = D;} $text] $fixed
} -result {{0.06000 0.03467} {{assign #(0.053500, 0.000000) sampled = D;}} {the capture offset of a D rise, 0.041500 ns, lies outside its window 0.019000 to 0.041000 ns}}

test verilog-column-no-tap "a library without the tap cannot give D's slew" -body {
    set tree [libread::read_file [file join $cases sampff.lib]]
    failure {verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree}
} -result {no cell foxtdc__dlytap_1 to drive D}

test verilog-column-no-capacitance "a D without its capacitance fails" -body {
    set text [files::read [file join $cases column.lib] "test library"]
    set path [file join build test column_no_capacitance.lib]
    file mkdir [file dirname $path]
    files::write $path [string map {"rise_capacitance : 0.002;" ""} $text]
    set tree [libread::read_file $path]
    failure {verilog::column_slew $tree [libread::child [libread::child $tree cell foxtdc__sampff_1] pin D] rise}
} -result {*rise_capacitance*} -match glob

test verilog-column-swing "a slew that never repeats fails after its count of steps" -body {
    set tree [libread::read_file [file join $cases column_swing.lib]]
    failure {verilog::column_slew $tree [libread::child [libread::child $tree cell foxtdc__sampff_1] pin D] rise}
} -result {the rise slew of foxtdc__dlytap_1: the slew into 0.005 pF has not settled in 50 steps}

# the tap's delays where the column reads them: in column_entries.lib a
# rise at 0.060 ns lies 0.0990 of the way from slew entry 2 to 3 and its
# 0.005 pF 0.2635 of the way from load entry 2 to 3, so cell_rise is
# 0.1 + 0.01 * 2.0990 + 0.001 * 2.2635; a fall at 0.034667 ns lies 0.3862
# of the way from entry 1 to 2 and its 0.003 pF 0.7741, so cell_fall is
# 0.2 + 0.01 * 1.3862 + 0.001 * 1.7741
proc tap_timing {tree} {
    lindex [libread::children [libread::child [libread::child $tree cell foxtdc__dlytap_1] pin Y] timing] 0
}

test verilog-column-delays "the tap's delays are cell_rise and cell_fall at the column's slew and load" -body {
    set tree [libread::read_file [file join $cases column_entries.lib]]
    verilog::column_delays $tree [tap_timing $tree] [cells::get foxtdc__dlytap_1]
} -result {0.123254 0.215636}

test verilog-column-model "the tap's model carries the delays of the column and says so" -body {
    set tree [libread::read_file [file join $cases column_entries.lib]]
    set text [verilog::module [libread::child $tree cell foxtdc__dlytap_1] $tree]
    regexp -all -inline -line {^ *// cell_rise.*$|\(A \+=> Y\) = \([^)]*\);} $text
} -result {{    // cell_rise and cell_fall of tt_027C_1v80 where the TDC column reads them} {(A +=> Y) = (0.123254, 0.215636);}}

test verilog-column-no-flop "a library without the flop cannot load the tap" -body {
    set tree [libread::read_file [file join $cases entries.lib]]
    list [failure {verilog::column_delays $tree [tap_timing $tree] [cells::get foxtdc__dlytap_1]}] \
        [failure {verilog::module [libread::child $tree cell foxtdc__dlytap_1] $tree}]
} -result {{no pin D of foxtdc__sampff_1 to load the column} {no pin D of foxtdc__sampff_1 to load the column}}

test verilog-column-no-receiver "a column that names no flop among the tap's receivers fails" -body {
    set tree [libread::read_file [file join $cases column_entries.lib]]
    failure {verilog::column_delays $tree [tap_timing $tree] {column {receivers {foxtdc__dlytap_1 A}}}}
} -result {the column names no flop among its receivers}

# the flop's model from tests/cases/char/sampff.tcl, whose D pin carries
# capture offsets of 27 ps (rise) and 35 ps (fall); its delays are entry
# (3, 2) of 0.1ij, 0.2ij and 0.3ij, the flop's model point
test verilog-flop-delay "D reaches the sampling point through its capture offsets" -setup data_slew_fixed -cleanup data_slew_restored -body {
    set tree [libread::read_file [file join $cases sampff.lib]]
    regexp -inline {assign #\([^)]*\) sampled = D;} [verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree]
} -result {{assign #(0.027000, 0.035000) sampled = D;}}

test verilog-flop-specify "the clock and clear paths and the limits come from Liberty" -setup data_slew_fixed -cleanup data_slew_restored -body {
    set tree [libread::read_file [file join $cases sampff.lib]]
    set text [verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree]
    regexp -all -inline {\([A-Z_]+ => Q\) = \([^)]*\);|\$setuphold\([^;]*;} $text
} -result {{(CLK => Q) = (0.132000, 0.232000);} {(RESET_B => Q) = (0.332000, 0.332000);} {$setuphold(posedge CLK, D, 0.052000, 0.008000);}}

test verilog-flop-axes "a constraint template with exchanged axes fails" -setup data_slew_fixed -cleanup data_slew_restored -body {
    set tree [libread::read_file [file join $cases sampff_axes.lib]]
    failure {verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree}
} -result {the rise_constraint of setup_rising has variable_1 related_pin_transition, not constrained_pin_transition}

# sampff_late.lib puts the capture offset of a D fall 1 ps after the clock,
# inside its window of -8 to 6 ps, so the clock is delayed 1 ps, a D rise
# its 34 ps offset and 1 ps more (35 ps), and a D fall 0 ps
test verilog-flop-late "an offset after the clock delays the clock as well" -setup data_slew_fixed -cleanup data_slew_restored -body {
    set tree [libread::read_file [file join $cases sampff_late.lib]]
    regexp -all -inline {assign #[^;]*;} [verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree]
} -result {{assign #(0.035000, 0.000000) sampled = D;} {assign #0.001000 sampling = CLK;}}

# sampff.lib has the greater setup and hold on the D fall, sampff_late.lib
# the greater setup on the D rise, and sampff_hold.lib the greater hold on
# the D rise
test verilog-flop-limits-order "each limit of \$setuphold is the greater of rise and fall" -setup data_slew_fixed -cleanup data_slew_restored -body {
    set found {}
    foreach lib {sampff.lib sampff_late.lib sampff_hold.lib} {
        set tree [libread::read_file [file join $cases $lib]]
        lappend found {*}[regexp -all -inline {\$setuphold\([^;]*;} [verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree]]
    }
    set found
} -result {{$setuphold(posedge CLK, D, 0.052000, 0.008000);} {$setuphold(posedge CLK, D, 0.041000, 0.008000);} {$setuphold(posedge CLK, D, 0.052000, -0.019000);}}

test verilog-flop-lag "no clock delay is written where both offsets lie before the clock" -setup data_slew_fixed -cleanup data_slew_restored -body {
    set tree [libread::read_file [file join $cases sampff.lib]]
    regexp -all -inline {assign #[^;]*;|@\(posedge [A-Za-z]+} [verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree]
} -result {{assign #(0.027000, 0.035000) sampled = D;} {@(posedge CLK}}

test verilog-flop-lag-order "the clock delay covers the later offset, rise or fall" -body {
    list [verilog::sampling_delays {-0.004 0.010}] [verilog::sampling_delays {0.010 -0.004}]
} -result {{0.000000 0.014000 0.004000} {0.014000 0.000000 0.004000}}

test verilog-flop-outside "array slews outside the constraint index fail" -body {
    set tree [libread::read_file [file join $cases sampff.lib]]
    set saved $verilog::array_slews
    set verilog::array_slews {data 0.3 clock 0.06124}
    set message [failure {verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree}]
    set verilog::array_slews $saved
    set message
} -result {the rise_constraint of setup_rising: 0.3 lies outside the index 0.005 to 0.1411}

test verilog-flop-no-library "a flop's model without its library fails" -body {
    set tree [libread::read_file [file join $cases sampff.lib]]
    failure {verilog::module [libread::child $tree cell foxtdc__sampff_1]}
} -result {foxtdc__sampff_1: a flop's model needs its library's templates}

# in Icarus a D edge 1 ps before its capture offset is taken and one 1 ps
# after it is not; offsets are D's time after CLK, in ns, of the early and
# the late D rise and D fall
proc capture {lib offsets} {
    set tree [libread::read_file $lib]
    set folder [file join build test verilog]
    file mkdir $folder
    files::write [file join $folder foxtdc__sampff_1.v] [verilog::module [libread::child $tree cell foxtdc__sampff_1] $tree]
    lassign $offsets rise_early rise_late fall_early fall_late
    set lines {
        "`timescale 1ns / 1fs"
        "module bench;"
        "    reg clk = 0, reset_b = 0, early = 0, late = 0;"
        "    wire q_early, q_late;"
        "    foxtdc__sampff_1 first (.CLK(clk), .D(early), .RESET_B(reset_b), .Q(q_early));"
        "    foxtdc__sampff_1 second (.CLK(clk), .D(late), .RESET_B(reset_b), .Q(q_late));"
        "    initial #1 reset_b = 1;"
        "    initial begin #10 clk = 1; #5 clk = 0; #5 clk = 1; end"
    }
    lappend lines "    initial begin #[expr {10 + $rise_early}] early = 1; #[expr {10 - $rise_early + $fall_early}] early = 0; end"
    lappend lines "    initial begin #[expr {10 + $rise_late}] late = 1; #[expr {10 - $rise_late + $fall_late}] late = 0; end"
    lappend lines "    initial begin #11 \$display(\"rise %b %b\", q_early, q_late); #10 \$display(\"fall %b %b\", q_early, q_late); \$finish; end"
    lappend lines "endmodule"
    files::write [file join $folder bench.v] [join $lines \n]\n
    exec iverilog -g2012 -o [file join $folder bench.vvp] [file join $folder bench.v] [file join $folder foxtdc__sampff_1.v]
    return [regexp -all -inline -line {^(?:rise|fall) [01x] [01x]$} [exec vvp -n [file join $folder bench.vvp]]]
}

test verilog-flop-capture "the model takes D just inside its offset and not just outside" -setup data_slew_fixed -cleanup data_slew_restored -body {
    capture [file join $cases sampff.lib] {-0.028 -0.026 -0.036 -0.034}
} -result {{rise 1 0} {fall 0 1}}

test verilog-flop-capture-late "a D fall up to 1 ps after the clock is taken" -setup data_slew_fixed -cleanup data_slew_restored -body {
    capture [file join $cases sampff_late.lib] {-0.035 -0.033 0.0 0.002}
} -result {{rise 1 0} {fall 0 1}}
