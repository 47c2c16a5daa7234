// written by char/verilog.tcl from the Liberty of tt_027C_1v80
`timescale 1ns / 1fs
`celldefine
module foxtdc__tie (HI, LO
`ifdef USE_POWER_PINS
    , VPWR, VGND
`endif
);
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
