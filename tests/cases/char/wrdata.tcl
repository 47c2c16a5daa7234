#!/usr/bin/env tclsh
# writes the broken wrdata files of this folder (nan.txt, columns.txt,
# backwards.txt), which cannot hold a comment: tclsh wrdata.tcl

proc row {time} {
    set words {}
    foreach value {0.0 0.0 -1e-9 0.0} {
        lappend words [format " %.10e  %.10e" $time $value]
    }
    return [join $words " "]
}

proc write {file lines} {
    set channel [open [file join [file dirname [info script]] $file] w]
    puts $channel [join $lines \n]
    close $channel
}

set good {}
for {set i 0} {$i < 5} {incr i} {
    lappend good [row [expr {$i * 1e-12}]]
}

# a nan in the first value of line 4
write nan.txt [lreplace $good 3 3 [regsub {0\.0000000000e\+00} [lindex $good 3] nan]]

# line 3 cut to six columns
write columns.txt [lreplace $good 2 2 [join [lrange [regexp -all -inline {\S+} [lindex $good 2]] 0 5] "  "]]

# line 4 goes back to 1 ps
write backwards.txt [lreplace $good 3 3 [row 1e-12]]
