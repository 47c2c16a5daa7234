* foxtdc__th2oh_1: thermometer to one-hot, H = T AND NOT TN, as NOR(NOT T, TN)

.subckt foxtdc__th2oh_1 T TN H VPWR VGND
xn1 TB T VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 TB T VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xn2 H TB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3 H TN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 X TB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp3 H TN X VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends foxtdc__th2oh_1
