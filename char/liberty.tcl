#!/usr/bin/env tclsh
# Liberty of one corner from the characterisation results:
#   tclsh char/liberty.tcl CORNER RESULT_DIR OUT.lib

source [file join [file dirname [info script]] .. tcl lef.tcl]
source [file join [file dirname [info script]] .. tech corners.tcl]
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] libread.tcl]

namespace eval liberty {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # user attributes of a flop's D pin: the lead over CLK, ns, at which a D
    # edge at the column's slew is just stored with CLK at the model's slew
    variable capture_names {rise foxtdc_capture_offset_rise fall foxtdc_capture_offset_fall}
}

proc liberty::fail {message} {
    return -code error -errorcode {LIBERTY} $message
}

proc liberty::number {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "'$value' is not a finite number"
    }
    return [format %.7g $value]
}

# the head of an input pin group, left open for its timing groups
proc liberty::input_pin {input rise fall clock} {
    set text "        pin ($input) \{\n"
    append text "            direction : input;\n"
    if {$clock} {
        append text "            clock : true;\n"
    }
    append text "            related_power_pin : VPWR;\n"
    append text "            related_ground_pin : VGND;\n"
    append text "            capacitance : [number [expr {max($rise, $fall)}]];\n"
    append text "            rise_capacitance : [number $rise];\n"
    append text "            fall_capacitance : [number $fall];\n"
    append text "            max_transition : [lindex $cells::slews end];\n"
    return $text
}

proc liberty::quoted_list {values} {
    set text {}
    foreach value $values {
        lappend text [number $value]
    }
    return "\"[join $text {, }]\""
}

# an index must rise strictly
proc liberty::check_index {name values} {
    set last ""
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "$name holds '$value'"
        }
        if {$last ne "" && $value <= $last} {
            fail "$name does not rise: [join $values {, }]"
        }
        set last $value
    }
}

proc liberty::table {indent kind template index_1 index_2 rows where} {
    check_index "$where index_1" $index_1
    check_index "$where index_2" $index_2
    if {[llength $rows] != [llength $index_1]} {
        fail "$where $kind has [llength $rows] rows for [llength $index_1] slews"
    }
    set lines {}
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            fail "$where $kind has a row of [llength $row] for [llength $index_2] loads"
        }
        if {[catch {quoted_list $row} text]} {
            fail "$where $kind: $text"
        }
        lappend lines $text
    }
    set text "$indent$kind (\"$template\") \{\n"
    append text "$indent    index_1([quoted_list $index_1]);\n"
    append text "$indent    index_2([quoted_list $index_2]);\n"
    append text "$indent    values([join $lines ", \\\n$indent        "]);\n"
    append text "$indent\}\n"
    return $text
}

# a table of one index
proc liberty::vector {indent kind template index values where} {
    check_index "$where index_1" $index
    if {[llength $values] != [llength $index]} {
        fail "$where $kind has [llength $values] values for [llength $index] slews"
    }
    if {[catch {quoted_list $values} line]} {
        fail "$where $kind: $line"
    }
    set text "$indent$kind (\"$template\") \{\n"
    append text "$indent    index_1([quoted_list $index]);\n"
    append text "$indent    values($line);\n"
    append text "$indent\}\n"
    return $text
}

# area and ports from the cell script, through the recorder
proc liberty::drawn {cell} {
    variable root
    set script [file join $root cells $cell $cell.tcl]
    if {![file readable $script]} {
        fail "no cell script $script"
    }
    namespace eval ::drawn [list source $script]
    return [dict create width $backend::width height $slice::height ports $draw::ports]
}

proc liberty::read_result {path} {
    set text [files::read $path "characterisation result"]
    if {[catch {dict size $text}] || ![dict exists $text group]} {
        fail "[file tail $path] is not a result"
    }
    return $text
}

# one template of a size "COUNTxCOUNT", its indexes numbered from 1
proc liberty::template {group name first_variable second_variable size} {
    if {![regexp {^([0-9]+)x([0-9]+)$} $size -> first_count second_count] || $first_count < 2 || $second_count < 2} {
        fail "table size '$size' is not two counts of at least 2"
    }
    set text "    $group (\"$name\") \{\n"
    append text "        variable_1 : $first_variable;\n"
    append text "        variable_2 : $second_variable;\n"
    foreach variable {index_1 index_2} count [list $first_count $second_count] {
        set numbers {}
        for {set i 1} {$i <= $count} {incr i} {
            lappend numbers $i
        }
        append text "        $variable (\"[join $numbers {, }]\");\n"
    }
    append text "    \}\n"
    return $text
}

