#!/usr/bin/env tclsh
# delay tap and sampling flop beside the kit's inv_1 pair and dfrtp_1, run by
# signoff at each corner on netlists extracted from layout:
#   tclsh benches/kit_delay.tcl

set bench_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $bench_root char kit.tcl]
source [file join $bench_root char measure.tcl]
source [file join $bench_root char libread.tcl]
source [file join $bench_root char verilog.tcl]
source [file join $bench_root benches bench.tcl]

namespace eval kit_delay {
    variable root $::bench_root
    variable inverter sky130_fd_sc_hd__inv_1
    variable flop sky130_fd_sc_hd__dfrtp_1
    variable tap foxtdc__dlytap_1
    variable sampff foxtdc__sampff_1
    variable onehot foxtdc__th2oh_1

    # six stages and a dummy seventh that loads the sixth; the middle two are
    # measured, and the first of them has a supply of its own
    variable stages 6
    variable measured {3 4}
    variable supplied 3

    # schedule, s: one rise and one fall down both lines; the flops take a 1
    # at the first clock, a 0 at the second and a 1 at the third
    variable ramp 40e-12
    variable line_rise 0.2e-9
    variable line_fall 3.2e-9
    variable line_end 6.2e-9
    variable clocks {1.0e-9 4.0e-9 7.0e-9}
    variable clock_high 1.0e-9
    variable data_edges {{fall 2.5e-9} {rise 5.5e-9}}
    variable stop 8.5e-9
    variable lead 0.1e-9

    # second calculation against this corner's Liberty
    variable check_corner tt_027C_1v80
}

proc kit_delay::fail {message} {
    return -code error -errorcode {KIT_DELAY} $message
}

interp alias {} kit_delay::instance {} kit::instance

# the deck

# supply of a stage: the measured stage draws from its own source
proc kit_delay::supply {stage own} {
    variable supplied
    return [expr {$stage == $supplied ? $own : "vpwr"}]
}

proc kit_delay::ramp_pairs {vdd edges start} {
    variable ramp
    set level $start
    set pairs [list "0 [expr {$level ? $vdd : 0}]"]
    foreach edge $edges {
        lassign $edge sense time
        if {($sense eq "rise") == $level} {
            fail "edge $sense at $time does not change the level"
        }
        set from [expr {$level ? $vdd : 0}]
        set to [expr {$level ? 0 : $vdd}]
        lappend pairs [format "%.6g %g" $time $from] [format "%.6g %g" [expr {$time + $ramp}] $to]
        set level [expr {!$level}]
    }
    return [join $pairs]
}

proc kit_delay::clock_edges {} {
    variable clocks
    variable clock_high
    set edges {}
    foreach time $clocks {
        lappend edges [list rise $time] [list fall [expr {$time + $clock_high}]]
    }
    return $edges
}

