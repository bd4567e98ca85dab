// Dead time of one frame (no row; for the datasheet's rate limits): the sequencer (rtl/rasqfe_seq.sv)
// and the bench's ADC model (benches/lib/rasqfe_adc.v) wired directly, ready into the ADC and done
// back, at 10 MHz. For each trig width W (a pulse 37 ns after a clock edge, as an asynchronous
// discriminator gives it) the bench prints, from trig's rise: hold's rise, ready's rise, the ADC's
// sampling window, done's rise, ready's fall, done's fall and the return to ARMED (the sequencer's
// state, where a new trig starts a frame): `deadtime W_ns=... hold=... ready=... samp=...-... done=...
// ready_fall=... done_fall=... armed=...` in ns. A trig that never re-arms within 50 us prints
// `armed=none`.
//   iverilog -g2012 -o build/deadtime.vvp rtl/rasqfe_seq.sv benches/lib/rasqfe_adc.v \
//            benches/logic/deadtime_tb.sv && vvp -n build/deadtime.vvp
`timescale 1ns / 1ps
module deadtime_tb;
    logic clk = 0, rst_n = 0, trig = 0;
    wire hold, pd_rst, ready, err, samp, prech, done;

    rasqfe_seq dut (.clk, .rst_n, .trig, .done, .hold, .pd_rst, .ready, .err);
    rasqfe_adc adc (.clk, .ready, .samp, .prech, .done);

    always #50 clk = ~clk;

    realtime t0, th, tr, ts0, ts1, td, trf, tdf, ta;
    int widths[5] = '{100, 1000, 3000, 5000, 8000};

    task automatic wait_armed(output realtime t, input realtime limit);
        t = -1;
        while ($realtime < limit) begin
            @(posedge clk);
            #1;
            if (dut.state == 3'd1) begin
                t = $realtime - 1;  // the state changed on this clock edge
                return;
            end
        end
    endtask

    initial begin
        #237 rst_n = 1;
        for (int k = 0; k < 5; k++) begin
            realtime dummy;
            wait_armed(dummy, $realtime + 50000);
            // trig 37 ns after a clock edge
            @(posedge clk);
            #37 trig = 1;
            t0 = $realtime;
            th = -1; tr = -1; ts0 = -1; ts1 = -1; td = -1; trf = -1; tdf = -1;
            fork
                begin #(widths[k]) trig = 0; end
                begin @(posedge hold) th = $realtime; end
                begin @(posedge ready) tr = $realtime; @(negedge ready) trf = $realtime; end
                begin @(posedge samp) ts0 = $realtime; @(negedge samp) ts1 = $realtime; end
                begin @(posedge done) td = $realtime; @(negedge done) tdf = $realtime; end
            join
            // wait for the state to leave ARMED (it does at the synchronised trig) and come back
            wait (dut.state != 3'd1);
            wait_armed(ta, t0 + 50000);
            if (ta < 0)
                $display("deadtime W_ns=%0d armed=none", widths[k]);
            else
                $display("deadtime W_ns=%0d hold=%0.0f ready=%0.0f samp=%0.0f-%0.0f done=%0.0f ready_fall=%0.0f done_fall=%0.0f armed=%0.0f",
                         widths[k], th - t0, tr - t0, ts0 - t0, ts1 - t0, td - t0, trf - t0, tdf - t0, ta - t0);
        end
        $finish;
    end
endmodule
