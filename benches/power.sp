* power: the channel's supply power, idle, with the sequencer's clock running (row power).
* The average of the IP's own supply current from 5 to 15 us of a transient (not an operating
* point: a failed .op can hide a latch). The sequencer's own power comes from its flow (not yet
* built) and is not in this figure.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* the clock runs throughout
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
iq cath in 0

.control
set num_threads=1
save i(vdd) v(vdd)
tran 5n 15u 0 20n
meas tran iavg avg i(vdd) from=5u to=15u
let p = -iavg*vecmax(v(vdd))*1e3
let iua = -iavg*1e6
echo "power_mw = $&p"
echo "supply_ua = $&iua"
.endc
.end
