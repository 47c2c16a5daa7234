# magic tiler: tile_array TABLE GDS_DIR MAG_DIR, inside magic with the sky130A tech

source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] table.tcl]

namespace eval tile {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# in a frame of its own, so the cell script's variables stay its own
proc tile::paint_slice {cell} {
    variable root
    source [file join $root cells $cell $cell.tcl]
}

proc tile::fail {message} {
    return -code error -errorcode {TILE} $message
}

proc tile_array {table gds_dir mag_dir} {
    set placement [table::read $table $tile::root]
    set name [file rootname [file tail $table]]

    # every slice painted in this session, so its mask hints reach the GDS
    set labels [dict create]
    set ports [dict create]
    set bounds [dict create]
    set hints [dict create]
    foreach slice [dict get $placement slices] {
        set cell [dict get $slice cell]
        if {[dict exists $labels $cell]} {
            continue
        }
        tile::paint_slice $cell
        dict set labels $cell $draw::labels
        dict set ports $cell $draw::ports
        dict set hints $cell $backend::hints
        select top cell
        dict set bounds $cell [box values]
    }

    # Magic 8.3.629 dropped the pfet-row psdm hint of a slice painted right
    # after one with hvt devices (the tie after the one-hot slice). Setting
    # every slice's hints again once all are painted keeps them.
    dict for {cell masks} $hints {
        load $cell
        foreach mask {hvtp nsdm psdm} {
            if {[dict exists $masks $mask]} {
                property MASKHINTS_[string toupper $mask] [join [dict get $masks $mask] " "]
            }
        }
    }

    cellname create $name
    load $name
    units internal
    snap internal

    # slices by abutment; each placement is checked against its bounding box
    foreach slice [dict get $placement slices] {
        dict with slice {}
        set left [backend::internal $x]
        set bottom [backend::internal $y]
        box values $left $bottom $left $bottom
        if {$orientation eq "MX"} {
            set use [getcell $cell v]
        } else {
            set use [getcell $cell]
        }
        select cell $use
        lassign [dict get $bounds $cell] bx1 by1 bx2 by2
        set top [backend::internal $slice::height]
        if {$orientation eq "MX"} {
            set expected [list [expr {$left + $bx1}] [expr {$bottom + $top - $by2}] [expr {$left + $bx2}] [expr {$bottom + $top - $by1}]]
        } else {
            set expected [list [expr {$left + $bx1}] [expr {$bottom + $by1}] [expr {$left + $bx2}] [expr {$bottom + $by2}]]
        }
        if {[box values] ne $expected} {
            tile::fail "$name: $instance ($cell $orientation) landed at [box values], not $expected"
        }
        identify $instance
    }

    # ports: a copy of the slice's labelled shape in the array, labelled
    set index 0
    set first [lindex [dict get $placement slices] 0]
    set port_list [dict get $placement ports]
    foreach net {VPWR VGND} {
        lappend port_list [dict create port $net instance [dict get $first instance] pin $net]
    }
    foreach port $port_list {
        set slice {}
        foreach candidate [dict get $placement slices] {
            if {[dict get $candidate instance] eq [dict get $port instance]} {
                set slice $candidate
            }
        }
        set cell [dict get $slice cell]
        set found 0
        foreach label [dict get $labels $cell] {
            lassign $label text layer x1 y1 x2 y2
            if {$text ne [dict get $port pin]} {
                continue
            }
            set found 1
            set type [dict get $backend::magic_type $layer]
            backend::place {*}[table::transform $slice $x1 $y1 $x2 $y2]
            paint $type
            label [dict get $port port] c $type
            port make [incr index]
            switch -- [dict get $ports $cell [dict get $port pin]] {
                power { port class inout; port use power }
                ground { port class inout; port use ground }
                default { port class [dict get $ports $cell [dict get $port pin]]; port use signal }
            }
        }
        if {!$found} {
            tile::fail "$name: [dict get $port instance] has no label [dict get $port pin]"
        }
    }
    property FIXED_BBOX "0 0 [backend::internal [dict get $placement width]] [backend::internal [dict get $placement height]]"

    set errors [backend::write $name $gds_dir $mag_dir]
    puts "tiled $name: [llength [dict get $placement slices]] slices, [file join $gds_dir $name.gds], magic drc $errors"
}

# batch use: FOXTDC_ARRAY names the table, run from build/run/ARRAY
if {[info exists env(FOXTDC_ARRAY)]} {
    if {[catch {
        tile_array [file normalize $env(FOXTDC_ARRAY)] [file join $tile::root build gds] [file join $tile::root build mag]
    } message]} {
        puts stderr "tile $env(FOXTDC_ARRAY): $message"
        exit 1
    }
    quit -noprompt
}
