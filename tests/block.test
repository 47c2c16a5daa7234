package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. block floorplan.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases block]

proc description {name} {
    if {[file exists [file join $::cases $name]]} {
        return [block::read [file join $::cases $name]]
    }
    return [block::read [file join $::root $name]]
}

proc placement {name} {
    return [block::place [description $name] $::root]
}

# messages name the file from the repository root
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [string map [list $::root/ ""] $message]
    }
    return "no error"
}

proc instances_of_row {placement row} {
    set names {}
    foreach slice [dict get $placement slices] {
        if {[dict get $slice row] == $row} {
            lappend names [dict get $slice instance] [dict get $slice orientation]
        }
    }
    return $names
}

# the block file
test block-read-product "the block of the TDC column: channels, layers, one array and 19 pins" -body {
    set read [description block/foxtdc_monitor.block]
    list [dict get $read name] [dict get $read channels] [dict get $read layers] \
        [llength [dict get $read arrays]] [llength [dict get $read pins]]
} -result {foxtdc_monitor {left 5.44 right 0 bottom 4.08 top 4.08} {met1 met2} 1 19}

test block-read-missing "a block file that is not there fails" -body {
    failure {description nothing.block}
} -result {no block file nothing.block}

test block-read-keyword "an unknown keyword fails with its line" -body {
    failure {description garbled_keyword.block}
} -result {tests/cases/block/garbled_keyword.block:6: unknown keyword 'arrays'}

test block-read-negative "a channel below zero fails" -body {
    failure {description garbled_channel.block}
} -result {tests/cases/block/garbled_channel.block:2: channel right '-1.36' is not a non-negative number of um}

test block-read-edge "an edge that is none of the four fails" -body {
    failure {description garbled_edge.block}
} -result {tests/cases/block/garbled_edge.block:4: edge 'middle' is none of left, right, bottom, top}

test block-read-no-channel "a missing channel fails" -body {
    failure {description no_channel.block}
} -result {tests/cases/block/no_channel.block: no channel top}

test block-read-no-array "a block with no array fails" -body {
    failure {description no_array.block}
} -result {tests/cases/block/no_array.block: no array}

test block-read-no-layers "a block with no routing layers fails" -body {
    failure {description no_layers.block}
} -result {tests/cases/block/no_layers.block: no routing layers}

test block-read-two-unprefixed "two arrays without a prefix would share instance names" -body {
    failure {description two_unprefixed.block}
} -result {tests/cases/block/two_unprefixed.block:7: a second array without a prefix, after line 6}

test block-read-pin-twice "a pin given twice fails" -body {
    failure {description tdc_pin_twice.block}
} -result {tests/cases/block/tdc_pin_twice.block:10: pin STOP is already given at line 9}

# placement
test block-place-column "the column sits on the channels, bit 3's slices at 3 bit pitches, the tie under the dummy tap" -body {
    set placed [placement block/foxtdc_monitor.block]
    set bit3 {}
    foreach slice [dict get $placed slices] {
        if {[dict get $slice instance] in {onehot3 flop3 tap3 tie0 tap16}} {
            lappend bit3 [dict get $slice instance] [dict get $slice x] [dict get $slice y] [dict get $slice orientation]
        }
    }
    list [dict get $placed die] [dict get $placed core] [dict get $placed rows] $bit3
} -result {{0 0 190.4 20.4} {5.44 4.08 190.4 16.32} {R0 MX R0}\
    {onehot3 38.08 4.08 R0 tie0 179.52 4.08 R0 flop3 38.08 8.16 MX tap3 38.08 12.24 R0 tap16 179.52 12.24 R0}}

test block-place-stacked "two tables of three rows alternate from the bottom; the upper one is mirrored" -body {
    set placed [placement stacked.block]
    list [dict get $placed rows] [lmap index {0 1 2 3 4 5} {instances_of_row $placed $index}] \
        [lmap table [dict get $placed tables] {dict get $table mirrored}]
} -result {{R0 MX R0 MX R0 MX} {{a0 R0 a1 R0} {b0 MX b1 MX} {c0 R0 c1 R0}\
    {top_f0 MX top_f1 MX} {top_e0 R0 top_e1 R0} {top_d0 MX top_d1 MX}} {0 1}}

