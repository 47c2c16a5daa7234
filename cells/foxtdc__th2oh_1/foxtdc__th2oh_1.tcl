set width $slice::bit_pitch
set wn 0.42
set wp_inverter 0.64
set wp 0.84
set t_row [slice::track 3]
set h_row [slice::track 5]
# TB runs in li1 below row 7, so its poly contact clears the pfet strip
set tb_row 2.45

draw::begin foxtdc__th2oh_1 $width {T input TN input H output}
draw::template {0 1 2 3 4 5 6 7}

# TB = NOT T
set gate_inverter 4.70
set tb [draw::inverter $gate_inverter $wn $wp_inverter pfethvt]
set t_contact [draw::gate_contact $gate_inverter $t_row]

# H = NOR(TB, TN): nfets in parallel, pfets in series from VPWR through
# the TB gate to the TN gate; the TN gate sits 0.34 um from both slots so
# its pad clears their li1
set rail_slot 5.60
set tb_gate 5.815
set h_slot 6.03
set tn_gate 6.37
set end_slot 6.71
draw::strip nfet $wn [expr {$rail_slot - 0.145}] [expr {$end_slot + 0.145}]
draw::strip pfethvt $wp [expr {$rail_slot - 0.145}] [expr {$end_slot + 0.145}]
foreach xc [list $tb_gate $tn_gate] {
    draw::gate nfet $xc $wn
    draw::gate pfethvt $xc $wp
    draw::rect poly [expr {$xc - 0.075}] [expr {$slice::nfet_low + $wn}] [expr {$xc + 0.075}] [expr {$slice::pfet_high - $wp}]
}
draw::slot nfet $rail_slot $wn rail
draw::slot pfethvt $rail_slot $wp rail
draw::slot nfet $end_slot $wn rail
draw::slot nfet $h_slot $wn $h_row
draw::slot pfethvt $end_slot $wp $h_row
draw::rect li1 [expr {$h_slot - 0.085}] [expr {$h_row - 0.085}] [expr {$end_slot + 0.085}] [expr {$h_row + 0.085}]

# both pfet strips in one hvtp box
draw::hint hvtp 4.235 2.66 7.035 3.86

# TB from the inverter to its NOR gate
draw::gate_pad $tb_gate $tb_row
draw::rect li1 [expr {$tb - 0.085}] [expr {$tb_row - 0.085}] [expr {$tb_gate + 0.085}] [expr {$tb_row + 0.085}]

# T from the flop on a stub on the top edge, and on row 3 at the left edge
set t_stub $slice::flop_onehot_stub
draw::pin T met2 [expr {$t_stub - 0.07}] $t_row [expr {$t_stub + 0.07}] $slice::height
draw::via_pad $t_stub $t_row -pin T
draw::mcon_pad $t_contact $t_row -pin T
draw::met1_line $t_row 0 [expr {$t_contact + 0.145}] -pin T

# TN from the next bit on row 3 at the right edge
draw::gate_pad $tn_gate $t_row
draw::mcon_pad $tn_gate $t_row -pin TN
draw::pin TN met1 [expr {$tn_gate - 0.145}] [expr {$t_row - 0.07}] $width [expr {$t_row + 0.07}]

# H down to the bottom edge on a stub
set h_stub $slice::onehot_out_stub
draw::mcon_pad $end_slot $h_row -pin H
draw::met1_line $h_row [expr {$end_slot - 0.145}] [expr {$h_stub + 0.16}] -pin H
draw::via_pad $h_stub $h_row -pin H
draw::pin H met2 [expr {$h_stub - 0.07}] 0 [expr {$h_stub + 0.07}] $h_row

draw::end
