// written by char/verilog.tcl from the Liberty of tt_027C_1v80
`timescale 1ns / 1fs
`celldefine
module foxtdc__sampff_1 (CLK, D, RESET_B, Q
`ifdef USE_POWER_PINS
    , VPWR, VGND
`endif
);
    input CLK;
    input D;
    input RESET_B;
    output Q;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif

    // Icarus ignores $setuphold, so D reaches the sampling point through its
    // capture offset, measured at D slews 0.01982 and 0.01451 ns (rise, fall)
    // and CLK slew 0.06124 ns
    wire sampled;
    reg IQ;
    assign #(0.058349, 0.049708) sampled = D;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            IQ <= 1'b0;
        else
            IQ <= sampled;

    assign Q = IQ;

    // cell_rise and cell_fall of tt_027C_1v80 at slew index 3, load index 2, counted from 0
    specify
        (CLK => Q) = (0.355505, 0.362577);
        (RESET_B => Q) = (0.166878, 0.166878);
        $setuphold(posedge CLK, D, 0.080811, 0.022949);
    endspecify
endmodule
`endcelldefine