test block-place-stacked-y "the mirrored table's rows lie one slice height apart above the lower table" -body {
    set placed [placement stacked.block]
    lmap slice [dict get $placed slices] {
        if {[dict get $slice x] != 0} continue
        list [dict get $slice instance] [dict get $slice y]
    }
} -result {{a0 4.08} {b0 8.16} {c0 12.24} {top_d0 24.48} {top_e0 20.4} {top_f0 16.32}}

test block-place-even "a table of two rows cannot be mirrored onto an odd block row" -body {
    failure {placement pair.block}
} -result {tests/cases/block/pair.block:8: tests/cases/block/pair.place has 2 rows and starts R0, where block row 3 must be MX; only a table of odd row count can be mirrored}

test block-place-off-site "a left channel off the site grid puts the slices off it and fails" -body {
    failure {placement off_grid.block}
} -result {tests/cases/block/off_grid.block:7: a0 (foxtdc__welltap) lands at (5.000 4.080), off the 1.360 by 4.080 um site grid of the block}

test block-place-off-row "a bottom channel off the row grid fails" -body {
    failure {placement off_row.block}
} -result {tests/cases/block/off_row.block:7: a0 (foxtdc__welltap) lands at (0.000 2.000), off the 1.360 by 4.080 um site grid of the block}

test block-place-unknown-table "an array whose table is not there fails with the block line" -body {
    failure {placement unknown_table.block}
} -result {tests/cases/block/unknown_table.block:6: no placement table tests/cases/block/nothing.place}

test block-place-widest "the core is as wide as the widest table, whichever is below" -body {
    list [dict get [placement wide_narrow.block] core] [dict get [placement narrow_wide.block] core]
} -result {{2.72 0 6.8 8.16} {2.72 0 6.8 8.16}}

# netlist
test block-netlist-column "every slice with pins is an instance, with the function's nets and the tables' names" -body {
    set read [description block/foxtdc_monitor.block]
    set netlist [block::netlist $read [block::place $read $::root] $::root]
    set found {}
    foreach instance [dict get $netlist instances] {
        if {[dict get $instance instance] in {tap0 flop7 onehot15 tap16 tie0 welltap3}} {
            lappend found [dict get $instance instance] [dict get $instance nets]
        }
    }
    list [llength [dict get $netlist instances]] [dict get $netlist ports] $found
} -result {64 {START STOP RESET_B {H[0]} {H[1]} {H[2]} {H[3]} {H[4]} {H[5]} {H[6]} {H[7]} {H[8]} {H[9]} {H[10]} {H[11]} {H[12]} {H[13]} {H[14]} {H[15]}}\
    {tap0 {START arrival0} flop7 {STOP arrival7 RESET_B sampled7} onehot15 {sampled15 LO {H[15]}} tap16 {arrival15 tail} tie0 {HI LO} welltap3 {}}}

