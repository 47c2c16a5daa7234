// written by char/verilog.tcl from the Liberty of tt_027C_1v80
`timescale 1ns / 1fs
`celldefine
module foxtdc__th2oh_1 (T, TN, H
`ifdef USE_POWER_PINS
    , VPWR, VGND
`endif
);
    input T;
    input TN;
    output H;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif

    assign H = T & ~TN;

    // cell_rise and cell_fall of tt_027C_1v80 at slew index 2, load index 2, counted from 0
    specify
        (T +=> H) = (0.167825, 0.129855);
        (TN -=> H) = (0.118122, 0.058602);
    endspecify
endmodule
`endcelldefine
