package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. benches kit_delay.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases kit]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [string map [list $::root/ ""] $message]
    }
    return "no error"
}

proc case_values {name} {
    kit_delay::read_log [files::read [file join $::cases $name] "case"]
}

proc typical_tree {} {
    libread::read_file [file join $::root lib foxtdc__tt_027C_1v80.lib]
}

# the log's measures

test kit-read-log "every measure of the deck is read from the log" -body {
    set values [case_values tt_027C_1v80.meas]
    list [dict size $values] [dict get $values t3_rise_delay] [dict get $values clock_slew]
} -result {29 8.728574e-11 2.224990e-11}

test kit-read-log-missing "a log without one measure line fails" -body {
    failure {case_values missing.meas}
} -result {no value of t3_fall_delay in the log}

test kit-read-log-garbled "a garbled value fails" -body {
    failure {case_values garbled.meas}
} -result {s_clkq_rise = '3.49446.8e-10' is not a finite number}

test kit-measures-named "the deck asks for every measure that the reader reads" -body {
    set asked [lmap line [kit_delay::measures 1.8] {lindex $line 2}]
    expr {[lsort $asked] eq [lsort [kit_delay::measure_names]]}
} -result 1

test kit-slew-levels "a fall's transition runs from 80 % down to 50 % of the swing" -body {
    lmap sense {rise fall} {lmap level [kit_delay::slew_levels 1.8 $sense] {format %.2f $level}}
} -result {{0.36 0.90} {1.44 0.90}}

# figures from the log

test kit-line-delays "each side's delay is the mean of its measured stages, rise and fall" -body {
    set values [case_values tt_027C_1v80.meas]
    lmap side {t p} {
        set delays [kit_delay::line_delays $values $side]
        lmap key {rise fall both} {kit_delay::ps [dict get $delays $key]}
    }
} -result {{87.29 82.66 84.98} {98.46 88.78 93.62}}

test kit-line-delays-negative "a stage whose output crosses before its input fails" -body {
    set values [case_values tt_027C_1v80.meas]
    dict set values p4_fall_delay -1e-12
    failure {kit_delay::line_delays $values p}
} -result {a fall delay of -1e-12 s on side p}

test kit-clock-to-q "clock to Q of each flop, and its mean" -body {
    set values [case_values tt_027C_1v80.meas]
    lmap prefix {s k} {
        set delays [kit_delay::clock_to_q $values $prefix]
        lmap key {rise fall both} {kit_delay::ps [dict get $delays $key]}
    }
} -result {{349.45 349.83 349.64} {372.38 408.59 390.48}}

# from the log: 1.8 V x (15.5327 fC - 0.3219 nA x 3.0 ns) = 27.957 fJ
# and 1.8 V x (11.2197 fC - 0.3678 nA x 3.1 ns) = 20.193 fJ
test kit-energy "supply energy of the measured tap, less its leakage" -body {
    lmap value [kit_delay::transition_energy [case_values tt_027C_1v80.meas] t 1.8] {
        format %.3f [expr {$value * 1e15}]
    }
} -result {24.075 27.957 20.193}

test kit-energy-none "a window in which the stage draws nothing fails" -body {
    set values [case_values tt_027C_1v80.meas]
    dict set values p_charge_fall 0
    failure {kit_delay::transition_energy $values p 1.8}
} -result {side p draws no energy over its fall (-2.92e-20 J)}

# ratios

test kit-ratio-ours-faster "a faster slice gives a ratio under 1" -body {
    format %.4f [kit_delay::ratio 84.98e-12 93.62e-12]
} -result 0.9077

test kit-ratio-ours-slower "the same values the other way give its inverse" -body {
    format %.4f [kit_delay::ratio 93.62e-12 84.98e-12]
} -result 1.1017

test kit-ratio-zero "a zero delay of the kit fails" -body {
    failure {kit_delay::ratio 84.98e-12 0}
} -result {a ratio of delays needs two positive values, not '84.98e-12' and '0'}