test block-netlist-abutted "the nets inside the column, the dummy tap's output among them, are left to abutment; its ports are routed" -body {
    set read [description block/foxtdc_monitor.block]
    set internal [dict get [block::netlist $read [block::place $read $::root] $::root] internal]
    list [llength $internal] [lrange $internal 0 3] [lsearch -inline -exact $internal tail] \
        [lsearch -inline -all -regexp $internal {^(START|STOP|RESET_B|H\[)}]
} -result {35 {HI LO arrival0 arrival1} tail {}}

test block-netlist-missing "a slice of the table that the function leaves out fails" -body {
    set read [description missing.block]
    failure {block::netlist $read [block::place $read $::root] $::root}
} -result {tests/cases/block/missing.block:6: instance tap1 (foxtdc__dlytap_1) of tests/cases/block/missing.place is missing from the missing netlist}

test block-netlist-unplaced "an instance of the function that the table does not place fails" -body {
    set read [description unplaced.block]
    failure {block::netlist $read [block::place $read $::root] $::root}
} -result {tests/cases/block/unplaced.block:6: instance tap1 (foxtdc__dlytap_1) of the unplaced netlist is not placed by its table}

test block-netlist-unknown-pin "a pin that names no port of the netlist fails" -body {
    set read [description tdc_unknown_pin.block]
    failure {block::netlist $read [block::place $read $::root] $::root}
} -result {tests/cases/block/tdc_unknown_pin.block:8: pin STRAT: the block netlist has no array port on a net STRAT}

test block-netlist-internal-pin "a pin on a net inside the column fails" -body {
    set read [description tdc_internal_pin.block]
    failure {block::netlist $read [block::place $read $::root] $::root}
} -result {tests/cases/block/tdc_internal_pin.block:27: pin arrival3: the block netlist has no array port on a net arrival3}

test block-netlist-no-pin "a port of the column with no pin and no other array fails" -body {
    set read [description tdc_no_start.block]
    failure {block::netlist $read [block::place $read $::root] $::root}
} -result {tests/cases/block/tdc_no_start.block: port START of foxtdc__tdc16 is on net START, which reaches no pin and no other array}

test block-netlist-net-unknown "a net line for a port the array lacks fails" -body {
    set read [description net_unknown_port.block]
    failure {block::netlist $read [block::place $read $::root] $::root}
} -result {tests/cases/block/net_unknown_port.block:6: net joins STOP, which missing has no port of}

test block-netlist-prefix "a prefix renames instances and internal nets, and ports where no net line joins them" -body {
    set read [description tdc_prefix.block]
    set netlist [block::netlist $read [block::place $read $::root] $::root]
    list [lindex [dict get $netlist instances] 0] [lrange [dict get $netlist ports] 0 3] [lindex [dict get $netlist internal] 2]
} -result {{instance tdc_tap0 cell foxtdc__dlytap_1 nets {tdc_START tdc_arrival0}} {tdc_START tdc_STOP tdc_RESET_B {tdc_H[0]}} tdc_arrival0}

test block-netlist-joined "a net line puts an array port on a block net of another name" -body {
    set read [description tdc_joined.block]
    set netlist [block::netlist $read [block::place $read $::root] $::root]
    list [lindex [dict get $netlist instances] 0] [lindex [dict get $netlist ports] 0]
} -result {{instance tap0 cell foxtdc__dlytap_1 nets {GO arrival0}} GO}

# pins
test block-pins-column "pins face their ports on the slice tracks: START, STOP and RESET_B left, H below" -body {
    set read [description block/foxtdc_monitor.block]
    set pins [block::pins $read [block::place $read $::root] $::root]
    list [lrange $pins 0 3] [lindex $pins end]
} -result {{{START met2 0.0 14.04 0.5 14.18} {STOP met2 0.0 9.28 0.5 9.42} {RESET_B met2 0.0 10.98 0.5 11.12}\
    {{H[0]} met2 12.34 0.0 12.48 0.5}} {{H[15]} met2 175.54 0.0 175.68 0.5}}

test block-pins-mirrored "in a mirrored column START faces the left edge from the bottom row and H leaves by the top" -body {
    set read [description tdc_mirrored.block]
    set placed [block::place $read $::root]
    set pins [block::pins $read $placed $::root]
    list [lrange [dict get $placed rows] 3 5] [lindex $pins 0] [lindex $pins 3] [dict get $placed die]
} -result {{MX R0 MX} {tdc_START met2 0.0 14.38 0.5 14.52} {{tdc_H[0]} met2 12.34 28.06 12.48 28.56} {0 0 190.4 28.56}}

test block-pins-tracks "every pin centre lies on the 0.34 um track grid, half a pitch from the die origin" -body {
    set read [description block/foxtdc_monitor.block]
    set off {}
    foreach pin [block::pins $read [block::place $read $::root] $::root] {
        lassign $pin name layer x1 y1 x2 y2
        set centre [expr {$x1 == 0 ? ($y1 + $y2) / 2.0 : ($x1 + $x2) / 2.0}]
        if {![block::on_grid [expr {$centre - 0.17}] 0.34]} {
            lappend off $name
        }
    }
    set off
} -result {}

test block-pins-same-track "two pins on one edge and one track fail" -body {
    set read [description tdc_same_track.block]
    failure {block::pins $read [block::place $read $::root] $::root}
} -result {tests/cases/block/tdc_same_track.block:12: pin H[1] lands on the left edge at 5.950, where pin H[0] is}

test block-pins-nearest-left "the box nearest the left edge is taken in either order" -body {
    set near {1.0 2.0 3.0 3.0}
    set far {4.0 1.0 9.0 2.0}
    list [block::nearest left 10 10 [list $near $far]] [block::nearest left 10 10 [list $far $near]]
} -result {{1.0 2.0 3.0 3.0} {1.0 2.0 3.0 3.0}}

test block-pins-nearest-other-edges "right, bottom and top each take their own nearest box in either order" -body {
    set low_left {1.0 1.0 2.0 2.0}
    set high_right {7.0 7.0 8.0 9.0}
    set result {}
    foreach edge {right bottom top} {
        lappend result [block::nearest $edge 10 10 [list $low_left $high_right]] [block::nearest $edge 10 10 [list $high_right $low_left]]
    }
    set result
} -result {{7.0 7.0 8.0 9.0} {7.0 7.0 8.0 9.0} {1.0 1.0 2.0 2.0} {1.0 1.0 2.0 2.0} {7.0 7.0 8.0 9.0} {7.0 7.0 8.0 9.0}}

# supply pins
test block-supplies-column "each of the column's four rails has a pin at the right edge" -body {
    set read [description block/foxtdc_monitor.block]
    block::supply_pins $read [block::place $read $::root]
} -result {{VGND met1 189.92 3.84 190.4 4.32} {VPWR met1 189.92 7.92 190.4 8.4}\
    {VGND met1 189.92 12.0 190.4 12.48} {VPWR met1 189.92 16.08 190.4 16.56}}

test block-supplies-wide-below "a narrow table above a wide one leaves its top rail short of the right edge" -body {
    set read [description wide_narrow.block]
    block::supply_pins $read [block::place $read $::root]
} -result {{VGND met1 6.32 -0.24 6.8 0.24} {VPWR met1 6.32 3.84 6.8 4.32}}

test block-supplies-narrow-below "a narrow table below a wide one leaves its bottom rail short" -body {
    set read [description narrow_wide.block]
    block::supply_pins $read [block::place $read $::root]
} -result {{VPWR met1 6.32 3.84 6.8 4.32} {VGND met1 6.32 7.92 6.8 8.4}}

test block-supplies-inside "a block with channels on both sides has no supply pin and fails" -body {
    set read [description inside.block]
    failure {block::supply_pins $read [block::place $read $::root]}
} -result {tests/cases/block/inside.block: no VPWR rail reaches the left or right edge of the block}

# written views
test block-verilog-column "the block netlist declares H as a bus and every slice as an instance" -body {
    set read [description block/foxtdc_monitor.block]
    set placed [block::place $read $::root]
    set netlist [block::netlist $read $placed $::root]
    set text [block::verilog foxtdc_monitor $netlist [block::directions $placed $netlist $::root]]
    list [lindex [split $text \n] 2] [regexp -all -line {^    output \[15:0\] H;$} $text] \
        [regexp -all -line {^    foxtdc__} $text] [regexp -inline -line {^    foxtdc__welltap welltap0.*$} $text] \
        [regexp -all -line {^    wire tail;$} $text] [regexp -inline -line {^    foxtdc__dlytap_1 tap16 .*$} $text]
} -result {{module foxtdc_monitor (START, STOP, RESET_B, H);} 1 64 {{    foxtdc__welltap welltap0 ();}}\
    1 {{    foxtdc__dlytap_1 tap16 (.A(arrival15), .Y(tail));}}}

test block-floorplan-file "the floorplan file sets every variable that the route script reads" -setup {
    set folder [makeDirectory block_out]
} -body {
    block::build [file join $::root block foxtdc_monitor.block] $folder
    set child [interp create]
    interp eval $child [list source [file join $folder floorplan.tcl]]
    set result [list]
    foreach variable {block_name die_area core_area row_orientations routing_layers track_pitch} {
        lappend result [interp eval $child [list set $variable]]
    }
    foreach variable {cells placements pins supply_pins abutted} {
        lappend result [llength [interp eval $child [list set $variable]]]
    }
    interp delete $child
    lappend result [file exists [file join $folder foxtdc_monitor.v]]
} -cleanup {
    removeDirectory block_out
} -result {foxtdc_monitor {0.000 0.000 190.400 20.400} {5.440 4.080 190.400 16.320} {R0 MX R0} {met1 met2} 0.340 5 64 19 4 35 1}