# netlists: {cell path}; loads: {data pF output pF}
proc kit_delay::deck {context netlists loads title} {
    variable tap
    variable sampff
    variable inverter
    variable flop
    variable stages
    variable line_rise
    variable line_fall
    variable data_edges
    set vdd [dict get $context vdd]
    set lines [list "* foxtdc kit_delay at [dict get $context corner], $title" ".include [dict get $context header]"]
    foreach path [lsort -unique [dict values $netlists]] {
        lappend lines ".include $path"
    }
    lappend lines ".option $spice::options"
    foreach source {vpwr vtap vpair} {
        lappend lines "v$source $source 0 $vdd"
    }
    lappend lines "vline line 0 pwl([ramp_pairs $vdd [list [list rise $line_rise] [list fall $line_fall]] 0])"
    lappend lines "vclk clk 0 pwl([ramp_pairs $vdd [clock_edges] 0])"
    lappend lines "vd d 0 pwl([ramp_pairs $vdd $data_edges 1])"
    set data_load [dict get $loads data]
    set output_load [dict get $loads output]

    set tap_ports [kit::ports [dict get $netlists $tap] $tap]
    set inverter_ports [kit::ports [dict get $netlists $inverter] $inverter]
    set previous line
    for {set stage 1} {$stage <= $stages + 1} {incr stage} {
        lappend lines [instance xt$stage $tap $tap_ports \
            [dict create A [expr {$stage == 1 ? "line" : "t[expr {$stage - 1}]"}] Y t$stage VPWR [supply $stage vtap]]]
        lappend lines [instance xp${stage}a $inverter $inverter_ports \
            [dict create A $previous Y p${stage}m VPWR [supply $stage vpair]]]
        lappend lines [instance xp${stage}b $inverter $inverter_ports \
            [dict create A p${stage}m Y p$stage VPWR [supply $stage vpair]]]
        if {$stage <= $stages} {
            lappend lines "ct$stage t$stage 0 ${data_load}p" "cp$stage p$stage 0 ${data_load}p"
        }
        set previous p$stage
    }

    # both CLK pins on one net after the two taps, so that each flop sees the
    # same edge; with a pair of taps each, the larger CLK pin slows its own edge
    lappend lines [instance xc1 $tap $tap_ports [dict create A clk Y c1 VPWR vpwr]]
    lappend lines [instance xc2 $tap $tap_ports [dict create A c1 Y ffclk VPWR vpwr]]
    foreach {prefix cell} [list s $sampff k $flop] {
        lappend lines [instance x${prefix}ff $cell [kit::ports [dict get $netlists $cell] $cell] \
            [dict create CLK ffclk D d RESET_B vpwr Q ${prefix}q VPWR vpwr]]
        lappend lines "c${prefix}q ${prefix}q 0 ${output_load}p"
    }

    lappend lines ".control" "tran 1p [format %.6g $kit_delay::stop] 0 $spice::max_step"
    lappend lines {*}[measures $vdd]
    lappend lines "echo foxtdc run complete" ".endc" ".end"
    return [join $lines \n]
}

# levels of a transition's start and end, from measure::slew_shares
proc kit_delay::slew_levels {vdd sense} {
    lassign $measure::slew_shares first second
    if {$sense eq "rise"} {
        return [list [expr {$first * $vdd}] [expr {$second * $vdd}]]
    }
    return [list [expr {(1 - $first) * $vdd}] [expr {(1 - $second) * $vdd}]]
}

# the supply windows of the measured stages, {SENSE FROM TO ...}, s
proc kit_delay::windows {} {
    variable line_rise
    variable line_fall
    variable line_end
    variable lead
    return [list rise [expr {$line_rise - $lead}] [expr {$line_fall - $lead}] \
        fall [expr {$line_fall - $lead}] $line_end]
}

proc kit_delay::measures {vdd} {
    variable measured
    variable clocks
    variable lead
    set half [expr {0.5 * $vdd}]
    set lines {}
    foreach side {t p} {
        foreach stage $measured {
            set in $side[expr {$stage - 1}]
            foreach sense {rise fall} {
                lappend lines "meas tran ${side}${stage}_${sense}_delay trig v($in) val=$half $sense=1 targ v($side$stage) val=$half $sense=1"
                lassign [slew_levels $vdd $sense] low high
                lappend lines "meas tran ${side}${stage}_${sense}_slew trig v($in) val=$low $sense=1 targ v($in) val=$high $sense=1"
            }
        }
    }

    # supply energy of the measured stage over each edge, less what it draws once settled
    foreach {side source} {t vvtap p vvpair} {
        foreach {sense from to} [windows] {
            lappend lines [format "meas tran %s_charge_%s integ i(%s) from=%.6g to=%.6g" $side $sense $source $from $to]
            lappend lines [format "meas tran %s_standing_%s find i(%s) at=%.6g" $side $sense $source $to]
        }
    }

    # clock to Q: Q falls at the second clock and rises at the third
    foreach prefix {s k} {
        foreach {sense number} {fall 1 rise 2} {
            set after [format %.6g [expr {[lindex $clocks $number] - $lead}]]
            lappend lines "meas tran ${prefix}_clkq_$sense trig v(ffclk) val=$half rise=1 td=$after targ v(${prefix}q) val=$half $sense=1 td=$after"
        }
    }
    lassign [slew_levels $vdd rise] low high
    set after [format %.6g [expr {[lindex $clocks 2] - $lead}]]
    lappend lines "meas tran clock_slew trig v(ffclk) val=$low rise=1 td=$after targ v(ffclk) val=$high rise=1 td=$after"
    return $lines
}

