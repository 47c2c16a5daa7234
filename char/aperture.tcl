#!/usr/bin/env tclsh
# aperture and capture offset of foxtdc__sampff_1 next to the kit's flop:
#   tclsh char/aperture.tcl CORNER OUT
#   tclsh char/aperture.tcl -report OUT FIGURES...
#   tclsh char/aperture.tcl -liberty LIB FIGURES

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] constraint.tcl]
source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] verilog.tcl]
source [file join [file dirname [info script]] point.tcl]
source [file join [file dirname [info script]] kit.tcl]

namespace eval aperture {
    variable cell foxtdc__sampff_1
    variable kit_cell sky130_fd_sc_hd__dfrtp_1

    # node prefix of each flop in the deck
    variable cells {
        foxtdc__sampff_1 sampff
        sky130_fd_sc_hd__dfrtp_1 dfrtp
    }

    # D slew of each edge, {rise S fall S} in s, as a tap in the column
    # drives D at the corner (run_corner), and CLK the slew at which the
    # Verilog model reads its sampling delay
    variable data_slews {}
    variable clock_slew [expr {[dict get $verilog::array_slews clock] * 1e-9}]

    # Q of flop i drives T of one-hot slice i and TN of slice i - 1
    variable load 5e-15

    # clock: a first rise sets Q to the old value, the trial edge is at sample
    variable clock_edges {{rise 0.2e-9} {fall 1.0e-9} {rise 3.0e-9}}
    variable sample 3.0e-9
    variable stop 8.0e-9
    variable long_stop 20.0e-9
    # Q is judged from here on, once the first rise has set it
    variable begin 1.8e-9
    # a hold trial moves D to the captured level this long before the clock
    variable early 1.0e-9
    # lead of D over CLK (setup, flip point) or lag after it (hold)
    variable bracket {-0.5e-9 0.8e-9}
    # a stored value must stand within constraint::band of its rail this long
    variable stable 0.5e-9

    variable figures {clock_to_q_rise clock_to_q_fall setup_rise hold_rise flip_rise setup_fall hold_fall flip_fall}

    # The Liberty's offset may lie this share of the flip point from it. It
    # must stay below a half, so that a halved, doubled or negated offset fails.
    variable tolerance 0.25
    variable compare_corner tt_027C_1v80

    # grid steps across the first bracket of a search: near a value read from
    # the Liberty or placed from the flop's own figures, and far where the
    # value is zero or the setup of the other D edge, which can lie 80 ps off
    variable near_span 16
    variable far_span 128
    variable remembered_span 64

    # Q of every trial run in the searches of a corner, by flop, kind, D edge and lead
    variable trials {}
}

proc aperture::fail {message} {
    return -code error -errorcode {APERTURE} $message
}

proc aperture::ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

interp alias {} aperture::ports {} kit::ports

# an instance line with every port on its node; wells and RESET_B are tied
proc aperture::instance {cell prefix ports} {
    foreach port {CLK D RESET_B Q VPWR VGND} {
        if {$port ni $ports} {
            fail "$cell has no port $port"
        }
    }
    return [kit::instance x$prefix $cell $ports \
        [dict create CLK ${prefix}_clk D ${prefix}_d Q ${prefix}_q RESET_B vpwr VPWR vpwr]]
}

proc aperture::clock_pairs {shapes vdd} {
    variable clock_edges
    variable clock_slew
    set edges [lmap edge $clock_edges {list {*}$edge $clock_slew}]
    return [waveform::pairs $shapes 0 $vdd 0 $edges]
}

proc aperture::deck {corner shapes folder} {
    variable cells
    variable cell
    variable kit_cell
    variable load
    set vdd [dict get $corner vdd]
    set netlists [dict create $cell [spice::netlist $cell] $kit_cell [kit::extracted $kit_cell]]
    set lines [list "* foxtdc aperture of $cell and $kit_cell at [dict get $corner name]" [spice::header $corner]]
    dict for {name path} $netlists {
        lappend lines ".include $path"
    }
    lappend lines "vvpwr vpwr 0 $vdd"
    set clock [clock_pairs $shapes $vdd]
    foreach {name prefix} $cells {
        lappend lines "v${prefix}_clk ${prefix}_clk 0 pwl($clock)"
        lappend lines "v${prefix}_d ${prefix}_d 0 pwl(0 0 1 0)"
        lappend lines "c${prefix}_q ${prefix}_q 0 $load"
        lappend lines [instance $name $prefix [ports [dict get $netlists $name] $name]]
    }
    lappend lines ".end"
    return [join $lines \n]
}

