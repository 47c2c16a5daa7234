package require tcltest 2.5
namespace import -force tcltest::*

source [file join [file dirname [info script]] .. char models.tcl]
source [file join [file dirname [info script]] .. char run.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# a small kit in the form of the combined library, written afresh for each case
set kit_folder [file join build test models]

set kit_files {
    sky130.lib.spice {
* two sections, as in the kit
.lib tt
.param corner_factor=1
.include continuous/parameters_tt.spice
.include "continuous/models_fet.spice"
.include corners/tt.spice
.endl tt

.lib ss
.param corner_factor=1
.include continuous/parameters_ss.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl ss
    }
    continuous/parameters_tt.spice {
.param
* a comment between a statement and its continuation
+ nfet_vth = 0.4
+ pfet_vth = -0.4
    }
    continuous/parameters_ss.spice {
.param nfet_vth = 0.5 pfet_vth = -0.5
    }
    continuous/models_fet.spice {
.param fet_scale = 1
.subckt nfet d g s b mult=1
.param l = 0.15
mn d g s b nfet_model l={l}
.model nfet_model nmos level=54
+ vth0 = {nfet_vth}
.ends nfet
.subckt pfet_hvt d g s b mult=1
mp d g s b pfet_hvt_model
.model pfet_hvt_model pmos level=54 vth0 = {pfet_vth - 0.1}
.ends
.subckt pfet d g s b mult=1
mp d g s b pfet_model
.model pfet_model pmos level=54 vth0 = {pfet_vth}
.ends pfet
.model diode_model d is=1e-15
    }
    corners/tt.spice {
.include ../legacy/rf.spice
    }
    legacy/rf.spice {
.param rf_mult = 1.02
.model rf_nfet nmos level=54
    }
}

proc kit {{changes {}}} {
    set files [dict merge $::kit_files $changes]
    file delete -force $::kit_folder
    dict for {name text} $files {
        if {$text ne "absent"} {
            files::write [file join $::kit_folder $name] [string trim $text]\n
        }
    }
    return [file join $::kit_folder sky130.lib.spice]
}

# the statements of a written section, by kind
proc kinds {text process} {
    set found {}
    foreach {number line -} [models::section $text $process written] {
        set words [regexp -all -inline {\S+} $line]
        dict lappend found [lindex $words 0] [lindex $words 1]
    }
    return [lsort -stride 2 $found]
}

test models-section "a section keeps its parameters and only the devices named" -body {
    set text [models::library [kit] tt {nfet pfet}]
    kinds $text tt
} -result {.ends {nfet pfet} .model {nfet_model pfet_model} .param {corner_factor=1 nfet_vth fet_scale l rf_mult} .subckt {nfet pfet} mn d mp d}

test models-continuation "a continuation after a comment stays with its statement" -body {
    set text [models::library [kit] tt {nfet}]
    regexp {\.param\n\+ nfet_vth = 0.4\n\+ pfet_vth = -0.4} $text
} -result 1

test models-sections "one section is written for each process" -body {
    set text [models::library [kit] {ss tt} {pfet_hvt}]
    list [regexp -all -line {^\.lib (\S+)$} $text] [dict get [kinds $text ss] .subckt] [dict get [kinds $text ss] .param]
} -result {2 pfet_hvt {corner_factor=1 nfet_vth fet_scale rf_mult}}

test models-missing-file "a kit file that an include names and that is missing fails" -body {
    failure {models::library [kit {corners/tt.spice absent}] tt {nfet}}
} -match glob -result {sky130.lib.spice tt:6: no kit file */build/test/models/corners/tt.spice}

test models-missing-library "a missing kit library fails" -body {
    kit
    failure {models::library [file join $kit_folder none.lib.spice] tt {nfet}}
} -match glob -result {no kit model library build/test/models/none.lib.spice}

test models-no-device "a device that no file of the section defines fails" -body {
    failure {models::library [kit] tt {nfet nfet_01v8_lvt}}
} -result {sky130.lib.spice tt: no device nfet_01v8_lvt}

test models-no-section "a process that the library has no section for fails" -body {
    failure {models::library [kit] ff {nfet}}
} -result {sky130.lib.spice: no section ff}

test models-no-endl "a section with no .endl fails" -body {
    failure {models::library [kit {sky130.lib.spice ".lib tt\n.param a=1"}] tt {nfet}}
} -result {sky130.lib.spice: section tt has no .endl}

test models-no-ends "a subcircuit with no .ends fails" -body {
    failure {models::library [kit {continuous/models_fet.spice ".subckt nfet d g s b\nmn d g s b m"}] tt {nfet}}
} -result {models_fet.spice: .subckt nfet has no .ends}

test models-ends-other "an .ends that names another subcircuit fails" -body {
    failure {models::library [kit {continuous/models_fet.spice ".subckt nfet d g s b\n.ends pfet"}] tt {nfet}}
} -result {models_fet.spice:2: .ends pfet closes nfet}

test models-nested "a .subckt inside another fails" -body {
    failure {models::library [kit {continuous/models_fet.spice ".subckt nfet d g s b\n.subckt pfet d g s b\n.ends\n.ends"}] tt {nfet}}
} -result {models_fet.spice:2: .subckt inside nfet}

test models-twice "a device defined twice fails" -body {
    failure {models::library [kit {legacy/rf.spice ".subckt nfet d g s b\n.ends nfet"}] tt {nfet}}
} -result {rf.spice:1: nfet is defined again, first in models_fet.spice:2}

test models-unparsed "a statement that is neither a parameter, an include nor a definition fails" -body {
    failure {models::library [kit {legacy/rf.spice "vdd vdd 0 1.8"}] tt {nfet}}
} -result {rf.spice:1: unparsed line 'vdd vdd 0 1.8'}

test models-bad-include "an include with no file name fails" -body {
    failure {models::library [kit {corners/tt.spice ".include"}] tt {nfet}}
} -result {tt.spice:1: unreadable include '.include'}

test models-lone-continuation "a continuation with no statement before it fails" -body {
    failure {models::library [kit {legacy/rf.spice "* only a comment\n+ rf_mult = 1"}] tt {nfet}}
} -result {rf.spice:2: a continuation with no statement before it}

# the devices that extracted netlists call
proc netlist {name text} {
    set path [file join $::kit_folder $name]
    files::write $path [string trim $text]\n
    return $path
}

test models-devices "the subcircuits called and not defined are the devices" -body {
    set one [netlist one.spice {
* a cell
.subckt cell A Y VPWR VGND
X0 Y A VGND VGND nfet ad=0.1 pd=1
+ w=0.42 l=0.15
X1 Y A VPWR VPWR pfet w=0.64 l=0.15
Xinner A mid VPWR VGND inner
Cw0 A VGND 1e-16
.ends
.subckt inner A Y VPWR VGND
X2 Y A VPWR VPWR pfet_hvt w=0.42 l=0.15
.ends
    }]
    models::devices [list $one]
} -result {nfet pfet pfet_hvt}

test models-devices-unparsed "a netlist element that is no call, capacitor or resistor fails" -body {
    set one [netlist one.spice ".subckt cell A Y\nM0 Y A 0 0 nmos\n.ends"]
    failure {models::devices [list $one]}
} -result {one.spice:2: unparsed line 'M0 Y A 0 0 nmos'}

test models-devices-unnamed "a call that names no subcircuit fails" -body {
    set one [netlist one.spice ".subckt cell A Y\nX0 w=1\n.ends"]
    failure {models::devices [list $one]}
} -result {one.spice:2: no subcircuit named in 'X0 w=1'}

test models-devices-missing "a missing netlist fails" -body {
    failure {models::devices [list [file join $kit_folder none.spice]]}
} -result {no extracted netlist build/test/models/none.spice}

test models-write-no-device "netlists that call no device fail" -body {
    set one [netlist one.spice ".subckt welltap VPWR VGND\n.ends"]
    failure {models::write [file join $kit_folder out.lib.spice] [list $one]}
} -result {the netlists call no device}

test models-library-missing "a characterisation with no cut-down library fails" -body {
    set root $spice::root
    set spice::root [file normalize $kit_folder]
    failure {spice::models}
} -cleanup {
    set spice::root $root
} -match glob -result {no model library */build/test/models/build/models/foxtdc.lib.spice (run make build/models/foxtdc.lib.spice)}

# the flop's operating point, and Q's rise and the charge drawn as a clock
# edge takes D, with the kit's library and with the one built by make
proc flop_run {name models} {
    set corner [corners::get tt_027C_1v80]
    set lines [char::circuit foxtdc__sampff_1 $corner "foxtdc models test"]
    lset lines 1 [spice::header $corner $models]
    lappend lines ".control" "alter @vd\[pwl\] = \[ 0 1.8 1 1.8 \]" "alter @vreset_b\[pwl\] = \[ 0 1.8 1 1.8 \]" \
        "alter @vclk\[pwl\] = \[ 0 0 0.2n 0 0.25n 1.8 1 1.8 \]" "op" "print v(q) i(vvpwr)" \
        "tran 1p 1.5n 0 5p" "meas tran rise when v(q)=0.9 rise=1" "meas tran drawn integ i(vvpwr) from=0 to=1.5n" "print rise drawn" \
        "echo foxtdc run complete" ".endc" ".end"
    set folder [file join build test models $name]
    set text [spice::check_log [spice::run $folder [join $lines \n]]]
    return [regexp -all -inline -line {^\S+ = \S+$} $text]
}

test models-identical "the cut-down library gives the flop the kit's figures to the last digit" -body {
    set kit [flop_run kit [file join [spice::pdk_root] sky130A libs.tech combined sky130.lib.spice]]
    set cut [flop_run cut [spice::models]]
    list [llength $kit] [expr {$kit eq $cut}]
} -result {4 1}
