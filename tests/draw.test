package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. tcl lef.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc blank {{width 1.36} {ports {}}} {
    draw::begin test_cell $width $ports
    draw::template
}

# grid
test grid-on "a coordinate on the 5 nm grid is taken" -body {
    blank
    draw::rect met1 1.0 1.0 1.345 1.2
    dict get [lindex $draw::shapes end] x2
} -result 1.345

test grid-just-past "a coordinate 1 nm past the grid fails" -body {
    blank
    failure {draw::rect met1 1.0 1.0 1.341 1.2}
} -result {test_cell: coordinate 1.341 um is off the 0.005 um grid}

test grid-garbled "a coordinate that is no number fails" -body {
    blank
    failure {draw::rect met1 1.0 1.0 1.3x 1.2}
} -result {test_cell: coordinate '1.3x' is not a number}

# layers
test layer-unknown "an unknown layer fails" -body {
    blank
    failure {draw::rect met7 1.0 1.0 1.2 1.2}
} -result {test_cell: unknown layer 'met7'}

test layer-empty "an empty box fails" -body {
    blank
    failure {draw::rect met1 1.2 1.0 1.2 1.2}
} -result {test_cell: empty met1 box (1.200 1.000) (1.200 1.200)}

# widths
test width-two-sites "a width of two sites is taken" -body {
    draw::begin test_cell 2.72 {}
    set draw::width
} -result 2.72

test width-just-past "a width one grid step past a site fails" -body {
    failure {draw::begin test_cell 1.365 {}}
} -result {test_cell: width 1.365 um is not a whole multiple of the site width 1.36 um}

test width-half "a width of half a site fails" -body {
    failure {draw::begin test_cell 0.68 {}}
} -result {test_cell: width 0.68 um is not a whole multiple of the site width 1.36 um}

# pins
test pin-no-shape "a port with no shape fails" -body {
    blank 1.36 {A input}
    failure draw::end
} -result {test_cell: pin A has no shape}

test pin-no-label "a port with shapes but no label fails" -body {
    blank 1.36 {A input}
    draw::rect met1 0 1.80 0.60 1.94 -pin A
    failure draw::end
} -result {test_cell: pin A carries 0 labels, it needs exactly one}

test pin-two-labels "a port labelled twice fails" -body {
    blank 1.36 {A input}
    draw::pin A met1 0 1.80 0.60 1.94
    draw::pin A met1 0 2.14 0.60 2.28
    failure draw::end
} -result {test_cell: pin A carries 2 labels, it needs exactly one}

test pin-one-label "a port labelled once on an edge pin is taken" -body {
    blank 1.36 {A input}
    draw::pin A met1 0 1.80 0.60 1.94
    draw::end
} -result {}

test pin-unknown "a pin shape of a net that is no port fails" -body {
    blank
    failure {draw::rect met1 0 1.80 0.60 1.94 -pin B}
} -result {test_cell: 'B' is no port of the cell}

# edge clearance
test edge-li1-full "li1 0.17 um from the left edge is taken" -body {
    blank
    draw::rect li1 0.17 1.0 0.34 1.5
    draw::end
} -result {}

test edge-li1-short "li1 0.165 um from the right edge fails" -body {
    blank
    draw::rect li1 1.025 1.0 1.195 1.5
    failure draw::end
} -result {test_cell: li1 box (1.025 1.000) (1.195 1.500) is 0.165 um from an edge, under the 0.17 um spacing}

test edge-met2-top "met2 0.135 um under the top edge fails" -body {
    blank
    draw::rect met2 0.30 3.0 0.44 3.945
    failure draw::end
} -result {test_cell: met2 box (0.300 3.000) (0.440 3.945) is 0.135 um from an edge, under the 0.14 um spacing}

test edge-inner-wire "metal that reaches an edge and is no pin fails" -body {
    blank
    draw::rect met1 0 1.80 0.60 1.94
    failure draw::end
} -result {test_cell: met1 box (0.000 1.800) (0.600 1.940) reaches the edge and is no pin shape}

# met2 at the top and bottom edges
test bus-stub-on-track "a 0.14 um stub on a stub track is taken" -body {
    blank 2.72 {D input}
    draw::pin D met2 1.12 0 1.26 1.0
    draw::end
} -result {}

test bus-stub-just-off "a stub 5 nm off its track fails" -body {
    blank 2.72 {D input}
    draw::pin D met2 1.125 0 1.265 1.0
    failure draw::end
} -result {test_cell: met2 box (1.125 0.000) (1.265 1.000) of D reaches the top or bottom edge off its track}

test bus-stub-wide "a stub 0.15 um wide fails" -body {
    blank 2.72 {D input}
    draw::pin D met2 1.12 0 1.27 1.0
    failure draw::end
} -result {test_cell: met2 box (1.120 0.000) (1.270 1.000) of D reaches the top or bottom edge off its track}

test bus-vgnd-on-vpwr "a VGND strap on the VPWR track fails" -body {
    blank 2.72
    draw::rect met2 2.14 0 2.28 4.08 -pin VGND
    failure draw::end
} -result {test_cell: met2 box (2.140 0.000) (2.280 4.080) of VGND reaches the top or bottom edge off its track}

