// Bench model of the microcontroller's ADC handshake (architecture, "Bench models"): not product
// logic. It counts the bench's 10 MHz clock (no # delays, so the co-simulated logic never runs
// ahead of the analog time). The sampling capacitor is precharged to vdd/2 (prech = 1) while
// idle; 1 us after ready rises the precharge opens and the transmission gate closes (samp = 1)
// for 0.8 us; done rises 2 us after ready and falls 0.2 us after ready falls (four-phase).
`timescale 1ns / 1ps
module rasqfe_adc (
    input  wire clk,
    input  wire ready,
    output reg  samp,
    output reg  prech,
    output reg  done
);
    reg [5:0] n;      // clock cycles since ready rose
    reg [1:0] m;      // clock cycles since ready fell
    initial begin
        samp  = 1'b0;
        prech = 1'b1;
        done  = 1'b0;
        n     = 6'd0;
        m     = 2'd0;
    end
    always @(posedge clk) begin
        if (ready) begin
            m <= 2'd0;
            if (n != 6'd63) n <= n + 6'd1;
            prech <= (n < 6'd9);
            samp  <= (n >= 6'd10) && (n < 6'd18);
            if (n == 6'd19) done <= 1'b1;
        end else begin
            n     <= 6'd0;
            samp  <= 1'b0;
            prech <= 1'b1;
            if (done) begin
                if (m == 2'd1) done <= 1'b0;
                m <= m + 2'd1;
            end
        end
    end
endmodule
