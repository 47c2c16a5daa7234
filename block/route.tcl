# openroad script, run in build/block after block/floorplan.tcl has written
# floorplan.tcl and the block netlist there

proc fail {message} {
    puts stderr "route: $message"
    exit 1
}

source floorplan.tcl
set build [file normalize ..]

# libraries
read_lef $tech_lef
read_lef [file join $build site foxtdc_slice.lef]
foreach cell $cells {
    read_lef [file join $build lef $cell.lef]
}
read_verilog $block_name.v
link_design $block_name

# floorplan; the rows must alternate as the flattened tables do
initialize_floorplan -site foxtdc_slice -die_area $die_area -core_area $core_area
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set units [$block getDbUnitsPerMicron]
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
if {[llength $rows] != [llength $row_orientations]} {
    fail "[llength $rows] rows in the core, [llength $row_orientations] in the tables"
}
foreach row $rows orientation $row_orientations {
    if {[$row getOrient] ne $orientation} {
        fail "row [$row getName] is [$row getOrient], the tables put $orientation there"
    }
}

# every slice where its table puts it
foreach placement $placements {
    lassign $placement instance x y orientation
    place_inst -name $instance -location [list $x $y] -orientation $orientation -status FIRM
}
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect

# met1 and met2 tracks on the slice grid, the rest at the technology pitch
set track_offset [expr {$track_pitch / 2.0}]
foreach layer {met1 met2} {
    make_tracks $layer -x_offset $track_offset -x_pitch $track_pitch -y_offset $track_offset -y_pitch $track_pitch
}
foreach layer {li1 met3 met4 met5} {
    make_tracks $layer
}

# block pins on their tracks, supply pins on the rail ends
foreach pin $pins {
    lassign $pin name layer x1 y1 x2 y2
    place_pin -pin_name $name -layer $layer \
        -location [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] \
        -pin_size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
foreach pin $supply_pins {
    lassign $pin name layer x1 y1 x2 y2
    set net [$block findNet $name]
    set term [$block findBTerm $name]
    if {$term eq "NULL"} {
        set term [odb::dbBTerm_create $net $name]
        $term setIoType INOUT
        $term setSigType [expr {$name eq "VGND" ? "GROUND" : "POWER"}]
        $term setSpecial
    }
    set shape [odb::dbBPin_create $term]
    odb::dbBox_create $shape [$tech findLayer $layer] \
        [expr {round($x1 * $units)}] [expr {round($y1 * $units)}] [expr {round($x2 * $units)}] [expr {round($y2 * $units)}]
    $shape setPlacementStatus FIRM
}

# OpenROAD does not count abutted CLASS CORE pins as joined, and would lay a
# wire on the pin metal at every abutment, so nets made wholly by abutment
# are special and left to the slices
foreach name $abutted {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        fail "no net $name to leave to abutment"
    }
    $net setSpecial
}

# routing
set_routing_layers -signal [lindex $routing_layers 0]-[lindex $routing_layers end]
global_route
detailed_route -output_drc route_drc.rpt
set violations [detailed_route_num_drvs]
write_db $block_name.odb
write_def $block_name.def

# figures of the run
lassign $die_area - - width height
set report [open route.txt w]
puts $report "block $block_name"
puts $report "die [format {%.2f um x %.2f um, %.1f um2} $width $height [expr {$width * $height}]]"
puts $report "instances [llength [$block getInsts]]"
puts $report "router violations $violations"
close $report
tee -file route.txt -append -quiet {report_wire_length -net * -detailed_route -summary}
if {$violations > 0} {
    fail "$violations routing violations, in build/block/route_drc.rpt"
}
