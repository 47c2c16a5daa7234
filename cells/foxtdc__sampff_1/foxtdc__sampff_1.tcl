set width $slice::bit_pitch
set wn 0.42
set wp 0.64
foreach j {2 3 4 5 6 7 8 9} {
    set row($j) [slice::track $j]
}

# met1 rows: 3 RESET_B and 8 CLK run through, 4 CLKN and 6 CLKP are the
# clock spines, 2, 5, 7 and 9 carry local nets; mcons on neighbouring
# rows are kept 0.38 um apart in x, so their pads clear each other
draw::begin foxtdc__sampff_1 $width {CLK input D input RESET_B input Q output}
# no strap pair in group 7: the D via sits beside its VGND bus via
draw::template {0 1 2 3 4 5 6}

# diffusion strips
foreach {x1 x2} {0.135 1.535 1.805 3.80 4.07 7.00 7.27 10.745} {
    draw::strip nfet $wn $x1 $x2
    draw::strip pfet $wp $x1 $x2
}

# gates shared by both rows
foreach xc {0.62 1.05 2.29 2.885 3.315 4.43 6.64 7.63 8.06 10.26} {
    draw::gate nfet $xc $wn
    draw::gate pfet $xc $wp
    draw::rect poly [expr {$xc - 0.075}] [expr {$slice::nfet_low + $wn}] [expr {$xc + 0.075}] [expr {$slice::pfet_high - $wp}]
}

# clock gates, nfet and pfet on different clocks: poly split in the channel
foreach {xc n_pad p_pad} {4.86 4.86 4.86 5.79 5.62 5.96 8.65 8.48 8.82 9.58 9.58 9.58} {
    draw::gate nfet $xc $wn
    draw::gate pfet $xc $wp
    draw::rect poly [expr {$xc - 0.075}] [expr {$slice::nfet_low + $wn}] [expr {$xc + 0.075}] [expr {$row(3) + 0.165}]
    draw::rect poly [expr {$xc - 0.075}] [expr {$row(7) - 0.165}] [expr {$xc + 0.075}] [expr {$slice::pfet_high - $wp}]
    draw::gate_pad $n_pad $row(3)
    draw::gate_pad $p_pad $row(7)
}

# contacts to the rails
foreach xc {0.835 3.10 4.215 6.855 10.60} {
    draw::slot nfet $xc $wn rail
    draw::slot pfet $xc $wp rail
}
draw::slot pfet 1.95 $wp rail
draw::slot nfet 7.415 $wn rail
draw::slot pfet 7.845 $wp rail

# outputs that join both rows
foreach xc {0.28 1.39 3.655 5.24 6.30 9.20 9.92} {
    draw::slot nfet $xc $wn
    draw::slot pfet $xc $wp
    draw::li1_column $xc 0.445 3.695
}

# clock buffers: CLK in on row 8, CLKN out on row 4, CLKP out on row 6
draw::gate_pad 0.62 $row(7)
draw::mcon_pad 0.62 $row(7)
draw::rect met1 0.475 $row(7) 0.765 $row(8)
draw::rect li1 0.195 [expr {$row(4) - 0.085}] 1.05 [expr {$row(4) + 0.085}]
draw::gate_pad 1.05 $row(4)
draw::mcon_pad 1.05 $row(4)
draw::mcon_pad 1.39 $row(6)

# clock spines and the split clock gates
draw::met1_line $row(4) 0.905 9.725
draw::met1_line $row(6) 1.245 9.725
foreach {xc y1 y2 spine} {
    4.86 1.025 1.615 4  4.86 2.125 2.715 6
    5.62 1.025 2.295 6  5.96 1.445 2.715 4
    8.48 1.025 2.295 6  8.82 1.445 2.715 4
    9.58 1.025 1.615 4  9.58 2.125 2.715 6
} {
    draw::li1_column $xc $y1 $y2
    draw::mcon_pad $xc $row($spine)
}

# RESET_B through the slice on row 3, into both NAND gates
draw::pin RESET_B met1 0 [expr {$row(3) - 0.07}] $width [expr {$row(3) + 0.07}]
foreach xc {2.29 7.63} {
    draw::gate_pad $xc $row(3)
    draw::mcon_pad $xc $row(3) -pin RESET_B
}

# CLK through the slice on row 8
draw::pin CLK met1 0 [expr {$row(8) - 0.07}] $width [expr {$row(8) + 0.07}]

# slave NAND output SN on row 5, to the output and feedback gates
draw::slot nfet 1.95 $wn $row(5)
draw::slot pfet 2.505 $wp $row(5)
draw::met1_line $row(5) 1.805 4.575
foreach xc {1.95 2.505 3.315 4.43} {
    draw::mcon_pad $xc $row(5)
}
foreach xc {3.315 4.43} {
    draw::gate_pad $xc $row(5)
}

# slave node S on row 7, from the slave latch to the NAND
draw::gate_pad 2.885 $row(7)
draw::met1_line $row(7) 2.74 5.385
foreach xc {2.885 5.24} {
    draw::mcon_pad $xc $row(7)
}

# master output MD on row 7, to the slave gate and the master feedback
draw::gate_pad 8.06 $row(7)
draw::met1_line $row(7) 6.155 8.205
foreach xc {6.30 8.06} {
    draw::mcon_pad $xc $row(7)
}

# master node M on row 5, to the master inverter
draw::gate_pad 6.64 $row(5)
draw::met1_line $row(5) 6.495 9.345
foreach xc {6.64 9.20} {
    draw::mcon_pad $xc $row(5)
}

# master feedback pfets join on row 9
draw::slot pfet 8.275 $wp
draw::slot pfet 7.415 $wp
draw::met1_line $row(9) 7.27 8.42
foreach xc {7.415 8.275} {
    draw::mcon_pad $xc $row(9)
}

# D from the tap on a stub on the bottom edge, to the input inverter
set d_stub $slice::tap_flop_stub
draw::pin D met2 [expr {$d_stub - 0.07}] 0 [expr {$d_stub + 0.07}] $row(2)
draw::via_pad $d_stub $row(2) -pin D
draw::met1_line $row(2) [expr {$d_stub - 0.16}] 10.405 -pin D
draw::mcon_pad 10.26 $row(2) -pin D
draw::gate_pad 10.26 $row(3)
draw::li1_column 10.26 [expr {$row(2) - 0.085}] [expr {$row(3) + 0.165}]

# Q to the one-hot slice on a stub on the top edge
set q_stub $slice::flop_onehot_stub
draw::mcon_pad 3.655 $row(9) -pin Q
draw::met1_line $row(9) 3.51 [expr {$q_stub + 0.16}] -pin Q
draw::via_pad $q_stub $row(9) -pin Q
draw::pin Q met2 [expr {$q_stub - 0.07}] $row(9) [expr {$q_stub + 0.07}] $slice::height

draw::end
