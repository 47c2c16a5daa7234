#!/usr/bin/env tclsh
# block floorplan: placement tables flattened into fixed places, the block
# netlist from the arrays' functions, pins and supply pins
#   tclsh block/floorplan.tcl BLOCK_FILE OUT_DIR

source [file join [file dirname [info script]] .. tcl lef.tcl]
source [file join [file dirname [info script]] .. tcl table.tcl]

namespace eval block {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable edges {left right bottom top}
    variable supplies {VPWR VGND}

    # block pins on met2, long enough for the layer's minimum area
    variable pin_layer met2
    variable pin_width 0.14
    variable pin_length 0.50
    variable recorded
}

proc block::fail {path line message} {
    if {$line eq ""} {
        return -code error -errorcode {BLOCK} "$path: $message"
    }
    return -code error -errorcode {BLOCK} "$path:$line: $message"
}

proc block::um {value} {
    return [expr {round($value * 1000.0) / 1000.0}]
}

proc block::number {value} {
    return [format %.3f $value]
}

# the block file

proc block::check_edge {path line edge} {
    variable edges
    if {$edge ni $edges} {
        fail $path $line "edge '$edge' is none of [join $edges {, }]"
    }
}

proc block::read {path} {
    variable edges
    if {[catch {files::read $path "block file"} text]} {
        return -code error -errorcode {BLOCK} $text
    }

    set channels [dict create]
    set layers {}
    set arrays {}
    set pins {}
    set pin_lines [dict create]
    set prefixes [dict create]
    foreach {number line} [files::lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        set count [expr {[llength $fields] - 1}]
        switch -- $keyword {
            channel {
                if {$count != 2} {
                    fail $path $number "channel needs EDGE UM, found $count fields"
                }
                lassign $fields - edge value
                check_edge $path $number $edge
                if {![string is double -strict $value] || $value < 0} {
                    fail $path $number "channel $edge '$value' is not a non-negative number of um"
                }
                if {[dict exists $channels $edge]} {
                    fail $path $number "channel $edge is given twice"
                }
                dict set channels $edge $value
            }
            layers {
                if {$count < 1} {
                    fail $path $number "layers needs at least one routing layer"
                }
                if {[llength $layers]} {
                    fail $path $number "layers are given twice"
                }
                set layers [lrange $fields 1 end]
            }
            array {
                if {$count < 1 || $count > 2} {
                    fail $path $number "array needs TABLE \[PREFIX\], found $count fields"
                }
                lassign $fields - table prefix
                if {[dict exists $prefixes $prefix]} {
                    set other [dict get $prefixes $prefix]
                    if {$prefix eq ""} {
                        fail $path $number "a second array without a prefix, after line $other"
                    }
                    fail $path $number "prefix $prefix is already used at line $other"
                }
                dict set prefixes $prefix $number
                lappend arrays [dict create line $number table $table prefix $prefix nets {}]
            }
            net {
                if {$count != 2} {
                    fail $path $number "net needs PORT NET, found $count fields"
                }
                if {![llength $arrays]} {
                    fail $path $number "net comes before any array"
                }
                lassign $fields - port net
                set last [lindex $arrays end]
                if {[dict exists $last nets $port]} {
                    fail $path $number "port $port of this array is already joined to [dict get $last nets $port]"
                }
                dict set last nets $port $net
                lset arrays end $last
            }
            pin {
                if {$count != 2} {
                    fail $path $number "pin needs NAME EDGE, found $count fields"
                }
                lassign $fields - name edge
                check_edge $path $number $edge
                if {[dict exists $pin_lines $name]} {
                    fail $path $number "pin $name is already given at line [dict get $pin_lines $name]"
                }
                dict set pin_lines $name $number
                lappend pins [dict create line $number name $name edge $edge]
            }
            default {
                fail $path $number "unknown keyword '$keyword'"
            }
        }
    }

    foreach edge $edges {
        if {![dict exists $channels $edge]} {
            fail $path "" "no channel $edge"
        }
    }
    if {![llength $layers]} {
        fail $path "" "no routing layers"
    }
    if {![llength $arrays]} {
        fail $path "" "no array"
    }
    return [dict create file $path name [file rootname [file tail $path]] channels $channels \
        layers $layers arrays $arrays pins $pins]
}

# instance and net names of an array in the block
proc block::prefixed {prefix name} {
    if {$prefix eq ""} {
        return $name
    }
    return ${prefix}_$name
}

# placement

