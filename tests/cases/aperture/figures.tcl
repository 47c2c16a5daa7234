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

proc far_slews {line} {
    set line [replace "data_slew_rise 19.78" "data_slew_rise 20.00" $line]
    set line [replace "data_slew_fall 14.50" "data_slew_fall 200.00" $line]
    return [replace "foxtdc__sampff_1 flip_fall 38.92" "foxtdc__sampff_1 flip_fall 90.00" $line]
}

proc near_slews {line} {
    return [replace "data_slew_fall 200.00" "data_slew_fall 20.00" [far_slews $line]]
}

proc one_slew {line} {
    set line [replace "data_slew_rise 19.78" "data_slew 53.13" $line]
    return [replace "data_slew_fall 14.50" "-" $line]
}

variant figures_garbled.txt "a comma for a decimal point" \
    {replace "foxtdc__sampff_1 hold_rise -39.79" "foxtdc__sampff_1 hold_rise -39,79"}
variant figures_missing.txt "no flip_fall of the kit's flop" \
    {replace "sky130_fd_sc_hd__dfrtp_1 flip_fall 78.91" "-"}
variant figures_twice.txt "flip_rise twice" \
    {replace "foxtdc__sampff_1 flip_fall 38.92" "foxtdc__sampff_1 flip_rise 38.92"}
variant figures_other_slew.txt "another corner at another clock slew" other_slew
variant figures_no_fall_slew.txt "no D slew of a fall" \
    {replace "data_slew_fall 14.50" "-"}
variant figures_garbled_slew.txt "a comma in the D slew of a rise" \
    {replace "data_slew_rise 19.78" "data_slew_rise 19,78"}
variant figures_far_slews.txt "D slews of 20 ps (rise) and 200 ps (fall), a D fall of foxtdc__sampff_1 flipping at 90 ps" far_slews
variant figures_near_slews.txt "as figures_far_slews.txt with 20 ps for both D slews" near_slews
variant figures_one_slew.txt "one D slew for both edges, as files had it before" one_slew
