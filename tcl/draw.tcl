source [file join [file dirname [info script]] .. tech slice.tcl]

namespace eval draw {
    variable cell ""
    variable width 0
    variable ports {}
    variable shapes {}
    variable labels {}

    variable metals {li1 met1 met2}
    variable layers {
        nwell ndiff pdiff ptap ntap poly nfet pfet pfethvt
        li1 met1 met2
        ndiffc pdiffc ptapc ntapc polycont mcon via1
    }
    variable contacts {
        ndiffc 0.17 pdiffc 0.17 ptapc 0.17 ntapc 0.17 polycont 0.17
        mcon 0.17 via1 0.26
    }
    variable masks {nsdm psdm hvtp}
}

proc draw::fail {message} {
    variable cell
    return -code error -errorcode {DRAW} "$cell: $message"
}

proc draw::nm {value} {
    return [expr {round($value * 1000.0)}]
}

proc draw::where {x1 y1 x2 y2} {
    return [format "(%.3f %.3f) (%.3f %.3f)" $x1 $y1 $x2 $y2]
}

proc draw::check_grid {args} {
    foreach value $args {
        if {![string is double -strict $value]} {
            fail "coordinate '$value' is not a number"
        }
        set steps [expr {$value / $slice::grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail "coordinate $value um is off the [format %g $slice::grid] um grid"
        }
    }
}

proc draw::check_box {layer x1 y1 x2 y2} {
    variable layers
    if {$layer ni $layers} {
        fail "unknown layer '$layer'"
    }
    check_grid $x1 $y1 $x2 $y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty $layer box [where $x1 $y1 $x2 $y2]"
    }
}

# cell
proc draw::begin {name cell_width port_list} {
    variable cell $name
    variable width $cell_width
    variable ports {}
    variable shapes {}
    variable labels {}

    check_grid $cell_width
    set sites [expr {$cell_width / $slice::site_width}]
    if {$cell_width <= 0 || abs($sites - round($sites)) > 1e-6} {
        fail "width $cell_width um is not a whole multiple of the site width $slice::site_width um"
    }
    foreach {port direction} $port_list {
        if {$direction ni {input output inout}} {
            fail "port $port has direction '$direction'"
        }
        lappend ports $port $direction
    }
    lappend ports VPWR power VGND ground
    backend::begin $name $cell_width
}

proc draw::end {} {
    variable cell
    variable ports
    variable shapes
    variable labels

    foreach {port direction} $ports {
        set count 0
        foreach shape $shapes {
            if {[dict get $shape pin] eq $port} {
                incr count
            }
        }
        if {$count == 0} {
            fail "pin $port has no shape"
        }
        set count 0
        foreach label $labels {
            if {[lindex $label 0] eq $port} {
                incr count
            }
        }
        if {$count != 1} {
            fail "pin $port carries $count labels, it needs exactly one"
        }
    }
    check_edges
    check_bus
    backend::end
}

# met2 at the top and bottom edges must be bus or stub, so two rows
# at any site offset meet strap to strap and stub to stub
proc draw::check_bus {} {
    variable shapes
    set height $slice::height
    set site [nm $slice::site_width]
    foreach shape $shapes {
        dict with shape {}
        if {$layer ne "met2" || ($y1 > 0 && $y2 < $height)} {
            continue
        }
        set centre [expr {([nm $x1] + [nm $x2]) / 2 % $site}]
        set wide [expr {[nm $x2] - [nm $x1]}]
        switch -- $pin {
            VGND { set allowed [list [nm $slice::vgnd_track]] }
            VPWR { set allowed [list [nm $slice::vpwr_track]] }
            default {
                set allowed {}
                foreach track $slice::stub_tracks {
                    lappend allowed [nm $track]
                }
            }
        }
        if {$wide != [nm $slice::bus_width] || ([nm $x1] + [nm $x2]) % 2 || $centre ni $allowed} {
            fail "met2 box [where $x1 $y1 $x2 $y2] of [expr {$pin eq "" ? "no pin" : $pin}] reaches the top or bottom edge off its track"
        }
    }
}