# D of one trial: its start level and edges, the level Q must end at,
# and the time from which Q is watched
proc aperture::trial {shapes kind sense value} {
    variable sample
    variable clock_slew
    variable early
    if {$sense ni {rise fall}} {
        fail "D edge '$sense' is neither rise nor fall"
    }
    set rise [expr {$sense eq "rise"}]
    set other [expr {$rise ? "fall" : "rise"}]
    switch -- $kind {
        setup - flip {
            set start [expr {!$rise}]
            set moving [expr {$sample - $value}]
            set edges [list [list $sense $moving [slew_of $sense]]]
            set expected $rise
        }
        hold {
            set start $rise
            set moving [expr {$sample + $value}]
            set edges [list [list $other [expr {$sample - $early}] [slew_of $other]] \
                [list $sense $moving [slew_of $sense]]]
            set expected [expr {!$rise}]
        }
        default { fail "unknown trial '$kind'" }
    }
    set lead [lindex [waveform::lead [dict get $shapes $sense] [slew_of $sense]] 0]
    set clock_lead [lindex [waveform::lead [dict get $shapes rise] $clock_slew] 0]
    set watch [expr {min($moving - $lead, $sample - $clock_lead)}]
    return [dict create start $start edges $edges expected $expected watch $watch]
}

proc aperture::slew_of {sense} {
    variable data_slews
    if {![dict exists $data_slews $sense]} {
        fail "no D slew of a $sense edge"
    }
    return [dict get $data_slews $sense]
}

# Q of one trial from the driver of the searches, from begin to the end. A
# trial that the flop has already run is taken from memory; a setup trial
# and a flip trial at the same lead are the same transient.
proc aperture::wave {context kind sense value} {
    variable trials
    if {[info coroutine] eq ""} {
        fail "a trial runs only inside a search"
    }
    set key [list [dict get $context cell] [expr {$kind eq "flip" ? "setup" : $kind}] $sense $value]
    if {![dict exists $trials $key]} {
        dict set trials $key [yield [list $kind $sense $value]]
    }
    return [watched [dict get $trials $key]]
}

proc aperture::watched {wave} {
    variable begin
    lassign $wave time q
    set first [lsearch -sorted -real -bisect $time $begin]
    if {$first < 0 || $first >= [llength $time] - 1} {
        fail "the run does not reach [ps $begin] ps"
    }
    return [list [lrange $time $first end] [lrange $q $first end]]
}

proc aperture::judged {context kind sense value settled} {
    variable sample
    set plan [trial [dict get $context shapes] $kind $sense $value]
    lassign [wave $context $kind $sense $value] time q
    if {[catch {constraint::judge $time $q [dict get $context vdd] [dict get $plan expected] [dict get $plan watch] $sample $settled} result]} {
        fail "[dict get $context where], $kind, D $sense at [ps $value] ps: $result"
    }
    return $result
}

# setup or hold probe on the criterion of constraint::judge, with its margin
proc aperture::meets {context kind sense settled value} {
    set judged [judged $context $kind $sense $value $settled]
    return [list [dict get $judged pass] [constraint::margin $judged $settled]]
}

# flip probe: 1 when Q ends at the new value, 0 when it keeps the old
proc aperture::takes {context sense value} {
    lassign [wave $context flip $sense $value] time q
    if {[catch {taken $context $sense $value $time $q} result]} {
        fail "[dict get $context where], flip point, D $sense at [ps $value] ps: $result"
    }
    return $result
}

proc aperture::taken {context sense value time q} {
    variable sample
    set plan [trial [dict get $context shapes] flip $sense $value]
    constraint::judge $time $q [dict get $context vdd] [dict get $plan expected] [dict get $plan watch] $sample
    return [stored $time $q [dict get $context vdd] [dict get $plan expected]]
}

