source [file join [file dirname [info script]] files.tcl]
if {![info exists ::slice::height]} {
    source [file join [file dirname [info script]] .. tech slice.tcl]
}

namespace eval table {
    variable here [file dirname [file normalize [info script]]]
    variable repository [file dirname $here]
    variable cells [dict create]
    variable orientations {R0 MX}
}

proc table::fail {path line message} {
    if {$line eq ""} {
        return -code error -errorcode {TABLE} "$path: $message"
    }
    return -code error -errorcode {TABLE} "$path:$line: $message"
}

proc table::nm {value} {
    return [expr {5 * round($value * 200.0)}]
}

proc table::um {value} {
    return [expr {$value / 1000.0}]
}

# the recorder runs in a child interpreter, because the painter keeps its
# own backend namespace in the main one
proc table::cell {path line root name} {
    variable here
    variable cells
    set script [file normalize [file join $root cells $name $name.tcl]]
    if {[dict exists $cells $script]} {
        return [dict get $cells $script]
    }
    if {![file isfile $script]} {
        fail $path $line "unknown cell $name (no cells/$name/$name.tcl)"
    }

    set child [interp create]
    set failed [catch {
        interp eval $child [list source [file join $here lef.tcl]]
        interp eval $child [list source $script]
        set width [interp eval $child {set backend::width}]
        set ports [interp eval $child {set draw::ports}]
    } message]
    interp delete $child
    if {$failed} {
        fail $path $line "cell $name fails under the recorder: $message"
    }
    if {![string is double -strict $width] || $width <= 0} {
        fail $path $line "cell $name records no width"
    }

    set record [dict create width [nm $width] ports [dict keys $ports]]
    dict set cells $script $record
    return $record
}

proc table::whole {path line what value} {
    if {![regexp {^[0-9]+$} $value]} {
        fail $path $line "$what '$value' is not a non-negative integer"
    }
    scan $value %d number
    return $number
}

