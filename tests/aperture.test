package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char aperture.tcl]

set cases [file join [file dirname [info script]] cases aperture]

# the column's D slews near tt_027C_1v80, s
set column_slews {rise 19.78e-12 fall 14.50e-12}
set aperture::data_slews $column_slews

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# figures of one corner as read_figures gives them; every figure of both
# flops is the same unless given
proc corner {name args} {
    set values [dict create clock_to_q_rise 300 clock_to_q_fall 300 setup_rise 60 hold_rise -20 flip_rise 40 \
        setup_fall 60 hold_fall -20 flip_fall 40]
    set own [dict merge $values $args]
    return [dict create corner $name commit test conditions {data_slew_rise 19.78 data_slew_fall 14.50 clock_slew 53.13 load_fF 5.00} \
        cells [dict create foxtdc__sampff_1 $own sky130_fd_sc_hd__dfrtp_1 $values]]
}

proc corners {args} {
    set by_corner [dict create]
    foreach read $args {
        dict set by_corner [dict get $read corner] $read
    }
    return $by_corner
}

proc picked {by_corner figure} {
    set worst [aperture::worst $by_corner foxtdc__sampff_1 $figure]
    return [list [dict get $worst corner] [dict get $worst sense] [dict get $worst value]]
}

# the widest aperture, setup plus hold, in both orders
test worst-aperture-first "the widest aperture is found when its corner comes first" -body {
    picked [corners [corner ss_n40C_1v60 setup_rise 90 hold_rise 10] [corner tt_027C_1v80] [corner ss_125C_1v60 setup_rise 80]] aperture
} -result {ss_n40C_1v60 rise 100}

test worst-aperture-last "the widest aperture is found when its corner comes last" -body {
    picked [corners [corner tt_027C_1v80] [corner ss_125C_1v60 setup_rise 80] [corner ss_n40C_1v60 setup_rise 90 hold_rise 10]] aperture
} -result {ss_n40C_1v60 rise 100}

test worst-aperture-fall "a wider falling aperture counts" -body {
    picked [corners [corner tt_027C_1v80 setup_rise 70] [corner tt_125C_1v80 hold_fall 15]] aperture
} -result {tt_125C_1v80 fall 75}

test worst-aperture-tie "on equal apertures the corner read first is kept" -body {
    picked [corners [corner tt_027C_1v80 setup_rise 70] [corner tt_125C_1v80 setup_rise 70]] aperture
} -result {tt_027C_1v80 rise 50}

# the largest capture offset, by size, in both orders
test worst-offset-first "the largest offset is found when its corner comes first" -body {
    picked [corners [corner ss_n40C_1v60 flip_rise 61] [corner tt_027C_1v80] [corner ss_125C_1v60 flip_fall 55]] flip
} -result {ss_n40C_1v60 rise 61}

test worst-offset-last "the largest offset is found when its corner comes last" -body {
    picked [corners [corner tt_027C_1v80] [corner ss_125C_1v60 flip_fall 55] [corner ss_n40C_1v60 flip_rise 61]] flip
} -result {ss_n40C_1v60 rise 61}

test worst-offset-negative "a negative offset counts by its size" -body {
    picked [corners [corner tt_027C_1v80 flip_rise 50] [corner tt_n40C_1v80 flip_fall -52]] flip
} -result {tt_n40C_1v80 fall -52}

test worst-offset-kit "the kit's figures do not enter the flop's pick" -body {
    set by_corner [corners [corner tt_027C_1v80] [corner ss_125C_1v60 flip_rise 45]]
    dict set by_corner tt_027C_1v80 cells sky130_fd_sc_hd__dfrtp_1 flip_rise 90
    picked $by_corner flip
} -result {ss_125C_1v60 rise 45}

test worst-none "no corner to choose from fails" -body {
    failure {aperture::worst {} foxtdc__sampff_1 aperture}
} -result {no corner to choose from}

test worst-unknown "a figure with no worst corner fails" -body {
    failure {aperture::worst [corners [corner tt_027C_1v80]] foxtdc__sampff_1 setup}
} -result {no worst corner of 'setup'}

# figures files of a corner
test figures-read "a corner's file gives every figure of both flops" -body {
    set read [aperture::read_figures [file join $cases figures_tt.txt]]
    list [dict get $read corner] [dict get $read conditions clock_slew] \
        [dict get $read cells foxtdc__sampff_1 hold_rise] [dict get $read cells sky130_fd_sc_hd__dfrtp_1 flip_fall]
} -result {tt_027C_1v80 53.13 -39.79 78.91}

test figures-slews "a corner's file gives the D slew of each edge" -body {
    set read [aperture::read_figures [file join $cases figures_tt.txt]]
    list [dict get $read conditions data_slew_rise] [dict get $read conditions data_slew_fall]
} -result {19.78 14.50}

test figures-no-fall-slew "a file without the D slew of a fall fails" -body {
    failure {aperture::read_figures [file join $cases figures_no_fall_slew.txt]}
} -result {figures_no_fall_slew.txt has no data_slew_fall}

test figures-garbled-slew "a D slew that is no number fails with its line" -body {
    failure {aperture::read_figures [file join $cases figures_garbled_slew.txt]}
} -result {figures_garbled_slew.txt:4: cannot read 'data_slew_rise 19,78'}