# the greatest lead at which Q kept the old value and the least at which it
# took the new, over the trials of a D edge that the flop has run; empty
# where either is missing or they do not bracket
proc aperture::remembered {context sense} {
    variable trials
    set old ""
    set new ""
    dict for {key wave} $trials {
        lassign $key cell kind edge value
        if {$cell ne [dict get $context cell] || $kind ne "setup" || $edge ne $sense} {
            continue
        }

        # an undecided Q bounds nothing, and fails the flip search if it comes there
        lassign [watched $wave] time q
        if {[catch {taken $context $sense $value $time $q} result]} {
            continue
        }
        if {$result} {
            if {$new eq "" || $value < $new} {
                set new $value
            }
        } elseif {$old eq "" || $value > $old} {
            set old $value
        }
    }
    if {$old eq "" || $new eq "" || $old >= $new} {
        return ""
    }
    return [list $old $new]
}

# the level that Q holds over the last stable time of the run: 1 for the
# new value, 0 for the old; a Q between the rails is undecided and fails
proc aperture::stored {time q vdd new} {
    variable stable
    set band [expr {$constraint::band * $vdd}]
    set from [expr {[lindex $time end] - $stable}]
    if {$from <= [lindex $time 0]} {
        fail "the run is shorter than the [ps $stable] ps that Q must stand"
    }
    set levels {}
    foreach t $time v $q {
        if {$t < $from} {
            continue
        }
        if {abs($v) <= $band} {
            lappend levels 0
        } elseif {abs($v - $vdd) <= $band} {
            lappend levels 1
        } else {
            fail "Q is at [format %.3f $v] V at [ps $t] ps, between the rails, so the stored value is undecided"
        }
    }
    set levels [lsort -unique $levels]
    if {[llength $levels] != 1} {
        fail "Q moves from one rail to the other in the last [ps $stable] ps of the run"
    }
    return [expr {[lindex $levels 0] == $new}]
}

# the delay of Q with D long settled, which the criterion is measured against
proc aperture::settled {context kind sense} {
    variable bracket
    set result [judged $context $kind $sense [lindex $bracket 1] ""]
    if {![dict get $result pass]} {
        fail "[dict get $context where], $kind, D $sense: with D long settled Q does not reach its new level"
    }
    return [dict get $result delay]
}

# the figures of one flop at one corner; runs as a coroutine that yields
# each trial to the driver and gets Q back
proc aperture::search {cell context} {
    variable bracket
    lassign $bracket low high
    set where "$cell at [dict get $context corner]"
    dict set context where $where
    dict set context cell $cell
    set liberty {}
    if {[dict exists $context starts $cell]} {
        set liberty [dict get $context starts $cell]
    }

    # Settled runs first, in one order for both flops, so that each shares
    # its transient with the other flop's settled run of the same kind and
    # edge. The time steps follow both flops, and next to another trial a
    # clock-to-Q delay can move by 0.05 ps.
    set settled [dict create]
    set found [dict create]
    foreach sense {rise fall} {
        foreach kind {setup hold} {
            dict set settled $kind $sense [settled $context $kind $sense]
        }
        dict set found clock_to_q_$sense [dict get $settled setup $sense]
    }

    # setup and hold before the flip points, which start from them
    set slope ""
    foreach figure {setup_rise hold_rise setup_fall hold_fall flip_rise flip_fall} {
        lassign [split $figure _] kind sense
        if {$kind eq "flip"} {
            set start [start flip $sense $found $liberty [remembered $context $sense]]
            set probe [list aperture::takes $context $sense]
            set name "$where, flip point, D $sense"
        } else {
            set start [start $kind $sense $found $liberty]
            if {$slope ne ""} {
                dict set start slope $slope
            }
            set probe [list aperture::meets $context $kind $sense [dict get $settled $kind $sense]]
            set name "$where, $kind, D $sense"
        }
        set result [constraint::search $probe $low $high $start $name]
        dict set found $figure [dict get $result value]
        if {$kind ne "flip" && [dict get $result slope] ne ""} {
            set slope [dict get $result slope]
        }
    }
    return $found
}

# the value and span that a search starts from; a value outside the
# bracket is dropped for the far span around zero
proc aperture::start {kind sense found liberty {remembered ""}} {
    variable bracket
    lassign $bracket low high
    set start [placed $kind $sense $found $liberty $remembered]
    set value [dict get $start value]
    if {$value < $low || $value > $high} {
        return [dict create value 0 span $aperture::far_span]
    }
    return $start
}