proc table::read {path {root ""}} {
    variable repository
    variable orientations
    if {$root eq ""} {
        set root $repository
    }

    if {[catch {files::read $path "placement table"} text]} {
        return -code error -errorcode {TABLE} $text
    }

    # slices by read order, places by row and column, lines by instance
    set slices {}
    set places [dict create]
    set names [dict create]
    set port_lines {}
    foreach {number text_line} [files::lines $text] {
        set fields [regexp -all -inline {\S+} $text_line]
        set keyword [lindex $fields 0]

        if {$keyword eq "port"} {
            if {[llength $fields] != 4} {
                fail $path $number "port needs PORT INSTANCE PIN, found [expr {[llength $fields] - 1}] fields"
            }
            lassign $fields - port instance pin
            lappend port_lines [dict create line $number port $port instance $instance pin $pin]
            continue
        }

        if {$keyword eq "repeat"} {
            if {[llength $fields] != 4} {
                fail $path $number "repeat needs COUNT FROM TO, found [expr {[llength $fields] - 1}] fields"
            }
            set count [whole $path $number count [lindex $fields 1]]
            set from [whole $path $number "first column" [lindex $fields 2]]
            set to [whole $path $number "last column" [lindex $fields 3]]
            if {$count < 1} {
                fail $path $number "repeat count $count is under 1"
            }
            if {$from > $to} {
                fail $path $number "repeat from column $from to column $to runs backwards"
            }
            set span [expr {$to - $from + 1}]

            set sources {}
            foreach slice $slices {
                set column [dict get $slice column]
                if {$column < $from || $column > $to} {
                    continue
                }
                if {![regexp {^(.*?)([0-9]+)$} [dict get $slice instance] -> prefix index]} {
                    fail $path $number "repeat cannot renumber [dict get $slice instance], its name has no trailing index"
                }
                scan $index %d index
                lappend sources [list $slice $prefix $index]
            }
            if {![llength $sources]} {
                fail $path $number "repeat finds no slice in columns $from to $to"
            }

            set copies {}
            for {set k 1} {$k <= $count} {incr k} {
                foreach source $sources {
                    lassign $source slice prefix index
                    set row [dict get $slice row]
                    set column [expr {[dict get $slice column] + $k * $span}]
                    set instance $prefix[expr {$index + $k * $span}]
                    if {[dict exists $places "$row $column"]} {
                        set holder [dict get $places "$row $column"]
                        fail $path $number "repeat places $instance on row $row column $column, which $holder from line [dict get $names $holder] holds"
                    }
                    if {[dict exists $names $instance]} {
                        if {[dict get $names $instance] == $number} {
                            fail $path $number "repeat makes instance $instance twice"
                        }
                        fail $path $number "repeat makes instance $instance, which line [dict get $names $instance] already places"
                    }
                    dict set places "$row $column" $instance
                    dict set names $instance $number
                    lappend copies [dict merge $slice [dict create line $number column $column instance $instance]]
                }
            }
            lappend slices {*}$copies
            continue
        }

        # slice line
        if {[regexp {^[A-Za-z_]} $keyword]} {
            fail $path $number "unknown keyword '$keyword'"
        }
        if {[llength $fields] != 5} {
            fail $path $number "a slice needs ROW COLUMN INSTANCE CELL ORIENTATION, found [llength $fields] fields"
        }
        lassign $fields row column instance name orientation
        set row [whole $path $number row $row]
        set column [whole $path $number column $column]
        if {$orientation ni $orientations} {
            fail $path $number "orientation '$orientation' is neither R0 nor MX"
        }
        if {[dict exists $names $instance]} {
            fail $path $number "instance $instance is already placed at line [dict get $names $instance]"
        }
        if {[dict exists $places "$row $column"]} {
            set holder [dict get $places "$row $column"]
            fail $path $number "row $row column $column already holds $holder from line [dict get $names $holder]"
        }
        cell $path $number $root $name
        dict set places "$row $column" $instance
        dict set names $instance $number
        lappend slices [dict create line $number row $row column $column \
            instance $instance cell $name orientation $orientation]
    }

    if {![llength $slices]} {
        fail $path "" "the placement table holds no slice"
    }

    # rows in order, each from column 0 without a hole
    set by_row [dict create]
    foreach slice [lsort -command table::by_place $slices] {
        dict lappend by_row [dict get $slice row] $slice
    }
    set placed {}
    set expected_row 0
    set previous ""
    set array_end ""
    set height [nm $slice::height]
    foreach row [lsort -integer [dict keys $by_row]] {
        set row_slices [dict get $by_row $row]
        set first [lindex $row_slices 0]
        if {$row != $expected_row} {
            fail $path [dict get $first line] "row $expected_row is missing"
        }
        incr expected_row

        set expected_column 0
        foreach slice $row_slices {
            if {[dict get $slice column] != $expected_column} {
                fail $path [dict get $slice line] "row $row has no slice in column $expected_column"
            }
            incr expected_column
        }

        set orientation [dict get $first orientation]
        foreach slice $row_slices {
            if {[dict get $slice orientation] ne $orientation} {
                fail $path [dict get $slice line] "row $row mixes $orientation and [dict get $slice orientation]"
            }
        }
        if {$orientation eq $previous} {
            fail $path [dict get $first line] "rows [expr {$row - 1}] and $row are both $orientation, neighbouring rows must alternate"
        }
        set previous $orientation

        set x 0
        foreach slice $row_slices {
            set width [dict get [cell $path [dict get $slice line] $root [dict get $slice cell]] width]
            dict set slice x [um $x]
            dict set slice y [um [expr {$row * $height}]]
            dict set slice width [um $width]
            lappend placed $slice
            incr x $width
        }
        if {$array_end eq ""} {
            set array_end $x
        } elseif {$x != $array_end} {
            fail $path [dict get [lindex $row_slices end] line] "row $row ends at [um $x] um, row 0 at [um $array_end] um"
        }
    }
    set rows $expected_row

    # ports, once every instance is known
    set instances [dict create]
    foreach slice $placed {
        dict set instances [dict get $slice instance] $slice
    }
    set ports {}
    set port_names [dict create]
    set labelled [dict create]
    foreach entry $port_lines {
        foreach key {line port instance pin} {
            set $key [dict get $entry $key]
        }
        if {[dict exists $port_names $port]} {
            fail $path $line "port $port is already given at line [dict get $port_names $port]"
        }
        if {![dict exists $instances $instance]} {
            fail $path $line "port $port names unknown instance $instance"
        }
        set name [dict get $instances $instance cell]
        if {$pin ni [dict get [cell $path $line $root $name] ports]} {
            fail $path $line "port $port names pin $pin, which $name ($instance) does not have"
        }

        # the tiler labels the supplies itself, and two names on one pin short
        if {$pin in {VPWR VGND}} {
            fail $path $line "port $port names supply pin $pin of $instance, which the array labels as $pin"
        }
        if {[dict exists $labelled $instance/$pin]} {
            set other [dict get $labelled $instance/$pin]
            fail $path $line "port $port names $instance $pin, which port $other at line [dict get $port_names $other] labels"
        }
        dict set labelled $instance/$pin $port
        dict set port_names $port $line
        lappend ports $entry
    }

    return [dict create file $path width [um $array_end] height [um [expr {$rows * $height}]] \
        rows $rows slices $placed ports $ports]
}

proc table::by_place {a b} {
    foreach key {row column} {
        set difference [expr {[dict get $a $key] - [dict get $b $key]}]
        if {$difference} {
            return $difference
        }
    }
    return 0
}

# a box of a slice in array coordinates: MX turns the slice upside down in
# its row, so its top edge lies on the row's bottom
proc table::transform {slice x1 y1 x2 y2} {
    set x [dict get $slice x]
    set y [dict get $slice y]
    if {[dict get $slice orientation] eq "MX"} {
        return [list [expr {$x + $x1}] [expr {$y + $slice::height - $y2}] [expr {$x + $x2}] [expr {$y + $slice::height - $y1}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}
