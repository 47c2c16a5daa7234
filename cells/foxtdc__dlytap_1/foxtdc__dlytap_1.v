// written by char/verilog.tcl from the Liberty of tt_027C_1v80
`timescale 1ns / 1fs
`celldefine
module foxtdc__dlytap_1 (A, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif

    assign Y = A;

    // cell_rise and cell_fall of tt_027C_1v80 where the TDC column reads them
    specify
        (A +=> Y) = (0.088106, 0.082882);
    endspecify
endmodule
`endcelldefine
