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

namespace eval lef {}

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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/lef.tcl CELL_SCRIPT|-site OUT.lef"
        exit 2
    }
    lassign $argv script out
    if {$script eq "-site"} {
        files::write $out [lef::site]
    } else {
        source $script
        files::write $out [lef::macro]
    }
}