proc draw::check_edges {} {
    variable width
    variable shapes
    variable metals
    set height $slice::height
    foreach shape $shapes {
        dict with shape {}
        if {$layer ni $metals} {
            continue
        }
        set reaches [expr {$x1 <= 0 || $x2 >= $width || $y1 <= 0 || $y2 >= $height}]
        if {$reaches} {
            if {$pin eq ""} {
                fail "$layer box [where $x1 $y1 $x2 $y2] reaches the edge and is no pin shape"
            }
            continue
        }
        set space [dict get $slice::edge_spacing $layer]
        set gaps [list $x1 [expr {$width - $x2}]]
        if {$layer eq "met2"} {
            lappend gaps $y1 [expr {$height - $y2}]
        }
        foreach gap $gaps {
            if {[nm $gap] < [nm $space]} {
                fail "$layer box [where $x1 $y1 $x2 $y2] is [format %.3f $gap] um from an edge, under the $space um spacing"
            }
        }
    }
}

# shapes
proc draw::rect {layer x1 y1 x2 y2 args} {
    variable shapes
    set pin ""
    foreach {option value} $args {
        switch -- $option {
            -pin { set pin $value }
            default { fail "rect: unknown option '$option'" }
        }
    }
    check_box $layer $x1 $y1 $x2 $y2
    foreach name {x1 y1 x2 y2} {
        set $name [expr {[nm [set $name]] / 1000.0}]
    }
    if {$pin ne ""} {
        check_port $pin
    }
    lappend shapes [dict create layer $layer x1 $x1 y1 $y1 x2 $x2 y2 $y2 pin $pin]
    backend::box $layer $x1 $y1 $x2 $y2
}

proc draw::check_port {name} {
    variable ports
    if {![dict exists $ports $name]} {
        fail "'$name' is no port of the cell"
    }
}