# the constraint, delay and energy templates of every size that the cells use
proc liberty::templates {sizes {constraint_sizes {}}} {
    set text ""
    foreach size [lsort -unique $constraint_sizes] {
        append text [template lu_table_template constraint_$size constrained_pin_transition related_pin_transition $size]
    }
    foreach size [lsort -unique $sizes] {
        append text [template lu_table_template delay_$size input_net_transition total_output_net_capacitance $size]
        append text [template power_lut_template energy_$size input_transition_time total_output_net_capacitance $size]
    }
    return $text
}

# a table's size as a template takes it
proc liberty::size {slews loads} {
    return "[llength $slews]x[llength $loads]"
}

# the slew thresholds, in per cent of the supply, from the shares of the
# swing that a transition spans (measure::slew_shares): a rise from the
# first share to the second, a fall from one less the first to one less
# the second
proc liberty::thresholds {} {
    lassign $measure::slew_shares first last
    set text ""
    append text "    slew_lower_threshold_pct_rise : [format %g [expr {100 * $first}]];\n"
    append text "    slew_lower_threshold_pct_fall : [format %g [expr {100 * (1 - $last)}]];\n"
    append text "    slew_upper_threshold_pct_rise : [format %g [expr {100 * $last}]];\n"
    append text "    slew_upper_threshold_pct_fall : [format %g [expr {100 * (1 - $first)}]];\n"
    return $text
}

proc liberty::header {corner shapes sizes {constraint_sizes {}}} {
    set name [dict get $corner name]
    set text "/* written by char/liberty.tcl from ngspice runs on the netlists of signoff extract */\n"
    append text "library (\"foxtdc__$name\") \{\n"
    append text "    technology (cmos);\n"
    foreach attribute [dict values $liberty::capture_names] {
        append text "    define ($attribute, pin, float);\n"
    }
    append text "    delay_model : table_lookup;\n"
    append text "    time_unit : \"1ns\";\n"
    append text "    voltage_unit : \"1V\";\n"
    append text "    current_unit : \"1mA\";\n"
    append text "    leakage_power_unit : \"1nW\";\n"
    append text "    pulling_resistance_unit : \"1kohm\";\n"
    append text "    capacitive_load_unit (1, pf);\n"
    append text "    default_max_transition : [lindex $cells::slews end];\n"
    append text "    default_cell_leakage_power : 0;\n"
    append text "    default_inout_pin_cap : 0;\n"
    append text "    default_input_pin_cap : 0;\n"
    append text "    default_output_pin_cap : 0;\n"
    append text "    default_fanout_load : 1;\n"
    append text "    input_threshold_pct_rise : 50;\n"
    append text "    input_threshold_pct_fall : 50;\n"
    append text "    output_threshold_pct_rise : 50;\n"
    append text "    output_threshold_pct_fall : 50;\n"
    append text [thresholds]
    append text "    slew_derate_from_library : 1;\n"
    append text "    nom_process : 1;\n"
    append text "    nom_voltage : [dict get $corner vdd];\n"
    append text "    nom_temperature : [dict get $corner temp];\n"
    append text "    operating_conditions (\"$name\") \{\n"
    append text "        process : 1;\n"
    append text "        voltage : [dict get $corner vdd];\n"
    append text "        temperature : [dict get $corner temp];\n"
    append text "    \}\n"
    append text "    default_operating_conditions : \"$name\";\n"
    append text "    voltage_map (VPWR, [dict get $corner vdd]);\n"
    append text "    voltage_map (VGND, 0);\n"
    append text [templates $sizes $constraint_sizes]
    append text "    lu_table_template (\"driver_waveform_template\") \{\n"
    append text "        variable_1 : input_net_transition;\n"
    append text "        variable_2 : normalized_voltage;\n"
    append text "        index_1 (\"1, 2\");\n"
    append text "        index_2 (\"1, 2\");\n"
    append text "    \}\n"
    append text "    lu_table_template (\"pulse_3\") \{\n"
    append text "        variable_1 : related_pin_transition;\n"
    append text "        index_1 (\"1, 2, 3\");\n"
    append text "    \}\n"
    append text [driver_waveforms $shapes]
    return $text
}

