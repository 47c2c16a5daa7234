#!/usr/bin/env tclsh
# Verilog models from the Liberty of the typical corner, or of the corner
# that a bench runs:
#   tclsh char/verilog.tcl [-corner NAME] LIB OUT_DIR

source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] point.tcl]

namespace eval verilog {
    variable corner tt_027C_1v80
    # delays add up along sixteen chained taps, so they are kept to the
    # femtosecond rather than rounded to the picosecond
    variable timescale "1ns / 1fs"
    # slews, ns, at which a flop's constraints are read: CLK is STOP along
    # sixteen flops, and D is a tap's output in the column ("column"), a tap
    # loaded by the next tap and the flop's D, each edge at the slew where
    # the tap's own transition table repeats itself
    variable array_slews {data column clock 0.06124}
    variable column_tap {cell foxtdc__dlytap_1 input A output Y}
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
    return [list [cell_delay $timing cell_rise $point] [cell_delay $timing cell_fall $point]]
}

# a constraint table read at the slews of the array; its template must put
# the constrained pin's slew first
proc verilog::constraint {tree timing kind data_slew} {
    set groups [libread::children $timing $kind]
    set type [libread::attribute $timing timing_type]
    if {[llength $groups] != 1} {
        fail "$type of [libread::attribute $timing related_pin] has [llength $groups] $kind tables"
    }
    set group [lindex $groups 0]
    set template [libread::child $tree lu_table_template [lindex [dict get $group args] 0]]
    foreach {variable wanted} {variable_1 constrained_pin_transition variable_2 related_pin_transition} {
        if {[libread::attribute $template $variable] ne $wanted} {
            fail "the $kind of $type has $variable [libread::attribute $template $variable], not $wanted"
        }
    }
    if {[catch {libread::interpolate [libread::table $group] $data_slew [dict get $verilog::array_slews clock]} value]} {
        fail "the $kind of $type: $value"
    }
    return $value
}