proc aperture::placed {kind sense found liberty remembered} {
    variable bracket
    variable near_span
    variable far_span
    variable remembered_span
    lassign $bracket low high
    set spacing [expr {($high - $low) / [constraint::grid $low $high $constraint::resolution]}]
    set other [expr {$sense eq "rise" ? "fall" : "rise"}]
    switch -- $kind {
        setup - hold {
            if {[dict exists $liberty ${kind}_$sense]} {
                return [dict create value [dict get $liberty ${kind}_$sense] span $near_span]
            }
            if {$kind eq "setup" && [dict exists $found setup_$other]} {
                return [dict create value [dict get $found setup_$other] span $far_span]
            }
            if {$kind eq "hold" && [dict exists $found hold_$other]} {
                return [dict create value [dict get $found hold_$other] span $near_span]
            }

            # the window is never empty, so hold lies above minus the setup
            if {$kind eq "hold" && [dict exists $found setup_$sense]} {
                return [dict create value [expr {0.5 * $far_span * $spacing - [dict get $found setup_$sense]}] span $far_span]
            }
        }
        flip {
            # The ends of a bracket between trials already run cost no
            # transient, so it is taken up to remembered_span steps wide.
            if {[llength $remembered] == 2} {
                lassign [lmap value $remembered {expr {round(($value - $low) / $spacing)}}] bottom top
                if {$top > $bottom && $top - $bottom <= $remembered_span} {
                    set middle [expr {$bottom + ($top - $bottom) / 2}]
                    return [dict create value [expr {$low + $middle * $spacing}] span [expr {$top - $bottom}]]
                }
            }

            # start half the narrower window behind the setup
            set complete 1
            foreach figure {setup_rise hold_rise setup_fall hold_fall} {
                if {![dict exists $found $figure]} {
                    set complete 0
                }
            }
            if {$complete} {
                set narrower [expr {min([dict get $found setup_rise] + [dict get $found hold_rise], \
                    [dict get $found setup_fall] + [dict get $found hold_fall])}]
                return [dict create value [expr {[dict get $found setup_$sense] - 0.5 * $narrower}] span $near_span]
            }
        }
        default {
            fail "no search of '$kind'"
        }
    }
    return [dict create value 0 span $far_span]
}

# run the searches of every flop in lockstep, so that one transient
# serves one trial of each; runner is a command prefix that takes the
# trials {CELL {KIND SENSE VALUE}} and returns Q {CELL {TIME WAVE}}
proc aperture::lockstep {runner context} {
    variable cells
    variable trials
    set pending [dict create]
    set names [dict create]
    set found [dict create]
    set trials [dict create]
    set status [catch {
        foreach cell [dict keys $cells] {
            set name [namespace current]::search_[dict get $cells $cell]
            dict set names $cell $name
            dict set pending $cell [coroutine $name search $cell $context]
        }
        while {[dict size $pending]} {
            set waves [{*}$runner $pending]
            foreach cell [dict keys $pending] {
                set reply [[dict get $names $cell] [dict get $waves $cell]]
                if {[llength [info commands [dict get $names $cell]]]} {
                    dict set pending $cell $reply
                } else {
                    dict unset pending $cell
                    dict set found $cell $reply
                }
            }
        }
    } message options]
    set trials [dict create]
    dict for {cell name} $names {
        if {[llength [info commands $name]]} {
            rename $name ""
        }
    }
    if {$status} {
        return -options $options $message
    }
    return $found
}

# one transient holding the trial of every pending flop. A flop near its
# balance point can hold Q between the rails for nanoseconds (the kit's
# extracted flop still did 5 ns after CLK at ss_n40C_1v60), so a transient
# that leaves any Q undecided is run once more to long_stop.
proc aperture::simulate {session folder context requests} {
    variable cells
    variable stop
    variable long_stop
    set shapes [dict get $context shapes]
    set vdd [dict get $context vdd]
    set sources {}
    dict for {cell request} $requests {
        lassign $request kind sense value
        set plan [trial $shapes $kind $sense $value]
        set pairs [waveform::pairs $shapes 0 $vdd [dict get $plan start] [dict get $plan edges]]
        lappend sources "alter @v[dict get $cells $cell]_d\[pwl\] = \[ $pairs \]"
    }
    set waves [transient $session $folder $sources $stop]
    dict for {cell request} $requests {
        if {[undecided {*}[dict get $waves $cell] $vdd]} {
            puts "[dict get $context corner]: $cell undecided at [ps $stop] ps in the trial $request, run again to [ps $long_stop] ps"
            return [transient $session $folder $sources $long_stop]
        }
    }
    return $waves
}