proc kit_delay::measure_names {} {
    variable measured
    set names {}
    foreach side {t p} {
        foreach stage $measured {
            foreach sense {rise fall} {
                lappend names ${side}${stage}_${sense}_delay ${side}${stage}_${sense}_slew
            }
        }
        foreach sense {rise fall} {
            lappend names ${side}_charge_$sense ${side}_standing_$sense
        }
    }
    foreach prefix {s k} {
        lappend names ${prefix}_clkq_fall ${prefix}_clkq_rise
    }
    lappend names clock_slew
    return $names
}

# reading a run

# every measure that the deck asks for, as a dict; a missing or garbled line fails
proc kit_delay::read_log {text} {
    if {[catch {spice::values $text [measure_names]} values]} {
        fail $values
    }
    return $values
}

proc kit_delay::mean {values} {
    if {![llength $values]} {
        fail "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ours over the kit's; both must be positive delays
proc kit_delay::ratio {ours theirs} {
    foreach value [list $ours $theirs] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "a ratio of delays needs two positive values, not '$ours' and '$theirs'"
        }
    }
    return [expr {double($ours) / $theirs}]
}

# delays of the measured stages of one side, {rise R fall F both B}, s
proc kit_delay::line_delays {values side} {
    variable measured
    set found [dict create]
    set every {}
    foreach sense {rise fall} {
        set delays [lmap stage $measured {dict get $values ${side}${stage}_${sense}_delay}]
        foreach delay $delays {
            if {$delay <= 0} {
                fail "a $sense delay of [format %.3g $delay] s on side $side"
            }
        }
        dict set found $sense [mean $delays]
        lappend every {*}$delays
    }
    dict set found both [mean $every]
    return $found
}

# energy of one transition of the measured stage: the mean of its rise and fall, J
proc kit_delay::transition_energy {values side vdd} {
    set drawn {}
    foreach {sense from to} [windows] {
        set charge [dict get $values ${side}_charge_$sense]
        set standing [dict get $values ${side}_standing_$sense]
        set energy [expr {-$vdd * ($charge - $standing * ($to - $from))}]
        if {$energy <= 0} {
            fail "side $side draws no energy over its $sense ([format %.3g $energy] J)"
        }
        lappend drawn $energy
    }
    return [list [mean $drawn] {*}$drawn]
}

proc kit_delay::clock_to_q {values prefix} {
    set found [dict create]
    foreach sense {rise fall} {
        set delay [dict get $values ${prefix}_clkq_$sense]
        if {$delay <= 0} {
            fail "clock to Q $sense of [format %.3g $delay] s ($prefix)"
        }
        dict set found $sense $delay
    }
    dict set found both [mean [dict values $found]]
    return $found
}

# areas

proc kit_delay::areas {{library ""}} {
    variable root
    variable tap
    variable sampff
    variable inverter
    variable flop
    set kit_lef [kit::library_file lef lef $library]
    set found [dict create]
    dict set found tap_area_um2 [kit::lef_area [file join $root cells $tap $tap.lef] $tap]
    dict set found inv1_pair_area_um2 [expr {2 * [kit::lef_area $kit_lef $inverter]}]
    dict set found sampff_area_um2 [kit::lef_area [file join $root cells $sampff $sampff.lef] $sampff]
    dict set found dfrtp_area_um2 [kit::lef_area $kit_lef $flop]
    return $found
}

# Liberty

proc kit_delay::pin_capacitance {tree cell pin {kind capacitance}} {
    set group [libread::child [libread::child $tree cell $cell] pin $pin]
    set value [libread::attribute $group $kind]
    if {![string is double -strict $value] || $value <= 0} {
        fail "pin $pin of $cell has a $kind of '$value'"
    }
    return $value
}

# the tap's column load, and the Q load of the column: T and TN of the one-hot slice, pF
proc kit_delay::loads {tree} {
    variable sampff
    variable onehot
    set data [pin_capacitance $tree $sampff D]
    set output [expr {[pin_capacitance $tree $onehot T] + [pin_capacitance $tree $onehot TN]}]
    return [dict create data $data output $output]
}

