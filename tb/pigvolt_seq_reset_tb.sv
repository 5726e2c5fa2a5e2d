`timescale 1ns / 1ns

module pigvolt_seq_reset_tb;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sleep = 1'bx;
    logic hold0 = 1'bx;
    logic hold1 = 1'bx;
    logic running_d = 1'bx;
    wire hdr_off, smp_open, ready;

    pigvolt_seq dut (.*);

    function automatic int unknown(input logic value);
        return (value === 1'bx || value === 1'bz) ? 1 : 0;
    endfunction

    // the inputs stay unknown through reset, so the outputs may take nothing from them
    initial begin
        #1000 clk = 1'b0;
        #1000 clk = 1'b1;
        #1000 clk = 1'bx;
        #1000 rst_n = 1'b0;
        #1000 clk = 1'b0;
        #1000 clk = 1'b1;
        #1000 $display("unknown_outputs = %0d", unknown(hdr_off) + unknown(smp_open) + unknown(ready));
        $finish;
    end

endmodule