proc aperture::transient {session folder sources stop} {
    variable cells
    set file [file join $folder trial.txt]
    file delete $file
    set probes [lmap prefix [dict values $cells] {string cat v( $prefix _q)}]
    set commands $sources
    lappend commands "tran 1p [format %.6g $stop] 0 [format %.6g $spice::max_step]" \
        "wrdata trial.txt [join $probes]" "destroy all"
    spice::ask $session $commands
    set columns [measure::read_wrdata $file [dict size $cells]]
    set time [lindex $columns 0]
    if {[lindex $time end] < $stop - 1e-12} {
        fail "the trial ends at [ps [lindex $time end]] ps, before [ps $stop] ps"
    }
    set waves [dict create]
    set index 1
    foreach cell [dict keys $cells] {
        dict set waves $cell [list $time [lindex $columns $index]]
        incr index
    }
    return $waves
}

# 1 when Q lies between the rails anywhere in the last stable time of the run
proc aperture::undecided {time q vdd} {
    variable stable
    set band [expr {$constraint::band * $vdd}]
    set from [expr {[lindex $time end] - $stable}]
    foreach t $time v $q {
        if {$t >= $from && abs($v) > $band && abs($v - $vdd) > $band} {
            return 1
        }
    }
    return 0
}

proc aperture::commit {} {
    if {[catch {exec git -C $spice::root describe --always --dirty --abbrev=12} name]} {
        return unknown
    }
    return $name
}

proc aperture::run_corner {corner_name out} {
    variable cell
    variable data_slews
    set corner [corners::get $corner_name]
    set slews [point::data_slews [file join $spice::root build char $corner_name] foxtdc__dlytap_1]
    set data_slews [dict map {sense slew} $slews {expr {$slew * 1e-9}}]
    set folder [file join $spice::root build char run $corner_name aperture]
    file delete -force $folder
    file mkdir $folder
    set shapes [waveform::shapes [waveform::built $corner_name]]
    set context [dict create corner $corner_name vdd [dict get $corner vdd] shapes $shapes]

    # The committed Liberty is read, not the one that make builds, so that
    # the corners need not wait for the characterisation. A stale one costs
    # trials but moves no figure, so make does not track it.
    dict set context starts $cell [liberty_constraints [file join $spice::root lib foxtdc__$corner_name.lib]]
    set session [spice::open_session $folder [deck $corner $shapes $folder]]
    if {[catch {lockstep [list aperture::simulate $session $folder $context] $context} found options]} {
        catch {spice::close_session $session}
        return -options $options $found
    }
    spice::close_session $session
    files::write $out [figures_text $corner_name $found]
    return $found
}

# one corner's figures, in ps
proc aperture::figures_text {corner_name found} {
    variable cells
    variable figures
    variable clock_slew
    variable load
    lassign $measure::slew_shares first last
    set text "# written by tclsh char/aperture.tcl $corner_name: figures in ps, slews from\
        [format %g [expr {100 * $first}]] % to [format %g [expr {100 * $last}]] % of the swing\n"
    append text "corner $corner_name\n"
    append text "commit [commit]\n"
    foreach sense {rise fall} {
        append text "data_slew_$sense [ps [slew_of $sense]]\n"
    }
    append text "clock_slew [ps $clock_slew]\n"
    append text "load_fF [format %.2f [expr {$load * 1e15}]]\n"
    foreach cell [dict keys $cells] {
        foreach figure $figures {
            append text "$cell $figure [ps [dict get $found $cell $figure]]\n"
        }
    }
    return $text
}

