* droop_delay: the held output's drift over 1 ms in HOLD (no row; for the datasheet's longest delay
* from ready to sampling). As the droop bench (whose row reads 20 us only): controls from bench sources
* through 1 kohm, pd_rst falls 0.3 us after the charge (peak mode), hold rises 1.6 us later (6.9 us);
* the charge is qfc (fC, default 20; --at qfc=2,40 for the ends of out's range). out is read 1 us into
* HOLD (7.9 us, where the ADC samples) and 5, 20, 50, 100, 200, 500 and 1000 us later. Printed:
* droop_NNus_mv, out at 7.9 us + NN us less out at 7.9 us, signed (positive: out rises), and
* droop_rate_mv_ms, the slope from 200 to 1000 us (mV/ms): the steady droop, after what settles in the
* first microseconds.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.param qfc = 20
.include $ROOT/benches/lib/rasqfe_chain.spice
vholdsrc holdsrc 0 pwl(0 0 6.9u 0 6.902u {vdd})
rhold holdsrc hold 1k
vpdrsrc pdrsrc 0 pwl(0 {vdd} 5.3u {vdd} 5.302u 0)
rpdrst pdrsrc pd_rst 1k
* the charge: a trapezoid of 10 ns edges and 30 ns top (40 ns of area at its height), at 5 us
iq cath in pwl(0 0 5u 0 5.01u {qfc*1e-15/40e-9} 5.04u {qfc*1e-15/40e-9} 5.05u 0)

.option klu

.control
set num_threads=1
save v(out)
tran 5n 1008.5u 0 200n
meas tran v0 find v(out) at=7.9u
meas tran v5 find v(out) at=12.9u
meas tran v20 find v(out) at=27.9u
meas tran v50 find v(out) at=57.9u
meas tran v100 find v(out) at=107.9u
meas tran v200 find v(out) at=207.9u
meas tran v500 find v(out) at=507.9u
meas tran v1000 find v(out) at=1007.9u
let d5 = (v5 - v0)*1e3
let d20 = (v20 - v0)*1e3
let d50 = (v50 - v0)*1e3
let d100 = (v100 - v0)*1e3
let d200 = (v200 - v0)*1e3
let d500 = (v500 - v0)*1e3
let d1000 = (v1000 - v0)*1e3
* the slope from 200 to 1000 us, in mV/ms
let slope = (d1000 - d200)/0.8
echo "droop_5us_mv = $&d5"
echo "droop_20us_mv = $&d20"
echo "droop_50us_mv = $&d50"
echo "droop_100us_mv = $&d100"
echo "droop_200us_mv = $&d200"
echo "droop_500us_mv = $&d500"
echo "droop_1000us_mv = $&d1000"
echo "droop_rate_mv_ms = $&slope"
.endc
.end
