#!/usr/bin/env tclsh
# recording back end and LEF writer
#   tclsh tcl/lef.tcl CELL_SCRIPT OUT.lef
#   tclsh tcl/lef.tcl -site OUT.lef

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] files.tcl]

namespace eval backend {
    variable name ""
    variable width 0
    variable class_of {foxtdc__welltap {CORE WELLTAP}}
}

proc backend::begin {cell cell_width} {
    variable name $cell
    variable width $cell_width
}

proc backend::box {layer x1 y1 x2 y2} {}
proc backend::label {text layer x1 y1 x2 y2} {}
proc backend::hint {mask x1 y1 x2 y2} {}
proc backend::end {} {}

namespace eval lef {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc lef::number {value} {
    return [format %.3f $value]
}

proc lef::rects {shapes indent} {
    set text ""
    foreach layer $draw::metals {
        set lines {}
        foreach shape $shapes {
            if {[dict get $shape layer] ne $layer} {
                continue
            }
            set box {}
            foreach key {x1 y1 x2 y2} {
                lappend box [number [dict get $shape $key]]
            }
            lappend lines "$indent  RECT [join $box] ;"
        }
        if {[llength $lines]} {
            append text "$indent" "LAYER $layer ;\n" [join [lsort -unique $lines] \n] \n
        }
    }
    return $text
}

proc lef::header {} {
    return "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
}

proc lef::site {} {
    set text [header]
    append text "SITE $slice::site\n"
    append text "  CLASS CORE ;\n  SYMMETRY X ;\n"
    append text "  SIZE [number $slice::site_width] BY [number $slice::height] ;\n"
    append text "END $slice::site\nEND LIBRARY\n"
    return $text
}

proc lef::macro {} {
    set name $backend::name
    set class CORE
    if {[dict exists $backend::class_of $name]} {
        set class [dict get $backend::class_of $name]
    }
    set text [header]
    append text "MACRO $name\n"
    append text "  CLASS $class ;\n  ORIGIN 0 0 ;\n  FOREIGN $name 0 0 ;\n"
    append text "  SIZE [number $backend::width] BY [number $slice::height] ;\n"
    append text "  SYMMETRY X ;\n  SITE $slice::site ;\n"

    foreach {port direction} $draw::ports {
        switch -- $direction {
            power { set lef_direction INOUT; set use POWER }
            ground { set lef_direction INOUT; set use GROUND }
            default { set lef_direction [string toupper $direction]; set use SIGNAL }
        }
        set pin_shapes {}
        foreach shape $draw::shapes {
            if {[dict get $shape pin] eq $port} {
                lappend pin_shapes $shape
            }
        }
        append text "  PIN $port\n    DIRECTION $lef_direction ;\n    USE $use ;\n"
        append text "    PORT\n" [rects $pin_shapes "      "] "    END\n  END $port\n"
    }

    set obstructions {}
    foreach shape $draw::shapes {
        if {[dict get $shape pin] eq "" && [dict get $shape layer] in $draw::metals} {
            lappend obstructions $shape
        }
    }
    if {[llength $obstructions]} {
        append text "  OBS\n" [rects $obstructions "    "] "  END\n"
    }
    append text "END $name\nEND LIBRARY\n"
    return $text
}

# a slice's shapes and ports, recorded in a frame of their own
proc lef::record {root cell} {
    source [file join $root cells $cell $cell.tcl]
    return [list $draw::shapes $draw::ports]
}

# an array from its placement table: the table's ports and every rail and
# strap are pins, all other metal of the slices is obstruction
proc lef::array {table} {
    variable root
    set placement [table::read $table $root]
    set name [file rootname [file tail $table]]
    set recorded [dict create]
    foreach slice [dict get $placement slices] {
        set cell [dict get $slice cell]
        if {![dict exists $recorded $cell]} {
            dict set recorded $cell [record $root $cell]
        }
    }

    set exported [dict create]
    set order {}
    foreach port [dict get $placement ports] {
        dict set exported [dict get $port instance]/[dict get $port pin] [dict get $port port]
        lappend order [dict get $port port]
    }
    lappend order VPWR VGND
    set pin_shapes [dict create]
    set directions [dict create VPWR power VGND ground]
    set obstructions {}
    foreach slice [dict get $placement slices] {
        lassign [dict get $recorded [dict get $slice cell]] shapes ports
        foreach shape $shapes {
            dict with shape {}
            if {$layer ni $draw::metals} {
                continue
            }
            lassign [table::transform $slice $x1 $y1 $x2 $y2] x1 y1 x2 y2
            set placed [dict create layer $layer x1 $x1 y1 $y1 x2 $x2 y2 $y2]
            set key [dict get $slice instance]/$pin
            if {$pin in {VPWR VGND}} {
                dict lappend pin_shapes $pin $placed
            } elseif {$pin ne "" && [dict exists $exported $key]} {
                dict lappend pin_shapes [dict get $exported $key] $placed
                dict set directions [dict get $exported $key] [dict get $ports $pin]
            } else {
                lappend obstructions $placed
            }
        }
    }

    set text [header]
    append text "MACRO $name\n"
    append text "  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  FOREIGN $name 0 0 ;\n"
    append text "  SIZE [number [dict get $placement width]] BY [number [dict get $placement height]] ;\n"
    append text "  SYMMETRY X ;\n"
    foreach port $order {
        switch -- [dict get $directions $port] {
            power { set lef_direction INOUT; set use POWER }
            ground { set lef_direction INOUT; set use GROUND }
            default { set lef_direction [string toupper [dict get $directions $port]]; set use SIGNAL }
        }
        append text "  PIN $port\n    DIRECTION $lef_direction ;\n    USE $use ;\n"
        append text "    PORT\n" [rects [dict get $pin_shapes $port] "      "] "    END\n  END $port\n"
    }
    append text "  OBS\n" [rects $obstructions "    "] "  END\n"
    append text "END $name\nEND LIBRARY\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set array [expr {[lindex $argv 0] eq "-array"}]
    if {[llength $argv] != 2 + $array} {
        puts stderr "usage: tclsh tcl/lef.tcl CELL_SCRIPT|-site OUT.lef\n       tclsh tcl/lef.tcl -array TABLE OUT.lef"
        exit 2
    }
    if {$array} {
        source [file join [file dirname [info script]] table.tcl]
        lassign $argv -> table out
        files::write $out [lef::array $table]
    } else {
        lassign $argv script out
        if {$script eq "-site"} {
            files::write $out [lef::site]
        } else {
            source $script
            files::write $out [lef::macro]
        }
    }
}