# a corner's figures file as {corner NAME commit TEXT conditions {...}
# cells {CELL {FIGURE ps ...}}}
proc aperture::read_figures {path} {
    variable cells
    variable figures
    set text [files::read $path "aperture figures"]
    set name [file tail $path]
    set found [dict create cells {}]
    foreach {number line} [files::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            corner - commit {
                set key [lindex $words 0]
                if {[llength $words] != 2} {
                    fail "$name:$number: cannot read '$line'"
                }
                if {[dict exists $found $key]} {
                    fail "$name:$number: a second $key"
                }
                dict set found $key [lindex $words 1]
            }
            data_slew_rise - data_slew_fall - clock_slew - load_fF {
                set key [lindex $words 0]
                if {[llength $words] != 2 || ![number [lindex $words 1]]} {
                    fail "$name:$number: cannot read '$line'"
                }
                if {[dict exists $found conditions $key]} {
                    fail "$name:$number: a second $key"
                }
                dict set found conditions $key [lindex $words 1]
            }
            default {
                lassign $words cell figure value
                if {[llength $words] != 3 || ![dict exists $cells $cell] || $figure ni $figures || ![number $value]} {
                    fail "$name:$number: cannot read '$line'"
                }
                if {[dict exists $found cells $cell $figure]} {
                    fail "$name:$number: a second $figure of $cell"
                }
                dict set found cells $cell $figure $value
            }
        }
    }
    foreach key {corner commit} {
        if {![dict exists $found $key]} {
            fail "$name has no $key"
        }
    }
    foreach key {data_slew_rise data_slew_fall clock_slew load_fF} {
        if {![dict exists $found conditions $key]} {
            fail "$name has no $key"
        }
    }
    foreach cell [dict keys $cells] {
        foreach figure $figures {
            if {![dict exists $found cells $cell $figure]} {
                fail "$name has no $figure of $cell"
            }
        }
    }
    return $found
}

proc aperture::number {word} {
    return [expr {[string is double -strict $word] && ![string match -nocase *nan* $word] && ![string match -nocase *inf* $word]}]
}

# aperture, window centre and flip point of each D edge, from one cell's figures
proc aperture::derived {values} {
    set result [dict create]
    foreach sense {rise fall} {
        set setup [dict get $values setup_$sense]
        set hold [dict get $values hold_$sense]
        dict set result $sense aperture [expr {$setup + $hold}]
        dict set result $sense centre [expr {0.5 * ($setup - $hold)}]
        dict set result $sense flip [dict get $values flip_$sense]
    }
    return $result
}

# the corner where a cell's figure is greatest over both D edges: by value
# for the aperture, by size for the capture offset (the flip point); on a
# tie the corner read first is kept
proc aperture::worst {by_corner cell figure} {
    if {$figure ni {aperture flip}} {
        fail "no worst corner of '$figure'"
    }
    if {![dict size $by_corner]} {
        fail "no corner to choose from"
    }
    set worst ""
    dict for {corner read} $by_corner {
        if {![dict exists $read cells $cell]} {
            fail "$corner has no figures of $cell"
        }
        set derived [derived [dict get $read cells $cell]]
        foreach sense {rise fall} {
            set value [dict get $derived $sense $figure]
            set size [expr {$figure eq "flip" ? abs($value) : $value}]
            if {$worst eq "" || $size > [dict get $worst size]} {
                set worst [dict create corner $corner sense $sense value $value size $size]
            }
        }
    }
    return $worst
}

# every corner's figures, in the order given; the clock slew and the load
# must agree, while each corner drives D at its own column's slews
proc aperture::gather {paths} {
    set by_corner [dict create]
    set conditions ""
    foreach path $paths {
        set read [read_figures $path]
        set corner [dict get $read corner]
        if {[dict exists $by_corner $corner]} {
            fail "[file tail $path] repeats corner $corner"
        }
        set shared [dict remove [dict get $read conditions] data_slew_rise data_slew_fall]
        if {$conditions ne "" && $shared ne $conditions} {
            fail "[file tail $path] was run at another clock slew or load than the corners before it"
        }
        set conditions $shared
        dict set by_corner $corner $read
    }
    if {![dict size $by_corner]} {
        fail "no figures to report"
    }
    return $by_corner
}

