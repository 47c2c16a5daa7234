# ngspice runs of the characteriser and the benches

source [file join [file dirname [info script]] .. tech corners.tcl]
source [file join [file dirname [info script]] .. tcl files.tcl]

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable options "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1"
    variable max_step 5e-12
    variable init {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set ngbehavior=hsa"
        "set numdgt=10"
    }
    variable sessions
    variable errors {
        {^\s*(Error|ERROR|Fatal|FATAL)\b}
        {^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^Undefined parameter}
        {Unable to open input file}
        {could not find a valid modelname}
        {^Too (few|many) parameters for subcircuit}
        {singular matrix}
        {is not available or has zero length}
        {^\s*Warning: .*not found}
    }
}

proc spice::fail {message} {
    return -code error -errorcode {SPICE} $message
}

proc spice::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
        fail "PDK_ROOT does not hold sky130A"
    }
    return $env(PDK_ROOT)
}

# model library, temperature and supply of a corner; the kit's own library
# unless another is named
proc spice::header {corner {models ""}} {
    variable options
    if {$models eq ""} {
        set models [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    }
    if {![file readable $models]} {
        fail "no model library $models"
    }
    set lines {}
    lappend lines ".lib $models [dict get $corner process]"
    lappend lines ".option seed=1 $options"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# the kit's library cut down to the slices' devices, written by char/models.tcl
proc spice::models {} {
    variable root
    set path [file join $root build models foxtdc.lib.spice]
    if {![file readable $path]} {
        fail "no model library $path (run make build/models/foxtdc.lib.spice)"
    }
    return $path
}

proc spice::netlist {cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path]} {
        fail "no extracted netlist $path (run make extract)"
    }
    return $path
}

# lines of a log that make its results worthless
proc spice::log_errors {text} {
    variable errors
    set found {}
    foreach line [split $text \n] {
        foreach pattern $errors {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# run deck in folder with one thread; the log must be free of errors and
# end with the word that the deck echoes last
proc spice::run {folder deck} {
    variable init
    files::write [file join $folder .spiceinit] [join $init \n]\n
    files::write [file join $folder run.sp] $deck\n

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    check_log $log
    if {$status} {
        fail "ngspice failed in $folder: [lindex [split $message \n] 0]"
    }
    return $log
}

proc spice::check_log {log} {
    set text [files::read $log "ngspice log"]
    set name [file join {*}[lrange [file split $log] end-2 end]]
    set bad [log_errors $text]
    if {[llength $bad]} {
        fail "$name: [lindex $bad 0]"
    }
    if {![regexp {(?m)^\s*foxtdc run complete\s*$} $text]} {
        fail "$name ends before the run is complete"
    }
    return $text
}

# values printed by 'print' or 'meas' as name = number
proc spice::values {text names} {
    set found {}
    foreach name $names {
        if {![regexp -line "^\\s*[string tolower $name]\\s*=\\s*(\\S+)" [string tolower $text] -> value]} {
            fail "no value of $name in the log"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$name = '$value' is not a finite number"
        }
        dict set found $name $value
    }
    return $found
}

# an ngspice session in pipe mode: the deck and its models are loaded once,
# then each ask runs commands and returns what ngspice printed
proc spice::open_session {folder deck} {
    variable init
    variable sessions
    files::write [file join $folder .spiceinit] [join $init \n]\n
    files::write [file join $folder run.sp] $deck\n
    set log [open [file join $folder run.log] w]
    set here [pwd]
    cd $folder
    set status [catch {open "|ngspice -p run.sp 2>@1" r+} channel]
    cd $here
    if {$status} {
        close $log
        fail "cannot start ngspice in $folder: $channel"
    }
    fconfigure $channel -buffering line
    set sessions($channel) [dict create log $log count 0 name [file join {*}[lrange [file split $folder] end-1 end]]]
    if {[catch {ask $channel {}} message]} {
        close_session $channel
        fail $message
    }
    return $channel
}

# run commands, then read up to a marker that ngspice echoes on a line of
# its own; the command echo "ngspice N -> echo MARKER" holds it too, so only
# a whole line counts
proc spice::ask {session commands} {
    variable sessions
    dict incr sessions($session) count
    set marker "foxtdc_marker_[dict get $sessions($session) count]"
    foreach command $commands {
        puts $session $command
    }
    puts $session "echo $marker"
    return [read_until $session $marker [dict get $sessions($session) name] [dict get $sessions($session) log]]
}

# lines of channel up to the marker; every line is logged and checked
proc spice::read_until {channel marker name {log ""}} {
    set lines {}
    set found 0
    while {[gets $channel line] >= 0} {
        if {$log ne ""} {
            puts $log $line
        }
        if {[string trim $line] eq $marker} {
            set found 1
            break
        }
        lappend lines $line
    }
    set bad [log_errors [join $lines \n]]
    if {[llength $bad]} {
        fail "$name: [lindex $bad 0]"
    }
    if {!$found} {
        fail "$name: the session output ends before $marker"
    }
    return $lines
}

proc spice::close_session {session} {
    variable sessions
    set log [dict get $sessions($session) log]
    set name [dict get $sessions($session) name]
    unset sessions($session)
    catch {
        puts $session quit
        chan close $session write
    }
    set rest {}
    while {[gets $session line] >= 0} {
        puts $log $line
        lappend rest $line
    }
    close $log
    set status [catch {close $session} message]
    set bad [log_errors [join $rest \n]]
    if {[llength $bad]} {
        fail "$name: [lindex $bad 0]"
    }
    if {$status} {
        fail "$name: ngspice ended with '[lindex [split $message \n] 0]'"
    }
}