proc block::flip {orientation} {
    return [expr {$orientation eq "R0" ? "MX" : "R0"}]
}

proc block::on_grid {value step} {
    set steps [expr {$value / $step}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# block row k is R0 when k is even, as OpenROAD makes its rows. A table
# whose row 0 lands on the other orientation is placed mirrored (rows in
# reverse order, every slice flipped), which only an odd row count can mend.
proc block::place {description root} {
    set path [dict get $description file]
    set left [dict get $description channels left]
    set bottom [dict get $description channels bottom]
    set height $slice::height

    set slices {}
    set tables {}
    set rows {}
    set width 0
    foreach array [dict get $description arrays] {
        set line [dict get $array line]
        set table_path [file join $root [dict get $array table]]
        if {[catch {table::read $table_path $root} placement]} {
            fail $path $line $placement
        }
        set count [dict get $placement rows]
        set base [llength $rows]
        set needed [expr {$base % 2 ? "MX" : "R0"}]
        set first ""
        foreach slice [dict get $placement slices] {
            if {[dict get $slice row] == 0} {
                set first [dict get $slice orientation]
                break
            }
        }
        set mirrored [expr {$first ne $needed}]
        if {$mirrored && $count % 2 == 0} {
            fail $path $line "[dict get $array table] has $count rows and starts $first, where block row $base must be $needed; only a table of odd row count can be mirrored"
        }

        foreach slice [dict get $placement slices] {
            set row [dict get $slice row]
            set orientation [dict get $slice orientation]
            if {$mirrored} {
                set row [expr {$count - 1 - $row}]
                set orientation [flip $orientation]
            }
            set x [um [expr {$left + [dict get $slice x]}]]
            set y [um [expr {$bottom + ($base + $row) * $height}]]
            set instance [prefixed [dict get $array prefix] [dict get $slice instance]]
            if {![on_grid $x $slice::site_width] || ![on_grid $y $height]} {
                fail $path $line "$instance ([dict get $slice cell]) lands at ([number $x] [number $y]), off the [number $slice::site_width] by [number $height] um site grid of the block"
            }
            lappend slices [dict create instance $instance cell [dict get $slice cell] \
                x $x y $y orientation $orientation width [dict get $slice width] \
                array [llength $tables] row [expr {$base + $row}]]
        }
        for {set row 0} {$row < $count} {incr row} {
            lappend rows [expr {($base + $row) % 2 ? "MX" : "R0"}]
        }
        lappend tables [dict merge $array [dict create mirrored $mirrored ports [dict get $placement ports]]]
        set width [expr {max($width, [dict get $placement width])}]
    }

    set core [list $left $bottom [um [expr {$left + $width}]] [um [expr {$bottom + [llength $rows] * $height}]]]
    set die [list 0 0 [um [expr {[lindex $core 2] + [dict get $description channels right]}]] \
        [um [expr {[lindex $core 3] + [dict get $description channels top]}]]]
    return [dict create die $die core $core rows $rows slices $slices tables $tables]
}

# netlist

# an array's function, from the namespace of its script whose name is the array
proc block::function {script name} {
    set child [interp create]
    set failed [catch {
        interp eval $child [list source $script]
        set found ""
        foreach space [interp eval $child {namespace children ::}] {
            if {[interp eval $child [list info exists ${space}::name]]
                    && [interp eval $child [list set ${space}::name]] eq $name} {
                set found $space
            }
        }
        if {$found eq ""} {
            error "no namespace with name $name"
        }
        set function [dict create \
            instances [interp eval $child [list ${found}::instances]] \
            ports [interp eval $child [list ${found}::ports]] \
            pins [interp eval $child [list set ${found}::pins]]]
    } message]
    interp delete $child
    if {$failed} {
        return -code error "function of $name from $script: $message"
    }
    return $function
}

# a cell's shapes and ports, recorded once
proc block::record {root cell} {
    variable recorded
    if {![info exists recorded($root/$cell)]} {
        set recorded($root/$cell) [lef::record $root $cell]
    }
    return $recorded($root/$cell)
}

# the block net of an array port
proc block::port_net {table port} {
    if {[dict exists $table nets $port]} {
        return [dict get $table nets $port]
    }
    return [prefixed [dict get $table prefix] $port]
}

# signal ports of a cell, as the recorder gives them
proc block::signal_ports {root cell} {
    variable supplies
    set ports {}
    foreach {port direction} [lindex [record $root $cell] 1] {
        if {$port ni $supplies} {
            lappend ports $port $direction
        }
    }
    return $ports
}

proc block::netlist {description placement root} {
    set path [dict get $description file]
    set instances {}
    set nets [dict create]
    set internal [dict create]
    set cell_pins [dict create]
    set reached [dict create]
    set placed [dict create]
    foreach slice [dict get $placement slices] {
        dict set placed [dict get $slice instance] $slice
    }

    set index 0
    foreach table [dict get $placement tables] {
        set line [dict get $table line]
        set prefix [dict get $table prefix]
        set name [file rootname [file tail [dict get $table table]]]
        set script [file join $root [file rootname [dict get $table table]].tcl]
        if {[catch {function $script $name} function]} {
            fail $path $line $function
        }
        set cell_pins [dict merge $cell_pins [dict get $function pins]]

        set joined [dict create]
        foreach port [dict get $function ports] {
            dict set joined $port [port_net $table $port]
            dict lappend reached [port_net $table $port] "$name $port"
        }
        dict for {port -} [dict get $table nets] {
            if {![dict exists $joined $port]} {
                fail $path $line "net joins $port, which $name has no port of"
            }
        }

        # instances of the function, each placed in its own table
        set named [dict create]
        foreach entry [dict get $function instances] {
            lassign $entry instance cell instance_nets
            set instance [prefixed $prefix $instance]
            if {![dict exists $placed $instance] || [dict get $placed $instance array] != $index} {
                fail $path $line "instance $instance ($cell) of the $name netlist is not placed by its table"
            }
            if {[dict get $placed $instance cell] ne $cell} {
                fail $path $line "instance $instance is $cell in the netlist and [dict get $placed $instance cell] in the table"
            }
            set block_nets {}
            foreach net $instance_nets {
                if {[dict exists $joined $net]} {
                    set net [dict get $joined $net]
                } else {
                    set net [prefixed $prefix $net]
                    dict set internal $net 1
                }
                lappend block_nets $net
                dict set nets $net 1
            }
            dict set named $instance 1
            lappend instances [dict create instance $instance cell $cell nets $block_nets]
        }

        # slices with signal pins must be in the netlist; taps and fillers are not
        foreach slice [dict get $placement slices] {
            if {[dict get $slice array] != $index || [dict exists $named [dict get $slice instance]]} {
                continue
            }
            if {[llength [signal_ports $root [dict get $slice cell]]]} {
                fail $path $line "instance [dict get $slice instance] ([dict get $slice cell]) of [dict get $table table] is missing from the $name netlist"
            }
            lappend instances [dict create instance [dict get $slice instance] cell [dict get $slice cell] nets {}]
        }
        incr index
    }

    set ports {}
    foreach pin [dict get $description pins] {
        set name [dict get $pin name]
        if {![dict exists $nets $name] || [dict exists $internal $name]} {
            fail $path [dict get $pin line] "pin $name: the block netlist has no array port on a net $name"
        }
        lappend ports $name
    }

    # an array port must reach a pin or another array
    dict for {net users} $reached {
        if {$net ni $ports && [llength $users] < 2} {
            fail $path "" "port [lindex $users 0 1] of [lindex $users 0 0] is on net $net, which reaches no pin and no other array"
        }
    }

    return [dict create instances $instances ports $ports internal [lsort [dict keys $internal]] cell_pins $cell_pins]
}

# pins

# a box of a slice in block coordinates
proc block::box {slice shape} {
    return [table::transform $slice [dict get $shape x1] [dict get $shape y1] [dict get $shape x2] [dict get $shape y2]]
}

proc block::track {value} {
    set pitch $slice::pitch
    return [um [expr {(round(($value - $pitch / 2.0) / $pitch) + 0.5) * $pitch}]]
}

# of boxes {x1 y1 x2 y2}, the one nearest an edge of the die
proc block::nearest {edge die_x die_y boxes} {
    set best ""
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set distance [dict get [dict create left $x1 bottom $y1 right [expr {$die_x - $x2}] top [expr {$die_y - $y2}]] $edge]
        if {$best eq "" || $distance < $least} {
            set best $box
            set least $distance
        }
    }
    return $best
}

# each pin faces the metal of its port that lies nearest its edge, on the track
# through that metal's middle
proc block::pins {description placement root} {
    variable pin_layer
    variable pin_width
    variable pin_length
    set path [dict get $description file]
    lassign [dict get $placement die] - - die_x die_y

    set result {}
    set taken [dict create]
    foreach pin [dict get $description pins] {
        set name [dict get $pin name]
        set edge [dict get $pin edge]
        set boxes {}
        foreach table [dict get $placement tables] {
            foreach port [dict get $table ports] {
                if {[port_net $table [dict get $port port]] ne $name} {
                    continue
                }
                set instance [prefixed [dict get $table prefix] [dict get $port instance]]
                foreach slice [dict get $placement slices] {
                    if {[dict get $slice instance] ne $instance} {
                        continue
                    }
                    foreach shape [lindex [record $root [dict get $slice cell]] 0] {
                        if {[dict get $shape pin] eq [dict get $port pin] && [dict get $shape layer] in {met1 met2}} {
                            lappend boxes [box $slice $shape]
                        }
                    }
                }
            }
        }
        if {![llength $boxes]} {
            fail $path [dict get $pin line] "pin $name has no port metal in the arrays"
        }

        lassign [nearest $edge $die_x $die_y $boxes] x1 y1 x2 y2
        if {$edge in {left right}} {
            set position [track [expr {($y1 + $y2) / 2.0}]]
            set low [expr {$position - $pin_width / 2.0}]
            set high [expr {$position + $pin_width / 2.0}]
            if {$edge eq "left"} {
                set box [list 0 $low $pin_length $high]
            } else {
                set box [list [expr {$die_x - $pin_length}] $low $die_x $high]
            }
        } else {
            set position [track [expr {($x1 + $x2) / 2.0}]]
            set low [expr {$position - $pin_width / 2.0}]
            set high [expr {$position + $pin_width / 2.0}]
            if {$edge eq "bottom"} {
                set box [list $low 0 $high $pin_length]
            } else {
                set box [list $low [expr {$die_y - $pin_length}] $high $die_y]
            }
        }
        if {[dict exists $taken "$edge $position"]} {
            fail $path [dict get $pin line] "pin $name lands on the $edge edge at [number $position], where pin [dict get $taken "$edge $position"] is"
        }
        dict set taken "$edge $position" $name
        lappend result [list $name $pin_layer {*}[lmap value $box {um $value}]]
    }
    return $result
}

# VPWR and VGND: a pin on every rail end that lies on the block's left or
# right edge
proc block::supply_pins {description placement} {
    variable supplies
    set path [dict get $description file]
    lassign [dict get $placement die] - - die_x
    set rows [dict get $placement rows]
    set bottom [lindex [dict get $placement core] 1]
    set half [expr {$slice::rail_width / 2.0}]

    # each rail's net and extent, from the rows on both sides of it
    set result {}
    set found [dict create]
    for {set boundary 0} {$boundary <= [llength $rows]} {incr boundary} {
        if {$boundary < [llength $rows]} {
            set net [expr {[lindex $rows $boundary] eq "R0" ? "VGND" : "VPWR"}]
        } else {
            set net [expr {[lindex $rows end] eq "R0" ? "VPWR" : "VGND"}]
        }
        set low ""
        set high ""
        foreach slice [dict get $placement slices] {
            set row [dict get $slice row]
            if {$row != $boundary && $row != $boundary - 1} {
                continue
            }
            set x1 [dict get $slice x]
            set x2 [expr {$x1 + [dict get $slice width]}]
            if {$low eq "" || $x1 < $low} {
                set low $x1
            }
            if {$high eq "" || $x2 > $high} {
                set high $x2
            }
        }
        set y [expr {$bottom + $boundary * $slice::height}]
        if {abs($low) < 1e-6} {
            lappend result [list $net met1 0 [um [expr {$y - $half}]] [um $slice::rail_width] [um [expr {$y + $half}]]]
            dict set found $net 1
        }
        if {abs($high - $die_x) < 1e-6} {
            lappend result [list $net met1 [um [expr {$die_x - $slice::rail_width}]] [um [expr {$y - $half}]] $die_x [um [expr {$y + $half}]]]
            dict set found $net 1
        }
    }
    foreach net $supplies {
        if {![dict exists $found $net]} {
            fail $path "" "no $net rail reaches the left or right edge of the block"
        }
    }
    return $result
}

# views

# block ports in the netlist: bits of one name make one bus
proc block::buses {ports} {
    set buses [dict create]
    foreach port $ports {
        if {[regexp {^(.+)\[([0-9]+)\]$} $port -> base index]} {
            dict lappend buses $base $index
        } else {
            dict set buses $port {}
        }
    }
    return $buses
}

proc block::verilog_name {net} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $net]} {
        return $net
    }
    return "\\$net "
}

