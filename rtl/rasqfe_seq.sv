// rasqfe_seq: the channel's sequencer (architecture, "Sequencer" and its revisions).
//
// RESET     pd_rst = 1: the peak detector tracks shp and climbs back from the last held value at
//           its reset current. The channel re-arms (ARMED) only once trig and done have both been
//           low for RESET_CYCLES clocks in a row: a trig restarts the count, since the detector
//           leaves tracking on trig itself and needs the whole time again to come back. RESET_CYCLES
//           covers out's return from full scale at the slowest corner (design review E3).
// ARMED     pd_rst = 1 still. On the synchronised rise of trig the detector is released into peak
//           mode (pd_rst = 0) and a counter starts.
// PEAK      HOLD_CYCLES after the rise: hold = 1 (past the latest peak).
// HOLD      next cycle: ready = 1, but only while the synchronised done is low.
// READY     four-phase handshake with the ADC: on done's synchronised rise ready, hold go low and
//           pd_rst goes high (RESET). A trig that stays high (a comparator stuck by hysteresis, a
//           long pile-up) keeps the channel in RESET instead of starting a frame on a level.
// err       one pin, two meanings, told apart by ready:
//           - err with ready high: the ADC did not answer. A ready that has waited TIMEOUT_CYCLES
//             for done raises err as a warning. The frame is NOT aborted: ready, hold and the held
//             value stay until done, so a slow ADC that samples late still reads its own event and
//             its done is never taken for the next one. err clears when done arrives.
//           - err with ready low: the channel is held silent. STUCK_CYCLES clocks in RESET without
//             re-arming (a trig that never falls: an overload, a threshold inside the baseline or
//             the noise; or a done left high) raise err; it clears on the clock that re-arms the
//             channel (RESET -> ARMED), or at rst_n. The count runs over the whole stay in RESET
//             (a trig does not restart it), from the clock that enters RESET.
// rst_n     asynchronous, active low: the reset state is RESET with both counts at zero (pd_rst = 1,
//           ready = 0, hold = 0, err = 0), so a trig high at release never starts a frame, the
//           first frame comes RESET_CYCLES after release at the earliest, and a trig high from
//           release raises err STUCK_CYCLES clocks after it.
`timescale 1ns / 1ps
module rasqfe_seq #(
    parameter int HOLD_CYCLES    = 16,
    parameter int RESET_CYCLES   = 24,  // 2.4 us at 10 MHz: out's return from 0.45 V (E3)
    parameter int TIMEOUT_CYCLES = 4096,
    // 102.4 us at 10 MHz. The longest legitimate stay in RESET is a 150 fC overload holding trig for
    // about 5..7 us, plus the synchroniser's 2 clocks and RESET_CYCLES (2.4 us): under 10 us, or
    // 96 clocks. 1024 is ten times that (two overloads back to back stay under 20 us), and still
    // flags a channel held silent within 0.1 ms, far below any dose-rate reading interval.
    // Must exceed RESET_CYCLES + 2 (the shortest stay), or every frame would raise it.
    parameter int STUCK_CYCLES   = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic trig,
    input  logic done,
    output logic hold,
    output logic pd_rst,
    output logic ready,
    output logic err
);
    typedef enum logic [2:0] {
        S_RESET = 3'd0,
        S_ARMED = 3'd1,
        S_PEAK  = 3'd2,
        S_HOLD  = 3'd3,
        S_READY = 3'd4
    } state_t;

    state_t state;
    logic [1:0] trig_sync, done_sync;  // two-flop synchronisers, [1] is the synchronised value
    logic done_q;                      // last synchronised done, for its rising edge
    logic [12:0] count;                // wide enough for TIMEOUT_CYCLES = 4096
    localparam int STUCK_W = $clog2(STUCK_CYCLES);
    logic [STUCK_W-1:0] stuck;         // clocks in RESET since it was entered, up to STUCK_CYCLES - 1

    wire trig_s    = trig_sync[1];
    wire done_s    = done_sync[1];
    wire done_rise = done_s & ~done_q;
    wire quiet     = ~(trig_s | done_s);  // trig and done both low: RESET's count may run
    wire rearm     = quiet & (count == 13'(RESET_CYCLES - 1));  // re-arms on this clock (RESET)

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trig_sync <= 2'b00;
            done_sync <= 2'b00;
            done_q    <= 1'b0;
        end else begin
            trig_sync <= {trig_sync[0], trig};
            done_sync <= {done_sync[0], done};
            done_q    <= done_s;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= S_RESET;
            count  <= '0;
            stuck  <= '0;
            hold   <= 1'b0;
            pd_rst <= 1'b1;
            ready  <= 1'b0;
            err    <= 1'b0;
        end else begin
            case (state)
                S_RESET: begin
                    pd_rst <= 1'b1;
                    hold   <= 1'b0;
                    ready  <= 1'b0;
                    if (!quiet) begin
                        count <= '0;
                    end else if (rearm) begin
                        count <= '0;
                        state <= S_ARMED;
                    end else begin
                        count <= count + 13'd1;
                    end
                    // held silent: the STUCK_CYCLES-th clock in RESET that does not re-arm raises
                    // err; re-arming clears it (the count then holds at STUCK_CYCLES - 1)
                    if (rearm) begin
                        stuck <= '0;
                        err   <= 1'b0;
                    end else if (stuck == STUCK_W'(STUCK_CYCLES - 1)) begin
                        err   <= 1'b1;
                    end else begin
                        stuck <= stuck + 1'b1;
                    end
                end
                S_ARMED: begin
                    // trig has been low for RESET_CYCLES before this state, so a high level is a rise
                    if (trig_s) begin
                        pd_rst <= 1'b0;
                        count  <= '0;
                        state  <= S_PEAK;
                    end
                end
                S_PEAK: begin
                    if (count == 13'(HOLD_CYCLES - 1)) begin
                        hold  <= 1'b1;
                        count <= '0;
                        state <= S_HOLD;
                    end else begin
                        count <= count + 13'd1;
                    end
                end
                S_HOLD: begin
                    // ready only while done is low: a done left high by the ADC holds the frame here
                    if (!done_s) begin
                        ready <= 1'b1;
                        count <= '0;
                        state <= S_READY;
                    end
                end
                S_READY: begin
                    if (done_rise) begin
                        ready  <= 1'b0;
                        hold   <= 1'b0;
                        pd_rst <= 1'b1;
                        err    <= 1'b0;
                        count  <= '0;
                        state  <= S_RESET;
                    end else if (count == 13'(TIMEOUT_CYCLES - 1)) begin
                        err <= 1'b1;  // warning only: the frame waits for done
                    end else begin
                        count <= count + 13'd1;
                    end
                end
                default: begin
                    state <= S_RESET;
                    count <= '0;
                    stuck <= '0;
                    err   <= 1'b0;
                end
            endcase
        end
    end
endmodule
