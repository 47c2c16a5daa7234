// one case of the column's Verilog model: STOP DELAY ns after START
`timescale 1ns / 1ps
module tdc16_bench;
    reg START = 1'b0;
    reg STOP = 1'b0;
    reg RESET_B = 1'b1;
    wire [15:0] H;
    real delay;

    foxtdc__tdc16 column (.START(START), .STOP(STOP), .RESET_B(RESET_B), .H(H));

    initial begin
        if (!$value$plusargs("delay=%f", delay)) begin
            $display("no +delay");
            $finish;
        end
        #1 RESET_B = 1'b0;
        #1 RESET_B = 1'b1;
        #2 $display("reset %b", H);
        if (delay < 0) begin
            #(-delay) STOP = 1'b1;
            #2 START = 1'b1;
        end else begin
            START = 1'b1;
            #(delay) STOP = 1'b1;
        end
        #10 $display("code %b", H);
        $finish;
    end
endmodule
