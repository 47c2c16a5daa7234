* nokit cells of tests/kit.test: no sky130_fd_sc_hd__dfrtp_1 here
.subckt nokit__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