# the tap's own edges as driver waveforms, one row a slew index; the
# values are times in ns from the start of the edge
proc liberty::driver_waveforms {shapes} {
    set text ""
    foreach {sense name} $waveform::names {
        set points [dict get $shapes $sense]
        set shares {}
        foreach point $points {
            lappend shares [lindex $point 1]
        }
        set rows {}
        foreach slew $cells::slews {
            set times [waveform::scaled $points $slew 0]
            set start [lindex $times 0]
            set row {}
            foreach time $times {
                lappend row [expr {$time - $start}]
            }
            lappend rows $row
        }
        append text "    normalized_driver_waveform (\"driver_waveform_template\") \{\n"
        append text "        driver_waveform_name : \"$name\";\n"
        append text "        index_1([quoted_list $cells::slews]);\n"
        append text "        index_2([quoted_list $shares]);\n"
        set lines {}
        foreach row $rows {
            lappend lines [quoted_list $row]
        }
        append text "        values([join $lines ", \\\n            "]);\n"
        append text "    \}\n"
    }
    return $text
}

# the greatest charge over swing that any arc of the input measured, for
# each edge; the pin's capacitance is the greater of the two
proc liberty::pin_capacitance {arcs input where} {
    set rise ""
    set fall ""
    foreach arc $arcs {
        if {[dict get $arc input] ne $input} {
            continue
        }
        foreach edge {rise fall} {
            set value [dict get $arc ${edge}_capacitance]
            if {![string is double -strict $value] || $value <= 0} {
                fail "$where $input has a $edge capacitance of '$value'"
            }
            if {[set $edge] eq "" || $value > [set $edge]} {
                set $edge $value
            }
        }
    }
    if {$rise eq ""} {
        fail "$where input $input has no arc, so no capacitance"
    }
    return [list $rise $fall]
}

proc liberty::pg_pins {} {
    set text "        pg_pin (VPWR) \{\n            voltage_name : VPWR;\n            pg_type : primary_power;\n        \}\n"
    append text "        pg_pin (VGND) \{\n            voltage_name : VGND;\n            pg_type : primary_ground;\n        \}\n"
    return $text
}

proc liberty::cell {cell corner results} {
    set description [cells::get $cell]
    set drawn [drawn $cell]
    set where "$cell at [dict get $corner name]:"

    # the drawn ports and the characterised ones must agree
    set inputs [dict get $description inputs]
    set outputs [dict keys [dict get $description outputs]]
    set drawn_inputs {}
    set drawn_outputs {}
    foreach {port direction} [dict get $drawn ports] {
        switch -- $direction {
            input { lappend drawn_inputs $port }
            output { lappend drawn_outputs $port }
            power - ground {}
            default { fail "$where port $port is $direction, which the writer does not handle" }
        }
    }
    if {[lsort $drawn_inputs] ne [lsort $inputs] || [lsort $drawn_outputs] ne [lsort $outputs]} {
        fail "$where the cell script draws inputs {$drawn_inputs} and outputs {$drawn_outputs}, the characteriser knows {$inputs} and {$outputs}"
    }

    set area [expr {[dict get $drawn width] * [dict get $drawn height]}]
    set text "    cell (\"$cell\") \{\n"
    append text "        area : [format %.4f $area];\n"
    if {[dict exists $description reason]} {
        append text "        dont_use : true;\n"
    }
    if {[llength $inputs]} {
        append text "        driver_waveform_rise : \"[dict get $waveform::names rise]\";\n"
        append text "        driver_waveform_fall : \"[dict get $waveform::names fall]\";\n"
    }

    # leakage
    if {"leakage" in [dict get $description groups]} {
        set states [dict get [dict get $results leakage] states]
        set sum 0.0
        foreach state $states {
            set sum [expr {$sum + [dict get $state value]}]
        }
        append text "        cell_leakage_power : [number [expr {$sum / [llength $states]}]];\n"
        if {[llength $states] > 1} {
            foreach state $states {
                append text "        leakage_power () \{\n"
                append text "            when : \"[dict get $state when]\";\n"
                append text "            value : [number [dict get $state value]];\n"
                append text "        \}\n"
            }
        }
    }
    append text [pg_pins]
    if {[dict exists $description storage]} {
        append text [storage $cell $description $results $where]
        append text "    \}\n"
        return $text
    }

    # arcs by output
    set arcs {}
    if {"delay" in [dict get $description groups]} {
        set arcs [dict get [dict get $results delay] arcs]
        set slews [dict get [dict get $results delay] slews]
    }

    foreach input $inputs {
        lassign [pin_capacitance $arcs $input $where] rise fall
        append text [input_pin $input $rise $fall 0] "        \}\n"
    }

    dict for {output properties} [dict get $description outputs] {
        append text "        pin ($output) \{\n"
        append text "            direction : output;\n"
        append text "            function : \"[dict get $properties function]\";\n"
        append text "            related_power_pin : VPWR;\n"
        append text "            related_ground_pin : VGND;\n"
        if {[dict exists $properties max_load]} {
            append text "            max_capacitance : [number [dict get $properties max_load]];\n"
        }
        foreach arc $arcs {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set loads [dict get $arc loads]
            set label "$where [dict get $arc input] to $output"
            append text "            timing () \{\n"
            append text "                related_pin : \"[dict get $arc input]\";\n"
            append text "                timing_sense : [dict get $arc sense];\n"
            append text "                timing_type : combinational;\n"
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                append text [table "                " $kind delay_[size $slews $loads] $slews $loads [dict get $arc $kind] $label]
            }
            append text "            \}\n"
            append text "            internal_power () \{\n"
            append text "                related_pin : \"[dict get $arc input]\";\n"
            foreach kind {rise_power fall_power} {
                append text [table "                " $kind energy_[size $slews $loads] $slews $loads [dict get $arc $kind] $label]
            }
            append text "            \}\n"
        }
        append text "        \}\n"
    }
    append text "    \}\n"
    return $text
}

