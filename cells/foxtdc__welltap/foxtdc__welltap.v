// written by char/verilog.tcl from the Liberty of tt_027C_1v80
`timescale 1ns / 1fs
`celldefine
module foxtdc__welltap (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif
endmodule
`endcelldefine
