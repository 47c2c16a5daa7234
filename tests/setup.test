package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char waveform.tcl]

set cases [file join [file dirname [info script]] cases setup]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc rounded {pairs} {
    set out {}
    foreach pair $pairs {
        lappend out [format "%.1f %.3f" [expr {[lindex $pair 0] * 1e12}] [lindex $pair 1]]
    }
    return $out
}

# corners of the locked limits file
test corners-locked "the locked file gives the five corners in order" -body {
    corners::names
} -result {tt_027C_1v80 tt_n40C_1v80 tt_125C_1v80 ss_n40C_1v60 ss_125C_1v60}

test corners-values "a corner carries its process, supply and temperature" -body {
    set corner [corners::get ss_n40C_1v60]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
} -result {ss 1.6 -40}

test corners-missing-file "a missing corner file fails" -body {
    failure {corners::read [file join $cases absent.toml]}
} -match glob -result {no corner file *absent.toml}

test corners-garbled "a line with no equals sign fails" -body {
    failure {corners::read [file join $cases corners_garbled.toml]}
} -result {corners_garbled.toml:7: cannot read 'temp 27'}

test corners-nokit "a process that the kit does not have fails" -body {
    failure {corners::read [file join $cases corners_nokit.toml]}
} -result {corners_nokit.toml:3: corner nokit_027C_1v80 has process 'nokit'}

test corners-no-temp "a corner with no temperature fails" -body {
    failure {corners::read [file join $cases corners_no_temp.toml]}
} -result {corners_no_temp.toml:3: corner has no temp}

test corners-twice "a corner named twice fails" -body {
    failure {corners::read [file join $cases corners_twice.toml]}
} -result {corners_twice.toml names corner tt_027C_1v80 twice}

test corners-unknown "an unknown corner name fails" -body {
    failure {corners::get ff_n40C_1v95}
} -result {no corner named 'ff_n40C_1v95'}

# the tap's edges
test edges-data "the committed typical edges hold a rise and a fall from share 0 to 1" -body {
    set shapes [waveform::shapes char/edges/tt_027C_1v80.data]
    lmap sense {rise fall} {
        set points [dict get $shapes $sense]
        list [lindex $points 0 1] [lindex $points end 1] [expr {[llength $points] > 10}]
    }
} -result {{0 1 1} {0 1 1}}

test edges-no-fall "a data file with no fall edge fails" -body {
    failure {waveform::shapes [file join $cases edges_no_fall.data]}
} -result {edges_no_fall.data has no fall edge}

test edges-garbled "a line that is no edge fails" -body {
    failure {waveform::shapes [file join $cases edges_garbled.data]}
} -result {edges_garbled.data:3: cannot read 'fall {0 0} {10 1}'}

test edges-back "a share that falls back fails" -body {
    failure {waveform::shapes [file join $cases edges_back.data]}
} -result {edges_back.data:2: waveform point '2 0.5' does not rise after '1 0.6'}

test edges-short "an edge that starts above share 0 fails" -body {
    failure {waveform::shapes [file join $cases edges_short.data]}
} -result {edges_short.data:2: a waveform runs from share 0 to share 1}

test edges-missing "a missing data file fails" -body {
    failure {waveform::shapes [file join $cases absent.data]}
} -match glob -result {no edge data *absent.data}

# expected from the arithmetic of the knee: share 0.2 falls at 4, 0.5 at 10
# and 1 at 30, so a 36 ps slew (20 to 50 %) scales time by 6 and puts the
# points at -60, 0 and +120 ps
test edge-knee-transition "the knee rises from 20 to 50 % in 6 units, the ramp falls in 3" -body {
    set shapes [waveform::shapes [file join $cases edges_knee.data]]
    lmap sense {rise fall} {waveform::transition [dict get $shapes $sense]}
} -result {6.0 3.0}

test edge-knee-rise "a rising edge is scaled to its slew around its middle" -body {
    set shapes [waveform::shapes [file join $cases edges_knee.data]]
    rounded [waveform::edge [dict get $shapes rise] 36e-12 rise 100e-12 0 1.8]
} -result {{40.0 0.000} {100.0 0.900} {220.0 1.800}}

test edge-knee-lead "the knee starts 60 ps before its middle and ends 120 ps after" -body {
    set shapes [waveform::shapes [file join $cases edges_knee.data]]
    lmap value [waveform::lead [dict get $shapes rise] 36e-12] {format %.1f [expr {$value * 1e12}]}
} -result {60.0 120.0}

# the falling ramp makes 20 to 50 % in 3 units, so a 60 ps slew lasts 200 ps
test edge-ramp-fall "a falling edge takes the fall shape and completes downwards" -body {
    set shapes [waveform::shapes [file join $cases edges_knee.data]]
    set text [waveform::pwl $shapes 0 1.8 1 {{fall 150e-12 60e-12}}]
} -result {pwl(0 1.8 5e-11 1.8 2.5e-10 0)}

test edge-pair "a rise then a fall each take their own shape" -body {
    set shapes [waveform::shapes [file join $cases edges_knee.data]]
    waveform::pwl $shapes 0 1.8 0 {{rise 100e-12 36e-12} {fall 400e-12 60e-12}}
} -result {pwl(0 0 4e-11 0 1e-10 0.9 2.2e-10 1.8 3e-10 1.8 5e-10 0)}

test edge-overlap "edges that overlap fail" -body {
    set shapes [waveform::shapes [file join $cases edges_knee.data]]
    failure {waveform::pwl $shapes 0 1.8 0 {{rise 100e-12 36e-12} {fall 120e-12 36e-12}}}
} -result {edges overlap at 6e-11}

# the rise ends at 220 ps and the fall starts 100 ps before its middle
test edge-just-apart "a fall that starts 1 ps after the rise ends is taken" -body {
    set shapes [waveform::shapes [file join $cases edges_knee.data]]
    waveform::pwl $shapes 0 1.8 0 {{rise 100e-12 36e-12} {fall 321e-12 60e-12}}
} -result {pwl(0 0 4e-11 0 1e-10 0.9 2.2e-10 1.8 2.21e-10 1.8 4.21e-10 0)}

test edge-just-touching "a fall that starts as the rise ends overlaps it" -body {
    set shapes [waveform::shapes [file join $cases edges_knee.data]]
    failure {waveform::pwl $shapes 0 1.8 0 {{rise 100e-12 36e-12} {fall 320e-12 60e-12}}}
} -result {edges overlap at 2.2e-10}

test edge-same-level "an edge that does not change the level fails" -body {
    set shapes [waveform::shapes [file join $cases edges_knee.data]]
    failure {waveform::pwl $shapes 0 1.8 1 {{rise 100e-12 36e-12}}}
} -result {edge rise at 100e-12 does not change the level}
