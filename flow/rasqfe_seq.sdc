# Timing constraints of the sequencer (rtl/rasqfe_seq.sv) for the stock flow and its timing script.
# The clock is the microcontroller's 10 MHz (architecture, "Sequencer").
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# trig (the discriminator) and done (the microcontroller) are asynchronous to clk: each enters the
# first flop of a two-flop synchroniser, so no input delay makes their capture certain. They are
# still timed against clk with the same budget as the synchronous ports, 20 % of the period at most
# and 0 at least: that bounds the wire and buffering between the pin and the first flop (a long
# path would eat the second flop's resolution time) and keeps a hold check, which the flow repairs.
# rst_n (the microcontroller, released synchronously to its own clock) asserts asynchronously; its
# release is timed as recovery and removal against clk with the same budget.
set in_max [expr {0.2 * $period}]
set_input_delay -clock clk -max $in_max [get_ports {trig done rst_n}]
set_input_delay -clock clk -min 0.0     [get_ports {trig done rst_n}]
# 2 ns edges at every input, as the bench drives them (architecture, "Sequencer")
set_input_transition 2.0 [get_ports {trig done rst_n clk}]

# hold and pd_rst drive the peak detector's switches inside the channel, ready and err a
# microcontroller pin: 20 % of the period for the far side, 0 of hold time, and a 10 fF load
# (a pin of the channel and its short wire).
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {hold pd_rst ready err}]
set_output_delay -clock clk -min 0.0                    [get_ports {hold pd_rst ready err}]
set_load 0.010 [get_ports {hold pd_rst ready err}]

# the specification's 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
