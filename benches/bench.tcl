# what signoff gives a bench command, and the processor time that it took

source [file join [file dirname [info script]] .. tcl files.tcl]

namespace eval bench {}

proc bench::fail {message} {
    return -code error -errorcode {BENCH} $message
}

proc bench::environment {} {
    global env
    set context [dict create]
    foreach {key name} {corner SIGNOFF_CORNER dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST vdd SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; signoff runs this bench"
        }
        dict set context $key $env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $context $key]]} {
            fail "no $key file [dict get $context $key]"
        }
    }
    if {![string is double -strict [dict get $context vdd]] || [dict get $context vdd] <= 0} {
        fail "SIGNOFF_VDD '[dict get $context vdd]' is not a supply"
    }
    return $context
}

proc bench::cpu_minutes {} {
    if {[catch {exec getconf CLK_TCK} rate]} {
        fail "cannot read the clock tick rate: $rate"
    }
    return [stat_minutes [files::read /proc/self/stat "process status"] $rate]
}

# utime, stime, cutime and cstime are fields 14 to 17 of a stat line, after
# the command name in parentheses
proc bench::stat_minutes {text rate} {
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    set ticks [lrange $fields 11 14]
    if {[llength $ticks] != 4 || ![string is entier -strict $rate] || $rate <= 0} {
        fail "cannot read the processor time from '[string range $text 0 60]'"
    }
    foreach tick $ticks {
        if {![string is entier -strict $tick]} {
            fail "cannot read the processor time from '[string range $text 0 60]'"
        }
    }
    return [expr {([tcl::mathop::+ {*}$ticks]) / double($rate) / 60.0}]
}
