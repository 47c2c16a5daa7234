package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. tcl table.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases table]

# messages name the table from the cases folder
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [string map [list $::cases/ ""] $message]
    }
    return "no error"
}

proc table_of {name {root ""}} {
    return [table::read [file join $::cases $name] $root]
}

proc placed {name {keys {instance x y width}}} {
    set result {}
    foreach slice [dict get [table_of $name] slices] {
        lappend result [lmap key $keys {dict get $slice $key}]
    }
    return $result
}

# normal tables
test table-normal-slices "three rows of taps, flops, a tie and welltaps lie where the widths put them" -body {
    placed normal.place {instance row column x y width}
} -result {{tap0 0 0 0.0 0.0 10.88} {tap1 0 1 10.88 0.0 10.88} {tie0 0 2 21.76 0.0 2.72}\
    {flop0 1 0 0.0 4.08 10.88} {flop1 1 1 10.88 4.08 10.88} {well0 1 2 21.76 4.08 1.36} {well1 1 3 23.12 4.08 1.36}\
    {well2 2 0 0.0 8.16 1.36} {tap2 2 1 1.36 8.16 10.88} {tap3 2 2 12.24 8.16 10.88} {well3 2 3 23.12 8.16 1.36}}

test table-normal-outline "the array is as wide as a row and three slices high" -body {
    set read [table_of normal.place]
    list [dict get $read width] [dict get $read height] [dict get $read rows]
} -result {24.48 12.24 3}

test table-normal-fields "a slice carries its line, cell and orientation" -body {
    lindex [dict get [table_of normal.place] slices] 3
} -result {line 8 row 1 column 0 instance flop0 cell foxtdc__sampff_1 orientation MX x 0.0 y 4.08 width 10.88}

test table-normal-ports "ports come in file order" -body {
    dict get [table_of normal.place] ports
} -result {{line 2 port START instance tap0 pin A} {line 18 port {H[0]} instance flop0 pin Q}\
    {line 19 port {H[1]} instance flop1 pin Q}}

test table-tdc-outline "every row of the TDC outline starts its last column at 174.08 um and ends at 184.96 um" -body {
    set read [table_of tdc.place]
    set ends {}
    foreach wanted {0 1 2} {
        set first ""
        foreach slice [dict get $read slices] {
            if {[dict get $slice row] != $wanted || [dict get $slice column] < 16} {
                continue
            }
            if {$first eq ""} {
                set first [list [dict get $slice instance] [dict get $slice x]]
            }
            set last [list [dict get $slice instance] [format %.2f [expr {[dict get $slice x] + [dict get $slice width]}]]]
        }
        lappend ends $first $last
    }
    list [dict get $read width] [llength [dict get $read slices]] $ends
} -result {184.96 64 {{tie0 174.08} {well5 184.96} {well6 174.08} {well13 184.96} {tap16 174.08} {tap16 184.96}}}

test table-tdc-ports "a port line above the repeat names an instance the repeat makes" -body {
    dict get [table_of tdc.place] ports
} -result {{line 3 port START instance tap0 pin A} {line 4 port {H[15]} instance onehot15 pin H}}

# repeats
test table-repeat-sixteen "a repeat of 15 makes tap0 to tap15, one a column" -body {
    placed repeat_sixteen.place {instance column x}
} -result {{tap0 0 0.0} {tap1 1 10.88} {tap2 2 21.76} {tap3 3 32.64} {tap4 4 43.52} {tap5 5 54.4}\
    {tap6 6 65.28} {tap7 7 76.16} {tap8 8 87.04} {tap9 9 97.92} {tap10 10 108.8} {tap11 11 119.68}\
    {tap12 12 130.56} {tap13 13 141.44} {tap14 14 152.32} {tap15 15 163.2}}

test table-repeat-pair "two columns repeated once become columns 2 and 3, named from the repeat line" -body {
    placed repeat_pair.place {instance column x line}
} -result {{a0 0 0.0 1} {a1 1 10.88 2} {a2 2 21.76 3} {a3 3 32.64 3}}

test table-repeat-again "a second repeat copies the slices the first one made" -body {
    placed repeat_again.place {instance column x line}
} -result {{t0 0 0.0 2} {t1 1 1.36 3} {t2 2 2.72 4} {t3 3 4.08 4} {t4 4 5.44 4} {t5 5 6.8 4}}

# row ends
test table-end-even "a tie beside two welltaps ends both rows at one x" -body {
    dict get [table_of end_even.place] width
} -result 13.6

test table-end-short-site "a row one site short fails" -body {
    failure {table_of end_short_site.place}
} -result {end_short_site.place:3: row 1 ends at 10.88 um, row 0 at 12.24 um}

test table-end-over-site "a row that ends one site past the others fails" -body {
    failure {table_of end_over_site.place}
} -result {end_over_site.place:4: row 1 ends at 13.6 um, row 0 at 12.24 um}

test table-end-short-first "a long row after a short one fails" -body {
    failure {table_of end_short_first.place}
} -result {end_short_first.place:3: row 1 ends at 21.76 um, row 0 at 10.88 um}

test table-end-long-first "a short row after a long one fails" -body {
    failure {table_of end_long_first.place}
} -result {end_long_first.place:3: row 1 ends at 10.88 um, row 0 at 21.76 um}

# files and cells
test table-missing-file "a missing table fails" -body {
    failure {table_of absent.place}
} -result {no placement table absent.place}

test table-error-code "errors carry the TABLE error code" -body {
    catch {table_of absent.place} message options
    dict get $options -errorcode
} -result TABLE

test table-empty "a table of comments and blank lines fails" -body {
    failure {table_of empty.place}
} -result {empty.place: the placement table holds no slice}

