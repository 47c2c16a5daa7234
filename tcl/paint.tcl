# magic back end: paint_cell SCRIPT GDS_DIR MAG_DIR, inside magic with the sky130A tech

source [file join [file dirname [info script]] draw.tcl]

namespace eval backend {
    variable boxes {}
    variable labels {}
    variable hints {}
    variable name ""
    variable width 0

    # paint order: contacts last, so no later paint can replace a cut
    variable order {
        nwell ndiff pdiff ptap ntap poly nfet pfet pfethvt li1 met1 met2
        ndiffc pdiffc ptapc ntapc polycont mcon via1
    }
    variable magic_type {
        nwell nwell ndiff ndiff pdiff pdiff ptap psubdiff ntap nsubdiff poly poly
        nfet nmos pfet pmos pfethvt pmoshvt li1 locali met1 metal1 met2 metal2
        ndiffc ndiffc pdiffc pdiffc ptapc psubdiffcont ntapc nsubdiffcont
        polycont polycont mcon viali via1 via1
    }
}

proc backend::internal {value} {
    return [expr {round($value * 200.0)}]
}

proc backend::place {x1 y1 x2 y2} {
    magic::box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc backend::begin {cell cell_width} {
    variable boxes {}
    variable labels {}
    variable hints {}
    variable name $cell
    variable width $cell_width
}

proc backend::box {layer x1 y1 x2 y2} {
    variable boxes
    dict lappend boxes $layer [list $x1 $y1 $x2 $y2]
}

proc backend::label {text layer x1 y1 x2 y2} {
    variable labels
    lappend labels [list $text $layer $x1 $y1 $x2 $y2]
}

proc backend::hint {mask x1 y1 x2 y2} {
    variable hints
    foreach value [list $x1 $y1 $x2 $y2] {
        dict lappend hints $mask [internal $value]
    }
}

proc backend::end {} {
    variable boxes
    variable labels
    variable hints
    variable name
    variable width
    variable order
    variable magic_type

    magic::cellname create $name
    magic::load $name
    magic::units internal
    magic::snap internal
    foreach layer $order {
        if {![dict exists $boxes $layer]} {
            continue
        }
        foreach box [dict get $boxes $layer] {
            place {*}$box
            magic::paint [dict get $magic_type $layer]
        }
    }

    # ports in the order of the cell's port list
    set index 0
    foreach {port direction} $draw::ports {
        incr index
        foreach label $labels {
            lassign $label text layer x1 y1 x2 y2
            if {$text ne $port} {
                continue
            }
            place $x1 $y1 $x2 $y2
            magic::label $text c [dict get $magic_type $layer]
            magic::port make $index
            switch -- $direction {
                power { magic::port class inout; magic::port use power }
                ground { magic::port class inout; magic::port use ground }
                default { magic::port class $direction; magic::port use signal }
            }
        }
    }

    # magic 8.3.629 wrote no psdm hints when MASKHINTS_PSDM was set before
    # MASKHINTS_NSDM, so the masks go in a fixed order
    foreach mask {hvtp nsdm psdm} {
        if {[dict exists $hints $mask]} {
            magic::property MASKHINTS_[string toupper $mask] [join [dict get $hints $mask] " "]
        }
    }
    magic::property FIXED_BBOX "0 0 [internal $width] [internal $slice::height]"
}

# the edit cell through Magic's DRC, written as GDS and .mag; returns the
# count of DRC errors, each rule printed
proc backend::write {name gds_dir mag_dir} {
    select top cell
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "magic drc: $name: $rule ([llength $boxes])"
        }
    }
    file mkdir $gds_dir $mag_dir
    gds write [file join $gds_dir $name.gds]
    save [file join $mag_dir $name.mag]
    return $errors
}

proc paint_cell {script gds_dir mag_dir} {
    source $script
    set name $backend::name
    set errors [backend::write $name $gds_dir $mag_dir]
    puts "painted $name: [file join $gds_dir $name.gds], magic drc $errors"
}

# batch use: FOXTDC_CELL names the cell, run from build/run/CELL
if {[info exists env(FOXTDC_CELL)]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set cell $env(FOXTDC_CELL)
    if {[catch {
        paint_cell [file join $root cells $cell $cell.tcl] [file join $root build gds] [file join $root build mag]
    } message]} {
        puts stderr "paint $cell: $message"
        exit 1
    }
    quit -noprompt
}