# the capture offset of each D edge, ns, as the library's own attributes
# (liberty::defines); the Verilog model samples D there
proc liberty::capture_attributes {capture where} {
    variable capture_names
    set text ""
    foreach edge {rise fall} {
        if {![dict exists $capture offsets $edge]} {
            fail "$where the capture result has no $edge offset"
        }
        set value [dict get $capture offsets $edge]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$where the capture offset of a D $edge is '$value'"
        }
        append text "            [dict get $capture_names $edge] : [number $value];\n"
    }
    return $text
}

# the ff group, the constraints of each input and the arcs of the output of
# a flip-flop with a clear; results holds every group of the cell
proc liberty::storage {cell description results where} {
    set clock [dict get $description storage clock]
    set data [dict get $description storage data]
    set clear [dict get $description storage clear]
    set output [dict get $description storage output]
    foreach group {delay clear} {
        if {![dict exists $results $group]} {
            fail "$where no result of $group"
        }
    }
    set delay [dict get $results delay]
    set slews [dict get $delay slews]
    set arcs [concat [dict get $delay arcs] [dict get $results clear arcs]]
    set pins [dict merge [dict get $delay pins] [dict get $results clear pins]]

    # constraint tables: {pin related timing_type {kind group ...}}
    set checks [list \
        [list $clock $clock min_pulse_width {rise_constraint clock_high fall_constraint clock_low}] \
        [list $data $clock setup_rising {rise_constraint setup_rise fall_constraint setup_fall}] \
        [list $data $clock hold_rising {rise_constraint hold_rise fall_constraint hold_fall}] \
        [list $clear $clock recovery_rising {rise_constraint recovery}] \
        [list $clear $clock removal_rising {rise_constraint removal}] \
        [list $clear $clear min_pulse_width {fall_constraint reset_low}]]

    set text "        ff (IQ, IQN) \{\n"
    append text "            clocked_on : \"$clock\";\n"
    append text "            next_state : \"$data\";\n"
    append text "            clear : \"!$clear\";\n"
    append text "        \}\n"

    foreach input [dict get $description inputs] {
        if {![dict exists $pins $input rise] || ![dict exists $pins $input fall]} {
            fail "$where input $input has no capacitance"
        }
        set rise [dict get $pins $input rise]
        set fall [dict get $pins $input fall]
        foreach edge {rise fall} {
            set value [set $edge]
            if {![string is double -strict $value] || $value <= 0} {
                fail "$where $input has a $edge capacitance of '$value'"
            }
        }
        append text [input_pin $input $rise $fall [expr {$input eq $clock}]]
        if {$input eq $data && "capture" in [dict get $description groups]} {
            if {![dict exists $results capture]} {
                fail "$where no result of capture"
            }
            append text [capture_attributes [dict get $results capture] $where]
        }
        foreach check $checks {
            lassign $check pin related type tables
            if {$pin ne $input} {
                continue
            }
            append text "            timing () \{\n"
            append text "                related_pin : \"$related\";\n"
            append text "                timing_type : $type;\n"
            foreach {kind group} $tables {
                if {![dict exists $results $group]} {
                    fail "$where no result of $group"
                }
                set found [dict get $results $group]
                set label "$where $group"
                if {$type eq "min_pulse_width"} {
                    append text [vector "                " $kind pulse_3 [dict get $found slews] [dict get $found values] $label]
                } else {
                    set constrained [dict get $found slews]
                    if {[dict exists $found constrained_slews]} {
                        set constrained [dict get $found constrained_slews]
                    }
                    append text [table "                " $kind constraint_[size $constrained [dict get $found slews]] \
                        $constrained [dict get $found slews] [dict get $found values] $label]
                }
            }
            append text "            \}\n"
        }
        append text "        \}\n"
    }

    set properties [dict get $description outputs $output]
    append text "        pin ($output) \{\n"
    append text "            direction : output;\n"
    append text "            function : \"[dict get $properties function]\";\n"
    append text "            related_power_pin : VPWR;\n"
    append text "            related_ground_pin : VGND;\n"
    append text "            max_capacitance : [number [dict get $properties max_load]];\n"
    foreach arc $arcs {
        set loads [dict get $arc loads]
        set label "$where [dict get $arc input] to $output"
        append text "            timing () \{\n"
        append text "                related_pin : \"[dict get $arc input]\";\n"
        append text "                timing_sense : [dict get $arc sense];\n"
        append text "                timing_type : [dict get $arc type];\n"
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $arc $kind]} {
                append text [table "                " $kind delay_[size $slews $loads] $slews $loads [dict get $arc $kind] $label]
            }
        }
        append text "            \}\n"
        append text "            internal_power () \{\n"
        append text "                related_pin : \"[dict get $arc input]\";\n"
        foreach kind {rise_power fall_power} {
            if {[dict exists $arc $kind]} {
                append text [table "                " $kind energy_[size $slews $loads] $slews $loads [dict get $arc $kind] $label]
            }
        }
        append text "            \}\n"
    }
    append text "        \}\n"
    return $text
}