# the one timing group of pin related to a pin, of a type
proc verilog::timing_of {pin related type} {
    set found {}
    foreach timing [libread::children $pin timing] {
        if {[libread::attribute $timing related_pin] eq $related && [libread::attribute $timing timing_type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        fail "pin [lindex [dict get $pin args] 0] has [llength $found] $type timing groups from $related"
    }
    return [lindex $found 0]
}

# how far before the clock edge a D rise and a D fall are just stored: the
# capture offsets that characterisation measured at the column's slews and
# wrote on the D pin (liberty::capture_names). Each must lie inside its
# edge's setup and hold window at the same slews, which catches an offset
# of the wrong unit or sign; the two windows overlap at some corners, so
# swapped edges can pass there.
proc verilog::offsets {tree data clock} {
    set found {}
    foreach edge {rise fall} {
        lappend found [capture_offset $tree $data $clock $edge [data_slew $tree $data $edge]]
    }
    return $found
}

# one D edge's capture offset, ns, bounded by its window at a D slew in ns
proc verilog::capture_offset {tree data clock edge slew} {
    set name foxtdc_capture_offset_$edge
    set value [libread::attribute $data $name]
    if {![string is double -strict $value]} {
        fail "pin [lindex [dict get $data args] 0] has a $name of '$value'"
    }
    set latest [constraint $tree [timing_of $data $clock setup_rising] ${edge}_constraint $slew]
    set earliest [expr {-[constraint $tree [timing_of $data $clock hold_rising] ${edge}_constraint $slew]}]
    if {$value < $earliest || $value > $latest} {
        fail "the capture offset of a D $edge, [format %.6f $value] ns, lies outside its window\
            [format %.6f $earliest] to [format %.6f $latest] ns"
    }
    return $value
}

# the slew, ns, of a D edge at which the window is read
proc verilog::data_slew {tree data edge} {
    set wanted [dict get $verilog::array_slews data]
    if {$wanted ne "column"} {
        return $wanted
    }
    return [column_slew $tree $data $edge]
}

# the load of a tap in the column, pF: the next tap's input and the flop's D
proc verilog::column_load {tree data edge} {
    variable column_tap
    dict with column_tap {}
    if {[catch {libread::child $tree cell $cell} tap]} {
        fail "no cell $cell to drive D"
    }
    set load 0.0
    foreach pin [list [libread::child $tap pin $input] $data] {
        set value [libread::attribute $pin ${edge}_capacitance]
        if {![string is double -strict $value] || $value <= 0} {
            fail "pin [lindex [dict get $pin args] 0] has a $edge capacitance of '$value'"
        }
        set load [expr {$load + $value}]
    }
    return $load
}

# a tap's output edge in the column: the tap drives the next tap's input
# and the flop's D, and the slew is iterated through the tap's transition
# table until it repeats
proc verilog::column_slew {tree data edge} {
    variable column_tap
    dict with column_tap {}
    set load [column_load $tree $data $edge]
    set tap [libread::child $tree cell $cell]
    set timing [timing_of [libread::child $tap pin $output] $input combinational]
    set groups [libread::children $timing ${edge}_transition]
    if {[llength $groups] != 1} {
        fail "$cell has [llength $groups] ${edge}_transition tables"
    }
    set table [libread::table [lindex $groups 0]]
    set slew [lindex $cells::slews $cells::capacitance_slew]
    if {[catch {point::fixed $table $slew $load} found]} {
        fail "the $edge slew of $cell: $found"
    }
    return $found
}

# the delays of D (rise, fall) and of the clock to the sampling point; an
# offset after the clock edge, which late clock buffers give, is reached by
# delaying the clock as well
proc verilog::sampling_delays {offsets} {
    set lag [expr {max(0.0, -min([lindex $offsets 0], [lindex $offsets 1]))}]
    set found {}
    foreach offset $offsets {
        lappend found [format %.6f [expr {$offset + $lag}]]
    }
    lappend found [format %.6f $lag]
    return $found
}

# the greatest of a constraint's rise and fall, for $setuphold
proc verilog::limit {tree timing data} {
    set values {}
    foreach edge {rise fall} {
        lappend values [constraint $tree $timing ${edge}_constraint [data_slew $tree $data $edge]]
    }
    return [format %.6f [tcl::mathfunc::max {*}$values]]
}

# the delays of a tap's arc (rise, fall) at the column's point: the next
# tap's A and the flop's D as load, at the slew where the transition table
# into it repeats
proc verilog::column_delays {tree timing description} {
    set receivers [dict get $description column receivers]
    set data ""
    foreach {cell pin} $receivers {
        if {$cell ne [dict get $verilog::column_tap cell]} {
            if {$data ne ""} {
                fail "the column names more than one flop among its receivers"
            }
            if {[catch {libread::child [libread::child $tree cell $cell] pin $pin} data]} {
                fail "no pin $pin of $cell to load the column"
            }
        }
    }
    if {$data eq ""} {
        fail "the column names no flop among its receivers"
    }
    set found {}
    foreach edge {rise fall} {
        set groups [libread::children $timing cell_$edge]
        if {[llength $groups] != 1} {
            fail "timing from [libread::attribute $timing related_pin] has [llength $groups] cell_$edge tables"
        }
        set slew [column_slew $tree $data $edge]
        set load [column_load $tree $data $edge]
        lappend found [format %.6f [libread::interpolate [libread::table [lindex $groups 0]] $slew $load]]
    }
    return $found
}

proc verilog::cell_delay {timing kind point} {
    lassign $point i j
    set groups [libread::children $timing $kind]
    if {[llength $groups] != 1} {
        fail "timing from [libread::attribute $timing related_pin] has [llength $groups] $kind tables"
    }
    lassign [libread::table [lindex $groups 0]] index_1 index_2 rows
    if {$i >= [llength $index_1] || $j >= [llength $index_2]} {
        fail "model point $point lies outside the $kind table"
    }
    return [format %.6f [lindex $rows $i $j]]
}

# a flip-flop with an active-low clear, from its ff group
# input and output names, the assign of each output, and the output pin groups
proc verilog::pins {cell_group} {
    set name [lindex [dict get $cell_group args] 0]
    set inputs {}
    set outputs {}
    set assigns {}
    set output_pins {}
    foreach pin [libread::children $cell_group pin] {
        set pin_name [lindex [dict get $pin args] 0]
        switch -- [libread::attribute $pin direction] {
            input { lappend inputs $pin_name }
            output {
                lappend outputs $pin_name
                lappend output_pins $pin
                lappend assigns "    assign $pin_name = [expression [libread::attribute $pin function]];"
            }
            default { fail "$name: pin $pin_name has a direction the writer does not handle" }
        }
    }
    return [list $inputs $outputs $assigns $output_pins]
}

# module line and port declarations
proc verilog::header {name inputs outputs} {
    set ports [concat $inputs $outputs]
    set text "// written by char/verilog.tcl from the Liberty of $verilog::corner\n"
    append text "`timescale $verilog::timescale\n"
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
    return $text
}

proc verilog::flop {cell_group tree} {
    set name [lindex [dict get $cell_group args] 0]
    set description [cells::get $name]
    if {![dict exists $description model_point]} {
        fail "$name has an arc but no model point"
    }
    set point [dict get $description model_point]
    set ffs [libread::children $cell_group ff]
    if {[llength $ffs] != 1} {
        fail "$name has [llength $ffs] ff groups"
    }
    set ff [lindex $ffs 0]
    lassign [dict get $ff args] state inverse
    set clock [libread::attribute $ff clocked_on]
    set data [libread::attribute $ff next_state]
    if {![regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} [libread::attribute $ff clear] -> clear]} {
        fail "$name: the clear '[libread::attribute $ff clear]' is not an active-low pin"
    }
    foreach pin [list $clock $data] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
            fail "$name: '$pin' is not a pin"
        }
    }

    lassign [pins $cell_group] inputs outputs assigns output_pins
    set paths {}
    foreach pin $output_pins pin_name $outputs {
        set timing [timing_of $pin $clock rising_edge]
        lappend paths "        ($clock => $pin_name) = ([join [delays $timing $point] {, }]);"
        set timing [timing_of $pin $clear clear]
        set fall [cell_delay $timing cell_fall $point]
        lappend paths "        ($clear => $pin_name) = ($fall, $fall);"
    }
    set data_pin [libread::child $cell_group pin $data]
    lassign [sampling_delays [offsets $tree $data_pin $clock]] rise fall lag
    set setup [limit $tree [timing_of $data_pin $clock setup_rising] $data_pin]
    set hold [limit $tree [timing_of $data_pin $clock hold_rising] $data_pin]
    lappend paths "        \$setuphold(posedge $clock, $data, $setup, $hold);"

    set text [header $name $inputs $outputs]
    append text "\n"
    set slews [lmap edge {rise fall} {format %.5f [data_slew $tree $data_pin $edge]}]
    append text "    // Icarus ignores \$setuphold, so $data reaches the sampling point through its\n"
    append text "    // capture offset, measured at $data slews [join $slews { and }] ns (rise, fall)\n"
    append text "    // and $clock slew [dict get $verilog::array_slews clock] ns\n"
    append text "    wire sampled;\n"
    set sampling $clock
    if {$lag > 0} {
        append text "    wire sampling;\n"
        set sampling sampling
    }
    append text "    reg $state;\n"
    if {[regexp "\\m$inverse\\M" $assigns]} {
        append text "    wire $inverse = ~$state;\n"
    }
    append text "    assign #($rise, $fall) sampled = $data;\n"
    if {$lag > 0} {
        append text "    assign #$lag sampling = $clock;\n"
    }
    append text "\n    always @(posedge $sampling or negedge $clear)\n"
    append text "        if (!$clear)\n"
    append text "            $state <= 1'b0;\n"
    append text "        else\n"
    append text "            $state <= sampled;\n\n"
    append text "[join $assigns \n]\n\n"
    append text "    // cell_rise and cell_fall of $verilog::corner at slew index [lindex $point 0], load index [lindex $point 1], counted from 0\n"
    append text "    specify\n[join $paths \n]\n    endspecify\n"
    append text "endmodule\n`endcelldefine\n"
    return $text
}