proc kit_delay::table_value {timing kind slew load} {
    set groups [libread::children $timing $kind]
    if {[llength $groups] != 1} {
        fail "timing from [libread::attribute $timing related_pin] has [llength $groups] $kind tables"
    }
    return [libread::interpolate [libread::table [lindex $groups 0]] $slew $load]
}

proc kit_delay::internal_power {pin related} {
    set found {}
    foreach group [libread::children $pin internal_power] {
        if {[libread::attribute $group related_pin] eq $related} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        fail "pin [lindex [dict get $pin args] 0] has [llength $found] internal_power groups from $related"
    }
    return [lindex $found 0]
}

# share by which a bench figure lies from the Liberty's, in %
proc kit_delay::difference_pct {bench liberty} {
    if {![string is double -strict $liberty] || $liberty <= 0} {
        fail "a Liberty value of '$liberty' cannot be compared"
    }
    return [expr {100.0 * abs($bench - $liberty) / $liberty}]
}

# the greatest difference, with what gave it, from {label bench liberty ...}
proc kit_delay::worst_difference {rows} {
    set worst ""
    foreach {label bench liberty} $rows {
        set pct [difference_pct $bench $liberty]
        if {$worst eq "" || $pct > [lindex $worst 0]} {
            set worst [list $pct $label]
        }
    }
    if {$worst eq ""} {
        fail "nothing to compare with the Liberty"
    }
    return $worst
}

# each measured tap against its table at its own input slew and load
proc kit_delay::tap_rows {tree values loads} {
    variable tap
    variable measured
    set timing [verilog::timing_of [libread::child [libread::child $tree cell $tap] pin Y] A combinational]
    set rows {}
    foreach stage $measured {
        foreach sense {rise fall} {
            set load [expr {[pin_capacitance $tree $tap A ${sense}_capacitance] + [dict get $loads data]}]
            set slew [expr {[dict get $values t${stage}_${sense}_slew] * 1e9}]
            lappend rows "tap $stage $sense" [dict get $values t${stage}_${sense}_delay] \
                [expr {[table_value $timing cell_$sense $slew $load] * 1e-9}]
        }
    }
    return $rows
}

proc kit_delay::clock_rows {tree values loads} {
    variable sampff
    set timing [verilog::timing_of [libread::child [libread::child $tree cell $sampff] pin Q] CLK rising_edge]
    set slew [expr {[dict get $values clock_slew] * 1e9}]
    set rows {}
    foreach sense {rise fall} {
        lappend rows "clock to Q $sense" [dict get $values s_clkq_$sense] \
            [expr {[table_value $timing cell_$sense $slew [dict get $loads output]] * 1e-9}]
    }
    return $rows
}

# the measured tap's rise and fall energy from the supply against its
# internal power plus the CV^2 of its load, J
proc kit_delay::energy_rows {tree values loads vdd} {
    variable tap
    variable supplied
    set timing [internal_power [libread::child [libread::child $tree cell $tap] pin Y] A]
    lassign [transition_energy $values t $vdd] mean rise fall
    set load [expr {[pin_capacitance $tree $tap A rise_capacitance] + [dict get $loads data]}]
    set liberty [expr {1e-12 * ([table_value $timing rise_power [expr {[dict get $values t${supplied}_rise_slew] * 1e9}] $load]
        + [table_value $timing fall_power [expr {[dict get $values t${supplied}_fall_slew] * 1e9}] $load]
        + $load * $vdd * $vdd)}]
    return [list "tap $supplied rise and fall" [expr {$rise + $fall}] $liberty]
}

proc kit_delay::ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc kit_delay::simulate {context netlists loads title folder} {
    file mkdir $folder
    set log [spice::run $folder [deck $context $netlists $loads $title]]
    return [read_log [files::read $log "ngspice log"]]
}