proc draw::contact {type xc yc} {
    variable contacts
    if {![dict exists $contacts $type]} {
        fail "unknown contact '$type'"
    }
    set half [expr {[dict get $contacts $type] / 2.0}]
    rect $type [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# one labelled shape a port; other shapes of the port go through rect -pin
proc draw::pin {name layer x1 y1 x2 y2} {
    variable labels
    variable metals
    if {$layer ni $metals} {
        fail "pin $name on '$layer', which is no metal"
    }
    rect $layer $x1 $y1 $x2 $y2 -pin $name
    lappend labels [list $name $layer $x1 $y1 $x2 $y2]
    backend::label $name $layer $x1 $y1 $x2 $y2
}

# gate over diffusion from y to y + w, poly end caps included
proc draw::mos {type x y w} {
    array set row {nfet {nfet_low nfet_high} pfet {pfet_low pfet_high} pfethvt {pfet_low pfet_high}}
    if {![info exists row($type)]} {
        fail "unknown device '$type'"
    }
    if {[nm $w] < [nm $slice::min_width]} {
        fail "$type W = $w um is under $slice::min_width um"
    }
    lassign $row($type) low high
    set top [expr {$y + $w}]
    if {[nm $y] < [nm [set slice::$low]] || [nm $top] > [nm [set slice::$high]]} {
        fail "$type from y = $y to [format %.3f $top] um leaves its row\
            ([set slice::$low] to [set slice::$high] um)"
    }
    set length $slice::gate_length
    set endcap 0.13
    rect poly $x [expr {$y - $endcap}] [expr {$x + $length}] [expr {$top + $endcap}]
    rect $type $x $y [expr {$x + $length}] $top
}

proc draw::hint {mask x1 y1 x2 y2} {
    variable masks
    if {$mask ni $masks} {
        fail "unknown mask '$mask'"
    }
    check_grid $x1 $y1 $x2 $y2
    backend::hint $mask $x1 $y1 $x2 $y2
}

# template
proc draw::rails {} {
    variable width
    set height $slice::height
    set half_rail [expr {$slice::rail_width / 2.0}]
    set half_li [expr {$slice::rail_li_width / 2.0}]

    rect li1 0 -$half_li $width $half_li -pin VGND
    rect li1 0 [expr {$height - $half_li}] $width [expr {$height + $half_li}] -pin VPWR
    pin VGND met1 0 -$half_rail $width $half_rail
    pin VPWR met1 0 [expr {$height - $half_rail}] $width [expr {$height + $half_rail}]
}

proc draw::bus {{groups {0}}} {
    set height $slice::height
    set half [expr {$slice::bus_width / 2.0}]
    set half_pad [expr {$slice::pad_width / 2.0}]
    set half_rail [expr {$slice::rail_width / 2.0}]

    foreach group $groups {
        set origin [expr {$group * $slice::site_width}]
        foreach {net track} [list VGND $slice::vgnd_track VPWR $slice::vpwr_track] {
            set x [expr {$origin + $track}]
            rect met2 [expr {$x - $half}] 0 [expr {$x + $half}] $height -pin $net

            # via pad and met1 tab, mirrored for VPWR
            if {$net eq "VGND"} {
                set low $slice::pad_low
                set high $slice::pad_high
                set tab_low $half_rail
            } else {
                set low [expr {$height - $slice::pad_high}]
                set high [expr {$height - $slice::pad_low}]
                set tab_low $low
            }
            set tab_high [expr {$net eq "VGND" ? $high : $height - $half_rail}]
            rect met2 [expr {$x - $half_pad}] $low [expr {$x + $half_pad}] $high -pin $net
            rect met1 [expr {$x - $half_pad}] $tab_low [expr {$x + $half_pad}] $tab_high -pin $net
            contact via1 $x [expr {($low + $high) / 2.0}]
        }
    }
}

proc draw::taps {} {
    variable width
    set height $slice::height
    set half [expr {$slice::tap_half}]

    rect ptap 0 -$half $width $half
    rect ntap 0 [expr {$height - $half}] $width [expr {$height + $half}]
    for {set x $slice::tap_contact_start} {$x < $width} {set x [expr {$x + $slice::tap_contact_step}]} {
        contact ptapc $x 0
        contact mcon $x 0
        contact ntapc $x $height
        contact mcon $x $height
    }
}

proc draw::bands {} {
    variable width
    set height $slice::height
    set side $slice::implant_over_side
    set tap $slice::tap_implant_half
    set edge $slice::well_edge
    set left [expr {-$side}]
    set right [expr {$width + $side}]

    rect nwell -$slice::well_over_side $edge [expr {$width + $slice::well_over_side}] \
        [expr {$height + $slice::well_over_top}]
    hint psdm $left -$tap $right $tap
    hint nsdm $left $tap $right $edge
    hint psdm $left $edge $right [expr {$height - $tap}]
    hint nsdm $left [expr {$height - $tap}] $right [expr {$height + $tap}]
}

proc draw::template {{groups {0}}} {
    rails
    bus $groups
    taps
    bands
}

# devices and their contacts
proc draw::cuts {type xc low high} {
    set usable [expr {$high - $low - 0.08}]
    set count [expr {max(1, int(($usable - 0.17) / 0.34 + 1e-9) + 1)}]
    set middle [expr {($low + $high) / 2.0}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        set yc [expr {$middle + ($k - ($count - 1) / 2.0) * 0.34}]
        contact $type $xc $yc
        lappend centres $yc
    }
    return [list [expr {[lindex $centres 0] - 0.085}] [expr {[lindex $centres end] + 0.085}]]
}

proc draw::mcon_pad {xc yc args} {
    contact mcon $xc $yc
    rect met1 [expr {$xc - 0.145}] [expr {$yc - 0.115}] [expr {$xc + 0.145}] [expr {$yc + 0.115}] {*}$args
}

proc draw::via_pad {xc yc args} {
    contact via1 $xc $yc
    rect met1 [expr {$xc - 0.16}] [expr {$yc - 0.13}] [expr {$xc + 0.16}] [expr {$yc + 0.13}] {*}$args
    rect met2 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}] {*}$args
}

proc draw::poly_contact {xc yc} {
    contact polycont $xc $yc
    rect poly [expr {$xc - 0.165}] [expr {$yc - 0.135}] [expr {$xc + 0.165}] [expr {$yc + 0.135}]
    rect li1 [expr {$xc - 0.165}] [expr {$yc - 0.085}] [expr {$xc + 0.165}] [expr {$yc + 0.085}]
}