test bus-vpwr-on-vgnd "a VPWR strap on the VGND track fails" -body {
    blank 2.72
    draw::rect met2 1.80 0 1.94 4.08 -pin VPWR
    failure draw::end
} -result {test_cell: met2 box (1.800 0.000) (1.940 4.080) of VPWR reaches the top or bottom edge off its track}

test bus-signal-on-strap "a signal stub on a strap track fails" -body {
    blank 2.72 {D input}
    draw::pin D met2 1.80 3.0 1.94 4.08
    failure draw::end
} -result {test_cell: met2 box (1.800 3.000) (1.940 4.080) of D reaches the top or bottom edge off its track}

test bus-second-group "straps of the second group are taken" -body {
    blank 2.72
    draw::bus {1}
    draw::end
} -result {}

# devices
test mos-narrow "a device under 0.42 um fails" -body {
    blank
    failure {draw::mos nfet 0.6 0.4 0.415}
} -result {test_cell: nfet W = 0.415 um is under 0.42 um}

test mos-minimum "a device of 0.42 um is taken" -body {
    blank
    draw::mos pfethvt 0.6 3.26 0.42
    lindex $draw::shapes end
} -result {layer pfethvt x1 0.6 y1 3.26 x2 0.75 y2 3.68 pin {}}

test mos-row-top "an nfet reaching 5 nm past the top of its row fails" -body {
    blank
    failure {draw::mos nfet 0.6 1.25 0.425}
} -result {test_cell: nfet from y = 1.25 to 1.675 um leaves its row (0.40 to 1.67 um)}

test mos-row-full "an nfet filling its row is taken" -body {
    blank
    draw::mos nfet 0.6 0.40 1.27
    dict get [lindex $draw::shapes end] y2
} -result 1.67

test mos-row-bottom "a pfet starting 5 nm under its row fails" -body {
    blank
    failure {draw::mos pfet 0.6 2.215 0.42}
} -result {test_cell: pfet from y = 2.215 to 2.635 um leaves its row (2.22 to 3.68 um)}

# every slice through the recorder
foreach script [lsort [glob cells/*/*.tcl]] {
    set name [file rootname [file tail $script]]
    test slice-$name "$name passes the edge and bus rules" -body {
        source $script
        set draw::cell
    } -result $name
}

# stubs that the TDC column joins across rows
proc edge_stubs {script port edge} {
    source $script
    set found {}
    foreach shape $draw::shapes {
        dict with shape {}
        if {$layer eq "met2" && $pin eq $port && ($edge eq "bottom" ? $y1 <= 0 : $y2 >= $slice::height)} {
            lappend found [format %.3f [expr {($x1 + $x2) / 2.0}]]
        }
    }
    return $found
}

test stub-tap-flop "the tap's Y stub and the flop's D stub meet on one x" -body {
    list [edge_stubs cells/foxtdc__dlytap_1/foxtdc__dlytap_1.tcl Y bottom] \
        [edge_stubs cells/foxtdc__sampff_1/foxtdc__sampff_1.tcl D bottom]
} -result {9.690 9.690}

test stub-flop-onehot "the flop's Q stub lies on the x recorded for the one-hot slice" -body {
    list [edge_stubs cells/foxtdc__sampff_1/foxtdc__sampff_1.tcl Q top] [format %.3f $slice::flop_onehot_stub]
} -result {4.250 4.250}

test row-span-unknown "a strip of an unknown device fails" -body {
    blank
    failure {draw::strip nokit_fet 0.42 0.2 1.0}
} -result {test_cell: unknown device 'nokit_fet'}

# LEF
test lef-pins "LEF puts port shapes under PIN and other metal under OBS" -body {
    source cells/foxtdc__dlytap_1/foxtdc__dlytap_1.tcl
    set text [lef::macro]
    regexp {PIN Y\n(.*?)END Y} $text -> pin
    regexp {OBS\n(.*?)END\n} $text -> obstruction
    list [regexp {LAYER met2 ;\n.*RECT 9.620 0.000 9.760 1.870 ;} $pin] \
        [regexp {LAYER li1 ;} $obstruction] [regexp {LAYER met2} $obstruction] \
        [regexp {SIZE 10.880 BY 4.080} $text]
} -result {1 1 0 1}

test lef-missing-script "the LEF writer fails on a missing cell script" -body {
    set status [catch {exec tclsh tcl/lef.tcl cells/nokit_cell/nokit_cell.tcl build/test/nokit_cell.lef} message]
    list $status [regexp {couldn't read file "cells/nokit_cell/nokit_cell.tcl"} $message] \
        [file exists build/test/nokit_cell.lef]
} -result {1 1 0}

test lef-bad-usage "the LEF writer fails without an output path" -body {
    list [catch {exec tclsh tcl/lef.tcl -site} message] $message
} -result {1 {usage: tclsh tcl/lef.tcl CELL_SCRIPT|-site OUT.lef
       tclsh tcl/lef.tcl -array TABLE OUT.lef}}

test lef-bad-usage-array "the array's LEF writer fails without an output path" -body {
    list [catch {exec tclsh tcl/lef.tcl -array arrays/foxtdc__tdc16.place} message] $message
} -result {1 {usage: tclsh tcl/lef.tcl CELL_SCRIPT|-site OUT.lef
       tclsh tcl/lef.tcl -array TABLE OUT.lef}}
