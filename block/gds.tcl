# magic script, run in build/block after block/route.tcl: the routed DEF over
# the slices' GDS from the painter

source floorplan.tcl

# read only, so each slice goes out byte for byte with its mask hints, which
# a .mag round trip would lose
gds readonly true
gds rescale false
foreach cell $cells {
    gds read [file join .. gds $cell.gds]
}

# the vias of the routes are the technology LEF's
lef read $tech_lef
def read $block_name.def
load $block_name
select top cell
gds write $block_name.gds
puts "assembled $block_name: [llength $placements] slices, build/block/$block_name.gds"
quit -noprompt