test table-unknown-cell "a cell without a cell script fails" -body {
    failure {table_of unknown_cell.place}
} -result {unknown_cell.place:2: unknown cell foxtdc__nand2_1 (no cells/foxtdc__nand2_1/foxtdc__nand2_1.tcl)}

test table-broken-cell "a cell script that fails under the recorder fails" -body {
    failure {table_of broken_cell.place $cases}
} -result {broken_cell.place:2: cell foxtdc__broken fails under the recorder: foxtdc__broken: unknown layer 'met7'}

test table-hollow-cell "a cell script that never begins a cell fails" -body {
    failure {table_of hollow_cell.place $cases}
} -result {hollow_cell.place:2: cell foxtdc__hollow records no width}

# places
test table-overlap "two slices in one place fail" -body {
    failure {table_of overlap.place}
} -result {overlap.place:3: row 0 column 1 already holds a1 from line 2}

test table-overlap-repeat "a repeat onto a taken place fails" -body {
    failure {table_of overlap_repeat.place}
} -result {overlap_repeat.place:3: repeat places t1 on row 0 column 1, which x1 from line 2 holds}

test table-hole "a hole in a row fails at the slice after it" -body {
    failure {table_of hole.place}
} -result {hole.place:2: row 0 has no slice in column 1}

test table-missing-row "a missing row fails at the row after it" -body {
    failure {table_of missing_row.place}
} -result {missing_row.place:2: row 1 is missing}

# orientations
test table-orientation "an orientation other than R0 or MX fails" -body {
    failure {table_of orientation.place}
} -result {orientation.place:1: orientation 'R90' is neither R0 nor MX}

test table-mixed-row "a row of two orientations fails" -body {
    failure {table_of mixed.place}
} -result {mixed.place:2: row 0 mixes R0 and MX}

test table-same-orientation "two neighbouring rows of one orientation fail" -body {
    failure {table_of same_orientation.place}
} -result {same_orientation.place:3: rows 1 and 2 are both R0, neighbouring rows must alternate}

# instance names
test table-duplicate-name "one instance name on two slices fails" -body {
    failure {table_of duplicate_name.place}
} -result {duplicate_name.place:2: instance tap0 is already placed at line 1}

test table-repeat-clash "a repeat that renumbers onto a placed name fails" -body {
    failure {table_of repeat_clash.place}
} -result {repeat_clash.place:3: repeat makes instance t2, which line 2 already places}

test table-repeat-clash-copies "a repeat that makes one name twice fails" -body {
    failure {table_of repeat_clash_copies.place}
} -result {repeat_clash_copies.place:4: repeat makes instance a2 twice}

test table-repeat-no-index "a repeat over a name without a trailing index fails" -body {
    failure {table_of repeat_no_index.place}
} -result {repeat_no_index.place:3: repeat cannot renumber tie, its name has no trailing index}

test table-repeat-nothing "a repeat over columns that hold no slice fails" -body {
    failure {table_of repeat_nothing.place}
} -result {repeat_nothing.place:2: repeat finds no slice in columns 3 to 4}

# garbled lines
test table-fields-slice "a slice line of four fields fails" -body {
    failure {table_of fields_slice.place}
} -result {fields_slice.place:1: a slice needs ROW COLUMN INSTANCE CELL ORIENTATION, found 4 fields}

test table-fields-repeat "a repeat line without its last column fails" -body {
    failure {table_of fields_repeat.place}
} -result {fields_repeat.place:2: repeat needs COUNT FROM TO, found 2 fields}

test table-fields-port "a port line without its pin fails" -body {
    failure {table_of fields_port.place}
} -result {fields_port.place:2: port needs PORT INSTANCE PIN, found 2 fields}

test table-row-garbled "a negative row fails" -body {
    failure {table_of row_garbled.place}
} -result {row_garbled.place:1: row '-1' is not a non-negative integer}

test table-column-garbled "a fractional column fails" -body {
    failure {table_of column_garbled.place}
} -result {column_garbled.place:1: column '1.5' is not a non-negative integer}

test table-count-garbled "a repeat count that is no number fails" -body {
    failure {table_of count_garbled.place}
} -result {count_garbled.place:2: count 'two' is not a non-negative integer}

test table-count-zero "a repeat count of 0 fails" -body {
    failure {table_of count_zero.place}
} -result {count_zero.place:2: repeat count 0 is under 1}

test table-backwards "a repeat from a higher to a lower column fails" -body {
    failure {table_of backwards.place}
} -result {backwards.place:3: repeat from column 1 to column 0 runs backwards}

test table-keyword "an unknown keyword fails" -body {
    failure {table_of keyword.place}
} -result {keyword.place:2: unknown keyword 'place'}

# ports
test table-port-unknown "a port on an instance the table does not make fails" -body {
    failure {table_of port_unknown.place}
} -result {port_unknown.place:1: port START names unknown instance tap9}

test table-port-pin "a port on a pin the cell does not have fails" -body {
    failure {table_of port_pin.place}
} -result {port_pin.place:2: port START names pin D, which foxtdc__dlytap_1 (tap0) does not have}

test table-port-twice "one port named twice fails" -body {
    failure {table_of port_twice.place}
} -result {port_twice.place:5: port H[0] is already given at line 3}

test table-port-supply "a port on a supply pin fails, the array labels VPWR and VGND itself" -body {
    failure {table_of port_supply.place}
} -result {port_supply.place:3: port VDD names supply pin VPWR of flop0, which the array labels as VPWR}

test table-port-same-pin "two ports on one pin fail" -body {
    failure {table_of port_same_pin.place}
} -result {port_same_pin.place:4: port BEGIN names tap0 A, which port START at line 3 labels}