proc block::verilog {name netlist directions} {
    set buses [buses [dict get $netlist ports]]
    set text "// $name: written by block/floorplan.tcl from the arrays' functions\n\n"
    append text "module $name ([join [dict keys $buses] {, }]);\n"
    dict for {base indices} $buses {
        set direction [dict get $directions $base]
        if {[llength $indices]} {
            set indices [lsort -integer $indices]
            append text "    $direction \[[lindex $indices end]:[lindex $indices 0]\] $base;\n"
        } else {
            append text "    $direction $base;\n"
        }
    }
    set ports [dict get $netlist ports]
    set wires {}
    foreach instance [dict get $netlist instances] {
        foreach net [dict get $instance nets] {
            if {$net ni $ports && $net ni $wires} {
                lappend wires $net
            }
        }
    }
    foreach net [lsort -dictionary $wires] {
        append text "    wire [verilog_name $net];\n"
    }
    append text "\n"
    foreach instance [dict get $netlist instances] {
        set cell [dict get $instance cell]
        set connections {}
        if {[llength [dict get $instance nets]]} {
            foreach pin [dict get $netlist cell_pins $cell] net [dict get $instance nets] {
                lappend connections ".$pin\([verilog_name $net])"
            }
        }
        append text "    $cell [dict get $instance instance] ([join $connections {, }]);\n"
    }
    append text "endmodule\n"
    return $text
}