proc aperture::report {by_corner} {
    variable cells
    variable cell
    variable kit_cell
    set names [dict keys $cells]
    set first [lindex [dict values $by_corner] 0]
    set lines {}
    lappend lines "aperture and capture offset of $cell next to $kit_cell, in ps"
    lappend lines "both flops extracted from layout by signoff extract, $kit_cell from the kit's GDS"
    set conditions [dict get $first conditions]
    lassign $measure::slew_shares low high
    lappend lines [format "D at the column's slews of each corner, clock slew %s ps, from %g %% to %g %% of the swing" \
        [dict get $conditions clock_slew] [expr {100 * $low}] [expr {100 * $high}]]
    lappend lines [format "Q load %s fF, both flops in one ngspice run a corner" [dict get $conditions load_fF]]
    set rows {
        {clock to Q, Q rise} clock_to_q_rise
        {clock to Q, Q fall} clock_to_q_fall
        {setup, D rise} setup_rise
        {hold, D rise} hold_rise
        {aperture, D rise} {rise aperture}
        {window centre, D rise} {rise centre}
        {flip point, D rise} {rise flip}
        {setup, D fall} setup_fall
        {hold, D fall} hold_fall
        {aperture, D fall} {fall aperture}
        {window centre, D fall} {fall centre}
        {flip point, D fall} {fall flip}
    }
    dict for {corner read} $by_corner {
        lappend lines "" "$corner (commit [dict get $read commit]), D slew [dict get $read conditions data_slew_rise] ps (rise) and\
            [dict get $read conditions data_slew_fall] ps (fall)"
        lappend lines [format "%-24s %24s %26s" figure {*}$names]
        foreach {label key} $rows {
            set values {}
            foreach name $names {
                set figures [dict get $read cells $name]
                if {[llength $key] == 1} {
                    lappend values [dict get $figures $key]
                } else {
                    lappend values [format %.2f [dict get [derived $figures] {*}$key]]
                }
            }
            lappend lines [format "%-24s %24s %26s" $label {*}$values]
        }
    }
    lappend lines ""
    foreach name $names {
        set wide [worst $by_corner $name aperture]
        set far [worst $by_corner $name flip]
        lappend lines [format "widest aperture of %s: %.2f ps (D %s) at %s" \
            $name [dict get $wide value] [dict get $wide sense] [dict get $wide corner]]
        lappend lines [format "largest capture offset of %s: %.2f ps (D %s) at %s" \
            $name [dict get $far value] [dict get $far sense] [dict get $far corner]]
    }
    return [join $lines \n]\n
}

# the D pin of a cell in a Liberty, as {tree pin}
proc aperture::liberty_pin {lib cell} {
    set tree [libread::read_file $lib]
    set where [file tail $lib]
    if {[catch {libread::attribute $tree time_unit} unit] || $unit ne "1ns"} {
        fail "$where: the time unit is '$unit', not 1ns"
    }
    if {[catch {libread::child $tree cell $cell} group]} {
        fail "$where has no cell $cell"
    }
    if {[catch {libread::child $group pin D} pin]} {
        fail "$where: $cell has no pin D"
    }
    return [list $tree $pin]
}

# evaluate a script with the Verilog writer's slews set to those given in s
proc aperture::at_slews {data_slew clock_slew script} {
    set array $verilog::array_slews
    set verilog::array_slews [dict create data [expr {$data_slew * 1e9}] clock [expr {$clock_slew * 1e9}]]
    set status [catch {uplevel 1 $script} result]
    set verilog::array_slews $array
    if {$status} {
        fail $result
    }
    return $result
}

# the capture offset that the Verilog writer takes from a Liberty for each
# D edge, read at that edge's own D slew, {rise S fall S}, and the clock
# slew, in s, in place of the array's
proc aperture::liberty_offset {lib data_slews clock_slew {cell ""}} {
    if {$cell eq ""} {
        set cell $aperture::cell
    }
    lassign [liberty_pin $lib $cell] tree pin
    set found [dict create]
    foreach sense {rise fall} {
        if {![dict exists $data_slews $sense]} {
            fail "no D slew of a $sense edge to read [file tail $lib] at"
        }
        set slew [dict get $data_slews $sense]
        if {[catch {at_slews $slew $clock_slew [list verilog::capture_offset $tree $pin CLK $sense [expr {$slew * 1e9}]]} offset]} {
            fail "[file tail $lib]: $cell: $offset"
        }
        dict set found $sense offset [expr {$offset * 1e-9}]
    }
    return $found
}

