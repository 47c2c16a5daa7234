#!/usr/bin/env tclsh
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
tcltest::configure -verbose {body error} -singleproc 1

# listed misses: a listed case that fails is counted apart and does not fail
# the run; a listed name that no test file defines fails it
set misses [dict create]
set number 0
foreach line [split [read [set channel [open [file join $here misses]]]] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "misses:$number: a name and a reason are needed: '$line'"
        exit 1
    }
    dict set misses $name $reason
}
close $channel
set missed {}
set mended {}
set seen {}

# cleanupTests in a test file would reset the counts of every file before it
proc tcltest::cleanupTests {args} {
    error "a test file must not call cleanupTests, which resets the counts of the suite"
}

rename tcltest::test tcltest::listed_test
proc tcltest::test {name args} {
    global misses missed mended seen
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::listed_test $name {*}$args]
    if {[dict exists $misses $name]} {
        lappend seen $name
        if {$tcltest::numTests(Failed) > $before} {
            incr tcltest::numTests(Failed) -1
            lappend missed $name
        } else {
            lappend mended $name
        }
    }
}

foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "error in [file tail $file]: $message"
        incr tcltest::numTests(Failed)
    }
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
foreach name $missed {
    puts "listed miss, failed: $name ([dict get $misses $name])"
}
foreach name $mended {
    puts "listed miss, passed: $name"
}
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        puts "listed miss that no test defines: $name"
        incr failed
    }
}
puts "$passed passed, $failed failed, $skipped skipped, [llength $missed] listed misses"
exit [expr {$failed > 0 || $passed == 0}]