# port directions, from the cell pin that each block port names
proc block::directions {placement netlist root} {
    set directions [dict create]
    foreach table [dict get $placement tables] {
        set prefix [dict get $table prefix]
        foreach port [dict get $table ports] {
            set port_name [dict get $port port]
            set net [port_net $table $port_name]
            if {$net ni [dict get $netlist ports]} {
                continue
            }
            regexp {^(.+?)(\[[0-9]+\])?$} $net -> base
            if {[dict exists $directions $base]} {
                continue
            }
            set instance [prefixed $prefix [dict get $port instance]]
            foreach slice [dict get $placement slices] {
                if {[dict get $slice instance] eq $instance} {
                    dict set directions $base [dict get [signal_ports $root [dict get $slice cell]] [dict get $port pin]]
                }
            }
        }
    }
    return $directions
}

# the floorplan as Tcl variables for block/route.tcl
proc block::floorplan {description placement netlist pins supplies} {
    set name [dict get $description name]
    set text "# $name: written by block/floorplan.tcl from [dict get $description file]\n"
    append text "set block_name $name\n"
    append text "set die_area [list [lmap value [dict get $placement die] {number $value}]]\n"
    append text "set core_area [list [lmap value [dict get $placement core] {number $value}]]\n"
    append text "set row_orientations [list [dict get $placement rows]]\n"
    append text "set routing_layers [list [dict get $description layers]]\n"
    append text "set track_pitch [number $slice::pitch]\n"
    append text {set tech_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]}
    append text \n
    set cells {}
    foreach slice [dict get $placement slices] {
        if {[dict get $slice cell] ni $cells} {
            lappend cells [dict get $slice cell]
        }
    }
    append text "set cells [list $cells]\n"
    append text "set placements {\n"
    foreach slice [dict get $placement slices] {
        append text "    [list [list [dict get $slice instance] [number [dict get $slice x]] [number [dict get $slice y]] [dict get $slice orientation]]]\n"
    }
    append text "}\n"
    foreach {variable list} [list pins $pins supply_pins $supplies] {
        append text "set $variable {\n"
        foreach pin $list {
            lassign $pin pin_name layer x1 y1 x2 y2
            append text "    [list [list $pin_name $layer [number $x1] [number $y1] [number $x2] [number $y2]]]\n"
        }
        append text "}\n"
    }
    append text "set abutted [list [dict get $netlist internal]]\n"
    return $text
}

proc block::build {path out_dir} {
    variable root
    set description [read $path]
    set placement [place $description $root]
    set netlist [netlist $description $placement $root]
    set pins [pins $description $placement $root]
    set supplies [supply_pins $description $placement]
    set name [dict get $description name]
    files::write [file join $out_dir $name.v] [verilog $name $netlist [directions $placement $netlist $root]]
    files::write [file join $out_dir floorplan.tcl] [floorplan $description $placement $netlist $pins $supplies]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh block/floorplan.tcl BLOCK_FILE OUT_DIR"
        exit 2
    }
    if {[catch {block::build {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