# one gate with contacted source (left, to its rail) and drain (right)
proc draw::half {type xg w {source_rail 1}} {
    set height $slice::height
    if {$type eq "nfet"} {
        set diffusion ndiff
        set cut ndiffc
        set low $slice::nfet_low
        set high [expr {$low + $w}]
    } else {
        set diffusion pdiff
        set cut pdiffc
        set high $slice::pfet_high
        set low [expr {$high - $w}]
    }
    set source [expr {$xg - 0.14}]
    set drain [expr {$xg + 0.29}]
    rect $diffusion [expr {$xg - 0.285}] $low [expr {$xg + 0.435}] $high
    mos $type $xg $low $w

    set span [cuts $cut $source $low $high]
    if {$source_rail} {
        if {$type eq "nfet"} {
            rect li1 [expr {$source - 0.085}] 0.1 [expr {$source + 0.085}] [expr {[lindex $span 1] + 0.08}]
        } else {
            rect li1 [expr {$source - 0.085}] [expr {[lindex $span 0] - 0.08}] [expr {$source + 0.085}] [expr {$height - 0.1}]
        }
    }
    return [cuts $cut $drain $low $high]
}

# poly contact in the channel left of a gate, bridged to it
proc draw::gate_contact {xg yc} {
    set xc [expr {$xg - 0.25}]
    poly_contact $xc $yc
    rect poly [expr {$xc + 0.165}] [expr {$yc - 0.135}] $xg [expr {$yc + 0.135}]
    return $xc
}

# inverter column: gate poly from the nfet to the pfet, drain strip joined
proc draw::inverter {xg wn wp {ptype pfet}} {
    set n_span [half nfet $xg $wn]
    set p_span [half $ptype $xg $wp]
    set drain [expr {$xg + 0.29}]
    rect poly $xg [expr {$slice::nfet_low + $wn}] [expr {$xg + 0.15}] [expr {$slice::pfet_high - $wp}]
    rect li1 [expr {$drain - 0.085}] [expr {[lindex $n_span 0] - 0.08}] \
        [expr {$drain + 0.085}] [expr {[lindex $p_span 1] + 0.08}]
    return $drain
}

# devices in strips: rows, diffusion, gates and contact slots by centre x
proc draw::row_span {type w} {
    switch -- $type {
        nfet { return [list $slice::nfet_low [expr {$slice::nfet_low + $w}]] }
        pfet - pfethvt { return [list [expr {$slice::pfet_high - $w}] $slice::pfet_high] }
        default { fail "unknown device '$type'" }
    }
}

proc draw::strip {type w x1 x2} {
    lassign [row_span $type $w] low high
    rect [expr {$type eq "nfet" ? "ndiff" : "pdiff"}] $x1 $low $x2 $high
}

proc draw::gate {type xc w} {
    lassign [row_span $type $w] low high
    mos $type [expr {$xc - $slice::gate_length / 2.0}] $low $w
}

# diffusion contact; reach is rail, a y the li1 runs on to, or empty
proc draw::slot {type xc w {reach ""}} {
    lassign [row_span $type $w] low high
    set span [cuts [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}] $xc $low $high]
    set bottom [expr {[lindex $span 0] - 0.08}]
    set top [expr {[lindex $span 1] + 0.08}]
    if {$reach eq "rail"} {
        if {$type eq "nfet"} {
            set bottom 0.1
        } else {
            set top [expr {$slice::height - 0.1}]
        }
    } elseif {$reach ne ""} {
        set bottom [expr {min($bottom, $reach - 0.085)}]
        set top [expr {max($top, $reach + 0.085)}]
    }
    rect li1 [expr {$xc - 0.085}] $bottom [expr {$xc + 0.085}] $top
}

# poly contact with its poly and li1 long in y, to fit between columns
proc draw::gate_pad {xc yc} {
    contact polycont $xc $yc
    rect poly [expr {$xc - 0.135}] [expr {$yc - 0.165}] [expr {$xc + 0.135}] [expr {$yc + 0.165}]
    rect li1 [expr {$xc - 0.085}] [expr {$yc - 0.165}] [expr {$xc + 0.085}] [expr {$yc + 0.165}]
}

proc draw::li1_column {xc y1 y2} {
    rect li1 [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
}

proc draw::met1_line {y x1 x2 args} {
    rect met1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}] {*}$args
}
