// Bench wrapper for ngspice's d_cosim (one Icarus engine per ngspice run): the product's
// sequencer and the bench's ADC model side by side, NOT connected here. Every signal between them
// goes out to the analog bench and back (ready through the channel's pin, done through the
// digital-input source impedance), as on the microcontroller.
`timescale 1ns / 1ps
module rasqfe_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire trig,
    input  wire done,      // the ADC's done, back from the analog bench
    input  wire ready_in,  // the channel's ready, back from the analog bench, into the ADC model
    output wire hold,
    output wire pd_rst_n,  // pd_rst inverted: the bench turns it back (see rasqfe_logic.spice)
    output wire ready,
    output wire err,
    output wire samp,
    output wire prech,
    output wire adc_done
);
    wire seq_pd_rst;
    rasqfe_seq u_seq (
        .clk(clk), .rst_n(rst_n), .trig(trig), .done(done),
        .hold(hold), .pd_rst(seq_pd_rst), .ready(ready), .err(err)
    );
    // The bridges give 0 at the operating point, before the logic runs; pd_rst leaves here
    // inverted and the bench inverts it back, so that every transient starts with the peak
    // detector in reset (architecture, "Bench models"), not from whatever an operating point in
    // peak mode left on its hold node.
    assign pd_rst_n = ~seq_pd_rst;
    rasqfe_adc u_adc (.clk(clk), .ready(ready_in), .samp(samp), .prech(prech), .done(adc_done));
endmodule