# waveform names that cells of a read library use and it does not define;
# signoff would drive those pins with a straight ramp
proc liberty::unknown_waveforms {tree} {
    set defined {}
    foreach group [libread::children $tree normalized_driver_waveform] {
        lappend defined [libread::attribute $group driver_waveform_name]
    }
    set unknown {}
    foreach cell [libread::children $tree cell] {
        foreach owner [list $cell {*}[libread::children $cell pin]] {
            foreach attribute [dict get $owner attributes] {
                lassign $attribute name value
                if {[string match driver_waveform* $name] && $value ni $defined} {
                    lappend unknown "[lindex [dict get $cell args] 0] $value"
                }
            }
        }
    }
    return $unknown
}

proc liberty::library {corner_name folder {only ""}} {
    set corner [corners::get $corner_name]
    set text ""
    set names [cells::names]
    foreach cell $only {
        if {$cell ni $names} {
            fail "no cell $cell to write"
        }
    }
    foreach cell $names {
        if {[llength $only] && $cell ni $only} {
            continue
        }
        set results {}
        foreach group [dict get [cells::get $cell] groups] {
            dict set results $group [read_result [file join $folder $cell.$group]]
        }
        append text [cell $cell $corner $results]
    }
    set sizes [lsort -unique [regexp -all -inline {(?:delay|energy)_[0-9]+x[0-9]+} $text]]
    set sizes [lsort -unique [lmap name $sizes {lindex [split $name _] end}]]
    set constraint_sizes [regexp -all -inline {constraint_[0-9]+x[0-9]+} $text]
    set constraint_sizes [lsort -unique [lmap name $constraint_sizes {lindex [split $name _] end}]]
    set text [header $corner [waveform::shapes [waveform::built $corner_name]] $sizes $constraint_sizes]$text
    append text "\}\n"
    set unknown [unknown_waveforms [libread::parse $text]]
    if {[llength $unknown]} {
        fail "cells name driver waveforms that the library lacks: [join $unknown {, }]"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set only {}
    if {[lindex $argv 0] eq "-cells"} {
        set only [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/liberty.tcl ?-cells LIST? CORNER RESULT_DIR OUT.lib"
        exit 2
    }
    lassign $argv corner folder out
    if {[catch {liberty::library $corner $folder $only} text]} {
        puts stderr "liberty: $text"
        exit 1
    }
    files::write $out $text
}
