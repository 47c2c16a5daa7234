set width $slice::bit_pitch
set channel [slice::track 5]
set half_track 0.07

draw::begin foxtdc__dlytap_1 $width {A input Y output}
draw::template {0 1 2 3 4 5 6 7}

# first inverter
set gate1 7.48
set drain1 [draw::inverter $gate1 0.65 1.0]
set contact1 [draw::gate_contact $gate1 $channel]

# second inverter, pfet as wide as its row allows
set gate2 [expr {$gate1 + 0.99}]
set drain2 [draw::inverter $gate2 1.0 1.46]
set contact2 [draw::gate_contact $gate2 $channel]
draw::rect li1 [expr {$drain1 - 0.085}] [expr {$channel - 0.085}] [expr {$contact2 + 0.165}] [expr {$channel + 0.085}]

# A from the left edge
draw::pin A met1 0 [expr {$channel - $half_track}] [expr {$contact1 + 0.145}] [expr {$channel + $half_track}]
draw::mcon_pad $contact1 $channel -pin A

# Y to the right edge and down to the flop on a stub
set stub $slice::tap_flop_stub
draw::mcon_pad $drain2 $channel -pin Y
draw::rect met1 [expr {$drain2 - 0.145}] [expr {$channel - $half_track}] $width [expr {$channel + $half_track}] -pin Y
draw::via_pad $stub $channel -pin Y
draw::pin Y met2 [expr {$stub - 0.07}] 0 [expr {$stub + 0.07}] $channel

draw::end
