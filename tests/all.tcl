#!/usr/bin/env tclsh
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
tcltest::configure -verbose {body error} -singleproc 1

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
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
