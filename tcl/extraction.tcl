#!/usr/bin/env tclsh
# the part of the sign-off configuration that signoff extract reads:
#   tclsh tcl/extraction.tcl CONFIG OUT

source [file join [file dirname [info script]] files.tcl]

namespace eval extraction {
    # tables that name the cells, their layouts and schematics, and the
    # simulator set-up; benches, spec rows, faults, corners and the routed
    # block do not reach an extracted netlist
    variable tables {library cell vars spice}
}

proc extraction::fail {message} {
    return -code error -errorcode {EXTRACTION} $message
}

# the kept lines of a configuration and of every file it includes, each file
# under a line naming it; keys before the first table are kept too, and an
# include is read from the project's root, as signoff reads it
proc extraction::part {path {seen {}}} {
    variable tables
    set name [file tail $path]
    if {$path in $seen} {
        fail "$name includes itself"
    }
    lappend seen $path
    set text [files::read $path "configuration"]
    set kept [list "# $name"]
    set includes {}
    set table ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set body [string trim $line]
        if {$body eq "" || [string index $body 0] eq "#"} {
            continue
        }
        if {[string index $body 0] eq "\["} {
            if {![regexp {^\[\[([A-Za-z_][A-Za-z0-9_.-]*)\]\]\s*(#.*)?$} $body -> table]
                    && ![regexp {^\[([A-Za-z_][A-Za-z0-9_.-]*)\]\s*(#.*)?$} $body -> table]} {
                if {[regexp {^\[\[?[A-Za-z_]} $body]} {
                    fail "$name:$number: cannot read the table line '$body'"
                }
                # an element of an array that runs over several lines
                if {$table eq "" || $table in $tables} {
                    lappend kept $body
                }
                continue
            }
            if {$table in $tables} {
                lappend kept $body
            }
            continue
        }
        if {$table eq ""} {
            if {[regexp {^include\s*=\s*"([^"]+)"\s*(#.*)?$} $body -> included]} {
                lappend includes $included
            } elseif {[string match include* $body]} {
                fail "$name:$number: cannot read the include line '$body'"
            }
        }
        if {$table eq "" || $table in $tables} {
            lappend kept $body
        }
    }
    foreach included $includes {
        lappend kept {*}[split [part $included $seen] \n]
    }
    return [join $kept \n]
}

# write text to path only where it differs, so that make sees a change only
# when the content changed
proc extraction::update {path text} {
    if {[file exists $path] && ![catch {files::read $path "extraction part"} old] && $old eq $text} {
        return 0
    }
    files::write $path $text
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/extraction.tcl CONFIG OUT"
        exit 2
    }
    lassign $argv config out
    if {[catch {extraction::update $out [extraction::part $config]\n} message]} {
        puts stderr "extraction: $message"
        exit 1
    }
}