proc kit_delay::run {} {
    variable root
    variable tap
    variable sampff
    variable inverter
    variable flop
    variable check_corner
    set context [bench::environment]
    set corner [dict get $context corner]
    set vdd [dict get $context vdd]
    set tree [libread::read_file [file join $root lib foxtdc__$corner.lib]]
    set loads [loads $tree]

    set netlists [dict create $tap [dict get $context netlist] $sampff [spice::netlist $sampff] \
        $inverter [kit::extracted $inverter] $flop [kit::extracted $flop]]
    foreach name {extracted schematic} {
        file delete -force [file join [dict get $context dir] $name]
    }
    set values [simulate $context $netlists $loads "netlists extracted from layout" [file join [dict get $context dir] extracted]]

    set folder [file join [dict get $context dir] schematic]
    file mkdir $folder
    set kit_schematic [dict create $inverter [kit::schematic $inverter $folder] $flop [kit::schematic $flop $folder]]
    set schematic_values [simulate $context [dict merge $netlists $kit_schematic] $loads \
        "the kit's cells from its schematic netlist" $folder]

    set tap_delay [line_delays $values t]
    set pair_delay [line_delays $values p]
    set clkq [clock_to_q $values s]
    set kit_clkq [clock_to_q $values k]
    puts [format "tap load: next stage and %.3f fF (D of %s); Q load %.3f fF (T and TN of %s)" \
        [expr {[dict get $loads data] * 1e3}] $sampff [expr {[dict get $loads output] * 1e3}] $kit_delay::onehot]
    foreach sense {rise fall} {
        puts "tap_${sense}_ps = [ps [dict get $tap_delay $sense]]"
        puts "inv1_pair_${sense}_ps = [ps [dict get $pair_delay $sense]]"
    }
    puts "tap_ps = [ps [dict get $tap_delay both]]"
    puts "inv1_pair_ps = [ps [dict get $pair_delay both]]"
    puts "tap_ratio = [format %.4f [ratio [dict get $tap_delay both] [dict get $pair_delay both]]]"
    foreach sense {rise fall} {
        puts "clkq_${sense}_ps = [ps [dict get $clkq $sense]]"
        puts "dfrtp_clkq_${sense}_ps = [ps [dict get $kit_clkq $sense]]"
    }
    puts "clkq_ps = [ps [dict get $clkq both]]"
    puts "dfrtp_clkq_ps = [ps [dict get $kit_clkq both]]"
    puts "clkq_ratio = [format %.4f [ratio [dict get $clkq both] [dict get $kit_clkq both]]]"
    foreach stage $kit_delay::measured {
        foreach sense {rise fall} {
            puts "tap${stage}_input_slew_${sense}_ps = [ps [dict get $values t${stage}_${sense}_slew]]"
            puts "inv1_pair${stage}_input_slew_${sense}_ps = [ps [dict get $values p${stage}_${sense}_slew]]"
        }
    }
    puts "clock_slew_rise_ps = [ps [dict get $values clock_slew]]"
    foreach {side name} {t tap p inv1_pair} {
        lassign [transition_energy $values $side $vdd] mean rise fall
        puts "${name}_energy_fj = [format %.3f [expr {$mean * 1e15}]]"
    }
    dict for {name area} [areas] {
        puts "$name = [format %.4f $area]"
    }
    puts "inv1_pair_schematic_ps = [ps [dict get [line_delays $schematic_values p] both]]"
    puts "dfrtp_schematic_clkq_ps = [ps [dict get [clock_to_q $schematic_values k] both]]"

    if {$corner eq $check_corner} {
        foreach {name rows} [list tap_liberty_pct [tap_rows $tree $values $loads] \
                clkq_liberty_pct [clock_rows $tree $values $loads] \
                tap_energy_liberty_pct [energy_rows $tree $values $loads $vdd]] {
            foreach {label bench liberty} $rows {
                puts [format "%-28s bench %.4g  Liberty %.4g" $label $bench $liberty]
            }
            lassign [worst_difference $rows] pct label
            puts "$name = [format %.3f $pct]"
        }
    }
    puts "cpu_minutes = [format %.3f [bench::cpu_minutes]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        puts stderr "usage: tclsh benches/kit_delay.tcl"
        exit 2
    }
    if {[catch {kit_delay::run} message]} {
        puts stderr "kit_delay: $message"
        exit 1
    }
}
