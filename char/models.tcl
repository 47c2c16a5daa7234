#!/usr/bin/env tclsh
# the kit's model library cut down to the devices of the extracted slices:
# tclsh char/models.tcl OUT NETLIST...

source [file join [file dirname [info script]] spice.tcl]

namespace eval models {
    # elements that an extracted netlist may hold besides subcircuit calls
    variable passive {c r}
}

proc models::fail {message} {
    return -code error -errorcode {MODELS} $message
}

# statements with their continuation lines, as a flat list of line number,
# statement joined into one line, and its text as it stands; a comment may
# stand between a statement and its continuation, so comments are left out
proc models::statements {text where} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r"]
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {![llength $result]} {
                fail "$where:$number: a continuation with no statement before it"
            }
            lset result end-1 "[lindex $result end-1] $rest"
            lset result end "[lindex $result end]\n$line"
            continue
        }
        lappend result $number $line $line
    }
    return $result
}

# the subcircuits that extracted netlists call and do not define
proc models::devices {netlists} {
    variable passive
    set called {}
    set defined {}
    foreach path $netlists {
        set text [files::read $path "extracted netlist"]
        foreach {number line -} [statements $text [file tail $path]] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                lappend defined [lindex $words 1]
            } elseif {$first in {.ends .end}} {
                continue
            } elseif {[string index $first 0] eq "x"} {
                set names [lsearch -all -inline -not [lrange $words 1 end] *=*]
                if {[llength $names] < 2} {
                    fail "[file tail $path]:$number: no subcircuit named in '$line'"
                }
                lappend called [lindex $names end]
            } elseif {[string index $first 0] ni $passive} {
                fail "[file tail $path]:$number: unparsed line '$line'"
            }
        }
    }
    set devices {}
    foreach name [lsort -unique $called] {
        if {$name ni $defined} {
            lappend devices $name
        }
    }
    return $devices
}

# the lines of one .lib section of the kit's library
proc models::section {text process path} {
    set lines {}
    set inside 0
    foreach {number line original} [statements $text [file tail $path]] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process} {
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            return $lines
        }
        lappend lines $number $line $original
    }
    if {$inside} {
        fail "[file tail $path]: section $process has no .endl"
    }
    fail "[file tail $path]: no section $process"
}

# the file that an .include line names, from the folder of the file it is in
proc models::included {line folder place} {
    if {![regexp -nocase {^\s*\.inc(lude)?\s+"?([^"\s]+)"?\s*$} $line -> - name]} {
        fail "$place: unreadable include '$line'"
    }
    set path [file normalize [file join $folder $name]]
    if {![file readable $path]} {
        fail "$place: no kit file $path"
    }
    return $path
}

# a kit file, or the lines of a section, with every definition of a device
# other than those wanted left out and every include read in its place;
# found collects the devices met
proc models::trim {lines folder where wanted foundName} {
    upvar 1 $foundName found
    set kept {}
    set block ""
    foreach {number line original} $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        set place "$where:$number"
        if {$block ne ""} {
            if {$first eq ".subckt"} {
                fail "$place: .subckt inside [lindex $block 0]"
            }
            if {$first eq ".ends"} {
                set name [lindex $words 1]
                if {$name ne "" && $name ne [lindex $block 0]} {
                    fail "$place: .ends $name closes [lindex $block 0]"
                }
                if {[lindex $block 1]} {
                    lappend kept $original
                }
                set block ""
            } elseif {[lindex $block 1]} {
                lappend kept $original
            }
            continue
        }
        switch -- $first {
            .param - .option - .options {
                lappend kept $original
            }
            .inc - .include {
                set path [included $line $folder $place]
                set text [files::read $path "kit file"]
                lappend kept "* [file tail $path]"
                lappend kept {*}[trim [statements $text [file tail $path]] [file dirname $path] [file tail $path] $wanted found]
            }
            .subckt - .model {
                set name [lindex $words 1]
                set keep [expr {$name in $wanted}]
                if {$keep} {
                    if {[dict exists $found $name]} {
                        fail "$place: $name is defined again, first in [dict get $found $name]"
                    }
                    dict set found $name $place
                    lappend kept $original
                }
                if {$first eq ".subckt"} {
                    set block [list $name $keep]
                }
            }
            default {
                fail "$place: unparsed line '$line'"
            }
        }
    }
    if {$block ne ""} {
        fail "$where: .subckt [lindex $block 0] has no .ends"
    }
    return $kept
}

# one section a process of the corners, each holding the devices named
proc models::library {library processes devices} {
    set text [files::read $library "kit model library"]
    set out [list "* [file tail $library] of the kit, holding only [join $devices {, }]"]
    foreach process $processes {
        set found {}
        set lines [trim [section $text $process $library] [file dirname $library] "[file tail $library] $process" $devices found]
        foreach device $devices {
            if {![dict exists $found $device]} {
                fail "[file tail $library] $process: no device $device"
            }
        }
        lappend out "" ".lib $process" {*}$lines ".endl $process"
    }
    return [join $out \n]\n
}

proc models::write {out netlists} {
    set devices [devices $netlists]
    if {![llength $devices]} {
        fail "the netlists call no device"
    }
    set processes {}
    foreach corner [corners::read] {
        lappend processes [dict get $corner process]
    }
    set library [file join [spice::pdk_root] sky130A libs.tech combined sky130.lib.spice]
    files::write $out [library $library [lsort -unique $processes] $devices]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/models.tcl OUT NETLIST..."
        exit 2
    }
    if {[catch {models::write [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "models: $message"
        exit 1
    }
}
