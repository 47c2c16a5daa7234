# corners of the locked limits file, read by the characteriser and the benches

source [file join [file dirname [info script]] .. tcl files.tcl]

namespace eval corners {
    variable file [file normalize [file join [file dirname [info script]] .. signoff foxtdc.limits.toml]]
    variable keys {name process vdd temp}
}

proc corners::fail {path line message} {
    return -code error -errorcode {CORNERS} "[file tail $path]:$line: $message"
}

# every [[corner]] table, as a list of dicts in file order
proc corners::read {{path ""}} {
    variable file
    variable keys
    if {$path eq ""} {
        set path $file
    }
    set lines [split [files::read $path "corner file"] \n]

    set found {}
    set corner {}
    set start 0
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend found [finish $path $start $corner]
            }
            set inside [expr {$text eq {[[corner]]}}]
            set corner {}
            set start $number
            continue
        }
        if {!$inside || $text eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            fail $path $number "cannot read '$text'"
        }
        if {$key ni $keys} {
            continue
        }
        if {[regexp {^"([^"]*)"$} $value -> inner]} {
            set value $inner
        } elseif {![string is double -strict $value]} {
            fail $path $number "$key has the value '$value'"
        }
        if {[dict exists $corner $key]} {
            fail $path $number "$key is given twice"
        }
        dict set corner $key $value
    }
    if {$inside} {
        lappend found [finish $path $start $corner]
    }
    if {![llength $found]} {
        return -code error -errorcode {CORNERS} "[file tail $path] has no \[\[corner\]\]"
    }
    set names {}
    foreach corner $found {
        if {[dict get $corner name] in $names} {
            return -code error -errorcode {CORNERS} "[file tail $path] names corner [dict get $corner name] twice"
        }
        lappend names [dict get $corner name]
    }
    return $found
}

proc corners::finish {path line corner} {
    variable keys
    foreach key $keys {
        if {![dict exists $corner $key]} {
            fail $path $line "corner has no $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        fail $path $line "corner [dict get $corner name] has process '[dict get $corner process]'"
    }
    return $corner
}

proc corners::get {name {path ""}} {
    foreach corner [read $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    return -code error -errorcode {CORNERS} "no corner named '$name'"
}

proc corners::names {{path ""}} {
    set names {}
    foreach corner [read $path] {
        lappend names [dict get $corner name]
    }
    return $names
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [join [corners::names] " "]} message]} {
        puts stderr "corners: $message"
        exit 1
    }
}
