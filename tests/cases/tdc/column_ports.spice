* ports of the extracted column, for the deck tests of benches/tdc_function.tcl
.subckt foxtdc__tdc16 START STOP RESET_B H[0] H[1] H[2] H[3] H[4] H[5] H[6] H[7] H[8] H[9] H[10] H[11] H[12] H[13] H[14] H[15] VPWR VGND
.ends
