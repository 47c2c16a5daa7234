# a small Liberty reader: groups, attributes and tables

source [file join [file dirname [info script]] .. tcl files.tcl]

namespace eval libread {}

proc libread::fail {message} {
    return -code error -errorcode {LIBREAD} $message
}

# tokens {kind text line}: word, string or one of ( ) { } : ; ,
proc libread::tokens {text} {
    set found {}
    set line 1
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set c [string index $text $i]
        if {$c eq "\n"} {
            incr line
            incr i
        } elseif {[string is space $c]} {
            incr i
        } elseif {$c eq "\\" && [string index $text [expr {$i + 1}]] eq "\n"} {
            incr line
            incr i 2
        } elseif {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
            set end [string first "*/" $text [expr {$i + 2}]]
            if {$end < 0} {
                fail "line $line: comment never ends"
            }
            incr line [regexp -all {\n} [string range $text $i $end]]
            set i [expr {$end + 2}]
        } elseif {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                fail "line $line: string never ends"
            }
            set body [string range $text [expr {$i + 1}] [expr {$end - 1}]]
            lappend found [list string [regsub -all {\\\n} $body ""] $line]
            incr line [regexp -all {\n} $body]
            set i [expr {$end + 1}]
        } elseif {[string first $c "(){}:;,"] >= 0} {
            lappend found [list $c $c $line]
            incr i
        } else {
            if {![regexp -start $i -- {\A[^\s(){}:;,"]+} $text word]} {
                fail "line $line: cannot read '$c'"
            }
            lappend found [list word $word $line]
            incr i [string length $word]
        }
    }
    return $found
}

# the whole file as one group: {type args attributes groups}, where
# attributes is a list of {name value line}
proc libread::parse {text} {
    variable stream [tokens $text]
    variable at 0
    set top [statement]
    if {[dict get $top kind] ne "group"} {
        fail "the file does not start with a group"
    }
    if {$at < [llength $stream]} {
        fail "line [lindex $stream $at 2]: text after the last group"
    }
    return [dict get $top group]
}

proc libread::next_token {} {
    variable stream
    variable at
    if {$at >= [llength $stream]} {
        fail "the file ends inside a group"
    }
    set token [lindex $stream $at]
    incr at
    return $token
}

proc libread::peek {} {
    variable stream
    variable at
    if {$at >= [llength $stream]} {
        return {end {} 0}
    }
    return [lindex $stream $at]
}

proc libread::statement {} {
    lassign [next_token] kind name line
    if {$kind ne "word"} {
        fail "line $line: expected a name, found '$name'"
    }
    lassign [next_token] kind text line
    if {$kind eq ":"} {
        set value {}
        while 1 {
            lassign [next_token] kind text line
            if {$kind eq ";"} {
                break
            }
            if {$kind ni {word string}} {
                fail "line $line: '$text' inside the value of $name"
            }
            lappend value $text
        }
        if {[llength $value] != 1} {
            fail "line $line: $name has [llength $value] values"
        }
        return [dict create kind simple name $name value [lindex $value 0] line $line]
    }
    if {$kind ne "("} {
        fail "line $line: '$text' after $name"
    }
    set arguments {}
    while 1 {
        lassign [next_token] kind text line
        if {$kind eq ")"} {
            break
        }
        if {$kind eq ","} {
            continue
        }
        if {$kind ni {word string}} {
            fail "line $line: '$text' among the arguments of $name"
        }
        lappend arguments $text
    }
    lassign [peek] kind text line
    if {$kind eq "\{"} {
        next_token
        set group [dict create type $name args $arguments attributes {} groups {}]
        while 1 {
            lassign [peek] kind text line
            if {$kind eq "\}"} {
                next_token
                break
            }
            if {$kind eq "end"} {
                fail "group $name ([join $arguments {, }]) never ends"
            }
            set inner [statement]
            if {[dict get $inner kind] eq "group"} {
                dict lappend group groups [dict get $inner group]
            } else {
                dict lappend group attributes [list [dict get $inner name] [dict get $inner value] [dict get $inner line]]
            }
        }
        return [dict create kind group group $group]
    }
    if {$kind eq ";"} {
        next_token
    }
    return [dict create kind complex name $name value $arguments line $line]
}

proc libread::read_file {path} {
    set text [files::read $path "Liberty file"]
    if {[catch {parse $text} tree]} {
        fail "[file tail $path]: $tree"
    }
    return $tree
}

proc libread::attribute {group name} {
    foreach attribute [dict get $group attributes] {
        if {[lindex $attribute 0] eq $name} {
            return [lindex $attribute 1]
        }
    }
    fail "[dict get $group type] ([join [dict get $group args] {, }]) has no $name"
}

proc libread::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc libread::child {group type name} {
    foreach child [children $group $type] {
        if {[lindex [dict get $child args] 0] eq $name} {
            return $child
        }
    }
    fail "[dict get $group type] ([join [dict get $group args] {, }]) has no $type $name"
}

proc libread::numbers {text where} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
            fail "$where holds '$word'"
        }
        lappend values $word
    }
    return $values
}

# a table group as {index_1 index_2 rows}
proc libread::table {group} {
    set where "[dict get $group type] table"
    set index_1 [numbers [join [attribute $group index_1]] "$where index_1"]
    set index_2 [numbers [join [attribute $group index_2]] "$where index_2"]
    foreach index [list $index_1 $index_2] {
        for {set i 1} {$i < [llength $index]} {incr i} {
            if {[lindex $index $i] <= [lindex $index [expr {$i - 1}]]} {
                fail "$where has an index that does not rise: [join $index {, }]"
            }
        }
    }
    set rows {}
    foreach row [attribute $group values] {
        set values [numbers $row "$where values"]
        if {[llength $values] != [llength $index_2]} {
            fail "$where has a row of [llength $values] for [llength $index_2] columns"
        }
        lappend rows $values
    }
    if {[llength $rows] != [llength $index_1]} {
        fail "$where has [llength $rows] rows for [llength $index_1] indexes"
    }
    return [list $index_1 $index_2 $rows]
}

# bilinear interpolation inside the table; a point outside fails
proc libread::interpolate {table x y} {
    lassign $table index_1 index_2 rows
    lassign [bracket $index_1 $x] i fx
    lassign [bracket $index_2 $y] j fy
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $fx) * ((1 - $fy) * $a + $fy * $b) + $fx * ((1 - $fy) * $c + $fy * $d)}]
}

proc libread::bracket {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1} {
        fail "an index of one point cannot be interpolated"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        fail "[format %.4g $value] lies outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $last} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index [expr {$i + 1}]]
        if {$value <= $high} {
            return [list $i [expr {double($value - $low) / ($high - $low)}]]
        }
    }
    return [list [expr {$last - 1}] 1.0]
}
