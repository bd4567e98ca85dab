// Reset test of the sequencer (rtl/rasqfe_seq.sv) in Icarus: from power-up, with trig and done
// unknown, rst_n low must make every output known within a clock; after release, with known
// inputs, no output may be unknown on any clock edge. Prints `unknown_outputs = N`, the number of
// (clock edge, output) pairs that were X or Z after the first edge under reset. Cases: power-up, a
// reset in the middle of a frame, and a reset while err says the channel is held silent (trig high
// for more than STUCK_CYCLES clocks), each with the inputs unknown while rst_n is low.
`timescale 1ns / 1ps
module seq_reset_tb;
    logic clk = 0, rst_n = 0, trig = 1'bx, done = 1'bx;
    logic hold, pd_rst, ready, err;
    int unknown = 0, edges = 0;
    rasqfe_seq dut (.clk, .rst_n, .trig, .done, .hold, .pd_rst, .ready, .err);
    always #50 clk = ~clk;
    always @(negedge clk) begin
        edges++;
        if (edges > 1) begin
            if (hold !== 1'b0 && hold !== 1'b1) unknown++;
            if (pd_rst !== 1'b0 && pd_rst !== 1'b1) unknown++;
            if (ready !== 1'b0 && ready !== 1'b1) unknown++;
            if (err !== 1'b0 && err !== 1'b1) unknown++;
        end
    end
    `include "wait_clocks.svh"
    initial begin
        #1 rst_n = 0;
        wait_cycles(4); trig = 0; done = 0;
        wait_cycles(2); rst_n = 1;
        wait_cycles(6); trig = 1;
        wait_cycles(40); trig = 0; done = 1;
        wait_cycles(10); done = 0;
        wait_cycles(20); trig = 1;
        // reset again in the middle of a frame, inputs unknown while it is held
        wait_cycles(10); rst_n = 0; trig = 1'bx; done = 1'bx;
        wait_cycles(4); trig = 0; done = 0;
        wait_cycles(2); rst_n = 1;
        wait_cycles(20);
        // held silent: trig high past STUCK_CYCLES (1024) raises err; reset it with inputs unknown
        trig = 1; wait_cycles(1100);
        rst_n = 0; trig = 1'bx; done = 1'bx;
        wait_cycles(4); trig = 0; done = 0;
        wait_cycles(2); rst_n = 1;
        wait_cycles(40);
        $display("edges = %0d", edges);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
