package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. tcl lef.tcl]
source [file join [file dirname [info script]] .. tcl table.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases tile]

# the tiler in batch Magic, from a run folder of its own; returns the exit
# status and the lines it printed
proc tile {table} {
    set folder [file join $::root build test tile [file rootname [file tail $table]]]
    file delete -force $folder
    file mkdir $folder
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {
        exec env FOXTDC_ARRAY=$table magic -dnull -noconsole -rcfile $magicrc \
            [file join $::root tcl tile.tcl] >& [file join $folder tile.log] << "" 
    }]
    set channel [open [file join $folder tile.log]]
    set lines [lsearch -all -inline -regexp [split [read $channel] \n] {^(tiled|magic drc|tile )}]
    close $channel
    return [list $status [string map [list $::root/ ""] $lines]]
}

test tile-column "two bits tile with no Magic DRC error" -body {
    tile [file join $cases column2.place]
} -result {0 {{tiled column2: 22 slices, build/gds/column2.gds, magic drc 0}}}

test tile-missing "a missing table stops the tiler" -body {
    tile [file join $cases absent.place]
} -result {1 {{tile tests/cases/tile/absent.place: no placement table tests/cases/tile/absent.place}}}

test tile-garbled "a garbled table stops the tiler with its line" -body {
    tile [file join $cases garbled.place]
} -match glob -result {1 {{tile tests/cases/tile/garbled.place: tests/cases/tile/garbled.place:3: *}}}

# the array's LEF from the same table
proc array_lef {} {
    return [lef::array [file join $::cases column2.place]]
}

proc pin_rects {text pin layer} {
    set block [lindex [regexp -inline "PIN [string map {[ \\[ ] \\]} $pin]\n.*?END [string map {[ \\[ ] \\]} $pin]\n" $text] 0]
    set rects {}
    set current ""
    foreach line [split $block \n] {
        if {[regexp {LAYER (\S+) ;} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {RECT (.*) ;} $line -> box]} {
            lappend rects $box
        }
    }
    return $rects
}

test lef-array-outline "a block of the table's outline" -body {
    set text [array_lef]
    list [regexp -inline {CLASS \S+ ;} $text] [regexp -inline {SIZE [^;]* ;} $text]
} -result {{{CLASS BLOCK ;}} {{SIZE 32.640 BY 12.240 ;}}}

test lef-array-pins "the table's ports in order, then the supplies" -body {
    regexp -all -inline {PIN \S+} [array_lef]
} -result {{PIN START} {PIN STOP} {PIN RESET_B} {PIN H[0]} {PIN H[1]} {PIN VPWR} {PIN VGND}}

# slice H stub: x 6.90 to 7.04, y 0 to 1.87; bit 1 starts at 10.88
test lef-array-r0 {H[1] is the stub of the second one-hot slice, moved by one bit pitch} -body {
    pin_rects [array_lef] H\[1\] met2
} -result {{17.720 1.710 17.980 2.030} {17.780 0.000 17.920 1.870}}

# flop CLK: met1 on track 8 (2.82 to 2.96) of an MX slice in row 1 lies at
# 8.16 - 2.96 to 8.16 - 2.82
test lef-array-mx "STOP is flop0's CLK, turned upside down in the flop row" -body {
    pin_rects [array_lef] STOP met1
} -result {{0.000 5.200 10.880 5.340}}

test transform-r0 "an R0 slice moves its box" -body {
    table::transform {x 10.88 y 8.16 orientation R0} 1.0 0.5 2.0 0.9
} -result {11.88 8.66 12.88 9.06}

test transform-mx "an MX slice turns its box upside down in its row" -body {
    lmap value [table::transform {x 0.0 y 4.08 orientation MX} 1.0 0.5 2.0 0.9] {format %.3f $value}
} -result {1.000 7.260 2.000 7.660}
