# capture offset of a flop whose D a tap drives in the TDC column: how far
# D's 50 % point must lead CLK's for the new value to be stored, for a
# rising and a falling D at the tap's slews in the column and the model's
# CLK slew. The Verilog model samples D there.

source [file join [file dirname [info script]] aperture.tcl]
source [file join [file dirname [info script]] point.tcl]

namespace eval capture {
    variable resolution 0.1e-12
    variable steps 16
    # s; the search runs over the edge's setup and hold window, widened by
    # this on each side
    variable margin 2e-12
}

proc capture::fail {message} {
    return -code error -errorcode {CAPTURE} $message
}

proc capture::deck {cell corner} {
    set vdd [dict get $corner vdd]
    set netlist [spice::netlist $cell]
    set shapes [waveform::shapes [waveform::built [dict get $corner name]]]
    set prefix sampff
    set lines [list "* foxtdc characterisation: $cell capture offset at [dict get $corner name]" \
        [spice::header $corner [spice::models]] ".include $netlist" \
        "vvpwr vpwr 0 $vdd" "v${prefix}_clk ${prefix}_clk 0 pwl([aperture::clock_pairs $shapes $vdd])" \
        "v${prefix}_d ${prefix}_d 0 pwl(0 0 1 0)" "c${prefix}_q ${prefix}_q 0 $aperture::load" \
        [aperture::instance $cell $prefix [aperture::ports $netlist $cell]] ".end"]
    return [join $lines \n]
}

# the setup or hold of a D edge, s, from a constraint result of the
# corner's folder, at the D slew and CLK slew given in ns
proc capture::constraint {folder cell group slew clock} {
    set result [point::result [file join $folder $cell.$group]]
    foreach key {constrained_slews slews values} {
        if {![dict exists $result $key]} {
            fail "$cell.$group has no $key"
        }
    }
    set row [lsearch -exact -real [dict get $result constrained_slews] $slew]
    set column [lsearch -exact -real [dict get $result slews] $clock]
    if {$row < 0 || $column < 0} {
        fail "$cell.$group has no entry at D $slew ns and CLK $clock ns"
    }
    set value [lindex [dict get $result values] $row $column]
    if {![string is double -strict $value]} {
        fail "$cell.$group gives '$value' at D $slew ns and CLK $clock ns"
    }
    return [expr {$value * 1e-9}]
}

# 1 where D, leading CLK by lead, is stored
proc capture::probe {session folder shapes vdd sense lead} {
    set plan [aperture::trial $shapes flip $sense $lead]
    set pairs [waveform::pairs $shapes 0 $vdd [dict get $plan start] [dict get $plan edges]]
    set file [file join $folder trial.txt]
    file delete $file
    spice::ask $session [list "alter @vsampff_d\[pwl\] = \[ $pairs \]" \
        "tran 1p [format %.6g $aperture::stop] 0 [format %.6g $spice::max_step]" \
        "wrdata trial.txt v(sampff_q)" "destroy all"]
    lassign [measure::read_wrdata $file 1] time q
    if {[catch {aperture::stored $time $q $vdd [expr {$sense eq "rise"}]} stored]} {
        fail "D [aperture::ps $lead] ps before CLK: $stored"
    }
    return $stored
}

proc capture::group {cell corner folder} {
    variable resolution
    variable steps
    variable margin
    set description [cells::get $cell]
    if {![dict exists $description column driver]} {
        fail "$cell names no driver of its D in the column"
    }
    set data_slews [point::data_slews [file join $spice::root build char [dict get $corner name]] \
        [dict get $description column driver]]
    set shapes [waveform::shapes [waveform::built [dict get $corner name]]]
    set vdd [dict get $corner vdd]
    set clock [dict get $verilog::array_slews clock]
    set ::aperture::clock_slew [expr {$clock * 1e-9}]
    set ::aperture::data_slews [dict map {sense slew} $data_slews {expr {$slew * 1e-9}}]
    file mkdir $folder
    set session [spice::open_session $folder [deck $cell $corner]]
    set offsets {}
    set status [catch {
        foreach sense {rise fall} {
            set slew [dict get $data_slews $sense]
            set where "$cell capture offset of a D $sense at [dict get $corner name], D slew $slew ns, CLK slew $clock ns"
            set results [file join $spice::root build char [dict get $corner name]]
            set low [expr {-[constraint $results $cell hold_$sense $slew $clock] - $margin}]
            set high [expr {[constraint $results $cell setup_$sense $slew $clock] + $margin}]
            if {[catch {constraint::bisect [list capture::probe $session $folder $shapes $vdd $sense] \
                    $low $high $where $resolution $steps} found]} {
                if {![string match "$where*" $found]} {
                    set found "$where: $found"
                }
                fail $found
            }
            dict set offsets $sense [expr {$found * 1e9}]
        }
    } message options]
    set closed [catch {spice::close_session $session} closing]
    if {$status} {
        return -options $options $message
    }
    if {$closed} {
        fail "$cell capture at [dict get $corner name]: $closing"
    }
    return [dict create cell $cell corner [dict get $corner name] group capture offsets $offsets \
        data_slews $data_slews clock_slew $clock load [expr {$aperture::load * 1e12}]]
}
