// Self-checking bench of the sequencer (rtl/rasqfe_seq.sv) against a reference model written here
// from the architecture's rules ("Sequencer") in another form: a next-state function over a record.
// Stimulus: directed cases for design review D10, the second review and E3 (done left high, done
// never, a done glitch shorter than a clock, rst_n released while trig is high, a timeout followed by
// a late done, trig held high, a trig during the reset that must restart it, a trig just after
// re-arming) and then seeded random traffic. Every cycle the four outputs are
// compared; the bench prints `failures = N` (mismatches) and `cycles = N`. Run at ngspice's clock of
// 10 MHz. Inputs change away from the clock edge, as through the channel's synchronisers.
`timescale 1ns / 1ps
module seq_tb;
    localparam int HOLD_CYCLES = 16, RESET_CYCLES = 24, TIMEOUT_CYCLES = 4096;
    logic clk = 0, rst_n = 0, trig = 0, done = 0;
    logic hold, pd_rst, ready, err;
    int failures = 0, cycles = 0, seed;

    rasqfe_seq dut (.clk, .rst_n, .trig, .done, .hold, .pd_rst, .ready, .err);

    // ---------------------------------------------------------------- reference model
    typedef struct packed {
        logic [1:0] ts, ds;   // synchroniser flops
        logic dq;             // last synchronised done
        logic [2:0] phase;    // 0 reset, 1 armed, 2 peak, 3 hold, 4 ready
        logic [15:0] n;
        logic hold, pd_rst, ready, err;
    } model_t;
    model_t m;

    function automatic model_t reset_model();
        model_t r;
        r.ts = 0; r.ds = 0; r.dq = 0; r.phase = 0; r.n = 0;
        r.hold = 0; r.pd_rst = 1; r.ready = 0; r.err = 0;
        return r;
    endfunction

    function automatic model_t step(model_t c, logic t, logic d);
        model_t x;
        logic ts, ds;
        x = c;
        ts = c.ts[1];
        ds = c.ds[1];
        x.ts = {c.ts[0], t};
        x.ds = {c.ds[0], d};
        x.dq = ds;
        case (c.phase)
            0: begin  // reset: re-arm after trig and done have been low for RESET_CYCLES in a row
                x.pd_rst = 1; x.hold = 0; x.ready = 0;
                if (ts || ds) x.n = 0;
                else if (c.n == RESET_CYCLES - 1) begin x.n = 0; x.phase = 1; end
                else x.n = c.n + 1;
            end
            1: if (ts) begin x.pd_rst = 0; x.n = 0; x.phase = 2; end
            2: if (c.n == HOLD_CYCLES - 1) begin x.hold = 1; x.n = 0; x.phase = 3; end
               else x.n = c.n + 1;
            3: if (!ds) begin x.ready = 1; x.n = 0; x.phase = 4; end
            4: if (ds && !c.dq) begin
                   x.ready = 0; x.hold = 0; x.pd_rst = 1; x.err = 0; x.n = 0; x.phase = 0;
               end else if (c.n == TIMEOUT_CYCLES - 1) x.err = 1;
               else x.n = c.n + 1;
        endcase
        return x;
    endfunction

    // ---------------------------------------------------------------- clock, model, comparison
    always #50 clk = ~clk;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) m <= reset_model();
        else m <= step(m, trig, done);
    end
    always @(negedge clk) begin
        cycles++;
        if ({hold, pd_rst, ready, err} !== {m.hold, m.pd_rst, m.ready, m.err}) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t: dut hold %b pd_rst %b ready %b err %b, model %b %b %b %b",
                         $time, hold, pd_rst, ready, err, m.hold, m.pd_rst, m.ready, m.err);
        end
    end

    // ---------------------------------------------------------------- stimulus
    `include "wait_clocks.svh"

    task automatic event_with_adc(int done_delay);
        trig = 1; wait_cycles(8); trig = 0;
        wait (ready === 1'b1); wait_cycles(done_delay);
        done = 1; wait (ready === 1'b0); wait_cycles(2); done = 0;
        wait_cycles(RESET_CYCLES + 6);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        #13;
        wait_cycles(3);
        rst_n = 1; wait_cycles(RESET_CYCLES + 6);
        // an ordinary frame
        event_with_adc(20);
        // done left high from the last frame: no ready until it falls
        done = 1; trig = 1; wait_cycles(6); trig = 0; wait_cycles(30); done = 0;
        wait (ready === 1'b1); wait_cycles(5); done = 1; wait (ready === 1'b0); wait_cycles(2); done = 0;
        wait_cycles(RESET_CYCLES + 6);
        // a done glitch shorter than a clock while ready is high: taken or not, the model agrees
        trig = 1; wait_cycles(4); trig = 0; wait (ready === 1'b1); wait_cycles(3);
        done = 1; #30; done = 0; wait_cycles(10);
        done = 1; wait (ready === 1'b0); wait_cycles(2); done = 0; wait_cycles(RESET_CYCLES + 6);
        // done never: err after TIMEOUT_CYCLES, ready stays; a late done then ends the frame
        trig = 1; wait_cycles(4); trig = 0; wait (ready === 1'b1);
        wait_cycles(TIMEOUT_CYCLES + 20);
        done = 1; wait (ready === 1'b0); wait_cycles(2); done = 0; wait_cycles(RESET_CYCLES + 6);
        // rst_n released while trig is high: no frame until trig has fallen
        trig = 1; #40 rst_n = 0; wait_cycles(3); rst_n = 1; wait_cycles(30); trig = 0;
        wait_cycles(RESET_CYCLES + 6);
        // trig held high for a long time after a frame: no second frame on the level
        trig = 1; wait (ready === 1'b1); wait_cycles(5); done = 1; wait (ready === 1'b0);
        wait_cycles(2); done = 0; wait_cycles(60); trig = 0; wait_cycles(RESET_CYCLES + 6);
        // a trig during the reset (a charge while the detector climbs back): no frame, and the
        // reset starts again once trig has fallen; then a trig a few clocks after re-arming
        trig = 1; wait_cycles(4); trig = 0; wait (ready === 1'b1); wait_cycles(3);
        done = 1; wait (ready === 1'b0); wait_cycles(2); done = 0;
        wait_cycles(RESET_CYCLES / 2); trig = 1; wait_cycles(10); trig = 0;
        wait_cycles(RESET_CYCLES - 3); trig = 1; wait_cycles(3); trig = 0;
        wait_cycles(RESET_CYCLES + 8); trig = 1; wait_cycles(5); trig = 0;
        wait (ready === 1'b1); wait_cycles(3); done = 1; wait (ready === 1'b0); wait_cycles(2);
        done = 0; wait_cycles(RESET_CYCLES + 6);
        // seeded random traffic
        repeat (3000) begin
            int r;
            r = $urandom(seed) % 100;
            seed = seed + 1;
            if (r < 40) trig = ~trig;
            else if (r < 70) done = (ready === 1'b1) ? ($urandom % 4 == 0) : ($urandom % 8 == 0);
            else if (r < 71) begin rst_n = 0; #37 rst_n = 1; end
            #($urandom % 400 + 7);
        end
        wait_cycles(5);
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
