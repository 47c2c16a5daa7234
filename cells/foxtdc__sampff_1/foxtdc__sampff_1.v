// written by char/verilog.tcl from the Liberty of tt_027C_1v80
`timescale 1ns / 1ps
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

    // Icarus ignores $setuphold, so D reaches the sampling point at the centre
    // of its setup and hold window, read at D slew 0.05313 ns and CLK slew 0.1225 ns
    wire sampled;
    wire sampling;
    reg IQ;
    assign #(0.052181, 0.000000) sampled = D;
    assign #0.013017 sampling = CLK;

    always @(posedge sampling or negedge RESET_B)
        if (!RESET_B)
            IQ <= 1'b0;
        else
            IQ <= sampled;

    assign Q = IQ;

    // cell_rise and cell_fall of tt_027C_1v80 at slew index 3, load index 2, counted from 0
    specify
        (CLK => Q) = (0.397648, 0.426626);
        (RESET_B => Q) = (0.167226, 0.167226);
        $setuphold(posedge CLK, D, 0.058417, 0.056040);
    endspecify
endmodule
`endcelldefine