test kit-ratio-garbled "a value that is not a number fails" -body {
    failure {kit_delay::ratio 84.98e-12 9x}
} -result {a ratio of delays needs two positive values, not '84.98e-12' and '9x'}

# kit cells

test kit-extracted "a kit cell's netlist from signoff extract" -body {
    set folder [file join $root build test kit extracted]
    file delete -force $folder
    files::write [file join $folder sky130_fd_sc_hd__inv_1.spice] \
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    file tail [kit::extracted sky130_fd_sc_hd__inv_1 $folder]
} -result sky130_fd_sc_hd__inv_1.spice

test kit-not-extracted "a kit cell that was not extracted fails" -body {
    set folder [file join $root build test kit empty]
    file delete -force $folder
    file mkdir $folder
    failure {kit::extracted sky130_fd_sc_hd__dfrtp_1 $folder}
} -result {no extracted netlist of sky130_fd_sc_hd__dfrtp_1 in empty (make extract writes the kit's cells)}

test kit-extracted-other-cell "a netlist that holds another cell fails" -body {
    set folder [file join $root build test kit other]
    file delete -force $folder
    files::write [file join $folder sky130_fd_sc_hd__inv_1.spice] ".subckt nokit__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    failure {kit::extracted sky130_fd_sc_hd__inv_1 $folder}
} -result {no .subckt line of sky130_fd_sc_hd__inv_1 in sky130_fd_sc_hd__inv_1.spice}

test kit-nokit "a kit library that is not on the machine fails" -body {
    failure {kit::library_file lef lef nokit}
} -result {no lef file of the kit library nokit}

test kit-schematic "the kit's inverter is copied from its schematic netlist, .subckt to .ends" -body {
    set path [kit::schematic sky130_fd_sc_hd__inv_1 [file join $root build test kit]]
    set text [files::read $path "copy"]
    list [regexp -line {^\.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y$} $text] \
        [regexp {\n\.ends\s*$} $text] [regexp -all -line {^X} $text]
} -result {1 1 2}

test kit-schematic-nokit "a netlist without the cell fails" -body {
    failure {kit::schematic sky130_fd_sc_hd__dfrtp_1 [file join $root build test kit] \
        [file join $cases nokit.spice]}
} -result {no subcircuit sky130_fd_sc_hd__dfrtp_1 in nokit.spice}

test kit-instance-wells "a kit cell's wells follow its supply and ground" -body {
    kit_delay::instance xp3a sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y} \
        [dict create A p2 Y p3m VPWR vpair]
} -result {xp3a p2 0 0 vpair vpair p3m sky130_fd_sc_hd__inv_1}

test kit-instance-unknown-port "a port that the bench does not drive fails" -body {
    failure {kit_delay::instance xk nokit__dfstp_1 {CLK D SET_B VGND VPWR Q} [dict create CLK c D d Q q VPWR vpwr]}
} -result {nokit__dfstp_1 has a port SET_B that the bench does not drive}

# areas

test kit-areas "the tap beside two inv_1 and the flop beside dfrtp_1" -body {
    dict map {name area} [kit_delay::areas] {format %.4f $area}
} -result {tap_area_um2 44.3904 inv1_pair_area_um2 7.5072 sampff_area_um2 44.3904 dfrtp_area_um2 25.0240}

test kit-area-garbled "a SIZE that cannot be read fails" -body {
    failure {kit::lef_area [file join $cases garbled.lef] nokit__inv_1}
} -result {no SIZE of nokit__inv_1 in garbled.lef}

test kit-area-next-macro "a macro's SIZE is read from its own macro" -body {
    kit::lef_area [file join $cases garbled.lef] nokit__inv_2
} -result 5.0048

test kit-area-missing "a macro that the LEF lacks fails" -body {
    failure {kit::lef_area [file join $cases garbled.lef] nokit__inv_4}
} -result {no MACRO nokit__inv_4 in garbled.lef}

# loads and the second calculation against the Liberty

test kit-loads "D of the flop on each tap, T and TN of the one-hot slice on each Q" -body {
    dict map {name load} [kit_delay::loads [typical_tree]] {format %.3f [expr {$load * 1e3}]}
} -result {data 2.112 output 5.444}

test kit-loads-missing "a Liberty without the flop fails" -body {
    failure {kit_delay::loads [libread::parse "library (nokit) { cell (foxtdc__th2oh_1) { pin (T) { capacitance : 0.002; } pin (TN) { capacitance : 0.003; } } }"]}
} -result {library (nokit) has no cell foxtdc__sampff_1}

test kit-loads-garbled "a pin capacitance that is not a number fails" -body {
    failure {kit_delay::loads [libread::parse "library (nokit) { cell (foxtdc__sampff_1) { pin (D) { capacitance : 2f; } } }"]}
} -result {pin D of foxtdc__sampff_1 has a capacitance of '2f'}

proc checked {name values} {
    set tree [typical_tree]
    set loads [kit_delay::loads $tree]
    set rows [kit_delay::${name}_rows $tree $values $loads {*}[expr {$name eq "energy" ? 1.8 : ""}]]
    lassign [kit_delay::worst_difference $rows] pct label
    list [format %.3f $pct] $label
}

test kit-check-tap "the bench's taps against the committed Liberty of tt_027C_1v80" -body {
    checked tap [case_values tt_027C_1v80.meas]
} -result {1.027 {tap 3 rise}}

test kit-check-clock "the bench's clock to Q against the same Liberty" -body {
    checked clock [case_values tt_027C_1v80.meas]
} -result {0.384 {clock to Q fall}}

test kit-check-energy "the bench's tap energy against internal power plus CV squared" -body {
    checked energy [case_values tt_027C_1v80.meas]
} -result {2.209 {tap 3 rise and fall}}

# swapped, the bench's fall lies 5.03 % from the table's and its rise 6.27 %,
# both past the row's 5 %
test kit-check-tap-swapped "the tap's edges swapped in the bench lie past 5 %" -body {
    set values [case_values tt_027C_1v80.meas]
    foreach stage {3 4} {
        set rise [dict get $values t${stage}_rise_delay]
        dict set values t${stage}_rise_delay [dict get $values t${stage}_fall_delay]
        dict set values t${stage}_fall_delay $rise
    }
    checked tap $values
} -result {6.271 {tap 3 rise}}

test kit-check-tap-doubled "a doubled delay lies about 100 % from the table" -body {
    set values [case_values tt_027C_1v80.meas]
    foreach key {t3_rise_delay t3_fall_delay} {
        dict set values $key [expr {2 * [dict get $values $key]}]
    }
    checked tap $values
} -result {98.922 {tap 3 fall}}

test kit-check-energy-short "a supply charge cut by 40 % lies far from the table" -body {
    set values [case_values tt_027C_1v80.meas]
    foreach sense {rise fall} {
        dict set values t_charge_$sense [expr {0.6 * [dict get $values t_charge_$sense]}]
    }
    lindex [checked energy $values] 0
} -result 38.678

test kit-worst-first "the worst difference is found when it comes first" -body {
    kit_delay::worst_difference {a 106 100 b 101 100}
} -result {6.0 a}

test kit-worst-last "and when it comes last" -body {
    kit_delay::worst_difference {a 101 100 b 94 100}
} -result {6.0 b}

test kit-worst-none "nothing to compare fails" -body {
    failure {kit_delay::worst_difference {}}
} -result {nothing to compare with the Liberty}

test kit-difference-garbled "a Liberty value that is not a number fails" -body {
    failure {kit_delay::difference_pct 1.0 n/a}
} -result {a Liberty value of 'n/a' cannot be compared}

test kit-environment "a run outside signoff fails" -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set message [failure {bench::environment}]
    array set env $saved
    set message
} -result {SIGNOFF_CORNER is not set; signoff runs this bench}
