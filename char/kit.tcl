# the kit's standard cells beside the slices: netlists and sizes

source [file join [file dirname [info script]] spice.tcl]

namespace eval kit {
    variable library sky130_fd_sc_hd
}

proc kit::fail {message} {
    return -code error -errorcode {KIT} $message
}

# a file of a kit library, libs.ref/NAME/KIND/NAME.SUFFIX
proc kit::library_file {kind suffix {name ""}} {
    variable library
    if {$name eq ""} {
        set name $library
    }
    set path [file join [spice::pdk_root] sky130A libs.ref $name $kind $name.$suffix]
    if {![file readable $path]} {
        fail "no $kind file of the kit library $name"
    }
    return $path
}

# a kit cell's netlist from signoff extract, which make runs on the kit's GDS
proc kit::extracted {cell {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $spice::root build extracted]
    }
    set path [file join $folder $cell.spice]
    if {![file readable $path]} {
        fail "no extracted netlist of $cell in [file tail $folder] (make extract writes the kit's cells)"
    }
    ports $path $cell
    return $path
}

# a kit cell's schematic subcircuit, copied into folder
proc kit::schematic {cell folder {path ""}} {
    if {$path eq ""} {
        set path [library_file spice spice]
    }
    set lines {}
    set inside 0
    foreach line [split [files::read $path "kit netlist"] \n] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends\M} $line]} {
                break
            }
        }
    }
    if {![llength $lines] || ![regexp -nocase {^\.ends\M} [lindex $lines end]]} {
        fail "no subcircuit $cell in [file tail $path]"
    }
    set copy [file join $folder $cell.spice]
    files::write $copy "* $cell, the schematic netlist of [file tail $path]\n[join $lines \n]\n"
    return $copy
}

proc kit::ports {path cell} {
    set text [files::read $path "netlist"]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        fail "no .subckt line of $cell in [file tail $path]"
    }
    return [regexp -all -inline {\S+} $ports]
}

# an instance with its ports on the nodes named; wells follow the supply and ground
proc kit::instance {name cell ports nodes} {
    if {[dict exists $nodes VPWR] && ![dict exists $nodes VPB]} {
        dict set nodes VPB [dict get $nodes VPWR]
    }
    dict set nodes VGND 0
    dict set nodes VNB 0
    set line $name
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            fail "$cell has a port $port that the bench does not drive"
        }
        append line " [dict get $nodes $port]"
    }
    return "$line $cell"
}

# SIZE of a macro in a LEF, um^2
proc kit::lef_area {path cell} {
    set text [files::read $path "LEF"]
    if {![regexp -indices -line "^\\s*MACRO\\s+$cell\\s*$" $text found]} {
        fail "no MACRO $cell in [file tail $path]"
    }
    set start [lindex $found 1]
    if {![regexp -indices -start $start -line "^\\s*END\\s+$cell\\s*$" $text found]} {
        fail "MACRO $cell in [file tail $path] never ends"
    }
    set body [string range $text $start [lindex $found 0]]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
        fail "no SIZE of $cell in [file tail $path]"
    }
    return [expr {$width * $height}]
}
