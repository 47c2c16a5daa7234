* foxtdc__tie: constant outputs, each from a drain whose gate is held by the other output

.subckt foxtdc__tie HI LO VPWR VGND
xn LO HI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp HI LO VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends foxtdc__tie
