// Bench model of the microcontroller's ADC handshake (architecture, "Bench models"): not product
// logic. The sampling capacitor is precharged to vdd/2 (prech = 1) while idle; 1 us after ready
// rises the precharge opens and the transmission gate closes (samp = 1) for 0.8 us; done rises
// 2 us after ready and falls 0.2 us after ready falls (four-phase).
`timescale 1ns / 1ps
module rasqfe_adc (
    input  wire ready,
    output reg  samp,
    output reg  prech,
    output reg  done
);
    initial begin
        samp  = 1'b0;
        prech = 1'b1;
        done  = 1'b0;
    end
    always @(posedge ready) begin
        #990  prech = 1'b0;
        #10   samp  = 1'b1;
        #800  samp  = 1'b0;
        #200  if (ready) done = 1'b1;
    end
    always @(negedge ready) begin
        #200 done  = 1'b0;
        prech = 1'b1;
    end
endmodule
