* foxtdc__dlytap_1: inverter-pair delay tap, Y = A

.subckt foxtdc__dlytap_1 A Y VPWR VGND
xn1 mid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 mid A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn2 Y mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp2 Y mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends foxtdc__dlytap_1
