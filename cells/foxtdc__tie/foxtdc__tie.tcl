set width [expr {2 * $slice::site_width}]
set high_track [slice::track 5]
set low_track [slice::track 3]
set half_track 0.07
set tap_x 1.30

draw::begin foxtdc__tie $width {HI output LO output}
draw::template {0 1}

# LO: nfet with its gate on HI
set gate_n 0.56
set low_span [draw::half nfet $gate_n 0.42]
set drain_n [expr {$gate_n + 0.29}]
set gate_n_contact [expr {$gate_n + 0.075}]
draw::rect poly $gate_n [expr {$slice::nfet_low + 0.42}] [expr {$gate_n + 0.15}] $high_track
draw::poly_contact $gate_n_contact $high_track

# HI: hvt pfet with its gate on LO
set gate_p 1.86
set high_span [draw::half pfethvt $gate_p 0.42]
set drain_p [expr {$gate_p + 0.29}]
set gate_p_contact [expr {$gate_p + 0.075}]
draw::rect poly $gate_p $low_track [expr {$gate_p + 0.15}] [expr {$slice::pfet_high - 0.42}]
draw::poly_contact $gate_p_contact $low_track

# LO net in li1
draw::rect li1 [expr {$drain_n - 0.085}] [expr {[lindex $low_span 0] - 0.08}] \
    [expr {$drain_n + 0.085}] [expr {$low_track + 0.085}]
draw::rect li1 [expr {$drain_n - 0.085}] [expr {$low_track - 0.085}] \
    [expr {$gate_p_contact + 0.165}] [expr {$low_track + 0.085}]

# HI net in li1
draw::rect li1 [expr {$drain_p - 0.085}] [expr {$high_track - 0.085}] \
    [expr {$drain_p + 0.085}] [expr {[lindex $high_span 1] + 0.08}]
draw::rect li1 [expr {$gate_n_contact - 0.165}] [expr {$high_track - 0.085}] \
    [expr {$drain_p + 0.085}] [expr {$high_track + 0.085}]

# pins on the left edge
draw::mcon_pad $tap_x $high_track -pin HI
draw::pin HI met1 0 [expr {$high_track - $half_track}] [expr {$tap_x + 0.145}] [expr {$high_track + $half_track}]
draw::mcon_pad $tap_x $low_track -pin LO
draw::pin LO met1 0 [expr {$low_track - $half_track}] [expr {$tap_x + 0.145}] [expr {$low_track + $half_track}]

draw::end
