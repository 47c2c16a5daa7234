* foxtdc__sampff_1 with its ports only, for decks that are written and never run
.subckt foxtdc__sampff_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