test figures-one-slew "a file with one D slew for both edges fails" -body {
    failure {aperture::read_figures [file join $cases figures_one_slew.txt]}
} -result {figures_one_slew.txt:4: cannot read 'data_slew 53.13'}

# a file as run_corner writes it, read back
proc written {} {
    set found [dict create]
    set value 1
    foreach cell [dict keys $aperture::cells] {
        foreach figure $aperture::figures {
            dict set found $cell $figure [expr {$value * 1e-12}]
            incr value
        }
    }
    set path [file join build test aperture figures_written.txt]
    file mkdir [file dirname $path]
    files::write $path [aperture::figures_text tt_027C_1v80 $found]
    return $path
}

test figures-written "a written file names its slews as 20 % to 50 % times and reads back at each edge's slew" -body {
    set path [written]
    set read [aperture::read_figures $path]
    list [lindex [split [files::read $path "figures"] \n] 0] [dict get $read conditions] \
        [dict get $read cells sky130_fd_sc_hd__dfrtp_1 flip_fall]
} -result {{# written by tclsh char/aperture.tcl tt_027C_1v80: figures in ps, slews from 20 % to 50 % of the swing} {data_slew_rise 19.78 data_slew_fall 14.50 clock_slew 61.24 load_fF 5.00} 16.00}

test figures-derived "aperture is setup plus hold and the centre half setup less hold" -body {
    set read [aperture::read_figures [file join $cases figures_tt.txt]]
    set rise [dict get [aperture::derived [dict get $read cells foxtdc__sampff_1]] rise]
    list [expr {[dict get $rise aperture] == 77.00 + -39.79}] [expr {[dict get $rise centre] == 0.5 * (77.00 - -39.79)}]
} -result {1 1}

test figures-missing-file "a missing corner file fails" -body {
    failure {aperture::read_figures [file join $cases figures_absent.txt]}
} -match glob -result {no aperture figures *figures_absent.txt}

test figures-garbled "a figure that is no number fails with its line" -body {
    failure {aperture::read_figures [file join $cases figures_garbled.txt]}
} -result {figures_garbled.txt:11: cannot read 'foxtdc__sampff_1 hold_rise -39,79'}

test figures-missing-field "a file without one figure fails" -body {
    failure {aperture::read_figures [file join $cases figures_missing.txt]}
} -result {figures_missing.txt has no flip_fall of sky130_fd_sc_hd__dfrtp_1}

test figures-twice "a figure given twice fails" -body {
    failure {aperture::read_figures [file join $cases figures_twice.txt]}
} -result {figures_twice.txt:15: a second flip_rise of foxtdc__sampff_1}

test gather-other-slew "corners run at other slews are not reported together" -body {
    failure {aperture::gather [list [file join $cases figures_tt.txt] [file join $cases figures_other_slew.txt]]}
} -result {figures_other_slew.txt was run at another clock slew or load than the corners before it}

test gather-own-data-slews "corners whose D slews differ are reported together" -body {
    set text [aperture::report [aperture::gather [list [file join $cases figures_tt.txt] [file join $cases figures_hot.txt]]]]
    regexp -all -inline -line {^tt_.*D slew.*$} $text
} -result {{tt_027C_1v80 (commit 0123456789ab), D slew 19.78 ps (rise) and 14.50 ps (fall)} {tt_125C_1v80 (commit 0123456789ab), D slew 19.45 ps (rise) and 16.09 ps (fall)}}

test gather-repeated "a corner given twice fails" -body {
    failure {aperture::gather [list [file join $cases figures_tt.txt] [file join $cases figures_tt.txt]]}
} -result {figures_tt.txt repeats corner tt_027C_1v80}

test gather-missing "a missing corner among the files fails" -body {
    failure {aperture::gather [list [file join $cases figures_tt.txt] [file join $cases figures_absent.txt]]}
} -match glob -result {no aperture figures *figures_absent.txt}

test report-conditions "the report names the netlists, gives the clock slew and load, and each corner its D slews" -body {
    set text [aperture::report [aperture::gather [list [file join $cases figures_tt.txt]]]]
    concat [lrange [split $text \n] 1 3] [regexp -all -inline -line {^tt_027C.*$} $text]
} -result {{both flops extracted from layout by signoff extract, sky130_fd_sc_hd__dfrtp_1 from the kit's GDS} {D at the column's slews of each corner, clock slew 53.13 ps, from 20 % to 50 % of the swing} {Q load 5.00 fF, both flops in one ngspice run a corner} {tt_027C_1v80 (commit 0123456789ab), D slew 19.78 ps (rise) and 14.50 ps (fall)}}

test report-lines "the report names the worst corner of each flop" -body {
    set text [aperture::report [aperture::gather [list [file join $cases figures_tt.txt]]]]
    regexp -all -inline -line {^(?:widest|largest) .*$} $text
} -result {{widest aperture of foxtdc__sampff_1: 82.28 ps (D fall) at tt_027C_1v80} {largest capture offset of foxtdc__sampff_1: 57.32 ps (D rise) at tt_027C_1v80} {widest aperture of sky130_fd_sc_hd__dfrtp_1: 42.29 ps (D fall) at tt_027C_1v80} {largest capture offset of sky130_fd_sc_hd__dfrtp_1: 78.91 ps (D fall) at tt_027C_1v80}}

# the Liberty's offset against the flip point, 25 % of a 40 ps flip point
proc offsets {rise fall} {
    return [dict create rise [dict create offset [expr {$rise * 1e-12}]] fall [dict create offset [expr {$fall * 1e-12}]]]
}

proc verdict {rise fall} {
    set comparison [aperture::compare [offsets $rise $fall] [dict create rise 40e-12 fall 60e-12]]
    return [list [dict get $comparison rows rise inside] [dict get $comparison rows fall inside] [dict get $comparison within]]
}

test liberty-just-inside-high "an offset 9.9 ps above a 40 ps flip point passes" -body {
    verdict 49.9 60
} -result {1 1 1}

test liberty-just-outside-high "an offset 10.1 ps above it fails" -body {
    verdict 50.1 60
} -result {0 1 0}

test liberty-just-inside-low "an offset 9.9 ps below it passes" -body {
    verdict 30.1 60
} -result {1 1 1}

test liberty-just-outside-low "an offset 10.1 ps below it fails" -body {
    verdict 29.9 60
} -result {0 1 0}

test liberty-fall-outside "a falling edge outside its 15 ps fails on its own" -body {
    verdict 40 75.1
} -result {1 0 0}

test liberty-sign "an offset of the wrong sign fails" -body {
    verdict -40 -60
} -result {0 0 0}

test liberty-double "a doubled offset fails" -body {
    verdict 80 120
} -result {0 0 0}

test liberty-half "a halved offset fails" -body {
    verdict 20 30
} -result {0 0 0}

test liberty-swapped "offsets of the two edges swapped fail" -body {
    verdict 60 40
} -result {0 0 0}

test liberty-loose "a tolerance of half the flip point is refused" -body {
    failure {aperture::compare [offsets 40 60] [dict create rise 40e-12 fall 60e-12] 0.5}
} -result {a tolerance of 50.0 % of the flip point cannot tell a factor of 2}

# the offsets that the Verilog writer reads from the D pin of the Liberty
# fixtures, 52 ps for a rise and 35 ps for a fall, each bounded by its
# window at its own D slew
proc offsets_ps {name {slews ""} {clock 53.13e-12}} {
    if {$slews eq ""} {
        set slews $::column_slews
    }
    set offsets [aperture::liberty_offset [file join $::cases $name] $slews $clock]
    return [lmap sense {rise fall} {format %.2f [expr {[dict get $offsets $sense offset] * 1e12}]}]
}

test liberty-offsets "the offset of each D edge is read from its own attribute" -body {
    offsets_ps sampff.lib
} -result {52.00 35.00}

test liberty-offsets-swapped "a Liberty with the two offsets swapped gives them swapped" -body {
    offsets_ps sampff_swapped.lib
} -result {35.00 52.00}

# the slews at which each constraint table is read
proc recording {script} {
    set ::read_at {}
    rename verilog::constraint verilog::constraint_unrecorded
    proc verilog::constraint {tree timing kind data_slew} {
        lappend ::read_at [list [libread::attribute $timing timing_type] $kind [format %.5f $data_slew] \
            [format %.5f [dict get $verilog::array_slews clock]]]
        verilog::constraint_unrecorded $tree $timing $kind $data_slew
    }
    set status [catch {uplevel 1 $script} result]
    rename verilog::constraint ""
    rename verilog::constraint_unrecorded verilog::constraint
    if {$status} {
        return -code error $result
    }
    return $::read_at
}

test liberty-own-slews "the comparison reads the window of each D edge at its own slew from the figures, and the clock slew" -body {
    recording {aperture::check_liberty [file join $cases sampff.lib] [file join $cases figures_tt.txt]}
} -result {{setup_rising rise_constraint 0.01978 0.05313} {hold_rising rise_constraint 0.01978 0.05313} {setup_rising fall_constraint 0.01450 0.05313} {hold_rising fall_constraint 0.01450 0.05313}}

# a fall offset of 90 ps lies inside its window at a D slew of 200 ps and
# outside it at 20 ps, the slew of the rise
test liberty-own-slew-window "a fall offset inside its window only at the fall's own slew passes" -body {
    lassign [aperture::check_liberty [file join $cases sampff_late_fall.lib] [file join $cases figures_far_slews.txt]] comparison
    list [dict get $comparison within] [format %.2f [expr {[dict get $comparison rows fall liberty] * 1e12}]]
} -result {1 90.00}

test liberty-other-slew-window "the same offset read at the rise's slew is refused" -body {
    failure {aperture::check_liberty [file join $cases sampff_late_fall.lib] [file join $cases figures_near_slews.txt]}
} -result {sampff_late_fall.lib: foxtdc__sampff_1: the capture offset of a D fall, 0.090000 ns, lies outside its window -0.016687 to 0.061313 ns}

test liberty-array-slews "the writer's own slews are left as they were" -body {
    set before $verilog::array_slews
    offsets_ps sampff.lib {rise 20e-12 fall 200e-12} 0.2e-9
    expr {$verilog::array_slews eq $before}
} -result 1

test liberty-no-offset "a Liberty without the offset of a fall fails" -body {
    failure {offsets_ps sampff_no_offset.lib}
} -result {sampff_no_offset.lib: foxtdc__sampff_1: pin (D) has no foxtdc_capture_offset_fall}

test liberty-garbled-offset "an offset that is no number fails" -body {
    failure {offsets_ps sampff_garbled_offset.lib}
} -result {sampff_garbled_offset.lib: foxtdc__sampff_1: pin D has a foxtdc_capture_offset_fall of 'O.035000'}

test liberty-clock-first "a template that indexes the clock slew first is refused, as the writer refuses it" -body {
    failure {offsets_ps sampff_clock_first.lib}
} -result {sampff_clock_first.lib: foxtdc__sampff_1: the rise_constraint of setup_rising has variable_1 related_pin_transition, not constrained_pin_transition}

test liberty-no-hold "a Liberty with no hold of D fails" -body {
    failure {offsets_ps sampff_no_hold.lib}
} -result {sampff_no_hold.lib: foxtdc__sampff_1: pin D has 0 hold_rising timing groups from CLK}

test liberty-outside-index "a D slew past the index fails" -body {
    failure {offsets_ps sampff.lib {rise 0.6e-9 fall 20e-12}}
} -result {sampff.lib: foxtdc__sampff_1: the rise_constraint of setup_rising: 0.6 lies outside the index 0.01 to 0.5}

test liberty-no-slew "an offset with no D slew of its edge to read it at fails" -body {
    failure {offsets_ps sampff.lib {rise 20e-12}}
} -result {no D slew of a fall edge to read sampff.lib at}

test liberty-no-cell "a Liberty without the flop fails" -body {
    failure {offsets_ps ../char/entries.lib}
} -result {entries.lib has no cell foxtdc__sampff_1}

test liberty-missing "a missing Liberty fails" -body {
    failure {offsets_ps absent.lib}
} -match glob -result {no Liberty file *absent.lib}

# the fixtures against the flip points of figures_tt.txt, 57.32 ps (rise)
# and 38.92 ps (fall)
proc checked {name} {
    lassign [aperture::check_liberty [file join $::cases $name] [file join $::cases figures_tt.txt]] comparison
    return [list [dict get $comparison rows rise inside] [dict get $comparison rows fall inside] [dict get $comparison within]]
}

test liberty-check "offsets within 25 % of the flip points pass" -body {
    checked sampff.lib
} -result {1 1 1}

test liberty-check-swapped "the same offsets on the other edges fail" -body {
    checked sampff_swapped.lib
} -result {0 0 0}

# the kit's flop, extracted from its layout
test kit-flop-extracted "the study runs the kit's flop that make extracted" -body {
    set path [kit::extracted sky130_fd_sc_hd__dfrtp_1]
    list [lindex [file split $path] end-1] [kit::ports $path sky130_fd_sc_hd__dfrtp_1] \
        [regexp {extracted by Magic} [files::read $path "netlist"]]
} -result {extracted {CLK D RESET_B VGND VNB VPB VPWR Q} 1}

test kit-flop-schematic "the kit's schematic flop is copied .subckt to .ends" -body {
    set path [kit::schematic sky130_fd_sc_hd__dfrtp_1 [file join build test aperture]]
    set text [files::read $path "copy"]
    list [regexp -line {^\.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q$} $text] \
        [regexp {\n\.ends\s*$} $text] [regexp -all -line {^X} $text]
} -result {1 1 28}

test instance-wells "the kit's wells go to the rails and RESET_B high" -body {
    aperture::instance sky130_fd_sc_hd__dfrtp_1 dfrtp {CLK D RESET_B VGND VNB VPB VPWR Q}
} -result {xdfrtp dfrtp_clk dfrtp_d vpwr 0 0 vpwr vpwr dfrtp_q sky130_fd_sc_hd__dfrtp_1}

test instance-unknown-port "a port that the bench does not drive fails" -body {
    failure {aperture::instance nokit__dfstp_1 nokit {CLK D RESET_B SET_B VGND VPWR Q}}
} -result {nokit__dfstp_1 has a port SET_B that the bench does not drive}

test instance-missing-port "a flop without RESET_B fails" -body {
    failure {aperture::instance nokit__dfxtp_1 nokit {CLK D VGND VPWR Q}}
} -result {nokit__dfxtp_1 has no port RESET_B}

# the searches on synthetic flops: Q passes half way at sample plus delay,
# 50 ps from end to end; a D edge that leads by less than the flip point is
# not stored, and over 20 ps past it Q is pushed out by 20 % of the delay
# falling to none, so setup lies 10 ps past the flip point. A hold trial
# passes once D moves hold or more after the clock.
set synthetic {
    foxtdc__sampff_1 {delay 300e-12 flip 41.3e-12 hold -17.6e-12}
    sky130_fd_sc_hd__dfrtp_1 {delay 200e-12 flip -12.6e-12 hold 33.2e-12}
}

proc synthetic_wave {model kind sense value} {
    set delay [dict get $model delay]
    set rise [expr {$sense eq "rise"}]
    switch -- $kind {
        setup - flip {
            set old [expr {!$rise}]
            set moves [expr {$value >= [dict get $model flip]}]
            set push [expr {max(0.0, 0.2 * $delay * (1 - ($value - [dict get $model flip]) / 20e-12))}]
        }
        hold {
            set old $rise
            set moves [expr {$value >= [dict get $model hold]}]
            set push 0.0
        }
    }
    if {[dict exists $model stuck] && $kind eq "flip" && abs($value - [dict get $model flip]) < 5e-12} {
        set end 0.5
    } else {
        set end [expr {$moves ? !$old : $old}]
    }
    set from [expr {$old * 1.8}]
    set to [expr {$end * 1.8}]
    set middle [expr {$aperture::sample + $delay + $push}]
    set time [list 0.0 1e-9 [expr {$middle - 25e-12}] [expr {$middle + 25e-12}] 5e-9 $aperture::stop]
    set wave [list $from $from $from $to $to $to]
    return [list $time $wave]
}

proc synthetic_runner {models requests} {
    set waves [dict create]
    dict for {cell request} $requests {
        lappend ::requests $cell $request
        dict set waves $cell [synthetic_wave [dict get $models $cell] {*}$request]
    }
    return $waves
}

proc synthetic_context {} {
    set aperture::data_slews $::column_slews
    set shapes [waveform::shapes [file join $::cases .. setup edges_knee.data]]
    return [dict create corner tt_027C_1v80 vdd 1.8 shapes $shapes]
}

# starts, as read from a Liberty, are given in ps for the flop
proc synthetic_search {models {starts {}}} {
    set ::requests {}
    set context [synthetic_context]
    if {[dict size $starts]} {
        dict set context starts foxtdc__sampff_1 [dict map {figure value} $starts {expr {$value * 1e-12}}]
    }
    return [aperture::lockstep [list synthetic_runner $models] $context]
}

proc trials_of {cell} {
    set count 0
    foreach {name request} $::requests {
        if {$name eq $cell} {
            incr count
        }
    }
    return $count
}

# a found value must lie on the passing side of the step, within 1 ps
proc landed {found step} {
    return [expr {$found >= $step && $found - $step <= 1e-12}]
}

test search-flip "the flip point of each flop is found within 1 ps, on its storing side" -body {
    set found [synthetic_search $synthetic]
    list [landed [dict get $found foxtdc__sampff_1 flip_rise] 41.3e-12] [landed [dict get $found foxtdc__sampff_1 flip_fall] 41.3e-12] \
        [landed [dict get $found sky130_fd_sc_hd__dfrtp_1 flip_rise] -12.6e-12] [landed [dict get $found sky130_fd_sc_hd__dfrtp_1 flip_fall] -12.6e-12]
} -result {1 1 1 1}

test search-setup-hold "setup lies 10 ps past the flip point and hold where it was put" -body {
    set found [synthetic_search $synthetic]
    list [landed [dict get $found foxtdc__sampff_1 setup_rise] 51.3e-12] [landed [dict get $found foxtdc__sampff_1 hold_fall] -17.6e-12] \
        [landed [dict get $found sky130_fd_sc_hd__dfrtp_1 setup_fall] -2.6e-12] [landed [dict get $found sky130_fd_sc_hd__dfrtp_1 hold_rise] 33.2e-12]
} -result {1 1 1 1}

test search-delay "the settled clock-to-Q delay is that of D long settled" -body {
    set found [synthetic_search $synthetic]
    lmap cell {foxtdc__sampff_1 sky130_fd_sc_hd__dfrtp_1} {format %.1f [expr {[dict get $found $cell clock_to_q_rise] * 1e12}]}
} -result {300.0 200.0}

test search-undecided "a Q left between the rails near the flip point stops the search" -body {
    set models $synthetic
    dict set models sky130_fd_sc_hd__dfrtp_1 stuck 1
    failure {synthetic_search $models}
} -match glob -result {sky130_fd_sc_hd__dfrtp_1 at tt_027C_1v80, flip point, D rise at * ps: Q is at 0.900 V at * ps, between the rails, so the stored value is undecided}

test search-no-pass "a flop that never stores fails, naming the search" -body {
    set models $synthetic
    dict set models foxtdc__sampff_1 flip 0.9e-9
    failure {synthetic_search $models}
} -result {foxtdc__sampff_1 at tt_027C_1v80, setup, D rise: with D long settled Q does not reach its new level}

# a transient that leaves a Q between the rails is run once more, longer
proc rerun_trials {ends} {
    set ::transients {}
    set ::ends $ends
    rename aperture::transient saved_transient
    proc aperture::transient {session folder sources stop} {
        lappend ::transients [format %.1f [expr {$stop * 1e9}]]
        set end [lindex $::ends [expr {[llength $::transients] - 1}]]
        set time [list 0.0 [expr {$stop - 1e-9}] $stop]
        return [dict create foxtdc__sampff_1 [list $time {0.0 0.0 0.0}] \
            sky130_fd_sc_hd__dfrtp_1 [list $time [list 1.8 $end $end]]]
    }
    set status [catch {aperture::simulate session folder [synthetic_context] \
        {sky130_fd_sc_hd__dfrtp_1 {flip fall 143.65e-12}}} waves]
    rename aperture::transient ""
    rename saved_transient aperture::transient
    if {$status} {
        return -code error $waves
    }
    list $::transients [lindex [dict get $waves sky130_fd_sc_hd__dfrtp_1] 1 end]
}

test rerun-undecided "an undecided Q is run again to 20 ns" -body {
    rerun_trials {1.437 0.0}
} -result {{8.0 20.0} 0.0}

test rerun-decided "a Q within 10 % of a rail is not" -body {
    rerun_trials {1.63 0.0}
} -result {8.0 1.63}

test rerun-just-outside "a Q just outside 10 % of the rail is" -body {
    rerun_trials {1.61 0.0}
} -result {{8.0 20.0} 0.0}

test rerun-once "a Q still undecided after the second run is left to the judge" -body {
    rerun_trials {0.9 0.9}
} -result {{8.0 20.0} 0.9}

test rerun-other-flop "only the flops with a trial in the transient are looked at" -body {
    set ::transients {}
    rename aperture::transient saved_transient
    proc aperture::transient {session folder sources stop} {
        lappend ::transients [format %.1f [expr {$stop * 1e9}]]
        set time {0.0 7e-9 8e-9}
        return [dict create foxtdc__sampff_1 [list $time {0.0 0.9 0.9}] sky130_fd_sc_hd__dfrtp_1 [list $time {0.0 0.0 0.0}]]
    }
    aperture::simulate session folder [synthetic_context] {sky130_fd_sc_hd__dfrtp_1 {flip fall 143.65e-12}}
    rename aperture::transient ""
    rename saved_transient aperture::transient
    set ::transients
} -result 8.0

# the D edges of a trial, as {sense time slew} in ps
proc trial_edges {kind sense value} {
    set plan [aperture::trial [dict get [synthetic_context] shapes] $kind $sense $value]
    return [lmap edge [dict get $plan edges] {
        lassign $edge edge_sense time slew
        list $edge_sense [format %.2f [expr {$time * 1e12}]] [format %.2f [expr {$slew * 1e12}]]
    }]
}

test trial-setup-slews "a setup trial moves D at its own edge's slew" -body {
    list [trial_edges setup rise 40e-12] [trial_edges flip fall 40e-12]
} -result {{{rise 2960.00 19.78}} {{fall 2960.00 14.50}}}

test trial-hold-slews "a hold trial's first edge takes the slew of its own sense" -body {
    list [trial_edges hold rise 10e-12] [trial_edges hold fall 10e-12]
} -result {{{fall 2000.00 14.50} {rise 3010.00 19.78}} {{rise 2000.00 19.78} {fall 3010.00 14.50}}}

test trial-no-slew "a trial of an edge without its D slew fails" -body {
    set aperture::data_slews {rise 19.78e-12}
    set message [failure {aperture::trial [waveform::shapes [file join $cases .. setup edges_knee.data]] hold rise 10e-12}]
    set aperture::data_slews $column_slews
    set message
} -result {no D slew of a fall edge}

test stored-moving "a Q that changes rail at the end of the run is no stored value" -body {
    failure {aperture::stored {0 5.0e-9 5.2e-9 5.21e-9 5.5e-9} {0 0 0 1.8 1.8} 1.8 1}
} -result {Q moves from one rail to the other in the last 500.00 ps of the run}

# searches from starts end where a search from none ends, on bisect's grid
proc figures_ps {found cell} {
    return [lmap figure $aperture::figures {format %.2f [expr {[dict get $found $cell $figure] * 1e12}]}]
}

test search-liberty-start "a search from Liberty values near the flop's own finds the same figures in fewer trials" -body {
    set open [synthetic_search $synthetic]
    set trials [trials_of foxtdc__sampff_1]
    set started [synthetic_search $synthetic {setup_rise 53 hold_rise -16 setup_fall 49 hold_fall -19}]
    list [expr {[figures_ps $open foxtdc__sampff_1] eq [figures_ps $started foxtdc__sampff_1]}] [expr {[trials_of foxtdc__sampff_1] < $trials}]
} -result {1 1}

test search-stale-start "a start 300 ps from the flop's own figures moves none of them" -body {
    set open [synthetic_search $synthetic]
    set stale [synthetic_search $synthetic {setup_rise 351 hold_rise 282 setup_fall -250 hold_fall -318}]
    expr {[figures_ps $open foxtdc__sampff_1] eq [figures_ps $stale foxtdc__sampff_1]}
} -result 1

test search-bisect-value "setup and flip point are the values that bisect finds on the same flop" -body {
    set found [synthetic_search $synthetic {setup_rise 53 hold_rise -16 setup_fall 49 hold_fall -19}]
    set flip [constraint::bisect {apply {{value} {expr {$value >= 41.3e-12}}}} {*}$aperture::bracket flip]
    set setup [constraint::bisect {apply {{value} {expr {$value >= 51.3e-12}}}} {*}$aperture::bracket setup]
    list [expr {[dict get $found foxtdc__sampff_1 flip_rise] == $flip}] [expr {[dict get $found foxtdc__sampff_1 setup_rise] == $setup}]
} -result {1 1}

test search-once "no trial of a flop runs twice, and a flip trial at a setup trial's lead is not run again" -body {
    synthetic_search $synthetic {setup_rise 53 hold_rise -16 setup_fall 49 hold_fall -19}
    set seen {}
    set repeated 0
    foreach {cell request} $::requests {
        lassign $request kind sense value
        set key [list $cell [expr {$kind eq "flip" ? "setup" : $kind}] $sense $value]
        if {$key in $seen} {
            incr repeated
        }
        lappend seen $key
    }
    set repeated
} -result 0

test search-memory-cleared "the trials of a corner are forgotten when its searches end" -body {
    synthetic_search $synthetic
    dict size $aperture::trials
} -result 0

# setup and hold read from a Liberty at the slews here, exact on the linear
# tables of the fixtures
proc constraints_ps {name {slews ""}} {
    if {$slews eq ""} {
        set slews $::column_slews
    }
    set aperture::data_slews $slews
    set status [catch {aperture::liberty_constraints [file join $::cases $name]} read]
    set aperture::data_slews $::column_slews
    if {$status} {
        return -code error $read
    }
    return [lmap figure {setup_rise setup_fall hold_rise hold_fall} {format %.4f [expr {[dict get $read $figure] * 1e12}]}]
}

# a linear table's value in ps, CLK at the model's slew of 0.06124 ns
proc linear_ps {terms data} {
    lassign $terms base per_data per_clock
    return [format %.4f [expr {($base + $per_data * $data + $per_clock * 0.06124) * 1e3}]]
}

# D slews of 20 ps (rise) and 200 ps (fall), which the tables tell apart
test starts-own-slews "setup and hold of each D edge are read at that edge's own slew" -body {
    constraints_ps sampff.lib {rise 20e-12 fall 200e-12}
} -result [list [linear_ps {0.060 0.2 0.1} 0.02] [linear_ps {0.050 0.3 0.1} 0.2] \
    [linear_ps {-0.030 0.1 -0.05} 0.02] [linear_ps {0.020 0.1 -0.10} 0.2]]

test starts-swapped-slews "swapping the two D slews moves every figure" -body {
    set own [constraints_ps sampff.lib {rise 20e-12 fall 200e-12}]
    set swapped [constraints_ps sampff.lib {rise 200e-12 fall 20e-12}]
    lmap a $own b $swapped {expr {$a != $b}}
} -result {1 1 1 1}

test starts-outside-index "a D slew past the index fails" -body {
    failure {constraints_ps sampff.lib {rise 20e-12 fall 0.6e-9}}
} -result {sampff.lib: foxtdc__sampff_1: the fall_constraint of setup_rising: 0.6 lies outside the index 0.01 to 0.5}

test starts-missing "a missing Liberty fails" -body {
    failure {constraints_ps absent.lib}
} -match glob -result {no Liberty file *absent.lib}

test starts-no-cell "a Liberty without the flop fails" -body {
    failure {constraints_ps ../char/entries.lib}
} -result {entries.lib has no cell foxtdc__sampff_1}

test starts-no-pin "a Liberty whose flop has no pin D fails" -body {
    failure {constraints_ps sampff_no_pin.lib}
} -result {sampff_no_pin.lib: foxtdc__sampff_1 has no pin D}

test starts-no-hold "a Liberty with no hold of D fails" -body {
    failure {constraints_ps sampff_no_hold.lib}
} -result {sampff_no_hold.lib: foxtdc__sampff_1: pin D has 0 hold_rising timing groups from CLK}

test starts-garbled "a table value that is no number fails" -body {
    failure {constraints_ps sampff_garbled.lib}
} -result {sampff_garbled.lib: foxtdc__sampff_1: the rise_constraint of setup_rising: rise_constraint table values holds 'O.081000'}

test starts-clock-first "a template that indexes the clock slew first is refused" -body {
    failure {constraints_ps sampff_clock_first.lib}
} -result {sampff_clock_first.lib: foxtdc__sampff_1: the rise_constraint of setup_rising has variable_1 related_pin_transition, not constrained_pin_transition}

test starts-array-slews "the writer's own slews are left as they were, after a failure too" -body {
    set before $verilog::array_slews
    catch {constraints_ps sampff_garbled.lib}
    constraints_ps sampff.lib
    expr {$verilog::array_slews eq $before}
} -result 1

# the start of each search, as {value in ps, span in grid steps}
proc started {kind sense found liberty {remembered ""}} {
    set start [aperture::start $kind $sense [ps_to_s $found] [ps_to_s $liberty] [lmap value $remembered {expr {$value * 1e-12}}]]
    return [list [format %.2f [expr {[dict get $start value] * 1e12}]] [dict get $start span]]
}

proc ps_to_s {figures} {
    return [dict map {figure value} $figures {expr {$value * 1e-12}}]
}

test start-liberty-top-inside "a Liberty setup at the top of the bracket is kept" -body {
    started setup rise {} {setup_rise 800}
} -result {800.00 16}

test start-liberty-top-outside "a Liberty setup just past the top of the bracket is dropped" -body {
    started setup rise {} {setup_rise 800.001}
} -result {0.00 128}

test start-liberty-bottom-inside "a Liberty hold at the bottom of the bracket is kept" -body {
    started hold fall {} {hold_fall -500}
} -result {-500.00 16}

test start-liberty-bottom-outside "a Liberty hold just below the bottom of the bracket is dropped" -body {
    started hold fall {} {hold_fall -500.001}
} -result {0.00 128}

test start-liberty-first "a Liberty value comes before the flop's own figures" -body {
    started setup fall {setup_rise 35} {setup_fall 80}
} -result {80.00 16}

test start-open "a setup with nothing known starts far around zero" -body {
    started setup rise {} {}
} -result {0.00 128}

test start-setup-other "a setup starts far around the setup of the other D edge" -body {
    started setup fall {setup_rise 35} {}
} -result {35.00 128}

test start-hold-other "a hold starts near the hold of the other D edge" -body {
    started hold fall {setup_rise 35 hold_rise -24 setup_fall 73} {}
} -result {-24.00 16}

test start-hold-setup "a first hold starts from minus the setup up to 128 steps above it" -body {
    set start [aperture::start hold rise {setup_rise 35e-12} {}]
    set step [expr {1.3e-9 / 2048}]
    list [format %.2f [expr {([dict get $start value] + 35e-12) / $step}]] [dict get $start span]
} -result {64.00 128}

# the flip point half the narrower window behind the setup, in both orders
test start-flip-rise-narrower "the flip point starts half the narrower rising window behind each setup" -body {
    set found {setup_rise 80 hold_rise -20 setup_fall 90 hold_fall 10}
    list [started flip rise $found {}] [started flip fall $found {}]
} -result {{50.00 16} {60.00 16}}

test start-flip-fall-narrower "the flip point starts half the narrower falling window behind each setup" -body {
    set found {setup_rise 80 hold_rise 40 setup_fall 90 hold_fall -10}
    list [started flip rise $found {}] [started flip fall $found {}]
} -result {{40.00 16} {50.00 16}}

test start-flip-incomplete "a flip point with a window missing starts far around zero" -body {
    started flip rise {setup_rise 80 hold_rise -20 setup_fall 90} {}
} -result {0.00 128}

# a bracket between trials already run, at most 64 grid steps wide
proc remembered_start {bottom top} {
    set found [ps_to_s {setup_rise 80 hold_rise -20 setup_fall 90 hold_fall 10}]
    set values [lmap step [list $bottom $top] {constraint::at -0.5e-9 0.8e-9 2048 $step}]
    set start [aperture::start flip rise $found {} $values]
    return [list [expr {round(([dict get $start value] + 0.5e-9) / (1.3e-9 / 2048))}] [dict get $start span]]
}

test start-remembered-inside "a remembered bracket 64 steps wide is searched between its own ends" -body {
    remembered_start 900 964
} -result {932 64}

test start-remembered-outside "one 65 steps wide gives way to the window" -body {
    remembered_start 900 965
} -result {866 16}

test start-remembered-inverted "a kept value above a taken one is no bracket" -body {
    remembered_start 964 900
} -result {866 16}

test start-unknown "a search of an unknown kind fails" -body {
    failure {aperture::start width rise {} {}}
} -result {no search of 'width'}

# the bracket that trials already run give the flip point: the greatest lead
# that kept the old value and the least that took the new, in both orders; a
# setup trial is remembered as the flip trial it also is
proc remember {models cell values {kind setup} {sense rise}} {
    foreach value $values {
        set wave [synthetic_wave [dict get $models $cell] [expr {$kind eq "setup" ? "flip" : $kind}] $sense $value]
        dict set aperture::trials [list $cell $kind $sense $value] $wave
    }
}

proc remembered {values {models ""} {kind setup} {sense rise}} {
    if {$models eq ""} {
        set models $::synthetic
    }
    set aperture::trials {}
    remember $models foxtdc__sampff_1 $values $kind $sense
    set context [dict merge [synthetic_context] {cell foxtdc__sampff_1 where test}]
    set known [aperture::remembered $context rise]
    set aperture::trials {}
    return [lmap value $known {format %.1f [expr {$value * 1e12}]}]
}

test remembered-rising "the greatest kept and least taken lead are found when the leads rise" -body {
    remembered {10e-12 30e-12 40e-12 45e-12 60e-12 90e-12}
} -result {40.0 45.0}

test remembered-falling "and when they fall" -body {
    remembered {90e-12 60e-12 45e-12 40e-12 30e-12 10e-12}
} -result {40.0 45.0}

test remembered-undecided "a trial whose Q stands between the rails gives no bound" -body {
    set models $synthetic
    dict set models foxtdc__sampff_1 stuck 1
    remembered {10e-12 38e-12 45e-12 60e-12} $models
} -result {10.0 60.0}

test remembered-hold "hold trials give no bound" -body {
    remembered {10e-12 60e-12} "" hold
} -result {}

test remembered-other-edge "trials of the other D edge give no bound" -body {
    remembered {10e-12 60e-12} "" setup fall
} -result {}

test remembered-one-side "taken leads alone give no bracket" -body {
    remembered {45e-12 60e-12}
} -result {}

# every corner's figures from make, and the Liberty of the typical corner
# against the flip point there; the flop's Liberty comes from sampff-char
test report-built "the report of make holds every corner and matches their figures" -body {
    set text [files::read build/reports/aperture.txt "aperture report"]
    set paths [lmap corner [corners::names] {file join build reports aperture_$corner.txt}]
    list [regexp -all -line {^\S+ \(commit \S+\), D slew [0-9.]+ ps \(rise\) and [0-9.]+ ps \(fall\)$} $text] \
        [regexp -all -line {^(widest|largest) } $text] \
        [expr {$text eq [aperture::report [aperture::gather $paths]]}]
} -result {5 4 1}

foreach sense {rise fall} {
    test liberty-live-$sense "the Liberty's capture offset for D $sense lies within 25 % of the flip point at $aperture::compare_corner" -body {
        lassign [aperture::check_liberty build/lib/foxtdc__$aperture::compare_corner.lib \
            build/reports/aperture_$aperture::compare_corner.txt] comparison text
        puts $text
        dict get $comparison rows $sense inside
    } -result 1
}
