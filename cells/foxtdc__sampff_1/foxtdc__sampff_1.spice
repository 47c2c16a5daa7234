* foxtdc__sampff_1: master-slave D flip-flop, Q takes D on the rising CLK, RESET_B low clears Q
* the master is transparent while CLK is low and holds through a clocked NAND
* with RESET_B, so a reset held over a rising CLK leaves the master at 0

.subckt foxtdc__sampff_1 CLK D RESET_B Q VPWR VGND

* clock buffers
xn1 clkn CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 clkn CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xn2 clkp clkn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 clkp clkn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15

* data input inverter
xn3 dn D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3 dn D VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15

* master
xn4 dn clkn m VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4 dn clkp m VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xn5 md m VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp5 md m VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xn6 m clkp mf1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn7 mf1 md mf2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn8 mf2 RESET_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp6 m clkn mf3 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xp7 mf3 md VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xp8 mf3 RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15

* slave
xn9 md clkp s VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp9 md clkn s VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xn10 sn RESET_B sf1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn11 sf1 s VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp10 sn s VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xp11 sn RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xn12 s clkn sf2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn13 sf2 sn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp12 s clkp sf3 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
xp13 sf3 sn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15

* output
xn14 Q sn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp14 Q sn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends foxtdc__sampff_1