proc verilog::module {cell_group {tree ""}} {
    set name [lindex [dict get $cell_group args] 0]
    if {[llength [libread::children $cell_group ff]]} {
        if {$tree eq ""} {
            fail "$name: a flop's model needs its library's templates"
        }
        return [flop $cell_group $tree]
    }
    set description [cells::get $name]
    set point ""
    if {[dict exists $description model_point]} {
        set point [dict get $description model_point]
    }
    set column [dict exists $description column receivers]
    lassign [pins $cell_group] inputs outputs assigns output_pins
    set paths {}
    foreach pin $output_pins pin_name $outputs {
        foreach timing [libread::children $pin timing] {
            set related [libread::attribute $timing related_pin]
            switch -- [libread::attribute $timing timing_sense] {
                positive_unate { set polarity "+" }
                negative_unate { set polarity "-" }
                default { set polarity "" }
            }
            if {$column} {
                lassign [column_delays $tree $timing $description] rise fall
            } elseif {$point eq ""} {
                fail "$name has an arc but no model point"
            } else {
                lassign [delays $timing $point] rise fall
            }
            lappend paths "        ($related ${polarity}=> $pin_name) = ($rise, $fall);"
        }
    }
    set text [header $name $inputs $outputs]
    if {[llength $assigns]} {
        append text "\n[join $assigns \n]\n"
    }
    if {[llength $paths] && $column} {
        append text "\n    // cell_rise and cell_fall of $verilog::corner where the TDC column reads them\n"
        append text "    specify\n[join $paths \n]\n    endspecify\n"
    } elseif {[llength $paths]} {
        append text "\n    // cell_rise and cell_fall of $verilog::corner at slew index [lindex $point 0], load index [lindex $point 1], counted from 0\n"
        append text "    specify\n[join $paths \n]\n    endspecify\n"
    }
    append text "endmodule\n`endcelldefine\n"
    return $text
}

proc verilog::write_all {lib folder {corner_name ""}} {
    variable corner
    if {$corner_name ne ""} {
        set corner $corner_name
    }
    set tree [libread::read_file $lib]
    if {[lindex [dict get $tree args] 0] ne "foxtdc__$corner"} {
        fail "[file tail $lib] is library [lindex [dict get $tree args] 0], the models come from foxtdc__$corner"
    }
    set written {}
    foreach cell_group [libread::children $tree cell] {
        set name [lindex [dict get $cell_group args] 0]
        if {[catch {module $cell_group $tree} text]} {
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
    set corner_name ""
    if {[lindex $argv 0] eq "-corner"} {
        set corner_name [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl \[-corner NAME\] LIB OUT_DIR"
        exit 2
    }
    if {[catch {verilog::write_all {*}$argv $corner_name} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
