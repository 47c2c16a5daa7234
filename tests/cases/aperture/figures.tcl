#!/usr/bin/env tclsh
# writes the faulty figures files of this folder from figures_tt.txt, each
# with one change, for tests/aperture.test: tclsh figures.tcl

set here [file dirname [file normalize [info script]]]
set channel [open [file join $here figures_tt.txt]]
set lines [lrange [split [read $channel] \n] 1 end]
close $channel

proc variant {name note change} {
    global here lines
    set text "# written by tests/cases/aperture/figures.tcl from figures_tt.txt: $note\n"
    foreach line $lines {
        set line [{*}$change $line]
        if {$line ne "-"} {
            append text $line\n
        }
    }
    set channel [open [file join $here $name] w]
    puts -nonewline $channel [string trimright $text \n]\n
    close $channel
}

proc replace {from to line} {
    return [expr {$line eq $from ? $to : $line}]
}

proc other_slew {line} {
    set line [string map {tt_027C_1v80 ss_125C_1v60} $line]
    return [replace "clock_slew 53.13" "clock_slew 122.50" $line]
}

variant figures_garbled.txt "a comma for a decimal point" \
    {replace "foxtdc__sampff_1 hold_rise -39.79" "foxtdc__sampff_1 hold_rise -39,79"}
variant figures_missing.txt "no flip_fall of the kit's flop" \
    {replace "sky130_fd_sc_hd__dfrtp_1 flip_fall 78.91" "-"}
variant figures_twice.txt "flip_rise twice" \
    {replace "foxtdc__sampff_1 flip_fall 38.92" "foxtdc__sampff_1 flip_rise 38.92"}
variant figures_other_slew.txt "another corner at another clock slew" other_slew