# setup and hold of each D edge from a Liberty, in s, at that edge's D slew
# and the clock slew of the runs here
proc aperture::liberty_constraints {lib {cell ""}} {
    variable clock_slew
    if {$cell eq ""} {
        set cell $aperture::cell
    }
    lassign [liberty_pin $lib $cell] tree pin
    set found [dict create]
    foreach {kind type} {setup setup_rising hold hold_rising} {
        foreach sense {rise fall} {
            set slew [slew_of $sense]
            if {[catch {at_slews $slew $clock_slew {
                verilog::constraint $tree [verilog::timing_of $pin CLK $type] ${sense}_constraint [expr {$slew * 1e9}]
            }} value]} {
                fail "[file tail $lib]: $cell: $value"
            }
            dict set found ${kind}_$sense [expr {$value * 1e-9}]
        }
    }
    return $found
}

# the Liberty's offset against the simulated flip point of each D edge:
# within tolerance (a share of the flip point) or not
proc aperture::compare {offsets flips {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $aperture::tolerance
    }
    if {$tolerance <= 0 || $tolerance >= 0.5} {
        fail "a tolerance of [expr {100.0 * $tolerance}] % of the flip point cannot tell a factor of 2"
    }
    set rows [dict create]
    set within 1
    foreach sense {rise fall} {
        set liberty [dict get $offsets $sense offset]
        set flip [dict get $flips $sense]
        set allowed [expr {$tolerance * abs($flip)}]
        set difference [expr {$liberty - $flip}]
        set inside [expr {abs($difference) <= $allowed}]
        dict set rows $sense [dict create liberty $liberty flip $flip difference $difference allowed $allowed inside $inside]
        set within [expr {$within && $inside}]
    }
    return [dict create rows $rows within $within tolerance $tolerance]
}

proc aperture::comparison_text {corner_name lib comparison} {
    variable cell
    set lines [list "capture offset of $cell at $corner_name: the Verilog model's offset from [file tail $lib] against the flip point, in ps"]
    lappend lines [format "%-6s %10s %10s %12s %10s %7s" "D edge" Liberty flip difference allowed inside]
    dict for {sense row} [dict get $comparison rows] {
        lappend lines [format "%-6s %10s %10s %12s %10s %7s" $sense [ps [dict get $row liberty]] [ps [dict get $row flip]] \
            [ps [dict get $row difference]] [ps [dict get $row allowed]] [expr {[dict get $row inside] ? "yes" : "no"}]]
    }
    lappend lines "within [format %g [expr {100 * [dict get $comparison tolerance]}]] % of the flip point: [expr {[dict get $comparison within] ? "yes" : "no"}]"
    return [join $lines \n]
}

# the Liberty of a figures file's corner against its flip points, each D
# edge at its own slew
proc aperture::check_liberty {lib path} {
    variable cell
    set read [read_figures $path]
    set conditions [dict get $read conditions]
    set data_slews [dict create]
    foreach sense {rise fall} {
        dict set data_slews $sense [expr {[dict get $conditions data_slew_$sense] * 1e-12}]
    }
    set offsets [liberty_offset $lib $data_slews [expr {[dict get $conditions clock_slew] * 1e-12}]]
    set flips [dict create]
    foreach sense {rise fall} {
        dict set flips $sense [expr {[dict get $read cells $cell flip_$sense] * 1e-12}]
    }
    set comparison [compare $offsets $flips]
    return [list $comparison [comparison_text [dict get $read corner] $lib $comparison]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        -report {
            if {[llength $argv] < 3} {
                puts stderr "usage: tclsh char/aperture.tcl -report OUT FIGURES..."
                exit 2
            }
            if {[catch {aperture::report [aperture::gather [lrange $argv 2 end]]} text]} {
                puts stderr "aperture: $text"
                exit 1
            }
            files::write [lindex $argv 1] $text
        }
        -liberty {
            if {[llength $argv] != 3} {
                puts stderr "usage: tclsh char/aperture.tcl -liberty LIB FIGURES"
                exit 2
            }
            if {[catch {aperture::check_liberty [lindex $argv 1] [lindex $argv 2]} result]} {
                puts stderr "aperture: $result"
                exit 1
            }
            lassign $result comparison text
            puts $text
            exit [expr {![dict get $comparison within]}]
        }
        default {
            if {[llength $argv] != 2} {
                puts stderr "usage: tclsh char/aperture.tcl CORNER OUT"
                exit 2
            }
            lassign $argv corner out
            if {[catch {aperture::run_corner $corner $out} message]} {
                puts stderr "aperture: $corner: $message"
                exit 1
            }
        }
    }
}
