* The logic around the channel (included by the decks that run the sequencer): the deck's 10 MHz
* clock `clksrc` (2 ns edges, through 50 ohm here; a deck whose charges lie far apart runs it only in
* windows around them, as a chain of PULSE sources with a pulse count each, so that a stopped clock
* has no edges and no time-step breakpoints), rst_n released at 1 us through 1 kohm, the sequencer and the
* bench's ADC model in one Icarus engine through d_cosim, their outputs through bridges with 2 ns
* edges and 1 kohm into the channel's pins, and the ADC's sampling network on `out`. The peak
* detector starts in reset (pd_rst high at the operating point).
rclk clksrc clk 50
cclk clk 0 20f
vrst rstsrc 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rstsrc rst_n 1k
crst rst_n 0 20f
aa2d [clk rst_n trig done readyin] [clk_d rst_d trig_d done_d ready_back_d] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alog [clk_d rst_d trig_d done_d ready_back_d] [hold_d pdrstn_d ready_d err_d samp_d prech_d adone_d] cosim
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rasqfe_cosim.vvp"] delay=1p
ad2a [hold_d pdrstn_d ready_d err_d samp_d prech_d adone_d] [holdsrc pdrstn readysrc err samp prech adonesrc] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rhold holdsrc hold 1k
* pd_rst arrives inverted from the logic (high at the operating point, see rasqfe_cosim.v)
bpdrst pdrstsrc 0 v = {vdd} - v(pdrstn)
rpdrstn pdrstn 0 1meg
rpdrst pdrstsrc pd_rst 1k
rready readysrc readyin 1k
cready readyin 0 1p
rerr err 0 1meg
rdone adonesrc done 1k
cdone done 0 50f
xadc out samp prech cadc vddb 0 rasqfe_adcnet
