// Self-checking bench of the sequencer (rtl/rasqfe_seq.sv) against a reference model written here
// from the architecture's rules ("Sequencer") in another form: a next-state function over a record.
// Stimulus: directed cases for design review D10, the second review and E3 (done left high, done
// never, a done glitch shorter than a clock, rst_n released while trig is high, a timeout followed by
// a late done, trig held high, a trig during the reset that must restart it, a trig just after
// re-arming), the held-silent status (trig held high past STUCK_CYCLES: err after exactly that
// many clocks in RESET, cleared on re-arming and by rst_n; stays that re-arm one clock and zero
// clocks before the count, and a 7 us overload, raise nothing) and then seeded random traffic.
// Every cycle the four outputs are compared with the model; the held-silent cases also count the
// clocks to err directly. The bench prints `failures = N` (mismatches and failed direct checks)
// and `cycles = N`. Run at ngspice's clock of
// 10 MHz. Inputs change away from the clock edge, as through the channel's synchronisers.
`timescale 1ns / 1ps
module seq_tb;
    localparam int HOLD_CYCLES = 16, RESET_CYCLES = 24, TIMEOUT_CYCLES = 4096, STUCK_CYCLES = 1024;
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
        logic [15:0] s;       // clocks spent in reset in this stay
        logic hold, pd_rst, ready, err;
    } model_t;
    model_t m;

    function automatic model_t reset_model();
        model_t r;
        r.ts = 0; r.ds = 0; r.dq = 0; r.phase = 0; r.n = 0; r.s = 0;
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
                // held silent: this clock is the (c.s + 1)-th in reset; err from the
                // STUCK_CYCLES-th on, unless this clock re-arms, which clears it
                if (x.phase == 1) begin x.s = 0; x.err = 0; end
                else if (c.s + 1 >= STUCK_CYCLES) x.err = 1;
                else x.s = c.s + 1;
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

    // A frame whose trig stays high through it and for h clocks after the clock that ends it
    // (entering RESET); done is answered 3 clocks after ready and falls 2 clocks after the frame.
    // Returns the first clock after the frame's end on which err is high (0 if none) and on how
    // many clocks it is high up to h + RESET_CYCLES + 8.
    task automatic held_trig(int h, output int first_err, output int err_clocks);
        trig = 1; wait (ready === 1'b1); wait_cycles(3); done = 1; wait (ready === 1'b0);
        first_err = 0; err_clocks = 0;
        fork
            begin wait_cycles(2); done = 0; end
            begin wait_cycles(h); trig = 0; end
            for (int k = 1; k <= h + RESET_CYCLES + 8; k++) begin
                @(posedge clk); #1;
                if (err === 1'b1) begin
                    err_clocks++;
                    if (first_err == 0) first_err = k;
                end
            end
        join
    endtask

    task automatic check(bit ok, string what);
        if (!ok) begin
            failures++;
            $display("check failed at %0t: %s", $time, what);
        end
    endtask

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
        // held silent (trig never falls): err after exactly STUCK_CYCLES clocks in RESET, not before;
        // cleared on the clock that re-arms, RESET_CYCLES + 2 clocks after trig falls at clock h
        begin
            int first, n, h;
            h = STUCK_CYCLES + 40;
            held_trig(h, first, n);
            check(first == STUCK_CYCLES, $sformatf("err first at clock %0d, want %0d", first, STUCK_CYCLES));
            check(n == h + 2 + RESET_CYCLES - STUCK_CYCLES,
                  $sformatf("err high %0d clocks, want %0d", n, h + 2 + RESET_CYCLES - STUCK_CYCLES));
            check(err === 1'b0 && ready === 1'b0, "err or ready high after re-arming");
            event_with_adc(4);
            // a stay that re-arms on the STUCK_CYCLES-th clock in RESET: re-arming wins, no err
            h = STUCK_CYCLES - 2 - RESET_CYCLES;
            held_trig(h, first, n);
            check(n == 0, $sformatf("err on a stay of %0d clocks", h + 2 + RESET_CYCLES));
            event_with_adc(4);
            // one clock longer: err on the STUCK_CYCLES-th clock, cleared on the next (re-arm)
            h = STUCK_CYCLES - 1 - RESET_CYCLES;
            held_trig(h, first, n);
            check(first == STUCK_CYCLES && n == 1,
                  $sformatf("stay of %0d clocks: err first %0d for %0d clocks, want %0d for 1",
                            h + 2 + RESET_CYCLES, first, n, STUCK_CYCLES));
            event_with_adc(4);
            // a 150 fC overload: trig high about 7 us after the frame, no err
            held_trig(70, first, n);
            check(n == 0, "err on a 7 us overload");
            event_with_adc(4);
            // err raised, then rst_n: err low at once, and the count starts again from release
            trig = 1; wait (err === 1'b1); wait_cycles(5);
            rst_n = 0; #1 check(err === 1'b0, "err not cleared by rst_n"); #30 rst_n = 1;
            first = 0;
            for (int k = 1; k <= STUCK_CYCLES + 4; k++) begin
                @(posedge clk); #1;
                if (err === 1'b1 && first == 0) first = k;
            end
            check(first == STUCK_CYCLES, $sformatf("after rst_n, err first at clock %0d", first));
            trig = 0; wait_cycles(RESET_CYCLES + 6);
            check(err === 1'b0, "err still high after re-arming");
        end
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
