* foxtdc__dlytap_1: inverter-pair delay tap, Y = A

.subckt foxtdc__dlytap_1 A Y VPWR VGND
xn1 mid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 mid A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn2 Y mid VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
xp2 Y mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.46 l=0.15
.ends foxtdc__dlytap_1
